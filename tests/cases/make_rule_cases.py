"""Rule cases with known answers for layout/rules.py."""

import argparse
import os
import sys
from collections import namedtuple

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Shapes are (layer, x1, y1, x2, y2) in um. A case may place a child cell at an offset, or
# carry a second top cell, and then the rules are run on the top cell "case" by name.
Case = namedtuple("Case", "name shapes expected child spare", defaults=(None, None))

STEP = 0.005


def latchup(count):
    return {"latchup_violations": count}


def wide(layer, count):
    return {f"wide_metal_violations_{layer.lower()}": count}


# Latch-up shapes

def nplus(x, y, width=2.0, height=1.0):
    return [("Activ", x, y, x + width, y + height)]


def tie(x, y, contact=True, width=1.0):
    shapes = [("Activ", x, y, x + width, y + 1), ("pSD", x, y, x + width, y + 1)]
    if contact:
        shapes.append(("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    return shapes


def well(x, y, width, height):
    return [("NWell", x - 1, y - 1, x + width + 1, y + height + 1)]


def latchup_cases():
    # The N+ area spans (0, 0) to (2, 1). A tie to its right is as far from the area's left
    # edge as its own left edge is from x = 0.
    cases = []
    for label, distance, count in [("inside", 20 - STEP, 0), ("at", 20.0, 0), ("outside", 20 + STEP, 1)]:
        cases.append(Case(f"lu_tie_right_{label}", nplus(0, 0) + tie(distance, 0), latchup(count)))
        cases.append(Case(f"lu_tie_left_{label}", nplus(0, 0) + tie(2 - distance - 1, 0), latchup(count)))
        cases.append(Case(f"lu_tie_above_{label}", nplus(0, 0) + tie(0, distance, width=2), latchup(count)))

    # a tie above only half the area leaves its far corner at 20.020 um
    cases.append(Case("lu_tie_above_half_width", nplus(0, 0) + tie(0, 20 - STEP), latchup(1)))

    # diagonal, from the corner (0, 0) to the tie's corner: 19.997 and 20.004 um
    cases.append(Case("lu_tie_diagonal_inside", nplus(0, 0) + tie(14.14, 14.14), latchup(0)))
    cases.append(Case("lu_tie_diagonal_outside", nplus(0, 0) + tie(14.145, 14.145), latchup(1)))

    # ties that don't count
    cases.append(Case("lu_tie_without_contact", nplus(0, 0) + tie(10, 0, contact=False), latchup(1)))
    cases.append(Case("lu_tie_in_nwell", nplus(0, 0) + tie(10, 0) + well(10, 0, 1, 1), latchup(1)))
    cases.append(Case("lu_no_tie", nplus(0, 0), latchup(1)))

    # areas that don't count, against the same area outside a well
    cases.append(Case("lu_nplus_in_nwell", nplus(0, 0) + well(0, 0, 2, 1) + tie(40, 0), latchup(0)))
    cases.append(Case("lu_nplus_outside_nwell", nplus(0, 0) + tie(40, 0), latchup(1)))
    cases.append(Case("lu_pplus_only", [("Activ", 0, 0, 2, 1), ("pSD", 0, 0, 2, 1)], latchup(0)))

    # a long area is judged on every part, not on whether it reaches a tie
    cases.append(Case("lu_long_area_one_tie", nplus(0, 0, width=30) + tie(-2, 0), latchup(1)))
    for label, length, count in [("inside", 38 - 2 * STEP, 0), ("outside", 38 + 2 * STEP, 1)]:
        cases.append(Case(f"lu_long_area_two_ties_{label}",
                          nplus(0, 0, width=length) + tie(-2, 0) + tie(length + 1, 0), latchup(count)))

    # a guard ring whose inner side is 40 um plus or minus 10 nm, with its N+ area centred in it
    for label, side, count in [("inside", 40 - 2 * STEP, 0), ("outside", 40 + 2 * STEP, 1)]:
        edges = [(-1, -1, side + 1, 0), (-1, side, side + 1, side + 1), (-1, 0, 0, side), (side, 0, side + 1, side)]
        ring = [(layer, *edge) for edge in edges for layer in ("Activ", "pSD")]
        ring.append(("Cont", -0.58, -0.58, -0.42, -0.42))
        centre = side / 2
        cases.append(Case(f"lu_guard_ring_{label}", ring + nplus(centre - 0.5, centre - 0.5, 1, 1), latchup(count)))

    # tie drawn in a child cell
    cases.append(Case("lu_tie_in_child_inside", nplus(0, 0), latchup(0), child=(tie(0, 0), (20 - STEP, 0))))
    cases.append(Case("lu_tie_in_child_outside", nplus(0, 0), latchup(1), child=(tie(0, 0), (20 + STEP, 0))))
    return cases


# Wide-metal shapes

Rule = namedtuple("Rule", "prefix layer space width run neighbour")

RULES = [
    Rule("m1e", "Metal1", 0.22, 0.3, 1.0, 0.16),
    Rule("m2e", "Metal2", 0.24, 0.39, 1.0, 0.2),
    Rule("m3e", "Metal3", 0.24, 0.39, 1.0, 0.2),
    Rule("m4e", "Metal4", 0.24, 0.39, 1.0, 0.2),
    Rule("m5e", "Metal5", 0.24, 0.39, 1.0, 0.2),
    Rule("m1f", "Metal1", 0.6, 10.0, 10.0, 0.16),
    Rule("m2f", "Metal2", 0.6, 10.0, 10.0, 0.2),
    Rule("m3f", "Metal3", 0.6, 10.0, 10.0, 0.2),
    Rule("m4f", "Metal4", 0.6, 10.0, 10.0, 0.2),
    Rule("m5f", "Metal5", 0.6, 10.0, 10.0, 0.2),
    Rule("tm2br", "TopMetal2", 5.0, 5.0, 50.0, 2.0),
]


def place(layer, along, across, side):
    """Map a box drawn with the neighbour above the wide line to the given side."""
    (a1, a2), (c1, c2) = along, across
    if side == "above":
        return (layer, a1, c1, a2, c2)
    if side == "below":
        return (layer, a1, -c2, a2, -c1)
    if side == "right":
        return (layer, c1, a1, c2, a2)
    return (layer, -c2, a1, -c1, a2)


def wide_pair(layer, width, space, run, neighbour, side="above", length=None, shift=1.0):
    """A wide line below the x axis and a narrow neighbour above it, turned to one side."""
    length = run + 2 * shift if length is None else length
    return [place(layer, (0, length), (-width, 0), side),
            place(layer, (shift, shift + run), (space, space + neighbour), side)]


def rule_cases(rule):
    # wide enough and long enough, only the varied figure changes
    width = rule.width * 1.5
    run = rule.run + 1
    space = rule.space - STEP

    def case(label, count, **changes):
        figures = dict(layer=rule.layer, width=width, space=space, run=run, neighbour=rule.neighbour)
        figures.update(changes)
        return Case(f"{rule.prefix}_{label}", wide_pair(**figures), wide(rule.layer, count))

    cases = [
        case("space_under", 1),
        case("space_at", 0, space=rule.space),
        case("space_over", 0, space=rule.space + STEP),
        case("run_under", 0, run=rule.run - STEP),
        case("run_at", 0, run=rule.run),
        case("run_over", 1, run=rule.run + STEP),
        case("width_under", 0, width=rule.width - STEP),
        case("width_at", 0, width=rule.width),
        case("width_over", 1, width=rule.width + STEP),
    ]
    cases += [case(f"side_{side}", 1, side=side) for side in ("below", "left", "right")]
    return cases


def shape_cases():
    cases = []

    # run set by a short wide line beside a long neighbour
    for label, length, count in [("under", 1 - STEP, 0), ("over", 1 + STEP, 1)]:
        shapes = [("Metal1", 0, -0.5, length, 0), ("Metal1", -2, 0.215, 3, 0.375)]
        cases.append(Case(f"m1_short_wide_line_run_{label}", shapes, wide("Metal1", count)))

    # lines that overlap only in part, wide and narrow in both orders
    for label, overlap, count in [("under", 1 - STEP, 0), ("over", 1 + STEP, 1)]:
        shapes = [("Metal1", 0, -0.5, 5, 0), ("Metal1", 5 - overlap, 0.215, 10 - overlap, 0.375)]
        cases.append(Case(f"m1_offset_run_{label}", shapes, wide("Metal1", count)))
        shapes = [("Metal1", 0, -0.16, 5, 0), ("Metal1", 5 - overlap, 0.215, 10 - overlap, 0.715)]
        cases.append(Case(f"m1_offset_run_wide_above_{label}", shapes, wide("Metal1", count)))

    # two wide lines count once, a neighbour on each side twice
    cases.append(Case("m1_two_wide_lines", [("Metal1", 0, -0.5, 5, 0), ("Metal1", 0, 0.2, 5, 0.7)],
                      wide("Metal1", 1)))
    cases.append(Case("m1_wide_for_part_of_its_length",
                      [("Metal1", 0, -0.5, 5, 0), ("Metal1", 0, 0.2, 3, 0.7), ("Metal1", 3, 0.2, 5, 0.36)],
                      wide("Metal1", 1)))
    cases.append(Case("m1_two_neighbours_in_a_row",
                      [("Metal1", 0, -0.5, 5, 0), ("Metal1", 0, 0.2, 2, 0.36), ("Metal1", 2.5, 0.2, 5, 0.36)],
                      wide("Metal1", 2)))
    cases.append(Case("m1_neighbour_each_side",
                      [("Metal1", 0, -0.5, 5, 0), ("Metal1", 0, 0.2, 5, 0.36), ("Metal1", 0, -0.86, 5, -0.7)],
                      wide("Metal1", 2)))

    # a narrow arm of the same polygon folded back beside the wide line
    cases.append(Case("m1_notch", [("Metal1", 0, -0.5, 5, 0), ("Metal1", 0, 0.2, 5, 0.36),
                                   ("Metal1", 4.8, -0.5, 5, 0.36)], wide("Metal1", 1)))

    # corner to corner has no parallel run
    cases.append(Case("m1_corner_only", [("Metal1", 0, -0.5, 5, 0), ("Metal1", 5.1, 0.1, 10, 0.26)],
                      wide("Metal1", 0)))

    # both Metal1 rules at once beside a 12 um line
    cases.append(Case("m1_both_rules", [("Metal1", 0, -12, 12, 0), ("Metal1", 1, 0.2, 11.5, 0.36)],
                      wide("Metal1", 2)))

    # neighbour on another layer
    cases.append(Case("m2_neighbour_on_metal3", [("Metal2", 0, -0.5, 5, 0), ("Metal3", 0, 0.2, 5, 0.4)], {}))

    # wide line drawn in a child cell
    cases.append(Case("m2_wide_in_child", [("Metal2", 10, 0.235, 15, 0.435)], wide("Metal2", 1),
                      child=([("Metal2", 0, -0.5, 5, 0)], (10, 0))))

    # a second top cell holds a violation that is not measured
    cases.append(Case("m2_second_top", [("Metal2", 0, -0.5, 5, 0), ("Metal2", 0, 0.245, 5, 0.445)], {},
                      spare=[("Metal2", 0, -0.5, 5, 0), ("Metal2", 0, 0.2, 5, 0.4)]))
    return cases


CASES = latchup_cases() + [case for rule in RULES for case in rule_cases(rule)] + shape_cases()


def write_case(case, path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001

    def draw(cell, shapes):
        for layer, x1, y1, x2, y2 in shapes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    top = layout.create_cell("case")
    draw(top, case.shapes)
    if case.child:
        shapes, (dx, dy) = case.child
        child = layout.create_cell("child")
        draw(child, shapes)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(dx, dy))))
    if case.spare:
        draw(layout.create_cell("spare"), case.spare)
    layout.write(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the rule cases as GDS files")
    parser.add_argument("folder", help="folder for the GDS files, created if missing")
    args = parser.parse_args(argv)

    os.makedirs(args.folder, exist_ok=True)
    for case in CASES:
        write_case(case, os.path.join(args.folder, f"{case.name}.gds"))
    print(f"make_rule_cases: wrote {len(CASES)} cases to {args.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
