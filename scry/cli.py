"""Scry command line"""

import argparse
import re
import shlex
import sys
from pathlib import Path

from . import balancecheck, check, flow, outputs, report
from . import facts as factslib
from .balancecheck import BalanceError
from .block import BlockError
from .board import BoardError
from .check import CheckError
from .design import DesignError
from .facts import FactsError
from .network import NetworkError
from .outputs import OutputsError, Refused
from .sizes import SizesError, read_text
from .spec import SpecError
from .spice import SpiceError
from .step1 import Step1Error
from .step2 import Step2Error
from .step3 import Step3Error
from .step5 import Step5Error

ERRORS = (BalanceError, BlockError, BoardError, CheckError, DesignError, FactsError, NetworkError, OutputsError, Refused,
          SizesError, SpecError, SpiceError, Step1Error, Step2Error, Step3Error, Step5Error, OSError)

# board values as the testbench deck gives them, against the sizes file
BENCH_PARAMETERS = {"ls_h": "board.ls", "l1_h": "board.l1", "c1_f": "board.c1", "l2_h": "board.l2", "iref_a": "board.iref"}


# the corner at which the block's NF binds, where the estimates are held against ngspice beside the nominal one
NOISE_CORNER = "slow_hot"

# the sized cap_cmim units of the block netlist, against the sizes file
NETLIST_CAPACITORS = {"XCEX": "cmim.cex", "XCC": "cmim.cc", "XCL": "cmim.cl", "XCF2": "cmim.cf2"}



def study_parser(prog, description):
    """A parser with the arguments that every study of a block's schematic takes."""
    return add_study_arguments(argparse.ArgumentParser(prog=prog, description=description))


def add_study_arguments(parser):
    parser.add_argument("spec", help="the locked limits file")
    parser.add_argument("design", help="the design file")
    parser.add_argument("--netlist", required=True, help="the block's netlist")
    parser.add_argument("--sizes", help="the sizes of that netlist (default: beside the design file)")
    parser.add_argument("--facts", help="the device facts cache (default: facts.json beside the design file)")
    parser.add_argument("--runs", help="folder of the ngspice runs (default: build/scry/BLOCK/runs)")
    return parser


def bias_files(netlist, bench=None):
    """The block netlist and the sparam testbench whose operating point Q1 and M3 are measured at, the testbench
    by default the tb_sparam.spice that was netlisted beside the block."""
    return Path(netlist), Path(bench) if bench else Path(netlist).with_name("tb_sparam.spice")


def study_paths(args):
    """The sizes, facts and runs folder of a study, with their defaults beside the design file."""
    folder = Path(args.design).parent
    return (args.sizes or folder / "sizes.toml", args.facts or folder / "facts.json",
            args.runs or f"build/scry/{folder.name}/runs")


def netlist_matches(netlist, sizes):
    """Raise CheckError where the block netlist was written from other sizes of the sized capacitors."""
    text = read_text(netlist, CheckError)
    for name, key in NETLIST_CAPACITORS.items():
        for field in ("w", "l"):
            found = re.search(rf"(?im)^{name}\s.*\b{field}=([0-9.eE+-]+)", text)
            if not found:
                raise CheckError(f"{netlist} has no {name} with {field}")
            wanted = sizes[f"{key}.{field}"]
            if abs(float(found[1]) - wanted * 1e-6) > 1e-6 * wanted * 1e-6:
                raise CheckError(f"{netlist} has {name} {field}={float(found[1]) * 1e6:g} um, the sizes {wanted:g} um: "
                                 "netlist it again from the new sizes")


def bench_matches(bench, sizes):
    """Raise CheckError where a testbench deck was netlisted from other board values than the sizes."""
    text = read_text(bench, CheckError)
    for name, key in BENCH_PARAMETERS.items():
        found = re.search(rf"\b{name}=([0-9.eE+-]+)", text)
        if not found:
            raise CheckError(f"{bench} sets no {name}")
        if abs(float(found[1]) - sizes[key]) > 1e-6 * abs(sizes[key]):
            raise CheckError(f"{bench} has {name}={found[1]}, the sizes {sizes[key]:g}: netlist it again from the new sizes")


def size(args):
    design_folder = Path(args.design).parent
    block = design_folder.name
    sizes_path = Path(args.sizes or design_folder / "sizes.toml")
    facts_path = Path(args.facts or design_folder / "facts.json")
    runs = Path(args.runs or f"build/scry/{block}/runs")
    report_path = Path(args.report or f"build/scry/{block}/report.md")
    refused_folder = Path(args.refused or f"build/scry/{block}/refused")
    targets = outputs.Files(sizes_path, facts_path, report_path)

    # check every input before the first run or write
    spec, design, bands = flow.prepare(args.spec, args.design)
    if args.netlist:
        if NOISE_CORNER not in [corner.name for corner in spec.corners]:
            raise SpecError(f"{spec.path}: no corner {NOISE_CORNER}, at which the estimates are held against the schematic")
        if not spec.param("t_ref") > 0:
            raise SpecError(f"{spec.path}: parameter t_ref is {spec.param('t_ref')!r}, not a positive temperature")
        check.block_subcircuit(args.netlist, design.block)
        check.bench_deck("", args.bench, "")
    bias = None
    if args.netlist:
        bias = bias_files(args.bias or args.netlist, None if args.bias else args.bench)
    elif args.bias:
        bias = bias_files(args.bias)
    if bias:
        check.block_subcircuit(bias[0], design.block)
        check.bench_deck("", bias[1], "")
    flow.may_write_sizes(sizes_path, spec)
    factslib.Cache(facts_path, spec.corners)

    # Write into a staging folder, so that a sizing that a check refuses leaves the block's files alone.
    staged = outputs.stage(targets, runs / "staged")

    # steps 1 and 2
    outcome = flow.size(spec, design, bands, staged.facts, runs, bias)
    flow.write_sizes(outcome, staged.sizes)

    # second simulation of the same network
    nominal = outcome.design.nominal
    points = check.equivalent_network(outcome.stages[nominal], outcome.step2.chosen.board, outcome.bands, runs, nominal)
    for point in points:
        flow.progress(f"check {point.band}: Zin {point.predicted_z:.2f} against {point.simulated_z:.2f} ohm from ngspice, "
                      f"S11 {point.predicted_s11_db:.3f} against {point.simulated_s11_db:.3f} dB")

    # the halved-Ls fault
    chip = flow.step2lib.Chip(outcome.stages, outcome.bands)
    board = outcome.step2.chosen.board
    whole = check.worst_s11_exact(chip, board, outcome.bands)
    half = check.worst_s11_exact(chip, board.scaled(ls=0.5), outcome.bands)
    halved = {corner: (whole[corner], half[corner]) for corner in whole}

    # the schematic
    simulated = estimates = balances = None
    if args.netlist:
        flat = flow.load_sizes(staged.sizes)
        bench_matches(args.bench, flat)
        netlist_matches(args.netlist, flat)
        outcome.schematic_model = flow.schematic_model(outcome)
        flow.progress(f"simulating the schematic {args.netlist} at {len(outcome.spec.corners)} corners")
        simulated = check.schematic(outcome.spec, flat, args.netlist, args.bench, outcome.bands,
                                    outcome.design.step2["pad_c"], runs)
        for row in check.against_schematic(outcome.schematic_model, simulated):
            if not row.holds:
                flow.progress(f"step 2 against the schematic: worst S11 at {row.corner} in {row.band} differs by "
                              f"{row.difference_db:+.2f} dB, over {check.SCHEMATIC_S11_TOLERANCE_DB:g} dB (flagged in the report)")
        estimates = {}
        for corner in (outcome.design.nominal, NOISE_CORNER):
            estimates[corner] = (flow.estimates_without_parasitics(outcome, corner),
                                 check.estimated_against_simulated(outcome.spec, outcome.spec.corner(corner), flat, args.netlist,
                                                                   args.bench, outcome.bands, outcome.design.step2["pad_c"], runs))
        balances = flow.balance_check(args.spec, args.design, staged.sizes, args.netlist, staged.facts, runs, args.bench)

    command = "scry " + " ".join(shlex.quote(word) for word in sys.argv[1:]) if args.command_line is None else args.command_line
    report.write(outcome, points, halved, simulated, estimates, balances, command, staged.report)

    # put the files in place, or aside where a check refuses them
    reason = None
    try:
        check.judge(points)
        if balances is not None:
            balancecheck.judge(balances)
    except (CheckError, BalanceError) as error:
        reason = str(error)
    if reason is None:
        written = outputs.install(staged, targets, design.block)
        for path in written.all:
            flow.progress(f"wrote {path}")
    else:
        written = outputs.refuse(staged, refused_folder, design.block)
    if args.summary:
        table = outputs.summary(outcome, points, balances, "accepted" if reason is None else "refused", written)
        flow.progress(f"wrote {outputs.write_summary(args.summary, table)}")
    if reason is not None:
        raise Refused(outputs.refusal_message(reason, targets, written))
    return 0


def balance(args):
    design_folder = Path(args.design).parent
    block = design_folder.name
    results = flow.balance_check(args.spec, args.design, args.sizes or design_folder / "sizes.toml", args.netlist,
                                 args.facts or design_folder / "facts.json", args.runs or f"build/scry/{block}/runs")
    for item in results:
        flow.progress(f"balance {item.point} (P {item.p:.2f}) {item.band}: step 3 {item.predicted * 1e15:.1f} fF, "
                      f"schematic {item.simulated * 1e15:.1f} fF, {item.error * 100:+.1f} %")
    balancecheck.judge(results)
    flow.progress(f"balance check holds at {len(results)} points within {balancecheck.TOLERANCE * 100:g} %")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scry", description="Size the dual-band GNSS LNA from its specification.")
    commands = parser.add_subparsers(dest="command", required=True)
    sizer = commands.add_parser("size", help="steps 1 and 2: write the sizes file and the report")
    sizer.add_argument("spec", help="the locked limits file")
    sizer.add_argument("design", help="the design file, beside which sizes.toml and facts.json are kept")
    sizer.add_argument("--sizes", help="write the sizes here (default: beside the design file)")
    sizer.add_argument("--facts", help="the device facts cache (default: facts.json beside the design file)")
    sizer.add_argument("--runs", help="folder of the ngspice runs (default: build/scry/BLOCK/runs)")
    sizer.add_argument("--report", help="the Markdown report (default: build/scry/BLOCK/report.md)")
    sizer.add_argument("--netlist", help="the block's netlist, to simulate the schematic against the model")
    sizer.add_argument("--bench", help="the sparam testbench deck that goes with the netlist")
    sizer.add_argument("--bias", help="a block netlist, with tb_sparam.spice beside it, whose operating point Q1 and M3 "
                                      "are measured at (default: --netlist and --bench; without either, the design file's bias)")
    sizer.add_argument("--refused", help="where sizes that a check refuses are kept (default: build/scry/BLOCK/refused)")
    sizer.add_argument("--summary", help="write the result and the model's predictions for the schematic here, as JSON")
    sizer.add_argument("--command-line", help=argparse.SUPPRESS)
    add_study_arguments(commands.add_parser("balance", help="step 3's Cc against a sweep of Cc on the schematic"))
    args = parser.parse_args(argv)
    if args.command == "size" and bool(args.netlist) != bool(args.bench):
        parser.error("--netlist and --bench go together")
    try:
        return balance(args) if args.command == "balance" else size(args)
    except ERRORS as error:
        # a balance check that can't run fails under the check's own name
        prefix = "" if args.command != "balance" or str(error).startswith("balance check") else "balance check: "
        print(f"scry: {prefix}{error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
