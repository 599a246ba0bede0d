# Wide-line spacing check

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gdsread  # noqa: E402
from gdsread import RuleInputError  # noqa: E402


@dataclass(frozen=True)
class Rule:
    layer: str
    width: float
    run: float
    space: float
    name: str

    def label(self):
        return f"{self.layer} wide {self.width:g}/{self.run:g} space {self.space:g}"


@dataclass(frozen=True)
class Violation:
    layer: str
    rule: Rule
    distance: float
    x: float
    y: float

    def describe(self):
        return (f"{self.layer} {self.rule.space:.3f} um rule at ({self.x:.3f}, {self.y:.3f}) um, "
                f"distance {self.distance:.3f} um")


def kit_rules():
    rules = [Rule("Metal1", 0.3, 1.0, 0.22, "M1.e"), Rule("Metal1", 10.0, 10.0, 0.6, "M1.f")]
    for number in range(2, 6):
        rules.append(Rule(f"Metal{number}", 0.39, 1.0, 0.24, f"M{number}.e"))
        rules.append(Rule(f"Metal{number}", 10.0, 10.0, 0.6, f"M{number}.f"))
    rules.append(Rule("TopMetal2", 5.0, 50.0, 5.0, "TM2.bR"))
    return rules


RULES = kit_rules()
METALS = list(dict.fromkeys(rule.layer for rule in RULES))


def load(path, cell_name=None, layer_map=None):
    return gdsread.load(path, cell_name, layer_map, [f"{metal}.drawing" for metal in METALS])


def pair_centre(pair):
    points = [pair.first.p1, pair.first.p2, pair.second.p1, pair.second.p2]
    return sum(point.x for point in points) / 4, sum(point.y for point in points) / 4


def close_pairs(metal, rule, dbu, limit):
    half_width = round(rule.width / 2 / dbu)
    wide = metal.sized(-half_width).sized(half_width)
    if wide.is_empty():
        return []

    # Shielding is turned off because the wide part lies on its own metal, and the shield
    # then hides every pair whose far side is wide too (two wide lines, a notch).
    pairs = metal.separation_check(
        wide, round(limit / dbu),
        metrics=db.Metrics.Projection,
        min_projection=round(rule.run / dbu) + 1,
        shielded=False,
    )
    return list(pairs.each())


def group_pairs(pairs):
    # Count overlapping markers once, because a gap between two wide lines (or a line
    # hidden behind a nearer one) gives several pairs for the same place.
    markers = db.Region()
    for pair in pairs:
        markers.insert(pair.polygon(0))
    groups = list(markers.merged().each())

    # index the merged markers on a coarse grid
    step = 20000
    grid = {}
    for number, group in enumerate(groups):
        box = group.bbox()
        for column in range(box.left // step, box.right // step + 1):
            for row in range(box.bottom // step, box.top // step + 1):
                grid.setdefault((column, row), []).append(number)

    # sort each pair into the marker that holds its centre
    members = [[] for _ in groups]
    for pair in pairs:
        x, y = pair_centre(pair)
        centre = db.Point(round(x), round(y))
        candidates = grid.get((centre.x // step, centre.y // step), [])
        home = next((number for number in candidates if groups[number].inside(centre)), None)
        if home is None:
            members.append([pair])
        else:
            members[home].append(pair)
    return [group for group in members if group]


def nearest(pairs, rule, dbu):
    pair = min(pairs, key=lambda pair: (pair.distance(), pair_centre(pair)))
    x, y = pair_centre(pair)
    return Violation(rule.layer, rule, round(pair.distance() * dbu, 3), x * dbu, y * dbu)


def measure(regions, dbu=0.001, rules=RULES):
    """Violations of the wide-line rules, one per merged marker and rule, least distance first."""
    violations = []
    for rule in rules:
        metal = regions.get(rule.layer)
        if metal is None or metal.is_empty():
            continue
        pairs = close_pairs(metal, rule, dbu, rule.space)
        violations += [nearest(group, rule, dbu) for group in group_pairs(pairs)]
    return sorted(violations, key=worst_first)


def least_space(regions, dbu=0.001, rules=RULES, reach=2.0):
    """The closest neighbour of a wide line within reach times the rule space, or None."""
    found = []
    for rule in rules:
        metal = regions.get(rule.layer)
        if metal is None or metal.is_empty():
            continue
        pairs = close_pairs(metal, rule, dbu, rule.space * reach)
        if pairs:
            found.append(nearest(pairs, rule, dbu))
    return min(found, key=worst_first) if found else None


def worst_first(violation):
    return violation.distance, violation.layer, violation.rule.space, violation.x, violation.y


def report(regions, dbu):
    violations = measure(regions, dbu)

    # print each rule's count
    for rule in RULES:
        count = sum(1 for violation in violations if violation.rule == rule)
        print(f"{rule.label()}: {count} violation{'' if count == 1 else 's'}", flush=True)

    # print the totals
    print(f"violations = {len(violations)}")
    if violations:
        worst = violations[0]
        print(f"worst_um = {worst.distance:.3f}")
        print(f"worst: {worst.describe()}")
        return

    least = least_space(regions, dbu)
    if least is None:
        print("least: no wide line has a neighbour within twice its rule space")
    else:
        print(f"least_um = {least.distance:.3f}")
        print(f"least: {least.describe()}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wide_space", description="Spacing beside wide metal lines")
    parser.add_argument("gds", help="GDS or OASIS file")
    parser.add_argument("--cell", help="cell to check, needed when the file has several top cells")
    parser.add_argument("--layers", help="KLayout layer properties file (default: the kit's sg13g2.lyp)")
    parser.add_argument("--netlist", help="netlist that must define the measured cell")
    args = parser.parse_args(argv)

    try:
        regions, dbu, cell_name = load(args.gds, args.cell, args.layers)
        if args.netlist:
            gdsread.check_netlist(args.netlist, cell_name)
    except RuleInputError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 2
    print(f"checking cell {cell_name} of {args.gds}", flush=True)
    report(regions, dbu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
