# Synthetic check cases
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
RESISTOR = (66, 13)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
LI1_LABEL = (67, 5)
MET1_LABEL = (68, 5)

# Row geometry (um)
WIDTH = 2.0
LENGTH = 0.5
COLUMN = 0.5
PITCH = LENGTH + COLUMN
CONTACT = 0.17
STRIP = 0.4
GATE_BUS = 0.6
GATE_BUS_PITCH = 0.5
BUS = 0.4
RING = 0.41
RING_MARGIN = 1.0
RING_GAP = 0.27
RING_CUT = 1.0
SMALL_INNER = 1.5
SMALL_GAP = 0.5

# Resistor row geometry (um)
UNIT_WIDTH = 0.69
UNIT_SPACING = 0.48
UNIT_PITCH = UNIT_WIDTH + UNIT_SPACING
BODY = 4.0
HEAD = 1.0
TRACK_FIRST = 0.8
TRACK_PITCH = 0.8
TRACK = 0.4
STUB = 0.3
ROW_SPACING = 4.0
QUAD_CLEARANCE = 5.0

GATES = {"A": "ga", "B": "gb", "C": "gc", "D": "gd"}
ROW = "ABCDDCBA"
RESISTORS = "ABBA"

MOS_CASES = {
    "centroid_pass": {},
    "centroid_swapped": {"row": "BACDDCBA"},
    "no_first_dummy": {"first_dummy": False},
    "no_last_dummy": {"last_dummy": False},
    "ring_gap": {"ring_gap": RING_GAP},
    "split_drain_bus": {"split_drain": True},
    "ring_li_cut": {"ring_cuts": {LI1: RING_CUT}},
    "ring_metal1_cut": {"ring_cuts": {MET1: RING_CUT}},
    "ring_li_metal1_cut": {"ring_cuts": {LI1: RING_CUT, MET1: RING_CUT}},
}

# Rings around a small inner box, with or without a finger inside
SMALL_RING_CASES = {
    "small_ring_finger": {"finger": True},
    "small_ring_gap": {"gap": SMALL_GAP},
}

# Resistor rows listed bottom to top
RESISTOR_CASES = {
    "res_pass": {"rows": [{}]},
    "res_no_first_dummy": {"rows": [{"first_dummy": False}]},
    "res_no_last_dummy": {"rows": [{"last_dummy": False}]},
    "res_end_in_series": {"rows": [{"order": "AABB", "first_dummy": False}]},
    "res_end_on_vss": {"rows": [{"tail": [("vss", "rt_b")]}]},
    "res_dummies_joined_by_label": {"rows": [{"strap": False}]},
    "res_two_rows": {"rows": [{"first_dummy": False}, {"order": "CDDC", "last_dummy": False}]},
    "res_two_rows_swapped": {"rows": [{"order": "CDDC", "last_dummy": False}, {"first_dummy": False}]},
    "res_rotated_pass": {"rows": [{}], "rotate": True},
    "res_rotated_no_last_dummy": {"rows": [{"last_dummy": False}], "rotate": True},
    "res_beside_quad": {"rows": [{}], "quad": True},
    "res_beside_quad_no_first_dummy": {"rows": [{"first_dummy": False}], "quad": True},
    "res_head_missing": {"rows": [{"head_missing": 2}]},
    "res_head_uncontacted": {"rows": [{"licon_missing": 2}]},
    "res_body_without_poly": {"rows": [{"bare_body": True}]},
}

CASES = {**MOS_CASES, **RESISTOR_CASES, **SMALL_RING_CASES}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size=CONTACT):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, x, y))

    def write(self, path):
        self.layout.write(str(path))


def column_nets(fingers):
    """Source and drain net of every column, toggling across each device finger."""
    nets = ["s"]
    for finger in fingers:
        if finger == "dummy":
            nets.append(nets[-1])
        else:
            nets.append("d" if nets[-1] == "s" else "s")
    return nets


def draw_row(drawing, row=ROW, first_dummy=True, last_dummy=True, split_drain=False):
    fingers = ["dummy"] * first_dummy + list(row) + ["dummy"] * last_dummy
    nets = column_nets(fingers)
    right = (len(nets) - 1) * PITCH + COLUMN
    levels = {gate: WIDTH + GATE_BUS + k * GATE_BUS_PITCH for k, gate in enumerate(sorted(GATES.values()))}
    source_bus = (-1.6, -1.6 + BUS)
    drain_bus = (WIDTH + 2.8, WIDTH + 2.8 + BUS)
    drawing.box(DIFF, 0, 0, right, WIDTH)

    # source and drain columns with strips to their buses
    for k, net in enumerate(nets):
        cx = k * PITCH + COLUMN / 2
        drawing.box(LI1, cx - STRIP / 2, 0.2, cx + STRIP / 2, WIDTH - 0.2)
        for y in (0.5, WIDTH / 2, WIDTH - 0.5):
            drawing.square(LICON, cx, y)
            drawing.square(MCON, cx, y)
        if net == "s":
            drawing.box(MET1, cx - STRIP / 2, source_bus[0], cx + STRIP / 2, WIDTH - 0.2)
        else:
            drawing.box(MET1, cx - STRIP / 2, 0.2, cx + STRIP / 2, drain_bus[1])

    # gates up to their li1 bus, dummies down to the source bus
    for i, finger in enumerate(fingers):
        x0 = i * PITCH + COLUMN
        gx = x0 + LENGTH / 2
        if finger == "dummy":
            drawing.box(POLY, x0, -1.0, x0 + LENGTH, WIDTH + 0.15)
            drawing.square(LICON, gx, -0.6)
            drawing.box(LI1, gx - STRIP / 2, -0.8, gx + STRIP / 2, -0.4)
            drawing.square(MCON, gx, -0.6)
            drawing.box(MET1, gx - STRIP / 2, source_bus[1] - 0.1, gx + STRIP / 2, -0.4)
            continue
        level = levels[GATES[finger]]
        drawing.box(POLY, x0, -0.15, x0 + LENGTH, level + 0.3)
        drawing.square(LICON, gx, level + 0.15)

    # buses with their labels
    for gate, level in levels.items():
        drawing.box(LI1, 0, level, right, level + 0.3)
        drawing.label(LI1_LABEL, gate, 0.1, level + 0.15)
    drawing.box(MET1, 0, source_bus[0], right, source_bus[1])
    drawing.label(MET1_LABEL, "s", 0.1, source_bus[0] + BUS / 2)
    if split_drain:
        # two halves, each labelled d, that only a label would join
        middle = len(nets) // 2 * PITCH - LENGTH / 2
        for x0, x1 in ((0, middle - 0.15), (middle + 0.15, right)):
            drawing.box(MET1, x0, drain_bus[0], x1, drain_bus[1])
            drawing.label(MET1_LABEL, "d", x0 + 0.1, drain_bus[0] + BUS / 2)
    else:
        drawing.box(MET1, 0, drain_bus[0], right, drain_bus[1])
        drawing.label(MET1_LABEL, "d", 0.1, drain_bus[0] + BUS / 2)
    return (0, source_bus[0], right, drain_bus[1])


def draw_ring(drawing, inner, gap=None, cuts=None):
    """A p-tap ring with li1 and met1 around the inner box, cut in the middle of its bottom side.

    A gap cuts every layer; cuts maps single layers to the length they are cut by.
    """
    x0, y0, x1, y1 = inner
    X0, Y0, X1, Y1 = x0 - RING, y0 - RING, x1 + RING, y1 + RING
    lengths = {layer: gap for layer in (TAP, LI1, MET1)} if gap else {}
    lengths.update(cuts or {})
    for layer in (TAP, LI1, MET1):
        sides = [(X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]
        cut = lengths.get(layer)
        if cut:
            middle = (X0 + X1) / 2
            sides += [(X0, Y0, middle - cut / 2, y0), (middle + cut / 2, Y0, X1, y0)]
        else:
            sides.append((X0, Y0, X1, y0))
        for side in sides:
            drawing.box(layer, *side)
    drawing.label(LI1_LABEL, "vss", X0 + RING / 2, (y0 + y1) / 2)


def draw_small_ring_case(drawing, finger=False, gap=None):
    """A ring around a small inner box, optionally with one unconnected finger inside."""
    inner = (0.0, 0.0, SMALL_INNER, SMALL_INNER)
    if finger:
        drawing.box(DIFF, 0.25, 0.45, 1.25, 1.05)
        drawing.box(POLY, 0.65, 0.3, 0.8, 1.2)
    draw_ring(drawing, inner, gap)


def resistor_units(order=RESISTORS, first_dummy=True, last_dummy=True, tail=()):
    """Bottom and top net of every unit, the units of a resistor in series with alternating ends."""
    counts = {letter: order.count(letter) for letter in order}
    seen = defaultdict(int)
    units = [("vss", "vss")] * first_dummy
    for letter in order:
        resistor = "r" + letter.lower()
        nodes = [f"{resistor}_a"] + [f"{resistor}_{i}" for i in range(1, counts[letter])] + [f"{resistor}_b"]
        k = seen[letter]
        seen[letter] += 1
        units.append((nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k]))
    return units + [("vss", "vss")] * last_dummy + list(tail)


def draw_resistor_row(drawing, x, y, strap=True, head_missing=None, licon_missing=None, bare_body=False,
                      **options):
    """Poly resistor units with li1 stubs to met1 buses, and dummies whose heads an li1 strap joins."""
    units = resistor_units(**options)
    right = x + len(units) * UNIT_PITCH - UNIT_SPACING
    strapped = [strap and bottom == top for bottom, top in units]
    tracks = {"bottom": [], "top": []}
    for k, (bottom, top) in enumerate(units):
        for side, net in (("bottom", bottom), ("top", top)):
            if net not in tracks[side] and not (side == "top" and strapped[k]):
                tracks[side].append(net)

    def track_y(side, net):
        offset = HEAD + TRACK_FIRST + tracks[side].index(net) * TRACK_PITCH
        return y - offset if side == "bottom" else y + BODY + offset

    # draw units: poly with its body marked, heads with licon and li1
    for k, (bottom, top) in enumerate(units):
        x0 = x + k * UNIT_PITCH
        cx = x0 + UNIT_WIDTH / 2
        has_top = k != head_missing
        drawing.box(POLY, x0, y - HEAD, x0 + UNIT_WIDTH, y + BODY + HEAD * has_top)
        drawing.box(RESISTOR, x0, y, x0 + UNIT_WIDTH, y + BODY)
        heads = {"bottom": y - HEAD / 2, "top": y + BODY + HEAD / 2}
        if not has_top:
            del heads["top"]
        for side, hy in heads.items():
            drawing.box(LI1, x0, hy - HEAD / 2 + 0.1, x0 + UNIT_WIDTH, hy + HEAD / 2 - 0.1)
            if not (side == "top" and k == licon_missing):
                drawing.square(LICON, cx, hy)

        # join dummy heads over the body
        if strapped[k]:
            drawing.box(LI1, cx - STUB / 2, heads["bottom"], cx + STUB / 2, heads["top"])

        # run stubs to the buses, with mcon where they land
        for side, net in (("bottom", bottom), ("top", top)):
            if side not in heads or (side == "top" and strapped[k]):
                continue
            track = track_y(side, net)
            drawing.box(LI1, cx - STUB / 2, min(heads[side], track - STUB / 2),
                        cx + STUB / 2, max(heads[side], track + STUB / 2))
            drawing.square(MCON, cx, track)

    # buses with their labels
    for side, nets in tracks.items():
        for net in nets:
            track = track_y(side, net)
            drawing.box(MET1, x - 0.3, track - TRACK / 2, right + 0.3, track + TRACK / 2)
            drawing.label(MET1_LABEL, net, x - 0.2, track)

    # add a body marker with no poly under it
    if bare_body:
        drawing.box(RESISTOR, right + UNIT_SPACING, y, right + UNIT_SPACING + UNIT_WIDTH, y + BODY)

    # return the outline of the row and its buses
    low = min([y - HEAD] + [track_y("bottom", net) - TRACK / 2 for net in tracks["bottom"]])
    high = max([y + BODY + HEAD] + [track_y("top", net) + TRACK / 2 for net in tracks["top"]])
    return (x - 0.3, low, right + 0.3, high)


def draw_resistor_case(drawing, rows, quad=False, rotate=False):
    x = y = 0.0
    if quad:
        x0, y0, x1, y1 = draw_row(drawing)
        draw_ring(drawing, (x0 - RING_MARGIN, y0 - RING_MARGIN, x1 + RING_MARGIN, y1 + RING_MARGIN))
        x = x1 + RING_MARGIN + RING + QUAD_CLEARANCE

    # stack the rows along the units' long axis
    for options in rows:
        box = draw_resistor_row(drawing, x, y, **options)
        y += box[3] - box[1] + ROW_SPACING
    if rotate:
        drawing.layout.transform(db.DCplxTrans(1, 90, False, 0, 0))


def draw_case(name, folder):
    options = dict(CASES[name])
    drawing = Drawing(name)
    if name in RESISTOR_CASES:
        draw_resistor_case(drawing, **options)
    elif name in SMALL_RING_CASES:
        draw_small_ring_case(drawing, **options)
    else:
        gap = options.pop("ring_gap", None)
        cuts = options.pop("ring_cuts", None)
        x0, y0, x1, y1 = draw_row(drawing, **options)
        draw_ring(drawing, (x0 - RING_MARGIN, y0 - RING_MARGIN, x1 + RING_MARGIN, y1 + RING_MARGIN), gap, cuts)
    path = Path(folder) / f"{name}.gds"
    drawing.write(path)
    return path


def draw_cases(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return {name: draw_case(name, folder) for name in CASES}


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: draw_cases.py FOLDER", file=sys.stderr)
        return 2
    for name, path in draw_cases(args[0]).items():
        print(f"drew {name} into {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
