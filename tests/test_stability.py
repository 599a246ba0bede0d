"""Tests of the stability script"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scry import stability

CASES = Path(__file__).parent / "cases" / "stability"
F_LO, F_HI = 0.1e9, 20e9

# 0.1 to 20 GHz in steps of exactly 0.1 GHz
SWEEP = np.linspace(F_LO, F_HI, 200)

ATTENUATOR = (0, 0.5, 0.5, 0)


def three_port(frequency, s11, dm, cm):
    """Traces of a three-port whose (1, 2) two-port is S11 and dm and whose (1, 3) two-port is S11 and cm.

    dm and cm are (S12, S21, S22), and ports 2 and 3 do not couple.
    """
    values = {"S_1_1": s11, "S_1_2": dm[0], "S_2_1": dm[1], "S_2_2": dm[2],
              "S_1_3": cm[0], "S_3_1": cm[1], "S_3_3": cm[2], "S_2_3": 0, "S_3_2": 0}
    traces = {"frequency": np.array(frequency, dtype=float)}
    for name, value in values.items():
        traces[name] = np.broadcast_to(np.asarray(value, dtype=complex), traces["frequency"].shape).copy()
    return traces


def flat(s11, s12, s21, s22, frequency=SWEEP):
    """The same two-port on both outputs at every point."""
    return three_port(frequency, s11, (s12, s21, s22), (s12, s21, s22))


def write_raw(path, traces):
    """An ngspice binary raw file of one complex plot."""
    names = list(traces)
    points = len(traces[names[0]])
    lines = ["Title: stability testbench", "Date: Thu Jan  1 00:00:00  1970", "Command: ngspice-45",
             "Plotname: SP Analysis", "Flags: complex", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if name == 'frequency' else 's-param'}" for index, name in enumerate(names)]
    data = np.stack([np.asarray(traces[name], dtype="<c16") for name in names], axis=1)
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


@pytest.fixture
def band(monkeypatch):
    monkeypatch.setenv("SIGNOFF_K_F_LO", "0.1e9")
    monkeypatch.setenv("SIGNOFF_K_F_HI", "20e9")


def printed(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


# hand-computed two-ports

def test_matched_attenuator():
    # D = -0.25, K = (1 + 0.0625) / (2 * 0.25), mu = 1 / 0.25
    k, mu = stability.factors(*ATTENUATOR)
    assert k[0] == pytest.approx(2.125, rel=1e-12)
    assert mu[0] == pytest.approx(4.0, rel=1e-12)

    found = stability.figures(flat(*ATTENUATOR), F_LO, F_HI)
    assert found["k_min"] == pytest.approx(2.125, rel=1e-12)
    assert found["mu_min"] == pytest.approx(4.0, rel=1e-12)


def test_unilateral_amplifier():
    # S11 = 0.6, S12 = 0, S21 = 4, S22 = -0.5, so D = S11 S22 = -0.3
    # S22 - D conj(S11) = -0.5 + 0.18 = -0.32, so mu = (1 - 0.36) / 0.32 = 2, which is 1 / |S22|
    k, mu = stability.factors(0.6, 0, 4, -0.5)
    assert k[0] == np.inf
    assert mu[0] == pytest.approx(2.0, rel=1e-12)


def test_unilateral_amplifier_with_complex_ports():
    # S11 = 0.6j and S22 = 0.8 at 45 degrees, so mu = 1 / |S22| = 1.25
    k, mu = stability.factors(0.6j, 0, 4, 0.8 * np.exp(0.25j * np.pi))
    assert k[0] == np.inf
    assert mu[0] == pytest.approx(1.25, rel=1e-12)


def test_unilateral_point_inside_a_sweep():
    traces = flat(*ATTENUATOR)
    at_3ghz = 29
    for name, value in (("S_1_1", 0.6), ("S_1_2", 0), ("S_2_1", 4), ("S_2_2", -0.5)):
        traces[name][at_3ghz] = value

    # the common-mode two-port at 3 GHz is S11 = 0.6, S12 = S21 = 0.5, S22 = 0, so D = -0.25
    # K = (1 - 0.36 + 0.0625) / 0.5 = 1.405, mu = 0.64 / (0.15 + 0.25) = 1.6
    found = stability.figures(traces, F_LO, F_HI)
    assert found["k_dm_min"] == pytest.approx(2.125, rel=1e-12)
    assert found["mu_dm_min"] == pytest.approx(2.0, rel=1e-12)
    assert found["mu_dm_min_ghz"] == pytest.approx(3.0, rel=1e-9)
    assert found["k_cm_min"] == pytest.approx(1.405, rel=1e-12)
    assert found["mu_cm_min"] == pytest.approx(1.6, rel=1e-12)
    assert found["k_cm_min_ghz"] == pytest.approx(3.0, rel=1e-9)
    assert found["k_min"] == pytest.approx(1.405, rel=1e-12)
    assert found["mu_min"] == pytest.approx(1.6, rel=1e-12)


@pytest.mark.parametrize("s11, s22, stable", [
    (0.6, 0.999, True),
    (0.6, 1.0, False),
    (0.6, -1.2, False),
    (0.999j, 0.5, True),
    (1.0j, 0.5, False),
])
def test_unilateral_edges(s11, s22, stable):
    if stable:
        k, mu = stability.factors(s11, 0, 4, s22)
        assert k[0] == np.inf
        assert mu[0] == pytest.approx(1 / abs(s22), rel=1e-12)
    else:
        with pytest.raises(stability.StabilityError, match="not stable"):
            stability.factors(s11, 0, 4, s22)


def test_unilateral_point_with_gain_names_its_frequency():
    traces = flat(*ATTENUATOR)
    traces["S_1_2"][49] = 0
    traces["S_2_2"][49] = 1.5
    with pytest.raises(stability.StabilityError, match="S12 S21 is zero at 5 GHz"):
        stability.figures(traces, F_LO, F_HI)


def test_unilateral_at_every_point_fails():
    with pytest.raises(stability.StabilityError, match="infinite at every frequency"):
        stability.figures(flat(0.6, 0, 4, -0.5), F_LO, F_HI)


# S11 = S22 = 0.5, S12 = 0.1, S21 = g: D = 0.25 - 0.1 g, K = (0.5 + |D|^2) / (0.2 g),
# mu = 0.75 / (|0.5 - 0.5 D| + 0.1 g), and K = 1 at g = 2.5 where D = 0
@pytest.mark.parametrize("gain, k, mu", [
    (2.49, 0.500001 / 0.498, 0.75 / (0.4995 + 0.249)),
    (2.51, 0.500001 / 0.502, 0.75 / (0.5005 + 0.251)),
])
def test_k_either_side_of_one(gain, k, mu):
    found_k, found_mu = stability.factors(0.5, 0.1, gain, 0.5)
    assert found_k[0] == pytest.approx(k, rel=1e-12)
    assert found_mu[0] == pytest.approx(mu, rel=1e-12)
    assert bool(found_k[0] > 1) is (gain < 2.5)
    assert bool(found_mu[0] > 1) is (gain < 2.5)

    found = stability.figures(flat(0.5, 0.1, gain, 0.5), F_LO, F_HI)
    assert found["k_min"] == pytest.approx(k, rel=1e-12)
    assert found["mu_min"] == pytest.approx(mu, rel=1e-12)


def test_input_with_gain_fails_mu_whatever_k():
    # S11 = S22 = 1.2, S12 = S21 = 0.1: D = 1.44 - 0.01 = 1.43, K = (1 - 2.88 + 2.0449) / 0.02 = 8.245,
    # mu = (1 - 1.44) / (|1.2 - 1.43 * 1.2| + 0.01) = -0.44 / 0.526
    k, mu = stability.factors(1.2, 0.1, 0.1, 1.2)
    assert k[0] == pytest.approx(8.245, rel=1e-12)
    assert mu[0] == pytest.approx(-0.44 / 0.526, rel=1e-12)

    found = stability.figures(flat(1.2, 0.1, 0.1, 1.2), F_LO, F_HI)
    assert found["k_min"] > 1
    assert found["mu_min"] < 1


# least over both two-ports

# with S11 = 0: D = -S12 S21, K = (1 - |S22|^2 + |S12 S21|^2) / (2 |S12 S21|), mu = 1 / (|S22| + |S12 S21|)
MILD = (0.1, 2, 0.5)      # K = 0.79 / 0.4 = 1.975, mu = 1 / 0.7
WORSE = (0.1, 4, 0.5)     # K = 0.91 / 0.8 = 1.1375, mu = 1 / 0.9
BASE = (0.5, 0.5, 0)      # the attenuator, K = 2.125, mu = 4


def dips(dm, cm):
    """The attenuator on both outputs, with dm on the differential one at 5 GHz and cm on the common-mode one at 12 GHz."""
    traces = three_port(SWEEP, 0, BASE, BASE)
    for port, values, index in ((2, dm, 49), (3, cm, 119)):
        for name, value in zip((f"S_1_{port}", f"S_{port}_1", f"S_{port}_{port}"), values):
            traces[name][index] = value
    return traces


@pytest.mark.parametrize("dm, cm, worse", [(WORSE, MILD, "dm"), (MILD, WORSE, "cm")])
def test_least_over_both_two_ports_in_either_order(dm, cm, worse):
    found = stability.figures(dips(dm, cm), F_LO, F_HI)
    assert found["k_min"] == pytest.approx(1.1375, rel=1e-12)
    assert found["mu_min"] == pytest.approx(1 / 0.9, rel=1e-12)

    mild = "cm" if worse == "dm" else "dm"
    assert found[f"k_{worse}_min"] == pytest.approx(1.1375, rel=1e-12)
    assert found[f"mu_{worse}_min"] == pytest.approx(1 / 0.9, rel=1e-12)
    assert found[f"k_{mild}_min"] == pytest.approx(1.975, rel=1e-12)
    assert found[f"mu_{mild}_min"] == pytest.approx(1 / 0.7, rel=1e-12)
    for name in ("k", "mu"):
        assert found[f"{name}_dm_min_ghz"] == pytest.approx(5.0, rel=1e-9)
        assert found[f"{name}_cm_min_ghz"] == pytest.approx(12.0, rel=1e-9)


@pytest.mark.parametrize("dm, cm", [((0.8, 1, 0), WORSE), (WORSE, (0.8, 1, 0))])
def test_k_and_mu_may_come_from_different_two_ports(dm, cm):
    # S12 = 0.8, S21 = 1, S22 = 0 gives K = (1 + 0.64) / 1.6 = 1.025 and mu = 1 / 0.8 = 1.25,
    # a lower K but a higher mu than WORSE
    found = stability.figures(dips(dm, cm), F_LO, F_HI)
    assert found["k_min"] == pytest.approx(1.025, rel=1e-12)
    assert found["mu_min"] == pytest.approx(1 / 0.9, rel=1e-12)


# sweep

@pytest.mark.parametrize("low, high, points, covers", [
    (0.1e9, 20e9, 100, True),
    (0.1e9, 20e9, 99, False),
    (0.1e9, 19e9, 200, False),
    (0.1e9, 19.9801e9, 200, True),
    (0.1e9, 19.9799e9, 200, False),
    (0.10009e9, 20e9, 200, True),
    (0.10011e9, 20e9, 200, False),
    (0.05e9, 25e9, 200, True),
])
def test_sweep_limits(low, high, points, covers):
    traces = flat(*ATTENUATOR, frequency=np.linspace(low, high, points))
    if covers:
        assert stability.figures(traces, F_LO, F_HI)["k_min"] == pytest.approx(2.125)
    else:
        with pytest.raises(stability.StabilityError, match="fewer than 100|not over"):
            stability.figures(traces, F_LO, F_HI)


def test_descending_complex_frequency_is_read():
    traces = flat(*ATTENUATOR, frequency=SWEEP[::-1])
    traces["frequency"] = -SWEEP[::-1] + 0j
    assert stability.figures(traces, F_LO, F_HI)["k_min"] == pytest.approx(2.125)


@pytest.mark.parametrize("name, message", [("S_2_1", "S_2_1 is NaN or infinite at 5 GHz"), ("frequency", "frequency holds NaN")])
def test_nan_fails(name, message):
    traces = flat(*ATTENUATOR)
    traces[name][49] = np.nan
    with pytest.raises(stability.StabilityError, match=message):
        stability.figures(traces, F_LO, F_HI)


@pytest.mark.parametrize("name", ["S_3_3", "frequency"])
def test_missing_vector_fails(name):
    traces = flat(*ATTENUATOR)
    del traces[name]
    with pytest.raises(stability.StabilityError, match=f"holds no {name}"):
        stability.figures(traces, F_LO, F_HI)


def test_short_vector_fails():
    traces = flat(*ATTENUATOR)
    traces["S_1_3"] = traces["S_1_3"][:-1]
    with pytest.raises(stability.StabilityError, match="S_1_3 holds 199 points"):
        stability.figures(traces, F_LO, F_HI)


# names

@pytest.mark.parametrize("style", ["{}", "{lower}", "v({})", "V({lower})"])
def test_names_in_any_case_and_wrapper(style):
    traces = {name if name == "frequency" else style.format(name, lower=name.lower()): wave
              for name, wave in flat(*ATTENUATOR).items()}
    assert stability.figures(traces, F_LO, F_HI)["mu_min"] == pytest.approx(4.0)


def test_name_given_twice_fails():
    traces = flat(*ATTENUATOR)
    traces["v(s_1_1)"] = traces["S_1_1"]
    with pytest.raises(stability.StabilityError, match="s_1_1 twice"):
        stability.figures(traces, F_LO, F_HI)


# environment

@pytest.mark.parametrize("environ, message", [
    ({"SIGNOFF_K_F_HI": "20e9"}, "SIGNOFF_K_F_LO is not set"),
    ({"SIGNOFF_K_F_LO": "0.1e9"}, "SIGNOFF_K_F_HI is not set"),
    ({"SIGNOFF_K_F_LO": "0.1 GHz", "SIGNOFF_K_F_HI": "20e9"}, "not a number"),
    ({"SIGNOFF_K_F_LO": "nan", "SIGNOFF_K_F_HI": "20e9"}, "not a positive frequency"),
    ({"SIGNOFF_K_F_LO": "20e9", "SIGNOFF_K_F_HI": "0.1e9"}, "is not below"),
])
def test_bad_limits_fail(environ, message):
    with pytest.raises(stability.StabilityError, match=message):
        stability.sweep_limits(environ)


def test_limits_are_read_in_hz():
    assert stability.sweep_limits({"SIGNOFF_K_F_LO": "0.1e9", "SIGNOFF_K_F_HI": "20e9"}) == (0.1e9, 20e9)


# the script on raw files

def test_script_prints_every_figure(tmp_path, band, capsys):
    traces = {"frequency": SWEEP + 0j}
    traces.update({f"v({name})": wave for name, wave in dips(WORSE, MILD).items() if name != "frequency"})
    write_raw(tmp_path / "stability.raw", traces)
    assert stability.main([str(tmp_path)]) == 0
    out, err = capsys.readouterr()
    found = printed(out)
    assert list(found) == ["k_min", "mu_min", "k_dm_min", "k_dm_min_ghz", "mu_dm_min", "mu_dm_min_ghz",
                           "k_cm_min", "k_cm_min_ghz", "mu_cm_min", "mu_cm_min_ghz"]
    assert found["k_min"] == pytest.approx(1.1375, rel=1e-8)
    assert found["mu_min"] == pytest.approx(1 / 0.9, rel=1e-8)
    assert found["k_cm_min"] == pytest.approx(1.975, rel=1e-8)
    assert found["k_cm_min_ghz"] == pytest.approx(12.0, rel=1e-8)
    assert "stability: reading" in err and "common-mode two-port" in err


def test_printed_figure_resolves_the_limit(tmp_path, band, capsys):
    # S11 = S22 = 0, S12 = 0.999, S21 = 1: K = (1 + 0.998001) / 1.998 = 1.0000005005, just below the limit of 1.000001
    write_raw(tmp_path / "stability.raw", flat(0, 0.999, 1, 0))
    assert stability.main([str(tmp_path)]) == 0
    k_min = printed(capsys.readouterr().out)["k_min"]
    assert k_min == pytest.approx(1.998001 / 1.998, rel=1e-8)
    assert k_min < 1.000001


def test_script_reads_ngspice_names(tmp_path, band, capsys):
    traces = {name.lower(): wave for name, wave in flat(0.5, 0.1, 2.49, 0.5).items()}
    write_raw(tmp_path / "stability.raw", traces)
    assert stability.main([str(tmp_path)]) == 0
    assert printed(capsys.readouterr().out)["k_min"] == pytest.approx(0.500001 / 0.498, rel=1e-8)


@pytest.mark.parametrize("source, message", [
    (None, "does not exist"),
    ("garbled_raw.txt", "not a readable ngspice raw file"),
    ("header_only_raw.txt", "Not enough data"),
])
def test_bad_raw_files_fail(tmp_path, band, capsys, source, message):
    if source:
        (tmp_path / "stability.raw").write_bytes((CASES / source).read_bytes())
    assert stability.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_raw_file_without_an_s_vector_fails(tmp_path, band, capsys):
    traces = flat(*ATTENUATOR)
    del traces["S_3_1"]
    write_raw(tmp_path / "stability.raw", traces)
    assert stability.main([str(tmp_path)]) == 1
    assert "holds no S_3_1" in capsys.readouterr().err


def test_raw_file_that_stops_at_19ghz_fails(tmp_path, band, capsys):
    write_raw(tmp_path / "stability.raw", flat(*ATTENUATOR, frequency=np.linspace(0.1e9, 19e9, 200)))
    assert stability.main([str(tmp_path)]) == 1
    assert "not over 0.1 to 20 GHz" in capsys.readouterr().err


def test_script_without_limits_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_K_F_LO", raising=False)
    monkeypatch.setenv("SIGNOFF_K_F_HI", "20e9")
    write_raw(tmp_path / "stability.raw", flat(*ATTENUATOR))
    assert stability.main([str(tmp_path)]) == 1
    assert "SIGNOFF_K_F_LO is not set" in capsys.readouterr().err


def test_module_exits_non_zero(tmp_path):
    environ = {"SIGNOFF_K_F_LO": "0.1e9", "SIGNOFF_K_F_HI": "20e9", "PATH": "/usr/bin:/bin"}
    run = subprocess.run([sys.executable, "-m", "scry.stability", str(tmp_path)], capture_output=True, text=True,
                         env=environ, cwd=Path(__file__).parent.parent)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "stability.raw does not exist" in run.stderr
