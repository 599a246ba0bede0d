"""Sparam bench with the HBT wiring"""

import argparse
import json
import math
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

# nets that layout/wire_r.py measures
MEASURED = ("b1", "e1", "x", "b2", "y")


class WiringError(Exception):
    pass


def progress(text):
    print(f"wiring: {text}", file=sys.stderr, flush=True)


def read_text(path, what, error=WiringError):
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} does not exist")
    try:
        return path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise error(f"{what} {path} is not UTF-8 text") from None
    except OSError as problem:
        raise error(f"{what} {path} cannot be read ({problem.strerror})") from None


def is_whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_units(units):
    """{unit index: {letter: net or None}} of the wiring file's units."""
    if not isinstance(units, list):
        raise ValueError("units is not a list")
    found = {}
    for unit in units:
        if not isinstance(unit, dict):
            raise ValueError(f"unit {unit!r} is not an object")
        index, nets = unit.get("index"), unit.get("nets")
        if not is_whole(index):
            raise ValueError(f"unit index {index!r} is not a whole number")
        if index in found:
            raise ValueError(f"unit {index} is listed twice")
        if not (is_number(unit.get("x")) and is_number(unit.get("y"))):
            raise ValueError(f"unit {index} has no place x, y")
        if not isinstance(nets, dict) or set(nets) != set(LETTERS):
            raise ValueError(f"unit {index} does not give the nets of exactly C, B and E")
        if not all(net is None or (isinstance(net, str) and net) for net in nets.values()):
            raise ValueError(f"unit {index} names a net that is not a string")
        found[index] = nets
    return found


def check_net(name, net, units):
    """Refuse a net whose terminals disagree with the units or whose network leaves a terminal off its label."""
    if not isinstance(net, dict) or not isinstance(net.get("terminals"), list) or not isinstance(net.get("network"), list):
        raise ValueError(f"net {name} has no list of terminals and network")
    terminals = net["terminals"]
    if not terminals:
        raise ValueError(f"net {name} has no terminal")
    seen = set()
    for terminal in terminals:
        if not isinstance(terminal, dict):
            raise ValueError(f"terminal {terminal!r} of net {name} is not an object")
        key = (terminal.get("unit"), terminal.get("terminal"))
        if not is_whole(key[0]) or key[0] not in units or key[1] not in LETTERS:
            raise ValueError(f"net {name} names terminal {key[1]!r} of unit {key[0]!r}, which the units do not hold")
        if units[key[0]][key[1]] != name:
            raise ValueError(f"net {name} holds unit {key[0]} {key[1]}, which the unit puts on {units[key[0]][key[1]]}")
        if key in seen:
            raise ValueError(f"net {name} holds unit {key[0]} {key[1]} twice")
        seen.add(key)

    # join the nodes through the network, node 0 being the label
    count = len(terminals)
    group = list(range(count + 1))

    def root(node):
        while group[node] != node:
            node = group[node]
        return node

    for resistor in net["network"]:
        if not (isinstance(resistor, list) and len(resistor) == 3):
            raise ValueError(f"resistor {resistor!r} of net {name} is not [node, node, ohm]")
        a, b, ohm = resistor
        if not (is_whole(a) and is_whole(b) and 0 <= a <= count and 0 <= b <= count and a != b):
            raise ValueError(f"resistor {a} {b} of net {name} does not join two of its nodes 0 to {count}")
        if not (is_number(ohm) and ohm > 0):
            raise ValueError(f"resistor {a} {b} of net {name} has {ohm!r} ohm, which is not a finite positive number")
        group[root(a)] = root(b)
    loose = [position for position in range(1, count + 1) if root(position) != root(0)]
    if loose:
        names = ", ".join(f"{position} (unit {terminals[position - 1]['unit']} {terminals[position - 1]['terminal']})"
                          for position in loose)
        noun = "terminal" if len(loose) == 1 else "terminals"
        raise ValueError(f"the network of net {name} leaves {noun} {names} unjoined to its label")


def read_wiring(path):
    if not Path(path).is_file():
        raise WiringError(f"wiring file {path} does not exist; write it with layout/wire_r.py --json")
    text = read_text(path, "wiring file")
    if not text.strip():
        raise WiringError(f"wiring file {path} is empty; write it with layout/wire_r.py --json")
    try:
        found = json.loads(text)
    except json.JSONDecodeError as error:
        raise WiringError(f"wiring file {path} is not JSON: {error}") from None
    try:
        if not isinstance(found, dict):
            raise ValueError("it is not an object")
        units = check_units(found.get("units"))
        nets = found.get("nets")
        if not isinstance(nets, dict):
            raise ValueError("nets is not an object")
        if not units or not nets:
            raise ValueError(f"it holds {len(units)} units and {len(nets)} nets")
        for name, net in nets.items():
            check_net(name, net, units)

        # check that each unit's terminal is listed by its net
        listed = {(terminal["unit"], terminal["terminal"]) for net in nets.values() for terminal in net["terminals"]}
        for index, letters in units.items():
            for letter, name in letters.items():
                if name is None:
                    continue
                if name not in nets:
                    raise ValueError(f"unit {index} has {letter} on {name}, and the file has no net {name}")
                if (index, letter) not in listed:
                    raise ValueError(f"unit {index} has {letter} on {name}, and net {name} does not list it")
    except ValueError as error:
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
    if not plain or plain[-1].lower() != DEVICE:
        return None
    if len(plain) != 5:
        raise WiringError(f"the netlist's line {line.strip()!r} is garbled: an npn13G2 takes four nodes")
    return plain[:3]


def describe(nets):
    return ", ".join(f"{letter} on {nets[letter] or 'none of ' + ', '.join(MEASURED)}" for letter in LETTERS)


def split(text, wiring, cell=CELL):
    """Magic's netlist with each measured HBT terminal on a node of its own, joined to its net's label node
    through the reduced network of layout/wire_r.py. Returns the netlist and the count of resistors added."""
    lines, start, end = block_lines(text, cell)
    measured = set(MEASURED) | set(wiring["nets"])
    units = sorted(wiring["units"], key=lambda unit: unit["index"])
    positions = {(terminal["unit"], terminal["terminal"]): (name, position)
                 for name, net in wiring["nets"].items() for position, terminal in enumerate(net["terminals"], 1)}
    devices = [(index, hbt_nodes(lines[index])) for index in range(start + 1, end)]
    devices = [(index, nodes) for index, nodes in devices if nodes]

    # check that the wiring file holds every measured net that the netlist's npn13G2 reach
    for name in MEASURED:
        reaching = [lines[index].split()[0] for index, nodes in devices if name in nodes]
        if not reaching:
            raise WiringError(f"no npn13G2 of the netlist has a terminal on {name}, which layout/wire_r.py measures")
        if name not in wiring["nets"]:
            raise WiringError(f"the wiring file has no net {name}, which {', '.join(reaching)} of the netlist reach")

    # pair each unit with a device of Magic's whose measured terminals sit on exactly the unit's nets
    free = list(devices)
    for unit in units:
        wanted = {letter: unit["nets"][letter] for letter in LETTERS}
        match = next((one for one in free
                      if all((node if node in measured else None) == wanted[letter]
                             for letter, node in zip(LETTERS, one[1]))), None)
        if match is None:
            raise WiringError(f"no npn13G2 of the netlist is left with {describe(wanted)} "
                              f"(unit {unit['index']} at {unit['x']:g}, {unit['y']:g} um)")
        free.remove(match)
        index = match[0]
        words = lines[index].split()
        for letter, name in wanted.items():
            if name is not None:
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
    magic = read_text(extracted, "extracted netlist")
    wired, count = split(magic, wiring)
    progress(f"split {sum(len(net['terminals']) for net in wiring['nets'].values())} terminals from "
             f"{', '.join(wiring['nets'])} with {count} resistors ({wiring.get('values', 'unnamed')} values)")
    text = read_text(bench, "testbench")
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
            wired, count = split(read_text(options.extracted, "extracted netlist"), wiring)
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
