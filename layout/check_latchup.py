import argparse
import math
import sys

import klayout.db as db

from kit_layers import RuleInputError, box_text, default_layer_map, flat_region, load_cell, read_layer_map

LIMIT_UM = 20.0
STEP_UM = 0.005
DISK_SIDES = 256


def disk(radius):
    # vertices on the circle, so the disk is never larger than the true one
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
              for k in range(DISK_SIDES)]
    return db.Polygon(points)


def beyond(nplus, ties, radius):
    return nplus - ties.minkowski_sum(disk(radius))


def worst_distance(nplus, ties, step):
    low, high = 0, step
    while not beyond(nplus, ties, high).is_empty():
        low, high = high, high * 2
    while high - low > step:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high, beyond(nplus, ties, low)


def main():
    parser = argparse.ArgumentParser(description="LU.b: N+ active outside a well within 20 um of a substrate tie")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="pa_core")
    parser.add_argument("--layers", help="the kit's layer properties (sg13g2.lyp)")
    args = parser.parse_args()

    try:
        layer_map = read_layer_map(args.layers or default_layer_map())
        layout, cell = load_cell(args.gds, args.cell)
        layers = {name: flat_region(layout, cell, layer_map, name)
                  for name in ("Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing",
                               "PWell.block", "Cont.drawing")}
    except RuleInputError as error:
        print(f"LU.b: {error}", file=sys.stderr)
        return 1
    dbu = layout.dbu

    activ = layers["Activ.drawing"]
    if activ.is_empty():
        print(f"LU.b: no Activ in {args.cell}", file=sys.stderr)
        return 1

    # derivations as in the kit's deck: p-well is everything outside NWell and PWell:block,
    # N+ is Activ under neither pSD nor nSD:block, a tie is Activ under pSD with a contact
    pwell = db.Region(activ.bbox().enlarged(1, 1)) - layers["NWell.drawing"] - layers["PWell.block"]
    nplus = (activ - layers["pSD.drawing"] - layers["nSD.block"]) & pwell
    ties = (activ & layers["pSD.drawing"] & pwell).interacting(layers["Cont.drawing"])
    if ties.is_empty():
        print(f"LU.b: no substrate tie in {args.cell}", file=sys.stderr)
        return 1

    print(f"LU.b {args.cell}: N+ areas {nplus.count()}, substrate ties {ties.count()}")
    if nplus.is_empty():
        print("worst N+ distance to a tie: no N+ outside a well")
        print("violations: 0")
        return 0

    step = max(1, round(STEP_UM / dbu))
    worst, farthest = worst_distance(nplus, ties, step)
    where = farthest.bbox().center()
    print(f"worst N+ distance to a tie: {worst * dbu:.3f} um (limit {LIMIT_UM:g} um), "
          f"near ({where.x * dbu:.3f}, {where.y * dbu:.3f}) um")

    violations = list(beyond(nplus, ties, round(LIMIT_UM / dbu)).each())
    print(f"violations: {len(violations)}")
    for polygon in violations:
        print(f"  N+ beyond {LIMIT_UM:g} um of a tie: {box_text(polygon.bbox(), dbu)}, "
              f"{polygon.area() * dbu * dbu:.3f} um2")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
