import math

import numpy as np
import pytest

from paveclass.cycles import (NotSettledError, analyze_cycles, edges_back_from_end,
                              edges_from, final_value, first_crossing, settle_start,
                              settle_time)
from paveclass import cycles
from paveclass.spectrum import MeasureError, ShortRecordError

F_C = 2.44e9
PERIOD = 1 / F_C
RISE = 20e-12


def square(stop, duty, high=1.2, phase=0.0, on=0.0, seed=5, gaps=()):
    """Trapezoidal square wave, 0 to `high`, switching from `on` (a rising edge).

    `duty` is the share of each period above high / 2; edges are RISE long.
    Cycles whose index is in `gaps` stay low. Samples are the corners plus
    random points, so the record is exact as a piecewise-linear waveform.
    """
    first = on + phase
    count = int((stop - first) / PERIOD) + 2
    corners_t, corners_v = [0.0], [0.0]
    for k in range(count):
        if k in gaps:
            continue
        t0 = first + k * PERIOD
        fall = t0 + duty * PERIOD
        corners_t += [t0 - RISE / 2, t0 + RISE / 2, fall - RISE / 2, fall + RISE / 2]
        corners_v += [0.0, high, high, 0.0]
    corners_t, corners_v = np.array(corners_t), np.array(corners_v)
    keep = (corners_t >= 0) & (corners_t <= stop)
    rng = np.random.default_rng(seed)
    filler = rng.uniform(0, stop, size=int(stop / PERIOD * 8))
    time = np.unique(np.concatenate((corners_t[keep], filler, [0.0, stop])))
    return time, np.interp(time, corners_t, corners_v)


@pytest.mark.parametrize("duty", [0.4, 0.6, 0.5])
@pytest.mark.parametrize("phase", [0.0, 0.37 * PERIOD])
def test_duty_of_square_wave(duty, phase):
    time, gate = square(30e-9, duty, phase=phase)
    result = analyze_cycles(time, gate, edges_from(12e-9, PERIOD, 40), 1.2, 0.5)
    assert len(result) == 40
    np.testing.assert_allclose(result.duty, duty, atol=0.005)
    np.testing.assert_allclose(result.swing, 1.0, atol=1e-9)
    np.testing.assert_allclose(result.reference, 1.2, atol=1e-12)


def test_duty_with_rail_vector_and_other_threshold():
    time, gate = square(30e-9, 0.4)
    rail = np.full_like(time, 1.2)
    # at a quarter of the rail the time above grows by half an edge.
    result = analyze_cycles(time, gate, edges_from(12e-9, PERIOD, 40), rail, 0.25)
    np.testing.assert_allclose(result.duty, 0.4 + 0.5 * RISE / PERIOD, atol=1e-9)


def test_threshold_follows_a_moving_rail():
    # the gate is a fixed square wave; the rail doubles, so at half the rail
    # the gate of 1.2 V swing ends up exactly at the threshold's edge.
    time, gate = square(30e-9, 0.4, high=1.2)
    rail = np.where(time < 15e-9, 1.2, 2.4 - 1e-9)
    result = analyze_cycles(time, gate, edges_from(1e-9, PERIOD, 60), rail, 0.5)
    early, late = result.duty[result.starts < 14e-9], result.duty[result.starts > 16e-9]
    np.testing.assert_allclose(early, 0.4, atol=0.005)
    assert np.all(late < 0.4 - 0.01)
    np.testing.assert_allclose(result.swing[result.starts > 16e-9], 0.5, atol=1e-6)


def test_half_swing():
    time, gate = square(30e-9, 0.5, high=0.6)
    result = analyze_cycles(time, gate, edges_from(12e-9, PERIOD, 40), 1.2, 0.25)
    np.testing.assert_allclose(result.swing, 0.5, atol=1e-9)
    np.testing.assert_allclose(result.duty, 0.5, atol=0.005)


def test_edges_back_from_end():
    time = np.linspace(0, 10.3 * PERIOD, 500)
    edges = edges_back_from_end(time, PERIOD)
    assert len(edges) == 11
    assert edges[-1] == time[-1]
    assert edges[0] == pytest.approx(0.3 * PERIOD)
    np.testing.assert_allclose(np.diff(edges), PERIOD)


def rail_ramp(time, top=1.2, rise=5e-9):
    return np.minimum(time / rise, 1.0) * top


def test_rail_crossing_and_final_value():
    time = np.linspace(0, 40e-9, 4001)
    rail = rail_ramp(time)
    final = final_value(time, rail, 2e-9)
    assert final == pytest.approx(1.2)
    assert first_crossing(time, rail, 0.9 * final) == pytest.approx(4.5e-9)
    with pytest.raises(NotSettledError):
        first_crossing(time, rail, 1.5)
    with pytest.raises(ShortRecordError):
        final_value(time, rail, 50e-9)


@pytest.mark.parametrize("on", [20.0e-9, 20.13e-9, 33.3e-9])
def test_settle_time_of_late_start(on):
    time, gate = square(60e-9, 0.5, on=on)
    rail = rail_ramp(time)
    settle = settle_time(time, gate, rail, period=PERIOD, reference_time=4.5e-9)
    assert abs(settle - (on - 4.5e-9)) <= PERIOD


def test_settle_needs_consecutive_cycles():
    # good from 10 ns, but one cycle is missing after 9 good ones.
    on = 10e-9
    time, gate = square(60e-9, 0.5, on=on, gaps=(9,))
    rail = rail_ramp(time)
    settle = settle_time(time, gate, rail, period=PERIOD, reference_time=4.5e-9)
    assert abs(settle - (on + 10 * PERIOD - 4.5e-9)) <= PERIOD


def test_settle_ignores_a_run_that_leaves_the_window():
    # good from 10 ns for twenty cycles, then five dead cycles, then good to the end.
    on = 10e-9
    time, gate = square(60e-9, 0.5, on=on, gaps=range(20, 25))
    rail = rail_ramp(time)
    settle = settle_time(time, gate, rail, period=PERIOD, reference_time=4.5e-9)
    assert abs(settle - (on + 25 * PERIOD - 4.5e-9)) <= PERIOD


def test_drive_that_fails_before_the_end_never_settles():
    on = 10e-9
    count = int((60e-9 - on) / PERIOD)
    time, gate = square(60e-9, 0.5, on=on, gaps=range(count - 5, count + 2))
    rail = rail_ramp(time)
    with pytest.raises(NotSettledError, match="0 good cycles end the record"):
        settle_time(time, gate, rail, period=PERIOD, reference_time=4.5e-9)


def test_settle_start_of_given_cycles():
    time, gate = square(60e-9, 0.5, on=20e-9)
    cycles = analyze_cycles(time, gate, edges_from(0.0, PERIOD, 140), 1.2, 0.5)
    assert abs(settle_start(cycles, count=10) - 20e-9) <= PERIOD


@pytest.mark.parametrize("duty, high", [(0.4, 1.2), (0.6, 1.2), (0.5, 1.0)],
                         ids=["duty40", "duty60", "swing83"])
def test_never_settles(duty, high):
    time, gate = square(60e-9, duty, high=high, on=5e-9)
    rail = rail_ramp(time)
    with pytest.raises(NotSettledError, match="the last 10 of"):
        settle_time(time, gate, rail, period=PERIOD, reference_time=4.5e-9)


def test_dead_gate_never_settles():
    time = np.linspace(0, 60e-9, 6001)
    with pytest.raises(NotSettledError):
        settle_time(time, np.zeros_like(time), rail_ramp(time), period=PERIOD,
                    reference_time=4.5e-9)


def test_cycles_outside_the_record_raise():
    time, gate = square(20e-9, 0.5)
    with pytest.raises(ShortRecordError):
        analyze_cycles(time, gate, edges_from(12e-9, PERIOD, 40), 1.2)


def modulated_gate(rise_ps, fall_ps, rail_phase=0.0, periods=100, carrier=2.44e9,
                   ripple=48.8e6, drop_edge=None):
    period = 1 / carrier
    omega = 2 * math.pi * ripple
    ramp = 10e-12
    points = [(0.0, 0.0)]
    for k in range(1, periods):
        t_rise = k * period + rise_ps * 1e-12 * math.sin(omega * k * period)
        t_fall = (k + 0.5) * period + fall_ps * 1e-12 * math.sin(omega * (k + 0.5) * period)
        if k == drop_edge:
            continue
        points += [(t_rise - ramp / 2, 0.0), (t_rise + ramp / 2, 1.2),
                   (t_fall - ramp / 2, 1.2), (t_fall + ramp / 2, 0.0)]
    points.append((periods * period, 0.0))
    time = np.array([p[0] for p in points])
    gate = np.array([p[1] for p in points])
    rail = 1.2 + 0.02 * np.sin(omega * time + rail_phase)
    return time, gate, rail


def sensitivity(time, gate, rail, rising):
    return cycles.timing_sensitivity(time, gate, rail, period=1 / 2.44e9, ripple=48.8e6,
                                     start=20 / 2.44e9, stop=70 / 2.44e9, rising=rising)


def test_edge_timing_per_volt_of_rail():
    time, gate, rail = modulated_gate(rise_ps=4.0, fall_ps=-2.0)
    assert sensitivity(time, gate, rail, True) * 1e9 == pytest.approx(0.2, rel=0.02)
    assert sensitivity(time, gate, rail, False) * 1e9 == pytest.approx(-0.1, rel=0.02)


def test_edge_timing_out_of_phase_with_rail_reads_near_zero():
    time, gate, rail = modulated_gate(rise_ps=4.0, fall_ps=4.0, rail_phase=math.pi / 2)
    assert abs(sensitivity(time, gate, rail, True) * 1e9) < 0.01


def test_edge_timing_with_a_missing_edge_fails():
    time, gate, rail = modulated_gate(rise_ps=4.0, fall_ps=-2.0, drop_edge=40)
    with pytest.raises(MeasureError, match="misses or doubles"):
        sensitivity(time, gate, rail, True)


def test_edge_timing_over_less_than_a_ripple_period_fails():
    time, gate, rail = modulated_gate(rise_ps=4.0, fall_ps=-2.0)
    with pytest.raises(ShortRecordError, match="shorter than a period"):
        cycles.timing_sensitivity(time, gate, rail, period=1 / 2.44e9, ripple=48.8e6,
                                  start=20 / 2.44e9, stop=60 / 2.44e9, rising=True)


def test_edge_timing_in_quadrature_with_rail():
    # rail 20 mV cos, edges 4 ps sin: 0.2 ps/mV lagging the rail by 90 degrees
    time, gate, rail = modulated_gate(rise_ps=4.0, fall_ps=4.0, rail_phase=math.pi / 2)
    phasor = cycles.timing_phasor(time, gate, rail, period=1 / 2.44e9, ripple=48.8e6,
                                  start=20 / 2.44e9, stop=70 / 2.44e9, rising=True)
    assert phasor.imag * 1e9 == pytest.approx(-0.2, rel=0.02)
    assert abs(phasor.real * 1e9) < 0.01


def test_high_level_per_volt_of_rail():
    # high level 1.2 V plus half the rail's ripple
    time = np.arange(0, 100 * PERIOD, 1e-12)
    rail = 1.2 + 0.02 * np.sin(2 * math.pi * 48.8e6 * time)
    high = 1.2 + 0.5 * (rail - 1.2)
    gate = np.where(np.mod(time, PERIOD) < PERIOD / 2, high, 0.0)
    phasor = cycles.high_level_phasor(time, gate, rail, period=PERIOD, ripple=48.8e6,
                                      start=20 * PERIOD, stop=70 * PERIOD)
    assert phasor.real == pytest.approx(0.5, rel=0.01)
    assert abs(phasor.imag) < 0.01
