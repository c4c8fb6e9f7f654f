from __future__ import annotations

import argparse
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

from . import post, power

ROOT = Path(__file__).resolve().parents[1]
# signoff's `at` moves parameters and temperature but not the res, cap and hbt libraries,
# so a crossing such as ss devices with best-case passives runs through this bench
PASSIVES = ("wcs", "bcs", "typ")
LIBRARIES = ("res", "cap", "hbt")
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\b",
                    re.IGNORECASE)


class PassivesError(Exception):
    """A run that cannot give its figures."""


def swap_passives(header: str, passives: str) -> str:
    """The header with each of the res, cap and hbt libraries at the given corner."""
    if passives not in PASSIVES:
        raise PassivesError(f"passive corner {passives!r} is not one of {', '.join(PASSIVES)}")
    text = header
    for library in LIBRARIES:
        pattern = re.compile(rf"^(\.lib\s+\S*corner{library.upper()}\.lib\s+{library}_)"
                             rf"(?:typ|bcs|wcs)(\w*)\s*$", re.IGNORECASE | re.MULTILINE)
        text, count = pattern.subn(rf"\g<1>{passives}\g<2>", text)
        if count != 1:
            raise PassivesError(f"the header names the {library} library {count} times, "
                                f"not once")
    return text


def deck_body(deck: Path, root: Path = ROOT) -> str:
    """The deck without its title line, with $ROOT spelled out."""
    lines = deck.read_text().splitlines(keepends=True)
    if not lines:
        raise PassivesError(f"{deck} is empty")
    return "".join(lines[1:]).replace("$ROOT", str(root))


def read_figures(text: str) -> dict[str, float]:
    """Figures printed as 'name = number', the last value of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def environment(name: str) -> str:
    value = os.environ.get(name, "")
    if not value:
        raise PassivesError(f"{name} is not set: run the bench through signoff")
    return value


AMPLIFIER = "$ROOT/benches/amplifier.inc"
WITHOUT_DAC = "$ROOT/benches/amplifier_reference.inc"


def without_dac(body: str) -> str:
    """The deck with the amplifier without the dac in place of the amplifier."""
    count = body.count(AMPLIFIER)
    if count != 1:
        raise PassivesError(f"the deck includes {AMPLIFIER} {count} times, not once")
    return body.replace(AMPLIFIER, WITHOUT_DAC)


POST_MODULES = {"post": post, "power": power}


def run(passives: str, bench: str, post_args: list[str],
        dac: bool = True, module: str = "post") -> dict[str, float]:
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = environment("SIGNOFF_NETLIST")
    deck = ROOT / "benches" / f"{bench}.sp"

    swapped = folder / f"header_{passives}.spice"
    swapped.write_text(swap_passives(header.read_text(), passives))
    source = folder / f"{bench}.sp"
    body = deck_body(deck, root=Path("$ROOT"))
    if not dac:
        body = without_dac(body)
    source.write_text(f"{bench} at {passives} passives\n.include {swapped}\n"
                      f".include {netlist}\n" + body.replace("$ROOT", str(ROOT)))

    log = folder / f"{bench}.log"
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", source.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=dict(os.environ, ROOT=str(ROOT)))
    text = log.read_text(errors="replace")
    if result.returncode or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE) \
            or "timestep too small" in text:
        raise PassivesError(f"ngspice failed on {source} (exit {result.returncode}), see {log}")

    figures = read_figures(text)
    if post_args:
        args = POST_MODULES[module].build_parser().parse_args(post_args)
        figures.update(args.run(args))
    if not figures:
        raise PassivesError(f"{log} holds no figure")
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m paveclass.passives",
                                     description="A bench deck and its post script at another "
                                                 "passive corner than the run's corner.")
    parser.add_argument("passives", choices=PASSIVES)
    parser.add_argument("bench", help="deck benches/BENCH.sp")
    parser.add_argument("--without-dac", action="store_true",
                        help="hold the amplifier without the dac (benches/amplifier_reference.inc)")
    parser.add_argument("--module", choices=sorted(POST_MODULES), default="post",
                        help="the post script, python3 -m paveclass.MODULE (default: post)")
    parser.add_argument("--post", default="",
                        help="arguments of the post script, in one string")
    args = parser.parse_args(argv)
    return post.report("paveclass.passives",
                       lambda: run(args.passives, args.bench, shlex.split(args.post),
                                   dac=not args.without_dac, module=args.module),
                       (PassivesError, OSError))


if __name__ == "__main__":
    sys.exit(main())
