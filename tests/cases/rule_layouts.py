import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))

from kit_layers import default_layer_map, read_layer_map  # noqa: E402

LAYERS = read_layer_map(default_layer_map())
TIE = [("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1), ("Cont", 0.42, 0.42, 0.58, 0.58)]


def write(folder, name, shapes, cell="pa_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, x1, y1, x2, y2 in shapes:
        number, datatype = LAYERS[f"{layer}.drawing"]
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(folder / f"{name}.gds"))


def pair(layer, width, space, other=0.2, length=5.0, run=None):
    # a line of the given width, and a second one above it at the given space
    run = length if run is None else run
    return [(layer, 0, 0, length, width),
            (layer, length - run, width + space, length, width + space + other)]


def latchup_cases(folder):
    # N+ areas 1 um tall on the tie's row, so the farthest point lies on the axis
    write(folder, "lu_pass", TIE + [("Activ", 14, 0, 16, 1),
                                    ("NWell", 40, -1, 44, 2), ("Activ", 41, 0, 43, 1)])
    write(folder, "lu_far", TIE + [("Activ", 26, 0, 28, 1)])
    write(folder, "lu_far_end", TIE + [("Activ", 11, 0, 23, 1)])
    write(folder, "lu_no_tie", [("Activ", 0, 0, 1, 1), ("Activ", 5, 0, 6, 1)])
    write(folder, "lu_tie_without_contact", TIE[:2] + [("Activ", 5, 0, 6, 1)])
    write(folder, "lu_no_activ", [("Metal1", 0, 0, 1, 1)])


def spacing_cases(folder):
    write(folder, "metal1_wide_pass", pair("Metal1", 0.4, 0.22))
    write(folder, "metal1_wide_fail", pair("Metal1", 0.4, 0.21))
    write(folder, "metal1_narrow", pair("Metal1", 0.3, 0.18))
    write(folder, "metal1_short_run", pair("Metal1", 0.4, 0.18, run=1.0))
    write(folder, "metal1_over10_pass", pair("Metal1", 12, 0.6, length=15, other=0.5))
    write(folder, "metal1_over10_fail", pair("Metal1", 12, 0.59, length=15, other=0.5))
    for number in range(2, 6):
        layer = f"Metal{number}"
        write(folder, f"{layer.lower()}_wide_pass", pair(layer, 0.5, 0.24))
        write(folder, f"{layer.lower()}_wide_fail", pair(layer, 0.5, 0.23))
        write(folder, f"{layer.lower()}_narrow", pair(layer, 0.39, 0.21))
        write(folder, f"{layer.lower()}_over10_pass", pair(layer, 12, 0.6, length=15, other=0.5))
        write(folder, f"{layer.lower()}_over10_fail", pair(layer, 12, 0.59, length=15, other=0.5))
    write(folder, "topmetal2_pass", pair("TopMetal2", 6, 5.0, length=60, other=2))
    write(folder, "topmetal2_fail", pair("TopMetal2", 6, 4.99, length=60, other=2))
    write(folder, "topmetal2_narrow", pair("TopMetal2", 5, 2.0, length=60, other=2))
    write(folder, "topmetal2_short_run", pair("TopMetal2", 6, 2.0, length=60, other=2, run=50))


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    latchup_cases(folder)
    spacing_cases(folder)


if __name__ == "__main__":
    main(sys.argv[1])
