"""Limits file reader"""

import hashlib
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KITS = ("ihp-sg13g2",)
KIND = "analog"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
DEVIATIONS = ("bcs", "wcs")

TOP_KEYS = ("kind", "kit", "corner", "spec")
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap", "hbt", "params")
ROW_KEYS = ("name", "figure", "min", "max", "unit", "about", "stretch", "samples", "corners",
            "reason", "statistic", "at", "out_of_reach", "cell")

FIGURE = re.compile(r"\w+\.\w+")

ABSOLUTE_ZERO = -273.15


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str
    params: dict = field(hash=False)


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    stretch: bool
    samples: int | None
    corners: tuple | None
    about: str

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def quantity(self):
        return self.figure.split(".")[1]


@dataclass(frozen=True)
class Spec:
    path: Path
    kind: str
    kit: str
    corners: tuple[Corner, ...]
    rows: tuple[Row, ...]

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"{self.path}: no corner named {name!r}")

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"{self.path}: no spec row named {name!r}")

    def param(self, name):
        """A corner parameter that every corner holds with one value, such as a band edge or rsource."""
        first = None
        for corner in self.corners:
            if name not in corner.params:
                raise SpecError(f"{self.path}: corner {corner.name} has no parameter {name}")
            if first is None:
                first = corner
            elif corner.params[name] != first.params[name]:
                raise SpecError(f"{self.path}: parameter {name} is {first.params[name]!r} at corner {first.name}"
                                f" but {corner.params[name]!r} at corner {corner.name}")
        return first.params[name]


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise SpecError(f"{where} must be a finite number, not {value!r}")
    return float(value)


def _text(value, where):
    if not isinstance(value, str):
        raise SpecError(f"{where} must be a string, not {value!r}")
    return value


def _name(table, where):
    if "name" not in table:
        raise SpecError(f"{where} lacks name")
    name = _text(table["name"], f"{where} name")
    if not name:
        raise SpecError(f"{where} has an empty name")
    return name


def _tables(table, key, path):
    given = table.get(key, [])
    if not isinstance(given, list) or not all(isinstance(item, dict) for item in given):
        raise SpecError(f"{path}: {key} must be written as [[{key}]] tables")
    if not given:
        raise SpecError(f"{path}: the file has no [[{key}]]")
    return given


def _corner(table, index, path):
    where = f"{path}: corner {index}"
    name = _name(table, where)
    where = f"{path}: corner {name}"
    if unknown := sorted(set(table) - set(CORNER_KEYS)):
        raise SpecError(f"{where} has unknown key {', '.join(unknown)}")
    for key in ("process", "vdd", "temp"):
        if key not in table:
            raise SpecError(f"{where} lacks {key}")

    # check process and deviations
    process = table["process"]
    if process not in PROCESSES:
        raise SpecError(f"{where} has unknown process {process!r}, expected one of {', '.join(PROCESSES)}")
    deviations = {}
    for key in ("res", "cap", "hbt"):
        value = table.get(key)
        if value is None:
            deviations[key] = "typ"
        elif value in DEVIATIONS:
            deviations[key] = value
        else:
            raise SpecError(f"{where} has unknown {key} {value!r}, expected bcs or wcs (leave it out for typical)")

    # read parameters
    params = table.get("params", {})
    if not isinstance(params, dict):
        raise SpecError(f"{where} params must be a table of numbers")
    params = {key: _number(value, f"{where} parameter {key}") for key, value in params.items()}

    temp = _number(table["temp"], f"{where} temp")
    if not temp > ABSOLUTE_ZERO:
        raise SpecError(f"{where} temp {temp!r} C is not above absolute zero")
    return Corner(name=name, process=process, vdd=_number(table["vdd"], f"{where} vdd"), temp=temp,
                  res=deviations["res"], cap=deviations["cap"], hbt=deviations["hbt"], params=params)


def _row(table, index, path, corner_names):
    where = f"{path}: spec row {index}"
    name = _name(table, where)
    where = f"{path}: spec row {name}"
    if unknown := sorted(set(table) - set(ROW_KEYS)):
        raise SpecError(f"{where} has unknown key {', '.join(unknown)}")

    # check figure
    if "figure" not in table:
        raise SpecError(f"{where} lacks figure")
    figure = _text(table["figure"], f"{where} figure")
    if not FIGURE.fullmatch(figure):
        raise SpecError(f"{where} figure {figure!r} is not of the form BENCH.NAME")

    # check bounds
    if "min" not in table and "max" not in table:
        raise SpecError(f"{where} has neither min nor max")
    low = _number(table["min"], f"{where} min") if "min" in table else None
    high = _number(table["max"], f"{where} max") if "max" in table else None
    if low is not None and high is not None and low > high:
        raise SpecError(f"{where} min {low!r} is above max {high!r}")

    # check optional keys
    stretch = table.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SpecError(f"{where} stretch must be true or false, not {stretch!r}")
    samples = table.get("samples")
    if samples is not None:
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
            raise SpecError(f"{where} samples must be a whole number, 1 or more, not {samples!r}")
    corners = table.get("corners")
    if corners is not None:
        if not isinstance(corners, list) or not all(isinstance(corner, str) for corner in corners):
            raise SpecError(f"{where} corners must be a list of corner names")
        if not corners:
            raise SpecError(f"{where} corners names no corner")
        if missing := [corner for corner in corners if corner not in corner_names]:
            raise SpecError(f"{where} names corner {', '.join(missing)}, which the file does not define")
        corners = tuple(corners)

    return Row(name=name, figure=figure, min=low, max=high,
               unit=_text(table.get("unit", ""), f"{where} unit"), stretch=stretch, samples=samples,
               corners=corners, about=_text(table.get("about", ""), f"{where} about"))


def _unique(items, what, path):
    seen = set()
    for item in items:
        if item.name in seen:
            raise SpecError(f"{path}: {what} {item.name} is defined twice")
        seen.add(item.name)


def load(path):
    """The limits file as a Spec; anything missing, unknown or out of place raises SpecError."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise SpecError(f"{path}: not UTF-8 text") from None
    except OSError as error:
        raise SpecError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        # Python 3.11 gives the position only inside the message, so take the line from there.
        message = str(error)
        found = re.search(r"\s*\(at line (\d+), column \d+\)", message)
        if found:
            reason = message[:found.start()] + message[found.end():]
            raise SpecError(f"{path}: line {found.group(1)} is garbled ({reason})") from None
        raise SpecError(f"{path}: garbled TOML ({message})") from None

    # check the header
    if unknown := sorted(set(table) - set(TOP_KEYS)):
        raise SpecError(f"{path}: unknown top-level key {', '.join(unknown)}")
    for key in ("kind", "kit"):
        if key not in table:
            raise SpecError(f"{path}: lacks {key}")
    kind = table["kind"]
    if kind != KIND:
        raise SpecError(f"{path}: kind is {kind!r}, expected {KIND!r}")
    kit = table["kit"]
    if kit not in KITS:
        raise SpecError(f"{path}: unknown kit {kit!r}, expected one of {', '.join(KITS)}")

    # read corners and rows
    corners = tuple(_corner(item, index, path) for index, item in enumerate(_tables(table, "corner", path), 1))
    _unique(corners, "corner", path)
    names = {corner.name for corner in corners}
    rows = tuple(_row(item, index, path, names) for index, item in enumerate(_tables(table, "spec", path), 1))
    _unique(rows, "spec row", path)

    return Spec(path=path, kind=kind, kit=kit, corners=corners, rows=rows)


def record(corner):
    """A corner as plain values, to be kept beside what was measured or sized at it."""
    return {"name": corner.name, "process": corner.process, "res": corner.res, "cap": corner.cap, "hbt": corner.hbt,
            "vdd": corner.vdd, "temp": corner.temp, "params": dict(sorted(corner.params.items()))}


def digest(records):
    """A short SHA-256 of a corner set's definitions, the same in any order of the corners."""
    text = json.dumps(sorted(records, key=lambda item: item["name"]), sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def differences(kept, given):
    """How the corners given differ from the kept ones, as phrases; none where the two sets are the same."""
    kept = {item["name"]: item for item in kept}
    given = {item["name"]: item for item in given}
    found = [f"no corner {name}" for name in kept if name not in given]
    found += [f"corner {name} added" for name in given if name not in kept]
    for name in (name for name in given if name in kept):
        old, new = kept[name], given[name]
        for key in sorted(set(old) | set(new)):
            if key == "params":
                before, after = old.get(key) or {}, new.get(key) or {}
                for parameter in sorted(set(before) | set(after)):
                    if before.get(parameter) != after.get(parameter):
                        found.append(f"corner {name} parameter {parameter} {after.get(parameter)!r}, "
                                     f"not {before.get(parameter)!r}")
            elif old.get(key) != new.get(key):
                found.append(f"corner {name} {key} {new.get(key)!r}, not {old.get(key)!r}")
    return found
