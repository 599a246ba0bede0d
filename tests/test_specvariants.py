"""Tests of the specification variants"""

import json
import tomllib
from pathlib import Path

import pytest

from scry import spec as speclib
from scry import specvariants
from scry.specvariants import Comparison, Outcome, SpecVariantsError, Variant

ROOT = Path(__file__).parent.parent
LOCKED = ROOT / "signoff" / "gnss_lna.limits.toml"
FAMILY = Path("tests/cases/spec_variants/family.toml")
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def family():
    return specvariants.load(FAMILY)[1]


def params_of(path):
    return [corner["params"] for corner in tomllib.loads(Path(path).read_text())["corner"]]


# the fixed family

def test_family_holds_the_baseline_and_eight_variants_or_more():
    variants = family()
    print([variant.name for variant in variants])
    assert variants[0].name == "locked" and variants[0].baseline
    assert variants[0].limits == Path("signoff/gnss_lna.limits.toml")
    assert len([variant for variant in variants if not variant.baseline]) >= 8


def test_committed_limits_files_are_those_the_family_gives():
    assert specvariants.stale(FAMILY) == []


@pytest.mark.parametrize("variant", [variant for variant in family() if not variant.baseline], ids=lambda variant: variant.name)
def test_each_variant_keeps_the_locked_rows_and_corners(variant):
    locked = tomllib.loads(LOCKED.read_text())
    found = tomllib.loads(variant.limits.read_text())
    assert found["spec"] == locked["spec"]
    assert found["kind"] == locked["kind"] and found["kit"] == locked["kit"]
    for old, new in zip(locked["corner"], found["corner"], strict=True):
        assert {key: value for key, value in old.items() if key != "params"} == \
            {key: value for key, value in new.items() if key != "params"}
        moved = sorted(key for key in old["params"] if old["params"][key] != new["params"][key])
        print(variant.name, old["name"], moved)
        assert moved == specvariants.changed_names(variant)
    speclib.load(variant.limits)


@pytest.mark.parametrize("name, key, value", [
    ("l2_down_5", "f_l2", 1166.22e6), ("l2_up_5", "f_l2", 1288.98e6),
    ("l1_down_3", "f_l1", 1528.157e6), ("l1_up_3", "f_l1", 1622.683e6),
    ("q_25", "q_offchip", 25), ("q_60", "q_offchip", 60),
    ("load_100f", "cload", 100e-15), ("load_400f", "cload", 400e-15),
])
def test_the_named_values(name, key, value):
    for params in params_of(FAMILY.parent / f"{name}.limits.toml"):
        assert params[key] == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("band", ["l2", "l1"])
def test_a_moved_band_keeps_its_width_and_its_tones_move_with_it(band):
    low, centre, high, tones = specvariants.BANDS[band]
    old = params_of(LOCKED)[0]
    new = params_of(FAMILY.parent / f"{band}_down_{5 if band == 'l2' else 3}.limits.toml")[0]
    shift = new[centre] - old[centre]
    assert shift < 0
    for name in (low, high, *tones):
        assert new[name] - old[name] == pytest.approx(shift, abs=1.0)


# reading the family file

def write_family(tmp_path, text, base="signoff/gnss_lna.limits.toml"):
    path = tmp_path / "family.toml"
    path.write_text(f'base = "{base}"\n' + text)
    return path


@pytest.mark.parametrize("text, message", [
    ('[[variant]]\nname = "a"\nabout = "x"\nrsource = 60\n', "unknown field rsource"),
    ('[[variant]]\nname = "a"\nq_offchip = 30\n', "about must say"),
    ('[[variant]]\nname = "a"\nabout = "x"\n', "changes nothing"),
    ('[[variant]]\nname = "A b"\nabout = "x"\ncload = 1e-13\n', "lower-case"),
    ('[[variant]]\nname = "a"\nabout = "x"\ncload = 1e-13\n[[variant]]\nname = "a"\nabout = "y"\ncload = 2e-13\n', "used twice"),
    ('[[variant]]\nname = "a"\nabout = "x"\nl2_move = 0.5\n', "within 0.5"),
    ('[[variant]]\nname = "a"\nabout = "x"\nl1_move = 0\n', "not 0"),
    ('[[variant]]\nname = "a"\nabout = "x"\nq_offchip = -25\n', "must be positive"),
    ('[[variant]]\nname = "a"\nabout = "x"\ncload = "200f"\n', "must be a finite number"),
    ('[[variant]]\nname = "a"\nabout = "x"\ncload = nan\n', "must be a finite number"),
    ('oops = 1\n[[variant]]\nname = "a"\nabout = "x"\ncload = 1e-13\n', "unknown key oops"),
    ("", r"no \[\[variant\]\] entries"),
    ('[[variant]\nname = "a"\n', "family.toml"),
])
def test_load_refuses(tmp_path, text, message):
    with pytest.raises(SpecVariantsError, match=message):
        specvariants.load(write_family(tmp_path, text))


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(SpecVariantsError, match="no such file"):
        specvariants.load(tmp_path / "none.toml")


def test_write_refuses_a_base_without_the_parameter_in_every_corner(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text(LOCKED.read_text().replace("q_offchip = 40, ", "", 1))
    path = write_family(tmp_path, '[[variant]]\nname = "a"\nabout = "x"\nq_offchip = 30\n', base=base)
    with pytest.raises(SpecVariantsError, match="q_offchip is set 4 times, not once in each of 5 corners"):
        specvariants.write(path)


def test_check_variant_refuses_a_changed_limit():
    base = tomllib.loads(LOCKED.read_text())
    eased = tomllib.loads(LOCKED.read_text().replace("max = -10", "max = -9", 1))
    with pytest.raises(SpecVariantsError, match="spec differs from the base file"):
        specvariants.check_variant(base, eased, {}, "eased")


def test_check_variant_refuses_a_parameter_it_does_not_set():
    base = tomllib.loads(LOCKED.read_text())
    found = tomllib.loads(LOCKED.read_text().replace("rsource = 50", "rsource = 75"))
    with pytest.raises(SpecVariantsError, match="corner tt params are not the base's"):
        specvariants.check_variant(base, found, {}, "source")


def test_stale_names_a_limits_file_edited_by_hand(tmp_path):
    path = write_family(tmp_path, '[[variant]]\nname = "a"\nabout = "x"\nq_offchip = 30\n')
    specvariants.write(path)
    assert specvariants.stale(path) == []
    limits = tmp_path / "a.limits.toml"
    limits.write_text(limits.read_text().replace("q_offchip = 30", "q_offchip = 31"))
    assert specvariants.stale(path) == ["a"]
    limits.unlink()
    assert specvariants.stale(path) == ["a"]


def test_run_refuses_stale_limits_files(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "gnss_lna.limits.toml").write_text(LOCKED.read_text())
    path = write_family(tmp_path, '[[variant]]\nname = "a"\nabout = "x"\nq_offchip = 30\n')
    assert specvariants.main(["run", "family.toml"]) == 2
    printed = capsys.readouterr().err
    print(printed)
    assert "the limits files of a differ from what" in printed and "scry.specvariants write" in printed


# reading what the runs wrote

VALUES = "row,where,value,unit,netlist\n" + "".join(
    f"{row},{corner},{value},dB,schematic\n"
    for corner in ("tt", "fast_cold")
    for row, value in (("s11_l2", -10.1), ("s11_l1", -12.2), ("gain_l2", 28.4), ("gain_l1", 26.4), ("nf_l2", 1.6), ("nf_l1", 1.8)))


def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    found = specvariants.read_values(path)
    assert found[("s11_l2", "tt")] == -10.1 and found[("nf_l1", "fast_cold")] == 1.8


@pytest.mark.parametrize("text, message", [
    ("", "garbled, the first line"),
    ("name,corner,value\n", "garbled, the first line"),
    ("row,where,value\ns11_l2,tt\n", "line 2 is garbled"),
    ("row,where,value\ns11_l2,tt,high\n", "line 2 gives 'high', not a number"),
    ("row,where,value\ns11_l2,tt,nan\n", "line 2 gives nan, not a finite number"),
])
def test_read_values_refuses(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(SpecVariantsError, match=message):
        specvariants.read_values(path)


def test_read_values_refuses_a_missing_file(tmp_path):
    with pytest.raises(SpecVariantsError, match="no such file, so the testbenches gave no figures"):
        specvariants.read_values(tmp_path / "values.csv")


def summary(**changes):
    table = {"generator": "scry size", "corners": ["tt", "fast_cold"], "boards": {"holding": 1, "tried": 150},
             "balance": None, "verdict": "accepted", "files": {"sizes": "blocks/gnss_lna/sizes.toml"},
             "predicted": {corner: {"s11_db": [-10.0, -12.0], "gain_db": [28.0, 26.0], "nf_db": [1.5, 1.7]}
                           for corner in ("tt", "fast_cold")}}
    table.update(changes)
    return table


def test_read_summary(tmp_path):
    path = tmp_path / "summary.json"
    path.write_text(json.dumps(summary()))
    assert specvariants.read_summary(path)["boards"]["holding"] == 1


@pytest.mark.parametrize("text, message", [
    ("{", "garbled summary"),
    (json.dumps({"generator": "other"}), "not a summary written by scry size"),
    (json.dumps({key: value for key, value in summary().items() if key != "verdict"}), "has no verdict"),
    (json.dumps(summary(predicted={"tt": {}})), "no two finite s11 predictions at tt"),
    (json.dumps(summary(predicted={corner: {"s11_db": [1, 2], "gain_db": [1, None], "nf_db": [1, 2]}
                                   for corner in ("tt", "fast_cold")})), "no two finite gain predictions"),
])
def test_read_summary_refuses(tmp_path, text, message):
    path = tmp_path / "summary.json"
    path.write_text(text)
    with pytest.raises(SpecVariantsError, match=message):
        specvariants.read_summary(path)


def test_read_summary_refuses_a_missing_file(tmp_path):
    with pytest.raises(SpecVariantsError, match="no such file, so scry size wrote no summary"):
        specvariants.read_summary(tmp_path / "summary.json")


# judging

@pytest.mark.parametrize("difference, holds", [(1.49, True), (-1.49, True), (1.51, False), (-1.51, False)])
def test_a_difference_just_under_and_just_over_the_limit(difference, holds):
    item = Comparison("tt", 0, "s11", -10.0 + difference, -10.0)
    assert item.difference == pytest.approx(difference)
    assert item.holds is holds


def test_compare_pairs_each_prediction_with_its_row():
    values = {(row, corner): value for corner in ("tt", "fast_cold")
              for row, value in (("s11_l2", -10.1), ("s11_l1", -12.2), ("gain_l2", 28.4), ("gain_l1", 26.4),
                                 ("nf_l2", 1.6), ("nf_l1", 1.8))}
    found = specvariants.compare(summary()["predicted"], values, ["tt", "fast_cold"], speclib.load(LOCKED))
    assert len(found) == 12
    s11 = [item for item in found if item.quantity == "s11" and item.band == 1 and item.corner == "tt"][0]
    assert s11.predicted == -12.0 and s11.simulated == -12.2 and s11.difference == pytest.approx(0.2)


def test_compare_refuses_a_missing_figure():
    with pytest.raises(SpecVariantsError, match="the testbenches gave no s11_l2 at tt"):
        specvariants.compare(summary()["predicted"], {}, ["tt"])


def test_compare_refuses_a_row_of_another_figure(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LOCKED.read_text().replace('figure = "gain.av_l1_db"', 'figure = "gain.av_l1_min_db"'))
    with pytest.raises(SpecVariantsError, match="row gain_l1 is gain.av_l1_min_db, not gain.av_l1_db"):
        specvariants.compare(summary()["predicted"], {}, ["tt"], speclib.load(path))


def two_misses():
    return Comparison("tt", 0, "s11", -6.0, -8.0), Comparison("fast_cold", 1, "nf", 1.0, 4.0)


@pytest.mark.parametrize("order", [0, 1])
def test_the_larger_of_two_misses_comes_first_in_either_order(order):
    small, large = two_misses()
    given = [small, large] if order == 0 else [large, small]
    assert specvariants.misses(given) == [large, small]
    assert specvariants.worst(given) is large
    assert specvariants.worst(given, "s11") is small


def test_worst_of_nothing_is_none():
    assert specvariants.worst([]) is None
    assert specvariants.worst(two_misses(), "gain") is None


@pytest.mark.parametrize("order", [0, 1])
def test_balance_text_names_the_worst_point_in_either_order(order):
    points = [{"point": "design", "band": "L2", "error": 0.05}, {"point": "strong", "band": "L1", "error": -0.231}]
    points = points if order == 0 else points[::-1]
    assert specvariants.balance_text({"holds": False, "points": points}) == ("refused, worst strong L1 -23.1 %", False)
    assert specvariants.balance_text(None) == ("not run", None)


def test_outcome_lists_every_miss_with_its_figure():
    outcome = Outcome(Variant("q_25", "off-chip parts of Q 25"), balance="refused, worst strong L2 -23.1 %",
                      balance_holds=False, comparisons=list(two_misses()) + [Comparison("tt", 1, "gain", 26.0, 25.0)],
                      bench_problems=["sparam at tt: the deck never reads q_offchip"])
    found = outcome.missed
    print("\n".join(found))
    assert found[0] == "balance check: refused, worst strong L2 -23.1 %"
    assert found[1].startswith("prediction off by more than 1.5 dB: nf L1 at fast_cold: Scry 1.00 dB, testbench 4.00 dB (-3.00 dB)")
    assert found[2].startswith("prediction off by more than 1.5 dB: s11 L2 at tt")
    assert found[3] == "bench: sparam at tt: the deck never reads q_offchip"
    assert len(found) == 4


def test_a_variant_that_scry_cannot_size_is_a_miss():
    outcome = Outcome(Variant("q_25", "off-chip parts of Q 25"), stage="scry size",
                      error="scry: no purchasable member of the family holds S11")
    assert outcome.missed == ["scry size: scry: no purchasable member of the family holds S11"]
    assert "| q_25 | off-chip parts of Q 25 | none | not run |  |  |  | 1: scry size: " in specvariants.summary_table([outcome])


# what the benches see

PARAMS = {"f_l2_lo": 1217.37e6, "f_l2": 1227.6e6, "f_l2_hi": 1237.83e6, "f_l1_lo": 1565.19e6, "f_l1": 1575.42e6,
          "f_l1_hi": 1585.65e6, "q_offchip": 25.0, "cload": 2e-13, "rsource": 50.0}
HEADER = "".join(f".param {name}={value!r}\n" for name, value in PARAMS.items())
BODY = """* run at tt
x1 rfin e1 outp outn iref vdd 0 gnss_lna
RL1 l1r n1 {twopi*fc*l1_h/q_offchip} m=1
CLP outp 0 {cload} m=1
VP1 p1 0 dc 0 ac 1 portnum 1 z0='rsource'
.param band=0
.param fc={f_l2*(1-band)+f_l1*band}
.csparam l2lo={f_l2_lo}
.csparam l2hi={f_l2_hi}
.csparam l1lo={f_l1_lo}
.csparam l1hi={f_l1_hi}
"""


def test_a_deck_that_sees_the_corner():
    assert specvariants.deck_problems(HEADER + BODY + HEADER, PARAMS, ["q_offchip", "f_l2", "f_l2_lo"], "sparam at tt") == []


@pytest.mark.parametrize("deck, changed, message", [
    (HEADER.replace("q_offchip=25.0", "q_offchip=40") + BODY, ["q_offchip"], "sparam at tt: .param q_offchip=40, not the corner's 25"),
    (HEADER + BODY + ".param cload=100f\n", ["cload"], "sparam at tt: .param cload=100f is not the corner's 2e-13"),
    (HEADER + BODY.replace("{cload}", "200f"), ["cload"], "sparam at tt: the deck never reads cload"),
    (HEADER.replace(".param rsource=50.0\n", "") + BODY, [], "sparam at tt: no .param rsource"),
    (HEADER + BODY.replace("{f_l2*(1-band)+f_l1*band}", "1227.6e6").replace("* run at tt", "* f_l2"), ["f_l2"],
     "sparam at tt: the deck never reads f_l2"),
])
def test_a_deck_that_does_not_see_the_corner(deck, changed, message):
    found = specvariants.deck_problems(deck, PARAMS, changed, "sparam at tt")
    print(found)
    assert found == [message]


def test_bench_problems_names_a_missing_run(tmp_path):
    corner = speclib.load(LOCKED).corners[0]
    found = specvariants.bench_problems(tmp_path, [corner], [], {})
    print(found)
    assert len(found) == 3 and all("cannot be read" in problem for problem in found)
    assert str(tmp_path / "sparam" / "tt" / "run.sp") in found[0]


def test_config_names_the_three_benches():
    table = tomllib.loads(specvariants.config_text("tests/cases/spec_variants/q_25.limits.toml"))
    assert table["include"] == "tests/cases/spec_variants/q_25.limits.toml"
    assert [bench["name"] for bench in table["bench"]] == ["sparam", "gain", "noise"]


def test_ngspice_runs_are_counted_in_both_run_folders_and_the_sign_off(tmp_path):
    for folder in ("build/scry/gnss_lna/runs-first/facts/tt-q1", "build/scry/gnss_lna/runs/balance/design-l2-00",
                   "build/signoff/gnss_lna.sim.sparam+gain+noise/spec/gain/tt"):
        (tmp_path / folder).mkdir(parents=True)
    (tmp_path / "build/scry/gnss_lna/runs-first/facts/tt-q1/run.net").write_text("")
    (tmp_path / "build/scry/gnss_lna/runs/balance/design-l2-00/run.net").write_text("")
    (tmp_path / "build/signoff/gnss_lna.sim.sparam+gain+noise/spec/gain/tt/run.sp").write_text("")
    assert specvariants.count_runs(tmp_path) == 3


def test_the_error_of_a_failed_step_is_scrys_last_line(tmp_path):
    log = tmp_path / "size.log"
    log.write_text("scry: step 1: W 382.3 um\nspice: 1 of 1 runs done\nscry: no member of the family has purchasable "
                   "neighbours for every part\n")
    assert specvariants._first_error(log) == "scry: no member of the family has purchasable neighbours for every part"
    log.write_text("make: *** [Makefile:72: build/gnss_lna/gnss_lna.spice] Error 1\nsizes: cmim.cc.l = 0.5 um is outside\n")
    assert specvariants._first_error(log) == "sizes: cmim.cc.l = 0.5 um is outside"
    assert specvariants._first_error(tmp_path / "none.log") == f"{tmp_path / 'none.log'} was not written"


def test_run_refuses_a_family_outside_the_project(tmp_path, capsys):
    path = write_family(tmp_path, '[[variant]]\nname = "a"\nabout = "x"\nq_offchip = 30\n')
    assert specvariants.main(["run", str(path)]) == 2
    assert "is not inside" in capsys.readouterr().err


def test_run_refuses_an_unknown_variant(capsys):
    assert specvariants.main(["run", str(FAMILY), "--only", "q_99"]) == 2
    assert "has no variant q_99" in capsys.readouterr().err
