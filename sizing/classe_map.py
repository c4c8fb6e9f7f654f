#!/usr/bin/env python3
"""Map the Class-E switch stack over a fixed grid at one corner.

Every grid point is a stack-only transient run (kit lv and hv NMOS, cmim
shunt capacitor, cells/load_network.sp) driven by an ideal trapezoid gate
source. The trapezoid is a bench source for this exploration only, not the
project's driver.
"""

from __future__ import annotations

import argparse
import csv
import itertools
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from paveclass.rawfile import RawError, read_raw  # noqa: E402
from paveclass.spectrum import MeasureError, carrier_spectrum, dbm, resample, \
    whole_periods, window_mean  # noqa: E402

CARRIER = 2.44e9
OMEGA = 2 * math.pi * CARRIER
PERIOD = 1 / CARRIER
STOP = 20e-9
WINDOW_PERIODS = 20
# 0-100 % time of a 25 ps 10-90 % edge
EDGE = 31.25e-12
LOAD = 50.0
POUT_MIN_DBM = 6.0
RUN_TIMEOUT = 300

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
LOAD_NETWORK = ROOT / "cells/load_network.sp"

# cmim per um2 and per um of edge at cap_typ; the shunt capacitor is drawn
# at typical and kept at every corner
CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 40e-18
CMIM_MIN_SIDE = 7.0

# grid
RL = (30.0, 40.0, 49.0)
QL = (1.0, 2.0)
LCH = (3.5e-9, 5e-9, 8e-9)
LV = (200.0, 400.0)
HV = (300.0, 500.0, 800.0)
DUTY = (0.45, 0.50, 0.55)
CX_SCALES = (0.5, 1.0)
XE_SCALES = (0.3, 1.0)

# about 15 min at 3 jobs, which finish a run every 0.67 s between them. A
# longer grid must be cut down by dropping duty or hv values.
RUN_LIMIT = 1350


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    cap: str
    temp: float
    vdd: float
    vdriver: float
    vbias: float


CORNERS = {
    "tt": Corner("tt", "mos_tt", "cap_typ", 27.0, 0.90, 1.20, 1.70),
    "ss_hot": Corner("ss_hot", "mos_ss", "cap_wcs", 85.0, 0.85, 1.08, 1.60),
}


@dataclass(frozen=True)
class Design:
    rl: float
    ql: float
    lch: float
    lv: float
    hv: float
    duty: float
    cx: float
    xe: float

    @property
    def cascode(self) -> bool:
        return self.hv > 0


def shunt_cap(rl: float) -> float:
    """Infinite-choke Class-E shunt capacitance C_E for load rl."""
    return 0.1836 / (OMEGA * rl)


def excess_reactance(rl: float) -> float:
    """Infinite-choke Class-E excess reactance X for load rl."""
    return 1.152 * rl


def cmim_side(cx: float) -> float:
    """Side in um of the square cmim closest to cx at cap_typ."""
    area = CMIM_AREA
    perimeter = 4 * CMIM_PERIMETER
    side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * cx)) / (2 * area)
    return round(side, 2)


def cmim_value(side: float) -> float:
    """Capacitance of a square cmim of `side` um at cap_typ."""
    return CMIM_AREA * side ** 2 + 4 * CMIM_PERIMETER * side


def fingers(width: float) -> int:
    return max(2, 2 * round(width / 10))


def netlist(design: Design, corner: Corner, title: str) -> str:
    # a plain netlist typed out per run, outside the project's cells
    high = design.duty * PERIOD - EDGE
    lines = [
        f"classe stack {title}",
        f".lib {MODELS}/cornerMOSlv.lib {corner.mos}",
        f".lib {MODELS}/cornerMOShv.lib {corner.mos}",
        f".lib {MODELS}/cornerCAP.lib {corner.cap}",
        f".include {LOAD_NETWORK}",
        f".temp {corner.temp:g}",
        ".option method=gear reltol=1e-4",
        "",
        f"vdrain vdd 0 {corner.vdd:g}",
        f"vgate gate_src 0 pulse(0 {corner.vdriver:g} 0 {EDGE:.6g} {EDGE:.6g} "
        f"{high:.6g} {PERIOD:.6g})",
        "rgate gate_src gate 1",
    ]
    if design.cascode:
        lines += [
            f"vbias bias 0 {corner.vbias:g}",
            f"xlv mid gate 0 0 sg13_lv_nmos w={design.lv:g}u l=0.13u ng={fingers(design.lv)}",
            f"xhv drain bias mid 0 sg13_hv_nmos w={design.hv:g}u l=0.45u "
            f"ng={fingers(design.hv)}",
        ]
    else:
        lines.append(f"xlv drain gate 0 0 sg13_lv_nmos w={design.lv:g}u l=0.13u "
                     f"ng={fingers(design.lv)}")
    if design.cx > 0:
        side = cmim_side(design.cx)
        lines.append(f"xcx drain 0 cap_cmim w={side:.2f}u l={side:.2f}u")
    lines += [
        f"xload vdd drain out load_network rl={design.rl:g} ql={design.ql:g} "
        f"xe={design.xe:.4g} lch={design.lch:.4g}",
        "",
        f".tran 0.5p {STOP:.6g}",
        ".control",
        "set num_threads=1",
        "save v(vdd) v(drain) v(out) v(gate) i(vdrain)" + (" v(mid)" if design.cascode else ""),
        "run",
        "let p_drain = -v(vdd)*i(vdrain)",
        "write point.raw v(drain) v(out) v(gate) p_drain" + (" v(mid)" if design.cascode else ""),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def failure_in_log(log: str) -> str | None:
    low = log.lower()
    if "timestep too small" in low or "time step too small" in low:
        return "non-convergence (timestep too small)"
    if "gmin stepping failed" in low or "source stepping failed" in low \
            or "no convergence" in low:
        return "non-convergence (operating point)"
    for line in log.splitlines():
        if line.lstrip().lower().startswith("error"):
            return f"ngspice error: {line.strip()[:80]}"
    return None


def crossings(time_axis: np.ndarray, values: np.ndarray, level: float,
              start: float, stop: float) -> np.ndarray:
    """Times of rising crossings of `level` inside [start, stop), interpolated."""
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    t0, t1 = time_axis[index], time_axis[index + 1]
    v0, v1 = values[index], values[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times[(times >= start) & (times < stop)]


def measure(raw, corner: Corner) -> dict:
    """Figures over the last WINDOW_PERIODS carrier periods of a run."""
    time_axis = raw["time"]
    duration = whole_periods(CARRIER, WINDOW_PERIODS)
    start = STOP - duration
    amplitude = carrier_spectrum(time_axis, raw["out"], carrier=CARRIER, start=start,
                                 duration=duration).amplitude(CARRIER)
    pout = amplitude ** 2 / (2 * LOAD)
    supply = window_mean(time_axis, raw["p_drain"], start, STOP)
    if not supply > 0:
        raise MeasureError(f"the drain rail delivers no power ({supply:.3g} W)")
    inside = time_axis >= start
    drain = raw["drain"]

    # drain voltage and slope at the gate's half-rail rising crossings
    edges = crossings(time_axis, raw["gate"], corner.vdriver / 2, start, STOP)
    if len(edges) < WINDOW_PERIODS - 1:
        raise MeasureError(f"only {len(edges)} gate edges in the window")
    step = 0.5e-12
    at = resample(time_axis, drain, np.concatenate([edges - step, edges, edges + step]))
    before, von, after = np.split(at, 3)

    return {
        "pout_dbm": dbm(amplitude, LOAD),
        "drain_eff_pct": 100 * pout / supply,
        "vdrain_peak": float(np.max(drain[inside])),
        "vmid_peak": float(np.max(raw["mid"][inside])) if "mid" in raw else math.nan,
        "von": float(np.mean(von)),
        "von_slope": float(np.mean((after - before) / (2 * step))),
    }


def simulate(design: Design, corner: Corner, folder: Path, keep_raw: bool = False) -> dict:
    """Run one design in `folder`; figures on success, else only a status."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "point.raw").unlink(missing_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "point.sp").write_text(netlist(design, corner, folder.name))
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = {"status": "ok"}
    try:
        done = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        return {"status": f"ngspice error: no result in {RUN_TIMEOUT} s"}
    log = done.stdout + done.stderr
    (folder / "point.log").write_text(log)

    failure = failure_in_log(log)
    if failure is None and done.returncode != 0:
        failure = f"ngspice error: exit status {done.returncode}"
    if failure is None and not (folder / "point.raw").is_file():
        failure = "missing raw file"
    if failure:
        result["status"] = failure
        return result

    try:
        result.update(measure(read_raw(folder / "point.raw"), corner))
    except (RawError, MeasureError) as err:
        result["status"] = f"measurement failed: {str(err)[:100]}"
    if not keep_raw and result["status"] == "ok":
        (folder / "point.raw").unlink()
    return result


def run_all(jobs: int, tasks: list[tuple[Design, Corner, Path]], keep_raw: bool = False,
            progress: bool = True) -> list[dict]:
    """Simulate every task with `jobs` worker processes, results in task order."""
    results: list[dict] = [{}] * len(tasks)
    begin = time.monotonic()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, design, corner, folder, keep_raw)
                   for design, corner, folder in tasks]
        for count, (index, future) in enumerate(enumerate(futures), start=1):
            results[index] = future.result()
            if progress and (count % 50 == 0 or count == len(tasks)):
                print(f"  {count}/{len(tasks)} runs, {time.monotonic() - begin:.0f} s",
                      flush=True)
    return results


FIELDS = ["corner", "rl", "ql", "lch_nh", "lv_um", "hv_um", "duty", "cx_ff", "xe_ohm",
          "cx_scale", "xe_scale", "pick", "pout_dbm", "drain_eff_pct", "vdrain_peak",
          "vmid_peak", "von", "failed_runs", "status"]
RUN_FIELDS = ["run"] + [name for name in FIELDS if name not in ("pick", "failed_runs")]


def row_of(design: Design, corner: Corner, scales: tuple[float, float], result: dict) -> dict:
    row = {
        "corner": corner.name, "rl": design.rl, "ql": design.ql,
        "lch_nh": round(design.lch * 1e9, 3), "lv_um": design.lv, "hv_um": design.hv,
        "duty": design.duty, "cx_ff": round(cmim_value(cmim_side(design.cx)) * 1e15, 1),
        "xe_ohm": round(design.xe, 2), "cx_scale": scales[0], "xe_scale": scales[1],
    }
    for name in ("pout_dbm", "drain_eff_pct", "vdrain_peak", "vmid_peak", "von"):
        value = result.get(name, math.nan)
        row[name] = "" if math.isnan(value) else round(value, 4)
    row["status"] = result["status"]
    return row


def pick_best(rows: list[dict]) -> tuple[dict, str]:
    """Best drain efficiency, among runs of 6 dBm or more if there are any."""
    good = [row for row in rows if row["status"] == "ok"]
    strong = [row for row in good if row["pout_dbm"] >= POUT_MIN_DBM]
    if strong:
        return max(strong, key=lambda row: row["drain_eff_pct"]), "eff_at_6dbm"
    if good:
        return max(good, key=lambda row: row["drain_eff_pct"]), "eff_below_6dbm"
    return rows[0], "none"


def write_csv(path: Path, fields: list[str], rows: list[dict]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def main() -> int:
    outer = len(RL) * len(QL) * len(LCH) * len(LV) * len(HV) * len(DUTY)
    inner = len(CX_SCALES) * len(XE_SCALES)
    parser = argparse.ArgumentParser(
        description=__doc__.strip().splitlines()[0],
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog=f"""\
grid: rl {RL} ohm, ql {QL}, lch {tuple(v * 1e9 for v in LCH)} nH,
lv {LV} um, hv {HV} um, duty {DUTY}.
At each grid point cx is tried at {CX_SCALES} x C_E and xe at {XE_SCALES} x X, with
C_E = 0.1836/(omega rl) and X = 1.152 rl, and the run with the best drain
efficiency at {POUT_MIN_DBM:g} dBm or more is kept (column pick; eff_below_6dbm
when no run reaches {POUT_MIN_DBM:g} dBm). That is {outer} points and {outer * inner}
runs, about {outer * inner * 0.67 / 60:.0f} min at 3 jobs, under the limit of {RUN_LIMIT} runs,
so no duty or hv value was dropped.

Every run also goes to <out stem>_runs.csv. Run folders are
<out folder>/<out stem>/<run>/ and keep the deck and the log; the raw file
is removed after a good measurement unless --keep-raw is given.""")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--out", type=Path, default=Path("build/sizing/map_tt.csv"))
    parser.add_argument("--jobs", type=int, default=3,
                        help="ngspice processes run at once, one thread each (default 3)")
    parser.add_argument("--keep-raw", action="store_true")
    args = parser.parse_args()
    corner = CORNERS[args.corner]

    points = [Design(rl, ql, lch, lv, hv, duty, 0.0, 0.0) for rl, ql, lch, lv, hv, duty
              in itertools.product(RL, QL, LCH, LV, HV, DUTY)]
    scales = list(itertools.product(CX_SCALES, XE_SCALES))
    runs_folder = args.out.parent / args.out.stem
    tasks, labels = [], []
    for number, point in enumerate(points):
        for cx_scale, xe_scale in scales:
            design = replace(point, cx=cx_scale * shunt_cap(point.rl),
                             xe=xe_scale * excess_reactance(point.rl))
            label = f"p{number:04d}_c{cx_scale:g}_x{xe_scale:g}"
            tasks.append((design, corner, runs_folder / label))
            labels.append(label)
    print(f"{args.corner}: {len(points)} points, {len(tasks)} runs at {args.jobs} jobs",
          flush=True)
    if len(tasks) > RUN_LIMIT:
        print(f"error: {len(tasks)} runs is over the limit of {RUN_LIMIT}; drop duty or "
              f"hv values", file=sys.stderr)
        return 1

    begin = time.monotonic()
    results = run_all(args.jobs, tasks, args.keep_raw)
    run_rows = []
    for label, (design, _, _), (cx_scale, xe_scale), result in zip(
            labels, tasks, itertools.cycle(scales), results):
        run_rows.append({"run": label, **row_of(design, corner, (cx_scale, xe_scale), result)})

    point_rows = []
    for number in range(len(points)):
        group = run_rows[number * inner:(number + 1) * inner]
        best, pick = pick_best(group)
        failed = sum(row["status"] != "ok" for row in group)
        point_rows.append({**best, "pick": pick, "failed_runs": failed})

    write_csv(args.out, FIELDS, point_rows)
    write_csv(args.out.with_name(args.out.stem + "_runs.csv"), RUN_FIELDS, run_rows)
    failed_points = sum(row["pick"] == "none" for row in point_rows)
    failed_runs = sum(row["status"] != "ok" for row in run_rows)
    print(f"{args.out}: {len(point_rows)} points ({failed_points} failed), "
          f"{failed_runs} failed runs, {time.monotonic() - begin:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
