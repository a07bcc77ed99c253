import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {"Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "TopMetal2": (134, 25)}

# via: (cut, lower metal, upper metal, size, pitch, enclosure)
# Via1 to Via4 keep the array space of V1.b1 to V4.b1 everywhere
VIAS = [
    ("Via1", "Metal1", "Metal2", 0.19, 0.48, 0.05),
    ("Via2", "Metal2", "Metal3", 0.19, 0.48, 0.05),
    ("Via3", "Metal3", "Metal4", 0.19, 0.48, 0.05),
    ("Via4", "Metal4", "Metal5", 0.19, 0.48, 0.05),
    ("TopVia1", "Metal5", "TopMetal1", 0.42, 0.84, 0.42),
    ("TopVia2", "TopMetal1", "TopMetal2", 0.9, 1.96, 0.5),
]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mixer")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))


def cuts(cut, size, pitch, enclosure, x1, y1, x2, y2):
    """A centred array of cuts inside the box, kept the enclosure away from its edges."""
    columns = max(1, int((x2 - x1 - 2 * enclosure - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 2 * enclosure - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            box(cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(lower, upper, x1, y1, x2, y2):
    """Pads and via arrays from metal lower up to metal upper over one box."""
    for cut, bottom, above, size, pitch, enclosure in VIAS:
        if METALS.index(bottom) >= METALS.index(lower) and METALS.index(above) <= METALS.index(upper):
            box(bottom, x1, y1, x2, y2)
            box(above, x1, y1, x2, y2)
            cuts(cut, size, pitch, enclosure, x1, y1, x2, y2)


variants = {}


def place(name, params, x, y):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(variants[key].cell_index(), db.DTrans(x, y)))


# SWITCH ROWS
# Two rows of ten 10u fingers that share their diffusion. A drain sits between two fingers
# of its own phase, so each row ends on a drain; row B is row A turned by 180 degrees.
# Every phase gets five fingers, one of them at a row end, and each finger faces a
# neighbouring phase across its source. The end dummies stand on their own diffusion
# with gate, source and drain on VSS.
PHASES_A = [0, 90, 90, 180, 180, 270, 270, 0, 0, 90]
PITCH = 0.56            # finger pitch of the kit's nmos at l = 0.18u
DUMMY_STEP = 1.07       # dummy diffusion 0.21 from the row's (Act.b)
ROW_W = 2 * DUMMY_STEP + 0.86 + 9 * PITCH
TAP_W = 0.5
TAP_GAP = 0.6           # keeps the tap's pSD off the gates (pSD.j)
ROW_A = -TAP_W / 2 - TAP_GAP - ROW_W
ROW_B = TAP_W / 2 + TAP_GAP
TAPS = [ROW_A - TAP_GAP - TAP_W, -TAP_W / 2, ROW_B + ROW_W + TAP_GAP]
FINGER = {"w": "10u", "l": "0.18u", "ng": "1"}

# tracks above the rows (Metal3) and below them (Metal2)
DRAIN_Y = {"RF": 11.0, "BB0": 12.3, "BB90": 13.6, "BB180": 14.9, "BB270": 16.2}
SHIELD_PITCH = 0.8
LO_TOP = -1.0
BOTTOM = -9.0


def track_y(index):
    return LO_TOP - index * SHIELD_PITCH


def feed_x(index):
    return 11.0 + index * SHIELD_PITCH


gates, columns = [], []
for start, phases in ((ROW_A, PHASES_A), (ROW_B, [(phase + 180) % 360 for phase in PHASES_A])):
    first = start + DUMMY_STEP
    for x in (start, first + 9 * PITCH + DUMMY_STEP):
        place("nmos", FINGER, x, 0)
        box("Metal1", x + 0.07, -0.46, x + 0.79, 0.1)  # source, drain and gate joined
        gates.append((x + 0.43, "VSS"))
    for finger, phase in enumerate(phases):
        place("nmos", FINGER, first + finger * PITCH, 0)
        gates.append((first + 0.43 + finger * PITCH, f"LO{phase}"))
    nets = [f"BB{phases[0]}"] + [f"BB{a}" if a == b else "RF" for a, b in zip(phases, phases[1:])] + [f"BB{phases[-1]}"]
    columns += [(first + 0.15 + column * PITCH, net) for column, net in enumerate(nets)]

# sources and drains: Metal1 and Metal2 doubled over the finger, up to the net's track
for x, net in columns:
    box("Metal1", x - 0.13, 0, x + 0.13, 10)
    box("Metal2", x - 0.13, 0, x + 0.13, DRAIN_Y[net] + 0.3)
    cuts("Via1", 0.19, 0.41, 0.05, x - 0.13, 0, x + 0.13, 10)
    cuts("Via2", 0.19, 0.48, 0.05, x - 0.13, DRAIN_Y[net] - 0.3, x + 0.13, DRAIN_Y[net] + 0.3)
for net, y in DRAIN_Y.items():
    box("Metal3", -9.0, y - 0.4, 9.0, y + 0.4)

# gates: poly head, then a Metal1 stub down through every LO track, so each LO track
# crosses the same stubs and each stub has the same length; the via picks the track
LO_TRACK = {"VSS": 0, "LO0": 1, "LO90": 3, "LO180": 5, "LO270": 7}
for x, net in gates:
    box("GatPoly", x - 0.15, -0.48, x + 0.15, -0.18)  # contact 0.25 off the diffusion (Cnt.e)
    box("Cont", x - 0.08, -0.41, x + 0.08, -0.25)
    box("Metal1", x - 0.11, track_y(8) - 0.25, x + 0.11, -0.2)
    y = track_y(LO_TRACK[net])
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

# LO WIRES
# Nine nested L shapes: a Metal2 track under the rows and a Metal3 feed down to the edge.
# Odd ones carry LO0, LO90, LO180 and LO270, even ones are VSS shields. Each L is the one
# above shifted by one pitch down and right, so all have the same length and neighbours.
for index in range(9):
    y, x = track_y(index), feed_x(index)
    box("Metal2", -14.0 if index == 0 else -9.9 if index % 2 == 0 else -9.3, y - 0.2, x + 0.2, y + 0.2)
    if index % 2 == 0:
        box("Via2", -9.795, y - 0.095, -9.605, y + 0.095)
    box("Metal3", x - 0.2, BOTTOM, x + 0.2, y + 0.2)
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if index % 2:
        label("Metal3", f"LO{90 * (index // 2)}", x, BOTTOM + 0.3)

# shields joined at their left ends
box("Metal3", -9.9, track_y(8) - 0.2, -9.5, track_y(0) + 0.2)

# SUBSTRATE TIES
for x in TAPS:
    place("ptap1", {"w": f"{TAP_W}u", "l": "10u"}, x, 0)
    box("Metal1", x + 0.1, track_y(0) - 0.2, x + TAP_W - 0.1, 0.2)
    cuts("Via1", 0.19, 0.48, 0.05, x + 0.1, track_y(0) - 0.2, x + TAP_W - 0.1, track_y(0) + 0.2)

# MIM ARRAY
# Six columns of six 30u x 75u units on each side of the switches, I on the left and Q
# mirrored on the right, shunt columns at both ends of each half. (top plate, bottom plate)
HALF_I = [("BB180", "VSS"), ("BB180", "BB0"), ("BB0", "BB180"), ("BB180", "BB0"), ("BB0", "BB180"), ("BB0", "VSS")]
Q_OF = {"BB0": "BB90", "BB180": "BB270", "VSS": "VSS"}
UNIT = 30.0
UNIT_LENGTH = 75.0   # the largest MIM.g allows with 30u, so the array has few devices to simulate
UNITS = 6
COLUMN_PITCH = 32.4
ROW_PITCH = UNIT_LENGTH + 2.0
ARRAY_Y = 42.0
BUS_Y = {"BB0": 36.0, "BB90": 36.0, "BB180": 29.0, "BB270": 29.0, "VSS": 22.0}
HALF_W = 6 * COLUMN_PITCH

for side in (-1, 1):
    for index, (plate, bottom) in enumerate(HALF_I):
        if side > 0:
            plate, bottom = Q_OF[plate], Q_OF[bottom]
        c = side * (COLUMN_PITCH / 2 + index * COLUMN_PITCH)
        for row in range(UNITS):
            y = ARRAY_Y + row * ROW_PITCH
            place("cmim", {"w": "30u", "l": f"{UNIT_LENGTH:g}u"}, c - UNIT / 2, y)
            if row:
                box("Metal5", c - 5, y - 2, c + 5, y)
                box("TopMetal1", c - 5, y - 3, c + 5, y + 1)

        # stubs to the buses, on the side away from the switches
        plate_stub, bottom_stub = sorted((c + side * 14, c + side * 8)), sorted((c + side * 6, c))
        box("TopMetal1", plate_stub[0], BUS_Y[plate] - 2, plate_stub[1], ARRAY_Y + 1)
        box("Metal5", bottom_stub[0], BUS_Y[bottom] - 2, bottom_stub[1], ARRAY_Y)
        stack("TopMetal1", "TopMetal2", plate_stub[0], BUS_Y[plate] - 2, plate_stub[1], BUS_Y[plate] + 2)
        stack("Metal5", "TopMetal2", bottom_stub[0], BUS_Y[bottom] - 2, bottom_stub[1], BUS_Y[bottom] + 2)

# BUSES
for net, y in BUS_Y.items():
    if net == "VSS":
        box("TopMetal2", -HALF_W, y - 2, HALF_W, y + 2)
    else:
        side = -1 if net in ("BB0", "BB180") else 1
        box("TopMetal2", side * 1, y - 2, side * HALF_W, y + 2)
        label("TopMetal2", net, side * (HALF_W - 2), y)
label("TopMetal2", "VSS", -HALF_W + 2, BUS_Y["VSS"])

# risers from the drain tracks (Metal3) on Metal4 to the buses
for net, x in (("BB0", -6.0), ("BB180", -3.0), ("BB90", 6.0), ("BB270", 3.0)):
    box("Metal4", x - 0.5, DRAIN_Y[net] - 0.4, x + 0.5, BUS_Y[net])
    cuts("Via3", 0.19, 0.48, 0.05, x - 0.5, DRAIN_Y[net] - 0.4, x + 0.5, DRAIN_Y[net] + 0.4)
    stack("Metal4", "TopMetal2", x - 2, BUS_Y[net] - 2, x + 2, BUS_Y[net] + 2)

box("Metal4", -13.0, track_y(0) - 0.2, -12.0, BUS_Y["VSS"])
stack("Metal2", "Metal4", -13.0, track_y(0) - 0.2, -12.0, track_y(0) + 0.2)
stack("Metal4", "TopMetal2", -14.5, BUS_Y["VSS"] - 2, -10.5, BUS_Y["VSS"] + 2)

# RF enters at the bottom, on the axis of the array
box("Metal4", -0.5, BOTTOM, 0.5, DRAIN_Y["RF"] + 0.4)
cuts("Via3", 0.19, 0.48, 0.05, -0.5, DRAIN_Y["RF"] - 0.4, 0.5, DRAIN_Y["RF"] + 0.4)
label("Metal4", "RF", 0, BOTTOM + 0.3)

layout.write(sys.argv[1])
