"""Step 2's impedances against the schematic"""

import dataclasses
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import check, cli, flow, inputstage, spice
from .network import Network, NetworkError
from .sizes import load as load_sizes

# nodes of the block that the probes reach, added to its ports
INNER = ("b1", "x", "gf")

# the emitter short of the probes that take Ls away, the same in the model and in ngspice
SHORT = 1e-3


class ImpedanceError(Exception):
    pass


@dataclass(frozen=True)
class Probe:
    """One node to drive, with the block's instances, the bench's elements and the model's elements left out.

    Block instances are named without their unit suffix (XCIN stands for XCIN1 to XCIN4, XQ1 for XQ1[0] to
    XQ1[3]); model elements by kind and name as scry.inputstage writes them.
    """
    name: str
    node: str
    block: tuple = ()
    bench: tuple = ()
    model: tuple = ()
    short_emitter: bool = False


LS_AND_PAD = ("LS", "RLS", "CPAD2", "XDP2", "XDN2")
Q1 = ("Rb", "Cpi", "Rpi", "Re", "Cmu", "Cbx", "Gm")

PROBES = (
    Probe("rfin", "rfin"),
    Probe("rfin without its pad and ESD pair", "rfin", bench=("CPAD1", "XDP1", "XDN1"), model=("Crfin",)),
    Probe("b1 without Cin", "b1", block=("XCIN",), model=("Cin",)),
    Probe("b1 with Q1 and the bias resistor only", "b1", block=("XCIN", "XCEX", "XCF1"), model=("Cin", "Cex", "Cf1")),
    Probe("b1 with Q1 only, e1 shorted", "b1", block=("XCIN", "XCEX", "XCF1"), bench=LS_AND_PAD,
          model=("Cin", "Cex", "Cf1", "Ls", "Rls", "Ce1"), short_emitter=True),
    Probe("b1 without Cin and Q1", "b1", block=("XCIN", "XQ1"), model=("Cin", *Q1)),
    Probe("e1", "e1"),
    Probe("X", "x"),
    Probe("Mf's gate without CF1", "gf", block=("XCF1",), model=("Cf1",)),
)


def exposed(subcircuit, block="gnss_lna"):
    """The block's .subckt with the inner nodes of INNER added to its ports."""
    pattern = re.compile(rf"(?im)^(\.subckt\s+{re.escape(block)}\s[^\n]*)$")
    found = pattern.findall(subcircuit)
    if len(found) != 1:
        raise ImpedanceError(f"the block netlist holds {len(found)} .subckt lines of {block}, not one")
    header = found[0].rstrip()
    ports = header.split()[2:]
    if any(node in ports for node in INNER):
        raise ImpedanceError(f"the block already has a port named {', '.join(node for node in INNER if node in ports)}")
    return pattern.sub(lambda match: " ".join([header, *INNER]), subcircuit)


def without_instances(subcircuit, names):
    """The subcircuit without every instance named by one of names, with or without a unit suffix."""
    lines = subcircuit.splitlines()
    kept = lines
    for name in names:
        pattern = re.compile(rf"(?i)^{re.escape(name)}(\d+|\[\d+\])?$")
        remaining = [line for line in kept if not (line.split() and pattern.match(line.split()[0]))]
        if len(remaining) == len(kept):
            raise ImpedanceError(f"the block netlist holds no instance {name} to leave out")
        kept = remaining
    return "\n".join(kept) + "\n"


def bench_lines(sizes, fc, bands, pad_c, cload):
    """The sparam testbench's surroundings of the block, with its output port as a resistor between the outputs.

    The testbench's ideal balun puts port 2's 2 Rs across outp and outn, and its port 1 holds rfin at 0 V through
    the board; a 1 H inductor stands in for that DC path, with no effect at the band centres.
    """
    lines = check.surroundings(sizes, fc, bands, pad_c, cload)
    lines[0] = " ".join(["x1 rfin e1 outp outn iref vdd 0", *INNER, "gnss_lna"])
    return lines + [f"RPORT2 outp outn {2 * bands.rs:.9g}", "LHOLD rfin 0 1"]


def probe_deck(probe, corner, header, subcircuit, sizes, fc, bands, pad_c, cload):
    """ngspice deck driving one ampere into the probe's node at fc."""
    block = without_instances(subcircuit, probe.block) if probe.block else subcircuit
    lines = bench_lines(sizes, fc, bands, pad_c, cload)
    for name in probe.bench:
        remaining = [line for line in lines if line.split()[0].upper() != name.upper()]
        if len(remaining) == len(lines):
            raise ImpedanceError(f"probe {probe.name}: the bench has no element {name} to leave out")
        lines = remaining
    if probe.short_emitter:
        lines.append(f"RSHORT e1 0 {SHORT:g}")
    return "\n".join([
        f"scry impedance at {probe.node} ({probe.name}) at {corner}, {fc / 1e6:.2f} MHz",
        header.rstrip("\n"), block.rstrip("\n"), *lines,
        f"IPROBE 0 {probe.node} dc 0 ac 1", f".save v({probe.node})",
        f".ac lin 1 {fc:.9g} {fc:.9g}", ".end"]) + "\n"


def model_network(stage, probe, ls, fc, q):
    """The step-2 network with the probe's elements left out."""
    net = inputstage.network(stage, ls, fc, q)
    names = {element.kind + element.name for element in net.elements}
    unknown = [name for name in probe.model if name not in names]
    if unknown:
        raise ImpedanceError(f"probe {probe.name}: the model has no element {', '.join(unknown)}")
    net.elements = [element for element in net.elements if element.kind + element.name not in probe.model]
    if probe.short_emitter:
        net.add("R", "short", "e1", "0", SHORT)
    return net


def model_impedance(stage, probe, ls, fc, q):
    try:
        return complex(model_network(stage, probe, ls, fc, q).impedance(probe.node, fc)[0])
    except NetworkError as error:
        raise ImpedanceError(f"probe {probe.name}: {error}") from None


def simulated_impedance(traces, node):
    """V(node) of a run that drove one ampere into it."""
    key = f"v({node})"
    if key not in traces or not len(traces[key]):
        raise ImpedanceError(f"the run gives no {key}")
    value = complex(traces[key][0])
    if not np.isfinite(value.real) or not np.isfinite(value.imag):
        raise ImpedanceError(f"the run gives {key} = {value}")
    return value


def unit_decks(corner, header, nx, vbe, vce, fc):
    """Two decks of one npn13G2 unit, emitter grounded, driven at the base and at the collector."""
    decks = {}
    for port in ("b", "c"):
        decks[port] = "\n".join([
            f"scry y parameters of npn13G2 Nx={nx}, drive on {port}, at {corner}, {fc / 1e6:.2f} MHz",
            header.rstrip("\n"), f"XQ c b 0 0 npn13G2 Nx={nx}",
            f"Vc c 0 dc {vce:.9g} ac {int(port == 'c')}", f"Vb b 0 dc {vbe:.9g} ac {int(port == 'b')}",
            ".save i(vb) i(vc)", f".ac lin 1 {fc:.9g} {fc:.9g}", ".end"]) + "\n"
    return decks


def simulated_y(base_run, collector_run):
    """The emitter-grounded Y matrix from the source currents of the two runs (one volt on one port each)."""
    columns = []
    for run in (base_run, collector_run):
        for name in ("i(vb)", "i(vc)"):
            if name not in run or not len(run[name]):
                raise ImpedanceError(f"the unit's run gives no {name}")
        # a source's current flows into its plus node, so the device draws the negative of it
        columns.append([-complex(run["i(vb)"][0]), -complex(run["i(vc)"][0])])
    return np.array(columns).T


def model_y(unit, fc):
    """The emitter-grounded Y matrix of one unit as the model splits it, from its facts."""
    net = Network()
    net.add("R", "b", "b", "bi", unit["rb"])
    net.add("C", "pi", "bi", "ei", unit["cpi"])
    net.add("R", "pi", "bi", "ei", 1 / unit["gpi"])
    net.add("R", "e", "ei", "0", unit["re"])
    net.add("C", "mu", "bi", "c", unit["cmu"])
    net.add("C", "bx", "b", "c", unit["cbx"])
    net.add("C", "cs", "c", "0", unit["ccs"])
    net.add("G", "m", "c", "ei", unit["gm"], ("bi", "ei"))
    _, index, inverse = net.inverse(fc)
    ports = [index["b"], index["c"]]
    return np.linalg.inv(inverse[0][np.ix_(ports, ports)])


@dataclass(frozen=True)
class Row:
    corner: str
    band: str
    probe: str
    model: complex
    simulated: complex

    @property
    def difference(self):
        return self.model - self.simulated


def _complex(value, digits):
    sign = "-" if value.imag < 0 else "+"
    return f"{value.real:.{digits}f} {sign} j{abs(value.imag):.{digits}f}"


def rst_table(header, rows):
    """A reStructuredText simple table."""
    if any(len(row) != len(header) for row in rows):
        raise ImpedanceError("a row of the table has another number of cells than its header")
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def impedance_table(rows):
    return rst_table(["corner", "band", "node", "model (ohm)", "ngspice (ohm)", "model - ngspice (ohm)"],
                     [[row.corner, row.band, row.probe, _complex(row.model, 1), _complex(row.simulated, 1),
                       _complex(row.difference, 2)] for row in rows])


def unit_table(units):
    rows = []
    for (corner, band), (model, simulated) in units.items():
        for (i, j), name in np.ndenumerate(np.array([["y11", "y12"], ["y21", "y22"]])):
            rows.append([corner, band, name, _complex(model[i, j] * 1e3, 4), _complex(simulated[i, j] * 1e3, 4)])
    return rst_table(["corner", "band", "parameter", "model (mS)", "ngspice (mS)"], rows)


def bias_table(bias, measured):
    """Q1's collector current and VCE on the schematic beside those its facts were measured at, and the heating
    of one unit."""
    rows = []
    for corner, (ic, vce, heating) in bias.items():
        if corner not in measured:
            raise ImpedanceError(f"the facts have no Q1 at {corner}")
        rows.append([corner, f"{ic * 1e3:.4f}", f"{measured[corner][0] * 1e3:.4f}", f"{vce:.3f}", f"{measured[corner][1]:.3f}",
                     f"{heating:.2f}"])
    return rst_table(["corner", "Q1 IC, schematic (mA)", "Q1 IC, facts (mA)", "Q1 VCE, schematic (V)", "Q1 VCE, facts (V)",
                      "Q1 unit's own heating (K)"], rows)


def study(spec_path, design_path, sizes_path, netlist, facts_path, runs, corners=None, jobs=None):
    """Model and ngspice impedances of every probe at both band centres, the Y parameters of one Q1 unit, and
    Q1's collector current, its VCE and the heating of one of its units on the schematic beside the bias of the
    facts, at each of the given corners."""
    spec, design, bands = flow.prepare(spec_path, design_path)
    chosen = [corner for corner in spec.corners if corners is None or corner.name in corners]
    missing = sorted(set(corners or ()) - {corner.name for corner in spec.corners})
    if missing or not chosen:
        raise ImpedanceError(f"{spec.path} has no corner {', '.join(missing) or 'at all'}")
    flat = load_sizes(sizes_path)
    cli.netlist_matches(netlist, flat)
    sizes = flow.nested(flat)
    subcircuit = exposed(check.block_subcircuit(netlist, design.block), design.block)
    found, _ = flow.measured_facts(spec, design, sizes, facts_path, runs, cli.bias_files(netlist))

    # the schematic has no layout parasitics, so neither has the model it is held against
    bare = flow.designlib.bare(design)
    pad_c, cload, ls = design.step2["pad_c"], spec.param("cload"), flat["board.ls"]
    decks, expected = {}, {}
    for corner in chosen:
        header = spice.corner_header(corner)
        stage = flow.stage(bare, sizes, found[corner.name], flat["cmim.cex.w"], cload, bands.rs)
        unit = found[corner.name]["q1"]
        for band, fc in enumerate(bands.centres):
            label = check.BAND_NAMES[band]
            for number, probe in enumerate(PROBES):
                key = f"{corner.name}-{label}-{number}"
                decks[key] = probe_deck(probe, corner.name, header, subcircuit, flat, fc, bands, pad_c, cload)
                expected[key] = (corner.name, label, probe, model_impedance(stage, probe, ls, fc, bands.q))
            for port, deck in unit_decks(corner.name, header, sizes["hbt"]["unit_nx"], unit["vbe"], unit["vce"], fc).items():
                decks[f"{corner.name}-{label}-unit-{port}"] = deck
        decks[f"{corner.name}-op"] = "\n".join([
            f"scry operating point of the schematic at {corner.name}", header.rstrip("\n"), subcircuit.rstrip("\n"),
            *bench_lines(flat, bands.centres[0], bands, pad_c, cload), f".save v(x) v(e1) v(x1.xq1[0].t) {check.BIAS_SAVES['ids']}", ".op",
            ".end"]) + "\n"
    flow.progress(f"impedances: {len(decks)} runs at {len(chosen)} corners")
    traces = spice.run_many(decks, Path(runs) / "impedances", jobs)

    rows = [Row(corner, label, probe.name, model, simulated_impedance(traces[key], probe.node))
            for key, (corner, label, probe, model) in expected.items()]
    units, bias = {}, {}
    for corner in chosen:
        for band, fc in enumerate(bands.centres):
            label = check.BAND_NAMES[band]
            simulated = simulated_y(traces[f"{corner.name}-{label}-unit-b"], traces[f"{corner.name}-{label}-unit-c"])
            units[(corner.name, label)] = (model_y(found[corner.name]["q1"], fc), simulated)
        op = traces[f"{corner.name}-op"]
        bias[corner.name] = (float(np.real(op[check.BIAS_SAVES["ids"]][0])), float(np.real(op["v(x)"][0] - op["v(e1)"][0])),
                             float(np.real(op["v(x1.xq1[0].t)"][0])))
    units1 = sizes["hbt"]["q1_units"]
    measured = {corner.name: (found[corner.name]["q1"]["ic"] * units1, found[corner.name]["q1"]["vce"]) for corner in chosen}
    return rows, units, bias, measured


def main(argv=None):
    parser = cli.study_parser("python -m scry.impedances",
                              "Hold step 2's input-stage model against ngspice on the schematic, node by node.")
    parser.add_argument("--corners", nargs="+", help="corners to run (default: every corner of the limits file)")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: the free cores)")
    args = parser.parse_args(argv)
    sizes, facts, runs = cli.study_paths(args)
    try:
        rows, units, bias, measured = study(args.spec, args.design, sizes, args.netlist, facts, runs, args.corners, args.jobs)
    except (ImpedanceError, check.CheckError, flow.speclib.SpecError, flow.designlib.DesignError, flow.SizesError,
            flow.factslib.FactsError, spice.SpiceError, NetworkError, OSError) as error:
        print(f"scry.impedances: {error}", file=sys.stderr)
        return 1
    print(impedance_table(rows), end="\n\n")
    print(unit_table(units), end="\n\n")
    print(bias_table(bias, measured))
    return 0


if __name__ == "__main__":
    sys.exit(main())
