#!/usr/bin/env python3
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from paveclass.cycles import crossing_times  # noqa: E402
from paveclass.rawfile import RawError, read_raw  # noqa: E402
from paveclass.spectrum import MeasureError, whole_periods, window_mean  # noqa: E402
from nominal import figures  # noqa: E402

CARRIER = 2.44e9
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
START = 12e-9
PERIODS = 24


def transition_times(time, values, low: float, high: float, start: float, stop: float,
                     rising: bool = True) -> np.ndarray:
    """Durations from `low` to `high` (or back) of every edge that ends in [start, stop)."""
    if not high > low:
        raise MeasureError(f"the upper level {high!r} must be above the lower {low!r}")
    first, last = (low, high) if rising else (high, low)
    begins = crossing_times(time, values, first, rising)
    ends = crossing_times(time, values, last, rising)
    ends = ends[(ends >= start) & (ends < stop)]
    if len(ends) < 2:
        raise MeasureError(f"only {len(ends)} {'rising' if rising else 'falling'} edges "
                           f"in the window")
    index = np.searchsorted(begins, ends) - 1
    if np.any(index < 0):
        raise MeasureError("an edge in the window has no start before it")
    durations = ends - begins[index]
    if np.any(np.diff(index) != 1):
        raise MeasureError("the waveform crosses one level more often than the other")
    return durations


def gate_edges(raw, start: float, periods: int) -> dict[str, float]:
    """Mean 10-90 % rise and fall of the switch gate, in ps, against the mean driver rail."""
    time = raw["time"]
    stop = start + whole_periods(CARRIER, periods)
    rail = window_mean(time, raw["vdd_driver"], start, stop)
    gate = raw["gate"]
    rise = transition_times(time, gate, 0.1 * rail, 0.9 * rail, start, stop, rising=True)
    fall = transition_times(time, gate, 0.1 * rail, 0.9 * rail, start, stop, rising=False)
    return {"gate_rise_ps": 1e12 * float(np.mean(rise)),
            "gate_fall_ps": 1e12 * float(np.mean(fall)),
            "gate_edge_ps": 1e12 * float(np.mean(np.concatenate([rise, fall])))}


def measure(args: argparse.Namespace) -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = gate_edges(read_raw(folder / "main.raw"), args.start, args.periods)
    except (RawError, MeasureError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


def write_config(out: Path, schematic: bool) -> Path:
    config = (ROOT / "signoff/paveclass.toml").read_text()
    library = re.search(r"^\[library\]\n(?:.+\n)+", config, re.MULTILINE).group(0)
    cell = "" if schematic else re.search(r"^\[\[cell\]\]\n(?:.+\n)+", config,
                                          re.MULTILINE).group(0)
    options = re.search(r"^options = .*$", config, re.MULTILINE).group(0)
    post = re.search(r'name = "main"\ndeck = \S+\npost = "(.*)"$', config,
                     re.MULTILINE).group(1)
    path = out / "edges.toml"
    out.mkdir(parents=True, exist_ok=True)
    path.write_text(f"""\
include = "signoff/paveclass.limits.toml"
name = "paveclass-edges"

{library}
{cell}
[spice]
{options}

[[bench]]
name = "main"
deck = "benches/main.sp"
post = "{post} && python3 sizing/gate_edges.py measure --start {START:g} --periods {PERIODS}"
""")
    return path


def run(args: argparse.Namespace) -> int:
    # signoff takes only an output folder of its own, so the configuration sits beside it
    config = write_config(args.out, args.schematic)
    runs = args.out / "sim"
    command = ["signoff", "sim", str(config), "main", "--corner", ",".join(CORNERS),
               "-j", str(args.jobs), "--out", str(runs)]
    if args.schematic:
        command.append("--schematic")
    print(" ".join(command), flush=True)
    # a missed row also ends signoff with status 1, so only missing edges fail here
    subprocess.run(command, cwd=ROOT, check=False)

    found = figures(runs)
    print(f"\n{'corner':<8} {'rise (ps)':>9} {'fall (ps)':>9} {'mean (ps)':>9} "
          f"{'pout (dBm)':>10} {'eff (%)':>8}")
    for corner in CORNERS:
        values = found.get(corner, {})
        print(f"{corner:<8} {values.get('gate_rise_ps', np.nan):9.1f} "
              f"{values.get('gate_fall_ps', np.nan):9.1f} "
              f"{values.get('gate_edge_ps', np.nan):9.1f} "
              f"{values.get('pout_dbm', np.nan):10.2f} "
              f"{values.get('drain_eff_pct', np.nan):8.1f}")
    missing = [corner for corner in CORNERS if "gate_edge_ps" not in found.get(corner, {})]
    if missing:
        print(f"error: no gate edges at {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


def main() -> int:
    parser = argparse.ArgumentParser(
        description='Switch-gate edges of the main bench at every corner.')
    commands = parser.add_subparsers(dest="command", required=True)
    runner = commands.add_parser("run", help="main bench at every corner, then the table")
    runner.add_argument("--out", type=Path, default=Path("build/edges"))
    runner.add_argument("--jobs", type=int, default=2)
    runner.add_argument("--schematic", action="store_true")
    runner.set_defaults(run=run)
    post = commands.add_parser("measure", help="post script of the main bench")
    post.add_argument("--start", type=float, default=START)
    post.add_argument("--periods", type=int, default=PERIODS)
    post.set_defaults(run=measure)
    args = parser.parse_args()
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
