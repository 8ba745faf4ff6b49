import os

import klayout.db as db

gds_path = globals().get("gds", "build/gds/filter_opamp.gds")
png_path = globals().get("png", "")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("filter_opamp")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
HP, HN = "sg13_hv_pmos", "sg13_hv_nmos"
TRACK = 0.8


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, left, bottom, right, upper):
    top.shapes(layer(name)).insert(db.DBox(left, bottom, right, upper))


def wire(name, points, width):
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    top.shapes(layer(name)).insert(path)


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, trans):
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def shapes_of(cell, name):
    return sorted((shape.dbbox() for shape in cell.shapes(layer(name)).each() if shape.is_box()), key=lambda b: b.left)


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def via(bottom, upper, x, y):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=1, vn_rows=1), db.DTrans(x, y))
    # the stack's inner pads are under the minimum metal area, so they are grown
    for name in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
        if name != "Metal5":
            box(name, x - 0.20, y - 0.20, x + 0.20, y + 0.20)


def mirror(trans):
    return db.DTrans.M90 * trans


# device rows
# Sources and drains leave downwards on Metal2 and gates upwards on Metal4, so the two
# kinds of stub never meet in the channel between two rows.

class Row:
    def __init__(self, y):
        self.y = y
        self.down = []
        self.up = []
        self.top = y
        self.boxes = []


def mos_cell(model, w, l, fingers):
    name = "pmosHV" if model == HP else "nmosHV"
    return pcell(name, model=model, w=f"{w}u", ws=f"{w / fingers:.3f}u", l=f"{l}u", ng=str(fingers))


def active_of(cell):
    return max(shapes_of(cell, "Activ"), key=lambda b: b.area())


def mos(row, x, model, w, l, strips, gate, fingers=1):
    cell = mos_cell(model, w, l, fingers)
    active = active_of(cell)
    dx, dy = x - active.left, row.y - active.bottom
    place(cell, db.DTrans(dx, dy))
    finger = w / fingers
    bars = [b.moved(dx, dy) for b in shapes_of(cell, "Metal1") if b.height() > 0.99 * finger]
    gates = [b.moved(dx, dy) for b in shapes_of(cell, "GatPoly") if b.height() > finger]
    assert len(bars) == len(strips) == fingers + 1 == len(gates) + 1
    high = row.y + finger

    # gate contacts
    # The kit's MOS cells have none, so a poly bar with contacts joins the fingers above the channel.
    left, right = gates[0].left, gates[-1].right
    box("GatPoly", left, high + 0.10, right, high + 0.60)
    for poly in gates:
        count = max(1, int((poly.width() - 0.30) / 0.40) + 1)
        start = poly.center().x - (count - 1) * 0.20
        for n in range(count):
            box("Cont", start + n * 0.40 - 0.08, high + 0.34, start + n * 0.40 + 0.08, high + 0.50)
    if gate is None:
        left, right = bars[0].left, bars[-1].right
        for bar in bars:
            box("Metal1", bar.left, high - 0.05, bar.right, high + 0.55)
    box("Metal1", left, high + 0.29, right, high + 0.55)

    for bar, net in zip(bars, strips):
        via("Metal1", "Metal2", bar.center().x, row.y + 0.20)
        row.down.append((bar.center().x, row.y + 0.20, net))
    if gate is not None:
        gx = gates[0].center().x
        via("Metal1", "Metal4", gx, high + 0.42)
        row.up.append((gx, high + 0.42, gate))
    row.top = max(row.top, high + 0.60)
    row.boxes.append(active.moved(dx, dy))
    return row.boxes[-1].right


def tap(row, x, kind, net):
    place(pcell(kind, w="1u", l="3u"), db.DTrans(x, row.y))
    via("Metal1", "Metal2", x + 0.50, row.y + 0.50)
    row.down.append((x + 0.50, row.y + 0.50, net))
    row.top = max(row.top, row.y + 3.0)
    row.boxes.append(db.DBox(x, row.y, x + 1.0, row.y + 3.0))
    return x + 1.0


def span(items, gap):
    total = -gap
    for item in items:
        total += gap + (1.0 if item[0] == "tap" else active_of(mos_cell(item[0], item[1], item[2], (item[5:] or [1])[0])).width())
    return total


def group(row, items, left=None, right=None, centre=None, gap=1.0):
    """Places items in a line and returns the box around their active areas."""
    width = span(items, gap)
    x = left if left is not None else right - width if right is not None else centre - width / 2
    first = len(row.boxes)
    for item in items:
        x = (tap(row, x, *item[1:]) if item[0] == "tap" else mos(row, x, *item)) + gap
    whole = db.DBox()
    for b in row.boxes[first:]:
        whole += b
    return whole


def wells(boxes, nwell):
    whole = db.DBox()
    for b in boxes:
        whole += b
    box("ThickGateOx", whole.left - 0.7, whole.bottom - 0.7, whole.right + 0.7, whole.top + 0.7)
    if nwell:
        box("NWell", whole.left - 0.7, whole.bottom - 0.7, whole.right + 0.7, whole.top + 0.7)


# channels
# Each channel between two rows holds one Metal3 track for every net that it carries, in the
# order given from the bottom up (None leaves a track empty, to keep a sensitive net away
# from an output).

CHANNELS = [
    ["vss", "dc1", "cm1", "o1p", "o1n"],
    ["cm1g", "dc1", "cm1", "vss", "vref1", "tailc2", "dc2", "cm2", "outp", "outn"],
    ["outp", "outn", "vdd", "dc2", "cm2", "vref1", "vcm", "sense2", None, "o1p", "o1n"],
    ["cm2g", "dc2", "cm2", "vdd", "vref1", "ibias2", "ibias1", "tailc1", "dc1", "cm1", "tail1", "o1p", "o1n"],
    ["vref1", "ibias1", "ibias2", "sense1", None, "inp", "inn", "tail1", "o1p", "o1n"],
    ["inp", "inn", None, "sense1", "o1p", "o1n", None, "sense2", "nzp", "nzn", None, "outp", "outn"],
]
tracks = []


def channel_above(row, nets):
    first = row.top + 1.0
    tracks.append({net: first + n * TRACK for n, net in enumerate(nets) if net})
    return first + (len(nets) - 1) * TRACK + 1.6


# row 1: stage-1 loads and cmfb-1 diodes, l = 8u
# load units go a-b-b-a about the axis, with the diodes' halves mirrored outside them
tracks.append({net: -1.6 - (len(CHANNELS[0]) - 1 - n) * TRACK for n, net in enumerate(CHANNELS[0])})
row1 = Row(0.0)
group(row1, [
    ("tap", "ptap1", "vss"),
    (HN, 1.5, 8, ["vss", "vss"], None),
    (HN, 1.5, 8, ["vss", "cm1"], "cm1"),       # xnc1b
    (HN, 1.5, 8, ["vss", "dc1"], "dc1"),       # xnc1a
    (HN, 3, 8, ["vss", "o1p"], "cm1g"),        # xn1a
    (HN, 3, 8, ["vss", "o1n"], "cm1g"),        # xn2a
    (HN, 3, 8, ["o1n", "vss"], "cm1g"),        # xn2b
    (HN, 3, 8, ["o1p", "vss"], "cm1g"),        # xn1b
    (HN, 1.5, 8, ["dc1", "vss"], "dc1"),
    (HN, 1.5, 8, ["cm1", "vss"], "cm1"),
    (HN, 1.5, 8, ["vss", "vss"], None),
    ("tap", "ptap1", "vss"),
], centre=0.0)
wells(row1.boxes, False)

# row 2: output drivers, bleeds, cmfb-2 pair and its tail, l = 1u
row2 = Row(channel_above(row1, CHANNELS[1]))
group(row2, [
    ("tap", "ptap1", "vss"),
    (HN, 4, 1, ["vss", "outp"], "vref1"),              # xn5
    (HN, 20, 1, ["vss", "outp", "vss"], "o1p", 2),     # xn3
    (HN, 4, 1, ["vss", "tailc2"], "vref1"),            # xntc2a
    (HN, 4, 1, ["vss", "vref1"], "vref1"),             # xnr
    (HN, 2, 1, ["vss", "vss"], None),
    (HN, 2, 1, ["tailc2", "dc2"], "sense2"),           # xnc2a
    (HN, 2, 1, ["tailc2", "cm2"], "vcm"),              # xnc2b
    (HN, 2, 1, ["cm2", "tailc2"], "vcm"),
    (HN, 2, 1, ["dc2", "tailc2"], "sense2"),
    (HN, 2, 1, ["vss", "vss"], None),
    (HN, 4, 1, ["tailc2", "vss"], "vref1"),            # xntc2b
    (HN, 20, 1, ["vss", "outn", "vss"], "o1n", 2),     # xn4
    (HN, 4, 1, ["outn", "vss"], "vref1"),              # xn6
    ("tap", "ptap1", "vss"),
], centre=0.0)
wells(row2.boxes, False)

# row 3: output loads and cmfb-2 diodes, vdd well
row3 = Row(channel_above(row2, CHANNELS[2]))
group(row3, [
    ("tap", "ntap1", "vdd"),
    (HP, 30, 1, ["vdd", "outp", "vdd"], "cm2g", 2),    # xp3
    (HP, 2.5, 1, ["vdd", "vdd"], None),
    (HP, 2.5, 1, ["vdd", "dc2"], "dc2"),               # xpc2a
    (HP, 2.5, 1, ["vdd", "cm2"], "cm2"),               # xpc2b
    (HP, 2.5, 1, ["cm2", "vdd"], "cm2"),
    (HP, 2.5, 1, ["dc2", "vdd"], "dc2"),
    (HP, 2.5, 1, ["vdd", "vdd"], None),
    (HP, 30, 1, ["vdd", "outn", "vdd"], "cm2g", 2),    # xp4
    ("tap", "ntap1", "vdd"),
], centre=0.0)
wells(row3.boxes, True)

# rows 4 and 5: input pair as a cross-quad in its own well, xp1 = a, xp2 = b
#   row 5:  d b a d
#   row 4:  d a b d
# beside it in row 4, the cmfb-1 pair in the tailc1 well and the bias mirrors in a vdd well
row4 = Row(channel_above(row3, CHANNELS[3]))
quad4 = group(row4, [
    ("tap", "ntap1", "tail1"),
    (HP, 15, 1.5, ["tail1", "tail1"], None),
    (HP, 30, 1.5, ["tail1", "o1p", "tail1"], "inp", 2),
    (HP, 30, 1.5, ["tail1", "o1n", "tail1"], "inn", 2),
    (HP, 15, 1.5, ["tail1", "tail1"], None),
    ("tap", "ntap1", "tail1"),
], centre=0.0)
first = len(row4.boxes)
group(row4, [
    ("tap", "ntap1", "tailc1"),
    (HP, 2, 1, ["tailc1", "tailc1"], None),
    (HP, 2, 1, ["tailc1", "dc1"], "sense1"),           # xpc1a
    (HP, 2, 1, ["tailc1", "cm1"], "vref1"),            # xpc1b
    (HP, 2, 1, ["cm1", "tailc1"], "vref1"),
    (HP, 2, 1, ["dc1", "tailc1"], "sense1"),
    (HP, 2, 1, ["tailc1", "tailc1"], None),
], right=quad4.left - 6.0)
wells(row4.boxes[first:], True)
first = len(row4.boxes)
group(row4, [
    ("tap", "ntap1", "vdd"),
    (HP, 10, 2, ["vdd", "tailc1"], "ibias1"),          # xptc1
    (HP, 10, 2, ["vdd", "tail1"], "ibias1"),           # xpt1a
    (HP, 10, 2, ["vdd", "ibias1"], "ibias1"),          # xpb1
    (HP, 10, 2, ["tail1", "vdd"], "ibias1"),           # xpt1b
    (HP, 10, 2, ["vdd", "ibias2"], "ibias2"),          # xpb2
    (HP, 5, 2, ["vdd", "vref1"], "ibias2"),            # xpr
    ("tap", "ntap1", "vdd"),
], left=quad4.right + 6.0)
wells(row4.boxes[first:], True)

row5 = Row(channel_above(row4, CHANNELS[4]))
quad5 = group(row5, [
    ("tap", "ntap1", "tail1"),
    (HP, 15, 1.5, ["tail1", "tail1"], None),
    (HP, 30, 1.5, ["tail1", "o1n", "tail1"], "inn", 2),
    (HP, 30, 1.5, ["tail1", "o1p", "tail1"], "inp", 2),
    (HP, 15, 1.5, ["tail1", "tail1"], None),
    ("tap", "ntap1", "tail1"),
], centre=0.0)
wells([quad4, quad5], True)

rows = [row1, row2, row3, row4, row5]

# passives
# The p half is drawn left of the pair's axis and mirrored for the n half. Resistors have
# their ends at the bottom and the capacitors' plates come down to Metal2 through via stacks,
# so everything reaches the top channel as a Metal2 stub.
passive_y = channel_above(row5, CHANNELS[5]) + 1.0
passives = []


def resistor(trans, length, bends, nets):
    cell = pcell("rhigh", w="0.5u", l=f"{length}u", b=str(bends))
    for t, names in ((trans, nets[0]), (mirror(trans), nets[1])):
        place(cell, t)
        for pad, net in zip(shapes_of(cell, "Metal1"), names):
            point = t * pad.center()
            via("Metal1", "Metal2", point.x, point.y)
            passives.append((point.x, point.y, net))


def capacitor(x, y, size, top_tap, bottom_tap, nets):
    """cap_cmim from (x, y), mirrored about the axis. Plus (top plate) on TopMetal1, minus on Metal5."""
    cell = pcell("cmim", w=f"{size}u", l=f"{size}u")
    low = y - 2.0
    for sign, (plus, minus) in ((1, nets[0]), (-1, nets[1])):
        place(cell, db.DTrans(x if sign > 0 else -x - size, y))
        px, mx = sign * top_tap, sign * bottom_tap
        box("Metal5", mx - 0.3, low - 0.3, mx + 0.3, y - 0.4)
        via("Metal2", "Metal5", mx, low)
        box("TopMetal1", px - 0.82, low, px + 0.82, y + 1.0)
        via("Metal2", "TopMetal1", px, low)
        passives.extend([(px, low, plus), (mx, low, minus)])


# resistors, segments on a 0.68u pitch, l of each segment as the schematic gives it
resistor(db.DTrans(-68.0, passive_y), 48.745, 49, (["sense1", "o1p"], ["sense1", "o1n"]))
resistor(db.DTrans(-30.0, passive_y), 46.855, 25, (["sense2", "outp"], ["sense2", "outn"]))
resistor(db.DTrans(1, False, -2.0, passive_y + 1.0), 5.46, 0, (["nzp", "o1p"], ["nzn", "o1n"]))

# sense capacitors over their own resistors, so nothing else runs under them
capacitor(-55.0, passive_y + 8.0, 8.15, -48.5, -54.0, (("o1p", "sense1"), ("o1n", "sense1")))
capacitor(-27.0, passive_y + 8.0, 11.5, -17.0, -26.0, (("outp", "sense2"), ("outn", "sense2")))

# miller capacitors above the resistors, plates reached in the gaps between resistor blocks
resistor_top = passive_y + 50.5
capacitor(-53.6, resistor_top + 3.5, 51.6, -9.0, -31.5, (("nzp", "outp"), ("nzn", "outn")))

# channel wiring
# Trunks on Metal2 outside the rows carry a net from one channel to the next, p-side nets
# on the left and n-side nets on the right, with a quiet net between each input and its
# stage-1 output.
TRUNKS = {
    -1: ["inp", "tail1", "o1p", "sense1", "ibias1", "dc1", "cm1", "vss", "outp"],
    1: ["inn", "ibias2", "o1n", "sense2", "vref1", "dc2", "cm2", "vdd", "outn"],
}
reach = max(max(abs(b.left), abs(b.right)) for row in rows for b in row.boxes)
reach = max(reach, max(abs(x) for x, _, _ in passives), 68.0) + 2.5
trunk_x = {net: side * (reach + n * TRACK) for side, nets in TRUNKS.items() for n, net in enumerate(nets)}

ends = {}
stubs = [([], row1.down)] + [(below.up, above.down) for below, above in zip(rows, rows[1:])] + [(row5.up, passives)]
for (ups, downs), lanes in zip(stubs, tracks):
    reached = {net: [] for net in lanes}
    for x, y, net in ups:
        wire("Metal4", [(x, y), (x, lanes[net])], 0.26)
        via("Metal3", "Metal4", x, lanes[net])
        reached[net].append(x)
    for x, y, net in downs:
        wire("Metal2", [(x, y), (x, lanes[net])], 0.26)
        via("Metal2", "Metal3", x, lanes[net])
        reached[net].append(x)
    for net, xs in reached.items():
        assert xs, f"empty track {net}"
        if sum(net in other for other in tracks) > 1:
            xs.append(trunk_x[net])
            via("Metal2", "Metal3", trunk_x[net], lanes[net])
        wire("Metal3", [(min(xs), lanes[net]), (max(xs), lanes[net])], 0.30)
        ends.setdefault(net, (min(xs), lanes[net]))

for net, x in trunk_x.items():
    levels = [lanes[net] for lanes in tracks if net in lanes]
    assert len(levels) > 1, net
    wire("Metal2", [(x, min(levels)), (x, max(levels))], 0.30)

# port labels on the tracks
for port in ["inp", "inn", "outp", "outn", "vcm", "ibias1", "ibias2", "cm1", "cm1g", "cm2", "cm2g", "vdd", "vss"]:
    x, y = ends[port]
    box("Metal3.pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    top.shapes(layer("Metal3.text")).insert(db.DText(port, db.DTrans(x, y)))

os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(gds_path, options)

if png_path:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds_path)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, 600, 900)
