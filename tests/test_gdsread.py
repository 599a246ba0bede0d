# GDS reading tests

import gc
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import gdsread  # noqa: E402
from gdsread import RuleInputError  # noqa: E402

METAL1, METAL2, ACTIV = (8, 0), (10, 0), (1, 0)
NEEDED = ["Metal1.drawing", "Metal2.drawing"]


def draw(path, shapes, name="case"):
    """Write a GDS of one cell from (layer, left, bottom, right, top) rows in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for number, left, bottom, right, top in shapes:
        cell.shapes(layout.layer(*number)).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def test_flat_region_outlives_its_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    index = layout.layer(*METAL1)
    cell.shapes(index).insert(db.DBox(0, 0, 2, 3))
    region = gdsread.flat_region(cell, index).merged()

    # drop the layout and collect it
    del cell, layout, index
    gc.collect()
    print(f"one box after the layout is freed: {region.count()} polygon, {region.area()} dbu2")
    assert region.count() == 1
    assert region.area() == 2000 * 3000


def test_single_shape_layer_reads_back_after_load(tmp_path):
    path = draw(tmp_path / "one.gds", [(METAL1, 0, 0, 2, 3), (METAL2, 0, 0, 1, 1), (METAL2, 4, 0, 5, 2)])
    regions, dbu, name = gdsread.load(path, needed=NEEDED)
    gc.collect()
    print(f"{name}: Metal1 {regions['Metal1'].area()} dbu2, Metal2 {regions['Metal2'].area()} dbu2")
    assert (name, dbu) == ("case", 0.001)
    assert regions["Metal1"].count() == 1 and regions["Metal1"].area() == 6_000_000
    assert regions["Metal2"].count() == 2 and regions["Metal2"].area() == 3_000_000


def test_absent_layer_is_an_empty_region(tmp_path):
    path = draw(tmp_path / "metal1.gds", [(METAL1, 0, 0, 1, 1)])
    regions, _, _ = gdsread.load(path, needed=NEEDED)
    assert regions["Metal2"].is_empty() and regions["Metal1"].area() == 1_000_000


# inputs that must fail
def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("gnss_lna")
    layout.create_cell("other").shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "empty_cell.gds"
    layout.write(str(path))
    with pytest.raises(RuleInputError, match="cell gnss_lna of .* is empty, so there is nothing to judge"):
        gdsread.load(path, "gnss_lna", needed=NEEDED)


def test_cell_without_the_needed_layers_fails(tmp_path):
    path = draw(tmp_path / "activ.gds", [(ACTIV, 0, 0, 1, 1)])
    with pytest.raises(RuleInputError, match="draws nothing on Metal1.drawing, Metal2.drawing"):
        gdsread.load(path, needed=NEEDED)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuleInputError, match="does not exist"):
        gdsread.load(tmp_path / "absent.gds", needed=NEEDED)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n" * 20)
    with pytest.raises(RuleInputError, match="not a readable GDS"):
        gdsread.load(path, needed=NEEDED)
