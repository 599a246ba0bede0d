"""Tests of steps 4 and 5 and of the block model"""

import math
from pathlib import Path

import numpy as np
import pytest

from scry import block, board, design, flow, spec, step5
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


def test_published_eq21_by_hand(values):
    tt = values["tt"]
    w = 2 * math.pi * 1.4e9
    ct = tt["cex"] + tt["q1_cpi"]
    hand = 2 * tt["r_load"] * tt["q1_gm"] * tt["mf_gm"] / (50 * ct * (tt["cc"] + tt["cl"]) * w ** 2)
    # Eq. 21's approximation holds when Ls gmf gm2 and Cc are small against gmf / w
    assert step5.published_eq21(tt, BOARD, 1.4e9, 50) == pytest.approx(hand, rel=0.5)
