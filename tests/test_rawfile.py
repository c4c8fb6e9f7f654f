import subprocess
from pathlib import Path

import numpy as np
import pytest

from paveclass.rawfile import MissingVectorError, RawError, read_raw, write_raw

CASES = Path(__file__).resolve().parents[1] / "build" / "tests" / "cases"


# ---- files written by ngspice (tests/cases/ngspice_*.sp) -------------------

@pytest.mark.parametrize("name", ["ngspice_tran.raw", "ngspice_tran_ascii.raw"])
def test_ngspice_transient(name):
    raw = read_raw(CASES / name)
    assert list(raw) == ["time", "v(a)", "p_x"]
    assert raw.plotname == "Transient Analysis"
    time = raw["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(2e-9)
    assert np.all(np.diff(time) > 0)
    # the deck's source is sin(2 pi 1 GHz t), 1 V; p_x = 2 v(a).
    np.testing.assert_allclose(raw["v(a)"], np.sin(2 * np.pi * 1e9 * time), atol=1e-9)
    np.testing.assert_allclose(raw["p_x"], 2 * raw["v(a)"], rtol=1e-12)


def test_ngspice_binary_and_ascii_agree():
    binary = read_raw(CASES / "ngspice_tran.raw")
    text = read_raw(CASES / "ngspice_tran_ascii.raw")
    for name in binary:
        np.testing.assert_allclose(binary[name], text[name], rtol=1e-14, atol=1e-300)


@pytest.mark.parametrize("name", ["ngspice_ac.raw", "ngspice_ac_ascii.raw"])
def test_ngspice_complex(name):
    raw = read_raw(CASES / name)
    freq = raw["frequency"]
    np.testing.assert_allclose(freq, [1e9, 10 ** 9.5, 1e10], rtol=1e-12)
    assert raw["v(b)"].dtype == complex
    expected = 1 / (1 + 2j * np.pi * freq * 50 * 1e-12)
    np.testing.assert_allclose(raw["v(b)"], expected, rtol=1e-9)


def test_lookup_ignores_case_and_voltage_wrapper():
    raw = read_raw(CASES / "ngspice_tran.raw")
    assert raw["V(A)"] is raw["v(a)"]
    assert raw["a"] is raw["v(a)"]
    assert raw["P_X"] is raw["p_x"]
    assert "TIME" in raw and "a" in raw and "b" not in raw
    with pytest.raises(MissingVectorError, match="no vector 'out'.*v\\(a\\)"):
        raw["out"]


def test_reads_what_ngspice_writes_now(tmp_path):
    deck = (CASES / "ngspice_tran.sp").read_text()
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    fresh = read_raw(tmp_path / "ngspice_tran.raw")
    kept = read_raw(CASES / "ngspice_tran.raw")
    assert list(fresh) == list(kept)
    for name in kept:
        np.testing.assert_allclose(fresh[name], kept[name], rtol=1e-12)


# ---- round trips ----------------------------------------------------------

@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_round_trip_real(tmp_path, binary):
    time = np.linspace(0, 1e-9, 17)
    vectors = {"time": time, "v(out)": np.cos(time * 1e10) - 1e-20, "p_drain": time * 3}
    raw = read_raw(write_raw(tmp_path / "x.raw", vectors, binary=binary))
    assert list(raw) == list(vectors)
    for name, values in vectors.items():
        np.testing.assert_array_equal(raw[name], values)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_round_trip_complex(tmp_path, binary):
    freq = np.array([1e9, 2e9, 3e9])
    vectors = {"frequency": freq.astype(complex), "v(out)": np.array([1 + 2j, -3j, 0.5])}
    raw = read_raw(write_raw(tmp_path / "x.raw", vectors, plotname="AC Analysis",
                             binary=binary))
    np.testing.assert_array_equal(raw["frequency"], freq)
    np.testing.assert_array_equal(raw["out"], vectors["v(out)"])


# ---- files that must be rejected --------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("truncated_binary.raw", "truncated: header promises 245 points"),
    ("truncated_ascii.raw", "truncated: header promises 245 points"),
    ("truncated_header.raw", "header ends before the data section"),
    ("garbled_header.raw", "'No. Points: 24O' is not a count"),
    ("garbled_values.raw", "point 100, v\\(out\\): '7.5x1e-01' is not a number"),
    ("garbled_bytes.raw", "scale vector 'time' has a non-finite value"),
    ("extra_data.raw", "48 bytes after the 245 points"),
    ("not_raw.raw", "does not start with 'Title:'"),
])
def test_damaged_file_raises(name, message):
    with pytest.raises(RawError, match=message):
        read_raw(CASES / name)


def test_complete_originals_of_the_damaged_files_read():
    for name in ("main_small.raw", "main_small_ascii.raw"):
        assert len(read_raw(CASES / name)["time"]) == 245


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(RawError, match="raw file not found"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "empty.raw")


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, message", [
    ("Flags: real", "Flags: reel", "neither real nor complex"),
    ("Plotname: Transient Analysis\n", "", "'Plotname:' is missing"),
    ("No. Points: 208", "No. Points: 207", "values after the 207 points"),
    ("No. Points: 208", "No. Points: 209", "truncated"),
    ("No. Variables: 3", "No. Variables: 4", "expected variable 3"),
    ("\t2\tp_x", "\t2\tV(A)", "repeated"),
    ("Variables:\n", "Variables:\nGremlins: 1\n", "expected variable 0"),
    ("Command:", "Commando:", "unexpected header line"),
    ("\n 3\t", "\n 4\t", "expected index 3, got '4'"),
])
def test_edited_ascii_header_raises(tmp_path, old, new, message):
    text = (CASES / "ngspice_tran_ascii.raw").read_text()
    (tmp_path / "x.raw").write_text(edited(text, old, new))
    with pytest.raises(RawError, match=message):
        read_raw(tmp_path / "x.raw")


def test_complex_value_without_imaginary_part_raises(tmp_path):
    text = (CASES / "ngspice_ac_ascii.raw").read_text()
    lines = text.splitlines(keepends=True)
    lines[-2] = lines[-2].split(",")[0] + "\n"
    (tmp_path / "x.raw").write_text("".join(lines))
    with pytest.raises(RawError, match="is not a 're,im' pair"):
        read_raw(tmp_path / "x.raw")
