"""Tests of steps 4 and 5 and of the block model"""

import dataclasses
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from scry import block, board, design, flow, spec, step3, step5
from scry.network import Network
from scry.sizes import load

ROOT = Path(__file__).parent.parent
SPEC = spec.load(ROOT / "signoff" / "gnss_lna.limits.toml")
DESIGN = design.load(ROOT / "blocks" / "gnss_lna" / "design.toml")
FLAT = load(ROOT / "blocks" / "gnss_lna" / "sizes.toml")
BOARD = board.Board(FLAT["board.l1"], FLAT["board.c1"], FLAT["board.l2"], FLAT["board.ls"])
BANDS = flow.bands_of(SPEC, DESIGN)


@pytest.fixture(scope="module")
def values(tmp_path_factory):
    # the committed facts answer every point, so no ngspice runs here
    sizes = flow.nested(FLAT)
    found, cache = flow.measured_facts(SPEC, DESIGN, sizes, ROOT / "blocks" / "gnss_lna" / "facts.json", tmp_path_factory.mktemp("runs"))
    return {corner: flow.block_values(DESIGN, sizes, found[corner], FLAT["cmim.cex.w"], SPEC.param("cload")) for corner in found}


def test_block_model_lacks_a_value_fails(values):
    partial = dict(values["tt"])
    del partial["cl"]
    with pytest.raises(block.BlockError, match="lacks cl"):
        block.network(partial, BOARD, 1.4e9, 40, 50, 300)


def test_estimates_are_those_of_an_amplifier(values):
    found = step5.estimate(values["tt"], BOARD, BANDS, 300.15)
    print(found)
    assert all(15 < gain < 30 for gain in found.gain_db)
    assert all(0.5 < nf < 3 for nf in found.nf_db)


def attenuator(kelvin):
    """A matched source into a 50 ohm resistor and an ideal 1 S transconductor, all at kelvin: F = 2 there."""
    net = Network()
    net.add_resistor("s", "src", "0", 50.0, kelvin)
    net.add_resistor("term", "src", "0", 50.0, kelvin)
    net.add("G", "m", "0", "outp", 1.0, ("src", "0"))
    net.add("R", "load", "outp", "0", 1.0)
    net.add("R", "loadn", "outn", "0", 1.0)
    return net


def test_noise_of_a_resistor_attenuator():
    nf, shares = block.noise_figure(attenuator(290.0), np.array([1e9]), 290.0)
    assert nf[0] == pytest.approx(10 * math.log10(2))
    assert shares["Rs"][0] == pytest.approx(0.5)


def test_noise_figure_refers_to_290_kelvin():
    # F at 360 K is 2; referred to 290 K it is 1 + 360 / 290
    nf, _ = block.noise_figure(attenuator(360.0), np.array([1e9]), 360.0)
    assert nf[0] == pytest.approx(10 * math.log10(1 + 360 / 290))


def test_cancellation_of_the_design(values):
    for fc in BANDS.centres:
        found = step5.cancellation(values["tt"], BOARD, fc, BANDS.q, BANDS.rs, 300.15)
        print(found)
        # the design takes far less Af than cancels, and removes part of Q1's noise at Q2's base
        assert abs(found.af) < abs(found.af_cancel)
        assert 0 < found.residual < 1
        # the cancelling Af inverts, as the published Eq. 14 wants
        assert found.af_cancel.real < 0


def test_residual_follows_the_ratio_of_af_to_the_cancelling_af(values):
    # by superposition the noise left at Q2's base is |1 - Af / Af_cancel|, up to Mf's own feedback through Cgd
    fc = BANDS.centres[0]
    for scale in (1, 5, 10):
        trial = dict(values["tt"], mf_gm=values["tt"]["mf_gm"] * scale)
        found = step5.cancellation(trial, BOARD, fc, BANDS.q, BANDS.rs, 300.15)
        print(scale, abs(found.af), found.residual, abs(1 - found.af / found.af_cancel))
        assert found.residual == pytest.approx(abs(1 - found.af / found.af_cancel), abs=0.1)


# The approximation below held at Cc 8.75 um and Ls 1.2 nH, failed at Ls 1.4 nH and CL 17.1 um (55 % off the
# full form), and holds again at the sizes from the layout's own net capacitances (Ls 1.2 nH, Cc 8.1 um,
# CL 17.1 um), 45 % off. A board with a larger Ls will fail it again.
def test_published_eq21_by_hand(values):
    tt = values["tt"]
    w = 2 * math.pi * 1.4e9
    ct = tt["cex"] + tt["q1_cpi"]
    hand = 2 * tt["r_load"] * tt["q1_gm"] * tt["mf_gm"] / (50 * ct * (tt["cc"] + tt["cl"]) * w ** 2)
    # Eq. 21's approximation holds when Ls gmf gm2 and Cc are small against gmf / w
    assert step5.published_eq21(tt, BOARD, 1.4e9, 50) == pytest.approx(hand, rel=0.5)


def test_published_eq21_at_one_point_by_hand():
    # gm1 50 mS, gm2 60 mS, gmf 10 mS, RL 200 ohm, CT 0.5 pF, Cc 100 fF, CL 200 fF, Ls 1 nH, Rs 50 ohm, 1.5 GHz
    trial = {"cex": 0.4e-12, "q1_cpi": 0.1e-12, "cc": 100e-15, "cl": 200e-15,
             "q1_gm": 0.05, "q2_gm": 0.06, "mf_gm": 0.01, "r_load": 200.0}
    network = board.Board(1e-9, 10e-12, 5e-9, 1e-9)
    # w = 9.42478e9 and 2 RL gm1 / (Rs CT (Cc + CL) w) = 2.8294e14 per farad
    # Cc + Ls gmf gm2 = 0.7 pF, gmf / w (1 - Ls CT w^2) = 1.06103 pF x 0.95559 = 1.01391 pF, root 1.23208 pF
    assert step5.published_eq21(trial, network, 1.5e9, 50) == pytest.approx(348.61, rel=1e-3)


# the share P of the balance that step 5 allows

def balances(*shares):
    return [step3.Balance(1.4e9, share, share, 100e-15, 0.0, 1) for share in shares]


@pytest.mark.parametrize("shares, holds", [
    ((0.5999, 0.2), True), ((0.2, 0.5999), True), ((0.6, 0.6), True),
    ((0.6001, 0.2), False), ((0.2, 0.6001), False),
])
def test_share_holds_up_to_its_bound(shares, holds):
    assert step5.share_holds(balances(*shares), 0.6) is holds


def test_worst_share_is_the_larger_in_either_order():
    assert step5.worst_share(balances(0.3, 0.61)) == 0.61
    assert step5.worst_share(balances(0.61, 0.3)) == 0.61


def test_share_without_balances_fails():
    with pytest.raises(step5.Step5Error, match="no balance to read P from"):
        step5.worst_share([])


@pytest.fixture(scope="module")
def sizing(tmp_path_factory):
    """Steps 3 to 5 on the committed sizes and facts with a given bound on P; the facts answer every point."""
    sizes = flow.nested(FLAT)
    found, _ = flow.measured_facts(SPEC, DESIGN, sizes, ROOT / "blocks" / "gnss_lna" / "facts.json",
                                   tmp_path_factory.mktemp("runs"))
    first = SimpleNamespace(cex_side=FLAT["cmim.cex.w"])

    def run(p_max):
        bounded = dataclasses.replace(DESIGN, steps3to5=dict(DESIGN.steps3to5, p_max=p_max))
        return flow.steps3to5(SPEC, bounded, found, first, BOARD, BANDS, sizes, progress=print)
    return run


def test_step5_searches_within_the_design_bound(sizing):
    settled = sizing(DESIGN.steps3to5["p_max"])
    shares = [row[5] for row in settled.cf2_scan]
    print("P over the CF2 search:", [round(float(share), 3) for share in shares])
    assert DESIGN.steps3to5["p_max"] == 0.6
    assert all(share <= 0.6 for share in shares) and step5.worst_share(settled.balances) <= 0.6


def test_step5_stops_at_the_first_cf2_past_the_bound(sizing):
    share = step5.worst_share(sizing(DESIGN.steps3to5["p_max"]).balances)
    inside = sizing(share + 1e-3)
    assert inside.cf2_length == DESIGN.steps3to5["cf2_lengths"][0] and len(inside.cf2_scan) == 1
    with pytest.raises(step5.Step5Error, match=r"even the smallest CF2 is refused: CF2 4 um gives P 0\.0\d+, over"):
        sizing(share - 1e-3)
