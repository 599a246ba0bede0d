"""Balance check: step 3's Cc against a sweep of the schematic"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import check, spice

# Cc swept on the schematic, F, geometric
SWEEP = (30e-15, 3e-12)
SWEEP_POINTS = 17

# step 3 must find the balancing Cc this closely
TOLERANCE = 0.2


class BalanceError(Exception):
    pass


def _um(value):
    return f"{value:.6g}e-6"


def set_instance(subcircuit, name, **parameters):
    """The subcircuit with the named instance's parameters set."""
    pattern = re.compile(rf"(?im)^({re.escape(name)}\s.*)$")
    found = pattern.findall(subcircuit)
    if len(found) != 1:
        raise BalanceError(f"the block netlist holds {len(found)} instances named {name}, not one")
    line = found[0]
    for key, value in parameters.items():
        line, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", line)
        if count != 1:
            raise BalanceError(f"{name} has no parameter {key}")
    return pattern.sub(lambda match: line, subcircuit)


def side_of(capacitance, cmim):
    """The side (um) of a square cap_cmim of this capacitance."""
    a, b = cmim.area, 4 * cmim.perimeter
    return (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)


@dataclass(frozen=True)
class Point:
    """A feedforward point: CF2's side and RF's width and length (um)."""
    name: str
    cf2: float
    rf_w: float
    rf_l: float


def decks(point, subcircuit, header, sizes, bands, pad_c, cload, cmim):
    """Decks of the schematic with this point's feedforward and each swept Cc, at each band centre."""
    found = {}
    text = set_instance(subcircuit, "XCF2", w=_um(point.cf2), l=_um(point.cf2))
    text = set_instance(text, "XRF", w=_um(point.rf_w), l=_um(point.rf_l))
    for index, cc in enumerate(np.geomspace(*SWEEP, SWEEP_POINTS)):
        side = side_of(cc, cmim)
        swept = set_instance(text, "XCC", w=_um(side), l=_um(side))
        for band, fc in enumerate(bands.centres):
            found[(band, index)] = (cc, "\n".join([
                f"scry balance sweep, {point.name} feedforward, Cc {cc * 1e15:.1f} fF, {fc / 1e6:.2f} MHz",
                header.rstrip("\n"), swept.rstrip("\n"),
                *check.surroundings(sizes, fc, bands, pad_c, cload),
                *check.source_and_board(sizes, fc, bands),
                ".save v(outp) v(outn)",
                f".ac lin 1 {fc:.9g} {fc:.9g}", ".end"]) + "\n")
    return found


def crossing(capacitances, ratios):
    """The Cc at which |outp| / |outn| passes 1, between the swept points on log scales."""
    capacitances, ratios = np.asarray(capacitances), np.asarray(ratios)
    if len(capacitances) < 2 or len(capacitances) != len(ratios) or np.any(ratios <= 0):
        raise BalanceError("the sweep needs two or more points with positive output ratios")
    order = np.argsort(capacitances)
    capacitances, ratios = capacitances[order], ratios[order]
    logs = np.log(ratios)
    for index in range(len(logs) - 1):
        low, high = logs[index], logs[index + 1]
        if low <= 0 <= high or high <= 0 <= low:
            if low == high:
                return float(capacitances[index])
            fraction = -low / (high - low)
            return float(np.exp(np.log(capacitances[index]) + fraction * np.log(capacitances[index + 1] / capacitances[index])))
    raise BalanceError(f"the outputs never balance from {capacitances[0] * 1e15:.0f} to {capacitances[-1] * 1e15:.0f} fF "
                       f"(|outp| / |outn| from {ratios.min():.3f} to {ratios.max():.3f})")


@dataclass(frozen=True)
class Result:
    point: str
    band: str
    p: float
    predicted: float
    simulated: float

    @property
    def error(self):
        return self.predicted / self.simulated - 1

    @property
    def holds(self):
        return abs(self.error) <= TOLERANCE


def sweep(points, subcircuit, header, sizes, bands, pad_c, cload, cmim, runs, workers=None):
    """{(point, band): the Cc at which the schematic's outputs balance}."""
    all_decks, where = {}, {}
    for point in points:
        for (band, index), (cc, deck) in decks(point, subcircuit, header, sizes, bands, pad_c, cload, cmim).items():
            key = f"{point.name}-{check.BAND_NAMES[band].lower()}-{index:02d}"
            all_decks[key] = deck
            where[key] = (point.name, band, cc)
    traces = spice.run_many(all_decks, Path(runs) / "balance", workers)
    collected = {}
    for key, (name, band, cc) in where.items():
        outp, outn = (check.sp_value(traces[key], node) for node in ("v(outp)", "v(outn)"))
        collected.setdefault((name, band), []).append((cc, abs(outp) / abs(outn)))
    return {key: crossing(*zip(*values)) for key, values in collected.items()}


def judge(results):
    """Raise BalanceError naming every point where step 3 and the sweep part, or where the points miss P = 0.5."""
    if not results:
        raise BalanceError("no point was compared")
    wrong = [f"{item.point} feedforward (P {item.p:.2f}), {item.band}: step 3 gives {item.predicted * 1e15:.1f} fF, "
             f"the schematic balances at {item.simulated * 1e15:.1f} fF ({item.error * 100:+.1f} %)"
             for item in results if not item.holds]
    shares = {item.point: item.p for item in results}
    if not (min(shares.values()) < 0.5 < max(shares.values())):
        wrong.append(f"the feedforward points give P from {min(shares.values()):.2f} to {max(shares.values()):.2f}, "
                     "not on either side of 0.5")
    if wrong:
        raise BalanceError("balance check: " + "; ".join(wrong))
