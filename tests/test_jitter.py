import math

import numpy as np
import pytest

from paveclass import jitter
from paveclass.spectrum import MeasureError


def test_thermal_density():
    # 4 k T R for 1 kohm at 300 K
    assert jitter.thermal_density(1000.0, 26.85) == pytest.approx(1.6567788e-17, rel=1e-9)
    with pytest.raises(MeasureError):
        jitter.thermal_density(0.0, 27.0)


def test_band_power_of_a_flat_density():
    frequency = np.logspace(3, 11, 161)
    density = np.full_like(frequency, 1e-16)
    assert jitter.band_power(frequency, density, 1e6, 1e9) == pytest.approx(9.99e-8, rel=1e-9)

    # band ends between the points of the sweep
    assert jitter.band_power(frequency, density, 2e6, 5e8) == pytest.approx(4.98e-8, rel=1e-9)


def test_band_power_of_flicker():
    # 1e-10 / f from 1 kHz to 1 MHz is 1e-10 ln(1000)
    frequency = np.logspace(3, 6, 301)
    assert jitter.band_power(frequency, 1e-10 / frequency, 1e3, 1e6) \
        == pytest.approx(6.9078e-10, rel=1e-3)


def test_band_outside_the_sweep_fails():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasureError, match="not inside the sweep"):
        jitter.band_power(frequency, np.ones_like(frequency), 1e6, 1e10)


def test_edge_jitter_and_sum():
    # 0.5 mV rms on a 25 V/ns edge is 20 fs
    assert jitter.edge_jitter(0.5e-3, 25e9) == pytest.approx(20e-15, rel=1e-12)
    assert jitter.combined_jitter([30e-15, 40e-15]) == pytest.approx(50e-15, rel=1e-12)
    with pytest.raises(MeasureError):
        jitter.edge_jitter(0.5e-3, 0.0)


def test_phase_noise_floor():
    # (2 pi 2.44 GHz 50 fs)^2 / 2.44 GHz = 2.408e-16, -156.18 dBc/Hz
    assert jitter.phase_noise_floor(50e-15, 2.44e9) == pytest.approx(-156.183, abs=1e-3)


def test_slew_of_a_trapezoid():
    # 0 to 1.2 V in 40 ps, so 30 V/ns on both edges
    period = 1 / 2.44e9
    corners_t, corners_v = [], []
    for k in range(10):
        start = k * period
        corners_t += [start, start + 40e-12, start + period / 2, start + period / 2 + 40e-12]
        corners_v += [0.0, 1.2, 1.2, 0.0]
    time = np.arange(0, 10 * period, 0.5e-12)
    wave = np.interp(time, corners_t, corners_v)
    for rising in (True, False):
        assert jitter.slew_at(time, wave, 0.6, rising, period, 9 * period) \
            == pytest.approx(30e9, rel=1e-6)
    with pytest.raises(MeasureError):
        jitter.slew_at(time, wave, 1.5, True, 0.0, 10 * period)
