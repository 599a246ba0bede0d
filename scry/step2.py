"""Step 2: the dual-band input network"""

import itertools
import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from . import board as boardlib
from . import inputstage

LS_RANGE = (0.05e-9, 5e-9)
LS_STEPS = 40


class Step2Error(Exception):
    pass


@dataclass(frozen=True)
class Bands:
    """Centre and edges of the two bands, the source resistance, the parts' Q and the S11 targets (dB)."""
    centres: tuple
    edges: tuple
    rs: float
    q: float
    s11_max: tuple
    points: int

    def freqs(self, band):
        low, high = self.edges[band]
        return np.linspace(low, high, self.points)


@dataclass(frozen=True)
class Parts:
    inductor: boardlib.Series
    capacitor: boardlib.Series


@dataclass(frozen=True)
class Member:
    board: boardlib.Board
    loss_db: float
    worst_s11_db: tuple = ()
    worst_place: tuple = ()


class Chip:
    """The input impedance of the chip at every corner, remembered per Ls value and band."""

    def __init__(self, stages, bands):
        self.stages = stages
        self.bands = bands
        self._memory = {}

    def impedance(self, corner, ls, band, freq=None):
        if freq is not None:
            net = inputstage.network(self.stages[corner], ls, self.bands.centres[band], self.bands.q)
            return net.impedance("rfin", freq)
        key = (corner, round(ls * 1e15), band)
        if key not in self._memory:
            net = inputstage.network(self.stages[corner], ls, self.bands.centres[band], self.bands.q)
            self._memory[key] = net.impedance("rfin", self.bands.freqs(band))
        return self._memory[key]


def loss_db(board, bands):
    """Noise cost of the network's series resistance at the worse band centre, 10 log(1 + R / Rs)."""
    worst = 0.0
    for centre in bands.centres:
        resistance = boardlib.series_impedance(board, centre, centre, bands.q).real
        worst = max(worst, 10 * math.log10(1 + resistance / bands.rs))
    return worst


def continuous_member(chip, nominal, pole, bands):
    """L1, C1, L2 from Eq. 13 for this pole, and Ls from the real input resistance at the nominal corner."""
    f_low, f_high = bands.centres

    def network_for(ls):
        z_low = chip.impedance(nominal, ls, 0, f_low)[0]
        z_high = chip.impedance(nominal, ls, 1, f_high)[0]
        l1, c1, l2 = boardlib.member(pole, f_low, f_high, -z_low.imag, -z_high.imag)

        # refine for the parts' losses, which move the resonator's reactance
        def reactance(values):
            trial = boardlib.Board(values[0] * 1e-9, 1 / ((2 * math.pi * pole) ** 2 * values[0] * 1e-9), values[1] * 1e-9, ls)
            return [(boardlib.series_impedance(trial, f, f, bands.q) + z).imag for f, z in ((f_low, z_low), (f_high, z_high))]

        solution, _, status, _ = optimize.fsolve(reactance, [l1 * 1e9, l2 * 1e9], full_output=True)
        if status == 1 and solution.min() > 0:
            l1, l2 = solution[0] * 1e-9, solution[1] * 1e-9
            c1 = 1 / ((2 * math.pi * pole) ** 2 * l1)
        trial = boardlib.Board(l1, c1, l2, ls)
        resistance = np.mean([(boardlib.series_impedance(trial, f, f, bands.q) + z).real
                              for f, z in ((f_low, z_low), (f_high, z_high))])
        return trial, resistance

    def excess(ls):
        return network_for(ls)[1] - bands.rs

    # bracket the match on a grid, because a large Ls can leave no positive L2
    grid, values = np.geomspace(*LS_RANGE, LS_STEPS), []
    for ls in grid:
        try:
            values.append(excess(ls))
        except boardlib.BoardError:
            values.append(None)
    brackets = [(low, high) for low, high, a, b in zip(grid, grid[1:], values, values[1:])
                if a is not None and b is not None and a <= 0 <= b]
    if not brackets:
        return None
    ls = optimize.brentq(excess, *brackets[0], xtol=1e-14)
    found, _ = network_for(ls)
    return Member(found, loss_db(found, bands))


def worst_s11(chip, candidate, bands, parts):
    """Worst S11 (dB) of each band over every corner, band point and tolerance extreme, and where it lies."""
    worst, places = [], []
    for band in (0, 1):
        freqs = bands.freqs(band)
        centre = bands.centres[band]
        band_worst, band_place = -math.inf, None
        extremes = itertools.product((-1, 0, 1), repeat=4)
        for signs in extremes:
            if 0 in signs and any(signs):
                continue
            values = {}
            for sign, name, series in zip(signs, ("l1", "c1", "l2", "ls"), (parts.inductor, parts.capacitor, parts.inductor, parts.inductor)):
                nominal = getattr(candidate, name)
                values[name] = nominal + sign * series.tolerance(nominal)
            trial = boardlib.Board(**values)
            z_board = boardlib.series_impedance(trial, freqs, centre, bands.q)
            for corner in chip.stages:
                z_total = z_board + chip.impedance(corner, trial.ls, band)
                s11 = boardlib.db(boardlib.reflection(z_total, bands.rs))
                index = int(np.argmax(s11))
                if s11[index] > band_worst:
                    band_worst = float(s11[index])
                    band_place = (corner, float(freqs[index]), signs)
        worst.append(band_worst)
        places.append(band_place)
    return tuple(worst), tuple(places)


def purchasable(member, parts):
    """Every board whose parts are the purchasable neighbours of the member's values."""
    choices = [parts.inductor.neighbours(member.board.l1), parts.capacitor.neighbours(member.board.c1),
               parts.inductor.neighbours(member.board.l2), parts.inductor.neighbours(member.board.ls)]
    return [boardlib.Board(*values) for values in itertools.product(*choices)]


@dataclass(frozen=True)
class Result:
    members: tuple          # continuous members of the family, one per pole
    chosen: Member          # the purchasable board
    source: Member          # the continuous member it was taken from
    tried: int
    holding: int


def choose(stages, bands, parts, nominal, poles, progress=None):
    """The least-loss purchasable network whose S11 holds at every band point, corner and tolerance extreme."""
    chip = Chip(stages, bands)
    if nominal not in stages:
        raise Step2Error(f"the nominal corner {nominal} has no input stage")
    f_low, f_high = bands.centres
    members = []
    for pole in np.linspace(bands.edges[0][1], bands.edges[1][0], poles + 2)[1:-1]:
        found = continuous_member(chip, nominal, float(pole), bands)
        if found is not None:
            members.append(found)
    if not members:
        raise Step2Error(f"no member of the family between {f_low / 1e6:.2f} and {f_high / 1e6:.2f} MHz "
                         f"reaches {bands.rs:g} ohm of input resistance with Ls from {LS_RANGE[0] * 1e9:g} to {LS_RANGE[1] * 1e9:g} nH")

    # judge each purchasable board once
    seen, judged = {}, []
    for number, found in enumerate(members):
        try:
            boards = purchasable(found, parts)
        except boardlib.BoardError:
            continue
        for candidate in boards:
            key = (candidate.l1, candidate.c1, candidate.l2, candidate.ls)
            if key in seen:
                continue
            worst, places = worst_s11(chip, candidate, bands, parts)
            seen[key] = Member(candidate, loss_db(candidate, bands), worst, places)
            judged.append((seen[key], found))
        if progress and (number + 1) % 25 == 0:
            progress(f"step 2: {number + 1} of {len(members)} members, {len(judged)} purchasable boards judged")
    if not judged:
        raise Step2Error("no member of the family has purchasable neighbours for every part")

    holding = [(item, found) for item, found in judged
               if all(worst <= limit for worst, limit in zip(item.worst_s11_db, bands.s11_max))]
    if not holding:
        best, _ = min(judged, key=lambda pair: max(w - l for w, l in zip(pair[0].worst_s11_db, bands.s11_max)))
        raise Step2Error(
            "no purchasable member of the family holds S11 at every band point, corner and tolerance extreme: "
            f"the best reaches {best.worst_s11_db[0]:.2f} dB in L2 and {best.worst_s11_db[1]:.2f} dB in L1 "
            f"against {bands.s11_max[0]:.2f} and {bands.s11_max[1]:.2f} dB "
            f"(L1 {best.board.l1 * 1e9:.2f} nH, C1 {best.board.c1 * 1e12:.2f} pF, L2 {best.board.l2 * 1e9:.2f} nH, Ls {best.board.ls * 1e9:.2f} nH)")
    chosen, source = min(holding, key=lambda pair: (pair[0].loss_db, max(pair[0].worst_s11_db)))
    return Result(tuple(members), chosen, source, len(judged), len(holding))
