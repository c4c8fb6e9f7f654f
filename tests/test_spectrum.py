import math

import numpy as np
import pytest

from paveclass.spectrum import (MeasureError, OffGridError, ShortRecordError, Spectrum,
                                carrier_spectrum, dbm, difference_sidebands_dbc,
                                envelope_modulation, sidebands_dbc, whole_periods,
                                window_mean)

F_C = 2.44e9
F_M = 48.8e6
PERIOD = 1 / F_C


def uniform_time(stop, per_period=64):
    return np.linspace(0.0, stop, int(round(stop / PERIOD * per_period)) + 1)


def ragged_time(stop, per_period=32, seed=3):
    """Random steps from 0.3 to 1.7 times the mean, ending exactly at `stop`."""
    rng = np.random.default_rng(seed)
    mean = PERIOD / per_period
    steps = rng.uniform(0.3, 1.7, size=int(stop / mean * 1.2) + 10) * mean
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def bessel_j(n, x):
    """Bessel function of the first kind by its power series (small x)."""
    sign = -1 if n < 0 and n % 2 else 1
    n = abs(n)
    return sign * sum((-1) ** k / (math.factorial(k) * math.factorial(n + k))
                      * (x / 2) ** (2 * k + n) for k in range(30))


def db(ratio):
    return 20 * math.log10(ratio)


def ripple_spectrum(time, values):
    """The ripple bench's window: two ripple periods from 20 ns."""
    return carrier_spectrum(time, values, carrier=F_C, start=20e-9,
                            duration=whole_periods(F_M, 2))


# ---- single sine ----------------------------------------------------------

@pytest.mark.parametrize("make_time", [uniform_time, ragged_time], ids=["uniform", "ragged"])
def test_sine_level_and_bin(make_time):
    time = make_time(30e-9)
    amplitude = 0.7
    values = 0.2 + amplitude * np.sin(2 * np.pi * F_C * time + 1.1)
    spec = carrier_spectrum(time, values, carrier=F_C, start=12e-9,
                            duration=whole_periods(F_C, 40))
    assert spec.bin(F_C) == 40
    assert spec.bin(2 * F_C) == 80
    assert db(spec.amplitude(F_C) / amplitude) == pytest.approx(0, abs=0.1)
    # 0.7 V peak into 50 ohm: 4.9 mW, 6.902 dBm.
    assert dbm(spec.amplitude(F_C), 50) == pytest.approx(
        10 * math.log10(amplitude ** 2 / 100 / 1e-3), abs=0.1)
    assert spec.amplitude(0) == pytest.approx(0.2, abs=1e-3)
    # no energy in the neighbouring bins or the harmonics.
    for freq in (F_C * 39 / 40, F_C * 41 / 40, 2 * F_C, 3 * F_C):
        assert spec.amplitude(freq) < 1e-3 * amplitude


def test_dbm_of_one_volt_into_50_ohm():
    assert dbm(1.0, 50) == pytest.approx(10.0, abs=1e-9)
    assert dbm(1.0, 25) == pytest.approx(13.0103, abs=1e-3)


def test_sine_level_with_coarse_ngspice_like_steps():
    # about 12 points per period, as a loose transient step would give.
    time = ragged_time(30e-9, per_period=12, seed=11)
    values = np.cos(2 * np.pi * F_C * time)
    spec = carrier_spectrum(time, values, carrier=F_C, start=12e-9,
                            duration=whole_periods(F_C, 40))
    assert dbm(spec.amplitude(F_C)) == pytest.approx(10.0, abs=0.1)


def test_harmonic_level():
    time = ragged_time(30e-9)
    values = np.sin(2 * np.pi * F_C * time) + 0.03 * np.cos(2 * np.pi * 2 * F_C * time) \
        + 0.001 * np.sin(2 * np.pi * 3 * F_C * time)
    spec = carrier_spectrum(time, values, carrier=F_C, start=12e-9,
                            duration=whole_periods(F_C, 40))
    assert db(spec.amplitude(2 * F_C)) == pytest.approx(db(0.03), abs=0.1)
    assert db(spec.amplitude(3 * F_C)) == pytest.approx(-60.0, abs=0.1)


# ---- sidebands ------------------------------------------------------------

def two_tone(time, low, high):
    phase = 2 * np.pi * F_C * time
    return (np.cos(phase) + low * np.cos(phase - 2 * np.pi * F_M * time + 0.4)
            + high * np.cos(phase + 2 * np.pi * F_M * time - 0.9))


def test_two_tone_sidebands():
    time = ragged_time(62e-9)
    sides = sidebands_dbc(ripple_spectrum(time, two_tone(time, 0.01, 0.003)), F_C, F_M)
    assert sides.low == pytest.approx(-40.0, abs=0.1)
    assert sides.high == pytest.approx(db(0.003), abs=0.1)


@pytest.mark.parametrize("low, high", [(0.01, 0.003), (0.003, 0.01)])
def test_worse_sideband_either_order(low, high):
    time = ragged_time(62e-9)
    sides = sidebands_dbc(ripple_spectrum(time, two_tone(time, low, high)), F_C, F_M)
    assert sides.worse == pytest.approx(db(max(low, high)), abs=0.1)
    assert sides.worse == max(sides.low, sides.high)
    assert (sides.low > sides.high) == (low > high)


def test_am_sidebands():
    m = 0.2
    time = ragged_time(62e-9)
    values = (1 + m * np.cos(2 * np.pi * F_M * time)) * np.cos(2 * np.pi * F_C * time)
    spec = ripple_spectrum(time, values)
    sides = sidebands_dbc(spec, F_C, F_M)
    assert spec.amplitude(F_C) == pytest.approx(1.0, rel=0.01)
    assert sides.low == pytest.approx(db(m / 2), abs=0.1)
    assert sides.high == pytest.approx(db(m / 2), abs=0.1)


def test_pm_sidebands():
    beta = 0.3
    time = ragged_time(62e-9)
    values = np.cos(2 * np.pi * F_C * time + beta * np.sin(2 * np.pi * F_M * time))
    spec = ripple_spectrum(time, values)
    sides = sidebands_dbc(spec, F_C, F_M)
    expected = db(bessel_j(1, beta) / bessel_j(0, beta))
    assert spec.amplitude(F_C) == pytest.approx(bessel_j(0, beta), rel=0.01)
    assert sides.low == pytest.approx(expected, abs=0.1)
    assert sides.high == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("beta", [0.05, -0.05], ids=["upper_larger", "lower_larger"])
def test_am_pm_sidebands_are_on_the_right_side(beta):
    # (1 + m cos wm t) cos(wc t + beta sin wm t): the upper sideband is
    # J1 + m/2 (J0 + J2), the lower |-J1 + m/2 (J0 + J2)|, the carrier J0.
    m = 0.1
    time = ragged_time(62e-9)
    values = ((1 + m * np.cos(2 * np.pi * F_M * time))
              * np.cos(2 * np.pi * F_C * time + beta * np.sin(2 * np.pi * F_M * time)))
    j0, j1, j2 = (bessel_j(n, beta) for n in (0, 1, 2))
    upper = db(abs(j1 + m / 2 * (j0 + j2)) / j0)
    lower = db(abs(-j1 + m / 2 * (j0 + j2)) / j0)
    assert abs(upper - lower) > 6  # the case is only useful if they differ
    sides = sidebands_dbc(ripple_spectrum(time, values), F_C, F_M)
    assert sides.high == pytest.approx(upper, abs=0.1)
    assert sides.low == pytest.approx(lower, abs=0.1)
    assert sides.worse == pytest.approx(max(upper, lower), abs=0.1)


# ripple record less a quiet record

def drifting(time, low, high, drift, am=0.0, pm=0.0):
    """Two-tone, AM and PM on a carrier whose amplitude and phase settle with a 12 ns mode."""
    settle = drift * np.exp(-time / 12e-9)
    ripple = 2 * np.pi * F_M * time
    phase = 2 * np.pi * F_C * time + 0.5 * settle + pm * np.sin(ripple)
    return ((1 + settle) * (1 + am * np.cos(ripple)) * np.cos(phase)
            + low * np.cos(2 * np.pi * (F_C - F_M) * time + 0.4)
            + high * np.cos(2 * np.pi * (F_C + F_M) * time - 0.9))


def records(low, high, drift, am=0.0, pm=0.0):
    """The ripple record and the quiet one, each on its own ragged time steps."""
    ripple_time, quiet_time = ragged_time(62e-9, seed=3), ragged_time(62e-9, seed=8)
    ripple = ripple_spectrum(ripple_time, drifting(ripple_time, low, high, drift, am, pm))
    quiet = ripple_spectrum(quiet_time, drifting(quiet_time, 0.0, 0.0, drift))
    return ripple, quiet


def relative(level, ripple):
    """A tone of `level` volts in dBc of the ripple record's own carrier."""
    return db(level / ripple.amplitude(F_C))


@pytest.mark.parametrize("drift", [0.0, 0.5], ids=["steady", "drifting"])
def test_difference_returns_the_sidebands_under_a_drift(drift):
    ripple, quiet = records(0.01, 0.004, drift)
    sides = difference_sidebands_dbc(ripple, quiet, F_C, F_M)
    assert sides.low == pytest.approx(relative(0.01, ripple), abs=0.02)
    assert sides.high == pytest.approx(relative(0.004, ripple), abs=0.02)
    single = sidebands_dbc(ripple, F_C, F_M)
    floor = sidebands_dbc(quiet, F_C, F_M)
    if drift:
        # the drift alone leaks into the sideband bins of each record
        assert floor.worse > -50.0
        assert abs(single.high - relative(0.004, ripple)) > 1.0
    else:
        assert floor.worse < -100.0
        assert single.low == pytest.approx(relative(0.01, ripple), abs=0.02)


def test_difference_follows_a_doubled_sideband():
    one = difference_sidebands_dbc(*records(0.005, 0.002, 0.5), F_C, F_M)
    two = difference_sidebands_dbc(*records(0.010, 0.004, 0.5), F_C, F_M)
    assert two.low - one.low == pytest.approx(db(2), abs=0.02)
    assert two.high - one.high == pytest.approx(db(2), abs=0.02)


@pytest.mark.parametrize("low, high", [(0.01, 0.002), (0.002, 0.01)])
def test_difference_worse_sideband_either_order(low, high):
    ripple, quiet = records(low, high, 0.5)
    sides = difference_sidebands_dbc(ripple, quiet, F_C, F_M)
    assert sides.worse == pytest.approx(relative(max(low, high), ripple), abs=0.02)
    assert (sides.low > sides.high) == (low > high)


def test_quiet_record_of_the_same_tones_leaves_nothing():
    time = ragged_time(62e-9, seed=5)
    ripple = ripple_spectrum(time, drifting(time, 0.01, 0.01, 0.5))
    sides = difference_sidebands_dbc(ripple, ripple, F_C, F_M)
    assert sides.worse == -math.inf


def test_difference_needs_one_grid():
    time = ragged_time(62e-9)
    values = drifting(time, 0.01, 0.01, 0.5)
    ripple = ripple_spectrum(time, values)
    later = carrier_spectrum(time, values, carrier=F_C, start=20e-9 + PERIOD,
                             duration=whole_periods(F_M, 2))
    with pytest.raises(MeasureError, match="different grids"):
        difference_sidebands_dbc(ripple, later, F_C, F_M)
    with pytest.raises(MeasureError, match="different grids"):
        envelope_modulation(ripple, F_C, F_M, quiet=later)


@pytest.mark.parametrize("am, pm", [(0.02, 0.0), (0.0, 0.02), (0.01, 0.03)])
def test_envelope_modulation_less_a_quiet_record(am, pm):
    ripple, quiet = records(0.0, 0.0, 0.5, am=am, pm=pm)
    got_am, got_pm = envelope_modulation(ripple, F_C, F_M, quiet=quiet)
    # one-period demodulation reads an AM index 2 to 3 % low beside 0.03 rad of PM
    assert got_am == pytest.approx(am, rel=0.03, abs=2e-4)
    assert got_pm == pytest.approx(pm, rel=0.03, abs=2e-4)
    alone_am, alone_pm = envelope_modulation(ripple, F_C, F_M)
    assert max(abs(alone_am - am), abs(alone_pm - pm)) > 1e-3


# ---- windows and bins -----------------------------------------------------

def test_window_of_fractional_periods_raises():
    with pytest.raises(OffGridError):
        whole_periods(F_C, 40.5)
    time = uniform_time(30e-9)
    with pytest.raises(OffGridError):
        carrier_spectrum(time, np.sin(2 * np.pi * F_C * time), carrier=F_C, start=12e-9,
                         duration=40.5 * PERIOD)


def test_frequency_off_the_bin_grid_raises():
    time = uniform_time(30e-9)
    spec = carrier_spectrum(time, np.sin(2 * np.pi * F_C * time), carrier=F_C,
                            start=12e-9, duration=whole_periods(F_C, 40))
    with pytest.raises(OffGridError):
        spec.amplitude(1.01 * F_C)
    with pytest.raises(OffGridError):
        sidebands_dbc(spec, F_C, 50e6)


def test_ripple_window_must_hold_whole_carrier_periods():
    # two periods of 50 MHz hold 97.6 carrier periods.
    time = ragged_time(62e-9)
    with pytest.raises(OffGridError):
        carrier_spectrum(time, np.cos(2 * np.pi * F_C * time), carrier=F_C, start=20e-9,
                         duration=whole_periods(50e6, 2))


def test_tone_above_nyquist_raises():
    time = uniform_time(30e-9)
    spec = Spectrum(time, np.sin(2 * np.pi * F_C * time), start=12e-9,
                    duration=whole_periods(F_C, 40), points=40 * 8)
    with pytest.raises(OffGridError):
        spec.amplitude(4 * F_C)


def test_window_past_the_record_raises():
    time = uniform_time(20e-9)
    with pytest.raises(ShortRecordError):
        carrier_spectrum(time, np.sin(2 * np.pi * F_C * time), carrier=F_C, start=12e-9,
                         duration=whole_periods(F_C, 40))
    with pytest.raises(ShortRecordError):
        window_mean(time, np.ones_like(time), -1e-9, 5e-9)


def test_window_mean_weights_by_time():
    # dense samples where the value is high: a plain mean of samples is wrong.
    time = np.concatenate((np.linspace(0, 1e-9, 1001), np.linspace(1.1e-9, 2e-9, 10)))
    values = np.where(time <= 1e-9, 1.0, 0.0)
    # piecewise linear: 1 to 1 ns, falls to 0 at 1.1 ns, 0 after.
    assert window_mean(time, values, 0, 2e-9) == pytest.approx((1e-9 + 0.05e-9) / 2e-9)
    assert np.mean(values) > 0.9


# ---- envelope modulation --------------------------------------------------

def modulated(time, m, beta, phase=0.0):
    ripple = 2 * np.pi * F_M * time + phase
    return (1 + m * np.cos(ripple)) * np.cos(2 * np.pi * F_C * time + beta * np.sin(ripple))


@pytest.mark.parametrize("m, beta", [(0.1, 0.0), (0.0, 0.05), (0.02, 0.03)],
                         ids=["am", "pm", "both"])
def test_envelope_modulation_splits_am_from_pm(m, beta):
    time = ragged_time(62e-9)
    spec = ripple_spectrum(time, modulated(time, m, beta, phase=0.7))
    am, pm = envelope_modulation(spec, F_C, F_M)
    assert am == pytest.approx(m, abs=0.002)
    assert pm == pytest.approx(beta, abs=0.002)


def test_envelope_modulation_needs_whole_carrier_periods():
    time = uniform_time(62e-9)
    with pytest.raises(OffGridError):
        spec = carrier_spectrum(time, modulated(time, 0.1, 0.0), carrier=F_C, start=20e-9,
                                duration=30.1 / F_C)
        envelope_modulation(spec, F_C, F_M)
