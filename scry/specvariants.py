"""Specification variants sized by Scry"""

import argparse
import csv
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import cli
from . import sizes as sizeslib
from . import spec as speclib
from . import variants as variantslib
from .check import CheckError
from .sizes import SizesError

OUTPUT = Path("build/spec_variants")
DESIGN = "blocks/gnss_lna/design.toml"
BLOCK_FILES = ("blocks/gnss_lna/sizes.toml", "blocks/gnss_lna/facts.json")
NETLISTS = ("build/gnss_lna/gnss_lna.spice", "build/gnss_lna/tb_sparam.spice", "build/gnss_lna/tb_gain.spice",
            "build/gnss_lna/tb_noise.spice")
BENCHES = ("sparam", "gain", "noise")
CONFIG = "signoff/spec_variant.toml"
SUMMARY = "build/spec_variant/summary.json"
VALUES = "build/signoff/gnss_lna.sim.sparam+gain+noise/spec/values.csv"
RUN_FOLDERS = ("build/scry/gnss_lna/runs-first", "build/scry/gnss_lna/runs")
SIM_FOLDER = "build/signoff/gnss_lna.sim.sparam+gain+noise/spec"

# a prediction may differ from the testbench by this much
LIMIT_DB = 1.5

# the rows that hold each figure, by quantity and band, with the figure that each row must name
ROWS = {("s11", 0): ("s11_l2", "sparam.s11_l2_db"), ("s11", 1): ("s11_l1", "sparam.s11_l1_db"),
        ("gain", 0): ("gain_l2", "gain.av_l2_db"), ("gain", 1): ("gain_l1", "gain.av_l1_db"),
        ("nf", 0): ("nf_l2", "sparam.nf_l2_db"), ("nf", 1): ("nf_l1", "sparam.nf_l1_db")}
QUANTITIES = ("s11", "gain", "nf")
BAND_NAMES = ("L2", "L1")

# the band and board parameters that a variant may change, and those the benches must read
BANDS = {"l2": ("f_l2_lo", "f_l2", "f_l2_hi", ("ip3_l2_f1", "ip3_l2_f2")),
         "l1": ("f_l1_lo", "f_l1", "f_l1_hi", ("ip3_l1_f1", "ip3_l1_f2"))}
BOARD = ("q_offchip", "cload")
WATCHED = ("f_l2_lo", "f_l2", "f_l2_hi", "f_l1_lo", "f_l1", "f_l1_hi", "q_offchip", "cload", "rsource")
ENTRY_FIELDS = {"name", "about", "l2_move", "l1_move", "q_offchip", "cload"}
ERROR_LINES = 3


class SpecVariantsError(Exception):
    pass


# the family

@dataclass(frozen=True)
class Variant:
    name: str
    about: str
    moves: dict = field(default_factory=dict)    # band: fraction
    board: dict = field(default_factory=dict)    # parameter: value
    limits: Path | None = None

    @property
    def baseline(self):
        return not self.moves and not self.board


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecVariantsError(f"{where} must be a finite number, not {value!r}")
    return float(value)


def load(path):
    """The family file: its base limits file and every variant, each checked; any fault raises SpecVariantsError."""
    path = Path(path)
    table = sizeslib.read_table(path, SpecVariantsError)
    if unknown := sorted(set(table) - {"base", "baseline", "variant"}):
        raise SpecVariantsError(f"{path}: unknown key {', '.join(unknown)}")
    if not isinstance(table.get("base"), str):
        raise SpecVariantsError(f"{path}: base must name the limits file that the variants change")
    entries = table.get("variant")
    if not isinstance(entries, list) or not entries:
        raise SpecVariantsError(f"{path}: no [[variant]] entries")

    variants = []
    if "baseline" in table:
        if not isinstance(table["baseline"], str) or not re.fullmatch(r"[a-z0-9_]+", table["baseline"]):
            raise SpecVariantsError(f"{path}: baseline must be a name of lower-case letters, digits and underscores")
        variants.append(Variant(table["baseline"], "the base limits file as it is", limits=Path(table["base"])))
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict):
            raise SpecVariantsError(f"{path}: variant {number} must be a [[variant]] table")
        where = f"{path}: variant {entry.get('name', number)!s}"

        # check the name and fields
        if unknown := sorted(set(entry) - ENTRY_FIELDS):
            raise SpecVariantsError(f"{where}: unknown field {', '.join(unknown)}")
        name = entry.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"[a-z0-9_]+", name):
            raise SpecVariantsError(f"{where}: the name must be lower-case letters, digits and underscores")
        if name in {variant.name for variant in variants}:
            raise SpecVariantsError(f"{where}: the name is used twice")
        if not isinstance(entry.get("about"), str) or not entry["about"]:
            raise SpecVariantsError(f"{where}: about must say what the variant changes")

        # read the changes
        moves = {}
        for band in BANDS:
            if f"{band}_move" in entry:
                moves[band] = _number(entry[f"{band}_move"], f"{where}: {band}_move")
                if not -0.5 < moves[band] < 0.5 or moves[band] == 0:
                    raise SpecVariantsError(f"{where}: {band}_move is a fraction of the band's centre, "
                                            f"not 0 and within 0.5, not {moves[band]!r}")
        board = {}
        for key in BOARD:
            if key in entry:
                board[key] = _number(entry[key], f"{where}: {key}")
                if not board[key] > 0:
                    raise SpecVariantsError(f"{where}: {key} must be positive, not {board[key]!r}")
        if not moves and not board:
            raise SpecVariantsError(f"{where}: changes nothing; give l2_move, l1_move, q_offchip or cload")
        variants.append(Variant(name, entry["about"], moves, board, path.parent / f"{name}.limits.toml"))
    return Path(table["base"]), variants


def _mhz(value):
    return f"{round(value / 1e6, 6)!r}e6"


def _femto(value):
    return f"{round(value * 1e15, 6):g}e-15"


def changed_params(params, variant):
    """The corner parameters that a variant sets, as {name: value}."""
    found = {}
    for band, fraction in variant.moves.items():
        low, centre, high, tones = BANDS[band]
        moved = round(params[centre] * (1 + fraction), -3)
        shift = moved - params[centre]
        found[centre] = moved
        found[low] = round(params[low] + shift)
        found[high] = round(params[high] + shift)
        for tone in tones:
            found[tone] = round(params[tone] + shift)
    found.update(variant.board)
    return found


def changed_names(variant):
    """The corner parameters that a variant sets."""
    names = []
    for band in variant.moves:
        low, centre, high, tones = BANDS[band]
        names += [low, centre, high, *tones]
    return sorted(names + list(variant.board))


def spelled(name, value):
    if name.startswith("f_") or name.startswith("ip3_l"):
        return _mhz(value)
    if name == "cload":
        return _femto(value)
    return f"{value:g}"


def header(variant, family, base, changes):
    words = ", ".join(f"{name} {spelled(name, value)}" for name, value in sorted(changes.items()))
    text = (f"Written by `python -m scry.specvariants write` from {family} and {base}; do not edit. "
            f"It sets {words} in every corner. Every other line is the base file's, and the rows' descriptions "
            "name the base file's bands.")
    lines = [f"# Concurrent dual-band GNSS LNA specification, variant {variant.name}: {variant.about}", "#"]
    lines += ["# " + line for line in textwrap.wrap(text, 100, break_on_hyphens=False)]
    return "\n".join(lines)


def variant_text(base_text, variant, family, base):
    """The base limits file with the variant's parameters set in every corner."""
    table = tomllib.loads(base_text)
    first = table["corner"][0]["params"]
    changes = changed_params(first, variant)
    lines = base_text.splitlines(keepends=True)
    if not lines or not lines[0].startswith("#"):
        raise SpecVariantsError(f"{base} does not begin with a title line")
    text = header(variant, family, base, changes) + "\n" + "".join(lines[1:])
    for name, value in changes.items():
        text, count = re.subn(rf"(\b{name} = )[^,}}\n]+", lambda match: match[1] + spelled(name, value), text)
        if count != len(table["corner"]):
            raise SpecVariantsError(f"{base}: {name} is set {count} times, not once in each of {len(table['corner'])} corners")
    check_variant(tomllib.loads(base_text), tomllib.loads(text), changes, variant.name)
    return text


def check_variant(base, found, changes, name):
    """Raise where a variant's table differs from the base's other than in the parameters it sets."""
    for key in set(base) | set(found):
        if key == "corner":
            continue
        if base.get(key) != found.get(key):
            raise SpecVariantsError(f"variant {name}: {key} differs from the base file")
    if len(base["corner"]) != len(found["corner"]):
        raise SpecVariantsError(f"variant {name}: the corners differ from the base file")
    for old, new in zip(base["corner"], found["corner"]):
        if {key: value for key, value in old.items() if key != "params"} != {key: value for key, value in new.items() if key != "params"}:
            raise SpecVariantsError(f"variant {name}: corner {old.get('name')} differs from the base file other than in params")
        wanted = dict(old["params"], **changes)
        if set(new["params"]) != set(wanted) or any(not math.isclose(new["params"][key], wanted[key], rel_tol=1e-12)
                                                    for key in wanted):
            raise SpecVariantsError(f"variant {name}: corner {old.get('name')} params are not the base's with {sorted(changes)} set")


def write(family):
    """Write every variant's limits file beside the family file; returns the paths."""
    base, variants = load(family)
    base_text = sizeslib.read_text(base, SpecVariantsError)
    written = []
    for variant in variants:
        if variant.baseline:
            continue
        variant.limits.write_text(variant_text(base_text, variant, family, base))
        written.append(variant.limits)
    return written


def stale(family):
    """The variants whose limits file differs from what the family file and the base file give now."""
    base, variants = load(family)
    base_text = sizeslib.read_text(base, SpecVariantsError)
    found = []
    for variant in variants:
        if variant.baseline:
            continue
        try:
            text = variant.limits.read_text()
        except OSError:
            text = None
        if text != variant_text(base_text, variant, family, base):
            found.append(variant.name)
    return found


# collecting

def read_summary(path):
    """Scry's summary of one sizing; a missing or garbled file raises SpecVariantsError."""
    try:
        table = json.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise SpecVariantsError(f"{path}: no such file, so scry size wrote no summary") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SpecVariantsError(f"{path}: garbled summary ({error})") from None
    if not isinstance(table, dict) or table.get("generator") != "scry size":
        raise SpecVariantsError(f"{path} is not a summary written by scry size")
    for key in ("corners", "boards", "predicted", "verdict", "files", "balance"):
        if key not in table:
            raise SpecVariantsError(f"{path}: the summary has no {key}")
    for corner in table["corners"]:
        for quantity in QUANTITIES:
            values = table["predicted"].get(corner, {}).get(f"{quantity}_db")
            if not (isinstance(values, list) and len(values) == 2 and all(_finite(value) for value in values)):
                raise SpecVariantsError(f"{path}: no two finite {quantity} predictions at {corner}")
    return table


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_values(path):
    """{(row, corner): value} of the sign-off's values.csv; a missing or garbled file raises SpecVariantsError."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SpecVariantsError(f"{path}: no such file, so the testbenches gave no figures") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpecVariantsError(f"{path}: cannot be read ({error})") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise SpecVariantsError(f"{path}: garbled, the first line is not row,where,value,...")
    found = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) < 3:
            raise SpecVariantsError(f"{path}: line {number} is garbled")
        try:
            value = float(row[2])
        except ValueError:
            raise SpecVariantsError(f"{path}: line {number} gives {row[2]!r}, not a number") from None
        if not math.isfinite(value):
            raise SpecVariantsError(f"{path}: line {number} gives {row[2]}, not a finite number")
        found[(row[0], row[1])] = value
    return found


@dataclass(frozen=True)
class Comparison:
    corner: str
    band: int
    quantity: str
    predicted: float
    simulated: float

    @property
    def difference(self):
        return self.predicted - self.simulated

    @property
    def holds(self):
        return abs(self.difference) <= LIMIT_DB

    def describe(self):
        return (f"{self.quantity} {BAND_NAMES[self.band]} at {self.corner}: Scry {self.predicted:.2f} dB, "
                f"testbench {self.simulated:.2f} dB ({self.difference:+.2f} dB)")


def compare(predicted, values, corners, spec=None):
    """Scry's predictions against the testbenches' figures at every corner and band."""
    if spec is not None:
        for (quantity, band), (row, figure) in ROWS.items():
            if spec.row(row).figure != figure:
                raise SpecVariantsError(f"{spec.path}: row {row} is {spec.row(row).figure}, not {figure}")
    found = []
    for corner in corners:
        for quantity in QUANTITIES:
            for band in (0, 1):
                row = ROWS[(quantity, band)][0]
                if (row, corner) not in values:
                    raise SpecVariantsError(f"the testbenches gave no {row} at {corner}")
                found.append(Comparison(corner, band, quantity, predicted[corner][f"{quantity}_db"][band], values[(row, corner)]))
    return found


def worst(comparisons, quantity=None):
    """The comparison with the largest difference either way, of one quantity or of all; None if there is none."""
    chosen = [item for item in comparisons if quantity is None or item.quantity == quantity]
    return max(chosen, key=lambda item: abs(item.difference), default=None)


def misses(comparisons):
    """Every comparison past the limit, the largest difference first."""
    return sorted((item for item in comparisons if not item.holds), key=lambda item: -abs(item.difference))


# what the benches see

PARAM_LINE = re.compile(r"(?im)^\.param\s+(.*)$")


def _definitions(text):
    """{name: [values as written]} of every .param assignment in a deck."""
    found = {}
    for line in PARAM_LINE.findall(text):
        for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", line):
            found.setdefault(name.lower(), []).append(value)
    return found


def deck_problems(text, params, changed, where):
    """Where a testbench deck, as the sign-off ran it, does not see the corner's parameters.

    Every .param of a watched name must give the corner's value, and every parameter that the variant
    changes must be read, by a line that is no .param or by the value of a .param.
    """
    problems = []
    definitions = _definitions(text)
    body = "\n".join([line for line in text.splitlines() if not line.lower().startswith((".param", "*"))]
                     + [value for values in definitions.values() for value in values])
    for name in WATCHED:
        given = definitions.get(name, [])
        if name not in params:
            problems.append(f"{where}: the corner has no parameter {name}")
            continue
        if not given:
            problems.append(f"{where}: no .param {name}")
            continue
        for value in given:
            try:
                number = float(value)
            except ValueError:
                problems.append(f"{where}: .param {name}={value} is not the corner's {params[name]:g}")
                continue
            if not math.isclose(number, params[name], rel_tol=1e-9):
                problems.append(f"{where}: .param {name}={value}, not the corner's {params[name]:g}")
    for name in changed:
        if name in WATCHED and not re.search(rf"\b{name}\b", body, re.I):
            problems.append(f"{where}: the deck never reads {name}")
    return problems


def bench_problems(folder, corners, changed, flat):
    """Every place where the sign-off's runs of the benches did not see the variant's parameters or sizes."""
    problems = []
    folder = Path(folder)
    for bench in BENCHES:
        for corner in corners:
            run = folder / bench / corner.name
            deck = run / "run.sp"
            try:
                text = deck.read_text(encoding="utf-8")
            except OSError as error:
                problems.append(f"{deck}: cannot be read ({error.strerror or error})")
                continue
            # noise reads no band edges, so an edge that it does not read is no fault
            reads = [name for name in changed if not (bench == "noise" and name.endswith(("_lo", "_hi")))]
            problems += deck_problems(text, corner.params, reads, f"{bench} at {corner.name}")
            try:
                cli.bench_matches(deck, flat)
                cli.netlist_matches(run / "cells.spice", flat)
            except CheckError as error:
                problems.append(f"{bench} at {corner.name}: {error}")
    return problems


# one variant

@dataclass
class Outcome:
    variant: Variant
    stage: str = ""
    error: str = ""
    boards: str = ""
    balance: str = "not run"
    balance_holds: bool | None = None
    comparisons: list = field(default_factory=list)
    bench_problems: list = field(default_factory=list)
    runs: int = 0
    seconds: float = 0.0

    @property
    def missed(self):
        """Every miss of the variant as a phrase, the sizing's own first."""
        found = []
        if self.error:
            found.append(f"{self.stage}: {self.error}")
        if self.balance_holds is False:
            found.append(f"balance check: {self.balance}")
        found += [f"prediction off by more than {LIMIT_DB:g} dB: {item.describe()}" for item in misses(self.comparisons)]
        found += [f"bench: {problem}" for problem in self.bench_problems]
        return found


def balance_text(balance):
    if balance is None:
        return "not run", None
    points = balance["points"]
    if not points:
        return "no point", False
    worst_point = max(points, key=lambda item: abs(item["error"]))
    text = f"{worst_point['point']} {worst_point['band']} {worst_point['error'] * 100:+.1f} %"
    return ("holds, worst " if balance["holds"] else "refused, worst ") + text, bool(balance["holds"])


def _run(command, folder, log, cpu=None):
    """Run a command in a variant's folder into its log, held to one CPU where one is given; its exit status."""
    command = [str(word) for word in command]
    if cpu is not None:
        command = ["taskset", "-c", str(cpu), *command]

    # Drop the outer make's flags so that the copy's make does not look for a job server it cannot reach.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(log, "w") as output:
        try:
            return subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, env=environment).returncode
        except OSError as error:
            output.write(f"{command[0]}: {error}\n")
            return 127


def _first_error(log):
    """What went wrong, from a log: the last line of Scry's, which holds its message, or else the first error."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError:
        return f"{log} was not written"
    scry = [line.strip() for line in text.splitlines() if line.startswith("scry: ")]
    if scry:
        return scry[-1][:600]
    return (variantslib.first_errors(text) or ["no message"])[0][:600]


def count_runs(folder):
    """The ngspice runs that a variant's folder holds: Scry's decks and the sign-off's."""
    folder = Path(folder)
    found = sum(len(list((folder / runs).rglob("run.net"))) for runs in RUN_FOLDERS)
    return found + len(list((folder / SIM_FOLDER).rglob("run.sp")))


def config_text(limits):
    return "\n".join([
        "# gnss_lna testbenches at a specification variant, written by scry.specvariants",
        f'include = "{limits}"',
        'name = "gnss_lna"', "",
        "[[cell]]", 'name = "gnss_lna"', 'schematic = "build/gnss_lna/gnss_lna.spice"',
        'ports = "rfin e1 outp outn iref vdd vss"', "",
        *[line for bench in BENCHES for line in ("[[bench]]", f'name = "{bench}"', f'deck = "build/gnss_lna/tb_{bench}.spice"',
                                                  *(['as_printed = ["nf_gap_l2_db", "nf_gap_l1_db"]'] if bench == "noise" else []), "")],
    ])


def run_variant(variant, root, folder, files, cpu=None):
    """Size one variant in its own copy, run the benches on its schematic and hold the predictions to them."""
    start = time.monotonic()
    outcome = Outcome(variant)
    folder = Path(folder)
    python = "build/venv/bin/python"
    limits = str(variant.limits)
    size = [python, "-m", "scry", "size", limits, DESIGN]

    def done(stage=None, error=None):
        if stage:
            outcome.stage, outcome.error = stage, error
        outcome.runs = count_runs(folder)
        outcome.seconds = time.monotonic() - start
        return outcome

    # copy the project without the block's sizes and facts, which belong to the locked corners
    try:
        variantslib.copy_project(root, folder, files)
        for name in BLOCK_FILES:
            (folder / name).unlink(missing_ok=True)
        (folder / CONFIG).write_text(config_text(limits))
    except (OSError, variantslib.VariantsError) as error:
        return done("copy", str(error))

    # size, netlist and size again on the schematic
    if _run([*size, "--runs", RUN_FOLDERS[0], "--report", "build/scry/gnss_lna/first.md"], folder, folder / "size-first.log", cpu):
        return done("scry size", _first_error(folder / "size-first.log"))
    if _run(["make", *NETLISTS], folder, folder / "netlist.log", cpu):
        return done("netlist", _first_error(folder / "netlist.log"))
    status = _run([*size, "--runs", RUN_FOLDERS[1], "--report", "build/scry/gnss_lna/report.md", "--netlist", NETLISTS[0],
                   "--bench", NETLISTS[1], "--summary", SUMMARY], folder, folder / "size.log", cpu)
    try:
        summary = read_summary(folder / SUMMARY)
    except SpecVariantsError as error:
        return done("scry size on the schematic", _first_error(folder / "size.log") if status else str(error))
    outcome.boards = f"{summary['boards']['holding']} of {summary['boards']['tried']}"
    outcome.balance, outcome.balance_holds = balance_text(summary["balance"])
    if status and summary["verdict"] != "refused":
        return done("scry size on the schematic", _first_error(folder / "size.log"))

    # run the benches at every corner
    # signoff sim exits with 1 when a row is missed, so the figures it wrote decide whether it ran.
    status = _run(["signoff", "sim", CONFIG, *BENCHES, "--schematic", "--samples", "0"], folder, folder / "sim.log", cpu)
    try:
        values = read_values(folder / VALUES)
    except SpecVariantsError as error:
        return done("signoff sim", f"{error} (exit {status}: {_first_error(folder / 'sim.log')})")
    try:
        spec = speclib.load(folder / limits)
        outcome.comparisons = compare(summary["predicted"], values, summary["corners"], spec)
        flat = sizeslib.load(folder / summary["files"]["sizes"])
        outcome.bench_problems = bench_problems(folder / SIM_FOLDER, spec.corners, changed_names(variant), flat)
    except (SpecVariantsError, speclib.SpecError, SizesError) as error:
        return done("collect", str(error))
    return done()


# running the family

def cpu_pool(jobs):
    """One CPU for each worker, from those that this process may use."""
    cpus = sorted(os.sched_getaffinity(0))
    pool = queue.Queue()
    for cpu in cpus[:jobs]:
        pool.put(cpu)
    return pool


def run_all(variants, root, jobs, output=OUTPUT, say=print):
    """Every variant in its own folder, at most jobs at once, each worker held to a CPU of its own."""
    files = variantslib.snapshot(root)
    pool = cpu_pool(jobs)

    def one(variant):
        cpu = pool.get()
        try:
            return run_variant(variant, root, Path(root) / output / variant.name, files, cpu)
        finally:
            pool.put(cpu)

    outcomes = {}
    with ThreadPoolExecutor(max_workers=jobs) as workers:
        futures = {workers.submit(one, variant): variant for variant in variants}
        for count, future in enumerate(as_completed(futures), 1):
            outcome = future.result()
            outcomes[outcome.variant.name] = outcome
            verdict = "holds" if not outcome.missed else f"{len(outcome.missed)} misses"
            say(f"spec-variants: [{count}/{len(variants)}] {outcome.variant.name} {verdict}, {outcome.runs} ngspice runs "
                f"in {outcome.seconds:.0f} s")
            for line in outcome.missed[:ERROR_LINES]:
                say(f"    {line[:300]}")
    return [outcomes[variant.name] for variant in variants]


def _cell(text, width=200):
    text = str(text).replace("|", "\\|").replace("\n", " ")
    return text if len(text) <= width else text[:width - 3] + "..."


def _difference(item):
    return "" if item is None else f"{item.difference:+.2f} ({item.corner} {BAND_NAMES[item.band]})"


def summary_table(outcomes):
    """One line a variant: its boards, balance check, largest differences and first miss."""
    lines = ["| variant | change | boards that hold | balance check | S11 (dB) | gain (dB) | NF (dB) | misses |",
             "|---|---|---|---|---|---|---|---|"]
    for outcome in outcomes:
        found = outcome.missed
        cells = [outcome.variant.name, outcome.variant.about, outcome.boards or "none", outcome.balance,
                 *(_difference(worst(outcome.comparisons, quantity)) for quantity in QUANTITIES),
                 f"{len(found)}: {found[0]}" if found else "none"]
        lines.append("| " + " | ".join(_cell(cell) for cell in cells) + " |")
    return "\n".join(lines) + "\n"


def detail_table(outcome):
    """Scry's prediction, the testbench's figure and their difference at every corner and band."""
    lines = ["| corner | band | S11 Scry | S11 bench | diff | gain Scry | gain bench | diff | NF Scry | NF bench | diff |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    found = {(item.corner, item.band, item.quantity): item for item in outcome.comparisons}
    for corner in dict.fromkeys(item.corner for item in outcome.comparisons):
        for band in (0, 1):
            cells = [corner, BAND_NAMES[band]]
            for quantity in QUANTITIES:
                item = found[(corner, band, quantity)]
                mark = "" if item.holds else " (miss)"
                cells += [f"{item.predicted:.2f}", f"{item.simulated:.2f}", f"{item.difference:+.2f}{mark}"]
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def commit(root):
    """The commit of the project's tree, and whether files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True)
    except OSError:
        return "an unknown commit"
    if head.returncode != 0:
        return "an unknown commit"
    return f"commit {head.stdout.strip()}" + (" with changes not committed" if changes.stdout.strip() else "")


def report(outcomes, command, wall, jobs, made_at="an unknown commit"):
    runs = sum(outcome.runs for outcome in outcomes)
    missed = [outcome for outcome in outcomes if outcome.missed]
    lines = ["# Specification variants of gnss_lna", "",
             f"Made by `{command}` at {made_at}, {jobs} at once: {len(outcomes)} variants, {runs} ngspice runs, "
             f"{wall // 60:.0f} min {wall % 60:.0f} s. Differences are Scry's prediction less the testbench's figure, "
             f"and a variant misses where one is over {LIMIT_DB:g} dB either way.", "",
             summary_table(outcomes), "## Misses", ""]
    if not missed:
        lines += ["None.", ""]
    for outcome in missed:
        lines += [f"- {outcome.variant.name}: " + "; ".join(outcome.missed)]
    lines.append("")
    for outcome in outcomes:
        lines += [f"## {outcome.variant.name}", "", f"{outcome.variant.about}. Boards that hold: {outcome.boards or 'none'}. "
                  f"Balance check: {outcome.balance}. {outcome.runs} ngspice runs in {outcome.seconds:.0f} s.", ""]
        if outcome.comparisons:
            lines += [detail_table(outcome)]
        else:
            lines += [f"Nothing to compare: {outcome.stage}: {outcome.error}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scry.specvariants",
                                     description="Write or run the specification variants of gnss_lna.")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("write", help="write each variant's limits file beside the family file")
    writer.add_argument("family", help="the family file, such as tests/cases/spec_variants/family.toml")
    runner = commands.add_parser("run", help="size each variant and hold Scry's predictions to the testbenches")
    runner.add_argument("family", help="the family file, such as tests/cases/spec_variants/family.toml")
    runner.add_argument("--jobs", type=int, help="variants at once, at most the free cores (default: the free cores)")
    runner.add_argument("--only", nargs="+", metavar="NAME", help="run only these variants")
    args = parser.parse_args(argv)

    try:
        if args.command == "write":
            for path in write(args.family):
                print(f"spec-variants: wrote {path}")
            return 0
        if args.jobs is not None and args.jobs < 1:
            parser.error("--jobs must be 1 or more")

        # Each copy reads the limits files by the family's path, so it must be one inside the project.
        if Path(args.family).is_absolute():
            try:
                args.family = str(Path(args.family).relative_to(Path.cwd()))
            except ValueError:
                raise SpecVariantsError(f"{args.family} is not inside {Path.cwd()}, where the copies are made from") from None
        if old := stale(args.family):
            raise SpecVariantsError(f"the limits files of {', '.join(old)} differ from what {args.family} gives; "
                                    f"run `python -m scry.specvariants write {args.family}`")
        _, variants = load(args.family)
    except SpecVariantsError as error:
        print(f"spec-variants: {error}", file=sys.stderr)
        return 2
    if args.only:
        if unknown := sorted(set(args.only) - {variant.name for variant in variants}):
            print(f"spec-variants: {args.family} has no variant {', '.join(unknown)}", file=sys.stderr)
            return 2
        variants = [variant for variant in variants if variant.name in args.only]
    if shutil.which("taskset") is None:
        print("spec-variants: taskset is not on PATH, and each worker is held to one CPU with it", file=sys.stderr)
        return 2

    # run them
    jobs = min(variantslib.job_count(args.jobs), len(os.sched_getaffinity(0)))
    command = "python -m scry.specvariants " + " ".join(argv if argv is not None else sys.argv[1:])
    command = "make spec-variants" + (f" JOBS={args.jobs}" if args.jobs else "") if os.environ.get("MAKELEVEL") else command
    made_at = commit(Path.cwd())
    print(f"spec-variants: {len(variants)} variants, {jobs} at once, in {OUTPUT}/, at {made_at}", flush=True)
    start = time.monotonic()
    outcomes = run_all(variants, Path.cwd(), jobs, say=lambda line: print(line, flush=True))
    wall = time.monotonic() - start

    # write the table
    OUTPUT.mkdir(parents=True, exist_ok=True)
    text = report(outcomes, command, wall, jobs, made_at)
    (OUTPUT / "table.md").write_text(text)
    print()
    print(summary_table(outcomes))
    missed = sum(bool(outcome.missed) for outcome in outcomes)
    print(f"spec-variants: {len(outcomes) - missed} hold, {missed} miss; {sum(o.runs for o in outcomes)} ngspice runs "
          f"in {wall // 60:.0f} min {wall % 60:.0f} s, {jobs} at once")
    print(f"spec-variants: wrote {OUTPUT / 'table.md'}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
