import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from paveclass import passives

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossing_table  # noqa: E402
import crossings  # noqa: E402

HEADER = """* run at ss, 0.85 V, -40 C, res wcs, cap wcs, hbt wcs
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.temp -40
.param vdd=0.85
"""


def test_swap_moves_only_the_passive_libraries():
    swapped = passives.swap_passives(HEADER, "bcs")
    assert ".lib /kit/models/cornerRES.lib res_bcs" in swapped
    assert ".lib /kit/models/cornerCAP.lib cap_bcs" in swapped
    assert ".lib /kit/models/cornerHBT.lib hbt_bcs" in swapped
    assert "mos_ss" in swapped and "dio_ss" in swapped
    assert swapped.count("wcs") == HEADER.count("wcs") - 3


def test_swap_keeps_a_mismatch_section():
    header = HEADER.replace("res_wcs", "res_typ_mismatch")
    assert "cornerRES.lib res_wcs_mismatch" in passives.swap_passives(header, "wcs")


@pytest.mark.parametrize("header", [HEADER.replace(".lib /kit/models/cornerCAP.lib cap_wcs\n", ""),
                                    HEADER + ".lib /kit/models/cornerHBT.lib hbt_bcs\n"])
def test_swap_refuses_a_header_without_exactly_one_library(header):
    with pytest.raises(passives.PassivesError):
        passives.swap_passives(header, "bcs")


def test_swap_refuses_an_unknown_corner():
    with pytest.raises(passives.PassivesError):
        passives.swap_passives(HEADER, "high")


def test_deck_body_drops_the_title_and_spells_out_root(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench: title line\n.include $ROOT/benches/amplifier.inc\n.end\n")
    body = passives.deck_body(deck, root=Path("/project"))
    assert body == ".include /project/benches/amplifier.inc\n.end\n"


def test_without_dac_swaps_the_amplifier_once():
    body = ".include $ROOT/benches/amplifier.inc\nvdrain vdd 0 {vdd}\n.end\n"
    assert passives.without_dac(body) == (".include $ROOT/benches/amplifier_reference.inc\n"
                                          "vdrain vdd 0 {vdd}\n.end\n")


def test_without_dac_refuses_a_deck_without_the_amplifier_or_with_two():
    with pytest.raises(passives.PassivesError):
        passives.without_dac(".include $ROOT/benches/drive_chain.inc\n.end\n")
    with pytest.raises(passives.PassivesError):
        passives.without_dac(".include $ROOT/benches/amplifier.inc\n" * 2)


def test_the_main_deck_includes_the_amplifier_once():
    body = passives.deck_body(ROOT / "benches" / "main.sp", root=Path("$ROOT"))
    assert "amplifier_reference.inc" in passives.without_dac(body)


def test_read_figures_takes_meas_and_print_lines():
    log = ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
           "vdrain_peak         =  3.364251e+00 at=  2.640101e-08\n"
           "idle_drain_ma = 2.9898380000e-08\n"
           "vdrain_peak = 3.5\n")
    assert passives.read_figures(log) == {"vdrain_peak": 3.5, "idle_drain_ma": 2.989838e-08}


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert passives.main(["bcs", "main"]) == 1


def test_every_crossing_bench_is_a_deck_with_a_post_or_none():
    config = tomllib.loads((ROOT / "signoff" / "paveclass.toml").read_text())
    decks = {bench["name"] for bench in config["bench"] if "deck" in bench}
    for bench in config["bench"]:
        command = bench.get("command", "")
        if command.startswith("python3 -m paveclass.passives"):
            deck = command.split()[4]
            assert deck in decks, f"{bench['name']} runs {deck}, which is no deck bench"
            source = next(b for b in config["bench"] if b["name"] == deck)
            module = "power" if "--module power" in command else "post"
            expected = source.get("post", "").removeprefix(f"python3 -m paveclass.{module} ")
            assert f"--post '{expected}'" in command if expected else "--post" not in command


def test_crossing_names_are_unique_and_cover_every_end():
    names = [name for name, *_ in crossings.corners()]
    assert len(names) == len(set(names)) == 96
    assert "ss_cold_bcs_d085_r108_b160" in names


def test_cell_marks_a_miss_and_a_run_without_figure():
    assert crossing_table.cell(5.81, "", (6.0, None), 2) == ("**5.81**", True)
    assert crossing_table.cell(6.2, "", (6.0, None), 2) == ("6.20", False)
    assert crossing_table.cell(56.0, "", (45.0, 55.0), 1) == ("**56.0**", True)
    error = "error: the last 10 of 195 cycles ... starts at 79.59 ns with duty 38.7% and swing"
    assert crossing_table.cell(None, error, (None, 50.0), 1) == ("**none (38.7%)**", True)
    assert crossing_table.cell(None, "error: raw file not found", (None, 50.0), 1) \
        == ("**failed**", True)


def test_worst_takes_the_figure_nearest_or_beyond_its_limit():
    columns = [crossing_table.Column("pout", "main", "pout_dbm", "pout", 2),
               crossing_table.Column("duty", "duty", "duty_pct", "driver_duty", 1)]
    limits = {"pout": (6.0, None), "driver_duty": (45.0, 55.0)}
    table = {"a": [("7.00", 7.0, False), ("47.0", 47.0, False)],
             "b": [("6.50", 6.5, False), ("54.5", 54.5, False)],
             "c": [("**failed**", None, True), ("50.0", 50.0, False)]}
    rows = crossing_table.worst(table, columns, limits)
    assert rows[0] == ["pout", "6.50", "b (1 others give no figure)", "1"]
    assert rows[1] == ["duty", "54.5", "b", "0"]


def test_table_from_run_folders(tmp_path):
    name = "ss_cold_bcs_d085_r108_b160"
    main = tmp_path / "spec" / "main" / name
    main.mkdir(parents=True)
    (main / "run.log").write_text("vdrain_peak = 3.9\nrestart_drain_peak = 3.9\nvmid_peak = 1.0\n")
    (main / "post.log").write_text("pout_dbm = 1.3\ndrain_eff_pct = 21.6\n")
    startup = tmp_path / "spec" / "startup" / name
    startup.mkdir(parents=True)
    (startup / "post.log").write_text("paveclass.post startup: error: 0 good cycles end the "
                                      "record; the last bad cycle starts at 79.59 ns with "
                                      "duty 38.7% and swing 86.6% of the reference\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "crossing_table.py"),
                             str(tmp_path), "--benches", "main,startup"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "**1.30**" in result.stdout and "**3.90**" in result.stdout
    assert "**none (38.7%)**" in result.stdout
    assert "Duty" not in result.stdout


def test_passives_takes_the_power_post_script_for_the_levels_deck():
    args = passives.POST_MODULES["power"].build_parser().parse_args(
        ["levels", "--start", "6e-9", "--periods", "12", "--idle-start", "12e-9"])
    assert args.idle_start == pytest.approx(12e-9)
    with pytest.raises(SystemExit):
        passives.main(["bcs", "levels", "--module", "nokit"])


WIRING = (ROOT / "benches" / "wiring.inc").read_text()


def deck(bench, dac=True):
    body = passives.deck_body(ROOT / "benches" / f"{bench}.sp", root=Path("$ROOT"))
    return body if dac else passives.without_dac(body)


@pytest.mark.parametrize("bench, dac", [("main", True), ("main", False), ("ripple_driver", True)])
def test_wiring_lands_on_nets_of_the_amplifier(bench, dac):
    passives.check_wiring(WIRING, deck(bench, dac))


@pytest.mark.parametrize("wrong, message", [
    (("xpa.in ", "xpa.inn "), r"pa \(xpa\) has no net inn"),
    (("xpa.buffered ", "xpb.buffered "), "no instance xpb"),
    (("cwire_lo lo ", "cwire_lo lo_pin "), "no net lo_pin"),
])
def test_wiring_on_a_net_the_deck_lacks_is_refused(wrong, message):
    with pytest.raises(passives.PassivesError, match=message):
        passives.check_wiring(WIRING.replace(*wrong), deck("main"))


def test_wiring_nets_are_read_through_continuation_lines_and_comments():
    cards = passives.spice_cards("* note\nxpa lo drain $ pin\n+ vss pa\nc1 a 0 1f ; wire\n")
    assert cards == ["xpa lo drain vss pa", "c1 a 0 1f"]
    assert passives.card_nodes(cards[0]) == ["lo", "drain", "vss"]
    assert passives.subcircuit_nodes("pa_reference") >= {"buffered", "in", "vdd_input", "lo"}

