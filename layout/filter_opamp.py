import os

import klayout.db as db

gds_path = globals().get("gds", "build/gds/filter_opamp.gds")
png_path = globals().get("png", "")

# output stage: total w and l in um, and fingers
# Rows 2 and 3 are drawn as tall as a finger of FINGER_ROOM, and at three times these widths
# they are still narrower than the miller capacitors, so the stage can grow without moving
# the pair or the passives.
OUTPUT_STAGE = {
    "xn3": (56, 1, 4), "xn4": (56, 1, 4),
    "xp3": (75, 1, 6), "xp4": (75, 1, 6),
    "xn5": (4, 1, 1), "xn6": (4, 1, 1),
    "xnr": (4, 1, 1),
}
FINGER_ROOM = 15.0

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("filter_opamp")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
HP, HN = "sg13_hv_pmos", "sg13_hv_nmos"
TRACK = 0.8
TWINS = {"inp": "inn", "o1p": "o1n", "outp": "outn", "nzp": "nzn"}
TWINS.update({n: p for p, n in TWINS.items()})


def twin(net):
    return TWINS.get(net, net)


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
    def __init__(self, y, room=0.0):
        self.y = y
        self.down = []
        self.up = []
        self.top = y + room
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


def stage(name, model, drain, source, gate, flip=False):
    """An output-stage device from OUTPUT_STAGE, strips alternating from the source."""
    w, l, fingers = OUTPUT_STAGE[name]
    strips = [source if n % 2 == 0 else drain for n in range(fingers + 1)]
    return (model, w, l, strips[::-1] if flip else strips, gate, fingers)


def dummy(name, model, net):
    w, l, fingers = OUTPUT_STAGE[name]
    return (model, w, l, [net] * (fingers + 1), None, fingers)


# channels
# Each channel between two rows holds one Metal3 track for every net that it carries, in the
# order given from the bottom up (None leaves a track empty). The twins of a pair run side by
# side between two supply tracks and across the same span, so that a p net and its n twin
# have the same neighbours over the same length.

CHANNELS = [
    ["dc1", None, "cm1", "vss", "o1p", "o1n", "vss"],
    ["cm1g", "dc1", "vref1", "cm1", "dc2", "tailc2", "cm2", "vss", "outp", "outn", "vss"],
    ["vss", "o1p", "o1n", "vss", "sense2", "vref1", "dc2", "vcm", "cm2", "vdd", "outp", "outn", "vdd"],
    ["dc2", "cm2g", "cm2", "vdd", "o1p", "o1n", "vdd", "dc1", "tailc1", "cm1", "ibias1", "ibias2", "vref1", "tail1"],
    ["vref1", "ibias1", "ibias2", "sense1", "vdd", "inp", "inn", "vdd", "tail1", "vdd", "o1p", "o1n", "vdd"],
    ["vdd", "inp", "inn", "vdd", "sense1", "vss", "nzp", "nzn", "vss", "o1p", "o1n", "vss",
     "sense2", "vss", "outp", "outn", "vss"],
]
tracks = []


def lanes(nets, first):
    return [(net, first + n * TRACK) for n, net in enumerate(nets) if net]


def channel_above(row, nets):
    first = row.top + 1.0
    tracks.append(lanes(nets, first))
    return first + (len(nets) - 1) * TRACK + 1.6


# row 1: stage-1 loads and cmfb-1 diodes, l = 8u
# load units go a-b-b-a about the axis, with the diodes' halves mirrored outside them
# Rows 1 and 2 are tied at the axis as well as at their ends, to keep LU.b with a wider row 2.
tracks.append(lanes(CHANNELS[0], -1.6 - (len(CHANNELS[0]) - 1) * TRACK))
row1 = Row(0.0)
group(row1, [
    ("tap", "ptap1", "vss"),
    (HN, 1.5, 8, ["vss", "vss"], None),
    (HN, 1.5, 8, ["vss", "cm1"], "cm1"),       # xnc1b
    (HN, 1.5, 8, ["vss", "dc1"], "dc1"),       # xnc1a
    (HN, 3, 8, ["vss", "o1p"], "cm1g"),        # xn1a
    (HN, 3, 8, ["vss", "o1n"], "cm1g"),        # xn2a
    ("tap", "ptap1", "vss"),
    (HN, 3, 8, ["o1n", "vss"], "cm1g"),        # xn2b
    (HN, 3, 8, ["o1p", "vss"], "cm1g"),        # xn1b
    (HN, 1.5, 8, ["dc1", "vss"], "dc1"),
    (HN, 1.5, 8, ["cm1", "vss"], "cm1"),
    (HN, 1.5, 8, ["vss", "vss"], None),
    ("tap", "ptap1", "vss"),
], centre=0.0)
wells(row1.boxes, False)

# row 2: output drivers, bleeds, replica, cmfb-2 pair and its tail, l = 1u
row2 = Row(channel_above(row1, CHANNELS[1]), FINGER_ROOM + 0.6)
group(row2, [
    ("tap", "ptap1", "vss"),
    stage("xn5", HN, "outp", "vss", "vref1"),
    stage("xn3", HN, "outp", "vss", "o1p"),
    (HN, 4, 1, ["vss", "tailc2"], "vref1"),            # xntc2a
    stage("xnr", HN, "vref1", "vss", "vref1"),
    (HN, 2, 1, ["vss", "vss"], None),
    (HN, 2, 1, ["tailc2", "dc2"], "sense2"),           # xnc2a
    (HN, 2, 1, ["tailc2", "cm2"], "vcm"),              # xnc2b
    ("tap", "ptap1", "vss"),
    (HN, 2, 1, ["cm2", "tailc2"], "vcm"),
    (HN, 2, 1, ["dc2", "tailc2"], "sense2"),
    (HN, 2, 1, ["vss", "vss"], None),
    dummy("xnr", HN, "vss"),
    (HN, 4, 1, ["tailc2", "vss"], "vref1"),            # xntc2b
    stage("xn4", HN, "outn", "vss", "o1n", flip=True),
    stage("xn6", HN, "outn", "vss", "vref1", flip=True),
    ("tap", "ptap1", "vss"),
], centre=0.0)
wells(row2.boxes, False)

# row 3: output loads and cmfb-2 diodes, vdd well
row3 = Row(channel_above(row2, CHANNELS[2]), FINGER_ROOM + 0.6)
group(row3, [
    ("tap", "ntap1", "vdd"),
    stage("xp3", HP, "outp", "vdd", "cm2g"),
    (HP, 2.5, 1, ["vdd", "vdd"], None),
    (HP, 2.5, 1, ["vdd", "dc2"], "dc2"),               # xpc2a
    (HP, 2.5, 1, ["vdd", "cm2"], "cm2"),               # xpc2b
    (HP, 2.5, 1, ["cm2", "vdd"], "cm2"),
    (HP, 2.5, 1, ["dc2", "vdd"], "dc2"),
    (HP, 2.5, 1, ["vdd", "vdd"], None),
    stage("xp4", HP, "outn", "vdd", "cm2g", flip=True),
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
# Everything is drawn mirrored about the pair's axis, p half on the left. Resistors have
# their ends at the bottom and the capacitors' plates come down to Metal2 through via
# stacks, so everything reaches the top channel as a Metal2 stub.
passive_y = channel_above(row5, CHANNELS[5]) + 1.0
passives = []
PITCH = 0.68


def resistor(trans, length, nets):
    cell = pcell("rhigh", w="0.5u", l=f"{length}u", b="0")
    for t, names in ((trans, nets[0]), (mirror(trans), nets[1])):
        place(cell, t)
        for pad, net in zip(shapes_of(cell, "Metal1"), names):
            point = t * pad.center()
            via("Metal1", "Metal2", point.x, point.y)
            passives.append((point.x, point.y, net))


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def interleaved(y, count, length, ends):
    """Two resistors of count straight segments each, alternating segment by segment."""
    cell = pcell("rhigh", w="0.5u", l=f"{length}u", b="0")
    total = 2 * count
    centres = [(n - (total - 1) / 2) * PITCH for n in range(total)]
    for x in centres:
        place(cell, db.DTrans(x - 0.25, y))
    bottom, upper = y - 0.28, y + length + 0.28

    # series links
    # A link hops over the other half's head, so the p half links on Metal1 staples at the
    # top and Metal2 bars at the bottom, and the n half the other way round.
    p_chain = list(range(0, total, 2))
    n_chain = [total - 1 - n for n in p_chain]
    for chain, staples_on_top in ((p_chain, True), (n_chain, False)):
        for k in range(count - 1):
            left, right = sorted((centres[chain[k]], centres[chain[k + 1]]))
            on_top = k % 2 == 0
            level = upper if on_top else bottom
            if on_top == staples_on_top:
                rise = 0.6 if on_top else -0.6
                for x in (left, right):
                    box("Metal1", x - 0.13, min(level, level + rise), x + 0.13, max(level, level + rise))
                box("Metal1", left - 0.13, level + rise - 0.13, right + 0.13, level + rise + 0.13)
            else:
                via1(left, level)
                via1(right, level)
                box("Metal2", left - 0.2, level - 0.13, right + 0.2, level + 0.13)

    for n, net in ((p_chain[0], ends[0]), (p_chain[-1], ends[1]), (n_chain[0], ends[2]), (n_chain[-1], ends[1])):
        via("Metal1", "Metal2", centres[n], bottom)
        passives.append((centres[n], bottom, net))
    return upper + 0.8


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


# miller resistors beside the axis, below the output sense resistors
resistor(db.DTrans(1, False, -2.0, passive_y + 0.5), 5.46, (["nzp", "o1p"], ["nzn", "o1n"]))

# sense resistors, halves interleaved
# Segments are straight, so each is as long as the schematic's bent segment plus its share of
# the bends: 26 x 47.505u and 50 x 49.41u give the schematic's effective lengths.
sense1_y = interleaved(passive_y + 3.0, 26, 47.505, ("outp", "sense2", "outn")) + 3.0
miller_y = interleaved(sense1_y, 50, 49.41, ("o1p", "sense1", "o1n")) + 4.0

# sense capacitors beside the output sense resistors, nothing under them
capacitor(-31.5, passive_y + 4.0, 11.5, -30.3, -21.0, (("outp", "sense2"), ("outn", "sense2")))
capacitor(-44.0, passive_y + 4.0, 8.15, -43.0, -36.6, (("o1p", "sense1"), ("o1n", "sense1")))

# miller capacitors on top, plates reached outside the resistors
capacitor(-53.6, miller_y, 51.6, -50.5, -46.0, (("nzp", "outp"), ("nzn", "outn")))

# channel wiring
# Trunks on Metal2 outside the rows carry a net from one channel to the next. Each twin's
# trunk runs between two of vss at the same distance from the axis as its twin's, and
# outside the trunks of the common nets, so that no common net's track crosses it.
LEFT_TRUNKS = ["dc1", "ibias1", "cm1", "tail1", None, "vdd", "vss", "o1p", "vss", "outp", "vss"]
RIGHT_TRUNKS = ["dc2", "ibias2", "sense2", "vref1", "cm2", "vdd", "vss", "o1n", "vss", "outn", "vss"]
assert [twin(net) for net in LEFT_TRUNKS[5:]] == RIGHT_TRUNKS[5:]
reach = max(max(abs(b.left), abs(b.right)) for row in rows for b in row.boxes)
reach = max(reach, max(abs(x) for x, _, _ in passives)) + 2.5
trunks = [(side * (reach + n * TRACK), net) for side, nets in ((-1, LEFT_TRUNKS), (1, RIGHT_TRUNKS))
          for n, net in enumerate(nets) if net]

# the inputs and the stage-1 sense climb beside the quad, which keeps their tracks short
trunks += [(quad5.left - 3.0, "inp"), (quad5.right + 3.0, "inn"), (quad5.left - 9.0, "sense1")]
levels = [y for channel in tracks for _, y in channel]
for x, net in trunks:
    own = [y for channel in tracks for name, y in channel if name == net]
    assert sum(any(name == net for name, _ in channel) for channel in tracks) > 1, net
    low, high = (min(levels), max(levels)) if net in ("vss", "vdd") else (min(own), max(own))
    wire("Metal2", [(x, low), (x, high)], 0.30)

ends = {}
stubs = [([], row1.down)] + [(below.up, above.down) for below, above in zip(rows, rows[1:])] + [(row5.up, passives)]
for (ups, downs), channel in zip(stubs, tracks):
    reached = {y: [] for _, y in channel}
    for x, y, net in ups:
        level = min(level for name, level in channel if name == net)
        wire("Metal4", [(x, y), (x, level)], 0.26)
        via("Metal3", "Metal4", x, level)
        reached[level].append(x)
    for x, y, net in downs:
        level = max(level for name, level in channel if name == net)
        wire("Metal2", [(x, y), (x, level)], 0.26)
        via("Metal2", "Metal3", x, level)
        reached[level].append(x)
    for net, level in channel:
        for x, name in trunks:
            if name == net:
                reached[level].append(x)
                via("Metal2", "Metal3", x, level)
        assert reached[level], f"empty track {net}"

    # a twin's track spans what its own and its twin's track reach, mirrored
    for net, level in channel:
        xs = reached[level]
        if net != twin(net):
            outer = max(abs(x) for name, y in channel if name in (net, twin(net)) for x in reached[y])
            xs = [-outer, outer]
        wire("Metal3", [(min(xs), level), (max(xs), level)], 0.30)
        ends.setdefault(net, (min(xs), level))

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
    # the rhigh cells' value labels would cover the resistors
    for node in view.each_layer():
        if node.source_layer == 63:
            node.visible = False
    view.zoom_fit()
    view.save_image(png_path, 600, 900)
