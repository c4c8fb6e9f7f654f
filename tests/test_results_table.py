import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import results_table  # noqa: E402

POUT = {"name": "pout", "figure": "main.pout_dbm", "min": 6.0, "unit": "dBm", "about": "Output"}
PEAK = {"name": "peak", "figure": "main.vdrain_peak", "max": 3.6, "unit": "V", "about": "Peak"}
CROSS = {"name": "peak_x", "figure": "main.vdrain_peak", "max": 3.6, "unit": "V",
         "at": {"vdd": 0.95}, "corners": ["ss_cold"]}


def test_worst_is_the_lowest_of_a_min_row_and_the_highest_of_a_max_row_in_either_order():
    for order in (1, -1):
        values = {"pout": [("tt", 9.4), ("ss_hot", 7.0), ("ff_cold", 10.8)][::order],
                  "peak": [("tt", 2.5), ("ss_cold", 3.0), ("ff_hot", 2.4)][::order]}
        text, _ = results_table.table(values, [POUT, PEAK])
        assert "| Output (`main.pout_dbm`) | at least 6 dBm | 9.4 | 7 | ss_hot | met |" in text
        assert "| Peak (`main.vdrain_peak`) | at most 3.6 V | 2.5 | 3 | ss_cold | met |" in text


def test_a_miss_anywhere_marks_the_row_and_crossings_are_summed_up():
    values = {"pout": [("tt", 9.4), ("ss_hot", 5.9)],
              "peak_x": [("ss_cold vbias_cascode=1.8 vdd=0.95", 3.65)]}
    text, summary = results_table.table(values, [POUT, CROSS])
    assert text.rstrip().endswith("| missed |")
    assert "peak_x" not in text
    assert summary.startswith("1 crossing rows") and "`peak_x` (3.65)" in summary


def test_a_row_without_a_value_fails():
    with pytest.raises(results_table.TableError):
        results_table.table({"pout": [("tt", 9.4)]}, [POUT, PEAK])


def test_an_open_row_without_a_value_is_listed_as_not_built():
    text, _ = results_table.table({"pout": [("tt", 9.4)]}, [POUT, PEAK], {"peak"})
    assert text.rstrip().endswith("| open, not built |")
