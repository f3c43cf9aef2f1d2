#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-line metal spacing of flattened GDS cells."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# The arrays are small, so numpy keeps to one BLAS thread.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

PROGRAM = "layout/rules.py"
GDS_HEADER = b"\x00\x06\x00\x02"

# GDS layer and datatype, as in the kit's layer map
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0),
          "metal4": (50, 0), "metal5": (67, 0), "topmetal2": (134, 0)}

LU_B_LIMIT = 20.0
TOLERANCE = 0.001


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layer: str
    figure: str
    width: float
    run: float
    space: float


SPACE_RULES = [SpaceRule("M1.e", "metal1", "metal1_wide_space_um", 0.3, 1.0, 0.22),
               SpaceRule("M1.f", "metal1", "metal1_very_wide_space_um", 10.0, 10.0, 0.6)]
for _number in range(2, 6):
    SPACE_RULES += [
        SpaceRule(f"M{_number}.e", f"metal{_number}", f"metal{_number}_wide_space_um", 0.39, 1.0, 0.24),
        SpaceRule(f"M{_number}.f", f"metal{_number}", f"metal{_number}_very_wide_space_um", 10.0, 10.0, 0.6)]
SPACE_RULES.append(SpaceRule("TM2.bR", "topmetal2", "topmetal2_wide_space_um", 5.0, 50.0, 5.0))

# Spaces out to this range are measured, wider ones count as no neighbour.
SEARCH_MIN = 2.0
SEARCH_FACTOR = 2.0


class LayoutError(Exception):
    """The file can't be checked."""


@dataclass
class Result:
    cell: str
    figures: list
    violations: list


def load(path):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            head = stream.read(4)
    except FileNotFoundError:
        raise LayoutError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise LayoutError(f"{path}: is a folder, not a GDS file") from None
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}") from None
    if not head:
        raise LayoutError(f"{path}: empty file")
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: GDS does not read: {error}") from None

    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"{path}: expected exactly one top cell, found {len(tops)} ({names})")
    top = tops[0]
    if shapes(layout, top, ACTIV).is_empty():
        raise LayoutError(f"{path}: cell {top.name} has no shapes on Activ {ACTIV[0]}/{ACTIV[1]}")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def to_dbu(layout, value):
    return round(value / layout.dbu)


def place(layout, box):
    center = box.center()
    return f"({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f})"


def figure_text(value):
    if value is None:
        return "none"
    if math.isinf(value):
        return "inf"
    return f"{round(value, 3):g}"


# latch-up ties

def segments(polygons, dbu):
    """Edges of the polygons (holes included) as rows x1, y1, x2, y2 in um."""
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
            for polygon in polygons for edge in polygon.each_edge()]
    return np.array(rows, dtype=float).reshape(-1, 4) * dbu


def spans(points, edges):
    """Distance from every point to every edge (points by edges), and the foot points."""
    start = edges[:, :2]
    direction = edges[:, 2:] - start
    length = np.maximum((direction ** 2).sum(axis=1), 1e-30)
    offset = points[:, None, :] - start[None, :, :]
    along = np.clip((offset * direction).sum(axis=2) / length, 0.0, 1.0)
    feet = start[None, :, :] + along[:, :, None] * direction[None, :, :]
    return np.hypot(points[:, None, 0] - feet[:, :, 0], points[:, None, 1] - feet[:, :, 1]), feet


def chunks(count, edges, width=1):
    step = max(1, 1_000_000 // (width * max(1, len(edges))))
    return (slice(first, first + step) for first in range(0, count, step))


def nearest(points, edges):
    """Distance from each point to the nearest edge, and the foot point on that edge."""
    distance = np.empty(len(points))
    foot = np.empty_like(points)
    for part in chunks(len(points), edges):
        gaps, feet = spans(points[part], edges)
        index = gaps.argmin(axis=1)
        rows = np.arange(len(index))
        distance[part] = gaps[rows, index]
        foot[part] = feet[rows, index]
    return distance, foot


def ceiling(boxes, edges):
    """Upper bound of the distance to the nearest edge over each box."""
    # The distance to one edge is convex, so over a box it peaks at a corner.
    bound = np.empty(len(boxes))
    for part in chunks(len(boxes), edges, width=4):
        gaps, _ = spans(corners_of(boxes[part]).reshape(-1, 2), edges)
        bound[part] = gaps.reshape(len(gaps) // 4, 4, -1).max(axis=1).min(axis=1)
    return bound


def inside(points, edges):
    x, y = points[:, :1], points[:, 1:]
    x1, y1, x2, y2 = (edges[:, column][None, :] for column in range(4))
    crossing = (y1 <= y) != (y2 <= y)
    height = np.where(y2 == y1, 1.0, y2 - y1)
    cut = x1 + (y - y1) * (x2 - x1) / height
    return (crossing & (x < cut)).sum(axis=1) % 2 == 1


def split(boxes):
    """Halve each box across its longer side."""
    x1, y1, x2, y2 = boxes.T
    wide = (x2 - x1) >= (y2 - y1)
    xm, ym = (x1 + x2) / 2, (y1 + y2) / 2
    first = np.stack([x1, y1, np.where(wide, xm, x2), np.where(wide, y2, ym)], axis=1)
    second = np.stack([np.where(wide, xm, x1), np.where(wide, y1, ym), x2, y2], axis=1)
    return np.concatenate([first, second])


def corners_of(boxes):
    x1, y1, x2, y2 = boxes.T
    return np.stack([np.stack(pair, axis=1) for pair in ((x1, y1), (x1, y2), (x2, y1), (x2, y2))], axis=1)


def into(points, outline):
    """Each point, or its nearest point on the outline where it lies outside the polygon."""
    within = inside(points, outline)
    gap, foot = nearest(points, outline)
    return np.where(within[:, None], points, foot), within, gap


def farthest(polygon, ties, dbu, floor):
    """Largest distance (um) from any point of the polygon to the tie edges, and that point.

    Branch and bound over boxes: a box whose ceiling can't beat the best point
    so far (or floor) is dropped. The centre and corners of each box are probed,
    moved onto the polygon where they fall outside it.
    """
    outline = segments([polygon], dbu)
    box = polygon.bbox()
    boxes = np.array([[box.left, box.bottom, box.right, box.top]], dtype=float) * dbu

    # only ties within the ceiling of some point of the box can be the nearest
    centre = (boxes[:, :2] + boxes[:, 2:]) / 2
    reach = np.hypot(boxes[0, 2] - boxes[0, 0], boxes[0, 3] - boxes[0, 1]) / 2
    distance, _ = spans(centre, ties)
    ties = ties[distance[0] <= ceiling(boxes, ties)[0] + reach + TOLERANCE]

    best, where = -1.0, None
    while len(boxes):
        centres = (boxes[:, :2] + boxes[:, 2:]) / 2
        reach = np.hypot(boxes[:, 2] - boxes[:, 0], boxes[:, 3] - boxes[:, 1]) / 2
        probes, within, gap = into(np.concatenate([centres, corners_of(boxes).reshape(-1, 2)]), outline)

        found, _ = nearest(probes, ties)
        if found.max() > best:
            best = found.max()
            where = probes[found.argmax()]

        keep = (within[:len(boxes)] | (gap[:len(boxes)] <= reach)) & (reach > TOLERANCE / 2)
        keep[keep] = ceiling(boxes[keep], ties) > max(best, floor) + TOLERANCE
        boxes = split(boxes[keep])
    return best, where


def latchup(layout, top):
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    nwell = shapes(layout, top, NWELL)

    # PWell and the N+ and tie regions, derived as the kit's DRC deck does
    digisub = shapes(layout, top, DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    pwell = db.Region(top.bbox()) - shapes(layout, top, PWELL_BLOCK) - nwell - digisub_gap
    n_active = activ - (psd + shapes(layout, top, NSD_BLOCK))
    n_plus = (n_active & pwell).merged()
    ties = (activ & psd & pwell).merged()

    if n_plus.is_empty():
        return None, []
    if ties.is_empty():
        return math.inf, [f"LU.b: N+ active at {place(layout, polygon.bbox())} has no substrate tie "
                          f"in the cell" for polygon in n_plus.each()]

    # Trapezoids (rectangles when Manhattan) keep the search boxes from straddling
    # a concave outline. A piece under the limit only needs refining while it may
    # still be the worst.
    tie_edges = segments(ties.each(), layout.dbu)
    worst = 0.0
    violations = []
    for polygon in n_plus.each():
        distance, spot = 0.0, None
        for piece in polygon.decompose_trapezoids():
            floor = max(distance, min(worst, LU_B_LIMIT))
            found, where = farthest(piece, tie_edges, layout.dbu, floor)
            if found > distance:
                distance, spot = found, where
        worst = max(worst, distance)
        if distance > LU_B_LIMIT:
            violations.append(f"LU.b: N+ active at ({spot[0]:.3f}, {spot[1]:.3f}) is {distance:.2f} um "
                              f"from the nearest substrate tie, limit {LU_B_LIMIT:g} um")
    return worst, violations


# wide-line spacing

def wide_space(layout, top, rule):
    metal = shapes(layout, top, METALS[rule.layer])
    if rule.layer == "topmetal2":
        candidates = metal - shapes(layout, top, INDUCTOR)
    else:
        candidates = metal

    # wide parts survive shrinking by half the width and growing back
    half = to_dbu(layout, rule.width / 2)
    wide = candidates.sized(-half).sized(half)
    if wide.is_empty():
        return None, []

    search = to_dbu(layout, max(SEARCH_MIN, SEARCH_FACTOR * rule.space))
    run = math.floor(rule.run / layout.dbu + 1e-9) + 1
    pairs = metal.separation_check(wide, search, False, db.Metrics.Euclidian, None, run, None)

    # a gap between two wide lines is found from both sides
    gaps = {}
    for pair in pairs.each():
        gaps.setdefault(pair.bbox(), pair.distance())
    if not gaps:
        return None, []

    limit = to_dbu(layout, rule.space)
    violations = [f"{rule.name}: {rule.layer} space {figure_text(distance * layout.dbu)} um beside a line "
                  f"wider than {rule.width:g} um at {place(layout, box)}, limit {rule.space:g} um"
                  for box, distance in sorted(gaps.items(), key=lambda item: item[1])
                  if distance < limit]
    return min(gaps.values()) * layout.dbu, violations


def check(layout, top):
    figures = []
    violations = []

    worst, found = latchup(layout, top)
    figures.append(("lu_b_worst_um", None if worst is None else round(worst, 2)))
    violations += found

    for rule in SPACE_RULES:
        space, found = wide_space(layout, top, rule)
        figures.append((rule.figure, space))
        violations += found

    return Result(top.name, figures, violations)


def main():
    parser = argparse.ArgumentParser(
        prog=PROGRAM,
        description="Check LU.b (N+ active within 20 um of a substrate tie) and the wide-line "
                    "spaces of Metal1 to Metal5 and TopMetal2 on the top cell of each GDS file.")
    parser.add_argument("gds", nargs="+", help="GDS file with a single top cell")
    args = parser.parse_args()

    try:
        cells = [load(path) for path in args.gds]
        results = [check(layout, top) for layout, top in cells]
    except LayoutError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception as error:  # noqa: BLE001
        print(f"{PROGRAM}: error: check could not run: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(2)

    count = 0
    for result in results:
        for name, value in result.figures:
            print(f"{result.cell}: {name} = {figure_text(value)}")
        for message in result.violations:
            print(f"{PROGRAM}: {result.cell}: {message}", file=sys.stderr)
        count += len(result.violations)

    if count:
        print(f"layout rules: fail ({count} violation{'s' if count > 1 else ''})")
        sys.exit(1)
    print("layout rules: pass")


if __name__ == "__main__":
    main()
