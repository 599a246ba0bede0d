"""Sizing flow of gnss_lna"""

import dataclasses
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import check
from . import design as designlib
from . import facts as factslib
from . import spec as speclib
from . import step1 as step1lib
from . import step2 as step2lib
from .inputstage import Stage
from .sizes import load as load_sizes

# finger width of the reference MOSFET, um
REFERENCE_FINGER = 5.0

# cap_cmim squares that give each corner's area and perimeter capacitance
CMIM_PROBES = (10.0, 40.0)


def progress(message):
    print(f"scry: {message}", file=sys.stderr, flush=True)


def _um(value):
    return f"{value * 1e6:.6g}u"


def requests(design, sizes):
    """The operating points and elements whose facts the input-stage model needs."""
    bias, hbt = design.bias, sizes["hbt"]
    cascode, feedforward, rppd = sizes["cascode"], sizes["feedforward"], sizes["rppd"]
    found = {
        "q1": {"device": "hbt", "nx": hbt["unit_nx"], "ic": bias["q1_ic"] / hbt["q1_units"], "vce": bias["q1_vce"]},
        "q2": {"device": "hbt", "nx": hbt["unit_nx"], "ic": bias["q2_ic"] / hbt["q2_units"], "vce": bias["q2_vce"]},
        "m3": {"device": "nmos", "w": cascode["w"] * 1e-6, "l": cascode["l"] * 1e-6, "ng": cascode["ng"],
               "ids": bias["q1_ic"], "vds": bias["cascode_vds"], "vsb": bias["q1_vce"]},
        "m4": {"device": "nmos", "w": cascode["w"] * 1e-6, "l": cascode["l"] * 1e-6, "ng": cascode["ng"],
               "ids": bias["q2_ic"], "vds": bias["cascode_vds"], "vsb": bias["q2_vce"]},
        "mf": {"device": "nmos", "w": feedforward["w"] * 1e-6, "l": feedforward["l"] * 1e-6, "ng": feedforward["ng"],
               "ids": bias["mf_ids"], "vds": bias["mf_vds"], "vsb": bias["mf_vsb"]},
        "esd": {"device": "passive", "instance": "XDP vdd a 0 diodevdd_2kv\nXDN vdd a 0 diodevss_2kv", "va": 0.0,
                "freq": design.step1["f_mid"]},
    }
    for side in CMIM_PROBES:
        found[f"cmim{side:g}"] = {"device": "passive", "instance": f"XC a 0 cap_cmim w={_um(side * 1e-6)} l={_um(side * 1e-6)}",
                                  "va": 0.0, "freq": design.step1["f_mid"]}
    for name in ("rb", "rgf", "rd"):
        width, length, bends = rppd[name]
        found[name] = {"device": "passive", "instance": f"XR a 0 0 rppd w={_um(width * 1e-6)} l={_um(length * 1e-6)} b={bends}",
                       "va": 0.0, "freq": 1e6}
    return found


@dataclass(frozen=True)
class Cmim:
    area: float       # F/um2
    perimeter: float  # F/um

    def capacitance(self, width, length, units=1):
        return units * step1lib.cmim_capacitance(width, length, self.area, self.perimeter)


def cmim_model(found):
    """Area and perimeter capacitance of cap_cmim at a corner, from its two probe squares."""
    small, large = CMIM_PROBES
    c_small, c_large = found[f"cmim{small:g}"]["c"], found[f"cmim{large:g}"]["c"]
    perimeter = (c_large * small ** 2 - c_small * large ** 2) / (4 * large * small ** 2 - 4 * small * large ** 2)
    area = (c_small - 4 * small * perimeter) / small ** 2
    return Cmim(area, perimeter)


def stage(design, sizes, found, cex_side):
    """The input-stage model of one corner from its facts."""
    hbt = sizes["hbt"]
    q1, q2, m3, m4, mf = (found[name] for name in ("q1", "q2", "m3", "m4", "mf"))
    cmim = cmim_model(found)
    caps = sizes["cmim"]
    units1, units2 = hbt["q1_units"], hbt["q2_units"]
    pad = design.step2["pad_c"]
    parasitic = design.parasitics

    # Q2's base as the far end of Cc, with Q2's Miller gain onto M4's source
    g_m4 = m4["gm"] + m4["gmb"] + m4["gds"]
    gain2 = q2["gm"] * units2 / g_m4
    c_b2 = (cmim.capacitance(*caps["cl"][:2], caps["cl"][2]) + units2 * q2["cpi"]
            + units2 * (q2["cmu"] + q2["cbx"]) * (1 + gain2) + parasitic["b2"])

    # Mf's gate with its own Miller gain onto RD
    gain_f = mf["gm"] / found["rd"]["g"]
    return Stage(
        gm=units1 * q1["gm"], cpi=units1 * q1["cpi"], gpi=units1 * q1["gpi"], cmu=units1 * q1["cmu"],
        cbx=units1 * q1["cbx"], ccs=units1 * q1["ccs"], rb=q1["rb"] / units1, re=q1["re"] / units1,
        g_cascode=m3["gm"] + m3["gmb"] + m3["gds"], c_cascode=m3["cgs"] + m3["cjs"],
        cex=cmim.capacitance(cex_side, cex_side), cin=cmim.capacitance(*caps["cin"][:2], caps["cin"][2]),
        r_bias=1 / found["rb"]["g"], cf1=cmim.capacitance(*caps["cf1"][:2], caps["cf1"][2]),
        g_gate=found["rgf"]["g"], c_gate=mf["cgs"] + mf["cgd"] * (1 + gain_f),
        cc=cmim.capacitance(*caps["cc"][:2], caps["cc"][2]), c_b2=c_b2,
        c_rfin=pad + found["esd"]["c"] + parasitic["rfin"], c_b1=parasitic["b1"],
        c_e1=pad + found["esd"]["c"] + parasitic["e1"], c_x=parasitic["x"])


def bands_of(spec, design):
    s11 = []
    for name in ("s11_l2", "s11_l1"):
        row = spec.row(name)
        if row.max is None:
            raise speclib.SpecError(f"{spec.path}: row {name} has no max")
        s11.append(row.max - design.step2["s11_margin_db"])
    return step2lib.Bands(
        centres=(spec.param("f_l2"), spec.param("f_l1")),
        edges=((spec.param("f_l2_lo"), spec.param("f_l2_hi")), (spec.param("f_l1_lo"), spec.param("f_l1_hi"))),
        rs=spec.param("rsource"), q=spec.param("q_offchip"), s11_max=tuple(s11), points=design.step2["points"])


@dataclass
class Outcome:
    spec: speclib.Spec
    design: designlib.Design
    facts: dict
    cmim: dict
    step1: step1lib.Step1
    stages: dict
    bands: step2lib.Bands
    step2: step2lib.Result
    sized: dict
    sizes_text: str
    reference: dict
    schematic_model: dict = None


def size(spec_path, design_path, facts_path, runs):
    """Steps 1 and 2 for a design: facts at every corner, Cex, the board network, and the text of sizes.toml."""
    spec = speclib.load(spec_path)
    design = designlib.load(design_path)
    if design.nominal not in [corner.name for corner in spec.corners]:
        raise designlib.DesignError(f"{design.path}: nominal corner {design.nominal} is not a corner of {spec.path}")
    sizes = design.sizes
    progress(f"{spec.path}: {len(spec.corners)} corners, {len(spec.rows)} rows; design {design.path}")

    # device facts at every corner
    cache = factslib.Cache(facts_path)
    wanted = requests(design, sizes)
    progress(f"device facts: {len(wanted)} points at each corner (cache {facts_path})")
    found = factslib.facts_for(spec.corners, wanted, Path(runs) / "facts", cache)

    # small-signal Cpi of each HBT at RF, at its own operating point
    for corner in spec.corners:
        at_rf = {}
        for name in ("q1", "q2"):
            op = found[corner.name][name]
            at_rf[name + "_ac"] = {"device": "hbt_ac", "nx": wanted[name]["nx"], "vbe": op["vbe"], "vce": wanted[name]["vce"],
                                   "freq": design.step1["f_mid"], "rb": op["rb"], "gm": op["gm"], "cmu": op["cmu"], "cbx": op["cbx"]}
        measured = factslib.facts_for([corner], at_rf, Path(runs) / "facts", cache)[corner.name]
        for name in ("q1", "q2"):
            op = found[corner.name][name]
            op["cbe"], op["ft_op"] = op["cpi"], op["ft"]
            op.update(measured[name + "_ac"])
    nominal = found[design.nominal]
    cmims = {corner: cmim_model(values) for corner, values in found.items()}

    # step 1
    rs = spec.param("rsource")
    cmim = cmims[design.nominal]
    first = step1lib.size(design.step1["f_mid"], nominal["m3"]["cox"], design.step1["length"] * 1e-6, rs,
                          sizes["hbt"]["q1_units"] * nominal["q1"]["cpi"], design.step1["ct_scale"], cmim.area, cmim.perimeter)
    progress(f"step 1: W {first.width * 1e6:.1f} um, CT optimum {first.ct_optimum * 1e15:.1f} fF, "
             f"CT {first.ct * 1e15:.1f} fF, Cex {first.cex * 1e15:.1f} fF as {first.cex_side:g} um square")

    # the reference MOSFET of Eq. 1 and 2, for its simulated Cgs
    width = round(first.width * 1e6 / REFERENCE_FINGER) * REFERENCE_FINGER
    reference = factslib.facts_for(
        [spec.corner(design.nominal)],
        {"reference": {"device": "nmos", "w": width * 1e-6, "l": first.length, "ng": int(width / REFERENCE_FINGER),
                       "ids": design.bias["q1_ic"], "vds": design.bias["cascode_vds"], "vsb": 0.0}},
        Path(runs) / "facts", cache)[design.nominal]["reference"]

    # step 2
    stages = {corner: stage(design, sizes, values, first.cex_side) for corner, values in found.items()}
    bands = bands_of(spec, design)
    second = step2lib.choose(stages, bands, step2lib.Parts(design.parts, design.capacitors), design.nominal,
                             design.step2["poles"], progress)
    board = second.chosen.board
    progress(f"step 2: L1 {board.l1 * 1e9:.2f} nH, C1 {board.c1 * 1e12:.2f} pF, L2 {board.l2 * 1e9:.2f} nH, "
             f"Ls {board.ls * 1e9:.2f} nH; worst S11 {second.chosen.worst_s11_db[0]:.2f} dB (L2), "
             f"{second.chosen.worst_s11_db[1]:.2f} dB (L1) with tolerances; {second.holding} of {second.tried} boards hold")

    sized = {"cmim.cex": first.cex_side, "board.ls": board.ls, "board.l1": board.l1, "board.c1": board.c1,
             "board.l2": board.l2, "board.q": spec.param("q_offchip")}
    text = designlib.sizes_text(design, sized, f"{design.path.name} beside it")
    return Outcome(spec, design, found, cmims, first, stages, bands, second, sized, text, reference)


def schematic_model(outcome):
    """The model of the schematic alone: the stages without the layout's net capacitances."""
    bare = dataclasses.replace(outcome.design, parasitics={name: 0.0 for name in outcome.design.parasitics})
    stages = {corner: stage(bare, bare.sizes, values, outcome.step1.cex_side) for corner, values in outcome.facts.items()}
    chip = step2lib.Chip(stages, outcome.bands)
    board = outcome.step2.chosen.board
    worst = check.worst_s11_exact(chip, board, outcome.bands)
    return {corner: {"s11_db": worst[corner],
                     "zin": tuple(complex(chip.impedance(corner, board.ls, band, fc)[0]) for band, fc in enumerate(outcome.bands.centres))}
            for corner in stages}


def write_sizes(outcome, path):
    """Write sizes.toml and read it back through the sizes reader, which checks what the PCells can draw."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(outcome.sizes_text)
    load_sizes(path)
    return path
