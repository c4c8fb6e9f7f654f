import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def shunt_in_core():
    text = (ROOT / "cells/pa_core.sp").read_text()
    match = re.search(r"^xcx drain vss cap_cmim w=(\S+) l=(\S+)", text, re.MULTILINE)
    assert match, "no xcx cap_cmim line in cells/pa_core.sp"
    return match.group(1), match.group(2)


def shunt_in_stack_bench():
    text = (ROOT / "benches/stack.sp").read_text()
    match = re.search(r"^\.param shunt_side = (\S+)$", text, re.MULTILINE)
    assert match, "no shunt_side parameter in benches/stack.sp"
    return match.group(1)


def test_stack_bench_reference_equals_shunt():
    width, length = shunt_in_core()
    assert width == length, "the stack bench's reference capacitor is square"
    assert shunt_in_stack_bench() == width
