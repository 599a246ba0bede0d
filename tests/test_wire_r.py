# Wiring resistance script tests

import json
import sys
from pathlib import Path

import numpy as np
import pytest

import klayout.db as db

import scripts

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "wire_r.py"
sys.path.insert(0, str(ROOT / "layout"))

import wire_r  # noqa: E402
from gdsread import RuleInputError  # noqa: E402

METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal1": (126, 0)}
CUT = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0)}
TEXT = (63, 0)
SHEET = {"Metal1": 0.110, "Metal2": 0.088}


def draw(path, shapes, labels, units):
    """Write a GDS of cell case from (layer, box) shapes and (layer, text, x, y) labels, with one npn13G2 cell
    placed at each (x, y) of units. The npn13G2 cell holds the given (metal, box, letter) pins."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for number, box in shapes:
        top.shapes(layout.layer(*number)).insert(db.DBox(*box))
    for metal, text, x, y in labels:
        number, _ = METAL[metal]
        top.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))
    for pins, x, y in units:
        device = layout.create_cell("npn13G2")
        for metal, box, letter in pins:
            number, _ = METAL[metal]
            piece = db.DBox(*box)
            device.shapes(layout.layer(number, 0)).insert(piece)
            device.shapes(layout.layer(number, 2)).insert(piece)
            device.shapes(layout.layer(*TEXT)).insert(db.DText(letter, piece.center().x, piece.center().y))
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def cuts(layer, left, bottom, columns, rows, size=0.19, space=0.29):
    pitch = size + space
    boxes = []
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            boxes.append((CUT[layer], (x, y, x + size, y + size)))
    return boxes


def run(path, *extra):
    return scripts.run(SCRIPT, path, *extra)


def strip_case(path, metal, length, width=1.0):
    """A strip of length x width um with the label at its left end and a unit's pin of 1 um just past its right end."""
    letter = "E" if metal == "Metal2" else "B"
    shapes = [(METAL[metal], (0, 0, length, width))]
    pins = [(metal, (0, 0, 1.0, width), letter)]
    return draw(path, shapes, [(metal, "n", 0, width / 2)], [(pins, length, 0)])


# squares times the sheet, within the point label's spreading on a 1 um2 mesh
@pytest.mark.parametrize("metal, length", [("Metal1", 10), ("Metal1", 40), ("Metal2", 25)])
def test_strip_of_known_squares(tmp_path, metal, length):
    result, figures = run(strip_case(tmp_path / "strip.gds", metal, length), "--nets", "n")
    assert result.returncode == 0, result.stderr
    expected = SHEET[metal] * length
    assert figures["r_n_1_ohm"] == pytest.approx(expected, rel=0.02)
    assert figures["r_n_1_ohm"] >= expected * 0.999


def test_half_the_width_doubles_the_resistance(tmp_path):
    _, wide = run(strip_case(tmp_path / "wide.gds", "Metal1", 20, 1.0), "--nets", "n")
    _, narrow = run(strip_case(tmp_path / "narrow.gds", "Metal1", 20, 0.5), "--nets", "n")
    assert narrow["r_n_1_ohm"] / wide["r_n_1_ohm"] == pytest.approx(2.0, rel=0.02)


def stack_case(path):
    """A 2 um Metal1 pin under pads of every metal up to TopMetal1, with 2 x 2 cuts of Via1 to Via4, one TopVia1
    and the label on TopMetal1 over that cut."""
    shapes = [(METAL[metal], (0, 0, 2, 2)) for metal in METAL if metal != "Metal1"]
    for layer in ("Via1", "Via2", "Via3", "Via4"):
        shapes += cuts(layer, 0.66, 0.66, 2, 2)
    shapes += [(CUT["TopVia1"], (0.79, 0.79, 1.21, 1.21))]
    return draw(path, shapes, [("TopMetal1", "n", 1.0, 1.0)], [([("Metal1", (0, 0, 2, 2), "B")], 0, 0)])


# four levels of 4 cuts and one TopVia1, at the nominal and the high values
@pytest.mark.parametrize("values, expected", [("nominal", 4 * 9.0 / 4 + 2.2), ("high", 4 * 20.0 / 4 + 4.0)])
def test_via_stack(tmp_path, values, expected):
    result, figures = run(stack_case(tmp_path / "stack.gds"), "--nets", "n", "--values", values)
    assert result.returncode == 0, result.stderr
    assert figures["r_n_1_ohm"] == pytest.approx(expected, rel=0.01)


def test_temperature_scales_the_sheets_and_not_the_vias(tmp_path):
    _, cold = run(strip_case(tmp_path / "strip.gds", "Metal1", 20), "--nets", "n", "--temp", "26.85")
    _, hot = run(strip_case(tmp_path / "strip.gds", "Metal1", 20), "--nets", "n", "--temp", "85")
    assert hot["r_n_1_ohm"] / cold["r_n_1_ohm"] == pytest.approx(1 + 3400e-6 * (85 - 26.85), rel=1e-3)
    _, stack = run(stack_case(tmp_path / "stack.gds"), "--nets", "n", "--temp", "85")
    assert stack["r_n_1_ohm"] == pytest.approx(11.2, rel=0.01)


def loop_case(path, paths):
    """Strips of the given (width, length) from a 5 um bar that holds the label to a 1 um pin bar, spaced 3 um apart."""
    length = paths[0][1]
    height = 3.0 * len(paths)
    shapes = [(METAL["Metal1"], (-5, 0, 0, height))]
    for index, (width, _) in enumerate(paths):
        shapes.append((METAL["Metal1"], (0, 3.0 * index, length, 3.0 * index + width)))
    pins = [("Metal1", (0, 0, 1.0, height), "B")]
    return draw(path, shapes, [("Metal1", "n", -2.5, height / 2)], [(pins, length, 0)])


# a 40-square and an 80-square strip side by side, against each alone
# The label's bar adds about one square of spreading to every case.
def test_unequal_parallel_paths(tmp_path):
    _, both = run(loop_case(tmp_path / "both.gds", [(1.0, 40), (0.5, 40)]), "--nets", "n")
    _, short = run(loop_case(tmp_path / "short.gds", [(1.0, 40)]), "--nets", "n")
    _, long = run(loop_case(tmp_path / "long.gds", [(0.5, 40)]), "--nets", "n")
    assert short["r_n_1_ohm"] == pytest.approx(0.110 * 40, rel=0.05)
    assert long["r_n_1_ohm"] == pytest.approx(0.110 * 80, rel=0.05)
    parallel = 1 / (1 / short["r_n_1_ohm"] + 1 / long["r_n_1_ohm"])
    assert both["r_n_1_ohm"] == pytest.approx(parallel, rel=0.02)
    assert both["r_n_1_ohm"] == pytest.approx(0.110 * 40 * 80 / 120, rel=0.05)


def two_units_case(path, near_first):
    """A 1 um strip from x = 0 to 20 with the label at x = 5 and a unit's pin just past each end."""
    label_x = 5.0 if near_first else 15.0
    pin = [("Metal1", (0, 0, 1.0, 1.0), "B")]
    return draw(path, [(METAL["Metal1"], (0, 0, 20, 1))], [("Metal1", "n", label_x, 0.5)],
                [(pin, -1.0, 0), (pin, 20.0, 0)])


# units 5 and 15 squares from the label, in both orders, are listed left to right
@pytest.mark.parametrize("near_first", [True, False])
def test_units_at_unequal_distances_in_both_orders(tmp_path, near_first):
    result, figures = run(two_units_case(tmp_path / "two.gds", near_first), "--nets", "n")
    assert result.returncode == 0, result.stderr
    near, far = 0.110 * 5, 0.110 * 15
    left, right = (near, far) if near_first else (far, near)
    assert figures["r_n_1_ohm"] == pytest.approx(left, rel=0.03)
    assert figures["r_n_2_ohm"] == pytest.approx(right, rel=0.03)
    assert figures["r_n_all_ohm"] == pytest.approx(near * far / (near + far), rel=0.03)


def test_json_network_gives_back_each_terminal(tmp_path):
    output = tmp_path / "wire_r.json"
    result, figures = run(two_units_case(tmp_path / "two.gds", True), "--nets", "n", "--json", str(output))
    assert result.returncode == 0, result.stderr
    found = json.loads(output.read_text())
    net = found["nets"]["n"]
    assert [unit["nets"] for unit in found["units"]] == [{"C": None, "B": "n", "E": None}] * 2

    # rebuild the conductance matrix from the resistors and ground the label
    size = len(net["terminals"]) + 1
    conductance = np.zeros((size, size))
    for a, b, ohm in net["network"]:
        for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            conductance[i, j] += sign / ohm
    resistance = np.linalg.inv(conductance[1:, 1:])
    for position, terminal in enumerate(net["terminals"]):
        assert resistance[position, position] == pytest.approx(terminal["ohm"], rel=1e-6)
        assert terminal["ohm"] == pytest.approx(figures[f"r_n_{position + 1}_ohm"], abs=1e-4)


def test_missing_label_fails(tmp_path):
    result, figures = run(strip_case(tmp_path / "strip.gds", "Metal1", 10), "--nets", "b1")
    assert result.returncode == 2
    assert "has no label b1" in result.stderr
    assert not figures


def test_two_labels_fail(tmp_path):
    path = draw(tmp_path / "two.gds", [(METAL["Metal1"], (0, 0, 10, 1))],
                [("Metal1", "n", 0, 0.5), ("Metal1", "n", 5, 0.5)], [([("Metal1", (0, 0, 1, 1), "B")], 10, 0)])
    result, _ = run(path, "--nets", "n")
    assert result.returncode == 2
    assert "2 labels n" in result.stderr


def test_label_off_its_metal_fails(tmp_path):
    path = draw(tmp_path / "off.gds", [(METAL["Metal1"], (0, 0, 10, 1))], [("Metal1", "n", 0, 3.0)],
                [([("Metal1", (0, 0, 1, 1), "B")], 10, 0)])
    result, _ = run(path, "--nets", "n")
    assert result.returncode == 2
    assert "lies on no Metal1 shape" in result.stderr


def test_net_without_a_terminal_fails(tmp_path):
    path = draw(tmp_path / "alone.gds", [(METAL["Metal1"], (0, 0, 10, 1))], [("Metal1", "n", 0, 0.5)],
                [([("Metal1", (0, 0, 1, 1), "B")], 30, 0)])
    result, _ = run(path, "--nets", "n")
    assert result.returncode == 2
    assert "reaches no npn13G2 terminal" in result.stderr


def test_missing_gds_fails(tmp_path):
    result, figures = run(tmp_path / "absent.gds", "--nets", "n")
    assert result.returncode == 2
    assert "does not exist" in result.stderr
    assert not figures


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    result, _ = run(path, "--nets", "n")
    assert result.returncode == 2
    assert "is not a readable GDS" in result.stderr


# the KLayout release that the mesh settings need, on both sides
@pytest.mark.parametrize("version", ["0.30.12", "0.30.13", "0.31.0", "1.0.0-rc1"])
def test_klayout_at_or_past_the_least_release_runs(version):
    print(f"KLayout {version}")
    wire_r.check_klayout(version)


@pytest.mark.parametrize("version", ["0.30.11", "0.30.8", "0.29.12"])
def test_klayout_before_the_least_release_fails(version):
    print(f"KLayout {version}")
    with pytest.raises(RuleInputError, match=f"KLayout {version} is older than 0.30.12"):
        wire_r.check_klayout(version)


@pytest.mark.parametrize("version", ["", "0.30", "thirty", "v0.30.12"])
def test_garbled_klayout_version_fails(version):
    with pytest.raises(RuleInputError, match="can't be read"):
        wire_r.check_klayout(version)
