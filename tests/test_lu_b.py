# LU.b script tests

import math
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lu_b.py"
sys.path.insert(0, str(ROOT / "layout"))

import lu_b  # noqa: E402
import scripts  # noqa: E402

ACTIV, PSD, CONT, NWELL, NSD_BLOCK, EMWIND = (1, 0), (14, 0), (6, 0), (31, 0), (7, 21), (33, 0)


def draw(path, shapes):
    """Write a GDS of one cell from (layer, left, bottom, right, top) rows in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for number, left, bottom, right, top in shapes:
        cell.shapes(layout.layer(*number)).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def tie(left, bottom, right, top):
    middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
    return [
        (ACTIV, left, bottom, right, top),
        (PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2),
        (CONT, middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08),
    ]


def n_plus(left, bottom, right, top):
    return [(ACTIV, left, bottom, right, top)]


def run(path, *extra):
    return scripts.run(SCRIPT, path, *extra)


# a 1 um tie spanning y 0..10, and an N+ box whose far side lies at the given distance
@pytest.mark.parametrize("far, violations", [(19.99, 0), (20.01, 1)])
def test_far_side_just_inside_and_past_the_limit(tmp_path, far, violations):
    path = draw(tmp_path / "side.gds", tie(0, 0, 1, 10) + n_plus(5, 2, 1 + far, 8))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["violations"] == violations
    assert figures["worst_um"] == pytest.approx(far, abs=0.001)


# hand check: a corner 12 um right and 16 um above the tie's corner is sqrt(12^2 + 16^2) = 20 um away
def test_diagonal_distance_matches_hand_calculation(tmp_path):
    path = draw(tmp_path / "diagonal.gds", tie(0, 0, 1, 1) + n_plus(10, 14, 13, 17))
    result, figures = run(path)
    assert figures["worst_um"] == pytest.approx(math.hypot(12, 16), abs=0.001)
    assert figures["violations"] == 0


@pytest.mark.parametrize("top, violations", [(16.99, 0), (17.01, 1)])
def test_diagonal_just_inside_and_past_the_limit(tmp_path, top, violations):
    path = draw(tmp_path / "diagonal.gds", tie(0, 0, 1, 1) + n_plus(10, 14, 13, top))
    _, figures = run(path)
    assert figures["violations"] == violations


# ties at both ends of a 45 um bar leave its middle 22 um from either
def test_farthest_point_inside_a_bar_between_two_ties(tmp_path):
    path = draw(tmp_path / "bar.gds", tie(-1, 0, 0, 4) + tie(45, 0, 46, 4) + n_plus(1, 1, 44, 3))
    _, figures = run(path)
    assert figures["violations"] == 1
    assert figures["worst_um"] == pytest.approx(22.5, abs=0.01)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_two_violations_report_the_worse(tmp_path, order):
    near = n_plus(-26, 0, -25, 1)  # 25 um from the tie's left side
    far = n_plus(31, 0, 32, 1)  # 31 um from its right side
    shapes = tie(0, 0, 1, 1) + (near + far if order == "near_first" else far + near)
    result, figures = run(draw(tmp_path / f"{order}.gds", shapes))
    assert figures["violations"] == 2
    assert figures["worst_um"] == pytest.approx(31.0, abs=0.001)
    assert "(32.000, " in result.stdout


def test_n_plus_in_a_well_and_hbt_base_are_not_n_plus(tmp_path):
    shapes = tie(0, 0, 1, 1) + n_plus(3, 0, 4, 1) + [
        (ACTIV, 40, 0, 41, 1), (NWELL, 39, -1, 42, 2),
        (ACTIV, 60, 0, 61, 1), (NSD_BLOCK, 59.5, -0.5, 61.5, 1.5),
    ]
    result, figures = run(draw(tmp_path / "excluded.gds", shapes))
    assert "lu_b: 1 N+ areas outside a well" in result.stdout
    assert figures["violations"] == 0
    assert figures["worst_um"] == pytest.approx(3.0, abs=0.001)


def test_hbt_emitter_counts_as_n_plus(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(EMWIND, 30, 0, 30.07, 0.9), (NSD_BLOCK, 29, -1, 31, 2), (ACTIV, 29, -1, 31, 2)]
    _, figures = run(draw(tmp_path / "emitter.gds", shapes))
    assert figures["violations"] == 1
    assert figures["worst_um"] == pytest.approx(30.07 - 1, abs=0.001)


def test_uncontacted_or_well_p_plus_is_no_tie(tmp_path):
    shapes = n_plus(0, 0, 1, 1) + [
        (ACTIV, 3, 0, 4, 1), (PSD, 2.8, -0.2, 4.2, 1.2),
        *tie(-4, 0, -3, 1), (NWELL, -5, -1, -2, 2),
    ]
    result, figures = run(draw(tmp_path / "no_tie.gds", shapes))
    assert figures["violations"] == 1
    assert "no contacted substrate tie" in result.stdout
    assert "worst_um" not in figures


# one N+ box and nothing else, a layer of a single shape, which KLayout 0.30.8 read empty once its Layout was freed
def test_lone_n_plus_box_without_a_tie_fails_the_rule(tmp_path):
    result, figures = run(draw(tmp_path / "lone.gds", n_plus(0, 0, 1, 1)))
    assert result.returncode == 0, result.stderr
    assert figures == {"violations": 1}
    assert "no contacted substrate tie" in result.stdout and "without a tie" in result.stdout


# inputs that must fail
def test_no_n_plus_has_nothing_to_judge(tmp_path):
    result, figures = run(draw(tmp_path / "ties_only.gds", tie(0, 0, 1, 1)))
    assert result.returncode == 2
    assert "has no N+ area outside a well, so there is nothing to judge" in result.stderr
    assert not figures


def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("gnss_lna")
    other = layout.create_cell("other")
    for number, left, bottom, right, top in tie(0, 0, 1, 1) + n_plus(3, 0, 4, 1):
        other.shapes(layout.layer(*number)).insert(db.DBox(left, bottom, right, top))
    path = tmp_path / "empty_cell.gds"
    layout.write(str(path))
    result, figures = run(path, "--cell", "gnss_lna")
    assert result.returncode == 2
    assert "cell gnss_lna" in result.stderr and "is empty, so there is nothing to judge" in result.stderr
    assert not figures
    result, figures = run(path, "--cell", "other")
    assert result.returncode == 0 and figures["violations"] == 0


def test_missing_gds_fails(tmp_path):
    result, figures = run(tmp_path / "absent.gds")
    assert result.returncode == 2 and "does not exist" in result.stderr and not figures


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    result, figures = run(path)
    assert result.returncode == 2 and "is empty" in result.stderr and not figures


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n" * 20)
    result, figures = run(path)
    assert result.returncode == 2 and "not a readable" in result.stderr and not figures


def test_unknown_layer_fails(tmp_path):
    path = draw(tmp_path / "unknown.gds", tie(0, 0, 1, 1) + [((999, 0), 0, 0, 1, 1)])
    result, figures = run(path)
    assert result.returncode == 2 and "999/0" in result.stderr and not figures


def test_garbled_layer_map_fails(tmp_path):
    layers = tmp_path / "garbled.lyp"
    layers.write_text("<layer-properties><properties>broken")
    result, figures = run(draw(tmp_path / "case.gds", tie(0, 0, 1, 1)), "--layers", str(layers))
    assert result.returncode == 2 and "can't be parsed" in result.stderr and not figures


def test_layer_map_without_activ_fails(tmp_path):
    layers = tmp_path / "short.lyp"
    layers.write_text(
        "<layer-properties><properties><name>pSD.drawing</name><source>14/0@1</source></properties></layer-properties>"
    )
    result, figures = run(draw(tmp_path / "case.gds", tie(0, 0, 1, 1)), "--layers", str(layers))
    assert result.returncode == 2 and "lacks Activ.drawing" in result.stderr and not figures


def test_missing_layer_map_fails(tmp_path):
    result, _ = run(draw(tmp_path / "case.gds", tie(0, 0, 1, 1)), "--layers", str(tmp_path / "absent.lyp"))
    assert result.returncode == 2 and "does not exist" in result.stderr


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    result, _ = run(path)
    assert result.returncode == 2 and "2 top cells" in result.stderr
    result, figures = run(path, "--cell", "two")
    assert result.returncode == 0 and figures["violations"] == 1


def test_sampling_reaches_every_corner_of_an_l_shape():
    polygon = db.Polygon([db.Point(0, 0), db.Point(3000, 0), db.Point(3000, 1000), db.Point(1000, 1000),
                          db.Point(1000, 3000), db.Point(0, 3000)])
    points = lu_b.samples(polygon, 0.1, 0.001)
    assert points[:, 0].max() == pytest.approx(3.0) and points[:, 1].max() == pytest.approx(3.0)
    assert not any(x > 1.0001 and y > 1.0001 for x, y in points)


def test_netlist_must_define_the_cell(tmp_path):
    path = draw(tmp_path / "case.gds", tie(0, 0, 1, 1) + n_plus(3, 0, 4, 1))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt case a b\n.ends\n")
    result, figures = run(path, "--netlist", str(netlist))
    assert result.returncode == 0 and figures["violations"] == 0
    netlist.write_text("* extracted\n.subckt other a b\n.ends\n")
    result, figures = run(path, "--netlist", str(netlist))
    assert result.returncode == 2 and "no subcircuit case" in result.stderr and not figures
    result, figures = run(path, "--netlist", str(tmp_path / "absent.spice"))
    assert result.returncode == 2 and "does not exist" in result.stderr and not figures
