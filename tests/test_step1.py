"""Tests of step 1"""

import math

import pytest

from scry import step1

# Low-Noise Amplifiers, Section 9.4: 237 um for these values
BOOK = {"omega": 2 * math.pi * 2.44e9, "length": 0.13e-6, "cox": 14.1e-3, "rs": 50.0}
BOOK_WIDTH_UM = 237
TOLERANCE_UM = 0.5


def within_book(width):
    return abs(width * 1e6 - BOOK_WIDTH_UM) <= TOLERANCE_UM


def test_book_width():
    width = step1.optimum_width(**BOOK)
    print(f"W = {width * 1e6:.2f} um")
    assert within_book(width)


@pytest.mark.parametrize("name, factor", [("cox", 1.004), ("cox", 0.998), ("length", 1.004), ("omega", 0.998), ("rs", 1.004)])
def test_inputs_just_past_tolerance_leave_it(name, factor):
    inputs = dict(BOOK, **{name: BOOK[name] * factor})
    assert not within_book(step1.optimum_width(**inputs))


@pytest.mark.parametrize("width_um, inside", [(236.5, True), (237.5, True), (236.49, False), (237.51, False)])
def test_tolerance_edges(width_um, inside):
    assert within_book(width_um * 1e-6) is inside


def test_optimum_ct_is_two_ninths_over_w_rs():
    # Cgs = 2/3 Cox W L with W from Eq. 1 is 2 / (9 w Rs), whatever Cox and L are
    omega = 2 * math.pi * 1.385e9
    for cox, length in ((14.1e-3, 0.13e-6), (15.4e-3, 0.5e-6)):
        width = step1.optimum_width(omega, length, cox, 50)
        assert step1.gate_capacitance(cox, width, length) == pytest.approx(2 / (9 * omega * 50), rel=1e-12)
    assert step1.gate_capacitance(15.4e-3, step1.optimum_width(omega, 0.13e-6, 15.4e-3, 50), 0.13e-6) == pytest.approx(510.7e-15, rel=1e-3, abs=0)


@pytest.mark.parametrize("name", ["omega", "length", "cox", "rs"])
def test_bad_inputs_fail(name):
    with pytest.raises(step1.Step1Error):
        step1.optimum_width(**dict(BOOK, **{name: 0.0}))


def test_size_gives_cex_and_a_drawable_square():
    result = step1.size(1.385e9, 15.4e-3, 0.13e-6, 50, 48e-15, 1.5, 1.5e-15, 40e-18)
    assert result.ct == pytest.approx(1.5 * result.ct_optimum)
    assert result.cex == pytest.approx(result.ct - 48e-15, rel=1e-6, abs=0)
    assert result.cex_side == pytest.approx(round(result.cex_side / step1.CMIM_STEP) * step1.CMIM_STEP)
    assert abs(result.cex_drawn - result.cex) < 1.5e-15 * 2 * result.cex_side * step1.CMIM_STEP + 1e-18


def test_cpi_over_ct_fails():
    with pytest.raises(step1.Step1Error, match="exceeds the target CT"):
        step1.size(1.385e9, 15.4e-3, 0.13e-6, 50, 0.6e-12, 1.0, 1.5e-15, 40e-18)


def test_cmim_side_inverts_capacitance():
    for capacitance in (100e-15, 719e-15, 7e-12):
        side = step1.cmim_side(capacitance, 1.5e-15, 40e-18)
        assert step1.cmim_capacitance(side, side, 1.5e-15, 40e-18) == pytest.approx(capacitance, abs=1.5e-15 * side * 0.1)
