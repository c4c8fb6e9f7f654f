import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LATCHUP = ROOT / "layout/check_latchup.py"
SPACING = ROOT / "layout/check_wide_spacing.py"


# a missing interpreter or klayout module fails the tests, never skips them
@pytest.fixture(scope="session")
def python_exe():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set"
    probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    assert probe.returncode == 0, f"{python} has no klayout module: {probe.stderr}"
    return python


@pytest.fixture(scope="session")
def cases(python_exe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_layouts")
    subprocess.run([python_exe, str(ROOT / "tests/cases/rule_layouts.py"), str(folder)], check=True)
    return folder


def run(python_exe, script, *args):
    result = subprocess.run([python_exe, str(script), *map(str, args)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def line_of(output, start):
    return next(line for line in output.splitlines() if line.startswith(start))


# latch-up

def test_latchup_tie_at_15um_passes(python_exe, cases):
    code, output = run(python_exe, LATCHUP, cases / "lu_pass.gds")
    assert code == 0, output
    assert "worst N+ distance to a tie: 15.000 um" in output
    assert "N+ areas 1," in output
    assert "violations: 0" in output


@pytest.mark.parametrize("case, worst", [("lu_far", "27.000"), ("lu_far_end", "22.000")])
def test_latchup_beyond_20um_fails(python_exe, cases, case, worst):
    code, output = run(python_exe, LATCHUP, cases / f"{case}.gds")
    assert code == 1, output
    assert f"worst N+ distance to a tie: {worst} um" in output
    assert "violations: 1" in output


def test_latchup_reports_only_the_far_end(python_exe, cases):
    code, output = run(python_exe, LATCHUP, cases / "lu_far_end.gds")
    assert "N+ beyond 20 um of a tie: (21.000, 0.000) to (23.000, 1.000) um" in output


@pytest.mark.parametrize("case", ["lu_no_tie", "lu_tie_without_contact", "lu_no_activ"])
def test_latchup_missing_layer_fails(python_exe, cases, case):
    code, output = run(python_exe, LATCHUP, cases / f"{case}.gds")
    assert code == 1, output


def test_latchup_missing_gds_and_cell_fail(python_exe, cases):
    assert run(python_exe, LATCHUP, cases / "absent.gds")[0] == 1
    assert run(python_exe, LATCHUP, cases / "lu_pass.gds", "--cell", "absent")[0] == 1


# wide-line spacing

SPACING_CASES = [("metal1_wide", "Metal1 wide", "0.220", "0.210"),
                 ("metal1_over10", "Metal1 over 10 um", "0.600", "0.590"),
                 ("topmetal2", "TopMetal2 wide", "5.000", "4.990")]
for number in range(2, 6):
    SPACING_CASES += [(f"metal{number}_wide", f"Metal{number} wide", "0.240", "0.230"),
                      (f"metal{number}_over10", f"Metal{number} over 10 um", "0.600", "0.590")]


@pytest.mark.parametrize("case, label, passing, failing", SPACING_CASES)
def test_spacing_at_the_limit(python_exe, cases, case, label, passing, failing):
    code, output = run(python_exe, SPACING, cases / f"{case}_pass.gds")
    assert code == 0, output
    assert f"smallest space {passing} um, violations 0" in line_of(output, label)

    code, output = run(python_exe, SPACING, cases / f"{case}_fail.gds")
    assert code == 1, output
    assert f"smallest space {failing} um, violations 1" in line_of(output, label)


@pytest.mark.parametrize("case", ["metal1_narrow", "metal2_narrow", "metal3_narrow", "metal4_narrow",
                                  "metal5_narrow", "topmetal2_narrow"])
def test_spacing_narrow_line_passes(python_exe, cases, case):
    code, output = run(python_exe, SPACING, cases / f"{case}.gds")
    assert code == 0, output
    assert "violations: 0" in output


@pytest.mark.parametrize("case", ["metal1_short_run", "topmetal2_short_run"])
def test_spacing_short_run_passes(python_exe, cases, case):
    code, output = run(python_exe, SPACING, cases / f"{case}.gds")
    assert code == 0, output


def test_spacing_empty_layer_is_not_an_error(python_exe, cases):
    code, output = run(python_exe, SPACING, cases / "metal1_wide_pass.gds")
    assert code == 0, output
    assert "Metal2 wide" in output and "wide lines 0, no shapes on the layer" in line_of(output, "Metal2 wide")


def test_spacing_missing_gds_and_cell_fail(python_exe, cases):
    assert run(python_exe, SPACING, cases / "absent.gds")[0] == 1
    assert run(python_exe, SPACING, cases / "metal1_wide_pass.gds", "--cell", "absent")[0] == 1


def test_spacing_layer_missing_from_the_map_fails(python_exe, cases):
    kit_map = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    text = kit_map.read_text()
    short_map = cases / "no_topmetal2.lyp"
    short_map.write_text(text.replace("<name>TopMetal2.drawing</name>", "<name>TopMetal2.unused</name>"))
    code, output = run(python_exe, SPACING, cases / "metal1_wide_pass.gds", "--layers", short_map)
    assert code == 1, output
    assert "no TopMetal2.drawing" in output
