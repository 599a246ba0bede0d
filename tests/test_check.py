"""Tests of step 2 against ngspice"""

import dataclasses
import sys
from pathlib import Path

import pytest

from scry import check, cli, spice, step2

sys.path.insert(0, str(Path(__file__).parent))
from test_step2 import BANDS, STAGE  # noqa: E402

POINT = check.Point("L2", 1227.6e6, 40 - 108j, 40 - 108j, -27.0, -27.0)


def test_equivalent_network_agrees_with_ngspice(tmp_path):
    board = step2.continuous_member(step2.Chip({"tt": STAGE}, BANDS), "tt", 1.39e9, BANDS).board
    points = check.equivalent_network(STAGE, board, BANDS, tmp_path, "tt")
    for point in points:
        print(point.band, point.predicted_z, point.simulated_z, point.predicted_s11_db, point.simulated_s11_db)
    check.judge(points)
    assert [point.band for point in points] == ["L2", "L1"]


@pytest.mark.parametrize("change, holds", [
    ({"simulated_z": (40 - 108j) * 1.0099}, True),
    ({"simulated_z": (40 - 108j) * 1.0102}, False),
    ({"simulated_z": (40 - 108j) / 1.0101}, False),
    ({"simulated_s11_db": -27.049}, True),
    ({"simulated_s11_db": -27.051}, False),
    ({"simulated_s11_db": -26.949}, False),
    ({"predicted_z": (40 - 108j) * 2}, False),
])
def test_judge_limits(change, holds):
    point = dataclasses.replace(POINT, **change)
    assert point.holds is holds
    if holds:
        check.judge([point])
    else:
        with pytest.raises(check.CheckError, match="disagree"):
            check.judge([POINT, point])


def test_judge_catches_a_swapped_band():
    l1 = check.Point("L1", 1575.42e6, 39.5 - 87j, 39.5 - 87j, -26.3, -26.3)
    swapped = dataclasses.replace(POINT, simulated_z=l1.simulated_z, simulated_s11_db=l1.simulated_s11_db)
    with pytest.raises(check.CheckError):
        check.judge([swapped])


def test_judge_of_nothing_fails():
    with pytest.raises(check.CheckError, match="no point"):
        check.judge([])


def test_missing_trace_fails():
    with pytest.raises(check.CheckError, match="no S_1_1"):
        check.sp_value({"frequency": [1e9]}, "S_1_1")


def test_bench_must_match_the_sizes(tmp_path):
    bench = tmp_path / "tb.spice"
    bench.write_text(".param twopi=6.28 iref_a=0.00036 ls_h=1.2e-09 l1_h=6e-10 c1_f=2.2e-11 l2_h=1.1e-08\n")
    sizes = {"board.ls": 1.2e-9, "board.l1": 0.6e-9, "board.c1": 22e-12, "board.l2": 11e-9, "board.iref": 360e-6}
    cli.bench_matches(bench, sizes)
    with pytest.raises(check.CheckError, match="l1_h"):
        cli.bench_matches(bench, dict(sizes, **{"board.l1": 0.7e-9}))
    bench.write_text(".param ls_h=1.2e-09\n")
    with pytest.raises(check.CheckError, match="sets no"):
        cli.bench_matches(bench, sizes)


def test_block_subcircuit(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text("* title\n.subckt gnss_lna rfin e1\nR1 rfin e1 1\n.ends\n.end\n")
    assert check.block_subcircuit(netlist, "gnss_lna").startswith(".subckt gnss_lna")
    netlist.write_text("* title\n.subckt other a b\n.ends\n")
    with pytest.raises(check.CheckError, match="no .subckt gnss_lna"):
        check.block_subcircuit(netlist, "gnss_lna")


BENCH = """** sch_path: tb_sparam.sch
x1 rfin e1 outp outn iref vdd 0 gnss_lna
.control
sp lin 11 1e9 2e9 1
.endc

* expanding   symbol:  gnss_lna.sym # of pins=7
.subckt gnss_lna rfin e1 outp outn iref vdd vss
XQ2[1] y b2 vss vss npn13G2 Nx=3
XQ2[0] y b2 vss vss npn13G2 Nx=3
.ends

.end
"""
BLOCK = ".subckt gnss_lna rfin e1 outp outn iref vdd vss\n" + "".join(
    f"XQ2[{index}] y b2 vss vss npn13G2 Nx=3\n" for index in range(5)) + ".ends\n"


def test_bench_deck_takes_the_block_netlist(tmp_path):
    bench = tmp_path / "tb.spice"
    bench.write_text(BENCH)
    deck = check.bench_deck(".temp 85\n", bench, BLOCK)
    assert deck.startswith("** sch_path: tb_sparam.sch\n.temp 85\nx1 ")
    assert deck.count("XQ2[") == 5 and "XQ2[4]" in deck
    assert deck.count(".subckt gnss_lna") == 1
    assert deck.rstrip().endswith(".end")


@pytest.mark.parametrize("text, copies", [(BENCH.replace(".subckt gnss_lna", ".subckt other"), 0),
                                          (BENCH + BENCH, 2), ("", 0)])
def test_bench_deck_needs_one_copy_of_the_block(tmp_path, text, copies):
    bench = tmp_path / "tb.spice"
    bench.write_text(text)
    with pytest.raises(check.CheckError, match=f"holds {copies} copies"):
        check.bench_deck("", bench, BLOCK)


def test_printed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\ns11_l2_db = -1.22537e+01\nnf_l2_db = 1.3\n")
    assert spice.printed(log) == {"s11_l2_db": -12.2537, "nf_l2_db": 1.3}
    log.write_text("s11_l2_db = nan\n")
    with pytest.raises(spice.SpiceError, match="finite"):
        spice.printed(log)
    log.write_text("s11_l2_db = -1.2.3\n")
    with pytest.raises(spice.SpiceError, match="no number"):
        spice.printed(log)
    log.write_text("Doing analysis\n")
    with pytest.raises(spice.SpiceError, match="no printed figure"):
        spice.printed(log)


def schematic_figures(model_s11, simulated_s11):
    model = {"tt": {"s11_db": model_s11, "zin": (71.5 - 136.7j, 70.5 - 106.9j)}}
    simulated = {"tt": {"s11_db": simulated_s11, "nf_db": (1.62, 1.81), "zin": (69.4 - 132.5j, 68.5 - 103.6j)}}
    return model, simulated


@pytest.mark.parametrize("model_s11, holds", [
    ((-10.49, -12.0), (True, True)),
    ((-9.995, -12.0), (True, True)),
    ((-9.98, -12.0), (False, True)),
    ((-10.985, -12.0), (True, True)),
    ((-11.0, -12.0), (False, True)),
    ((-10.5, -11.49), (True, False)),
])
def test_schematic_rows_flag_a_difference_over_half_a_db(model_s11, holds):
    rows = check.against_schematic(*schematic_figures(model_s11, (-10.49, -12.0)))
    for row in rows:
        print(row.corner, row.band, row.model_s11_db, row.simulated_s11_db, f"{row.difference_db:+.3f}", row.holds)
    assert [row.band for row in rows] == ["L2", "L1"]
    assert tuple(row.holds for row in rows) == holds
    assert rows[0].nf_db == 1.62 and rows[1].simulated_z == 68.5 - 103.6j


def test_schematic_rows_of_a_corner_the_model_lacks_fail():
    model, simulated = schematic_figures((-10.0, -12.0), (-10.0, -12.0))
    simulated["slow_hot"] = simulated["tt"]
    with pytest.raises(check.CheckError, match="no corner slow_hot"):
        check.against_schematic(model, simulated)


@pytest.mark.parametrize("model_s11, simulated_s11, words", [
    ((-10.0,), (-10.0, -12.0), "incomplete or garbled"),
    ((-10.0, "low"), (-10.0, -12.0), "incomplete or garbled"),
    ((-10.0, -12.0), (float("nan"), -12.0), "not all finite"),
])
def test_schematic_rows_of_garbled_figures_fail(model_s11, simulated_s11, words):
    with pytest.raises(check.CheckError, match=words):
        check.against_schematic(*schematic_figures(model_s11, simulated_s11))


def test_schematic_rows_of_nothing_fail():
    with pytest.raises(check.CheckError, match="no corner of the schematic"):
        check.against_schematic({}, {})


# the operating point of the sparam testbench that Q1 and M3 are measured at
OPERATING_POINT = {"v(x1.x)": [0.43138], "v(e1)": [0.00048], "v(outn)": [0.95215], "@n.x1.xm3.nsg13_lv_nmos[ids]": [2.05444e-3]}


def test_bias_is_read_and_rounded():
    bias = check.bias_of(OPERATING_POINT, "slow_hot")
    print(bias)
    assert bias == {"q1_ic": 2.054e-3, "q1_vce": 0.431, "cascode_vds": 0.521}


@pytest.mark.parametrize("change, holds", [
    ({"v(x1.x)": [0.00149]}, True),
    ({"v(x1.x)": [0.00048]}, False),
    ({"v(outn)": [0.43139]}, True),
    ({"v(outn)": [0.43138]}, False),
    ({"@n.x1.xm3.nsg13_lv_nmos[ids]": [1e-9]}, True),
    ({"@n.x1.xm3.nsg13_lv_nmos[ids]": [0.0]}, False),
])
def test_bias_needs_a_biased_q1_and_m3(change, holds):
    traces = dict(OPERATING_POINT, **change)
    if holds:
        check.bias_of(traces, "tt")
    else:
        with pytest.raises(check.CheckError, match="not biased"):
            check.bias_of(traces, "tt")


def test_bias_refuses_a_missing_or_garbled_trace():
    missing = {key: value for key, value in OPERATING_POINT.items() if key != "v(outn)"}
    with pytest.raises(check.CheckError, match="at tt gives no v\\(outn\\)"):
        check.bias_of(missing, "tt")
    with pytest.raises(check.CheckError, match="gives v\\(x1.x\\) = nan"):
        check.bias_of(dict(OPERATING_POINT, **{"v(x1.x)": [float("nan")]}), "tt")


def test_bias_deck_runs_the_testbench_to_its_operating_point(tmp_path):
    bench = tmp_path / "tb_sparam.spice"
    bench.write_text("** sch_path: tb\nx1 rfin e1 outp outn iref vdd 0 gnss_lna\n.control\nop\nsp lin 11 1e9 2e9 1\n.endc\n"
                     ".subckt gnss_lna rfin e1 outp outn iref vdd vss\nXOLD x b1 e1 vss npn13G2\n.ends\n.end\n")
    deck = check.bias_deck("* corner\n", bench, ".subckt gnss_lna rfin e1 outp outn iref vdd vss\nXNEW x b1 e1 vss npn13G2\n.ends\n")
    print(deck)
    assert ".control" not in deck and "sp lin" not in deck and "XOLD" not in deck and "XNEW" in deck
    assert deck.splitlines()[:2] == ["** sch_path: tb", "* corner"]
    assert "\n.op\n" in deck and "@n.x1.xm3.nsg13_lv_nmos[ids]" in deck

    # check a testbench without its control section
    bench.write_text("** sch_path: tb\n.subckt gnss_lna rfin\n.ends\n.end\n")
    with pytest.raises(check.CheckError, match="0 control sections"):
        check.bias_deck("", bench, ".subckt gnss_lna rfin\n.ends\n")
