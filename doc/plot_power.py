#!/usr/bin/env python3
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
LEVEL_FIGURE = re.compile(r"^pout_dbm_(\d+)\s*=\s*(\S+)\s*$")
# signoff names a run folder after its corner and the at values, tt_part_0.0
RUN_FOLDER = re.compile(r"^(\w+?)_part_(\d+)(\.0)?$")


class PlotError(Exception):
    """A run or figure that the plot needs and cannot find."""


def corner_levels(base: Path) -> dict[str, dict[int, float]]:
    """Output power per level for each corner, from every run's post.log under base."""
    bench = base / "spec" / "levels"
    if not bench.is_dir():
        raise PlotError(f"{bench}: no such folder (make levels writes it)")
    found: dict[str, dict[int, float]] = {}
    for folder in sorted(bench.iterdir()):
        match = RUN_FOLDER.match(folder.name)
        if not match:
            continue
        log = folder / "post.log"
        if not log.is_file():
            print(f"plot_power: {log} is missing, so that run did not finish", file=sys.stderr)
            continue
        for line in log.read_text(errors="replace").splitlines():
            level = LEVEL_FIGURE.match(line)
            if level:
                value = float(level.group(2))
                if not math.isfinite(value):
                    raise PlotError(f"{log}: level {level.group(1)} reads {value}")
                found.setdefault(match.group(1), {})[int(level.group(1))] = value
    if not found:
        raise PlotError(f"{bench}: no run printed an output power per level")
    return found


def plot(levels: dict[str, dict[int, float]], out: Path) -> None:
    plt.rcParams.update({"font.size": 8})
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner in CORNERS:
        if corner in levels:
            points = sorted(levels[corner].items())
            axes.plot([p[0] for p in points], [p[1] for p in points], marker=".",
                      label=f"{corner} ({len(points)} levels)")
    axes.axhspan(-26, -20, color="0.9", zorder=0)
    axes.set_xlabel("level")
    axes.set_ylabel("output power (dBm)")
    axes.set_xlim(-0.5, 31.5)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(out)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Output power against level at every corner.")
    parser.add_argument("runs", type=Path, nargs="+",
                        help="output folders of signoff sim ... levels; later ones add levels")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        levels: dict[str, dict[int, float]] = {}
        for folder in args.runs:
            for corner, found in corner_levels(folder).items():
                levels.setdefault(corner, {}).update(found)
        plot(levels, args.out)
    except PlotError as err:
        print(f"plot_power: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
