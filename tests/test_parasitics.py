"""Tests of the net capacitances read from Magic's extraction"""

import dataclasses
from collections import defaultdict
from pathlib import Path

import numpy as np
import pytest

from scry import block, design, flow, inputstage, parasitics

CASES = Path(__file__).parent / "cases" / "parasitics"
MAGIC = CASES / "magic.spice"
DESIGN = design.load(Path(__file__).parent / "cases" / "design" / "gnss_lna.toml")


def first_cut_sums(path):
    """Each net's whole capacitance as the first cut summed it: every C added to both ends' nets, same-net ones skipped."""
    sums = defaultdict(float)
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            first, second = (word.split("__")[0] for word in words[1:3])
            if first != second:
                value = float(words[3].replace("f", "e-15"))
                sums[first] += value
                sums[second] += value
    return sums


def test_pieces_are_summed_into_their_net():
    found = parasitics.extract(MAGIC)
    print(found)
    assert found.ground["rfin"] == pytest.approx(150e-15)
    assert found.ground["y"] == pytest.approx(20e-15), "a C written over a continuation line"


def test_same_net_capacitor_is_skipped():
    assert parasitics.extract(MAGIC).ground["b1"] == pytest.approx(41e-15)


def test_coupling_is_counted_once_between_its_two_nets():
    found = parasitics.extract(MAGIC)
    assert found.couplings[("b1", "e1")] == pytest.approx(25e-15), "two pieces, given in both orders"
    assert ("e1", "b1") not in found.couplings
    assert found.couplings[("e1", "b2")] == pytest.approx(10e-15)
    assert found.couplings[("x", "outn")] == pytest.approx(15e-15)
    assert found.ground["e1"] == pytest.approx(60e-15) and found.ground["outn"] == pytest.approx(10e-15)


def test_ac_grounds_and_floating_metal_count_to_ground():
    found = parasitics.extract(MAGIC)
    assert found.ground["x"] == pytest.approx(27e-15), "2 fF to floating metal beside 25 fF to vss"
    assert found.ground["gf"] == pytest.approx(28e-15), "1 fF to Mf's source"
    assert found.ground["outp"] == pytest.approx(10e-15), "to vdd"


def test_ground_and_couplings_add_up_to_the_first_cut_sum():
    found = parasitics.extract(MAGIC)
    sums = first_cut_sums(MAGIC)
    for net in parasitics.MODEL_NETS:
        own = found.ground[net] + sum(value for pair, value in found.couplings.items() if net in pair)
        assert own == pytest.approx(sums[net], rel=1e-12), net


@pytest.mark.parametrize("name, message", [
    ("without_ff.spice", "holds no capacitance of net ff, which Scry's model needs"),
    ("garbled.spice", r"line 4 is garbled: a capacitor is NAME NODE NODE VALUE, not 'Cw1 b1 vss'"),
    ("empty.spice", "is empty"),
    ("unknown_net.spice", "net vb1 is neither a node of Scry's model nor one that it holds at AC ground"),
    ("none.spice", "does not exist"),
])
def test_bad_extraction_fails(name, message):
    with pytest.raises(parasitics.ParasiticsError, match=message):
        parasitics.extract(CASES / name)


@pytest.mark.parametrize("old, new, message", [
    ("Cw7 e1 vss 60e-15", "Cw7 e1 vss 60e-15 m=2", "line 27 is garbled"),
    ("Cw7 e1 vss 60e-15", "Cw7 e1 vss sixty", "line 27 is garbled"),
    ("Cw7 e1 vss 60e-15", "Cw7 e1 vss -60e-15", "line 27 is garbled"),
    ("Cw7 e1 vss 60e-15", "Vw7 e1 vss 60e-15", r"'Vw7' is no element"),
    (".subckt gnss_lna", ".subckt other", "defines no subcircuit gnss_lna"),
    (".ends", "", "has no .ends"),
])
def test_garbled_extraction_fails(tmp_path, old, new, message):
    path = tmp_path / "magic.spice"
    path.write_text(MAGIC.read_text().replace(old, new))
    with pytest.raises(parasitics.ParasiticsError, match=message):
        parasitics.extract(path)


def test_spice_numbers():
    assert parasitics.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert parasitics.spice_number("2.5e-16") == pytest.approx(2.5e-16)
    assert parasitics.spice_number("3meg") == pytest.approx(3e6)
    assert parasitics.spice_number("1e999") is None
    assert parasitics.spice_number("f") is None


def test_written_file_reads_back(tmp_path):
    found = parasitics.extract(MAGIC)
    text = parasitics.text(found, "tests/cases/parasitics/magic.spice")
    lines = text.splitlines()
    assert "python -m scry.parasitics" in lines[1] and "tests/cases/parasitics/magic.spice" in lines[1]
    assert "do not edit" in lines[1]
    path = tmp_path / "parasitics.toml"
    path.write_text(text)
    loaded = parasitics.load(path)
    for net in parasitics.MODEL_NETS:
        assert loaded.ground[net] == pytest.approx(found.ground[net], abs=0.005e-15)
    assert loaded.couplings.keys() == found.couplings.keys()


def test_couplings_that_round_to_nothing_are_left_out():
    found = parasitics.Parasitics({net: 1e-15 for net in parasitics.MODEL_NETS},
                                  {("b1", "e1"): 0.004e-15, ("x", "y"): 0.006e-15})
    text = parasitics.text(found, "nowhere")
    assert "b1-e1" not in text and "x-y = 0.01e-15" in text


def test_command_writes_the_file(tmp_path, capsys):
    out = tmp_path / "sub" / "parasitics.toml"
    assert parasitics.main([str(MAGIC), "--write", str(out)]) == 0
    assert parasitics.load(out).couplings[("b1", "e1")] == pytest.approx(25e-15)
    assert parasitics.main([str(CASES / "garbled.spice"), "--write", str(tmp_path / "bad.toml")]) == 1
    assert "line 4 is garbled" in capsys.readouterr().err
    assert not (tmp_path / "bad.toml").exists()


GOOD = parasitics.text(parasitics.extract(MAGIC), "the case")


@pytest.mark.parametrize("old, new, message", [
    ("b1 = 41.00e-15\n", "", r"\[ground\] lacks net b1, which Scry's model needs"),
    ("b1 = 41.00e-15", "b1 = 41.00e-15\nvb1 = 1e-15", "net vb1, which is no node"),
    ("b1 = 41.00e-15", "b1 = -41.00e-15", "ground.b1 must be a capacitance of 0 or more"),
    ("b1 = 41.00e-15", "b1 = nan", "ground.b1 must be a capacitance"),
    ("b1 = 41.00e-15", 'b1 = "41"', "ground.b1 must be a capacitance"),
    ("b1-e1 = 25.00e-15", "b1-b1 = 25.00e-15", "must name two different nets"),
    ("b1-e1 = 25.00e-15", "b1-vss = 25.00e-15", "must name two different nets"),
    ("b1-e1 = 25.00e-15", "b1-e1 = 25.00e-15\ne1-b1 = 1e-15", "between b1 and e1 is given twice"),
    ("b1-e1 = 25.00e-15", "e1-b1 = 25.00e-15\nb1-e1 = 1e-15", "between b1 and e1 is given twice"),
    ("[ground]", "[grounds]", "unknown section grounds"),
    ("b1 = 41.00e-15", "b1 = 41.00e-15 =", "Expected newline or end of document"),
])
def test_bad_parasitics_file_fails(tmp_path, old, new, message):
    assert old in GOOD
    path = tmp_path / "parasitics.toml"
    path.write_text(GOOD.replace(old, new))
    with pytest.raises(parasitics.ParasiticsError, match=message):
        parasitics.load(path)


def test_coupling_that_is_no_section_fails(tmp_path):
    path = tmp_path / "parasitics.toml"
    path.write_text("coupling = 3\n" + GOOD[:GOOD.index("# capacitance between")])
    with pytest.raises(parasitics.ParasiticsError, match="coupling must be a section"):
        parasitics.load(path)


def test_empty_parasitics_file_fails(tmp_path):
    path = tmp_path / "parasitics.toml"
    path.write_text("")
    with pytest.raises(parasitics.ParasiticsError, match=r"section \[ground\] is missing"):
        parasitics.load(path)


# the models

def with_couplings(couplings, ground=1e-15):
    return dataclasses.replace(DESIGN, parasitics={net: ground for net in parasitics.MODEL_NETS}, couplings=couplings)


def test_input_stage_keeps_couplings_between_its_nodes_and_grounds_the_rest():
    found = with_couplings({("b1", "e1"): 20e-15, ("x", "outn"): 15e-15, ("y", "outp"): 15e-15, ("e1", "b2"): 10e-15,
                            ("b2", "ff"): 2e-15})
    ground, couplings = flow.stage_parasitics(found)
    assert couplings == (("b1", "e1", 20e-15), ("x", "outn", 15e-15), ("e1", "b2", 10e-15))
    assert ground["x"] == pytest.approx(1e-15) and ground["outn"] == pytest.approx(1e-15)
    assert ground["b2"] == pytest.approx(3e-15)
    assert ground["b1"] == pytest.approx(1e-15) and ground["e1"] == pytest.approx(1e-15)
    assert "y" not in ground and "outp" not in ground


STAGE = inputstage.Stage(
    gm=0.0747, cpi=47.8e-15, gpi=9.6e-5, cmu=5.2e-15, cbx=12e-15, ccs=12.4e-15, rb=8.1, re=2.4,
    gm_cascode=0.0166, gds_cascode=1e-3, c_cascode=43.6e-15, g_drain=0.0285, c_drain=230e-15,
     cex=720e-15, cin=29.6e-12, r_bias=10.3e3, cf1=1.36e-12,
    g_gate=4.8e-5, c_gate=50e-15, cc=0.22e-12, c_b2=0.4e-12, c_rfin=289e-15, c_b1=110e-15, c_e1=164e-15, c_x=48e-15)


def test_coupling_beside_cex_is_cex_in_the_input_stage():
    coupled = dataclasses.replace(STAGE, couplings=(("b1", "e1", 20e-15),))
    widened = dataclasses.replace(STAGE, cex=STAGE.cex + 20e-15)
    freqs = np.array([1.2276e9, 1.57542e9])
    z_coupled = inputstage.network(coupled, 1.4e-9, 1.4e9, 40).impedance("rfin", freqs)
    z_widened = inputstage.network(widened, 1.4e-9, 1.4e9, 40).impedance("rfin", freqs)
    z_plain = inputstage.network(STAGE, 1.4e-9, 1.4e9, 40).impedance("rfin", freqs)
    assert np.allclose(z_coupled, z_widened, rtol=1e-12)
    assert not np.allclose(z_coupled, z_plain, rtol=1e-4)


@pytest.fixture(scope="module")
def values(tmp_path_factory):
    root = Path(__file__).parent.parent
    limits = flow.speclib.load(root / "signoff" / "gnss_lna.limits.toml")
    block_design = design.load(root / "blocks" / "gnss_lna" / "design.toml")
    flat = flow.load_sizes(root / "blocks" / "gnss_lna" / "sizes.toml")
    sizes = flow.nested(flat)
    found, _ = flow.measured_facts(limits, block_design, sizes, root / "blocks" / "gnss_lna" / "facts.json",
                                   tmp_path_factory.mktemp("runs"))
    return block_design, sizes, found["tt"], flat


def test_block_model_holds_every_coupling_and_the_schematic_none(values):
    block_design, sizes, found, flat = values
    with_layout = flow.block_values(block_design, sizes, found, flat["cmim.cex.w"], 200e-15)
    schematic = flow.block_values(block_design, sizes, found, flat["cmim.cex.w"], 200e-15, parasitics=False)
    assert len(with_layout["couplings"]) == len(block_design.couplings) > 0
    assert schematic["couplings"] == () and schematic["c_b1"] == 0.0
    board = flow.boardlib.Board(flat["board.l1"], flat["board.c1"], flat["board.l2"], flat["board.ls"])
    net = block.network(with_layout, board, 1.4e9, 40, 50, 300)
    placed = {(element.a, element.b): element.value for element in net.elements if element.kind == "C" and "_" in element.name}
    assert placed == block_design.couplings


def test_coupling_beside_cex_is_cex_in_the_block_model(values):
    block_design, sizes, found, flat = values
    plain = flow.block_values(block_design, sizes, found, flat["cmim.cex.w"], 200e-15, parasitics=False)
    coupled = dict(plain, couplings=(("b1", "e1", 20e-15),))
    widened = dict(plain, cex=plain["cex"] + 20e-15)
    board = flow.boardlib.Board(flat["board.l1"], flat["board.c1"], flat["board.l2"], flat["board.ls"])
    freqs = np.array([1.2276e9, 1.57542e9])
    outs = [block.network(item, board, 1.4e9, 40, 50, 300).transfer(freqs, "outp")("0", "src") for item in (coupled, widened)]
    assert np.allclose(*outs, rtol=1e-10)


@pytest.mark.parametrize("couplings, message", [
    ((("b1", "vss", 1e-15),), "b1 and vss, which are not two nets"),
    ((("b1", "b1", 1e-15),), "b1 and b1, which are not two nets"),
])
def test_block_model_refuses_a_coupling_off_its_nets(values, couplings, message):
    block_design, sizes, found, flat = values
    plain = flow.block_values(block_design, sizes, found, flat["cmim.cex.w"], 200e-15)
    board = flow.boardlib.Board(flat["board.l1"], flat["board.c1"], flat["board.l2"], flat["board.ls"])
    with pytest.raises(block.BlockError, match=message):
        block.network(dict(plain, couplings=couplings), board, 1.4e9, 40, 50, 300)


def test_block_model_without_couplings_fails(values):
    block_design, sizes, found, flat = values
    plain = flow.block_values(block_design, sizes, found, flat["cmim.cex.w"], 200e-15)
    del plain["couplings"]
    board = flow.boardlib.Board(flat["board.l1"], flat["board.c1"], flat["board.l2"], flat["board.ls"])
    with pytest.raises(block.BlockError, match="lacks couplings"):
        block.network(plain, board, 1.4e9, 40, 50, 300)
