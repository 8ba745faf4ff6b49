import math
import os

import klayout.db as db

gds_path = globals().get("gds", "build/gds/lna_ota.gds")
png_path = globals().get("png", "")

# schematic sizes: total w and l in um, and fingers
# The sinks are drawn finger by finger and the pair in units of half its fingers, every other
# device as one PCell. Rows, channels and trunks are placed from these, so a new length or
# finger count is one edit here.
SIZES = {
    "xpb": (4, 4, 1), "xpt": (36, 4, 4),
    "xp1": (400, 0.9, 40), "xp2": (400, 0.9, 40),
    "xn1": (9, 16, 9), "xn2": (9, 16, 9),
    "xn3": (5, 12, 5), "xn4": (5, 12, 5),
    "xn5": (4, 1, 1), "xn6": (4, 1, 1), "xp5": (4, 1, 1), "xp6": (4, 1, 1),
    "xp3": (2, 4, 1), "xp4": (2, 4, 1),
    "xp7": (1, 4, 1), "xn7": (1, 16, 1),
    "xp8": (0.5, 4, 1), "xn8": (0.5, 40, 1), "xn9": (0.5, 16, 1), "xp9": (0.5, 20, 1),
    "xta1": (4, 4, 1), "xta2": (4, 4, 1), "xtb1": (4, 4, 1), "xtb2": (4, 4, 1),
    "xa1": (32, 1, 4), "xa2": (32, 1, 4), "xb1": (32, 1, 4), "xb2": (32, 1, 4),
    "xpc": (4, 3.69, 1), "xnd": (2, 6, 1), "xns": (2, 6, 1), "xnf": (2, 12, 1),
}

# sense resistors: w and l of one bent segment in um, and bends
SENSE_RESISTOR = (0.5, 45, 3)

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_ota")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
HP, HN = "sg13_hv_pmos", "sg13_hv_nmos"
TRACK = 0.8
SUPPLIES = ["vss", "vdd"]
TWINS = [("inp", "inn"), ("foldn", "foldp"), ("outn", "outp"), ("topn", "topp"),
         ("sa1", "sb1"), ("sa2", "sb2")]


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
    return pcell(name, model=model, w=f"{w:g}u", ws=f"{w / fingers:.3f}u", l=f"{l:g}u", ng=str(fingers))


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
    assert len(bars) == len(strips) == fingers + 1 == len(gates) + 1, (model, w, l, len(bars), len(gates))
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


# LU.a, LU.b: every part of an active lies within 20 um of a tie of its well or of the substrate
LATCHUP_REACH = 20.0
substrate_ties = []


def tap(row, x, kind, net):
    place(pcell(kind, w="1u", l="3u"), db.DTrans(x, row.y))
    via("Metal1", "Metal2", x + 0.50, row.y + 0.50)
    row.down.append((x + 0.50, row.y + 0.50, net))
    row.top = max(row.top, row.y + 3.0)
    row.boxes.append(db.DBox(x, row.y, x + 1.0, row.y + 3.0))
    if kind == "ptap1":
        substrate_ties.append(row.boxes[-1])
    return x + 1.0


def width_of(item):
    if item[0] == "tap":
        return 1.0
    return active_of(mos_cell(item[0], item[1], item[2], (item[5:] or [1])[0])).width()


def group(row, items, left=None, right=None, centre=None, gap=1.0):
    """Places items in a line and returns the box around their active areas."""
    width = sum(width_of(item) for item in items) + gap * (len(items) - 1)
    x = left if left is not None else right - width if right is not None else centre - width / 2
    first = len(row.boxes)
    for item in items:
        x = (tap(row, x, *item[1:]) if item[0] == "tap" else mos(row, x, *item)) + gap
    placed = list(zip(items, row.boxes[first:]))
    for n, (item, active) in enumerate(placed):
        if item[0] == "tap":
            continue
        # an nMOS body is the substrate, tied in every row drawn so far; a pMOS body is its well
        ties = substrate_ties if item[0] == HN else [b for other, b in placed if other[0] == "tap"]
        far, distance = far_part(active, ties)
        if distance > LATCHUP_REACH:
            beside = [k for k in (n - 1, n + 1) if 0 <= k < len(placed) and placed[k][0][0] == "tap"]
            assert beside, "a tie's link would pass over another device"
            near = min(beside, key=lambda k: abs(placed[k][1].center().x - far))
            tie_above(row, active, far, placed[near][1], placed[near][0][1])
    whole = db.DBox()
    for b in row.boxes[first:]:
        whole += b
    return whole


def far_part(active, ties):
    """The x of the part of an active farthest from the ties, on a grid of 0.1 by 0.25 um at
    most, and its distance."""
    def distance(x, y):
        return min((math.hypot(max(b.left - x, x - b.right, 0.0), max(b.bottom - y, y - b.top, 0.0)) for b in ties),
                   default=math.inf)
    across, up = int(active.width() / 0.1) + 1, int(active.height() / 0.25) + 1
    points = [(active.left + active.width() * i / across, active.bottom + active.height() * j / up)
              for i in range(across + 1) for j in range(up + 1)]
    x, y = max(points, key=lambda point: distance(*point))
    return x, distance(x, y)


def tie_above(row, active, x, tie, kind):
    """A tie above a gate too long for the ties at its ends, over the gate's part farthest from
    them and joined on Metal1 to the nearer one."""
    bottom = active.top + 1.0  # clear of the gate's contact bar, which ends 0.6 um above the active
    place(pcell(kind, w="1u", l="1u"), db.DTrans(x - 0.5, bottom))
    level = bottom + 0.5
    assert level + 0.2 < tie.top - 0.2, "the link would miss the tie's Metal1"
    ends = sorted((tie.center().x, x))
    box("Metal1", ends[0] - 0.3, level - 0.2, ends[1] + 0.3, level + 0.2)
    row.top = max(row.top, bottom + 1.0)
    row.boxes.append(db.DBox(x - 0.5, bottom, x + 0.5, bottom + 1.0))
    if kind == "ptap1":
        substrate_ties.append(row.boxes[-1])


def wells(boxes, nwell):
    whole = db.DBox()
    for b in boxes:
        whole += b
    box("ThickGateOx", whole.left - 0.7, whole.bottom - 0.7, whole.right + 0.7, whole.top + 0.7)
    if nwell:
        box("NWell", whole.left - 0.7, whole.bottom - 0.7, whole.right + 0.7, whole.top + 0.7)


def single(model, w, l, drain, source, gate, flip=False):
    strips = [source, drain]
    return (model, w, l, strips[::-1] if flip else strips, gate)


def fingers(model, w, l, drain, source, gate, count):
    """A device of count fingers in one cell, sources outside."""
    strips = [source if n % 2 == 0 else drain for n in range(count + 1)]
    return (model, w, l, strips, gate, count)


def dummy(model, w, l, net, count=1):
    return (model, w, l, [net] * (count + 1), None, count)


def tapped(items, every, kind, net):
    """items with a well tie at both ends and after every few devices, for LU.a and LU.b"""
    out = [("tap", kind, net)]
    for n, item in enumerate(items):
        out.append(item)
        if (n + 1) % every == 0 or n == len(items) - 1:
            out.append(("tap", kind, net))
    return out


def model_of(name):
    return HN if name.startswith("xn") else HP


def device(name, drain, source, gate, flip=False):
    """name as one PCell of all its fingers, sources outside."""
    w, l, count = SIZES[name]
    if count == 1:
        return single(model_of(name), w, l, drain, source, gate, flip)
    return fingers(model_of(name), w, l, drain, source, gate, count)


def finger(name, drain, source, gate, flip=False):
    """One finger of name, for devices drawn finger by finger."""
    w, l, count = SIZES[name]
    return single(model_of(name), w / count, l, drain, source, gate, flip)


# the rows, bottom up

# rows 1 and 2: fixed sinks, single fingers interdigitated a-b, and b-a in the row above
SINK_A = finger("xn1", "foldn", "vss", "nref")
SINK_B = finger("xn2", "foldp", "vss", "nref", True)
assert SIZES["xn1"] == SIZES["xn2"]
sinks1 = [SINK_A if n % 2 == 0 else SINK_B for n in range(SIZES["xn1"][2])]
sinks2 = [SINK_B if n % 2 == 0 else SINK_A for n in range(SIZES["xn1"][2])]

# row 3: cascode bias, sink reference, common-mode mirror and sinks, nMOS cascodes
# The common-mode sinks go a-b-a-b about the axis with the cascodes outside them.
assert SIZES["xn3"] == SIZES["xn4"]
cm_sinks = [finger("xn3", "foldn", "vss", "cmg") if n % 2 == 0 else finger("xn4", "foldp", "vss", "cmg", True)
            for n in range(2 * SIZES["xn3"][2])]
row3_items = (
    tapped([device("xn8", "vbnc", "vss", "vbnc")], 1, "ptap1", "vss")
    + [device("xn9", "vbpc", "vss", "nref"),
       device("xn7", "nref", "vss", "nref", True),
       ("tap", "ptap1", "vss"),
       device("xn5", "outn", "foldn", "vbnc")]
    + tapped(cm_sinks, 3, "ptap1", "vss")
    + [device("xn6", "outp", "foldp", "vbnc", True),
       ("tap", "ptap1", "vss"),
       device("xnf", "cm", "vss", "cm"),
       device("xns", "cm", "vss", "dump", True),
       device("xnd", "dump", "vss", "dump"),
       ("tap", "ptap1", "vss")]
)

# row 4: pMOS mirrors and cascodes in the vdd well, sense tails of each pair beside each other
row4_items = tapped([
    device("xp9", "vbpc", "vdd", "vbpc"),
    device("xp8", "vbnc", "vdd", "ibias", True),
    device("xp7", "nref", "vdd", "ibias"),
    device("xpb", "ibias", "vdd", "ibias", True),
    device("xpc", "cm", "vdd", "ibias"),
    device("xp5", "outn", "topn", "vbpc", True),
    device("xp3", "topn", "vdd", "ibias"),
    device("xta1", "sa1", "vdd", "ibias", True),
    device("xta2", "sa2", "vdd", "ibias"),
    device("xpt", "tail", "vdd", "ibias"),
    device("xtb2", "sb2", "vdd", "ibias", True),
    device("xtb1", "sb1", "vdd", "ibias"),
    device("xp4", "topp", "vdd", "ibias", True),
    device("xp6", "outp", "topp", "vbpc"),
], 3, "ntap1", "vdd")

# row 5: common-mode sense pairs, each device in its own well on its source
SENSE = {
    "xa1": ("dump", "outp", "sa1"), "xa2": ("cm", "vcm", "sa2"),
    "xb2": ("cm", "vcm", "sb2"), "xb1": ("dump", "outn", "sb1"),
}


def sense(name, tie_left):
    drain, gate, source = SENSE[name]
    tie = ("tap", "ntap1", source)
    return [tie, device(name, drain, source, gate)] if tie_left else [device(name, drain, source, gate), tie]


# rows 6 and 7: input pair as a cross-quad in the vdd well, xp1 = a, xp2 = b, dummies outside
#   row 7:  d b | a d
#   row 6:  d a | b d
# Each unit holds half of a device's fingers, and a dummy is one finger of the pair's size.
assert SIZES["xp1"] == SIZES["xp2"] and SIZES["xp1"][2] % 2 == 0


def pair_unit(name, drain, gate):
    w, l, count = SIZES[name]
    return fingers(HP, w / 2, l, drain, "tail", gate, count // 2)


PAIR_A = pair_unit("xp1", "foldn", "inp")
PAIR_B = pair_unit("xp2", "foldp", "inn")
PAIR_DUMMY = dummy(HP, SIZES["xp1"][0] / SIZES["xp1"][2], SIZES["xp1"][1], "vdd")


def quad(first, second):
    tie = ("tap", "ntap1", "vdd")
    return [tie, PAIR_DUMMY, first, tie, second, PAIR_DUMMY, tie]


# passives' ends, which come down into the channel above the pair
RESISTOR_ENDS = ["sa1", "sa2", "sb1", "sb2"]
OUTPUT_CAPACITOR_ENDS = ["outn", "outp", "vss"]


# channels
# Each channel between two rows holds one Metal3 track for every net that its stubs reach,
# supplies first and the twins of a pair side by side.

def nets_down(items):
    return {net for item in items for net in (item[3] if item[0] != "tap" else [item[2]])}


def nets_up(items):
    return {item[4] for item in items if item[0] != "tap" and item[4] is not None}


def ordered(nets):
    result = [net for net in SUPPLIES if net in nets]
    for p, n in TWINS:
        result += [net for net in (p, n) if net in nets]
    result += sorted(net for net in nets if net not in result)
    return result


rows_items = [
    tapped(sinks1, 2, "ptap1", "vss"),
    tapped(sinks2, 2, "ptap1", "vss"),
    row3_items,
    row4_items,
    sense("xa1", True) + sense("xa2", True) + sense("xb2", False) + sense("xb1", False),
    quad(PAIR_A, PAIR_B),
    quad(PAIR_B, PAIR_A),
]
CHANNELS = [ordered(nets_down(rows_items[0]))]
for below, above in zip(rows_items, rows_items[1:]):
    CHANNELS.append(ordered(nets_up(below) | nets_down(above)))
# In the top channel the pair's gates run between two vss tracks, which the twins meet at the
# same spacing, mirrored. The upper one also keeps the output capacitors' ends away from the
# gates: a coupling from an output would close a loop inside the cell, and any difference
# between the summing nodes' capacitances turns the input's common mode into a difference.
assert ordered(nets_up(rows_items[-1])) == ["inp", "inn"]
CHANNELS.append(["vss", "inp", "inn"] + ordered(set(OUTPUT_CAPACITOR_ENDS)) + ordered(set(RESISTOR_ENDS)))

tracks = []


def lanes(nets, first):
    return [(net, first + n * TRACK) for n, net in enumerate(nets) if net]


def channel_above(row, nets):
    first = row.top + 1.0
    tracks.append(lanes(nets, first))
    return first + (len(nets) - 1) * TRACK + 1.6


tracks.append(lanes(CHANNELS[0], -1.6 - (len(CHANNELS[0]) - 1) * TRACK))
rows = []
y = 0.0
for index, items in enumerate(rows_items):
    row = Row(y)
    rows.append(row)
    if index == 4:
        # one well per sense device, 6 um apart
        x = None
        parts = [items[0:2], items[2:4], items[4:6], items[6:8]]
        widths = [sum(width_of(item) for item in part) + 1.0 for part in parts]
        x = -(sum(widths) + 6.0 * 3) / 2
        for part, width in zip(parts, widths):
            first = len(row.boxes)
            group(row, part, left=x)
            wells(row.boxes[first:], True)
            x += width + 6.0
    elif index in (5, 6):
        group(row, items, centre=0.0)
    else:
        group(row, items, centre=0.0)
        wells(row.boxes, index == 3)
    y = channel_above(row, CHANNELS[index + 1])
wells(rows[5].boxes + rows[6].boxes, True)

# sense resistors, halves interleaved
# Segments are straight, one for each of the schematic's bent segments and 0.65 um longer,
# which stands for that segment's share of the bends, as in the filter op-amp.
passives = []
PITCH = 0.68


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
    # A link hops over the other half's head, so the a half links on Metal1 staples at the
    # top and Metal2 bars at the bottom, and the b half the other way round.
    a_chain = list(range(0, total, 2))
    b_chain = [total - 1 - n for n in a_chain]
    for chain, staples_on_top in ((a_chain, True), (b_chain, False)):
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

    for n, net in zip((a_chain[0], a_chain[-1], b_chain[0], b_chain[-1]), ends):
        via("Metal1", "Metal2", centres[n], bottom)
        passives.append((centres[n], bottom, net))


# The pitch and the heads are drawn for 0.5 um segments, and an odd count of bends brings
# both ends of each half down into the channel.
width, length, bends = SENSE_RESISTOR
assert width == 0.5 and bends % 2 == 1
interleaved(y + 3.0, bends + 1, length + 0.65, RESISTOR_ENDS)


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


# sense capacitors beside the resistors
size = 8.9
capacitor(-8.0 - size, y + 4.0, size, -8.0 - size + 1.2, -8.0 - 0.9, (("sa1", "sa2"), ("sb1", "sb2")))

# output capacitors outside them, bottom plates on vss
OUTPUT_CAPACITOR = 23
outer = -8.0 - size - 4.0 - OUTPUT_CAPACITOR
capacitor(outer, y + 4.0, OUTPUT_CAPACITOR, outer + 1.2, outer + OUTPUT_CAPACITOR - 0.9,
          (("outn", "vss"), ("outp", "vss")))

# channel wiring
# Trunks on Metal2 outside the rows carry a net from one channel to the next, the twins of a
# pair at the same distance on either side and the supplies outermost on both.
counts = {}
for channel in CHANNELS:
    for net in channel:
        counts[net] = counts.get(net, 0) + 1
shared = [net for net in ordered(set(counts)) if counts[net] > 1 and net not in SUPPLIES]
left_trunks, right_trunks = [], []
for p, n in TWINS:
    if p in shared or n in shared:
        left_trunks.append(p if p in shared else None)
        right_trunks.append(n if n in shared else None)
twinned = {net for pair in TWINS for net in pair}
for net in shared:
    if net not in twinned:
        (left_trunks if len(left_trunks) <= len(right_trunks) else right_trunks).append(net)
left_trunks += [None] + SUPPLIES
right_trunks += [None] + SUPPLIES

reach = max(max(abs(b.left), abs(b.right)) for row in rows for b in row.boxes)
reach = max(reach, max(abs(x) for x, _, _ in passives)) + 2.5
trunks = [(side * (reach + n * TRACK), net) for side, nets in ((-1, left_trunks), (1, right_trunks))
          for n, net in enumerate(nets) if net]
levels = [y for channel in tracks for _, y in channel]
for x, net in trunks:
    own = [y for channel in tracks for name, y in channel if name == net]
    low, high = (min(levels), max(levels)) if net in SUPPLIES else (min(own), max(own))
    wire("Metal2", [(x, low), (x, high)], 0.30)

ends = {}
stubs = [([], rows[0].down)] + [(below.up, above.down) for below, above in zip(rows, rows[1:])] + [(rows[-1].up, passives)]
assert len(stubs) == len(tracks) == len(CHANNELS)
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
        xs = reached[level]
        wire("Metal3", [(min(xs), level), (max(xs), level)], 0.30)
        ends.setdefault(net, (min(xs), level))

# port labels on the tracks
for port in ["inp", "inn", "outp", "outn", "vcm", "cm", "cmg", "ibias", "vdd", "vss"]:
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
    view.save_image(png_path, 800, 800)
