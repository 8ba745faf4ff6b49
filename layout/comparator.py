import os

import klayout.db as db

gds_path = globals().get("gds", "build/gds/comparator.gds")
png_path = globals().get("png", "")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("comparator")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
HP, HN = "sg13_hv_pmos", "sg13_hv_nmos"
TRACK = 0.8
TWINS = {"inp": "inn", "da": "db", "pa": "pb", "a1": "a2", "o1": "o2", "ob1": "ob2"}
TWINS.update({n: p for p, n in TWINS.items()})
SUPPLIES = ("vss", "vdd")
QUIET = {"tail", "da", "db", "inp", "inn", "pa", "pb", "ibias", "nt"}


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


def width_of(item):
    return 1.0 if item[0] == "tap" else active_of(mos_cell(item[0], item[1], item[2], (item[5:] or [1])[0])).width()


def group(row, items, left=None, right=None, centre=None, gap=1.0):
    width = sum(width_of(item) for item in items) + gap * (len(items) - 1)
    x = left if left is not None else right - width if right is not None else centre - width / 2
    x = round(x / 0.005) * 0.005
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


def nets_of(rows_items):
    """Strip and gate nets of each row, from its item lists."""
    strips, gates = set(), set()
    for items in rows_items:
        for item in items:
            if item[0] == "tap":
                strips.add(item[2])
            else:
                strips.update(item[3])
                if item[4]:
                    gates.add(item[4])
    return strips, gates


def shielded(nets, pairs, quiet):
    """Nets between vss tracks: a preamplifier net has one on each side, logic twins share one."""
    order = ["vss"]
    for net in nets:
        order += [net, "vss"] if quiet else [net]
    if order[-1] != "vss":
        order.append("vss")
    for p, n in pairs:
        order += [p, "vss", n, "vss"] if quiet else [p, n, "vss"]
    return order


def ordered(nets, quiet_low):
    """The preamplifier's nets at the side of the channel where their stubs come from, so that
    no logic stub crosses them, and vdd on top."""
    rest = sorted(n for n in nets if n not in SUPPLIES)
    pairs = [(n, twin(n)) if n.endswith(("p", "1", "a")) else (twin(n), n)
             for n in rest if n in TWINS and twin(n) in nets and n < twin(n)]
    singles = [n for n in rest if n not in TWINS or twin(n) not in nets]
    # 2.6 fF from strobeb to tail kicked the inputs by 13 mV in a first layout
    quiet = shielded([n for n in singles if n in QUIET], [p for p in pairs if p[0] in QUIET], True)
    logic = shielded([n for n in singles if n not in QUIET], [p for p in pairs if p[0] not in QUIET], False)
    order = quiet + logic[1:] if quiet_low else logic + quiet[1:]
    return order + ["vdd"] if "vdd" in nets else order


tracks = []


def lanes(nets, first):
    return [(net, first + n * TRACK) for n, net in enumerate(nets)]


def channel_above(row, nets):
    first = round(row.top + 1.0, 2)
    tracks.append(lanes(nets, first))
    return first + (len(nets) - 1) * TRACK + 1.6


def dummy(model, w, l, net):
    return (model, w, l, [net, net], None)


# row 1: nmos, strongarm latch mirrored about the axis, inverters left, set-reset latch right
ROW1 = {
    "centre": [
        ("tap", "ptap1", "vss"),
        dummy(HN, 1, 0.45, "vss"),
        (HN, 0.5, 0.45, ["vss", "ob1"], "o1"),          # xnb1
        (HN, 1, 0.45, ["o1", "a1"], "o2"),              # xmln1
        (HN, 2, 1, ["a1", "lt"], "pa"),                 # xmli1
        (HN, 2, 0.45, ["vss", "lt", "vss"], "clock", 2),  # xmlt
        (HN, 2, 1, ["lt", "a2"], "pb"),                 # xmli2
        (HN, 1, 0.45, ["a2", "o2"], "o1"),              # xmln2
        (HN, 0.5, 0.45, ["ob2", "vss"], "o2"),          # xnb2
        dummy(HN, 1, 0.45, "vss"),
        ("tap", "ptap1", "vss"),
    ],
    "left": [
        ("tap", "ptap1", "vss"),
        (HN, 0.5, 0.45, ["vss", "enb"], "en"),          # xmnen
        (HN, 1, 0.45, ["vss", "strobeb"], "strobe"),    # xmnst
        (HN, 1, 0.45, ["vss", "clock"], "strobeb"),     # xmnck
    ],
    "right": [
        (HN, 0.5, 0.45, ["vss", "q"], "ob1"),           # xmq3
        (HN, 0.5, 0.45, ["q", "vss"], "qb"),            # xmq4
        (HN, 0.5, 0.45, ["vss", "qb"], "ob2"),          # xmq7
        (HN, 0.5, 0.45, ["qb", "vss"], "q"),            # xmq8
        (HN, 1, 0.45, ["vss", "out"], "qb"),            # xmno
        ("tap", "ptap1", "vss"),
    ],
}

# row 2: pmos, latch loads and resets mirrored, inverters left, set-reset latch right
ROW2 = {
    "centre": [
        ("tap", "ntap1", "vdd"),
        dummy(HP, 1, 0.4, "vdd"),
        (HP, 1, 0.4, ["vdd", "ob1"], "o1"),             # xmb1
        (HP, 1, 0.4, ["vdd", "o1"], "o2"),              # xmlp1
        (HP, 1, 0.4, ["o1", "vdd"], "clock"),           # xmr1
        (HP, 1, 0.4, ["vdd", "a1"], "clock"),           # xmr3
        (HP, 1, 0.4, ["a2", "vdd"], "clock"),           # xmr4
        (HP, 1, 0.4, ["vdd", "o2"], "clock"),           # xmr2
        (HP, 1, 0.4, ["o2", "vdd"], "o1"),              # xmlp2
        (HP, 1, 0.4, ["ob2", "vdd"], "o2"),             # xmb2
        dummy(HP, 1, 0.4, "vdd"),
        ("tap", "ntap1", "vdd"),
    ],
    "left": [
        ("tap", "ntap1", "vdd"),
        (HP, 1, 0.4, ["vdd", "enb"], "en"),             # xmpen
        (HP, 2, 0.4, ["vdd", "strobeb"], "strobe"),     # xmpst
        (HP, 2, 0.4, ["vdd", "clock"], "strobeb"),      # xmpck
    ],
    "right": [
        (HP, 2, 0.4, ["vdd", "q1"], "ob1"),             # xmq1
        (HP, 2, 0.4, ["q1", "q"], "qb"),                # xmq2
        (HP, 2, 0.4, ["vdd", "qb1"], "ob2"),            # xmq5
        (HP, 2, 0.4, ["qb1", "qb"], "q"),               # xmq6
        (HP, 2, 0.4, ["vdd", "out"], "qb"),             # xmpo
        ("tap", "ntap1", "vdd"),
    ],
}

# rows 3 and 4: preamplifier pair as a cross-quad, each device two 16u units, xmp1 = a, xmp2 = b
#   row 4:  d b a d
#   row 3:  d a b d
# the cascodes flank the quad in row 3, the bias mirror and tail switch sit left of them
UNIT_A = (HP, 16, 2, ["tail", "da", "tail"], "inp", 2)
UNIT_B = (HP, 16, 2, ["tail", "db", "tail"], "inn", 2)
QUAD_DUMMY = dummy(HP, 8, 2, "vdd")
ROW3 = {
    "centre": [
        ("tap", "ntap1", "vdd"),
        (HP, 1, 4, ["pa", "da"], "vss"),                # xmc1
        QUAD_DUMMY, UNIT_A, UNIT_B, QUAD_DUMMY,
        (HP, 1, 4, ["db", "pb"], "vss"),                # xmc2
        ("tap", "ntap1", "vdd"),
    ],
    "left": [
        ("tap", "ntap1", "vdd"),
        (HP, 2, 4, ["vdd", "ibias"], "ibias"),          # xmpb
        (HP, 2, 4, ["vdd", "nt"], "ibias"),             # xmpt
        (HP, 1, 0.4, ["nt", "tail"], "enb"),            # xmst
    ],
    "right": [],
}
ROW4 = {
    "centre": [
        ("tap", "ntap1", "vdd"),
        dummy(HP, 1, 4, "vdd"),
        QUAD_DUMMY, UNIT_B, UNIT_A, QUAD_DUMMY,
        dummy(HP, 1, 4, "vdd"),
        ("tap", "ntap1", "vdd"),
    ],
    "left": [],
    "right": [],
}
ROWS = [ROW1, ROW2, ROW3, ROW4]
PASSIVE_NETS = {"pa", "pb", "vss"}

# channel nets: the strips of the row above and the gates of the row below
channel_nets = []
for k in range(len(ROWS) + 1):
    nets = set()
    if k < len(ROWS):
        nets |= nets_of(ROWS[k].values())[0]
    if k > 0:
        nets |= nets_of(ROWS[k - 1].values())[1]
    if k == len(ROWS):
        nets |= PASSIVE_NETS
    quiet_low = k > 0 and bool(nets_of(ROWS[k - 1].values())[1] & QUIET)
    channel_nets.append(ordered(nets, quiet_low))

tracks.append(lanes(channel_nets[0], -1.6 - (len(channel_nets[0]) - 1) * TRACK))
rows = []
y = 0.0
for k, spec in enumerate(ROWS):
    row = Row(y if k == 0 else channel_above(rows[-1], channel_nets[k]))
    middle = group(row, spec["centre"], centre=0.0)
    if spec["left"]:
        group(row, spec["left"], right=middle.left - 2.0)
    if spec["right"]:
        group(row, spec["right"], left=middle.right + 2.0)
    rows.append(row)
wells(rows[0].boxes, False)
wells([b for row in rows[1:] for b in row.boxes], True)

# passives
# Each load is 12 straight segments in series, interleaved segment by segment with its twin,
# and the capacitors are mirrored beside them with nothing under them.
passive_y = round(channel_above(rows[-1], channel_nets[-1]) + 1.0, 2)
passives = []
PITCH = 0.68
LOAD_SEGMENTS = 12
LOAD_LENGTH = 565.02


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


interleaved(passive_y + 3.0, LOAD_SEGMENTS, LOAD_LENGTH / LOAD_SEGMENTS, ("pa", "vss", "pb"))
capacitor(-24.0, passive_y + 4.0, 11.55, -22.8, -13.45, (("pa", "vss"), ("pb", "vss")))

# channel wiring
# Every net found in more than one channel gets a Metal2 trunk outside the rows. A twin's
# trunk mirrors its partner's, and the supplies have one on each side. A vss trunk follows
# every twin, since inn beside pa took 1.3 fF and 2 mV of the latch's kick.
reach = max(max(abs(b.left), abs(b.right)) for row in rows for b in row.boxes)
reach = max(reach, max(abs(x) for x, _, _ in passives)) + 2.5
shared = sorted({net for channel in tracks for net, _ in channel
                 if sum(any(name == net for name, _ in c) for c in tracks) > 1})
stubs_x = {}
for x, _, net in [s for row in rows for s in row.down + row.up] + passives:
    stubs_x.setdefault(net, []).append(x)
left_trunks, right_trunks = ["vss", "vdd"], ["vss", "vdd"]



def level_sides():
    for trunk_list in (left_trunks, right_trunks):
        trunk_list.extend([None] * (max(len(left_trunks), len(right_trunks)) - len(trunk_list)))


for net in sorted(shared, key=lambda n: (n not in QUIET, n not in TWINS)):
    if net not in QUIET and "vss" not in left_trunks[2:]:
        level_sides()
        left_trunks.append("vss")
        right_trunks.append("vss")
    if net in SUPPLIES or (net in TWINS and net > twin(net)):
        continue
    if net in TWINS:
        level_sides()
        low, high = sorted((net, twin(net)), key=lambda n: sum(stubs_x[n]) / len(stubs_x[n]))
        left_trunks += [low, "vss"]
        right_trunks += [high, "vss"]
    else:
        side = left_trunks if sum(stubs_x[net]) < 0 else right_trunks
        side += [net, "vss"] if net in QUIET else [net]
level_sides()
trunks = [(side * (reach + n * TRACK), net) for side, nets in ((-1, left_trunks), (1, right_trunks))
          for n, net in enumerate(nets) if net]
levels = [y for channel in tracks for _, y in channel]
for x, net in trunks:
    own = [y for channel in tracks for name, y in channel if name == net]
    low, high = (min(levels), max(levels)) if net in SUPPLIES else (min(own), max(own))
    wire("Metal2", [(x, low), (x, high)], 0.30)

ends = {}
stubs = [([], rows[0].down)] + [(below.up, above.down) for below, above in zip(rows, rows[1:])] + [(rows[-1].up, passives)]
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

# port labels, and the preamplifier outputs that the benches probe
for port in ["inp", "inn", "strobe", "en", "ibias", "out", "vdd", "vss", "pa", "pb"]:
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
    view.save_image(png_path, 600, 700)
