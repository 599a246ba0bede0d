"""Tests of the step 3 study"""

import dataclasses
import math

import numpy as np
import pytest

from scry import balancecheck, step3, step3study
from scry.network import Network
from scry.step2 import Bands

F = 1.4e9
W = 2 * math.pi * F
BANDS = Bands(centres=(1.2276e9, 1.57542e9), edges=((1.2e9, 1.25e9), (1.56e9, 1.59e9)), rs=50.0, q=40.0,
              s11_max=(-10.5, -10.5), points=3)
SIZES = {"board.l1": 0.6e-9, "board.c1": 22e-12, "board.l2": 11e-9, "board.ls": 1.2e-9, "board.iref": 360e-6}
SUBCIRCUIT = """.subckt gnss_lna rfin e1 outp outn iref vdd vss
XQ1 x b1 e1 vss npn13G2 Nx=3
XCC x b2 cap_cmim w=12.0e-6 l=8.75e-6 m=1
XRF df ff vss rppd w=2.0e-6 l=2.0e-6 m=1 b=0
XCF2 ff b2 cap_cmim w=4.0e-6 l=4.0e-6 m=1
XMF df gf sf vss sg13_lv_nmos w=20.0u l=0.13u ng=4 m=1
XQ2 y b2 vss vss npn13G2 Nx=3
.ends
"""

# a block whose three nodes are apart: each has its own admittance and Norton current from src
YX, YB, YD = 1 / 60 + 1j * W * 30e-15, 1 / 4e3 + 1j * W * 500e-15, 1 / 260 + 1j * W * 12e-15
GM1, GATE = 0.07, 0.006


def block():
    net = Network()
    net.add("R", "src", "src", "0", 50.0)
    for node, admittance in (("x", YX), ("b2", YB), ("df", YD)):
        net.add("R", node, node, "0", 1 / admittance.real)
        net.add("C", node, node, "0", admittance.imag / W)
    net.add("G", "q1", "x", "0", GM1, ("src", "0"))
    net.add("R", "gate", "gf", "0", 1.0)
    net.add("C", "gate", "gf", "0", 0.5 / W)
    net.add("G", "gate", "0", "gf", GATE, ("src", "0"))
    net.add("G", "mf", "df", "0", 1.0, ("gf", "0"))
    net.add("G", "q2", "outp", "0", 7.7, ("b2", "0"))
    net.add("R", "outp", "outp", "0", 1.0)
    net.add("G", "m3", "outn", "0", 1.7, ("x", "0"))
    net.add("R", "outn", "outn", "0", 1.0)
    return net


def traces(net, into):
    names = {"x": "x1.x", "b2": "x1.b2", "df": "x1.df", "outp": "outp", "outn": "outn"}
    return {f"v({name})": net.transfer(F, node)("0", into) for node, name in names.items()}


def runs():
    net = block()
    found = {drive: traces(net, drive) for drive in step3study.PORTS}
    found["source"] = traces(net, "src")
    return found


PI = step3study.Branch(1e-4 + 2e-4j, 1e-6j, 2e-6j)


def test_measured_node_recovers_a_known_block():
    found = step3study.ports(F, runs())
    node = step3study.measured_node(found, PI)
    assert node.yx == pytest.approx(YX)
    assert node.yb == pytest.approx(YB + PI.at_base)
    assert node.yd == pytest.approx(YD + PI.at_drain)
    assert node.yf == pytest.approx(PI.series)

    # Mf's current drawn from df, over Q1's drawn from X
    assert node.jf == pytest.approx(GATE / (1 + 0.5j) / GM1)
    assert node.to_outp == pytest.approx(-7.7)
    assert node.to_outn == pytest.approx(-1.7)


def test_ports_read_the_impedance_matrix():
    found = step3study.ports(F, runs())
    assert found.impedance[0, 0] == pytest.approx(1 / YX)
    assert found.impedance[1, 1] == pytest.approx(1 / YB)
    assert found.impedance[0, 2] == pytest.approx(0)


@pytest.mark.parametrize("drive", ["source", "x", "b2", "df"])
def test_ports_refuse_a_missing_run(drive):
    found = runs()
    del found[drive]
    with pytest.raises(step3study.StudyError, match=f"no run with a drive at {drive}"):
        step3study.ports(F, found)


def test_ports_refuse_a_missing_or_garbled_trace():
    found = runs()
    del found["b2"]["v(outp)"]
    with pytest.raises(step3study.StudyError, match="gives no v\\(outp\\)"):
        step3study.ports(F, found)
    found = runs()
    found["x"]["v(x1.df)"] = np.array([complex("nan")])
    with pytest.raises(step3study.StudyError, match="x1.df"):
        step3study.ports(F, found)


def test_ports_refuse_a_dead_drive():
    found = runs()
    for name in found["x"]:
        found["x"][name] = np.array([0j])
    with pytest.raises(step3study.StudyError, match="singular"):
        step3study.ports(F, found)


def branch_runs(series, at_drain, at_base):
    # 1 V at the driven end: current into the network there, and out of it at the held end
    from_drain = {"i(vdrive)": np.array([-(series + at_drain)]), "i(vhold)": np.array([series])}
    from_base = {"i(vdrive)": np.array([-(series + at_base)]), "i(vhold)": np.array([series])}
    return from_drain, from_base


def test_branch_splits_into_a_pi():
    found = step3study.branch(*branch_runs(PI.series, PI.at_drain, PI.at_base))
    assert found.series == pytest.approx(PI.series)
    assert found.at_drain == pytest.approx(PI.at_drain)
    assert found.at_base == pytest.approx(PI.at_base)


def test_branch_refuses_an_open_branch_or_a_missing_current():
    with pytest.raises(step3study.StudyError, match="no current"):
        step3study.branch(*branch_runs(0j, PI.at_drain, PI.at_base))
    from_drain, from_base = branch_runs(PI.series, PI.at_drain, PI.at_base)
    del from_base["i(vhold)"]
    with pytest.raises(step3study.StudyError, match="i\\(vhold\\)"):
        step3study.branch(from_drain, from_base)


def test_without_leaves_out_the_three_instances():
    text = step3study.without(SUBCIRCUIT)
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert names == ["XQ1", "XMF", "XQ2"]


LINE = "XCC x b2 cap_cmim w=12.0e-6 l=8.75e-6 m=1\n"


@pytest.mark.parametrize("lines, count", [("", 0), (LINE * 2, 2)])
def test_without_needs_one_of_each(lines, count):
    with pytest.raises(step3study.StudyError, match=f"{count} instances named XCC"):
        step3study.without(SUBCIRCUIT.replace(LINE, lines))


def test_drive_goes_inside_the_block():
    text = step3study.with_drive(SUBCIRCUIT, "df")
    assert text.rstrip().endswith("IDRIVE 0 df dc 0 ac 1\n.ends")
    with pytest.raises(step3study.StudyError, match="no node nokit"):
        step3study.with_drive(SUBCIRCUIT, "nokit")
    with pytest.raises(step3study.StudyError, match="no .ends"):
        step3study.with_drive(SUBCIRCUIT.replace(".ends", ""), "df")


def test_block_decks_drive_one_place_each():
    decks = step3study.block_decks(SUBCIRCUIT, "* header\n", SIZES, BANDS, 30e-15, 200e-15)
    assert set(decks) == {(band, drive) for band in (0, 1) for drive in ("source", "x", "b2", "df")}
    for (band, drive), deck in decks.items():
        assert ("VIN src 0 dc 0 ac 1" in deck) is (drive == "source")
        assert deck.count("IDRIVE") == (0 if drive == "source" else 1)
        assert "XCC" not in deck and "XCF2" not in deck and "XRF" not in deck
        assert f".ac lin 1 {BANDS.centres[band]:.9g}" in deck


def test_branch_decks_take_the_point():
    point = balancecheck.Point("weak", 12.0, 2.0, 3.0)
    decks = step3study.branch_decks(point, SUBCIRCUIT, "* header\n", BANDS)
    deck = decks[(1, "b2")]
    assert "XCF2 ff b2 cap_cmim w=12e-6 l=12e-6" in deck
    assert "XRF df ff vss rppd w=2e-6 l=3e-6" in deck
    assert "VDRIVE b2 0 dc 0 ac 1" in deck and "VHOLD df 0" in deck


def test_difference_and_its_zero():
    assert step3study.difference(1.05 + 0j, 1.0 + 0j) == pytest.approx(0.05)
    assert step3study.difference(1j, 1.0 + 0j) == pytest.approx(math.sqrt(2))
    with pytest.raises(step3study.StudyError, match="zero"):
        step3study.difference(1.0 + 0j, 0j)


def test_measured_node_balances_like_the_model():
    # the measured parts of a known block and the same parts given directly settle at one Cc
    found = step3study.ports(F, runs())
    measured = step3study.measured_node(found, PI)
    given = step3.Node(F, YX, YB + PI.at_base, PI.series, YD + PI.at_drain, measured.jf, -7.7, -1.7)
    assert step3.settle(measured)[2] == pytest.approx(step3.settle(given)[2], rel=1e-6, abs=0)


def test_table_lines_up():
    text = step3study.table(["a", "bb"], [["ccc", "d"], ["e", "ffff"]])
    lines = text.splitlines()
    assert lines[0] == lines[2] == lines[-1] == "===  ===="
    assert lines[3] == "ccc  d"


def test_swapped_takes_one_part_at_a_time():
    model = step3.Node(F, 0.017 + 0.002j, 1j * W * 300e-15, 1e-4 + 1e-3j, 4e-3 + 3e-4j, 0.08 + 0.05j, 4.0, 1.0)
    alike = step3study.swapped(model, model)
    assert set(alike) == set(step3study.PARTS)
    assert all(cc == pytest.approx(step3.settle(model)[2], rel=1e-6, abs=0) for cc in alike.values())

    # check that a larger Q2 base needs more Cc, and that only that part moves
    measured = dataclasses.replace(model, yb=1.1 * model.yb)
    found = step3study.swapped(model, measured)
    assert found["yb"] > alike["yb"]
    assert all(found[name] == pytest.approx(alike[name], rel=1e-6, abs=0) for name in step3study.PARTS if name != "yb")


def test_swapped_names_the_part_that_fails():
    model = step3.Node(F, 0.017 + 0.002j, 1j * W * 300e-15, 1e-4 + 1e-3j, 4e-3 + 3e-4j, 0.08 + 0.05j, 4.0, 1.0)
    with pytest.raises(step3study.StudyError, match="ngspice's jf"):
        step3study.swapped(model, dataclasses.replace(model, jf=3 + 1j))


def test_tables_give_every_point_and_band():
    model = step3.Node(F, 0.017 + 0.002j, 1j * W * 300e-15, 1e-4 + 1e-3j, 4e-3 + 3e-4j, 0.08 + 0.05j, 4.0, 1.0)
    measured = dataclasses.replace(model, yb=1.06 * model.yb)
    cc = step3.settle(model)[2]
    results = [{"point": point, "band": band, "model": model, "ngspice": measured, "branch": PI, "cc_model": cc,
                "cc_ngspice": 1.05 * cc, "cc_swapped": step3study.swapped(model, measured), "cc_schematic": 1.1 * cc}
               for band in ("L2", "L1") for point in ("design", "strong")]
    text = step3study.tables(results)
    print(text)
    # Yb 6 % over the model's is 5.7 % of ngspice's
    assert "Yb       L2    0 + j2.639 mS        0 + j2.797 mS        5.7 %" in text
    assert text.count("strong") == 6
    assert "-9.1 %" in text and "-4.5 %" in text
