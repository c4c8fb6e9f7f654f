import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from paveclass.rawfile import write_raw

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from make_cases import GENERATED as CASES, MAIN_SMALL, MAIN_SMALL_OPTIONS  # noqa: E402

F_C = 2.44e9
F_M = 48.8e6
PERIOD = 1 / F_C
LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+(\.\d+)?(e[+-]\d+)?)$")


def post(folder, *args, env_dir=True):
    """Run the post script from the project root; SIGNOFF_DIR is `folder`."""
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if env_dir:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "paveclass.post", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def figures(result):
    """Printed figures; every line must read exactly 'name = number'."""
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    out = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        assert match, f"not 'name = number': {line!r}"
        assert match.group(1) not in out
        out[match.group(1)] = float(match.group(2))
    return out


def fails(result, *messages):
    """A run that must fail with an error naming each of `messages`."""
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error:" in result.stderr
    for message in messages:
        assert message in result.stderr, result.stderr
    return result.stderr


def ragged_time(stop, per_period=32, seed=1, bunch=0.0):
    """Steps of random length; `bunch` > 0 packs points near the carrier peaks."""
    rng = np.random.default_rng(seed)
    time = [0.0]
    mean = PERIOD / per_period
    while time[-1] < stop:
        dense = 1 - bunch * np.cos(2 * np.pi * F_C * time[-1])
        time.append(time[-1] + rng.uniform(0.5, 1.5) * mean * dense)
    time[-1] = stop
    return np.array(time)


def main_record(stop=30e-9, **changes):
    """Main-bench vectors: 1 V peak out (10 dBm), 20 mW drain (50 %), and so on."""
    time = ragged_time(stop, bunch=0.6)
    phase = 2 * np.pi * F_C * time
    vectors = {
        "time": time,
        "v(out)": np.sin(phase) + 0.01 * np.cos(2 * phase) + 0.001 * np.sin(3 * phase),
        # mean 20 mW over whole periods; the samples bunch at its peaks.
        "p_drain": 0.02 * (1 + 0.9 * np.cos(phase)),
        "p_driver": np.full_like(time, 5e-3),
        "v(p_bias)": np.full_like(time, 2e-3),
        "p_lo": 1e-3 * (1 + np.sin(phase)),
        "p_m1": 3e-3 * (1 - np.cos(phase)),
        "p_match": np.full_like(time, 0.25e-3),
    }
    vectors.update(changes)
    return {k: v for k, v in vectors.items() if v is not None}


# ---- main -----------------------------------------------------------------

def test_main_known_figures(tmp_path):
    write_raw(tmp_path / "main.raw", main_record())
    got = figures(post(tmp_path, "main"))
    assert list(got) == ["pout_dbm", "drain_eff_pct", "pae_pct", "supply_mw",
                         "harmonic2_dbc", "harmonic3_dbc", "drain_mw", "driver_mw",
                         "bias_mw", "lo_mw", "loss_m1_mw", "loss_match_mw"]
    pout_mw = 10.0
    expected = {
        "pout_dbm": 10.0,
        "drain_eff_pct": 50.0,
        "supply_mw": 27.0,
        "pae_pct": 100 * (pout_mw - 1.0) / 27.0,
        "harmonic2_dbc": -40.0,
        "harmonic3_dbc": -60.0,
        "drain_mw": 20.0, "driver_mw": 5.0, "bias_mw": 2.0, "lo_mw": 1.0,
        "loss_m1_mw": 3.0, "loss_match_mw": 0.25,
    }
    for name, value in expected.items():
        tolerance = 0.1 if name.endswith(("dbm", "dbc")) else 0.01 * abs(value)
        assert got[name] == pytest.approx(value, abs=tolerance), name


def test_main_load_option(tmp_path):
    write_raw(tmp_path / "main.raw", main_record())
    got = figures(post(tmp_path, "main", "--load", 25))
    assert got["pout_dbm"] == pytest.approx(10 + 10 * math.log10(2), abs=0.1)
    assert got["drain_eff_pct"] == pytest.approx(100.0, rel=0.01)


def test_main_small_case(tmp_path):
    shutil.copy(CASES / "main_small.raw", tmp_path / "main.raw")
    got = figures(post(tmp_path, "main", *MAIN_SMALL_OPTIONS))
    pout = MAIN_SMALL["amplitude"] ** 2 / 100
    supply = MAIN_SMALL["p_drain"] + MAIN_SMALL["p_driver"] + MAIN_SMALL["p_bias"]
    assert got["pout_dbm"] == pytest.approx(10 * math.log10(pout / 1e-3), abs=0.1)
    assert got["drain_eff_pct"] == pytest.approx(100 * pout / MAIN_SMALL["p_drain"], rel=0.01)
    assert got["pae_pct"] == pytest.approx(100 * (pout - MAIN_SMALL["p_lo"]) / supply,
                                           rel=0.01)


@pytest.mark.parametrize("case, messages", [
    ("garbled_header.raw", ["main.raw", "is not a count"]),
    ("garbled_values.raw", ["main.raw", "is not a number"]),
    ("garbled_bytes.raw", ["main.raw", "non-finite"]),
    ("not_raw.raw", ["main.raw", "not an ngspice raw file"]),
    ("truncated_binary.raw", ["main.raw", "truncated"]),
    ("truncated_ascii.raw", ["main.raw", "truncated"]),
    ("truncated_header.raw", ["main.raw", "truncated"]),
    ("extra_data.raw", ["main.raw", "bytes after"]),
    ("nan_values.raw", ["main.raw", "'out' is not finite"]),
])
def test_main_damaged_raw_fails(tmp_path, case, messages):
    # the undamaged original passes with the same options.
    shutil.copy(CASES / "main_small.raw", tmp_path / "main.raw")
    figures(post(tmp_path, "main", *MAIN_SMALL_OPTIONS))
    shutil.copy(CASES / case, tmp_path / "main.raw")
    fails(post(tmp_path, "main", *MAIN_SMALL_OPTIONS), *messages)


def test_missing_raw_fails(tmp_path):
    fails(post(tmp_path, "main"), "main.raw", "not found")


def test_missing_signoff_dir_fails(tmp_path):
    write_raw(tmp_path / "main.raw", main_record())
    fails(post(tmp_path, "main", env_dir=False), "SIGNOFF_DIR is not set")
    fails(post(tmp_path / "nowhere", "main"), "is not a folder")


@pytest.mark.parametrize("vector", ["p_lo", "p_drain", "v(out)"])
def test_main_missing_vector_fails(tmp_path, vector):
    write_raw(tmp_path / "main.raw", main_record(**{vector: None}))
    name = vector[2:-1] if vector.startswith("v(") else vector
    fails(post(tmp_path, "main"), name)


def test_main_nan_fails(tmp_path):
    drain = np.full(len(ragged_time(30e-9, bunch=0.6)), 0.02)
    drain[-1] = np.nan
    write_raw(tmp_path / "main.raw", main_record(p_drain=drain))
    fails(post(tmp_path, "main"), "'p_drain' is not finite")


def test_main_without_drain_power_fails(tmp_path):
    time = ragged_time(30e-9, bunch=0.6)
    write_raw(tmp_path / "main.raw", main_record(p_drain=np.zeros_like(time)))
    fails(post(tmp_path, "main"), "drain efficiency needs positive power")


def test_main_dead_output_fails(tmp_path):
    time = ragged_time(30e-9, bunch=0.6)
    write_raw(tmp_path / "main.raw", main_record(**{"v(out)": np.zeros_like(time)}))
    fails(post(tmp_path, "main"), "carrier amplitude is zero")


def test_main_short_record_fails(tmp_path):
    write_raw(tmp_path / "main.raw", main_record(stop=25e-9))
    fails(post(tmp_path, "main"), "not inside the record")


def test_main_window_of_no_whole_periods_fails(tmp_path):
    write_raw(tmp_path / "main.raw", main_record())
    fails(post(tmp_path, "main", "--periods", 40.5), "invalid int value")
    fails(post(tmp_path, "main", "--periods", 0), "whole number")


def test_unknown_bench_fails(tmp_path):
    result = post(tmp_path, "noise")
    assert result.returncode != 0 and "invalid choice" in result.stderr


def test_main_on_a_record_ngspice_wrote(tmp_path):
    deck = """* main-bench vectors from a 1 V sine across 50 ohms
V1 o 0 SIN(0 1 2.44e9)
R1 o 0 50
VD d 0 DC 1
RD d 0 50
.tran 2p 30n 0 4p
.control
set num_threads=1
run
let out = v(o)
let p_drain = -v(d) * i(vd)
let p_driver = 5e-3 + 0 * v(o)
let p_bias = 0 * v(o)
let p_lo = 1e-3 + 0 * v(o)
write main.raw out p_drain p_driver p_bias p_lo
.endc
.end
"""
    (tmp_path / "main.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "main.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=300)
    got = figures(post(tmp_path, "main"))
    assert got["pout_dbm"] == pytest.approx(10.0, abs=0.1)
    assert got["drain_eff_pct"] == pytest.approx(50.0, rel=0.01)
    assert got["supply_mw"] == pytest.approx(25.0, rel=0.01)
    assert got["pae_pct"] == pytest.approx(36.0, rel=0.01)


# ---- ripple ---------------------------------------------------------------

def ripple_record(low, high, stop=62e-9, drift=0.0, rail=0.02, seed=1):
    """Output with two sidebands on a carrier that settles, and the rail source."""
    time = ragged_time(stop, seed=seed)
    phase = 2 * np.pi * F_C * time
    ripple = 2 * np.pi * F_M * time
    settle = 1 + drift * np.exp(-time / 12e-9)
    out = 0.9 * (settle * np.cos(phase) + low * np.cos(phase - ripple + 0.2)
                 + high * np.cos(phase + ripple + 1.3))
    return {"time": time, "out": out, "rail": 1.2 + rail * np.sin(ripple)}


def write_ripple(folder, low, high, name="ripple_driver", drift=0.0, quiet_rail=0.0, **kw):
    write_raw(folder / f"{name}.raw", ripple_record(low, high, drift=drift, **kw))
    write_raw(folder / f"{name}_quiet.raw",
              ripple_record(0.0, 0.0, drift=drift, rail=quiet_rail, seed=2, **kw))


RIPPLE_FIGURES = ["carrier_dbm", "sideband_low_dbc", "sideband_high_dbc", "sideband_dbc",
                  "floor_low_dbc", "floor_high_dbc", "floor_dbc", "single_record_dbc",
                  "rail_ripple_mv", "am_sideband_dbc", "pm_sideband_dbc"]


@pytest.mark.parametrize("low, high", [(0.02, 0.005), (0.005, 0.02)])
def test_ripple_sidebands(tmp_path, low, high):
    write_ripple(tmp_path, low, high)
    got = figures(post(tmp_path, "ripple", "--raw", "ripple_driver"))
    assert list(got) == RIPPLE_FIGURES
    assert got["carrier_dbm"] == pytest.approx(10 * math.log10(0.81 / 100 / 1e-3), abs=0.1)
    assert got["sideband_low_dbc"] == pytest.approx(20 * math.log10(low), abs=0.1)
    assert got["sideband_high_dbc"] == pytest.approx(20 * math.log10(high), abs=0.1)
    assert got["sideband_dbc"] == pytest.approx(20 * math.log10(max(low, high)), abs=0.1)
    assert got["single_record_dbc"] == pytest.approx(got["sideband_dbc"], abs=0.1)
    assert got["floor_dbc"] < -90
    assert got["rail_ripple_mv"] == pytest.approx(20.0, rel=1e-3)


def test_ripple_drift_is_taken_off(tmp_path):
    write_ripple(tmp_path, 0.01, 0.004, drift=0.5)
    got = figures(post(tmp_path, "ripple", "--raw", "ripple_driver"))
    # dBc of the record's own carrier, which the drift lifts by its mean over the window
    carrier = 10 ** ((got["carrier_dbm"] - 10 * math.log10(0.81 / 100 / 1e-3)) / 20)
    assert got["sideband_low_dbc"] == pytest.approx(-40 - 20 * math.log10(carrier), abs=0.05)
    assert got["floor_dbc"] > -50
    assert abs(got["single_record_dbc"] - got["sideband_dbc"]) > 0.5


def test_ripple_default_raw_name(tmp_path):
    write_ripple(tmp_path, 0.01, 0.01, name="ripple")
    assert figures(post(tmp_path, "ripple"))["sideband_dbc"] == pytest.approx(-40, abs=0.1)
    fails(post(tmp_path, "ripple", "--raw", "ripple_drain"), "ripple_drain.raw", "not found")


def test_ripple_needs_its_quiet_record(tmp_path):
    write_raw(tmp_path / "ripple_drain.raw", ripple_record(0.01, 0.01))
    fails(post(tmp_path, "ripple", "--raw", "ripple_drain"), "ripple_drain_quiet.raw",
          "not found")


def test_ripple_left_on_in_the_quiet_record_fails(tmp_path):
    write_ripple(tmp_path, 0.01, 0.01, quiet_rail=0.02)
    fails(post(tmp_path, "ripple", "--raw", "ripple_driver"), "ripple was not turned off")


def test_ripple_quiet_record_on_another_rail_fails(tmp_path):
    write_ripple(tmp_path, 0.01, 0.01)
    quiet = ripple_record(0.0, 0.0, rail=0.0, seed=2)
    quiet["rail"] = quiet["rail"] + 0.01
    write_raw(tmp_path / "ripple_driver_quiet.raw", quiet)
    fails(post(tmp_path, "ripple", "--raw", "ripple_driver"), "differ in more than the ripple")


def test_ripple_off_grid_and_short_fail(tmp_path):
    write_ripple(tmp_path, 0.01, 0.01, name="ripple")
    fails(post(tmp_path, "ripple", "--ripple", 50e6), "not a whole number")
    write_ripple(tmp_path, 0.01, 0.01, name="ripple", stop=55e-9)
    fails(post(tmp_path, "ripple"), "not inside the record")


# ---- startup and duty --------------------------------------------------------

def gate_record(stop, duty, on, rail_top=1.2, rail_rise=5e-9, swing=1.0):
    """Rail ramps from 0 V over rail_rise; the gate switches from `on`."""
    time = ragged_time(stop, per_period=40, seed=4)
    rail = np.minimum(time / rail_rise, 1.0) * rail_top
    position = (time - on) / PERIOD
    # square wave with 10 ps linear edges around the 50 % points.
    edge = 10e-12 / PERIOD
    frac = np.mod(position + edge / 2, 1.0)
    level = np.clip(np.minimum(frac / edge, (duty + edge - frac) / edge), 0, 1)
    gate = np.where(time >= on - 10e-12, level, 0.0) * rail_top * swing
    return {"time": time, "gate": gate, "vdd_driver": rail}


def test_startup_settle_time(tmp_path):
    write_raw(tmp_path / "startup.raw", gate_record(60e-9, 0.5, on=23.3e-9))
    got = figures(post(tmp_path, "startup"))
    assert list(got) == ["settle_ns"]
    # the rail crosses 90 % at 4.5 ns.
    assert abs(got["settle_ns"] - (23.3 - 4.5)) <= PERIOD * 1e9


@pytest.mark.parametrize("duty, swing", [(0.4, 1.0), (0.5, 0.8)])
def test_startup_never_settles_fails(tmp_path, duty, swing):
    write_raw(tmp_path / "startup.raw", gate_record(60e-9, duty, on=10e-9, swing=swing))
    fails(post(tmp_path, "startup"), "the last 10 of")


def test_startup_rail_already_up_fails(tmp_path):
    record = gate_record(60e-9, 0.5, on=10e-9)
    record["vdd_driver"] = np.full_like(record["time"], 1.2)
    write_raw(tmp_path / "startup.raw", record)
    fails(post(tmp_path, "startup"), "no rise to time")


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_duty(tmp_path, duty):
    write_raw(tmp_path / "duty.raw", gate_record(30e-9, duty, on=0.1e-9))
    got = figures(post(tmp_path, "duty"))
    assert list(got) == ["duty_pct", "gate_swing_pct"]
    assert got["duty_pct"] == pytest.approx(100 * duty, abs=0.5)
    assert got["gate_swing_pct"] == pytest.approx(100.0, abs=0.5)


def test_duty_missing_rail_fails(tmp_path):
    record = gate_record(30e-9, 0.5, on=0.1e-9)
    del record["vdd_driver"]
    write_raw(tmp_path / "duty.raw", record)
    fails(post(tmp_path, "duty"), "no vector 'vdd_driver'")
