#!/usr/bin/env python3
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from classe_map import CMIM_MIN_SIDE, CORNERS, OMEGA, Design, cmim_value, excess_reactance, \
    run_all, shunt_cap, stack_capacitance

# jacobian steps and largest newton step, as shares of C_E and X
STEP = (0.08, 0.05)
MOVE = (0.8, 0.5)
# damping factors tried at once, one per job
DAMPING = (1.0, 0.5, 0.25)
# residual, volts, counted as soft switching
TOLERANCE = 0.05


@dataclass
class Point:
    cx: float
    xe: float
    result: dict

    @property
    def ok(self) -> bool:
        return self.result["status"] == "ok"

    @property
    def residual(self) -> np.ndarray:
        """Drain voltage and drain slope / omega at turn-on, both in volts."""
        if not self.ok:
            return np.array([math.inf, math.inf])
        return np.array([self.result["von"], self.result["von_slope"] / OMEGA])

    @property
    def size(self) -> float:
        return float(np.hypot(*self.residual))


class Solver:
    def __init__(self, base: Design, corner, folder: Path, jobs: int):
        self.base = base
        self.corner = corner
        self.folder = folder
        self.jobs = jobs
        self.points: list[Point] = []
        self.bound_hit = False
        scale = np.array([shunt_cap(base.rl), excess_reactance(base.rl)])
        self.step = scale * STEP
        self.move = scale * MOVE

    def evaluate(self, pairs: list[tuple[float, float]]) -> list[Point]:
        tasks = []
        for cx, xe in pairs:
            label = f"run{len(self.points) + len(tasks):03d}"
            tasks.append((replace(self.base, cx=cx, xe=xe), self.corner, self.folder / label))
        results = run_all(self.jobs, tasks, progress=False)
        points = [Point(cx, xe, result) for (cx, xe), result in zip(pairs, results)]
        self.points += points
        return points

    def bounds(self, cx: float, xe: float) -> tuple[float, float]:
        # the series inductor of the resonator must stay positive
        low = -0.9 * self.base.ql * self.base.rl
        return max(cx, 0.0), min(max(xe, low), 4 * excess_reactance(self.base.rl))

    def solve(self, start: tuple[float, float], iterations: int) -> tuple[Point, str]:
        (current,) = self.evaluate([start])
        if not current.ok:
            return current, f"the start point failed: {current.result['status']}"
        for iteration in range(1, iterations + 1):
            print(f"  {iteration:2d}  cx {current.cx * 1e15:7.1f} fF  xe {current.xe:6.1f} ohm"
                  f"  von {current.residual[0]:+.3f} V  slope/omega "
                  f"{current.residual[1]:+.3f} V", flush=True)
            if current.size < TOLERANCE:
                return current, "converged"

            # jacobian
            on_bound = current.cx <= 0
            pairs = [(current.cx + self.step[0], current.xe),
                     (current.cx, current.xe + self.step[1])]
            shifted_cx, shifted_xe = self.evaluate(pairs)
            if not (shifted_cx.ok and shifted_xe.ok):
                return current, "a jacobian run failed"
            jacobian = np.column_stack([
                (shifted_cx.residual - current.residual) / self.step[0],
                (shifted_xe.residual - current.residual) / self.step[1],
            ])

            # newton step; on the cx = 0 bound only xe moves, to null von
            step = np.linalg.lstsq(jacobian, -current.residual, rcond=None)[0]
            if on_bound and step[0] < 0:
                self.bound_hit = True
                step = np.array([0.0, -current.residual[0] / jacobian[0, 1]])
            step = step / max(np.max(np.abs(step) / self.move), 1.0)

            # damped trials
            trials = self.evaluate([self.bounds(current.cx + factor * step[0],
                                                current.xe + factor * step[1])
                                    for factor in DAMPING])
            measure = (lambda point: abs(point.residual[0])) if on_bound and step[0] == 0 \
                else (lambda point: point.size)
            best = min(trials, key=measure)
            if measure(best) >= measure(current):
                return current, "no damped step improves the residual"
            current = best
        return current, f"stopped after {iterations} iterations"


def drain_capacitance(design: Design, corner, folder: Path,
                      voltages: tuple[float, ...]) -> list[float]:
    """Small-signal drain capacitance of the switch, gate low, at each drain voltage."""
    return [stack_capacitance(design.lv, design.hv, corner, folder / f"cap_{volts:g}", volts)
            for volts in voltages]


def report_line(name: str, point: Point) -> str:
    result = point.result
    if not point.ok:
        return f"{name:<16} {point.cx * 1e15:8.1f} {point.xe:8.1f}  {result['status']}"
    return (f"{name:<16} {point.cx * 1e15:8.1f} {point.xe:8.1f} {result['pout_dbm']:9.2f} "
            f"{result['drain_eff_pct']:9.1f} {result['von']:+8.3f} "
            f"{result['von_slope'] / OMEGA:+8.3f}")


def main() -> int:
    parser = argparse.ArgumentParser(
        description="Solve the finite-choke Class-E shunt capacitance and excess reactance.",
        epilog="The shunt capacitor (cx) and the excess reactance (xe) are adjusted until the "
               "drain is at zero volts with zero slope when the gate crosses half the driver "
               "rail rising. The runs use the ideal trapezoid gate drive of "
               "sizing/classe_map.py, a bench source for this exploration only.")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--rl", type=float, default=49.0)
    parser.add_argument("--ql", type=float, default=1.0)
    parser.add_argument("--lch", type=float, default=5e-9)
    parser.add_argument("--lv", type=float, default=400.0, help="lv width, um")
    parser.add_argument("--hv", type=float, default=500.0, help="hv width, um")
    parser.add_argument("--duty", type=float, default=0.5)
    parser.add_argument("--edge", type=float, default=25e-12,
                        help="10-90 %% gate edges, s (default 25 ps)")
    parser.add_argument("--ron-small", action="store_true",
                        help="replace the stack by one kit lv nmos 4000 um wide, no cascode")
    parser.add_argument("--iterations", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=Path("build/sizing"))
    args = parser.parse_args()
    corner = CORNERS[args.corner]

    lv, hv = (4000.0, 0.0) if args.ron_small else (args.lv, args.hv)
    base = Design(args.rl, args.ql, args.lch, lv, hv, args.duty, 0.0, 0.0, args.edge)
    label = f"soft_{args.corner}" + ("_ron_small" if args.ron_small else "") + f"_rl{args.rl:g}"
    switch = f"lv {lv:g} um alone" if args.ron_small else f"lv {lv:g} um under hv {hv:g} um"
    lines = [" ".join(["python3", "sizing/soft_switching.py"] + sys.argv[1:]),
             f"{args.corner}: rl {args.rl:g} ohm, ql {args.ql:g}, lch {args.lch * 1e9:g} nH, "
             f"{switch}, duty {args.duty:g}"]
    print(lines[-1])

    # infinite choke
    cx_infinite, xe_infinite = shunt_cap(args.rl), excess_reactance(args.rl)
    lines.append(f"infinite choke: C_E = {cx_infinite * 1e15:.1f} fF, "
                 f"X = {xe_infinite:.1f} ohm")
    print(lines[-1])

    # switch capacitance, gate low
    # 2 vdd is the mean drain voltage over the off half of the cycle
    voltages = (0.2, corner.vdd, 2 * corner.vdd)
    capacitance = drain_capacitance(base, corner, args.out / label, voltages)
    lines.append("switch drain capacitance, gate low: " + ", ".join(
        f"{value * 1e15:.0f} fF at {volts:g} V" for volts, value in zip(voltages, capacitance)))
    print(lines[-1])

    # finite choke, by transient
    solver = Solver(base, corner, args.out / label, args.jobs)
    closest, reason = solver.solve((cx_infinite, xe_infinite), args.iterations)
    usable = [point for point in solver.points if point.ok]
    closest = min(usable, key=lambda point: point.size, default=closest)
    lowest = min(usable, key=lambda point: abs(point.residual[0]), default=closest)
    lines.append(f"{len(solver.points)} transient runs, {reason}")

    solved = closest.size < TOLERANCE
    if solved:
        verdict = "soft switching reached"
    elif solver.bound_hit or capacitance[-1] > cx_infinite:
        verdict = ("no solution with cx >= 0: the switch's own drain capacitance is already "
                   "more than the drain needs")
    else:
        verdict = (f"no solution: the residual stays above {TOLERANCE:g} V "
                   f"within the search")
    if 0 < closest.cx < cmim_value(CMIM_MIN_SIDE):
        verdict += f" (cx is below the smallest cmim, {CMIM_MIN_SIDE:g} um square)"
    lines.append(verdict)

    lines.append(f"{'':<16} {'cx_fF':>8} {'xe_ohm':>8} {'pout_dBm':>9} {'eff_pct':>9} "
                 f"{'von_V':>8} {'slope_V':>8}")
    lines.append(report_line("infinite choke", solver.points[0]))
    lines.append(report_line("finite choke" if solved else "closest", closest))
    if not solved:
        lines.append(report_line("minimum von", lowest))
    lines.append("slope_V is the drain slope at turn-on divided by omega")
    print("\n".join(lines[4:]))

    (args.out / f"{label}.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
