"""Tests of the design file reader and the sizes it writes"""

from pathlib import Path

import pytest

from scry import design, sizes

DESIGN = Path(__file__).parent / "cases" / "design" / "gnss_lna.toml"
BLOCK_DESIGN = Path(__file__).parent.parent / "blocks" / "gnss_lna" / "design.toml"


def changed(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text, old
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, 1))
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
    path.write_text(design.sizes_text(found, sized, "the case"))
    flat = sizes.load(path)
    assert flat["cmim.cex.w"] == 21.85 and flat["cmim.cex.l"] == 21.85 and flat["cmim.cex.units"] == 1
    assert flat["board.l1"] == 0.6e-9 and flat["board.iref"] == 360e-6
    assert "Written by `scry size`" in path.read_text()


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
    ("rfin = 204e-15", "rfin = -1e-15", "must not be negative"),
    ("[sizes.hbt]", "[sizes.bjt]", "unknown section bjt"),
])
def test_bad_design_fails(tmp_path, old, new, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(changed(tmp_path, old, new))


def test_design_that_sets_a_sized_value_fails(tmp_path):
    found = design.load(changed(tmp_path, "iref = 360e-6", "iref = 360e-6\nls = 1e-9"))
    with pytest.raises(design.DesignError, match="leave ls to step 2"):
        design.sizes_text(found, {"cmim.cex": [20.0, 20.0], "cmim.cc": [12.0, 10.0], "cmim.cl": [10.0, 10.0], "cmim.cf2": [4.0, 5.0], "board.ls": 1e-9, "board.l1": 1e-9, "board.c1": 1e-12, "board.l2": 1e-9, "board.q": 40.0}, "x")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(design.DesignError, match="no such file"):
        design.load(tmp_path / "none.toml")
    path = tmp_path / "garbled.toml"
    path.write_text("[step1\nf_mid = 1\n")
    with pytest.raises(design.DesignError, match="line 1"):
        design.load(path)
