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
# "corner" keeps the run's own passives, for a bench that only adds the wiring estimate
OWN_PASSIVES = "corner"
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


WIRING = "$ROOT/benches/wiring.inc"
# where the subcircuits that a deck instantiates are defined
SUBCIRCUITS = ("cells/*.sp", "benches/*.inc")
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(benches/\S+\.inc)\s*$", re.IGNORECASE | re.MULTILINE)


def spice_cards(text: str) -> list[str]:
    """The cards of a netlist in lower case, continuation lines joined, comments dropped."""
    cards: list[str] = []
    for line in text.lower().splitlines():
        line = re.split(r"\s\$|;", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def card_words(card: str) -> list[str]:
    """The words of a card without its name=value parameters."""
    return [word for word in card.split() if "=" not in word]


def card_nodes(card: str) -> list[str]:
    """The nodes of an element card: a subcircuit's or a two-terminal element's."""
    tokens = card_words(card)
    if tokens[0].startswith("x"):
        return tokens[1:-1]
    if tokens[0][0] in "rclvi":
        return tokens[1:3]
    return []


def top_level(cards: list[str]) -> list[str]:
    """The cards outside every .subckt block."""
    outside, depth = [], 0
    for card in cards:
        if card.startswith(".subckt"):
            depth += 1
        elif card.startswith(".ends"):
            depth -= 1
        elif depth == 0:
            outside.append(card)
    return outside


def subcircuit_nodes(name: str, root: Path = ROOT) -> set[str]:
    """Every port and inner net of the subcircuit NAME in the project's netlists."""
    for pattern in SUBCIRCUITS:
        for path in sorted(root.glob(pattern)):
            nodes: set[str] | None = None
            for card in spice_cards(path.read_text()):
                tokens = card.split()
                if tokens[0] == ".subckt" and tokens[1] == name:
                    nodes = set(card_words(card)[2:]) - {"params:"}
                elif nodes is not None and tokens[0] == ".ends":
                    return nodes
                elif nodes is not None:
                    nodes.update(card_nodes(card))
    raise PassivesError(f"no subcircuit {name} in {', '.join(SUBCIRCUITS)}")


def check_wiring(wiring: str, body: str, root: Path = ROOT) -> None:
    """Each wiring capacitor sits on a net of the deck or of the amplifier instance it names.

    body is the deck with its $ROOT unexpanded; its benches/*.inc fixtures count as its own.
    """
    cards = top_level(spice_cards(body))
    for fixture in INCLUDE.findall(body):
        cards += top_level(spice_cards((root / fixture).read_text()))
    nets = {node for card in cards for node in card_nodes(card)}
    instances = {card.split()[0]: card_words(card)[-1] for card in cards if card.startswith("x")}
    inner: dict[str, set[str]] = {}

    wires = [card for card in top_level(spice_cards(wiring)) if card.startswith("c")]
    if not wires:
        raise PassivesError("the wiring file holds no capacitor")
    for card in wires:
        for node in card_nodes(card):
            if node == "0":
                continue
            instance, _, net = node.rpartition(".")
            if not instance:
                if node not in nets:
                    raise PassivesError(f"{card.split()[0]}: the deck has no net {node}")
                continue
            if instance not in instances:
                raise PassivesError(f"{card.split()[0]}: the deck has no instance {instance}")
            if instance not in inner:
                inner[instance] = subcircuit_nodes(instances[instance], root)
            if net not in inner[instance]:
                raise PassivesError(f"{card.split()[0]}: {instances[instance]} ({instance}) "
                                    f"has no net {net}")


POST_MODULES = {"post": post, "power": power}


def run(passives: str, bench: str, post_args: list[str],
        dac: bool = True, module: str = "post", wiring: bool = False) -> dict[str, float]:
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = environment("SIGNOFF_NETLIST")
    deck = ROOT / "benches" / f"{bench}.sp"

    own = passives == OWN_PASSIVES
    if own:
        swapped = header
    else:
        swapped = folder / f"header_{passives}.spice"
        swapped.write_text(swap_passives(header.read_text(), passives))
    source = folder / f"{bench}.sp"
    body = deck_body(deck, root=Path("$ROOT"))
    if not dac:
        body = without_dac(body)
    if wiring:
        check_wiring(Path(WIRING.replace("$ROOT", str(ROOT))).read_text(), body)
        body = f".include {WIRING}\n" + body
    title = f"{bench} at {'the corner' if own else passives} passives"
    if wiring:
        title += " with estimated wiring"
    source.write_text(f"{title}\n.include {swapped}\n"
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
                                                 "passive corner than the run's corner, or "
                                                 "with the estimated wiring.")
    parser.add_argument("passives", choices=PASSIVES + (OWN_PASSIVES,),
                        help=f"{OWN_PASSIVES} keeps the run's own passives")
    parser.add_argument("bench", help="deck benches/BENCH.sp")
    parser.add_argument("--without-dac", action="store_true",
                        help="hold the amplifier without the dac (benches/amplifier_reference.inc)")
    parser.add_argument("--wiring", action="store_true",
                        help="add the estimated wiring of the undrawn blocks "
                             "(benches/wiring.inc)")
    parser.add_argument("--module", choices=sorted(POST_MODULES), default="post",
                        help="the post script, python3 -m paveclass.MODULE (default: post)")
    parser.add_argument("--post", default="",
                        help="arguments of the post script, in one string")
    args = parser.parse_args(argv)
    return post.report("paveclass.passives",
                       lambda: run(args.passives, args.bench, shlex.split(args.post),
                                   dac=not args.without_dac, module=args.module,
                                   wiring=args.wiring),
                       (PassivesError, OSError))


if __name__ == "__main__":
    sys.exit(main())
