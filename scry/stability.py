"""Stability factors from an sp run"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from spicelib import RawRead

RAW_NAME = "stability.raw"

# port 1 is rfin, port 2 the differential output, port 3 the common-mode output
TWO_PORTS = {"dm": ("differential", 2), "cm": ("common-mode", 3)}

# the sweep must reach each end this closely
END_TOLERANCE = 1e-3
LEAST_POINTS = 100

LIMIT_NAMES = ("SIGNOFF_K_F_LO", "SIGNOFF_K_F_HI")
WRAPPED = re.compile(r"v\((.*)\)")


class StabilityError(Exception):
    pass


def progress(message):
    print(f"stability: {message}", file=sys.stderr)


def sweep_limits(environ=None):
    """The band (Hz) that the sweep must cover, from the sign-off's variables."""
    environ = os.environ if environ is None else environ
    limits = []
    for name in LIMIT_NAMES:
        if name not in environ:
            raise StabilityError(f"{name} is not set: the sign-off gives the band's ends in Hz")
        try:
            value = float(environ[name])
        except ValueError:
            raise StabilityError(f"{name}={environ[name]!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise StabilityError(f"{name}={environ[name]!r} is not a positive frequency")
        limits.append(value)
    if limits[0] >= limits[1]:
        raise StabilityError(f"{LIMIT_NAMES[0]} ({limits[0]:g} Hz) is not below {LIMIT_NAMES[1]} ({limits[1]:g} Hz)")
    return tuple(limits)


def read_raw(path):
    """{trace name: array} of every plot in an ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise StabilityError(f"{path} does not exist: the deck must write it")

    # spicelib raises many kinds of error on a damaged file, so catch them all and name the file
    try:
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
        traces = {}
        for plot in raw.plots:
            for name in plot.get_trace_names():
                if name in traces:
                    raise StabilityError(f"{path} holds {name} twice")
                traces[name] = np.array(plot.get_trace(name).get_wave(0))
    except StabilityError:
        raise
    except Exception as error:
        raise StabilityError(f"{path} is not a readable ngspice raw file ({error})") from None
    if not traces:
        raise StabilityError(f"{path} holds no traces, so it is not an ngspice raw file")
    return traces


def _key(name):
    name = name.strip().lower()
    match = WRAPPED.fullmatch(name)
    return match[1].strip() if match else name


def vectors(traces):
    """The frequency (Hz) and {(row, column): S} of the three-port, whatever the case or v() wrapper of the names."""
    found = {}
    for name, wave in traces.items():
        key = _key(name)
        if key in found:
            raise StabilityError(f"the run holds {key} twice")
        found[key] = wave
    if "frequency" not in found:
        raise StabilityError("the run holds no frequency vector")

    # spicelib can give the frequency as complex, and a sign can flip on the way
    frequency = np.abs(np.real(np.asarray(found["frequency"])))
    wanted = {(row, column): f"s_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3)}
    missing = [name.upper() for name in wanted.values() if name not in found]
    if missing:
        raise StabilityError(f"the run holds no {', '.join(missing)}")
    s = {index: np.asarray(found[name], dtype=complex) for index, name in wanted.items()}
    return frequency, s


def check_sweep(frequency, s, f_lo, f_hi):
    """Raise unless the sweep holds enough finite points and covers f_lo to f_hi."""
    for (row, column), wave in s.items():
        if wave.shape != frequency.shape:
            raise StabilityError(f"S_{row}_{column} holds {wave.size} points, the frequency {frequency.size}")
    if frequency.size < LEAST_POINTS:
        raise StabilityError(f"the sweep holds {frequency.size} points, fewer than {LEAST_POINTS}")
    if not np.all(np.isfinite(frequency)):
        raise StabilityError("the frequency holds NaN or an infinite value")
    for (row, column), wave in s.items():
        bad = ~np.isfinite(wave)
        if np.any(bad):
            raise StabilityError(f"S_{row}_{column} is NaN or infinite at {frequency[bad][0] / 1e9:.6g} GHz")

    # check both ends of the band
    low, high = frequency.min(), frequency.max()
    if low > f_lo * (1 + END_TOLERANCE) or high < f_hi * (1 - END_TOLERANCE):
        raise StabilityError(f"the sweep runs from {low / 1e9:.6g} to {high / 1e9:.6g} GHz, "
                             f"not over {f_lo / 1e9:.6g} to {f_hi / 1e9:.6g} GHz")


def factors(s11, s12, s21, s22, frequency=None):
    """K and mu of a two-port at every point. K is infinite where S12 S21 is exactly zero."""
    s11, s12, s21, s22 = (np.atleast_1d(np.asarray(value, dtype=complex)) for value in (s11, s12, s21, s22))
    loop = np.abs(s12 * s21)
    delta = s11 * s22 - s12 * s21

    # a unilateral point counts as stable only where |S11| and |S22| are both below 1
    isolated = loop == 0
    active = isolated & ((np.abs(s11) >= 1) | (np.abs(s22) >= 1))
    if np.any(active):
        index = int(np.flatnonzero(active)[0])
        where = f"{frequency[index] / 1e9:.6g} GHz" if frequency is not None else f"point {index}"
        raise StabilityError(f"S12 S21 is zero at {where} with |S11| {abs(s11[index]):.4g} and |S22| "
                             f"{abs(s22[index]):.4g}, so K is undefined and the two-port is not stable")

    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
        mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
    k[isolated] = np.inf
    return k, mu


def figures(traces, f_lo, f_hi):
    """{name: value} of the printed figures, from a run's traces and the band (Hz) that the sweep must cover."""
    frequency, s = vectors(traces)
    check_sweep(frequency, s, f_lo, f_hi)

    # judge the band alone; a sweep may run a step past either end to reach it
    inside = (frequency >= f_lo * (1 - END_TOLERANCE)) & (frequency <= f_hi * (1 + END_TOLERANCE))
    frequency, s = frequency[inside], {key: wave[inside] for key, wave in s.items()}

    # find each two-port's least K and mu
    found = {}
    for label, (title, port) in TWO_PORTS.items():
        k, mu = factors(s[1, 1], s[1, port], s[port, 1], s[port, port], frequency)
        for name, values in (("k", k), ("mu", mu)):
            index = int(np.argmin(values))

            # refuse a figure that is infinite throughout, because no real amplifier is exactly unilateral
            # and an inf can't be judged against a limit
            if not np.isfinite(values[index]):
                raise StabilityError(f"the {title} {name} is infinite at every frequency (S_1_{port} S_{port}_1 "
                                     "is exactly zero throughout), so the deck's ports are likely not connected")
            found[f"{name}_{label}_min"] = float(values[index])
            found[f"{name}_{label}_min_ghz"] = float(frequency[index] / 1e9)

    # judge the least over both two-ports
    found = {"k_min": min(found["k_dm_min"], found["k_cm_min"]),
             "mu_min": min(found["mu_dm_min"], found["mu_cm_min"]), **found}
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scry.stability",
                                     description="Print the least Rollett K and Edwards-Sinsky mu of the stability testbench.")
    parser.add_argument("folder", help=f"the run folder that holds {RAW_NAME}")
    args = parser.parse_args(argv)
    path = Path(args.folder) / RAW_NAME
    try:
        f_lo, f_hi = sweep_limits()
        progress(f"reading {path}")
        traces = read_raw(path)
        found = figures(traces, f_lo, f_hi)
    except StabilityError as error:
        progress(str(error))
        return 1

    # report each two-port, then the judged figures
    for label, (title, _) in TWO_PORTS.items():
        progress(f"{title} two-port: K {found[f'k_{label}_min']:.4g} at {found[f'k_{label}_min_ghz']:.4g} GHz, "
                 f"mu {found[f'mu_{label}_min']:.4g} at {found[f'mu_{label}_min_ghz']:.4g} GHz")
    for name, value in found.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
