"""Step 1: noise-optimal input capacitance"""

import math
from dataclasses import dataclass

# cap_cmim sides are drawn on this step, in um
CMIM_STEP = 0.05


class Step1Error(Exception):
    pass


def optimum_width(omega, length, cox, rs):
    """W = 1 / (3 w L Cox Rs), the power-constrained noise optimum (Low-Noise Amplifiers, Eq. 9.11; published Eq. 1)."""
    for name, value in (("omega", omega), ("length", length), ("cox", cox), ("rs", rs)):
        if not value > 0:
            raise Step1Error(f"{name} must be positive, not {value!r}")
    return 1 / (3 * omega * length * cox * rs)


def gate_capacitance(cox, width, length):
    """Cgs = 2/3 Cox W L in saturation (published Eq. 2)."""
    return 2 / 3 * cox * width * length


def cmim_side(capacitance, area_cap, perimeter_cap):
    """Side in um of a square cap_cmim of the given capacitance, on the drawing step."""
    if not capacitance > 0:
        raise Step1Error(f"a cap_cmim of {capacitance * 1e15:.1f} fF can't be drawn")

    # solve ca s^2 + 4 cp s = C for s
    a, b = area_cap, 4 * perimeter_cap
    side = (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)
    return round(round(side / CMIM_STEP) * CMIM_STEP, 3)


def cmim_length(capacitance, width, area_cap, perimeter_cap):
    """Length in um of a cap_cmim of the given width and capacitance, on the drawing step."""
    length = (capacitance - 2 * perimeter_cap * width) / (area_cap * width + 2 * perimeter_cap)
    if not length > 0:
        raise Step1Error(f"a cap_cmim {width:g} um wide can't be as small as {capacitance * 1e15:.1f} fF")
    return round(round(length / CMIM_STEP) * CMIM_STEP, 3)


def cmim_capacitance(width, length, area_cap, perimeter_cap):
    return area_cap * width * length + perimeter_cap * 2 * (width + length)


@dataclass(frozen=True)
class Step1:
    f_mid: float
    cox: float
    length: float
    rs: float
    width: float
    ct_optimum: float
    ct_scale: float
    ct: float
    cpi: float
    cex: float
    cex_side: float
    cex_drawn: float


def size(f_mid, cox, length, rs, cpi, ct_scale, area_cap, perimeter_cap):
    """Width, target CT and Cex of step 1; CT may be scaled away from the optimum by the design's ct_scale."""
    omega = 2 * math.pi * f_mid
    width = optimum_width(omega, length, cox, rs)
    ct_optimum = gate_capacitance(cox, width, length)
    if not ct_scale > 0:
        raise Step1Error(f"ct_scale must be positive, not {ct_scale!r}")
    ct = ct_scale * ct_optimum

    # the HBT's own base-emitter capacitance counts towards CT
    cex = ct - cpi
    if cex <= 0:
        raise Step1Error(f"Cpi of {cpi * 1e15:.0f} fF already exceeds the target CT of {ct * 1e15:.0f} fF; "
                         "use fewer emitters or less current on Q1")
    side = cmim_side(cex, area_cap, perimeter_cap)
    drawn = cmim_capacitance(side, side, area_cap, perimeter_cap)
    return Step1(f_mid, cox, length, rs, width, ct_optimum, ct_scale, ct, cpi, cex, side, drawn)
