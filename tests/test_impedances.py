"""Tests of the impedance study of step 2"""

import dataclasses
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from scry import impedances, inputstage

sys.path.insert(0, str(Path(__file__).parent))
from test_step2 import STAGE  # noqa: E402

ROOT = Path(__file__).parent.parent
BLOCK = ROOT / "blocks" / "gnss_lna"
NETLIST = ROOT / "build" / "gnss_lna" / "gnss_lna.spice"
SUBCIRCUIT = """.subckt gnss_lna rfin e1 outp outn iref vdd vss
XQ1[1] x b1 e1 vss npn13G2 Nx=3
XQ1[0] x b1 e1 vss npn13G2 Nx=3
XCIN1 b1 rfin cap_cmim w=70.0e-6 l=70.0e-6 m=1
XCIN2 b1 rfin cap_cmim w=70.0e-6 l=70.0e-6 m=1
XCINX b1 rfin cap_cmim w=7.0e-6 l=7.0e-6 m=1
XCEX b1 e1 cap_cmim w=21.5e-6 l=21.5e-6 m=1
XCF1 b1 gf cap_cmim w=30.0e-6 l=30.0e-6 m=1
.ends
"""
FC = 1227.6e6


def probe(name):
    return next(item for item in impedances.PROBES if item.name == name)


def test_inner_nodes_become_ports():
    text = impedances.exposed(SUBCIRCUIT)
    assert text.splitlines()[0] == ".subckt gnss_lna rfin e1 outp outn iref vdd vss b1 x gf"
    assert text.splitlines()[1:] == SUBCIRCUIT.splitlines()[1:]


@pytest.mark.parametrize("text, words", [
    (SUBCIRCUIT.replace(".subckt gnss_lna", ".subckt other"), "0 .subckt lines"),
    (SUBCIRCUIT + SUBCIRCUIT, "2 .subckt lines"),
    (SUBCIRCUIT.replace("vdd vss", "vdd vss x"), "already has a port named x"),
])
def test_a_block_that_cannot_be_probed_fails(text, words):
    with pytest.raises(impedances.ImpedanceError, match=words):
        impedances.exposed(text)


def test_instances_are_left_out_with_every_unit():
    kept = impedances.without_instances(SUBCIRCUIT, ("XCIN", "XQ1")).splitlines()
    print("\n".join(kept))
    assert [line.split()[0] for line in kept[1:-1]] == ["XCINX", "XCEX", "XCF1"]
    with pytest.raises(impedances.ImpedanceError, match="no instance XCF2"):
        impedances.without_instances(SUBCIRCUIT, ("XCEX", "XCF2"))


def test_probe_deck_drives_its_node():
    sizes = {"board.ls": 1.2e-9, "board.iref": 360e-6}
    bands = type("Bands", (), {"q": 40.0, "rs": 50.0})()
    deck = impedances.probe_deck(probe("b1 with Q1 only, e1 shorted"), "tt", "* header\n",
                                 impedances.exposed(SUBCIRCUIT), sizes, FC, bands, 30e-15, 200e-15)
    lines = deck.splitlines()
    assert lines[0].startswith("scry impedance at b1 (b1 with Q1 only, e1 shorted) at tt, 1227.60 MHz")
    assert "IPROBE 0 b1 dc 0 ac 1" in lines and ".save v(b1)" in lines and "RPORT2 outp outn 100" in lines
    assert "RSHORT e1 0 0.001" in lines
    assert not [line for line in lines if line.split()[0] in ("XCIN1", "XCEX", "XCF1", "LS", "RLS", "CPAD2")]
    assert "x1 rfin e1 outp outn iref vdd 0 b1 x gf gnss_lna" in lines

    # an element the bench does not have
    wrong = impedances.Probe("wrong", "b1", bench=("CPAD3",))
    with pytest.raises(impedances.ImpedanceError, match="no element CPAD3"):
        impedances.probe_deck(wrong, "tt", "", SUBCIRCUIT, sizes, FC, bands, 30e-15, 200e-15)


def test_model_probes_add_up():
    ls, q, omega = 1.2e-9, 40.0, 2 * math.pi * FC
    whole = impedances.model_impedance(STAGE, probe("rfin"), ls, FC, q)
    assert whole == pytest.approx(complex(inputstage.network(STAGE, ls, FC, q).impedance("rfin", FC)[0]))

    # check that rfin without its pad is b1 without Cin behind Cin
    bare = impedances.model_impedance(STAGE, probe("rfin without its pad and ESD pair"), ls, FC, q)
    base = impedances.model_impedance(STAGE, probe("b1 without Cin"), ls, FC, q)
    assert bare == pytest.approx(base + 1 / (1j * omega * STAGE.cin))

    # check that the pad lies across the rest
    assert whole == pytest.approx(1 / (1 / bare + 1j * omega * STAGE.c_rfin))


def test_model_probe_of_an_unknown_element_fails():
    with pytest.raises(impedances.ImpedanceError, match="no element Cnone"):
        impedances.model_impedance(STAGE, impedances.Probe("wrong", "b1", model=("Cin", "Cnone")), 1.2e-9, FC, 40.0)
    with pytest.raises(impedances.ImpedanceError, match="no element touches node y"):
        impedances.model_impedance(STAGE, impedances.Probe("wrong", "y"), 1.2e-9, FC, 40.0)


def test_simulated_impedance_needs_a_finite_voltage():
    assert impedances.simulated_impedance({"v(b1)": [3 - 4j]}, "b1") == 3 - 4j
    with pytest.raises(impedances.ImpedanceError, match="no v\\(b1\\)"):
        impedances.simulated_impedance({"v(x)": [1j]}, "b1")
    with pytest.raises(impedances.ImpedanceError, match="gives v\\(b1\\)"):
        impedances.simulated_impedance({"v(b1)": [complex(float("nan"), 1)]}, "b1")


def test_unit_y_from_the_two_runs():
    base = {"i(vb)": [-(1 + 2j)], "i(vc)": [-(30 - 1j)]}
    collector = {"i(vb)": [-(0 - 0.5j)], "i(vc)": [-(0.1 + 3j)]}
    assert np.array_equal(impedances.simulated_y(base, collector), np.array([[1 + 2j, -0.5j], [30 - 1j, 0.1 + 3j]]))
    with pytest.raises(impedances.ImpedanceError, match="no i\\(vc\\)"):
        impedances.simulated_y(base, {"i(vb)": [0j]})


def test_unit_model_y_without_resistances():
    unit = {"rb": 1e-6, "re": 1e-6, "gm": 0.02, "gpi": 2e-5, "cpi": 15e-15, "cmu": 1.3e-15, "cbx": 4.8e-15, "ccs": 3e-15}
    omega = 2 * math.pi * FC
    y = impedances.model_y(unit, FC)
    across = 1j * omega * (unit["cmu"] + unit["cbx"])
    assert y[0, 0] == pytest.approx(unit["gpi"] + 1j * omega * unit["cpi"] + across, abs=1e-9)
    assert y[0, 1] == pytest.approx(-across, abs=1e-9)
    assert y[1, 0] == pytest.approx(unit["gm"] - across, abs=1e-9)
    assert y[1, 1] == pytest.approx(across + 1j * omega * unit["ccs"], abs=1e-9)


def test_tables():
    text = impedances.rst_table(["a", "long name"], [["1", "2"], ["333", "4"]])
    assert text.splitlines() == ["===  =========", "a    long name", "===  =========", "1    2", "333  4", "===  ========="]
    with pytest.raises(impedances.ImpedanceError, match="number of cells"):
        impedances.rst_table(["a", "b"], [["1"]])
    row = impedances.Row("tt", "L2", "rfin", 71.5 - 136.7j, 69.5 - 133.4j)
    assert "2.00 - j3.30" in impedances.impedance_table([row])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(impedances.ImpedanceError, match="no corner nocorner"):
        impedances.study(ROOT / "signoff" / "gnss_lna.limits.toml", BLOCK / "design.toml", BLOCK / "sizes.toml",
                         NETLIST, tmp_path / "facts.json", tmp_path, corners=["tt", "nocorner"])


def test_model_meets_the_schematic_at_rfin(tmp_path):
    shutil.copy(BLOCK / "facts.json", tmp_path / "facts.json")
    rows, units, bias, measured = impedances.study(ROOT / "signoff" / "gnss_lna.limits.toml", BLOCK / "design.toml",
                                                   BLOCK / "sizes.toml", NETLIST, tmp_path / "facts.json", tmp_path,
                                                   corners=["tt"], jobs=2)
    print(impedances.impedance_table(rows))
    print(impedances.unit_table(units))
    for row in rows:
        if row.probe.startswith("rfin"):
            assert abs(row.difference.real) < 1.0 and abs(row.difference.imag) < 1.0

    # check the base-collector capacitance of one unit, which held the cbco overlap out before
    for model, simulated in units.values():
        assert model[0, 1] == pytest.approx(simulated[0, 1], rel=0.01)

    # check that the facts take Q1 at the schematic's own bias
    assert bias["tt"][0] == pytest.approx(measured["tt"][0], rel=1e-3)
    assert bias["tt"][1] == pytest.approx(measured["tt"][1], abs=0.001)
    assert 0 < bias["tt"][2] < 5
    print(impedances.bias_table(bias, measured))


def test_cascode_holds_x_through_its_drain():
    # at 1 kHz every capacitor is open, and X sees the cascode alone
    stage = dataclasses.replace(STAGE, gm_cascode=0.015, gds_cascode=1e-3, g_drain=1 / 35.0)
    z = impedances.model_impedance(stage, impedances.Probe("X", "x"), 1.2e-9, 1e3, 40.0)
    assert z.real == pytest.approx((1 + 1e-3 * 35.0) / (0.015 + 1e-3), rel=1e-3)

    # check that a drain at AC ground gives the old 1 / (gm + gmb + gds)
    grounded = dataclasses.replace(stage, g_drain=1e6)
    z = impedances.model_impedance(grounded, impedances.Probe("X", "x"), 1.2e-9, 1e3, 40.0)
    assert z.real == pytest.approx(1 / 0.016, rel=1e-3)


def test_bias_table_needs_the_facts_of_each_corner():
    bias = {"tt": (2.0914e-3, 0.460, 0.51), "slow_hot": (2.0544e-3, 0.431, 0.47)}
    table = impedances.bias_table(bias, {"tt": (2.091e-3, 0.460), "slow_hot": (2.054e-3, 0.431)})
    print(table)
    assert "2.0544" in table and "2.0540" in table
    with pytest.raises(impedances.ImpedanceError, match="no Q1 at slow_hot"):
        impedances.bias_table(bias, {"tt": (2.091e-3, 0.460)})
