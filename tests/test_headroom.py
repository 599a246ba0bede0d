"""Tests of the nMOS headroom script"""

from pathlib import Path

import pytest

from scry import headroom

CASES = Path(__file__).parent / "cases" / "headroom"


def test_least_margin_is_picked(capsys):
    assert headroom.main([str(CASES / "three.log")]) == 0
    assert "vds_margin_min = 0.27019" in capsys.readouterr().out


def test_least_margin_in_either_order(capsys):
    assert headroom.main([str(CASES / "reversed.log")]) == 0
    assert "vds_margin_min = 0.27019" in capsys.readouterr().out


def test_resistor_tables_are_left_out():
    found = headroom.margins((CASES / "three.log").read_text())
    assert sorted(found) == ["n.x1.xm3.nsg13_lv_nmo", "n.x1.xm4.nsg13_lv_nmo", "n.x1.xmf.nsg13_lv_nmo"]
    assert found["n.x1.xm4.nsg13_lv_nmo"] == pytest.approx(0.607606 - 0.212944)


@pytest.mark.parametrize("name", ["garbled.log", "unknown_value.log", "short_row.log", "no_table.log", "missing.log"])
def test_bad_logs_fail(name, capsys):
    assert headroom.main([str(CASES / name)]) == 1
    assert "headroom:" in capsys.readouterr().err

