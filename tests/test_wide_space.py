# Wide-line spacing tests

import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import gdsread  # noqa: E402
import wide_space  # noqa: E402

SCRIPT = ROOT / "layout" / "wide_space.py"
NUMBERS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
MIDDLE = ["Metal2", "Metal3", "Metal4", "Metal5"]
KIT_NAMES = {"Metal1": "M1", "Metal2": "M2", "Metal3": "M3", "Metal4": "M4", "Metal5": "M5"}


def draw(path, boxes, tops=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for layer, box in boxes:
        cells[0].shapes(layout.layer(*NUMBERS.get(layer, layer))).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def check(tmp_path, boxes):
    regions, dbu, _ = wide_space.load(draw(tmp_path / "case.gds", boxes))
    return wide_space.measure(regions, dbu)


def run_script(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, timeout=60)
    print(f"  exit {result.returncode}: {(result.stderr or result.stdout).strip().splitlines()[-1]}")
    return result


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


def beside(layer, width, neighbour, space, run):
    """A line and a neighbour on its right, offset so that they run side by side for exactly run um."""
    wide = (layer, (0, 0, width, run + 2))
    other = (layer, (width + space, 2, width + space + neighbour, run + 4))
    return [wide, other]


# Limits on both sides

# layer, kit rule, wide line width, neighbour width, space, run
SPACE_CASES = (
    [("Metal1", "M1.e", 0.5, 0.2, space, 3) for space in (0.215, 0.225)]
    + [(metal, f"{KIT_NAMES[metal]}.e", 0.5, 0.25, space, 3) for metal in MIDDLE for space in (0.235, 0.245)]
    + [(metal, f"{KIT_NAMES[metal]}.f", 12, 0.3, space, 20)
       for metal in ["Metal1", *MIDDLE] for space in (0.595, 0.605)]
    + [("TopMetal2", "TM2.bR", 6, 3, space, 60) for space in (4.99, 5.01)]
)
WIDTH_CASES = (
    [("Metal1", "M1.e", width, 0.2, 0.2, 3) for width in (0.29, 0.31)]
    + [(metal, f"{KIT_NAMES[metal]}.e", width, 0.25, 0.22, 3) for metal in MIDDLE for width in (0.38, 0.40)]
    + [(metal, f"{KIT_NAMES[metal]}.f", width, 0.3, 0.4, 20)
       for metal in ["Metal1", *MIDDLE] for width in (9.99, 10.01)]
    + [("TopMetal2", "TM2.bR", width, 3, 3, 60) for width in (4.99, 5.01)]
)
RUN_CASES = (
    [("Metal1", "M1.e", 0.5, 0.2, 0.2, run) for run in (0.99, 1.01)]
    + [(metal, f"{KIT_NAMES[metal]}.e", 0.5, 0.25, 0.22, run) for metal in MIDDLE for run in (0.99, 1.01)]
    + [(metal, f"{KIT_NAMES[metal]}.f", 12, 0.3, 0.4, run)
       for metal in ["Metal1", *MIDDLE] for run in (9.99, 10.01)]
    + [("TopMetal2", "TM2.bR", 6, 3, 3, run) for run in (49.99, 50.01)]
)


def rule_of(name):
    return next(rule for rule in wide_space.RULES if rule.name == name)


def expect(tmp_path, layer, name, width, neighbour, space, run):
    rule = rule_of(name)
    violations = check(tmp_path, beside(layer, width, neighbour, space, run))
    fails = width > rule.width and run > rule.run and space < rule.space
    print(f"{name}: width {width}, space {space}, run {run}: {len(violations)} violations")
    if fails:
        assert [(v.rule.name, v.distance) for v in violations] == [(name, round(space, 3))]
        assert violations[0].x == pytest.approx(width + space / 2, abs=0.001)
    else:
        assert violations == []


@pytest.mark.parametrize("layer, name, width, neighbour, space, run", SPACE_CASES)
def test_space_limit(tmp_path, layer, name, width, neighbour, space, run):
    expect(tmp_path, layer, name, width, neighbour, space, run)


@pytest.mark.parametrize("layer, name, width, neighbour, space, run", WIDTH_CASES)
def test_width_limit(tmp_path, layer, name, width, neighbour, space, run):
    expect(tmp_path, layer, name, width, neighbour, space, run)


@pytest.mark.parametrize("layer, name, width, neighbour, space, run", RUN_CASES)
def test_run_limit(tmp_path, layer, name, width, neighbour, space, run):
    expect(tmp_path, layer, name, width, neighbour, space, run)


def test_exact_limits_pass(tmp_path):
    # Check the values that the rule allows, because gnss_lna sits at 0.22 um on Metal1.
    for width, space, run in [(0.5, 0.22, 3), (0.3, 0.2, 3), (0.5, 0.2, 1.0)]:
        print(f"Metal1 width {width}, space {space}, run {run}")
        assert check(tmp_path, beside("Metal1", width, 0.2, space, run)) == []


@pytest.mark.parametrize("layer, width, space", [("Metal1", 0.25, 0.18)]
                         + [(metal, 0.25, 0.21) for metal in MIDDLE] + [("TopMetal2", 4, 2)])
def test_plain_minimum_space_passes(tmp_path, layer, width, space):
    print(f"{layer} narrow lines at {space} um")
    assert check(tmp_path, beside(layer, width, width, space, 60)) == []


# Shapes of one polygon

@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
@pytest.mark.parametrize("arm", [0.5, 0.2])
def test_notch_counts(tmp_path, layer, arm):
    print(f"{layer} notch of 0.2 um beside an arm {arm} um wide")
    boxes = [(layer, (0, 0, 0.5, 3)), (layer, (0.7, 0, 0.7 + arm, 3)), (layer, (0, -0.5, 0.7 + arm, 0))]
    violations = check(tmp_path, boxes)
    assert [(v.layer, v.distance) for v in violations] == [(layer, 0.2)]
    assert violations[0].x == pytest.approx(0.6, abs=0.001)


@pytest.mark.parametrize("shape, boxes", [
    ("tee", [(0, 0, 3, 3), (3, 1.4, 10, 1.6)]),
    ("step", [(0, 0, 3, 0.5), (3, 0, 10, 0.2)]),
    ("cross", [(0, 0, 3, 3), (-2, 1.4, 5, 1.6), (1.4, -2, 1.6, 5)]),
    ("comb", [(0, 0, 3, 3)] + [(3, 0.2 + 0.4 * n, 6, 0.4 + 0.4 * n) for n in range(6)]),
    ("plate", [(0, 0, 12, 12), (12, 5, 30, 5.3)]),
])
@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_junction_gives_no_pair(tmp_path, layer, shape, boxes):
    print(f"{layer} {shape}")
    assert check(tmp_path, [(layer, box) for box in boxes]) == []


def test_line_behind_nearer_line_adds_nothing(tmp_path):
    # The far line is 0.56 um from the plate but hides behind the near one.
    boxes = [("Metal1", (0, 0, 12, 20)), ("Metal1", (12.2, 0, 12.36, 20)), ("Metal1", (12.56, 0, 12.8, 20))]
    violations = check(tmp_path, boxes)
    print(f"plate with two narrow lines: {[(v.rule.name, v.distance) for v in violations]}")
    assert sorted((v.rule.name, v.distance) for v in violations) == [("M1.e", 0.2), ("M1.f", 0.2)]


# Worst and least in both orders

def three_lines(left_gap, right_gap):
    middle = 0.5 + left_gap
    right = middle + 0.5 + right_gap
    return [("Metal1", (0, 0, 0.5, 3)), ("Metal1", (middle, 0, middle + 0.5, 3)),
            ("Metal1", (right, 0, right + 0.5, 3))]


@pytest.mark.parametrize("left_gap, right_gap", [(0.20, 0.21), (0.21, 0.20)])
def test_worst_is_least_distance(tmp_path, capsys, left_gap, right_gap):
    path = draw(tmp_path / "worst.gds", three_lines(left_gap, right_gap))
    assert wide_space.main([str(path)]) == 0
    out = capsys.readouterr().out
    worst_x = 0.5 + 0.1 if left_gap < right_gap else 0.5 + left_gap + 0.5 + 0.1
    print(out)
    assert figures(out) == {"violations": 2, "worst_um": 0.2}
    assert f"worst: Metal1 0.220 um rule at ({worst_x:.3f}, 1.500) um, distance 0.200 um" in out


@pytest.mark.parametrize("left_gap, right_gap", [(0.30, 0.32), (0.32, 0.30)])
def test_least_space_when_clean(tmp_path, capsys, left_gap, right_gap):
    path = draw(tmp_path / "least.gds", three_lines(left_gap, right_gap))
    assert wide_space.main([str(path)]) == 0
    out = capsys.readouterr().out
    least_x = 0.5 + 0.15 if left_gap < right_gap else 0.5 + left_gap + 0.5 + 0.15
    print(out)
    assert figures(out) == {"violations": 0, "least_um": 0.3}
    assert f"least: Metal1 0.220 um rule at ({least_x:.3f}, 1.500) um, distance 0.300 um" in out


def test_no_neighbour_is_said(tmp_path, capsys):
    path = draw(tmp_path / "alone.gds", [("Metal1", (0, 0, 0.5, 3)), ("Metal1", (2, 0, 2.5, 3))])
    assert wide_space.main([str(path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert figures(out) == {"violations": 0}
    assert "least: no wide line has a neighbour within twice its rule space" in out


# Hand calculation

def test_hand_calculation(tmp_path):
    # Two Metal1 lines 0.5 um wide and 2 um long, both wider than 0.3 um and running
    # side by side for 2 um (more than 1 um), so M1.e applies with 0.22 um.
    # The first's right edge is at x = 0.5 and the second's left edge at x = 0.715,
    # so the gap is 0.715 - 0.5 = 0.215 um, a violation at x = (0.5 + 0.715) / 2 = 0.6075, y = 1.
    path = draw(tmp_path / "hand.gds", [("Metal1", (0, 0, 0.5, 2)), ("Metal1", (0.715, 0, 1.215, 2))])
    result = run_script(path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["violations"] == 1
    assert values["worst_um"] == pytest.approx(0.215, abs=0.0005)
    assert "Metal1 wide 0.3/1 space 0.22: 1 violation\n" in result.stdout
    place = result.stdout.split("worst: Metal1 0.220 um rule at (")[1].split(")")[0]
    x, y = (float(value) for value in place.split(", "))
    assert (x, y) == (pytest.approx(0.6075, abs=0.001), pytest.approx(1.0, abs=0.001))


# Bad inputs

def kit_map_text():
    return (gdsread.default_map()).read_text()


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "truncated"])
def test_bad_gds_fails(tmp_path, case):
    path = tmp_path / f"{case}.gds"
    if case == "empty":
        path.write_bytes(b"")
    elif case == "garbled":
        path.write_text("this is not a layout\n")
    elif case == "truncated":
        draw(tmp_path / "whole.gds", three_lines(0.2, 0.3))
        path.write_bytes((tmp_path / "whole.gds").read_bytes()[:150])
    print(case)
    result = run_script(path)
    assert result.returncode == 2
    assert result.stderr.startswith("wide_space: ") and len(result.stderr.splitlines()) == 1
    assert str(path) in result.stderr
    assert "violations" not in result.stdout


def test_unknown_layer_fails(tmp_path):
    path = draw(tmp_path / "unknown.gds", [("Metal1", (0, 0, 1, 1)), ((999, 0), (0, 0, 1, 1))])
    result = run_script(path)
    assert result.returncode == 2
    assert "999/0" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("case", ["missing", "garbled", "no Metal1"])
def test_bad_layer_map_fails(tmp_path, case):
    path = draw(tmp_path / "lines.gds", three_lines(0.2, 0.3))
    layers = tmp_path / "map.lyp"
    if case == "garbled":
        layers.write_text("<layer-properties><properties><name>Metal1.drawing</name>")
    elif case == "no Metal1":
        layers.write_text(kit_map_text().replace("<name>Metal1.drawing</name>", "<name>Metal1.unused</name>"))
    print(f"layer map {case}")
    result = run_script(path, "--layers", layers)
    assert result.returncode == 2
    assert result.stderr.startswith(f"wide_space: layer map {layers}")
    if case == "no Metal1":
        assert "lacks Metal1.drawing" in result.stderr
    assert result.stdout == ""


def test_cell_choice(tmp_path):
    path = draw(tmp_path / "two.gds", three_lines(0.2, 0.3), tops=("first", "second"))
    print("two top cells")
    result = run_script(path)
    assert result.returncode == 2 and "--cell" in result.stderr
    result = run_script(path, "--cell", "nothere")
    assert result.returncode == 2 and "nothere" in result.stderr
    result = run_script(path, "--cell", "first")
    assert result.returncode == 0 and figures(result.stdout)["violations"] == 1
    assert len([line for line in result.stdout.splitlines() if line.startswith(("Metal", "TopMetal"))]) == 11


def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("gnss_lna")
    layout.create_cell("other").shapes(layout.layer(*NUMBERS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "empty_cell.gds"
    layout.write(str(path))
    result = run_script(path, "--cell", "gnss_lna")
    assert result.returncode == 2
    assert "cell gnss_lna" in result.stderr and "is empty, so there is nothing to judge" in result.stderr
    assert "violations" not in result.stdout


# Activ, GatPoly and Cont are drawn and every metal is left out
def test_cell_without_metal_fails(tmp_path):
    path = draw(tmp_path / "no_metal.gds", [((1, 0), (0, 0, 5, 5)), ((5, 0), (1, 0, 1.5, 5)), ((6, 0), (2, 2, 2.16, 2.16))])
    result = run_script(path)
    assert result.returncode == 2
    assert "draws nothing on Metal1.drawing" in result.stderr and "so there is nothing to judge" in result.stderr
    assert "violations" not in result.stdout


def test_one_metal_is_enough_to_judge(tmp_path):
    path = draw(tmp_path / "top_only.gds", [("TopMetal2", (0, 0, 6, 60))])
    result = run_script(path)
    assert result.returncode == 0 and figures(result.stdout)["violations"] == 0


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "blank.gds"
    db.Layout().write(str(path))
    result = run_script(path)
    assert result.returncode == 2 and "no top cell" in result.stderr


def test_netlist_must_define_the_cell(tmp_path):
    path = draw(tmp_path / "case.gds", [("Metal1", (0, 0, 0.5, 2))])
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT top a b\n.ends\n")
    assert run_script(path, "--netlist", netlist).returncode == 0
    netlist.write_text("* extracted\n.subckt topper a b\n.ends\n")
    result = run_script(path, "--netlist", netlist)
    assert result.returncode == 2 and "no subcircuit top" in result.stderr and result.stdout == ""
    result = run_script(path, "--netlist", tmp_path / "absent.spice")
    assert result.returncode == 2 and "does not exist" in result.stderr
