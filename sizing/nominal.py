#!/usr/bin/env python3
from __future__ import annotations

import argparse
import csv
import re
import sys
from pathlib import Path

from classe_map import CMIM_MIN_SIDE, cmim_side, cmim_value, drawable_shunt, \
    excess_reactance, shunt_cap

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("lo_buffer", "predriver", "ramp_dac", "decoupling", "pa_core", "pa", "load_network")
SHUNT_LINE = re.compile(r"^xcx drain vss cap_cmim w=\S+ l=\S+.*$", re.MULTILINE)
LOAD_LINE = re.compile(r"^xload vdd drain out load_network\b(.*)$", re.MULTILINE)
SUBCKT_LINE = re.compile(r"^\.subckt load_network\b(.*)$", re.MULTILINE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
FIGURES = (("pout_dbm", "Output power (dBm)"), ("drain_eff_pct", "Drain efficiency (%)"),
           ("pae_pct", "Power-added efficiency (%)"), ("vdrain_peak", "Peak drain (V)"),
           ("vmid_peak", "Peak common node (V)"), ("von", "Drain at turn-on (V)"),
           ("drain_mw", "Drain-rail power (mW)"), ("loss_stack_mw", "Stack loss (mW)"),
           ("harmonic2_dbc", "Second harmonic (dBc)"))
CORNERS = ("tt", "ss_hot")


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix (5n, 1.2k, 3meg, 49)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not found:
        raise ValueError(f"{text!r} is not a plain SPICE number")
    number, suffix = found.groups()
    suffix = suffix.lower()
    scale = next((value for key, value in SUFFIXES.items() if suffix.startswith(key)), 1.0)
    return float(number) * scale


def load_parameters(cell: str, fixture: str) -> dict[str, str]:
    """Parameters of the load network: the cell's defaults, then the fixture's own."""
    defaults = SUBCKT_LINE.search(cell)
    instance = LOAD_LINE.search(fixture)
    if not defaults or not instance:
        raise ValueError("no load_network subcircuit line or no xload line in the fixture")
    parameters = dict(PARAMETER.findall(defaults.group(1)))
    parameters.update(PARAMETER.findall(instance.group(1)))
    return parameters


def with_excess_reactance(fixture: str, xe: float) -> str:
    """The fixture with xe set on its xload line and every other parameter kept."""
    instance = LOAD_LINE.search(fixture)
    if not instance:
        raise ValueError("the fixture has no xload line")
    own = dict(PARAMETER.findall(instance.group(1)))
    own["xe"] = f"{xe:.4g}"
    line = "xload vdd drain out load_network " + " ".join(f"{key}={value}"
                                                           for key, value in own.items())
    return fixture[:instance.start()] + line + fixture[instance.end():]


def with_shunt(core: str, side: float | None) -> str:
    """pa_core with its shunt capacitor at `side` um square, or without one."""
    matches = SHUNT_LINE.findall(core)
    if len(matches) != 1:
        raise ValueError(f"pa_core has {len(matches)} xcx cap_cmim lines, not one")
    line = ("* no shunt capacitor at the nominal point" if side is None
            else f"xcx drain vss cap_cmim w={side:.2f}u l={side:.2f}u")
    return SHUNT_LINE.sub(line, core)


def stack_cout(folder: Path) -> float:
    """cout_ff of the stack bench at tt, in farads."""
    path = folder / "spec/values.csv"
    with path.open(newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "stack_cout" and row["where"] == "tt":
                return float(row["value"]) * 1e-15
    raise SystemExit(f"{path}: no stack_cout figure at tt")


def write(args: argparse.Namespace) -> int:
    fixture = (ROOT / "benches/amplifier.inc").read_text()
    parameters = load_parameters((ROOT / "cells/load_network.sp").read_text(), fixture)
    rl = spice_number(parameters["rl"])
    c_e = shunt_cap(rl)
    c_stack = stack_cout(args.stack)
    target = c_e - c_stack
    shunt = drawable_shunt(target)
    side = max(cmim_side(shunt), CMIM_MIN_SIDE) if shunt > 0 else None
    xe = excess_reactance(rl)
    if target <= 0:
        print(f"note: the stack's {c_stack * 1e15:.1f} fF is over C_E ({c_e * 1e15:.1f} fF), "
              f"so the nominal point has no shunt capacitor and too much drain capacitance")
    elif side is None:
        print(f"note: C_E less the stack is {target * 1e15:.1f} fF, under half the smallest "
              f"cmim ({cmim_value(CMIM_MIN_SIDE) * 1e15:.1f} fF), so no shunt is placed")

    out = args.out if args.out.is_absolute() else ROOT / args.out
    relative = out.relative_to(ROOT)
    (out / "cells").mkdir(parents=True, exist_ok=True)
    (out / "benches").mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        text = (ROOT / f"cells/{cell}.sp").read_text()
        if cell == "pa_core":
            text = with_shunt(text, side)
        (out / f"cells/{cell}.sp").write_text(text)

    # fixture and bench point at the copies
    fixture = fixture.replace("$ROOT/cells/", f"$ROOT/{relative}/cells/")
    (out / "benches/amplifier.inc").write_text(with_excess_reactance(fixture, xe))
    bench = (ROOT / "benches/main.sp").read_text()
    bench = bench.replace("$ROOT/benches/amplifier.inc",
                          f"$ROOT/{relative}/benches/amplifier.inc")
    (out / "benches/main.sp").write_text(bench)

    config = (ROOT / "signoff/paveclass.toml").read_text()
    library = re.search(r"^\[library\]\ncells = .*$", config, re.MULTILINE).group(0)
    options = re.search(r"^options = .*$", config, re.MULTILINE).group(0)
    post = re.search(r'name = "main"\ndeck = \S+\npost = (.*)$', config, re.MULTILINE).group(1)
    (out / "nominal.toml").write_text(f"""\
include = "signoff/paveclass.limits.toml"
name = "paveclass-nominal"

{library}
schematic = "{relative}/cells/{{cell}}.sp"

[spice]
{options}

[[bench]]
name = "main"
deck = "{relative}/benches/main.sp"
post = {post}
""")
    shunt_text = "none" if side is None else \
        f"{cmim_value(side) * 1e15:.1f} fF ({side:.2f} um square)"
    summary = (f"rl {rl:g} ohm, lch {parameters.get('lch', '?')}, ql {parameters.get('ql', '?')}: "
               f"C_E {c_e * 1e15:.1f} fF, stack cout {c_stack * 1e15:.1f} fF at tt, "
               f"target {target * 1e15:.1f} fF, shunt {shunt_text}, X {xe:.1f} ohm")
    (out / "nominal.txt").write_text(summary + "\n")
    print(f"{summary}; written to {relative}")
    return 0


def figures(folder: Path) -> dict[str, dict[str, float]]:
    """Printed figures of every main run under a sign-off output folder."""
    found: dict[str, dict[str, float]] = {}
    runs = folder / "spec/main"
    for run in sorted(runs.iterdir()) if runs.is_dir() else []:
        values = {}
        for name in ("run.log", "post.log"):
            text = (run / name).read_text() if (run / name).is_file() else ""
            for key, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE):
                values.setdefault(key, float(value))
        found[run.name] = values
    if not found:
        raise SystemExit(f"{folder}: no main runs")
    return found


def table(args: argparse.Namespace) -> int:
    chosen, nominal = figures(args.chosen), figures(args.nominal)
    if args.summary.is_file():
        print("nominal: " + args.summary.read_text().strip())
    print("main bench, whole amplifier on the schematic (--schematic) in both columns\n")
    heading = ["Figure"] + [f"{corner} {which}" for corner in CORNERS
                            for which in ("chosen", "nominal")]
    print("| " + " | ".join(heading) + " |")
    print("|" + "---|" * len(heading))
    missing = []
    for name, label in FIGURES:
        cells = [label]
        for corner in CORNERS:
            for which, source in (("chosen", chosen), ("nominal", nominal)):
                value = source.get(corner, {}).get(name)
                if value is None:
                    missing.append(f"{name} ({corner} {which})")
                cells.append("" if value is None else f"{value:.3g}" if abs(value) < 10
                             else f"{value:.1f}")
        print("| " + " | ".join(cells) + " |")
    if missing:
        print("error: no figure for " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


def main() -> int:
    parser = argparse.ArgumentParser(
        description="The amplifier at the specification's nominal Class-E point, as a variant under build/.")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("write", help="write the nominal variant")
    writer.add_argument("--stack", type=Path, default=Path("build/nominal/stack"),
                        help="sign-off output folder of the stack bench at tt")
    writer.add_argument("--out", type=Path, default=Path("build/nominal"))
    writer.set_defaults(run=write)
    printer = commands.add_parser("table", help="chosen and nominal figures side by side")
    printer.add_argument("chosen", type=Path)
    printer.add_argument("nominal", type=Path)
    printer.add_argument("--summary", type=Path, default=Path("build/nominal/nominal.txt"))
    printer.set_defaults(run=table)
    args = parser.parse_args()
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
