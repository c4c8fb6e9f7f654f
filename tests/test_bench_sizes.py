import math
import re
from pathlib import Path

import pytest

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


def test_model_bench_reference_equals_shunt():
    from paveclass import model_bench

    width, _ = shunt_in_core()
    assert model_bench.SHUNT_SIDE == width


def load_resistance():
    text = (ROOT / "cells/load_network.sp").read_text()
    match = re.search(r"^\.subckt load_network .* rl=(\S+)", text, re.MULTILINE)
    assert match, "no rl default on the load_network line"
    return float(match.group(1))


def stack_cout_bound(config):
    text = (ROOT / config).read_text()
    match = re.search(r'name = "stack_cout"\nfigure = "stack.cout_ff"\nmax = (\S+)', text)
    assert match, f"no stack_cout row in {config}"
    return float(match.group(1))


def test_stack_cout_bound_is_class_e_capacitance():
    omega = 2 * math.pi * 2.44e9
    c_e = 0.1836 / (omega * load_resistance()) * 1e15
    for config in ("signoff/paveclass.toml", "signoff/pa_core.toml"):
        assert stack_cout_bound(config) == pytest.approx(c_e, abs=0.5), config
