from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .spectrum import END_TOLERANCE, MeasureError, ShortRecordError, clean_record, \
    tone_phasor, window_mean

__all__ = [
    "NotSettledError", "Cycles", "edges_from", "edges_back_from_end", "analyze_cycles",
    "first_crossing", "settle_start", "settle_time", "crossing_times",
    "timing_sensitivity", "timing_phasor", "high_level_phasor",
]


class NotSettledError(MeasureError):
    """A waveform that never reaches the settled state asked for."""


@dataclass(frozen=True)
class Cycles:
    """Per-cycle figures; cycle k runs from edges[k] to edges[k + 1]."""

    edges: np.ndarray
    duty: np.ndarray      # share of the cycle above the threshold, 0 to 1
    swing: np.ndarray     # (max - min) / mean reference over the cycle
    reference: np.ndarray  # mean reference level over the cycle

    def __len__(self) -> int:
        return len(self.duty)

    @property
    def starts(self) -> np.ndarray:
        return self.edges[:-1]


def edges_from(start: float, period: float, count: int) -> np.ndarray:
    """Edges of `count` cycles of `period` from `start`."""
    if count < 1 or not period > 0:
        raise MeasureError(f"need at least one cycle of positive period, got "
                           f"{count} of {period!r} s")
    return start + period * np.arange(count + 1)


def edges_back_from_end(time, period: float) -> np.ndarray:
    """Edges of all whole cycles of `period` in the record, the last edge at its end."""
    t = np.asarray(time, dtype=float)
    if not period > 0:
        raise MeasureError(f"period must be positive, got {period!r}")
    count = int(math.floor((t[-1] - t[0]) / period * (1 + 1e-12)))
    if count < 1:
        raise ShortRecordError(f"the record ({(t[-1] - t[0]) * 1e9:.4g} ns) is shorter "
                               f"than one cycle of {period * 1e9:.4g} ns")
    return t[-1] - period * np.arange(count, -1, -1)


def analyze_cycles(time, values, edges, reference, fraction: float = 0.5) -> Cycles:
    """Duty and swing of each cycle between consecutive `edges`.

    `reference` is a number or a vector on the time base of `values`; the
    threshold at each instant is `fraction` times the reference there.
    """
    t, v = clean_record(time, values)
    ref = np.broadcast_to(np.asarray(reference, dtype=float), np.shape(time))
    _, ref = clean_record(time, ref)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("cycle edges must be increasing, at least two of them")
    slack = END_TOLERANCE * float(np.min(np.diff(edges)))
    if edges[0] < t[0] - slack or edges[-1] > t[-1] + slack:
        raise ShortRecordError(
            f"the cycles [{edges[0] * 1e9:.4f}, {edges[-1] * 1e9:.4f}] ns are not inside "
            f"the record, which spans [{t[0] * 1e9:.4f}, {t[-1] * 1e9:.4f}] ns")
    edges = np.clip(edges, t[0], t[-1])

    # merge the edges into the samples so that each cycle is a run of segments.
    all_t = np.concatenate((t, edges))
    order = np.argsort(all_t, kind="stable")
    where = np.empty_like(order)
    where[order] = np.arange(len(order))
    edge_at = where[len(t):]
    mt = all_t[order]
    mv = np.concatenate((v, np.interp(edges, t, v)))[order]
    mr = np.concatenate((ref, np.interp(edges, t, ref)))[order]

    # time above the threshold in each segment, crossing points interpolated.
    over = mv - fraction * mr
    dt = np.diff(mt)
    a, b = over[:-1], over[1:]
    above = np.where((a > 0) & (b > 0), dt, 0.0)
    cross = (a > 0) != (b > 0)
    ca, cb = a[cross], b[cross]
    above[cross] = np.where(ca > 0, ca / (ca - cb), cb / (cb - ca)) * dt[cross]
    above_sum = np.concatenate(([0.0], np.cumsum(above)))
    ref_sum = np.concatenate(([0.0], np.cumsum((mr[1:] + mr[:-1]) * dt / 2)))

    lengths = np.diff(edges)
    duty = np.diff(above_sum[edge_at]) / lengths
    ref_mean = np.diff(ref_sum[edge_at]) / lengths
    swing_abs = np.array([np.ptp(mv[edge_at[k]:edge_at[k + 1] + 1])
                          for k in range(len(lengths))])
    with np.errstate(divide="ignore", invalid="ignore"):
        swing = np.where(ref_mean > 0, swing_abs / ref_mean, 0.0)
    return Cycles(edges=edges, duty=duty, swing=swing, reference=ref_mean)


def first_crossing(time, values, level: float) -> float:
    """Time at which the record first rises to `level`, interpolated.

    Raises if the record starts at or above `level` (no rise to time) or
    never reaches it.
    """
    t, v = clean_record(time, values)
    reached = np.nonzero(v >= level)[0]
    if len(reached) == 0:
        raise NotSettledError(f"the waveform never reaches {level:.6g} "
                              f"(its maximum is {v.max():.6g})")
    i = int(reached[0])
    if i == 0:
        raise MeasureError(f"the waveform starts at {v[0]:.6g}, already at or above "
                           f"{level:.6g}: there is no rise to time")
    return float(t[i - 1] + (level - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1]))


def settle_start(cycles: Cycles, count: int = 10, min_swing: float = 0.9,
                 duty_low: float = 0.45, duty_high: float = 0.55) -> float:
    """Start of the run of good cycles that lasts to the end of the record.

    A good cycle has swing >= min_swing and duty_low <= duty <= duty_high. The
    run must hold at least `count` cycles. A drive that passes through the
    window and leaves it again has not settled, so an earlier run does not count.
    Raises `NotSettledError` if the last `count` cycles are not all good.
    """
    if count < 1:
        raise MeasureError(f"count must be at least 1, got {count}")
    good = ((cycles.swing >= min_swing) & (cycles.duty >= duty_low)
            & (cycles.duty <= duty_high))
    bad = np.nonzero(~good)[0]
    first = int(bad[-1]) + 1 if len(bad) else 0
    if len(cycles) - first >= count:
        return float(cycles.starts[first])
    last = len(cycles) - 1
    detail = (f"; the last bad cycle starts at {1e9 * cycles.starts[bad[-1]]:.4g} ns with "
              f"duty {100 * cycles.duty[bad[-1]]:.1f}% and swing "
              f"{100 * cycles.swing[bad[-1]]:.1f}% of the reference") if len(bad) else ""
    raise NotSettledError(
        f"the last {count} of {len(cycles)} cycles are not all good (swing >= "
        f"{100 * min_swing:.0f}%, duty {100 * duty_low:.0f} to {100 * duty_high:.0f}%): "
        f"{last - first + 1} good cycles end the record{detail}")


def settle_time(time, values, reference, *, period: float, reference_time: float,
                count: int = 10, fraction: float = 0.5, **limits) -> float:
    """Time from `reference_time` to the start of the first settled run of cycles.

    Cycles are whole periods stepped back from the end of the record. The
    result is negative if the run starts before `reference_time`.
    """
    cycles = analyze_cycles(time, values, edges_back_from_end(time, period),
                            reference, fraction)
    return settle_start(cycles, count, **limits) - reference_time


def final_value(time, values, span: float) -> float:
    """Mean of the record over its last `span` seconds."""
    t = np.asarray(time, dtype=float)
    if t[-1] - t[0] < span:
        raise ShortRecordError(f"the record ({(t[-1] - t[0]) * 1e9:.4g} ns) is shorter "
                               f"than the {span * 1e9:.4g} ns its final value is taken over")
    return window_mean(time, values, t[-1] - span, t[-1])


def crossing_times(time, values, level: float, rising: bool = True) -> np.ndarray:
    """Every time the record crosses `level` in one direction, interpolated."""
    t, v = clean_record(time, values)
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def timing_sensitivity(time, gate, rail, *, period: float, ripple: float, start: float,
                       stop: float, rising: bool, fraction: float = 0.5) -> float:
    """Edge delay per volt of rail, in phase with the rail's ripple (s/V).

    Edges of `gate` at `fraction` of the mean rail within [start, stop) are
    compared with an ideal grid of `period`; the ripple tone of that timing
    error is divided by the ripple tone of the rail. Positive means the edge
    comes later while the rail is high.
    """
    return timing_phasor(time, gate, rail, period=period, ripple=ripple, start=start,
                         stop=stop, rising=rising, fraction=fraction).real


def timing_phasor(time, gate, rail, *, period: float, ripple: float, start: float,
                  stop: float, rising: bool, fraction: float = 0.5) -> complex:
    """Edge delay per volt of rail as a phasor against the rail's ripple (s/V).

    The real part is `timing_sensitivity`. A negative imaginary part is a delay that
    lags the rail by a quarter of the ripple period.
    """
    t = np.asarray(time, dtype=float)
    _check_window(start, stop, ripple)
    level = fraction * window_mean(t, rail, start, stop)
    edges = crossing_times(t, gate, level, rising)
    edges = edges[(edges >= start) & (edges < stop)]
    if len(edges) < 5:
        raise MeasureError(f"only {len(edges)} {'rising' if rising else 'falling'} "
                           f"edges at {level:.4g} V in the window")
    cycle = np.round((edges - edges[0]) / period)
    if np.any(np.diff(cycle) != 1):
        raise MeasureError("the gate misses or doubles an edge in the window")
    error_tone = tone_phasor(edges, edges - edges[0] - cycle * period, ripple)
    return error_tone / _rail_tone(t, rail, ripple, start, stop)


def high_level_phasor(time, gate, rail, *, period: float, ripple: float, start: float,
                      stop: float, fraction: float = 0.5) -> complex:
    """High level of `gate` per volt of rail, as a phasor against the rail's ripple (V/V).

    Each high level is the mean over the central 40 % of the time above `fraction`
    of the mean rail, placed at the middle of that time.
    """
    t = np.asarray(time, dtype=float)
    _check_window(start, stop, ripple)
    level = fraction * window_mean(t, rail, start, stop)
    rises = crossing_times(t, gate, level, True)
    falls = crossing_times(t, gate, level, False)
    centres, highs = [], []
    for rise in rises[(rises >= start) & (rises < stop)]:
        fall = falls[falls > rise]
        if not len(fall) or fall[0] - rise > period or fall[0] > t[-1]:
            continue
        length = fall[0] - rise
        centres.append(rise + length / 2)
        highs.append(window_mean(t, gate, rise + 0.3 * length, fall[0] - 0.3 * length))
    if len(highs) < 5:
        raise MeasureError(f"only {len(highs)} high levels in the window")
    return tone_phasor(np.array(centres), np.array(highs), ripple) \
        / _rail_tone(t, rail, ripple, start, stop)


def _check_window(start, stop, ripple):
    if (stop - start) * ripple < 1 - END_TOLERANCE:
        raise ShortRecordError(f"a window of {(stop - start) * 1e9:.4g} ns is shorter than "
                               f"a period of {ripple / 1e6:.4g} MHz")


def _rail_tone(t, rail, ripple, start, stop):
    grid = np.linspace(start, stop, 64 * max(1, int(round((stop - start) * ripple))) + 1)
    tone = tone_phasor(grid, np.interp(grid, t, rail), ripple)
    if abs(tone) == 0:
        raise MeasureError(f"the rail carries no {ripple / 1e6:.4g} MHz ripple")
    return tone
