#!/usr/bin/env python3
from __future__ import annotations

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from read_map import CORNERS, frontier  # noqa: E402

POUT_MIN_DBM = 6.0
EFF_MIN_PCT = 30.0
COLOURS = {"800": "tab:blue", "1200": "tab:green", "1600": "tab:red"}


def read_rows(path: Path) -> list[dict]:
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


def plain(text: str) -> str:
    return f"{float(text):g}"


def scatter(axes, rows: list[dict], pout: str, eff: str) -> None:
    groups: dict[tuple[str, str], list[dict]] = {}
    for row in rows:
        groups.setdefault((plain(row["rl"]), plain(row["hv_um"])), []).append(row)
    for (rl, hv), group in sorted(groups.items(), key=lambda item: float(item[0][1])):
        axes.scatter([float(row[eff]) for row in group], [float(row[pout]) for row in group],
                     s=5, color=COLOURS.get(hv, "tab:gray"), alpha=0.4, linewidths=0,
                     label=f"rl {rl}, hv {hv}")
    axes.axhline(POUT_MIN_DBM, color="black", linewidth=0.7, linestyle="--")
    axes.axvline(EFF_MIN_PCT, color="black", linewidth=0.7, linestyle="--")
    axes.grid(linewidth=0.3)
    axes.tick_params(labelsize=7)


def main() -> int:
    parser = argparse.ArgumentParser(
        description='Plot output power against drain efficiency of the Class-E maps at every corner.')
    parser.add_argument("folder", type=Path, nargs="?", default=Path("build/sizing"))
    parser.add_argument("--out", type=Path, default=Path("doc/figures/classe_map.png"))
    args = parser.parse_args()

    figure, panels = plt.subplots(2, 3, figsize=(9.0, 5.6), dpi=80, sharex=True, sharey=True)
    for axes, corner in zip(panels.flat, CORNERS):
        rows = [row for row in read_rows(args.folder / f"map_{corner}_runs.csv")
                if row["status"] == "ok"]
        grid = [row for row in rows if row["cx_scale"] != "chosen"]
        chosen = [row for row in rows if row["cx_scale"] == "chosen"]
        scatter(axes, grid, "pout_dbm", "drain_eff_pct")
        edge = frontier(rows)
        axes.plot([float(row["drain_eff_pct"]) for row in edge],
                  [float(row["pout_dbm"]) for row in edge], color="black", linewidth=0.9)
        axes.scatter([float(row["drain_eff_pct"]) for row in chosen],
                     [float(row["pout_dbm"]) for row in chosen], s=30, marker="*",
                     color="black", zorder=3, label="chosen (60, 90 ps)")
        axes.set_title(corner, fontsize=8)

    worst = [row for row in read_rows(args.folder / "map_corners.csv")
             if not math.isnan(float(row["pout_min"] or "nan"))]
    last = panels.flat[-1]
    scatter(last, [row for row in worst if row["cx_scale"] != "chosen"], "pout_min", "eff_min")
    last.scatter([float(row["eff_min"]) for row in worst if row["cx_scale"] == "chosen"],
                 [float(row["pout_min"]) for row in worst if row["cx_scale"] == "chosen"],
                 s=30, marker="*", color="black", zorder=3, label="chosen (60, 90 ps)")
    last.set_title("worst of five corners, per design", fontsize=8)
    last.legend(fontsize=6, loc="lower left", markerscale=2)
    for axes in panels[1]:
        axes.set_xlabel("drain efficiency (%)", fontsize=8)
    for axes in panels[:, 0]:
        axes.set_ylabel("output power (dBm)", fontsize=8)
    figure.suptitle("make map (sizing/classe_map.py, sizing/plot_map.py): stack only, ideal "
                    "gate drive, schematic devices with extracted wiring; frontier in black",
                    fontsize=8)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"{args.out}: {args.out.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
