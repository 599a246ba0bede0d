"""Headroom of the supply bench"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CELL = "gnss_lna"
MOS = "sg13_lv_nmos"
HBT = "npn13g2"
PARAMETERS = ("vds", "vdss")
DECK = "run.sp"
LOG = "run.log"
NODES = "supply_op.txt"
DEPTH = 20

# figure name and the collector's net in the cell
TRANSISTORS = {"q1": "x", "q2": "y"}

ERROR = re.compile(r"\berror\b", re.I)


class HeadroomError(Exception):
    pass


def progress(text):
    print(f"headroom: {text}", file=sys.stderr, flush=True)


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise HeadroomError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise HeadroomError(f"{where}: {word!r} is not a finite number")
    return value


def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise HeadroomError(f"{path} is missing: the run wrote no {what}")
    return path.read_text(errors="replace")


@dataclass(frozen=True)
class Leaf:
    """An instance of a subcircuit that the deck does not define, with its nodes as ngspice names them."""
    path: str
    model: str
    nodes: tuple
    cell: str
    local: tuple


def _statements(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        line = line.split(";")[0].split(" $ ")[0].strip().lower()
        if line and not line.startswith("*"):
            found.append(re.sub(r"\s*=\s*", "=", line))
    return found


def _plain(words):
    return [word for word in words if "=" not in word]


def netlist(deck_path):
    """The top-level instances and the subcircuits of a deck and of the files it includes by a relative path."""
    deck_path = Path(deck_path)
    text = _read(deck_path, "deck")

    # follow own includes only, so that the kit's subcircuits stay leaves
    pending, statements, seen = [text], [], {deck_path.resolve()}
    while pending:
        for line in _statements(pending.pop(0)):
            words = line.split()
            if words[0] in (".include", ".inc") and len(words) > 1:
                name = words[1].strip("'\"")
                if Path(name).is_absolute():
                    continue
                included = (deck_path.parent / name).resolve()
                if included not in seen:
                    seen.add(included)
                    pending.append(_read(included, f"netlist {name}, which the deck includes"))
                continue
            statements.append(line)

    # split the top level from the subcircuits
    top, subcircuits, current, control = [], {}, None, False
    for line in statements:
        words = line.split()
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif control:
            continue
        elif words[0] == ".subckt":
            if current is not None:
                raise HeadroomError(f"subcircuit {words[1]} is defined inside {current[0]}, which is not read")
            ports = _plain(words[2:])
            if "params:" in ports:
                ports = ports[:ports.index("params:")]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise HeadroomError("the deck has an .ends without a .subckt")
            # ngspice keeps the first definition of a subcircuit
            subcircuits.setdefault(current[0], (current[1], current[2]))
            current = None
        elif words[0].startswith("x"):
            (top if current is None else current[2]).append(words)
    if current is not None:
        raise HeadroomError(f"subcircuit {current[0]} has no .ends")
    return top, subcircuits


def leaves(deck_path):
    """Every instance of a kit subcircuit in the deck, with its full path and node names."""
    top, subcircuits = netlist(deck_path)
    found = []

    def expand(instances, prefix, mapping, cell, depth):
        if depth > DEPTH:
            raise HeadroomError(f"the subcircuits nest deeper than {DEPTH} levels")
        for words in instances:
            plain = _plain(words)
            if len(plain) < 3:
                raise HeadroomError(f"instance {plain[0]} names no nodes and subcircuit")
            name, nodes, model = plain[0], plain[1:-1], plain[-1]
            path = f"{prefix}{name}"
            full = tuple(mapping.get(node, node if node == "0" or not prefix else f"{prefix[:-1]}.{node}")
                         for node in nodes)
            if model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise HeadroomError(f"instance {path} of {model} gives {len(nodes)} nodes to {len(ports)} ports")
                expand(body, f"{path}.", dict(zip(ports, full)), model, depth + 1)
            else:
                found.append(Leaf(path, model, full, cell, tuple(nodes)))

    expand(top, "", {}, None, 0)
    return found


def tables(text, parameters=PARAMETERS):
    """[(line, device, model, {parameter: word})] of every column of the tables of 'show n : vds vdss'."""
    lines = text.splitlines()
    columns = []
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if not words or words[0] != "device":
            index += 1
            continue

        # read one table: device, model and a row per parameter, then a blank line
        start, devices = index + 1, words[1:]
        rows = {}
        for key in ("model", *parameters):
            index += 1
            row = lines[index].split() if index < len(lines) else []
            if not row or row[0] != key:
                shown = lines[index].strip() if index < len(lines) else "the end of the log"
                raise HeadroomError(f"line {index + 1}: the table of line {start} has {shown!r} where its {key} row "
                                    "belongs")
            if len(row) - 1 != len(devices):
                raise HeadroomError(f"line {index + 1}: the {key} row of the table of line {start} has {len(row) - 1} "
                                    f"values for {len(devices)} devices")
            rows[key] = row[1:]
        index += 1
        if index < len(lines) and lines[index].strip():
            raise HeadroomError(f"line {index + 1}: the table of line {start} runs on into {lines[index].strip()!r}")
        for column, device in enumerate(devices):
            columns.append((start, device, rows["model"][column], {key: rows[key][column] for key in parameters}))
    return columns


def check_errors(text, name="the log"):
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR.search(line):
            raise HeadroomError(f"line {number} of {name} is an ngspice error, so the run is void: {line.strip()!r}")


def margins(text, devices):
    """{device path: vds - vdss} of exactly the given sg13_lv_nmos paths, from the tables of 'show n : vds vdss'."""
    check_errors(text)
    if not devices:
        raise HeadroomError(f"the netlist holds no {MOS}, so there is no headroom to read")
    columns = tables(text)
    found, places = {}, {}
    for line, device, model, values in columns:
        owners = [path for path in devices if device.startswith(f"n.{path}.")]
        if not owners:
            # ngspice cuts names to 21 characters, so look for the start of the kit's names
            if "lv_nmos" in model or ".nsg13_lv" in device:
                raise HeadroomError(f"line {line}: the log lists {device}, which is no {MOS} of the netlist")
            continue
        path = owners[0]
        if path in found:
            raise HeadroomError(f"line {line}: {path} is listed a second time (first on line {places[path]}), "
                                "so the log holds more than one run")
        where = f"line {line}, {device}"
        found[path] = _number(values["vds"], where) - _number(values["vdss"], where)
        places[path] = line
    missing = [path for path in devices if path not in found]
    if missing:
        raise HeadroomError(f"the log has no vds and vdss of {', '.join(missing)}: {len(found)} of the {len(devices)} "
                            f"{MOS} devices of the netlist are listed")
    return found


def voltages(text, name=NODES):
    """{node: volts} of the lines 'name = value' that 'print all' writes."""
    check_errors(text, name)
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        key, equals, value = line.partition(" = ")
        if not equals or not key.strip() or " " in key.strip():
            raise HeadroomError(f"line {number} of {name} is not 'name = value': {line.strip()!r}")
        found[key.strip().lower()] = _number(value.strip(), f"line {number} of {name}")
    if not found:
        raise HeadroomError(f"{name} holds no voltages")
    return found


def _net(node):
    """The net of a node, where 'NET__piece' is another piece of NET."""
    return node.split("__")[0]


def hbt_headroom(units, nodes, transistors=TRANSISTORS, cell=CELL):
    """{name: [(path, vce, vbc)]} of the npn13G2 units of each transistor, read at each unit's own terminals."""
    found = {}
    for name, collector in transistors.items():
        chosen = [unit for unit in units if unit.model == HBT and unit.cell == cell and _net(unit.local[0]) == collector]
        if not chosen:
            raise HeadroomError(f"the netlist has no {HBT} in {cell} with its collector on {collector}, so {name} "
                                "cannot be read")
        found[name] = []
        for unit in chosen:
            volts = {}
            for letter, node in zip("cbe", unit.nodes[:3]):
                if node == "0":
                    volts[letter] = 0.0
                elif node in nodes:
                    volts[letter] = nodes[node]
                else:
                    raise HeadroomError(f"the voltages hold no node {node}, the {letter} terminal of {unit.path}")
            found[name].append((unit.path, volts["c"] - volts["e"], volts["b"] - volts["c"]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scry.headroom",
                                     description="Print the least VCE and greatest VBC over the units of Q1 and Q2, "
                                                 "read at their own terminals, and the least vds - vdss of the nMOS "
                                                 "devices, from a run of the supply bench.")
    parser.add_argument("folder", help=f"the run folder, which holds the deck {DECK}, its log {LOG} and {NODES}")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        # read the netlist that ran
        units = leaves(folder / DECK)
        if not any(unit.cell == CELL for unit in units):
            raise HeadroomError(f"the deck's netlist defines no subcircuit {CELL}, or it holds no devices")
        devices = [unit.path for unit in units if unit.model == MOS]
        progress(f"{folder / DECK}: {len(devices)} {MOS}, {sum(unit.model == HBT for unit in units)} {HBT}")

        # read the transistors at their terminals
        hbts = hbt_headroom(units, voltages(_read(folder / NODES, "node voltages")))

        # read the nMOS tables
        found = margins(_read(folder / LOG, "log"), devices)
    except HeadroomError as error:
        progress(str(error))
        return 1

    for name, readings in hbts.items():
        for path, vce, vbc in readings:
            progress(f"{name} {path}: vce {vce:.5f} V, vbc {vbc:.5f} V")
        print(f"vce_{name} = {min(vce for _, vce, _ in readings):.6g}")
        print(f"vbc_{name} = {max(vbc for _, _, vbc in readings):.6g}")
    for device, margin in found.items():
        progress(f"{device} vds - vdss {margin:.4f} V")
    device = min(found, key=found.get)
    progress(f"least at {device}")
    print(f"vds_margin_min = {found[device]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
