"""JURAM cell and array layout."""

import argparse
import math
import os
import re
import sys

import klayout.db as db

ROWS = 16
COLUMNS = 16
TIE_AFTER_ROW = 7

# GDS layer and datatype, from the kit's layer table
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# Kit logic rules in nm (SG13G2 layout rules, sections 5.1 to 5.17)
ACT_SPACE = 210              # Act.b
GATE_MIN = 130               # Gat.a
GATE_EXTENSION = 180         # Gat.c
POLY_SPACE = 180             # Gat.b
POLY_TO_ACTIV = 70           # Gat.d
CONTACT = 160                # Cnt.a
CONTACT_SPACE = 180          # Cnt.b
CONTACT_ENCLOSURE = 70       # Cnt.c, Cnt.d
POLY_CONTACT_TO_ACTIV = 140  # Cnt.e
NWELL_ENCLOSURE = 310        # NW.c, NW.d
NWELL_TIE_ENCLOSURE = 240    # NW.e
PSD_ENCLOSURE = 180          # pSD.c, pSD.d
PSD_TIE_ENCLOSURE = 30       # pSD.c1, pSD.d1
PSD_SPACE = 310              # pSD.b
METAL1_SPACE = 180           # M1.b
METAL_END = 50               # M1.c1, V1.c1, M2.c1, M3.c1
VIA = 190                    # V1.a, Vn.a
VIA_METAL1_SIDE = 10         # V1.c
METAL2_WIDTH = 200           # M2.a, M3.a
METAL2_SPACE = 210           # M2.b, M3.b
METAL2_AREA = 144_000        # M2.d, M3.d

# Derived dimensions
PAD = CONTACT + 2 * CONTACT_ENCLOSURE    # contacted diffusion or poly, 300
HALF = PAD // 2
HALF_CONTACT = CONTACT // 2
TO_GATE = HALF + POLY_TO_ACTIV           # contact centre to gate edge, 220
CONTACT_END = HALF_CONTACT + METAL_END   # M1 past a contact on its endcap side, 130
VIA_SIDE = VIA // 2 + VIA_METAL1_SIDE    # M1 beside a via, 105
VIA_END = VIA // 2 + METAL_END           # metal past a via on its endcap side, 145
LINE = METAL2_WIDTH // 2
LANDING = 215                # half height of a 210 nm M1 via landing, for M1.d
WORD_PAD = 155               # half height of the 300 nm word-line M1 pad, for M1.d
SUPPLY_PAD = 5 * (METAL2_AREA // METAL2_WIDTH // 10 + 1)   # half height of the vss M2 landing, 365
STRAP_WIDTH = 380            # below the 0.39 um of Mn.e
STRAP_SPACE = 300

DEVICES = ("xpul", "xpur", "xpdl", "xpdr", "xatl", "xatr")


def fail(message):
    print(f"juram_array: {message}", file=sys.stderr)
    sys.exit(1)


def snap(value, up=True):
    """Round nm up (or down) to the kit's 5 nm grid."""
    return 5 * (math.ceil(value / 5) if up else math.floor(value / 5))


def read_sizes(path):
    """Width and length in nm of the six devices of juram_bitcell."""
    if not os.path.isfile(path):
        fail(f"no netlist at {path}")
    text = re.sub(r"\n\+", " ", open(path).read())
    body = re.search(r"^\.subckt\s+juram_bitcell\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        fail(f"{path} holds no .subckt juram_bitcell ... .ends")
    sizes = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or words[0].lower() not in DEVICES:
            continue
        values = dict(re.findall(r"\b([wl])=([0-9.eE+-]+u?)", line, re.I))
        if "w" not in values or "l" not in values:
            fail(f"cannot read w and l from: {line.strip()}")
        nm = []
        for key in ("w", "l"):
            word = values[key]
            number = float(word[:-1]) * 1e3 if word.endswith("u") else float(word) * 1e9
            if abs(number / 5 - round(number / 5)) > 1e-6:
                fail(f"{words[0]} {key}={word} is off the 5 nm grid")
            nm.append(int(round(number)))
        sizes[words[0].lower()] = tuple(nm)
    missing = [name for name in DEVICES if name not in sizes]
    if missing:
        fail(f"{path} lacks the devices {', '.join(missing)}")
    for left, right in (("xpul", "xpur"), ("xpdl", "xpdr"), ("xatl", "xatr")):
        if sizes[left] != sizes[right]:
            fail(f"{left} and {right} differ ({sizes[left]} and {sizes[right]}); the drawn cell is symmetric")
    return {"pu": sizes["xpul"], "pd": sizes["xpdl"], "ax": sizes["xatl"]}


class Dimensions:
    """The cell's named dimensions in nm, worked out from the rules and the device sizes."""

    def __init__(self, sizes):
        (self.w_pu, self.l_pu), (self.w_pd, self.l_pd), (self.w_ax, self.l_ax) = sizes["pu"], sizes["pd"], sizes["ax"]
        self.w_n = max(PAD, self.w_pd, self.w_ax)      # n strip at its contacts
        self.w_p = max(PAD, self.w_pu)                  # p strip at its contacts

        # n strip centre: word-line poly contact on the cell edge, its M1 and M2, and the mirrored pull-down
        bitline_offset = VIA_SIDE - HALF_CONTACT
        self.c_n = snap(max(HALF_CONTACT + POLY_CONTACT_TO_ACTIV + self.w_n / 2,
                            HALF + METAL1_SPACE + HALF_CONTACT,
                            2 * LINE + METAL2_SPACE - bitline_offset,
                            POLY_SPACE / 2 + GATE_EXTENSION + self.w_pd / 2))
        self.x_n = snap(self.c_n - self.w_n / 2, up=False)
        self.x_well = self.x_n + self.w_n + NWELL_ENCLOSURE
        self.x_p = self.x_well + NWELL_ENCLOSURE
        self.c_p = self.x_p + self.w_p // 2
        self.x_bitline = self.c_n + bitline_offset

        # p strip: vdd contact on the edge, gate, storage contact, then the cross-coupling poly contact
        self.y_q_p = TO_GATE + self.l_pu + TO_GATE
        cross_low = self.y_q_p + HALF + POLY_CONTACT_TO_ACTIV + HALF_CONTACT
        floors = {
            "n strip": self.l_pd + self.l_ax + 4 * TO_GATE,
            "poly contact above the p strip": cross_low + HALF + POLY_SPACE // 2,
            "access poly beside the inverter poly": self.l_pu + self.l_ax + 2 * TO_GATE + POLY_SPACE,
            "word-line via between supply vias": 2 * (SUPPLY_PAD + METAL2_SPACE + VIA_END),
            "word-line M2 area": 2 * (METAL2_AREA / METAL2_WIDTH + TO_GATE + self.l_ax / 2 - 2 * VIA_END),
        }
        # Put the two pull-ups side by side (gates overlapping in y, wide gap) or one above the other
        # (narrow gap), whichever is smaller.
        narrow_gap = GATE_EXTENSION + POLY_TO_ACTIV
        wide_gap = 3 * POLY_SPACE
        stacked = dict(floors, **{"pull-ups one above the other": 2 * (self.l_pu + TO_GATE) + POLY_SPACE})
        choices = []
        for gap, limits in ((narrow_gap, stacked), (wide_gap, floors)):
            height = 10 * math.ceil(max(limits.values()) / 10)
            width = 2 * (self.x_p + self.w_p) + gap
            choices.append((width * height, gap, height, width, max(limits, key=limits.get)))
        _, self.gap, self.height, self.width, self.limit = min(choices)

        H = self.height
        # Any slack in height goes to the pull-down's vss side, keeping the storage node small.
        self.y_q_n = H - self.l_ax - 2 * TO_GATE
        self.y_pd = self.y_q_n - TO_GATE - self.l_pd
        self.y_cross = max(cross_low, snap((H + PAD + POLY_SPACE) / 2))
        self.y_word = snap(H - TO_GATE - self.l_ax / 2)
        if self.y_cross > H - HALF - POLY_SPACE // 2:
            fail("no room for the cross-coupling poly contacts; the rules table or the sizes are inconsistent")


def add(shapes, layer, x0, y0, x1, y1):
    shapes.setdefault(layer, db.Region()).insert(db.Box(int(x0), int(y0), int(x1), int(y1)))


def contact(shapes, layer, x, y, size):
    add(shapes, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def bitcell_half(d):
    """The left inverter, the left access device and the shared items on the left and bottom edges."""
    H, W = d.height, d.width
    s = {}

    # n strip: vss, q and bl contacts, pull-down and access channels
    for y in (0, d.y_q_n, H):
        add(s, ACTIV, d.x_n, y - HALF, d.x_n + d.w_n, y + HALF)
    x_pd = snap(d.c_n - d.w_pd / 2, up=False)
    add(s, ACTIV, x_pd, HALF, x_pd + d.w_pd, d.y_q_n - HALF)
    x_ax = snap(d.c_n - d.w_ax / 2, up=False)
    add(s, ACTIV, x_ax, d.y_q_n + HALF, x_ax + d.w_ax, H - HALF)

    # p strip: vdd and q contacts, pull-up channel
    for y in (0, d.y_q_p):
        add(s, ACTIV, d.x_p, y - HALF, d.x_p + d.w_p, y + HALF)
    x_pu = snap(d.c_p - d.w_pu / 2, up=False)
    add(s, ACTIV, x_pu, HALF, x_pu + d.w_pu, d.y_q_p - HALF)

    # inverter gate (net qb): pull-down, jog, pull-up, and the arm to its contact below the right p strip
    gate_top = TO_GATE + d.l_pu
    x_jog = d.x_n + d.w_n + POLY_TO_ACTIV
    add(s, GATPOLY, x_pd - GATE_EXTENSION, d.y_pd, x_jog + GATE_MIN, d.y_pd + d.l_pd)
    add(s, GATPOLY, x_jog, min(d.y_pd, TO_GATE), x_jog + GATE_MIN, max(d.y_pd + d.l_pd, gate_top))
    add(s, GATPOLY, x_jog, TO_GATE, d.x_p + d.w_p + GATE_EXTENSION, gate_top)
    y_arm = H - d.y_cross
    add(s, GATPOLY, d.x_p + d.w_p + POLY_TO_ACTIV, min(y_arm - HALF, gate_top - GATE_MIN), W - d.c_p + HALF, y_arm + HALF)
    contact(s, CONT, W - d.c_p, y_arm, CONTACT)

    # word-line poly: access gate and its contact on the column edge
    add(s, GATPOLY, -HALF, H - TO_GATE - d.l_ax, x_ax + d.w_ax + GATE_EXTENSION, H - TO_GATE)
    contact(s, GATPOLY, 0, d.y_word, PAD)
    contact(s, CONT, 0, d.y_word, CONTACT)

    # diffusion contacts
    for x, y in ((d.c_n, 0), (d.c_n, d.y_q_n), (d.c_n, H), (d.c_p, 0), (d.c_p, d.y_q_p)):
        contact(s, CONT, x, y, CONTACT)

    # M1: vss bar across the column edge, bl, vdd and word-line landings, node q
    add(s, METAL1, -(d.c_n + CONTACT_END), -VIA_SIDE, d.c_n + CONTACT_END, VIA_SIDE)
    add(s, METAL1, d.c_n - HALF_CONTACT, H - LANDING, d.x_bitline + VIA_SIDE, H + LANDING)
    add(s, METAL1, d.c_p - VIA_SIDE, -LANDING, d.c_p + VIA_SIDE, LANDING)
    add(s, METAL1, -HALF, d.y_word - WORD_PAD, HALF, d.y_word + WORD_PAD)
    low, high = sorted((d.y_q_n, d.y_q_p))
    add(s, METAL1, d.c_n - HALF_CONTACT, low - CONTACT_END, d.c_n + HALF_CONTACT, high + CONTACT_END)
    add(s, METAL1, d.c_n - HALF_CONTACT, d.y_q_p - HALF_CONTACT, d.c_p + HALF_CONTACT, d.y_q_p + HALF_CONTACT)
    add(s, METAL1, d.c_p - HALF_CONTACT, d.y_q_p - CONTACT_END, d.c_p + HALF_CONTACT, d.y_cross + CONTACT_END)

    # vias and M2: word-line riser, vss landing, bitline, vdd line
    for x, y in ((0, d.y_word), (0, 0), (d.x_bitline, H), (d.c_p, 0)):
        contact(s, VIA1, x, y, VIA)
    add(s, METAL2, -LINE, H // 2 - VIA_END, LINE, d.y_word + VIA_END)
    add(s, METAL2, -LINE, -SUPPLY_PAD, LINE, SUPPLY_PAD)
    add(s, METAL2, d.x_bitline - LINE, 0, d.x_bitline + LINE, H)
    add(s, METAL2, d.c_p - LINE, 0, d.c_p + LINE, H)
    for y in (H // 2, 0):
        contact(s, VIA2, 0, y, VIA)

    # M3: word line through the middle, vss on the edge
    add(s, METAL3, -VIA_END, H // 2 - LINE, W + VIA_END, H // 2 + LINE)
    add(s, METAL3, -VIA_END, -LINE, W + VIA_END, LINE)

    # well and implant, whole
    add(s, NWELL, d.x_well, 0, W - d.x_well, H)
    add(s, PSD, d.x_well, -HALF - PSD_ENCLOSURE, W - d.x_well, H + HALF + PSD_ENCLOSURE)
    return s


def bitcell_shapes(d):
    """Both halves: the cell is symmetric under a half turn about its centre."""
    half = bitcell_half(d)
    turn = db.Trans(db.Trans.R180, d.width, d.height)
    return {layer: (region + region.transformed(turn)).merged() for layer, region in half.items()}


# Tie row: substrate ties clear of the cells' n diffusion and M1 landings, n-well ties a line above
Y_SUBSTRATE_TIE = 10 * math.ceil(max(HALF + ACT_SPACE + HALF, LANDING + METAL1_SPACE + HALF_CONTACT) / 10)
Y_WELL_TIE = Y_SUBSTRATE_TIE + CONTACT + METAL1_SPACE
TIE_HEIGHT = 10 * math.ceil(max(Y_WELL_TIE + HALF + PSD_TIE_ENCLOSURE + HALF + PSD_ENCLOSURE,
                                Y_WELL_TIE + HALF_CONTACT + METAL1_SPACE + LANDING) / 10)


def contact_row(s, x0, x1, y):
    """Contacts at the least pitch along a tie, centred."""
    pitch = CONTACT + CONTACT_SPACE
    count = max(1, (x1 - x0 - 2 * CONTACT_ENCLOSURE - CONTACT) // pitch + 1)
    start = (x0 + x1) // 2 - (count - 1) * pitch // 2
    for n in range(count):
        contact(s, CONT, start + n * pitch, y, CONTACT)


def tie_shapes(d):
    """A tie row: a substrate tie on each column edge, an n-well tie in the well, bitlines and vdd passing."""
    W, T = d.width, TIE_HEIGHT
    s = {}
    reach = d.x_well - PSD_SPACE - PSD_TIE_ENCLOSURE    # half width of a substrate tie
    for x in (0, W):
        add(s, ACTIV, x - reach, Y_SUBSTRATE_TIE - HALF, x + reach, Y_SUBSTRATE_TIE + HALF)
        add(s, PSD, x - reach - PSD_TIE_ENCLOSURE, Y_SUBSTRATE_TIE - HALF - PSD_TIE_ENCLOSURE,
            x + reach + PSD_TIE_ENCLOSURE, Y_SUBSTRATE_TIE + HALF + PSD_TIE_ENCLOSURE)
        contact_row(s, x - reach, x + reach, Y_SUBSTRATE_TIE)
    x0, x1 = d.x_well + NWELL_TIE_ENCLOSURE, W - d.x_well - NWELL_TIE_ENCLOSURE
    add(s, ACTIV, x0, Y_WELL_TIE - HALF, x1, Y_WELL_TIE + HALF)
    contact_row(s, x0, x1, Y_WELL_TIE)
    add(s, NWELL, d.x_well, 0, W - d.x_well, T)

    # M1 lines vsub and vnw, M2 bitlines and vdd passing through, M3 vdd joining the vdd lines
    add(s, METAL1, -reach, Y_SUBSTRATE_TIE - HALF_CONTACT, W + reach, Y_SUBSTRATE_TIE + HALF_CONTACT)
    add(s, METAL1, 0, Y_WELL_TIE - HALF_CONTACT, W, Y_WELL_TIE + HALF_CONTACT)
    for x in (d.x_bitline, W - d.x_bitline, d.c_p, W - d.c_p):
        add(s, METAL2, x - LINE, 0, x + LINE, T)
    add(s, METAL3, 0, T // 2 - LINE, W, T // 2 + LINE)
    for x in (d.c_p, W - d.c_p):
        contact(s, VIA2, x, T // 2, VIA)
    return {layer: region.merged() for layer, region in s.items()}


def make_cell(layout, name, shapes):
    cell = layout.create_cell(name)
    for layer, region in shapes.items():
        cell.shapes(layout.layer(*layer)).insert(region)
    return cell


def orientation(flip_x, flip_y):
    return {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
            (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(flip_x, flip_y)]


def array_name(rows):
    """The top cell's name: juram_array for the 16-row array, juram_array64 for 64 rows."""
    return "juram_array" if rows == ROWS else f"juram_array{rows}"


def build(sizes, output, rows=ROWS):
    d = Dimensions(sizes)
    W, H, T = d.width, d.height, TIE_HEIGHT
    layout = db.Layout()
    layout.dbu = 0.001
    bitcell = make_cell(layout, "juram_bitcell", bitcell_shapes(d))
    tie = make_cell(layout, "juram_tie", tie_shapes(d))
    top = layout.create_cell(array_name(rows))

    # Stack rows with tie rows at the bottom, after every eighth row and at the top. Each of them
    # faces the cells' bottom edge, so odd rows are mirrored about x and odd columns about y.
    row_y, tie_y, y = [], [], 0
    for row in range(rows):
        if row % (TIE_AFTER_ROW + 1) == 0:
            tie_y.append(y)
            y += T
        row_y.append(y)
        y += H
    tie_y.append(y)
    total_height = y + T
    total_width = COLUMNS * W
    for column in range(COLUMNS):
        flip_x = column % 2 == 1
        x = (column + flip_x) * W
        for row, y0 in enumerate(row_y):
            flip_y = row % 2 == 1
            top.insert(db.CellInstArray(bitcell.cell_index(), db.Trans(orientation(flip_x, flip_y), x, y0 + flip_y * H)))
        for y0 in tie_y:
            top.insert(db.CellInstArray(tie.cell_index(), db.Trans(orientation(flip_x, False), x, y0)))

    # Place straps: vss and vsub on the left, vnw on the right beyond the edge ties' vsub line
    s = {}
    half_strap = STRAP_WIDTH // 2
    x_vss = -(LINE + METAL2_SPACE + half_strap)
    x_sub = x_vss - STRAP_WIDTH - STRAP_SPACE
    x_nw = total_width + (d.x_well - PSD_SPACE - PSD_TIE_ENCLOSURE) + METAL1_SPACE + half_strap
    for x in (x_vss, x_sub, x_nw):
        add(s, METAL2, x - half_strap, 0, x + half_strap, total_height)
    for y0 in sorted(set(row_y) | {y0 + H for y0 in row_y}):
        add(s, METAL3, x_vss - half_strap, y0 - LINE, 0, y0 + LINE)
        contact(s, VIA2, x_vss, y0, VIA)
    for y0 in tie_y:
        for x, y1, x_edge in ((x_sub, y0 + Y_SUBSTRATE_TIE, 0), (x_nw, y0 + Y_WELL_TIE, total_width)):
            add(s, METAL1, min(x, x_edge), y1 - HALF_CONTACT, max(x, x_edge), y1 + HALF_CONTACT)
            add(s, METAL1, x - half_strap, y1 - VIA_SIDE, x + half_strap, y1 + VIA_SIDE)
            contact(s, VIA1, x, y1, VIA)
    for layer, region in s.items():
        top.shapes(layout.layer(*layer)).insert(region.merged())

    # Label every port on metal in the top cell
    labels = []
    for column in range(COLUMNS):
        left = column * W
        x_bl, x_blb = left + d.x_bitline, left + W - d.x_bitline
        if column % 2:
            x_bl, x_blb = x_blb, x_bl
        labels += [(f"bl{column}", METAL2, x_bl, T // 2), (f"blb{column}", METAL2, x_blb, T // 2)]
    labels += [(f"wl{row}", METAL3, W // 2, y0 + H // 2) for row, y0 in enumerate(row_y)]
    labels += [("vdd", METAL3, W // 2, T // 2), ("vss", METAL2, x_vss, total_height // 2),
               ("vsub", METAL2, x_sub, total_height // 2), ("vnw", METAL2, x_nw, total_height // 2)]
    for text, layer, x, y in labels:
        top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(int(x), int(y))))

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    return d, total_width, total_height, len(tie_y), layout


def junctions(layout, d):
    """Area and perimeter of the diffusions beside each gate, each shared among the gates that it touches."""
    cell = layout.cell("juram_bitcell")

    # Stack the cell between its mirrored neighbours, which share its edge contacts.
    stack = db.Region()
    poly = db.Region()
    for flip, shift in ((False, 0), (True, 0), (True, 2 * d.height)):
        trans = db.Trans(db.Trans.M0 if flip else db.Trans.R0, 0, shift)
        stack.insert(db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).transformed(trans))
        poly.insert(db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY))).transformed(trans))
    stack.merge()
    poly.merge()
    gates = stack & poly
    pieces = list((stack - poly).each())
    gate_list = list(gates.each())
    window = db.Box(0, 0, d.width, d.height)

    def touching(polygon):
        region = db.Region(polygon)
        return [g for g in gate_list if not (region.sized(1) & db.Region(g)).is_empty()]

    result = {}
    for gate in gate_list:
        centre = gate.bbox().center()
        if window.contains(centre):
            sides = []
            for piece in pieces:
                share = touching(piece)
                if gate in share:
                    sides.append((piece.bbox().center().y, piece.area() / len(share) / 1e6, piece.perimeter() / len(share) / 1e3))
            result[(centre.x, centre.y)] = sorted(sides)
    return result


def report_junctions(layout, d):
    names = {}
    for (x, y), sides in junctions(layout, d).items():
        left = x < d.width / 2
        if d.x_well < x < d.width - d.x_well:
            name = "xpul" if left else "xpur"
        elif left:
            name = "xatl" if y > d.y_q_n else "xpdl"
        else:
            name = "xatr" if y < d.height - d.y_q_n else "xpdr"
        if len(sides) != 2:
            fail(f"{name}: found {len(sides)} diffusions beside the gate")
        # Sources lie below the gate on the left (vdd, vss and q) and above it on the right.
        low, high = sides
        names[name] = (low, high) if left else (high, low)
    for name in DEVICES:
        source, drain = names[name]
        print(f"  {name}: as={source[1]:.4f}p ad={drain[1]:.4f}p ps={source[2]:.3f}u pd={drain[2]:.3f}u")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="spice/juram_bitcell.sp", help="netlist holding juram_bitcell")
    parser.add_argument("--rows", type=int, default=ROWS,
                        help=f"word lines in the array (default {ROWS}); 64 draws juram_array64")
    parser.add_argument("--output", help="GDS to write (default build/layout/ and the top cell's name)")
    args = parser.parse_args()
    if args.rows < 2 or args.rows % 2:
        parser.error("--rows must be even and at least 2; the rows are mirrored in pairs")
    output = args.output or f"build/layout/{array_name(args.rows)}.gds"

    sizes = read_sizes(args.cell)
    print(f"sizes from {args.cell} (w/l um): pull-up {sizes['pu'][0] / 1e3:g}/{sizes['pu'][1] / 1e3:g}, "
          f"pull-down {sizes['pd'][0] / 1e3:g}/{sizes['pd'][1] / 1e3:g}, access {sizes['ax'][0] / 1e3:g}/{sizes['ax'][1] / 1e3:g}")
    d, width, height, ties, layout = build(sizes, output, args.rows)
    layout_name = "side by side" if d.gap > GATE_EXTENSION + POLY_TO_ACTIV else "one above the other"
    print(f"cell pitch {d.width / 1e3:.3f} x {d.height / 1e3:.3f} um ({d.width * d.height / 1e6:.3f} um2), "
          f"pull-ups {layout_name}, height set by {d.limit}")
    box = layout.top_cell().dbbox()
    print(f"array {COLUMNS} x {args.rows} cells and {ties} tie rows: {width / 1e3:.3f} x {height / 1e3:.3f} um "
          f"({width * height / 1e6:.1f} um2), {box.width():.3f} x {box.height():.3f} um with its straps")
    print("drawn junctions (perimeter includes the gate edge):")
    report_junctions(layout, d)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
