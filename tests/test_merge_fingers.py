import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402


def merged_case():
    lines = (ROOT / "tests/cases/fingers.spice").read_text().splitlines()
    return merge_fingers.merge(lines)


def devices(lines):
    return [line for line in lines if line.startswith("X") and "_nmos" in line]


def test_reversed_fingers_join_their_group():
    # X1 and X4 are the same edge finger drawn in both orientations
    merged = devices(merged_case())
    counts = sorted(int(line.split("m=")[1]) for line in merged)
    assert counts == [1, 2, 2]


def test_total_width_is_kept():
    total = 0.0
    for line in devices(merged_case()):
        fields = dict(word.split("=") for word in line.split()[6:])
        total += float(fields["w"].rstrip("u")) * int(fields["m"])
    assert total == 24.0


def test_edge_areas_follow_the_exchange():
    # X4 is X1 with source and drain exchanged, and net a comes first in the normal form
    edge = [line for line in devices(merged_case()) if "1.7p" in line]
    assert len(edge) == 1
    words = edge[0].split()
    fields = dict(word.split("=") for word in words[6:])
    assert words[1:4] == ["a", "b", "vss"]
    assert (fields["ad"], fields["as"], fields["m"]) == ("0.95p", "1.7p", "2")


def test_other_lines_pass_unchanged():
    merged = merged_case()
    assert "X6 a vss cap_cmim l=20u w=20u" in merged
    assert "Cw0 a b 1e-15" in merged
    assert merged[0] == ".subckt cell a b vss" and merged[-1] == ".ends cell"
