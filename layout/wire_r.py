# Wiring resistance to the npn13G2 terminals

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import klayout.db as db
import klayout.pex as pex

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gdsread  # noqa: E402
from gdsread import RuleInputError  # noqa: E402

NETS = ["b1", "e1", "x", "b2", "y"]
DEVICE = "npn13G2"
CONDUCTORS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PINS = {"Metal1.pin": "Metal1", "Metal2.pin": "Metal2"}
TERMINALS = ("C", "B", "E")

# Sheet resistance in ohm per square of Metal1 to TopMetal1, and resistance in ohm of one cut of Via1 to
# TopVia1 at its drawn size, from the SG13G2 Process Specification (Rev. 1.2), Sections 2.13 and 2.14, under
# $PDK_ROOT/ihp-sg13g2/libs.doc. The nominal set is the target column (RSMET1 110, RSMET2 to RSMET5 88,
# RSTM1 18 mohm, RVIA1 to RVIA4 9, RTV1 2.2 ohm), which libs.tech/parasitics/itf/sg13g2_typ.itf (RPSQ,
# RPV) and the resistances that Magic extracts with in libs.tech/magic/ihp-sg13g2-extract.tech repeat.
# The high set is the max column, which is also that tech file's (hrhc) variant.
VALUES = {
    "nominal": ([0.110, 0.088, 0.088, 0.088, 0.088, 0.018], [9.0, 9.0, 9.0, 9.0, 2.2]),
    "high": ([0.135, 0.103, 0.103, 0.103, 0.103, 0.021], [20.0, 20.0, 20.0, 20.0, 4.0]),
}

# The same document's TC1 of each sheet (TC1RSMET1 to TC1RSTM1, ppm/K, from T0 = 300 K). It gives
# none for the vias, which therefore keep their value at every temperature.
SHEET_TC1 = [3400e-6, 3500e-6, 3500e-6, 3500e-6, 3500e-6, 3700e-6]
T0 = 300.0  # K

# Tessellate every sheet, because square counting puts a pin's node at its centre and misses the
# spreading in a wide plate such as Cex's. A finer mesh moves the nets by less than 1 %.
MAX_TRIANGLE = 1.0  # um2
MIN_B = 0.5
CUT_SIZES = [0.19, 0.19, 0.19, 0.19, 0.42]  # um

# Refuse a KLayout older than the release that these figures were checked on. Release 0.30.8 ignores
# the two mesh settings above (fixed by KLayout pull request 2431) and reads a strip of 40 squares as
# 37.6 squares.
LEAST_KLAYOUT = (0, 30, 12)


@dataclass
class Terminal:
    unit: int
    letter: str
    layer: int  # index into CONDUCTORS
    polygon: db.Polygon


@dataclass
class Unit:
    x: float
    y: float
    cell: str
    terminals: list


@dataclass
class Label:
    name: str
    layer: int
    point: db.Point


@dataclass
class Net:
    name: str
    label: Label
    terminals: list  # of Terminal, in the order of their units
    ohm: list  # label to each terminal, the other terminals open
    joined_ohm: float  # label to every terminal joined
    network: list  # (node, node, ohm), node 0 the label and node k the k-th terminal
    nodes: int


def check_klayout(version=None):
    version = db.__version__ if version is None else version
    numbers = re.fullmatch(r"(\d+)\.(\d+)\.(\d+)\S*", str(version).strip())
    if not numbers:
        raise RuleInputError(f"KLayout's version {version!r} can't be read")
    if tuple(int(number) for number in numbers.groups()) < LEAST_KLAYOUT:
        least = ".".join(map(str, LEAST_KLAYOUT))
        raise RuleInputError(f"KLayout {version} is older than {least}, whose extractor honours the mesh settings")


def layer_names():
    names = [f"{name}.drawing" for name in CONDUCTORS + CUTS]
    names += [f"{name}.text" for name in CONDUCTORS] + list(PINS) + ["TEXT.drawing"]
    return names


def flat_regions(layout, cell, numbers):
    regions = {}
    for name in CONDUCTORS + CUTS:
        index = layout.find_layer(*numbers[f"{name}.drawing"])
        region = gdsread.flat_region(cell, index)
        regions[name] = region if name in CUTS else region.merged()
    return regions


def find_label(layout, cell, numbers, name):
    """The one text named name on a metal's text layer in the cell itself, as Magic reads it."""
    found = []
    for layer, conductor in enumerate(CONDUCTORS):
        index = layout.find_layer(*numbers[f"{conductor}.text"])
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == name:
                found.append(Label(name, layer, shape.text.trans.disp))
    if not found:
        raise RuleInputError(f"cell {cell.name} has no label {name} on a metal's text layer")
    if len(found) > 1:
        places = ", ".join(f"{CONDUCTORS[one.layer]} ({one.point.x * layout.dbu:.3f}, {one.point.y * layout.dbu:.3f})"
                           for one in found)
        raise RuleInputError(f"cell {cell.name} has {len(found)} labels {name} ({places}), "
                             "so the start of the net is not one point")
    return found[0]


def find_units(layout, cell, numbers, device=DEVICE):
    """Every placed cell of the device with its C, B and E pin shapes, in the coordinates of cell."""
    texts = layout.find_layer(*numbers["TEXT.drawing"])
    pins = {name: layout.find_layer(*numbers[name]) for name in PINS}
    units = []
    for element in cell.begin_instances_rec().each():
        child = element.inst_cell()
        if device not in (child.basic_name(), child.name.split("$")[0]):
            continue
        trans = element.trans() * element.inst_trans()
        marks = {}
        if texts is not None:
            for shape in child.shapes(texts).each(db.Shapes.STexts):
                if shape.text_string in TERMINALS:
                    marks[shape.text_string] = shape.text.trans.disp
        unit = Unit(trans.disp.x * layout.dbu, trans.disp.y * layout.dbu, child.name, [])
        for name, index in pins.items():
            if index is None:
                continue
            for shape in child.shapes(index).each(db.Shapes.SPolygons | db.Shapes.SBoxes):
                polygon = shape.polygon
                letter = next((key for key, point in marks.items() if polygon.inside(point)), None)
                if letter:
                    layer = CONDUCTORS.index(PINS[name])
                    unit.terminals.append(Terminal(len(units), letter, layer, polygon.transformed(trans)))
        units.append(unit)
    units.sort(key=lambda one: (one.x, one.y))
    for index, unit in enumerate(units):
        for terminal in unit.terminals:
            terminal.unit = index
    return units


def trace(regions, label, dbu):
    """The merged shapes of the net on each conductor, and its cuts, grown from the label through the vias."""
    probe = db.Region(db.Box(label.point, label.point).enlarged(1, 1))
    metals = [regions[name] for name in CONDUCTORS]
    start = metals[label.layer].interacting(probe)
    if start.is_empty():
        x, y = label.point.x * dbu, label.point.y * dbu
        raise RuleInputError(f"label {label.name} at ({x:.3f}, {y:.3f}) um lies on no {CONDUCTORS[label.layer]} shape")
    net = [db.Region() for _ in metals]
    net[label.layer] = start
    while True:
        before = sum(region.count() for region in net)
        for below, cut in enumerate(CUTS):
            cuts = regions[cut].interacting(net[below]) + regions[cut].interacting(net[below + 1])
            net[below] = (net[below] + metals[below].interacting(cuts)).merged()
            net[below + 1] = (net[below + 1] + metals[below + 1].interacting(cuts)).merged()
        if sum(region.count() for region in net) == before:
            break
    cuts = [regions[cut].interacting(net[below]).interacting(net[below + 1]) for below, cut in enumerate(CUTS)]
    return net, cuts


def sheets_at(values="nominal", temp=None):
    sheets, per_cut = VALUES[values]
    if temp is not None:
        sheets = [sheet * (1 + tc1 * (temp + 273.15 - T0)) for sheet, tc1 in zip(sheets, SHEET_TC1)]
    return sheets, per_cut


def extractor_tech(values="nominal", temp=None):
    sheets, per_cut = sheets_at(values, temp)
    tech = pex.RExtractorTech()
    for layer, sheet in enumerate(sheets):
        conductor = pex.RExtractorTechConductor()
        conductor.layer = layer
        conductor.resistance = sheet
        conductor.algorithm = pex.Algorithm.Tesselation
        conductor.triangulation_max_area = MAX_TRIANGLE
        conductor.triangulation_min_b = MIN_B
        tech.add_conductor(conductor)

    # give each via its resistance times its drawn area, which the extractor divides by the cut's area
    for below, (ohm, size) in enumerate(zip(per_cut, CUT_SIZES)):
        via = pex.RExtractorTechVia()
        via.cut_layer = len(sheets) + below
        via.bottom_conductor = below
        via.top_conductor = below + 1
        via.resistance = ohm * size * size
        via.merge_distance = 0.0
        tech.add_via(via)
    return tech


def reduce(network, positions, count):
    """Conductance matrix of the ports (label first, then each terminal) with every inner node eliminated."""
    nodes = list(network.each_node())
    order = {}
    for node in nodes:
        if node.type() == pex.RNode.VertexPort:
            order[node.object_id()] = 0
        elif node.type() == pex.RNode.PolygonPort:
            order[node.object_id()] = 1 + positions[(node.layer(), node.port_index())]
    inner = [node.object_id() for node in nodes if node.object_id() not in order]
    for position, key in enumerate(inner):
        order[key] = 1 + count + position
    size = 1 + count + len(inner)
    conductance = np.zeros((size, size))
    for element in network.each_element():
        a, b = order[element.a().object_id()], order[element.b().object_id()]
        if a == b:
            continue
        # Keep negative values, which a tessellated sheet gives for an obtuse triangle's edge.
        g = 1.0 / element.resistance() if element.resistance() else 1e9
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g
    ports = 1 + count
    if size == ports:
        return conductance
    inner_block = conductance[ports:, ports:]
    coupling = conductance[:ports, ports:]
    return conductance[:ports, :ports] - coupling @ np.linalg.solve(inner_block, coupling.T)


def measure_net(regions, label, units, dbu, tech):
    net, cuts = trace(regions, label, dbu)
    terminals = [terminal for unit in units for terminal in unit.terminals
                 if net[terminal.layer].interacting(db.Region(terminal.polygon)).count()]
    if not terminals:
        raise RuleInputError(f"net {label.name} reaches no {DEVICE} terminal")

    # the net's shapes, the label as a point and each terminal's pin as a port
    geometry = {layer: region for layer, region in enumerate(net)}
    for below, region in enumerate(cuts):
        geometry[len(CONDUCTORS) + below] = region
    polygon_ports = {}
    for position, terminal in enumerate(terminals):
        polygon_ports.setdefault(terminal.layer, []).append((position, terminal.polygon))
    layers = sorted(polygon_ports)
    ports = {layer: [polygon for _, polygon in polygon_ports[layer]] for layer in layers}
    extracted = pex.RNetExtractor(dbu).extract(tech, geometry, {label.layer: [label.point]}, ports)

    # number the label 0 and each terminal by its position
    positions = {(layer, index): position
                 for layer in layers for index, (position, _) in enumerate(polygon_ports[layer])}
    conductance = reduce(extracted, positions, len(terminals))
    nodes = extracted.num_nodes()

    # each terminal with the label grounded and the other terminals open
    grounded = conductance[1:, 1:]
    try:
        resistance = np.linalg.inv(grounded)
    except np.linalg.LinAlgError:
        raise RuleInputError(f"a terminal of net {label.name} is not joined to its label "
                             "through the extracted shapes") from None
    ohm = [float(resistance[k, k]) for k in range(len(terminals))]
    joined = float(1.0 / grounded.sum())
    network = []
    for a in range(len(terminals) + 1):
        for b in range(a + 1, len(terminals) + 1):
            if -conductance[a, b] > 1e-9:
                network.append((a, b, float(-1.0 / conductance[a, b])))
    return Net(label.name, label, terminals, ohm, joined, network, nodes)


def measure(path, cell_name=None, nets=NETS, values="nominal", temp=None, layer_map=None):
    check_klayout()
    numbers = gdsread.read_map(layer_map, layer_names())
    layout, cell = gdsread.read_layout(path, cell_name)
    regions = flat_regions(layout, cell, numbers)
    units = find_units(layout, cell, numbers)
    if not units:
        raise RuleInputError(f"cell {cell.name} places no {DEVICE}")
    tech = extractor_tech(values, temp)
    found = []
    for name in nets:
        label = find_label(layout, cell, numbers, name)
        net = measure_net(regions, label, units, layout.dbu, tech)
        x, y = label.point.x * layout.dbu, label.point.y * layout.dbu
        print(f"wire_r: {name} from its label on {CONDUCTORS[label.layer]} at ({x:.3f}, {y:.3f}) um, "
              f"{len(net.terminals)} terminals, {net.nodes} nodes", flush=True)
        found.append(net)
    return cell.name, layout.dbu, units, found


def report(units, nets):
    print(f"{'net':<5} {'unit':>4}  {'placed at (um)':<20} {'terminal':<8} {'ohm':>8}")
    for net in nets:
        for position, (terminal, ohm) in enumerate(zip(net.terminals, net.ohm), 1):
            unit = units[terminal.unit]
            place = f"({unit.x:.3f}, {unit.y:.3f})"
            print(f"{net.name:<5} {position:>4}  {place:<20} {terminal.letter:<8} {ohm:8.4f}")
        print(f"{net.name:<5} {'all':>4}  {'':<20} {'joined':<8} {net.joined_ohm:8.4f}")
    for net in nets:
        for position, ohm in enumerate(net.ohm, 1):
            print(f"r_{net.name}_{position}_ohm = {ohm:.4f}")
        print(f"r_{net.name}_all_ohm = {net.joined_ohm:.4f}")


def as_json(path, cell_name, dbu, values, temp, units, nets):
    measured = {(terminal.unit, terminal.letter): net.name for net in nets for terminal in net.terminals}
    used = sorted({terminal.unit for net in nets for terminal in net.terminals})
    return {
        "gds": str(path),
        "cell": cell_name,
        "values": values,
        "temp": temp,
        "units": [{"index": index, "x": units[index].x, "y": units[index].y, "cell": units[index].cell,
                   "nets": {letter: measured.get((index, letter)) for letter in TERMINALS}} for index in used],
        "nets": {net.name: {
            "label": {"layer": CONDUCTORS[net.label.layer], "x": net.label.point.x * dbu, "y": net.label.point.y * dbu},
            "terminals": [{"unit": terminal.unit, "terminal": terminal.letter, "ohm": ohm}
                          for terminal, ohm in zip(net.terminals, net.ohm)],
            "joined_ohm": net.joined_ohm,
            "network": [list(one) for one in net.network],
        } for net in nets},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Resistance of the wiring from a net's label to each npn13G2 terminal on it")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--nets", nargs="+", default=NETS)
    parser.add_argument("--values", choices=sorted(VALUES), default="nominal")
    parser.add_argument("--temp", type=float, help="scale the sheets to this temperature in C (default: their value at 300 K)")
    parser.add_argument("--layers", help="KLayout layer properties file (default: the kit's)")
    parser.add_argument("--json", help="write the terminals and each net's reduced network here")
    options = parser.parse_args(argv)
    try:
        at = "" if options.temp is None else f" at {options.temp:g} C"
        print(f"wire_r: reading {options.gds}, {options.values} sheet and via resistances{at}", flush=True)
        cell_name, dbu, units, nets = measure(options.gds, options.cell, options.nets, options.values, options.temp,
                                              options.layers)
    except RuleInputError as error:
        print(f"wire_r: {error}", file=sys.stderr)
        return 2
    report(units, nets)
    if options.json:
        Path(options.json).parent.mkdir(parents=True, exist_ok=True)
        found = as_json(options.gds, cell_name, dbu, options.values, options.temp, units, nets)
        Path(options.json).write_text(json.dumps(found, indent=1) + "\n")
        print(f"wire_r: wrote {options.json}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
