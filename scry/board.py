"""Off-chip input network"""

import math
from dataclasses import dataclass, replace

import numpy as np


class BoardError(Exception):
    pass


@dataclass(frozen=True)
class Board:
    """Series L2 and the parallel L1, C1 resonator between the source and rfin, and Ls from e1 to ground (H and F)."""
    l1: float
    c1: float
    l2: float
    ls: float

    @property
    def pole(self):
        return 1 / (2 * math.pi * math.sqrt(self.l1 * self.c1))

    def scaled(self, **factors):
        return replace(self, **{name: getattr(self, name) * factor for name, factor in factors.items()})


def inductor(freq, inductance, fc, q):
    """An inductor with the series R that gives it the quality factor q at fc."""
    return 1j * 2 * np.pi * freq * inductance + 2 * np.pi * fc * inductance / q


def capacitor(freq, capacitance, fc, q):
    return 1 / (1j * 2 * np.pi * freq * capacitance) + 1 / (2 * np.pi * fc * capacitance * q)


def series_impedance(board, freq, fc, q):
    """Impedance of the resonator and L2 in series, as the benches model them (Q at the band centre fc)."""
    resonator_l = inductor(freq, board.l1, fc, q)
    resonator_c = capacitor(freq, board.c1, fc, q)
    return resonator_l * resonator_c / (resonator_l + resonator_c) + inductor(freq, board.l2, fc, q)


def reflection(z_total, rs):
    return (z_total - rs) / (z_total + rs)


def db(value):
    return 20 * np.log10(np.abs(value))


def member(pole, f_low, f_high, x_low, x_high):
    """L1 and L2 of the lossless network whose reactance is x_low at f_low and x_high at f_high, for a resonator pole.

    Eq. 13 of the published LNA, 1/(w^2 CT) = L1/(1 - w^2 L1 C1) + L2, with the chip's own reactance in place of
    1/(w CT), so that Ls, Cmu and the pads are counted. For a fixed pole both conditions are linear in L1 and L2.
    """
    if not f_low < pole < f_high:
        raise BoardError(f"the resonator pole {pole / 1e6:.1f} MHz must lie between {f_low / 1e6:.1f} and {f_high / 1e6:.1f} MHz")
    w_low, w_high, w_pole = (2 * math.pi * f for f in (f_low, f_high, pole))
    matrix = np.array([[w_low / (1 - (w_low / w_pole) ** 2), w_low],
                       [w_high / (1 - (w_high / w_pole) ** 2), w_high]])
    l1, l2 = np.linalg.solve(matrix, [x_low, x_high])
    if l1 <= 0 or l2 <= 0:
        raise BoardError(f"no positive L1 and L2 for a pole at {pole / 1e6:.1f} MHz (L1 {l1 * 1e9:.3f} nH, L2 {l2 * 1e9:.3f} nH)")
    c1 = 1 / (w_pole ** 2 * l1)
    return l1, c1, l2


@dataclass(frozen=True)
class Series:
    """Purchasable values of one kind of part and their tolerances.

    Each tier (below, absolute, relative) holds for values under `below`, and its tolerance is the larger of
    the absolute and the relative part.
    """
    values: tuple
    tiers: tuple

    def neighbours(self, value):
        """The purchasable values just below and just above value (one value where it sits on the series)."""
        values = np.array(self.values)
        if value < values[0] or value > values[-1]:
            raise BoardError(f"{value:.4g} lies outside the purchasable range {values[0]:.4g} to {values[-1]:.4g}")
        below = values[values <= value * (1 + 1e-9)].max()
        above = values[values >= value * (1 - 1e-9)].min()
        return (float(below),) if below == above else (float(below), float(above))

    def tolerance(self, value):
        for below, absolute, relative in self.tiers:
            if value < below:
                return max(absolute, relative * value)
        raise BoardError(f"no tolerance tier covers {value:.4g}")


def e_series(decade_values, low, high):
    """Every value of a decade series (such as E24) from low to high."""
    values = []
    exponent = math.floor(math.log10(low)) - 1
    while True:
        for mantissa in decade_values:
            value = float(f"{mantissa * 10.0 ** exponent:.6g}")
            if value > high * (1 + 1e-9):
                return tuple(values)
            if value >= low * (1 - 1e-9):
                values.append(value)
        exponent += 1


E24 = (1.0, 1.1, 1.2, 1.3, 1.5, 1.6, 1.8, 2.0, 2.2, 2.4, 2.7, 3.0, 3.3, 3.6, 3.9, 4.3, 4.7, 5.1, 5.6, 6.2, 6.8, 7.5, 8.2, 9.1)
