import argparse
import sys

from kit_layers import RuleInputError, box_text, default_layer_map, flat_region, load_cell, read_layer_map

# (class, layers, width above, run above, space), all in um
CLASSES = [
    ("wide", ["Metal1"], 0.30, 1.0, 0.22),
    ("over 10 um", ["Metal1"], 10.0, 10.0, 0.60),
    ("wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("over 10 um", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("wide", ["TopMetal2"], 5.0, 50.0, 5.0),
]

# the smallest space is searched up to this many times the rule's space
SEARCH = 4


def wide_part(metal, width):
    # an opening by half the width keeps exactly the parts wider than it
    half = width // 2
    return metal.sized(-half).sized(half)


def spaces(metal, wide, distance, run):
    # Shielding is off because the wide part's edges lie on the metal's own edges and
    # shield each other, which hides the space between two wide lines. Every pair then
    # comes twice, once from each side, and is kept once.
    pairs = metal.separation_check(wide, distance, min_projection=run + 1, shielded=False)
    unique = {}
    for pair in pairs.each():
        edges = sorted(edge if (edge.p1.x, edge.p1.y) < (edge.p2.x, edge.p2.y) else edge.swapped_points()
                       for edge in (pair.first, pair.second))
        unique.setdefault(tuple(str(edge) for edge in edges), pair)
    return list(unique.values())


def main():
    parser = argparse.ArgumentParser(description="space beside wide lines on Metal1 to Metal5 and TopMetal2")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="pa_core")
    parser.add_argument("--layers", help="the kit's layer properties (sg13g2.lyp)")
    args = parser.parse_args()

    try:
        layer_map = read_layer_map(args.layers or default_layer_map())
        layout, cell = load_cell(args.gds, args.cell)
        names = sorted({name for _, layers, *_ in CLASSES for name in layers})
        metals = {name: flat_region(layout, cell, layer_map, f"{name}.drawing") for name in names}
    except RuleInputError as error:
        print(f"wide-line spacing: {error}", file=sys.stderr)
        return 1
    dbu = layout.dbu

    print(f"wide-line spacing {args.cell}")
    failed = 0
    for label, layers, width_um, run_um, space_um in CLASSES:
        width, run, space = (round(value / dbu) for value in (width_um, run_um, space_um))
        rule = f"wider than {width_um:g} um, run above {run_um:g} um, space {space_um:g} um"
        for name in layers:
            metal = metals[name]
            if metal.is_empty():
                print(f"{name} {label} ({rule}): wide lines 0, no shapes on the layer")
                continue
            wide = wide_part(metal, width)
            if wide.is_empty():
                print(f"{name} {label} ({rule}): wide lines 0")
                continue

            found = spaces(metal, wide, SEARCH * space, run)
            nearest = min((pair.distance() for pair in found), default=None)
            nearest_text = (f"smallest space {nearest * dbu:.3f} um" if nearest is not None
                            else f"no space below {SEARCH * space_um:g} um")
            violations = [pair for pair in found if pair.distance() < space]
            print(f"{name} {label} ({rule}): wide lines {wide.count()}, {nearest_text}, "
                  f"violations {len(violations)}")
            for pair in violations:
                print(f"  space {pair.distance() * dbu:.3f} um at {box_text(pair.bbox(), dbu)}")
            failed += len(violations)

    print(f"violations: {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
