"""Tests of the ngspice runner"""

import os

import numpy
import pytest

from corners import corner as Corner
from scry import spice

DIVIDER = """divider
V1 a 0 1.2
R1 a b 1k
R2 b 0 3k
.save v(b) i(v1)
.op
.end
"""




def test_corner_header_names_every_section(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    corner = Corner("slow_cold", "ss", 1.2, -40, "wcs", "wcs", "wcs", {"f_l1": 1575.42e6})
    folder = "/kits/ihp-sg13g2/libs.tech/ngspice/models"
    assert spice.corner_header(corner).splitlines() == [
        f".lib {folder}/cornerMOSlv.lib mos_ss",
        f".lib {folder}/cornerMOShv.lib mos_ss",
        f".lib {folder}/cornerRES.lib res_wcs",
        f".lib {folder}/cornerCAP.lib cap_wcs",
        f".lib {folder}/cornerHBT.lib hbt_wcs",
        f".lib {folder}/cornerDIO.lib dio_ss",
        f".include {folder}/sg13g2_bondpad.lib",
        ".temp -40",
        ".param vdd=1.2",
        ".param f_l1=1575420000.0",
    ]


def test_divider(tmp_path):
    traces = spice.run(DIVIDER, tmp_path / "divider")
    assert traces["v(b)"] == pytest.approx([0.9], rel=1e-9)
    assert traces["i(v1)"] == pytest.approx([-0.3e-3], rel=1e-9)
    assert (tmp_path / "divider" / "run.net").read_text() == DIVIDER
    assert "osdi" in (tmp_path / "divider" / ".spiceinit").read_text()


def test_kit_device_names_are_unwrapped(tmp_path):
    deck = "\n".join([
        "nmos names",
        spice.corner_header(Corner("tt", "tt", 1.2, 27)),
        "XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
        "Vg g 0 0.7",
        "Vd d 0 0.5",
        ".save @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[lp_tox] v(d)",
        ".op",
        ".end",
    ])
    traces = spice.run(deck, tmp_path)
    assert traces["@n.xm1.nsg13_lv_nmos[lp_tox]"][0] == pytest.approx(2.2404e-9, rel=1e-3)
    assert traces["@n.xm1.nsg13_lv_nmos[gm]"][0] > 0


def test_ac_keeps_complex_traces(tmp_path):
    deck = "low pass\nV1 a 0 dc 0 ac 1\nR1 a b 1k\nC1 b 0 1n\n.ac dec 1 1k 1meg\n.end\n"
    traces = spice.run(deck, tmp_path)
    assert traces["frequency"] == pytest.approx([1e3, 1e4, 1e5, 1e6])
    pole = 1 / (2 * numpy.pi * 1e3 * 1e-9)
    assert traces["v(b)"] == pytest.approx(1 / (1 + 1j * traces["frequency"] / pole), rel=1e-6)


@pytest.mark.parametrize("deck", [
    DIVIDER.replace("R2 b 0 3k", "R2 b 0 3k\n.foo bar"),
    DIVIDER.replace("R1 a b 1k", "R1 a b"),
    DIVIDER.replace("R2 b 0 3k", "Q1 b b 0 nosuchmodel"),
    DIVIDER.replace("R2 b 0 3k", "X1 b 0 nosuchcell"),
    DIVIDER.replace("v(b)", "v(nowhere)"),
    "",
    "title only\n.end\n",
], ids=["syntax", "short line", "missing model", "missing subcircuit", "unknown trace", "empty", "no circuit"])
def test_failed_run_raises(tmp_path, deck):
    with pytest.raises(spice.SpiceError, match=str(tmp_path)):
        spice.run(deck, tmp_path)


def test_missing_section_raises(tmp_path):
    corner = Corner("tt", "tt", 1.2, 27, hbt="nokit")
    with pytest.raises(spice.SpiceError, match="hbt_nokit"):
        spice.run(f"wrong section\n{spice.corner_header(corner)}{DIVIDER.split(chr(10), 1)[1]}", tmp_path)


def test_nan_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_traces", lambda path: {"v(b)": numpy.array([numpy.nan]), "i(v1)": numpy.array([0.0])})
    with pytest.raises(spice.SpiceError, match="NaN"):
        spice.run(DIVIDER, tmp_path)


def test_run_many(tmp_path, capsys):
    decks = {f"divider{ohms}": DIVIDER.replace("3k", f"{ohms}") for ohms in (1000, 3000, 5000)}
    results = spice.run_many(decks, tmp_path, workers=2)
    assert list(results) == list(decks)
    assert results["divider1000"]["v(b)"][0] == pytest.approx(0.6)
    assert results["divider5000"]["v(b)"][0] == pytest.approx(1.0)
    assert (tmp_path / "divider3000" / "run.raw").exists()
    assert "spice: 3 of 3 runs done" in capsys.readouterr().err


def test_run_many_raises_after_the_others(tmp_path):
    decks = {"good": DIVIDER, "bad": DIVIDER.replace("R1 a b 1k", "R1 a b"), "also_good": DIVIDER}
    with pytest.raises(spice.SpiceError, match="1 of 3 runs failed.*bad"):
        spice.run_many(decks, tmp_path, workers=3)
    assert (tmp_path / "good" / "run.raw").exists()
    assert (tmp_path / "also_good" / "run.raw").exists()


def test_workers_leave_a_core_free():
    assert spice.free_cores() == max(1, len(os.sched_getaffinity(0)) - 1)
