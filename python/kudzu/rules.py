"""Latch-up and wide-metal rule figures of a GDS."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from kudzu.post import Figures

__all__ = [
    "RuleError",
    "SpacingRule",
    "SPACING_RULES",
    "LatchupResult",
    "SpacingResult",
    "load",
    "latchup",
    "wide_spacing",
    "main",
]

# Layers of the kit's DRC deck (rule_decks/layers_def.drc)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)

#: LU.b, the largest distance from N+ active in the p-well to a substrate tie.
TIE_REACH_UM = 20.0

#: Sides of the polygon that stands for a circle when the ties are grown.
CIRCLE_SIDES = 256

#: The smallest space is searched up to this multiple of the rule's value.
SEARCH_FACTOR = 5


class RuleError(ValueError):
    """A layout that cannot be read or checked."""


@dataclass(frozen=True)
class SpacingRule:
    """Space required beside lines wider than width_um over a run above run_um."""

    rule: str
    name: str
    layer: tuple
    width_um: float
    run_um: float
    space_um: float
    exclude: tuple | None = None


def _metal_rules() -> tuple:
    rules = [
        SpacingRule("M1.e", "metal1_wide", (8, 0), 0.3, 1.0, 0.22),
        SpacingRule("M1.f", "metal1_very_wide", (8, 0), 10.0, 10.0, 0.6),
    ]
    for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
        rules.append(SpacingRule(f"M{number}.e", f"metal{number}_wide", layer, 0.39, 1.0, 0.24))
        rules.append(SpacingRule(f"M{number}.f", f"metal{number}_very_wide", layer, 10.0, 10.0, 0.6))

    # Leave inductors out of the wide lines, as the kit's deck does
    rules.append(SpacingRule("TM2.bR", "topmetal2_wide", (134, 0), 5.0, 50.0, 5.0, exclude=IND))
    return tuple(rules)


SPACING_RULES = _metal_rules()


@dataclass
class LatchupResult:
    nplus_shapes: int
    tie_shapes: int
    violations: int
    max_um: float | None
    where: list


@dataclass
class SpacingResult:
    lines: int
    space_min_um: float
    found: bool
    violations: int
    where: list


def load(path: str, cell_name: str | None = None) -> tuple:
    """The layout in path and its cell cell_name (the only top cell if None)."""
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as exc:
        raise RuleError(f"cannot read {path}: {exc}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            names = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
            raise RuleError(f"no cell '{cell_name}' in {path} (top cells: {names})")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}), name the cell to check")
    return layout, tops[0]


def shapes(layout, cell, layer: tuple) -> db.Region:
    """Every polygon of layer under cell, flattened and merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius: int) -> list:
    """The corners of a convex polygon inscribed in a circle, counterclockwise.

    The corners are rounded to the grid, so the hull is taken to keep the
    polygon convex at small radii.
    """
    points = set()
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        points.add((round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return from_lowest(hull(sorted(points)))


def hull(points: list) -> list:
    """The convex hull of sorted points, counterclockwise, without collinear corners."""

    def chain(ordered: list) -> list:
        kept = []
        for point in ordered:
            while len(kept) >= 2:
                (x0, y0), (x1, y1) = kept[-2], kept[-1]
                if (x1 - x0) * (point[1] - y0) - (y1 - y0) * (point[0] - x0) > 0:
                    break
                kept.pop()
            kept.append(point)
        return kept

    lower = chain(points)
    upper = chain(points[::-1])
    return lower[:-1] + upper[:-1]


def from_lowest(points: list) -> list:
    """points turned to start at the lowest, then leftmost, corner."""
    lowest = min(range(len(points)), key=lambda index: (points[index][1], points[index][0]))
    return points[lowest:] + points[:lowest]


def counterclockwise(polygon: db.Polygon) -> list:
    """The hull of polygon from its lowest corner on, counterclockwise."""
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    if area < 0:
        points.reverse()
    return from_lowest(points)


def convex_sum(first: list, second: list) -> list:
    """The Minkowski sum of two convex polygons given as counterclockwise lists."""
    first = first + first[:2]
    second = second + second[:2]
    count_first, count_second = len(first) - 2, len(second) - 2
    points = []
    i = j = 0

    # Walk both outlines in order of edge angle
    while i < count_first or j < count_second:
        points.append((first[i][0] + second[j][0], first[i][1] + second[j][1]))
        ax, ay = first[i + 1][0] - first[i][0], first[i + 1][1] - first[i][1]
        bx, by = second[j + 1][0] - second[j][0], second[j + 1][1] - second[j][1]
        cross = ax * by - ay * bx
        step_first = cross >= 0 and i < count_first
        step_second = cross <= 0 and j < count_second
        if not (step_first or step_second):
            raise RuleError("a polygon to be grown is not convex")
        i += step_first
        j += step_second
    return points


def grown(region: db.Region, radius: int) -> db.Region:
    """region grown by radius (in database units) in every direction.

    The region is cut into convex pieces and each is summed with the circle
    here, because KLayout's own Minkowski sum takes a tenth of a second and
    more for a single long tie.
    """
    if radius <= 0:
        return region
    disk = circle(radius)
    result = db.Region()
    for piece in region.decompose_convex_to_region().each():
        outline = convex_sum(counterclockwise(piece), disk)
        result.insert(db.Polygon([db.Point(x, y) for x, y in outline]))
    return result.merged()


def substrate(layout, cell) -> tuple:
    """N+ active outside the n-wells and the substrate ties, as the kit's deck derives them."""
    activ = shapes(layout, cell, ACTIV)
    nwell = shapes(layout, cell, NWELL)
    digisub = shapes(layout, cell, DIGISUB)
    digisub_edge = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    outside = nwell + shapes(layout, cell, PWELL_BLOCK) + digisub_edge

    nplus = (activ - (shapes(layout, cell, PSD) + shapes(layout, cell, NSD_BLOCK))) - outside
    ties = (activ & shapes(layout, cell, PSD)) - outside
    return nplus.merged(), ties.merged()


def nearby(ties: db.Region, area: db.Region, radius: int) -> db.Region:
    """The ties that can cover some of area when grown by radius."""
    return ties.interacting(area.sized(radius))


def farthest(nplus: db.Region, ties: db.Region, start: int) -> int:
    """The largest distance (database units) from a point of nplus to the nearest tie.

    The ties are grown by an inscribed polygon, so the answer errs high by at
    most 1 - cos(pi / CIRCLE_SIDES) of itself (1.5 nm at 20 um), and by less
    than a database unit either way from the polygon's corners on the grid.
    """
    low, high = 0, start

    # Double the radius until the grown ties cover every N+ point
    rest = nplus - grown(nearby(ties, nplus, high), high)
    while not rest.is_empty():
        low, nplus = high, rest
        high *= 2
        rest = nplus - grown(nearby(ties, nplus, high), high)

    # Bisect, carrying on only with the N+ left uncovered at the lower radius
    while high - low > 1:
        middle = (low + high) // 2
        rest = nplus - grown(nearby(ties, nplus, middle), middle)
        if rest.is_empty():
            high = middle
        else:
            low, nplus = middle, rest
    return high


def latchup(layout, cell) -> LatchupResult:
    """LU.b on cell: N+ area outside the n-wells beyond reach of a substrate tie."""
    nplus, ties = substrate(layout, cell)
    if nplus.is_empty():
        return LatchupResult(0, ties.count(), 0, None, [])
    if ties.is_empty():
        return LatchupResult(nplus.count(), 0, nplus.count(), None, [])

    reach = round(TIE_REACH_UM / layout.dbu)
    beyond = nplus - grown(ties, reach)
    violations = nplus.overlapping(beyond).count()
    where = [part.bbox().center().to_dtype(layout.dbu) for part in beyond.each()]
    return LatchupResult(nplus.count(), ties.count(), violations, farthest(nplus, ties, reach) * layout.dbu, where)


def wide_spacing(layout, cell, rule: SpacingRule) -> SpacingResult:
    """The smallest space beside the wide lines of rule's layer and its violations.

    A layer with no neighbour of a wide line within SEARCH_FACTOR times the
    rule's value reports that search distance as its smallest space.
    """
    dbu = layout.dbu
    metal = shapes(layout, cell, rule.layer)
    candidates = metal - shapes(layout, cell, rule.exclude) if rule.exclude else metal

    # Open by half the width to keep only the parts wider than the limit
    half = round(rule.width_um / 2 / dbu)
    wide = candidates.sized(-half).sized(half)

    # Check metal against the wide parts over a parallel run above the limit
    run = round(rule.run_um / dbu) + 1
    required = round(rule.space_um / dbu)
    search = SEARCH_FACTOR * required

    # Check without shielding, because the wide part's own edges shield it
    # from a second wide line and would hide every wide-to-wide space
    def pairs(distance: int) -> db.EdgePairs:
        return metal.separation_check(wide, distance, False, db.Metrics.Euclidian, None, run, None, False)

    # Merge the markers, so a wide-to-wide space seen from both sides counts once
    markers = pairs(required).polygons().merged()
    near = [pair.distance() for pair in pairs(search).each()]
    where = [marker.bbox().center().to_dtype(dbu) for marker in markers.each()]
    return SpacingResult(
        lines=wide.count(),
        space_min_um=(min(near) if near else search) * dbu,
        found=bool(near),
        violations=markers.count(),
        where=where,
    )


def location(points: list) -> str:
    return ", ".join(f"({point.x:g}, {point.y:g})" for point in points[:3]) + " um"


def note(message: str) -> None:
    print(f"rules: {message}", file=sys.stderr, flush=True)


def main(argv: list | None = None) -> int:
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("cell", nargs="?", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    figures = Figures("rules")

    # Read the layout
    note(f"reading {args.gds}")
    try:
        layout, cell = load(args.gds, args.cell)
    except RuleError as exc:
        return figures.abort(exc)
    note(f"checking cell {cell.name}, database unit {layout.dbu:g} um")

    # Measure LU.b
    note("LU.b: growing the substrate ties")
    tie = latchup(layout, cell)
    figures.report("lub_nplus_shapes", tie.nplus_shapes)
    figures.report("lub_tie_shapes", tie.tie_shapes)
    if tie.nplus_shapes == 0:
        figures.error("LU.b: no N+ active outside an n-well, so the check cannot run")
    elif tie.tie_shapes == 0:
        figures.error("LU.b: no substrate tie (pSD active outside an n-well)")
    else:
        figures.report("lub_max_um", round(tie.max_um, 3))
        note(f"LU.b: farthest N+ point {tie.max_um:.3f} um from a tie ({TIE_REACH_UM:g} um allowed)")
    figures.report("lub_violations", tie.violations)
    if tie.violations:
        figures.error(
            f"LU.b: {tie.violations} N+ shapes reach beyond {TIE_REACH_UM:g} um of a substrate tie"
            + (f", first at {location(tie.where)}" if tie.where else "")
        )

    # Measure the wide-metal spacing rules
    for rule in SPACING_RULES:
        result = wide_spacing(layout, cell, rule)
        figures.report(f"{rule.name}_lines", result.lines)
        figures.report(f"{rule.name}_space_min_um", round(result.space_min_um, 3))
        figures.report(f"{rule.name}_space_required_um", rule.space_um)
        figures.report(f"{rule.name}_violations", result.violations)
        closest = f"{result.space_min_um:.3f} um" if result.found else f"none within {result.space_min_um:g} um"
        note(f"{rule.rule}: wide lines {result.lines}, closest neighbour {closest}, {rule.space_um:g} um required")
        if result.violations:
            figures.error(
                f"{rule.rule}: {result.violations} spaces below {rule.space_um:g} um beside lines wider than "
                f"{rule.width_um:g} um, first at {location(result.where)}"
            )

    return figures.finish()
