"""Net capacitances from the layout's extraction"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import spice

CELL = "gnss_lna"

# nets that the input-stage and block models hold as nodes
MODEL_NETS = ("rfin", "b1", "e1", "x", "b2", "y", "outp", "outn", "gf", "df", "ff")

# nets that the models hold at AC ground: the supplies, the bias node iref with its decoupling, Mf's source on
# CSF, and the bases of QT and the replica, both fed from iref
AC_GROUND = ("0", "vdd", "vss", "iref", "sf", "bt", "vbr")

# the written precision, in fF
DIGITS = 2

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)


class ParasiticsError(Exception):
    pass


@dataclass(frozen=True)
class Parasitics:
    """Each model net's capacitance to AC ground, and the capacitance between two model nets, in farads."""
    ground: dict
    couplings: dict


def net_of(node):
    """The net of a node: Magic names a net's pieces NET__PIECE."""
    return node.split("__")[0].lower()


def spice_number(word):
    found = NUMBER.fullmatch(word)
    if not found:
        return None
    value = float(found[1]) * SUFFIXES.get((found[2] or "").lower(), 1.0)
    return value if math.isfinite(value) else None


def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ParasiticsError(f"{what} {path} does not exist") from None
    except UnicodeDecodeError:
        raise ParasiticsError(f"{what} {path} is not UTF-8 text") from None
    except OSError as problem:
        raise ParasiticsError(f"{what} {path} cannot be read ({problem.strerror or problem})") from None


def cell_lines(text, where, cell=CELL):
    """The numbered lines of the cell's subcircuit with continuation lines joined, and its ports."""
    if not text.strip():
        raise ParasiticsError(f"{where} is empty")
    lines = spice.joined(text)
    start, end = spice.subcircuit_span(lines, cell, where, ParasiticsError)
    ports = [net_of(word) for word in lines[start][1].split()[2:] if "=" not in word]
    return lines[start + 1:end], ports


def summed(text, where, cell=CELL):
    """Each model net's capacitance to AC ground and each coupling between two model nets, from a Magic netlist.

    Every C element is added to the nets of its two ends, a net being the node name before "__". A C whose
    two ends lie on one net is skipped. A C between two model nets is a coupling, counted once for the pair.
    A C from a model net to an AC-ground net, or to floating metal (a net that reaches no device terminal and
    no port), is that net's capacitance to ground.
    """
    lines, ports = cell_lines(text, where, cell)

    # capacitors, and the nets that reach a device or a port
    capacitors, attached = [], set(ports)
    for number, line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        letter = words[0][0].upper()
        if letter == "C":
            value = spice_number(words[3]) if len(words) == 4 else None
            if value is None or value < 0:
                raise ParasiticsError(f"{where} line {number} is garbled: a capacitor is NAME NODE NODE VALUE, "
                                      f"not {line.strip()!r}")
            capacitors.append((net_of(words[1]), net_of(words[2]), value))
        elif letter == "X":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if not nodes:
                raise ParasiticsError(f"{where} line {number} is garbled: {words[0]} names no nodes")
            attached.update(net_of(node) for node in nodes)
        elif letter in "RLDMQ":
            if len(words) < 4:
                raise ParasiticsError(f"{where} line {number} is garbled: {words[0]} needs its nodes and a value")
        else:
            raise ParasiticsError(f"{where} line {number} is garbled: {words[0]!r} is no element of an extracted netlist")
    if not capacitors:
        raise ParasiticsError(f"{where} holds no capacitance in the subcircuit {cell}")

    # every net with a device is one of the model's or one of its AC grounds
    for first, second, _ in capacitors:
        for net in (first, second):
            if net in attached and net not in MODEL_NETS and net not in AC_GROUND:
                raise ParasiticsError(f"{where}: net {net} is neither a node of Scry's model nor one that it holds at AC "
                                      "ground, so its capacitance has no place")

    # sum to ground and between model nets
    ground = {net: 0.0 for net in MODEL_NETS}
    couplings, seen = {}, set()
    for first, second, value in capacitors:
        seen.update((first, second))
        if first == second:
            continue
        if first in MODEL_NETS and second in MODEL_NETS:
            pair = tuple(sorted((first, second), key=MODEL_NETS.index))
            couplings[pair] = couplings.get(pair, 0.0) + value
        elif first in MODEL_NETS:
            ground[first] += value
        elif second in MODEL_NETS:
            ground[second] += value
    missing = [net for net in MODEL_NETS if net not in seen]
    if missing:
        raise ParasiticsError(f"{where} holds no capacitance of net {', '.join(missing)}, which Scry's model needs")
    return Parasitics(ground, couplings)


def extract(path, cell=CELL):
    return summed(read_text(path, "the extracted netlist"), str(path), cell)


def femtofarads(value):
    return f"{value * 1e15:.{DIGITS}f}e-15"


def text(parasitics, source):
    """The parasitics file, at the written precision; couplings that round to nothing are left out."""
    lines = [f"# {CELL} net capacitances",
             f"# Written by `python -m scry.parasitics` from {source}; do not edit. Run `make parasitics` after the layout changes.",
             "", "# each net's capacitance to AC ground, summed over its pieces", "[ground]"]
    lines += [f"{net} = {femtofarads(parasitics.ground[net])}" for net in MODEL_NETS]
    lines += ["", "# capacitance between two nets of the model, counted once", "[coupling]"]
    for (first, second), value in sorted(parasitics.couplings.items(), key=lambda item: -item[1]):
        if round(value * 1e15, DIGITS) > 0:
            lines.append(f"{first}-{second} = {femtofarads(value)}")
    return "\n".join(lines) + "\n"


def _value(value, where, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ParasiticsError(f"{path}: {where} must be a capacitance of 0 or more, not {value!r}")
    return float(value)


def load(path):
    """The parasitics file, checked: every model net once, and couplings only between two model nets."""
    path = Path(path)
    try:
        table = tomllib.loads(read_text(path, "the parasitics file"))
    except tomllib.TOMLDecodeError as problem:
        raise ParasiticsError(f"{path}: {problem}") from None
    if unknown := sorted(set(table) - {"ground", "coupling"}):
        raise ParasiticsError(f"{path}: unknown section {', '.join(unknown)}")
    ground, coupling = table.get("ground"), table.get("coupling", {})
    if not isinstance(ground, dict):
        raise ParasiticsError(f"{path}: section [ground] is missing")
    if not isinstance(coupling, dict):
        raise ParasiticsError(f"{path}: coupling must be a section")

    if unknown := sorted(set(ground) - set(MODEL_NETS)):
        raise ParasiticsError(f"{path}: [ground] has net {', '.join(unknown)}, which is no node of Scry's model")
    if missing := [net for net in MODEL_NETS if net not in ground]:
        raise ParasiticsError(f"{path}: [ground] lacks net {', '.join(missing)}, which Scry's model needs")
    found_ground = {net: _value(ground[net], f"ground.{net}", path) for net in MODEL_NETS}

    couplings = {}
    for key, value in coupling.items():
        nets = key.split("-")
        if len(nets) != 2 or not all(net in MODEL_NETS for net in nets) or nets[0] == nets[1]:
            raise ParasiticsError(f"{path}: coupling {key} must name two different nets of Scry's model as NET-NET")
        pair = tuple(sorted(nets, key=MODEL_NETS.index))
        if pair in couplings:
            raise ParasiticsError(f"{path}: the coupling between {pair[0]} and {pair[1]} is given twice")
        couplings[pair] = _value(value, f"coupling.{key}", path)
    return Parasitics(found_ground, couplings)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scry.parasitics",
                                     description="Write the net capacitances that Scry counts from Magic's extraction.")
    parser.add_argument("netlist", help="Magic's extracted netlist of the block")
    parser.add_argument("--write", required=True, help="the parasitics file to write")
    parser.add_argument("--cell", default=CELL, help=f"the subcircuit (default {CELL})")
    args = parser.parse_args(argv)
    try:
        found = extract(args.netlist, args.cell)
        written = text(found, args.netlist)
        out = Path(args.write)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(written)
        load(out)
    except (ParasiticsError, OSError) as error:
        print(f"scry.parasitics: {error}", file=sys.stderr)
        return 1
    print(f"parasitics: wrote {args.write} from {args.netlist}: "
          + ", ".join(f"{net} {value * 1e15:.1f} fF" for net, value in found.ground.items()), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
