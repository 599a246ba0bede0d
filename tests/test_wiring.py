# HBT wiring of the sparam bench variant

import json

import pytest

from scry import wiring
from scry.wiring import WiringError

NETLIST = """* case, extracted by Magic
.subckt gnss_lna rfin e1 outp outn iref vdd vss
X45 x b1 e1 vss npn13g2 nx=3
X46 x b1 e1 vss npn13g2 nx=3
X49 y b2 vss vss npn13g2 nx=3
X51 vss vss vss vss npn13g2 nx=3
X6 b1 rfin cap_cmim l=70u w=70u
Rw0 rfin rfin__label9xt0 0.0663162
.ends gnss_lna
"""


def wiring_case(base_ohm=(3.0, 5.0)):
    """Two Q1 units on b1 and one Q2 unit on b2, with b1's terminals 3 and 5 ohm from the label."""
    first, second = base_ohm
    return {
        "values": "nominal",
        "units": [
            {"index": 1, "x": 182.25, "y": 92.0, "nets": {"C": None, "B": "b1", "E": None}},
            {"index": 2, "x": 192.65, "y": 92.0, "nets": {"C": None, "B": "b1", "E": None}},
            {"index": 3, "x": 203.05, "y": 92.0, "nets": {"C": None, "B": "b2", "E": None}},
        ],
        "nets": {
            "b1": {"terminals": [{"unit": 1, "terminal": "B", "ohm": first}, {"unit": 2, "terminal": "B", "ohm": second}],
                   "network": [[0, 1, first], [0, 2, second]]},
            "b2": {"terminals": [{"unit": 3, "terminal": "B", "ohm": 4.5}], "network": [[0, 1, 4.5]]},
        },
    }


def write(tmp_path, found, name="wire_r.json"):
    path = tmp_path / name
    path.write_text(json.dumps(found))
    return path


def test_each_terminal_gets_a_node_and_a_resistor(tmp_path):
    found = wiring.read_wiring(write(tmp_path, wiring_case()))
    wired, count = wiring.split(NETLIST, found)
    lines = wired.splitlines()
    assert count == 3
    assert "X45 x b1__hbt1 e1 vss npn13g2 nx=3" in lines
    assert "X46 x b1__hbt2 e1 vss npn13g2 nx=3" in lines
    assert "X49 y b2__hbt1 vss vss npn13g2 nx=3" in lines
    assert "X51 vss vss vss vss npn13g2 nx=3" in lines
    assert "X6 b1 rfin cap_cmim l=70u w=70u" in lines
    assert lines.index("Rhbt_b1_0_2 b1 b1__hbt2 5") < lines.index(".ends gnss_lna")


# the units' order in the wiring file decides which resistor each device gets, in both orders
@pytest.mark.parametrize("base_ohm", [(3.0, 5.0), (5.0, 3.0)])
def test_unequal_resistors_follow_their_units(tmp_path, base_ohm):
    wired, _ = wiring.split(NETLIST, wiring.read_wiring(write(tmp_path, wiring_case(base_ohm))))
    first, second = base_ohm
    assert f"Rhbt_b1_0_1 b1 b1__hbt1 {first:g}" in wired
    assert f"Rhbt_b1_0_2 b1 b1__hbt2 {second:g}" in wired


def test_a_device_off_the_label_node_fails(tmp_path):
    moved = NETLIST.replace("X46 x b1 e1", "X46 x b1__label1xt3 e1")
    with pytest.raises(WiringError, match="no npn13G2 of the netlist is left with B on b1"):
        wiring.split(moved, wiring.read_wiring(write(tmp_path, wiring_case())))


def test_a_device_left_on_a_label_node_fails(tmp_path):
    extra = NETLIST.replace("X51 vss", "X50 y b2 vss vss npn13g2 nx=3\nX51 vss")
    with pytest.raises(WiringError, match="X50 has terminals on b2 but no unit"):
        wiring.split(extra, wiring.read_wiring(write(tmp_path, wiring_case())))


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(WiringError, match="defines no subcircuit gnss_lna"):
        wiring.split(NETLIST.replace("gnss_lna", "other"), wiring.read_wiring(write(tmp_path, wiring_case())))


def test_bench_loses_its_own_copy_of_the_cell():
    bench = "title\nx1 rfin e1 outp outn iref vdd 0 gnss_lna\n.subckt gnss_lna a b\nXQ1A x b1 e1 vss npn13G2 Nx=3\n.ends\n.end\n"
    kept = wiring.bench_without_cell(bench)
    assert "XQ1A" not in kept
    assert "x1 rfin e1 outp outn iref vdd 0 gnss_lna" in kept
    assert kept.rstrip().endswith(".end")


def test_missing_wiring_file_fails(tmp_path):
    with pytest.raises(WiringError, match="does not exist"):
        wiring.read_wiring(tmp_path / "absent.json")


def test_garbled_wiring_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text("{not json")
    with pytest.raises(WiringError, match="is not JSON"):
        wiring.read_wiring(path)
    found = wiring_case()
    found["nets"]["b1"]["terminals"][0]["unit"] = 7
    with pytest.raises(WiringError, match="is garbled"):
        wiring.read_wiring(write(tmp_path, found, "unknown_unit.json"))


def test_command_line_reports_a_missing_file(tmp_path, capsys):
    code = wiring.main(["--wiring", str(tmp_path / "absent.json"), "--write", str(tmp_path / "wired.spice")])
    assert code == 2
    assert "wiring: wiring file" in capsys.readouterr().err
