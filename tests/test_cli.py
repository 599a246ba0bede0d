"""Tests of the scry command line"""

import json
import shutil
from pathlib import Path

import pytest

from scry import cli, flow, spice

ROOT = Path(__file__).parent.parent
SPEC = ROOT / "signoff" / "gnss_lna.limits.toml"
BLOCK = ROOT / "blocks" / "gnss_lna"


def copy_block(tmp_path, names=("design.toml", "facts.json")):
    """A copy of the block's files, always with the parasitics file that the design file reads."""
    folder = tmp_path / "gnss_lna"
    folder.mkdir()
    for name in (*names, "parasitics.toml"):
        shutil.copy(BLOCK / name, folder / name)
    return folder


def snapshot(folder):
    return {path.name: path.read_bytes() for path in sorted(folder.iterdir())}


@pytest.fixture
def no_runs(monkeypatch):
    """Fail any ngspice run, so that a refusal is shown to come before the first simulation."""
    def run(*args, **kwargs):
        raise AssertionError("ngspice was run")
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "run_many", run)


def limits(tmp_path, old, new, count=-1):
    text = SPEC.read_text()
    assert old in text, old
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, count))
    return path


def without_corner(tmp_path, name):
    text = SPEC.read_text()
    start = text.index(f'[[corner]]\nname = "{name}"')
    end = text.index("\n[[", start + 1)
    path = tmp_path / "limits.toml"
    path.write_text(text[:start] + text[end + 1:])
    return path


def size(tmp_path, spec, folder, *extra):
    report = tmp_path / "report" / "report.md"
    arguments = ["size", str(spec), str(folder / "design.toml"), "--runs", str(tmp_path / "runs"), "--report", str(report), *extra]
    print("scry", *arguments)
    return cli.main(arguments)


def refused(capsys, *words):
    printed = capsys.readouterr().err
    print(printed)
    assert "Traceback" not in printed
    for word in words:
        assert word in printed
    return printed


def test_size_writes_the_committed_sizes(tmp_path, capsys):
    folder = copy_block(tmp_path)
    report = tmp_path / "report" / "report.md"
    code = cli.main(["size", str(SPEC), str(folder / "design.toml"), "--runs", str(tmp_path / "runs"), "--report", str(report)])
    printed = capsys.readouterr().err
    print(printed)
    assert code == 0
    assert (folder / "sizes.toml").read_text() == (BLOCK / "sizes.toml").read_text()
    text = report.read_text()
    for heading in ("## Step 1", "## Step 2", "same network", "halved_ls"):
        assert heading in text
    assert (report.parent / "gnss_lna_s11.png").stat().st_size > 1000
    assert "step 1: W" in printed and "step 2: L1" in printed


def test_size_with_a_missing_spec_fails(tmp_path, capsys):
    folder = copy_block(tmp_path)
    assert cli.main(["size", str(tmp_path / "none.toml"), str(folder / "design.toml")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_size_with_an_unknown_kit_fails(tmp_path, capsys):
    folder = copy_block(tmp_path)
    spec = tmp_path / "nokit.toml"
    spec.write_text(SPEC.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    assert cli.main(["size", str(spec), str(folder / "design.toml")]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not (folder / "sizes.toml").exists()


def test_size_refuses_limits_without_a_corner_of_the_sizes(tmp_path, capsys, no_runs):
    folder = copy_block(tmp_path, ("design.toml", "facts.json", "sizes.toml"))
    before = snapshot(folder)
    assert size(tmp_path, without_corner(tmp_path, "fast_hot"), folder) == 1
    refused(capsys, f"{folder / 'sizes.toml'} was sized at the corners tt, slow_cold, slow_hot, fast_cold, fast_hot",
            "no corner fast_hot", "left as it is")
    assert snapshot(folder) == before
    assert not (tmp_path / "report").exists() and not (tmp_path / "runs").exists()


def test_size_refuses_limits_with_a_corner_more_than_the_sizes(tmp_path, capsys, no_runs):
    folder = copy_block(tmp_path, ("design.toml", "facts.json", "sizes.toml"))
    text = SPEC.read_text()
    start = text.index('[[corner]]\nname = "fast_hot"')
    end = text.index("\n[[spec]]")
    extra = text[start:end].replace('name = "fast_hot"', 'name = "fast_hotter"').replace("temp = 85", "temp = 125")
    spec = tmp_path / "limits.toml"
    spec.write_text(text[:end] + "\n\n" + extra + text[end:])
    before = snapshot(folder)
    assert size(tmp_path, spec, folder) == 1
    refused(capsys, "corner fast_hotter added")
    assert snapshot(folder) == before


def test_size_refuses_a_corner_defined_otherwise(tmp_path, capsys, no_runs):
    folder = copy_block(tmp_path, ("design.toml", "facts.json", "sizes.toml"))
    before = snapshot(folder)
    assert size(tmp_path, limits(tmp_path, "temp = 85", "temp = 90", 1), folder) == 1
    refused(capsys, "sized at corners of the same names that", "defines otherwise")
    assert snapshot(folder) == before


def test_size_refuses_facts_of_other_corners(tmp_path, capsys, no_runs):
    folder = copy_block(tmp_path)
    before = snapshot(folder)
    assert size(tmp_path, without_corner(tmp_path, "slow_cold"), folder) == 1
    refused(capsys, f"{folder / 'facts.json'} holds the facts of other corners", "no corner slow_cold", "left as it is")
    assert snapshot(folder) == before


def test_size_at_fewer_corners_reports_exactly_those(tmp_path, capsys):
    folder = copy_block(tmp_path, ("design.toml",))
    table = json.loads((BLOCK / "facts.json").read_text())
    table["corners"] = [item for item in table["corners"] if item["name"] != "fast_hot"]
    (folder / "facts.json").write_text(json.dumps(table))
    assert size(tmp_path, without_corner(tmp_path, "fast_hot"), folder) == 0
    capsys.readouterr()
    text = (tmp_path / "report" / "report.md").read_text()
    assert "at the corners tt, slow_cold, slow_hot and fast_cold of limits.toml;" in text
    assert "fast_hot" not in text
    assert (folder / "sizes.toml").read_text().splitlines()[1].startswith("# corners: tt slow_cold slow_hot fast_cold (")
    assert [item["name"] for item in json.loads((folder / "facts.json").read_text())["corners"]] == \
        ["tt", "slow_cold", "slow_hot", "fast_cold"]


NETLIST = ".subckt gnss_lna rfin e1 outp outn iref vdd vss\nR1 rfin e1 1\n.ends\n"
BENCH = "** tb_sparam\nx1 rfin e1 outp outn iref vdd 0 gnss_lna\n" + NETLIST + ".end\n"


def binary(path):
    path.write_bytes(bytes(range(128, 256)) * 16)
    return path


def schematic_files(tmp_path):
    netlist, bench = tmp_path / "gnss_lna.spice", tmp_path / "tb_sparam.spice"
    netlist.write_text(NETLIST)
    bench.write_text(BENCH)
    return netlist, bench


@pytest.mark.parametrize("argument", ["spec", "design", "--sizes", "--facts", "--netlist", "--bench"])
def test_size_refuses_a_binary_file(tmp_path, capsys, no_runs, argument):
    folder = copy_block(tmp_path)
    netlist, bench = schematic_files(tmp_path)
    files = {"spec": SPEC, "design": folder / "design.toml", "--sizes": tmp_path / "sizes.toml",
             "--facts": folder / "facts.json", "--netlist": netlist, "--bench": bench}
    files[argument] = binary(tmp_path / "binary.bin")
    before = snapshot(folder)
    arguments = ["size", str(files["spec"]), str(files["design"]), "--runs", str(tmp_path / "runs"),
                 "--report", str(tmp_path / "report.md")]
    for option in ("--sizes", "--facts", "--netlist", "--bench"):
        arguments += [option, str(files[option])]
    print("scry", *arguments)
    assert cli.main(arguments) == 1
    refused(capsys, f"{tmp_path / 'binary.bin'}", "not UTF-8 text")
    assert snapshot(folder) == before
    assert not (tmp_path / "sizes.toml").exists() and not (tmp_path / "report.md").exists()


@pytest.mark.parametrize("argument", ["spec", "design", "--netlist", "--sizes", "--facts"])
def test_balance_refuses_a_binary_file(tmp_path, capsys, no_runs, argument):
    folder = copy_block(tmp_path, ("design.toml", "facts.json", "sizes.toml"))
    netlist, _ = schematic_files(tmp_path)
    files = {"spec": SPEC, "design": folder / "design.toml", "--netlist": netlist, "--sizes": folder / "sizes.toml",
             "--facts": folder / "facts.json"}
    files[argument] = binary(tmp_path / "binary.bin")
    before = snapshot(folder)
    arguments = ["balance", str(files["spec"]), str(files["design"]), "--runs", str(tmp_path / "runs")]
    for option in ("--netlist", "--sizes", "--facts"):
        arguments += [option, str(files[option])]
    print("scry", *arguments)
    assert cli.main(arguments) == 1
    refused(capsys, "scry: balance check: ", f"{tmp_path / 'binary.bin'}", "not UTF-8 text")
    assert snapshot(folder) == before


def test_size_refuses_a_design_without_cmim_sizes(tmp_path, capsys, no_runs):
    folder = copy_block(tmp_path)
    text = (folder / "design.toml").read_text()
    start = text.index("[sizes.cmim]")
    (folder / "design.toml").write_text(text[:start] + text[text.index("[sizes.board]"):])
    before = snapshot(folder)
    assert size(tmp_path, SPEC, folder) == 1
    refused(capsys, "section [sizes.cmim] is missing")
    assert snapshot(folder) == before


# every corner of the limits file changed alike, unless a count is given
NON_PHYSICAL = [
    ("f_l1 = 1575.42e6", "f_l1 = -1575.42e6", None, "parameter f_l1 is -1575420000.0, not a positive frequency"),
    ("f_l1 = 1575.42e6", "f_l1 = 0", None, "parameter f_l1 is 0.0, not a positive frequency"),
    ("f_l2_lo = 1217.37e6", "f_l2_lo = -1217.37e6", None, "parameter f_l2_lo is -1217370000.0, not a positive frequency"),
    ("f_l1 = 1575.42e6", "f_l1 = nan", None, "parameter f_l1 must be a finite number"),
    ("f_l1_hi = 1585.65e6", "f_l1_hi = inf", None, "parameter f_l1_hi must be a finite number"),
    ("f_l2 = 1227.60e6", "f_l2 = 1600e6", None, "the band frequencies must rise from f_l2_lo to f_l1_hi"),
    ("f_l1_lo = 1565.19e6", "f_l1_lo = 1237.83e6", None, "the band frequencies must rise"),
    ("f_l1 = 1575.42e6", "f_l1 = 1585.65e6", None, "the band frequencies must rise"),
    ("rsource = 50", "rsource = 0", None, "parameter rsource is 0.0, not a positive resistance"),
    ("q_offchip = 40", "q_offchip = -40", None, "parameter q_offchip is -40.0, not a positive quality factor"),
    ("cload = 200e-15", "cload = -200e-15", None, "a negative capacitance"),
    ("cload = 200e-15", "cload = -1e-18", None, "parameter cload is -1e-18, a negative capacitance"),
    ("vdd = 1.2", "vdd = 0", None, "corner tt vdd 0.0 V is not a positive supply"),
    ("vdd = 1.2", "vdd = -1.2", None, "corner tt vdd -1.2 V is not a positive supply"),
    ("temp = 85", "temp = -300", None, "corner slow_hot temp -300.0 C is not above absolute zero"),
    ("temp = 85", "temp = nan", 1, "corner slow_hot temp must be a finite number"),
    ("rsource = 50", "rsource = 51", 1, "parameter rsource is 51.0 at corner tt but 50.0 at corner slow_cold"),
    ('figure = "gain.av_l2_db"\nmin = 14', 'figure = "gain.av_l2_db"\nmax = 14', None, "row gain_l2 has no min"),
    ('figure = "sparam.s11_l2_db"\nmax = -10', 'figure = "sparam.s11_l2_db"\nmin = -10', None, "row s11_l2 has no max"),
]


@pytest.mark.parametrize("old, new, count, words", NON_PHYSICAL)
def test_size_refuses_limits_that_scry_cannot_size_at(tmp_path, capsys, no_runs, old, new, count, words):
    folder = copy_block(tmp_path, ("design.toml", "facts.json", "sizes.toml"))
    before = snapshot(folder)
    assert size(tmp_path, limits(tmp_path, old, new, count or -1), folder) == 1
    refused(capsys, words)
    assert snapshot(folder) == before
    assert not (tmp_path / "report").exists() and not (tmp_path / "runs").exists()


@pytest.mark.parametrize("old, new, count, words", NON_PHYSICAL[:2])
def test_balance_refuses_limits_that_scry_cannot_size_at(tmp_path, capsys, no_runs, old, new, count, words):
    folder = copy_block(tmp_path, ("design.toml", "facts.json", "sizes.toml"))
    netlist, _ = schematic_files(tmp_path)
    before = snapshot(folder)
    assert cli.main(["balance", str(limits(tmp_path, old, new)), str(folder / "design.toml"), "--netlist", str(netlist),
                     "--runs", str(tmp_path / "runs")]) == 1
    refused(capsys, "scry: balance check: ", words)
    assert snapshot(folder) == before


@pytest.mark.parametrize("old, new, count, words", [
    ("t_ref = 290", "t_ref = 0", None, "parameter t_ref is 0.0, not a positive temperature"),
    ("t_ref = 290", "t_ref = -290", None, "parameter t_ref is -290.0, not a positive temperature"),
])
def test_size_with_the_schematic_refuses_a_reference_temperature(tmp_path, capsys, no_runs, old, new, count, words):
    folder = copy_block(tmp_path)
    netlist, bench = schematic_files(tmp_path)
    assert size(tmp_path, limits(tmp_path, old, new), folder, "--netlist", str(netlist), "--bench", str(bench)) == 1
    refused(capsys, words)
    assert not (folder / "sizes.toml").exists()


def test_size_with_the_schematic_needs_the_noise_corner(tmp_path, capsys, no_runs):
    folder = copy_block(tmp_path, ("design.toml",))
    netlist, bench = schematic_files(tmp_path)
    assert size(tmp_path, without_corner(tmp_path, "slow_hot"), folder, "--netlist", str(netlist), "--bench", str(bench)) == 1
    refused(capsys, "no corner slow_hot, at which the estimates are held against the schematic")


@pytest.mark.parametrize("old, new", [
    ("cload = 200e-15", "cload = 0"),
    ("f_l1_lo = 1565.19e6", "f_l1_lo = 1237.830001e6"),
    ("f_l2_lo = 1217.37e6", "f_l2_lo = 1e-3"),
    ("vdd = 1.2", "vdd = 0.001"),
    ("rsource = 50", "rsource = 0.001"),
    ("q_offchip = 40", "q_offchip = 0.001"),
])
def test_limits_at_their_edges_are_taken(tmp_path, old, new):
    spec, design, bands = flow.prepare(limits(tmp_path, old, new), BLOCK / "design.toml")
    assert bands.centres == (spec.param("f_l2"), spec.param("f_l1"))
    assert bands.edges[1][0] > bands.edges[0][1]
