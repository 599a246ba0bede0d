"""Size variants through DRC and LVS"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import sizes
from .sizes import SizesError

SIZES = Path("blocks/gnss_lna/sizes.toml")
OUTPUT = Path("build/variants")
REPORT = Path("build/signoff/gnss_lna/report.json")
BUILD = ("make", "netlist", "layout")
SIGNOFF = ("signoff", "run", "signoff/gnss_lna.toml", "--only", "drc,lvs")
CHECKS = ("drc", "lvs")

ENTRY_FIELDS = {"name", "key", "value", "clamped"}
ERROR_LINES = 3


class VariantsError(Exception):
    pass


@dataclass
class Variant:
    name: str
    key: str | tuple
    value: float
    clamped: str = ""

    @property
    def keys(self):
        return (self.key,) if isinstance(self.key, str) else tuple(self.key)

    @property
    def label(self):
        return ", ".join(self.keys)


@dataclass
class Outcome:
    variant: Variant
    change: str
    checks: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    seconds: float = 0.0

    @property
    def clean(self):
        return not self.errors and all(self.checks.get(check) == "pass" for check in CHECKS)


def _field(key):
    """(section, name, index in the list or None) of a flat sizes key."""
    parts = key.split(".")
    if len(parts) == 2:
        return parts[0], parts[1], None
    section, name, part = parts
    fields = ("w", "l", "b") if section == "rppd" else ("w", "l", "units")
    return section, name, fields.index(part)


def change_text(text, key, value):
    """The text of a sizes file with one value changed and every other line as it was."""
    section, name, index = _field(key)
    lines = text.splitlines(keepends=True)

    # find the line of the key in its section
    current = None
    for number, line in enumerate(lines):
        if header := re.fullmatch(r"\s*\[(\w+)\]\s*", line):
            current = header.group(1)
        elif current == section and (match := re.fullmatch(rf"(\s*{name}\s*=\s*)(.*?)(\s*)", line)):
            break
    else:
        raise VariantsError(f"the sizes file has no line for {key}")

    # put the value in, as the sizes writer spells it
    if index is None:
        words = repr(value)
    else:
        items = [item.strip() for item in match.group(2).strip("[]").split(",")]
        items[index] = repr(value)
        words = "[" + ", ".join(items) + "]"
    lines[number] = match.group(1) + words + match.group(3)
    return "".join(lines)


def _kind(key):
    section, name, index = _field(key)
    if index is None:
        return sizes.SECTIONS[section][name]
    return float if index < 2 else int


def load(path, sizes_path=SIZES):
    """The variants of a list file, each checked against the sizes file; any fault raises VariantsError."""
    table = sizes.read_table(path, VariantsError)
    if unknown := sorted(set(table) - {"variant"}):
        raise VariantsError(f"{path}: unknown key {', '.join(unknown)}; the list holds only [[variant]] entries")
    entries = table.get("variant")
    if not isinstance(entries, list) or not entries:
        raise VariantsError(f"{path}: no [[variant]] entries")
    try:
        base_text = Path(sizes_path).read_text()
        base = sizes.load(sizes_path)
    except (OSError, SizesError) as error:
        raise VariantsError(f"{sizes_path}: {error}") from None

    variants = []
    with tempfile.TemporaryDirectory() as folder:
        trial = Path(folder) / "sizes.toml"
        for number, entry in enumerate(entries, 1):
            if not isinstance(entry, dict):
                raise VariantsError(f"{path}: variant {number} must be a [[variant]] table, not {entry!r}")
            where = f"{path}: variant {entry.get('name', number)!s}"

            # check the entry's own fields
            if unknown := sorted(set(entry) - ENTRY_FIELDS):
                raise VariantsError(f"{where}: unknown field {', '.join(unknown)}")
            if missing := [name for name in ("name", "key", "value") if name not in entry]:
                raise VariantsError(f"{where}: lacks {', '.join(missing)}")
            name, key, value = entry["name"], entry["key"], entry["value"]
            if not isinstance(name, str) or not re.fullmatch(r"[a-z0-9_]+", name):
                raise VariantsError(f"{where}: the name must be lower-case letters, digits and underscores")
            if name in {variant.name for variant in variants}:
                raise VariantsError(f"{where}: the name is used twice")

            # take one key, or a list of keys that all take the value (both sides of a cap)
            keys = [key] if isinstance(key, str) else key
            if not isinstance(keys, list) or not keys or not all(isinstance(one, str) for one in keys):
                raise VariantsError(f"{where}: the key must be a key of the sizes or a list of them, not {key!r}")
            if len(set(keys)) < len(keys):
                raise VariantsError(f"{where}: a key is listed twice")
            for one in keys:
                if one not in base:
                    raise VariantsError(f"{where}: unknown key {one!r}, which {sizes_path} does not hold")
            if len({_kind(one) for one in keys}) > 1:
                raise VariantsError(f"{where}: {', '.join(keys)} are not all of one kind, so one value cannot fit them")
            kind = _kind(keys[0])
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise VariantsError(f"{where}: the value must be a number, not {value!r}")
            if kind is int and value != int(value):
                raise VariantsError(f"{where}: {keys[0]} must be a whole number, not {value!r}")
            for one in keys:
                if value == base[one]:
                    raise VariantsError(f"{where}: {one} is {value!r} already, so the variant does not change it")
            if not isinstance(entry.get("clamped", ""), str):
                raise VariantsError(f"{where}: clamped must be the reason as a string")

            # check that the kit can draw the changed sizes
            variant = Variant(name, key if isinstance(key, str) else tuple(keys), kind(value), entry.get("clamped", ""))
            trial.write_text(changed(base_text, variant))
            try:
                sizes.load(trial)
            except SizesError as error:
                raise VariantsError(f"{where}: {error}") from None
            variants.append(variant)
    return variants


def changed(text, variant):
    """The text of a sizes file with every key of a variant set to its value."""
    for key in variant.keys:
        text = change_text(text, key, variant.value)
    return text


def apply(variant, sizes_path):
    """Write the variant's value into a sizes file; return {key: old value}."""
    path = Path(sizes_path)
    before = sizes.load(path)
    path.write_text(changed(path.read_text(), variant))
    after = sizes.load(path)
    moved = sorted(key for key in before if before[key] != after[key])
    if moved != sorted(variant.keys):
        raise VariantsError(f"{path}: writing {variant.label} moved {', '.join(moved) or 'nothing'}")
    return {key: before[key] for key in variant.keys}


def describe(variant, old):
    """The change as one line, such as "cmim.cin.w, cmim.cin.l 70.0 → 63.0"."""
    values = set(old.values())
    if len(values) == 1:
        return f"{variant.label} {values.pop()!r} → {variant.value!r}"
    return ", ".join(f"{key} {value!r}" for key, value in old.items()) + f" → {variant.value!r}"


def free_cores(cpus=None, load=None):
    """CPUs that this process may use less the rounded 1-minute load, at least 1."""
    cpus = len(os.sched_getaffinity(0)) if cpus is None else cpus
    load = os.getloadavg()[0] if load is None else load
    return max(1, cpus - round(load))


def job_count(asked=None, free=None):
    """Variants to run at once: as many as asked, never more than the free cores, at least 1."""
    free = free_cores() if free is None else free
    return max(1, min(asked or free, free))


def snapshot(root):
    """{path: (bytes, mode)} of the project's files as the working tree holds them now.

    Files not yet added to git are taken too, unless .gitignore hides them, because the tracked files
    can already depend on them.
    """
    root = Path(root)
    listing = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=root,
                             capture_output=True, text=True)
    if listing.returncode != 0:
        raise VariantsError(f"{root}: git ls-files failed: {listing.stderr.strip()}")
    files = {}
    for name in filter(None, listing.stdout.split("\0")):
        source = root / name
        if source.is_file():
            files[name] = (source.read_bytes(), source.stat().st_mode)
    return files


def copy_project(root, folder, files=None):
    """Write the project's files, or a snapshot of them, into a fresh folder."""
    root, folder = Path(root), Path(folder)
    files = snapshot(root) if files is None else files
    if folder.exists():
        shutil.rmtree(folder)
    for name, (data, mode) in files.items():
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes(data)
        target.chmod(mode & 0o7777)

    # Link the venv's parts, not the venv, and stamp the copy's own done file, so that make in the copy
    # never rebuilds the shared venv because the copied pyproject.toml looks newer.
    venv = root / "build" / "venv"
    if (venv / "done").exists():
        target = folder / "build" / "venv"
        target.mkdir(parents=True)
        for part in venv.iterdir():
            if part.name != "done":
                (target / part.name).symlink_to(part.resolve())
        (target / "done").touch()


def first_errors(text, count=ERROR_LINES):
    """The first lines of a log that say what went wrong, without make's own lines."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    own = [line for line in lines if not re.match(r"make(\[\d+\])?: ", line)]
    exceptions = [line for line in own if re.match(r"[\w.]*(Error|Exception)\b", line)]
    errors = [line for line in own if re.search(r"(?i)\berror\b|IS MISSING|^sizes: |FAIL", line)]
    chosen = exceptions or errors or own[-count:] or lines[-count:]
    return chosen[:count]


def _run(command, folder, log):
    # Drop the outer make's flags so that the copy's make does not look for a job server it cannot reach.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(log, "w") as output:
        try:
            done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, env=environment)
        except OSError as error:
            output.write(f"{command[0]}: {error}\n")
            return 127
    return done.returncode


def read_report(path):
    """{check: (status, [first failing items])} of a signoff report.json."""
    try:
        report = json.loads(Path(path).read_text())
        checks = report["checks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise VariantsError(f"{path}: unreadable ({error})") from None
    found = {}
    for check in CHECKS:
        if check not in checks:
            found[check] = ("missing", [f"{check}: not in report.json"])
            continue
        items = checks[check].get("items", [])
        failing = [f"{check}: {item.get('name', '')}: {item.get('text', '')}" for item in items if item.get("status") != "pass"]
        found[check] = (checks[check].get("status", "missing"), failing[:ERROR_LINES])
    return found


def run_variant(variant, root, folder, build=BUILD, signoff=SIGNOFF, files=None):
    """Build one variant in its own copy of the project and judge it with DRC and LVS."""
    start = time.monotonic()
    outcome = Outcome(variant, f"{variant.label} {variant.value!r}")

    # copy and change the project
    try:
        copy_project(root, folder, files)
        old = apply(variant, Path(folder) / SIZES)
        outcome.change = describe(variant, old) + (" (clamped)" if variant.clamped else "")
    except (OSError, SizesError, VariantsError) as error:
        outcome.errors = [f"copy: {error}"]
        outcome.seconds = time.monotonic() - start
        return outcome

    # build netlist and layout
    log = Path(folder) / "variant-build.log"
    status = _run(list(build), folder, log)
    if status != 0:
        outcome.errors = [f"build: {line}" for line in first_errors(log.read_text())] or [f"build: exit {status}"]
        outcome.seconds = time.monotonic() - start
        return outcome

    # run DRC and LVS
    log = Path(folder) / "variant-signoff.log"
    status = _run(list(signoff), folder, log)
    try:
        found = read_report(Path(folder) / REPORT)
    except VariantsError as error:
        outcome.errors = [f"signoff: {line}" for line in first_errors(log.read_text())] + [f"signoff: {error}"]
        outcome.seconds = time.monotonic() - start
        return outcome
    outcome.checks = {check: state for check, (state, _) in found.items()}
    for check, (state, failing) in found.items():
        if state != "pass":
            outcome.errors += failing or [f"{check}: {state}"]
    if status != 0 and not outcome.errors:
        last = first_errors(log.read_text(), 1)
        outcome.errors = [f"signoff: exit {status}" + (f": {last[0]}" if last else "")]
    outcome.seconds = time.monotonic() - start
    return outcome


def run_all(variants, root, jobs, build=BUILD, signoff=SIGNOFF, output=OUTPUT, say=print):
    """Every variant in its own folder, at most jobs at once, in the list's order."""
    outcomes = {}

    # Take the files once, so that every variant starts from the same tree while others edit it.
    files = snapshot(root)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_variant, variant, root, Path(root) / output / variant.name, build, signoff, files): variant
                   for variant in variants}
        for done, future in enumerate(as_completed(futures), 1):
            outcome = future.result()
            outcomes[outcome.variant.name] = outcome
            verdict = "clean" if outcome.clean else "NOT CLEAN"
            say(f"variants: [{done}/{len(variants)}] {outcome.variant.name} {verdict} in {outcome.seconds:.0f} s")
            for line in outcome.errors[:ERROR_LINES]:
                say(f"    {line[:300]}")
    return [outcomes[variant.name] for variant in variants]


def _cell(text, width=160):
    text = text.replace("|", "\\|").replace("\n", " ")
    return text if len(text) <= width else text[:width - 3] + "..."


def summary(outcomes):
    """The outcomes as a Markdown table."""
    rows = ["| variant | change | drc | lvs | first error |", "|---|---|---|---|---|"]
    for outcome in outcomes:
        checks = [outcome.checks.get(check, "not run") for check in CHECKS]
        error = outcome.errors[0] if outcome.errors else ""
        rows.append(f"| {outcome.variant.name} | {_cell(outcome.change)} | {checks[0]} | {checks[1]} | {_cell(error)} |")
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scry.variants",
                                     description="Build each size variant in its own copy of the project and run DRC and LVS on it.")
    parser.add_argument("list", help="the list of variants, such as tests/cases/size_variants.toml")
    parser.add_argument("--jobs", type=int, help="variants at once, at most the free cores (default: the free cores)")
    parser.add_argument("--only", nargs="+", metavar="NAME", help="run only these variants")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    # read the list
    try:
        variants = load(args.list)
    except VariantsError as error:
        print(f"variants: {error}", file=sys.stderr)
        return 2
    if args.only:
        if unknown := sorted(set(args.only) - {variant.name for variant in variants}):
            print(f"variants: {args.list} has no variant {', '.join(unknown)}", file=sys.stderr)
            return 2
        variants = [variant for variant in variants if variant.name in args.only]

    # run them
    jobs = job_count(args.jobs)
    print(f"variants: {len(variants)} variants, {jobs} at once, in {OUTPUT}/", flush=True)
    start = time.monotonic()
    outcomes = run_all(variants, Path.cwd(), jobs, say=lambda line: print(line, flush=True))
    minutes, seconds = divmod(round(time.monotonic() - start), 60)

    # write the table
    table = summary(outcomes)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / "summary.md").write_text(table)
    misses = sum(not outcome.clean for outcome in outcomes)
    print()
    print(table)
    print(f"variants: {len(outcomes) - misses} clean, {misses} not clean, in {minutes} min {seconds} s, {jobs} at once")
    print(f"variants: wrote {OUTPUT / 'summary.md'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
