# Layout primitive tests

import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import primitives  # noqa: E402



def region(cell, layer):
    index = cell.layout().layer(*primitives.LAYERS[layer])
    return db.Region(cell.begin_shapes_rec(index)).merged()


LAYOUTS = []  # a cell is only valid while its layout lives


def blank(name):
    layout = db.Layout()
    layout.dbu = 0.001
    LAYOUTS.append(layout)
    return layout.create_cell(name)


def nm(one):
    return one.to_itype(0.001)


# Guard ring

def test_guard_ring_is_closed():
    cell = blank("ring")
    inner = db.DBox(0, 0, 20, 10)
    outer = primitives.guard_ring(cell, inner, 1.0)
    assert outer == db.DBox(-1, -1, 21, 11)

    # compare each layer with the ideal ring
    ideal = db.Region(nm(outer)) - db.Region(nm(inner))
    for layer in ("Activ", "Metal1"):
        drawn = region(cell, layer)
        assert drawn.count() == 1, f"{layer} falls into pieces"
        assert (drawn ^ ideal).is_empty(), f"{layer} is not the ring asked for"


def test_guard_ring_contacts_and_implant():
    cell = blank("ring")
    inner = db.DBox(0, 0, 30, 12)
    primitives.guard_ring(cell, inner, 1.2)
    active, metal, contacts, implant = (region(cell, layer) for layer in ("Activ", "Metal1", "Cont", "pSD"))

    # every contact sits in the tie, and the implant covers it
    assert not contacts.is_empty()
    assert (contacts - active).is_empty()
    assert (contacts - metal).is_empty()
    assert (active - implant).is_empty()

    # each side is contacted along its length
    sides = [db.DBox(-1.2, 2, 0, 10), db.DBox(30, 2, 31.2, 10), db.DBox(2, -1.2, 28, 0), db.DBox(2, 12, 28, 13.2)]
    for side in sides:
        assert contacts.interacting(db.Region(nm(side))).count() >= 10


def test_guard_ring_too_thin_is_refused():
    with pytest.raises(ValueError):
        primitives.guard_ring(blank("ring"), db.DBox(0, 0, 10, 10), 0.3)


# Common-centroid row

@pytest.mark.parametrize("sequence", ["D A A B B A A D", "DAABBAAD", "D A B A D", "A B B A"])
def test_balanced_rows_are_accepted(sequence):
    letters = primitives.check_sequence(sequence)
    assert "".join(letters) == sequence.replace(" ", "")


@pytest.mark.parametrize("first, second, sequence", [
    (4, 2, "D A A B B A A D"),
    (3, 2, "D A B A B A D"),
    (5, 2, "D A A B A B A A D"),
    (4, 1, "D A A B A A D"),
    (4, 3, "D A A B B B A A D"),
    (1, 2, "D B A B D"),
])
def test_generated_rows_are_balanced(first, second, sequence):
    assert primitives.centroid_sequence(first, second) == sequence
    letters = primitives.check_sequence(sequence)
    assert letters.count("A") == first and letters.count("B") == second


@pytest.mark.parametrize("first, second", [(3, 1), (1, 1), (0, 2), (2, 0)])
def test_rows_without_a_common_centroid_are_refused(first, second):
    with pytest.raises(ValueError):
        primitives.centroid_sequence(first, second)


@pytest.mark.parametrize("sequence, reason", [
    ("D A B B A A D", "centroid"),
    ("A A B", "centroid"),
    ("D A A C C A A D", "unknown"),
    ("D A A X B B A A D", "unknown"),
    ("", "empty"),
])
def test_bad_rows_are_refused(sequence, reason):
    with pytest.raises(ValueError, match=reason):
        primitives.check_sequence(sequence)


@pytest.fixture(scope="module")
def row():
    layout = primitives.new_layout()
    top = layout.create_cell("row")
    unit = primitives.pcell(layout, "npn13G2", Nx=3)
    placed = primitives.centroid_row(top, unit, "D A A B B A A D", 10.4, 5.0, 2.0)
    LAYOUTS.append(layout)
    return top, unit, placed


def test_row_has_the_order_and_pitch(row):
    top, unit, placed = row
    assert "".join(one.letter for one in placed) == "DAABBAAD"
    assert [one.x for one in placed] == pytest.approx([5.0 + 10.4 * index for index in range(8)])

    # every unit is one instance of the same cell
    instances = list(top.each_inst())
    assert len(instances) == 8
    assert {instance.cell_index for instance in instances} == {unit.cell_index()}


def test_row_centroids_coincide(row):
    _, _, placed = row
    centre = (placed[0].x + placed[-1].x) / 2
    for letter in "AB":
        spots = [one.x for one in placed if one.letter == letter]
        assert sum(spots) / len(spots) == pytest.approx(centre)


def test_dummy_terminals_are_tied(row):
    top, unit, placed = row
    ends = primitives.npn_terminals(unit)
    metal1 = region(top, "Metal1")
    for one in placed:
        if one.letter != "D":
            assert one.tie is None
            continue

        # the bar must hold the collector, the base and an emitter pad on one piece of Metal1
        held = metal1.interacting(db.Region(nm(one.tie)))
        assert held.count() == 1
        pads = ends["pads"][:1] if one.index == 0 else ends["pads"][-1:]
        for strip in (ends["c"], ends["b"], *pads):
            spot = db.Region(nm(strip.moved(db.DVector(one.x, one.y)).enlarged(-0.05, -0.05)))
            assert (spot - held).is_empty()


def test_active_units_are_left_apart(row):
    top, unit, placed = row
    ends = primitives.npn_terminals(unit)
    metal1 = region(top, "Metal1")
    for one in placed:
        if one.letter == "D":
            continue
        shift = db.DVector(one.x, one.y)
        collector = metal1.interacting(db.Region(nm(ends["c"].moved(shift))))
        base = metal1.interacting(db.Region(nm(ends["b"].moved(shift))))
        assert (collector & base).is_empty()


def test_row_refuses_overlapping_units():
    layout = primitives.new_layout()
    top = layout.create_cell("row")
    unit = primitives.pcell(layout, "npn13G2", Nx=3)
    with pytest.raises(ValueError, match="pitch"):
        primitives.centroid_row(top, unit, "D A B A D", 6.0)


# Vias

def test_via_stack_fills_each_level():
    cell = blank("stack")
    area = db.DBox(0, 0, 2.0, 1.5)
    primitives.via_stack(cell, area, "Metal1", "Metal4")
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4"):
        assert (region(cell, layer) ^ db.Region(nm(area))).is_empty()
    for cut in primitives.CUTS[:3]:
        cuts = region(cell, cut.layer)
        assert cuts.count() >= 4
        assert (cuts - db.Region(nm(area.enlarged(-cut.below, -cut.below)))).is_empty()
    assert region(cell, "Via4").is_empty()


def test_via_stack_refuses_a_box_too_small():
    with pytest.raises(ValueError):
        primitives.via_stack(blank("stack"), db.DBox(0, 0, 0.2, 0.2), "Metal1", "Metal2")
