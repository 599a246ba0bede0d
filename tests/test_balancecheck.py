"""Tests of the balance check"""

import pytest

from scry import balancecheck, check, flow

SUBCIRCUIT = """.subckt gnss_lna rfin e1 outp outn iref vdd vss
XCC x b2 cap_cmim w=13.55e-6 l=13.55e-6 m=1
XCF2 ff b2 cap_cmim w=6.35e-6 l=6.35e-6 m=1
XRF df ff vss rppd w=2.0e-6 l=2.0e-6 m=1 b=0
XCCX a b cap_cmim w=1e-6 l=1e-6 m=1
.ends
"""


def test_set_instance_changes_only_its_line():
    text = balancecheck.set_instance(SUBCIRCUIT, "XCC", w="20e-6", l="20e-6")
    assert "XCC x b2 cap_cmim w=20e-6 l=20e-6 m=1" in text
    assert "XCCX a b cap_cmim w=1e-6 l=1e-6" in text
    assert "XCF2 ff b2 cap_cmim w=6.35e-6" in text


@pytest.mark.parametrize("name, parameters, message", [
    ("XCL", {"w": "1e-6"}, "0 instances"),
    ("XCC", {"q": "1"}, "no parameter q"),
])
def test_set_instance_refuses(name, parameters, message):
    with pytest.raises(balancecheck.BalanceError, match=message):
        balancecheck.set_instance(SUBCIRCUIT, name, **parameters)


def test_set_instance_refuses_two_of_a_name():
    with pytest.raises(balancecheck.BalanceError, match="2 instances"):
        balancecheck.set_instance(SUBCIRCUIT + "XCC y z cap_cmim w=1e-6 l=1e-6\n", "XCC", w="2e-6")


@pytest.mark.parametrize("ratios", [(0.5, 0.8, 1.25, 2.0), (2.0, 1.25, 0.8, 0.5)])
def test_crossing_in_either_sense(ratios):
    capacitances = (100e-15, 200e-15, 400e-15, 800e-15)
    found = balancecheck.crossing(capacitances, ratios)
    # 0.8 and 1.25 sit symmetric about 1 on a log scale, so the crossing is their geometric mean
    assert found == pytest.approx((200e-15 * 400e-15) ** 0.5, rel=1e-9, abs=0)


def test_crossing_takes_unsorted_points():
    assert balancecheck.crossing((400e-15, 100e-15, 200e-15), (2.0, 0.5, 1.0)) == pytest.approx(200e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("capacitances, ratios, message", [
    ((100e-15, 200e-15), (0.5, 0.9), "never balance"),
    ((100e-15, 200e-15), (1.1, 2.0), "never balance"),
    ((100e-15,), (1.0,), "two or more"),
    ((100e-15, 200e-15), (0.5, -1.0), "positive"),
    ((100e-15, 200e-15), (0.5,), "two or more"),
])
def test_crossing_refuses(capacitances, ratios, message):
    with pytest.raises(balancecheck.BalanceError, match=message):
        balancecheck.crossing(capacitances, ratios)


def result(point, p, error):
    return balancecheck.Result(point, "L2", p, 100e-15 * (1 + error), 100e-15)


@pytest.mark.parametrize("error, holds", [(0.199, True), (-0.199, True), (0.201, False), (-0.201, False)])
def test_tolerance_edges(error, holds):
    assert result("design", 0.1, error).holds is holds


def test_judge_needs_points_on_either_side_of_one_half():
    balancecheck.judge([result("design", 0.1, 0.0), result("strong", 0.6, 0.0)])
    balancecheck.judge([result("strong", 0.6, 0.0), result("design", 0.1, 0.0)])
    with pytest.raises(balancecheck.BalanceError, match="either side"):
        balancecheck.judge([result("design", 0.1, 0.0), result("weak", 0.4, 0.0)])
    with pytest.raises(balancecheck.BalanceError, match="either side"):
        balancecheck.judge([result("weak", 0.55, 0.0), result("strong", 0.6, 0.0)])
    with pytest.raises(balancecheck.BalanceError, match="no point"):
        balancecheck.judge([])


def test_judge_names_the_point_that_misses():
    with pytest.raises(balancecheck.BalanceError, match="weak feedforward"):
        balancecheck.judge([result("design", 0.1, 0.0), result("weak", 0.3, 0.5), result("strong", 0.6, 0.0)])


def test_side_of_inverts_the_cmim_model():
    cmim = flow.Cmim(1.5e-15, 40e-18)
    for side in (4.0, 13.55, 40.0):
        assert balancecheck.side_of(cmim.capacitance(side, side), cmim) == pytest.approx(side)


def test_without_feedforward_drops_one_line():
    text = check.without_feedforward(SUBCIRCUIT)
    assert "XCF2" not in text and "XCC x b2" in text
    with pytest.raises(check.CheckError, match="no single XCF2"):
        check.without_feedforward(text)
    with pytest.raises(check.CheckError, match="no single XCF2"):
        check.without_feedforward(SUBCIRCUIT + "XCF2 a b cap_cmim w=1e-6 l=1e-6\n")
