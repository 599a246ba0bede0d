"""Tests of the scry command line"""

import shutil
from pathlib import Path

from scry import cli

ROOT = Path(__file__).parent.parent
SPEC = ROOT / "signoff" / "gnss_lna.limits.toml"
BLOCK = ROOT / "blocks" / "gnss_lna"


def copy_block(tmp_path):
    folder = tmp_path / "gnss_lna"
    folder.mkdir()
    for name in ("design.toml", "facts.json"):
        shutil.copy(BLOCK / name, folder / name)
    return folder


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
