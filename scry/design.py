"""Design file reader"""

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

from . import board as boardlib
from . import parasitics as parasiticslib
from .sizes import CAPACITORS, RESISTORS, SECTIONS, corner_line, drawable, read_table, sections

STEP1 = ("f_mid", "length", "ct_scale")
BIAS = ("q1_ic", "q1_vce", "cascode_vds", "q2_ic", "q2_vce", "mf_ids", "mf_vds", "mf_vsb")
STEP2 = ("points", "poles", "s11_margin_db", "pad_c")
PARTS = ("inductor_steps", "inductor_e24_to", "inductor_tolerance", "capacitor_e24", "capacitor_tolerance")
STEPS35 = ("widths", "start", "cl_lengths", "cf2_lengths", "grid", "gain_margin_db", "iterations", "balance_points",
           "p_max")
PARASITICS = parasiticslib.MODEL_NETS

# sizes that steps 1 and 2 write
SIZED = ("cmim.cex", "cmim.cc", "cmim.cl", "cmim.cf2", "board.ls", "board.l1", "board.c1", "board.l2", "board.q")


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Design:
    path: Path
    block: str
    nominal: str
    step1: dict
    bias: dict
    step2: dict
    steps3to5: dict
    parts: boardlib.Series
    capacitors: boardlib.Series
    parasitics: dict
    sizes: dict
    couplings: dict = dataclasses.field(default_factory=dict)
    parasitics_path: Path = None


def bare(design):
    """The design without the layout's net capacitances, as the schematic has none."""
    return dataclasses.replace(design, parasitics={name: 0.0 for name in design.parasitics}, couplings={})


def _numbers(table, keys, where, path, positive=True):
    if not isinstance(table, dict):
        raise DesignError(f"{path}: section [{where}] is missing")
    if unknown := sorted(set(table) - set(keys)):
        raise DesignError(f"{path}: [{where}] has unknown key {', '.join(unknown)}")
    values = {}
    for key in keys:
        if key not in table:
            raise DesignError(f"{path}: [{where}] lacks {key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"{path}: {where}.{key} must be a number, not {value!r}")
        if not math.isfinite(value):
            raise DesignError(f"{path}: {where}.{key} must be a finite number, not {value!r}")
        if positive and not value > 0:
            raise DesignError(f"{path}: {where}.{key} must be positive, not {value!r}")
        values[key] = value
    return values


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _pair(value, where, path):
    if not (isinstance(value, list) and len(value) == 2 and all(_is_number(v) and v >= 0 for v in value)):
        raise DesignError(f"{path}: parts.{where} must be two numbers of 0 or more, not {value!r}")
    return value


def _tiers(value, where, path, largest):
    """Tolerance tiers [below, absolute, relative], rising, the last one above the largest value."""
    if not (isinstance(value, list) and value and all(isinstance(tier, list) and len(tier) == 3 for tier in value)):
        raise DesignError(f"{path}: parts.{where} must be a list of [below, absolute, relative] tiers, not {value!r}")
    for tier in value:
        if not all(_is_number(v) and v >= 0 for v in tier) or tier[0] <= 0:
            raise DesignError(f"{path}: parts.{where} tier {tier!r} must hold a positive bound and two numbers of 0 or more")
    bounds = [tier[0] for tier in value]
    if bounds != sorted(bounds) or len(set(bounds)) != len(bounds):
        raise DesignError(f"{path}: parts.{where} tiers must rise")
    if bounds[-1] <= largest:
        raise DesignError(f"{path}: parts.{where} tiers end at {bounds[-1]:g}, under the largest part {largest:g}")
    return tuple(tuple(float(v) for v in tier) for tier in value)


def _parts(table, path):
    if not isinstance(table, dict):
        raise DesignError(f"{path}: section [parts] is missing")
    if unknown := sorted(set(table) - set(PARTS)):
        raise DesignError(f"{path}: [parts] has unknown key {', '.join(unknown)}")
    for key in PARTS:
        if key not in table:
            raise DesignError(f"{path}: [parts] lacks {key}")

    # inductors in fixed steps, then E24
    steps = table["inductor_steps"]
    if not (isinstance(steps, list) and len(steps) == 3 and all(_is_number(v) and v > 0 for v in steps) and steps[0] < steps[1]):
        raise DesignError(f"{path}: parts.inductor_steps must be from, to and step, not {steps!r}")
    count = round((steps[1] - steps[0]) / steps[2])
    values = [round(steps[0] + index * steps[2], 15) for index in range(count + 1)]
    values += [v for v in boardlib.e_series(boardlib.E24, steps[1], table["inductor_e24_to"]) if v > values[-1] * (1 + 1e-9)]
    inductors = boardlib.Series(tuple(values), _tiers(table["inductor_tolerance"], "inductor_tolerance", path, values[-1]))

    low, high = _pair(table["capacitor_e24"], "capacitor_e24", path)
    if not 0 < low < high:
        raise DesignError(f"{path}: parts.capacitor_e24 must rise from a positive value, not {[low, high]!r}")
    values = boardlib.e_series(boardlib.E24, low, high)
    capacitors = boardlib.Series(values, _tiers(table["capacitor_tolerance"], "capacitor_tolerance", path, values[-1]))
    return inductors, capacitors


def _sides(value, count, where, path):
    if not (isinstance(value, list) and len(value) == count and all(_is_number(v) and v > 0 for v in value)):
        raise DesignError(f"{path}: steps3to5.{where} must be {count} positive numbers, not {value!r}")
    return [float(v) for v in value]


def _steps3to5(table, path):
    if not isinstance(table, dict):
        raise DesignError(f"{path}: section [steps3to5] is missing")
    if unknown := sorted(set(table) - set(STEPS35)):
        raise DesignError(f"{path}: [steps3to5] has unknown key {', '.join(unknown)}")
    for key in STEPS35:
        if key not in table:
            raise DesignError(f"{path}: [steps3to5] lacks {key}")
    found = {"widths": _sides(table["widths"], 3, "widths", path), "start": _sides(table["start"], 3, "start", path)}
    for key in ("cl_lengths", "cf2_lengths"):
        found[key] = _sides(table[key], 2, key, path)
        if not found[key][0] < found[key][1]:
            raise DesignError(f"{path}: steps3to5.{key} must rise")
    for key, least in (("grid", 2), ("iterations", 1)):
        if not (isinstance(table[key], int) and not isinstance(table[key], bool) and table[key] >= least):
            raise DesignError(f"{path}: steps3to5.{key} must be a whole number of {least} or more, not {table[key]!r}")
        found[key] = table[key]
    if not (_is_number(table["gain_margin_db"]) and table["gain_margin_db"] >= 0):
        raise DesignError(f"{path}: steps3to5.gain_margin_db must be a finite number of 0 or more")
    found["gain_margin_db"] = float(table["gain_margin_db"])
    points = table["balance_points"]
    if not (isinstance(points, list) and len(points) == 2):
        raise DesignError(f"{path}: steps3to5.balance_points must hold two points, one on either side of P = 0.5")
    found["balance_points"] = [_sides(point, 3, "balance_points", path) for point in points]
    if not (_is_number(table["p_max"]) and 0 < table["p_max"] < 1):
        raise DesignError(f"{path}: steps3to5.p_max must lie between 0 and 1, not {table['p_max']!r}")
    found["p_max"] = float(table["p_max"])
    return found


def load(path):
    path = Path(path)
    table = read_table(path, DesignError)

    known = {"block", "nominal", "parasitics", "step1", "bias", "step2", "steps3to5", "parts", "sizes"}
    if unknown := sorted(set(table) - known):
        raise DesignError(f"{path}: unknown key {', '.join(unknown)}")
    for key in ("block", "nominal"):
        if not isinstance(table.get(key), str) or not table[key]:
            raise DesignError(f"{path}: {key} must be a name")
    if not isinstance(table.get("parasitics"), str) or not table["parasitics"]:
        raise DesignError(f"{path}: parasitics must name the file of the layout's net capacitances")

    step1 = _numbers(table.get("step1"), STEP1, "step1", path)
    bias = _numbers(table.get("bias"), BIAS, "bias", path)
    step2 = _numbers(table.get("step2"), STEP2, "step2", path, positive=False)
    for key in ("points", "poles"):
        if not (isinstance(step2[key], int) and step2[key] >= 2):
            raise DesignError(f"{path}: step2.{key} must be a whole number of 2 or more, not {step2[key]!r}")
    if step2["s11_margin_db"] < 0 or step2["pad_c"] < 0:
        raise DesignError(f"{path}: step2.s11_margin_db and step2.pad_c must not be negative")
    steps3to5 = _steps3to5(table.get("steps3to5"), path)
    inductors, capacitors = _parts(table.get("parts"), path)
    parasitics_path = path.parent / table["parasitics"]
    try:
        parasitics = parasiticslib.load(parasitics_path)
    except parasiticslib.ParasiticsError as error:
        raise DesignError(f"{path}: {error}") from None

    # the sizes of the block's other devices
    sizes = table.get("sizes")
    if not isinstance(sizes, dict):
        raise DesignError(f"{path}: section [sizes] is missing")
    expected = {"hbt", "cascode", "feedforward", "rppd", "cmim", "board"}
    if unknown := sorted(set(sizes) - expected):
        raise DesignError(f"{path}: [sizes] has unknown section {', '.join(unknown)}")
    drawable(sections(sizes, path, DesignError, "sizes.", SIZED), path, DesignError)
    return Design(path, table["block"], table["nominal"], step1, bias, step2, steps3to5, inductors, capacitors,
                  parasitics.ground, sizes, parasitics.couplings, parasitics_path)


def sizes_text(design, sized, source, corners):
    """sizes.toml: the design's own sizes with the sized values of steps 1 and 2 put in.

    corners is the pair of corner names and definitions digest that the sizes were made at.
    """
    given = design.sizes
    lines = [f"# gnss_lna sizes", corner_line(*corners),
             f"# Written by `scry size` from {source}; do not edit. Change the design file and run it again.", ""]

    def section(name):
        if name not in given or not isinstance(given[name], dict):
            raise DesignError(f"{design.path}: [sizes.{name}] is missing")
        return given[name]

    for name in ("hbt", "cascode", "feedforward"):
        lines.append(f"[{name}]")
        for key in SECTIONS[name]:
            if key not in section(name):
                raise DesignError(f"{design.path}: [sizes.{name}] lacks {key}")
            lines.append(f"{key} = {section(name)[key]!r}")
        lines.append("")

    lines.append("[rppd]")
    for key in RESISTORS:
        if key not in section("rppd"):
            raise DesignError(f"{design.path}: [sizes.rppd] lacks {key}")
        lines.append(f"{key} = {section('rppd')[key]!r}")
    lines.append("")

    lines.append("[cmim]")
    cmim = dict(section("cmim"))
    for name in ("cex", "cc", "cl", "cf2"):
        if name in cmim:
            raise DesignError(f"{design.path}: [sizes.cmim] must leave {name} to Scry's steps")
        width, length = sized[f"cmim.{name}"]
        cmim[name] = [width, length, 1]
    for key in CAPACITORS:
        if key not in cmim:
            raise DesignError(f"{design.path}: [sizes.cmim] lacks {key}")
        lines.append(f"{key} = {cmim[key]!r}")
    lines.append("")

    lines.append("[board]")
    board = dict(section("board"))
    for key in ("ls", "l1", "c1", "l2", "q"):
        if key in board:
            raise DesignError(f"{design.path}: [sizes.board] must leave {key} to step 2")
        board[key] = sized[f"board.{key}"]
    for key in SECTIONS["board"]:
        if key not in board:
            raise DesignError(f"{design.path}: [sizes.board] lacks {key}")
        lines.append(f"{key} = {board[key]!r}")
    return "\n".join(lines) + "\n"
