import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from paveclass.post import PostError
from paveclass.power import carrier_ripple, output_figures, step_figures
from paveclass.rawfile import write_raw

ROOT = Path(__file__).resolve().parents[1]
F_C = 2.44e9


def tone(amplitude_v, periods=40, points=64):
    time = np.arange(periods * points + 1) / (points * F_C)
    return time, amplitude_v * np.sin(2 * np.pi * F_C * time)


def run_power(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "paveclass.power", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


# steps
def test_smallest_step_and_its_level():
    figures = step_figures({0: -24.0, 1: -23.0, 2: -22.8, 3: -21.0})
    assert figures["step_min_db"] == pytest.approx(0.2)
    assert figures["step_min_from_level"] == 1


def test_step_limit_is_2_db_above_the_knee_and_3_db_below():
    # 2.5 dB under -10 dBm is 0.83 of its limit, 2.5 dB ending over it is 1.25
    low = step_figures({0: -20.0, 1: -17.5})
    high = step_figures({0: -12.0, 1: -9.5})
    assert low["step_ratio"] == pytest.approx(2.5 / 3)
    assert high["step_ratio"] == pytest.approx(2.5 / 2)


def test_worst_step_found_in_either_order():
    first = step_figures({0: -20.0, 1: -16.0, 2: -15.0, 3: -14.0})
    last = step_figures({0: -20.0, 1: -19.0, 2: -18.0, 3: -14.0})
    assert first["step_ratio"] == pytest.approx(4 / 3)
    assert first["step_ratio_from_level"] == 0
    assert last["step_ratio"] == pytest.approx(4 / 3)
    assert last["step_ratio_from_level"] == 2


def test_falling_level_gives_a_negative_step():
    assert step_figures({5: -10.0, 6: -11.0})["step_min_db"] == pytest.approx(-1.0)


def test_steps_refuse_gaps_and_single_levels():
    with pytest.raises(PostError):
        step_figures({0: -24.0, 4: -20.0})
    with pytest.raises(PostError):
        step_figures({0: -24.0})


# output figures
def test_output_power_and_efficiency_of_a_known_tone():
    # 1 V into 50 ohm is 10 mW (10 dBm); 25 mW from the drain rail gives 40%
    time, out = tone(1.0)
    flat = np.ones_like(time)
    figures = output_figures(time, out, {"drain": 25e-3 * flat, "driver": 5e-3 * flat,
                                         "bias": 0 * flat, "lo": 1e-3 * flat},
                             start=4 / F_C, periods=24)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["drain_eff_pct"] == pytest.approx(40.0, rel=1e-3)
    assert figures["pae_pct"] == pytest.approx(30.0, rel=1e-3)
    assert figures["supply_mw"] == pytest.approx(30.0, rel=1e-6)


def test_output_figures_need_every_supply():
    time, out = tone(1.0)
    with pytest.raises(PostError):
        output_figures(time, out, {"drain": np.ones_like(time)}, start=4 / F_C, periods=24)


# the levels post on files
def test_levels_post_reads_each_level(tmp_path):
    for level, amplitude in ((3, 0.1), (4, 0.2)):
        time, out = tone(amplitude)
        write_raw(tmp_path / f"levels_{level}.raw", {
            "time": time, "v(out)": out, "v(drain)": 2 + 0 * time,
            "v(xpa.xcore.mid)": 1 + 0 * time, "v(xpa.cascode_gate)": 0.8 + 0 * time,
            "i(vbias)": -2e-4 + 0 * time})
    result = run_power(tmp_path, "levels", "--start", str(4 / F_C))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["step_min_db"]) == pytest.approx(20 * np.log10(2), abs=0.01)
    assert float(printed["pin_ma_max"]) == pytest.approx(0.2, rel=1e-6)


def idle_record(folder, gated_at):
    # 0.1 V of carrier (-10 dBm) until gated_at, then 0.1 mV (-70 dBm)
    time, out = tone(0.1, periods=100)
    write_raw(folder / "levels_idle.raw", {
        "time": time, "v(out)": np.where(time < gated_at, out, 1e-3 * out),
        "v(drain)": 0 * time, "v(xpa.cascode_gate)": 1.7 + 0 * time, "i(vdrain)": 0 * time})


def test_idle_output_is_read_after_the_gate(tmp_path):
    idle_record(tmp_path, gated_at=30 / F_C)
    after = run_power(tmp_path, "levels", "--periods", "12", "--idle-start", str(40 / F_C))
    assert after.returncode == 0, after.stderr
    assert float(after.stdout.split(" = ")[1]) == pytest.approx(-70, abs=0.1)
    # a window that starts before the gate holds 10 of its 12 periods of full carrier
    before = run_power(tmp_path, "levels", "--periods", "12", "--idle-start", str(20 / F_C))
    assert before.returncode == 0, before.stderr
    assert float(before.stdout.split(" = ")[1]) == pytest.approx(
        -10 + 20 * np.log10(10 / 12), abs=0.1)


def test_idle_output_fails_on_a_short_record(tmp_path):
    idle_record(tmp_path, gated_at=30 / F_C)
    result = run_power(tmp_path, "levels", "--periods", "12", "--idle-start", str(95 / F_C))
    assert result.returncode != 0


def test_levels_post_fails_without_records(tmp_path):
    result = run_power(tmp_path, "levels")
    assert result.returncode != 0
    assert "levels_<level>.raw" in result.stderr


def test_levels_post_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "levels_0.raw").write_text("Title: nothing\nNo. Variables: x\n")
    result = run_power(tmp_path, "levels")
    assert result.returncode != 0


# carrier ripple
def test_ripple_is_the_swing_within_a_period_without_the_drift():
    # 10 mV peak at the carrier on a 2 mV/ns ramp, which adds 20 mV over the window but
    # less than 1 mV within a period
    time = np.arange(40 * 256 + 1) / (256 * F_C)
    values = 0.01 * np.sin(2 * np.pi * F_C * time) + 2e6 * time
    swing = carrier_ripple(time, values, start=4 / F_C, periods=24)
    assert swing == pytest.approx(0.02, abs=1e-3)


def test_ripple_takes_the_largest_period_in_either_order():
    time = np.arange(40 * 256 + 1) / (256 * F_C)
    grow = 0.001 * (1 + time * F_C) * np.sin(2 * np.pi * F_C * time)
    fall = grow[::-1].copy()
    assert carrier_ripple(time, grow, start=4 / F_C, periods=24) == pytest.approx(
        0.002 * 28, rel=0.05)
    assert carrier_ripple(time, fall, start=4 / F_C, periods=24) == pytest.approx(
        0.002 * 37, rel=0.05)


def test_ripple_refuses_a_short_record():
    time, values = tone(0.01, periods=10)
    with pytest.raises(PostError):
        carrier_ripple(time, values, start=4 / F_C, periods=24)


# the power-control tables' generator
def test_power_tables_refuse_a_missing_level(tmp_path):
    for corner in ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"):
        run = tmp_path / "levels" / "spec" / "levels" / f"{corner}_part_4.0"
        run.mkdir(parents=True)
        # level 0 to 30 only, so every corner lacks level 31
        run.joinpath("post.log").write_text(
            "".join(f"pout_dbm_{level} = {level - 20}\n" for level in range(31)))
    result = subprocess.run(
        [sys.executable, str(ROOT / "doc" / "power_tables.py"), "--levels",
         str(tmp_path / "levels"), "--idle", str(tmp_path), "--corners", str(tmp_path),
         "--run", "test", "--out", str(tmp_path / "out.rst")],
        capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "levels [31]" in result.stderr
    assert not (tmp_path / "out.rst").exists()
