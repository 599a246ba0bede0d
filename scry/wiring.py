"""Sparam bench with the HBT wiring"""

import argparse
import json
import re
import sys
from pathlib import Path

from . import spec as speclib
from . import spice

CELL = "gnss_lna"
DEVICE = "npn13g2"
LETTERS = ("C", "B", "E")
FIGURES = ("nf_l2_db", "nf_l1_db", "s11_l2_db", "s11_l1_db", "s21_l2_db", "s21_l1_db")
PAIR = ("magic", "wired")


class WiringError(Exception):
    pass


def progress(text):
    print(f"wiring: {text}", file=sys.stderr, flush=True)


def read_wiring(path):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"wiring file {path} does not exist; write it with layout/wire_r.py --json")
    try:
        found = json.loads(path.read_text())
        units = {unit["index"]: unit["nets"] for unit in found["units"]}
        nets = found["nets"]
        for name, net in nets.items():
            for terminal in net["terminals"]:
                if units[terminal["unit"]].get(terminal["terminal"]) != name:
                    raise KeyError(f"unit {terminal['unit']} {terminal['terminal']}")
            for a, b, ohm in net["network"]:
                if not (0 <= a <= len(net["terminals"]) and 0 <= b <= len(net["terminals"]) and ohm > 0):
                    raise ValueError(f"resistor {a} {b} {ohm} of net {name}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise WiringError(f"wiring file {path} is not JSON: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise WiringError(f"wiring file {path} is garbled ({error})") from None
    return found


def block_lines(text, cell=CELL):
    """The lines of the cell's subcircuit, with continuation lines joined, and where it starts and ends."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)), None)
    if start is None:
        raise WiringError(f"the netlist defines no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise WiringError(f"the subcircuit {cell} has no .ends")
    return lines, start, end


def hbt_nodes(line):
    """The collector, base and emitter nodes of an npn13G2 line, or None for any other line."""
    words = line.split()
    if not words or not words[0].upper().startswith("X"):
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 4 or plain[-1].lower() != DEVICE:
        return None
    return plain[:3]


def split(text, wiring, cell=CELL):
    """Magic's netlist with each measured HBT terminal on a node of its own, joined to its net's label node
    through the reduced network of layout/wire_r.py. Returns the netlist and the count of resistors added."""
    lines, start, end = block_lines(text, cell)
    measured = set(wiring["nets"])
    units = sorted(wiring["units"], key=lambda unit: unit["index"])
    positions = {(terminal["unit"], terminal["terminal"]): (name, position)
                 for name, net in wiring["nets"].items() for position, terminal in enumerate(net["terminals"], 1)}

    # pair each unit with a device of Magic's whose terminals sit on the same label nodes
    devices = [(index, hbt_nodes(lines[index])) for index in range(start + 1, end)]
    devices = [(index, nodes) for index, nodes in devices if nodes]
    free = list(devices)
    for unit in units:
        wanted = {letter: net for letter, net in unit["nets"].items() if net}
        match = next((one for one in free
                      if all(one[1][LETTERS.index(letter)] == net for letter, net in wanted.items())), None)
        if match is None:
            where = ", ".join(f"{letter} on {net}" for letter, net in wanted.items())
            raise WiringError(f"no npn13G2 of the netlist is left with {where} (unit at {unit['x']:g}, {unit['y']:g} um)")
        free.remove(match)
        index = match[0]
        words = lines[index].split()
        for letter in wanted:
            name, position = positions[(unit["index"], letter)]
            words[1 + LETTERS.index(letter)] = f"{name}__hbt{position}"
        lines[index] = " ".join(words)

    # refuse a device left on a label node, which would bypass the wiring
    for index, nodes in free:
        touched = [node for node in nodes if node in measured]
        if touched:
            raise WiringError(f"{lines[index].split()[0]} has terminals on {', '.join(touched)} but no unit of the wiring file")

    # add the resistors before .ends
    resistors = []
    for name, net in wiring["nets"].items():
        for a, b, ohm in net["network"]:
            first = name if a == 0 else f"{name}__hbt{a}"
            second = name if b == 0 else f"{name}__hbt{b}"
            resistors.append(f"Rhbt_{name}_{a}_{b} {first} {second} {ohm:.6g}")
    lines[end:end] = ["* wiring to the HBT terminals, from layout/wire_r.py", *resistors]
    return "\n".join(lines) + "\n", len(resistors)


def bench_without_cell(text, cell=CELL):
    """The testbench's lines less its own copy of the cell, as the sign-off drops it."""
    lines, start, end = block_lines(text, cell)
    return "\n".join(lines[:start] + lines[end + 1:]) + "\n"


def deck(corner, cells, bench_text):
    title, _, rest = bench_text.partition("\n")
    body = bench_without_cell(rest)
    return f"{title}\n{spice.corner_header(corner)}{cells.rstrip()}\n{body}"


def compare(limits, bench, extracted, wiring_path, corner_name, runs):
    spec = speclib.load(limits)
    corner = spec.corner(corner_name)
    wiring = read_wiring(wiring_path)
    magic = Path(extracted).read_text()
    wired, count = split(magic, wiring)
    progress(f"split {sum(len(net['terminals']) for net in wiring['nets'].values())} terminals from "
             f"{', '.join(wiring['nets'])} with {count} resistors ({wiring.get('values', 'unnamed')} values)")
    text = Path(bench).read_text()
    decks = {f"{corner.name}-{name}": deck(corner, cells, text) for name, cells in zip(PAIR, (magic, wired))}
    progress(f"running {Path(bench).name} at {corner.name} on Magic's netlist and on the wired one")
    found = spice.run_many(decks, runs, workers=2)
    results = {}
    for name in PAIR:
        figures = found[f"{corner.name}-{name}"]
        missing = [figure for figure in FIGURES if figure not in figures]
        if missing:
            raise WiringError(f"the bench printed no {', '.join(missing)} on the {name} netlist")
        results[name] = figures
    return results


def report(results, corner_name):
    print(f"{'figure':<10} {'magic':>9} {'wired':>9} {'shift':>8}   at {corner_name}")
    for figure in FIGURES:
        magic, wired = (results[name][figure] for name in PAIR)
        print(f"{figure:<10} {magic:9.4f} {wired:9.4f} {wired - magic:+8.4f}")
    for figure in ("nf_l2_db", "nf_l1_db"):
        magic, wired = (results[name][figure] for name in PAIR)
        print(f"{figure}_magic = {magic:.4f}")
        print(f"{figure}_wired = {wired:.4f}")
        print(f"{figure.removesuffix('_db')}_shift_db = {wired - magic:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scry.wiring",
                                     description="Add the wiring to the npn13G2 terminals to Magic's netlist "
                                                 "and run the sparam bench with and without it.")
    parser.add_argument("--wiring", default="build/gnss_lna/wire_r.json", help="JSON of layout/wire_r.py")
    parser.add_argument("--extracted", default="build/extracted/gnss_lna.spice", help="Magic's netlist from signoff extract")
    parser.add_argument("--limits", default="signoff/gnss_lna.limits.toml")
    parser.add_argument("--bench", default="build/gnss_lna/tb_sparam.spice")
    parser.add_argument("--corner", default="slow_hot")
    parser.add_argument("--runs", default="build/wiring")
    parser.add_argument("--write", help="write the wired netlist here and run nothing")
    options = parser.parse_args(argv)
    try:
        if options.write:
            wiring = read_wiring(options.wiring)
            wired, count = split(Path(options.extracted).read_text(), wiring)
            Path(options.write).parent.mkdir(parents=True, exist_ok=True)
            Path(options.write).write_text(wired)
            progress(f"wrote {options.write} with {count} resistors")
            return 0
        results = compare(options.limits, options.bench, options.extracted, options.wiring, options.corner,
                          options.runs)
    except (WiringError, speclib.SpecError, spice.SpiceError, OSError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    report(results, options.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
