from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import spectrum

__all__ = [
    "ModelError", "Nominal", "nominal", "tan_psi", "v_ci", "v_cq", "r_load_for", "r_dc_ratio",
    "esr_loss", "on_resistance_loss", "Network", "GateDrive", "SwitchTable", "IdealSwitch",
    "CascodeStack", "StackCharge", "LinearCharge", "SteadyState", "steady_state", "drain_ripple_sidebands",
    "driver_ripple_sidebands", "modulation_sidebands",
]


class ModelError(ValueError):
    """A Class-E model that cannot be built or solved as asked."""


# Closed forms from D. Milosevic, J. van der Tang, A. van Roermund, "Analysis of losses in
# non-ideal passive components in the Class-E power amplifier", sections II and III.A.
# Two corrections come from "Notes on a program that computes ideal Class-E component
# values": the switch is off for 0 < theta < pi and on for pi < theta < 2 pi (ON and OFF
# exchanged in (2) and (3)), and eq. (27) has no leading factor pi.

PI = math.pi
PHI = math.atan(-2 / PI)                                        # (13), fourth quadrant
SIN_PHI = -2 / math.sqrt(PI ** 2 + 4)                           # (14)
COS_PHI = PI / math.sqrt(PI ** 2 + 4)                           # (15)
IN_PHASE = 8 / (PI * (PI ** 2 + 4))                             # (26), (30)
QUADRATURE = (PI ** 2 - 4) / (2 * (PI ** 2 + 4))                # corrected (27)


def _inverse_q(q_c: float) -> float:
    """omega C r_c of eq. (42), after checking that Q_c leaves a positive R_L in (44)."""
    if math.isinf(q_c) and q_c > 0:
        return 0.0
    if not q_c > PI * (PI ** 2 - 4) / 16:
        raise ModelError(f"a shunt capacitor Q of {q_c!r} leaves no positive load in eq. (44); "
                         f"it must exceed pi (pi^2 - 4) / 16")
    return 1 / q_c


def tan_psi(q_c: float = math.inf) -> float:
    """Phase of the load R_L + jX, eq. (43); eq. (28) for an ideal capacitor."""
    if _inverse_q(q_c) == 0:
        return PI * (PI ** 2 - 4) / 16                                          # (28)
    return (PI * (PI ** 2 - 4) * q_c + 16) / (16 * q_c - PI * (PI ** 2 - 4))    # (43)


def v_ci(i1: float, omega: float, c: float, q_c: float = math.inf) -> float:
    """In-phase drain voltage, eq. (39); eq. (26) for an ideal capacitor."""
    return i1 / (omega * c) * (IN_PHASE - _inverse_q(q_c) * QUADRATURE)         # (39)


def v_cq(i1: float, omega: float, c: float, q_c: float = math.inf) -> float:
    """Quadrature drain voltage, eq. (40); corrected eq. (27) for an ideal capacitor."""
    return i1 / (omega * c) * (QUADRATURE + _inverse_q(q_c) * IN_PHASE)         # (40)


def r_load_for(c: float, omega: float, q_c: float = math.inf) -> float:
    """Load resistance that C makes Class-E, eq. (44); eq. (30) for an ideal capacitor."""
    return (IN_PHASE - _inverse_q(q_c) * QUADRATURE) / (omega * c)              # (44)


def r_dc_ratio(q_c: float = math.inf) -> float:
    """R_DC / R_L with the capacitor's ESR, eq. (34) for an ideal capacitor.

    The mean of eq. (38) over the period is I_DC / (pi omega C), because the ESR term
    averages to zero under (11) and (12); eq. (44) then gives R_L.
    """
    return (1 / PI) / (IN_PHASE - _inverse_q(q_c) * QUADRATURE)


def esr_loss(q_c: float) -> float:
    """Power in the shunt capacitor's ESR over P_DC, for the design of eqs. (43) and (44).

    r_c carries i_c of eq. (6) in the off-state only, so the loss is
    r_c I_DC^2 (pi^2 - 4) / 16, and P_DC = I_DC^2 R_DC = I_DC^2 / (pi omega C).
    """
    return PI * (PI ** 2 - 4) / 16 * _inverse_q(q_c)


def on_resistance_loss(r_on: float, r_load: float) -> tuple[float, float]:
    """Drain efficiency and output power over the ideal eq. (36), with a switch resistance.

    C and X keep their nominal values (29) and (31).
    """
    # Derived here by the method of section II, because the references keep no r_on section.
    # In the on-state r_on sits across C, in the off-state C alone carries i_c of eq. (6), and
    # the load current stays the sine of eq. (4), a sin(theta) + b cos(theta) with
    # a = I1 cos(phi) and b = I1 sin(phi). The drain voltage is then linear in I_DC, a and b,
    # and eqs. (32), (22) and (23) with (19) and (20) are three linear equations in them.
    if not (r_load > 0 and r_on >= 0 and math.isfinite(r_on)):
        raise ModelError(f"r_on {r_on!r} and r_load {r_load!r} must be >= 0 and > 0")
    if r_on == 0:
        return 1.0, 1.0

    # per unit: omega = R_L = V_DC = 1
    omega_c = IN_PHASE                                                          # (31)
    excess = tan_psi()                                                          # (29)
    decay = 1 / (omega_c * r_on / r_load)
    unit = np.array([_drain_integrals(source, decay) for source in ("dc", "sin", "cos")]).T
    mean, sine, cosine = unit / omega_c

    # unknowns I_DC, a, b
    system = np.array([
        mean / (2 * PI),                                                        # (32)
        sine / PI - [0.0, 1.0, -excess],                                        # (22), (19)
        cosine / PI - [0.0, excess, 1.0],                                       # (23), (20)
    ])
    i_dc, a, b = np.linalg.solve(system, [1.0, 0.0, 0.0])
    pout = (a ** 2 + b ** 2) / 2                                                # (36)
    return float(pout / i_dc), float(pout / (8 / (PI ** 2 + 4)))


_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(32)


def _drain_integrals(source: str, decay: float) -> tuple[float, float, float]:
    """Integrals of u, u sin and u cos over a period, u the periodic solution of
    du/dtheta = s (off-state) and du/dtheta = s - decay u (on-state).

    s is the capacitor current 1, -sin(theta) or -cos(theta), and u = omega C v.
    """
    def swept(theta):
        # integral of s from 0 and the on-state's particular solution
        if source == "dc":
            return theta, np.full_like(theta, 1 / decay)
        if source == "sin":
            return np.cos(theta) - 1, -(decay * np.sin(theta) - np.cos(theta)) / (1 + decay ** 2)
        return -np.sin(theta), -(decay * np.cos(theta) + np.sin(theta)) / (1 + decay ** 2)

    sweep, forced = swept(np.array([PI, 2 * PI]))
    fade = math.exp(-decay * PI)
    start = float((forced[1] + (sweep[0] - forced[0]) * fade) / (1 - fade))
    jump = start + sweep[0] - forced[0]

    off_theta = PI / 2 * (_NODES + 1)
    on_theta = off_theta + PI
    off_u = start + swept(off_theta)[0]
    on_u = swept(on_theta)[1]
    weights = PI / 2 * _WEIGHTS

    # the on-state's decaying term, jump exp(-decay (theta - pi)), integrated exactly
    tail = (1 + fade) / (1j - decay)
    total = weights @ off_u + weights @ on_u + jump * (1 - fade) / decay
    sine = (weights @ (off_u * np.sin(off_theta)) + weights @ (on_u * np.sin(on_theta))
            + jump * tail.imag)
    cosine = (weights @ (off_u * np.cos(off_theta)) + weights @ (on_u * np.cos(on_theta))
              + jump * tail.real)
    return float(total), float(sine), float(cosine)


@dataclass(frozen=True)
class Nominal:
    r_load: float
    omega: float
    vdd: float
    phi: float
    c_shunt: float
    x_excess: float
    r_dc: float
    i_dc: float
    i1: float
    pout: float
    v_ci: float
    v_cq: float
    tan_psi: float


def nominal(r_load: float, frequency: float, vdd: float) -> Nominal:
    """The ideal Class-E design of section II."""
    if not (r_load > 0 and frequency > 0 and math.isfinite(r_load * frequency * vdd)):
        raise ModelError(f"r_load {r_load!r} and frequency {frequency!r} must be positive")
    omega = 2 * PI * frequency
    c_shunt = IN_PHASE / (omega * r_load)                                       # (31)
    r_dc = r_load * (PI ** 2 + 4) / 8                                           # (34)
    i_dc = vdd / r_dc                                                           # (33)
    i1 = i_dc / -SIN_PHI                                                        # (12)
    return Nominal(
        r_load=r_load, omega=omega, vdd=vdd, phi=PHI, c_shunt=c_shunt,
        x_excess=tan_psi() * r_load,                                            # (29)
        r_dc=r_dc, i_dc=i_dc, i1=i1,
        pout=r_load * i1 ** 2 / 2,                                              # (36)
        v_ci=v_ci(i1, omega, c_shunt), v_cq=v_cq(i1, omega, c_shunt),
        tan_psi=tan_psi())


@dataclass(frozen=True)
class Network:
    """Choke, shunt capacitor, series resonator and L-match of the load network (SI units)."""

    choke_l: float
    choke_r: float
    shunt_c: float
    shunt_esr: float
    resonator_l: float
    resonator_r: float
    resonator_c: float
    match_l: float
    match_r: float
    match_c: float
    match_c_r: float
    load_r: float

    def __post_init__(self):
        for name, value in vars(self).items():
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"network element {name} = {value!r} must be finite and >= 0")
        for name in ("choke_l", "resonator_c", "load_r"):
            if not getattr(self, name) > 0:
                raise ModelError(f"network element {name} must be positive")
        if not self.resonator_l + self.match_l > 0:
            raise ModelError("the series branch needs an inductance")

    @classmethod
    def from_load_network(cls, shunt_c: float, shunt_esr: float, rl: float = 26.0,
                          ql: float = 1.0, xe: float = 15.0, lch: float = 4e-9,
                          frequency: float = 2.44e9, q_choke: float = 15.0,
                          q_resonator: float = 20.0, q_match: float = 20.0,
                          load_r: float = 50.0) -> Network:
        """The elements of the load_network cell for its parameters rl, ql, xe and lch."""
        if not (0 < rl < load_r and ql > 0 and frequency > 0):
            raise ModelError(f"the L-match needs 0 < rl < load_r, got rl {rl!r}, "
                             f"load_r {load_r!r}")
        omega = 2 * PI * frequency
        x_resonator = ql * rl
        q_network = math.sqrt(load_r / rl - 1)
        return cls(
            choke_l=lch, choke_r=omega * lch / q_choke,
            shunt_c=shunt_c, shunt_esr=shunt_esr,
            resonator_l=(x_resonator + xe) / omega,
            resonator_r=(x_resonator + xe) / q_resonator,
            resonator_c=1 / (omega * x_resonator),
            match_l=q_network * rl / omega, match_r=q_network * rl / q_match,
            match_c=q_network / (load_r * omega), match_c_r=load_r / q_network / q_match,
            load_r=load_r)


@dataclass(frozen=True)
class GateDrive:
    """Periodic trapezoid; its rising edge passes the half swing at t = 0."""

    period: float
    duty: float
    rise: float
    fall: float
    low: float
    high: float

    def __post_init__(self):
        if not (self.period > 0 and math.isfinite(self.period)):
            raise ModelError(f"gate period {self.period!r} must be positive")
        if not 0 < self.duty < 1:
            raise ModelError(f"gate duty {self.duty!r} must be between 0 and 1")
        if not (self.rise >= 0 and self.fall >= 0 and self.high > self.low):
            raise ModelError("gate edges must be >= 0 and high above low")
        half_edges = (self.rise + self.fall) / 1.6
        if half_edges > min(self.duty, 1 - self.duty) * self.period:
            raise ModelError(f"edges of {self.rise!r} s and {self.fall!r} s do not fit a "
                             f"duty of {self.duty!r}")

    @property
    def half_swing(self) -> float:
        return (self.low + self.high) / 2

    def corners(self) -> np.ndarray:
        """Times in [0, period] where the trapezoid changes slope."""
        # 10-90 % times are 0.8 of the full edges
        rise, fall = self.rise / 0.8, self.fall / 0.8
        crossing = self.duty * self.period
        return np.array([0.0, rise / 2, crossing - fall / 2, crossing, crossing + fall / 2,
                         self.period - rise / 2, self.period])

    def voltage(self, t) -> np.ndarray:
        levels = [self.half_swing, self.high, self.high, self.half_swing, self.low, self.low,
                  self.half_swing]
        return np.interp(np.mod(t, self.period), self.corners(), levels)


def _grid(values, name: str) -> np.ndarray:
    grid = np.asarray(values, dtype=float)
    if grid.ndim != 1 or len(grid) < 2:
        raise ModelError(f"{name} must be 1-D with at least two points")
    if not np.all(np.isfinite(grid)):
        raise ModelError(f"{name} holds a non-finite value")
    if np.any(np.diff(grid) <= 0):
        raise ModelError(f"{name} must be strictly increasing")
    return grid


class SwitchTable:
    """Drain current of the switch against gate and drain voltage, bilinear on its grid.

    Voltages outside the grid are clipped to it, so the conductance is zero there.
    """

    def __init__(self, gate, drain, current):
        self.gate = _grid(gate, "gate voltage")
        self.drain = _grid(drain, "drain voltage")
        self.table = np.asarray(current, dtype=float)
        if self.table.shape != (len(self.gate), len(self.drain)):
            raise ModelError(f"current table is {self.table.shape}, the grid "
                             f"{(len(self.gate), len(self.drain))}")
        if not np.all(np.isfinite(self.table)):
            raise ModelError("current table holds a non-finite value")

    def _locate(self, grid, value):
        clipped = np.clip(value, grid[0], grid[-1])
        index = np.clip(np.searchsorted(grid, clipped, side="right") - 1, 0, len(grid) - 2)
        width = grid[index + 1] - grid[index]
        inside = (value >= grid[0]) & (value <= grid[-1])
        return index, (clipped - grid[index]) / width, width, inside

    def _evaluate(self, vg, vd):
        current, _, conductance = self.derivatives(vg, vd)
        return current, conductance

    def derivatives(self, vg, vd):
        """Current and its derivatives in gate and in drain voltage."""
        g_index, g_share, g_width, g_inside = self._locate(self.gate, np.asarray(vg, dtype=float))
        d_index, d_share, d_width, inside = self._locate(self.drain, np.asarray(vd, dtype=float))
        corner = self.table
        low = corner[g_index, d_index] * (1 - g_share) + corner[g_index + 1, d_index] * g_share
        high = corner[g_index, d_index + 1] * (1 - g_share) \
            + corner[g_index + 1, d_index + 1] * g_share
        current = low + (high - low) * d_share
        conductance = np.where(inside, (high - low) / d_width, 0.0)
        near = corner[g_index, d_index] * (1 - d_share) + corner[g_index, d_index + 1] * d_share
        far = corner[g_index + 1, d_index] * (1 - d_share) \
            + corner[g_index + 1, d_index + 1] * d_share
        transconductance = np.where(g_inside, (far - near) / g_width, 0.0)
        return current, transconductance, conductance

    def current(self, vg, vd):
        current, _ = self._evaluate(vg, vd)
        return current if np.ndim(current) else float(current)

    def conductance(self, vg, vd):
        """Derivative of the current in drain voltage."""
        _, conductance = self._evaluate(vg, vd)
        return conductance if np.ndim(conductance) else float(conductance)


@dataclass(frozen=True)
class IdealSwitch:
    """r_on while the gate drive is above its half swing, r_off otherwise."""

    r_on: float = 1e-3
    r_off: float = 1e9

    def __post_init__(self):
        if not (0 < self.r_on < self.r_off and math.isfinite(self.r_off)):
            raise ModelError(f"ideal switch needs 0 < r_on < r_off, got {self.r_on!r}, "
                             f"{self.r_off!r}")


class CascodeStack:
    """The switch as its two devices with the common node between them.

    `lv` is the switch device's current into the common node's ground path against gate
    and common-node voltage, `hv` the cascode's current from the drain into the common
    node against common-node and drain voltage (negative where it conducts backwards),
    and `mid` the charge of the common node alone with the gate held. The drain's own
    charge is the `stack` of the model. `coupling` is the capacitance from the gate to
    the common node, which is already in `mid` as a capacitance to ground; the gate's
    own swing then moves the common node's charge by coupling times the gate voltage.
    """

    def __init__(self, lv: SwitchTable, hv: SwitchTable, mid: StackCharge,
                 coupling: float = 0.0):
        for name, table in (("lv", lv), ("hv", hv)):
            if not isinstance(table, SwitchTable):
                raise ModelError(f"{name} must be a SwitchTable, got {table!r}")
        if not isinstance(mid, StackCharge):
            raise ModelError(f"mid must be a StackCharge, got {mid!r}")
        if not (math.isfinite(coupling) and coupling >= 0):
            raise ModelError(f"gate coupling {coupling!r} must be >= 0")
        self.lv, self.hv, self.mid, self.coupling = lv, hv, mid, float(coupling)


class StackCharge:
    """Charge of the switched-off stack against drain voltage, monotone cubic on its grid.

    Beyond the grid the charge goes on linearly with the end capacitance.
    """

    def __init__(self, voltage, charge):
        self.voltage = _grid(voltage, "stack voltage")
        charge = np.asarray(charge, dtype=float)
        if charge.shape != self.voltage.shape or not np.all(np.isfinite(charge)):
            raise ModelError("stack charge must be finite and match its voltage grid")
        if np.any(np.diff(charge) <= 0):
            raise ModelError("stack charge must rise with drain voltage")
        self.spline = PchipInterpolator(self.voltage, charge, extrapolate=False)
        self.slope = self.spline.derivative()
        self.ends = ((self.voltage[0], charge[0], float(self.slope(self.voltage[0]))),
                     (self.voltage[-1], charge[-1], float(self.slope(self.voltage[-1]))))

    def charge(self, v):
        v = np.asarray(v, dtype=float)
        (v_low, q_low, c_low), (v_high, q_high, c_high) = self.ends
        inside = self.spline(np.clip(v, v_low, v_high))
        result = np.where(v < v_low, q_low + c_low * (v - v_low),
                          np.where(v > v_high, q_high + c_high * (v - v_high), inside))
        return result if result.ndim else float(result)

    def capacitance(self, v):
        v = np.asarray(v, dtype=float)
        result = self.slope(np.clip(v, self.voltage[0], self.voltage[-1]))
        return result if result.ndim else float(result)


class LinearCharge(StackCharge):
    def __init__(self, c: float):
        if not (c >= 0 and math.isfinite(c)):
            raise ModelError(f"stack capacitance {c!r} must be >= 0")
        self.c = float(c)

    def charge(self, v):
        return self.c * np.asarray(v, dtype=float) if np.ndim(v) else self.c * float(v)

    def capacitance(self, v):
        return np.full(np.shape(v), self.c) if np.ndim(v) else self.c


@dataclass(frozen=True)
class SteadyState:
    time: np.ndarray
    v_drain: np.ndarray
    v_out: np.ndarray
    v_gate: np.ndarray
    i_choke: np.ndarray
    pout_w: float
    p_dc_w: float
    drain_eff: float
    von: float
    vdrain_peak: float
    out_phasor: complex
    converged: bool
    residual: float
    iterations: int
    losses: dict


# two-stage Radau IIA, order 3, stiffly accurate
RADAU_C = np.array([1 / 3, 1.0])
RADAU_A = np.array([[5 / 12, -1 / 12], [3 / 4, 1 / 4]])

STEP_TOLERANCE = 1e-10
SHOOT_TOLERANCE = 1e-8
SHOOT_ITERATIONS = 40
TRANSIENT_PERIODS = 3
SPLIT_DEPTH = 8


class _Circuit:
    """q(x)' = f(x, t) for the network, the switch and the stack's charge at the drain."""

    def __init__(self, network: Network, switch, stack: StackCharge, gate: GateDrive,
                 vdd: float, points: int):
        self.switch, self.stack, self.gate, self.vdd = switch, stack, gate, vdd
        net = network
        names = ["i_choke", "v_drain"]
        shunt_node = net.shunt_c > 0 and net.shunt_esr > 0
        match_node = net.match_c > 0 and net.match_c_r > 0
        names += ["v_shunt"] if shunt_node else []
        names += ["i_series", "v_resonator", "v_out"]
        names += ["v_match"] if match_node else []
        names += ["v_mid"] if isinstance(switch, CascodeStack) else []
        self.names = names
        at = {name: index for index, name in enumerate(names)}
        self.drain = at["v_drain"]
        self.mid = at.get("v_mid")
        size = len(names)
        mass = np.zeros((size, size))
        linear = np.zeros((size, size))
        source = np.zeros(size)

        # choke
        ich, vd = at["i_choke"], at["v_drain"]
        mass[ich, ich] = net.choke_l
        linear[ich, [ich, vd]] = [-net.choke_r, -1.0]
        source[ich] = vdd

        # drain node
        linear[vd, [ich, at["i_series"]]] = [1.0, -1.0]
        if shunt_node:
            vs, g = at["v_shunt"], 1 / net.shunt_esr
            linear[vd, [vd, vs]] += [-g, g]
            linear[vs, [vd, vs]] = [g, -g]
            mass[vs, vs] = net.shunt_c
        else:
            mass[vd, vd] = net.shunt_c

        # resonator and match in series
        series, vr, out = at["i_series"], at["v_resonator"], at["v_out"]
        mass[series, series] = net.resonator_l + net.match_l
        linear[series, [vd, series, vr, out]] = [1.0, -(net.resonator_r + net.match_r), -1.0, -1.0]
        mass[vr, vr] = net.resonator_c
        linear[vr, series] = 1.0

        # output node and match capacitor
        linear[out, [series, out]] = [1.0, -1 / net.load_r]
        if match_node:
            vm, g = at["v_match"], 1 / net.match_c_r
            linear[out, [out, vm]] += [-g, g]
            linear[vm, [out, vm]] = [g, -g]
            mass[vm, vm] = net.match_c
        elif net.match_c > 0:
            mass[out, out] = net.match_c

        self.mass, self.linear, self.source = mass, linear, source
        volts = max(abs(vdd), 1e-3)
        self.scale = np.array([volts / net.load_r if name.startswith("i_") else volts
                               for name in names])
        self.steps = self._steps(points)

    def _steps(self, points: int):
        """Steps of one period: (start, length, levels, output index or -1).

        The levels are the gate voltage (or the ideal switch's conductance) at the two
        stages and at the step's start.
        """
        period = self.gate.period
        grid = np.linspace(0.0, period, points + 1)
        if isinstance(self.switch, IdealSwitch):
            breaks = np.array([self.gate.duty * period])
        else:
            breaks = self.gate.corners()
        steps = []
        for index in range(points):
            start, stop = grid[index], grid[index + 1]
            margin = 1e-6 * (stop - start)
            inner = np.sort(breaks[(breaks > start + margin) & (breaks < stop - margin)])
            edges = np.concatenate(([start], inner, [stop]))
            for first, last in zip(edges[:-1], edges[1:]):
                length = last - first
                if isinstance(self.switch, IdealSwitch):
                    on = self.gate.voltage(first + length / 2) > self.gate.half_swing
                    level = 1 / self.switch.r_on if on else 1 / self.switch.r_off
                    levels = (level, level, level)
                else:
                    levels = tuple(self.gate.voltage(first + np.append(RADAU_C, 0.0) * length))
                steps.append((first, length, levels, index + 1 if last == stop else -1))
        return steps

    def charge(self, x, level=0.0):
        value = self.mass @ x + self._stack_vector(self.stack.charge(x[self.drain]))
        if self.mid is not None:
            value[self.mid] += self.switch.mid.charge(x[self.mid]) - self.switch.coupling * level
        return value

    def charge_jacobian(self, x):
        jacobian = self.mass.copy()
        jacobian[self.drain, self.drain] += self.stack.capacitance(x[self.drain])
        if self.mid is not None:
            jacobian[self.mid, self.mid] += self.switch.mid.capacitance(x[self.mid])
        return jacobian

    def _stack_vector(self, value):
        vector = np.zeros(len(self.names))
        vector[self.drain] = value
        return vector

    def flow(self, x, level):
        """f(x) and its Jacobian for one gate level (or ideal switch conductance)."""
        vd = x[self.drain]
        value = self.linear @ x + self.source
        jacobian = self.linear.copy()
        if self.mid is not None:
            drain, mid = self.drain, self.mid
            cascode, by_mid, by_drain = self.switch.hv.derivatives(x[mid], vd)
            switch, _, by_own = self.switch.lv.derivatives(level, x[mid])
            value[drain] -= cascode
            value[mid] += cascode - switch
            jacobian[drain, [drain, mid]] -= [by_drain, by_mid]
            jacobian[mid, [drain, mid]] += [by_drain, by_mid - by_own]
            return value, jacobian
        if isinstance(self.switch, IdealSwitch):
            current, conductance = level * vd, level
        else:
            current, conductance = self.switch._evaluate(level, vd)
        value[self.drain] -= current
        jacobian[self.drain, self.drain] -= conductance
        return value, jacobian

    def step(self, x, length, levels, sensitivity: bool, depth: int = 0):
        """One Radau IIA step; with sensitivity, also d x_next / d x."""
        size = len(x)
        q_start = self.charge(x, levels[2])
        stages = np.concatenate((x, x))
        scale = np.concatenate((self.scale, self.scale))
        if sensitivity:
            start_jacobian = np.vstack((self.charge_jacobian(x), self.charge_jacobian(x)))
        for _ in range(12):
            first, second = stages[:size], stages[size:]
            f1, j1 = self.flow(first, levels[0])
            f2, j2 = self.flow(second, levels[1])
            c1, c2 = self.charge_jacobian(first), self.charge_jacobian(second)
            residual = np.concatenate((
                self.charge(first, levels[0]) - q_start
                - length * (RADAU_A[0, 0] * f1 + RADAU_A[0, 1] * f2),
                self.charge(second, levels[1]) - q_start
                - length * (RADAU_A[1, 0] * f1 + RADAU_A[1, 1] * f2)))
            jacobian = np.block([
                [c1 - length * RADAU_A[0, 0] * j1, -length * RADAU_A[0, 1] * j2],
                [-length * RADAU_A[1, 0] * j1, c2 - length * RADAU_A[1, 1] * j2]])
            if sensitivity:
                right = np.column_stack((-residual, start_jacobian))
                solved = np.linalg.solve(jacobian, right)
                update, derivative = solved[:, 0], solved[size:, 1:]
            else:
                update = np.linalg.solve(jacobian, -residual)
                derivative = None
            stages = stages + update
            if not np.all(np.isfinite(stages)):
                break
            if np.max(np.abs(update) / scale) < STEP_TOLERANCE:
                return stages[size:], derivative

        # the Newton iteration stalled, usually on a kink of the switch table: halve the step
        if depth >= SPLIT_DEPTH:
            raise ModelError(f"the implicit step did not converge after {SPLIT_DEPTH} halvings")
        half = length / 2
        first_levels, second_levels = _halves(levels)
        middle, first_derivative = self.step(x, half, first_levels, sensitivity, depth + 1)
        end, second_derivative = self.step(middle, half, second_levels, sensitivity, depth + 1)
        return end, (second_derivative @ first_derivative if sensitivity else None)

    def period(self, x, sensitivity: bool = False, record: bool = False):
        monodromy = np.eye(len(x)) if sensitivity else None
        samples = [x] if record else None
        for _, length, levels, output in self.steps:
            x, derivative = self.step(x, length, levels, sensitivity)
            if sensitivity:
                monodromy = derivative @ monodromy
            if record and output >= 0:
                samples.append(x)
        return x, monodromy, (np.array(samples) if record else None)

    def start(self, network: Network) -> np.ndarray:
        """DC state with the choke current of an ideal Class-E stage into the network."""
        omega = 2 * PI / self.gate.period
        impedance = network.load_r
        if network.match_c > 0:
            impedance = 1 / (1 / network.load_r
                             + 1 / (network.match_c_r + 1 / (1j * omega * network.match_c)))
        impedance += (network.resonator_r + network.match_r
                      + 1j * omega * (network.resonator_l + network.match_l)
                      + 1 / (1j * omega * network.resonator_c))
        current = self.vdd / (r_dc_ratio() * max(impedance.real, 1e-3) + network.choke_r)
        x = np.zeros(len(self.names))
        x[self.names.index("i_choke")] = current
        for name in ("v_drain", "v_shunt", "v_resonator"):
            if name in self.names:
                x[self.names.index(name)] = self.vdd - network.choke_r * current
        return x


def _halves(levels):
    """Levels of the two half steps, for a level that moves linearly over the step."""
    _, end, start = levels

    def at(share):
        return start + (end - start) * share

    middle = at(0.5)
    return ((at(RADAU_C[0] / 2), middle, start),
            (at(0.5 + RADAU_C[0] / 2), end, middle))


def _solve(network: Network, switch, stack: StackCharge, gate: GateDrive, vdd: float,
           frequency: float, points: int, start: np.ndarray | None = None):
    if not isinstance(switch, (IdealSwitch, SwitchTable, CascodeStack)):
        raise ModelError(f"switch must be an IdealSwitch, a SwitchTable or a CascodeStack, "
                         f"got {switch!r}")
    if not (frequency > 0 and abs(gate.period * frequency - 1) < 1e-9):
        raise ModelError(f"the gate period {gate.period!r} s is not one period of "
                         f"{frequency!r} Hz")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ModelError(f"vdd {vdd!r} must be positive")
    if not 16 <= points <= 100000:
        raise ModelError(f"points per period {points!r} must be 16 to 100000")
    circuit = _Circuit(network, switch, stack, gate, vdd, points)

    # short transient, then Newton on the one-period map
    if start is None:
        x = circuit.start(network)
        for _ in range(TRANSIENT_PERIODS):
            x = circuit.period(x)[0]
    else:
        x = np.array(start, dtype=float)
    for iteration in range(1, SHOOT_ITERATIONS + 1):
        end, monodromy, samples = circuit.period(x, sensitivity=True, record=True)
        mismatch = end - x
        residual = float(np.max(np.abs(mismatch) / circuit.scale))
        if not math.isfinite(residual):
            break
        if residual < SHOOT_TOLERANCE:
            return circuit, samples, residual, iteration
        update = np.linalg.solve(monodromy - np.eye(len(x)), -mismatch)
        # far from the orbit a full Newton step can throw the switch into another regime;
        # limit it to twice each state's swing over the last period
        swing = np.maximum(circuit.scale, np.max(np.abs(samples), axis=0))
        largest = float(np.max(np.abs(update) / swing))
        x = x + update * min(1.0, 2.0 / largest)
    raise ModelError(f"no periodic steady state: the period map residual is {residual:.3g} "
                     f"after {SHOOT_ITERATIONS} Newton iterations")


def steady_state(network: Network, switch, stack: StackCharge, gate: GateDrive, vdd: float, *,
                 frequency: float = 2.44e9, points: int = 256) -> SteadyState:
    """Periodic steady state of the amplifier, one period of `points` steps from t = 0."""
    return _steady_state(network, switch, stack, gate, vdd, frequency, points)[0]


def _steady_state(network, switch, stack, gate, vdd, frequency, points, start=None):
    circuit, samples, residual, iterations = _solve(network, switch, stack, gate, vdd,
                                                    frequency, points, start)
    time = np.linspace(0.0, gate.period, points + 1)
    column = {name: samples[:, index] for index, name in enumerate(circuit.names)}
    v_drain, v_out, i_choke = column["v_drain"], column["v_out"], column["i_choke"]

    out = spectrum.carrier_spectrum(time, v_out, carrier=frequency, start=0.0,
                                    duration=gate.period, points_per_period=points)
    phasor = complex(2 * out.coefficients[out.bin(frequency)])
    pout = abs(phasor) ** 2 / (2 * network.load_r)
    p_dc = vdd * float(np.mean(i_choke[:-1]))
    if not p_dc > 0:
        raise ModelError(f"the steady state draws no supply power ({p_dc:.3g} W)")
    result = SteadyState(
        time=time, v_drain=v_drain, v_out=v_out, v_gate=gate.voltage(time), i_choke=i_choke,
        pout_w=pout, p_dc_w=p_dc, drain_eff=pout / p_dc, von=float(v_drain[0]),
        vdrain_peak=float(np.max(v_drain)), out_phasor=phasor, converged=True,
        residual=residual, iterations=iterations, losses=_losses(network, column))
    return result, samples[0]


def _losses(network: Network, column: dict) -> dict:
    """Mean power (W) in each lossy element over the period, and into the drain node.

    The drain node takes the switch's loss and the shunt ESR's. The load's share counts
    every harmonic.
    """
    def mean(values):
        return float(np.mean(values[:-1]))

    v_drain, i_choke, i_series = column["v_drain"], column["i_choke"], column["i_series"]
    v_out = column["v_out"]
    losses = {
        "drain_node": mean(v_drain * (i_choke - i_series)),
        "choke": network.choke_r * mean(i_choke ** 2),
        "series": (network.resonator_r + network.match_r) * mean(i_series ** 2),
        "load": mean(v_out ** 2) / network.load_r,
    }
    losses["shunt_esr"] = mean((v_drain - column["v_shunt"]) ** 2) / network.shunt_esr \
        if "v_shunt" in column else 0.0
    losses["match_c"] = mean((v_out - column["v_match"]) ** 2) / network.match_c_r \
        if "v_match" in column else 0.0
    return losses


def _level(value: float) -> float:
    return 20 * math.log10(value) if value > 0 else -math.inf


def _sidebands(low: SteadyState, high: SteadyState, phase_shift: float = 0.0):
    # Quasi-static: the ripple is slow against the network's settling, so each supply
    # extreme is its own steady state. m_am and m_pm are the half differences over the mean.
    amplitude_low, amplitude_high = abs(low.out_phasor), abs(high.out_phasor)
    m_am = abs(amplitude_high - amplitude_low) / (amplitude_high + amplitude_low)
    m_pm = abs(math.remainder(np.angle(high.out_phasor / low.out_phasor) + phase_shift,
                              2 * PI)) / 2
    return (_level(m_am / 2), _level(m_pm / 2),
            _level(0.5 * math.sqrt(m_am ** 2 + m_pm ** 2)))


def drain_ripple_sidebands(network: Network, switch, stack: StackCharge, gate: GateDrive,
                           vdd: float, ripple: float, *, frequency: float = 2.44e9,
                           points: int = 256) -> tuple[float, float, float]:
    """AM, PM and combined sideband levels (dBc) for a drain supply ripple of `ripple` peak."""
    if not 0 < ripple < vdd:
        raise ModelError(f"ripple {ripple!r} V must be between 0 and vdd")
    centre, start = _steady_state(network, switch, stack, gate, vdd, frequency, points)
    low = _steady_state(network, switch, stack, gate, vdd - ripple, frequency, points, start)[0]
    high = _steady_state(network, switch, stack, gate, vdd + ripple, frequency, points, start)[0]
    return _sidebands(low, high)


def driver_ripple_sidebands(network: Network, switch, stack: StackCharge, gate: GateDrive,
                            vdd: float, ripple: float, turn_on_s_per_v: complex,
                            turn_off_s_per_v: complex, high_v_per_v: complex, *,
                            frequency: float = 2.44e9,
                            points: int = 256) -> tuple[float, float, float]:
    """AM, PM and larger sideband levels (dBc) for a driver supply ripple of `ripple` peak.

    The ripple delays the turn-on and turn-off edges by their sensitivities and moves the
    gate's high level. A turn-on delay shifts the whole output, so it enters as a phase.
    Each sensitivity is a phasor against the rail ripple, so a filtered rail can put part
    of it in quadrature.
    """
    # With the rail at ripple cos(W t), a sensitivity S moves its quantity by
    # ripple (Re S cos(W t) - Im S sin(W t)). The output phasor is quasi-static and linear
    # in these moves, so out(t) / out_0 = 1 + P cos(W t) - Q sin(W t), where P is the
    # change for the real parts of the sensitivities at a rail of +ripple and Q the change
    # for their imaginary parts.
    if not ripple > 0:
        raise ModelError(f"ripple {ripple!r} V must be positive")
    sensitivities = np.array([turn_on_s_per_v, turn_off_s_per_v, high_v_per_v], dtype=complex)
    if not np.all(np.isfinite(sensitivities)):
        raise ModelError("the driver-rail sensitivities must be finite")
    start = _steady_state(network, switch, stack, gate, vdd, frequency, points)[1]

    def change(parts):
        on, off, high = parts
        extremes = []
        for sign in (-1, 1):
            on_delay, off_delay = sign * ripple * on, sign * ripple * off
            moved = GateDrive(period=gate.period,
                              duty=gate.duty + (off_delay - on_delay) / gate.period,
                              rise=gate.rise, fall=gate.fall, low=gate.low,
                              high=gate.high + sign * ripple * high)
            state = _steady_state(network, switch, stack, moved, vdd, frequency, points,
                                  start)[0]
            extremes.append((state.out_phasor, on_delay))
        (low, low_delay), (high, high_delay) = extremes
        # half differences over the mean, as drain_ripple_sidebands takes them
        amplitude = (abs(high) - abs(low)) / (abs(high) + abs(low))
        phase = math.remainder(np.angle(high / low)
                               - 2 * PI * frequency * (high_delay - low_delay), 2 * PI) / 2
        return complex(amplitude, phase)

    in_phase = change(sensitivities.real)
    quadrature = change(sensitivities.imag) if np.any(sensitivities.imag) else 0j
    return modulation_sidebands(in_phase, quadrature)


def modulation_sidebands(in_phase: complex, quadrature: complex) -> tuple[float, float, float]:
    """AM, PM and larger sideband levels (dBc) of out / out_0 = 1 + P cos(W t) - Q sin(W t).

    P and Q are relative output changes, the real part amplitude and the imaginary part
    phase (rad). Written as ((P + jQ) e^jWt + (P - jQ) e^-jWt) / 2, the upper sideband is
    |P + jQ| / 2 and the lower |P - jQ| / 2. The AM index is |Re P + j Re Q| and the PM
    deviation |Im P + j Im Q|. With Q zero both sidebands are |P| / 2.
    """
    m_am = abs(complex(in_phase.real, quadrature.real))
    m_pm = abs(complex(in_phase.imag, quadrature.imag))
    upper = abs(in_phase + 1j * quadrature) / 2
    lower = abs(in_phase - 1j * quadrature) / 2
    return _level(m_am / 2), _level(m_pm / 2), _level(max(upper, lower))
