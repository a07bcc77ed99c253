import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
TEXT = {"Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}

# via: (cut, lower metal, upper metal, size, pitch, enclosure)
VIAS = [
    ("Via1", "Metal1", "Metal2", 0.19, 0.48, 0.05),
    ("Via2", "Metal2", "Metal3", 0.19, 0.48, 0.05),
    ("Via3", "Metal3", "Metal4", 0.19, 0.48, 0.05),
    ("Via4", "Metal4", "Metal5", 0.19, 0.48, 0.05),
    ("TopVia1", "Metal5", "TopMetal1", 0.42, 0.84, 0.42),
]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna")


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


# FINGERS
# Strips and gates of the kit's nmos and pmos at l = 0.13u, from the left edge of the active
PITCH = 0.51
STRIP = 0.15
GATE = 0.405


def strip_x(x, index):
    return x + STRIP + index * PITCH


def transistor(kind, fingers, finger_w, x, y):
    """A multi-finger device with every gate contacted at both ends. The two poly bars meet a
    Metal1 spine on the left, and every strip gets Metal1 and Metal2 over its length."""
    place(kind, {"w": f"{fingers * finger_w:g}u", "l": "0.13u", "ng": str(fingers)}, x, y)
    right = x + GATE + (fingers - 1) * PITCH + 0.16
    for bottom, top_edge in ((y - 0.55, y - 0.18), (y + finger_w + 0.18, y + finger_w + 0.55)):
        box("GatPoly", x + 0.25, bottom, right, top_edge)
        box("Metal1", x - 0.9, bottom + 0.03, right, top_edge - 0.03)
        for finger in range(fingers):
            gate = x + GATE + finger * PITCH
            box("Cont", gate - 0.08, bottom + 0.10, gate + 0.08, bottom + 0.26)
    box("Metal1", x - 0.9, y - 0.52, x - 0.6, y + finger_w + 0.52)
    for index in range(fingers + 1):
        centre = strip_x(x, index)
        box("Metal1", centre - 0.13, y, centre + 0.13, y + finger_w)
        cuts("Via1", 0.19, 0.41, 0.05, centre - 0.13, y, centre + 0.13, y + finger_w)


def ring(x1, y1, x2, y2, substrate):
    """A 1 um tie ring, Activ with contacts and Metal1; pSD over it for the substrate."""
    sides = [(x1, y1, x2, y1 + 1), (x1, y2 - 1, x2, y2), (x1, y1 + 1, x1 + 1, y2 - 1), (x2 - 1, y1 + 1, x2, y2 - 1)]
    for index, (a, b, c, d) in enumerate(sides):
        box("Activ", a, b, c, d)
        box("Metal1", a, b, c, d)
        # side pieces keep their contacts clear of the corner pieces' (Cnt.b)
        inset = 0.3 if index > 1 else 0.0
        cuts("Cont", 0.16, 0.36, 0.1, a, b + inset, c, d - inset)
    if substrate:
        box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y1 + 1.03)
        box("pSD", x1 - 0.03, y2 - 1.03, x2 + 0.03, y2 + 0.03)
        box("pSD", x1 - 0.03, y1, x1 + 1.03, y2)
        box("pSD", x2 - 1.03, y1, x2 + 0.03, y2)


# FLOORPLAN (um)
# MN at the bottom in its substrate ring, MP over it in its NWell with the small PMOS (MB, ME)
# on its left, and the drain bus D between the two rings. CA and the input on the left, Rf and
# RB in the channel between CA and the rings, CC on the right.
MN_FINGERS, MN_W = 26, 15.0
MP_FINGERS, MP_W = 12, 12.5
MN_X, MN_Y = 0.0, 0.0
MN_RIGHT = MN_X + MN_FINGERS * PITCH + 0.3
MP_X, MP_Y = MN_RIGHT - (MP_FINGERS * PITCH + 0.3), 22.0
RING_LEFT = -2.5
PTAP = (RING_LEFT, MN_Y - 2.12, MN_RIGHT + 1.6, MN_Y + MN_W + 2.12)
NTAP = (RING_LEFT, 19.8, MN_RIGHT + 1.94, MP_Y + MP_W + 2.15)
D_BUS = (17.6, 18.8)
MB_X, ME_X, SMALL_Y = 0.0, 3.0, 24.0
EN_Y = (SMALL_Y - 0.62, SMALL_Y - 0.32)
IN_Y = (3.5, 4.5)
IB_Y = (24.6, 24.9)
GP_Y = (28.05, 28.5)
EN_X, IB_X = -4.0, -3.2
TOP = 45.5
RF_W, RF_L = 2.0, 3.0
RF_X, RF_Y = -4.5 - RF_W, 5.0
CA_SIZE = 36.0
CA_X, CA_Y = RF_X - 1.5 - CA_SIZE, 8.5
CC_X, CC_SIZE, CC_GAP = 22.0, 45.0, 2.2
RB_X, RB_Y = -6.0, 26.0

# MN
transistor("nmos", MN_FINGERS, MN_W, MN_X, MN_Y)
ring(*PTAP, substrate=True)
for index in range(MN_FINGERS + 1):
    centre = strip_x(MN_X, index)
    if index % 2:
        box("Metal2", centre - 0.13, MN_Y, centre + 0.13, D_BUS[1])
    else:
        box("Metal2", centre - 0.13, PTAP[1], centre + 0.13, MN_Y + MN_W)
box("Metal2", PTAP[0], PTAP[1], PTAP[2], PTAP[1] + 1)
cuts("Via1", 0.19, 0.48, 0.1, PTAP[0], PTAP[1], PTAP[2], PTAP[1] + 1)
label("Metal2", "VSS", PTAP[0] + 0.5, PTAP[1] + 0.5)

# MP
transistor("pmos", MP_FINGERS, MP_W, MP_X, MP_Y)
ring(*NTAP, substrate=False)
box("NWell", NTAP[0] - 0.5, NTAP[1] - 0.5, NTAP[2] + 0.5, NTAP[3] + 0.5)
for index in range(MP_FINGERS + 1):
    centre = strip_x(MP_X, index)
    if index % 2:
        box("Metal2", centre - 0.13, D_BUS[0], centre + 0.13, MP_Y + MP_W)
    else:
        box("Metal2", centre - 0.13, MP_Y, centre + 0.13, NTAP[3])
box("Metal2", NTAP[0], NTAP[3] - 1, NTAP[2], NTAP[3])
cuts("Via1", 0.19, 0.48, 0.1, NTAP[0], NTAP[3] - 1, NTAP[2], NTAP[3])
label("Metal2", "VDD", NTAP[0] + 0.5, NTAP[3] - 0.5)

# DRAIN BUS
box("Metal2", RF_X, D_BUS[0], CC_X - 3.0, D_BUS[1])
label("Metal2", "D", MN_X + 1.0, sum(D_BUS) / 2)

# MB AND ME
# One finger each. The gate is contacted below the active; MB's drain comes down to its gate.
for x, width in ((MB_X, 1.5), (ME_X, 1.0)):
    place("pmos", {"w": f"{width:g}u", "l": "0.13u", "ng": "1"}, x, SMALL_Y)
    box("GatPoly", x + 0.30, SMALL_Y - 0.70, x + 0.70, SMALL_Y - 0.18)
    box("Cont", x + 0.44, SMALL_Y - 0.55, x + 0.60, SMALL_Y - 0.39)
    box("Metal1", x + 0.41, SMALL_Y - 0.62, x + 0.74, SMALL_Y - 0.32)
    box("Metal1", x + 0.07, SMALL_Y, x + 0.23, NTAP[3] - 0.5)  # source up to the ring

box("Metal1", MB_X + 0.58, SMALL_Y - 0.62, MB_X + 0.74, SMALL_Y)
box("Metal1", MB_X + 0.545, IB_Y[0] - 0.05, MB_X + 0.775, IB_Y[1] + 0.05)
cuts("Via1", 0.19, 0.48, 0.0, MB_X + 0.565, IB_Y[0], MB_X + 0.755, IB_Y[1])
box("Metal1", ME_X + 0.58, 24.3, MP_X - 0.6, 24.7)  # ME drain to the GP spine

# EN from ME's gate to a Metal4 riser up to the top edge
box("Via1", ME_X + 0.48, EN_Y[0] + 0.055, ME_X + 0.67, EN_Y[1] - 0.055)
box("Metal2", EN_X - 0.25, EN_Y[0], ME_X + 0.74, EN_Y[1])
stack("Metal2", "Metal4", EN_X - 0.25, EN_Y[0] - 0.1, EN_X + 0.25, EN_Y[1] + 0.1)
box("Metal4", EN_X - 0.2, EN_Y[0], EN_X + 0.2, TOP)
label("Metal4", "EN", EN_X, TOP - 0.3)

# IB from MB's drain to RB and to a Metal4 riser up to the top edge
box("Metal2", RB_X, IB_Y[0], MB_X + 0.775, IB_Y[1])
stack("Metal2", "Metal4", IB_X - 0.25, IB_Y[0] - 0.1, IB_X + 0.25, IB_Y[1] + 0.1)
box("Metal4", IB_X - 0.2, IB_Y[0], IB_X + 0.2, TOP)
label("Metal4", "IB", IB_X, TOP - 0.3)

# RB: IB at the bottom, GP at the top
place("rhigh", {"w": "0.5u", "l": "2u", "b": "0"}, RB_X, RB_Y)
box("Metal2", RB_X, IB_Y[0], RB_X + 0.5, RB_Y - 0.1)
box("Via1", RB_X + 0.155, RB_Y - 0.375, RB_X + 0.345, RB_Y - 0.185)
box("Metal2", RB_X, RB_Y + 2.05, RB_X + 0.5, RB_Y + 2.5)
box("Via1", RB_X + 0.155, RB_Y + 2.185, RB_X + 0.345, RB_Y + 2.375)
box("Via2", RB_X + 0.155, RB_Y + 2.185, RB_X + 0.345, RB_Y + 2.375)

# GP on Metal3 from CA's bottom plate past RB to MP's gate spine
box("Metal3", CA_X + CA_SIZE + 0.7, GP_Y[0], MP_X - 0.6, GP_Y[1])
stack("Metal1", "Metal3", MP_X - 0.9, GP_Y[0] - 0.1, MP_X - 0.6, GP_Y[1] + 0.1)
box("Metal5", CA_X + CA_SIZE, GP_Y[0] - 0.2, CA_X + CA_SIZE + 1.5, GP_Y[1] + 0.2)
stack("Metal3", "Metal5", CA_X + CA_SIZE + 0.7, GP_Y[0] - 0.2, CA_X + CA_SIZE + 1.5, GP_Y[1] + 0.2)
label("Metal3", "GP", MP_X - 2.0, sum(GP_Y) / 2)

# CA: top plate IN, bottom plate GP
place("cmim", {"w": f"{CA_SIZE:g}u", "l": f"{CA_SIZE:g}u"}, CA_X, CA_Y)

# IN on Metal2 from the left edge to MN's gate spine; CA's top plate comes down to it
box("Metal2", CA_X - 1.0, IN_Y[0], MN_X - 0.6, IN_Y[1])
stack("Metal1", "Metal2", MN_X - 0.9, IN_Y[0], MN_X - 0.6, IN_Y[1])
stack("Metal2", "TopMetal1", CA_X + 14.0, 2.0, CA_X + 18.0, 6.0)
box("TopMetal1", CA_X + 14.0, 2.0, CA_X + 18.0, CA_Y + 2.0)
label("Metal2", "IN", CA_X - 0.7, sum(IN_Y) / 2)

# RF between IN (bottom) and the drain bus (top), beside MN
place("rppd", {"w": f"{RF_W:g}u", "l": f"{RF_L:g}u", "b": "0"}, RF_X, RF_Y)
box("Metal2", RF_X, IN_Y[0], RF_X + RF_W, RF_Y - 0.1)
cuts("Via1", 0.19, 0.48, 0.0, RF_X + 0.1, RF_Y - 0.375, RF_X + RF_W - 0.1, RF_Y - 0.185)
box("Metal2", RF_X + 0.7, RF_Y + RF_L + 0.05, RF_X + 1.3, D_BUS[1])
cuts("Via1", 0.19, 0.48, 0.0, RF_X + 0.7, RF_Y + RF_L + 0.185, RF_X + 1.3, RF_Y + RF_L + 0.375)

# CC: two equal units, top plates D, bottom plates OUT
for unit in range(2):
    place("cmim", {"w": f"{CC_SIZE:g}u", "l": f"{CC_SIZE:g}u"}, CC_X + unit * (CC_SIZE + CC_GAP), 0.0)
box("Metal5", CC_X + CC_SIZE, -0.6, CC_X + CC_SIZE + CC_GAP, CC_SIZE + 0.6)
box("TopMetal1", CC_X + CC_SIZE - 2.0, 20.0, CC_X + CC_SIZE + CC_GAP + 2.0, 24.0)

# D up to CC's top plates, beside the rings
stack("Metal2", "TopMetal1", CC_X - 5.0, 17.2, CC_X - 3.0, 19.2)
box("TopMetal1", CC_X - 5.0, 17.2, CC_X + 1.0, 19.2)

# OUT from the bottom plates on the right
OUT_X = CC_X + 2 * CC_SIZE + CC_GAP + 0.6
box("Metal5", OUT_X - 0.6, 20.0, OUT_X + 2.0, 24.0)
stack("Metal4", "Metal5", OUT_X, 20.0, OUT_X + 2.0, 24.0)
label("Metal4", "OUT", OUT_X + 1.0, 22.0)

layout.write(sys.argv[1])
