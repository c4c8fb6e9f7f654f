#!/usr/bin/env python3
from __future__ import annotations

import argparse
import csv
import itertools
import math
import os
import re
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
LOAD = 50.0
POUT_MIN_DBM = 6.0
EFF_MIN_PCT = 30.0
MID_MAX = 1.4
DRAIN_MAX = 3.6
SWITCH_CURRENT = 30e-3

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
LOAD_NETWORK = ROOT / "cells/load_network.sp"

# cmim per um2 and per um of edge at cap_typ; the shunt capacitor is drawn
# at typical and kept at every corner
CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 40e-18
CMIM_MIN_SIDE = 7.0

# hv as in cells/pa_core.sp, instances of 10 um and two fingers under the kit's m
HV_UNIT = 10.0
HV_UNIT_FINGERS = 2

# wiring of the extracted pa_core at 500 um of hv, kept at every width
WIRES = (
    ("drain", "mid", 35.6e-15),
    ("drain", "bias", 23.8e-15),
    ("drain", "gate", 1.1e-15),
    ("drain", "ground", 42.5e-15),
    ("mid", "bias", 18.3e-15),
    ("mid", "gate", 18.2e-15),
    ("mid", "ground", 90.4e-15),
)

# grid
# Each hv width comes with the highest rl whose C_E stays above the map's own
# stack capacitance at every corner, except 26 ohm at 800 um, which is the
# chosen point (the extracted stack bench reads 440 fF there, this map 469 fF).
RL_HV = ((26.0, 800.0), (18.0, 1200.0), (14.0, 1600.0))
LV = (600.0,)
CHOKE_SCALES = (1.0, 2.4)
DUTY = (0.50, 0.55)
EDGES = (60e-12, 90e-12)
# shunt as C_E less the stack capacitance at tt (None), then as multiples of C_E
CX_SCALES = (None, 1.0, 1.6, 2.5)
XE_SCALES = (-0.4, 0.6, 1.152)

# the chosen point of cells/pa_core.sp and cells/load_network.sp, run at every edge
CHOSEN_SIDE = 20.0
CHOSEN = dict(rl=26.0, ql=1.0, lch=4e-9, lv=600.0, hv=800.0, duty=0.50, xe=15.0)

RUN_COUNT = 288 + len(EDGES)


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
    "ss_cold": Corner("ss_cold", "mos_ss", "cap_wcs", -40.0, 0.85, 1.08, 1.60),
    "ff_hot": Corner("ff_hot", "mos_ff", "cap_bcs", 85.0, 0.95, 1.32, 1.80),
    "ff_cold": Corner("ff_cold", "mos_ff", "cap_bcs", -40.0, 0.95, 1.32, 1.80),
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
    edge: float = 60e-12

    @property
    def cascode(self) -> bool:
        return self.hv > 0


def shunt_cap(rl: float) -> float:
    """Infinite-choke Class-E shunt capacitance C_E for load rl."""
    return 0.1836 / (OMEGA * rl)


def excess_reactance(rl: float) -> float:
    """Infinite-choke Class-E excess reactance X for load rl."""
    return 1.152 * rl


def choke_unit(rl: float) -> float:
    """Choke whose reactance at the carrier equals rl."""
    return rl / OMEGA


def cmim_side(cx: float) -> float:
    """Side in um of the square cmim closest to cx at cap_typ."""
    area = CMIM_AREA
    perimeter = 4 * CMIM_PERIMETER
    side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * cx)) / (2 * area)
    return round(side, 2)


def cmim_value(side: float) -> float:
    """Capacitance of a square cmim of `side` um at cap_typ."""
    return CMIM_AREA * side ** 2 + 4 * CMIM_PERIMETER * side


def drawable_shunt(target: float) -> float:
    """The drawable shunt nearest `target`: none, the smallest cmim or a cmim of its own."""
    smallest = cmim_value(CMIM_MIN_SIDE)
    if target < smallest / 2:
        return 0.0
    return max(target, smallest)


def hv_instances(width: float) -> int:
    count = round(width / HV_UNIT)
    if count < 1 or abs(count * HV_UNIT - width) > 1e-6:
        raise ValueError(f"hv width {width:g} um is not a whole number of {HV_UNIT:g} um "
                         f"instances")
    return count


def fingers(width: float) -> int:
    return max(2, 2 * round(width / 10))


def stack_lines(design: Design, nodes: dict[str, str], prefix: str = "") -> list[str]:
    """The switch devices and the extracted wiring, on the nets given by role."""
    drain, gate, mid = nodes["drain"], nodes["gate"], nodes["mid"]
    if not design.cascode:
        return [f"x{prefix}lv {drain} {gate} 0 0 sg13_lv_nmos w={design.lv:g}u l=0.13u "
                f"ng={fingers(design.lv)}"]
    lines = [
        f"x{prefix}lv {mid} {gate} 0 0 sg13_lv_nmos w={design.lv:g}u l=0.13u "
        f"ng={fingers(design.lv)}",
        f"x{prefix}hv {drain} {nodes['bias']} {mid} 0 sg13_hv_nmos w={HV_UNIT:g}u l=0.45u "
        f"ng={HV_UNIT_FINGERS} m={hv_instances(design.hv)}",
    ]
    net = dict(nodes, ground="0")
    for index, (first, second, value) in enumerate(WIRES):
        lines.append(f"c{prefix}w{index} {net[first]} {net[second]} {value:.4g}")
    return lines


def header(corner: Corner, title: str) -> list[str]:
    return [
        title,
        f".lib {MODELS}/cornerMOSlv.lib {corner.mos}",
        f".lib {MODELS}/cornerMOShv.lib {corner.mos}",
        f".lib {MODELS}/cornerCAP.lib {corner.cap}",
        f".temp {corner.temp:g}",
        ".option method=gear reltol=1e-4",
    ]


# ideal trapezoid drive with equal 10-90 % edges, for this exploration only
# The project's driver is not simulated here.
def gate_pulse(corner: Corner, duty: float, rise: float, fall: float) -> str:
    """Trapezoid of 10-90 % edges `rise` and `fall`, `duty` of the period above half the rail."""
    rise, fall = rise / 0.8, fall / 0.8
    high = duty * PERIOD - (rise + fall) / 2
    return (f"pulse(0 {corner.vdriver:g} 0 {rise:.6g} {fall:.6g} {high:.6g} "
            f"{PERIOD:.6g})")


def netlist(design: Design, corner: Corner, title: str) -> str:
    # a plain netlist typed out per run, outside the project's cells
    lines = header(corner, f"classe stack {title}") + [
        f".include {LOAD_NETWORK}",
        "",
        f"vdrain vdd 0 {corner.vdd:g}",
        f"vgate gate_src 0 {gate_pulse(corner, design.duty, design.edge, design.edge)}",
        "rgate gate_src gate 1",
        f"vbias bias 0 {corner.vbias:g}",
    ]
    lines += stack_lines(design, {"drain": "drain", "gate": "gate", "bias": "bias",
                                  "mid": "mid"})
    if design.cx > 0:
        side = max(cmim_side(design.cx), CMIM_MIN_SIDE)
        lines.append(f"xcx drain 0 cap_cmim w={side:.2f}u l={side:.2f}u")
    probes = "v(drain) v(out) v(gate)" + (" v(mid)" if design.cascode else "")
    lines += [
        f"xload vdd drain out load_network rl={design.rl:g} ql={design.ql:g} "
        f"xe={design.xe:.4g} lch={design.lch:.4g}",
        "",
        f".tran 0.5p {STOP:.6g}",
        ".control",
        "set num_threads=1",
        f"save v(vdd) i(vdrain) {probes}",
        "run",
        "let p_drain = -v(vdd)*i(vdrain)",
        f"write point.raw {probes} p_drain",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spice_env() -> dict:
    return dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def stack_deck(lv: float, hv: float, corner: Corner, drain: float) -> str:
    design = Design(0, 0, 0, lv, hv, 0, 0, 0)
    lines = header(corner, "stack capacitance and on-resistance") + [
        f"vbias bias 0 {corner.vbias:g}",
        "",
        "* switch off, small signal",
        f"vd drain 0 dc {drain:g} ac 1",
    ]
    lines += stack_lines(design, {"drain": "drain", "gate": "0", "bias": "bias",
                                  "mid": "mid"}, "off")
    lines += [
        "",
        "* switch on, current forced into the drain",
        f"vgon gon 0 {corner.vdriver:g}",
        f"ion 0 don {SWITCH_CURRENT:g}",
    ]
    lines += stack_lines(design, {"drain": "don", "gate": "gon", "bias": "bias",
                                  "mid": "mon"}, "on")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"let ron_lv = v(mon)/{SWITCH_CURRENT:g}",
        f"let ron_hv = (v(don) - v(mon))/{SWITCH_CURRENT:g}",
        "print ron_lv ron_hv",
        f"ac lin 1 {CARRIER:g} {CARRIER:g}",
        f"let cstack = -imag(i(vd))/{OMEGA:.6g}",
        "print cstack",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stack_figures(lv: float, hv: float, corner: Corner, folder: Path,
                  drain: float | None = None) -> dict[str, float]:
    """Drain capacitance of the switch off, wiring included, and the on-resistances.

    The capacitance is taken at `drain` volts, by default twice the drain rail.
    """
    volts = 2 * corner.vdd if drain is None else drain
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "stack.sp").write_text(stack_deck(lv, hv, corner, volts))
    done = subprocess.run(["ngspice", "-b", "stack.sp"], cwd=folder, env=spice_env(),
                          capture_output=True, text=True)
    (folder / "stack.log").write_text(done.stdout + done.stderr)
    found = dict(re.findall(r"^(cstack|ron_lv|ron_hv)\s*=\s*(\S+)", done.stdout,
                            re.MULTILINE))
    if len(found) != 3 or done.returncode != 0:
        raise RuntimeError(f"no stack figures in {folder / 'stack.log'}")
    return {name: float(value) for name, value in found.items()}


def stack_capacitance(lv: float, hv: float, corner: Corner, folder: Path,
                      drain: float | None = None) -> float:
    return stack_figures(lv, hv, corner, folder, drain)["cstack"]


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
    result = {"status": "ok"}
    done = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, env=spice_env(),
                          capture_output=True, text=True)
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


FIELDS = ["corner", "rl", "ql", "lch_nh", "lv_um", "hv_um", "duty", "edge_ps", "cx_ff",
          "xe_ohm",
          "cx_scale", "xe_scale", "pick", "pout_dbm", "drain_eff_pct", "vdrain_peak",
          "vmid_peak", "von", "failed_runs", "status"]
RUN_FIELDS = ["run"] + [name for name in FIELDS if name not in ("pick", "failed_runs")]
STACK_FIELDS = ["corner", "lv_um", "hv_um", "cstack_ff", "cstack_tt_ff", "ron_lv_ohm",
                "ron_hv_ohm", "ron_ohm", "omega_ron_cout"]


def scale_label(scale: float | str | None) -> str:
    if isinstance(scale, str):
        return scale
    return "stack" if scale is None else f"{scale:g}"


def row_of(design: Design, corner: Corner, scales: tuple, result: dict) -> dict:
    cx = cmim_value(max(cmim_side(design.cx), CMIM_MIN_SIDE)) if design.cx > 0 else 0.0
    row = {
        "corner": corner.name, "rl": design.rl, "ql": design.ql,
        "lch_nh": round(design.lch * 1e9, 3), "lv_um": design.lv, "hv_um": design.hv,
        "duty": design.duty, "edge_ps": round(design.edge * 1e12, 1),
        "cx_ff": round(cx * 1e15, 1),
        "xe_ohm": round(design.xe, 2), "cx_scale": scale_label(scales[0]),
        "xe_scale": scales[1],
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


def grid_text() -> str:
    pairs = ", ".join(f"{rl:g}/{hv:g}" for rl, hv in RL_HV)
    edges = ", ".join(f"{edge * 1e12:g}" for edge in EDGES)
    return (f"rl/hv {pairs} ohm/um (hv as {HV_UNIT:g} um instances), ql 1.0, lch "
            f"{CHOKE_SCALES} x rl/omega, lv {LV} um, duty {DUTY}, gate edges {edges} ps; "
            f"at each point cx at C_E less the stack capacitance at tt and at "
            f"{CX_SCALES[1:]} x C_E, and xe at {XE_SCALES} x rl")


def main() -> int:
    outer = len(RL_HV) * len(CHOKE_SCALES) * len(LV) * len(DUTY) * len(EDGES)
    inner = len(CX_SCALES) * len(XE_SCALES)
    parser = argparse.ArgumentParser(
        description='Map the Class-E switch stack over a fixed grid at one corner.',
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog=f"""\
grid: {grid_text()}.
C_E = 0.1836/(omega rl). The stack capacitance is the drain capacitance of
the switch off at twice the drain rail, wiring included. A shunt under half
the smallest cmim is left out, and one between that and the smallest cmim
gets the smallest. The run with the best drain efficiency at
{POUT_MIN_DBM:g} dBm or more is kept for each point (column pick;
eff_below_6dbm when no run reaches {POUT_MIN_DBM:g} dBm). That is {outer}
points and {outer * inner} runs a corner, and the chosen point (lv 600 um,
hv 800 um, rl 26 ohm, lch 4 nH, xe 15 ohm, 20 um shunt, duty 0.5) is run
once at each gate edge besides, {RUN_COUNT} runs in all.

Every run also goes to <out stem>_runs.csv, and the stack figures to
<out stem>_stack.csv. Run folders are <out folder>/<out stem>/<run>/ and keep
the deck and the log; the raw file is removed after a good measurement
unless --keep-raw is given.""")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--out", type=Path, default=Path("build/sizing/map_tt.csv"))
    parser.add_argument("--jobs", type=int, default=2,
                        help="ngspice processes run at once, one thread each (default 2)")
    parser.add_argument("--keep-raw", action="store_true")
    args = parser.parse_args()
    corner = CORNERS[args.corner]
    runs_folder = args.out.parent / args.out.stem

    # stack of each width pair, at this corner and at tt for the shunt
    stack, stack_rows = {}, []
    for lv, (_, hv) in itertools.product(LV, RL_HV):
        own = stack_figures(lv, hv, corner, runs_folder / f"stack_lv{lv:g}_hv{hv:g}")
        typical = stack_figures(lv, hv, CORNERS["tt"],
                                runs_folder / f"stack_lv{lv:g}_hv{hv:g}_tt")
        stack[lv, hv] = typical["cstack"]
        ron = own["ron_lv"] + own["ron_hv"]
        stack_rows.append({
            "corner": corner.name, "lv_um": lv, "hv_um": hv,
            "cstack_ff": round(own["cstack"] * 1e15, 1),
            "cstack_tt_ff": round(typical["cstack"] * 1e15, 1),
            "ron_lv_ohm": round(own["ron_lv"], 3), "ron_hv_ohm": round(own["ron_hv"], 3),
            "ron_ohm": round(ron, 3), "omega_ron_cout": round(OMEGA * ron * own["cstack"], 4),
        })

    points = [Design(rl, 1.0, scale * choke_unit(rl), lv, hv, duty, 0.0, 0.0, edge)
              for (rl, hv), scale, lv, duty, edge
              in itertools.product(RL_HV, CHOKE_SCALES, LV, DUTY, EDGES)]
    scales = list(itertools.product(CX_SCALES, XE_SCALES))
    tasks, labels = [], []
    for number, point in enumerate(points):
        for cx_scale, xe_scale in scales:
            if cx_scale is None:
                cx = drawable_shunt(shunt_cap(point.rl) - stack[point.lv, point.hv])
            else:
                cx = drawable_shunt(cx_scale * shunt_cap(point.rl))
            design = replace(point, cx=cx, xe=xe_scale * point.rl)
            label = f"p{number:04d}_c{scale_label(cx_scale)}_x{xe_scale:g}"
            tasks.append((design, corner, runs_folder / label))
            labels.append(label)
    chosen = [Design(**CHOSEN, cx=cmim_value(CHOSEN_SIDE), edge=edge) for edge in EDGES]
    for design in chosen:
        label = f"chosen_e{design.edge * 1e12:g}"
        tasks.append((design, corner, runs_folder / label))
        labels.append(label)
    print(f"{args.corner}: {len(points)} points and the chosen point, {len(tasks)} runs "
          f"at {args.jobs} jobs", flush=True)
    if len(tasks) != RUN_COUNT:
        print(f"error: the grid has {len(tasks)} runs, not {RUN_COUNT}", file=sys.stderr)
        return 1

    begin = time.monotonic()
    results = run_all(args.jobs, tasks, args.keep_raw)
    run_rows = []
    grid_scales = [scale for _ in points for scale in scales]
    chosen_scales = [("chosen", round(CHOSEN["xe"] / CHOSEN["rl"], 3))] * len(chosen)
    for label, (design, _, _), labels_of_scale, result in zip(
            labels, tasks, grid_scales + chosen_scales, results):
        run_rows.append({"run": label, **row_of(design, corner, labels_of_scale, result)})

    point_rows = []
    for number in range(len(points)):
        group = run_rows[number * inner:(number + 1) * inner]
        best, pick = pick_best(group)
        failed = sum(row["status"] != "ok" for row in group)
        point_rows.append({**best, "pick": pick, "failed_runs": failed})

    write_csv(args.out, FIELDS, point_rows)
    write_csv(args.out.with_name(args.out.stem + "_runs.csv"), RUN_FIELDS, run_rows)
    write_csv(args.out.with_name(args.out.stem + "_stack.csv"), STACK_FIELDS, stack_rows)
    failed_points = sum(row["pick"] == "none" for row in point_rows)
    failed_runs = sum(row["status"] != "ok" for row in run_rows)
    print(f"{args.out}: {len(point_rows)} points ({failed_points} failed), "
          f"{failed_runs} failed runs, {time.monotonic() - begin:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
