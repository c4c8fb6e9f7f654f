from __future__ import annotations

import math
from typing import NamedTuple

import numpy as np

__all__ = [
    "MeasureError", "OffGridError", "ShortRecordError", "Spectrum", "Sidebands",
    "clean_record", "resample", "whole_periods", "carrier_spectrum", "window_mean",
    "dbm", "dbc", "sidebands_dbc", "difference_sidebands_dbc", "tone_phasor",
    "envelope_modulation",
]

# a frequency times the window length may differ from a whole number by this
# much (float rounding of f * n / f) and still count as on the bin grid.
BIN_TOLERANCE = 1e-6
# share of a period by which the record may fall short of the window end
# (float rounding of start + n / f against the simulator's stop time).
END_TOLERANCE = 1e-6


class MeasureError(ValueError):
    """A measurement that cannot be made on the record it was given."""


class OffGridError(MeasureError):
    """A window that is not whole periods, or a frequency off its bin grid."""


class ShortRecordError(MeasureError):
    """A record that does not cover the window asked for."""


def clean_record(time, values) -> tuple[np.ndarray, np.ndarray]:
    """Checked float copies of a record, with repeated time points dropped.

    Time must be finite and non-decreasing; where ngspice repeats a time
    point the later value is kept.
    """
    t = np.asarray(time, dtype=float)
    v = np.asarray(values)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise MeasureError(f"time and values must be 1-D of one length, "
                           f"got {t.shape} and {v.shape}")
    if len(t) < 2:
        raise ShortRecordError(f"a record of {len(t)} point(s) has no duration")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the record has a non-finite time or value")
    steps = np.diff(t)
    if np.any(steps < 0):
        raise MeasureError(f"time goes backwards at point {int(np.argmax(steps < 0)) + 1}")
    keep = np.append(steps > 0, True)
    return t[keep], v[keep]


def resample(time, values, grid) -> np.ndarray:
    """Values at the times `grid` by cubic spline interpolation.

    The spline is clamped at its two ends to the one-sided three-point slope
    estimates. It is fitted only over the samples around `grid`, with a
    margin of SPLINE_MARGIN samples on each side; the influence of an end
    condition decays by about 3.7 times per sample, so the cut does not show.
    `grid` must lie within the record.
    """
    t, v = clean_record(time, values)
    grid = np.asarray(grid, dtype=float)
    if not grid.size:
        return np.empty(0)
    if grid.min() < t[0] or grid.max() > t[-1]:
        raise ShortRecordError(
            f"resampling over [{grid.min():.6g}, {grid.max():.6g}] s needs a record "
            f"that covers it; it spans [{t[0]:.6g}, {t[-1]:.6g}] s")
    if len(t) < 3:
        return np.interp(grid, t, v)
    first = max(int(np.searchsorted(t, grid.min(), side="right")) - 1 - SPLINE_MARGIN, 0)
    last = min(int(np.searchsorted(t, grid.max(), side="left")) + 1 + SPLINE_MARGIN, len(t))
    if last - first < 3:
        last = min(len(t), first + 3)
        first = last - 3
    t, v = t[first:last], v[first:last]
    slope = _spline_slopes(t, v)

    h = np.diff(t)
    i = np.clip(np.searchsorted(t, grid, side="right") - 1, 0, len(t) - 2)
    u = (grid - t[i]) / h[i]
    u2, u3 = u * u, u * u * u
    return ((2 * u3 - 3 * u2 + 1) * v[i] + (u3 - 2 * u2 + u) * h[i] * slope[i]
            + (-2 * u3 + 3 * u2) * v[i + 1] + (u3 - u2) * h[i] * slope[i + 1])


# samples kept on each side of the resampling grid when fitting the spline.
SPLINE_MARGIN = 24


def _spline_slopes(t: np.ndarray, v: np.ndarray) -> np.ndarray:
    """Slopes at the samples of the clamped cubic spline through them."""
    h = np.diff(t)
    d = np.diff(v) / h
    n = len(t)
    # row i (inside): h[i] m[i-1] + 2 (h[i-1] + h[i]) m[i] + h[i-1] m[i+1]
    #                 = 3 (h[i] d[i-1] + h[i-1] d[i]); the two end rows fix m.
    lower = np.zeros(n)
    diag = np.ones(n)
    upper = np.zeros(n)
    rhs = np.empty(n)
    rhs[0] = ((2 * h[0] + h[1]) * d[0] - h[0] * d[1]) / (h[0] + h[1])
    rhs[-1] = ((2 * h[-1] + h[-2]) * d[-1] - h[-1] * d[-2]) / (h[-1] + h[-2])
    lower[1:-1] = h[1:]
    diag[1:-1] = 2 * (h[:-1] + h[1:])
    upper[1:-1] = h[:-1]
    rhs[1:-1] = 3 * (h[1:] * d[:-1] + h[:-1] * d[1:])
    # tridiagonal (Thomas) elimination; the matrix is diagonally dominant.
    low, dia, upp, right = lower.tolist(), diag.tolist(), upper.tolist(), rhs.tolist()
    for k in range(1, n):
        factor = low[k] / dia[k - 1]
        dia[k] -= factor * upp[k - 1]
        right[k] -= factor * right[k - 1]
    slope = [0.0] * n
    slope[-1] = right[-1] / dia[-1]
    for k in range(n - 2, -1, -1):
        slope[k] = (right[k] - upp[k] * slope[k + 1]) / dia[k]
    return np.array(slope)


def whole_periods(freq: float, periods: float) -> float:
    """Length in seconds of `periods` periods of `freq`; periods must be whole."""
    if not freq > 0 or not math.isfinite(freq):
        raise MeasureError(f"frequency must be positive, got {freq!r}")
    if not periods >= 1 or periods != int(periods):
        raise OffGridError(f"a window must be a whole number (>= 1) of periods, got {periods!r}")
    return int(periods) / freq


def window_mean(time, values, start: float, stop: float) -> float:
    """Time average of a piecewise-linear record over [start, stop]."""
    t, v = clean_record(time, values)
    _check_cover(t, start, stop, stop - start)
    start, stop = max(start, t[0]), min(stop, t[-1])
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    vv = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    area = np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2
    return float(area / (stop - start))


def _check_cover(t: np.ndarray, start: float, stop: float, period: float) -> None:
    if not stop > start:
        raise MeasureError(f"empty window [{start:.6g}, {stop:.6g}] s")
    slack = END_TOLERANCE * period
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ShortRecordError(
            f"the window [{start * 1e9:.4f}, {stop * 1e9:.4f}] ns is not inside the "
            f"record, which spans [{t[0] * 1e9:.4f}, {t[-1] * 1e9:.4f}] ns")


class Spectrum:
    """FFT of a record resampled uniformly over [start, start + duration)."""

    def __init__(self, time, values, *, start: float, duration: float, points: int,
                 period: float | None = None):
        t, v = clean_record(time, values)
        if points < 4:
            raise MeasureError(f"too few resampling points: {points}")
        # `period`, the shortest period the window is built from, sets how far
        # the record may fall short of the window end through rounding.
        _check_cover(t, start, start + duration, period or duration)
        grid = start + np.arange(points) * (duration / points)
        grid = np.clip(grid, t[0], t[-1])
        self.start = float(start)
        self.duration = float(duration)
        self.points = int(points)
        self.samples = resample(t, v, grid)
        self.coefficients = np.fft.rfft(self.samples) / self.points

    def bin(self, freq: float) -> int:
        """Index of the bin at `freq`; raises if `freq` is off the grid."""
        position = freq * self.duration
        index = round(position)
        if abs(position - index) > BIN_TOLERANCE:
            raise OffGridError(
                f"{freq:.9g} Hz is not on the bin grid of a {self.duration * 1e9:.6g} ns "
                f"window ({position:.6f} bins): the window is not whole periods of it")
        if index < 0 or 2 * index >= self.points:
            raise OffGridError(f"{freq:.9g} Hz is outside 0 to the Nyquist frequency "
                               f"{self.points / (2 * self.duration):.6g} Hz")
        return index

    def amplitude(self, freq: float) -> float:
        """Peak amplitude of the tone at `freq` (the mean for 0 Hz)."""
        index = self.bin(freq)
        scale = 1.0 if index == 0 else 2.0
        return float(scale * abs(self.coefficients[index]))


def carrier_spectrum(time, values, *, carrier: float, start: float, duration: float,
                     points_per_period: int = 128) -> Spectrum:
    """Spectrum over a window that holds whole carrier periods.

    The grid has `points_per_period` points per carrier period, so tones up
    to points_per_period / 2 times the carrier are below the Nyquist limit.
    """
    if points_per_period < 8:
        raise MeasureError(f"points_per_period must be at least 8, got {points_per_period}")
    cycles = carrier * duration
    if abs(cycles - round(cycles)) > BIN_TOLERANCE or round(cycles) < 1:
        raise OffGridError(f"a {duration * 1e9:.6g} ns window holds {cycles:.6f} carrier "
                           f"periods, not a whole number")
    return Spectrum(time, values, start=start, duration=duration,
                    points=int(round(cycles)) * points_per_period, period=1 / carrier)


def dbm(amplitude: float, load: float = 50.0) -> float:
    """Power in dBm of a sine of peak `amplitude` volts into `load` ohms."""
    if not load > 0:
        raise MeasureError(f"load must be positive, got {load!r}")
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3) if amplitude > 0 \
        else -math.inf


def dbc(amplitude: float, carrier_amplitude: float) -> float:
    """Level of a tone relative to the carrier, in dB."""
    if not carrier_amplitude > 0:
        raise MeasureError("the carrier amplitude is zero: no dBc can be given")
    return 20 * math.log10(amplitude / carrier_amplitude) if amplitude > 0 else -math.inf


class Sidebands(NamedTuple):
    """Sideband levels in dBc at carrier - offset (low) and carrier + offset (high)."""

    low: float
    high: float

    @property
    def worse(self) -> float:
        """The larger of the two."""
        return max(self.low, self.high)


def sidebands_dbc(spectrum: Spectrum, carrier: float, offset: float) -> Sidebands:
    """Both sidebands at `offset` from `carrier`, relative to the carrier."""
    if not 0 < offset < carrier:
        raise MeasureError(f"offset {offset!r} Hz must be between 0 and the carrier")
    reference = spectrum.amplitude(carrier)
    return Sidebands(low=dbc(spectrum.amplitude(carrier - offset), reference),
                     high=dbc(spectrum.amplitude(carrier + offset), reference))


def difference_sidebands_dbc(spectrum: Spectrum, quiet: Spectrum, carrier: float,
                             offset: float) -> Sidebands:
    """Sidebands of `spectrum` less `quiet`, bin by bin, relative to the carrier of `spectrum`.

    Both spectra must come from the same window on the same grid, so that a
    drift common to both records cancels in every bin.
    """
    if not 0 < offset < carrier:
        raise MeasureError(f"offset {offset!r} Hz must be between 0 and the carrier")
    _check_same_grid(spectrum, quiet)
    reference = spectrum.amplitude(carrier)

    def level(freq: float) -> float:
        index = spectrum.bin(freq)
        return dbc(2 * abs(spectrum.coefficients[index] - quiet.coefficients[index]), reference)

    return Sidebands(low=level(carrier - offset), high=level(carrier + offset))


def _check_same_grid(spectrum: Spectrum, quiet: Spectrum) -> None:
    if (spectrum.start, spectrum.duration, spectrum.points) != \
            (quiet.start, quiet.duration, quiet.points):
        raise MeasureError(
            f"the two spectra are on different grids: {spectrum.points} points over "
            f"{spectrum.duration * 1e9:.6g} ns from {spectrum.start * 1e9:.6g} ns against "
            f"{quiet.points} over {quiet.duration * 1e9:.6g} ns from {quiet.start * 1e9:.6g} ns")


def tone_phasor(time, values, freq: float) -> complex:
    """Phasor p of the tone at `freq`, values ~ Re(p exp(j w t)) + a + b t.

    A least-squares fit, so that unequal sample spacing and a slow drift do
    not bias the tone. The record must span most of a period of `freq`.
    """
    t = np.asarray(time, dtype=float)
    y = np.asarray(values, dtype=float)
    if len(t) < 5 or t[-1] - t[0] < 0.8 / freq:
        raise ShortRecordError(f"{len(t)} points over {(t[-1] - t[0]) * 1e9:.4g} ns do "
                               f"not cover a period of {freq / 1e6:.4g} MHz")
    phase = 2 * math.pi * freq * t
    centred = (t - t.mean()) / (t[-1] - t[0])
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones_like(t), centred))
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return complex(coef[0], -coef[1])


def envelope_modulation(spectrum: Spectrum, carrier: float, ripple: float,
                        quiet: Spectrum | None = None) -> tuple[float, float]:
    """AM index and PM deviation (rad) of the carrier at the ripple frequency.

    The spectrum's resampled window is demodulated one carrier period at a
    time, and the tone at `ripple` is taken from the amplitude (relative to
    its mean) and the unwrapped phase of those periods. With `quiet`, the
    same window of a record without the ripple, its amplitude and phase are
    taken off period by period first, so that a drift common to both cancels.
    """
    count = spectrum.bin(carrier)
    cycle = _carrier_cycles(spectrum, carrier, count)
    centres = spectrum.start + (np.arange(count) + 0.5) / carrier
    amplitude = np.abs(cycle)
    if not amplitude.mean() > 0:
        raise MeasureError("the record holds no carrier to demodulate")
    if quiet is None:
        envelope = amplitude
        phase = np.unwrap(np.angle(cycle))
    else:
        _check_same_grid(spectrum, quiet)
        still = _carrier_cycles(quiet, carrier, count)
        if not np.all(np.abs(still) > 0):
            raise MeasureError("the quiet record has a period without carrier")
        envelope = amplitude - np.abs(still)
        phase = np.unwrap(np.angle(cycle / still))
    am = abs(tone_phasor(centres, envelope / amplitude.mean(), ripple))
    pm = abs(tone_phasor(centres, phase, ripple))
    return am, pm


def _carrier_cycles(spectrum: Spectrum, carrier: float, count: int) -> np.ndarray:
    """Complex carrier amplitude of each of the window's `count` carrier periods."""
    if count < 1 or spectrum.points % count:
        raise OffGridError(f"the {spectrum.points} samples do not split into the "
                           f"{count} carrier periods of the window")
    points = spectrum.points // count
    grid = spectrum.start + np.arange(spectrum.points) * (spectrum.duration / spectrum.points)
    phase = np.exp(-2j * math.pi * carrier * grid).reshape(count, points)
    return 2 * np.mean(spectrum.samples.reshape(count, points) * phase, axis=1)
