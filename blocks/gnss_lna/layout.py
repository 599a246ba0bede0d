# gnss_lna layout

import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

import klayout.db as db  # noqa: E402

from primitives import (  # noqa: E402
    CONTACT, CUTS, centroid_row, centroid_sequence, cut_array, guard_ring, label, new_layout, npn_terminals, pcell, place, rect, sbox, snap,
    via_stack,
)

SIZES = ROOT / "blocks" / "gnss_lna" / "sizes.toml"
OUTPUT = ROOT / "build" / "gnss_lna" / "gnss_lna.gds"

PITCH = 10.4  # npn13G2 units of the input pair, side by side with their pSD abutting
RING = 1.0  # inner guard rings
EDGE = 2.0  # the block's own guard ring
GAP = 1.2  # between the bottom plates of parallel MIM units
TM1_WIDTH = 1.64  # TopMetal1's least width (TM1.a)
LIFT_WIDTH = 1.75  # Metal3 lift of a cascode's gate
LIFT_SPACE = 0.6  # from that lift to the load's vdd feed on Metal3

# Bus levels of the input pair, in um from the units' emitter line
X_BUS = (5.0, 6.5)
Y_BUS = (7.5, 9.0)
B1_BUS = (-5.0, -3.4)
B1_SHEET = (-5.0, -1.0)  # Metal4 to TopMetal1 over the units
E1_BUS = (-10.4, -7.6)
B2_BUS = (-12.6, -11.0)  # below e1, which screens it from b1
B2_POST = (-7.3, -5.3)  # where the b2 bus meets the column of balance caps
CC_TOP = 10.0  # top edge of Cc's MIM above the row's emitter line
ROW_TOP, ROW_BOTTOM = 10.5, -13.2

# Floorplan of today's sizes, in um from the block's lower left corner; floorplan() moves it to fit other sizes
WIDTH, HEIGHT = 408.0, 170.0
VSS_RAIL = (2.5, 8.5)
VDD_RAIL = (161.0, 167.5)
CIN_AT = (EDGE + 4.6, 14.0)
ROW_AT = (171.85, 92.0)  # emitter line of the first unit of the input pair
REPLICA_AT = (180.0, 30.0)
RR_AT = (189.5, 15.0)
CVB_AT = (205.0, 18.0)
SINK_AT = (240.5, 112.5)
MF_AT = (258.0, 111.0)
RGF_AT = (248.0, 152.0)  # turned over, so this is the top right of its body
CSF_AT = (280.6, 12.6)
CDEC_AT = (280.6, 98.0)
VB_BUS = (11.0, 12.5)
VB_SPINE = (277.6, 279.2)
SF_LANE = (276.0, 279.0)  # TopMetal1 down the gap between Cc and Csf
GF_LANE = (140.0, 141.5)  # Metal4 above the loads

# extents that the floorplan above was drawn for
BASE_UNITS = 8  # units in the input pair's row, dummies included
BASE_CIN = (143.6, 143.6)  # the 2 x 2 array of Cin
BASE_CF1 = 31.2  # side of Cf1's bottom plate
BASE_CDEC = (123.6, 61.2)  # the 2 x 1 array of Cdec
BASE_CSF = (83.6, 83.6)  # the 2 x 2 array of Csf
BASE_CVB = 41.2  # Cvb's bottom plate
BASE_CEX = 21.5  # width of Cex, left of Cvb under the row
BASE_RGF = 20.0  # length of RGF, which hangs from the top
BASE_BALANCE = {"cc": 12.0, "cl": 10.0, "cf2": 4.0}  # widths of the balance caps' column
BASE_CC_LENGTH = 12.8  # the first cut's Cc, whose post sets the lowest place of the ff lift
BASE_REPLICA_NX = 2  # emitters of the replica QR, with RR just right of its ring
BASE_SINK_NX = 4  # emitters of QT, with Mf just right of it in the same ring
EMITTER_PITCH = 1.85  # width that each further emitter adds to an npn13G2


@dataclass
class Plan:
    width: float
    height: float
    vss_rail: tuple
    vdd_rail: tuple
    row_at: tuple
    replica_at: tuple
    rr_at: tuple
    cvb_at: tuple
    lane_shift: float
    cin_at: tuple
    sink_at: tuple
    mf_at: tuple
    rgf_at: tuple
    csf_at: tuple
    cdec_at: tuple
    vb_bus: tuple
    vb_spine: tuple
    sf_lane: tuple
    gf_lane: tuple


def array_extent(values, columns):
    """Width and height of the bottom plates of a cap_cmim's units in a grid of columns."""
    width, length, count = values
    rows = -(-int(count) // columns)
    columns = min(columns, int(count))
    return columns * (width + 1.2) + (columns - 1) * GAP, rows * (length + 1.2) + (rows - 1) * GAP


def floorplan(sizes):
    """The places of every group for these sizes: the drawn floorplan, moved by what each size adds or takes."""
    cmim, hbt = sizes["cmim"], sizes["hbt"]
    cin = array_extent(cmim["cin"], 2)
    cdec = array_extent(cmim["cdec"], 2)
    csf = array_extent(cmim["csf"], 2)
    cf1 = array_extent(cmim["cf1"], 1)
    cvb = array_extent(cmim["cvb"], 1)

    # move the row and all right of it with Cin's width, and the right side out with a longer row
    # A shorter row leaves its gap, because the cascodes above it move by only half of it.
    left = cin[0] - BASE_CIN[0] + max(0.0, cf1[0] - BASE_CF1)
    units = hbt["q1_units"] + hbt["q2_units"] + 2
    column_growth = max(0.0, cmim["cc"][0] - BASE_BALANCE["cc"], cmim["cl"][0] - BASE_BALANCE["cl"],
                        cmim["cf2"][0] - BASE_BALANCE["cf2"])
    below = max(0.0, cmim["cex"][0] - BASE_CEX)
    row_growth = (units - BASE_UNITS) * PITCH
    replica = max(0.0, (hbt["replica_nx"] - BASE_REPLICA_NX) * EMITTER_PITCH)
    right = left + max(0.0, row_growth) + max(0.0, cvb[0] - BASE_CVB) + below + replica + column_growth

    # move RR and Cvb out with a wider replica, and Mf and all right of it with a wider QT
    sink = max(0.0, (hbt["sink_nx"] - BASE_SINK_NX) * EMITTER_PITCH)

    # raise the row and all above it with Cvb's height, Csf and Cdec with it, and the top with the tallest
    # of Cin, Cf1, RGF and the right-hand column of Csf and Cdec
    # Csf must rise with the row, because the sf lane from Csf to the feedforward ring would otherwise cross
    # the ff lift beside Cf2.
    rise = max(0.0, cvb[1] - BASE_CVB)
    lane = rise + max(0.0, cf1[1] - BASE_CF1)
    column = max(0.0, csf[1] + cdec[1] - BASE_CSF[1] - BASE_CDEC[1])
    _, length, bends = sizes["rppd"]["rgf"]
    drop = (length - BASE_RGF) / (int(bends) + 1)
    up = max(cin[1] - BASE_CIN[1], lane, rise + column, rise + drop, 0.0)
    width = WIDTH + right + sink + max(0.0, cdec[0] - BASE_CDEC[0], csf[0] - BASE_CDEC[0])

    def moved(place, dx, dy=0.0):
        return (place[0] + dx, place[1] + dy)

    def both(pair, offset):
        return (pair[0] + offset, pair[1] + offset)

    return Plan(
        width=width, height=HEIGHT + up,
        vss_rail=VSS_RAIL, vdd_rail=both(VDD_RAIL, up),
        row_at=moved(ROW_AT, left, rise), replica_at=moved(REPLICA_AT, left), rr_at=moved(RR_AT, left + replica),
        cvb_at=moved(CVB_AT, left + below + replica), lane_shift=right + sink - left - row_growth,
        cin_at=(CIN_AT[0], CIN_AT[1] + max(0.0, BASE_CIN[1] - cin[1])),
        sink_at=moved(SINK_AT, right, rise), mf_at=moved(MF_AT, right + sink, rise), rgf_at=moved(RGF_AT, right + sink, up),
        csf_at=moved(CSF_AT, right + sink, rise + max(0.0, BASE_CSF[1] - csf[1])),
        cdec_at=moved(CDEC_AT, right + sink, rise + max(0.0, csf[1] - BASE_CSF[1])),
        vb_bus=VB_BUS, vb_spine=both(VB_SPINE, right + sink), sf_lane=both(SF_LANE, right + sink),
        gf_lane=both(GF_LANE, lane),
    )


def um(value):
    return f"{value:g}u"


def box(left, bottom, right, top):
    return sbox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))


def shift(one, dx, dy):
    return one.moved(db.DVector(dx, dy))


def span(*boxes):
    joined = db.DBox()
    for one in boxes:
        joined += one
    return joined


class Block:
    def __init__(self, sizes):
        self.sizes = sizes
        self.plan = floorplan(sizes)
        self.layout = new_layout()
        self.top = self.layout.create_cell("gnss_lna")
        self.cells = {}

    def device(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.cells:
            self.cells[key] = pcell(self.layout, name, **parameters)
        return self.cells[key]

    def shapes(self, cell, layer):
        index = self.layout.layer(*layer)
        found = [shape.dbbox() for shape in cell.shapes(index).each() if not shape.is_text()]
        return sorted(found, key=lambda one: (one.left, one.bottom))

    def draw(self, layer, *boxes):
        for one in boxes:
            rect(self.top, layer, one)
        return boxes[0] if len(boxes) == 1 else boxes

    def stack(self, one, bottom, top):
        return via_stack(self.top, one, bottom, top)

    # Devices

    def caps(self, key, x, y, columns=1):
        """The units of one cap_cmim from sizes.toml, in a grid from (x, y), with their plates joined."""
        width, length, count = self.sizes["cmim"][key]
        cell = self.device("cmim", w=um(width), l=um(length))
        mim = self.shapes(cell, (36, 0))[0]
        plate = self.shapes(cell, (126, 0))[0]
        bottom = self.shapes(cell, (67, 0))[0]
        pitch_x, pitch_y = bottom.width() + GAP, bottom.height() + GAP
        units = []
        for index in range(int(count)):
            column, row = index % columns, index // columns
            ux, uy = snap(x + column * pitch_x), snap(y + row * pitch_y)
            place(self.top, cell, ux, uy)
            units.append({"mim": shift(mim, ux, uy), "top": shift(plate, ux, uy), "bottom": shift(bottom, ux, uy)})

            # widen a top plate that the PCell draws under TM1.a, as it does for a side of 2 um
            top = units[-1]["top"]
            if top.width() < TM1_WIDTH or top.height() < TM1_WIDTH:
                middle = top.center()
                width, height = max(top.width(), TM1_WIDTH), max(top.height(), TM1_WIDTH)
                left, bottom = snap(middle.x - width / 2), snap(middle.y - height / 2)
                self.draw("TopMetal1", box(left, bottom, left + width, bottom + height))
        joined = {name: span(*(unit[name] for unit in units)) for name in ("mim", "top", "bottom")}
        if len(units) > 1:
            self.draw("Metal5", joined["bottom"])
            self.draw("TopMetal1", joined["top"])
        joined["units"] = units
        return joined

    def npn(self, nx, x, y):
        cell = self.device("npn13G2", Nx=nx)
        place(self.top, cell, x, y)
        ends = npn_terminals(cell)
        found = {name: (shift(value, x, y) if name != "pads" else [shift(one, x, y) for one in value]) for name, value in ends.items()}
        found["outline"] = shift(cell.dbbox(), x, y)
        return found

    def emitter_to_ring(self, device, ring):
        """Join an npn13G2's emitter to the left side of its guard ring on Metal2."""
        emitter = device["e"]
        self.draw("Metal2", box(ring.left, emitter.bottom, emitter.right, emitter.top))
        self.stack(box(ring.left, emitter.bottom, ring.left + RING, emitter.top), "Metal1", "Metal2")

    def resistor(self, values, x, y, turn=0):
        """An rppd whose body starts at (x, y). Returns its two Metal1 ends (lower or left first) and its outline."""
        width, length, bends = values
        cell = self.device("rppd", w=um(width), l=um(length), b=int(bends))
        trans = place(self.top, cell, x, y, turn=turn)
        ends = [trans * one for one in self.shapes(cell, (8, 0))]
        return sorted(ends, key=lambda one: (one.bottom, one.left)), trans * cell.dbbox()

    def nmos_width(self, values):
        """Width of an nMOS's active area, in um."""
        cell = self.device("nmos", w=um(values["w"]), l=um(values["l"]), ng=int(values["ng"]))
        return span(*self.shapes(cell, (1, 0))).width()

    def resistor_span(self, values):
        """Left and right edges of an rppd's Metal1 ends, from where its body starts."""
        width, length, bends = values
        cell = self.device("rppd", w=um(width), l=um(length), b=int(bends))
        ends = self.shapes(cell, (8, 0))
        return min(one.left for one in ends), max(one.right for one in ends)

    def nmos(self, values, x, y):
        """An nMOS with its gates joined above the channel. Even strips drop to a source bus, odd ones rise to a drain bus, both on Metal2."""
        cell = self.device("nmos", w=um(values["w"]), l=um(values["l"]), ng=int(values["ng"]))
        place(self.top, cell, x, y)
        strips = [shift(one, x, y) for one in self.shapes(cell, (8, 0))]
        gates = [shift(one, x, y) for one in self.shapes(cell, (5, 0))]
        active = shift(span(*self.shapes(cell, (1, 0))), x, y)

        # join the gates above the channel
        poly = self.draw("GatPoly", box(gates[0].left, gates[0].top, gates[-1].right, gates[0].top + 0.45))
        cut_array(self.top, CONTACT, box(poly.left, poly.bottom + 0.1, poly.right, poly.top), 0.07)
        gate = self.draw("Metal1", box(active.left - 0.4, poly.bottom + 0.12, poly.right, poly.top))

        # lift each strip to Metal2
        sources, drains = [], []
        for index, strip in enumerate(strips):
            middle = strip.center().x
            lifted = self.draw("Metal1", box(middle - 0.145, active.bottom, middle + 0.145, active.top))
            cut_array(self.top, CUTS[0], lifted, 0.05)
            if index % 2 == 0:
                sources.append(self.draw("Metal2", box(lifted.left, active.bottom - 1.6, lifted.right, active.top)))
            else:
                drains.append(self.draw("Metal2", box(lifted.left, active.bottom, lifted.right, gate.top + 1.6)))
        source = self.draw("Metal2", box(sources[0].left, active.bottom - 1.6, sources[-1].right, active.bottom - 0.7))
        drain = self.draw("Metal2", box(drains[0].left, gate.top + 0.7, drains[-1].right, gate.top + 1.6))
        return {"source": source, "drain": drain, "gate": gate, "active": active, "outline": box(active.left, source.bottom, active.right, drain.top)}


def main():
    started = time.monotonic()
    sizes = tomllib.loads(SIZES.read_text())
    print(f"layout: read {SIZES.relative_to(ROOT)}")
    block = Block(sizes)
    draw(block)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    block.layout.write(str(OUTPUT))
    extent = block.top.dbbox()
    print(f"layout: wrote {OUTPUT.relative_to(ROOT)}, {extent.width():.1f} x {extent.height():.1f} um, in {time.monotonic() - started:.1f} s")


def draw(block):
    frame = rails(block)
    print("layout: drew the guard ring and rails")
    row = pair_row(block, *block.plan.row_at)
    print("layout: drew the input pair")
    cascodes(block, row)
    print("layout: drew the cascodes and loads")
    feeds = inputs(block, row)
    print("layout: drew the input and emitter caps")
    balance(block, row, feeds)
    print("layout: drew the balance caps")
    bias(block, row, feeds, frame)
    print("layout: drew the bias")
    feeds["csf"] = decoupling(block, frame)
    print("layout: drew the decoupling")
    feedforward(block, feeds, frame)
    print("layout: drew the feedforward path")


# Frame

def rails(block):
    """The block's own guard ring, the vss rail along the bottom and the vdd rail along the top."""
    top = block.top
    outer = box(0, 0, block.plan.width, block.plan.height)
    guard_ring(top, outer.enlarged(-EDGE, -EDGE), EDGE)

    # lay the vss rail on the ring's lower side
    block.draw("Metal1", box(0, 0, block.plan.width, block.plan.vss_rail[1]))
    vss = box(EDGE + 0.5, block.plan.vss_rail[0], block.plan.width - EDGE - 0.5, block.plan.vss_rail[1])
    block.draw("Metal2", vss)
    block.draw("Metal3", vss)
    for left in range(int(vss.left) + 2, int(vss.right) - 10, 20):
        block.stack(box(left, vss.bottom, left + 8, vss.top), "Metal1", "Metal3")

    # lay the vdd rail below the ring's upper side
    vdd = box(EDGE + 0.5, block.plan.vdd_rail[0], block.plan.width - EDGE - 0.5, block.plan.vdd_rail[1])
    block.draw("Metal3", vdd)
    block.draw("Metal4", vdd)
    for left in range(int(vdd.left) + 2, int(vdd.right) - 10, 20):
        block.stack(box(left, vdd.bottom, left + 8, vdd.top), "Metal3", "Metal4")

    label(top, "Metal3", "vss", vss.left + 4, vss.center().y)
    label(top, "Metal4", "vdd", vdd.left + 4, vdd.center().y)
    return {"outer": outer, "vss": vss, "vdd": vdd}


# Input pair

def pair_row(block, x, y):
    """Q1 and Q2 as one common-centroid row inside its own guard ring, with their buses."""
    hbt = block.sizes["hbt"]
    sequence = centroid_sequence(int(hbt["q1_units"]), int(hbt["q2_units"]))
    unit = block.device("npn13G2", Nx=int(hbt["unit_nx"]))
    ends = npn_terminals(unit)
    outline = unit.dbbox()
    placed = centroid_row(block.top, unit, sequence, PITCH, x, y)

    # ring the row
    inner = box(x + outline.left - 1.5, y + ROW_BOTTOM, placed[-1].x + outline.right + 1.5, y + ROW_TOP)
    ring = guard_ring(block.top, inner, RING)

    # tie the dummies to the ring
    for one in placed:
        if one.tie is None:
            continue
        middle = one.tie.center().y
        if one.index == 0:
            block.draw("Metal1", box(ring.left + 0.5, middle - 0.4, one.tie.right, middle + 0.4))
        else:
            block.draw("Metal1", box(one.tie.left, middle - 0.4, ring.right - 0.5, middle + 0.4))

    # run each unit's terminals out to its buses
    collector, base, emitter = ends["c"], ends["b"], ends["e"]
    stubs = {"A": [], "B": []}
    for one in placed:
        if one.letter == "D":
            continue
        ux, first = one.x, one.letter == "A"

        level = X_BUS if first else Y_BUS
        tap = block.draw("Metal1", box(ux + collector.center().x - 1.0, y + collector.bottom, ux + collector.center().x + 1.0, y + level[1]))
        block.stack(box(tap.left, y + level[0], tap.right, y + level[1]), "Metal1", "Metal2")

        level = B1_BUS if first else B2_BUS
        feed = block.draw("Metal1", box(ux + base.left, y + base.top, ux + base.left + 0.875, y + level[0]))
        block.stack(box(feed.left, y + level[0], feed.right, y + level[1]), "Metal1", "Metal3")

        floor = y + E1_BUS[0] if first else ring.bottom
        drop = block.draw("Metal2", box(ux + base.left + 1.275, y + emitter.top, ux + emitter.right, floor))
        if first:
            block.stack(box(drop.left, y + E1_BUS[0], drop.right, y + E1_BUS[1]), "Metal2", "Metal4")
        else:
            block.stack(box(drop.left, ring.bottom, drop.right, ring.bottom + RING), "Metal1", "Metal2")
        stubs[one.letter].append((tap, feed, drop))

    def reach(letter, index):
        pieces = [stub[index] for stub in stubs[letter]]
        return min(piece.left for piece in pieces), max(piece.right for piece in pieces)

    def midpoint(letter, index):
        return sum(stub[index].center().x for stub in stubs[letter]) / len(stubs[letter])

    # draw the buses, stacked where they carry signal current
    centre = x + (len(placed) - 1) / 2 * PITCH + outline.center().x

    # put the cascodes over the Q1 units nearest the centre on the left of every Q2 unit, and their mirror,
    # because M3's riser from x must not rise through the y bus over a Q2 unit
    letters = [one.letter for one in placed]
    first = letters.index("B")
    inner_a = [index for index in range(first) if letters[index] == "A"]
    offset = ((len(letters) - 1) / 2 - inner_a[-1]) * PITCH if inner_a else 1.5 * PITCH
    found = {"ring": ring, "centre": centre, "offset": offset, "placed": placed, "drops": stubs}
    left, right = reach("A", 0)
    block.stack(box(left, y + X_BUS[0], ring.right - RING, y + X_BUS[1]), "Metal2", "Metal4")
    found["x"] = block.draw("Metal2", box(left, y + X_BUS[0], ring.right + 4.0, y + X_BUS[1]))
    block.draw("Metal3", found["x"])
    left, right = reach("B", 0)
    found["y"] = block.stack(box(left, y + Y_BUS[0], centre + offset + 1.5, y + Y_BUS[1]), "Metal2", "Metal4")

    # lay b1 as a sheet from Metal3 to TopMetal1, with vias only below the units
    left, right = reach("A", 1)
    block.stack(box(ring.left + RING, y + B1_BUS[0], right, y + B1_BUS[1]), "Metal3", "TopMetal1")
    found["b1"] = block.draw("Metal3", box(ring.left - 4.5, y + B1_BUS[0], ring.left + RING + 0.5, y + B1_BUS[1]))
    found["sheet"] = box(ring.left - 4.5, y + B1_SHEET[0], right, y + B1_SHEET[1])
    for layer in ("Metal4", "Metal5", "TopMetal1"):
        block.draw(layer, found["sheet"])

    # run b2 out under e1 and up to its post outside the ring
    # Keep b2 away from b1, because charge coupled from b1 into Q2's base cancels part of the output.
    left, right = reach("B", 1)
    found["b2"] = block.stack(box(left, y + B2_BUS[0], ring.right + 6.0, y + B2_BUS[1]), "Metal3", "Metal4")
    riser = box(ring.right + 3.0, y + B2_BUS[1], ring.right + 6.0, y + B2_POST[1])
    for layer in ("Metal3", "Metal4"):
        block.draw(layer, riser)
        block.draw(layer, box(riser.left, y + B2_POST[0], ring.right + 8.0, y + B2_POST[1]))
    # Start the riser's vias 0.4 um above the bus's, because arrays that meet would break the via spacing.
    block.stack(box(riser.left, riser.bottom + 0.4, riser.right, riser.top), "Metal3", "Metal4")
    left, right = reach("A", 2)
    found["e1"] = block.stack(box(left, y + E1_BUS[0], right, y + E1_BUS[1]), "Metal4", "TopMetal1")

    # label each inner net at the middle of its units' feeds
    # Magic extracts no wire resistance to an npn13G2 and hangs its terminals on the node where the net's
    # extraction starts. That is the label where there is one, and otherwise a resistor's or cascode's terminal.
    label(block.top, "Metal2", "x", midpoint("A", 0), y + sum(X_BUS) / 2)
    label(block.top, "Metal2", "y", midpoint("B", 0), y + sum(Y_BUS) / 2)
    label(block.top, "Metal3", "b1", midpoint("A", 1), y + sum(B1_BUS) / 2)
    label(block.top, "Metal3", "b2", midpoint("B", 1), y + sum(B2_BUS) / 2)
    return found


# Cascodes and loads

def cascodes(block, row):
    """M3 over the left Q1 pair and M4 over the right one, mirrored about the row's centre, with RL1 and RL2 above."""
    size, load = block.sizes["cascode"], block.sizes["rppd"]["rl"]
    floor = row["ring"].top + 2.0
    level = floor + RING + 1.0 + 1.6
    width = block.nmos_width(size)
    feeds = block.resistor_span(load)
    sides = {}
    for name, sign, feed in (("outn", -1, row["x"]), ("outp", 1, row["y"])):
        middle = snap(row["centre"] + sign * row["offset"])
        device = block.nmos(size, snap(middle - width / 2), level)

        # set the gate's lift beside the device, clear of the load's vdd feed
        # The load is centred over the device, so with fewer fingers the feed overhangs the channel and
        # the lift moves out with it.
        gate, active = device["gate"], device["active"]
        left, right = middle - load[0] / 2 + feeds[0], middle - load[0] / 2 + feeds[1]
        if sign < 0:
            edge = min(active.left - 0.45, left - LIFT_SPACE)
            lift = box(edge - LIFT_WIDTH, active.top - 0.8, edge, gate.top)
        else:
            edge = max(active.right + 0.45, right + LIFT_SPACE)
            lift = box(edge, active.top - 0.8, edge + LIFT_WIDTH, gate.top)
        sides[name] = (sign, middle, device, lift)

        # bring the collector bus up to the source on Metal2 and Metal3
        source = device["source"]
        riser = box(middle - 1.5, feed.bottom, middle + 1.5, source.top)
        block.draw("Metal2", riser)
        block.draw("Metal3", riser)
        block.stack(box(source.left, source.bottom, source.right, source.top), "Metal2", "Metal3")

    outlines = [device["outline"] for _, _, device, _ in sides.values()]
    lifts = [lift for _, _, _, lift in sides.values()]
    inner = box(min(min(one.left for one in outlines) - 3.5, min(one.left for one in lifts) - 1.3), floor + RING,
                max(max(one.right for one in outlines) + 3.5, max(one.right for one in lifts) + 1.3),
                max(one.top for one in outlines) + 1.0)
    ring = guard_ring(block.top, inner, RING)

    # join the ring to the row's ring
    for middle in (row["centre"] - 6.0, row["centre"] + 6.0):
        block.draw("Metal1", box(middle - 1.0, row["ring"].top - RING, middle + 1.0, ring.bottom + RING))

    for name, (sign, middle, device, lift) in sides.items():
        gate, active = device["gate"], device["active"]

        # lift the gate to Metal3 beside the device
        if sign < 0:
            block.draw("Metal1", box(lift.left, lift.bottom, gate.left, lift.top))
        else:
            block.draw("Metal1", box(active.right + 0.4, lift.bottom, lift.right, lift.top))
            block.draw("Metal1", box(gate.right, gate.bottom, lift.right, gate.top))
        block.stack(lift, "Metal1", "Metal3")

        # place the load above and join its lower end to the drain
        (low, high), _ = block.resistor(load, middle - load[0] / 2, ring.top + 3.0)
        drop = block.draw("Metal1", box(low.left, low.bottom - 1.2, low.right, low.top))
        block.stack(box(drop.left, drop.bottom, drop.right, drop.bottom + 0.7), "Metal1", "Metal2")
        block.draw("Metal2", box(drop.left, device["drain"].bottom, drop.right, drop.bottom + 0.7))
        block.draw("Metal2", box(min(drop.left, device["drain"].left), device["drain"].bottom, max(drop.right, device["drain"].right), device["drain"].top))

        # take the output out beside the load, up to the block's edge
        if sign < 0:
            exit_box = box(drop.right + 0.8, drop.bottom, drop.right + 3.3, drop.bottom + 2.5)
        else:
            exit_box = box(drop.left - 3.3, drop.bottom, drop.left - 0.8, drop.bottom + 2.5)
        block.draw("Metal2", box(min(drop.left, exit_box.left), drop.bottom, max(drop.right, exit_box.right), drop.bottom + 0.7))
        block.stack(exit_box, "Metal2", "Metal5")
        out = block.draw("Metal5", box(exit_box.left, exit_box.bottom, exit_box.right, block.plan.height))
        label(block.top, "Metal5", name, out.center().x, block.plan.height - 1.0)

        # feed the load's upper end and the gate from the vdd rail
        rise = block.draw("Metal1", box(high.left, high.bottom, high.right, high.top + 1.4))
        block.stack(box(rise.left, rise.top - 0.9, rise.right, rise.top), "Metal1", "Metal3")
        block.draw("Metal3", box(rise.left, rise.top - 0.9, rise.right, block.plan.vdd_rail[1]))
        block.draw("Metal3", box(lift.left, lift.bottom, lift.right, block.plan.vdd_rail[1]))


# Input and emitter caps

def inputs(block, row):
    """Cin to the left of the pair, Cex below it and Cf1 above it, all with b1 on their shared plate."""
    ring = row["ring"]

    # place Cin as a 2 x 2 array with rfin on its bottom plate
    # The bottom plate's capacitance to the substrate is about 0.2 pF, so it goes on rfin, where the
    # board network absorbs it, and not on the base.
    cin = block.caps("cin", *block.plan.cin_at, columns=2)
    middle = cin["bottom"].center().y
    rfin = block.draw("Metal5", box(0, middle - 5.0, cin["bottom"].left + 2.0, middle + 5.0))
    label(block.top, "Metal5", "rfin", 1.0, rfin.center().y)

    # join b1 from the row to Cin's top plate, up through Metal5 to TopMetal1
    b1, sheet = row["b1"], row["sheet"]
    post = box(b1.left, b1.bottom - 0.8, b1.left + 4.5, sheet.top)
    block.stack(post, "Metal3", "TopMetal1")

    # strap the post to the unit of Cin's right column that it meets most, within that unit's bottom plate
    # A strap that stops just short of a unit's MIM breaks MIM.e, so the strap slides along the post's
    # TopMetal1 column into the unit where the post alone does not reach it.
    column = [unit for unit in cin["units"] if unit["top"].right >= cin["top"].right - 0.001]
    unit = max(column, key=lambda one: min(post.top, one["bottom"].top) - max(post.bottom, one["bottom"].bottom))
    plate = unit["bottom"]
    height = min(post.height(), plate.height())
    bottom = min(max(post.bottom, plate.bottom), plate.top - height)
    block.draw("TopMetal1", box(unit["top"].right - 1.0, bottom, post.right, bottom + height))
    block.draw("TopMetal1", box(post.left, min(bottom, post.bottom), post.right, max(bottom + height, post.top)))

    # place Cex below the row: b1 on top, e1 below
    side = block.sizes["cmim"]["cex"][1]
    cex = block.caps("cex", post.left + 0.5, ring.bottom - 4.5 - side)
    block.draw("TopMetal1", box(post.left, cex["top"].top - 3.0, post.right, post.top))

    # bring e1 down from the first Q1 unit onto Cex's bottom plate
    first = row["drops"]["A"][0][2]
    e1 = box(first.left, ring.bottom - 3.0, first.right, row["e1"].top)
    block.draw("Metal4", e1)
    block.stack(box(e1.left, e1.bottom, e1.right, ring.bottom - 0.5), "Metal4", "Metal5")
    block.draw("Metal5", box(e1.left, cex["bottom"].top - 1.0, e1.right, ring.bottom - 0.5))
    plate = cex["bottom"]
    if plate.right < e1.left + 1.0:
        block.draw("Metal5", box(plate.right - 2.0, plate.top - 1.0, e1.right, plate.top + 1.0))

    # run the pin down on Metal4 and Metal5, tied at both ends
    # Keep it under 30 um wide, because wider Metal4 and Metal5 need slits.
    pin_right = min(plate.right - 0.6, plate.left + 0.6 + 25.0)
    pin = block.draw("Metal5", box(plate.left + 0.6, 0, pin_right, plate.bottom + 1.0))
    block.draw("Metal4", box(pin.left, pin.bottom, pin.right, cex["bottom"].bottom))
    block.stack(box(pin.left, pin.bottom, pin.right, pin.bottom + 4.0), "Metal4", "Metal5")
    block.stack(box(pin.left, cex["bottom"].bottom - 4.0, pin.right, cex["bottom"].bottom), "Metal4", "Metal5")
    label(block.top, "Metal5", "e1", pin.center().x, 1.0)

    # place Cf1 above the row's left end: b1 on top, gf below
    cf1 = block.caps("cf1", cin["bottom"].right + 4.0, ring.top + 3.5)
    block.draw("TopMetal1", box(post.left, post.bottom, post.right, cf1["top"].bottom + 3.0))
    return {"cin": cin, "cex": cex, "cf1": cf1, "post": post}


# Balance caps

def balance(block, row, feeds):
    """Cc between x and b2, Cf2 from ff to b2 and Cl from b2 to vss, in a column at the row's right end.

    Each unit keeps its width and grows downwards with its length: Cc from a fixed top edge, then the b2
    post, Cf2 beside the post and Cl below both, so that no size moves a unit into its neighbour.
    """
    ring, y = row["ring"], block.plan.row_at[1]
    right = ring.right

    # place Cc with x on top, its top edge fixed; its bottom plate is b2
    length = block.sizes["cmim"]["cc"][1]
    cc = block.caps("cc", right + 8.0, y + CC_TOP - length)
    stack = box(right + 1.5, y + 4.5, right + 4.0, y + 7.0)
    block.stack(stack, "Metal2", "TopMetal1")
    block.draw("TopMetal1", box(stack.left, stack.bottom, cc["top"].left + 2.0, stack.top))

    # drop b2 from the bus to a post below Cc, and join Cc's bottom plate to it
    # A Cc shorter than the first cut's leaves the post where that Cc put it, because a higher post would
    # lift ff beside Cf2 into the TopMetal1 lane that takes sf down to Csf.
    top = cc["bottom"].bottom - max(0.0, BASE_CC_LENGTH - length) - 1.2
    post = box(right + 8.0, top - 2.0, right + 11.0, top)
    block.stack(post, "Metal3", "TopMetal1")
    block.draw("Metal5", box(post.left, post.bottom, post.right, cc["bottom"].bottom + 1.0))
    bus = box(right + 8.0, y + B2_POST[0], right + 11.0, y + B2_POST[1])
    for layer in ("Metal3", "Metal4"):
        block.draw(layer, box(post.left, min(post.bottom, bus.bottom), post.right, max(post.top, bus.top)))

    # place Cf2 beside the post, its top at the post's top, and lift ff to Metal4 beside it
    length = block.sizes["cmim"]["cf2"][1]
    cf2 = block.caps("cf2", right + 14.0, post.top - length)
    block.draw("Metal5", box(post.right - 0.5, post.bottom, cf2["bottom"].left + 0.5, post.top))
    lift_left = max(right + 20.0 + block.plan.lane_shift, cf2["bottom"].right + 1.4)
    lift = box(lift_left, post.bottom, lift_left + 3.0, post.top)
    block.stack(lift, "Metal4", "TopMetal1")
    # start the join inside a narrow top plate, where a short overlap would leave a sliver under TM1.a
    join = cf2["top"].right - 1.0 if cf2["top"].width() >= 3.0 else cf2["top"].left
    block.draw("TopMetal1", box(join, lift.bottom, lift.right, lift.top))

    # place Cl below the post and Cf2, and run its top plate up to the post
    length = block.sizes["cmim"]["cl"][1]
    cl_top = min(post.bottom, cf2["bottom"].bottom) - 2.0
    cl = block.caps("cl", right + 8.0, cl_top - 0.6 - length)
    block.draw("TopMetal1", box(post.left, cl["top"].top - 2.0, post.right, post.top))

    # tie Cl's bottom plate to the row's ring: down the ring's edge to a height within Cl, then across
    corner = box(ring.right - RING, ring.bottom, ring.right, ring.bottom + RING)
    block.stack(corner, "Metal1", "Metal5")
    plate = cl["bottom"]
    level = min(max(corner.bottom, plate.bottom + 0.5), plate.top - 1.5)
    block.draw("Metal5", box(corner.left, min(level, corner.bottom), corner.right, max(level + RING, corner.top)))
    block.draw("Metal5", box(corner.left, level, plate.left + 1.0, level + RING))
    feeds.update({"cc": cc, "cl": cl, "cf2": cf2, "b2": post, "ff": lift})


# Bias

def bias(block, row, feeds, frame):
    """The replica QR with RR, the base feeds RB1 and RB2, and Cvb, on a vb bus above the vss rail."""
    values, ring = block.sizes["rppd"], row["ring"]

    # place RB1 between Cin and Cex, its upper end just below the b1 post
    post = feeds["post"]
    (low, high), _ = block.resistor(values["rb"], post.left - 6.0, post.bottom - 25.0)
    vb = block.draw("Metal2", box(low.left - 0.75, block.plan.vb_bus[0], block.plan.vb_spine[1], block.plan.vb_bus[1]))

    def to_vb(end, left=None, right=None):
        """Run a resistor's lower end down to the vb bus."""
        left = end.left if left is None else left
        right = end.right if right is None else right
        block.draw("Metal1", box(left, vb.bottom, right, end.top))
        block.stack(box(left, vb.bottom, right, vb.top), "Metal1", "Metal2")

    # join RB1's upper end to the post and take its lower end down to vb on Metal3
    rise = block.draw("Metal1", box(high.left - 0.75, high.bottom, high.right + 0.75, post.bottom + 1.5))
    block.stack(box(rise.left, post.bottom, rise.right, rise.top), "Metal1", "Metal3")
    block.draw("Metal3", box(rise.left, post.bottom, post.left + 0.5, rise.top))
    pad = block.draw("Metal1", box(low.left - 0.75, low.bottom - 1.5, low.right + 0.75, low.top))
    block.stack(box(pad.left, pad.bottom, pad.right, pad.bottom + 1.5), "Metal1", "Metal3")
    block.draw("Metal3", box(pad.left, vb.bottom, pad.right, pad.bottom + 1.5))
    block.stack(box(pad.left, vb.bottom, pad.right, vb.top), "Metal2", "Metal3")

    # feed b2 from RB2, beside the row's right end
    (low, high), _ = block.resistor(values["rb2"], ring.right + 2.8, 16.0)
    to_vb(low, low.left - 0.2, low.right + 0.2)
    rise = block.draw("Metal1", box(high.left - 0.2, high.bottom, high.right + 0.2, high.top + 1.2))
    block.stack(box(rise.left, rise.top - 1.0, rise.right, rise.top), "Metal1", "Metal3")
    block.draw("Metal3", box(rise.left, rise.top - 1.0, rise.right, row["b2"].top))

    # place the replica in its own ring
    nx = int(block.sizes["hbt"]["replica_nx"])
    replica = block.npn(nx, *block.plan.replica_at)
    outline = replica["outline"]
    inner = box(outline.left - 2.0, outline.bottom - 3.2, outline.right + 2.0, outline.top + 3.2)
    tie = guard_ring(block.top, inner, RING)
    block.draw("Metal1", box(tie.left + 2.5, frame["vss"].top, tie.left + 4.5, tie.bottom + RING))

    # tie the emitter to the ring
    block.emitter_to_ring(replica, tie)

    # lift the collector to Metal3 and take it to vb
    collector = replica["c"]
    middle = collector.center().x
    block.draw("Metal1", box(middle - 1.0, collector.bottom, middle + 1.0, inner.top - 0.5))
    block.stack(box(middle - 1.0, inner.top - 1.9, middle + 1.0, inner.top - 0.5), "Metal1", "Metal3")
    drop = block.plan.rr_at[0] + 4.5
    block.draw("Metal3", box(middle - 1.0, inner.top - 1.9, drop + 1.5, inner.top - 0.5))
    block.draw("Metal3", box(drop, vb.bottom, drop + 1.5, inner.top - 0.5))
    block.stack(box(drop, vb.bottom, drop + 1.5, vb.top), "Metal2", "Metal3")

    # place RR beside the replica: vb at its first end, vbr at its second
    (first, second), _ = block.resistor(values["rr"], *block.plan.rr_at)
    ends = sorted((first, second), key=lambda one: one.left)
    to_vb(ends[0], ends[0].left - 0.2, ends[0].right + 0.2)
    base = replica["b"]
    feed = block.draw("Metal1", box(base.left, inner.bottom + 0.5, base.left + 0.875, base.top))
    block.stack(box(feed.left, inner.bottom + 0.5, feed.right, inner.bottom + 1.5), "Metal1", "Metal2")
    level = box(feed.left, 19.0, ends[1].right + 0.2, 20.0)
    block.draw("Metal2", box(feed.left, level.bottom, feed.right, inner.bottom + 1.5))
    block.draw("Metal2", level)
    block.draw("Metal1", box(ends[1].left - 0.2, vb.top + 1.2, ends[1].right + 0.2, ends[1].top))
    block.stack(box(ends[1].left - 0.2, vb.top + 1.2, ends[1].right + 0.2, vb.top + 2.3), "Metal1", "Metal2")
    block.draw("Metal2", box(ends[1].left - 0.2, vb.top + 1.2, ends[1].right + 0.2, level.top))

    # place Cvb: vb on top, its bottom plate on the vss rail, and bring iref in below
    cvb = block.caps("cvb", *block.plan.cvb_at)
    lift = box(block.plan.cvb_at[0] + 5.0, vb.bottom - 1.0, block.plan.cvb_at[0] + 9.0, vb.top + 1.0)
    block.stack(lift, "Metal2", "TopMetal1")
    block.draw("TopMetal1", box(lift.left, lift.bottom, lift.right, cvb["top"].bottom + 2.0))
    pin = block.draw("Metal4", box(lift.left, 0, lift.right, lift.top))
    label(block.top, "Metal4", "iref", pin.center().x, 1.0)
    sink_left = max(cvb["bottom"].right - 15.6, lift.right + 1.5)
    sink = box(sink_left, frame["vss"].bottom, max(sink_left + 3.0, cvb["bottom"].right - 5.6), frame["vss"].top)
    block.stack(sink, "Metal3", "Metal5")
    block.draw("Metal5", box(sink.left, sink.bottom, sink.right, cvb["bottom"].bottom + 1.0))

    # tie the row's ring to the vss rail
    # keep the strap's vias clear of the Q2 emitter drops that land on the same side of the ring
    left = drop + 3.0
    for _, _, emitter in sorted(row["drops"]["B"], key=lambda stub: stub[2].left):
        if emitter.left - 0.8 < left + 4.0 and emitter.right + 0.8 > left:
            left = emitter.right + 0.8
    strap = box(left, ring.bottom, left + 4.0, ring.bottom + RING)
    block.stack(strap, "Metal1", "Metal4")
    block.draw("Metal4", box(strap.left, frame["vss"].bottom, strap.right, strap.top))
    block.stack(box(strap.left, frame["vss"].bottom, strap.right, frame["vss"].top), "Metal3", "Metal4")
    feeds["vb"] = vb


# Feedforward

def feedforward(block, feeds, frame):
    """Mf and its sink QT in one ring above the row's right end, with RD, RF, RGF and RBT around them."""
    values = block.sizes["rppd"]

    # place QT and Mf in their own ring
    sink = block.npn(int(block.sizes["hbt"]["sink_nx"]), *block.plan.sink_at)
    mf = block.nmos(block.sizes["feedforward"], *block.plan.mf_at)
    outline = sink["outline"]
    inner = box(outline.left - 1.5, outline.bottom - 3.5, mf["active"].right + 4.5, mf["drain"].top + 1.0)
    ring = guard_ring(block.top, inner, RING)
    column = box(ring.left + 0.5, ring.top - RING, ring.left + 2.5, frame["outer"].top)
    block.draw("Metal2", box(column.left, ring.top - RING, column.right, frame["outer"].top - 0.2))
    block.stack(box(column.left, ring.top - RING, column.right, ring.top), "Metal1", "Metal2")
    block.stack(box(column.left, frame["outer"].top - EDGE, column.right, frame["outer"].top - 0.2), "Metal1", "Metal2")

    # tie QT's emitter to the ring
    block.emitter_to_ring(sink, ring)

    # join QT's collector to Mf's source and lift sf to TopMetal1
    collector = sink["c"]
    middle = collector.center().x
    block.draw("Metal1", box(middle - 1.0, collector.bottom, middle + 1.0, inner.top - 0.3))
    block.stack(box(middle - 1.0, inner.top - 1.3, middle + 1.0, inner.top - 0.3), "Metal1", "Metal2")
    source = mf["source"]
    block.draw("Metal2", box(middle - 1.0, inner.top - 1.3, source.left - 1.5, inner.top - 0.3))
    block.draw("Metal2", box(source.left - 3.0, source.bottom, source.left - 1.5, inner.top - 0.3))
    block.draw("Metal2", box(source.left - 3.0, source.bottom, source.right, source.top))
    sf = box(middle - 4.5, inner.top - 2.6, middle - 1.3, inner.top - 0.3)
    block.draw("Metal2", box(sf.left, sf.bottom, middle, sf.top))
    block.stack(sf, "Metal2", "TopMetal1")
    landing = feeds["csf"]["top"]
    block.draw("TopMetal1", box(sf.left, ring.top + 1.0, block.plan.sf_lane[1], ring.top + 3.0))
    block.draw("TopMetal1", box(sf.left, sf.bottom, sf.right, ring.top + 3.0))
    block.draw("TopMetal1", box(block.plan.sf_lane[0], landing.top - 4.3, block.plan.sf_lane[1], ring.top + 3.0))
    block.draw("TopMetal1", box(block.plan.sf_lane[0], landing.top - 4.3, landing.left + 2.0, landing.top - 0.8))

    # bring bt from RBT to QT's base on Metal3
    base = sink["b"]
    feed = block.draw("Metal1", box(base.left, inner.bottom + 0.4, base.left + 0.875, base.top))
    block.stack(box(feed.left, inner.bottom + 0.4, feed.right, inner.bottom + 1.4), "Metal1", "Metal3")
    (first, second), _ = block.resistor(values["rbt"], ring.right + 2.0, ring.bottom + 1.5)
    ends = sorted((first, second), key=lambda one: one.left)
    block.draw("Metal1", box(ends[1].left, ring.bottom - 1.5, ends[1].right, ends[1].top))
    bt = block.draw("Metal1", box(ends[1].left, ring.bottom - 1.5, ends[1].right + 1.5, ring.bottom - 0.3))
    post = box(ends[1].right + 0.2, bt.bottom, bt.right, bt.top)
    block.stack(post, "Metal1", "Metal3")
    block.draw("Metal3", box(post.left, post.bottom, post.right, inner.bottom + 1.4))
    block.draw("Metal3", box(feed.left, inner.bottom + 0.4, post.right, inner.bottom + 1.4))

    # take RBT's other end to the vb spine
    block.draw("Metal1", box(ends[0].left, ring.bottom - 3.2, ends[0].right, ends[0].top))
    pad = block.draw("Metal1", box(ends[0].left - 1.5, ring.bottom - 3.2, ends[0].right, ring.bottom - 2.0))
    block.stack(box(pad.left, pad.bottom, ends[0].left - 0.2, pad.top), "Metal1", "Metal3")
    spine = box(block.plan.vb_spine[0], feeds["vb"].bottom, block.plan.vb_spine[1], pad.top)
    block.draw("Metal3", box(pad.left, pad.bottom, spine.right, pad.top))
    block.draw("Metal3", spine)
    block.stack(box(spine.left, feeds["vb"].bottom, spine.right, feeds["vb"].top), "Metal2", "Metal3")

    # join the gate to gf on Metal4
    gate, active = mf["gate"], mf["active"]
    pad = block.draw("Metal1", box(active.right + 0.4, active.top - 0.8, active.right + 2.2, gate.top))
    block.draw("Metal1", box(gate.right, gate.bottom, pad.right, gate.top))
    block.stack(box(active.right + 0.45, pad.bottom, pad.right, pad.top), "Metal1", "Metal4")
    block.draw("Metal4", box(active.right + 0.45, pad.bottom, pad.right, block.plan.gf_lane[1]))

    # take gf from Cf1's bottom plate across the cascodes
    cf1 = feeds["cf1"]
    tab = box(cf1["bottom"].right - 4.0, cf1["bottom"].top - 1.0, cf1["bottom"].right, block.plan.gf_lane[1])
    block.draw("Metal5", tab)
    block.stack(box(tab.left, block.plan.gf_lane[0], tab.right, block.plan.gf_lane[1]), "Metal4", "Metal5")
    block.draw("Metal4", box(tab.left, block.plan.gf_lane[0], pad.right, block.plan.gf_lane[1]))

    # place RD and RF above the ring on the drain
    drain = mf["drain"]
    rd_ends, _ = block.resistor(values["rd"], drain.center().x - 5.0, ring.top + 4.0)
    rf_ends, _ = block.resistor(values["rf"], drain.center().x + 5.0, ring.top + 4.0)
    df = box(rd_ends[0].left, ring.top + 1.2, rf_ends[0].right, ring.top + 1.9)
    block.draw("Metal2", df)
    block.draw("Metal2", box(drain.left, drain.bottom, drain.right, df.top))
    for end in (rd_ends[0], rf_ends[0]):
        block.draw("Metal1", box(end.left, df.bottom, end.right, end.top))
        block.stack(box(end.left, df.bottom, end.right, df.top), "Metal1", "Metal2")

    # feed RD from vdd
    high = rd_ends[1]
    rise = block.draw("Metal1", box(high.left, high.bottom, high.right, high.top + 1.2))
    block.stack(box(rise.left, rise.top - 0.9, rise.right, rise.top), "Metal1", "Metal3")
    block.draw("Metal3", box(rise.left, rise.top - 0.9, rise.right, block.plan.vdd_rail[1]))

    # take ff from RF down the Metal4 spine to Cf2
    high = rf_ends[1]
    rise = block.draw("Metal1", box(high.left, high.bottom, high.right, high.top + 1.2))
    block.stack(box(rise.left, rise.top - 0.9, rise.right, rise.top), "Metal1", "Metal4")
    lift = feeds["ff"]
    block.draw("Metal4", box(rise.left, rise.top - 0.9, lift.right - 0.5, rise.top))
    block.draw("Metal4", box(lift.left + 0.5, lift.bottom, lift.right - 0.5, rise.top))

    # place RGF turned over, its ends up by the vdd rail
    (first, second), _ = block.resistor(values["rgf"], *block.plan.rgf_at, turn=180)
    ends = sorted((first, second), key=lambda one: one.left)
    x, y = block.plan.rgf_at
    supply = block.draw("Metal1", box(ends[1].left, ends[1].bottom, ends[1].right, y + 4.2))
    block.stack(box(supply.left - 0.3, y + 3.0, supply.right + 0.3, y + 4.2), "Metal1", "Metal3")
    block.draw("Metal3", box(supply.left - 0.3, y + 3.0, supply.right + 0.3, block.plan.vdd_rail[1]))
    block.draw("Metal1", box(ends[0].left, ends[0].bottom, ends[0].right, y + 1.6))
    block.draw("Metal1", box(x - 5.0, y + 0.6, ends[0].right, y + 1.6))
    block.stack(box(x - 5.0, y + 0.4, x - 3.0, y + 1.8), "Metal1", "Metal4")
    block.draw("Metal4", box(x - 5.0, block.plan.gf_lane[0], x - 3.0, y + 1.8))


# Decoupling

def decoupling(block, frame):
    """Cdec across the rails at the top right, and Csf below it with sf on top."""
    cdec = block.caps("cdec", *block.plan.cdec_at, columns=2)
    for left in (cdec["top"].left + 10.0, cdec["top"].right - 20.0):
        lift = box(left, block.plan.vdd_rail[0] + 0.3, left + 10.0, block.plan.vdd_rail[1] - 0.3)
        block.stack(lift, "Metal4", "TopMetal1")
        block.draw("TopMetal1", box(lift.left, cdec["top"].top - 2.0, lift.right, lift.top))
    edge = box(block.plan.width - EDGE + 0.2, cdec["bottom"].bottom + 12.0, block.plan.width - 0.2, cdec["bottom"].bottom + 42.0)
    block.stack(edge, "Metal1", "Metal5")
    block.draw("Metal5", box(cdec["bottom"].right - 1.0, edge.bottom, edge.right, edge.top))

    # place Csf and tie its bottom plate down to the vss rail
    csf = block.caps("csf", *block.plan.csf_at, columns=2)
    for left in (csf["bottom"].left + 5.0, csf["bottom"].right - 15.0):
        drop = box(left, frame["vss"].bottom, left + 10.0, frame["vss"].top)
        block.stack(drop, "Metal3", "Metal5")
        block.draw("Metal5", box(drop.left, drop.bottom, drop.right, csf["bottom"].bottom + 1.0))
    return csf


if __name__ == "__main__":
    main()
