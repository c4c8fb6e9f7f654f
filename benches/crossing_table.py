#!/usr/bin/env python3
"""Writes the crossing tables of doc/budget.rst from a run of make crossings: the figures
at every crossing, and the worst of each with where it falls. A miss is set in bold."""
from __future__ import annotations

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402
from paveclass.passives import read_figures  # noqa: E402

CONFIGS = (ROOT / "signoff" / "paveclass.limits.toml", ROOT / "signoff" / "paveclass.toml")
LAST_DUTY = re.compile(r"with duty ([0-9.]+)%")


@dataclass(frozen=True)
class Column:
    heading: str
    bench: str
    name: str
    row: str
    digits: int


# the restart peak is held by row drain_peak, which takes the whole run
COLUMNS = (
    Column("pout (dBm)", "main", "pout_dbm", "pout", 2),
    Column("Efficiency (%)", "main", "drain_eff_pct", "drain_efficiency", 1),
    Column("Drain peak (V)", "main", "vdrain_peak", "drain_peak", 2),
    Column("Restart peak (V)", "main", "restart_drain_peak", "drain_peak", 2),
    Column("Mid peak (V)", "main", "vmid_peak", "mid_peak", 2),
    Column("Settle (ns)", "startup", "settle_ns", "buffer_startup", 1),
    Column("Start-up drain peak (V)", "startup", "vdrain_peak", "startup_drain_peak", 2),
    Column("Start-up mid peak (V)", "startup", "vmid_peak", "startup_mid_peak", 2),
    Column("Duty (%)", "duty", "duty_pct", "driver_duty", 1),
    Column("Loop margin (deg)", "loop", "phase_margin_deg", "buffer_loop", 1),
    Column("Stack cout (fF)", "stack", "cout_ff", "stack_cout", 1),
    Column("Driver-rail sideband (dBc)", "ripple_driver", "sideband_dbc", "driver_ripple", 1),
    Column("Its floor (dBc)", "ripple_driver", "floor_dbc", "", 1),
    Column("Carrier (dBm)", "ripple_driver", "carrier_dbm", "", 2),
    Column("Drain-rail sideband (dBc)", "ripple_drain", "sideband_dbc", "drain_ripple", 1),
    Column("Its floor (dBc)", "ripple_drain", "floor_dbc", "", 1),
)
# a column with no row ("") is printed and judged against nothing


def row_limits(paths=CONFIGS) -> dict[str, tuple[float | None, float | None]]:
    """(min, max) of every [[spec]] row by name."""
    limits = {"": (None, None)}
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            limits[spec["name"]] = (spec.get("min"), spec.get("max"))
    return limits


def run_figures(folder: Path) -> tuple[dict[str, float], str]:
    """Figures of one run folder, and the post script's error line if it failed."""
    figures = {}
    error = ""
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            text = path.read_text(errors="replace")
            figures.update(read_figures(text))
            error = error or next((line for line in text.splitlines() if "error" in line), "")
    return figures, error


def cell(value: float | None, error: str, limits: tuple[float | None, float | None],
         digits: int) -> tuple[str, bool]:
    """Table text of one figure and whether it misses its row."""
    low, high = limits
    if value is None:
        match = LAST_DUTY.search(error)
        text = f"none ({match.group(1)}%)" if match else ("failed" if error else "not run")
        return f"**{text}**", True
    missed = (low is not None and value < low) or (high is not None and value > high)
    text = f"{value:.{digits}f}"
    return (f"**{text}**" if missed else text), missed


def collect(run: Path, names: list[str], columns, limits):
    """Per crossing, (text, value, missed) of each column."""
    table = {}
    for name in names:
        entries = []
        for column in columns:
            folder = run / "spec" / column.bench / name
            if not folder.is_dir():
                entries.append(("not run", None, False))
                continue
            figures, error = run_figures(folder)
            value = figures.get(column.name)
            text, missed = cell(value, error, limits[column.row], column.digits)
            entries.append((text, value, missed))
        table[name] = entries
    return table


def list_table(title: str, headings: list[str], rows: list[list[str]]) -> str:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [headings] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return "\n".join(lines) + "\n"


def badness(value: float, limits: tuple[float | None, float | None]) -> float:
    """How far a figure lies towards or beyond its limit; larger is worse."""
    low, high = limits
    return max(low - value if low is not None else -float("inf"),
               value - high if high is not None else -float("inf"))


def worst(table, columns, limits) -> list[list[str]]:
    rows = []
    for index, column in enumerate(columns):
        if not column.row:
            continue
        found = [(entries[index][1], name) for name, entries in table.items()
                 if entries[index][1] is not None]
        missing = sum(entries[index][1] is None and entries[index][0] != "not run"
                      for entries in table.values())
        misses = sum(entries[index][2] for entries in table.values())
        if not found:
            rows.append([column.heading, "none", f"no figure at {missing} crossings", str(misses)])
            continue
        value, name = max(found, key=lambda item: badness(item[0], limits[column.row]))
        where = name + (f" ({missing} others give no figure)" if missing else "")
        rows.append([column.heading, f"{value:.{column.digits}f}", where, str(misses)])
    return rows


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the --out folder of make crossings")
    parser.add_argument("--label", default="", help="words for the table titles")
    parser.add_argument("--benches", default="main,startup,duty,loop,stack",
                        help="benches whose figures are tabled, with commas (default: %(default)s)")
    args = parser.parse_args(argv)
    benches = args.benches.split(",")
    columns = [column for column in COLUMNS if column.bench in benches]
    limits = row_limits()
    names = [name for name, *_ in crossings.corners()]
    table = collect(args.run, names, columns, limits)
    label = f", {args.label}" if args.label else ""
    ran = sum(any(text != "not run" for text, _, _ in entries) for entries in table.values())
    print(list_table(f"Worst figure of each row over the {ran} crossings run{label}",
                     ["Figure", "Worst", "Where", "Misses"], worst(table, columns, limits)))
    print(list_table(f"Every crossing{label}", ["Crossing"] + [c.heading for c in columns],
                     [[name] + [text for text, _, _ in entries]
                      for name, entries in table.items()]))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
