from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from .post import PostError, open_record, report, vector
from .rawfile import read_raw
from .spectrum import carrier_spectrum, dbm, whole_periods, window_mean

CARRIER = 2.44e9
LOAD = 50.0
SUPPLIES = ("drain", "driver", "bias")

# step limits: 2 dB where the upper level of a step lies above -10 dBm, 3 dB below it
STEP_KNEE_DBM = -10.0
STEP_LIMIT_HIGH_DB = 2.0
STEP_LIMIT_LOW_DB = 3.0

LEVEL_RAW = re.compile(r"levels_(\d+)\.raw")


def output_figures(time, out, powers: dict[str, np.ndarray], *, start: float, periods: int,
                   carrier: float = CARRIER, load: float = LOAD) -> dict[str, float]:
    """Output power, drain efficiency, PAE and supply power over whole carrier periods."""
    duration = whole_periods(carrier, periods)
    spectrum = carrier_spectrum(time, out, carrier=carrier, start=start, duration=duration)
    amplitude = spectrum.amplitude(carrier)
    pout_w = amplitude ** 2 / (2 * load)
    mean_w = {name: window_mean(time, values, start, start + duration)
              for name, values in powers.items()}
    missing = [name for name in SUPPLIES + ("lo",) if name not in mean_w]
    if missing:
        raise PostError(f"no power record for {', '.join(missing)}")
    if not mean_w["drain"] > 0:
        raise PostError(f"mean drain-rail power is {mean_w['drain'] * 1e3:.6g} mW, "
                        f"not positive")
    supply_w = sum(mean_w[name] for name in SUPPLIES)
    return {
        "pout_dbm": dbm(amplitude, load),
        "drain_eff_pct": 100 * pout_w / mean_w["drain"],
        "pae_pct": 100 * (pout_w - mean_w["lo"]) / supply_w,
        "supply_mw": 1e3 * supply_w,
    }


def carrier_ripple(time, values, *, start: float, periods: int,
                   carrier: float = CARRIER, points: int = 200) -> float:
    """Largest peak-to-peak swing within one carrier period, over whole periods from start.

    Taking each period on its own leaves out the node's slow settling, which a
    peak-to-peak over the whole window would count as ripple.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    period = 1 / carrier
    stop = start + periods * period
    if periods < 1 or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise PostError(f"the record from {time[0]:.6g} to {time[-1]:.6g} s does not hold "
                        f"{periods} periods from {start:.6g} s")
    swings = []
    for k in range(periods):
        grid = np.linspace(start + k * period, start + (k + 1) * period, points)
        swings.append(float(np.ptp(np.interp(grid, time, values))))
    return max(swings)


def step_figures(pout_dbm: dict[int, float]) -> dict[str, float]:
    """Smallest step between neighbouring levels, and the largest step over its limit.

    The levels must be consecutive. A step is judged against 2 dB when its upper
    level lies above STEP_KNEE_DBM and against 3 dB otherwise.
    """
    order = sorted(pout_dbm)
    if len(order) < 2:
        raise PostError(f"steps need two levels or more, got {order}")
    gaps = [high - low for low, high in zip(order, order[1:]) if high - low != 1]
    if gaps:
        raise PostError(f"levels {order} are not consecutive, so their steps are not "
                        f"steps of one level")
    steps = []
    for low, high in zip(order, order[1:]):
        step = pout_dbm[high] - pout_dbm[low]
        limit = STEP_LIMIT_HIGH_DB if pout_dbm[high] > STEP_KNEE_DBM else STEP_LIMIT_LOW_DB
        steps.append((step, step / limit, low))
    smallest = min(steps)
    largest = max(steps, key=lambda item: item[1])
    return {
        "step_min_db": smallest[0],
        "step_min_from_level": float(smallest[2]),
        "step_ratio": largest[1],
        "step_ratio_from_level": float(largest[2]),
    }


def level_records(folder: Path) -> dict[int, Path]:
    found = {int(match.group(1)): path for path in folder.iterdir()
             if (match := LEVEL_RAW.fullmatch(path.name))}
    if not found:
        raise PostError(f"{folder}: no levels_<level>.raw file")
    bad = sorted(level for level in found if not 0 <= level <= 31)
    if bad:
        raise PostError(f"{folder}: levels {bad} are outside 0 to 31")
    return dict(sorted(found.items()))


def run_levels(args: argparse.Namespace) -> dict[str, float]:
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        raise PostError("SIGNOFF_DIR must name the run folder that holds levels_<level>.raw")
    duration = whole_periods(args.carrier, args.periods)
    stop = args.start + duration
    idle = folder / "levels_idle.raw"
    if idle.exists():
        raw = read_raw(idle)
        spectrum = carrier_spectrum(vector(raw, "time"), vector(raw, "out"),
                                    carrier=args.carrier, start=args.idle_start,
                                    duration=duration)
        return {"idle_out_dbm": dbm(spectrum.amplitude(args.carrier), args.load)}
    records = level_records(folder)
    figures: dict[str, float] = {}
    pout: dict[int, float] = {}
    peaks = {"vdrain_peak": [], "vmid_peak": [], "gate_ripple_mv": []}
    pin_ma: dict[int, float] = {}
    for level, path in records.items():
        raw = read_raw(path)
        time = vector(raw, "time")
        spectrum = carrier_spectrum(time, vector(raw, "out"), carrier=args.carrier,
                                    start=args.start, duration=duration)
        pout[level] = dbm(spectrum.amplitude(args.carrier), args.load)
        figures[f"pout_dbm_{level}"] = pout[level]
        peaks["vdrain_peak"].append(float(np.max(vector(raw, "drain"))))
        peaks["vmid_peak"].append(float(np.max(vector(raw, "xpa.xcore.mid"))))
        gate = vector(raw, "xpa.cascode_gate")
        ripple_mv = 1e3 * carrier_ripple(time, gate, start=args.start, periods=args.periods,
                                         carrier=args.carrier)
        peaks["gate_ripple_mv"].append(ripple_mv)
        figures[f"gate_ripple_mv_{level}"] = ripple_mv
        # the source current is minus the current into the pin
        pin_ma[level] = -1e3 * window_mean(time, vector(raw, "i(vbias)"), args.start, stop)
        figures[f"gate_v_{level}"] = window_mean(time, gate, args.start, stop)
    for name, values in peaks.items():
        figures[name] = max(values)
    intermediate = [value for level, value in pin_ma.items() if level < 31]
    if intermediate:
        figures["pin_ma_max"] = max(intermediate)
    if 0 in pout:
        figures["lowest_dbm"] = pout[0]
    if 31 in pout:
        figures["full_dbm"] = pout[31]
        figures["full_pin_ua"] = 1e3 * pin_ma[31]
    order = sorted(pout)
    if all(high - low == 1 for low, high in zip(order, order[1:])) and len(order) > 1:
        figures.update(step_figures(pout))
    return figures


def run_full_power(args: argparse.Namespace) -> dict[str, float]:
    full = open_record("full")
    reference = open_record("reference")
    common = dict(start=args.start, periods=args.periods, carrier=args.carrier, load=args.load)
    ours = output_figures(vector(full, "time"), vector(full, "out"),
                          {name: vector(full, f"p_{name}") for name in SUPPLIES + ("lo",)},
                          **common)
    theirs = output_figures(vector(reference, "time"), vector(reference, "out_ref"),
                            {name: vector(reference, f"reference_p_{name}")
                             for name in SUPPLIES + ("lo",)}, **common)
    figures = dict(ours)
    figures.update({f"reference_{name}": value for name, value in theirs.items()})
    figures["pout_delta_db"] = ours["pout_dbm"] - theirs["pout_dbm"]
    figures["drain_eff_delta_pts"] = ours["drain_eff_pct"] - theirs["drain_eff_pct"]
    figures["pae_delta_pts"] = ours["pae_pct"] - theirs["pae_pct"]
    figures["supply_delta_mw"] = ours["supply_mw"] - theirs["supply_mw"]
    ripple = dict(start=args.start, periods=args.periods, carrier=args.carrier)
    figures["gate_ripple_mv"] = 1e3 * carrier_ripple(vector(full, "time"), vector(full, "gate"),
                                                     **ripple)
    figures["reference_gate_ripple_mv"] = 1e3 * carrier_ripple(
        vector(reference, "time"), vector(reference, "reference_gate"), **ripple)
    if not figures["reference_gate_ripple_mv"] > 0:
        raise PostError("the reference's gate node shows no carrier ripple")
    figures["gate_ripple_ratio"] = (figures["gate_ripple_mv"]
                                    / figures["reference_gate_ripple_mv"])
    return figures


def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="python3 -m paveclass.power",
        description="Figures of the power-control benches from the raw files in $SIGNOFF_DIR.")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")
    for name, run, text in (("levels", run_levels, "output power, peaks and currents per level"),
                            ("full_power", run_full_power,
                             "full power against the amplifier with its gate on the pin")):
        sub = benches.add_parser(name, help=text, description=text)
        sub.set_defaults(run=run)
        sub.add_argument("--start", type=float, default=12e-9, metavar="S",
                         help="window start (default: %(default)g)")
        sub.add_argument("--periods", type=int, default=24,
                         help="window length in carrier periods (default: %(default)s)")
        sub.add_argument("--carrier", type=float, default=CARRIER, metavar="HZ")
        if name == "levels":
            sub.add_argument("--idle-start", type=float, default=12e-9, metavar="S",
                             help="window start of the idle record, after the drive is gated "
                                  "(default: %(default)g)")
        sub.add_argument("--load", type=float, default=LOAD, metavar="OHM")
    return parser


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    return report(f"paveclass.power {args.bench}", lambda: args.run(args), (OSError,))


if __name__ == "__main__":
    sys.exit(main())
