"""Tests of the design file reader and the sizes it writes"""

import shutil
from pathlib import Path

import pytest

from scry import design, sizes

DESIGN = Path(__file__).parent / "cases" / "design" / "gnss_lna.toml"
PARASITICS = DESIGN.parent / "parasitics.toml"
BLOCK_DESIGN = Path(__file__).parent.parent / "blocks" / "gnss_lna" / "design.toml"


def changed(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text, old
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, 1))
    shutil.copy(PARASITICS, tmp_path / "parasitics.toml")
    return path


def test_case_and_block_design_load():
    for path in (DESIGN, BLOCK_DESIGN):
        found = design.load(path)
        assert found.block == "gnss_lna" and found.nominal == "tt"
    found = design.load(DESIGN)
    assert found.step1["ct_scale"] == 1.5
    assert found.parts.tolerance(0.6e-9) == pytest.approx(0.05e-9)
    assert found.parts.tolerance(11e-9) == pytest.approx(0.22e-9)
    assert found.capacitors.tolerance(22e-12) == pytest.approx(0.44e-12)
    assert 0.6e-9 in found.parts.values and 4.3e-9 in found.parts.values and 100e-9 in found.parts.values


def test_sizes_text_reads_back(tmp_path):
    found = design.load(DESIGN)
    sized = {"cmim.cex": [21.85, 21.85], "cmim.cc": [12.0, 15.3], "cmim.cl": [10.0, 18.1], "cmim.cf2": [4.0, 9.9], "board.ls": 1.2e-9, "board.l1": 0.6e-9, "board.c1": 22e-12, "board.l2": 11e-9, "board.q": 40.0}
    path = tmp_path / "sizes.toml"
    path.write_text(design.sizes_text(found, sized, "the case", (["tt", "slow_hot"], "0123456789ab")))
    flat = sizes.load(path)
    assert flat["cmim.cex.w"] == 21.85 and flat["cmim.cex.l"] == 21.85 and flat["cmim.cex.units"] == 1
    assert flat["board.l1"] == 0.6e-9 and flat["board.iref"] == 360e-6
    assert "Written by `scry size`" in path.read_text()
    assert sizes.recorded_corners(path) == (["tt", "slow_hot"], "0123456789ab")


@pytest.mark.parametrize("old, new, message", [
    ('block = "gnss_lna"', 'block = 3', "block must be a name"),
    ("ct_scale = 1.5", "ct_scale = 0", "must be positive"),
    ("ct_scale = 1.5", "ct_scale = true", "must be a number"),
    ("q1_ic = 2.11e-3", "q1_ix = 2.11e-3", "unknown key q1_ix"),
    ("points = 11", "points = 1", "whole number of 2 or more"),
    ("points = 11", "points = 11.5", "whole number of 2 or more"),
    ("s11_margin_db = 0.5", "s11_margin_db = -0.1", "must not be negative"),
    ("inductor_tolerance = [[1e-9, 0.05e-9, 0.0], [1e-6, 0.1e-9, 0.02]]",
     "inductor_tolerance = [[1e-6, 0.1e-9, 0.02], [1e-9, 0.05e-9, 0.0]]", "tiers must rise"),
    ("inductor_tolerance = [[1e-9, 0.05e-9, 0.0], [1e-6, 0.1e-9, 0.02]]",
     "inductor_tolerance = [[1e-9, 0.05e-9, 0.0], [100e-9, 0.1e-9, 0.02]]", "under the largest part"),
    ("inductor_tolerance = [[1e-9, 0.05e-9, 0.0], [1e-6, 0.1e-9, 0.02]]",
     "inductor_tolerance = [[1e-9, 0.05e-9], [1e-6, 0.1e-9, 0.02]]", "tiers"),
    ("capacitor_e24 = [0.5e-12, 100e-12]", "capacitor_e24 = [100e-12, 0.5e-12]", "must rise"),
    ("p_max = 0.6", "p_max = 1.0", "p_max must lie between 0 and 1"),
    ("p_max = 0.6", "p_max = 0", "p_max must lie between 0 and 1"),
    ("p_max = 0.6", "p_max = true", "p_max must lie between 0 and 1"),
    ("p_max = 0.6\n", "", r"\[steps3to5\] lacks p_max"),
    ("[sizes.hbt]", "[sizes.bjt]", "unknown section bjt"),
])
def test_bad_design_fails(tmp_path, old, new, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(changed(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("iref = 360e-6", "iref = 360e-6\nls = 1e-9", r"\[sizes.board\] must leave ls to Scry's steps"),
    ("cin = [70.0, 70.0, 4]", "cin = [70.0, 70.0, 4]\ncc = [12.0, 10.0, 1]", r"\[sizes.cmim\] must leave cc to Scry's steps"),
])
def test_design_that_sets_a_sized_value_fails(tmp_path, old, new, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(changed(tmp_path, old, new))


def without_section(tmp_path, name):
    text = DESIGN.read_text()
    start = text.index(f"[{name}]\n")
    end = text.find("\n[", start + 1)
    path = tmp_path / "design.toml"
    path.write_text(text[:start] + (text[end + 1:] if end >= 0 else ""))
    shutil.copy(PARASITICS, tmp_path / "parasitics.toml")
    return path


@pytest.mark.parametrize("name", ["sizes.hbt", "sizes.cascode", "sizes.feedforward", "sizes.rppd", "sizes.cmim",
                                  "sizes.board", "step1", "bias", "step2", "steps3to5", "parts"])
def test_design_without_a_section_fails(tmp_path, name):
    with pytest.raises(design.DesignError, match=rf"section \[{name}\] is missing"):
        design.load(without_section(tmp_path, name))


@pytest.mark.parametrize("old, new, message", [
    # sizes of the block's other devices
    ("cin = [70.0, 70.0, 4]\n", "", r"\[sizes.cmim\] lacks cin"),
    ("rb2 = [0.5, 20.0, 0]\n", "", r"\[sizes.rppd\] lacks rb2"),
    ("q1_units = 4\n", "", r"\[sizes.hbt\] lacks q1_units"),
    ("iref = 360e-6", "", r"\[sizes.board\] lacks iref"),
    ("q1_units = 4", "q1_units = 4.5", "sizes.hbt.q1_units must be a whole number"),
    ("cin = [70.0, 70.0, 4]", "cin = [70.0, 70.0]", "sizes.cmim.cin must be a list of w, l, units"),
    ("cin = [70.0, 70.0, 4]", "cin = [70.0, nan, 4]", "sizes.cmim.cin.l must be a finite number"),
    ("iref = 360e-6", "iref = -360e-6", "sizes.board.iref must be positive"),
    ("rl = [4.0, 0.6, 0]", "rl = [0.49, 0.6, 0]", "rppd minimum"),
    ("cin = [70.0, 70.0, 4]", "cin = [150.1, 30.0, 4]", "outside 1.14 to 150.0 um"),
    ("[sizes.board]", "[sizes.boards]", "unknown section boards"),
    # values that are not finite
    ("q1_ic = 2.11e-3", "q1_ic = inf", "bias.q1_ic must be a finite number"),
    ("s11_margin_db = 0.5", "s11_margin_db = nan", "step2.s11_margin_db must be a finite number"),
    ("f_mid = 1.385e9", "f_mid = -inf", "step1.f_mid must be a finite number"),
    ("widths = [12.0, 10.0, 4.0]", "widths = [12.0, inf, 4.0]", "widths must be 3 positive numbers"),
    ("gain_margin_db = 3.0", "gain_margin_db = inf", "gain_margin_db must be a finite number"),
    ("capacitor_e24 = [0.5e-12, 100e-12]", "capacitor_e24 = [0.5e-12, inf]", "two numbers of 0 or more"),
])
def test_bad_sizes_and_values_fail(tmp_path, old, new, message):
    with pytest.raises(design.DesignError, match=message) as error:
        design.load(changed(tmp_path, old, new))
    assert str(error.value).startswith(f"{tmp_path / 'design.toml'}")


@pytest.mark.parametrize("old, new", [
    ("rl = [4.0, 0.6, 0]", "rl = [0.5, 0.6, 0]"),
    ("cin = [70.0, 70.0, 4]", "cin = [150.0, 30.0, 4]"),
    ("p_max = 0.6", "p_max = 0.999"),
])
def test_sizes_and_values_at_their_limits_pass(tmp_path, old, new):
    design.load(changed(tmp_path, old, new))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(design.DesignError, match="no such file"):
        design.load(tmp_path / "none.toml")
    path = tmp_path / "garbled.toml"
    path.write_text("[step1\nf_mid = 1\n")
    with pytest.raises(design.DesignError, match="line 1"):
        design.load(path)
    path.write_bytes(bytes(range(128, 256)) * 8)
    with pytest.raises(design.DesignError, match="not UTF-8 text"):
        design.load(path)


def test_design_reads_its_parasitics_file():
    found = design.load(DESIGN)
    assert found.parasitics["rfin"] == 204e-15 and found.parasitics["ff"] == 11e-15
    assert found.couplings == {}
    found = design.load(BLOCK_DESIGN)
    assert found.parasitics_path == BLOCK_DESIGN.parent / "parasitics.toml"
    assert set(found.parasitics) == set(design.PARASITICS)
    bare = design.bare(found)
    assert set(bare.parasitics.values()) == {0.0} and bare.couplings == {}


@pytest.mark.parametrize("old, new, message", [
    ('parasitics = "parasitics.toml"', 'parasitics = "elsewhere.toml"', "elsewhere.toml does not exist"),
    ('parasitics = "parasitics.toml"', 'parasitics = 3', "parasitics must name the file"),
    ('parasitics = "parasitics.toml"\n', "", "parasitics must name the file"),
])
def test_design_without_its_parasitics_file_fails(tmp_path, old, new, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(changed(tmp_path, old, new))


def test_design_with_a_garbled_parasitics_file_fails(tmp_path):
    path = changed(tmp_path, "nominal", "nominal")
    (tmp_path / "parasitics.toml").write_text(PARASITICS.read_text().replace("b1 = 110e-15\n", ""))
    with pytest.raises(design.DesignError, match=r"design.toml: .*parasitics.toml: \[ground\] lacks net b1"):
        design.load(path)
