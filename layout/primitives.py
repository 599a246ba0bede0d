# Layout primitives for SG13G2

import os
import sys
from dataclasses import dataclass

import klayout.db as db

GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
LABEL_DATATYPE = 25


@dataclass(frozen=True)
class Cut:
    layer: str
    size: float
    space: float
    below: float
    above: float


# Via1 to Via4 use the spacing of large arrays everywhere, so an array of any shape passes V*.b1.
CUTS = [
    Cut("Via1", 0.19, 0.29, 0.05, 0.05),
    Cut("Via2", 0.19, 0.29, 0.05, 0.05),
    Cut("Via3", 0.19, 0.29, 0.05, 0.05),
    Cut("Via4", 0.19, 0.29, 0.05, 0.05),
    Cut("TopVia1", 0.42, 0.42, 0.1, 0.42),
]
CONTACT = Cut("Cont", 0.16, 0.20, 0.07, 0.05)


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def sbox(left, bottom, right, top):
    return db.DBox(snap(left), snap(bottom), snap(right), snap(top))


# Kit access

def load_kit():
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
    for path in (root, os.path.join(root, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.append(path)
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    return db.Library.library_by_name("SG13_dev")


def new_layout():
    load_kit()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def pcell(layout, name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise ValueError(f"SG13_dev has no PCell {name}")
    return cell


def place(cell, child, x, y, mirror=False, turn=0):
    # Give the offset as a vector; DTrans(int, int) would be read as a rotation code.
    trans = db.DTrans(db.DVector(x, y)) * db.DTrans(turn // 90 % 4, False, 0, 0) * (db.DTrans.M90 if mirror else db.DTrans.R0)
    cell.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


# Shapes

def rect(cell, layer, box):
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS[layer])).insert(sbox(box.left, box.bottom, box.right, box.top))


def label(cell, layer, text, x, y):
    """A port label on the metal's label datatype, which is what the LVS extraction reads."""
    layout = cell.layout()
    number, _ = LAYERS[layer]
    cell.shapes(layout.layer(number, LABEL_DATATYPE)).insert(db.DText(text, snap(x), snap(y)))


def cut_array(cell, cut, box, margin=None):
    """Fill box, less margin on each side, with a centred array of cuts. Returns how many."""
    margin = cut.below if margin is None else margin
    pitch = cut.size + cut.space
    counts = []
    for length in (box.width() - 2 * margin, box.height() - 2 * margin):
        counts.append(max(0, int((length - cut.size) / pitch + 1e-6) + 1) if length >= cut.size - 1e-9 else 0)
    columns, rows = counts
    if not columns or not rows:
        return 0
    x0 = snap(box.center().x - ((columns - 1) * pitch + cut.size) / 2)
    y0 = snap(box.center().y - ((rows - 1) * pitch + cut.size) / 2)
    for column in range(columns):
        for row in range(rows):
            left, bottom = x0 + column * pitch, y0 + row * pitch
            rect(cell, cut.layer, db.DBox(left, bottom, left + cut.size, bottom + cut.size))
    return columns * rows


def via_stack(cell, box, bottom, top):
    """Metal on every level from bottom to top over box, with via arrays between them."""
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        rect(cell, METALS[index], box)
    for index in range(low, high):
        cut = CUTS[index]
        if not cut_array(cell, cut, box, max(cut.below, cut.above)):
            raise ValueError(f"no {cut.layer} fits in {box}")
    return box


# Substrate tie ring

def guard_ring(cell, inner, width=1.0):
    """A closed p+ substrate tie (Activ, pSD, contacts and Metal1) around the box inner. Returns its outer box."""
    if width < 0.5:
        raise ValueError("a guard ring needs at least 0.5 um for its contacts")
    inner = sbox(inner.left, inner.bottom, inner.right, inner.top)
    outer = sbox(inner.left - width, inner.bottom - width, inner.right + width, inner.top + width)
    sides = [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]

    # draw the ring on every layer
    for side in sides:
        rect(cell, "Activ", side)
        rect(cell, "Metal1", side)
    implant = 0.03
    for side in sides:
        rect(cell, "pSD", side.enlarged(implant, implant))

    # contact each side, keeping the side strips' arrays apart at the corners
    for index, side in enumerate(sides):
        if index < 2:
            cut_array(cell, CONTACT, side, 0.12)
        else:
            trimmed = db.DBox(side.left, side.bottom + 0.1, side.right, side.top - 0.1)
            cut_array(cell, CONTACT, trimmed, 0.12)
    return outer


# Matched rows

@dataclass
class Placed:
    letter: str
    index: int
    x: float
    y: float
    tie: db.DBox = None  # the Metal1 bar that holds a dummy's terminals, to be joined to vss


def check_sequence(sequence, dummy="D", allowed="AB"):
    """The letters of a common-centroid row. Each device's centroid must sit on the row's centre."""
    letters = sequence.split() if " " in sequence.strip() else list(sequence.strip())
    if not letters:
        raise ValueError("the row is empty")
    unknown = sorted(set(letters) - set(allowed) - {dummy})
    if unknown:
        raise ValueError(f"unknown letters in the row: {' '.join(unknown)}")
    centre = (len(letters) - 1) / 2
    for letter in sorted(set(letters) - {dummy}):
        positions = [index for index, one in enumerate(letters) if one == letter]
        centroid = sum(positions) / len(positions)
        if abs(centroid - centre) > 1e-9:
            raise ValueError(f"the centroid of {letter} is at {centroid:g}, not at the row's centre {centre:g}")
    return letters


def centroid_sequence(first, second, dummy="D"):
    """A palindromic row of first A units and second B units, Bs nearest the centre, with a dummy at each end."""
    if first < 1 or second < 1:
        raise ValueError(f"a row needs at least one unit of each device, not {first} and {second}")
    if first % 2 and second % 2:
        raise ValueError(f"{first} A and {second} B units have no common centroid in one row, because both counts are odd")

    # fill one half outwards from the centre, and put the odd unit in the middle
    half = ["B"] * (second // 2) + ["A"] * (first // 2)
    middle = ["A"] if first % 2 else ["B"] if second % 2 else []
    letters = [dummy] + half[::-1] + middle + half + [dummy]
    return " ".join(letters)


def npn_terminals(unit):
    """The collector and base Metal1 strips, the emitter Metal2 strip and the Metal1 pads under it, in unit's own um."""
    layout = unit.layout()
    texts = {}
    for shape in unit.shapes(layout.layer(63, 0)).each(db.Shapes.STexts):
        texts[shape.text_string] = shape.text_dpos
    metal1 = [shape.dbbox() for shape in unit.shapes(layout.layer(8, 0)).each()]
    emitter = next(shape.dbbox() for shape in unit.shapes(layout.layer(10, 0)).each())

    def holding(point):
        return next(box for box in metal1 if box.contains(point))

    collector, base = holding(texts["C"]), holding(texts["B"])
    pads = sorted((box for box in metal1 if box.overlaps(emitter) and box not in (collector, base)), key=lambda box: box.left)
    return {"c": collector, "b": base, "e": emitter, "pads": pads}


def tie_npn(cell, terminals, x, y, side="left"):
    """Short an npn13G2's collector, base and emitter on Metal1 with a bar at one side. Returns the bar."""
    collector, base, pads = terminals["c"], terminals["b"], terminals["pads"]
    if side == "left":
        edge = min(collector.left, base.left)
        bar = db.DBox(edge - 1.1, base.bottom, edge - 0.6, collector.top)
        reach = [db.DBox(bar.right, strip.bottom, strip.left + 0.2, strip.top) for strip in (collector, base)]
        pad = pads[0]
        reach.append(db.DBox(bar.right, pad.center().y - 0.2, pad.left + 0.2, pad.center().y + 0.2))
    else:
        edge = max(collector.right, base.right)
        bar = db.DBox(edge + 0.6, base.bottom, edge + 1.1, collector.top)
        reach = [db.DBox(strip.right - 0.2, strip.bottom, bar.left, strip.top) for strip in (collector, base)]
        pad = pads[-1]
        reach.append(db.DBox(pad.right - 0.2, pad.center().y - 0.2, bar.left, pad.center().y + 0.2))
    shift = db.DVector(x, y)
    for box in [bar, *reach]:
        rect(cell, "Metal1", box.moved(shift))
    return bar.moved(shift)


def centroid_row(cell, unit, sequence, pitch, x=0.0, y=0.0, dummy="D", allowed="AB"):
    """Place identical units in the order of sequence, every pitch um from (x, y), and tie each dummy's terminals together."""
    letters = check_sequence(sequence, dummy, allowed)
    terminals = npn_terminals(unit)
    width = unit.dbbox().width()
    if pitch < width:
        raise ValueError(f"a pitch of {pitch:g} um is less than the unit's {width:g} um")
    placed = []
    for index, letter in enumerate(letters):
        left = snap(x + index * pitch)
        place(cell, unit, left, y)
        one = Placed(letter, index, left, y)
        if letter == dummy:
            side = "right" if index == len(letters) - 1 and index else "left"
            one.tie = tie_npn(cell, terminals, left, y, side)
        placed.append(one)
    return placed
