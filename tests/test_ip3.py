"""Tests of the two-tone IIP3 script"""

import math
import re
import shutil
from pathlib import Path

import numpy
import pytest

from scry import ip3

CASES = Path(__file__).parent / "cases" / "ip3"

STEP = 10e-12
POINTS = 20000
START = 200e-9
F1, F2 = 1225e6, 1230e6
L1_F1, L1_F2 = 1575e6, 1580e6
PIN_HIGH, PIN_LOW = -40.0, -50.0

# cubic y = a1 x + a3 x^3 with its input-referred intercept 30 dB above the high level
A1 = 10.0
A_IIP3 = ip3.emf(PIN_HIGH + 30)
A3 = -4 / 3 * A1 / A_IIP3 ** 2

ENVIRONMENT = {
    "SIGNOFF_IP3_L2_F1": str(F1), "SIGNOFF_IP3_L2_F2": str(F2),
    "SIGNOFF_IP3_L1_F1": str(L1_F1), "SIGNOFF_IP3_L1_F2": str(L1_F2),
    "SIGNOFF_IP3_PIN_DBM": str(PIN_HIGH), "SIGNOFF_IP3_PIN_LOW_DBM": str(PIN_LOW),
}


def grid(points=POINTS, step=STEP):
    return START + numpy.arange(points) * step


def differential(time, wave):
    return time, 0.5 * wave, -0.5 * wave


def cubic(pin, f1=F1, f2=F2, a3=A3, extra=None, points=POINTS):
    """Two tones of EMF amplitude for pin through y = a1 x + a3 x^3, with extra {frequency: share of the IM3} added in phase."""
    time = grid(points)
    amplitude = ip3.emf(pin)
    x = amplitude * (numpy.cos(2 * math.pi * f1 * time) + numpy.cos(2 * math.pi * f2 * time))
    y = A1 * x + a3 * x ** 3
    for frequency, share in (extra or {}).items():
        y += share * 0.75 * a3 * amplitude ** 3 * numpy.cos(2 * math.pi * frequency * time)
    return differential(time, y)


def comb(amplitudes, floor=0.0, points=POINTS, step=STEP):
    """A waveform of sines at exact bins {frequency: amplitude}, and every other bin at the floor amplitude."""
    window = points * step
    spectrum = numpy.zeros(points // 2 + 1, dtype=complex)
    spectrum[1:-1] = floor
    for frequency, amplitude in amplitudes.items():
        spectrum[round(frequency * window)] = amplitude
    return differential(grid(points, step), numpy.fft.irfft(spectrum * points / 2, n=points))


def tones(lower=1e-3, upper=1e-3, f1=1.0, f2=1.0, floor=0.0, **keywords):
    return comb({F1: f1, F2: f2, 2 * F1 - F2: lower, 2 * F2 - F1: upper}, floor, **keywords)


def sloped(product, slope):
    """High and low spectra 10 dB of drive apart, with the IM3 products at slope 3, the tones at 1 and one product at slope."""
    high = {"lower": 1e-3, "upper": 1e-3, "f1": 1.0, "f2": 1.0}
    slopes = {"lower": 3.0, "upper": 3.0, "f1": 1.0, "f2": 1.0, product: slope}
    low = {name: value * 10 ** (-slopes[name] * (PIN_HIGH - PIN_LOW) / 20) for name, value in high.items()}
    return ip3.measure(*tones(**high), F1, F2), ip3.measure(*tones(**low), F1, F2)


def sources(time, levels, f1=F1, f2=F2):
    """v(src) and v(tone) of the deck's two stacked sources, each tone at its level (dBm) of available power."""
    tone = ip3.emf(levels[1]) * numpy.sin(2 * math.pi * f2 * time)
    return tone + ip3.emf(levels[0]) * numpy.sin(2 * math.pi * f1 * time), tone


def write_raw(path, time, outp, outn, src, tone, flags="real"):
    """An ngspice binary raw file of one transient run."""
    header = "\n".join([
        "Title: scry ip3 test", "Date: none", "Command: ngspice-45", "Plotname: Transient Analysis (linearized)",
        f"Flags: {flags}", "No. Variables: 5", f"No. Points: {len(time)}", "Variables:",
        "\t0\ttime\ttime", "\t1\tv(outp)\tvoltage", "\t2\tv(outn)\tvoltage", "\t3\tv(src)\tvoltage",
        "\t4\tv(tone)\tvoltage", "Binary:", ""])
    kind = "<c16" if flags == "complex" else "<f8"
    data = numpy.column_stack([time, outp, outn, src, tone]).astype(kind)
    Path(path).write_bytes(header.encode() + data.tobytes())


RUNS = {"l2_high": (PIN_HIGH, F1, F2), "l2_low": (PIN_LOW, F1, F2),
        "l1_high": (PIN_HIGH, L1_F1, L1_F2), "l1_low": (PIN_LOW, L1_F1, L1_F2)}


def write_bench(folder, runs=None, levels=None):
    """The four raw files of a good run, with runs {name: waveform} in place of some, and the sources of some at
    levels {name: (f1 dBm, f2 dBm)} in place of the run's own level."""
    waves = {
        "l2_high": cubic(PIN_HIGH), "l2_low": cubic(PIN_LOW),
        "l1_high": cubic(PIN_HIGH, L1_F1, L1_F2, a3=A3 / 2), "l1_low": cubic(PIN_LOW, L1_F1, L1_F2, a3=A3 / 2),
    }
    waves.update(runs or {})
    for name, wave in waves.items():
        pin, f1, f2 = RUNS[name]
        drive = (levels or {}).get(name, (pin, pin))
        write_raw(Path(folder) / f"ip3_{name}.raw", *wave, *sources(wave[0], drive, f1, f2))


def run(folder, capsys, monkeypatch, environment=ENVIRONMENT):
    for name in ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    code = ip3.main([str(folder)])
    output = capsys.readouterr()
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", output.out)}
    return code, figures, output.err


def test_level_definition():
    # 0 dBm available from 50 ohm is an EMF of sqrt(8 * 50 * 1 mW)
    assert ip3.emf(0.0) == pytest.approx(math.sqrt(0.4))
    assert ip3.dbm(math.sqrt(0.4)) == pytest.approx(0.0, abs=1e-12)
    assert ip3.dbm(ip3.emf(-23.7)) == pytest.approx(-23.7)


def test_cubic_intercept_matches_hand_calculation():
    high = ip3.measure(*cubic(PIN_HIGH), F1, F2)
    low = ip3.measure(*cubic(PIN_LOW), F1, F2)
    found, problems = ip3.figures("l2", high, low, PIN_HIGH, PIN_LOW)
    expected = ip3.dbm(math.sqrt(4 / 3 * abs(A1 / A3)))
    assert problems == []
    for name in ("iip3_l2_dbm", "iip3_l2_lower_dbm", "iip3_l2_upper_dbm"):
        assert found[name] == pytest.approx(expected, abs=0.05)
    assert found["ip3_slope_l2_lower"] == pytest.approx(3, abs=1e-6)
    assert found["ip3_slope_l2_upper"] == pytest.approx(3, abs=1e-6)
    assert found["ip3_slope_l2_f1"] == pytest.approx(1, abs=0.01)


@pytest.mark.parametrize("worse, other", [("lower", "upper"), ("upper", "lower")])
def test_lower_intercept_is_printed_in_either_order(worse, other):
    extra = {{"lower": 2 * F1 - F2, "upper": 2 * F2 - F1}[worse]: 0.5}
    high = ip3.measure(*cubic(PIN_HIGH, extra=extra), F1, F2)
    low = ip3.measure(*cubic(PIN_LOW, extra=extra), F1, F2)
    found, problems = ip3.figures("l2", high, low, PIN_HIGH, PIN_LOW)
    expected = ip3.dbm(math.sqrt(4 / 3 * abs(A1 / A3)))
    assert problems == []
    # the extra half of the product is 20 log10(1.5) dB on the IM3, so half that off the intercept
    assert found[f"iip3_l2_{worse}_dbm"] == pytest.approx(expected - 10 * math.log10(1.5), abs=0.05)
    assert found[f"iip3_l2_{other}_dbm"] == pytest.approx(expected, abs=0.05)
    assert found["iip3_l2_dbm"] == found[f"iip3_l2_{worse}_dbm"]


def test_each_product_pairs_with_its_own_tone():
    high = ip3.measure(*tones(f2=0.5), F1, F2)
    found, _ = ip3.figures("l2", high, high, PIN_HIGH, PIN_LOW)
    assert found["iip3_l2_lower_dbm"] == pytest.approx(PIN_HIGH + 30)
    assert found["iip3_l2_upper_dbm"] == pytest.approx(PIN_HIGH + 30 + 10 * math.log10(0.5))


@pytest.mark.parametrize("product", ["lower", "upper"])
@pytest.mark.parametrize("slope, holds", [(2.49, False), (2.51, True), (3.49, True), (3.51, False), (2.0, False)])
def test_im3_slope_limits(product, slope, holds):
    found, problems = ip3.figures("l2", *sloped(product, slope), PIN_HIGH, PIN_LOW)
    assert found[f"ip3_slope_l2_{product}"] == pytest.approx(slope)
    assert (problems == []) is holds
    if not holds:
        assert f"{product} IM3" in problems[0]


def bent(product, margin):
    """High and low spectra 10 dB apart: the other product at IIP3 PIN_HIGH + 30 dBm with a slope of 3, and product 8 dB
    under it at the high level, at margin dB above that intercept at the low level."""
    other = {"lower": "upper", "upper": "lower"}[product]
    high = {"f1": 1.0, "f2": 1.0, other: 1e-3, product: 1e-3 * 10 ** (-8 / 20)}
    low = {"f1": 10 ** -0.5, "f2": 10 ** -0.5, other: 1e-3 * 10 ** -1.5, product: 10 ** ((-90 - 2 * margin) / 20)}
    return ip3.measure(*tones(**high), F1, F2), ip3.measure(*tones(**low), F1, F2)


@pytest.mark.parametrize("product", ["lower", "upper"])
def test_bent_product_fails_even_as_the_better_one(product):
    # a partly cancelled product gives no intercept, even where it lies above the other one at both levels
    found, problems = ip3.figures("l2", *bent(product, 1.0), PIN_HIGH, PIN_LOW)
    assert found["iip3_l2_dbm"] == pytest.approx(PIN_HIGH + 30)
    assert found[f"iip3_l2_{product}_dbm"] == pytest.approx(PIN_HIGH + 34)
    assert found[f"iip3_l2_{product}_low_dbm"] == pytest.approx(PIN_HIGH + 31)
    assert len(problems) == 1 and f"{product} IM3" in problems[0]


def test_cancelled_product_fails_the_run(tmp_path, capsys, monkeypatch):
    # the lower product of L1 sits 8 dB under the upper at the high level and gives 2.3 dB per dB
    high = {"f1": 1.0, "f2": 1.0, "upper": 1e-3, "lower": 1e-3 * 10 ** (-8 / 20)}
    low = {"f1": 10 ** -0.5, "f2": 10 ** -0.5, "upper": 10 ** -4.5, "lower": 10 ** (-91 / 20)}
    runs = {"l1_high": comb({L1_F1: 1.0, L1_F2: 1.0, 2 * L1_F1 - L1_F2: high["lower"], 2 * L1_F2 - L1_F1: high["upper"]}),
            "l1_low": comb({L1_F1: low["f1"], L1_F2: low["f2"], 2 * L1_F1 - L1_F2: low["lower"], 2 * L1_F2 - L1_F1: low["upper"]})}
    write_bench(tmp_path, runs)
    code, figures, err = run(tmp_path, capsys, monkeypatch)
    assert code == 1
    assert figures["iip3_l1_dbm"] == pytest.approx(PIN_HIGH + 30)
    assert figures["ip3_slope_l1_lower"] == pytest.approx(2.3)
    assert "l1: the lower IM3 (2 f1 - f2) grows 2.300 dB per dB" in err


@pytest.mark.parametrize("product", ["f1", "f2"])
@pytest.mark.parametrize("slope, holds", [(0.79, False), (0.81, True), (1.19, True), (1.21, False)])
def test_tone_slope_limits(product, slope, holds):
    found, problems = ip3.figures("l2", *sloped(product, slope), PIN_HIGH, PIN_LOW)
    assert found[f"ip3_slope_l2_{product}"] == pytest.approx(slope)
    assert (problems == []) is holds
    if not holds:
        assert f"tone {product}" in problems[0]


def test_window_one_point_short_fails():
    with pytest.raises(ip3.IP3Error, match="whole periods"):
        ip3.measure(*cubic(PIN_HIGH, points=POINTS - 1), F1, F2)


@pytest.mark.parametrize("offset, holds", [(0.9e-6, True), (1.1e-6, False)])
def test_period_tolerance(offset, holds):
    # move both tones by the same share of a bin, which moves each IM3 product by that share too
    shift = offset / (POINTS * STEP)
    wave = tones()
    if holds:
        ip3.measure(*wave, F1 + shift, F2 + shift)
    else:
        with pytest.raises(ip3.IP3Error, match="whole periods"):
            ip3.measure(*wave, F1 + shift, F2 + shift)


@pytest.mark.parametrize("offset, holds", [(0.9e-6, True), (1.1e-6, False), (1e-2, False)])
def test_uneven_grid(offset, holds):
    time, outp, outn = tones()
    time[POINTS // 2] += offset * STEP
    if holds:
        ip3.measure(time, outp, outn, F1, F2)
    else:
        with pytest.raises(ip3.IP3Error, match="not uniform"):
            ip3.measure(time, outp, outn, F1, F2)


@pytest.mark.parametrize("points, holds", [(989, True), (987, False)])
def test_nyquist_margin(points, holds):
    # a 200 ns window of N points puts 0.25 / dt at N * 1.25 MHz, against the upper IM3 at 1235 MHz
    step = POINTS * STEP / points
    wave = tones(points=points, step=step)
    if holds:
        ip3.measure(*wave, F1, F2)
    else:
        with pytest.raises(ip3.IP3Error, match="lies above"):
            ip3.measure(*wave, F1, F2)


@pytest.mark.parametrize("product", ip3.PRODUCTS)
@pytest.mark.parametrize("margin, holds", [(19.9, False), (20.1, True)])
def test_floor_margin(product, margin, holds):
    levels = {"lower": 1e-3, "upper": 1e-3, "f1": 1.0, "f2": 1.0}
    levels[product] = 1e-6 * 10 ** (margin / 20)
    wave = tones(floor=1e-6, **levels)
    if holds:
        assert ip3.measure(*wave, F1, F2).floor == pytest.approx(1e-6)
    else:
        with pytest.raises(ip3.IP3Error, match="above the floor"):
            ip3.measure(*wave, F1, F2)


def test_missing_product_fails():
    with pytest.raises(ip3.IP3Error, match=r"upper IM3 \(2 f2 - f1\) is .* above the floor"):
        ip3.measure(*tones(upper=0.0, floor=1e-6), F1, F2)


@pytest.mark.parametrize("f1, f2, holds", [(11, 12, True), (10, 12, False)])
def test_too_few_floor_bins(f1, f2, holds):
    # tones at bins 11 and 12 leave 8 bins from 6 to 17 for the floor, and tones at 10 and 12 leave 7 from 6 to 16
    points, step = 64, 1e-9
    window = points * step
    wave = comb({f1 / window: 1.0, f2 / window: 1.0, (2 * f1 - f2) / window: 1e-3, (2 * f2 - f1) / window: 1e-3},
                floor=1e-6, points=points, step=step)
    if holds:
        ip3.measure(*wave, f1 / window, f2 / window)
    else:
        with pytest.raises(ip3.IP3Error, match="for the floor"):
            ip3.measure(*wave, f1 / window, f2 / window)


@pytest.mark.parametrize("f1, f2", [(F2, F1), (F1, 2 * F1), (-F1, F2)])
def test_tone_order(f1, f2):
    with pytest.raises(ip3.IP3Error, match="f1 < f2"):
        ip3.measure(*tones(), f1, f2)


def test_bench_prints_every_figure(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path)
    code, figures, err = run(tmp_path, capsys, monkeypatch)
    assert code == 0, err
    ends = ("_dbm", "_lower_dbm", "_upper_dbm", "_lower_low_dbm", "_upper_low_dbm")
    names = [f"iip3_{band}{end}" for band in ip3.BANDS for end in ends]
    names += [f"ip3_slope_{band}_{product}" for band in ip3.BANDS for product in ("lower", "upper", "f1", "f2")]
    assert sorted(figures) == sorted(names)
    expected = ip3.dbm(math.sqrt(4 / 3 * abs(A1 / A3)))
    assert figures["iip3_l2_dbm"] == pytest.approx(expected, abs=0.05)
    assert figures["iip3_l1_dbm"] == pytest.approx(expected + 10 * math.log10(2), abs=0.05)
    assert "ip3: reading" in err


@pytest.mark.parametrize("flags, sign", [("real", -1), ("complex", 1)])
def test_time_axis_negative_or_complex(tmp_path, flags, sign):
    time, outp, outn = cubic(PIN_HIGH)
    write_raw(tmp_path / "run.raw", sign * time, outp, outn, *sources(time, (PIN_HIGH, PIN_HIGH)), flags)
    read = ip3.read(tmp_path / "run.raw")
    assert numpy.allclose(read[0], time, rtol=0, atol=1e-18)
    assert ip3.measure(*read[:3], F1, F2).f1 > 0
    assert ip3.drive(read[0], read[3], read[4], F1, F2) == {"f1": pytest.approx(PIN_HIGH), "f2": pytest.approx(PIN_HIGH)}


def test_slope_of_two_fails_after_printing(tmp_path, capsys, monkeypatch):
    # the lower IM3 grows 20 dB for the 10 dB of drive
    write_bench(tmp_path, {"l2_high": tones(), "l2_low": tones(lower=1e-4, upper=10 ** -4.5, f1=10 ** -0.5, f2=10 ** -0.5)})
    code, figures, err = run(tmp_path, capsys, monkeypatch)
    assert code == 1
    assert figures["ip3_slope_l2_lower"] == pytest.approx(2.0)
    assert figures["ip3_slope_l2_upper"] == pytest.approx(3.0)
    assert "iip3_l1_dbm" in figures
    assert "lower IM3 (2 f1 - f2) grows 2.000 dB per dB" in err


def test_missing_raw_file_fails(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path)
    (tmp_path / "ip3_l1_low.raw").unlink()
    code, figures, err = run(tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "ip3_l1_low.raw is missing" in err
    assert "iip3_l1_dbm" not in figures
    assert "iip3_l2_dbm" in figures


def test_garbled_raw_file_fails(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path)
    shutil.copy(CASES / "garbled_raw.txt", tmp_path / "ip3_l2_high.raw")
    code, figures, err = run(tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "cannot read" in err and "ip3_l2_high.raw" in err
    assert "iip3_l2_dbm" not in figures


def test_raw_file_without_outn_fails(tmp_path):
    time, outp, _ = cubic(PIN_HIGH)
    path = tmp_path / "run.raw"
    header = "\n".join(["Title: t", "Date: none", "Command: ngspice-45", "Plotname: Transient Analysis", "Flags: real",
                        "No. Variables: 2", f"No. Points: {POINTS}", "Variables:", "\t0\ttime\ttime",
                        "\t1\tv(outp)\tvoltage", "Binary:", ""])
    path.write_bytes(header.encode() + numpy.column_stack([time, outp]).astype("<f8").tobytes())
    with pytest.raises(ip3.IP3Error, match=r"holds no v\(outn\)"):
        ip3.read(path)


@pytest.mark.parametrize("name", sorted(ENVIRONMENT))
def test_missing_setting_fails(tmp_path, capsys, monkeypatch, name):
    write_bench(tmp_path)
    environment = {key: value for key, value in ENVIRONMENT.items() if key != name}
    code, _, err = run(tmp_path, capsys, monkeypatch, environment)
    assert code == 1
    assert f"{name} is not set" in err


@pytest.mark.parametrize("high, low, message", [("-40", "-40", "must lie above"), ("x", "-50", "not a number"),
                                                ("nan", "-50", "not a finite number")])
def test_bad_levels_fail(tmp_path, capsys, monkeypatch, high, low, message):
    environment = dict(ENVIRONMENT, SIGNOFF_IP3_PIN_DBM=high, SIGNOFF_IP3_PIN_LOW_DBM=low)
    code, figures, err = run(tmp_path, capsys, monkeypatch, environment)
    assert code == 1 and not figures
    assert message in err


def test_levels_above_the_run_fail(tmp_path, capsys, monkeypatch):
    # the settings 10 dB above the levels that the deck ran would give an intercept 10 dB high
    write_bench(tmp_path)
    environment = dict(ENVIRONMENT, SIGNOFF_IP3_PIN_DBM=str(PIN_HIGH + 10), SIGNOFF_IP3_PIN_LOW_DBM=str(PIN_LOW + 10))
    code, figures, err = run(tmp_path, capsys, monkeypatch, environment)
    assert code == 1 and not figures
    assert "ip3_l2_high.raw: tone f1 ran at -40.00 dBm, and SIGNOFF_IP3_PIN_DBM gives -30 dBm" in err
    assert "ip3_l1_high.raw: tone f1 ran at -40.00 dBm" in err


@pytest.mark.parametrize("run_name, setting", [("l2_high", "SIGNOFF_IP3_PIN_DBM"), ("l1_low", "SIGNOFF_IP3_PIN_LOW_DBM")])
@pytest.mark.parametrize("tone", [0, 1])
@pytest.mark.parametrize("offset, holds", [(0.09, True), (0.11, False), (-0.09, True), (-0.11, False)])
def test_level_tolerance(tmp_path, capsys, monkeypatch, run_name, setting, tone, offset, holds):
    pin = RUNS[run_name][0]
    drive = [pin, pin]
    drive[tone] += offset
    write_bench(tmp_path, levels={run_name: tuple(drive)})
    code, figures, err = run(tmp_path, capsys, monkeypatch)
    if holds:
        assert code == 0, err
    else:
        band = run_name[:2]
        assert code == 1
        assert f"iip3_{band}_dbm" not in figures
        assert f"ip3_{run_name}.raw: tone f{tone + 1} ran at {pin + offset:.2f} dBm, and {setting} gives {pin:g} dBm" in err


def test_raw_file_without_sources_fails(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path)
    time, outp, outn = cubic(PIN_HIGH)
    path = tmp_path / "ip3_l2_high.raw"
    header = "\n".join(["Title: t", "Date: none", "Command: ngspice-45", "Plotname: Transient Analysis", "Flags: real",
                        "No. Variables: 3", f"No. Points: {POINTS}", "Variables:", "\t0\ttime\ttime",
                        "\t1\tv(outp)\tvoltage", "\t2\tv(outn)\tvoltage", "Binary:", ""])
    path.write_bytes(header.encode() + numpy.column_stack([time, outp, outn]).astype("<f8").tobytes())
    code, figures, err = run(tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "holds no v(src) and no v(tone)" in err
    assert "iip3_l2_dbm" not in figures and "iip3_l1_dbm" in figures


def test_silent_tone_fails():
    time = grid()
    src, tone = sources(time, (PIN_HIGH, PIN_HIGH))
    found = ip3.drive(time, src - tone, numpy.zeros(POINTS), F1, F2)
    assert found["f2"] == -math.inf
    with pytest.raises(ip3.IP3Error, match="tone f2 ran at -inf dBm"):
        ip3.check_drive(found, PIN_HIGH, ip3.PIN_HIGH, "the run")
