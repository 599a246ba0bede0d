"""Small-signal model of the whole block"""

import math
from dataclasses import dataclass

import numpy as np

from . import board as boardlib
from .network import BOLTZMANN, CHARGE, Network
from .parasitics import MODEL_NETS

# element values that a block model needs, in SI units, and the layout's couplings between its nets
VALUES = (
    "q1_gm", "q1_cpi", "q1_gpi", "q1_cmu", "q1_cbx", "q1_ccs", "q1_rb", "q1_re", "q1_ic",
    "q2_gm", "q2_cpi", "q2_gpi", "q2_cmu", "q2_cbx", "q2_ccs", "q2_rb", "q2_re", "q2_ic",
    "m3_gm", "m3_gmb", "m3_gds", "m3_cgs", "m3_cgd", "m3_cjs", "m3_sid",
    "m4_gm", "m4_gmb", "m4_gds", "m4_cgs", "m4_cgd", "m4_cjs", "m4_sid",
    "mf_gm", "mf_gds", "mf_cgs", "mf_cgd", "mf_sid",
    "cex", "cin", "cc", "cl", "cf1", "cf2",
    "r_load", "r_bias", "r_bias2", "r_gate", "r_drain", "r_feed",
    "c_rfin", "c_b1", "c_e1", "c_x", "c_b2", "c_y", "c_outp", "c_outn", "c_gf", "c_df", "c_ff",
    "cload", "couplings",
)


class BlockError(Exception):
    pass


def _hbt(net, prefix, values, base, collector, emitter, kelvin):
    """An HBT as VBIC splits it, with its shot and resistor noise."""
    inner_base, inner_emitter = f"{prefix}bi", f"{prefix}ei"
    get = lambda name: values[f"{prefix}_{name}"]
    net.add_resistor(f"{prefix}b", base, inner_base, get("rb"), kelvin)
    net.add("C", f"{prefix}pi", inner_base, inner_emitter, get("cpi"))
    net.add("R", f"{prefix}pi", inner_base, inner_emitter, 1 / get("gpi"))
    net.add_resistor(f"{prefix}e", inner_emitter, emitter, get("re"), kelvin)
    net.add("C", f"{prefix}mu", inner_base, collector, get("cmu"))
    net.add("C", f"{prefix}bx", base, collector, get("cbx"))
    net.add("C", f"{prefix}cs", collector, "0", get("ccs"))
    net.add("G", f"{prefix}m", collector, inner_emitter, get("gm"), (inner_base, inner_emitter))

    # shot noise of the collector and base currents
    base_current = get("ic") * get("gpi") / get("gm")
    net.add_noise(f"{prefix}_collector_shot", collector, inner_emitter, 2 * CHARGE * get("ic"))
    net.add_noise(f"{prefix}_base_shot", inner_base, inner_emitter, 2 * CHARGE * base_current)


def _cascode(net, prefix, values, source, drain):
    """A common-gate sg13_lv_nmos with its gate at AC ground, and its channel noise."""
    get = lambda name: values[f"{prefix}_{name}"]
    net.add("G", f"{prefix}m", drain, source, get("gm") + get("gmb"), ("0", source))
    net.add("R", f"{prefix}ds", drain, source, 1 / get("gds"))
    net.add("C", f"{prefix}gs", source, "0", get("cgs") + get("cjs"))
    net.add("C", f"{prefix}gd", drain, "0", get("cgd"))
    net.add_noise(f"{prefix}_channel", drain, source, get("sid"))


@dataclass(frozen=True)
class Signal:
    outp: np.ndarray
    outn: np.ndarray
    source: float

    @property
    def gain(self):
        """Differential output over half the source EMF."""
        return (self.outp - self.outn) / (self.source / 2)


def network(values, board, fc, q, rs, kelvin, feedforward=True):
    """The block, its pads, Ls and the board network from a Norton source of 1 A into node src.

    Without the feedforward, CF2 is left out, so that Mf still loads Q1's base but no longer reaches Q2's base.
    """
    missing = [name for name in VALUES if name not in values]
    if missing:
        raise BlockError(f"the block model lacks {', '.join(missing)}")
    net = Network()
    w = 2 * math.pi * fc

    # source and board, each part with the R of its Q at the band centre
    net.add_resistor("s", "src", "0", rs, kelvin)
    net.add("L", "l1", "src", "l1r", board.l1)
    net.add_resistor("l1", "l1r", "n1", w * board.l1 / q, kelvin)
    net.add("C", "c1", "src", "c1r", board.c1)
    net.add_resistor("c1", "c1r", "n1", 1 / (w * board.c1 * q), kelvin)
    net.add("L", "l2", "n1", "l2r", board.l2)
    net.add_resistor("l2", "l2r", "rfin", w * board.l2 / q, kelvin)
    net.add("L", "s", "e1", "lsr", board.ls)
    net.add_resistor("ls", "lsr", "0", w * board.ls / q, kelvin)

    # input
    net.add("C", "rfin", "rfin", "0", values["c_rfin"])
    net.add("C", "in", "rfin", "b1", values["cin"])
    net.add_resistor("bias1", "b1", "0", values["r_bias"], kelvin)
    net.add("C", "b1", "b1", "0", values["c_b1"])
    net.add("C", "ex", "b1", "e1", values["cex"])
    net.add("C", "e1", "e1", "0", values["c_e1"])
    _hbt(net, "q1", values, "b1", "x", "e1", kelvin)

    # left cascode and load
    net.add("C", "x", "x", "0", values["c_x"])
    _cascode(net, "m3", values, "x", "outn")
    net.add_resistor("load1", "outn", "0", values["r_load"], kelvin)
    net.add("C", "outn", "outn", "0", values["c_outn"] + values["cload"])

    # Q2's base: Cc from X, CL and the bias resistor
    net.add("C", "c", "x", "b2", values["cc"])
    net.add("C", "l", "b2", "0", values["cl"] + values["c_b2"])
    net.add_resistor("bias2", "b2", "0", values["r_bias2"], kelvin)
    _hbt(net, "q2", values, "b2", "y", "0", kelvin)
    net.add("C", "y", "y", "0", values["c_y"])
    _cascode(net, "m4", values, "y", "outp")
    net.add_resistor("load2", "outp", "0", values["r_load"], kelvin)
    net.add("C", "outp", "outp", "0", values["c_outp"] + values["cload"])

    # feedforward: Mf's gate on b1 through CF1, its drain into Q2's base through RF and CF2
    net.add("C", "f1", "b1", "gf", values["cf1"])
    net.add_resistor("gate", "gf", "0", values["r_gate"], kelvin)
    net.add("C", "gf", "gf", "0", values["mf_cgs"] + values["c_gf"])
    net.add("C", "fgd", "gf", "df", values["mf_cgd"])
    net.add("G", "fm", "df", "0", values["mf_gm"], ("gf", "0"))
    net.add("R", "fds", "df", "0", 1 / values["mf_gds"])
    net.add_noise("mf_channel", "df", "0", values["mf_sid"])
    net.add_resistor("drain", "df", "0", values["r_drain"], kelvin)
    net.add("C", "df", "df", "0", values["c_df"])
    net.add_resistor("feed", "df", "ff", values["r_feed"], kelvin)
    net.add("C", "ff", "ff", "0", values["c_ff"])
    if feedforward:
        net.add("C", "f2", "ff", "b2", values["cf2"])

    # layout couplings between two nets
    for first, second, value in values["couplings"]:
        if first not in MODEL_NETS or second not in MODEL_NETS or first == second:
            raise BlockError(f"a coupling joins {first} and {second}, which are not two nets of the block model")
        net.add("C", f"{first}_{second}", first, second, value)
    return net


def signal(net, freq):
    """Output voltages for one ampere of Norton current into src (an EMF of rs volts)."""
    outp = net.transfer(freq, "outp")("0", "src")
    outn = net.transfer(freq, "outn")("0", "src")
    source = next(element.value for element in net.elements if element.kind == "R" and element.name == "s")
    return Signal(outp, outn, source)


def noise_figure(net, freq, kelvin, reference=290.0):
    """NF (dB) referred to the reference temperature, and each source's share of the output noise."""
    densities = net.output_noise(freq, "outp", "outn")
    total = sum(densities.values())
    source = densities["Rs"]
    factor = total / source
    referred = 1 + (factor - 1) * kelvin / reference
    shares = {name: density / total for name, density in densities.items()}
    return 10 * np.log10(referred), shares


def band_figures(values, board, freqs, fc, q, rs, kelvin, feedforward=True):
    """Gain (dB), amplitude imbalance (dB), phase error (degrees) and NF (dB) at each point of a band."""
    net = network(values, board, fc, q, rs, kelvin, feedforward)
    out = signal(net, freqs)
    nf, shares = noise_figure(net, freqs, kelvin)
    gain = boardlib.db(out.gain)
    amplitude = 20 * np.log10(np.abs(out.outp) / np.abs(out.outn))
    phase = np.degrees(np.angle(out.outp / out.outn))
    phase_error = 180 - np.abs(phase)
    return {"gain_db": gain, "amp_imbalance_db": amplitude, "phase_error_deg": phase_error, "nf_db": nf, "shares": shares}
