from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import cycles
from .rawfile import RawData, RawError, plain_name, read_raw
from .spectrum import MeasureError, carrier_spectrum, dbc, dbm, difference_sidebands_dbc, \
    envelope_modulation, sidebands_dbc, whole_periods, window_mean

CARRIER = 2.44e9
RIPPLE = 48.8e6
LOAD = 50.0
# powers the main bench must hold; any other p_<name> vector is a loss.
SUPPLIES = ("drain", "driver", "bias")
MAIN_POWERS = SUPPLIES + ("lo",)
# the driver rail's final value is its mean over the end of the startup record.
FINAL_SPAN = 2e-9
POWER_NAME = re.compile(r"p_[a-z0-9_]+")
# the quiet record's rail may keep this share of the ripple's tone, and differ by this
# many volts in its mean, before the two records count as different runs.
QUIET_TONE = 1e-4
QUIET_OFFSET = 1e-5


class PostError(Exception):
    """A post run that cannot give its figures."""


def open_record(raw_name: str) -> RawData:
    """The transient plot in $SIGNOFF_DIR/<raw_name>.raw."""
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise PostError(f"SIGNOFF_DIR is not set: it must name the run folder that "
                        f"holds {raw_name}.raw")
    if not Path(folder).is_dir():
        raise PostError(f"SIGNOFF_DIR={folder} is not a folder")
    raw = read_raw(Path(folder) / f"{raw_name}.raw")
    if "complex" in raw.flags.lower() or "time" not in raw:
        raise PostError(f"{raw.source}: expected a transient plot with a time vector, "
                        f"got '{raw.plotname}' ({raw.flags})")
    vector(raw, "time")
    return raw


def vector(raw: RawData, name: str) -> np.ndarray:
    """A vector of the plot, all of it finite."""
    values = raw[name]
    bad = np.nonzero(~np.isfinite(values))[0]
    if len(bad):
        at = raw["time"][bad[0]] if "time" in raw else bad[0]
        raise PostError(f"{raw.source}: vector {name!r} is not finite ({values[bad[0]]}) "
                        f"at time {at:.6g} s and {len(bad) - 1} more points")
    return values


def power_vectors(raw: RawData) -> dict[str, str]:
    """Map <name> -> stored vector name for every p_<name> vector."""
    found: dict[str, str] = {}
    for key in raw:
        plain = plain_name(key)
        if POWER_NAME.fullmatch(plain):
            name = plain[2:]
            if name in found:
                raise PostError(f"{raw.source}: power vector p_{name} appears twice: "
                                f"{found[name]} and {key}")
            found[name] = key
    return found


def run_main(args: argparse.Namespace) -> dict[str, float]:
    raw = open_record(args.raw or "main")
    time = vector(raw, "time")
    duration = whole_periods(args.carrier, args.periods)
    stop = args.start + duration
    spectrum = carrier_spectrum(time, vector(raw, "out"), carrier=args.carrier,
                                start=args.start, duration=duration)
    carrier_amplitude = spectrum.amplitude(args.carrier)
    pout_w = carrier_amplitude ** 2 / (2 * args.load)

    powers = power_vectors(raw)
    missing = [f"p_{name}" for name in MAIN_POWERS if name not in powers]
    if missing:
        raise PostError(f"{raw.source}: no power vector {', '.join(missing)}; the file "
                        f"holds: {', '.join(raw)}")
    mean_w = {name: window_mean(time, vector(raw, key), args.start, stop)
              for name, key in powers.items()}
    if not mean_w["drain"] > 0:
        raise PostError(f"mean p_drain is {mean_w['drain'] * 1e3:.6g} mW: drain "
                        f"efficiency needs positive power drawn from the drain rail")
    supply_w = sum(mean_w[name] for name in SUPPLIES)
    if not supply_w > 0:
        raise PostError(f"mean supply power is {supply_w * 1e3:.6g} mW: power-added "
                        f"efficiency needs positive supply power")

    figures = {
        "pout_dbm": dbm(carrier_amplitude, args.load),
        "drain_eff_pct": 100 * pout_w / mean_w["drain"],
        "pae_pct": 100 * (pout_w - mean_w["lo"]) / supply_w,
        "supply_mw": 1e3 * supply_w,
        "harmonic2_dbc": dbc(spectrum.amplitude(2 * args.carrier), carrier_amplitude),
        "harmonic3_dbc": dbc(spectrum.amplitude(3 * args.carrier), carrier_amplitude),
    }
    for name in MAIN_POWERS:
        figures[f"{name}_mw"] = 1e3 * mean_w[name]
    for name in sorted(set(powers) - set(MAIN_POWERS)):
        figures[f"loss_{name}_mw"] = 1e3 * mean_w[name]
    return figures


def run_ripple(args: argparse.Namespace) -> dict[str, float]:
    name = args.raw or "ripple"
    raw = open_record(name)
    quiet = open_record(args.quiet or f"{name}_quiet")
    duration = whole_periods(args.ripple, args.ripple_periods)
    time = vector(raw, "time")
    quiet_time = vector(quiet, "time")
    window = dict(carrier=args.carrier, start=args.start, duration=duration)
    spectrum = carrier_spectrum(time, vector(raw, "out"), **window)
    quiet_spectrum = carrier_spectrum(quiet_time, vector(quiet, "out"), **window)
    rail_mv = check_quiet_rail(args, raw, quiet, window)

    # sidebands of the ripple record less the quiet one; the quiet record's own are the floor
    sides = difference_sidebands_dbc(spectrum, quiet_spectrum, args.carrier, args.ripple)
    floor = sidebands_dbc(quiet_spectrum, args.carrier, args.ripple)
    single = sidebands_dbc(spectrum, args.carrier, args.ripple)
    figures = {
        "carrier_dbm": dbm(spectrum.amplitude(args.carrier), args.load),
        "sideband_low_dbc": sides.low,
        "sideband_high_dbc": sides.high,
        "sideband_dbc": sides.worse,
        "floor_low_dbc": floor.low,
        "floor_high_dbc": floor.high,
        "floor_dbc": floor.worse,
        "single_record_dbc": single.worse,
        "rail_ripple_mv": rail_mv,
    }
    am, pm = envelope_modulation(spectrum, args.carrier, args.ripple, quiet=quiet_spectrum)
    figures["am_sideband_dbc"] = dbc(am / 2, 1.0)
    figures["pm_sideband_dbc"] = dbc(pm / 2, 1.0)

    # edge timing from the ripple record alone
    if args.edges:
        for edge, rising in (("turn_on", True), ("turn_off", False)):
            seconds_per_volt = cycles.timing_sensitivity(
                time, vector(raw, "gate"), vector(raw, "vdd_driver"),
                period=1 / args.carrier, ripple=args.ripple, start=args.start,
                stop=args.start + duration, rising=rising)
            figures[f"{edge}_ps_per_mv"] = seconds_per_volt * 1e9
    return figures


def check_quiet_rail(args: argparse.Namespace, raw: RawData, quiet: RawData,
                     window: dict) -> float:
    """Ripple in mV on the rail source of the ripple record, after checking the quiet one.

    The quiet record must carry the same rail with no tone at the ripple
    frequency, or the difference of the two would not be the ripple's own.
    """
    levels = []
    for record in (raw, quiet):
        rail = carrier_spectrum(vector(record, "time"), vector(record, "rail"), **window)
        levels.append((rail.amplitude(0.0), rail.amplitude(args.ripple)))
    (mean, tone), (quiet_mean, quiet_tone) = levels
    if not tone > 0:
        raise PostError(f"{raw.source}: the rail carries no tone at "
                        f"{args.ripple / 1e6:.6g} MHz")
    if quiet_tone > QUIET_TONE * tone:
        raise PostError(f"{quiet.source}: the rail still carries {quiet_tone * 1e3:.4g} mV at "
                        f"{args.ripple / 1e6:.6g} MHz against {tone * 1e3:.4g} mV with the "
                        f"ripple, so the ripple was not turned off")
    if abs(quiet_mean - mean) > QUIET_OFFSET:
        raise PostError(f"{quiet.source}: the rail averages {quiet_mean:.6g} V against "
                        f"{mean:.6g} V with the ripple, so the two records differ in more "
                        f"than the ripple")
    return 1e3 * tone


def run_startup(args: argparse.Namespace) -> dict[str, float]:
    raw = open_record(args.raw or "startup")
    time = vector(raw, "time")
    gate = vector(raw, "gate")
    rail = vector(raw, "vdd_driver")
    final = cycles.final_value(time, rail, FINAL_SPAN)
    if not final > 0:
        raise PostError(f"the driver rail ends at {final:.6g} V: it never comes up")
    rail_up = cycles.first_crossing(time, rail, 0.9 * final)
    # cycle edges: whole carrier periods stepped back from the end of the record.
    # the figure is negative if the drive settles before the rail reaches 90 %.
    settle = cycles.settle_time(time, gate, rail, period=1 / args.carrier,
                                reference_time=rail_up, count=args.cycles)
    return {"settle_ns": 1e9 * settle}


def run_duty(args: argparse.Namespace) -> dict[str, float]:
    raw = open_record(args.raw or "duty")
    time = vector(raw, "time")
    period = 1 / args.carrier
    stop = args.start + whole_periods(args.carrier, args.periods)
    rail = window_mean(time, vector(raw, "vdd_driver"), args.start, stop)
    if not rail > 0:
        raise PostError(f"the driver rail averages {rail:.6g} V over the window")
    # cycle edges: whole carrier periods from the window start.
    result = cycles.analyze_cycles(time, vector(raw, "gate"),
                                   cycles.edges_from(args.start, period, args.periods),
                                   rail, 0.5)
    return {"duty_pct": 100 * float(np.mean(result.duty)),
            "gate_swing_pct": 100 * float(np.mean(result.swing))}


def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="python3 -m paveclass.post",
        description="Figures of a paveclass bench from $SIGNOFF_DIR/<raw>.raw.")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")

    def bench(name: str, run, help_text: str, start: float | None = None,
              load: bool = False) -> argparse.ArgumentParser:
        sub = benches.add_parser(name, help=help_text, description=help_text)
        sub.set_defaults(run=run)
        sub.add_argument("--raw", metavar="NAME", default=None,
                         help=f"read $SIGNOFF_DIR/NAME.raw (default: {name})")
        sub.add_argument("--carrier", type=float, default=CARRIER, metavar="HZ",
                         help="carrier frequency (default: %(default)g)")
        if start is not None:
            sub.add_argument("--start", type=float, default=start, metavar="S",
                             help="window start (default: %(default)g)")
        if load:
            sub.add_argument("--load", type=float, default=LOAD, metavar="OHM",
                             help="load resistance (default: %(default)g)")
        return sub

    sub = bench("main", run_main, "output power, efficiencies, harmonics, losses",
                start=12e-9, load=True)
    sub.add_argument("--periods", type=int, default=40,
                     help="window length in carrier periods (default: %(default)s)")

    sub = bench("ripple", run_ripple, "sidebands from supply ripple, less a quiet record",
                start=20e-9, load=True)
    sub.add_argument("--ripple", type=float, default=RIPPLE, metavar="HZ",
                     help="ripple frequency (default: %(default)g)")
    sub.add_argument("--ripple-periods", type=int, default=2,
                     help="window length in ripple periods (default: %(default)s)")
    sub.add_argument("--quiet", metavar="NAME", default=None,
                     help="the same record without the ripple, $SIGNOFF_DIR/NAME.raw "
                          "(default: the --raw name with _quiet)")
    sub.add_argument("--edges", action="store_true",
                     help="also the switch-gate edge timing per mV of rail, from the "
                          "vectors gate and vdd_driver")

    sub = bench("startup", run_startup, "settle time of the switch drive")
    sub.add_argument("--cycles", type=int, default=10,
                     help="consecutive good cycles that count as settled "
                          "(default: %(default)s)")

    sub = bench("duty", run_duty, "duty cycle and swing of the switch gate", start=12e-9)
    sub.add_argument("--periods", type=int, default=40,
                     help="window length in carrier periods (default: %(default)s)")
    return parser


def report(prog: str, compute, errors: tuple[type[Exception], ...] = ()) -> int:
    """Print compute()'s figures as 'name = value', or an error and exit status 1.

    A figure that is not a finite number is an error, so no run reads it as a value.
    """
    try:
        figures = compute()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise PostError(f"{name} is {value}: not a finite number")
    except (PostError, RawError, MeasureError, *errors) as err:
        print(f"{prog}: error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    return report(f"paveclass.post {args.bench}", lambda: args.run(args))


if __name__ == "__main__":
    sys.exit(main())
