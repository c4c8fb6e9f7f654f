#!/usr/bin/env python3
from __future__ import annotations

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from paveclass.rawfile import RawError, read_raw  # noqa: E402
from paveclass.spectrum import (MeasureError, carrier_spectrum, dbc,  # noqa: E402
                                difference_sidebands_dbc, whole_periods)

CARRIER = 2.44e9
RIPPLE = 48.8e6
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
WAVEFORM_CORNERS = ("tt", "ss_hot")
LIMITS = ROOT / "signoff" / "paveclass.limits.toml"
DPI = 100
FONT = 8

# windows of the post steps in signoff/paveclass.toml
STEADY_START = 12e-9
RIPPLE_START = 32e-9
RIPPLE_PERIODS = 2

WAVEFORM_PERIODS = 3
SPECTRUM_BINS = 8
SPECTRUM_FLOOR = -90.0
# the plotted sideband must match the run's own figure to the digits values.csv keeps
SIDEBAND_MATCH_DB = 0.01

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class PlotError(Exception):
    """A run, vector or figure that a plot needs and cannot find."""


def run_folder(base: Path, run: str, bench: str, point: str) -> Path:
    folder = base / run / "spec" / bench / point
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder (make datasheet-plots writes it)")
    return folder


def printed_figures(path: Path, names: tuple[str, ...]) -> dict[str, float]:
    """Figures a bench printed as 'name = number', each of `names` required and finite."""
    if not path.is_file():
        raise PlotError(f"{path}: not found, so the run did not finish")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    figures = {}
    for name in names:
        if name not in found:
            raise PlotError(f"{path}: the run printed no figure {name}")
        if not math.isfinite(found[name]):
            raise PlotError(f"{path}: figure {name} is {found[name]}")
        figures[name] = found[name]
    return figures


def header_params(folder: Path) -> dict[str, float]:
    path = folder / "header.spice"
    if not path.is_file():
        raise PlotError(f"{path}: not found, so the run's operating point is unknown")
    params = {}
    for line in path.read_text().splitlines():
        match = PARAM_LINE.match(line.strip())
        if match:
            params[match.group(1).lower()] = float(match.group(2))
    return params


def row_value(base: Path, run: str, row: str, where: str) -> float:
    path = base / run / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: not found")
    with path.open(newline="") as handle:
        for line in csv.DictReader(handle):
            if line["row"] == row and line["where"] == where:
                value = float(line["value"])
                if not math.isfinite(value):
                    raise PlotError(f"{path}: row {row} at {where} is {value}")
                return value
    raise PlotError(f"{path}: no row {row} at {where}")


def spec_limit(name: str, key: str) -> float:
    with LIMITS.open("rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    for spec in specs:
        if spec.get("name") == name and key in spec:
            return float(spec[key])
    raise PlotError(f"{LIMITS}: no {key} for spec row {name}")


def record_vector(raw, name: str) -> np.ndarray:
    values = np.asarray(raw[name], dtype=float)
    if not np.all(np.isfinite(values)):
        raise PlotError(f"{raw.source}: vector {name} is not finite")
    return values


def style(axes) -> None:
    axes.grid(linewidth=0.3)
    axes.tick_params(labelsize=FONT)


def save(figure, path: Path) -> None:
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}: {path.stat().st_size / 1024:.0f} kB")


def plot_waveforms(base: Path):
    traces = (("drain", "drain", "tab:red"), ("xpa.xcore.mid", "mid", "tab:orange"),
              ("gate", "switch gate", "tab:blue"), ("out", "output", "tab:green"))
    stop = STEADY_START + whole_periods(CARRIER, WAVEFORM_PERIODS)
    drain_max = spec_limit("drain_peak", "max")
    mid_max = spec_limit("mid_peak", "max")

    figure, panels = plt.subplots(len(WAVEFORM_CORNERS), 1, figsize=(7.0, 5.2),
                                  sharex=True, sharey=True)
    for axes, corner in zip(panels, WAVEFORM_CORNERS):
        raw = read_raw(run_folder(base, "main", "main", corner) / "main.raw")
        time = record_vector(raw, "time")
        if time[0] > STEADY_START or time[-1] < stop:
            raise PlotError(f"{raw.source}: the record spans {time[0] * 1e9:.3f} to "
                            f"{time[-1] * 1e9:.3f} ns, short of {STEADY_START * 1e9:g} "
                            f"to {stop * 1e9:.3f} ns")
        inside = (time >= STEADY_START) & (time <= stop)
        for name, label, colour in traces:
            axes.plot(1e9 * time[inside], record_vector(raw, name)[inside], color=colour,
                      linewidth=0.9, label=label)
        axes.axhline(drain_max, color="tab:red", linewidth=0.7, linestyle="--")
        axes.axhline(mid_max, color="tab:orange", linewidth=0.7, linestyle="--")
        axes.set_title(corner, fontsize=FONT)
        axes.set_ylabel("voltage (V)", fontsize=FONT)
        style(axes)
    panels[0].legend(fontsize=FONT - 1, loc="upper right", ncol=4)
    panels[-1].set_xlabel("time (ns)", fontsize=FONT)
    return figure, "datasheet_waveforms.png"


def plot_corners(base: Path):
    names = ("pout_dbm", "pout_transistors_dbm", "drain_eff_pct", "drain_eff_transistors_pct")
    figures = {corner: printed_figures(run_folder(base, "model", "model", corner)
                                       / "command.log", names) for corner in CORNERS}
    for corner in CORNERS:
        row = figures[corner]
        print(f"model {corner}: model {row['pout_dbm']:.2f} dBm {row['drain_eff_pct']:.1f} %, "
              f"transistors {row['pout_transistors_dbm']:.2f} dBm "
              f"{row['drain_eff_transistors_pct']:.1f} %")

    positions = np.arange(len(CORNERS))
    panels_spec = (("pout_dbm", "pout_transistors_dbm", "output power (dBm)",
                    spec_limit("pout", "min")),
                   ("drain_eff_pct", "drain_eff_transistors_pct", "drain efficiency (%)",
                    spec_limit("drain_efficiency", "min")))
    figure, panels = plt.subplots(1, 2, figsize=(7.0, 3.0))
    for axes, (model, transistors, label, minimum) in zip(panels, panels_spec):
        axes.plot(positions, [figures[corner][model] for corner in CORNERS], "o",
                  color="tab:blue", markersize=5, label="model")
        axes.plot(positions, [figures[corner][transistors] for corner in CORNERS], "s",
                  color="tab:red", markersize=5, label="transistors")
        axes.axhline(minimum, color="black", linewidth=0.7, linestyle="--", label="limit")
        axes.set_xticks(positions, CORNERS)
        axes.set_ylabel(label, fontsize=FONT)
        style(axes)
    panels[0].legend(fontsize=FONT - 1, loc="lower left")
    return figure, "datasheet_corners.png"


def sweep_points(base: Path, run: str, bench: str, names: tuple[str, ...],
                 rails: list[float]) -> list[tuple[float, dict[str, float]]]:
    """(drain rail, figures) of every point of a drain-rail run at tt."""
    bench_folder = base / run / "spec" / bench
    if not bench_folder.is_dir():
        raise PlotError(f"{bench_folder}: no such run folder (make datasheet-plots writes it)")
    points = {}
    for folder in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
        params = header_params(folder)
        if "vdd" not in params:
            raise PlotError(f"{folder}/header.spice: no .param vdd")
        points[round(params["vdd"], 6)] = folder
    missing = [rail for rail in rails if round(rail, 6) not in points]
    if missing:
        raise PlotError(f"{bench_folder}: no run at drain rail "
                        f"{', '.join(f'{rail:g} V' for rail in missing)}")
    return [(rail, printed_figures(points[round(rail, 6)] / "command.log", names))
            for rail in rails]


def plot_drain_rail(base: Path, rails: list[float]):
    model = sweep_points(base, "vdd", "model_only", ("pout_dbm", "drain_eff_pct"), rails)
    ends = sweep_points(base, "vdd_ends", "model",
                        ("pout_transistors_dbm", "drain_eff_transistors_pct"),
                        [rails[0], rails[-1]])
    for rail, row in model:
        print(f"drain rail {rail:g} V: model {row['pout_dbm']:.2f} dBm "
              f"{row['drain_eff_pct']:.1f} %")
    for rail, row in ends:
        print(f"drain rail {rail:g} V: transistors {row['pout_transistors_dbm']:.2f} dBm "
              f"{row['drain_eff_transistors_pct']:.1f} %")

    figure, panels = plt.subplots(1, 2, figsize=(7.0, 3.0))
    for axes, (line, points, label) in zip(panels, (
            ("pout_dbm", "pout_transistors_dbm", "output power (dBm)"),
            ("drain_eff_pct", "drain_eff_transistors_pct", "drain efficiency (%)"))):
        axes.plot([rail for rail, _ in model], [row[line] for _, row in model], "o-",
                  color="tab:blue", markersize=4, linewidth=0.9, label="model")
        axes.plot([rail for rail, _ in ends], [row[points] for _, row in ends], "s",
                  color="tab:red", markersize=5, label="transistors")
        axes.set_xlabel("drain rail (V)", fontsize=FONT)
        axes.set_ylabel(label, fontsize=FONT)
        style(axes)
    panels[0].legend(fontsize=FONT - 1, loc="upper left")
    return figure, "datasheet_drain_rail.png"


def plot_ripple(base: Path):
    benches = (("ripple_drain", "drain_ripple", "drain rail, 10 mV at 48.8 MHz"),
               ("ripple_driver", "driver_ripple", "driver rail, 20 mV at 48.8 MHz"))
    duration = whole_periods(RIPPLE, RIPPLE_PERIODS)
    offsets = np.arange(-SPECTRUM_BINS, SPECTRUM_BINS + 1) / duration

    figure, panels = plt.subplots(1, 2, figsize=(7.0, 3.0), sharey=True)
    for axes, (bench, row, title) in zip(panels, benches):
        folder = run_folder(base, "ripple", bench, "tt")
        spectra = []
        for name in (bench, f"{bench}_quiet"):
            raw = read_raw(folder / f"{name}.raw")
            spectra.append(carrier_spectrum(record_vector(raw, "time"),
                                            record_vector(raw, "out"), carrier=CARRIER,
                                            start=RIPPLE_START, duration=duration))
        spectrum, quiet = spectra

        # the ripple record less the quiet one, and the quiet record's own bins as the floor
        reference = spectrum.amplitude(CARRIER)
        bins = [spectrum.bin(CARRIER + offset) for offset in offsets]
        levels = np.array([dbc(2 * abs(spectrum.coefficients[index]
                                       - quiet.coefficients[index]), reference)
                           if index != spectrum.bin(CARRIER) else 0.0 for index in bins])
        floor = np.array([dbc(2 * abs(quiet.coefficients[index]), reference)
                          if index != spectrum.bin(CARRIER) else np.nan for index in bins])
        sides = difference_sidebands_dbc(spectrum, quiet, CARRIER, RIPPLE)
        recorded = row_value(base, "ripple", row, "tt")
        if abs(sides.worse - recorded) > SIDEBAND_MATCH_DB:
            raise PlotError(f"{raw.source}: the larger sideband is {sides.worse:.3f} dBc "
                            f"here and {recorded:.3f} dBc in the run's values.csv")
        print(f"{bench} tt: sidebands {sides.low:.2f} and {sides.high:.2f} dBc")

        shown = np.maximum(levels, SPECTRUM_FLOOR)
        axes.vlines(offsets / 1e6, SPECTRUM_FLOOR, shown, color="tab:gray", linewidth=1.2)
        axes.plot(offsets / 1e6, shown, "o", color="tab:gray", markersize=3,
                  label="with ripple less without")
        axes.plot(offsets / 1e6, np.maximum(floor, SPECTRUM_FLOOR), "_", color="tab:blue",
                  markersize=7, label="without ripple (floor)")
        axes.plot([-RIPPLE / 1e6, RIPPLE / 1e6], [sides.low, sides.high], "o",
                  color="tab:red", markersize=5, label="ripple sidebands")
        for offset, level, side, align in ((-RIPPLE, sides.low, -5, "right"),
                                           (RIPPLE, sides.high, 5, "left")):
            axes.annotate(f"{level:.1f}", (offset / 1e6, level), xytext=(side, 0),
                          textcoords="offset points", ha=align, va="center",
                          fontsize=FONT - 1, color="tab:red")
        limit = spec_limit(row, "max")
        axes.axhline(limit, color="black", linewidth=0.7, linestyle="--",
                     label=f"limit {limit:g} dBc")
        axes.set_ylim(SPECTRUM_FLOOR, 10)
        axes.set_title(title, fontsize=FONT)
        axes.set_xlabel("offset from 2.44 GHz (MHz)", fontsize=FONT)
        axes.legend(fontsize=FONT - 1, loc="upper left")
        style(axes)
    panels[0].set_ylabel("level (dBc)", fontsize=FONT)
    return figure, "datasheet_ripple_spectrum.png"


def main() -> int:
    parser = argparse.ArgumentParser(
        description="Draw the datasheet's plots from the runs of make datasheet-plots.")
    parser.add_argument("runs", type=Path, nargs="?", default=Path("build/datasheet"))
    parser.add_argument("--out", type=Path, default=Path("doc/figures"))
    parser.add_argument("--vdd", default="0.85,0.875,0.9,0.925,0.95", metavar="V,V,...",
                        help="drain-rail points of the model sweep (default: %(default)s)")
    args = parser.parse_args()
    try:
        rails = sorted(float(text) for text in args.vdd.split(","))
    except ValueError:
        parser.error(f"--vdd {args.vdd}: not a list of numbers")

    # every figure is drawn before any is saved, so a failed run leaves doc/figures as it was
    try:
        figures = [plot_waveforms(args.runs), plot_corners(args.runs),
                   plot_drain_rail(args.runs, rails), plot_ripple(args.runs)]
    except (PlotError, RawError, MeasureError) as err:
        print(f"plot_datasheet: error: {err}", file=sys.stderr)
        return 1
    for figure, name in figures:
        save(figure, args.out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
