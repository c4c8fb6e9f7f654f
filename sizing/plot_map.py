#!/usr/bin/env python3
"""Plot output power against drain efficiency of the Class-E maps."""

from __future__ import annotations

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POUT_MIN_DBM = 6.0
EFF_MIN_PCT = 30.0
STYLES = {"tt": ("o", "tab:blue"), "ss_hot": ("^", "tab:red")}


def good_rows(path: Path) -> list[dict]:
    with path.open(newline="") as handle:
        return [row for row in csv.DictReader(handle) if row["status"] == "ok"]


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("maps", nargs="*", type=Path,
                        default=[Path("build/sizing/map_tt.csv"),
                                 Path("build/sizing/map_ss_hot.csv")])
    parser.add_argument("--out", type=Path, default=Path("doc/figures/classe_map.png"))
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=110)
    for path in args.maps:
        rows = good_rows(path)
        corner = rows[0]["corner"] if rows else path.stem
        marker, colour = STYLES.get(corner, ("s", "tab:gray"))
        axes.scatter([float(row["drain_eff_pct"]) for row in rows],
                     [float(row["pout_dbm"]) for row in rows],
                     s=10, marker=marker, color=colour, alpha=0.6, linewidths=0,
                     label=f"{corner} ({len(rows)} points)")

    # limits
    axes.axhline(POUT_MIN_DBM, color="black", linewidth=0.8, linestyle="--")
    axes.axvline(EFF_MIN_PCT, color="black", linewidth=0.8, linestyle="--")

    axes.set_xlabel("drain efficiency (%)")
    axes.set_ylabel("output power (dBm)")
    axes.set_title("sizing/classe_map.py, schematic level (stack only, ideal drive)",
                   fontsize=9)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"{args.out}: {args.out.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
