"""Step 2 against ngspice"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import board as boardlib
from . import inputstage
from . import spice
from .network import BOLTZMANN
from .sizes import read_text

# the equivalent network must agree with ngspice this closely
S11_TOLERANCE_DB = 0.05
Z_TOLERANCE = 0.01

# the model without layout parasitics must predict the schematic's worst S11 this closely
SCHEMATIC_S11_TOLERANCE_DB = 0.5

BAND_NAMES = ("L2", "L1")


class CheckError(Exception):
    pass


def board_lines(board, fc, q, rs):
    """Port 1 behind the resonator and L2, each with its R for q at fc, ending on rfin, and an idle port 2."""
    w = 2 * math.pi * fc
    return "\n".join([
        f"VP1 p1 0 dc 0 ac 1 portnum 1 z0={rs:.9g}",
        f"Lres p1 lres {board.l1:.9g}",
        f"Rlres lres n1 {w * board.l1 / q:.9g}",
        f"Cres p1 cres {board.c1:.9g}",
        f"Rcres cres n1 {1 / (w * board.c1 * q):.9g}",
        f"Lser n1 lser {board.l2:.9g}",
        f"Rlser lser rfin {w * board.l2 / q:.9g}",
        f"VP2 p2 0 dc 0 ac 0 portnum 2 z0={rs:.9g}",
        f"Rp2 p2 0 {rs:.9g}",
    ])


def port_at_rfin(rs):
    return "\n".join([f"VP1 rfin 0 dc 0 ac 1 portnum 1 z0={rs:.9g}", f"VP2 p2 0 dc 0 ac 0 portnum 2 z0={rs:.9g}", f"Rp2 p2 0 {rs:.9g}"])


def sp_value(traces, name):
    for key in (name, f"v({name})"):
        if key in traces and len(traces[key]):
            return complex(traces[key][0])
    raise CheckError(f"the ngspice run gives no {name}")


@dataclass(frozen=True)
class Point:
    band: str
    freq: float
    predicted_z: complex
    simulated_z: complex
    predicted_s11_db: float
    simulated_s11_db: float

    @property
    def z_error(self):
        return abs(self.predicted_z - self.simulated_z) / abs(self.simulated_z)

    @property
    def s11_error_db(self):
        return abs(self.predicted_s11_db - self.simulated_s11_db)

    @property
    def holds(self):
        return self.z_error <= Z_TOLERANCE and self.s11_error_db <= S11_TOLERANCE_DB


def judge(points):
    """Raise CheckError naming every point where the prediction and ngspice part."""
    if not points:
        raise CheckError("no point was compared")
    wrong = [f"{p.band} at {p.freq / 1e6:.2f} MHz: Zin {p.predicted_z:.2f} against {p.simulated_z:.2f} ohm, "
             f"S11 {p.predicted_s11_db:.3f} against {p.simulated_s11_db:.3f} dB" for p in points if not p.holds]
    if wrong:
        raise CheckError("step 2's network and ngspice disagree: " + "; ".join(wrong))


def equivalent_network(stage, board, bands, runs, corner="nominal"):
    """Zin and S11 at each band centre from Scry's model, beside an ngspice sp of the same network."""
    decks = {}
    for band, fc in enumerate(bands.centres):
        net = inputstage.network(stage, board.ls, fc, bands.q)
        for kind, ports in (("s11", board_lines(board, fc, bands.q, bands.rs)), ("zin", port_at_rfin(bands.rs))):
            decks[f"{corner}-{BAND_NAMES[band].lower()}-{kind}"] = "\n".join([
                f"scry {kind} of the step-2 network at {corner}, {BAND_NAMES[band]} centre",
                net.spice(), ports, f".sp lin 1 {fc:.9g} {fc:.9g}", ".end"]) + "\n"
    traces = spice.run_many(decks, Path(runs) / "network")

    points = []
    for band, fc in enumerate(bands.centres):
        name = BAND_NAMES[band].lower()
        net = inputstage.network(stage, board.ls, fc, bands.q)
        z_chip = complex(net.impedance("rfin", fc)[0])
        z_total = complex(boardlib.series_impedance(board, fc, fc, bands.q)) + z_chip
        predicted_s11 = float(boardlib.db(boardlib.reflection(z_total, bands.rs)))
        simulated_s11 = float(boardlib.db(sp_value(traces[f"{corner}-{name}-s11"], "S_1_1")))
        simulated_z = sp_value(traces[f"{corner}-{name}-zin"], "Z_1_1")
        points.append(Point(BAND_NAMES[band], fc, z_chip, simulated_z, predicted_s11, simulated_s11))
    return points


def worst_s11_exact(chip, board, bands):
    """Worst S11 (dB) of each band at each corner for exact part values."""
    table = {}
    for corner in chip.stages:
        row = []
        for band in (0, 1):
            z_board = boardlib.series_impedance(board, bands.freqs(band), bands.centres[band], bands.q)
            s11 = boardlib.db(boardlib.reflection(z_board + chip.impedance(corner, board.ls, band), bands.rs))
            row.append(float(np.max(s11)))
        table[corner] = tuple(row)
    return table


def block_subcircuit(netlist, block):
    """The block's .subckt from its xschem netlist."""
    text = read_text(netlist, CheckError)
    start = text.lower().find(f".subckt {block.lower()} ")
    end = text.lower().find(".ends", start)
    if start < 0 or end < 0:
        raise CheckError(f"{netlist} holds no .subckt {block}")
    return text[start:end] + ".ends\n"


def surroundings(sizes, fc, bands, pad_c, cload):
    """The block's supply, reference current, pads, Ls and output loads, as the testbenches have them."""
    w = 2 * math.pi * fc
    ls = sizes["board.ls"]
    return [
        "x1 rfin e1 outp outn iref vdd 0 gnss_lna",
        "VDD vdd 0 {vdd}",
        f"IREF vdd iref {sizes['board.iref']:.9g}",
        f"CPAD1 rfin 0 {pad_c:.9g}", "XDP1 vdd rfin 0 diodevdd_2kv", "XDN1 vdd rfin 0 diodevss_2kv",
        f"CPAD2 e1 0 {pad_c:.9g}", "XDP2 vdd e1 0 diodevdd_2kv", "XDN2 vdd e1 0 diodevss_2kv",
        f"LS e1 lsr {ls:.9g}", f"RLS lsr 0 {w * ls / bands.q:.9g}",
        f"CLP outp 0 {cload:.9g}", f"CLN outn 0 {cload:.9g}",
    ]


# the operating point that Q1 and M3 are measured at, by node and instance of the sparam testbench
BIAS_SAVES = {"x": "v(x1.x)", "e1": "v(e1)", "outn": "v(outn)", "ids": "@n.x1.xm3.nsg13_lv_nmos[ids]"}

# rounding of that operating point, so that the facts cache keys on it and not on its last digits
BIAS_DIGITS = {"q1_ic": 4, "q1_vce": 3, "cascode_vds": 3}


def bias_deck(header, bench, subcircuit):
    """The sparam testbench with the given block and an operating point in place of its control section."""
    deck = bench_deck(header, bench, subcircuit)
    control = re.compile(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?")
    if len(control.findall(deck)) != 1:
        raise CheckError(f"{bench} holds {len(control.findall(deck))} control sections, not one")
    return control.sub(lambda match: f".save {' '.join(BIAS_SAVES.values())}\n.op\n", deck)


def bias_of(traces, corner):
    """Q1's collector current and VCE, and M3's VDS, from the operating point of one corner."""
    values = {}
    for name, key in BIAS_SAVES.items():
        if key not in traces or not len(traces[key]):
            raise CheckError(f"the operating point at {corner} gives no {key}")
        values[name] = float(np.real(traces[key][0]))
        if not math.isfinite(values[name]):
            raise CheckError(f"the operating point at {corner} gives {key} = {values[name]}")
    found = {"q1_ic": values["ids"], "q1_vce": values["x"] - values["e1"], "cascode_vds": values["outn"] - values["x"]}
    for name, value in found.items():
        if not value > 0:
            raise CheckError(f"the operating point at {corner} gives {name} {value:.4g}, so Q1 and M3 are not biased")
    found["q1_ic"] = float(f"{found['q1_ic']:.{BIAS_DIGITS['q1_ic']}g}")
    for name in ("q1_vce", "cascode_vds"):
        found[name] = round(found[name], BIAS_DIGITS[name])
    return found


def schematic_bias(corners, netlist, bench, runs):
    """{corner name: Q1's collector current and VCE and M3's VDS} at the operating point of the sparam testbench
    on the schematic."""
    subcircuit = block_subcircuit(netlist, "gnss_lna")
    decks = {corner.name: bias_deck(spice.corner_header(corner), bench, subcircuit) for corner in corners}
    traces = spice.run_many(decks, Path(runs) / "bias")
    return {corner.name: bias_of(traces[corner.name], corner.name) for corner in corners}


def source_and_board(sizes, fc, bands):
    """A 1 V source behind rs and the board network, each part with its R for Q at fc, ending on rfin."""
    w = 2 * math.pi * fc
    return [
        "VIN src 0 dc 0 ac 1", f"RSRC src p1 {bands.rs:.9g}",
        f"Lres p1 lres {sizes['board.l1']:.9g}", f"Rlres lres n1 {w * sizes['board.l1'] / bands.q:.9g}",
        f"Cres p1 cres {sizes['board.c1']:.9g}", f"Rcres cres n1 {1 / (w * sizes['board.c1'] * bands.q):.9g}",
        f"Lser n1 lser {sizes['board.l2']:.9g}", f"Rlser lser rfin {w * sizes['board.l2'] / bands.q:.9g}",
    ]


def zin_deck(corner, header, subcircuit, sizes, fc, bands, pad_c, cload):
    """The schematic with its pads, Ls and loads, port 2's 2 Rs across the outputs as the sparam testbench's balun
    puts it, and a port on rfin at one frequency."""
    return "\n".join([
        f"scry zin of the schematic at {corner}, {fc / 1e6:.2f} MHz",
        header.rstrip("\n"), subcircuit.rstrip("\n"),
        *surroundings(sizes, fc, bands, pad_c, cload),
        f"RPORT2 outp outn {2 * bands.rs:.9g}",
        port_at_rfin(bands.rs),
        f".sp lin 1 {fc:.9g} {fc:.9g}", ".end"]) + "\n"


def with_block(text, subcircuit, block="gnss_lna"):
    """The testbench with its own copy of the block's .subckt swapped for the given one."""
    # xschem writes the testbench's copy from the drawn schematic, without the unit counts of the sizes
    pattern = re.compile(rf"(?ims)^\.subckt\s+{re.escape(block)}\s.*?^\.ends\b[^\n]*\n?")
    found = pattern.findall(text)
    if len(found) != 1:
        raise CheckError(f"the testbench holds {len(found)} copies of .subckt {block}, not one")
    return pattern.sub(lambda match: subcircuit.rstrip("\n") + "\n", text)


def bench_deck(header, bench, block):
    """A testbench deck with the corner's models and parameters after its title line, and the given block."""
    text = read_text(bench, CheckError)
    try:
        text = with_block(text, block)
    except CheckError as error:
        raise CheckError(f"{bench}: {error}") from None
    title, _, rest = text.partition("\n")
    return f"{title}\n{header}{rest}"


def schematic(spec, sizes, netlist, bench, bands, pad_c, runs):
    """The sparam testbench's figures and Zin at each band centre, on the schematic at every corner."""
    subcircuit = block_subcircuit(netlist, "gnss_lna")
    cload = spec.param("cload")
    decks = {}
    for corner in spec.corners:
        header = spice.corner_header(corner)
        decks[f"{corner.name}-sparam"] = bench_deck(header, bench, subcircuit)
        for band, fc in enumerate(bands.centres):
            decks[f"{corner.name}-{BAND_NAMES[band].lower()}-zin"] = zin_deck(corner.name, header, subcircuit, sizes, fc, bands, pad_c, cload)
    traces = spice.run_many(decks, Path(runs) / "schematic")

    results = {}
    for corner in spec.corners:
        figures = traces[f"{corner.name}-sparam"]
        for name in ("s11_l2_db", "s11_l1_db", "nf_l2_db", "nf_l1_db"):
            if name not in figures:
                raise CheckError(f"the sparam testbench printed no {name} at {corner.name}")
        results[corner.name] = {
            "s11_db": (figures["s11_l2_db"], figures["s11_l1_db"]),
            "nf_db": (figures["nf_l2_db"], figures["nf_l1_db"]),
            "zin": tuple(sp_value(traces[f"{corner.name}-{name.lower()}-zin"], "Z_1_1") for name in BAND_NAMES),
        }
    return results


@dataclass(frozen=True)
class SchematicRow:
    corner: str
    band: str
    model_s11_db: float
    simulated_s11_db: float
    model_z: complex
    simulated_z: complex
    nf_db: float

    @property
    def difference_db(self):
        return self.model_s11_db - self.simulated_s11_db

    @property
    def holds(self):
        return abs(self.difference_db) <= SCHEMATIC_S11_TOLERANCE_DB


def against_schematic(model, simulated):
    """The model's worst S11 and Zin beside the schematic's, at each corner the schematic was run at and each band."""
    rows = []
    for corner, values in simulated.items():
        if corner not in model:
            raise CheckError(f"the model has no corner {corner} to hold against the schematic")
        for band, name in enumerate(BAND_NAMES):
            try:
                figures = [float(model[corner]["s11_db"][band]), float(values["s11_db"][band]), float(values["nf_db"][band])]
                impedances = [complex(model[corner]["zin"][band]), complex(values["zin"][band])]
            except (KeyError, IndexError, TypeError, ValueError) as error:
                raise CheckError(f"the figures of {corner} in {name} are incomplete or garbled ({error!r})") from None
            if not all(math.isfinite(number) for number in figures + [part for z in impedances for part in (z.real, z.imag)]):
                raise CheckError(f"the figures of {corner} in {name} are not all finite numbers")
            rows.append(SchematicRow(corner, name, figures[0], figures[1], impedances[0], impedances[1], figures[2]))
    if not rows:
        raise CheckError("no corner of the schematic was held against the model")
    return rows


def without_feedforward(subcircuit):
    """The block with CF2 left out, so that Mf no longer reaches Q2's base."""
    lines = subcircuit.splitlines()
    kept = [line for line in lines if not line.upper().startswith("XCF2 ")]
    if len(kept) != len(lines) - 1:
        raise CheckError("the block netlist holds no single XCF2 to leave out")
    return "\n".join(kept) + "\n"


def estimated_against_simulated(spec, corner, sizes, netlist, bench, bands, pad_c, runs):
    """Gain (ac), NF (.noise, and the sparam testbench's sp) at each band centre of the schematic, with and
    without the feedforward, at one corner."""
    header = spice.corner_header(corner)
    subcircuit = block_subcircuit(netlist, "gnss_lna")
    decks = estimator_decks(corner.name, header, subcircuit, sizes, bands, pad_c, spec.param("cload"), bench)
    traces = spice.run_many(decks, Path(runs) / "estimates")
    kelvin = corner.temp + 273.15
    found = {}
    for name in ("with", "without"):
        sparam = traces[f"{corner.name}-{name}-sparam"]
        for band in (0, 1):
            label = BAND_NAMES[band].lower()
            ac = traces[f"{corner.name}-{name}-{label}-ac"]
            gain = abs(sp_value(ac, "v(outp)") - sp_value(ac, "v(outn)")) / 0.5
            printed = traces[f"{corner.name}-{name}-{label}-noise"]
            if "input_noise" not in printed:
                raise CheckError(f"the .noise run at {corner.name} printed no input_noise")
            factor = printed["input_noise"] ** 2 / (4 * BOLTZMANN * kelvin * bands.rs)
            nf_noise = 10 * math.log10(1 + (factor - 1) * kelvin / spec.param("t_ref"))
            nf_sp = sparam.get(f"nf_{label}_db")
            if nf_sp is None:
                raise CheckError(f"the sparam testbench printed no nf_{label}_db")
            found[(name, band)] = {"gain_db": 20 * math.log10(gain), "nf_noise_db": nf_noise, "nf_sp_worst_db": nf_sp}
    return found


def estimator_decks(corner, header, subcircuit, sizes, bands, pad_c, cload, bench):
    """ac and .noise decks at each band centre, and the sparam testbench, with and without the feedforward."""
    decks = {}
    for name, block in (("with", subcircuit), ("without", without_feedforward(subcircuit))):
        for band, fc in enumerate(bands.centres):
            common = [header.rstrip("\n"), block.rstrip("\n"), *surroundings(sizes, fc, bands, pad_c, cload),
                      *source_and_board(sizes, fc, bands)]
            label = BAND_NAMES[band].lower()
            decks[f"{corner}-{name}-{label}-ac"] = "\n".join(
                [f"scry gain of the schematic at {corner}, {name} feedforward, {fc / 1e6:.2f} MHz", *common,
                 ".save v(outp) v(outn)", f".ac lin 1 {fc:.9g} {fc:.9g}", ".end"]) + "\n"
            decks[f"{corner}-{name}-{label}-noise"] = "\n".join(
                [f"scry noise of the schematic at {corner}, {name} feedforward, {fc / 1e6:.2f} MHz", *common,
                 ".control", f"noise v(outp,outn) VIN lin 1 {fc:.9g} {fc:.9g}", "setplot noise1",
                 "let input_noise = inoise_spectrum", "print input_noise", ".endc", ".end"]) + "\n"
        decks[f"{corner}-{name}-sparam"] = bench_deck(header, bench, block)
    return decks
