# LU.b, N+ area to substrate tie distance

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gdsread  # noqa: E402
from gdsread import RuleInputError  # noqa: E402

LIMIT = 20.0  # um
GRID = 0.1  # um between sample points
FINE = 0.005  # um between the points of the refined search

NAMES = [
    "Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
    "TRANS.drawing", "EmWind.drawing", "EmWiHV.drawing", "Cont.drawing",
]


@dataclass
class Area:
    polygon: db.Polygon
    distance: float  # um to the nearest tie, from its farthest point
    x: float
    y: float


def n_plus_areas(layers):
    """N+ outside a well: n-doped Activ (FET sources and drains, HBT collector contacts) and HBT emitters."""
    doped = layers["Activ"] - layers["pSD"] - layers["nSD"]
    emitters = layers["EmWind"] + layers["EmWiHV"]
    return ((doped + emitters) - layers["NWell"]).merged()


def substrate_ties(layers):
    """Contacted p+ Activ on the substrate; a p+ ring without contacts ties nothing."""
    ties = layers["Activ"] & layers["pSD"]
    ties = ties - layers["NWell"] - layers["PWell"] - layers["TRANS"]
    return ties.merged().interacting(layers["Cont"])


def tie_segments(ties, dbu):
    """Every edge of the ties as rows of x1, y1, x2, y2 in um."""
    rows = [(edge.x1, edge.y1, edge.x2, edge.y2) for edge in ties.edges()]
    return np.array(rows, dtype=float).reshape(-1, 4) * dbu


def nearest(points, segments):
    """Distance in um from each point to the nearest segment."""
    best = np.full(len(points), np.inf)
    if len(segments) == 0:
        return best
    start = segments[:, 0:2]
    along = segments[:, 2:4] - start
    length = np.maximum((along ** 2).sum(axis=1), 1e-18)
    for first in range(0, len(points), 2048):
        chunk = points[first:first + 2048, None, :]
        offset = chunk - start[None, :, :]
        share = np.clip((offset * along[None, :, :]).sum(axis=2) / length[None, :], 0.0, 1.0)
        gap = offset - share[:, :, None] * along[None, :, :]
        best[first:first + 2048] = np.sqrt((gap ** 2).sum(axis=2)).min(axis=1)
    return best


def samples(polygon, step, dbu):
    """Points of a polygon in um: its corners, its edges and a grid inside, at most step apart."""
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    for hole in range(polygon.holes()):
        points += [(point.x, point.y) for point in polygon.each_point_hole(hole)]

    # walk each trapezoid row by row, in database units
    pitch = max(1, round(step / dbu))
    for piece in polygon.decompose_trapezoids():
        corners = [(point.x, point.y) for point in piece.each_point()]
        box = piece.bbox()
        for y in list(range(box.bottom, box.top, pitch)) + [box.top]:
            left, right = span_at(corners, y)
            columns = np.concatenate([np.arange(left, right, pitch / 1.0), [right]])
            points += [(x, y) for x in columns]
    return np.array(points, dtype=float) * dbu


def span_at(corners, y):
    """Left and right x of a trapezoid at height y."""
    crossings = []
    for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]):
        if min(y1, y2) <= y <= max(y1, y2):
            if y1 == y2:
                crossings += [x1, x2]
            else:
                crossings.append(x1 + (x2 - x1) * (y - y1) / (y2 - y1))
    return min(crossings), max(crossings)


def farthest(polygon, segments, dbu):
    """The point of a polygon farthest from every tie, and its distance in um."""
    points = samples(polygon, GRID, dbu)
    distance = nearest(points, segments)
    index = int(np.argmax(distance))
    if not np.isfinite(distance[index]):
        return Area(polygon, float("inf"), *points[index])

    # refine around the best sample, inside the polygon
    x, y = points[index]
    offsets = np.arange(-GRID, GRID + FINE / 2, FINE)
    grid = np.array([(x + dx, y + dy) for dx in offsets for dy in offsets])
    inside = np.array([polygon.inside(db.Point(round(px / dbu), round(py / dbu))) for px, py in grid])
    grid = grid[inside]
    if len(grid):
        refined = nearest(grid, segments)
        if refined.max() > distance[index]:
            best = int(np.argmax(refined))
            return Area(polygon, float(refined[best]), *grid[best])
    return Area(polygon, float(distance[index]), x, y)


def measure(layers, dbu=0.001):
    """Every N+ area with its farthest distance to a tie, and the ties' count."""
    ties = substrate_ties(layers)
    segments = tie_segments(ties, dbu)
    areas = [farthest(polygon, segments, dbu) for polygon in n_plus_areas(layers).each()]
    return areas, ties.count()


def report(areas, tie_count, limit=LIMIT):
    print(f"lu_b: {len(areas)} N+ areas outside a well, {tie_count} contacted substrate ties, limit {limit:.3f} um")
    over = sorted((area for area in areas if area.distance > limit), key=lambda area: -area.distance)
    worst = max(areas, key=lambda area: area.distance)
    if tie_count == 0:
        print("lu_b: the layout has no contacted substrate tie")
    for area in over[:20]:
        distance = f"{area.distance:.3f} um from a tie" if np.isfinite(area.distance) else "without a tie"
        print(f"lu_b: N+ area at ({area.x:.3f}, {area.y:.3f}) um is {distance}")
    print(f"violations = {len(over)}")
    if np.isfinite(worst.distance):
        print(f"worst_um = {worst.distance:.3f}")
        print(f"worst: N+ area at ({worst.x:.3f}, {worst.y:.3f}) um, {worst.distance:.3f} um from the nearest tie")
    return len(over)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b: every part of every N+ area outside a well within 20 um of a substrate tie")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--layers", help="KLayout layer properties file (default: the kit's)")
    parser.add_argument("--netlist", help="netlist that must define the measured cell")
    options = parser.parse_args(argv)
    try:
        layers, dbu, cell_name = gdsread.load(options.gds, options.cell, options.layers, NAMES)
        if options.netlist:
            gdsread.check_netlist(options.netlist, cell_name)
        print(f"lu_b: reading {options.gds}, cell {cell_name}", flush=True)
        areas, tie_count = measure(layers, dbu)
        if not areas:
            raise RuleInputError(f"cell {cell_name} of {options.gds} has no N+ area outside a well, "
                                 "so there is nothing to judge")
    except RuleInputError as error:
        print(f"lu_b: {error}", file=sys.stderr)
        return 2
    report(areas, tie_count)
    return 0


if __name__ == "__main__":
    sys.exit(main())
