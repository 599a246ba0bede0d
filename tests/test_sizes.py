"""Tests of the sizes file reader"""

from pathlib import Path

import pytest

from scry import sizes

ROOT = Path(__file__).parent.parent
BLOCK_SIZES = ROOT / "blocks" / "gnss_lna" / "sizes.toml"
SIZES = Path(__file__).parent / "cases" / "sizes" / "first_cut.toml"
SCHEMATIC = ROOT / "blocks" / "gnss_lna" / "gnss_lna.sch"


def changed(tmp_path, old, new):
    text = SIZES.read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_block_sizes_load_and_match_schematic():
    sizes.check_units(sizes.load(BLOCK_SIZES), SCHEMATIC)


def test_case_values_are_read():
    flat = sizes.load(SIZES)
    assert flat["hbt.unit_nx"] == 3
    assert flat["rppd.rr.b"] == 3
    assert flat["cmim.cin.units"] == 4
    assert flat["board.ls"] == 1.2e-9


def test_tcl_array():
    text = sizes.tcl({"cmim.cex.w": 22.0, "hbt.unit_nx": 3})
    assert "array set ::sz {cmim.cex.w 22.0 hbt.unit_nx 3}" in text


@pytest.mark.parametrize("old, new", [
    ("unit_nx = 3 ", "unit_nx = 10 "),
    ("rl = [4.0, 0.6, 0]", "rl = [0.5, 0.6, 0]"),
    ("cin = [70.0, 70.0, 4]", "cin = [150.0, 35.0, 4]"),
    ("cex = [22.0, 22.0, 1]", "cex = [1.14, 22.0, 1]"),
    ("w = 40.0\nl = 0.13", "w = 40.0\nl = 0.13"),
])
def test_values_at_their_limits_pass(tmp_path, old, new):
    sizes.load(changed(tmp_path, old, new))


@pytest.mark.parametrize("old, new, words", [
    ("unit_nx = 3 ", "unit_nx = 11 ", "npn13G2 range"),
    ("replica_nx = 2", "replica_nx = 0", "positive"),
    ("rl = [4.0, 0.6, 0]", "rl = [0.49, 0.6, 0]", "rppd minimum"),
    ("cin = [70.0, 70.0, 4]", "cin = [150.0, 35.5, 4]", "cmim maximum of 8000 fF"),
    ("cin = [70.0, 70.0, 4]", "cin = [150.1, 30.0, 4]", "outside"),
    ("cex = [22.0, 22.0, 1]", "cex = [1.13, 22.0, 1]", "outside"),
    ("w = 40.0\nl = 0.13", "w = 40.0\nl = 0.129", "minimum"),
    ("rr = [0.5, 30.0, 3]", "rr = [0.5, 30.0, -1]", "bends"),
    ("rr = [0.5, 30.0, 3]", "rr = [0.5, 30.0]", "list of"),
    ("cin = [70.0, 70.0, 4]", "cin = [70.0, 70.0, 4.5]", "whole number"),
    ("ng = 8", "ng = \"8\"", "number"),
    ("ls = 1.2e-9", "lss = 1.2e-9", "unknown key"),
    ("[board]", "[boards]", "unknown section"),
    ("ls = 1.2e-9", "ls = [", "sizes.toml"),
])
def test_bad_values_fail(tmp_path, old, new, words):
    with pytest.raises(sizes.SizesError, match=words):
        sizes.load(changed(tmp_path, old, new))


def test_missing_key_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="lacks ls"):
        sizes.load(changed(tmp_path, "ls = 1.2e-9", ""))


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="no such file"):
        sizes.load(tmp_path / "none.toml")


def test_unit_count_disagreement_fails(tmp_path):
    path = changed(tmp_path, "cin = [70.0, 70.0, 4]", "cin = [70.0, 70.0, 5]")
    with pytest.raises(sizes.SizesError, match="CIN has 4 units, the sizes ask for 5"):
        sizes.check_units(sizes.load(path), SCHEMATIC)


def test_command_line_fails_on_bad_file(tmp_path, capsys):
    assert sizes.main([str(tmp_path / "none.toml")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_vector_units_follow_the_sizes_in_the_schematic(tmp_path):
    path = changed(tmp_path, "q1_units = 4", "q1_units = 5")
    sizes.check_units(sizes.load(path), SCHEMATIC)
    counts, vectors = sizes.units_in_schematic(SCHEMATIC.read_text())
    assert counts["Q1"] == 4 and counts["Q2"] == 2 and vectors == {"Q1", "Q2"}


NETLIST = """.subckt gnss_lna rfin e1 outp outn iref vdd vss
XQ1[2] x b1 e1 vss npn13G2 Nx=3
XQ1[1] x b1 e1 vss npn13G2 Nx=3
XQ1[0] x b1 e1 vss npn13G2 Nx=3
XQ2[0] y b2 vss vss npn13G2 Nx=3
XQD1 vss vss vss vss npn13G2 Nx=3
XCIN1 rfin b1 cap_cmim w=70e-6 l=70e-6
XCIN2 rfin b1 cap_cmim w=70e-6 l=70e-6
XCIN3 rfin b1 cap_cmim w=70e-6 l=70e-6
XCIN4 rfin b1 cap_cmim w=70e-6 l=70e-6
XCSF1 sf vss cap_cmim w=40e-6 l=40e-6
XCSF2 sf vss cap_cmim w=40e-6 l=40e-6
XCSF3 sf vss cap_cmim w=40e-6 l=40e-6
XCSF4 sf vss cap_cmim w=40e-6 l=40e-6
XCDEC1 vdd vss cap_cmim w=60e-6 l=60e-6
XCDEC2 vdd vss cap_cmim w=60e-6 l=60e-6
.ends
"""


@pytest.mark.parametrize("q1, q2, passes", [(3, 1, True), (4, 1, False), (3, 2, False)])
def test_netlist_units_must_equal_the_sizes(tmp_path, q1, q2, passes):
    netlist = tmp_path / "gnss_lna.spice"
    netlist.write_text(NETLIST)
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().replace("q1_units = 4", f"q1_units = {q1}").replace("q2_units = 2", f"q2_units = {q2}"))
    if passes:
        sizes.check_units(sizes.load(path), netlist=netlist)
    else:
        with pytest.raises(sizes.SizesError, match="units, the sizes ask for"):
            sizes.check_units(sizes.load(path), netlist=netlist)


@pytest.mark.parametrize("old, new, passes", [
    ("cex = [22.0, 22.0, 1]", "cex = [72.9, 72.9, 1]", True),
    ("cex = [22.0, 22.0, 1]", "cex = [73.0, 73.0, 1]", False),
    ("rl = [4.0, 0.6, 0]", "rl = [4.0, 0.5, 0]", True),
    ("rl = [4.0, 0.6, 0]", "rl = [4.0, 0.49, 0]", False),
])
def test_drawable_limits_of_cmim_capacitance_and_rppd_length(tmp_path, old, new, passes):
    path = changed(tmp_path, old, new)
    if passes:
        sizes.load(path)
    else:
        with pytest.raises(sizes.SizesError, match="cmim maximum|rppd minimum"):
            sizes.load(path)


def binary(tmp_path):
    path = tmp_path / "binary.bin"
    path.write_bytes(bytes(range(128, 256)) * 16)
    return path


@pytest.mark.parametrize("argument", ["sizes", "--schematic", "--netlist"])
def test_command_line_fails_on_a_binary_file(tmp_path, capsys, argument):
    arguments = {"sizes": str(BLOCK_SIZES), "--schematic": None, "--netlist": None}
    arguments[argument] = str(binary(tmp_path))
    words = [arguments["sizes"]] + [word for key in ("--schematic", "--netlist") if arguments[key]
                                    for word in (key, arguments[key])]
    print("sizes", *words)
    assert sizes.main(words) == 1
    printed = capsys.readouterr().err
    assert f"{tmp_path / 'binary.bin'}: not UTF-8 text" in printed
    assert "Traceback" not in printed


def test_directory_fails_with_its_name(tmp_path):
    with pytest.raises(sizes.SizesError, match="cannot be read"):
        sizes.load(tmp_path)


@pytest.mark.parametrize("old, new", [
    ("ls = 1.2e-9", "ls = nan"),
    ("ls = 1.2e-9", "ls = inf"),
    ("cin = [70.0, 70.0, 4]", "cin = [70.0, nan, 4]"),
])
def test_value_that_is_not_finite_fails(tmp_path, old, new):
    with pytest.raises(sizes.SizesError, match="must be a finite number"):
        sizes.load(changed(tmp_path, old, new))


def test_block_sizes_record_their_corners():
    names, digest = sizes.recorded_corners(BLOCK_SIZES)
    assert names == ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
    assert len(digest) == 12


@pytest.mark.parametrize("second, words", [
    ("#", "records no corners"),
    ("# corners: tt slow_hot", "records no corners"),
    ("# corners:  (definitions 0123456789ab)", "records no corners"),
    ("# corners: tt (definitions 0123456789a)", "records no corners"),
])
def test_sizes_without_a_corner_line_fail(tmp_path, second, words):
    lines = BLOCK_SIZES.read_text().splitlines()
    lines[1] = second
    path = tmp_path / "sizes.toml"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sizes.SizesError, match=words):
        sizes.recorded_corners(path)


def test_sizes_not_written_by_scry_fail():
    with pytest.raises(sizes.SizesError, match="was not written by scry size"):
        sizes.recorded_corners(SIZES)
