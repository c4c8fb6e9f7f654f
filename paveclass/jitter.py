from __future__ import annotations

import math

import numpy as np

from .spectrum import MeasureError

__all__ = ["BOLTZMANN", "thermal_density", "band_power", "edge_jitter", "combined_jitter",
           "phase_noise_floor", "slew_at"]

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def thermal_density(resistance: float, celsius: float) -> float:
    """Open-circuit thermal noise of a resistor, 4 k T R (V^2/Hz)."""
    if not (resistance > 0 and celsius > -KELVIN):
        raise MeasureError(f"no thermal noise for {resistance!r} ohm at {celsius!r} C")
    return 4 * BOLTZMANN * (celsius + KELVIN) * resistance


def band_power(frequency, density, low: float, high: float) -> float:
    """Integral of a one-sided density (V^2/Hz) from `low` to `high`, trapezoids in f.

    The band ends are interpolated on log-log axes, because noise spectra are near power
    laws between the points of a logarithmic sweep.
    """
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise MeasureError("the noise spectrum needs increasing frequencies, one density each")
    if not (f[0] > 0 and np.all(s > 0) and np.all(np.isfinite(s))):
        raise MeasureError("the noise spectrum must be positive and finite")
    if not f[0] * (1 - 1e-9) <= low < high <= f[-1] * (1 + 1e-9):
        raise MeasureError(f"the band {low:.4g} to {high:.4g} Hz is not inside the sweep "
                           f"{f[0]:.4g} to {f[-1]:.4g} Hz")
    ends = np.exp(np.interp(np.log([low, high]), np.log(f), np.log(s)))
    inside = (f > low) & (f < high)
    grid = np.concatenate(([low], f[inside], [high]))
    values = np.concatenate(([ends[0]], s[inside], [ends[1]]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid) / 2))


def edge_jitter(noise_rms: float, slew: float) -> float:
    """Timing deviation of an edge, sigma_t = v_n,rms / slew (s)."""
    if not (noise_rms >= 0 and slew > 0):
        raise MeasureError(f"no jitter from {noise_rms!r} V rms at {slew!r} V/s")
    return noise_rms / slew


def combined_jitter(deviations) -> float:
    """Independent stages add in power."""
    return math.sqrt(sum(value ** 2 for value in deviations))


def phase_noise_floor(sigma_t: float, carrier: float) -> float:
    """Single-sideband floor (dBc/Hz) of white edge jitter, one edge per carrier period.

    The phase deviation of each period is 2 pi f0 sigma_t. Spread evenly from -f0/2 to
    f0/2, its variance gives L = (2 pi f0 sigma_t)^2 / f0.
    """
    if not (sigma_t > 0 and carrier > 0):
        raise MeasureError(f"no floor for {sigma_t!r} s at {carrier!r} Hz")
    return 10 * math.log10((2 * math.pi * carrier * sigma_t) ** 2 / carrier)


def slew_at(time, values, level: float, rising: bool, start: float, stop: float) -> float:
    """Mean slope magnitude (V/s) where the record crosses `level` within [start, stop)."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(values, dtype=float)
    above = v > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    index = index[(t[index] >= start) & (t[index] < stop)]
    if len(index) < 2:
        raise MeasureError(f"only {len(index)} {'rising' if rising else 'falling'} crossings "
                           f"of {level:.4g} V in the window")

    # slope from the samples either side of each crossing, with one more on each side
    # to smooth the 0.5 ps steps
    low = np.clip(index - 1, 0, len(t) - 1)
    high = np.clip(index + 2, 0, len(t) - 1)
    slopes = np.abs((v[high] - v[low]) / (t[high] - t[low]))
    return float(np.mean(slopes))
