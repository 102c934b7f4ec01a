"""Latch-up tie distance and wide-metal spacing."""

import argparse
import math
import os
import sys
from collections import namedtuple

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

TIE_REACH = 20.0

# points on a full circle where a tie's reach turns a corner
ARC_POINTS = 512

WideRule = namedtuple("WideRule", "name layer number space width run")

WIDE_RULES = [
    WideRule("M1.e", "Metal1", (8, 0), 0.22, 0.3, 1.0),
    WideRule("M1.f", "Metal1", (8, 0), 0.6, 10.0, 10.0),
    *[WideRule("Mn.e", layer, number, 0.24, 0.39, 1.0) for layer, number in
      [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))]],
    *[WideRule("Mn.f", layer, number, 0.6, 10.0, 10.0) for layer, number in
      [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))]],
    WideRule("TM2.bR", "TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]

Violation = namedtuple("Violation", "rule x y text")


class LayoutError(Exception):
    """A layout that can't be measured."""


def open_top(path, top_name=None):
    """Read a GDS file and return its layout and the cell to measure."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as handle:
        head = handle.read(4)
    if not head:
        raise LayoutError(f"{path}: empty file")
    # a GDS stream opens with a HEADER record (type 0x00, two-byte integers 0x02)
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise LayoutError(f"{path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: can't read ({str(error).strip()})") from error

    tops = [cell.name for cell in layout.top_cells()]
    listed = ", ".join(tops[:5]) + (", ..." if len(tops) > 5 else "")
    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {top_name} (top cells: {listed or 'none'})")
    elif len(tops) == 1:
        cell = layout.cell(tops[0])
    elif not tops:
        raise LayoutError(f"{path}: no cells")
    else:
        raise LayoutError(f"{path}: {len(tops)} top cells ({listed}), name one with --top")

    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def flat(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def reach(ties, radius):
    """All that lies within a radius of a tie."""
    # Size and round each tie alone, because rounding after the merge misses corners where
    # two grown ties meet. The arcs keep within 1 nm of the true circle.
    grown = db.Region()
    for tie in ties.each():
        grown += db.Region(tie).sized(radius, radius, 5).rounded_corners(0, radius, ARC_POINTS)
    return grown


def window(box, radius):
    return db.Region(box.enlarged(radius, radius))


def farthest_point(area, ties, limit):
    """Distance from the farthest part of an area to its nearest tie, and a point there."""
    box = area.bbox()
    radius = limit
    while ties.interacting(window(box, radius)).is_empty():
        radius *= 2

    # every point of the box lies within this bound of a tie found in the window
    lower, upper = limit, round(math.hypot(box.width(), box.height())) + 2 * radius
    point = box.center()

    # bisect on the radius that covers the whole area
    while lower < upper:
        middle = (lower + upper) // 2
        beyond = db.Region(area) - reach(ties.interacting(window(box, middle)), middle)
        if beyond.is_empty():
            upper = middle
        else:
            lower, point = middle + 1, beyond.bbox().center()
    return upper, point


def latchup(layout, cell):
    """LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie."""
    um = 1 / layout.dbu
    activ, cont, psd, nwell = (flat(layout, cell, number) for number in (ACTIV, CONT, PSD, NWELL))

    # derive N+ areas and contacted substrate ties
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).overlapping(cont)
    print(f"LU.b: {nplus.count()} N+ areas outside a well, {ties.count()} substrate ties")

    if ties.is_empty():
        return [Violation("LU.b", area.bbox().center().x / um, area.bbox().center().y / um,
                          "no substrate tie in the layout") for area in nplus.each()]

    # find the areas with a part out of reach, and measure each
    limit = round(TIE_REACH * um)
    far = nplus - reach(ties, limit)
    violations = []
    for area in nplus.interacting(far).each():
        distance, point = farthest_point(area, ties, limit)
        violations.append(Violation("LU.b", point.x / um, point.y / um,
                                    f"{distance / um:.3f} um from the nearest substrate tie (at most {TIE_REACH:g} um)"))
    return violations


def wide_metal(metal, rule, um):
    """Space beside a line wider than the rule's width, over a parallel run longer than its run."""
    # keep the parts wider than the width: a line exactly that wide vanishes under the shrink
    half = round(rule.width / 2 * um)
    wide = metal.sized(-half).sized(half)

    # Measure without shielding: the wide parts lie on the metal itself, and its own coincident
    # edges would otherwise hide every neighbour from them.
    pairs = metal.separation_check(wide, round(rule.space * um), False, db.Metrics.Projection,
                                   None, round(rule.run * um) + 1, None, False)

    # Count each gap once. Two wide lines measure the same gap from either side, so their
    # edge pairs are merged into one marker.
    markers = list(pairs.polygons().merged().each())
    measured = [[] for _ in markers]
    for pair in pairs.each():
        index = next(index for index, marker in enumerate(markers) if marker.inside(pair.bbox().center()))
        measured[index].append((pair.distance(), min(pair.first.length(), pair.second.length())))

    violations = []
    for marker, found in zip(markers, measured):
        centre = marker.bbox().center()
        space, run = min(item[0] for item in found), max(item[1] for item in found)
        violations.append(Violation(rule.name, centre.x / um, centre.y / um,
                                    f"{rule.layer} space {space / um:.3f} um (at least {rule.space:g} um), "
                                    f"run {run / um:.3f} um beside a line wider than {rule.width:g} um"))
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS layout")
    parser.add_argument("gds", help="layout to measure, flattened from its top cell")
    parser.add_argument("--top", help="cell to measure when the file has several top cells")
    parser.add_argument("--strict", action="store_true", help="exit 3 when any violation is found")
    args = parser.parse_args(argv)

    try:
        layout, cell = open_top(args.gds, args.top)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print(f"rules: {args.gds}, cell {cell.name}")

    # check latch-up ties
    latchup_found = latchup(layout, cell)

    # check wide-metal spacing, layer by layer
    metals, wide_found = {}, {}
    for rule in WIDE_RULES:
        if rule.layer not in metals:
            metals[rule.layer] = flat(layout, cell, rule.number)
        wide_found.setdefault(rule.layer, []).extend(wide_metal(metals[rule.layer], rule, 1 / layout.dbu))

    for violation in latchup_found + [item for found in wide_found.values() for item in found]:
        print(f"{violation.rule} at ({violation.x:.3f}, {violation.y:.3f}) um: {violation.text}")

    print(f"latchup_violations = {len(latchup_found)}")
    for layer, found in wide_found.items():
        print(f"wide_metal_violations_{layer.lower()} = {len(found)}")
    total = len(latchup_found) + sum(len(found) for found in wide_found.values())
    print(f"wide_metal_violations = {total - len(latchup_found)}")
    return 3 if args.strict and total else 0


if __name__ == "__main__":
    sys.exit(main())
