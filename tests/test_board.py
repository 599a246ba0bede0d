"""Tests of the off-chip network and the small-signal networks"""

import math

import numpy as np
import pytest

from scry import board
from scry.network import Network, NetworkError

F_L2, F_L1 = 1227.6e6, 1575.42e6


def reactance(values, freq):
    return board.series_impedance(values, freq, freq, math.inf).imag


def test_member_cancels_both_reactances():
    l1, c1, l2 = board.member(1.4e9, F_L2, F_L1, 130.0, 100.0)
    found = board.Board(l1, c1, l2, 1e-9)
    assert found.pole == pytest.approx(1.4e9)
    assert reactance(found, F_L2) == pytest.approx(130.0, rel=1e-9)
    assert reactance(found, F_L1) == pytest.approx(100.0, rel=1e-9)


def test_member_with_the_bands_swapped_fails():
    # a capacitive chip needs more reactance in the lower band, so the swapped pair has no positive L1
    with pytest.raises(board.BoardError, match="no positive"):
        board.member(1.4e9, F_L2, F_L1, 100.0, 130.0)


@pytest.mark.parametrize("pole", [F_L2, F_L1, 1.0e9, 2.0e9])
def test_pole_outside_the_bands_fails(pole):
    with pytest.raises(board.BoardError, match="must lie between"):
        board.member(pole, F_L2, F_L1, 130.0, 100.0)


def test_pole_just_inside_the_bands_holds():
    board.member(F_L2 * 1.0001, F_L2, F_L1, 130.0, 100.0)
    board.member(F_L1 * 0.9999, F_L2, F_L1, 130.0, 100.0)


def test_losses_give_q_at_the_centre():
    part = board.inductor(1.5e9, 10e-9, 1.5e9, 40)
    assert part.imag / part.real == pytest.approx(40)
    cap = board.capacitor(1.5e9, 10e-12, 1.5e9, 40)
    assert -cap.imag / cap.real == pytest.approx(40)
    # the resistance belongs to the band centre, not to the point
    assert board.inductor(1.2e9, 10e-9, 1.5e9, 40).real == pytest.approx(part.real)


def test_reflection_of_a_matched_and_a_doubled_load():
    assert abs(board.reflection(50.0, 50.0)) == 0
    assert board.db(board.reflection(100.0, 50.0)) == pytest.approx(20 * math.log10(1 / 3))


SERIES = board.Series(tuple(x * 1e-9 for x in (0.5, 0.6, 0.7, 1.0, 1.2)), ((1e-9, 0.05e-9, 0.0), (1e-6, 0.1e-9, 0.02)))


def test_neighbours():
    assert SERIES.neighbours(0.65e-9) == (0.6e-9, 0.7e-9)
    assert SERIES.neighbours(0.6e-9) == (0.6e-9,)
    assert SERIES.neighbours(1.2e-9) == (1.2e-9,)


@pytest.mark.parametrize("value", [0.49e-9, 1.21e-9])
def test_neighbours_outside_the_series_fail(value):
    with pytest.raises(board.BoardError, match="outside"):
        SERIES.neighbours(value)


def test_tolerance_tiers_and_the_larger_part():
    assert SERIES.tolerance(0.999e-9) == pytest.approx(0.05e-9)
    assert SERIES.tolerance(1.0e-9) == pytest.approx(0.1e-9)
    assert SERIES.tolerance(4.9e-9) == pytest.approx(0.1e-9)
    assert SERIES.tolerance(5.1e-9) == pytest.approx(0.102e-9)
    with pytest.raises(board.BoardError):
        SERIES.tolerance(1e-6)


def test_e24():
    values = board.e_series(board.E24, 10e-12, 22e-12)
    assert values == (10e-12, 11e-12, 12e-12, 13e-12, 15e-12, 16e-12, 18e-12, 20e-12, 22e-12)


def test_network_rc_against_hand():
    net = Network()
    net.add("R", "1", "a", "b", 30.0)
    net.add("C", "1", "b", "0", 1e-12)
    freq = np.array([1e9, 2e9])
    expected = 30 + 1 / (1j * 2 * np.pi * freq * 1e-12)
    assert np.allclose(net.impedance("a", freq), expected)


def test_network_vccs_sign():
    # a common-emitter stage with an emitter resistor: the input resistance is rpi + (1 + gm rpi) re
    net = Network()
    net.add("R", "pi", "b", "e", 1000.0)
    net.add("R", "e", "e", "0", 10.0)
    net.add("G", "m", "c", "e", 0.1, ("b", "e"))
    net.add("R", "load", "c", "0", 100.0)
    assert net.impedance("b", 1e6)[0].real == pytest.approx(1000 + (1 + 100) * 10)


def test_network_spice_lines():
    net = Network()
    net.add("L", "s", "e1", "ls", 1.2e-9)
    net.add("G", "m", "x", "ei", 0.07, ("bi", "ei"))
    assert net.spice().splitlines() == ["Ls e1 ls 1.2e-09", "Gm x ei bi ei 0.07"]


@pytest.mark.parametrize("kind, value", [("R", 0.0), ("L", -1e-9), ("C", -1e-15), ("R", float("nan")), ("X", 1.0)])
def test_network_refuses_bad_elements(kind, value):
    with pytest.raises(NetworkError):
        Network().add(kind, "1", "a", "0", value)


def test_network_floating_node_fails():
    net = Network()
    net.add("C", "1", "a", "b", 1e-12)
    net.add("C", "2", "c", "d", 1e-12)
    with pytest.raises(NetworkError):
        net.impedance("a", 0.0)
    with pytest.raises(NetworkError, match="no element"):
        net.impedance("z", 1e9)
