"""Tests of the limits file reader"""

from pathlib import Path

import pytest

from scry import spec

ROOT = Path(__file__).parent.parent
GNSS_LNA = ROOT / "signoff" / "gnss_lna.limits.toml"
L1_LNA = ROOT / "specs" / "l1_lna.limits.toml"
CASES = Path(__file__).parent / "cases" / "spec"
TWO_CORNERS = CASES / "two_corners.toml"


def changed(tmp_path, old, new):
    text = TWO_CORNERS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def fails(path, words):
    with pytest.raises(spec.SpecError, match=words) as error:
        spec.load(path)
    assert str(error.value).startswith(f"{path}: ")


def test_gnss_lna_limits_are_read():
    limits = spec.load(GNSS_LNA)
    assert limits.kind == "analog"
    assert limits.kit == "ihp-sg13g2"
    assert [corner.name for corner in limits.corners] == ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
    assert len(limits.rows) == 20

    # check corners
    slow_cold = limits.corner("slow_cold")
    assert (slow_cold.process, slow_cold.res, slow_cold.cap, slow_cold.hbt) == ("ss", "wcs", "wcs", "wcs")
    assert slow_cold.temp == -40
    assert slow_cold.vdd == 1.2
    typical = limits.corner("tt")
    assert (typical.res, typical.cap, typical.hbt) == ("typ", "typ", "typ")
    assert limits.corner("fast_hot").hbt == "bcs"

    # check rows
    noise = limits.row("nf_l1")
    assert noise.max == 2.5
    assert noise.min is None
    assert noise.unit == "dB"
    assert (noise.bench, noise.quantity) == ("sparam", "nf_l1_db")
    assert not noise.stretch
    assert noise.samples is None
    assert noise.corners is None
    assert limits.row("gain_l2").min == 14
    mismatch = limits.row("phase_imbalance_mc_l1")
    assert mismatch.stretch
    assert mismatch.samples == 30
    assert mismatch.corners == ("tt",)
    assert limits.row("k").unit == ""

    # check shared parameters
    assert limits.param("f_l1") == 1575.42e6
    assert limits.param("f_l2_lo") == 1217.37e6
    assert limits.param("rsource") == 50
    assert limits.param("q_offchip") == 40


def test_l1_lna_limits_are_read():
    limits = spec.load(L1_LNA)
    assert len(limits.corners) == 5
    assert [row.name for row in limits.rows] == ["s11_l1", "gain_l1", "nf_l1", "iip3_l1", "idd", "k", "mu"]
    assert limits.row("idd").max == 6
    assert limits.row("iip3_l1").min == -12
    assert limits.param("f_l1_hi") == 1585.65e6


@pytest.mark.parametrize("path", [GNSS_LNA, L1_LNA])
def test_every_real_parameter_is_shared(path):
    limits = spec.load(path)
    for name in limits.corners[0].params:
        limits.param(name)


def test_case_values_are_read():
    limits = spec.load(TWO_CORNERS)
    assert limits.path == TWO_CORNERS
    assert limits.corner("slow_cold").vdd == 1.08
    assert (limits.row("idd").min, limits.row("idd").max) == (1, 6)
    assert limits.param("rsource") == 50


@pytest.mark.parametrize("old, new", [
    ("min = 1\nmax = 6", "min = 6\nmax = 6"),
    ("min = 1\nmax = 6", "min = -6\nmax = -6"),
    ("samples = 30", "samples = 1"),
    ("corners = [\"tt\"]", "corners = [\"tt\", \"slow_cold\"]"),
    ("res = \"wcs\"\n", ""),
    ("process = \"ss\"", "process = \"fs\""),
    ("max = 2.5", "max = 2"),
    ("temp = 27\nparams = {f_l1 = 1575.42e6, rsource = 50, q_offchip = 40}", "temp = 27"),
])
def test_values_at_their_limits_pass(tmp_path, old, new):
    spec.load(changed(tmp_path, old, new))


@pytest.mark.parametrize("old, new, words", [
    # header
    ("kit = \"ihp-sg13g2\"", "kit = \"nokit\"", "unknown kit 'nokit'"),
    ("kit = \"ihp-sg13g2\"\n", "", "lacks kit"),
    ("kind = \"analog\"", "kind = \"digital\"", "kind is 'digital'"),
    ("kind = \"analog\"\n", "", "lacks kind"),
    ("kind = \"analog\"", "kinds = \"analog\"", "unknown top-level key kinds"),
    # corners
    ("name = \"tt\"\n", "", "corner 1 lacks name"),
    ("name = \"tt\"", "name = \"\"", "corner 1 has an empty name"),
    ("process = \"tt\"\n", "", "corner tt lacks process"),
    ("vdd = 1.2\n", "", "corner tt lacks vdd"),
    ("temp = 27\n", "", "corner tt lacks temp"),
    ("vdd = 1.2", "vdd = \"1.2\"", "corner tt vdd must be a number"),
    ("temp = 27", "temp = true", "corner tt temp must be a number"),
    ("process = \"ss\"", "process = \"st\"", "unknown process 'st'"),
    ("res = \"wcs\"", "res = \"typ\"", "unknown res 'typ'"),
    ("cap = \"wcs\"", "cap = \"worst\"", "unknown cap 'worst'"),
    ("hbt = \"wcs\"", "hbt = \"WCS\"", "unknown hbt 'WCS'"),
    ("rsource = 50", "rsource = \"50\"", "parameter rsource must be a number"),
    ("rsource = 50", "rsource = true", "parameter rsource must be a number"),
    ("params = {f_l1 = 1575.42e6, rsource = 50, q_offchip = 40}", "params = 50", "params must be a table"),
    ("temp = 27", "tempc = 27", "corner tt has unknown key tempc"),
    ("name = \"slow_cold\"", "name = \"tt\"", "corner tt is defined twice"),
    # rows
    ("name = \"nf_l1\"\n", "", "spec row 1 lacks name"),
    ("figure = \"sparam.nf_l1_db\"\n", "", "nf_l1 lacks figure"),
    ("figure = \"sparam.nf_l1_db\"", "figure = \"nf_l1_db\"", "BENCH.NAME"),
    ("figure = \"sparam.nf_l1_db\"", "figure = \"sparam.nf.l1_db\"", "BENCH.NAME"),
    ("figure = \"sparam.nf_l1_db\"", "figure = \"sparam.\"", "BENCH.NAME"),
    ("figure = \"sparam.nf_l1_db\"", "figure = 3", "figure must be a string"),
    ("max = 2.5\n", "", "nf_l1 has neither min nor max"),
    ("min = 1\nmax = 6", "min = 6.000001\nmax = 6", "idd min 6.000001 is above max 6.0"),
    ("max = 2.5", "max = true", "nf_l1 max must be a number"),
    ("max = 2.5", "max = \"2.5\"", "nf_l1 max must be a number"),
    ("max = 2.5", "max = nan", "finite"),
    ("min = 1", "min = -inf", "finite"),
    ("unit = \"dB\"", "unit = 1", "unit must be a string"),
    ("stretch = true", "stretch = 1", "stretch must be true or false"),
    ("samples = 30", "samples = 0", "samples must be a whole number"),
    ("samples = 30", "samples = 2.5", "samples must be a whole number"),
    ("samples = 30", "samples = true", "samples must be a whole number"),
    ("corners = [\"tt\"]", "corners = [\"typical\"]", "names corner typical"),
    ("corners = [\"tt\"]", "corners = []", "names no corner"),
    ("corners = [\"tt\"]", "corners = \"tt\"", "list of corner names"),
    ("unit = \"dB\"", "units = \"dB\"", "nf_l1 has unknown key units"),
    ("name = \"idd\"", "name = \"nf_l1\"", "spec row nf_l1 is defined twice"),
])
def test_bad_values_fail(tmp_path, old, new, words):
    fails(changed(tmp_path, old, new), words)


@pytest.mark.parametrize("name, words", [
    ("garbled.toml", "line 7 is garbled"),
    ("no_corner.toml", r"no \[\[corner\]\]"),
    ("no_row.toml", r"no \[\[spec\]\]"),
    ("corner_table.toml", "written as"),
    ("missing.toml", "no such file"),
])
def test_bad_files_fail(name, words):
    fails(CASES / name, words)


@pytest.mark.parametrize("old, new", [
    ("temp = 27\nparams = {f_l1 = 1575.42e6, rsource = 50", "temp = 27\nparams = {f_l1 = 1575.42e6, rsource = 51"),
    ("temp = -40\nparams = {f_l1 = 1575.42e6, rsource = 50", "temp = -40\nparams = {f_l1 = 1575.42e6, rsource = 51"),
])
def test_unequal_parameter_fails(tmp_path, old, new):
    limits = spec.load(changed(tmp_path, old, new))
    assert limits.param("f_l1") == 1575.42e6
    with pytest.raises(spec.SpecError, match="rsource is .* at corner tt but .* at corner slow_cold") as error:
        limits.param("rsource")
    assert str(error.value).startswith(f"{limits.path}: ")


@pytest.mark.parametrize("old, new", [
    ("temp = 27\nparams = {f_l1 = 1575.42e6, rsource = 50, ", "temp = 27\nparams = {f_l1 = 1575.42e6, "),
    ("temp = -40\nparams = {f_l1 = 1575.42e6, rsource = 50, ", "temp = -40\nparams = {f_l1 = 1575.42e6, "),
])
def test_parameter_missing_at_one_corner_fails(tmp_path, old, new):
    limits = spec.load(changed(tmp_path, old, new))
    with pytest.raises(spec.SpecError, match="has no parameter rsource"):
        limits.param("rsource")


def test_unknown_names_fail():
    limits = spec.load(TWO_CORNERS)
    for lookup, name in ((limits.corner, "fast_hot"), (limits.row, "gain_l1"), (limits.param, "t_ref")):
        with pytest.raises(spec.SpecError, match=name) as error:
            lookup(name)
        assert str(error.value).startswith(f"{TWO_CORNERS}: ")


@pytest.mark.parametrize("temp, passes", [(-273.14, True), (-273.15, False), (-300, False)])
def test_temperature_must_lie_above_absolute_zero(tmp_path, temp, passes):
    path = changed(tmp_path, "temp = -40", f"temp = {temp}")
    if passes:
        assert spec.load(path).corner("slow_cold").temp == temp
    else:
        fails(path, "corner slow_cold temp .* is not above absolute zero")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_bytes(bytes(range(128, 256)) * 16)
    fails(path, "not UTF-8 text")


def records(path):
    return [spec.record(corner) for corner in spec.load(path).corners]


def test_digest_follows_the_definitions_and_not_the_order(tmp_path):
    kept = records(TWO_CORNERS)
    assert spec.digest(kept) == spec.digest(list(reversed(kept)))
    assert spec.differences(kept, list(reversed(kept))) == []
    hotter = records(changed(tmp_path, "temp = -40", "temp = -39"))
    assert spec.digest(hotter) != spec.digest(kept)


@pytest.mark.parametrize("old, new, phrase", [
    ("temp = -40", "temp = -39", "corner slow_cold temp -39.0, not -40.0"),
    ("vdd = 1.08", "vdd = 1.2", "corner slow_cold vdd 1.2, not 1.08"),
    ("process = \"ss\"", "process = \"sf\"", "corner slow_cold process 'sf', not 'ss'"),
    ("temp = -40\nparams = {f_l1 = 1575.42e6", "temp = -40\nparams = {f_l1 = 1575.43e6",
     "corner slow_cold parameter f_l1 1575430000.0, not 1575420000.0"),
    ("name = \"slow_cold\"", "name = \"cold\"", "no corner slow_cold; corner cold added"),
])
def test_differences_name_each_change(tmp_path, old, new, phrase):
    kept, given = records(TWO_CORNERS), records(changed(tmp_path, old, new))
    assert "; ".join(spec.differences(kept, given)) == phrase


def test_differences_in_both_orders():
    both = records(TWO_CORNERS)
    one = [item for item in both if item["name"] == "tt"]
    assert spec.differences(both, one) == ["no corner slow_cold"]
    assert spec.differences(one, both) == ["corner slow_cold added"]
    cooler = [dict(item, temp=item["temp"] - 1) for item in both]
    assert spec.differences(both, cooler) == ["corner tt temp 26.0, not 27.0", "corner slow_cold temp -41.0, not -40.0"]
    assert spec.differences(cooler, both) == ["corner tt temp 27.0, not 26.0", "corner slow_cold temp -40.0, not -41.0"]
