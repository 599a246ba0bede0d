"""Small-signal model of the input stage seen from rfin"""

from dataclasses import dataclass, fields

from .network import Network


@dataclass(frozen=True)
class Stage:
    """Element values of the input stage at one corner, in SI units, with Q1's units already in parallel.

    Q1 is split as VBIC splits it: rb from b1 to the inner base, Cpi and gpi from the inner base to the inner
    emitter, re from there to e1, Cmu from the inner base and Cbx from b1 to the collector X, and Ccs from X to
    ground. X is held by the cascode's source and by Cc in series with the capacitance at Q2's base. The cascode
    is a common gate with its gate at AC ground: gm_cascode (gm + gmb) and gds_cascode between X and its drain
    outn, c_cascode at its source, and the drain's load g_drain and c_drain. Mf's gate hangs on b1 through CF1.
    couplings holds the layout's capacitances between two nodes of the model as (node, node, farads).
    """
    gm: float
    cpi: float
    gpi: float
    cmu: float
    cbx: float
    ccs: float
    rb: float
    re: float
    gm_cascode: float
    gds_cascode: float
    c_cascode: float
    g_drain: float
    c_drain: float
    cex: float
    cin: float
    r_bias: float
    cf1: float
    g_gate: float
    c_gate: float
    cc: float
    c_b2: float
    c_rfin: float
    c_b1: float
    c_e1: float
    c_x: float
    couplings: tuple = ()

    def as_dict(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}


def network(stage, ls, fc, q):
    """The chip, its pads and Ls with its Q at fc, as a network driven at rfin."""
    net = Network()
    omega_c = 2 * 3.141592653589793 * fc

    # pad, ESD and DC block
    net.add("C", "rfin", "rfin", "0", stage.c_rfin)
    net.add("C", "in", "rfin", "b1", stage.cin)

    # base node
    net.add("R", "bias", "b1", "0", stage.r_bias)
    net.add("C", "b1", "b1", "0", stage.c_b1)
    net.add("C", "ex", "b1", "e1", stage.cex)
    net.add("C", "f1", "b1", "gf", stage.cf1)
    net.add("R", "gate", "gf", "0", 1 / stage.g_gate)
    net.add("C", "gate", "gf", "0", stage.c_gate)

    # Q1
    net.add("R", "b", "b1", "bi", stage.rb)
    net.add("C", "pi", "bi", "ei", stage.cpi)
    net.add("R", "pi", "bi", "ei", 1 / stage.gpi)
    net.add("R", "e", "ei", "e1", stage.re)
    net.add("C", "mu", "bi", "x", stage.cmu)
    net.add("C", "bx", "b1", "x", stage.cbx)
    net.add("G", "m", "x", "ei", stage.gm, ("bi", "ei"))

    # emitter pad and Ls
    net.add("C", "e1", "e1", "0", stage.c_e1)
    net.add("L", "s", "e1", "ls", ls)
    net.add("R", "ls", "ls", "0", omega_c * ls / q)

    # collector node X
    net.add("C", "cs", "x", "0", stage.ccs + stage.c_x + stage.c_cascode)
    net.add("C", "c", "x", "b2", stage.cc)
    net.add("C", "b2", "b2", "0", stage.c_b2)

    # cascode and its drain
    # The drain's swing reaches X through gds, so X is not held at 1 / (gm + gmb + gds) once the drain
    # carries RL and the output port (X read 0.9 to 2.3 ohm low with the drain at AC ground).
    net.add("G", "cascode", "x", "outn", stage.gm_cascode, ("x", "0"))
    net.add("R", "ds", "x", "outn", 1 / stage.gds_cascode)
    net.add("R", "drain", "outn", "0", 1 / stage.g_drain)
    net.add("C", "drain", "outn", "0", stage.c_drain)

    # layout couplings between the model's nodes
    for first, second, value in stage.couplings:
        net.add("C", f"{first}_{second}", first, second, value)
    return net
