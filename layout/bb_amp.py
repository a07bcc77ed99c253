import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "nBuLay": (32, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "NWell": (31, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal3": (30, 25), "Metal4": (50, 25)}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bb_amp")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))


def cuts(cut, size, pitch, enclosure, x1, y1, x2, y2):
    columns = max(1, int((x2 - x1 - 2 * enclosure - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 2 * enclosure - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            box(cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


variants = {}


def place(name, params, x, y, rotate=False):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    trans = db.DTrans(db.DTrans.R90, db.DVector(x, y)) if rotate else db.DTrans(x, y)
    top.insert(db.DCellInstArray(variants[key].cell_index(), trans))


def via12(x, y):
    """Metal1 to Metal3 at one point."""
    box("Metal1", x - 0.13, y - 0.15, x + 0.13, y + 0.15)
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.13, y - 0.3, x + 0.13, y + 0.3)
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


TRACK = 1.0          # track pitch, Metal3 0.5 wide
COLUMN = 2.0         # column pitch, Metal4 0.8 wide

# COLUMNS
# Metal4 verticals beside the core carry every net between rows, resistors and capacitors.
# Each side carries its own half; outputs and the sense node run on both.
LEFT = ["TRIMP", "OUTN", "SUMP", "OUTP", "CMS", "VDD", "IB", "VBN", "SLP", "SB"]
RIGHT = ["TRIMN", "OUTP", "SUMN", "OUTN", "CMS", "TAIL", "CTAIL", "CMC", "CMD", "VCM", "VSS", "SLN"]
CORE = 48.0
columns = {}
for index, net in enumerate(LEFT):
    columns.setdefault(net, []).append(-CORE - index * COLUMN)
for index, net in enumerate(RIGHT):
    columns.setdefault(net, []).append(CORE + index * COLUMN)
column_ys = {}
tracks = []


def track(net, y, xs):
    """A Metal3 track over the points xs, run out to the columns of its net."""
    reach = list(xs) + columns.get(net, [])
    box("Metal3", min(reach) - 0.4, y - 0.25, max(reach) + 0.4, y + 0.25)
    tracks.append((net, y, min(reach), max(reach)))
    for x in columns.get(net, []):
        box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        column_ys.setdefault((net, x), []).append(y)


# TRANSISTOR ROWS
# A row is a list of islands (x, strips, gates) of one kind, length and finger width. Fingers
# are single-finger PCells at the strip pitch, so neighbours share their diffusion. Strips go
# up on Metal2 to the tracks above the row, gates down on Metal1 to the tracks below it. A
# gate of None is a dummy: its gate is tied to its left strip and both strips to that net.
def row(kind, length, y, islands, widths):
    pitch = length + 0.38
    strips, gates = [], []
    for (x, nets, gate_nets), width in zip(islands, widths):
        for finger, gate in enumerate(gate_nets):
            place(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": "1"}, x + finger * pitch, y)
            gx = x + 0.34 + length / 2 + finger * pitch
            box("GatPoly", gx - length / 2, y - 0.75, gx + length / 2, y - 0.1)
            box("Cont", gx - 0.08, y - 0.62, gx + 0.08, y - 0.46)
            if gate is None:
                sx = x + 0.15 + finger * pitch
                box("Metal1", sx - 0.13, y - 0.67, gx + 0.13, y - 0.41)
                box("Metal1", sx - 0.13, y - 0.67, sx + 0.13, y + width)
            else:
                gates.append((gx, gate))
        for strip, net in enumerate(nets):
            sx = x + 0.15 + strip * pitch
            box("Metal1", sx - 0.13, y, sx + 0.13, y + width)
            cuts("Via1", 0.19, 0.41, 0.05, sx - 0.13, y, sx + 0.13, y + width)
            strips.append((sx, net, y, y + width))
    return strips, gates


def wire_row(strips, gates, y, strip_order, gate_order):
    """Tracks above and below a row, in the order given; returns the row's lowest and highest track."""
    top_y = max(end for _, _, _, end in strips) + 1.2
    strip_y = {net: top_y + index * TRACK for index, net in enumerate(strip_order)}
    gate_y = {net: y - 1.5 - index * TRACK for index, net in enumerate(gate_order)}
    for sx, net, bottom, _ in strips:
        ty = strip_y[net]
        box("Metal2", sx - 0.13, bottom, sx + 0.13, ty + 0.15)
        box("Via2", sx - 0.095, ty - 0.095, sx + 0.095, ty + 0.095)
    for gx, net in gates:
        ty = gate_y[net]
        box("Metal1", gx - 0.13, y - 0.41, gx + 0.13, ty - 0.15)
        via12(gx, ty)
    for net, ty in strip_y.items():
        track(net, ty, [sx for sx, name, _, _ in strips if name == net])
    for net, ty in gate_y.items():
        track(net, ty, [gx for gx, name in gates if name == net])
    return min(gate_y.values()) if gate_y else y - 1.0, max(strip_y.values())


def alternating(count, first, second, common):
    """Strips and gates of two devices with a common source: drains alternate between the
    devices, so the fingers run A B B A A B ... A and both share each source."""
    drains = [first if k % 2 == 0 else second for k in range(count // 2 + 1)]
    strips = [drains[index // 2] if index % 2 == 0 else common for index in range(count + 1)]
    owners = [strips[index] if index % 2 == 0 else strips[index + 1] for index in range(count)]
    return strips, owners


def width_of(fingers, length):
    return fingers * (length + 0.38) + 0.3


# RINGS
# Taps drawn as PCell bars: full-width bars at the bottom and top, side bars between them and
# inner bars across the ring between rows. Bars stop 0.5 um short of each other, so their
# contact arrays keep apart, and plain diffusion and Metal1 join them.
def ring(tap, x1, y1, x2, y2, inner=(), bar=1.0):
    implant = ("nBuLay", 0.24) if tap == "ntap1" else ("pSD", 0.03)
    place(tap, {"w": f"{x2 - x1:g}u", "l": f"{bar:g}u"}, x1, y1)
    place(tap, {"w": f"{x2 - x1:g}u", "l": f"{bar:g}u"}, x1, y2 - bar)
    for x in (x1, x2 - bar):
        place(tap, {"w": f"{bar:g}u", "l": f"{y2 - y1 - 2 * bar - 1.0:g}u"}, x, y1 + bar + 0.5)
        for y in (y1 + bar - 0.05, y2 - bar - 0.55):
            join(implant, x, y, x + bar, y + 0.6)
        box("Metal1", x + 0.05, y1 + 0.05, x + bar - 0.05, y2 - 0.05)
    for y in inner:
        place(tap, {"w": f"{x2 - x1 - 2 * bar - 1.0:g}u", "l": f"{bar:g}u"}, x1 + bar + 0.5, y)
        for left in (x1 + bar - 0.05, x2 - bar - 0.55):
            join(implant, left, y, left + 0.6, y + bar)
        box("Metal1", x1 + 0.05, y + 0.05, x1 + bar + 0.8, y + bar - 0.05)
        box("Metal1", x2 - bar - 0.8, y + 0.05, x2 - 0.05, y + bar - 0.05)


def join(implant, x1, y1, x2, y2):
    layer, margin = implant
    box("Activ", x1, y1, x2, y2)
    box(layer, x1 - margin, y1 - margin, x2 + margin, y2 + margin)


# FLOORPLAN (top to bottom)
cursor = 200.0
rings = []
bars = []


def tie_bar(low):
    """A tap bar under the tracks of a row, so no part of a device's diffusion sits more than 20 um
    from a tie: a well tie in a PMOS well (LU.a), a substrate tie among the NMOS rows (LU.b)."""
    bars.append(low - 1.4)
    return low - 1.9


def start_row(width, tracks_above):
    global cursor
    cursor -= tracks_above * TRACK + 1.2 + width
    return cursor


# VDD well: second-stage loads, tail source, bias diode, pull-ups and CMFB tail, all gated by IB
vdd_top = cursor
y = start_row(10.75, 4)
strips, _ = alternating(40, "OUTN", "OUTP", "VDD")
s, g = row("pmos", 1.0, y, [(-width_of(40, 1.0) / 2, strips, ["IB"] * 40)], [10.75])
low, _ = wire_row(s, g, y, ["VDD", "OUTN", "OUTP"], ["IB"])
cursor = tie_bar(low)

y = start_row(10.0, 3)
strips = ["VDD" if index % 2 == 0 else "TAIL" for index in range(41)]
s, g = row("pmos", 1.0, y, [(-width_of(40, 1.0) / 2, strips, ["IB"] * 40)], [10.0])
low, _ = wire_row(s, g, y, ["VDD", "TAIL"], ["IB"])
cursor = tie_bar(low)

y = start_row(20.0, 6)
mb0_x = -(width_of(2, 1.0) + width_of(4, 4.0) + width_of(16, 1.0) + 4.0) / 2
mu_x = mb0_x + width_of(2, 1.0) + 2.0
mct_x = mu_x + width_of(4, 4.0) + 2.0
s1, g1 = row("pmos", 1.0, y, [(mb0_x, ["VDD", "IB", "VDD"], ["IB", "IB"])], [10.0])
s2, g2 = row("pmos", 4.0, y, [(mu_x, ["TRIMP", "VDD", "TRIMN", "VDD", "TRIMP"], ["IB"] * 4)], [20.0])
s3, g3 = row("pmos", 1.0, y, [(mct_x, ["VDD" if k % 2 == 0 else "CTAIL" for k in range(17)], ["IB"] * 16)], [10.0])
low, _ = wire_row(s1 + s2 + s3, g1 + g2 + g3, y, ["VDD", "IB", "TRIMP", "TRIMN", "CTAIL"], ["IB"])
vdd_bottom = low - 1.0
rings.append(("ntap1", "VDD", vdd_bottom, vdd_top, bars[:]))
bars.clear()
cursor = vdd_bottom - 5.0

# CTAIL well: CMFB pair
ctail_top = cursor
y = start_row(4.0, 4)
strips, owners = alternating(20, "CMD", "CMC", "CTAIL")
gates = ["VCM" if owner == "CMD" else "CMS" for owner in owners]
s, g = row("pmos", 0.5, y, [(-width_of(20, 0.5) / 2, strips, gates)], [4.0])
low, _ = wire_row(s, g, y, ["CTAIL", "CMD", "CMC"], ["VCM", "CMS"])
ctail_bottom = low - 1.0
rings.append(("ntap1", "CTAIL", ctail_bottom, ctail_top, []))
cursor = ctail_bottom - 5.0

# TAIL well: input pair in three rows, each A B B A ... A with a dummy at each end, then the replicas
tail_top = cursor
pair_x = -width_of(40, 1.5) / 2
for _ in range(3):
    y = start_row(10.0, 4)
    strips, owners = alternating(40, "TRIMP", "TRIMN", "TAIL")
    gates = ["SUMP" if owner == "TRIMP" else "SUMN" for owner in owners]
    islands = [(pair_x - 0.8 - width_of(1, 1.5), ["TAIL", "TAIL"], [None]), (pair_x, strips, gates),
               (-pair_x + 0.8, ["TAIL", "TAIL"], [None])]
    s, g = row("pmos", 1.5, y, islands, [10.0] * 3)
    low, _ = wire_row(s, g, y, ["TAIL", "TRIMP", "TRIMN"], ["SUMP", "SUMN"])
    cursor = tie_bar(low)

y = start_row(10.0, 3)
strips = ["TAIL" if k % 2 == 0 else "VBN" for k in range(7)]
s, g = row("pmos", 1.5, y, [(-width_of(6, 1.5) / 2, strips, ["SUMP", "SUMN", "SUMN", "SUMP", "SUMP", "SUMN"])], [10.0])
low, _ = wire_row(s, g, y, ["TAIL", "VBN"], ["SUMP", "SUMN"])
tail_bottom = low - 1.0
rings.append(("ntap1", "TAIL", tail_bottom, tail_top, bars[:]))
bars.clear()
cursor = tail_bottom - 5.0

# NMOS: second stage and fixed-load bias, fixed loads, CMFB loads and diodes
nmos_top = cursor
y = start_row(8.0, 6)
strips, owners = alternating(8, "OUTN", "OUTP", "VSS")
gates = ["TRIMP" if owner == "OUTN" else "TRIMN" for owner in owners]
s1, g1 = row("nmos", 0.5, y, [(-width_of(8, 0.5) / 2, strips, gates)], [8.0])
s2, g2 = row("nmos", 4.0, y, [(-width_of(8, 0.5) / 2 - 4.0 - width_of(2, 4.0), ["SB", "VBN", "SB"], ["VBN", "VBN"])], [5.7])
low, _ = wire_row(s1 + s2, g1 + g2, y, ["VSS", "OUTN", "OUTP", "SB", "VBN"], ["TRIMP", "TRIMN", "VBN"])
cursor = low - 1.0

# fixed loads: SLP and SLN sources, so each half stands on its own diffusion, A BB A
y = start_row(7.5, 5)
side, middle, dummy = width_of(3, 4.0), width_of(6, 4.0), width_of(1, 4.0)
x = -(2 * dummy + 2 * side + middle + 4 * 0.6) / 2
islands = []
for nets, gates, width in ((["VSS", "VSS"], [None], dummy), (["SLP", "TRIMP", "SLP", "TRIMP"], ["VBN"] * 3, side),
                           (["SLN", "TRIMN"] * 3 + ["SLN"], ["VBN"] * 6, middle),
                           (["TRIMP", "SLP", "TRIMP", "SLP"], ["VBN"] * 3, side), (["VSS", "VSS"], [None], dummy)):
    islands.append((x, nets, gates))
    x += width + 0.6
s, g = row("nmos", 4.0, y, islands, [7.5] * 5)
low, _ = wire_row(s, g, y, ["VSS", "SLP", "SLN", "TRIMP", "TRIMN"], ["VBN"])
cursor = tie_bar(low)

y = start_row(5.6, 5)
groups = (("TRIMP", "TRIMN", 12), ("CMD", "CMC", 8))
x = -(sum(2 * width_of(1, 2.25) + width_of(count, 2.25) + 1.2 for _, _, count in groups) + 2.0) / 2
islands = []
for first, second, count in groups:
    strips, owners = alternating(count, first, second, "VSS")
    gates = owners if first == "CMD" else ["CMC"] * count
    islands += [(x, ["VSS", "VSS"], [None]), (x + width_of(1, 2.25) + 0.6, strips, gates),
                (x + width_of(1, 2.25) + width_of(count, 2.25) + 1.2, ["VSS", "VSS"], [None])]
    x += 2 * width_of(1, 2.25) + width_of(count, 2.25) + 1.2 + 2.0
s, g = row("nmos", 2.25, y, islands, [5.6] * 6)
low, _ = wire_row(s, g, y, ["VSS", "TRIMP", "TRIMN", "CMD", "CMC"], ["CMC", "CMD"])
nmos_bottom = low - 1.0
rings.append(("ptap1", "VSS", nmos_bottom, nmos_top, bars[:]))
bars.clear()
cursor = nmos_bottom - 3.0

# RINGS
# Each ring spans the core, and the track of its net is tied to it on the side of its column.
RING_X = 44.0
for tap, net, bottom, top_y, inner in rings:
    ring(tap, -RING_X, bottom - 1.0, RING_X, top_y + 1.0, inner)
    if tap == "ntap1":
        box("NWell", -RING_X - 0.5, bottom - 1.5, RING_X + 0.5, top_y + 1.5)
    for name, ty, x1, x2 in tracks:
        if name == net and bottom < ty < top_y:
            for x in (-RING_X + 0.5, RING_X - 0.5):
                if x1 < x < x2:
                    via12(x, ty)


# RESISTORS
# Vertical rppd bars in one row under the core. Tops go up to the tracks above the row,
# bottoms down to the tracks below. The load resistors are split in two halves each and
# placed A B B A.
RESISTORS = [
    ("RB", 0.5, 6.8, "SB", "VSS"), ("RSP", 0.5, 38.0, "OUTP", "CMS"), ("RFP", 2.0, 12.2, "OUTP", "SUMP"),
    ("R1P", 2.0, 3.6, "INP", "SUMP"), ("RZ1", 2.0, 4.0, "TRIMP", "ZP"),
    ("RLP", 1.0, 6.8, "SLP", "VSS"), ("RLN", 1.0, 6.8, "SLN", "VSS"), ("RLN", 1.0, 6.8, "SLN", "VSS"),
    ("RLP", 1.0, 6.8, "SLP", "VSS"),
    ("RZ2", 2.0, 4.0, "TRIMN", "ZN"), ("R1N", 2.0, 3.6, "INN", "SUMN"), ("RFN", 2.0, 12.2, "OUTN", "SUMN"),
    ("RSN", 0.5, 38.0, "OUTN", "CMS"),
]
PITCH_R = 5.0
upper = ["OUTP", "OUTN", "TRIMP", "TRIMN", "SLP", "SLN", "SB", "INP", "INN"]
lower = ["SUMP", "SUMN", "CMS", "VSS", "ZP", "ZN"]
upper_y = {net: cursor - index * TRACK for index, net in enumerate(upper)}
res_top = cursor - len(upper) * TRACK - 1.0
tallest = max(length for _, _, length, _, _ in RESISTORS)
res_bottom = res_top - tallest - 0.5
lower_y = {net: res_bottom - 1.5 - index * TRACK for index, net in enumerate(lower)}
ends = {}
for index, (_, width, length, high_net, low_net) in enumerate(RESISTORS):
    x = (index - (len(RESISTORS) - 1) / 2) * PITCH_R - width / 2
    y = res_top - length
    place("rppd", {"w": f"{width:g}u", "l": f"{length:g}u"}, x, y)
    cx = x + width / 2
    for net, pad_y, ty in ((high_net, y + length + 0.28, upper_y[high_net]), (low_net, y - 0.28, lower_y[low_net])):
        box("Via1", cx - 0.095, pad_y - 0.095, cx + 0.095, pad_y + 0.095)
        box("Metal2", cx - 0.2, min(pad_y, ty) - 0.2, cx + 0.2, max(pad_y, ty) + 0.2)
        box("Via2", cx - 0.095, ty - 0.095, cx + 0.095, ty + 0.095)
        ends.setdefault(net, []).append(cx)
for net, ty in list(upper_y.items()) + list(lower_y.items()):
    if net in ("INP", "INN", "ZP", "ZN"):
        reach = ends[net] + ([-CORE - len(LEFT) * COLUMN - 4.0] if net == "ZP" else [])
        reach += [CORE + len(RIGHT) * COLUMN + 4.0] if net == "ZN" else []
        box("Metal3", min(reach) - 0.4, ty - 0.25, max(reach) + 0.4, ty + 0.25)
        if net in ("INP", "INN"):
            label("Metal3", net, ends[net][0], ty)
    else:
        track(net, ty, ends[net])

# CAPACITORS
# Miller, feedback and sense capacitors in a column on each side, the right one mirrored.
# Bottom plates (Metal5) reach their column on Metal5, top plates on TopMetal1 and a via down.
CAPS = [("CFP", 64.0, "OUTP", "SUMP", "CFN", "OUTN", "SUMN"), ("CC1", 40.0, "ZP", "OUTN", "CC2", "ZN", "OUTP"),
        ("CSP", 26.0, "OUTP", "CMS", "CSN", "OUTN", "CMS")]
CAP_X = CORE + max(len(LEFT), len(RIGHT)) * COLUMN + 10.0
RISER = {"ZP": -(CORE + len(LEFT) * COLUMN + 4.0), "ZN": CORE + len(RIGHT) * COLUMN + 4.0}


def stack_down(x, y, from_top):
    """Vias from TopMetal1 (or Metal5) down to Metal4 over a 2 um pad."""
    if from_top:
        box("TopMetal1", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
        cuts("TopVia1", 0.42, 0.84, 0.42, x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    box("Metal5", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    cuts("Via4", 0.19, 0.48, 0.05, x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    box("Metal4", x - 1.0, y - 1.0, x + 1.0, y + 1.0)


y = vdd_top
for _, size, top_left, bottom_left, _, top_right, bottom_right in CAPS:
    y -= size
    for side, plate, bottom in ((-1, top_left, bottom_left), (1, top_right, bottom_right)):
        x = side * CAP_X - (size if side < 0 else 0)
        place("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x, y)
        inner = x + size if side < 0 else x
        # bottom plate strap on Metal5 low on the plate, top plate strap on TopMetal1 high on it
        for net, strap_y, from_top in ((bottom, y + 3.0, False), (plate, y + size - 3.0, True)):
            far = RISER[net] if net in RISER else [cx for cx in columns[net] if cx * side > 0][0]
            layer = "TopMetal1" if from_top else "Metal5"
            box(layer, inner + side * 3.0, strap_y - 1.0, far, strap_y + 1.0)
            stack_down(far, strap_y, from_top)
            column_ys.setdefault((net, far), []).append(strap_y)
    y -= 8.0

# ZP and ZN: a Metal4 riser from the resistor track up to the top plate strap
for net, x in RISER.items():
    box("Via3", x - 0.095, lower_y[net] - 0.095, x + 0.095, lower_y[net] + 0.095)
    column_ys.setdefault((net, x), []).append(lower_y[net])

# COLUMN WIRES
for (net, x), ys in column_ys.items():
    box("Metal4", x - 0.4, min(ys) - 0.4, x + 0.4, max(ys) + 0.4)

# PORTS
for net in ("VDD", "VSS", "OUTP", "OUTN", "VCM", "IB", "TRIMP", "TRIMN", "SUMP", "SUMN"):
    x = columns[net][0]
    label("Metal4", net, x, max(column_ys[(net, x)]))

layout.write(sys.argv[1])
