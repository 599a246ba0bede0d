"""Tests of the size variants runner"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from scry import sizes, variants
from scry.sizes import SizesError
from scry.variants import Variant, VariantsError

ROOT = Path(__file__).parent.parent
SIZES = ROOT / "blocks" / "gnss_lna" / "sizes.toml"
LIST = Path(__file__).parent / "cases" / "size_variants.toml"

ENTRY = """
[[variant]]
name = "{name}"
key = "{key}"
value = {value}
"""


def write_list(tmp_path, *entries, head=""):
    path = tmp_path / "variants.toml"
    path.write_text(head + "".join(ENTRY.format(name=f"v{number}", key=key, value=value)
                                   for number, (key, value) in enumerate(entries)))
    return path


def by_name():
    return {variant.name: variant for variant in variants.load(LIST, SIZES)}


# the fixed list

def test_list_parses_against_the_block_sizes():
    assert len(variants.load(LIST, SIZES)) == 74


@pytest.mark.parametrize("name", sizes.CAPACITORS)
@pytest.mark.parametrize("side", ["w", "l"])
def test_every_cap_side_is_halved_and_doubled(name, side):
    found = by_name()
    half, twice = found[f"{name}_{side}_half"], found[f"{name}_{side}_twice"]
    assert half.key == twice.key == f"cmim.{name}.{side}"
    if twice.clamped:
        assert twice.value < 4 * half.value
    else:
        assert twice.value == pytest.approx(4 * half.value)


@pytest.mark.parametrize("name", sizes.RESISTORS)
def test_every_resistor_length_is_halved_and_doubled(name):
    found = by_name()
    half, twice = found[f"{name}_l_half"], found[f"{name}_l_twice"]
    assert half.key == twice.key == f"rppd.{name}.l"
    if half.clamped:
        assert half.value == sizes.RPPD_L_MIN and twice.value < 4 * half.value
    else:
        assert twice.value == pytest.approx(4 * half.value)


def test_unit_and_finger_variants():
    values = {}
    for variant in by_name().values():
        values.setdefault(variant.key, []).append(variant.value)
    base = sizes.load(SIZES)
    assert sorted(values["hbt.q1_units"]) == [base["hbt.q1_units"] - 1, base["hbt.q1_units"] + 1]
    # four Q2 units is the case that the IIP3 attempts found broken, and six was one more than the five of their time
    assert sorted(values["hbt.q2_units"]) == [1, 3, 4, 6, base["hbt.q2_units"] - 1, base["hbt.q2_units"] + 1]
    for key in ("hbt.replica_nx", "hbt.sink_nx"):
        assert sorted(values[key]) == [base[key] - 1, base[key] + 1]
    for key in ("cascode.ng", "feedforward.ng"):
        assert sorted(values[key]) == [base[key] + step for step in (-2, -1, 1, 2)]


def test_cin_side_at_nine_and_eight_tenths():
    found, base = by_name(), sizes.load(SIZES)
    for name, share in (("cin_side_0p9", 0.9), ("cin_side_0p8", 0.8)):
        assert found[name].keys == ("cmim.cin.w", "cmim.cin.l")
        assert found[name].value == pytest.approx(share * base["cmim.cin.w"]) == pytest.approx(share * base["cmim.cin.l"])


def test_no_variant_changes_a_unit_count_of_a_cap_or_a_bend():
    assert not [variant.name for variant in by_name().values() if any(key.endswith((".units", ".b")) for key in variant.keys)]


@pytest.mark.parametrize("name", ["cin_w_twice", "cin_l_twice", "cdec_w_twice", "cdec_l_twice", "rl_l_half"])
def test_clamped_values_sit_at_a_kit_limit(tmp_path, name):
    variant = by_name()[name]
    assert variant.clamped
    step = 0.01 if name.endswith("_twice") else -0.01
    with pytest.raises(VariantsError, match="maximum|minimum"):
        variants.load(write_list(tmp_path, (variant.key, round(variant.value + step, 2))), SIZES)


def test_only_the_listed_values_are_clamped():
    assert sorted(variant.name for variant in by_name().values() if variant.clamped) == [
        "cdec_l_twice", "cdec_w_twice", "cin_l_twice", "cin_w_twice", "rl_l_half"]


# writing a variant into the sizes

@pytest.mark.parametrize("variant", variants.load(LIST, SIZES), ids=lambda variant: variant.name)
def test_applying_a_variant_changes_exactly_its_value(tmp_path, variant):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text())
    before = sizes.load(path)
    old = variants.apply(variant, path)
    after = sizes.load(path)
    assert old == {key: before[key] for key in variant.keys}
    assert {key: value for key, value in after.items() if before[key] != value} == {key: variant.value for key in variant.keys}
    changed_lines = set(path.read_text().splitlines()) - set(SIZES.read_text().splitlines())
    assert len(changed_lines) == 1


@pytest.mark.parametrize("old, words", [
    ({"cmim.cin.w": 70.0, "cmim.cin.l": 70.0}, "cmim.cin.w, cmim.cin.l 70.0 → 63.0"),
    ({"cmim.cin.w": 70.0, "cmim.cin.l": 60.0}, "cmim.cin.w 70.0, cmim.cin.l 60.0 → 63.0"),
    ({"cmim.cin.w": 60.0, "cmim.cin.l": 70.0}, "cmim.cin.w 60.0, cmim.cin.l 70.0 → 63.0"),
])
def test_change_of_both_sides_is_described(old, words):
    assert variants.describe(Variant("side", ("cmim.cin.w", "cmim.cin.l"), 63.0), old) == words


def test_unknown_line_fails():
    with pytest.raises(VariantsError, match="no line for cmim.cz.w"):
        variants.change_text(SIZES.read_text(), "cmim.cz.w", 10.0)


# faults in the list

def test_missing_list_fails(tmp_path):
    with pytest.raises(VariantsError, match="no such file"):
        variants.load(tmp_path / "none.toml", SIZES)


def test_garbled_list_fails(tmp_path):
    path = tmp_path / "variants.toml"
    path.write_text("[[variant]]\nname = \"cut\nkey = ")
    with pytest.raises(VariantsError, match="variants.toml"):
        variants.load(path, SIZES)


def test_empty_list_fails(tmp_path):
    path = tmp_path / "variants.toml"
    path.write_text("# nothing\n")
    with pytest.raises(VariantsError, match="no \\[\\[variant\\]\\] entries"):
        variants.load(path, SIZES)


@pytest.mark.parametrize("key", ["cmim.cz.w", "hbt.q3_units", "rppd.rl.length", "cascode"])
def test_unknown_key_fails(tmp_path, key):
    with pytest.raises(VariantsError, match="unknown key"):
        variants.load(write_list(tmp_path, (key, 10.0)), SIZES)


@pytest.mark.parametrize("key, value", [
    ("cmim.cc.w", 1.14), ("cmim.cc.l", 150.0), ("cmim.cin.w", 76.05), ("rppd.rl.l", 0.5), ("feedforward.ng", 2),
    ("cascode.ng", 100),
])
def test_values_at_a_limit_pass(tmp_path, key, value):
    assert variants.load(write_list(tmp_path, (key, value)), SIZES)[0].value == value


@pytest.mark.parametrize("key, value, words", [
    ("cmim.cc.w", 1.13, "outside 1.14 to 150.0"),
    ("cmim.cc.l", 150.1, "outside 1.14 to 150.0"),
    ("rppd.rl.l", 0.49, "rppd minimum of 0.5"),
    ("feedforward.ng", 1, "outside the sg13_lv_nmos range"),
    ("cascode.ng", 101, "sg13_lv_nmos maximum of 100"),
    ("cmim.cin.w", 76.06, "over the cmim maximum of 8000 fF"),
    ("cmim.cdec.l", 88.74, "over the cmim maximum of 8000 fF"),
    ("hbt.unit_nx", 11, "npn13G2 range"),
    ("hbt.q1_units", 0, "positive"),
])
def test_values_outside_the_drawable_range_fail(tmp_path, key, value, words):
    with pytest.raises(VariantsError, match=words):
        variants.load(write_list(tmp_path, (key, value)), SIZES)


@pytest.mark.parametrize("width, fingers, passes", [(1.5, 10, True), (1.5, 11, False), (20.0, 2, True), (20.0, 1, False)])
def test_finger_width_limits(tmp_path, width, fingers, passes):
    text = re.sub(r"(\[feedforward\]\nw = )[\d.]+", rf"\g<1>{width}", SIZES.read_text())
    text = re.sub(r"(\[feedforward\][^\[]*?ng = )\d+", rf"\g<1>{fingers}", text)
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    if passes:
        sizes.load(path)
    else:
        with pytest.raises(SizesError, match="fingers, outside"):
            sizes.load(path)


@pytest.mark.parametrize("entries, words", [
    ([("hbt.q1_units", 3.5)], "whole number"),
    ([("cmim.cc.w", '"wide"')], "must be a number"),
    ([("cmim.cc.w", 12.0)], "does not change it"),
])
def test_bad_values_fail(tmp_path, entries, words):
    with pytest.raises(VariantsError, match=words):
        variants.load(write_list(tmp_path, *entries), SIZES)


@pytest.mark.parametrize("text, words", [
    ('[[variant]]\nname = "a"\nkey = "cmim.cc.w"\n', "lacks value"),
    ('[[variant]]\nname = "a"\nkey = "cmim.cc.w"\nvalue = 6.0\nsize = 1\n', "unknown field size"),
    ('[[variant]]\nname = "A b"\nkey = "cmim.cc.w"\nvalue = 6.0\n', "lower-case"),
    ('[[variant]]\nname = "a"\nkey = "cmim.cc.w"\nvalue = 6.0\n' * 2, "used twice"),
    ('runs = 2\n[[variant]]\nname = "a"\nkey = "cmim.cc.w"\nvalue = 6.0\n', "unknown key runs"),
    ('variant = [1, 2]\n', "must be a \\[\\[variant\\]\\] table"),
])
def test_bad_entries_fail(tmp_path, text, words):
    path = tmp_path / "variants.toml"
    path.write_text(text)
    with pytest.raises(VariantsError, match=words):
        variants.load(path, SIZES)


SIDES = '[[variant]]\nname = "side"\nkey = {keys}\nvalue = {value}\n'


@pytest.mark.parametrize("value, passes", [(72.96, True), (72.97, False)])
def test_both_sides_just_inside_and_past_the_cmim_maximum(tmp_path, value, passes):
    path = tmp_path / "variants.toml"
    path.write_text(SIDES.format(keys='["cmim.cin.w", "cmim.cin.l"]', value=value))
    if passes:
        assert variants.load(path, SIZES)[0].keys == ("cmim.cin.w", "cmim.cin.l")
    else:
        with pytest.raises(VariantsError, match="over the cmim maximum of 8000 fF"):
            variants.load(path, SIZES)


@pytest.mark.parametrize("keys, value, words", [
    ("[]", 63.0, "a list of them"),
    ('["cmim.cin.w", 3]', 63.0, "a list of them"),
    ("7", 63.0, "a list of them"),
    ('["cmim.cin.w", "cmim.cin.w"]', 63.0, "listed twice"),
    ('["cmim.cin.w", "cmim.cz.l"]', 63.0, "unknown key 'cmim.cz.l'"),
    ('["cmim.cin.w", "cascode.ng"]', 7, "not all of one kind"),
    ('["cmim.cc.w", "cmim.cc.l"]', 12.0, "cmim.cc.w is 12.0 already"),
])
def test_bad_lists_of_keys_fail(tmp_path, keys, value, words):
    path = tmp_path / "variants.toml"
    path.write_text(SIDES.format(keys=keys, value=value))
    with pytest.raises(VariantsError, match=words):
        variants.load(path, SIZES)


def test_command_line_fails_on_missing_list(tmp_path, capsys):
    assert variants.main([str(tmp_path / "none.toml")]) == 2
    assert "no such file" in capsys.readouterr().err


# job count

@pytest.mark.parametrize("cpus, load, free", [(8, 2.4, 6), (8, 2.6, 5), (4, 0.0, 4), (2, 7.0, 1), (1, 0.4, 1)])
def test_free_cores(cpus, load, free):
    assert variants.free_cores(cpus, load) == free


def test_free_cores_of_this_machine():
    assert 1 <= variants.free_cores() <= len(os.sched_getaffinity(0))


@pytest.mark.parametrize("asked, free, jobs", [(3, 5, 3), (5, 3, 3), (None, 4, 4), (2, 2, 2), (6, 1, 1)])
def test_job_count_never_exceeds_the_free_cores(asked, free, jobs):
    assert variants.job_count(asked, free) == jobs


def test_zero_jobs_are_refused(capsys):
    with pytest.raises(SystemExit):
        variants.main([str(LIST), "--jobs", "0"])
    assert "--jobs must be 1 or more" in capsys.readouterr().err


# runs with stand-in commands

@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    (root / "blocks" / "gnss_lna").mkdir(parents=True)
    (root / "blocks" / "gnss_lna" / "sizes.toml").write_text(SIZES.read_text())
    (root / ".gitignore").write_text("build/\n")
    (root / "notes.txt").write_text("not added yet\n")
    (root / "build" / "venv" / "bin").mkdir(parents=True)
    (root / "build" / "venv" / "done").touch()
    (root / "build" / "stale.txt").write_text("ignored\n")
    subprocess.run(["git", "init", "-q"], cwd=root, check=True)
    subprocess.run(["git", "add", ".gitignore", "blocks"], cwd=root, check=True)
    return root


def python(code):
    return (sys.executable, "-c", code)


def report(drc, lvs, status=0):
    checks = {name: {"status": status, "items": [{"name": "gnss_lna", "status": status, "text": f"{name} said {status}"}]}
              for name, status in (("drc", drc), ("lvs", lvs))}
    text = json.dumps({"verdict": "FAIL", "checks": checks})
    return python("import pathlib; path = pathlib.Path('build/signoff/gnss_lna/report.json');"
                  f" path.parent.mkdir(parents=True); path.write_text({text!r}); raise SystemExit({status})")


CHANGE = Variant("cc_w_half", "cmim.cc.w", 6.0)
BUILT = python("print('built')")


def test_copy_holds_the_project_and_its_own_venv_stamp(project):
    folder = project / "build" / "variants" / "one"
    variants.copy_project(project, folder)
    assert (folder / "blocks" / "gnss_lna" / "sizes.toml").read_text() == SIZES.read_text()
    assert (folder / "notes.txt").exists() and not (folder / "build" / "stale.txt").exists()
    assert (folder / "build" / "venv" / "bin").is_symlink()
    assert not (folder / "build" / "venv" / "done").is_symlink()


def test_clean_variant(project):
    outcome = variants.run_variant(CHANGE, project, project / "build" / "variants" / "a", BUILT, report("pass", "pass"))
    assert outcome.clean and outcome.checks == {"drc": "pass", "lvs": "pass"}
    assert outcome.change == "cmim.cc.w 12.0 → 6.0"
    assert sizes.load(project / "build" / "variants" / "a" / "blocks" / "gnss_lna" / "sizes.toml")["cmim.cc.w"] == 6.0
    assert sizes.load(project / "blocks" / "gnss_lna" / "sizes.toml")["cmim.cc.w"] == 12.0


def test_clean_variant_of_both_sides(project):
    side = Variant("cin_side", ("cmim.cin.w", "cmim.cin.l"), 63.0)
    outcome = variants.run_variant(side, project, project / "build" / "variants" / "s", BUILT, report("pass", "pass"))
    assert outcome.clean and outcome.change == "cmim.cin.w, cmim.cin.l 70.0 → 63.0"
    changed = sizes.load(project / "build" / "variants" / "s" / "blocks" / "gnss_lna" / "sizes.toml")
    assert (changed["cmim.cin.w"], changed["cmim.cin.l"]) == (63.0, 63.0)


def test_failed_build_is_not_clean(project):
    build = python("import sys; print('Traceback (most recent call last):'); print('ValueError: no room for Cc'); sys.exit(1)")
    outcome = variants.run_variant(CHANGE, project, project / "build" / "variants" / "b", build, report("pass", "pass"))
    assert not outcome.clean and outcome.checks == {}
    assert outcome.errors == ["build: ValueError: no room for Cc"]
    assert "| not run | not run | build: ValueError: no room for Cc |" in variants.summary([outcome])


def test_missing_build_command_is_not_clean(project):
    outcome = variants.run_variant(CHANGE, project, project / "build" / "variants" / "c", ("no-such-command",), BUILT)
    assert not outcome.clean and "no-such-command" in outcome.errors[0]


@pytest.mark.parametrize("drc, lvs", [("fail", "pass"), ("pass", "fail"), ("pass", "error")])
def test_failed_check_is_not_clean(project, drc, lvs):
    outcome = variants.run_variant(CHANGE, project, project / "build" / "variants" / "d", BUILT, report(drc, lvs))
    assert not outcome.clean and outcome.checks == {"drc": drc, "lvs": lvs}
    failed = "drc" if drc != "pass" else "lvs"
    assert outcome.errors[0] == f"{failed}: gnss_lna: {failed} said {outcome.checks[failed]}"


def test_signoff_without_report_is_not_clean(project):
    signoff = python("import sys; print('SIGNOFF ERROR: unreadable configuration'); sys.exit(2)")
    outcome = variants.run_variant(CHANGE, project, project / "build" / "variants" / "e", BUILT, signoff)
    assert not outcome.clean
    assert outcome.errors[0] == "signoff: SIGNOFF ERROR: unreadable configuration"


def test_clean_checks_with_failing_exit_are_not_clean(project):
    outcome = variants.run_variant(CHANGE, project, project / "build" / "variants" / "f", BUILT, report("pass", "pass", 1))
    assert not outcome.clean and outcome.errors[0].startswith("signoff: exit 1")


def test_run_all_keeps_the_list_order_and_a_folder_each(project):
    listed = [CHANGE, Variant("cc_w_twice", "cmim.cc.w", 24.0), Variant("q1_units_3", "hbt.q1_units", 3)]
    lines = []
    outcomes = variants.run_all(listed, project, 2, BUILT, report("pass", "fail"), say=lines.append)
    assert [outcome.variant.name for outcome in outcomes] == ["cc_w_half", "cc_w_twice", "q1_units_3"]
    assert not any(outcome.clean for outcome in outcomes)
    assert all((project / "build" / "variants" / name / "build" / "signoff" / "gnss_lna" / "report.json").exists()
               for name in ("cc_w_half", "cc_w_twice", "q1_units_3"))
    assert sum("NOT CLEAN" in line for line in lines) == 3


def test_first_errors_skip_make_lines():
    log = "xschem: reading\nmake: *** [Makefile:60: x] Error 1\nsizes: Q1 has 4 units, the sizes ask for 3\n"
    assert variants.first_errors(log) == ["sizes: Q1 has 4 units, the sizes ask for 3"]


def test_copies_from_one_snapshot_ignore_later_edits(project):
    files = variants.snapshot(project)
    (project / "notes.txt").write_text("edited during the run\n")
    variants.copy_project(project, project / "build" / "variants" / "g", files)
    assert (project / "build" / "variants" / "g" / "notes.txt").read_text() == "not added yet\n"
