"""Sizing report"""

import math
from pathlib import Path

import numpy as np

from . import balancecheck, check
from . import board as boardlib
from . import step2 as step2lib
from . import step5 as step5lib
from .check import BAND_NAMES, S11_TOLERANCE_DB, SCHEMATIC_S11_TOLERANCE_DB, Z_TOLERANCE


def _f(value, scale=1.0, digits=3):
    return f"{value * scale:.{digits}g}"


def _z(value):
    return f"{value.real:.1f} {'+' if value.imag >= 0 else '-'} j{abs(value.imag):.1f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def published_eq13(ct, f_low, f_high, pole):
    """L1 and L2 from Eq. 13 as printed, with CT alone as the capacitance to resonate and no Ls."""
    return boardlib.member(pole, f_low, f_high, 1 / (2 * math.pi * f_low * ct), 1 / (2 * math.pi * f_high * ct))


def plot(outcome, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    chip, bands, board = step2lib.Chip(outcome.stages, outcome.bands), outcome.bands, outcome.step2.chosen.board
    figure, axes = pyplot.subplots(figsize=(7, 4))
    for corner in outcome.stages:
        for band in (0, 1):
            freqs = np.linspace(bands.centres[band] - 120e6, bands.centres[band] + 120e6, 121)
            z = board_z = boardlib.series_impedance(board, freqs, bands.centres[band], bands.q)
            z = board_z + chip.impedance(corner, board.ls, band, freqs)
            axes.plot(freqs / 1e9, boardlib.db(boardlib.reflection(z, bands.rs)), color=f"C{list(outcome.stages).index(corner)}",
                      label=corner if band == 0 else None)
    for low, high in bands.edges:
        axes.axvspan(low / 1e9, high / 1e9, color="0.9")
    axes.axhline(outcome.spec.row("s11_l2").max, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("Step 2 model of S11, exact part values (band Q at each band centre)")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def _steps3to5(outcome):
    feedforward, design, bands = outcome.feedforward, outcome.design, outcome.bands
    nominal = design.nominal
    lines = ["## Steps 3 to 5: balance, load capacitor and feedforward", "",
             "Q2's base takes the signal along two paths: Cc from X, and Mf from Q1's base through RF and CF2. "
             "P is the part of |outn| that the feedforward alone gives at outp, with Cc loading both nodes. Step 3 "
             "sets Cc so that its path carries the remaining 1 - P (Eq. 3), from a balance derived with sympy from "
             "the node equations of X, Q2's base and Mf's drain, whose admittances are read from the block model "
             "with Cc and CF2 left out. The part of the feedforward in quadrature with the Cc path takes "
             "1 - sqrt(1 - q^2) off what Cc must carry. The published Eq. 5 is evaluated beside it with Q1's gm "
             "for gm1, M3's Cgs for Cgs3 and Q2's Cpi for Cgs2.", ""]
    rows = [[check_band(item.freq, bands), f"{item.p:.3f}", f"{item.in_phase:.3f}", _f(item.cc, 1e15, 4) + " fF",
             _f(item.published, 1e15, 3) + " fF"] for item in feedforward.balances]
    widths = design.steps3to5["widths"]
    lines += [f"Cc, CL and CF2 are drawn {widths[0]:g}, {widths[1]:g} and {widths[2]:g} um wide, and the steps set their "
              "lengths. Step 3 at the nominal corner, with the final CL and CF2:", "",
              table(["band", "P", "P in phase", "Cc, step 3", "Cc, published Eq. 5"], rows), "",
              f"Cc is drawn for the mean of the two bands, {feedforward.cc_length:g} um long. Eq. 5 as printed gives a "
              "negative Cc (design review finding 5).", ""]

    # step 4
    floor = outcome.spec.row("gain_l2").min + design.steps3to5["gain_margin_db"]
    lines += ["### Step 4: CL", "",
              "Section 2.3.1 adds CL to cut the share Cc / (Cgs2 + Cc) of Q1's noise that reaches the right-hand side. "
              "Re-derived for Q2's base with the balance held, that share is pinned: Q2 must carry as much signal "
              "whatever CL is, so Cc grows with CL and Q1's collector noise reaches Q2 in the same proportion as "
              "the signal. What CL still moves is X's impedance, Q1's Miller capacitance, the gain and the noise of "
              "the other devices. Step 4 therefore takes the CL with the least worst-case NF of the block model over "
              f"every corner and both band centres, with Cc re-balanced at each CL and the least gain kept at "
              f"{floor:g} dB or more.", ""]
    rows = [[f"{length:g}", f"{cc:g}", f"{nf:.3f}", f"{gain:.2f}", "chosen" if length == feedforward.cl_length else ""]
            for length, cc, nf, gain in feedforward.cl_scan]
    lines += [table(["CL length (um)", "Cc length (um)", "worst NF (dB)", "least gain (dB)", ""], rows), ""]

    # step 5
    lines += ["### Step 5: feedforward gain", "",
              "Q1's collector noise reaches Q2's base through Cc from X, and reaches Q1's base through Ls and CT with "
              "the opposite sign to the signal. Af, the voltage gain from Q1's base to Q2's base through Mf, RF and "
              "CF2, cancels it at Q2's base when Af = -v(b2) / v(b1) for that noise (the published Eq. 14 at Q2's "
              "base). A larger Af also brings more of Mf's own noise (Eq. 19), so step 5 searches CF2 up to the "
              "cancelling Af for the least worst-case NF.", ""]
    rows = [[check_band(item.freq, bands), f"{abs(item.af_cancel):.3f} at {np.degrees(np.angle(item.af_cancel)):.0f} deg",
             f"{abs(item.af):.3f} at {np.degrees(np.angle(item.af)):.0f} deg",
             f"{abs(np.degrees(np.angle(item.af / item.af_cancel))):.0f} deg", f"{(1 - item.residual) * 100:+.1f} %"]
            for item in feedforward.cancellations]
    lines += [table(["band", "Af that cancels", "Af of the design", "phase apart", "Q1 noise at Q2's base removed"], rows), "",
              "The feedforward reaches Q2's base through CF2 at a phase apart from the cancelling one, so even at the "
              "cancelling magnitude the sine of that angle of Q1's noise stays at Q2's base.", ""]
    rows = [[f"{length:g}", f"{cc:g}", f"{af:.3f}", f"{p:.3f}", f"{nf:.3f}", f"{gain:.2f}",
             "chosen" if length == feedforward.cf2_length else ""]
            for length, cc, nf, gain, af, p in feedforward.cf2_scan]
    lines += [f"The search ends at the first CF2 whose P, the larger of the two band centres', passes "
              f"{design.steps3to5['p_max']:g}, because a larger P leaves Cc too little of the balance to carry "
              "(design review finding 15).", "",
              table(["CF2 length (um)", "Cc length (um)", "Af", "P", "worst NF (dB)", "least gain (dB)", ""], rows), "",
              f"Steps 3 to 5 settled after {feedforward.iterations} passes.", ""]

    # estimates
    rows = []
    for corner, estimate in feedforward.estimates.items():
        without = feedforward.without_feedforward[corner]
        for band in (0, 1):
            rows.append([corner, check.BAND_NAMES[band], f"{estimate.gain_db[band]:.2f}", f"{estimate.nf_db[band]:.3f}",
                         f"{without.nf_db[band]:.3f}", f"{estimate.imbalance_db[band]:+.2f}"])
    lines += ["### Estimates of the block model, with the layout's net capacitances", "",
              "The published Eq. 20 sums channel and induced gate noise of MOSFETs, which the HBTs do not have, so "
              "the NF estimate is re-derived as the noise of the block model: the thermal noise of every resistor "
              "and loss, the shot noise of each HBT's base and collector currents and the channel noise of each "
              "sg13_lv_nmos at its operating point, each carried to the differential output. Gain is the "
              "differential output into cload over half the source EMF, and NF is referred to 290 K, at each band "
              "centre.", "",
              table(["corner", "band", "gain (dB)", "NF (dB)", "NF without feedforward (dB)", "outp over outn (dB)"], rows), ""]
    return lines


def check_band(freq, bands):
    return check.BAND_NAMES[list(bands.centres).index(freq)] if freq in bands.centres else f"{freq / 1e6:.1f} MHz"


def _against_ngspice(outcome, estimates, balances):
    lines = []
    if estimates is not None:
        lines += ["## Step 5's estimates against ngspice", "",
                  "The block model without the layout's net capacitances, against the schematic: gain from an ac run "
                  "(output over half the EMF), NF from a .noise run at the band centre (referred to 290 K as the "
                  "testbench does) and the sparam testbench's worst NF in the band. The published Eq. 21 is given "
                  "beside the gain.", ""]
        rows = []
        for corner, (model, simulated) in estimates.items():
            for name in ("with", "without"):
                for band in (0, 1):
                    figures = simulated[(name, band)]
                    rows.append([corner, name, check.BAND_NAMES[band], f"{model[name].gain_db[band]:.2f}",
                                 f"{figures['gain_db']:.2f}", f"{model[name].nf_db[band]:.3f}", f"{figures['nf_noise_db']:.3f}",
                                 f"{figures['nf_sp_worst_db']:.3f}"])
        lines += [table(["corner", "feedforward", "band", "gain model (dB)", "gain ac (dB)", "NF model (dB)",
                         "NF .noise (dB)", "NF sp, worst in band (dB)"], rows), ""]
        gains = [f"{check.BAND_NAMES[band]} {20 * math.log10(published_eq21_of(outcome, band)):.1f} dB" for band in (0, 1)]
        lines += [f"The published Eq. 21 gives {', '.join(gains)} at {outcome.design.nominal} with the same values.", ""]
    if balances is not None:
        lines += ["## Balance check", "",
                  "Cc swept on the schematic at the nominal corner, at the design's feedforward and at two more "
                  "feedforward points of the design file, one on either side of P = 0.5, and the Cc at which "
                  "|outp| = |outn| found at each band centre. Step 3 (on the block model without the layout's net "
                  f"capacitances) must find it within {balancecheck.TOLERANCE * 100:g} %.", ""]
        rows = [[item.point, item.band, f"{item.p:.2f}", _f(item.predicted, 1e15, 4), _f(item.simulated, 1e15, 4),
                 f"{item.error * 100:+.1f} %", "holds" if item.holds else "fails"] for item in balances]
        lines += [table(["feedforward", "band", "P", "Cc, step 3 (fF)", "Cc, schematic (fF)", "difference", "check"], rows), ""]
    return lines


def published_eq21_of(outcome, band):
    from .flow import block_values
    nominal = outcome.design.nominal
    values = block_values(outcome.design, outcome.sizes, outcome.facts[nominal], outcome.step1.cex_side,
                          outcome.spec.param("cload"), parasitics=False)
    return step5lib.published_eq21(values, outcome.step2.chosen.board, outcome.bands.centres[band], outcome.bands.rs)


def corner_names(spec):
    names = [corner.name for corner in spec.corners]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def write(outcome, points, halved, simulated, estimates, balances, command, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    first, second, bands, design = outcome.step1, outcome.step2, outcome.bands, outcome.design
    nominal = outcome.facts[design.nominal]
    board, source = second.chosen.board, second.source.board
    f_low, f_high = bands.centres
    lines = [f"# Scry sizing report: {design.block}", "",
             f"Written by `{command}`. Device facts are ngspice runs of the kit's models at the bias of the "
             f"design file, at the corners {corner_names(outcome.spec)} of {outcome.spec.path.name}; every figure "
             "below comes from that run.", ""]

    # device facts
    lines += ["## Device facts at bias", "",
              f"Q1 is {design.sizes['hbt']['q1_units']} units of npn13G2 Nx={design.sizes['hbt']['unit_nx']} at "
              f"{design.bias['q1_ic'] * 1e3:g} mA in all and VCE {design.bias['q1_vce']:g} V; the values are per unit. "
              "M3 is the cascode at Q1's current.", ""]
    rows = []
    for corner, values in outcome.facts.items():
        q1, m3 = values["q1"], values["m3"]
        rows.append([corner, _f(q1["gm"], 1e3), _f(q1["cbe"], 1e15), _f(q1["cpi"], 1e15), _f(q1["cmu"] + q1["cbx"], 1e15),
                     _f(q1["rb"]), _f(q1["re"]), _f(q1["ft_op"], 1e-9), _f(q1["ft"], 1e-9), _f(m3["gm"], 1e3),
                     _f(m3["cgs"], 1e15), _f(m3["cgd"], 1e15), _f(m3["gds"], 1e3), _f(values["esd"]["c"], 1e15),
                     _f(outcome.cmim[corner].area, 1e15)])
    lines += ["The operating point's cbe reads low at RF, so the model takes Cpi from the current gain h21 of the "
              f"emitter-grounded unit at {_f(design.step1['f_mid'], 1e-9, 4)} GHz; fT is given both ways.", "",
              table(["corner", "gm (mS)", "cbe op (fF)", "Cpi from h21 (fF)", "Cmu (fF)", "rb (ohm)", "re (ohm)",
                     "fT op (GHz)", "fT from h21 (GHz)", "M3 gm (mS)", "M3 Cgs (fF)", "M3 Cgd (fF)", "M3 gds (mS)",
                     "ESD pair (fF)", "cmim (fF/um2)"], rows), ""]

    # step 1
    lines += ["## Step 1: noise-optimal input capacitance", "",
              "The published Eq. 1 gives the noise-optimal width of a MOSFET at constrained power "
              "(Low-Noise Amplifiers, Eq. 9.11), and Eq. 2 its gate capacitance, which sets the target CT. "
              "Q1 is an HBT, so Cex makes up the difference between CT and Q1's own Cpi.", ""]
    rows = [
        ["f_mid", "design choice (published Section 2.1)", _f(first.f_mid, 1e-9, 4) + " GHz", ""],
        ["Cox", "3.9 e0 / tox of sg13_lv_nmos (PSP)", _f(first.cox, 1e3) + " fF/um2", ""],
        ["W", "1 / (3 w L Cox Rs)", _f(first.width, 1e6, 4) + " um", ""],
        ["CT optimum", "2/3 Cox W L", _f(first.ct_optimum, 1e15, 4) + " fF",
         f"PSP Cgs of the same device: {_f(outcome.reference['cgs'], 1e15, 4)} fF" if outcome.reference else ""],
        ["CT", f"{first.ct_scale:g} x CT optimum (design choice)", _f(first.ct, 1e15, 4) + " fF",
         f"{first.ct_scale:g} times the noise optimum"],
        ["Cpi of Q1", "from h21 at bias, all units", _f(first.cpi, 1e15, 4) + " fF",
         f"operating point cbe: {_f(design.sizes['hbt']['q1_units'] * nominal['q1']['cbe'], 1e15, 4)} fF"],
        ["Cex", "CT - Cpi", _f(first.cex, 1e15, 4) + " fF",
         f"drawn {first.cex_side:g} x {first.cex_side:g} um: {_f(first.cex_drawn, 1e15, 4)} fF (cap_cmim at {design.nominal})"],
    ]
    lines += [table(["quantity", "equation", "value", "simulated or note"], rows), ""]

    # step 2
    published = published_eq13(first.ct, f_low, f_high, source.pole)
    lines += ["## Step 2: dual-band input network", "",
              "The board is a parallel L1, C1 resonator in series with L2 (published Eq. 13). For each resonator "
              "pole between the bands, L1 and L2 cancel the chip's reactance at both band centres, and Ls is set so "
              f"that the real input resistance, rb, re and every Q = {bands.q:g} loss counted, averages {bands.rs:g} ohm "
              f"over the two centres at {design.nominal}. The chip is modelled with its pads, ESD pair, Cin, the "
              "bias resistor, Cmu into the cascode's source, Mf's gate and the layout's net capacitances. Each member "
              "is rounded to its purchasable neighbours, and a board holds only where S11 stays at or under "
              f"{bands.s11_max[0]:.1f} dB (the row's limit less the design margin) at every band point, every corner "
              "and every tolerance extreme. The least-loss board that holds is chosen.", ""]
    from .flow import stage_parasitics
    ground, couplings = stage_parasitics(design)
    rows = [[node, _f(value, 1e15, 4)] for node, value in ground.items()]
    rows += [[f"{first} to {second}", _f(value, 1e15, 4)] for first, second, value in couplings]
    lines += [f"The layout's net capacitances come from {design.parasitics_path}, which `make parasitics` writes from "
              "the extraction of the current layout. The input stage puts a coupling between two of its nodes in place, "
              "and takes one to a net that it leaves out (the outputs, Q2's collector, Mf's drain, the feedforward "
              "node) to ground at its own node:", "",
              table(["node or pair", "capacitance (fF)"], rows), ""]
    rows = []
    for item in second.members[::max(1, len(second.members) // 12)]:
        b = item.board
        rows.append([_f(b.pole, 1e-9, 4), _f(b.l1, 1e9), _f(b.c1, 1e12), _f(b.l2, 1e9), _f(b.ls, 1e9), f"{item.loss_db:.2f}"])
    lines += ["Members of the family (every few poles):", "",
              table(["pole (GHz)", "L1 (nH)", "C1 (pF)", "L2 (nH)", "Ls (nH)", "loss (dB)"], rows), ""]

    worst = second.chosen.worst_s11_db
    places = second.chosen.worst_place
    rows = [
        ["L1", f"{_f(source.l1, 1e9, 4)} nH", f"{_f(board.l1, 1e9, 4)} nH", f"+/-{_f(design.parts.tolerance(board.l1), 1e9)} nH", f"{_f(published[0], 1e9, 4)} nH"],
        ["C1", f"{_f(source.c1, 1e12, 4)} pF", f"{_f(board.c1, 1e12, 4)} pF", f"+/-{_f(design.capacitors.tolerance(board.c1), 1e12)} pF", f"{_f(published[1], 1e12, 4)} pF"],
        ["L2", f"{_f(source.l2, 1e9, 4)} nH", f"{_f(board.l2, 1e9, 4)} nH", f"+/-{_f(design.parts.tolerance(board.l2), 1e9)} nH", f"{_f(published[2], 1e9, 4)} nH"],
        ["Ls", f"{_f(source.ls, 1e9, 4)} nH", f"{_f(board.ls, 1e9, 4)} nH", f"+/-{_f(design.parts.tolerance(board.ls), 1e9)} nH", "not in Eq. 13"],
    ]
    lines += [f"Chosen board: {second.holding} of {second.tried} purchasable boards hold. The published Eq. 13 "
              f"column resonates CT = {_f(first.ct, 1e15, 4)} fF alone at the same pole, with no pads, Cmu or Ls.", "",
              table(["part", "family member", "purchasable", "tolerance", "published Eq. 13"], rows), "",
              f"Loss of the network: {second.chosen.loss_db:.2f} dB at the worse band centre. Worst S11 with the "
              f"tolerances: {worst[0]:.2f} dB in L2 ({places[0][0]}, {places[0][1] / 1e6:.2f} MHz) and "
              f"{worst[1]:.2f} dB in L1 ({places[1][0]}, {places[1][1] / 1e6:.2f} MHz).", "",
              f"![S11 of the step 2 model]({design.block}_s11.png)", ""]

    # second simulation of the same network
    lines += ["### The model against an ngspice sp of the same network", "",
              f"The network of the model, written as R, L, C and a VCCS, simulated by ngspice (sp) at {design.nominal}. "
              f"The check fails beyond {Z_TOLERANCE * 100:g} % in Zin or {S11_TOLERANCE_DB:g} dB in S11.", ""]
    rows = [[p.band, _f(p.freq, 1e-6, 6), _z(p.predicted_z), _z(p.simulated_z), f"{p.z_error * 100:.3f} %",
             f"{p.predicted_s11_db:.3f}", f"{p.simulated_s11_db:.3f}", "holds" if p.holds else "fails"] for p in points]
    lines += [table(["band", "MHz", "Zin model (ohm)", "Zin ngspice (ohm)", "difference", "S11 model (dB)",
                     "S11 ngspice (dB)", "check"], rows), ""]

    # halved Ls
    lines += ["### Prediction for the planted fault halved_ls", "",
              f"Worst S11 of the model with exact part values, with Ls = {_f(board.ls, 1e9)} nH and with half of it.", ""]
    rows = [[corner, f"{values[0][0]:.2f}", f"{values[1][0]:.2f}", f"{values[0][1]:.2f}", f"{values[1][1]:.2f}"]
            for corner, values in halved.items()]
    lines += [table(["corner", "L2, Ls (dB)", "L2, Ls / 2 (dB)", "L1, Ls (dB)", "L1, Ls / 2 (dB)"], rows), ""]

    # schematic
    lines += ["## Step 2 against the schematic", ""]
    if simulated is None:
        lines += ["The schematic was not simulated in this run (no netlist was given).", ""]
    else:
        lines += ["The sparam testbench and a port on rfin, run on the block's schematic at every corner. The model "
                  "column leaves out the layout's net capacitances, which the schematic does not have, so it predicts "
                  "the schematic; the board was sized with them. A row is flagged where the worst S11 of the model "
                  f"and the schematic differ by more than {SCHEMATIC_S11_TOLERANCE_DB:g} dB; the flag does not stop "
                  "the run.", ""]
        rows = [[row.corner, row.band, f"{row.model_s11_db:.2f}", f"{row.simulated_s11_db:.2f}", f"{row.difference_db:+.2f}",
                 _z(row.model_z), _z(row.simulated_z), f"{row.nf_db:.2f}",
                 "holds" if row.holds else f"over {SCHEMATIC_S11_TOLERANCE_DB:g} dB"]
                for row in check.against_schematic(outcome.schematic_model, simulated)]
        lines += [table(["corner", "band", "worst S11 model (dB)", "worst S11 schematic (dB)", "difference (dB)",
                         "Zin model (ohm)", "Zin schematic (ohm)", "NF schematic (dB)", "check"], rows), ""]
    lines += _steps3to5(outcome)
    lines += _against_ngspice(outcome, estimates, balances)
    path.write_text("\n".join(lines))
    plot(outcome, path.parent / f"{design.block}_s11.png")
    return path
