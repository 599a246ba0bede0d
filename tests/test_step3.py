"""Tests of step 3"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest
import sympy
from scipy import optimize

from scry import block, board, design, flow, spec, step3
from scry.sizes import load

F = 1.4e9
W = 2 * math.pi * F
CB = 300e-15


def node(p_feedforward=0.0, yx=10.0):
    """X held by a large conductance, Q2's base a plain capacitance, and outputs that follow their nodes one to one."""
    return step3.Node(F, yx, 1j * W * CB, 0j, 1e-3 + 0j, p_feedforward, 1.0, 1.0)


def test_derivation_solves_the_node_equations():
    found = step3.derivation()
    s, cc, yx, yb, yf, yd, jf = found["symbols"]
    values = {s: 2j * math.pi * F, cc: 200e-15, yx: 0.017 + 0.002j, yb: 2e-4 + 2e-3j, yf: 1e-4 + 1e-3j, yd: 4e-3 + 3e-4j, jf: 0.08 + 0.05j}

    # solve the same three nodes with numpy for one ampere of i1
    sv = values[s] * values[cc]
    matrix = np.array([[values[yx] + sv, -sv, 0], [-sv, values[yb] + sv + values[yf], -values[yf]], [0, -values[yf], values[yd] + values[yf]]])
    vx, vb, _ = np.linalg.solve(matrix, [-1, 0, -values[jf]])
    assert complex(found["x"].subs(values)) == pytest.approx(vx, rel=1e-9)
    assert complex((found["cc"] + found["feedforward"]).subs(values)) == pytest.approx(vb, rel=1e-9)
    assert complex(found["feedforward"].subs({**values, jf: 0})) == 0


@pytest.mark.parametrize("p", [0.25, 0.5, 0.75])
def test_cc_against_the_capacitive_divider(p):
    # with X held still, Cc / (Cc + Cb) = 1 - P, so Cc = (1 - P) Cb / P
    cc = step3.cc_for_share(node(yx=1e6), p)
    print(f"P {p}: Cc {cc * 1e15:.2f} fF")
    assert cc > 0
    assert cc == pytest.approx((1 - p) * CB / p, rel=1e-3, abs=0)


def test_larger_p_needs_less_cc():
    low, high = step3.cc_for_share(node(), 0.2), step3.cc_for_share(node(), 0.4)
    assert low > high


def test_quadrature_takes_share_off_cc():
    plain, turned = step3.cc_for_share(node(), 0.3), step3.cc_for_share(node(), 0.3, quadrature=0.4)
    assert turned < plain


@pytest.mark.parametrize("p, quadrature", [(0.0, 0.0), (1.0, 0.0), (-0.01, 0.0), (0.3, 1.0), (0.3, -1.0)])
def test_shares_past_their_limits_fail(p, quadrature):
    with pytest.raises(step3.Step3Error):
        step3.cc_for_share(node(), p, quadrature)


def test_shares_just_inside_their_limits_hold():
    assert step3.cc_for_share(node(yx=1e6), 0.02) > step3.cc_for_share(node(yx=1e6), 0.99) > 0
    step3.cc_for_share(node(), 0.3, quadrature=0.5)


def test_share_out_of_reach_fails():
    # a base too large for any drawable Cc to bring up to the share
    with pytest.raises(step3.Step3Error, match="no Cc"):
        step3.cc_for_share(step3.Node(F, 10.0, 1j * W * 1e-9, 0j, 1e-3 + 0j, 0.0, 1.0, 1.0), 0.001)


def test_published_eq5_is_negative_for_an_hbt():
    # gm1 is far above w Cgs3, so Eq. 5 tends to -(1 - P) / (2 - P) Cgs2 (design review finding 5)
    for p in (0.1, 0.5, 0.9):
        value = step3.published_eq5(p, 0.075, 35e-15, 40e-15, F)
        assert value < 0
        assert value == pytest.approx(-(1 - p) / (2 - p) * 40e-15, rel=1e-3, abs=0)


def test_shares_of_a_node():
    feedforward = step3.Node(F, 0.017 + 0.002j, 2e-4 + 2e-3j, 1e-4 + 1e-3j, 4e-3 + 3e-4j, 0.08 + 0.05j, 1.0, 1.0)
    p, in_phase, quadrature = step3.shares(feedforward, 200e-15)
    assert p > 0
    assert in_phase ** 2 + quadrature ** 2 == pytest.approx(p ** 2)
    assert step3.shares(node(), 200e-15)[0] == 0


def settling():
    """Q2 four times as strong as M3, and a feedforward that brings about a third of outn."""
    return step3.Node(F, 0.017 + 0.002j, 1j * W * CB, 1e-4 + 1e-3j, 4e-3 + 3e-4j, 0.08 + 0.05j, 4.0, 1.0)


def test_settle_finds_the_fixed_point():
    feedforward = settling()
    p, in_phase, cc, steps = step3.settle(feedforward)
    _, again, quadrature = step3.shares(feedforward, cc)
    assert again == pytest.approx(in_phase, rel=1e-3)
    assert step3.cc_for_share(feedforward, in_phase, quadrature) == pytest.approx(cc, rel=1e-4, abs=0)
    assert 0.1 < p < 0.9 and 1 <= steps < 30


def test_settle_refuses_too_few_steps():
    with pytest.raises(step3.Step3Error, match="did not settle in 1 steps"):
        step3.settle(settling(), steps=1, tolerance=0.0)


# the block model of the committed sizes at the nominal corner, without the layout's net capacitances
ROOT = Path(__file__).parent.parent
SPEC = spec.load(ROOT / "signoff" / "gnss_lna.limits.toml")
DESIGN = design.load(ROOT / "blocks" / "gnss_lna" / "design.toml")
FLAT = load(ROOT / "blocks" / "gnss_lna" / "sizes.toml")
BOARD = board.Board(FLAT["board.l1"], FLAT["board.c1"], FLAT["board.l2"], FLAT["board.ls"])
BANDS = flow.bands_of(SPEC, DESIGN)
KELVIN = SPEC.corner("tt").temp + 273.15


@pytest.fixture(scope="module")
def points(tmp_path_factory):
    """The block model's values at the design's feedforward and at the balance check's two points."""
    # measure into a copy of the facts, so that a point missing from them leaves the committed file alone
    folder = tmp_path_factory.mktemp("facts")
    shutil.copy(ROOT / "blocks" / "gnss_lna" / "facts.json", folder / "facts.json")
    sizes = flow.nested(FLAT)
    found, _ = flow.measured_facts(SPEC, DESIGN, sizes, folder / "facts.json", folder / "runs")
    nominal = found["tt"]
    values = flow.block_values(DESIGN, sizes, nominal, FLAT["cmim.cex.w"], SPEC.param("cload"), parasitics=False)
    cmim = flow.cmim_model(nominal)
    found = {"design": values}
    for index, (name, (side, _, _)) in enumerate(zip(("weak", "strong"), DESIGN.steps3to5["balance_points"]), 1):
        found[name] = dict(values, cf2=cmim.capacitance(side, side), r_feed=1 / nominal[f"rf_point{index}"]["g"])
    return found


def network_balance(values, fc):
    """The Cc at which the whole block model gives |outp| = |outn|."""
    def ratio(log_cc):
        net = block.network(dict(values, cc=math.exp(log_cc)), BOARD, fc, BANDS.q, BANDS.rs, KELVIN)
        out = block.signal(net, np.array([fc]))
        return math.log(abs(out.outp[0]) / abs(out.outn[0]))
    return math.exp(optimize.brentq(ratio, math.log(20e-15), math.log(3e-12), xtol=1e-9))


@pytest.mark.parametrize("name", ["design", "weak", "strong"])
@pytest.mark.parametrize("band", [0, 1])
def test_reduced_model_balances_as_the_whole_block(points, name, band):
    # the reduced model must not part from the network it is read from, whatever P is
    fc = BANDS.centres[band]
    found = step3.balance(points[name], BOARD, fc, BANDS.q, BANDS.rs, KELVIN)
    whole = network_balance(points[name], fc)
    print(f"{name} {band}: P {found.p:.2f}, Cc {found.cc * 1e15:.1f} fF, whole block {whole * 1e15:.1f} fF")
    assert found.cc == pytest.approx(whole, rel=0.01, abs=0)


def test_check_points_lie_on_either_side_of_one_half(points):
    shares = [step3.balance(points[name], BOARD, BANDS.centres[0], BANDS.q, BANDS.rs, KELVIN).p for name in ("design", "strong")]
    assert shares[0] < 0.5 < shares[1]


def test_reduced_model_refuses_a_dead_input_stage(points):
    dead = dict(points["design"], cin=0.0)
    with pytest.raises(step3.Step3Error, match="no signal at X"):
        step3.reduced(dead, BOARD, BANDS.centres[0], BANDS.q, BANDS.rs, KELVIN)
