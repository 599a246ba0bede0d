"""Sizing flow of gnss_lna"""

import copy
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import balancecheck as balancechecklib
from . import board as boardlib
from . import check
from . import design as designlib
from . import facts as factslib
from . import spec as speclib
from . import spice
from . import step1 as step1lib
from . import step2 as step2lib
from . import step3 as step3lib
from . import step5 as step5lib
from .inputstage import Stage
from .sizes import SizesError, recorded_corners
from .sizes import load as load_sizes

# finger width of the reference MOSFET, um
REFERENCE_FINGER = 5.0

# cap_cmim squares that give each corner's area and perimeter capacitance
CMIM_PROBES = (10.0, 40.0)

# band edges and centres of the limits file, in the order that they must rise
FREQUENCIES = ("f_l2_lo", "f_l2", "f_l2_hi", "f_l1_lo", "f_l1", "f_l1_hi")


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
    resistors = {name: rppd[name] for name in ("rb", "rb2", "rgf", "rd", "rl", "rf")}
    for index, (_, width, length) in enumerate(design.steps3to5["balance_points"], 1):
        resistors[f"rf_point{index}"] = [width, length, 0]
    for name, (width, length, bends) in resistors.items():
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


# nodes of the input-stage model, each with the capacitance that carries its net's share to ground
STAGE_NODES = {"rfin": "c_rfin", "b1": "c_b1", "e1": "c_e1", "x": "c_x", "b2": "c_b2", "gf": "c_gate", "outn": "c_drain"}


def stage_parasitics(design):
    """The layout's net capacitances as the input-stage model holds them: each node's capacitance to ground, and
    the couplings between two of its nodes. A coupling to a net that the input stage does not hold goes to
    ground at the node that it does."""
    ground = {node: design.parasitics[node] for node in STAGE_NODES}
    couplings = []
    for (first, second), value in design.couplings.items():
        if first in STAGE_NODES and second in STAGE_NODES:
            couplings.append((first, second, value))
        elif first in STAGE_NODES:
            ground[first] += value
        elif second in STAGE_NODES:
            ground[second] += value
    return ground, tuple(couplings)


def stage(design, sizes, found, cex_side, cload, rs):
    """The input-stage model of one corner from its facts, with port 2's 2 rs across balanced outputs."""
    hbt = sizes["hbt"]
    q1, q2, m3, m4, mf = (found[name] for name in ("q1", "q2", "m3", "m4", "mf"))
    cmim = cmim_model(found)
    caps = sizes["cmim"]
    units1, units2 = hbt["q1_units"], hbt["q2_units"]
    pad = design.step2["pad_c"]
    parasitic, couplings = stage_parasitics(design)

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
        gm_cascode=m3["gm"] + m3["gmb"], gds_cascode=m3["gds"], c_cascode=m3["cgs"] + m3["cjs"],
        g_drain=found["rl"]["g"] + 1 / rs, c_drain=cload + m3["cgd"] + parasitic["outn"],
        cex=cmim.capacitance(cex_side, cex_side), cin=cmim.capacitance(*caps["cin"][:2], caps["cin"][2]),
        r_bias=1 / found["rb"]["g"], cf1=cmim.capacitance(*caps["cf1"][:2], caps["cf1"][2]),
        g_gate=found["rgf"]["g"], c_gate=mf["cgs"] + mf["cgd"] * (1 + gain_f) + parasitic["gf"],
        cc=cmim.capacitance(*caps["cc"][:2], caps["cc"][2]), c_b2=c_b2,
        c_rfin=pad + found["esd"]["c"] + parasitic["rfin"], c_b1=parasitic["b1"],
        c_e1=pad + found["esd"]["c"] + parasitic["e1"], c_x=parasitic["x"], couplings=couplings)


def block_values(design, sizes, found, cex_side, cload, parasitics=True):
    """Element values of the block model at one corner."""
    hbt, caps = sizes["hbt"], sizes["cmim"]
    cmim = cmim_model(found)
    if not parasitics:
        design = designlib.bare(design)
    parasitic = design.parasitics
    pad = design.step2["pad_c"]
    values = {"cload": cload, "couplings": tuple((first, second, value) for (first, second), value in design.couplings.items())}
    for prefix, units in (("q1", hbt["q1_units"]), ("q2", hbt["q2_units"])):
        device = found[prefix]
        for name in ("gm", "cpi", "gpi", "cmu", "cbx", "ccs", "ic"):
            values[f"{prefix}_{name}"] = units * device[name]
        values[f"{prefix}_rb"] = device["rb"] / units
        values[f"{prefix}_re"] = device["re"] / units
    for prefix in ("m3", "m4", "mf"):
        for name in ("gm", "gmb", "gds", "cgs", "cgd", "cjs", "sid"):
            values[f"{prefix}_{name}"] = found[prefix][name]
    for name in ("cin", "cc", "cl", "cf1", "cf2"):
        values[name] = cmim.capacitance(*caps[name][:2], caps[name][2])
    values["cex"] = cmim.capacitance(cex_side, cex_side)
    for name, key in (("r_load", "rl"), ("r_bias", "rb"), ("r_bias2", "rb2"), ("r_gate", "rgf"), ("r_drain", "rd"),
                      ("r_feed", "rf")):
        values[name] = 1 / found[key]["g"]
    values["c_rfin"] = pad + found["esd"]["c"] + parasitic["rfin"]
    values["c_e1"] = pad + found["esd"]["c"] + parasitic["e1"]
    for net in ("b1", "x", "b2", "y", "outp", "outn", "gf", "df", "ff"):
        values[f"c_{net}"] = parasitic[net]
    return values


def _positive(spec, name, what):
    value = spec.param(name)
    if not value > 0:
        raise speclib.SpecError(f"{spec.path}: parameter {name} is {value!r}, not a positive {what}")
    return value


def bands_of(spec, design):
    frequencies = [_positive(spec, name, "frequency") for name in FREQUENCIES]
    if any(low >= high for low, high in zip(frequencies, frequencies[1:])):
        given = ", ".join(f"{name} {value / 1e6:g} MHz" for name, value in zip(FREQUENCIES, frequencies))
        raise speclib.SpecError(f"{spec.path}: the band frequencies must rise from f_l2_lo to f_l1_hi, not {given}")
    s11 = []
    for name in ("s11_l2", "s11_l1"):
        row = spec.row(name)
        if row.max is None:
            raise speclib.SpecError(f"{spec.path}: row {name} has no max")
        s11.append(row.max - design.step2["s11_margin_db"])
    return step2lib.Bands(
        centres=(frequencies[1], frequencies[4]), edges=((frequencies[0], frequencies[2]), (frequencies[3], frequencies[5])),
        rs=_positive(spec, "rsource", "resistance"), q=_positive(spec, "q_offchip", "quality factor"),
        s11_max=tuple(s11), points=design.step2["points"])


def prepare(spec_path, design_path):
    """The limits file, the design file and the bands, with every value that Scry reads checked before any run."""
    spec = speclib.load(spec_path)
    design = designlib.load(design_path)
    if design.nominal not in [corner.name for corner in spec.corners]:
        raise designlib.DesignError(f"{design.path}: nominal corner {design.nominal} is not a corner of {spec.path}")
    for corner in spec.corners:
        if not corner.vdd > 0:
            raise speclib.SpecError(f"{spec.path}: corner {corner.name} vdd {corner.vdd!r} V is not a positive supply")
    if spec.param("cload") < 0:
        raise speclib.SpecError(f"{spec.path}: parameter cload is {spec.param('cload')!r}, a negative capacitance")
    if spec.row("gain_l2").min is None:
        raise speclib.SpecError(f"{spec.path}: row gain_l2 has no min, which steps 4 and 5 keep the gain over")
    return spec, design, bands_of(spec, design)


def corner_record(spec):
    """The corner names of a limits file and the digest of their definitions, as a sizes file records them."""
    records = [speclib.record(corner) for corner in spec.corners]
    return [corner.name for corner in spec.corners], speclib.digest(records)


def may_write_sizes(path, spec):
    """Raise SizesError where a sizes file is already there and was sized at other corners than the limits file's."""
    path = Path(path)
    if not path.exists():
        return
    names, digest = recorded_corners(path)
    wanted, wanted_digest = corner_record(spec)
    missing = [name for name in names if name not in wanted]
    added = [name for name in wanted if name not in names]
    if missing or added:
        found = [f"no corner {name}" for name in missing] + [f"corner {name} added" for name in added]
        raise SizesError(f"{path} was sized at the corners {', '.join(names)}, and {spec.path} has {'; '.join(found)}; "
                         "it is left as it is, and sizes at these corners need another sizes file (--sizes)")
    if digest != wanted_digest:
        raise SizesError(f"{path} was sized at corners of the same names that {spec.path} defines otherwise (definitions "
                         f"{digest}, not {wanted_digest}); it is left as it is, and sizes at these corners need another "
                         "sizes file (--sizes)")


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
    feedforward: "Feedforward"
    sizes: dict
    schematic_model: dict = None


def size(spec, design, bands, facts_path, runs, bias=None):
    """Steps 1 and 2 for a design: facts at every corner, Cex, the board network, and the text of sizes.toml.
    Where bias names a block netlist and its sparam testbench, Q1 and M3 are measured at their operating point."""
    start = design.steps3to5["start"]
    widths = dict(zip(("cc", "cl", "cf2"), design.steps3to5["widths"]))
    sizes = with_lengths(design.sizes, widths, cc=start[0], cl=start[1], cf2=start[2])
    progress(f"{spec.path}: {len(spec.corners)} corners, {len(spec.rows)} rows; design {design.path}")

    # device facts at every corner
    found, cache = measured_facts(spec, design, sizes, facts_path, runs, bias)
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
    cache.prune()

    # step 2, then steps 3 to 5 on its board, then step 2 again with their Cc and CL
    parts = step2lib.Parts(design.parts, design.capacitors)
    stages = {corner: stage(design, sizes, values, first.cex_side, spec.param("cload"), bands.rs) for corner, values in found.items()}
    second = step2lib.choose(stages, bands, parts, design.nominal, design.step2["poles"], progress)
    feedforward = steps3to5(spec, design, found, first, second.chosen.board, bands, sizes)
    sizes = with_lengths(sizes, widths, cc=feedforward.cc_length, cl=feedforward.cl_length, cf2=feedforward.cf2_length)
    stages = {corner: stage(design, sizes, values, first.cex_side, spec.param("cload"), bands.rs) for corner, values in found.items()}
    second = step2lib.choose(stages, bands, parts, design.nominal, design.step2["poles"], progress)
    board = second.chosen.board
    progress(f"step 2: L1 {board.l1 * 1e9:.2f} nH, C1 {board.c1 * 1e12:.2f} pF, L2 {board.l2 * 1e9:.2f} nH, "
             f"Ls {board.ls * 1e9:.2f} nH; worst S11 {second.chosen.worst_s11_db[0]:.2f} dB (L2), "
             f"{second.chosen.worst_s11_db[1]:.2f} dB (L1) with tolerances; {second.holding} of {second.tried} boards hold")
    if board != feedforward.board:
        progress("step 2 chose another board after steps 3 to 5; their figures are those of the first board")

    sized = {"cmim.cex": [first.cex_side, first.cex_side], "cmim.cc": sizes["cmim"]["cc"][:2], "cmim.cl": sizes["cmim"]["cl"][:2],
             "cmim.cf2": sizes["cmim"]["cf2"][:2], "board.ls": board.ls, "board.l1": board.l1, "board.c1": board.c1,
             "board.l2": board.l2, "board.q": spec.param("q_offchip")}
    text = designlib.sizes_text(design, sized, f"{design.path.name} beside it", corner_record(spec))
    return Outcome(spec, design, found, cmims, first, stages, bands, second, sized, text, reference, feedforward, sizes)


@dataclass(frozen=True)
class Feedforward:
    """Steps 3 to 5: the lengths of Cc, CL and CF2 at their design widths, with the figures that chose them."""
    cc_length: float
    cl_length: float
    cf2_length: float
    balances: tuple
    cancellations: tuple
    cl_scan: tuple
    cf2_scan: tuple
    estimates: dict
    without_feedforward: dict
    iterations: int
    board: object


def with_lengths(sizes, widths, **lengths):
    """A copy of the sizes with the named cap_cmim units set to their widths and the given lengths."""
    changed = copy.deepcopy(sizes)
    for name, length in lengths.items():
        changed["cmim"][name] = [widths[name], round(length, 3), 1]
    return changed


def steps3to5(spec, design, found, first, board, bands, sizes, progress=progress):
    """Cc from the balance, CL and the feedforward gain from the noise estimate, iterated until they settle."""
    choice = design.steps3to5
    cload = spec.param("cload")
    kelvin = {corner.name: corner.temp + 273.15 for corner in spec.corners}
    nominal = design.nominal
    cmim = cmim_model(found[nominal])

    widths = dict(zip(("cc", "cl", "cf2"), choice["widths"]))

    def values(corner, sides):
        return block_values(design, with_lengths(sizes, widths, **sides), found[corner], first.cex_side, cload)

    def balanced(sides):
        """Cc that balances the outputs at the nominal corner, the mean of the two band centres."""
        found_balances = [step3lib.balance(values(nominal, sides), board, fc, bands.q, bands.rs, kelvin[nominal])
                          for fc in bands.centres]
        cc = float(np.mean([item.cc for item in found_balances]))
        return step1lib.cmim_length(cc, widths["cc"], cmim.area, cmim.perimeter), found_balances

    def judged(sides):
        """The worst NF and the least gain of the block model over every corner and both band centres."""
        results = {corner: step5lib.estimate(values(corner, sides), board, bands, kelvin[corner]) for corner in found}
        return max(max(item.nf_db) for item in results.values()), min(min(item.gain_db) for item in results.values()), results

    gain_floor = spec.row("gain_l2").min + choice["gain_margin_db"]
    sides = {"cc": choice["start"][0], "cl": choice["start"][1], "cf2": choice["start"][2]}
    for iteration in range(1, choice["iterations"] + 1):
        before = dict(sides)

        # step 3
        sides["cc"], balances = balanced(sides)

        # step 4: CL with the balance held
        cl_scan = []
        for length in np.linspace(*choice["cl_lengths"], choice["grid"]):
            trial = dict(sides, cl=round(round(float(length) / step1lib.CMIM_STEP) * step1lib.CMIM_STEP, 3))
            trial["cc"], _ = balanced(trial)
            nf, gain, _ = judged(trial)
            cl_scan.append((trial["cl"], trial["cc"], nf, gain))
        allowed = [item for item in cl_scan if item[3] >= gain_floor] or cl_scan
        best = min(allowed, key=lambda item: item[2])
        sides["cl"], sides["cc"] = best[0], best[1]

        # step 5: the feedforward gain, up to the one that cancels Q1's collector noise at Q2's base
        cancellations = [step5lib.cancellation(values(nominal, sides), board, fc, bands.q, bands.rs, kelvin[nominal])
                         for fc in bands.centres]
        limit = max(abs(item.af_cancel) for item in cancellations)
        cf2_scan, stop = [], None
        for length in np.linspace(*choice["cf2_lengths"], choice["grid"]):
            trial = dict(sides, cf2=round(round(float(length) / step1lib.CMIM_STEP) * step1lib.CMIM_STEP, 3))
            af = max(abs(step5lib.feedforward_gain(values(nominal, trial), board, fc, bands.q, bands.rs, kelvin[nominal]))
                     for fc in bands.centres)
            if af > limit:
                stop = f"CF2 {trial['cf2']:g} um gives more feedforward gain ({af:.3f}) than cancels Q1's noise ({limit:.3f})"
                break

            # P grows with CF2, so the search ends at the first CF2 past the bound
            trial["cc"], trial_balances = balanced(trial)
            if not step5lib.share_holds(trial_balances, choice["p_max"]):
                stop = (f"CF2 {trial['cf2']:g} um gives P {step5lib.worst_share(trial_balances):.3f}, "
                        f"over the design's {choice['p_max']:g}")
                break
            nf, gain, _ = judged(trial)
            cf2_scan.append((trial["cf2"], trial["cc"], nf, gain, af, step5lib.worst_share(trial_balances)))
        if not cf2_scan:
            raise step5lib.Step5Error(f"even the smallest CF2 is refused: {stop}")
        allowed = [item for item in cf2_scan if item[3] >= gain_floor] or cf2_scan
        best = min(allowed, key=lambda item: item[2])
        sides["cf2"], sides["cc"] = best[0], best[1]
        progress(f"steps 3 to 5, pass {iteration}: lengths Cc {sides['cc']:g} um, CL {sides['cl']:g} um, CF2 {sides['cf2']:g} um, "
                 f"worst NF {best[2]:.2f} dB, least gain {best[3]:.1f} dB")
        if sides == before:
            break
    else:
        raise step5lib.Step5Error(f"Cc, CL and CF2 did not settle in {choice['iterations']} passes")

    # figures of the final sides, with and without the feedforward
    sides["cc"], balances = balanced(sides)
    if not step5lib.share_holds(balances, choice["p_max"]):
        raise step5lib.Step5Error(f"the settled sizes give P {step5lib.worst_share(balances):.3f}, over the design's "
                                  f"{choice['p_max']:g}")
    cancellations = [step5lib.cancellation(values(nominal, sides), board, fc, bands.q, bands.rs, kelvin[nominal])
                     for fc in bands.centres]
    estimates = {corner: step5lib.estimate(values(corner, sides), board, bands, kelvin[corner]) for corner in found}
    without = {corner: step5lib.estimate(values(corner, sides), board, bands, kelvin[corner], feedforward=False)
               for corner in found}
    return Feedforward(sides["cc"], sides["cl"], sides["cf2"], tuple(balances), tuple(cancellations),
                       tuple(cl_scan), tuple(cf2_scan), estimates, without, iteration, board)


def estimates_without_parasitics(outcome, corner):
    """The block model's gain and NF at each band centre, for the schematic (no layout parasitics), with and
    without the feedforward."""
    kelvin = outcome.spec.corner(corner).temp + 273.15
    values = block_values(outcome.design, outcome.sizes, outcome.facts[corner], outcome.step1.cex_side,
                          outcome.spec.param("cload"), parasitics=False)
    board = outcome.step2.chosen.board
    return {name: step5lib.estimate(values, board, outcome.bands, kelvin, feedforward=name == "with")
            for name in ("with", "without")}


def nested(flat):
    """Sizes as the design file's sections hold them, from the flat sizes of scry.sizes."""
    sizes = {}
    for key, value in flat.items():
        section, name, *field = key.split(".")
        if section in ("rppd", "cmim"):
            index = ("w", "l", "b" if section == "rppd" else "units").index(field[0])
            sizes.setdefault(section, {}).setdefault(name, [None, None, None])[index] = value
        else:
            sizes.setdefault(section, {})[name] = value
    return sizes


def measured_facts(spec, design, sizes, facts_path, runs, bias=None):
    """Device facts at every corner, with the HBTs' Cpi from their input admittance at f_mid.

    Every device is measured at the design file's bias. Where bias gives a block netlist and its sparam
    testbench, Q1 and M3 are measured again at the testbench's operating point at each corner, and those facts
    are the ones returned.
    """
    cache = factslib.Cache(facts_path, spec.corners)
    wanted = requests(design, sizes)
    progress(f"device facts: {len(wanted)} points at each corner (cache {facts_path})")
    found = factslib.facts_for(spec.corners, wanted, Path(runs) / "facts", cache)
    for corner in spec.corners:
        for name in ("q1", "q2"):
            found[corner.name][name]["vce"] = wanted[name]["vce"]

    # Q1 and M3 at the schematic's own bias
    if bias is not None:
        biases = check.schematic_bias(spec.corners, *bias, runs)
        progress("Q1's bias in the schematic: " + ", ".join(f"{name} {bias['q1_ic'] * 1e3:.4g} mA {bias['q1_vce']:.3f} V"
                                                           for name, bias in biases.items()))
        for corner in spec.corners:
            bias = biases[corner.name]
            moved = {"q1": dict(wanted["q1"], ic=bias["q1_ic"] / sizes["hbt"]["q1_units"], vce=bias["q1_vce"]),
                     "m3": dict(wanted["m3"], ids=bias["q1_ic"], vds=bias["cascode_vds"], vsb=bias["q1_vce"])}
            found[corner.name].update(factslib.facts_for([corner], moved, Path(runs) / "facts", cache)[corner.name])
            found[corner.name]["q1"]["vce"] = bias["q1_vce"]

    # Cpi of Q1 and Q2 at RF, each at its own operating point
    for corner in spec.corners:
        at_rf = {}
        for name in ("q1", "q2"):
            op = found[corner.name][name]
            at_rf[name + "_ac"] = {"device": "hbt_ac", "nx": wanted[name]["nx"], "vbe": op["vbe"], "vce": op["vce"],
                                   "freq": design.step1["f_mid"], "rb": op["rb"], "re": op["re"], "gm": op["gm"],
                                   "cmu": op["cmu"], "cbx": op["cbx"]}
        measured = factslib.facts_for([corner], at_rf, Path(runs) / "facts", cache)[corner.name]
        for name in ("q1", "q2"):
            op = found[corner.name][name]
            op["cbe"], op["ft_op"] = op["cpi"], op["ft"]
            op.update(measured[name + "_ac"])
    return found, cache


@dataclass(frozen=True)
class BalanceSetting:
    spec: speclib.Spec
    design: designlib.Design
    bands: step2lib.Bands
    sizes: dict
    subcircuit: str
    corner: object
    kelvin: float
    board: boardlib.Board
    cmim: Cmim
    points: tuple
    values: dict


def balance_setting(spec_path, design_path, sizes_path, netlist, facts_path, runs, bench=None):
    """The balance check's feedforward points and the block model's values at each, at the nominal corner."""
    spec, design, bands = prepare(spec_path, design_path)
    flat = load_sizes(sizes_path)
    sizes = nested(flat)
    subcircuit = check.block_subcircuit(netlist, design.block)
    # Q1 and M3 at the operating point of the testbench beside the netlist, as the sizing has them
    found, _ = measured_facts(spec, design, sizes, facts_path, runs, (netlist, bench or Path(netlist).with_name("tb_sparam.spice")))
    nominal = design.nominal
    corner = spec.corner(nominal)
    board = boardlib.Board(flat["board.l1"], flat["board.c1"], flat["board.l2"], flat["board.ls"])
    cmim = cmim_model(found[nominal])
    # the schematic has no layout parasitics, so neither has the model it is held against
    values = block_values(design, sizes, found[nominal], flat["cmim.cex.w"], spec.param("cload"), parasitics=False)

    # the design's feedforward and the design file's two check points
    rf = sizes["rppd"]["rf"]
    points = [balancechecklib.Point("design", flat["cmim.cf2.w"], rf[0], rf[1])]
    points += [balancechecklib.Point(name, *point) for name, point in zip(("weak", "strong"), design.steps3to5["balance_points"])]
    trials = {}
    for index, point in enumerate(points):
        resistor = "rf" if index == 0 else f"rf_point{index}"
        trials[point.name] = dict(values, cf2=cmim.capacitance(point.cf2, point.cf2), r_feed=1 / found[nominal][resistor]["g"])
    return BalanceSetting(spec, design, bands, flat, subcircuit, corner, corner.temp + 273.15, board, cmim, tuple(points), trials)


def balance_check(spec_path, design_path, sizes_path, netlist, facts_path, runs, bench=None):
    """Step 3's Cc at the design's feedforward and at the design file's two check points, against the schematic."""
    setting = balance_setting(spec_path, design_path, sizes_path, netlist, facts_path, runs, bench)
    bands = setting.bands

    # step 3 at each feedforward point
    predictions = {}
    for point in setting.points:
        for band, fc in enumerate(bands.centres):
            predictions[(point.name, band)] = step3lib.balance(setting.values[point.name], setting.board, fc, bands.q, bands.rs,
                                                               setting.kelvin)
    progress("step 3: " + ", ".join(f"{name} {check.BAND_NAMES[band]} P {item.p:.2f} Cc {item.cc * 1e15:.1f} fF"
                                    for (name, band), item in predictions.items()))

    # the sweep on the schematic
    simulated = balancechecklib.sweep(setting.points, setting.subcircuit, spice.corner_header(setting.corner), setting.sizes,
                                      bands, setting.design.step2["pad_c"], setting.spec.param("cload"), setting.cmim, runs)
    return [balancechecklib.Result(name, check.BAND_NAMES[band], item.p, item.cc, simulated[(name, band)])
            for (name, band), item in predictions.items()]


def schematic_model(outcome):
    """The model of the schematic alone: the stages without the layout's net capacitances."""
    bare = designlib.bare(outcome.design)
    cload, rs = outcome.spec.param("cload"), outcome.bands.rs
    stages = {corner: stage(bare, outcome.sizes, values, outcome.step1.cex_side, cload, rs)
              for corner, values in outcome.facts.items()}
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
