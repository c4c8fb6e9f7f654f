import dataclasses
import math
import time

import numpy as np
import pytest

from paveclass import classe
from paveclass.classe import (CascodeStack, GateDrive, IdealSwitch, LinearCharge, ModelError,
                              Network, StackCharge, SwitchTable)

F_C = 2.44e9
OMEGA = 2 * math.pi * F_C
PERIOD = 1 / F_C
R_LOAD = 26.0
VDD = 2.0
TIGHT = 1e-3


def close(value, expected, rel=TIGHT):
    return value == pytest.approx(expected, rel=rel)


# closed forms

@pytest.mark.parametrize("q_c", [math.inf, 1e9])
def test_ideal_capacitor_limit(q_c):
    assert close(classe.tan_psi(q_c), 1.152)
    assert close(classe.tan_psi(q_c), math.pi * (math.pi ** 2 - 4) / 16, rel=1e-8)
    assert close(classe.r_dc_ratio(q_c), 1.734)
    assert classe.esr_loss(q_c) < 1e-8


# eq. (43) worked out beside the code: pi (pi^2 - 4) = 18.43991
@pytest.mark.parametrize("q_c, expected", [(10.0, 1.415647), (30.0, 1.233203)])
def test_tan_psi_at_finite_q(q_c, expected):
    assert close(classe.tan_psi(q_c), expected, rel=1e-5)


def test_nominal_design():
    design = classe.nominal(R_LOAD, F_C, VDD)
    assert close(design.c_shunt, 0.1836 / (OMEGA * R_LOAD))
    assert close(design.x_excess, 1.152 * R_LOAD)
    assert close(design.r_dc, 1.734 * R_LOAD)
    assert close(design.pout, 0.5768 * VDD ** 2 / R_LOAD)
    assert close(design.phi, -0.567)
    assert close(design.i_dc, VDD / (1.734 * R_LOAD))
    assert close(design.i1, 1.8621 * design.i_dc)
    assert close(design.v_cq / design.v_ci, design.tan_psi, rel=1e-9)
    assert close(design.tan_psi, 1.152)
    # 100 % efficiency, eq. (36) against eq. (35)
    assert close(design.pout, VDD * design.i_dc, rel=1e-9)
    # V_CI carries the load current into R_L, eq. (19)
    assert close(design.v_ci, design.i1 * R_LOAD, rel=1e-9)


def test_esr_design():
    q_c = 30.0
    assert close(classe.esr_loss(q_c), 0.03841647)
    assert close(classe.r_dc_ratio(q_c), 1.802964)
    c = 4e-13
    assert close(classe.v_cq(1.0, OMEGA, c, q_c) / classe.v_ci(1.0, OMEGA, c, q_c),
                 classe.tan_psi(q_c), rel=1e-9)
    assert close(classe.r_load_for(c, OMEGA, q_c), classe.v_ci(1.0, OMEGA, c, q_c), rel=1e-9)
    assert close(classe.r_load_for(c, OMEGA), 0.1836 / (OMEGA * c))


def test_on_resistance_loss():
    # r_on / R_L = 0.05, checked with a separate fine-grid solution of the same equations
    efficiency, pout_ratio = classe.on_resistance_loss(1.3, R_LOAD)
    assert close(efficiency, 0.935596, rel=1e-5)
    assert close(pout_ratio, 0.887824, rel=1e-5)
    assert classe.on_resistance_loss(0.0, R_LOAD) == (1.0, 1.0)
    # small r_on: the loss tends to 1.365 r_on / R_L, (pi^2 + 28) / (2 (pi^2 + 4))
    efficiency, _ = classe.on_resistance_loss(1e-4 * R_LOAD, R_LOAD)
    assert close((1 - efficiency) / 1e-4, 1.365, rel=1e-3)


def test_closed_forms_reject_impossible_input():
    with pytest.raises(ModelError):
        classe.tan_psi(1.0)
    with pytest.raises(ModelError):
        classe.esr_loss(0.0)
    with pytest.raises(ModelError):
        classe.on_resistance_loss(-1.0, R_LOAD)
    with pytest.raises(ModelError):
        classe.nominal(0.0, F_C, VDD)


# tables and gate drive

def test_load_network_elements():
    network = Network.from_load_network(600e-15, 0.5)
    expected = dict(choke_l=4e-9, choke_r=4.088259, shunt_c=600e-15, shunt_esr=0.5,
                    resonator_l=2.674325e-9, resonator_r=2.05, resonator_c=2.508748e-12,
                    match_l=1.629381e-9, match_r=1.249000, match_c=1.253370e-12,
                    match_c_r=2.602082, load_r=50.0)
    for name, value in expected.items():
        assert close(getattr(network, name), value, rel=1e-5), name


@pytest.mark.parametrize("duty, rise, fall", [(0.52, 50e-12, 50e-12), (0.4, 30e-12, 70e-12)])
def test_gate_drive_shape(duty, rise, fall):
    gate = GateDrive(period=PERIOD, duty=duty, rise=rise, fall=fall, low=0.1, high=1.3)
    time_axis = np.linspace(-0.25 * PERIOD, 0.75 * PERIOD, 200001)
    voltage = gate.voltage(time_axis)
    assert np.mean(voltage[:-1] > gate.half_swing) == pytest.approx(duty, abs=1e-4)

    def crossing(level, rising):
        centre = 0.0 if rising else duty * PERIOD
        region = np.abs(time_axis - centre) < 0.2 * PERIOD
        t, v = time_axis[region], voltage[region]
        if not rising:
            t, v = t[::-1], v[::-1]
        return np.interp(0.1 + 1.2 * level, v, t)

    assert crossing(0.9, True) - crossing(0.1, True) == pytest.approx(rise, rel=1e-3)
    assert crossing(0.9, False) - crossing(0.1, False) == pytest.approx(-fall, rel=1e-3)
    assert crossing(0.5, True) == pytest.approx(0.0, abs=PERIOD * 1e-5)
    assert crossing(0.5, False) == pytest.approx(duty * PERIOD, rel=1e-5)
    assert gate.voltage(PERIOD * 3 + 1e-13) == pytest.approx(gate.voltage(1e-13))


def test_switch_table_interpolation_and_clipping():
    table = SwitchTable([0.0, 1.0], [0.0, 1.0, 2.0], [[0.0, 0.0, 0.0], [0.0, 1.0, 1.5]])
    assert table.current(0.5, 0.5) == pytest.approx(0.25)
    assert table.current(1.0, 1.5) == pytest.approx(1.25)
    assert table.conductance(0.5, 0.5) == pytest.approx(0.5)
    assert table.conductance(1.0, 1.5) == pytest.approx(0.5)
    assert table.current(2.0, 5.0) == pytest.approx(1.5)
    assert table.current(-1.0, 1.0) == pytest.approx(0.0)
    assert table.conductance(1.0, 5.0) == 0.0
    assert table.conductance(1.0, -0.1) == 0.0
    np.testing.assert_allclose(table.current(np.array([1.0, 1.0]), np.array([0.5, 2.0])),
                               [0.5, 1.5])


def test_stack_charge_interpolation_and_clipping():
    linear = StackCharge([0.0, 1.0, 2.0, 3.0], [0.0, 2e-13, 4e-13, 6e-13])
    assert linear.charge(1.5) == pytest.approx(3e-13)
    assert linear.capacitance(2.2) == pytest.approx(2e-13)
    assert linear.charge(4.0) == pytest.approx(8e-13)
    assert linear.charge(-1.0) == pytest.approx(-2e-13)
    assert linear.capacitance(10.0) == pytest.approx(2e-13)

    voltage = np.array([0.0, 0.5, 1.0, 2.0, 4.0])
    charge = 4e-13 * np.sqrt(1 + voltage)
    curved = StackCharge(voltage, charge)
    np.testing.assert_allclose(curved.charge(voltage), charge, rtol=1e-12)
    fine = np.linspace(-1.0, 5.0, 601)
    assert np.all(np.diff(curved.charge(fine)) > 0)
    assert np.all(curved.capacitance(fine) > 0)

    assert LinearCharge(3e-13).charge(2.0) == pytest.approx(6e-13)
    assert LinearCharge(3e-13).capacitance(-5.0) == pytest.approx(3e-13)


def test_bad_tables_are_rejected():
    with pytest.raises(ModelError):
        StackCharge([0.0, 1.0, 2.0], [0.0, 2e-13, 1e-13])
    with pytest.raises(ModelError):
        StackCharge([0.0, 1.0, 2.0], [0.0, np.nan, 1e-13])
    with pytest.raises(ModelError):
        SwitchTable([0.0, 1.0], [0.0, 1.0], [[0.0, 0.0], [0.0, np.nan]])
    with pytest.raises(ModelError):
        SwitchTable([0.0, 1.0], [1.0, 0.0], [[0.0, 0.0], [0.0, 1.0]])
    with pytest.raises(ModelError):
        SwitchTable([0.0, 1.0], [0.0, 1.0, 2.0], [[0.0, 0.0], [0.0, 1.0]])


# periodic steady state

def ideal_network(q_loaded=50.0, c=None, esr=0.0, x=None):
    """Lossless series resonator of loaded Q into R_LOAD directly, and a large choke."""
    design = classe.nominal(R_LOAD, F_C, VDD)
    c = design.c_shunt if c is None else c
    x = design.x_excess if x is None else x
    return Network(choke_l=1e-4, choke_r=0.0, shunt_c=c, shunt_esr=esr,
                   resonator_l=(q_loaded * R_LOAD + x) / OMEGA, resonator_r=0.0,
                   resonator_c=1 / (OMEGA * q_loaded * R_LOAD),
                   match_l=0.0, match_r=0.0, match_c=0.0, match_c_r=0.0, load_r=R_LOAD)


IDEAL_GATE = GateDrive(period=PERIOD, duty=0.5, rise=10e-12, fall=10e-12, low=0.0, high=1.2)


@pytest.fixture(scope="module")
def ideal_state():
    return classe.steady_state(ideal_network(), IdealSwitch(), LinearCharge(0.0), IDEAL_GATE,
                               VDD, frequency=F_C)


def test_ideal_steady_state_is_nominal(ideal_state):
    state = ideal_state
    assert state.converged and state.residual < 1e-6
    assert state.pout_w == pytest.approx(0.5768 * VDD ** 2 / R_LOAD, rel=0.02)
    assert state.drain_eff > 0.98
    assert abs(state.von) < 0.03 * state.vdrain_peak
    assert state.vdrain_peak == pytest.approx(3.56 * VDD, rel=0.03)
    assert state.p_dc_w == pytest.approx(VDD * np.mean(state.i_choke[:-1]), rel=1e-12)
    assert len(state.time) == len(state.v_drain) == len(state.v_gate)
    assert state.time[-1] == pytest.approx(PERIOD)


# Both losses are compared as the change from the ideal steady state above, which is
# within 0.2 % of 100 %. The rest of the difference comes from the finite resonator
# Q and choke; it stays under 2 % of the change for the ESR and 0.5 % for r_on.
LOSS_TOLERANCE = 0.05


@pytest.mark.parametrize("q_c", [10.0, 40.0])
def test_esr_moves_efficiency_as_predicted(ideal_state, q_c):
    c = classe.r_load_for(1.0, OMEGA, q_c) / R_LOAD
    network = ideal_network(c=c, esr=1 / (OMEGA * c * q_c), x=classe.tan_psi(q_c) * R_LOAD)
    state = classe.steady_state(network, IdealSwitch(), LinearCharge(0.0), IDEAL_GATE, VDD,
                                frequency=F_C)
    change = state.drain_eff - ideal_state.drain_eff
    assert change == pytest.approx(-classe.esr_loss(q_c), rel=LOSS_TOLERANCE)
    # the ESR design keeps the Class-E turn-on
    assert abs(state.von) < 0.03 * state.vdrain_peak


@pytest.mark.parametrize("r_on", [0.26, 1.3])
def test_on_resistance_moves_efficiency_as_predicted(ideal_state, r_on):
    state = classe.steady_state(ideal_network(), IdealSwitch(r_on=r_on), LinearCharge(0.0),
                                IDEAL_GATE, VDD, frequency=F_C)
    efficiency, pout_ratio = classe.on_resistance_loss(r_on, R_LOAD)
    change = state.drain_eff - ideal_state.drain_eff
    assert change == pytest.approx(efficiency - 1, rel=LOSS_TOLERANCE)
    assert state.pout_w / ideal_state.pout_w == pytest.approx(pout_ratio, rel=0.01)


def test_impossible_steady_state_raises():
    network = ideal_network()
    with pytest.raises(ModelError):
        classe.steady_state(network, IdealSwitch(), LinearCharge(0.0),
                            GateDrive(period=0.0, duty=0.5, rise=1e-12, fall=1e-12, low=0.0,
                                      high=1.2), VDD)
    with pytest.raises(ModelError):
        classe.steady_state(network, IdealSwitch(), LinearCharge(0.0), IDEAL_GATE, VDD,
                            frequency=2 * F_C)
    with pytest.raises(ModelError):
        classe.steady_state(network, IdealSwitch(), LinearCharge(0.0), IDEAL_GATE, 0.0)
    with pytest.raises(ModelError):
        GateDrive(period=PERIOD, duty=0.1, rise=60e-12, fall=60e-12, low=0.0, high=1.2)


def square_law_switch(r_on=4.5, threshold=0.35, high=1.2):
    """Square-law device, symmetric in drain voltage, of r_on at the full gate drive."""
    gate = np.linspace(0.0, high, 13)
    drain = np.linspace(-0.5, 4.0, 91)
    gain = 1 / (r_on * (high - threshold))
    overdrive = np.maximum(gate - threshold, 0.0)[:, None]
    triode = np.minimum(np.abs(drain)[None, :], overdrive)
    current = np.sign(drain) * gain * (overdrive * triode - triode ** 2 / 2)
    return SwitchTable(gate, drain, current)


@pytest.mark.parametrize("choke_l", [4e-9, 1e-6])
def test_real_network_smoke(choke_l):
    network = dataclasses.replace(Network.from_load_network(600e-15, 0.5), choke_l=choke_l)
    switch = square_law_switch()
    assert 1 / switch.conductance(1.2, 0.0) == pytest.approx(4.5, rel=0.05)
    gate = GateDrive(period=PERIOD, duty=0.52, rise=50e-12, fall=50e-12, low=0.0, high=1.2)
    start = time.process_time()
    state = classe.steady_state(network, switch, LinearCharge(380e-15), gate, 0.9,
                                frequency=F_C)
    assert time.process_time() - start < 20
    assert state.converged
    assert 3e-3 < state.pout_w < 20e-3
    assert 0.3 < state.drain_eff < 0.8
    assert 1.2 < state.vdrain_peak < 3.6
    # the 4 nH choke is part of the tuning; with 1 uH the stage is detuned and turns on hard
    assert -0.3 < state.von < 1.5
    assert np.min(state.v_drain) > -0.5


def linear_cascode(conductance, low=-0.5, high=4.0):
    """A cascode that conducts as a plain conductance between drain and common node."""
    mid = np.linspace(low, high, 10)
    drain = np.linspace(low, high, 10)
    return SwitchTable(mid, drain, conductance * (drain[None, :] - mid[:, None]))


def saturating_cascode(gain=0.08, bias=1.6, threshold=0.55):
    """Square-law cascode with its gate at `bias`, conducting both ways."""
    mid = np.linspace(-0.5, 2.5, 61)
    drain = np.linspace(-0.5, 4.0, 91)
    source = np.minimum(mid[:, None], drain[None, :])
    overdrive = np.maximum(bias - threshold - source, 0.0)
    across = np.minimum(np.abs(drain[None, :] - mid[:, None]), overdrive)
    current = np.sign(drain[None, :] - mid[:, None]) * gain * (overdrive * across - across ** 2 / 2)
    return SwitchTable(mid, drain, current)


REAL_GATE = GateDrive(period=PERIOD, duty=0.52, rise=50e-12, fall=50e-12, low=0.0, high=1.2)


def real_state(switch, stack=LinearCharge(380e-15)):
    network = Network.from_load_network(600e-15, 0.5)
    return classe.steady_state(network, switch, stack, REAL_GATE, 0.9, frequency=F_C)


def test_stiff_cascode_is_the_switch_alone():
    switch = square_law_switch()
    alone = real_state(switch)
    stacked = real_state(CascodeStack(switch, linear_cascode(100.0), LinearCharge(1e-15)))
    assert stacked.pout_w == pytest.approx(alone.pout_w, rel=0.01)
    assert stacked.drain_eff == pytest.approx(alone.drain_eff, abs=0.005)


def test_losses_add_up_to_the_supply_power():
    state = real_state(CascodeStack(square_law_switch(), saturating_cascode(),
                                    LinearCharge(1.5e-12)))
    losses = state.losses
    total = losses["drain_node"] + losses["choke"] + losses["series"] + losses["match_c"] \
        + losses["load"]
    assert total == pytest.approx(state.p_dc_w, rel=0.01)
    assert losses["load"] >= state.pout_w


def test_common_node_charge_costs_efficiency():
    # the common node charges through the cascode while the drain rises, with the cascode's
    # channel drop across it, and is emptied by the switch at every turn-on
    small, large = (real_state(CascodeStack(square_law_switch(), saturating_cascode(),
                                            LinearCharge(c))) for c in (1e-15, 1.5e-12))
    assert large.drain_eff < small.drain_eff - 0.02
    assert large.losses["drain_node"] > small.losses["drain_node"]


def test_gate_coupling_moves_the_steady_state():
    lv, hv, mid = square_law_switch(), saturating_cascode(), LinearCharge(1.5e-12)
    plain = real_state(CascodeStack(lv, hv, mid))
    coupled = real_state(CascodeStack(lv, hv, mid, coupling=300e-15))
    assert coupled.converged
    assert abs(coupled.drain_eff - plain.drain_eff) > 1e-3


def test_half_steps_follow_a_linear_level():
    first, second = classe._halves((0.4, 1.0, 0.1))
    # a level from 0.1 to 1.0 over the step, with stages at 1/3 and 1 of each half
    assert first == pytest.approx((0.1 + 0.9 / 6, 0.55, 0.1))
    assert second == pytest.approx((0.1 + 0.9 * 4 / 6, 1.0, 0.55))


def test_cascode_stack_needs_tables():
    with pytest.raises(ModelError):
        CascodeStack(square_law_switch(), IdealSwitch(), LinearCharge(1e-15))
    with pytest.raises(ModelError):
        CascodeStack(square_law_switch(), linear_cascode(1.0), 1e-15)
    with pytest.raises(ModelError):
        CascodeStack(square_law_switch(), linear_cascode(1.0), LinearCharge(1e-15), -1e-15)


# ripple

def test_drain_ripple_on_a_linear_stage():
    # with an ideal switch the stage is linear in vdd: pure AM of index ripple / vdd
    am, pm, sideband = classe.drain_ripple_sidebands(
        ideal_network(), IdealSwitch(), LinearCharge(0.0), IDEAL_GATE, VDD, 0.01,
        frequency=F_C)
    assert am == pytest.approx(-52.04, abs=0.01)
    assert pm < -100
    assert sideband == pytest.approx(am, abs=0.01)


def test_driver_ripple_timing_is_phase():
    # 1 ps/V on both edges and 10 mV of ripple: +-10 fs, m_pm = omega 10 fs, -82.31 dBc
    am, pm, sideband = classe.driver_ripple_sidebands(
        ideal_network(), IdealSwitch(), LinearCharge(0.0), IDEAL_GATE, VDD, 0.01,
        1e-12, 1e-12, 1.0, frequency=F_C)
    assert pm == pytest.approx(-82.31, abs=0.01)
    assert am < -100
    assert sideband == pytest.approx(pm, abs=0.01)


def test_driver_ripple_timing_in_quadrature_is_phase():
    # the same 1 ps/V lagging the rail by 90 degrees gives the same phase deviation
    am, pm, sideband = classe.driver_ripple_sidebands(
        ideal_network(), IdealSwitch(), LinearCharge(0.0), IDEAL_GATE, VDD, 0.01,
        -1e-12j, -1e-12j, 0.0, frequency=F_C)
    assert pm == pytest.approx(-82.31, abs=0.01)
    assert am < -100
    assert sideband == pytest.approx(pm, abs=0.01)


def test_modulation_sidebands_in_phase_and_quadrature():
    # AM index 0.01 in phase with 0.01 rad of PM: each sideband sqrt(2) 0.005, -43.01 dBc
    am, pm, sideband = classe.modulation_sidebands(0.01 + 0.01j, 0j)
    assert am == pytest.approx(-46.02, abs=0.01)
    assert pm == pytest.approx(-46.02, abs=0.01)
    assert sideband == pytest.approx(-43.01, abs=0.01)

    # PM lagging the AM by 90 degrees: one sideband 0.01 (-40.00 dBc), the other gone
    am, pm, sideband = classe.modulation_sidebands(0.01 + 0j, 0.01j)
    assert am == pytest.approx(-46.02, abs=0.01)
    assert pm == pytest.approx(-46.02, abs=0.01)
    assert sideband == pytest.approx(-40.00, abs=0.01)
