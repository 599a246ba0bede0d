"""Two-tone IIP3 of the ip3 testbench"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy
from spicelib import RawRead

BANDS = ("l2", "l1")
LEVELS = ("high", "low")
PIN_HIGH = "SIGNOFF_IP3_PIN_DBM"
PIN_LOW = "SIGNOFF_IP3_PIN_LOW_DBM"

# window and grid
PERIOD_TOLERANCE = 1e-6
STEP_TOLERANCE = 1e-6
HIGHEST_FREQUENCY = 0.25  # times 1 / dt

# measurement limits
IM3_SLOPE = (2.5, 3.5)
TONE_SLOPE = (0.8, 1.2)
FLOOR_MARGIN_DB = 20.0
FLOOR_BINS = 8
SOURCE_RESISTANCE = 50.0
LEVEL_TOLERANCE_DB = 0.1

WAVES = ("time", "v(outp)", "v(outn)", "v(src)", "v(tone)")

PRODUCTS = ("f1", "f2", "lower", "upper")
NAMES = {"f1": "tone f1", "f2": "tone f2", "lower": "lower IM3 (2 f1 - f2)", "upper": "upper IM3 (2 f2 - f1)"}


class IP3Error(Exception):
    pass


def progress(text):
    print(f"ip3: {text}", file=sys.stderr, flush=True)


# A level in dBm is the available power of a sine whose amplitude is the EMF of a 50 ohm source,
# A^2 / (8 * 50) W, as the deck sets its tones. Output levels go through the same formula, which
# leaves the intercept alone because only differences of output levels enter it.
def dbm(amplitude, resistance=SOURCE_RESISTANCE):
    return 10 * math.log10(amplitude ** 2 / (8 * resistance) / 1e-3)


def emf(level_dbm, resistance=SOURCE_RESISTANCE):
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (level_dbm / 10))


@dataclass(frozen=True)
class Spectrum:
    """Sine amplitudes (V) of the differential output at the tones and IM3 products, and the floor around them."""
    f1: float
    f2: float
    lower: float
    upper: float
    floor: float
    points: int
    step: float

    def level(self, product):
        return dbm(getattr(self, product))


def frequencies(f1, f2):
    return {"f1": f1, "f2": f2, "lower": 2 * f1 - f2, "upper": 2 * f2 - f1}


def _grid(time, where):
    points = len(time)
    if points < 4:
        raise IP3Error(f"{where} holds {points} points")
    step = (time[-1] - time[0]) / (points - 1)
    if not step > 0:
        raise IP3Error(f"{where}: the time axis does not rise")
    worst = float(numpy.max(numpy.abs(numpy.diff(time) - step))) / step
    if worst > STEP_TOLERANCE:
        raise IP3Error(f"{where}: the time grid is not uniform (a step is {worst:.2e} off the mean of {step * 1e12:.4g} ps): "
                       "linearize the run before writing it")
    return points, step


def measure(time, outp, outn, f1, f2, where="the run"):
    """The coherent spectrum of v(outp) - v(outn) over exactly the given points, at the tones f1 < f2 (Hz)."""
    # check the inputs
    time, outp, outn = (numpy.asarray(wave, dtype=float) for wave in (time, outp, outn))
    if not len(time) == len(outp) == len(outn):
        raise IP3Error(f"{where}: time, v(outp) and v(outn) hold {len(time)}, {len(outp)} and {len(outn)} points")
    if not (numpy.isfinite(time).all() and numpy.isfinite(outp).all() and numpy.isfinite(outn).all()):
        raise IP3Error(f"{where} holds a value that is not a finite number")
    if not 0 < f1 < f2 < 2 * f1:
        raise IP3Error(f"the tones {f1:.6g} and {f2:.6g} Hz must be positive with f1 < f2 < 2 f1")
    points, step = _grid(time, where)
    window = points * step

    # check coherence and Nyquist margin
    bins = {}
    for product, frequency in frequencies(f1, f2).items():
        periods = frequency * window
        bins[product] = round(periods)
        if abs(periods - bins[product]) > PERIOD_TOLERANCE:
            raise IP3Error(f"{where}: the {NAMES[product]} at {frequency / 1e6:.6f} MHz makes {periods:.6f} periods in the "
                           f"window of {points} points at {step * 1e12:.4g} ps, which must hold whole periods")
        if frequency > HIGHEST_FREQUENCY / step:
            raise IP3Error(f"{where}: the {NAMES[product]} at {frequency / 1e6:.6f} MHz lies above {HIGHEST_FREQUENCY:g} / dt "
                           f"({HIGHEST_FREQUENCY / step / 1e6:.6g} MHz): shorten the step")

    # take the coherent spectrum
    amplitude = 2 * numpy.abs(numpy.fft.rfft(outp - outn)) / points

    # The floor is the median of the bins from half to one and a half times the centre of the tones, less the
    # four bins, so that DC, the difference products and the second harmonics stay out of it.
    centre = (f1 + f2) / 2 * window
    span = numpy.arange(math.ceil(centre / 2), math.floor(1.5 * centre) + 1)
    span = span[~numpy.isin(span, list(bins.values()))]
    if len(span) < FLOOR_BINS:
        raise IP3Error(f"{where}: {len(span)} bins are left around the tones for the floor, at least {FLOOR_BINS} are needed: "
                       "lengthen the window")
    floor = float(numpy.median(amplitude[span]))

    found = Spectrum(*(float(amplitude[bins[product]]) for product in PRODUCTS), floor, points, step)

    # check each product against the floor
    for product in PRODUCTS:
        height = getattr(found, product)
        if not height > floor * 10 ** (FLOOR_MARGIN_DB / 20):
            above = f"{20 * math.log10(height / floor):.1f} dB" if height > 0 and floor > 0 else "not"
            raise IP3Error(f"{where}: the {NAMES[product]} is {above} above the floor, and {FLOOR_MARGIN_DB:g} dB or more "
                           "are needed, because below that its slope and intercept would be noise")
    return found


def read(path):
    """time, v(outp), v(outn), v(src) and v(tone) of an ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise IP3Error(f"{path} is missing: the deck wrote no such raw file")
    try:
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
        names = {name.lower(): name for name in raw.get_trace_names()}
        plots = len(raw.plots)
        if plots != 1:
            raise IP3Error(f"{path} holds {plots} plots, and the deck must write one run a file")
        missing = [name for name in WAVES if name not in names]
        if missing:
            raise IP3Error(f"{path} holds no {' and no '.join(missing)}")
        waves = [numpy.asarray(raw.get_trace(names[name]).get_wave(0)) for name in WAVES]
    except IP3Error:
        raise
    except Exception as error:
        raise IP3Error(f"cannot read {path}: {error}") from None

    # take abs of the real part of time, because spicelib can hand back the axis negative or complex
    time, *voltages = (numpy.real(wave) for wave in waves)
    return (numpy.abs(time), *voltages)


def drive(time, src, tone, f1, f2, where="the run"):
    """Available power (dBm) of each tone, from the EMFs v(src) - v(tone) at f1 and v(tone) at f2."""
    time, src, tone = (numpy.asarray(wave, dtype=float) for wave in (time, src, tone))
    if not len(time) == len(src) == len(tone):
        raise IP3Error(f"{where}: time, v(src) and v(tone) hold {len(time)}, {len(src)} and {len(tone)} points")
    if not (numpy.isfinite(src).all() and numpy.isfinite(tone).all()):
        raise IP3Error(f"{where}: v(src) or v(tone) holds a value that is not a finite number")
    points, step = _grid(time, where)
    window = points * step
    found = {}
    for name, wave, frequency in (("f1", src - tone, f1), ("f2", tone, f2)):
        amplitude = 2 * abs(numpy.fft.rfft(wave)[round(frequency * window)]) / points
        found[name] = dbm(amplitude) if amplitude > 0 else -math.inf
    return found


def check_drive(found, told, name, where):
    """Refuse a run whose tones differ from the level that the sign-off gives in name."""
    for tone, level in found.items():
        if not abs(level - told) <= LEVEL_TOLERANCE_DB:
            raise IP3Error(f"{where}: tone {tone} ran at {level:.2f} dBm, and {name} gives {told:g} dBm, more than "
                           f"{LEVEL_TOLERANCE_DB:g} dB away, so the intercept would rest on a level that the deck did not run")


def _setting(environ, name):
    if name not in environ:
        raise IP3Error(f"{name} is not set: the sign-off sets it for every corner")
    try:
        value = float(environ[name])
    except ValueError:
        raise IP3Error(f"{name}={environ[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise IP3Error(f"{name}={environ[name]!r} is not a finite number")
    return value


def levels(environ):
    """(high, low) input level in dBm per tone."""
    high, low = _setting(environ, PIN_HIGH), _setting(environ, PIN_LOW)
    if not high > low:
        raise IP3Error(f"{PIN_HIGH} ({high:g} dBm) must lie above {PIN_LOW} ({low:g} dBm)")
    return high, low


def tones(environ, band):
    """(f1, f2) of a band in Hz."""
    return tuple(_setting(environ, f"SIGNOFF_IP3_{band.upper()}_{tone}") for tone in ("F1", "F2"))


def _outside(value, limits):
    return not limits[0] <= value <= limits[1]


PAIRS = {"lower": "f1", "upper": "f2"}


def intercept(spectrum, product, pin):
    """IIP3 (dBm) of one IM3 product at one level, against its nearer tone and with a slope of 3 assumed."""
    return pin + (spectrum.level(PAIRS[product]) - spectrum.level(product)) / 2


def figures(band, high, low, pin_high, pin_low):
    """{name: value} of one band in the order printed, and the list of slopes out of their range."""
    drive = pin_high - pin_low
    slopes = {product: (high.level(product) - low.level(product)) / drive for product in PRODUCTS}

    # pair each IM3 product with its nearer tone
    at_high = {product: intercept(high, product, pin_high) for product in PAIRS}
    at_low = {product: intercept(low, product, pin_low) for product in PAIRS}
    found = {
        f"iip3_{band}_dbm": min(at_high.values()),
        f"iip3_{band}_lower_dbm": at_high["lower"],
        f"iip3_{band}_upper_dbm": at_high["upper"],
        f"iip3_{band}_lower_low_dbm": at_low["lower"],
        f"iip3_{band}_upper_low_dbm": at_low["upper"],
        f"ip3_slope_{band}_lower": slopes["lower"],
        f"ip3_slope_{band}_upper": slopes["upper"],
        f"ip3_slope_{band}_f1": slopes["f1"],
        f"ip3_slope_{band}_f2": slopes["f2"],
    }

    # check slopes
    problems = []
    for product in PRODUCTS:
        limits = IM3_SLOPE if product in PAIRS else TONE_SLOPE
        if _outside(slopes[product], limits):
            problems.append(f"{band}: the {NAMES[product]} grows {slopes[product]:.3f} dB per dB of drive between "
                            f"{pin_low:g} and {pin_high:g} dBm, outside {limits[0]:g} to {limits[1]:g}, so the intercept "
                            "does not hold")
    return found, problems


def band_spectra(folder, band, f1, f2, told):
    """{level: Spectrum} of a band, where told is {level: (input level in dBm, the setting that gave it)}."""
    spectra = {}
    for level in LEVELS:
        path = Path(folder) / f"ip3_{band}_{level}.raw"
        progress(f"reading {path}")
        time, outp, outn, src, tone = read(path)
        spectrum = measure(time, outp, outn, f1, f2, where=path.name)
        found = drive(time, src, tone, f1, f2, where=path.name)
        progress(f"{path.name}: tones of {found['f1']:.3f} and {found['f2']:.3f} dBm")
        check_drive(found, *told[level], path.name)
        floor = dbm(spectrum.floor) if spectrum.floor > 0 else -math.inf
        progress(f"{path.name}: {spectrum.points} points at {spectrum.step * 1e12:.4g} ps, levels (dBm) "
                 + " ".join(f"{product} {spectrum.level(product):.2f}" for product in PRODUCTS) + f" floor {floor:.1f}")
        spectra[level] = spectrum
    return spectra


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scry.ip3",
                                     description="Print the two-tone IIP3 and IM3 slopes of the ip3 testbench's raw files.")
    parser.add_argument("folder", help="the run folder that holds ip3_l2_high.raw, ip3_l2_low.raw, ip3_l1_high.raw and ip3_l1_low.raw")
    args = parser.parse_args(argv)

    # read the levels
    try:
        pin_high, pin_low = levels(os.environ)
    except IP3Error as error:
        progress(str(error))
        return 1
    progress(f"tones of {pin_high:g} and {pin_low:g} dBm each ({emf(pin_high) * 1e3:.4g} and {emf(pin_low) * 1e3:.4g} mV EMF)")

    # measure each band
    problems = []
    for band in BANDS:
        try:
            f1, f2 = tones(os.environ, band)
            told = {"high": (pin_high, PIN_HIGH), "low": (pin_low, PIN_LOW)}
            spectra = band_spectra(args.folder, band, f1, f2, told)
        except IP3Error as error:
            problems.append(str(error))
            continue
        found, wrong = figures(band, spectra["high"], spectra["low"], pin_high, pin_low)
        for name, value in found.items():
            print(f"{name} = {value:.6g}", flush=True)
        problems += wrong

    # report failures
    for problem in problems:
        progress(problem)
    if problems:
        progress(f"failed with {len(problems)} problem{'s' if len(problems) > 1 else ''}")
        return 1
    progress("both bands measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
