import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db


class RuleInputError(Exception):
    pass


def default_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleInputError("PDK_ROOT is not set, so the kit's layer map cannot be found")
    return Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def read_layer_map(path):
    # names such as "Metal1.drawing" against "8/0" in the kit's layer properties
    path = Path(path)
    if not path.is_file():
        raise RuleInputError(f"no layer map {path}")
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and source:
            layers[name.strip()] = (int(source.group(1)), int(source.group(2)))
    return layers


def load_cell(gds, cell_name):
    gds = Path(gds)
    if not gds.is_file():
        raise RuleInputError(f"no GDS {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleInputError(f"no cell {cell_name} in {gds}")
    return layout, cell


def flat_region(layout, cell, layer_map, name):
    if name not in layer_map:
        raise RuleInputError(f"the layer map has no {name}")
    number, datatype = layer_map[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def box_text(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")
