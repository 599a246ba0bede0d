"""Block sizes file"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

SECTIONS = {
    "hbt": {"unit_nx": int, "q1_units": int, "q2_units": int, "replica_nx": int, "sink_nx": int},
    "cascode": {"w": float, "l": float, "ng": int},
    "feedforward": {"w": float, "l": float, "ng": int},
    "board": {"iref": float, "ls": float, "l1": float, "c1": float, "l2": float, "q": float},
}
RESISTORS = ("rl", "rd", "rf", "rgf", "rb", "rb2", "rr", "rbt")
CAPACITORS = ("cin", "cex", "cc", "cl", "cf1", "cf2", "csf", "cvb", "cdec")

# instance names of the repeated units in the schematic
UNITS = {"hbt.q1_units": "Q1", "hbt.q2_units": "Q2", "cmim.cin.units": "CIN", "cmim.csf.units": "CSF", "cmim.cdec.units": "CDEC"}

# drawable ranges of the kit's PCells, in um
NX_RANGE = (1, 10)
RPPD_W_MIN = 0.5
CMIM_SIDE = (1.14, 150.0)
RPPD_L_MIN = 0.5
NMOS_FINGER_W = (0.15, 10.0)
NMOS_NG_MAX = 100

# The cmim PCell's Cmax, in fF, with the PCell's own formula (CbCapCalc) and its area, perimeter and
# line-width terms. It is tighter than MIM.g, the deck's 5625 um2 a unit.
CMIM_C_MAX = 8000.0
CMIM_AREA_FF = 1.5
CMIM_EDGE_FF = 0.04
CMIM_LWD = 0.01
NMOS_L_MIN = 0.13


class SizesError(Exception):
    pass


def _number(value, kind, where, error=None):
    error = error or SizesError
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise error(f"{where} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise error(f"{where} must be a finite number, not {value!r}")
    if kind is int and value != int(value):
        raise error(f"{where} must be a whole number, not {value!r}")
    if value <= 0:
        raise error(f"{where} must be positive, not {value!r}")
    return kind(value)


def read_text(path, error=None):
    """A UTF-8 text file; a missing, unreadable or binary file raises error (SizesError by default) naming the file."""
    error = error or SizesError
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not UTF-8 text") from None
    except OSError as problem:
        raise error(f"{path}: cannot be read ({problem.strerror or problem})") from None


def read_table(path, error=None):
    """A TOML file as a dict; a missing or garbled file raises error (SizesError by default) naming the file."""
    error = error or SizesError
    text = read_text(path, error)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: {problem}") from None


def corner_line(names, digest):
    """The second line of a sizes file: the corners it was sized at and the digest of their definitions."""
    return f"# corners: {' '.join(names)} (definitions {digest})"


def recorded_corners(path, error=None):
    """The corner names and the digest that a sizes file written by scry size records."""
    error = error or SizesError
    lines = read_text(path, error).splitlines()
    if not any(line.startswith("# Written by `scry size`") for line in lines[:4]):
        raise error(f"{path} was not written by scry size")
    found = re.fullmatch(r"# corners: (\S+(?: \S+)*) \(definitions ([0-9a-f]{12})\)", lines[1]) if len(lines) > 1 else None
    if not found:
        raise error(f"{path} records no corners that it was sized at")
    return found[1].split(), found[2]


def sections(table, path, error=None, prefix="", left=()):
    """The sections of a sizes table as a flat dict, every key named in left ("cmim.cex", "board.ls") left out."""
    error = error or SizesError
    flat = {}

    # read plain sections
    for section, keys in SECTIONS.items():
        given = table.get(section)
        if not isinstance(given, dict):
            raise error(f"{path}: section [{prefix}{section}] is missing")
        if unknown := sorted(set(given) - set(keys)):
            raise error(f"{path}: [{prefix}{section}] has unknown key {', '.join(unknown)}")
        for key, kind in keys.items():
            if f"{section}.{key}" in left:
                if key in given:
                    raise error(f"{path}: [{prefix}{section}] must leave {key} to Scry's steps")
                continue
            if key not in given:
                raise error(f"{path}: [{prefix}{section}] lacks {key}")
            flat[f"{section}.{key}"] = _number(given[key], kind, f"{path}: {prefix}{section}.{key}", error)

    # read resistor and capacitor lists
    for section, names, fields in (("rppd", RESISTORS, ("w", "l", "b")), ("cmim", CAPACITORS, ("w", "l", "units"))):
        given = table.get(section)
        if not isinstance(given, dict):
            raise error(f"{path}: section [{prefix}{section}] is missing")
        if unknown := sorted(set(given) - set(names)):
            raise error(f"{path}: [{prefix}{section}] has unknown key {', '.join(unknown)}")
        for name in names:
            if f"{section}.{name}" in left:
                if name in given:
                    raise error(f"{path}: [{prefix}{section}] must leave {name} to Scry's steps")
                continue
            if name not in given:
                raise error(f"{path}: [{prefix}{section}] lacks {name}")
            value = given[name]
            if not isinstance(value, list) or len(value) != 3:
                raise error(f"{path}: {prefix}{section}.{name} must be a list of {', '.join(fields)}")
            for field, number in zip(fields, value):
                kind = float if field in ("w", "l") else int
                where = f"{section}.{name}.{field}"
                if field == "b":
                    if isinstance(number, bool) or not isinstance(number, int) or number < 0:
                        raise error(f"{path}: {prefix}{where} must be a whole number of bends, 0 or more, not {number!r}")
                    flat[where] = number
                else:
                    flat[where] = _number(number, kind, f"{path}: {prefix}{where}", error)
    return flat


def drawable(flat, path, error=None):
    """Raise error where a size is outside what the kit's PCells can draw; sizes not in flat are passed over."""
    error = error or SizesError

    def fail(message):
        raise error(f"{path}: {message}")

    for key in ("hbt.unit_nx", "hbt.replica_nx", "hbt.sink_nx"):
        if key in flat and not NX_RANGE[0] <= flat[key] <= NX_RANGE[1]:
            fail(f"{key} = {flat[key]} is outside the npn13G2 range {NX_RANGE[0]} to {NX_RANGE[1]}")
    for name in RESISTORS:
        if f"rppd.{name}.w" not in flat:
            continue
        if flat[f"rppd.{name}.w"] < RPPD_W_MIN:
            fail(f"rppd.{name}.w = {flat[f'rppd.{name}.w']} um is under the rppd minimum of {RPPD_W_MIN} um")
        if flat[f"rppd.{name}.l"] < RPPD_L_MIN:
            fail(f"rppd.{name}.l = {flat[f'rppd.{name}.l']} um is under the rppd minimum of {RPPD_L_MIN} um")
    for name in CAPACITORS:
        if f"cmim.{name}.w" not in flat:
            continue
        for field in ("w", "l"):
            side = flat[f"cmim.{name}.{field}"]
            if not CMIM_SIDE[0] <= side <= CMIM_SIDE[1]:
                fail(f"cmim.{name}.{field} = {side} um is outside {CMIM_SIDE[0]} to {CMIM_SIDE[1]} um")
        width, length = flat[f"cmim.{name}.w"], flat[f"cmim.{name}.l"]
        if cmim_ff(width, length) > CMIM_C_MAX:
            fail(f"cmim.{name} = {width} x {length} um gives {cmim_ff(width, length):.0f} fF, over the"
                 f" cmim maximum of {CMIM_C_MAX:.0f} fF")

    for key in ("cascode.l", "feedforward.l"):
        if flat[key] < NMOS_L_MIN:
            fail(f"{key} = {flat[key]} um is under the sg13_lv_nmos minimum of {NMOS_L_MIN} um")
    for device in ("cascode", "feedforward"):
        fingers = flat[f"{device}.ng"]
        if fingers > NMOS_NG_MAX:
            fail(f"{device}.ng = {fingers} is over the sg13_lv_nmos maximum of {NMOS_NG_MAX}")
        finger = flat[f"{device}.w"] / fingers
        if not NMOS_FINGER_W[0] <= finger <= NMOS_FINGER_W[1]:
            fail(f"{device}.ng = {fingers} gives {finger:.3g} um fingers, outside the sg13_lv_nmos "
                 f"range of {NMOS_FINGER_W[0]} to {NMOS_FINGER_W[1]} um")


def load(path):
    """The sizes as a flat dict {"cmim.cin.w": 70.0, ...}; any missing, unknown or undrawable value raises SizesError."""
    path = Path(path)
    table = read_table(path)
    expected = set(SECTIONS) | {"rppd", "cmim"}
    if unknown := sorted(set(table) - expected):
        raise SizesError(f"{path}: unknown section {', '.join(unknown)}")
    flat = sections(table, path)
    drawable(flat, path)
    return flat


def cmim_ff(width, length):
    """Capacitance of one cmim unit as the kit's PCell works it out, in fF."""
    width, length = width + CMIM_LWD, length + CMIM_LWD
    return width * length * CMIM_AREA_FF + 2 * (width + length) * CMIM_EDGE_FF


def tcl(flat):
    """The sizes as a Tcl array ::sz, which the schematics read through tcleval()."""
    words = " ".join(f"{key} {value!r}" for key, value in sorted(flat.items()))
    return f"# written by scry.sizes from the sizes file; do not edit\narray set ::sz {{{words}}}\n"


def units_in_schematic(text):
    """{instance prefix: count} of the repeated units that a schematic holds, and the prefixes drawn as vectors."""
    names = re.findall(r"(?m)(?:^|\{)name=([\w\[\]:]+)\s*$", text)
    counts, vectors = {}, set()
    for prefix in UNITS.values():
        counts[prefix] = 0
        for name in names:
            vector = re.fullmatch(rf"{prefix}\[(\d+):(\d+)\]", name)
            if vector:
                counts[prefix] += abs(int(vector.group(1)) - int(vector.group(2))) + 1
                vectors.add(prefix)
            elif re.fullmatch(rf"{prefix}(\d+|[A-Z])", name):
                counts[prefix] += 1
    return counts, vectors


def units_in_netlist(text):
    """{instance prefix: count} of the repeated units in a netlist that xschem wrote."""
    names = re.findall(r"(?mi)^x(\S+)\s", text)
    return {prefix: sum(bool(re.fullmatch(rf"{prefix}(\d+|[A-Z]|\[\d+\])", name, re.I)) for name in names) for prefix in UNITS.values()}


def check_units(flat, schematic=None, netlist=None):
    """Raise SizesError where a schematic or netlist repeats a unit another number of times than the sizes ask.

    A unit drawn as a vector instance (Q1[3:0]) takes its width from the sizes when it is netlisted, so in
    the schematic only its netlist can disagree.
    """
    if schematic:
        found, vectors = units_in_schematic(read_text(schematic))
        where = schematic
    else:
        found, vectors = units_in_netlist(read_text(netlist)), set()
        where = netlist
    wrong = [f"{prefix} has {found[prefix]} units, the sizes ask for {flat[key]}" for key, prefix in UNITS.items()
             if found[prefix] != flat[key] and prefix not in vectors]
    if wrong:
        raise SizesError(f"{where}: " + "; ".join(wrong))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m scry.sizes", description="Check a sizes file and write it as Tcl for xschem.")
    parser.add_argument("sizes")
    parser.add_argument("--tcl", help="write the Tcl array here")
    parser.add_argument("--schematic", action="append", default=[], help="a schematic whose repeated units must agree")
    parser.add_argument("--netlist", action="append", default=[], help="a netlist whose repeated units must agree")
    args = parser.parse_args(argv)
    try:
        flat = load(args.sizes)
        for schematic in args.schematic:
            check_units(flat, schematic=schematic)
        for netlist in args.netlist:
            check_units(flat, netlist=netlist)
    except (SizesError, OSError) as error:
        print(f"sizes: {error}", file=sys.stderr)
        return 1
    if args.tcl:
        Path(args.tcl).parent.mkdir(parents=True, exist_ok=True)
        Path(args.tcl).write_text(tcl(flat))
        print(f"sizes: wrote {args.tcl} from {args.sizes}")
    else:
        print(f"sizes: {args.sizes} holds {len(flat)} values")
    return 0


if __name__ == "__main__":
    sys.exit(main())
