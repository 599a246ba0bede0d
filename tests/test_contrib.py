"""Tests of the contribution bench"""

import math
from pathlib import Path

import numpy
import pytest

from scry import contrib, ip3, spice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gnss_lna.limits.toml"

# Two tones of amplitude A drive a transconductor i = G1 v + G3 v^3 into R, and a linear stage of GM2 into R2
# follows it. Worked out:
#   IM3 current of the cubic stage  (3/4) G3 A^3 = 0.75 * 0.4 * 0.05^3 = 37.5 uA
#   IM3 at its output               R * 37.5 uA = 3.75 mV
#   IM3 at the output               GM2 * R2 * 3.75 mV = 4 * 3.75 mV = 15.0 mV
#   transfer of the cubic stage     a current drawn from m gives -R there and +R GM2 R2 = 400 ohm at the output
#   transfer of the linear stage    a current drawn from out gives -R2 = -200 ohm there
# The input is an ideal source, so the cubic stage sees no IM3 at its input and generates all of it. The linear
# stage's IM3 current is GM2 times the IM3 at m, which is its own small-signal response, so it generates none.
A = 0.05
G1, G3 = 10e-3, 0.4
R, GM2, R2 = 100.0, 20e-3, 200.0
F1, F2 = 1225e6, 1230e6
LOWER = 2 * F1 - F2
IM3_CURRENT = 37.5e-6
IM3_OUTPUT = 15.0e-3

CUBIC_DECK = f"""* cubic stage and linear stage
VT1 in tone dc 0 sin(0 {A} {F1})
VT2 tone 0 dc 0 sin(0 {A} {F2})
B1 mp 0 I = {G1} * v(in) + {G3} * v(in) * v(in) * v(in)
VP1 m mp 0
R1 m 0 {R}
G2 op 0 m 0 {GM2}
VP2 out op 0
R2 out 0 {R2}
.option method=gear reltol=1e-4
.control
tran 10p 399.99n 200n 10p
linearize
write cubic.raw
let points = length(time)
print points
.endc
.end
"""
VECTORS = ["v(in)", "v(m)", "v(out)", "vp1#branch", "vp2#branch"]

SCHEMATIC = """** schematic
.subckt gnss_lna rfin e1 outp outn iref vdd vss
XQ1[1] x b1 e1 vss npn13G2 Nx=3
XQ1[0] x b1 e1 vss npn13G2 Nx=3
XQ2[0] y b2 vss vss npn13G2 Nx=3
XM3 outn vdd x vss sg13_lv_nmos w=40.0u l=0.13u ng=8 m=1
XM4 outp vdd y vss sg13_lv_nmos w=40.0u l=0.13u ng=8 m=1
XMF df gf sf vss sg13_lv_nmos w=20.0u l=0.13u ng=4 m=1
XRL1 vdd outn vss rppd w=4.0e-6 l=0.6e-6 m=1 b=0
XCC x b2 cap_cmim w=12.0e-6 l=12.8e-6 m=1
.ends
"""

EXTRACTED = """* gnss_lna, extracted
.subckt gnss_lna rfin e1 outp outn iref vdd vss
X0 sf gf df__a_1t0 vss__label0xt0 sg13_lv_nmos w=5u l=0.13u
X2 x__label5xt0 vdd__label3xt7 outn__label7xt1 vss__label0xt19 sg13_lv_nmos w=5u l=0.13u
X7 outn__label7xt0 vdd__label3xt7 x__label5xt3 vss__label0xt16 sg13_lv_nmos w=5u l=0.13u
X3 y__label6xt4 vdd__label3xt6 outp__label8xt3 vss__label0xt31 sg13_lv_nmos w=5u l=0.13u
X9 vdd__label3xt3 outn__label7xt4 vss__label0xt34 rppd l=0.6u w=4u b=0
X22 x__label5xt9 b2__label2xt1 cap_cmim l=12.8u w=12u
X45 x__hbt1 b1__hbt1 e1__hbt1 vss npn13g2 nx=3
X46 x__hbt2 b1__hbt2 e1__hbt2 vss npn13g2 nx=3
X49 y__hbt1 b2__hbt1 vss vss npn13g2
+ nx=3
Rw0 x x__hbt1 2.4
.ends gnss_lna
"""


def write(path, text):
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def cubic(tmp_path_factory):
    """Phasors at f1 and at 2 f1 - f2 of one transient run of the cubic and linear stages."""
    folder = tmp_path_factory.mktemp("cubic")
    print("test_contrib: running the cubic stage", flush=True)
    spice.run(CUBIC_DECK, folder)
    waves = contrib.read_waves(folder / "cubic.raw", VECTORS)
    time = waves.pop("time")
    found = ip3.measure(time, waves["v(out)"], numpy.zeros_like(time), F1, F2, where="the cubic stage")
    return folder, found, {name: contrib.phasors(time, wave, (F1, LOWER)) for name, wave in waves.items()}


def stages(at):
    cubic_stage = {"name": "cubic", "currents": {"c": at["vp1#branch"][LOWER]},
                   "voltages": {0: at["v(m)"][LOWER], 1: at["v(in)"][LOWER]},
                   "admittance": {("c", 0): 0.0, ("c", 1): G1}, "transfer": {"c": R * GM2 * R2}, "emitter": None,
                   "fundamental": at["vp1#branch"][F1]}
    linear_stage = {"name": "linear", "currents": {"c": at["vp2#branch"][LOWER]},
                    "voltages": {0: at["v(out)"][LOWER], 1: at["v(m)"][LOWER]},
                    "admittance": {("c", 0): 0.0, ("c", 1): GM2}, "transfer": {"c": -R2}, "emitter": None,
                    "fundamental": at["vp2#branch"][F1]}
    return cubic_stage, linear_stage


def test_cubic_stage_holds_the_im3(cubic):
    _, found, at = cubic
    total = at["v(out)"][LOWER]
    assert found.lower == pytest.approx(IM3_OUTPUT, rel=0.01)
    assert abs(total) == pytest.approx(IM3_OUTPUT, rel=0.01)

    parts, residual = contrib.split(stages(at), total)
    by_name = {part.name: part for part in parts}
    assert abs(by_name["cubic"].generated["c"]) == pytest.approx(IM3_CURRENT, rel=0.01)
    assert abs(by_name["cubic"].output) == pytest.approx(IM3_OUTPUT, rel=0.01)
    assert contrib.share(by_name["cubic"].output, total) == pytest.approx(100, abs=0.5)
    assert abs(by_name["linear"].generated["c"]) < 1e-3 * IM3_CURRENT
    assert abs(contrib.share(by_name["linear"].output, total)) < 0.1
    assert abs(residual) < 1e-3 * abs(total)


def test_shares_and_residual_add_to_the_total(cubic):
    _, _, at = cubic
    total = at["v(out)"][LOWER]
    parts, residual = contrib.split(stages(at), total)
    assert sum(contrib.share(part.output, total) for part in parts) + contrib.share(residual, total) == pytest.approx(100)


def test_missing_vector_fails(cubic):
    folder, _, _ = cubic
    with pytest.raises(contrib.ContribError, match="holds no v\\(nothing\\)"):
        contrib.read_waves(folder / "cubic.raw", ["v(out)", "v(nothing)"])


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(contrib.ContribError, match="missing"):
        contrib.read_waves(tmp_path / "im3.raw", ["v(outp)"])


def test_window_of_part_periods_fails():
    time = numpy.arange(20000) * 10e-12
    wave = numpy.cos(2 * math.pi * F1 * time)
    with pytest.raises(contrib.ContribError, match="whole periods"):
        contrib.phasors(time, wave, (F1 + 1e6,))
    assert abs(contrib.phasors(time, wave, (F1,))[F1]) == pytest.approx(1.0)


def device(name, generated, transfer):
    """A device whose IM3 current is all its own, of a part generated * transfer at the output."""
    return {"name": name, "currents": {"c": generated}, "voltages": {0: 1e-3}, "admittance": {("c", 0): 0.0},
            "transfer": {"c": transfer}, "emitter": None, "fundamental": 0j}


@pytest.mark.parametrize("first, second, larger", [(2e-6, 5e-6, "Q2"), (5e-6, 2e-6, "Q1")])
def test_larger_part_is_named_largest(first, second, larger):
    parts, residual = contrib.split([device("Q1", first, 100.0), device("Q2", second, 100.0)],
                                    (first + second) * 100.0)
    assert abs(residual) < 1e-15
    assert contrib.largest({part.name: abs(part.output) for part in parts}) == larger


@pytest.mark.parametrize("first, second, larger", [(3.0, 8.0, "load XRL2"), (8.0, 3.0, "load XRL1")])
def test_larger_noise_row_is_named_largest(first, second, larger):
    assert contrib.largest({"load XRL1": first, "load XRL2": second}) == larger


def test_collector_share_returns_through_the_emitter():
    item = {"name": "M3", "currents": {"d": 1e-6, "s": -1e-6}, "voltages": {0: 0j}, "admittance": {("d", 0): 0, ("s", 0): 0},
            "transfer": {"d": 300.0, "s": 280.0}, "emitter": "s", "fundamental": 0j}
    parts, _ = contrib.split([item], 2e-5)
    assert parts[0].collector_output == pytest.approx(1e-6 * 20.0)
    assert parts[0].output == pytest.approx(parts[0].collector_output)


def test_units_add_up_by_device():
    parts, _ = contrib.split([device("Q1", 1e-6, 10.0), device("Q1", 2e-6, 10.0), device("Q2", 1e-6, 1.0)], 3.1e-5)
    assert [(part.name, part.units) for part in parts] == [("Q1", 2), ("Q2", 1)]
    assert parts[0].output == pytest.approx(3e-5)


def test_devices_match_the_schematic_by_nets():
    extracted = contrib.cell(EXTRACTED, "extracted")
    drawn = contrib.cell(SCHEMATIC, "schematic")
    names = contrib.identify(extracted.elements, drawn.elements)
    assert names == {"X0": "XMF", "X2": "XM3", "X7": "XM3", "X3": "XM4", "X9": "XRL1", "X22": "XCC", "X45": "XQ1",
                     "X46": "XQ1", "X49": "XQ2"}
    assert extracted.ports == ["rfin", "e1", "outp", "outn", "iref", "vdd", "vss"]


def test_probes_go_in_series_with_each_terminal_but_the_reference():
    extracted = contrib.cell(EXTRACTED, "extracted")
    drawn = contrib.cell(SCHEMATIC, "schematic")
    devices = contrib.probed_devices(extracted.elements, contrib.identify(extracted.elements, drawn.elements))
    assert [item.device for item in devices] == ["Mf", "M3", "M3", "M4", "Q1", "Q1", "Q2"]
    q2 = devices[-1]
    assert q2.probes == [0, 1]

    text = contrib.probed_cells(extracted, devices, injections=True)
    assert "X49 y__hbt1__probe_x49_0 b2__hbt1__probe_x49_1 vss vss npn13g2 nx=3" in text
    assert "vpr_x49_0 y__hbt1 y__hbt1__probe_x49_0 0" in text
    assert "iinj_x49_1 b2__hbt1 vss dc 0 ac 0" in text
    assert "vpr_x49_2" not in text
    assert "Rw0 x x__hbt1 2.4" in text


def test_drain_is_the_side_at_the_higher_voltage():
    extracted = contrib.cell(EXTRACTED, "extracted")
    drawn = contrib.cell(SCHEMATIC, "schematic")
    devices = contrib.probed_devices(extracted.elements, contrib.identify(extracted.elements, drawn.elements))
    m3 = devices[1]
    voltages = {"x__label5xt0": 0.4, "vdd__label3xt7": 1.2, "outn__label7xt1": 0.9, "vss__label0xt19": 0.0}
    assert contrib.roles(m3, voltages) == {2: "d", 1: "g", 0: "s"}


def test_netlist_without_a_probed_device_fails():
    text = EXTRACTED.replace("X49 y__hbt1 b2__hbt1 vss vss npn13g2\n+ nx=3\n", "")
    extracted = contrib.cell(text, "extracted")
    drawn = contrib.cell(SCHEMATIC, "schematic")
    with pytest.raises(contrib.ContribError, match="no device of Q2"):
        contrib.probed_devices(extracted.elements, contrib.identify(extracted.elements, drawn.elements))


@pytest.mark.parametrize("text, message", [
    ("* no cell here\nR1 a b 1\n", "defines no subcircuit gnss_lna"),
    (".subckt gnss_lna a b\nR1 a b 1\n", "has no .ends"),
    (".subckt gnss_lna a b\nX1\n.ends\n", "line 2 is garbled"),
    (".subckt gnss_lna a b\nQ1 c b e npn\n.ends\n", "line 2 is garbled"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(contrib.ContribError, match=message):
        contrib.cell(text, "netlist")


def run_main(capsys, *words):
    code = contrib.main(list(words))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.mark.parametrize("mode", ["im3", "noise"])
def test_missing_netlist_fails_without_figures(tmp_path, capsys, mode):
    code, out, err = run_main(capsys, mode, "--netlist", str(tmp_path / "none.spice"), "--corner", "slow_cold",
                              "--band", "l2", "--limits", str(LIMITS), "--out", str(tmp_path / "run"))
    assert code == 1
    assert out == ""
    assert "does not exist" in err


def test_garbled_netlist_fails_without_figures(tmp_path, capsys):
    netlist = write(tmp_path / "garbled.spice", "* half a netlist\n.subckt gnss_lna rfin e1 outp outn iref vdd vss\nX0 sf gf\n")
    code, out, err = run_main(capsys, "noise", "--netlist", str(netlist), "--corner", "slow_hot", "--band", "l1",
                              "--limits", str(LIMITS), "--out", str(tmp_path / "run"))
    assert code == 1
    assert out == ""
    assert "garbled" in err


NOISE_BENCH = """** noise bench
x1 rfin e1 outp outn iref vdd 0 gnss_lna
VDD vdd 0 {vdd}
VIN src 0 dc 0 ac 1
RSRC src rfin {rsource}
**** begin user architecture code
.param band=0
.control
noise v(outp,outn) VIN lin 1 1e9 1e9
.endc
**** end user architecture code
"""


def test_failed_ngspice_run_fails_without_figures(tmp_path, capsys):
    netlist = write(tmp_path / "cell.spice", ".subckt gnss_lna rfin e1 outp outn iref vdd vss\n"
                                             "X1 outp rfin vss vss nokit_npn\n.ends\n")
    schematic = write(tmp_path / "schematic.spice", ".subckt gnss_lna rfin e1 outp outn iref vdd vss\n"
                                                    "XQ1 outp rfin vss vss nokit_npn\n.ends\n")
    bench = write(tmp_path / "tb_noise.spice", NOISE_BENCH)
    code, out, err = run_main(capsys, "noise", "--netlist", str(netlist), "--corner", "slow_hot", "--band", "l1",
                              "--limits", str(LIMITS), "--schematic", str(schematic), "--bench", str(bench),
                              "--out", str(tmp_path / "run"))
    assert code == 1
    assert out == ""
    assert "ngspice failed" in err


def test_noise_sources_leave_out_their_parts():
    values = {"onoise_spectrum": 5.0, "inoise_spectrum": 1.0, "onoise_rsrc": 3.0, "onoise_rsrc_thermal": 3.0,
              "onoise_q.x1.x45.qnpn13g2": 4.0, "onoise_q.x1.x45.qnpn13g2_ic": 3.9,
              "onoise_n.x1.x2.nsg13_lv_nmos": 0.0, "onoise_n.x1.x2.nsg13_lv_nmos_idid": 0.0}
    assert contrib.noise_sources(values) == {"rsrc": 3.0, "q.x1.x45.qnpn13g2": 4.0, "n.x1.x2.nsg13_lv_nmos": 0.0}


@pytest.mark.parametrize("source, row", [
    ("rsrc", "source (RSRC)"),
    ("rl1", "L1 loss (RL1)"),
    ("d.xdesdn1.diodevss_2kv", "ESD pads"),
    ("q.x1.x45.qnpn13g2", "Q1"),
    ("r.x1.x45.rsub", "Q1"),
    ("n.x1.x9.nr1", "load XRL1"),
    ("r.x1.rw0", "extracted wiring"),
    ("r.x1.x22.r1", "MIM capacitor loss"),
    ("n.x1.x99.nr1", "other"),
])
def test_noise_sources_fall_in_their_rows(source, row):
    extracted = contrib.cell(EXTRACTED, "extracted")
    drawn = contrib.cell(SCHEMATIC, "schematic")
    names = {name.lower(): group for name, group in contrib.identify(extracted.elements, drawn.elements).items()}
    assert contrib.noise_row(source, names, {"rw0"}, {"x22"}) == row


@pytest.mark.parametrize("text, message", [
    ("onoise_spectrum = 1e-9\n", "holds no inoise_spectrum"),
    ("onoise_spectrum = 1e-9\ninoise_spectrum = abc\n", "gives no number"),
    ("onoise_spectrum = nan\ninoise_spectrum = 1e-9\n", "not a finite number"),
])
def test_garbled_noise_table_fails(tmp_path, text, message):
    with pytest.raises(contrib.ContribError, match=message):
        contrib.read_noise(write(tmp_path / "noise.txt", text))


# device groups of the extracted netlist against the schematic netlist

CASES = ROOT / "tests" / "cases" / "contrib"
GROUP_SCHEMATIC = (CASES / "schematic.spice").read_text()
GROUP_EXTRACTED = (CASES / "extracted.spice").read_text()
Q2_SECOND = "X50 y__hbt2 b2__hbt2 vss vss\n+ npn13g2 nx=3\n"


def check_case(extracted=GROUP_EXTRACTED, schematic=GROUP_SCHEMATIC):
    contrib.check_groups(contrib.cell(extracted, "extracted").elements, contrib.cell(schematic, "schematic").elements,
                         "netlist", "schematic netlist")


def line_of(text, name):
    return next(line for line in text.splitlines(keepends=True) if line.startswith(f"{name} "))


def test_matching_groups_pass():
    check_case()


# one unit or finger fewer in each group
@pytest.mark.parametrize("removed, message", [
    ("X45", "XQ1 has 1 of nx=3 against 2 of nx=3"),
    ("X49", "XQ2 has 1 of nx=3 against 2 of nx=3"),
    ("X54", "XQD1 has none against 1 of nx=3"),
    ("XQR", "XQR has none against 1 of nx=2"),
    ("X7", "XCIN1/XCIN2 has 1 of w=70u l=70u against 2 of w=70u l=70u"),
    ("X3", "XM3 has 1 of w=5u l=0.13u against 2 of w=5u l=0.13u"),
    ("X5", "XRL1 has none against 1 of w=4u l=1.4u b=0"),
    ("X29", "XRGF has none against 1 of w=0.5u l=20u b=1"),
])
def test_netlist_short_of_a_unit_fails(removed, message):
    text = GROUP_EXTRACTED.replace(Q2_SECOND, "") if removed == "X49" else \
        GROUP_EXTRACTED.replace(line_of(GROUP_EXTRACTED, removed), "")
    with pytest.raises(contrib.ContribError, match=f"netlist does not hold the devices of schematic netlist: {message}$"):
        check_case(text)


# one unit or finger more in each group
@pytest.mark.parametrize("copied, message", [
    ("X46", "XQ1 has 3 of nx=3 against 2"),
    ("X54", "XQD1 has 2 of nx=3 against 1"),
    ("X2", "XCIN1/XCIN2 has 3 of w=70u l=70u against 2"),
    ("X1", "XM3 has 3 of w=5u l=0.13u against 2"),
    ("X5", "XRL1 has 2 of w=4u l=1.4u b=0 against 1"),
])
def test_netlist_with_a_unit_more_fails(copied, message):
    line = line_of(GROUP_EXTRACTED, copied)
    text = GROUP_EXTRACTED.replace(line, line + line.replace(copied, copied + "0", 1))
    with pytest.raises(contrib.ContribError, match=message):
        check_case(text)


@pytest.mark.parametrize("old, new, message", [
    ("X45 x__hbt1 b1__hbt1 e1__hbt1 vss npn13g2 nx=3", "X45 x__hbt1 b1__hbt1 e1__hbt1 vss npn13g2 nx=4",
     "XQ1 has 1 of nx=3, 1 of nx=4 against 2 of nx=3"),
    ("w=5u l=0.13u pre_layout=0\nX3", "w=5.005u l=0.13u pre_layout=0\nX3", "XM3 has 1 of w=5u l=0.13u, 1 of w=5.005u"),
    ("rppd l=1.4u w=4u b=0", "rppd l=1.4u w=4u b=1", "XRL1 has 1 of w=4u l=1.4u b=1 against 1 of w=4u l=1.4u b=0"),
])
def test_netlist_with_a_unit_of_another_size_fails(old, new, message):
    assert old in GROUP_EXTRACTED
    with pytest.raises(contrib.ContribError, match=message):
        check_case(GROUP_EXTRACTED.replace(old, new))


def test_device_that_matches_no_schematic_device_fails():
    text = GROUP_EXTRACTED.replace("XQR iref", "X60 x__hbt3 b1__hbt3 vss vss npn13g2 nx=3\nXQR iref")
    with pytest.raises(contrib.ContribError, match=r"holds X60 \(npn13g2 on b1, vss, x\), which match no device"):
        check_case(text)


def test_multiplier_and_fingers_count_as_units():
    schematic = GROUP_SCHEMATIC.replace("XCIN2 b1 rfin cap_cmim w=70.0e-6 l=70.0e-6 m=1\n", "") \
        .replace("XCIN1 b1 rfin cap_cmim w=70.0e-6 l=70.0e-6 m=1", "XCIN1 b1 rfin cap_cmim w=70.0e-6 l=70.0e-6 m=2")
    check_case(schematic=schematic)
    one_finger = GROUP_SCHEMATIC.replace("w=10.0u l=0.13u ng=2", "w=10.0u l=0.13u ng=1")
    with pytest.raises(contrib.ContribError, match="XM3 has 2 of w=5u l=0.13u against 1 of w=10u l=0.13u"):
        check_case(schematic=one_finger)


@pytest.mark.parametrize("old, new, where, message", [
    ("npn13g2 nx=3\nX46", "npn13g2 nx=three\nX46", "extracted", "X45 has nx=three, which is no size"),
    ("npn13g2 nx=3\nX46", "npn13g2 nx=2.5\nX46", "extracted", "X45 has nx=2.5, which is not a whole number"),
    ("rppd l=1.4u w=4u", "rppd l=1.4u", "extracted", r"X5 \(rppd\) gives no w"),
    ("rppd l=1.4u w=4u", "rppd l=1.4u w=0u", "extracted", "X5 has w=0u, which is no size"),
    ("XM3 outn vdd x vss sg13_lv_nmos w=10.0u", "XM3 outn vdd x vss sg13_lv_nmos w=-10.0u", "schematic",
     "XM3 has w=-10.0u, which is no size"),
    ("XCIN2 b1 rfin cap_cmim w=70.0e-6 l=70.0e-6 m=1", "XCIN2 b1 rfin cap_cmim w=70.0e-6 l=70.0e-6 m=0", "schematic",
     "XCIN2 has m=0, which is no size"),
])
def test_garbled_size_fails(old, new, where, message):
    if where == "extracted":
        assert old in GROUP_EXTRACTED
        call = {"extracted": GROUP_EXTRACTED.replace(old, new, 1)}
    else:
        assert old in GROUP_SCHEMATIC
        call = {"schematic": GROUP_SCHEMATIC.replace(old, new, 1)}
    with pytest.raises(contrib.ContribError, match=message):
        check_case(**call)


@pytest.mark.parametrize("text, value", [
    ("70.0e-6", 70e-6), ("70u", 70e-6), ("40.0u", 40e-6), ("1.4e-6", 1.4e-6), ("5meg", 5e6), ("2k", 2e3),
    ("3", 3.0), ("0.5um", 0.5e-6), ("abc", None), ("", None), ("1.2.3", None),
])
def test_spice_numbers(text, value):
    found = contrib.spice_number(text)
    assert found == (None if value is None else pytest.approx(value))


@pytest.mark.parametrize("mode", ["im3", "noise"])
def test_netlist_short_of_a_q1_unit_fails_without_figures(tmp_path, capsys, mode):
    netlist = write(tmp_path / "cut.spice", GROUP_EXTRACTED.replace(line_of(GROUP_EXTRACTED, "X46"), ""))
    schematic = CASES / "schematic.spice"
    bench = write(tmp_path / "tb_noise.spice", NOISE_BENCH)
    code, out, err = run_main(capsys, mode, "--netlist", str(netlist), "--corner", "slow_hot", "--band", "l1",
                              "--limits", str(LIMITS), "--schematic", str(schematic), "--bench", str(bench),
                              "--out", str(tmp_path / "run"))
    assert code == 1
    assert out == ""
    assert "XQ1 has 1 of nx=3 against 2 of nx=3" in err
    assert not (tmp_path / "run").exists()
    print(f"test_contrib: {mode} refused a netlist short of a Q1 unit")
