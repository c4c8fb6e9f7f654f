#!/usr/bin/env python3
"""Write the README's results table from the values that a signoff run left.

    python3 doc/results_table.py build/signoff/paveclass/spec/values.csv > table.md

Every [[spec]] row of signoff/paveclass.toml and the limits it includes is a line, in the
order of the files, with its limit, its figure at tt, its worst figure over every corner,
sample and at-point, and where that lies. The crossing rows (rows whose at moves a rail, the
bias pin or temperature) are summed up in one line after the table. A row with no value
stops the script, so the table never has a silent gap.
"""
from __future__ import annotations

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from crossing_table import CONFIGS  # noqa: E402
from crossing_table import badness as limit_badness  # noqa: E402
CROSSING_KEYS = {"vdd", "vdd_driver", "vbias_cascode", "temp"}
PENDING = ROOT / "signoff" / "pending"


class TableError(Exception):
    """A row that the run gave no value for."""


def rows(paths=CONFIGS) -> list[dict]:
    found = []
    for path in paths:
        found += tomllib.loads(Path(path).read_text()).get("spec", [])
    return found


def limit_text(spec: dict) -> str:
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g} {unit}"
    elif low is not None:
        text = f"at least {low:g} {unit}"
    else:
        text = f"at most {high:g} {unit}"
    return text.strip() + (" (stretch)" if spec.get("stretch") else "")


def badness(value: float, spec: dict) -> float:
    return limit_badness(value, (spec.get("min"), spec.get("max")))


def met(value: float, spec: dict) -> bool:
    return badness(value, spec) <= 0


def open_rows(path: Path = PENDING) -> set[str]:
    """Names of the rows that the open list holds as paveclass:spec:NAME."""
    names = set()
    for line in path.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.startswith("paveclass:spec:"):
            names.add(key.removeprefix("paveclass:spec:"))
    return names


def table(values: dict[str, list[tuple[str, float]]], specs: list[dict],
          pending: set[str] = frozenset()) -> tuple[str, str]:
    lines = ["| Row | Limit | tt | Worst | Where | Status |", "|---|---|---|---|---|---|"]
    crossings = []
    for spec in specs:
        found = values.get(spec["name"])
        if not found and spec["name"] in pending:
            label = f"{spec.get('about', spec['name'])} (`{spec['figure']}`)"
            lines.append(f"| {label} | {limit_text(spec)} | | | | open, not built |")
            continue
        if not found:
            raise TableError(f"row {spec['name']}: no value in the run")
        worst_where, worst = max(found, key=lambda item: badness(item[1], spec))
        if CROSSING_KEYS & set(spec.get("at", {})):
            crossings.append((spec["name"], worst, met(worst, spec)))
            continue
        typical = [value for where, value in found if where.split()[0] == "tt"]
        if len(typical) == 1:
            tt = f"{typical[0]:.4g}"
        elif typical:
            tt = f"{min(typical):.4g} to {max(typical):.4g}"
        else:
            tt = ""
        status = "met" if all(met(value, spec) for _, value in found) else "missed"
        label = f"{spec.get('about', spec['name'])} (`{spec['figure']}`)"
        lines.append(f"| {label} | {limit_text(spec)} | {tt} | {worst:.4g} | {worst_where} "
                     f"| {status} |")
    missed = [f"`{name}` ({value:.4g})" for name, value, ok in crossings if not ok]
    summary = (f"{len(crossings)} crossing rows hold crossings of the ranges at their corners: "
               f"{len(crossings) - len(missed)} met"
               + (f", missed: {', '.join(missed)}." if missed else "."))
    return "\n".join(lines) + "\n", summary


def read_values(path: Path) -> dict[str, list[tuple[str, float]]]:
    values: dict[str, list[tuple[str, float]]] = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"],
                                                         float(record["value"])))
    return values


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    args = parser.parse_args(argv)
    try:
        text, summary = table(read_values(args.values), rows(), open_rows())
    except (TableError, OSError, KeyError, ValueError) as err:
        print(f"results_table: error: {err}", file=sys.stderr)
        return 1
    print(text)
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
