"""Tests of the supply bench's headroom script"""

import shutil
from pathlib import Path

import pytest

from scry import headroom

CASES = Path(__file__).parent / "cases" / "headroom"
VARIANTS = CASES / "variants"


def run_folder(tmp_path, case, replaced=None):
    """A copy of a case's run folder, with files {name in the folder: variant file, or None to leave it out}."""
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    for name, variant in (replaced or {}).items():
        target = folder / name
        if variant is None:
            target.unlink()
        else:
            shutil.copy(VARIANTS / variant, target)
    return folder


def run(folder, capsys):
    print(f"headroom on {folder.name}")
    code = headroom.main([str(folder)])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return code, figures, output.err


def test_schematic_run(tmp_path, capsys):
    code, figures, err = run(run_folder(tmp_path, "schematic"), capsys)
    assert code == 0, err
    # the units of the schematic sit on the label nodes: x - e1 and y - 0
    assert figures["vce_q1"] == pytest.approx(0.43200564667 - 0.00047611422342, abs=1e-6)
    assert figures["vbc_q1"] == pytest.approx(0.76293530788 - 0.43200564667, abs=1e-6)
    assert figures["vce_q2"] == pytest.approx(0.42016767304, abs=1e-6)
    assert figures["vbc_q2"] == pytest.approx(0.75701350032 - 0.42016767304, abs=1e-6)
    assert figures["vds_margin_min"] == pytest.approx(0.518629 - 0.258162, abs=1e-6)
    assert err.count("headroom: q1 ") == 4 and err.count("headroom: q2 ") == 5


def test_wired_run_reads_each_unit_at_its_terminals(tmp_path, capsys):
    code, figures, err = run(run_folder(tmp_path, "wired"), capsys)
    assert code == 0, err
    # the least VCE of Q1 is unit 4, x__hbt4 - e1__hbt4, 3.8 mV under x - e1 at the label nodes
    assert figures["vce_q1"] == pytest.approx(0.42333579101 - 0.0028078279672, abs=1e-6)
    assert figures["vce_q1"] < 0.42478106345 - 0.00046707467 - 0.0037
    assert figures["vce_q2"] == pytest.approx(0.4078140382, abs=1e-6)
    assert figures["vbc_q1"] == pytest.approx(0.340996, abs=1e-6)
    assert figures["vbc_q2"] == pytest.approx(0.349161, abs=1e-6)
    assert figures["vds_margin_min"] == pytest.approx(0.508368 - 0.25822, abs=1e-6)
    assert "20 sg13_lv_nmos" in err and "least at x1.x40" in err


def unit(path, collector, nodes):
    return headroom.Leaf(path, "npn13g2", nodes, "gnss_lna", (collector, "b1", "e1", "vss"))


@pytest.mark.parametrize("order", [1, -1])
def test_least_vce_and_greatest_vbc_in_either_order(order):
    units = [unit("x1.xa", "x__hbt1", ("x1.ca", "x1.ba", "x1.ea", "0")),
             unit("x1.xb", "x__hbt2", ("x1.cb", "x1.bb", "x1.eb", "0")),
             unit("x1.xy", "y", ("x1.y", "x1.b2", "0", "0"))][::order]
    nodes = {"x1.ca": 0.45, "x1.ba": 0.76, "x1.ea": 0.01, "x1.cb": 0.44, "x1.bb": 0.75, "x1.eb": 0.02,
             "x1.y": 0.41, "x1.b2": 0.74}
    found = headroom.hbt_headroom(units, nodes)
    q1 = {path: (vce, vbc) for path, vce, vbc in found["q1"]}
    assert q1["x1.xa"] == pytest.approx((0.44, 0.31)) and q1["x1.xb"] == pytest.approx((0.42, 0.31))
    assert min(vce for _, vce, _ in found["q1"]) == pytest.approx(0.42)
    assert found["q2"] == [("x1.xy", pytest.approx(0.41), pytest.approx(0.33))]


@pytest.mark.parametrize("name", ["three.log", "reversed.log"])
def test_least_margin_in_either_order(tmp_path, capsys, name):
    code, figures, err = run(run_folder(tmp_path, "schematic", {"run.log": name}), capsys)
    assert code == 0, err
    assert figures["vds_margin_min"] == pytest.approx(0.27019, abs=1e-6)
    assert "least at x1.xmf" in err


def test_resistor_tables_are_left_out():
    devices = ["x1.xm3", "x1.xm4", "x1.xmf"]
    found = headroom.margins((VARIANTS / "three.log").read_text(), devices)
    assert sorted(found) == devices
    assert found["x1.xm4"] == pytest.approx(0.607606 - 0.212944)


def test_devices_come_from_the_netlist_that_ran():
    units = headroom.leaves(CASES / "wired" / "run.sp")
    devices = sorted(item.path for item in units if item.model == "sg13_lv_nmos")
    assert len(devices) == 20 and "x1.x8" in devices and "x1.x40" in devices
    q1 = [item for item in units if item.model == "npn13g2" and item.local[0].startswith("x__")]
    assert [item.nodes[:3] for item in q1][0] == ("x1.x__hbt1", "x1.b1__hbt1", "x1.e1__hbt1")
    schematic = headroom.leaves(CASES / "schematic" / "run.sp")
    q2 = [item for item in schematic if item.path == "x1.xq2[0]"]
    assert q2[0].nodes == ("x1.y", "x1.b2", "0", "0")


@pytest.mark.parametrize("case, name, message", [
    ("schematic", "short.log", "no vds and vdss of x1.xmf: 2 of the 3"),
    ("wired", "wired_short.log", "no vds and vdss of x1.x40: 19 of the 20"),
    ("schematic", "twice.log", "x1.xmf is listed a second time"),
    ("schematic", "error_after.log", "line 10 of the log is an ngspice error"),
    ("schematic", "error_inside.log", "line 8 of the log is an ngspice error"),
    ("schematic", "run_on.log", "runs on into"),
    ("schematic", "stranger.log", "n.x1.xm9.nsg13_lv_nmo, which is no sg13_lv_nmos of the netlist"),
    ("schematic", "garbled.log", "'0.48z727' is not a number"),
    ("schematic", "unknown_value.log", "'?????????' is not a number"),
    ("schematic", "short_row.log", "has 1 values for 2 devices"),
    ("schematic", "no_table.log", "no vds and vdss of"),
])
def test_bad_logs_fail(tmp_path, capsys, case, name, message):
    code, figures, err = run(run_folder(tmp_path, case, {"run.log": name}), capsys)
    assert code == 1
    assert "vds_margin_min" not in figures
    assert message in err


@pytest.mark.parametrize("name, message", [
    ("nodes_without_unit3.txt", "no node x1.x__hbt3, the c terminal of x1.x47"),
    ("nodes_garbled.txt", "'4.0794z36371e-01' is not a number"),
    ("nodes_no_equals.txt", "line 6 of supply_op.txt is not 'name = value'"),
    ("nodes_error.txt", "line 41 of supply_op.txt is an ngspice error"),
])
def test_bad_node_voltages_fail(tmp_path, capsys, name, message):
    code, figures, err = run(run_folder(tmp_path, "wired", {"supply_op.txt": name}), capsys)
    assert code == 1 and not figures
    assert message in err


def test_netlist_without_q1_fails(tmp_path, capsys):
    code, figures, err = run(run_folder(tmp_path, "wired", {"cells.spice": "cells_without_q1.spice"}), capsys)
    assert code == 1 and not figures
    assert "no npn13g2 in gnss_lna with its collector on x, so q1 cannot be read" in err


@pytest.mark.parametrize("name, message", [
    ("run.log", "run.log is missing"),
    ("supply_op.txt", "supply_op.txt is missing"),
    ("run.sp", "run.sp is missing"),
    ("cells.spice", "cells.spice is missing: the run wrote no netlist cells.spice, which the deck includes"),
])
def test_missing_files_fail(tmp_path, capsys, name, message):
    code, figures, err = run(run_folder(tmp_path, "schematic", {name: None}), capsys)
    assert code == 1 and not figures
    assert message in err


def test_netlist_without_the_cell_fails(tmp_path, capsys):
    code, figures, err = run(run_folder(tmp_path, "schematic", {"cells.spice": "cells_empty.spice"}), capsys)
    assert code == 1 and not figures
    assert "the deck's netlist defines no subcircuit gnss_lna" in err
