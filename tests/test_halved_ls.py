# Fault halved_ls

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from scry import sizes, variants

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "halved_ls.patch"
SIZES = Path("blocks/gnss_lna/sizes.toml")
DECK = Path("build/gnss_lna/tb_sparam.spice")


def run(command, folder, stdin=None):
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(stdin) if stdin else open(os.devnull) as feed:
        return subprocess.run(command, cwd=folder, stdin=feed, capture_output=True, text=True, env=environment)


def netlisted_ls(folder):
    """ls_h of the sparam deck as xschem wrote it, in H."""
    text = (folder / DECK).read_text()
    found = re.findall(r"(?m)^\.param .*\bls_h=(\S+)", text)
    assert len(found) == 1, f"{DECK} sets ls_h {len(found)} times"
    return float(found[0])


def build_copy(tmp_path, ls, planted):
    """A copy of the project with Ls set to ls, the fault planted or not, and its sparam deck netlisted."""
    folder = tmp_path / ("planted" if planted else "clean")
    variants.copy_project(ROOT, folder)
    path = folder / SIZES
    path.write_text(variants.change_text(path.read_text(), "board.ls", ls))
    assert sizes.load(path)["board.ls"] == ls

    # plant the fault
    if planted:
        print(f"halved_ls: patching a copy whose sizes hold Ls = {ls:g} H")
        done = run(["patch", "-p1"], folder, stdin=PATCH)
        assert done.returncode == 0, f"the patch does not apply: {done.stdout}{done.stderr}"

    # netlist the sparam testbench
    done = run(["make", str(DECK)], folder)
    assert done.returncode == 0, f"make {DECK} failed: {done.stdout[-2000:]}{done.stderr[-2000:]}"
    return folder


def test_patch_says_it_is_a_deliberate_test_bug():
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0].lower()


def test_fault_entry():
    config = tomllib.loads((ROOT / "signoff" / "gnss_lna.toml").read_text())
    entry = next(fault for fault in config["fault"] if fault["name"] == "halved_ls")
    assert entry == {"name": "halved_ls", "patch": "tests/faults/halved_ls.patch", "build": "make netlist",
                     "fails": "spec:s11_l1"}


def test_patch_applies_to_the_committed_testbench(tmp_path):
    folder = tmp_path / "dry"
    variants.copy_project(ROOT, folder)
    done = run(["patch", "-p1", "--dry-run"], folder, stdin=PATCH)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("ls", [1.1e-9, 2.35e-9])
def test_planted_fault_halves_whatever_ls_the_sizes_hold(tmp_path, ls):
    assert netlisted_ls(build_copy(tmp_path, ls, planted=False)) == pytest.approx(ls, rel=1e-9)
    halved = netlisted_ls(build_copy(tmp_path, ls, planted=True))
    print(f"halved_ls: the sparam deck takes ls_h = {halved:g} H")
    assert halved == pytest.approx(ls / 2, rel=1e-9)
