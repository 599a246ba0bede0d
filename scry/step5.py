"""Steps 4 and 5: the load capacitor, the feedforward gain and the estimates"""

import math
from dataclasses import dataclass

import numpy as np

from . import block


class Step5Error(Exception):
    pass


@dataclass(frozen=True)
class Cancellation:
    """Eq. 14 at Q2's base: the feedforward gain from Q1's base to Q2's base that cancels Q1's collector noise."""
    freq: float
    af_cancel: complex
    af: complex
    residual: float


def feedforward_gain(values, board, fc, q, rs, kelvin):
    """Af, the voltage gain from Q1's base to Q2's base that Mf's drain current brings, with every path loaded.

    By superposition on Mf's transconductance: the block with Mf's gm set to zero gives the gate's share of
    Q1's base voltage and the transfer from Mf's drain current to Q2's base.
    """
    freq = np.array([fc])
    idle = block.network(dict(values, mf_gm=0.0), board, fc, q, rs, kelvin)
    gate_over_base = idle.transfer(freq, "gf")("0", "src")[0] / idle.transfer(freq, "b1")("0", "src")[0]
    drain_to_base = idle.transfer(freq, "b2")("df", "0")[0]
    return values["mf_gm"] * gate_over_base * drain_to_base


def cancellation(values, board, fc, q, rs, kelvin):
    """Af that cancels Q1's collector noise at Q2's base, the Af of the design and the noise left there.

    Q1's collector noise reaches Q2's base through Cc from X, and reaches Q1's base through Ls and CT with
    the opposite sign to the signal. With Mf's gm set to zero, an Af of -v(b2) / v(b1), both for that noise,
    cancels it at Q2's base (the published Eq. 14 with Q2's base in place of M2's source).
    """
    freq = np.array([fc])
    idle = block.network(dict(values, mf_gm=0.0), board, fc, q, rs, kelvin)
    b1 = idle.transfer(freq, "b1")("x", "q1ei")[0]
    b2 = idle.transfer(freq, "b2")("x", "q1ei")[0]
    if abs(b1) == 0:
        raise Step5Error(f"Q1's collector noise does not reach its base at {fc / 1e6:.1f} MHz")
    af_cancel = -b2 / b1
    af = feedforward_gain(values, board, fc, q, rs, kelvin)

    full = block.network(values, board, fc, q, rs, kelvin)
    residual = abs(full.transfer(freq, "b2")("x", "q1ei")[0]) / abs(b2)
    return Cancellation(fc, af_cancel, af, residual)


def worst_share(balances):
    """The largest P, the feedforward's part of the outputs' balance, over step 3's balances at the band centres."""
    if not balances:
        raise Step5Error("step 3 gave no balance to read P from")
    return max(item.p for item in balances)


def share_holds(balances, p_max):
    """Whether P stays at p_max or under at every band centre. Past about 0.6 the balance leaves Cc too little to
    carry, so a feedforward that cancels more of Q1's noise is no lever (design review finding 15)."""
    return worst_share(balances) <= p_max


@dataclass(frozen=True)
class Estimate:
    """Gain and NF of the block model at each band centre."""
    gain_db: tuple
    nf_db: tuple
    imbalance_db: tuple


def estimate(values, board, bands, kelvin, feedforward=True):
    gains, nfs, imbalances = [], [], []
    for fc in bands.centres:
        figures = block.band_figures(values, board, np.array([fc]), fc, bands.q, bands.rs, kelvin, feedforward)
        gains.append(float(figures["gain_db"][0]))
        nfs.append(float(figures["nf_db"][0]))
        imbalances.append(float(figures["amp_imbalance_db"][0]))
    return Estimate(tuple(gains), tuple(nfs), tuple(imbalances))


def published_eq21(values, board, fc, rs):
    """|Av| of the published Eq. 21 with Q1's, Q2's and Mf's transconductances and CT = Cex + Cpi."""
    w = 2 * math.pi * fc
    ct = values["cex"] + values["q1_cpi"]
    cc, cl = values["cc"], values["cl"]
    gm1, gm2, gmf, rl, ls = values["q1_gm"], values["q2_gm"], values["mf_gm"], values["r_load"], board.ls
    return (2 * rl * gm1 / (rs * ct * (cc + cl) * w)
            * math.sqrt((cc + ls * gmf * gm2) ** 2 + gmf ** 2 / w ** 2 * (1 - ls * ct * w ** 2) ** 2))
