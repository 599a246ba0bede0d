"""Tests of where a sizing is written"""

import json
import shutil
from pathlib import Path

import pytest

from scry import balancecheck, check, cli, flow, outputs

ROOT = Path(__file__).parent.parent
SPEC = ROOT / "signoff" / "gnss_lna.limits.toml"
BLOCK = ROOT / "blocks" / "gnss_lna"

NETLIST = ".subckt gnss_lna rfin e1 outp outn iref vdd vss\nR1 rfin e1 1\n.ends\n"
BENCH = "** tb_sparam\nx1 rfin e1 outp outn iref vdd 0 gnss_lna\n" + NETLIST + ".end\n"


def targets_in(folder):
    return outputs.Files(folder / "sizes.toml", folder / "facts.json", folder / "doc" / "gnss_lna.md")


def staged_files(folder):
    staged = outputs.in_folder(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in staged.all:
        path.write_text(f"new {path.name}\n")
    outputs.plot_of(staged.report, "gnss_lna").write_bytes(b"png")
    return staged


def test_stage_starts_empty_with_a_copy_of_the_facts(tmp_path):
    targets = targets_in(tmp_path / "block")
    targets.facts.parent.mkdir()
    targets.facts.write_text("facts\n")
    (tmp_path / "stage").mkdir()
    (tmp_path / "stage" / "sizes.toml").write_text("left from an earlier run\n")
    staged = outputs.stage(targets, tmp_path / "stage")
    print(sorted(path.name for path in (tmp_path / "stage").iterdir()))
    assert staged.facts.read_text() == "facts\n"
    assert not staged.sizes.exists() and not staged.report.exists()


def test_stage_without_facts_measures_from_nothing(tmp_path):
    staged = outputs.stage(targets_in(tmp_path / "block"), tmp_path / "stage")
    assert list((tmp_path / "stage").iterdir()) == []
    assert staged.facts == tmp_path / "stage" / "facts.json"


def test_install_puts_every_file_and_the_plot_in_place(tmp_path):
    staged = staged_files(tmp_path / "stage")
    targets = targets_in(tmp_path / "block")
    outputs.install(staged, targets, "gnss_lna")
    for path in targets.all:
        print(path, path.read_text().strip())
    assert targets.sizes.read_text() == "new sizes.toml\n"
    assert targets.facts.read_text() == "new facts.json\n"
    assert targets.report.read_text() == "new report.md\n"
    assert (targets.report.parent / "gnss_lna_s11.png").read_bytes() == b"png"


@pytest.mark.parametrize("name", ["sizes.toml", "facts.json", "report.md"])
def test_install_with_a_file_missing_writes_nothing(tmp_path, name):
    staged = staged_files(tmp_path / "stage")
    (tmp_path / "stage" / name).unlink()
    targets = targets_in(tmp_path / "block")
    with pytest.raises(outputs.OutputsError, match=f"wrote no .*{name}.*nothing was put in place"):
        outputs.install(staged, targets, "gnss_lna")
    assert not (tmp_path / "block").exists()


def test_refuse_moves_the_files_aside_in_place_of_older_ones(tmp_path):
    staged = staged_files(tmp_path / "stage")
    (tmp_path / "refused").mkdir()
    (tmp_path / "refused" / "old.txt").write_text("from an earlier refusal\n")
    kept = outputs.refuse(staged, tmp_path / "refused", "gnss_lna")
    found = sorted(path.name for path in (tmp_path / "refused").iterdir())
    print(found)
    assert found == ["facts.json", "gnss_lna_s11.png", "report.md", "sizes.toml"]
    assert kept.sizes.read_text() == "new sizes.toml\n"
    assert not any(path.exists() for path in staged.all)


def test_refusal_message_names_what_is_kept_and_where_the_rest_is(tmp_path):
    staged = staged_files(tmp_path / "stage")
    staged.facts.unlink()
    kept = outputs.refuse(staged, tmp_path / "refused", "gnss_lna")
    targets = targets_in(tmp_path / "block")
    message = outputs.refusal_message("balance check: design feedforward misses.", targets, kept)
    print(message)
    assert message.startswith("balance check: design feedforward misses. The sizes are refused, so ")
    assert f"{targets.sizes}, {targets.facts} and {targets.report} are left as they were" in message
    assert f"the refused ones are {kept.sizes} and {kept.report}" in message


# the sizing with the schematic, where every simulation of the schematic is replaced by a given result

def copy_block(tmp_path):
    folder = tmp_path / "gnss_lna"
    folder.mkdir()
    for name in ("design.toml", "parasitics.toml", "facts.json", "sizes.toml"):
        shutil.copy(BLOCK / name, folder / name)
    report = tmp_path / "doc" / "gnss_lna.md"
    report.parent.mkdir()
    report.write_text("the committed report\n")
    return folder, report


def snapshot(*paths):
    return {str(path): path.read_bytes() for path in paths}


@pytest.fixture
def schematic(monkeypatch):
    """Give the schematic's figures without ngspice; the balance results are set by the test."""
    found = {}

    def simulated(spec, *args):
        return {corner.name: {"s11_db": (-12.0, -12.0), "nf_db": (2.0, 2.0), "zin": (50 + 0j, 50 + 0j)} for corner in spec.corners}

    def estimated(*args):
        return {(name, band): {"gain_db": 25.0, "nf_noise_db": 2.0, "nf_sp_worst_db": 2.0}
                for name in ("with", "without") for band in (0, 1)}

    monkeypatch.setattr(cli, "bench_matches", lambda *args: None)
    monkeypatch.setattr(cli, "netlist_matches", lambda *args: None)
    monkeypatch.setattr(check, "schematic", simulated)
    monkeypatch.setattr(check, "estimated_against_simulated", estimated)
    monkeypatch.setattr(flow, "balance_check", lambda *args: found["balances"])

    # take Q1's bias from the committed schematic, whose facts are in the committed cache
    measure = check.schematic_bias
    built = ROOT / "build" / "gnss_lna"
    monkeypatch.setattr(check, "schematic_bias", lambda corners, netlist, bench, runs: measure(
        corners, built / "gnss_lna.spice", built / "tb_sparam.spice", runs))
    return found


def balances(error):
    """The design point off by error, the two check points on either side of P = 0.5 and on the mark."""
    return [balancecheck.Result("design", "L2", 0.07, 100e-15 * (1 + error), 100e-15),
            balancecheck.Result("weak", "L2", 0.41, 100e-15, 100e-15),
            balancecheck.Result("strong", "L2", 0.66, 100e-15, 100e-15)]


def size_with_schematic(tmp_path, folder, report):
    netlist, bench = tmp_path / "gnss_lna.spice", tmp_path / "tb_sparam.spice"
    netlist.write_text(NETLIST)
    bench.write_text(BENCH)
    arguments = ["size", str(SPEC), str(folder / "design.toml"), "--runs", str(tmp_path / "runs"), "--report", str(report),
                 "--netlist", str(netlist), "--bench", str(bench), "--refused", str(tmp_path / "refused"),
                 "--summary", str(tmp_path / "summary.json")]
    print("scry", *arguments)
    return cli.main(arguments)


def test_a_refused_sizing_leaves_the_block_alone(tmp_path, capsys, schematic):
    folder, report = copy_block(tmp_path)
    # a blank line at the end of each, which the sizing would not write
    for name in ("sizes.toml", "facts.json"):
        (folder / name).write_text((folder / name).read_text() + "\n")
    committed = [folder / "sizes.toml", folder / "facts.json", report]
    before = snapshot(*committed)
    schematic["balances"] = balances(0.205)
    assert size_with_schematic(tmp_path, folder, report) == 1
    printed = capsys.readouterr().err
    print(printed)
    assert snapshot(*committed) == before
    refused = tmp_path / "refused"
    assert "scry: balance check: design feedforward (P 0.07), L2: step 3 gives 120.5 fF" in printed
    assert f"{folder / 'sizes.toml'}, {folder / 'facts.json'} and {report} are left as they were" in printed
    assert f"the refused ones are {refused / 'sizes.toml'}, {refused / 'facts.json'} and {refused / 'report.md'}" in printed
    assert (refused / "sizes.toml").read_text() == (BLOCK / "sizes.toml").read_text()
    assert "| design | L2 | 0.07 | 120.5 | 100 | +20.5 % | fails |" in (refused / "report.md").read_text()
    assert not (report.parent / "gnss_lna_s11.png").exists()
    table = json.loads((tmp_path / "summary.json").read_text())
    assert table["verdict"] == "refused" and table["balance"]["holds"] is False
    assert table["files"]["sizes"] == str(refused / "sizes.toml")


def test_an_accepted_sizing_is_put_in_place(tmp_path, capsys, schematic):
    folder, report = copy_block(tmp_path)
    (folder / "sizes.toml").write_text((folder / "sizes.toml").read_text() + "\n")
    schematic["balances"] = balances(0.195)
    assert size_with_schematic(tmp_path, folder, report) == 0
    printed = capsys.readouterr().err
    print(printed)
    assert f"scry: wrote {folder / 'sizes.toml'}" in printed and f"scry: wrote {report}" in printed
    assert (folder / "sizes.toml").read_text() == (BLOCK / "sizes.toml").read_text()
    assert "| design | L2 | 0.07 | 119.5 | 100 | +19.5 % | holds |" in report.read_text()
    assert (report.parent / "gnss_lna_s11.png").stat().st_size > 1000
    assert not (tmp_path / "refused").exists()
    table = json.loads((tmp_path / "summary.json").read_text())
    assert table["verdict"] == "accepted" and table["files"]["report"] == str(report)
    assert table["corners"] == ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
    for corner in table["corners"]:
        for quantity in ("s11_db", "gain_db", "nf_db"):
            assert len(table["predicted"][corner][quantity]) == 2

