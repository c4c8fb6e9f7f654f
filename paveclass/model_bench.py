import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import classe, cycles, jitter
from .rawfile import RawError, plain_name, read_raw
from .spectrum import MeasureError, carrier_spectrum, dbm, tone_phasor, whole_periods, \
    window_mean

CARRIER = 2.44e9
PERIOD = 1 / CARRIER
LOAD = 50.0
SHUNT_SIDE = "20u"
DRAIN_TOP = 3.4
MID_TOP = 2.0
MID_LEVEL = 0.5
GATE_TOP = 1.45
SWITCH_CURRENT = 30e-3
WINDOW_START = 12e-9
WINDOW_PERIODS = 24
DRIVER_PERIODS = 9
RIPPLE = 10e-3
DRIVER_RIPPLE = 48.8e6
RIPPLE_START = 32e-9
RIPPLE_PERIODS = 2
NOISE_BAND = (1e6, 10e9)
RESISTOR_CURRENT = 1e-6
GATE_TOLERANCE = 5e-3
GATE_HELD = 0.25
OFF_SHARE = 1e-4
ROOT = Path(__file__).resolve().parents[1]
LOAD_NETWORK = ROOT / "cells" / "load_network.sp"


class BenchError(Exception):
    pass


# decks are kept here as short templates, so the corner header, the cell netlist and
# the raw file names stay in one place with the readers that depend on them
PREAMBLE = """{title}
.include {header}
.include {netlist}
"""

STACK_ON = """
vdriver_on driver_on 0 {{vdd_driver}}
vbias_on bias_on 0 {{vbias_cascode}}
ion 0 drain_on {switch_current}
xcore_on driver_on drain_on bias_on driver_on driver_on 0 pa_core

.control
set num_threads=1
op
write stack_op.raw v(drain_on) v(xcore_on.mid)
.endc
.end
"""

STACK_CHARGE = """
vdriver driver 0 {{vdd_driver}}
vbias bias 0 {{vbias_cascode}}
vdrain drain 0 pwl(0 0 0.5n 0 {ramp_end}n {drain_top} {stop}n {drain_top})
xcore 0 drain bias driver driver 0 pa_core
vshunt shunt 0 pwl(0 0 0.5n 0 {ramp_end}n {drain_top} {stop}n {drain_top})
xshunt shunt 0 cap_cmim w={side} l={side}

.control
set num_threads=1
tran 5p {stop}n
write stack_charge.raw v(drain) i(vdrain) i(vshunt) v(xcore.mid)
.endc
.end
"""

# the stack as its two devices
# The lv sweep ties the drain to the common node, so the cascode carries nothing. The
# common node's ramp does the same, so the drain's own charge goes to the other source.
LV_DC = """
.include open_mid.spice
vin in_hi 0 {gate_top}
vquiet quiet 0 {{vdd_driver}}
vbias bias 0 {{vbias_cascode}}
vgate rail 0 0
vmid mid 0 0
edrain drain 0 mid 0 1
xcore in_hi drain bias rail quiet 0 mid pa_core_mid

.control
set num_threads=1
dc vmid 0 {mid_top} 0.02 vgate 0 {gate_top} 0.05
write lv_dc.raw v(mid) v(rail) v(xcore.gate) i(vmid)
.endc
.end
"""

HV_DC = """
.include open_mid.spice
vdriver driver 0 {{vdd_driver}}
vbias bias 0 {{vbias_cascode}}
vdrain drain 0 0
vmid mid 0 0
xcore 0 drain bias driver driver 0 mid pa_core_mid

.control
set num_threads=1
dc vdrain 0 {drain_top} 0.02 vmid 0 {mid_top} 0.02
write hv_dc.raw v(drain) v(mid) i(vdrain)
.endc
.end
"""

MID_CHARGE = """
.include open_mid.spice
vdriver driver 0 {{vdd_driver}}
vbias bias 0 {{vbias_cascode}}
vmid mid 0 pwl(0 0 0.5n 0 {ramp_end}n {mid_top} {stop}n {mid_top})
edrain drain 0 mid 0 1
xcore 0 drain bias driver driver 0 mid pa_core_mid

.control
set num_threads=1
tran 5p {stop}n
write mid_charge.raw v(mid) i(vmid)
.endc
.end
"""

# gate to common node with the switch off, at the common node's level between edges
GATE_COUPLING = """
.include open_gate.spice
vdriver driver 0 {{vdd_driver}}
vbias bias 0 {{vbias_cascode}}
vgate gate 0 dc 0 ac 1
vmid mid 0 {mid_level}
edrain drain 0 mid 0 1
xcore 0 drain bias driver driver 0 mid gate pa_core_gate

.control
set num_threads=1
ac lin 1 {carrier} {carrier}
write gate_coupling.raw i(vmid)
.endc
.end
"""

SHUNT_AC = """
vshunt shunt 0 dc {{vdd}} ac 1
xshunt shunt 0 cap_cmim w={side} l={side}

.control
set num_threads=1
ac lin 1 {carrier} {carrier}
write shunt_ac.raw i(vshunt)
.endc
.end
"""

# lo drive as the main bench: 25 ps 10-90 % edges through 50 ohm from 2 ns
LO_SOURCE = "vburst1 lo_src 0 pulse(0 1.2 2n 31.25p 31.25p 173.67p 409.836p 49)\n"

# the drive chain and core with no dac, its drain through the choke into R_L; {rail} is the driver source's value
DRIVER = """
.include {root}/benches/drive_chain.inc
ldriver driver_src driver_pin 1n
rdriver driver_pin vdd_driver 0.2
vdriver driver_src 0 {rail}
vbias bias_src 0 {{vbias_cascode}}
rbias bias_src bias_cascode 1k
rlo lo_src lo 50
rdrive_en vdd_driver drive_en 2k
{lo}
xpa lo drain bias_cascode drive_en vdd_driver 0 pa_reference
vdrain vdd 0 {{vdd}}
lch vdd choke {lch}
rch choke drain {choke_r}
rl drain 0 {rl}

.control
set num_threads=1
save v(xpa.xcore.gate) {vectors}
tran 0.5p {stop}n
let gate = v(xpa.xcore.gate)
write {raw}.raw gate {vectors}
.endc
.end
"""
DRIVER_VECTORS = ("v(vdd_driver) v(xpa.buffered) v(xpa.in) v(xpa.xcore.s1n) v(xpa.xcore.s1p) "
                  "v(xpa.vdd_input) v(xpa.vdd_quiet)")

# the ripple_driver bench's rail, 20 mV behind the same 1 nH and 0.2 ohm, and an lo that
# runs on through the ripple window
RIPPLE_RAIL = f"dc {{vdd_driver}} sin({{vdd_driver}} 20m {DRIVER_RIPPLE / 1e6:g}meg)"
RIPPLE_LO = "vlo lo_src 0 pulse(0 1.2 2n 31.25p 31.25p 173.67p 409.836p)\n"

# One copy of the chain with its own rails, load and bias for each stage under test, so
# that no copy hears another's noise through a shared rail. The core is opened at s1n,
# s1p and gate, so a stage input can be held by a source.
CHAIN = """
vdriver{s} driver_src{s} 0 {{vdd_driver}}
ldriver{s} driver_src{s} driver_pin{s} 1n
rdriver{s} driver_pin{s} vdd_driver{s} 0.2
vbias{s} bias_src{s} 0 {{vbias_cascode}}
rbias{s} bias_src{s} bias_cascode{s} 1k
vdrain{s} vdd{s} 0 {{vdd}}
lch{s} vdd{s} choke{s} {lch}
rch{s} choke{s} drain{s} {choke_r}
rl{s} drain{s} 0 {rl}
rdrive_en{s} vdd_driver{s} drive_en{s} 2k
xpredriver{s} buffered{s} in{s} drive_en{s} vdd_input{s} 0 predriver
xcore{s} in{s} drain{s} bias_cascode{s} vdd_driver{s} vdd_quiet{s} 0 s1n{s} s1p{s} gate{s}
+ pa_core_open
xdecoupling{s} vdd_driver{s} vdd_quiet{s} vdd_input{s} bias_cascode{s} 0 decoupling
"""

# The predriver input follows the switch gate through a bounded gain of 60, so the
# operating point has the gate at half the raw rail. An unbounded loop also finds a
# point with the input rail collapsed. The point is read once and held by plain
# sources in the noise deck, because the loop would also cancel the noise.
CHAIN_TRIP = """
.include open_core.spice
{chain}
btrip buffered_t 0 v = {{0.5*vdd_driver}} + 0.3 * tanh(200 * (v(gate_t) - 0.5 * v(vdd_driver_t)))

.control
set num_threads=1
op
write chain_trip.raw
.endc
.end
"""

# Only the buffer copy has the lo buffer, at rest behind the lo source's 50 ohm. The
# other copies hold the chain at the trip point up to the stage under test.
CHAIN_NOISE = """
.include open_core.spice
{chains}
rlo_b lo_src_b lo_b 50
vlo_b lo_src_b 0 dc 0 ac 1
xbuffer_b lo_b buffered_b vdd_input_b 0 lo_buffer

vhold_p buffered_p 0 dc {buffered} ac 1

vhold_1 buffered_1 0 dc {buffered}
vhold_1i in_1 0 dc {inner} ac 1

vhold_2 buffered_2 0 dc {buffered}
vhold_2i in_2 0 dc {inner}
vhold_2n s1n_2 0 dc {s1n} ac 1
vhold_2p s1p_2 0 dc {s1p}

.control
set num_threads=1
op
write chain_rest.raw
noise v(buffered_b) vlo_b dec 20 1k 100g
setplot previous
write noise_buffer.raw onoise_spectrum
noise v(in_p) vhold_p dec 20 1k 100g
setplot previous
write noise_predriver.raw onoise_spectrum
noise v(s1n_1) vhold_1i dec 20 1k 100g
setplot previous
write noise_stage1n.raw onoise_spectrum
noise v(s1p_1) vhold_1i dec 20 1k 100g
setplot previous
write noise_stage1p.raw onoise_spectrum
noise v(gate_2) vhold_2n dec 20 1k 100g
setplot previous
write noise_stage2.raw onoise_spectrum
.endc
.end
"""

# the kit's poly resistors as the lo buffer's feedback and the rail filter draw them,
# each fed a small current so its resistance can be read from the operating point.
# Read at 10 MHz and 1 uA, because rhigh's flicker noise grows with its current and
# adds 3 % at 1 MHz and 10 uA.
RESISTOR_NOISE = """
btemp celsius 0 v = temper
ihigh 0 high dc {current} ac 1
xhigh high 0 0 rhigh w=1u l=2u
ippd 0 ppd dc {current} ac 1
xppd ppd 0 0 rppd w=50u l=2.8u

.control
set num_threads=1
op
write resistor_op.raw
noise v(high) ihigh dec 1 10meg 100meg
setplot previous
write noise_rhigh.raw onoise_spectrum
noise v(ppd) ippd dec 1 10meg 100meg
setplot previous
write noise_rppd.raw onoise_spectrum
.endc
.end
"""

AMPLIFIER = """
.include {root}/benches/amplifier.inc
vdrain vdd 0 {{vdd}}
vdriver driver_src 0 {{vdd_driver}}
{lo}
.control
set num_threads=1
save v(vdd) v(drain) v(out) v(xpa.xcore.gate) v(vdd_driver) i(vdrain)
+ i(v.xload.vsense_choke) i(v.xload.vsense_res)
tran 0.5p 22n
let p_drain = -v(vdd)*i(vdrain)
let p_stack = v(drain)*(i(v.xload.vsense_choke) - i(v.xload.vsense_res))
let gate = v(xpa.xcore.gate)
write amplifier.raw v(out) v(drain) p_drain p_stack gate v(vdd_driver)
.endc
.end
"""


def load_network_parameters(path=LOAD_NETWORK) -> dict:
    text = Path(path).read_text()
    line = next((row for row in text.splitlines()
                 if row.lower().startswith(".subckt load_network")), None)
    if line is None:
        raise BenchError(f"{path}: no .subckt load_network line")
    found = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
    values = {}
    for name in ("rl", "ql", "xe", "lch"):
        if name not in found:
            raise BenchError(f"{path}: .subckt load_network has no parameter {name}")
        values[name] = spice_number(found[name], f"{path}: {name}")
    return values


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


def spice_number(text: str, where: str) -> float:
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise BenchError(f"{where}: {text!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"{where}: {text!r} must be positive")
    return value


def finite(raw, name):
    values = np.asarray(raw[name])
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{raw.source}: vector {name} is not finite")
    return values


# readers
def read_switch_table(path, drain_node="drain", source="i(vdrain)"):
    raw = read_raw(path)
    drain = finite(raw, drain_node)
    rail = finite(raw, "rail")
    gate = finite(raw, "xcore.gate")
    current = -finite(raw, source)
    # Below the threshold the gate floats up to 75 mV off the rail at ss_cold (leakage
    # through the stage-2 devices), which matters only if the switch then conducts.
    off_rail = np.abs(gate - rail) > GATE_TOLERANCE
    if np.any(off_rail & (rail >= GATE_HELD)):
        error = float(np.max(np.abs(gate - rail)[rail >= GATE_HELD]))
        raise BenchError(f"{raw.source}: the switch gate differs from the driver rail "
                         f"port by up to {1e3 * error:.3g} mV, so the table is not "
                         f"against the gate voltage")
    if off_rail.any():
        leak = float(np.max(np.abs(current[off_rail])))
        if leak > OFF_SHARE * float(np.max(np.abs(current))):
            raise BenchError(f"{raw.source}: the switch carries {1e6 * leak:.3g} uA where "
                             f"its gate is off the rail")
    return grid_table(raw.source, rail, drain, current)


def grid_table(source, rows, columns, current):
    """Current on the grid of two swept voltages, rows by columns."""
    row_grid = np.unique(np.round(rows, 9))
    column_grid = np.unique(np.round(columns, 9))
    if len(row_grid) < 2 or len(column_grid) < 2 \
            or len(rows) != len(row_grid) * len(column_grid):
        raise BenchError(f"{source}: {len(rows)} points are not a full grid of "
                         f"{len(row_grid)} by {len(column_grid)} levels")
    table = np.full((len(row_grid), len(column_grid)), np.nan)
    table[np.searchsorted(row_grid, np.round(rows, 9)),
          np.searchsorted(column_grid, np.round(columns, 9))] = current
    if np.isnan(table).any():
        raise BenchError(f"{source}: the sweep leaves holes in its grid")
    return row_grid, column_grid, table


def read_cascode_table(path):
    raw = read_raw(path)
    return grid_table(raw.source, finite(raw, "mid"), finite(raw, "drain"),
                      -finite(raw, "i(vdrain)"))


def read_on_resistance(path):
    raw = read_raw(path)
    drain = float(finite(raw, "drain_on")[0])
    mid = float(finite(raw, "xcore_on.mid")[0])
    return mid / SWITCH_CURRENT, (drain - mid) / SWITCH_CURRENT


def read_stack_charge(path, step=0.02, node="drain", source="i(vdrain)", less="i(vshunt)",
                      follower=None):
    """Charge against the ramped node's voltage on a grid of `step`.

    With `follower`, also that node's voltage on the same grid.
    """
    raw = read_raw(path)
    time = finite(raw, "time")
    drain = finite(raw, node)
    # source currents are minus the current into the device
    current = -finite(raw, source)
    if less:
        current = current + finite(raw, less)
    charge = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1])
                                              * np.diff(time) / 2)))
    top = drain.max()
    ramp = (np.arange(len(drain)) <= int(np.argmax(drain >= top - 1e-9)))
    ramp &= np.concatenate(([True], np.diff(drain) > 0)) | (drain <= 0)
    start = int(np.nonzero(ramp & (drain <= 0))[0][-1]) if np.any(ramp & (drain <= 0)) \
        else 0
    volts, coulombs = drain[start:][ramp[start:]], charge[start:][ramp[start:]]
    if len(volts) < 3 or volts[-1] < top - 1e-6 or np.any(np.diff(volts) <= 0):
        raise BenchError(f"{raw.source}: the drain ramp is not a rising record")
    grid = np.arange(0.0, top + step / 2, step)
    values = np.interp(grid, volts, coulombs - coulombs[0])
    if np.any(np.diff(values) <= 0):
        raise BenchError(f"{raw.source}: the stack charge does not rise with the drain")
    if follower is None:
        return grid, values
    followed = finite(raw, follower)[start:][ramp[start:]]
    return grid, values, np.interp(grid, volts, followed)


def drain_charge(voltage, charge, mid_voltage, mid):
    """The drain's own charge: the stack's less the common node's at the level it followed to."""
    own = charge - (mid.charge(mid_voltage) - mid.charge(mid_voltage[0]))
    if np.any(np.diff(own) <= 0):
        step = int(np.argmax(np.diff(own) <= 0))
        raise BenchError(f"the drain's own charge falls at {voltage[step]:.3g} V, so the "
                         f"common node's charge does not fit the stack's")
    return own


def capacitance_at(voltage, charge, level, span=0.1):
    low, high = level - span, level + span
    if low < voltage[0] or high > voltage[-1]:
        raise BenchError(f"{level:.3g} V is outside the charge table")
    return (np.interp(high, voltage, charge) - np.interp(low, voltage, charge)) / (2 * span)


def read_coupling(path):
    """Capacitance from the gate to the common node, from the current into the held node."""
    raw = read_raw(path)
    current = complex(np.asarray(raw["i(vmid)"])[0])
    capacitance = current.imag / (2 * math.pi * CARRIER)
    if not (np.isfinite(current) and capacitance > 0):
        raise BenchError(f"{raw.source}: no capacitive current from the gate ({current})")
    return capacitance


def read_shunt(path):
    raw = read_raw(path)
    current = complex(np.asarray(raw["i(vshunt)"])[0])
    if not np.isfinite(current) or current == 0:
        raise BenchError(f"{raw.source}: no shunt current")
    impedance = -1 / current
    omega = 2 * math.pi * CARRIER
    if not impedance.imag < 0:
        raise BenchError(f"{raw.source}: the shunt is not capacitive ({impedance})")
    return -1 / (omega * impedance.imag), impedance.real


def gate_drive(time, gate, start, periods, period=PERIOD):
    stop = start + whole_periods(1 / period, periods)
    inside = (time >= start) & (time <= stop)
    if not inside.any() or time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the gate record ends before {stop * 1e9:.4g} ns")
    low, high = float(gate[inside].min()), float(gate[inside].max())
    # levels from the middle of each plateau, then again at the new half swing
    for _ in range(2):
        half = (low + high) / 2
        rising = cycles.crossing_times(time, gate, half, True)
        falling = cycles.crossing_times(time, gate, half, False)
        highs, lows = [], []
        for edge in rising[(rising >= start) & (rising < stop - period)]:
            after = falling[falling > edge]
            nxt = rising[rising > edge]
            if not len(after) or not len(nxt) or after[0] > nxt[0]:
                raise BenchError("the gate misses an edge in the window")
            highs.append(plateau(time, gate, edge, after[0]))
            lows.append(plateau(time, gate, after[0], nxt[0]))
        if len(highs) < periods - 2:
            raise BenchError(f"only {len(highs)} gate cycles in a window of {periods}")
        low, high = float(np.mean(lows)), float(np.mean(highs))
    if not high > low:
        raise BenchError("the gate has no swing")
    duty = cycles.analyze_cycles(time, gate, cycles.edges_from(start, period, periods),
                                 low + high, 0.5).duty
    rise = edge_time(time, gate, low, high, start, stop, True)
    fall = edge_time(time, gate, low, high, start, stop, False)
    return {"period": period, "duty": float(np.mean(duty)), "rise": rise, "fall": fall,
            "low": low, "high": high}


def plateau(time, values, begin, end):
    # the central 40 % of a level keeps both edges out of its mean
    length = end - begin
    return window_mean(time, values, begin + 0.3 * length, end - 0.3 * length)


def edge_time(time, values, low, high, start, stop, rising):
    first, second = (0.1, 0.9) if rising else (0.9, 0.1)
    near = cycles.crossing_times(time, values, low + first * (high - low), rising)
    far = cycles.crossing_times(time, values, low + second * (high - low), rising)
    spans = []
    for edge in near[(near >= start) & (near < stop)]:
        later = far[far > edge]
        if not len(later) or later[0] - edge > PERIOD / 2:
            raise BenchError("a gate edge does not complete within half a period")
        spans.append(later[0] - edge)
    if len(spans) < 2:
        raise BenchError("too few gate edges in the window")
    return float(np.mean(spans))


def amplifier_figures(path):
    raw = read_raw(path)
    time = finite(raw, "time")
    duration = whole_periods(CARRIER, WINDOW_PERIODS)
    spectrum = carrier_spectrum(time, finite(raw, "out"), carrier=CARRIER,
                                start=WINDOW_START, duration=duration)
    amplitude = spectrum.amplitude(CARRIER)
    pout_w = amplitude ** 2 / (2 * LOAD)
    drain_w = window_mean(time, finite(raw, "p_drain"), WINDOW_START,
                          WINDOW_START + duration)
    if not drain_w > 0:
        raise BenchError(f"mean drain power is {drain_w:.3g} W")
    stack_w = window_mean(time, finite(raw, "p_stack"), WINDOW_START, WINDOW_START + duration)

    # as the main bench's measure: 40th rise through half the mean rail (sample mean)
    gate = finite(raw, "gate")
    half_rail = float(np.mean(finite(raw, "vdd_driver"))) / 2
    rises = cycles.crossing_times(time, gate, half_rail, True)
    if len(rises) < 40:
        raise BenchError(f"only {len(rises)} gate rises in the amplifier run")
    von = float(np.interp(rises[39], time, finite(raw, "drain")))
    return {"pout_transistors_dbm": dbm(amplitude, LOAD),
            "drain_eff_transistors_pct": 100 * pout_w / drain_w,
            "stack_loss_transistors_mw": 1e3 * stack_w,
            "von_transistors_v": von}


OPEN_PORTS = ("s1n", "s1p", "gate")


def open_core(netlist, target, ports=OPEN_PORTS, name="pa_core_open"):
    """Copy pa_core from `netlist` into `target` as `name`, with `ports` added."""
    lines = Path(netlist).read_text().splitlines()
    begin = next((index for index, line in enumerate(lines)
                  if re.match(r"\s*\.subckt\s+pa_core\s", line, re.IGNORECASE)), None)
    if begin is None:
        raise BenchError(f"{netlist}: no .subckt pa_core")
    end = next((index for index in range(begin + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise BenchError(f"{netlist}: .subckt pa_core has no .ends")
    last = begin
    while last + 1 < end and lines[last + 1].lstrip().startswith("+"):
        last += 1
    words = " ".join([lines[begin]] + [line.lstrip()[1:] for line in lines[begin + 1:last + 1]])
    words = words.split()[2:]
    nodes = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    body = lines[last + 1:end]
    text = "\n".join(body).lower()
    for port in ports:
        if port in (node.lower() for node in nodes):
            raise BenchError(f"{netlist}: {port} is already a port of pa_core")
        if not re.search(rf"(?<![\w.]){port}(?![\w.])", text):
            raise BenchError(f"{netlist}: pa_core has no net {port}")
    header = " ".join([f".subckt {name}"] + nodes + list(ports) + parameters)
    Path(target).write_text("\n".join([header] + body + [f".ends {name}", ""]))


def operating_point(path):
    raw = read_raw(path)
    return {plain_name(name): float(np.real(finite(raw, name)[0])) for name in raw}


def noise_density(path):
    """Frequency and one-sided output noise density (V^2/Hz) of an ngspice noise plot."""
    raw = read_raw(path)
    density = finite(raw, "onoise_spectrum")
    return np.real(finite(raw, "frequency")), np.real(density) ** 2


def driver_ripple_sensitivities(path):
    """Edge timing (s/V) and gate high level (V/V) against the driver rail, as phasors."""
    raw = read_raw(path)
    time, gate, rail = finite(raw, "time"), finite(raw, "gate"), finite(raw, "vdd_driver")
    window = dict(period=PERIOD, ripple=DRIVER_RIPPLE, start=RIPPLE_START,
                  stop=RIPPLE_START + whole_periods(DRIVER_RIPPLE, RIPPLE_PERIODS))
    if time[-1] < window["stop"] * (1 - 1e-9):
        raise BenchError(f"{raw.source}: the record ends before {window['stop'] * 1e9:.4g} ns")
    inside = (time >= window["start"]) & (time <= window["stop"])
    return {"turn_on": cycles.timing_phasor(time, gate, rail, rising=True, **window),
            "turn_off": cycles.timing_phasor(time, gate, rail, rising=False, **window),
            "high": cycles.high_level_phasor(time, gate, rail, **window),
            "ripple": abs(tone_phasor(time[inside], rail[inside], DRIVER_RIPPLE))}


# stage, noise plot, node of the driver record, node of the rest point, output rising
TURN_ON_PATH = (("buffer", "noise_buffer", "xpa.buffered", "buffered_b", False),
                ("predriver", "noise_predriver", "xpa.in", "in_p", True),
                ("stage1p", "noise_stage1p", "xpa.xcore.s1p", "s1p_1", False),
                ("stage2", "noise_stage2", "gate", "gate_2", True))
TURN_OFF_PATH = (("buffer", "noise_buffer", "xpa.buffered", "buffered_b", True),
                 ("predriver", "noise_predriver", "xpa.in", "in_p", False),
                 ("stage1n", "noise_stage1n", "xpa.xcore.s1n", "s1n_1", True),
                 ("stage2", "noise_stage2", "gate", "gate_2", False))


def stage_jitter(folder, driver, path):
    """Edge deviation (s) of each stage on `path`, its noise over its slew at its rest level."""
    rest = operating_point(folder / "chain_rest.raw")
    time = finite(driver, "time")
    stop = WINDOW_START + whole_periods(CARRIER, DRIVER_PERIODS)
    deviations = {}
    for stage, plot, node, rest_node, rising in path:
        frequency, density = noise_density(folder / f"{plot}.raw")
        noise_rms = math.sqrt(jitter.band_power(frequency, density, *NOISE_BAND))
        slew = jitter.slew_at(time, finite(driver, node), rest[rest_node], rising,
                              WINDOW_START, stop)
        deviations[stage] = jitter.edge_jitter(noise_rms, slew)
    return deviations


def resistor_noise_ratios(folder, current):
    """Noise of rhigh and rppd over 4 k T R at the run's temperature."""
    point = operating_point(folder / "resistor_op.raw")
    ratios = {}
    for name, node in (("rhigh", "high"), ("rppd", "ppd")):
        density = noise_density(folder / f"noise_{name}.raw")[1][0]
        ratios[name] = density / jitter.thermal_density(point[node] / current,
                                                        point["celsius"])
    return ratios


def run_deck(folder, name, body, header, netlist):
    deck = folder / f"{name}.sp"
    deck.write_text(PREAMBLE.format(title=f"model bench: {name}", header=header,
                                    netlist=netlist) + body)
    log = folder / f"{name}.log"
    with log.open("w") as out:
        # amplifier.inc names its cells from $ROOT, as signoff sets it for decks
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=dict(os.environ, ROOT=str(ROOT)))
    text = log.read_text(errors="replace")
    if result.returncode or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE) \
            or "timestep too small" in text:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m paveclass.model_bench")
    parser.add_argument("--model-only", action="store_true",
                        help="block simulations and the model, without the whole amplifier")
    args = parser.parse_args(argv)
    try:
        figures = run(args.model_only)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise BenchError(f"{name} is {value}, not a finite number")
    except (BenchError, RawError, MeasureError, KeyError) as err:
        print(f"paveclass.model_bench: error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set: run the bench through signoff")
    return value


def run(model_only):
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    network_parameters = load_network_parameters()
    omega = 2 * math.pi * CARRIER

    # block simulations
    load = dict(lch=network_parameters["lch"], choke_r=omega * network_parameters["lch"] / 15,
                rl=network_parameters["rl"])
    open_core(netlist, folder / "open_mid.spice", ports=("mid",), name="pa_core_mid")
    open_core(netlist, folder / "open_gate.spice", ports=("mid", "gate"), name="pa_core_gate")
    blocks = {
        "stack_on": STACK_ON.format(switch_current=SWITCH_CURRENT),
        "lv_dc": LV_DC.format(gate_top=GATE_TOP, mid_top=MID_TOP),
        "hv_dc": HV_DC.format(drain_top=DRAIN_TOP, mid_top=MID_TOP),
        "mid_charge": MID_CHARGE.format(mid_top=MID_TOP, ramp_end=0.5 + MID_TOP,
                                        stop=1.0 + MID_TOP),
        "gate_coupling": GATE_COUPLING.format(mid_level=MID_LEVEL, carrier=CARRIER),
        "stack_charge": STACK_CHARGE.format(drain_top=DRAIN_TOP, ramp_end=0.5 + DRAIN_TOP,
                                            stop=1.0 + DRAIN_TOP, side=SHUNT_SIDE),
        "shunt_ac": SHUNT_AC.format(side=SHUNT_SIDE, carrier=CARRIER),
        "driver": DRIVER.format(root=ROOT, rail="{vdd_driver}", lo=LO_SOURCE,
                                vectors=DRIVER_VECTORS, stop=16, raw="driver", **load),
    }
    if not model_only:
        blocks["amplifier"] = AMPLIFIER.format(root=ROOT, lo=LO_SOURCE)
        stop = RIPPLE_START + whole_periods(DRIVER_RIPPLE, RIPPLE_PERIODS) + 0.5e-9
        blocks["driver_ripple"] = DRIVER.format(root=ROOT, rail=RIPPLE_RAIL, lo=RIPPLE_LO,
                                                vectors="v(vdd_driver)",
                                                stop=round(stop * 1e9, 3), raw="driver_ripple",
                                                **load)
        blocks["resistor_noise"] = RESISTOR_NOISE.format(current=RESISTOR_CURRENT)
    for name, body in blocks.items():
        run_deck(folder, name, body, header, netlist)

    # driver chain at the trip point, then each stage's own noise with its input held
    if not model_only:
        open_core(netlist, folder / "open_core.spice")
        run_deck(folder, "chain_trip", CHAIN_TRIP.format(chain=CHAIN.format(s="_t", **load)),
                 header, netlist)
        trip = operating_point(folder / "chain_trip.raw")
        half = trip["vdd_driver_t"] / 2
        if abs(trip["gate_t"] - half) > 0.01 * half:
            raise BenchError(f"the trip point puts the switch gate at {trip['gate_t']:.4g} V, "
                             f"not at half the raw rail ({half:.4g} V)")
        chains = "".join(CHAIN.format(s=suffix, **load) for suffix in ("_b", "_p", "_1", "_2"))
        run_deck(folder, "chain_noise",
                 CHAIN_NOISE.format(chains=chains, buffered=trip["buffered_t"],
                                    inner=trip["in_t"], s1n=trip["s1n_t"], s1p=trip["s1p_t"]),
                 header, netlist)

    lv = classe.SwitchTable(*read_switch_table(folder / "lv_dc.raw", "mid", "i(vmid)"))
    hv = classe.SwitchTable(*read_cascode_table(folder / "hv_dc.raw"))
    mid = classe.StackCharge(*read_stack_charge(folder / "mid_charge.raw", node="mid",
                                                source="i(vmid)", less=None))
    ron_lv, ron_hv = read_on_resistance(folder / "stack_op.raw")
    voltage, charge, followed = read_stack_charge(folder / "stack_charge.raw",
                                                  follower="xcore.mid")
    shunt_c, shunt_esr = read_shunt(folder / "shunt_ac.raw")
    driver = read_raw(folder / "driver.raw")
    drive = gate_drive(finite(driver, "time"), finite(driver, "gate"), WINDOW_START, DRIVER_PERIODS)

    # model
    network = classe.Network.from_load_network(shunt_c, shunt_esr, **network_parameters)
    coupling = read_coupling(folder / "gate_coupling.raw")
    switch = classe.CascodeStack(lv, hv, mid, coupling)
    stack = classe.StackCharge(voltage, drain_charge(voltage, charge, followed, mid))
    gate = classe.GateDrive(**drive)
    try:
        state = classe.steady_state(network, switch, stack, gate, vdd, frequency=CARRIER)
        sideband = classe.drain_ripple_sidebands(network, switch, stack, gate, vdd=vdd,
                                                 ripple=RIPPLE)[2]
    except classe.ModelError as err:
        raise BenchError(f"the model gives no steady state: {err}") from None
    q_c = 1 / (omega * shunt_c * shunt_esr)
    np.savez(folder / "model_waveforms.npz", time=state.time, v_drain=state.v_drain,
             v_gate=state.v_gate, v_out=state.v_out)

    figures = {}
    pout_dbm = 10 * math.log10(state.pout_w / 1e-3)
    if not model_only:
        transistors = amplifier_figures(folder / "amplifier.raw")
        figures["pout_error_db"] = pout_dbm - transistors["pout_transistors_dbm"]
    figures["pout_dbm"] = pout_dbm
    if not model_only:
        figures["pout_transistors_dbm"] = transistors["pout_transistors_dbm"]
    figures["drain_eff_pct"] = 100 * state.drain_eff
    if not model_only:
        figures["drain_eff_transistors_pct"] = transistors["drain_eff_transistors_pct"]
        figures["de_error_pts"] = figures["drain_eff_pct"] - figures["drain_eff_transistors_pct"]
    # the stack and the shunt capacitor together, as power into the drain node
    figures["stack_loss_mw"] = 1e3 * state.losses["drain_node"]
    if not model_only:
        figures["stack_loss_transistors_mw"] = transistors["stack_loss_transistors_mw"]
    figures["tan_psi"] = classe.tan_psi(q_c)
    figures["r_dc_ohm"] = classe.r_dc_ratio(q_c) * network_parameters["rl"]
    figures["von_v"] = state.von
    if not model_only:
        figures["von_transistors_v"] = transistors["von_transistors_v"]
    figures["vdrain_peak_v"] = state.vdrain_peak
    figures["ron_lv_ohm"] = ron_lv
    figures["ron_hv_ohm"] = ron_hv
    figures["cout_ff"] = 1e15 * capacitance_at(voltage, charge, 2 * vdd)
    figures["esr_mohm"] = 1e3 * shunt_esr
    figures["gate_coupling_ff"] = 1e15 * coupling
    figures["duty_pct"] = 100 * drive["duty"]
    figures["rise_ps"] = 1e12 * drive["rise"]
    figures["fall_ps"] = 1e12 * drive["fall"]
    figures["gate_high_v"] = drive["high"]
    # quasi-static: steady states at the rail plus and minus the ripple
    figures["drain_sideband_dbc"] = sideband
    if model_only:
        return figures

    # driver rail: edge timing and gate high level per volt at the chip, then the model
    sensitivity = driver_ripple_sensitivities(folder / "driver_ripple.raw")
    try:
        am, pm, larger = classe.driver_ripple_sidebands(
            network, switch, stack, gate, vdd, sensitivity["ripple"], sensitivity["turn_on"],
            sensitivity["turn_off"], sensitivity["high"], frequency=CARRIER)
    except classe.ModelError as err:
        raise BenchError(f"the model gives no driver-rail sideband: {err}") from None
    figures["driver_sideband_dbc"] = larger
    figures["driver_am_dbc"] = am
    figures["driver_pm_dbc"] = pm
    figures["driver_ripple_mv"] = 1e3 * sensitivity["ripple"]
    for name in ("turn_on", "turn_off"):
        figures[f"{name}_ps_per_mv"] = 1e9 * sensitivity[name].real
        figures[f"{name}_quadrature_ps_per_mv"] = 1e9 * sensitivity[name].imag
    figures["gate_high_mv_per_mv"] = sensitivity["high"].real
    figures["gate_high_quadrature_mv_per_mv"] = sensitivity["high"].imag

    # jitter floor from .noise of each stage
    turn_on = stage_jitter(folder, driver, TURN_ON_PATH)
    turn_off = stage_jitter(folder, driver, TURN_OFF_PATH)
    for edge, deviations in (("on", turn_on), ("off", turn_off)):
        for stage, deviation in deviations.items():
            figures[f"{stage}_{edge}_jitter_fs"] = 1e15 * deviation
    sigma_t = jitter.combined_jitter(turn_on.values())
    figures["jitter_fs"] = 1e15 * sigma_t
    figures["jitter_off_fs"] = 1e15 * jitter.combined_jitter(turn_off.values())
    figures["jitter_floor_dbc_hz"] = jitter.phase_noise_floor(sigma_t, CARRIER)
    for name, ratio in resistor_noise_ratios(folder, RESISTOR_CURRENT).items():
        figures[f"{name}_noise_ratio"] = ratio
    return figures


if __name__ == "__main__":
    sys.exit(main())
