import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def microns(value):
    return float(value[:-1]) if value.endswith("u") else float(value) * 1e6


def schematic_devices():
    devices = {}
    for line in (ROOT / "cells/pa_core.sp").read_text().splitlines():
        match = re.match(r"^x(\w+) .* w=(\S+) l=(\S+)(?: ng=(\d+))?(?: m=(\d+))?", line)
        if match:
            name, width, length, fingers, count = match.groups()
            count = int(count or 1)
            devices[name] = (microns(width) * count, microns(length), int(fingers or 1) * count)
    return devices


def layout_table():
    text = (ROOT / "layout/pa_core.tcl").read_text()
    block = re.search(r"array set size \{(.*?)\n\}", text, re.DOTALL)
    assert block, "no size table in layout/pa_core.tcl"
    table = {}
    for name, width, length, fingers in re.findall(r"(\w+)\s+\{(\S+)\s+(\S+)\s+(\d+)\}", block.group(1)):
        table[name] = (float(width), float(length), int(fingers))
    side = re.search(r"^set cap_side (\S+)$", text, re.MULTILINE)
    assert side, "no cap_side in layout/pa_core.tcl"
    return table, float(side.group(1))


def test_layout_table_equals_schematic():
    devices = schematic_devices()
    table, side = layout_table()
    for name, size in table.items():
        assert name in devices, f"x{name} is in the layout table but not in cells/pa_core.sp"
        assert size == devices[name], f"x{name}: layout {size}, schematic {devices[name]}"
    assert devices["cx"][:2] == (side, side)
    assert set(devices) == set(table) | {"cx"}
