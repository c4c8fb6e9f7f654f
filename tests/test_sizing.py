import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import classe_map  # noqa: E402
import gate_edges  # noqa: E402
import nominal  # noqa: E402
import read_map  # noqa: E402
from paveclass.spectrum import MeasureError  # noqa: E402

PERIOD = 1 / 2.44e9


def trapezoid(rise, fall, high, periods=12, step=0.1e-12, level=1.2):
    time = np.arange(0, periods * PERIOD, step)
    phase = np.mod(time, PERIOD)
    values = np.select(
        [phase < rise, phase < rise + high, phase < rise + high + fall],
        [level * phase / rise, level, level * (1 - (phase - rise - high) / fall)], 0.0)
    return time, values


# gate edges

def test_transition_times_of_unequal_edges():
    time, values = trapezoid(rise=50e-12, fall=100e-12, high=150e-12)
    window = (2 * PERIOD, 10 * PERIOD)
    rise = gate_edges.transition_times(time, values, 0.12, 1.08, *window, rising=True)
    fall = gate_edges.transition_times(time, values, 0.12, 1.08, *window, rising=False)
    assert len(rise) == 8 and len(fall) == 8
    assert np.allclose(rise, 40e-12, atol=0.2e-12)
    assert np.allclose(fall, 80e-12, atol=0.2e-12)


def test_transition_times_rejects_a_flat_record():
    time = np.linspace(0, 10 * PERIOD, 5000)
    with pytest.raises(MeasureError):
        gate_edges.transition_times(time, np.full_like(time, 0.6), 0.12, 1.08, 0, 10 * PERIOD)


def test_transition_times_rejects_swapped_levels():
    time, values = trapezoid(rise=50e-12, fall=50e-12, high=150e-12)
    with pytest.raises(MeasureError):
        gate_edges.transition_times(time, values, 1.08, 0.12, 0, 10 * PERIOD)


def test_transition_times_rejects_an_edge_stopping_between_levels():
    time, values = trapezoid(rise=50e-12, fall=50e-12, high=150e-12)
    cycle = np.floor(time / PERIOD)
    values = np.where((cycle == 5) & (values > 0.6), 0.6, values)
    with pytest.raises(MeasureError):
        gate_edges.transition_times(time, values, 0.12, 1.08, 0, 11 * PERIOD)


# map sizes

def test_drawable_shunt():
    smallest = classe_map.cmim_value(classe_map.CMIM_MIN_SIDE)
    assert classe_map.drawable_shunt(-50e-15) == 0.0
    assert classe_map.drawable_shunt(0.4 * smallest) == 0.0
    assert classe_map.drawable_shunt(0.6 * smallest) == smallest
    assert classe_map.drawable_shunt(300e-15) == 300e-15


def test_cmim_side_round_trip():
    side = classe_map.cmim_side(500e-15)
    assert side == pytest.approx(18.20, abs=0.01)
    assert classe_map.cmim_value(side) == pytest.approx(500e-15, rel=2e-3)


def test_hv_instances_follow_the_core():
    text = (ROOT / "cells/pa_core.sp").read_text()
    found = re.search(r"^xhv .* w=(\S+)u l=0.45u ng=(\d+) m=(\d+)", text, re.MULTILINE)
    assert found, "no xhv line with m in cells/pa_core.sp"
    assert float(found.group(1)) == classe_map.HV_UNIT
    assert int(found.group(2)) == classe_map.HV_UNIT_FINGERS
    assert classe_map.hv_instances(classe_map.HV_UNIT * int(found.group(3))) == \
        int(found.group(3))
    with pytest.raises(ValueError):
        classe_map.hv_instances(505.0)


def pulse_width_at_half_rail(text, level):
    numbers = [float(value) for value in re.findall(r"[-+0-9.e]+", text.split("(", 1)[1])]
    low, high_level, delay, rise, fall, width, period = numbers
    half = (low + high_level) / 2
    assert high_level == level and period == pytest.approx(PERIOD, rel=1e-5)
    up = delay + rise * (half - low) / (high_level - low)
    down = delay + rise + width + fall * (high_level - half) / (high_level - low)
    return (down - up) / period, rise, fall


def test_gate_pulse_duty_and_edges():
    corner = classe_map.Corner("test", "mos_tt", "cap_typ", 27.0, 0.9, 1.2, 1.7)
    pulse = classe_map.gate_pulse(corner, 0.55, 40e-12, 80e-12)
    duty, rise, fall = pulse_width_at_half_rail(pulse, 1.2)
    assert duty == pytest.approx(0.55, abs=1e-4)
    assert rise == pytest.approx(50e-12) and fall == pytest.approx(100e-12)
    duty, rise, fall = pulse_width_at_half_rail(classe_map.gate_pulse(corner, 0.45, 80e-12,
                                                                      40e-12), 1.2)
    assert duty == pytest.approx(0.45, abs=1e-4)
    assert rise == pytest.approx(100e-12) and fall == pytest.approx(50e-12)


def test_deck_carries_the_edge_of_its_design():
    design = classe_map.Design(26.0, 1.0, 4e-9, 600.0, 800.0, 0.5,
                               classe_map.cmim_value(20.0), 15.0, edge=90e-12)
    deck = classe_map.netlist(design, classe_map.CORNERS["ss_hot"], "test")
    pulse = next(line for line in deck.splitlines() if line.startswith("vgate"))
    duty, rise, fall = pulse_width_at_half_rail(pulse, 1.08)
    assert rise == pytest.approx(112.5e-12) and fall == pytest.approx(112.5e-12)
    assert "m=80" in deck and "w=20.00u l=20.00u" in deck
    assert "cornerMOShv.lib mos_ss" in deck and ".temp 85" in deck


def test_chosen_point_follows_the_cells():
    core = (ROOT / "cells/pa_core.sp").read_text()
    load = (ROOT / "cells/load_network.sp").read_text()
    chosen = classe_map.CHOSEN
    assert re.search(rf"^xlv .* w={chosen['lv']:g}u ", core, re.MULTILINE)
    assert re.search(rf"^xhv .* m={chosen['hv'] / classe_map.HV_UNIT:g} ", core, re.MULTILINE)
    side = classe_map.CHOSEN_SIDE
    assert re.search(rf"^xcx drain vss cap_cmim w={side:g}u l={side:g}u", core, re.MULTILINE)
    defaults = nominal.load_parameters(load, "xload vdd drain out load_network\n")
    assert nominal.spice_number(defaults["rl"]) == chosen["rl"]
    assert nominal.spice_number(defaults["lch"]) == pytest.approx(chosen["lch"])
    assert nominal.spice_number(defaults["xe"]) == chosen["xe"]
    assert nominal.spice_number(defaults["ql"]) == chosen["ql"]


def test_grid_pairs_hold_the_stack_rule_but_the_chosen_one():
    # largest stack capacitance of the map over the corners (make map)
    stack = {800.0: 471.5e-15, 1200.0: 656.7e-15, 1600.0: 841.7e-15}
    for rl, hv in classe_map.RL_HV:
        if (rl, hv) != (classe_map.CHOSEN["rl"], classe_map.CHOSEN["hv"]):
            assert stack[hv] < classe_map.shunt_cap(rl)


# nominal variant

def test_spice_number():
    assert nominal.spice_number("49") == 49.0
    assert nominal.spice_number("5n") == pytest.approx(5e-9)
    assert nominal.spice_number("1.2k") == pytest.approx(1200.0)
    assert nominal.spice_number("3meg") == pytest.approx(3e6)
    assert nominal.spice_number("2m") == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        nominal.spice_number("{rl*2}")


CELL = ".subckt load_network vdd drain out rl=49 ql=1.0 xe=15 lch=5n\n.ends\n"


def test_load_parameters_fixture_over_cell():
    fixture = "xpa lo drain\nxload vdd drain out load_network rl=32 lch=3.2n\n"
    parameters = nominal.load_parameters(CELL, fixture)
    assert parameters == {"rl": "32", "ql": "1.0", "xe": "15", "lch": "3.2n"}
    assert nominal.load_parameters(CELL, "xload vdd drain out load_network\n")["rl"] == "49"
    with pytest.raises(ValueError):
        nominal.load_parameters(CELL, "xpa lo drain\n")


def test_excess_reactance_keeps_the_fixture_load():
    fixture = "a\nxload vdd drain out load_network rl=32 lch=3.2n\nb\n"
    changed = nominal.with_excess_reactance(fixture, 36.864)
    assert changed == "a\nxload vdd drain out load_network rl=32 lch=3.2n xe=36.86\nb\n"
    again = nominal.with_excess_reactance(changed, 10.0)
    assert again.endswith("lch=3.2n xe=10\nb\n") and again.count("xe=") == 1


def test_shunt_replaced_or_removed():
    core = (ROOT / "cells/pa_core.sp").read_text()
    resized = nominal.with_shunt(core, 9.5)
    assert "xcx drain vss cap_cmim w=9.50u l=9.50u\n" in resized
    assert resized.count("cap_cmim") == 1
    removed = nominal.with_shunt(core, None)
    assert "cap_cmim" not in removed
    with pytest.raises(ValueError):
        nominal.with_shunt(removed, 9.5)


# reading the corners together

def run(pout, eff, duty=0.5, edge=60):
    return {"pout_dbm": str(pout), "drain_eff_pct": str(eff), "duty": str(duty),
            "edge_ps": str(edge)}


def test_frontier_in_both_orders():
    rows = [run(5, 40), run(7, 30), run(6, 35), run(4, 38), run(7.5, 20), run(6.5, 29)]
    for order in (rows, rows[::-1]):
        kept = read_map.frontier(order)
        assert [(float(row["pout_dbm"]), float(row["drain_eff_pct"])) for row in kept] == \
            [(7.5, 20), (7, 30), (6, 35), (5, 40)]


def test_frontier_keeps_the_better_of_a_tie():
    kept = read_map.frontier([run(5, 40), run(6, 40)])
    assert [float(row["pout_dbm"]) for row in kept] == [6]


def test_best_power_over_the_efficiency_row():
    rows = [run(8, 29.9), run(6, 31), run(6.5, 30.0), run(5, 45)]
    assert float(read_map.best_power(rows)["pout_dbm"]) == 6.5
    assert float(read_map.best_power(rows[::-1])["pout_dbm"]) == 6.5
    assert read_map.best_power([run(8, 29.9)]) is None


def test_strongest_drive_is_longest_duty_then_fastest_edge():
    rows = [run(1, 30, 0.5, 60), run(2, 30, 0.55, 90), run(3, 30, 0.55, 60),
            run(4, 30, 0.5, 40)]
    for order in (rows, rows[::-1]):
        assert [float(row["pout_dbm"]) for row in read_map.strongest_drive(order)] == [3]


def corner_rows(pout, eff, drain=2.0, mid=1.0):
    return {corner: {"status": "ok", "pout_dbm": str(p), "drain_eff_pct": str(e),
                     "vdrain_peak": str(drain), "vmid_peak": str(mid)}
            for corner, p, e in zip(read_map.CORNERS, pout, eff)}


def test_worst_over_corners_in_both_orders():
    forward = read_map.worst_over_corners(corner_rows([7, 6.5, 8, 9, 10], [40, 35, 45, 31, 50]))
    assert forward["pout_min"] == 6.5 and forward["pout_where"] == "ss_hot"
    assert forward["eff_min"] == 31 and forward["eff_where"] == "ff_hot"
    assert forward["meets"]
    backward = read_map.worst_over_corners(corner_rows([10, 9, 8, 6.5, 7], [50, 31, 45, 35, 40]))
    assert backward["pout_where"] == "ff_hot" and backward["eff_where"] == "ss_hot"


def test_worst_over_corners_holds_every_row():
    assert not read_map.worst_over_corners(corner_rows([7] * 5, [29.9] + [40] * 4))["meets"]
    assert not read_map.worst_over_corners(corner_rows([5.9] + [7] * 4, [40] * 5))["meets"]
    assert not read_map.worst_over_corners(corner_rows([7] * 5, [40] * 5, drain=3.7))["meets"]
    assert not read_map.worst_over_corners(corner_rows([7] * 5, [40] * 5, mid=1.41))["meets"]


def test_worst_over_corners_needs_every_corner():
    rows = corner_rows([7] * 5, [40] * 5)
    rows["ff_cold"]["status"] = "non-convergence (timestep too small)"
    assert not read_map.worst_over_corners(rows)["meets"]
    del rows["ff_cold"]
    assert math.isnan(read_map.worst_over_corners(rows)["pout_min"])


def test_drain_power_from_output_power_and_efficiency():
    assert read_map.drain_power(run(10, 50)) == pytest.approx(20.0)
    assert read_map.drain_power(run(0, 25)) == pytest.approx(4.0)
