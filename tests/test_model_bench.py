import numpy as np
import pytest

from paveclass import classe, model_bench
from paveclass.model_bench import BenchError
from paveclass.rawfile import RawError, write_raw

PERIOD = 1 / 2.44e9


@pytest.mark.parametrize("duty, rise, fall", [(0.53, 50e-12, 60e-12), (0.47, 70e-12, 40e-12)])
def test_gate_drive_is_read_back(duty, rise, fall):
    drive = classe.GateDrive(period=PERIOD, duty=duty, rise=rise, fall=fall, low=0.02, high=1.18)
    time = np.arange(0, 20 * PERIOD, 0.25e-12)
    found = model_bench.gate_drive(time, drive.voltage(time), 4 * PERIOD, 12)
    assert found["duty"] == pytest.approx(duty, abs=2e-3)
    assert found["rise"] == pytest.approx(rise, rel=0.02)
    assert found["fall"] == pytest.approx(fall, rel=0.02)
    assert found["low"] == pytest.approx(0.02, abs=1e-3)
    assert found["high"] == pytest.approx(1.18, abs=1e-3)


def test_gate_drive_needs_the_whole_window():
    drive = classe.GateDrive(period=PERIOD, duty=0.5, rise=50e-12, fall=50e-12, low=0, high=1.2)
    time = np.arange(0, 8 * PERIOD, 0.25e-12)
    with pytest.raises(BenchError):
        model_bench.gate_drive(time, drive.voltage(time), 4 * PERIOD, 12)


def test_switch_table_from_a_sweep(tmp_path):
    gates = np.array([0.0, 0.6, 1.2])
    drains = np.array([0.0, 0.5, 1.0, 1.5])
    rail, drain = np.meshgrid(gates, drains, indexing="ij")
    current = 0.2 * rail * drain
    write_raw(tmp_path / "dc.raw", {"v(v-sweep)": drain.ravel(), "drain": drain.ravel(),
                                    "rail": rail.ravel(), "xcore.gate": rail.ravel(),
                                    "i(vdrain)": -current.ravel()}, plotname="DC transfer characteristic")
    gate_grid, drain_grid, table = model_bench.read_switch_table(tmp_path / "dc.raw")
    assert gate_grid == pytest.approx(gates)
    assert drain_grid == pytest.approx(drains)
    assert table == pytest.approx(current)


def test_switch_table_needs_the_gate_at_the_rail(tmp_path):
    drain = np.array([0.0, 1.0, 0.0, 1.0])
    rail = np.array([0.0, 0.0, 1.2, 1.2])
    write_raw(tmp_path / "dc.raw", {"v(v-sweep)": drain, "drain": drain, "rail": rail,
                                    "xcore.gate": rail - 0.1, "i(vdrain)": -drain},
              plotname="DC transfer characteristic")
    with pytest.raises(BenchError):
        model_bench.read_switch_table(tmp_path / "dc.raw")


def test_stack_charge_of_a_linear_capacitor(tmp_path):
    time = np.linspace(0, 4e-9, 801)
    drain = np.interp(time, [0, 0.5e-9, 3.9e-9, 4e-9], [0, 0, 3.4, 3.4])
    shunt = 600e-15 * np.gradient(drain, time)
    stack = 400e-15 * np.gradient(drain, time)
    write_raw(tmp_path / "charge.raw", {"time": time, "drain": drain,
                                        "i(vdrain)": -(stack + shunt), "i(vshunt)": -shunt})
    voltage, charge = model_bench.read_stack_charge(tmp_path / "charge.raw")
    assert model_bench.capacitance_at(voltage, charge, 1.8) == pytest.approx(400e-15, rel=0.01)
    assert charge[-1] == pytest.approx(400e-15 * 3.4, rel=0.01)


def test_cascode_table_from_a_sweep(tmp_path):
    mids = np.array([0.0, 0.5, 1.0])
    drains = np.array([0.0, 1.0, 2.0, 3.0])
    mid, drain = np.meshgrid(mids, drains, indexing="ij")
    current = 0.05 * (drain - mid)
    # ngspice steps the first source fastest
    write_raw(tmp_path / "hv.raw", {"v(v-sweep)": drain.T.ravel(), "drain": drain.T.ravel(),
                                    "mid": mid.T.ravel(), "i(vdrain)": -current.T.ravel()},
              plotname="DC transfer characteristic")
    mid_grid, drain_grid, table = model_bench.read_cascode_table(tmp_path / "hv.raw")
    assert mid_grid == pytest.approx(mids)
    assert drain_grid == pytest.approx(drains)
    assert table == pytest.approx(current)


def test_drain_charge_leaves_out_the_common_node(tmp_path):
    # the common node follows the drain to 0.8 V through 1 pF, the drain has 300 fF of its own
    time = np.linspace(0, 4e-9, 801)
    drain = np.interp(time, [0, 0.5e-9, 3.9e-9, 4e-9], [0, 0, 3.4, 3.4])
    mid = np.minimum(drain, 0.8)
    stack = 300e-15 * np.gradient(drain, time) + 1e-12 * np.gradient(mid, time)
    write_raw(tmp_path / "charge.raw", {"time": time, "drain": drain, "xcore.mid": mid,
                                        "i(vdrain)": -stack, "i(vshunt)": np.zeros_like(time)})
    voltage, charge, followed = model_bench.read_stack_charge(tmp_path / "charge.raw",
                                                              follower="xcore.mid")
    assert followed[voltage >= 1.0] == pytest.approx(0.8, abs=1e-3)
    own = model_bench.drain_charge(voltage, charge, followed, classe.LinearCharge(1e-12))
    assert model_bench.capacitance_at(voltage, own, 0.5) == pytest.approx(300e-15, rel=0.02)
    assert own[-1] == pytest.approx(300e-15 * 3.4, rel=0.02)
    with pytest.raises(BenchError, match="does not fit"):
        model_bench.drain_charge(voltage, charge, followed, classe.LinearCharge(2e-12))


def test_load_network_parameters_of_the_cell():
    values = model_bench.load_network_parameters()
    assert values == {"rl": 26.0, "ql": 1.0, "xe": 15.0, "lch": pytest.approx(4e-9)}


def test_garbled_load_network_fails(tmp_path):
    cell = tmp_path / "load_network.sp"
    cell.write_text(".subckt load_network vdd drain out rl=twenty ql=1.0 xe=15 lch=4n\n.ends\n")
    with pytest.raises(BenchError):
        model_bench.load_network_parameters(cell)
    cell.write_text(".subckt load_network vdd drain out ql=1.0 xe=15 lch=4n\n.ends\n")
    with pytest.raises(BenchError):
        model_bench.load_network_parameters(cell)


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(RawError):
        model_bench.read_shunt(tmp_path / "missing.raw")
    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nPlotname: AC\nNo. Variables: 2\n\x00\x01")
    with pytest.raises(RawError):
        model_bench.read_stack_charge(tmp_path / "garbled.raw")


def test_open_core_adds_the_inner_nets_as_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lo_buffer lo out vdd_input vss\n.ends lo_buffer\n"
                       ".subckt pa_core in drain bias_cascode vdd_driver vdd_quiet vss\n"
                       "X0 gate s1n vss vss sg13_lv_nmos w=5u l=0.13u m=28\n"
                       "X3 gate s1p vdd_driver vdd_driver sg13_lv_pmos w=5u l=0.13u m=58\n"
                       ".ends pa_core\n")
    model_bench.open_core(netlist, tmp_path / "open.spice")
    lines = (tmp_path / "open.spice").read_text().splitlines()
    assert lines[0] == (".subckt pa_core_open in drain bias_cascode vdd_driver vdd_quiet vss "
                        "s1n s1p gate")
    assert lines[1].startswith("X0 gate s1n")
    assert lines[-1] == ".ends pa_core_open"


def test_open_core_under_another_name(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pa_core in drain bias_cascode vdd_driver vdd_quiet vss\n"
                       "X1 drain bias_cascode mid vss sg13_hv_nmos w=5u l=0.45u m=156\n"
                       ".ends pa_core\n")
    model_bench.open_core(netlist, tmp_path / "open.spice", ports=("mid",), name="pa_core_mid")
    lines = (tmp_path / "open.spice").read_text().splitlines()
    assert lines[0] == ".subckt pa_core_mid in drain bias_cascode vdd_driver vdd_quiet vss mid"
    assert lines[-1] == ".ends pa_core_mid"


def test_open_core_needs_the_inner_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pa_core in drain bias_cascode vdd_driver vdd_quiet vss\n"
                       "X0 gate s1 vss vss sg13_lv_nmos w=5u l=0.13u\n.ends pa_core\n")
    with pytest.raises(BenchError, match="no net s1n"):
        model_bench.open_core(netlist, tmp_path / "open.spice")
