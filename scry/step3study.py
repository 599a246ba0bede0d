"""Step 3's reduced model against ngspice"""

import cmath
import dataclasses
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import balancecheck, check, flow, spice, step3
from .check import BAND_NAMES
from . import cli
from .cli import ERRORS

# the reduced model's nodes: X, Q2's base and Mf's drain
PORTS = ("x", "b2", "df")
OUTPUTS = ("outp", "outn")

# instances that the reduced model leaves out of the block
LEFT_OUT = ("XCC", "XCF2", "XRF")


class StudyError(Exception):
    pass


def _name(line):
    words = line.split()
    return words[0].upper() if words else ""


def instance_line(subcircuit, name):
    found = [line for line in subcircuit.splitlines() if _name(line) == name.upper()]
    if len(found) != 1:
        raise StudyError(f"the block netlist holds {len(found)} instances named {name}, not one")
    return found[0]


def without(subcircuit, names=LEFT_OUT):
    """The block's .subckt with exactly one instance of each name left out."""
    for name in names:
        instance_line(subcircuit, name)
    left_out = {name.upper() for name in names}
    return "\n".join(line for line in subcircuit.splitlines() if _name(line) not in left_out) + "\n"


def with_drive(subcircuit, node):
    """The .subckt with 1 A of AC driven from ground into one of its nodes."""
    body = subcircuit.split("\n", 1)[-1]
    if not re.search(rf"(?m)[ \t]{re.escape(node)}([ \t]|$)", body):
        raise StudyError(f"the block netlist has no node {node}")
    head, found, tail = subcircuit.rpartition(".ends")
    if not found:
        raise StudyError("the block netlist has no .ends")
    return f"{head}IDRIVE 0 {node} dc 0 ac 1\n{found}{tail}"


def saved():
    names = [f"v(x1.{node})" for node in PORTS] + [f"v({node})" for node in OUTPUTS]
    return ".save " + " ".join(names)


def block_decks(subcircuit, header, sizes, bands, pad_c, cload):
    """{(band, drive): deck} of the block without Cc and the feedforward branch, driven from the source or at a port."""
    reduced = without(subcircuit)
    decks = {}
    for band, fc in enumerate(bands.centres):
        source = check.source_and_board(sizes, fc, bands)
        quiet = [line.replace("ac 1", "ac 0") if line.startswith("VIN ") else line for line in source]
        for drive in ("source", *PORTS):
            block = reduced if drive == "source" else with_drive(reduced, drive)
            decks[(band, drive)] = "\n".join([
                f"scry step 3 study, {drive} drive, {fc / 1e6:.2f} MHz",
                header.rstrip("\n"), block.rstrip("\n"),
                *check.surroundings(sizes, fc, bands, pad_c, cload),
                *(source if drive == "source" else quiet),
                saved(), f".ac lin 1 {fc:.9g} {fc:.9g}", ".end"]) + "\n"
    return decks


def branch_decks(point, subcircuit, header, bands):
    """{(band, end): deck} of RF and CF2 alone at a feedforward point, driven at one end with the other held."""
    resistor = balancecheck.set_instance(instance_line(subcircuit, "XRF"), "XRF", w=balancecheck._um(point.rf_w),
                                         l=balancecheck._um(point.rf_l))
    capacitor = balancecheck.set_instance(instance_line(subcircuit, "XCF2"), "XCF2", w=balancecheck._um(point.cf2),
                                          l=balancecheck._um(point.cf2))
    decks = {}
    for band, fc in enumerate(bands.centres):
        for end, other in (("df", "b2"), ("b2", "df")):
            decks[(band, end)] = "\n".join([
                f"scry step 3 study, {point.name} feedforward branch driven at {end}, {fc / 1e6:.2f} MHz",
                header.rstrip("\n"), resistor, capacitor, "VSS vss 0 0",
                f"VDRIVE {end} 0 dc 0 ac 1", f"VHOLD {other} 0 dc 0 ac 0",
                ".save i(vdrive) i(vhold)", f".ac lin 1 {fc:.9g} {fc:.9g}", ".end"]) + "\n"
    return decks


def _value(traces, name):
    try:
        value = check.sp_value(traces, name)
    except check.CheckError as error:
        raise StudyError(str(error)) from None
    if not cmath.isfinite(value):
        raise StudyError(f"the ngspice run gives {value} for {name}")
    return value


def port_voltages(traces):
    """[v(x), v(b2), v(df)] and {output: v} of one run."""
    return (np.array([_value(traces, f"v(x1.{node})") for node in PORTS]),
            {node: _value(traces, f"v({node})") for node in OUTPUTS})


@dataclass(frozen=True)
class Branch:
    """RF and CF2 as a pi: the series admittance and the shunts at Mf's drain and Q2's base."""
    series: complex
    at_drain: complex
    at_base: complex


def branch(from_drain, from_base):
    """The pi of RF and CF2 from its two runs (1 V at one end, the other end held at 0 V)."""
    y11, y21 = -_value(from_drain, "i(vdrive)"), -_value(from_drain, "i(vhold)")
    y22, y12 = -_value(from_base, "i(vdrive)"), -_value(from_base, "i(vhold)")
    if y21 == 0 or y12 == 0:
        raise StudyError("the feedforward branch passes no current from one end to the other")
    return Branch(-y21, y11 + y21, y22 + y12)


@dataclass(frozen=True)
class Ports:
    """The block without Cc and the feedforward branch, as ngspice gives it at one frequency.

    impedance[i, j] is v(port i) for 1 A into port j, open is v(port) from the source, and to_outp and to_outn
    are v(outp) / v(b2) for a drive at b2 and v(outn) / v(x) for a drive at X.
    """
    freq: float
    impedance: np.ndarray
    open: np.ndarray
    to_outp: complex
    to_outn: complex


def ports(freq, runs):
    """Ports from the runs {drive: traces} of the source and of a drive at each port."""
    missing = [drive for drive in ("source", *PORTS) if drive not in runs]
    if missing:
        raise StudyError(f"no run with a drive at {', '.join(missing)}")
    impedance = np.zeros((len(PORTS), len(PORTS)), dtype=complex)
    outputs = {}
    for column, node in enumerate(PORTS):
        impedance[:, column], outputs[node] = port_voltages(runs[node])
    if not np.all(np.isfinite(impedance)) or abs(np.linalg.det(impedance)) == 0:
        raise StudyError("the ports' impedance matrix is singular")
    open_voltages, _ = port_voltages(runs["source"])
    b2, x = PORTS.index("b2"), PORTS.index("x")
    if impedance[b2, b2] == 0 or impedance[x, x] == 0:
        raise StudyError("a drive at X or Q2's base gives no voltage there")
    return Ports(freq, impedance, open_voltages, outputs["b2"]["outp"] / impedance[b2, b2],
                 outputs["x"]["outn"] / impedance[x, x])


def measured_node(found, feedforward):
    """step3.Node of the reduced model from what ngspice gives, as step3.reduced defines each part.

    Each port's admittance is the inverse of its driving-point impedance, and Q1's and Mf's currents are
    those that give the open voltages at X and at Mf's drain through them.
    """
    x, b2, df = (PORTS.index(node) for node in ("x", "b2", "df"))
    yx, yb, yd = (1 / found.impedance[index, index] for index in (x, b2, df))
    if found.open[x] == 0:
        raise StudyError("the source gives no voltage at X")
    jf = (found.open[df] * yd) / (found.open[x] * yx)
    return step3.Node(found.freq, complex(yx), complex(yb + feedforward.at_base), complex(feedforward.series),
                      complex(yd + feedforward.at_drain), complex(jf), complex(found.to_outp), complex(found.to_outn))


QUANTITIES = (("yx", "Yx", "mS"), ("yb", "Yb", "mS"), ("yd", "Yd", "mS"), ("jf", "jf", ""), ("to_outp", "to_outp", ""),
              ("to_outn", "to_outn", ""))
PARTS = ("yx", "yb", "yf", "yd", "jf", "to_outp", "to_outn")


def difference(model, simulated):
    """|model - ngspice| / |ngspice|."""
    if simulated == 0:
        raise StudyError("ngspice gives zero for a quantity the model is held against")
    return abs(model - simulated) / abs(simulated)


def shown(value, unit):
    if unit == "mS":
        value = value * 1e3
        return f"{value.real:.4g} {'+' if value.imag >= 0 else '-'} j{abs(value.imag):.4g} mS"
    return f"{abs(value):.4g} at {math.degrees(cmath.phase(value)):.1f} deg"


def table(header, rows):
    """An RST simple table."""
    cells = [header] + rows
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def study(setting, runs, workers=2):
    """The model's and ngspice's parts of the reduced model at every check point and band, and the Cc each gives."""
    bands, header = setting.bands, spice.corner_header(setting.corner)
    decks = {f"block-{BAND_NAMES[band].lower()}-{drive}": deck for (band, drive), deck in
             block_decks(setting.subcircuit, header, setting.sizes, bands, setting.design.step2["pad_c"],
                         setting.spec.param("cload")).items()}
    for point in setting.points:
        decks.update({f"branch-{point.name}-{BAND_NAMES[band].lower()}-{end}": deck
                      for (band, end), deck in branch_decks(point, setting.subcircuit, header, bands).items()})
    traces = spice.run_many(decks, Path(runs) / "step3study", workers)
    simulated = balancecheck.sweep(setting.points, setting.subcircuit, header, setting.sizes, bands,
                                   setting.design.step2["pad_c"], setting.spec.param("cload"), setting.cmim, runs, workers)

    results = []
    for band, fc in enumerate(bands.centres):
        label = BAND_NAMES[band].lower()
        found = ports(fc, {drive: traces[f"block-{label}-{drive}"] for drive in ("source", *PORTS)})
        for point in setting.points:
            pi = branch(traces[f"branch-{point.name}-{label}-df"], traces[f"branch-{point.name}-{label}-b2"])
            model = step3.reduced(setting.values[point.name], setting.board, fc, bands.q, bands.rs, setting.kelvin)
            measured = measured_node(found, pi)
            results.append({"point": point.name, "band": BAND_NAMES[band], "model": model, "ngspice": measured, "branch": pi,
                            "cc_model": step3.settle(model)[2], "cc_ngspice": step3.settle(measured)[2],
                            "cc_swapped": swapped(model, measured), "cc_schematic": simulated[(point.name, band)]})
    return results


def swapped(model, measured):
    """{part: Cc of step 3 with that one part taken from ngspice and the rest from the model}."""
    found = {}
    for name in PARTS:
        try:
            found[name] = step3.settle(dataclasses.replace(model, **{name: getattr(measured, name)}))[2]
        except step3.Step3Error as error:
            raise StudyError(f"step 3 with ngspice's {name}: {error}") from None
    return found


def tables(results):
    """RST tables of the comparison."""
    design = [item for item in results if item["point"] == results[0]["point"]]
    rows = []
    for name, label, unit in QUANTITIES:
        for item in design:
            model, simulated = getattr(item["model"], name), getattr(item["ngspice"], name)
            rows.append([label, item["band"], shown(model, unit), shown(simulated, unit), f"{difference(model, simulated) * 100:.1f} %"])
    nodes = table(["part", "band", "model", "ngspice", "apart"], rows)

    rows = []
    for item in results:
        model, simulated = item["model"].yf, item["ngspice"].yf
        rows.append([item["point"], item["band"], shown(model, "mS"), shown(simulated, "mS"),
                     f"{difference(model, simulated) * 100:.1f} %", shown(item["branch"].at_drain, "mS"),
                     shown(item["branch"].at_base, "mS")])
    feedforward = table(["feedforward", "band", "Yf model", "Yf ngspice", "apart", "shunt at df", "shunt at b2"], rows)

    rows = [[item["point"], item["band"], f"{item['cc_model'] * 1e15:.1f}", f"{item['cc_ngspice'] * 1e15:.1f}",
             f"{item['cc_schematic'] * 1e15:.1f}", f"{(item['cc_model'] / item['cc_schematic'] - 1) * 100:+.1f} %",
             f"{(item['cc_ngspice'] / item['cc_schematic'] - 1) * 100:+.1f} %"] for item in results]
    balance = table(["feedforward", "band", "Cc model (fF)", "Cc ngspice parts (fF)", "Cc schematic (fF)", "model",
                     "ngspice parts"], rows)

    rows = [[item["point"], item["band"]] + [f"{(item['cc_swapped'][name] / item['cc_schematic'] - 1) * 100:+.1f} %"
                                             for name in PARTS] for item in results]
    labels = dict((name, label) for name, label, _ in QUANTITIES)
    parts = table(["feedforward", "band"] + [labels.get(name, "Yf") for name in PARTS], rows)
    return "\n\n".join([nodes, feedforward, balance, parts]) + "\n"


def main(argv=None):
    parser = cli.study_parser("python -m scry.step3study",
                              "Hold each part of step 3's reduced model against ngspice on the schematic.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    sizes, facts, runs = cli.study_paths(args)
    try:
        setting = flow.balance_setting(args.spec, args.design, sizes, args.netlist, facts, runs)
        flow.progress(f"step 3 study at {setting.corner.name}: {len(setting.points)} feedforward points, "
                      f"{len(setting.bands.centres)} bands")
        results = study(setting, runs, args.jobs)
        print(tables(results), end="")
    except (StudyError, *ERRORS) as error:
        print(f"scry.step3study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
