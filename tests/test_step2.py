"""Tests of step 2"""

import dataclasses

import numpy as np
import pytest

from scry import board, inputstage, step2

# element values near the tt corner of gnss_lna
STAGE = inputstage.Stage(
    gm=0.0747, cpi=47.8e-15, gpi=9.6e-5, cmu=5.2e-15, cbx=12e-15, ccs=12.4e-15, rb=8.1, re=2.4,
    gm_cascode=0.0166, gds_cascode=1e-3, c_cascode=43.6e-15, g_drain=0.0285, c_drain=230e-15,
     cex=720e-15, cin=29.6e-12, r_bias=10.3e3, cf1=1.36e-12,
    g_gate=4.8e-5, c_gate=50e-15, cc=0.22e-12, c_b2=0.4e-12, c_rfin=289e-15, c_b1=110e-15, c_e1=164e-15, c_x=48e-15)

BANDS = step2.Bands(centres=(1227.6e6, 1575.42e6), edges=((1217.37e6, 1237.83e6), (1565.19e6, 1585.65e6)),
                    rs=50.0, q=40.0, s11_max=(-10.5, -10.5), points=5)
INDUCTORS = board.Series(tuple(np.round(np.arange(0.5, 3.95, 0.1), 2) * 1e-9) + board.e_series(board.E24, 4.3e-9, 100e-9),
                         ((1e-9, 0.05e-9, 0.0), (1e-6, 0.1e-9, 0.02)))
CAPACITORS = board.Series(board.e_series(board.E24, 0.5e-12, 100e-12), ((1e-6, 0.1e-12, 0.02),))
PARTS = step2.Parts(INDUCTORS, CAPACITORS)
EXACT = step2.Parts(board.Series(INDUCTORS.values, ((1e-6, 0.0, 0.0),)), board.Series(CAPACITORS.values, ((1e-6, 0.0, 0.0),)))


def test_continuous_member_matches_at_both_centres():
    chip = step2.Chip({"tt": STAGE}, BANDS)
    member = step2.continuous_member(chip, "tt", 1.39e9, BANDS)
    totals = [board.series_impedance(member.board, f, f, BANDS.q) + chip.impedance("tt", member.board.ls, band, f)[0]
              for band, f in enumerate(BANDS.centres)]
    print("Z at the centres:", np.round(totals, 2))
    assert np.mean([z.real for z in totals]) == pytest.approx(50, abs=1e-4)
    assert all(abs(z.imag) < 1e-3 for z in totals)


def test_choose_holds_and_takes_the_least_loss():
    stages = {"tt": STAGE, "hot": dataclasses.replace(STAGE, gm=0.06), "cold": dataclasses.replace(STAGE, gm=0.09)}
    result = step2.choose(stages, BANDS, PARTS, "tt", 40)
    chosen = result.chosen
    print("chosen", chosen.board, chosen.worst_s11_db)
    assert all(worst <= limit for worst, limit in zip(chosen.worst_s11_db, BANDS.s11_max))
    for value, series in ((chosen.board.l1, INDUCTORS), (chosen.board.c1, CAPACITORS), (chosen.board.l2, INDUCTORS), (chosen.board.ls, INDUCTORS)):
        assert value in series.values
    assert result.holding >= 1 and result.tried >= result.holding


def test_tolerances_make_the_choice_harder():
    stages = {"tt": STAGE}
    exact = step2.choose(stages, BANDS, EXACT, "tt", 40)
    toleranced = step2.choose(stages, BANDS, PARTS, "tt", 40)
    assert toleranced.holding < exact.holding


def test_no_holding_board_fails_with_its_best():
    strict = dataclasses.replace(BANDS, s11_max=(-60.0, -60.0))
    with pytest.raises(step2.Step2Error, match="no purchasable member.*the best reaches"):
        step2.choose({"tt": STAGE}, strict, PARTS, "tt", 20)


def test_band_pair_with_no_member_fails():
    # too little transconductance: no Ls brings the input resistance up to 50 ohm
    lossy = dataclasses.replace(STAGE, gm=1e-3)
    with pytest.raises(step2.Step2Error, match="no member of the family"):
        step2.choose({"tt": lossy}, BANDS, PARTS, "tt", 10)


def test_unknown_nominal_corner_fails():
    with pytest.raises(step2.Step2Error, match="nominal corner"):
        step2.choose({"tt": STAGE}, BANDS, PARTS, "slow", 10)


@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_worst_s11_takes_the_worse_corner_in_either_order(order):
    variants = {"good": STAGE, "bad": dataclasses.replace(STAGE, gm=0.12)}
    stages = {name: variants[name] for name in order}
    chip = step2.Chip(stages, BANDS)
    member = step2.continuous_member(step2.Chip({"good": STAGE}, BANDS), "good", 1.39e9, BANDS)
    worst, places = step2.worst_s11(chip, member.board, BANDS, EXACT)
    alone, _ = step2.worst_s11(step2.Chip({"bad": variants["bad"]}, BANDS), member.board, BANDS, EXACT)
    assert worst == alone
    assert places[0][0] == "bad" and places[1][0] == "bad"


def test_loss_grows_with_the_resonator_current():
    # a pole near a band puts a small L1 and a large C1 in front, which costs noise (design review finding 10)
    chip = step2.Chip({"tt": STAGE}, BANDS)
    middle = step2.continuous_member(chip, "tt", 1.39e9, BANDS)
    edge = step2.continuous_member(chip, "tt", 1.26e9, BANDS)
    assert edge.loss_db > middle.loss_db
