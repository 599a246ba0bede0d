"""Step 3: the balancing capacitor"""

import functools
import math
from dataclasses import dataclass

import numpy as np
import sympy
from scipy import optimize

from . import block


# a resistance that leaves a branch open
OPEN = 1e15


class Step3Error(Exception):
    pass


@functools.cache
def derivation():
    """The balance at Q2's base, derived from the node equations of X, Q2's base and Mf's drain.

    Q1 draws i1 from X, whose own admittance is Yx. Q2's base has the admittance Yb, and the feedforward
    reaches it from Mf's drain through Yf, while Mf's drain has the admittance Yd and Mf draws Jf = jf i1
    from it. Cc joins X and Q2's base. Returns v(b2) / i1 through Cc,
    v(b2) / i1 through the feedforward, and v(X) / i1, each as a function of Cc.
    """
    s, cc, yx, yb, yf, yd, jf = sympy.symbols("s C_c Y_x Y_b Y_f Y_d j_f")
    i1 = sympy.Symbol("i_1")
    vx, vb, vd = sympy.symbols("v_x v_b v_d")
    equations = [
        sympy.Eq(yx * vx + s * cc * (vx - vb), -i1),
        sympy.Eq(yb * vb + s * cc * (vb - vx) + yf * (vb - vd), 0),
        sympy.Eq(yd * vd + yf * (vd - vb), -jf * i1),
    ]
    solution = sympy.solve(equations, [vx, vb, vd], dict=True)[0]
    base = solution[vb] / i1
    through_cc = sympy.simplify(base.subs(jf, 0))
    through_feedforward = sympy.simplify(base - base.subs(jf, 0))
    collector = sympy.simplify(solution[vx] / i1)
    return {"symbols": (s, cc, yx, yb, yf, yd, jf), "cc": through_cc, "feedforward": through_feedforward, "x": collector}


@functools.cache
def _functions():
    found = derivation()
    return tuple(sympy.lambdify(found["symbols"], found[name], "numpy") for name in ("cc", "feedforward", "x"))


@dataclass(frozen=True)
class Node:
    """The admittances of the reduced model at one frequency, taken from the block model.

    to_outp and to_outn carry v(b2) and v(X) to the outputs, through Q2 and M4 and through M3.
    """
    freq: float
    yx: complex
    yb: complex
    yf: complex
    yd: complex
    jf: complex
    to_outp: complex
    to_outn: complex

    def arguments(self, cc):
        return (2j * math.pi * self.freq, cc, self.yx, self.yb, self.yf, self.yd, self.jf)

    def left(self, cc):
        """|outn| per unit of Q1's signal current."""
        return abs(self.to_outn * _functions()[2](*self.arguments(cc)))


def shares(node, cc):
    """The feedforward's part of outp over |outn|, as its magnitude P and its parts in phase and in quadrature
    with the Cc path's part."""
    through_feedforward = node.to_outp * _functions()[1](*node.arguments(cc))
    through_cc = node.to_outp * _functions()[0](*node.arguments(cc))
    p = abs(through_feedforward) / node.left(cc)
    angle = np.angle(through_feedforward) - np.angle(through_cc)
    return p, p * math.cos(angle), p * math.sin(angle)


def cc_path(node, cc):
    """|outp| that the Cc path alone gives, over |outn|."""
    return abs(node.to_outp * _functions()[0](*node.arguments(cc))) / node.left(cc)


def cc_for_share(node, p, quadrature=0.0, low=1e-16, high=20e-12):
    """The Cc whose path carries the remaining 1 - P of the outputs' balance (Eq. 3).

    P is the feedforward's part in phase with the Cc path. Its part in quadrature cannot be cancelled by
    Cc, and takes 1 - sqrt(1 - q^2) off what Cc must carry, so that the two parts add up to |outn|.
    """
    if abs(quadrature) >= 1:
        raise Step3Error(f"the feedforward alone gives {abs(quadrature):.3f} of outn in quadrature, which Cc can't balance")
    share = (1 - p) - (1 - math.sqrt(1 - quadrature ** 2))
    if not 0 < share < 1:
        raise Step3Error(f"the feedforward share P = {p:.3f} leaves nothing for Cc to carry in (0, 1)")

    def excess(cc):
        return cc_path(node, cc) - share

    if excess(low) > 0 or excess(high) < 0:
        raise Step3Error(f"no Cc from {low * 1e15:g} fF to {high * 1e12:g} pF carries {share:.3f} of the balance "
                         f"at {node.freq / 1e6:.1f} MHz")
    return optimize.brentq(excess, low, high, xtol=1e-19)


def published_eq5(p, gm1, cgs3, cgs2, freq):
    """Eq. 5 as printed, with Q1's gm for gm1, M3's Cgs for Cgs3 and Q2's Cpi for Cgs2."""
    w2 = (2 * math.pi * freq) ** 2
    return (1 - p) * (cgs3 ** 2 * w2 - gm1 ** 2) / (gm1 ** 2 + (1 - p) * (gm1 ** 2 - cgs3 ** 2 * w2)) * cgs2


def reduced(values, board, fc, q, rs, kelvin):
    """The reduced model's admittances at fc, read from the block model.

    Each admittance is that of its node in the full block with Cc and CF2 left out, so that Q1's Miller
    capacitance, Q2's input and the cascodes are all counted. Q1's and Mf's currents are those that give
    the block's open voltages at X and at Mf's drain through these admittances.
    """
    freq = np.array([fc])
    without = dict(values, cc=0.0, cf2=0.0, r_feed=OPEN)
    net = block.network(without, board, fc, q, rs, kelvin, feedforward=False)

    def driving(node):
        return complex(net.impedance(node, freq)[0])

    # X, Q2's base and Mf's drain as loaded by the rest
    yx, yb, yd = 1 / driving("x"), 1 / driving("b2"), 1 / driving("df")

    # Take Q1's and Mf's currents from the open voltages, not from gm times the control voltage. A current
    # of gm alone leaves out what Cbc and Cgd carry and how X's own swing moves Q1's and Mf's inputs, and
    # Cc then comes out lower the larger P is.
    i1 = -yx * net.transfer(freq, "x")("0", "src")[0]
    if not abs(i1) > 0:
        raise Step3Error(f"the source gives no signal at X at {fc / 1e6:.1f} MHz, so Q1 carries nothing to balance")
    jf = -yd * net.transfer(freq, "df")("0", "src")[0] / i1

    # fold the feedforward branch (RF, the node ff with its own capacitance, CF2) into a pi
    w = 2 * math.pi * fc
    to_drain, to_base, to_ground = 1 / values["r_feed"], 1j * w * values["cf2"], 1j * w * values["c_ff"]
    total = to_drain + to_base + to_ground
    yf = to_drain * to_base / total
    yd = yd + to_drain * to_ground / total
    yb = yb + to_base * to_ground / total

    # the outputs per volt at Q2's base and at X
    to_outp = net.transfer(freq, "outp")("0", "b2")[0] / driving("b2")
    to_outn = net.transfer(freq, "outn")("0", "x")[0] / driving("x")
    return Node(fc, yx, yb, yf, yd, jf, to_outp, to_outn)


@dataclass(frozen=True)
class Balance:
    freq: float
    p: float
    in_phase: float
    cc: float
    published: float
    iterations: int


def settle(node, cc=100e-15, steps=30, tolerance=1e-4):
    """P, its part in phase, Cc and the steps taken at one node set, iterated because Cc loads the node that
    the feedforward drives."""
    for step in range(1, steps + 1):
        p, in_phase, quadrature = shares(node, cc)
        new = cc_for_share(node, in_phase, quadrature)
        settled = abs(new - cc) <= tolerance * new
        cc = new
        if settled:
            return p, in_phase, cc, step
    raise Step3Error(f"P and Cc did not settle in {steps} steps at {node.freq / 1e6:.1f} MHz")


def balance(values, board, fc, q, rs, kelvin, steps=30, tolerance=1e-4):
    """P and Cc of one band centre."""
    node = reduced(values, board, fc, q, rs, kelvin)
    p, in_phase, cc, step = settle(node, values["cc"] if values["cc"] > 0 else 100e-15, steps, tolerance)
    published = published_eq5(p, values["q1_gm"], values["m3_cgs"], values["q2_cpi"], fc)
    return Balance(fc, p, in_phase, cc, published, step)
