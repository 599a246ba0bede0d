# HBT wiring of the sparam bench variant

import copy
import importlib.util
import json
import re
from pathlib import Path

import pytest

from scry import wiring
from scry.wiring import WiringError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wiring"
NETLIST = (CASES / "extracted.spice").read_text()
LIMITS = ROOT / "signoff" / "gnss_lna.limits.toml"


def wiring_case(base_ohm=(3.0, 5.0)):
    """Two Q1 units on x, b1 and e1 and two Q2 units on y and b2, with b1's terminals at base_ohm from the label."""
    found = json.loads((CASES / "wire_r.json").read_text())
    first, second = base_ohm
    found["nets"]["b1"]["network"][:2] = [[0, 1, first], [0, 2, second]]
    return found


def write(tmp_path, found, name="wire_r.json"):
    path = tmp_path / name
    path.write_text(json.dumps(found))
    return path


def split_case(tmp_path, found, netlist=NETLIST):
    return wiring.split(netlist, wiring.read_wiring(write(tmp_path, found)))


def test_each_terminal_gets_a_node_and_a_resistor(tmp_path):
    wired, count = split_case(tmp_path, wiring_case())
    lines = wired.splitlines()
    assert count == 15
    assert "X45 x__hbt1 b1__hbt1 e1__hbt1 vss npn13g2 nx=3" in lines
    assert "X46 x__hbt2 b1__hbt2 e1__hbt2 vss npn13g2 nx=3" in lines
    assert "X49 y__hbt1 b2__hbt1 vss vss npn13g2 nx=3" in lines
    assert "X50 y__hbt2 b2__hbt2 vss vss npn13g2 nx=3" in lines
    assert "X54 vss vss vss vss npn13g2 nx=3" in lines
    assert "XQT sf bt vss vss npn13g2 nx=4" in lines
    assert "X6 b1 rfin cap_cmim l=70u w=70u" in lines
    assert "Rhbt_e1_1_2 e1__hbt1 e1__hbt2 9" in lines
    assert lines.index("Rhbt_b1_0_2 b1 b1__hbt2 5") < lines.index(".ends gnss_lna")


def test_committed_case_reads_back():
    found = wiring.read_wiring(CASES / "wire_r.json")
    assert set(found["nets"]) == set(wiring.MEASURED)


# the units' order in the wiring file decides which resistor each device gets, in both orders
@pytest.mark.parametrize("base_ohm", [(3.0, 5.0), (5.0, 3.0)])
def test_unequal_resistors_follow_their_units(tmp_path, base_ohm):
    wired, _ = split_case(tmp_path, wiring_case(base_ohm))
    first, second = base_ohm
    assert f"Rhbt_b1_0_1 b1 b1__hbt1 {first:g}" in wired
    assert f"Rhbt_b1_0_2 b1 b1__hbt2 {second:g}" in wired


def test_measured_nets_are_those_of_wire_r():
    spec = importlib.util.spec_from_file_location("wire_r", ROOT / "layout" / "wire_r.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert tuple(module.NETS) == wiring.MEASURED


def test_a_device_off_the_label_node_fails(tmp_path):
    moved = NETLIST.replace("X46 x b1 e1", "X46 x b1__label1xt3 e1")
    with pytest.raises(WiringError, match="no npn13G2 of the netlist is left with C on x, B on b1, E on e1"):
        split_case(tmp_path, wiring_case(), moved)


def test_a_device_left_on_a_label_node_fails(tmp_path):
    extra = NETLIST.replace("X54 vss", "X51 y b2 vss vss npn13g2 nx=3\nX54 vss")
    with pytest.raises(WiringError, match="X51 has terminals on y, b2 but no unit"):
        split_case(tmp_path, wiring_case(), extra)


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(WiringError, match="defines no subcircuit gnss_lna"):
        split_case(tmp_path, wiring_case(), NETLIST.replace("gnss_lna", "other"))


def test_netlist_without_ends_fails(tmp_path):
    with pytest.raises(WiringError, match="has no .ends"):
        split_case(tmp_path, wiring_case(), NETLIST.replace(".ends gnss_lna", ""))


def test_npn_line_short_of_a_node_fails(tmp_path):
    with pytest.raises(WiringError, match="garbled: an npn13G2 takes four nodes"):
        split_case(tmp_path, wiring_case(), NETLIST.replace("X46 x b1 e1 vss", "X46 x b1 e1"))


def test_netlist_with_no_npn_on_a_measured_net_fails(tmp_path):
    moved = NETLIST.replace("X49 y b2", "X49 yy b2").replace("X50 y b2", "X50 yy b2")
    with pytest.raises(WiringError, match="no npn13G2 of the netlist has a terminal on y, which layout/wire_r.py measures"):
        split_case(tmp_path, wiring_case(), moved)


def test_bench_loses_its_own_copy_of_the_cell():
    bench = "title\nx1 rfin e1 outp outn iref vdd 0 gnss_lna\n.subckt gnss_lna a b\nXQ1A x b1 e1 vss npn13G2 Nx=3\n.ends\n.end\n"
    kept = wiring.bench_without_cell(bench)
    assert "XQ1A" not in kept
    assert "x1 rfin e1 outp outn iref vdd 0 gnss_lna" in kept
    assert kept.rstrip().endswith(".end")


# wiring files short of a net, a unit or a joined terminal

def without_net(found, name, units_too):
    found = copy.deepcopy(found)
    del found["nets"][name]
    if units_too:
        for unit in found["units"]:
            for letter, net in unit["nets"].items():
                if net == name:
                    unit["nets"][letter] = None
    return found


def without_unit(found, index, nets_too):
    """The wiring less one unit, and with nets_too also less its terminals and the resistors to them."""
    found = copy.deepcopy(found)
    found["units"] = [unit for unit in found["units"] if unit["index"] != index]
    if nets_too:
        for net in found["nets"].values():
            gone = [position for position, terminal in enumerate(net["terminals"], 1) if terminal["unit"] == index]
            net["terminals"] = [terminal for terminal in net["terminals"] if terminal["unit"] != index]
            renumber = {0: 0}
            for position in range(1, len(net["terminals"]) + len(gone) + 1):
                if position not in gone:
                    renumber[position] = len(renumber)
            net["network"] = [[renumber[a], renumber[b], ohm] for a, b, ohm in net["network"]
                              if a in renumber and b in renumber]
    return found


def with_network(found, name, network):
    found = copy.deepcopy(found)
    found["nets"][name]["network"] = network
    return found


def with_unit_off_net(found):
    """Unit 1's emitter taken off e1 in the units and in e1's terminals."""
    found = copy.deepcopy(found)
    found["units"][0]["nets"]["E"] = None
    net = found["nets"]["e1"]
    net["terminals"] = net["terminals"][1:]
    net["network"] = [[0, 1, 1.8]]
    return found


SHORT = [
    ("empty", {**wiring_case(), "nets": {}, "units": []}, "holds 0 units and 0 nets"),
    ("no e1", without_net(wiring_case(), "e1", True), "has no net e1, which X45, X46 of the netlist reach"),
    ("no y", without_net(wiring_case(), "y", True), "has no net y, which X49, X50 of the netlist reach"),
    ("e1 out of nets only", without_net(wiring_case(), "e1", False), "unit 1 has E on e1, and the file has no net e1"),
    ("b1 network empty", with_network(wiring_case(), "b1", []),
     r"leaves terminals 1 \(unit 1 B\), 2 \(unit 2 B\) unjoined to its label"),
    ("b2 between terminals only", with_network(wiring_case(), "b2", [[1, 2, 60.0]]), "net b2 leaves terminals 1"),
    ("x one terminal loose", with_network(wiring_case(), "x", [[0, 1, 2.0]]), r"leaves terminal 2 \(unit 2 C\) unjoined"),
    ("unit 2 out of units only", without_unit(wiring_case(), 2, False), "net b1 names terminal 'B' of unit 2, which the units do not hold"),
    ("unit 2 out", without_unit(wiring_case(), 2, True), "X46 has terminals on x, b1, e1 but no unit"),
    ("unit 4 out", without_unit(wiring_case(), 4, True), "X50 has terminals on y, b2 but no unit"),
    ("emitter off e1", with_unit_off_net(wiring_case()), "left with C on x, B on b1, E on none of b1, e1, x, b2, y"),
]


@pytest.mark.parametrize("found, message", [case[1:] for case in SHORT], ids=[case[0] for case in SHORT])
def test_wiring_file_short_of_a_net_or_unit_fails(tmp_path, capsys, found, message):
    path = write(tmp_path, found)
    out = tmp_path / "wired.spice"
    netlist = CASES / "extracted.spice"
    print(f"test_wiring: scry.wiring --write on {path.name}")
    code = wiring.main(["--wiring", str(path), "--extracted", str(netlist), "--write", str(out)])
    err = capsys.readouterr().err
    assert code == 2
    assert not out.exists()
    assert err.startswith("wiring: ")
    assert re.search(message, err), err


def test_network_through_another_terminal_joins(tmp_path):
    wired, count = split_case(tmp_path, with_network(wiring_case(), "x", [[0, 1, 2.0], [1, 2, 12.0]]))
    assert count == 14
    assert "Rhbt_x_1_2 x__hbt1 x__hbt2 12" in wired


def test_command_line_writes_the_wired_netlist(tmp_path, capsys):
    out = tmp_path / "wired.spice"
    code = wiring.main(["--wiring", str(CASES / "wire_r.json"), "--extracted", str(CASES / "extracted.spice"),
                        "--write", str(out)])
    assert code == 0
    assert "with 15 resistors" in capsys.readouterr().err
    assert out.read_text().count("Rhbt_") == 15


# limits on each resistor: its nodes lie in 0 to the net's terminal count, and its value is positive
@pytest.mark.parametrize("resistor, good", [
    ([0, 2, 5.0], True),
    ([0, 3, 5.0], False),
    ([-1, 2, 5.0], False),
    ([2, 2, 5.0], False),
    ([0, 2, 1e-9], True),
    ([0, 2, 0.0], False),
    ([0, 2, -5.0], False),
    ([0, 2, float("inf")], False),
    ([0, 2, float("nan")], False),
    ([0, 2.0, 5.0], False),
    ([0, True, 5.0], False),
    ([0, 2, "5"], False),
    ([0, 2], False),
])
def test_resistor_limits(tmp_path, resistor, good):
    found = wiring_case()
    found["nets"]["b1"]["network"][1] = resistor
    path = write(tmp_path, found)
    if good:
        assert wiring.read_wiring(path)["nets"]["b1"]["network"][1] == resistor
    else:
        with pytest.raises(WiringError, match="is garbled.*resistor"):
            wiring.read_wiring(path)


# missing and garbled inputs

def test_missing_wiring_file_fails(tmp_path):
    with pytest.raises(WiringError, match="does not exist"):
        wiring.read_wiring(tmp_path / "absent.json")


def garbled(change):
    found = wiring_case()
    change(found)
    return found


GARBLED = [
    ("a list", [], "not an object"),
    ("units not a list", garbled(lambda found: found.update(units={})), "units is not a list"),
    ("nets not an object", garbled(lambda found: found.update(nets=[])), "nets is not an object"),
    ("unit index text", garbled(lambda found: found["units"][0].update(index="1")), "unit index '1'"),
    ("unit twice", garbled(lambda found: found["units"].append(found["units"][0])), "unit 1 is listed twice"),
    ("unit without place", garbled(lambda found: found["units"][0].pop("x")), "unit 1 has no place"),
    ("unit short of a letter", garbled(lambda found: found["units"][0]["nets"].pop("E")), "exactly C, B and E"),
    ("unit net a number", garbled(lambda found: found["units"][0]["nets"].update(E=5)), "not a string"),
    ("net without network", garbled(lambda found: found["nets"]["b1"].pop("network")), "net b1 has no list"),
    ("net without terminal", garbled(lambda found: found["nets"]["b1"].update(terminals=[])), "net b1 has no terminal"),
    ("terminal of no unit", garbled(lambda found: found["nets"]["b1"]["terminals"][0].update(unit=7)), "of unit 7"),
    ("terminal unit a list", garbled(lambda found: found["nets"]["b1"]["terminals"][0].update(unit=[1])), r"of unit \[1\]"),
    ("terminal on another net", garbled(lambda found: found["nets"]["b1"]["terminals"][0].update(terminal="C")),
     "which the unit puts on x"),
    ("terminal twice", garbled(lambda found: found["nets"]["b1"]["terminals"].__setitem__(1, {"unit": 1, "terminal": "B"})),
     "holds unit 1 B twice"),
]


@pytest.mark.parametrize("found, message", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_garbled_wiring_file_fails(tmp_path, found, message):
    with pytest.raises(WiringError, match=f"is garbled .*{message}"):
        wiring.read_wiring(write(tmp_path, found))


@pytest.mark.parametrize("content, message", [
    (b"{not json", "is not JSON"),
    (b"", "is empty"),
    (bytes(range(128, 256)) * 8, "is not UTF-8 text"),
])
def test_unreadable_wiring_file_fails(tmp_path, capsys, content, message):
    path = tmp_path / "wire_r.json"
    path.write_bytes(content)
    code = wiring.main(["--wiring", str(path), "--extracted", str(CASES / "extracted.spice"),
                        "--write", str(tmp_path / "wired.spice")])
    assert code == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("content, message", [
    (None, "extracted netlist .* does not exist"),
    (bytes(range(128, 256)) * 8, "extracted netlist .* is not UTF-8 text"),
    (b"* no cell\nR1 a b 1\n", "defines no subcircuit gnss_lna"),
])
def test_unreadable_extracted_netlist_fails(tmp_path, capsys, content, message):
    path = tmp_path / "extracted.spice"
    if content is not None:
        path.write_bytes(content)
    code = wiring.main(["--wiring", str(CASES / "wire_r.json"), "--extracted", str(path),
                        "--write", str(tmp_path / "wired.spice")])
    assert code == 2
    assert re.search(message, capsys.readouterr().err)
    assert not (tmp_path / "wired.spice").exists()


def test_command_line_reports_a_missing_file(tmp_path, capsys):
    code = wiring.main(["--wiring", str(tmp_path / "absent.json"), "--write", str(tmp_path / "wired.spice")])
    assert code == 2
    assert "wiring: wiring file" in capsys.readouterr().err


def test_bench_of_random_bytes_fails_before_any_run(tmp_path, capsys):
    bench = tmp_path / "tb_sparam.spice"
    bench.write_bytes(bytes(range(128, 256)) * 8)
    code = wiring.main(["--wiring", str(CASES / "wire_r.json"), "--extracted", str(CASES / "extracted.spice"),
                        "--limits", str(LIMITS), "--bench", str(bench), "--runs", str(tmp_path / "runs")])
    assert code == 2
    assert "testbench" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()
