# GDS and layer map reading for the rule scripts

import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT_MAP = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


class RuleInputError(Exception):
    pass


def default_map():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_MAP


def read_map(path=None, needed=()):
    """Layer numbers by name, as {"Metal1.drawing": (8, 0)}, from a KLayout layer properties file."""
    path = Path(path or default_map())
    if not path.is_file():
        raise RuleInputError(f"layer map {path} does not exist")
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError, UnicodeDecodeError) as error:
        raise RuleInputError(f"layer map {path} can't be parsed: {error}") from None

    # pair each named entry with its layer/datatype
    layers = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and source:
            layers[name] = (int(source.group(1)), int(source.group(2)))
    if not layers:
        raise RuleInputError(f"layer map {path} names no layer")

    missing = [name for name in needed if name not in layers]
    if missing:
        raise RuleInputError(f"layer map {path} lacks {', '.join(missing)}")
    return layers


def read_layout(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleInputError(f"{path} does not exist")
    if path.stat().st_size == 0:
        raise RuleInputError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).strip().splitlines()[0] if str(error).strip() else "unknown format"
        raise RuleInputError(f"{path} is not a readable GDS or OASIS file ({reason})") from None

    # pick the cell
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleInputError(f"{path} has no cell named {cell_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if not tops:
        raise RuleInputError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise RuleInputError(f"{path} has {len(tops)} top cells ({names}), pick one with --cell")
    return layout, tops[0]


def check_layers(layout, layers, path):
    """Refuse a layout that draws on a layer the map does not name."""
    known = set(layers.values())
    unknown = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        drawn = any(not cell.shapes(index).is_empty() for cell in layout.each_cell())
        if drawn and (info.layer, info.datatype) not in known:
            unknown.append(f"{info.layer}/{info.datatype}" if info.layer >= 0 else info.name)
    if unknown:
        raise RuleInputError(f"{path} has layers that the layer map does not name: {', '.join(unknown)}")


def flat_region(cell, index):
    """The shapes of one layer under a cell, flattened and copied into a region of its own."""
    # Copy the shapes in rather than build the region on the cell's iterator. Under KLayout 0.30.8 such
    # a region, merged to a single polygon, still reads the Layout and comes back empty once it is freed.
    region = db.Region()
    if index is not None:
        region.insert(cell.begin_shapes_rec(index))
    return region


def load(path, cell_name=None, layer_map=None, needed=()):
    """Merged regions of the needed layers, flattened from the cell, with the dbu and cell name."""
    layers = read_map(layer_map, needed)
    layout, cell = read_layout(path, cell_name)
    check_layers(layout, layers, path)
    regions = {}
    for name in needed:
        index = layout.find_layer(*layers[name])
        regions[name.split(".")[0]] = flat_region(cell, index).merged()

    # refuse a cell with nothing to judge
    if all(region.is_empty() for region in regions.values()):
        if cell.bbox().empty():
            raise RuleInputError(f"cell {cell.name} of {path} is empty, so there is nothing to judge")
        raise RuleInputError(f"cell {cell.name} of {path} draws nothing on {', '.join(needed)}, "
                             "so there is nothing to judge")
    return regions, layout.dbu, cell.name


def check_netlist(path, cell_name):
    """Refuse a netlist that does not define the measured cell, so that the layout and netlist agree."""
    path = Path(path)
    if not path.is_file():
        raise RuleInputError(f"netlist {path} does not exist")
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell_name)}(\s|$)", re.I | re.M)
    if not pattern.search(path.read_text(errors="replace")):
        raise RuleInputError(f"netlist {path} defines no subcircuit {cell_name}")
