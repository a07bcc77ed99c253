import os
import sys

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

DEVICE_LIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "devices", "phase_gen.txt")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "NWell": (31, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}

# GEOMETRY (um)
FINGER = 0.51        # contact strip pitch of a 0.13 um gate
STRIP = 0.15         # first strip centre from the active edge
TAP = 1.0            # tap size
HALF = 0.145         # half of a via landing
STUB = 0.1           # half width of a stub between its landings
TRACK = 0.2          # signal track width
GAP = 0.36           # between tracks
ROW_N = 2.5          # tallest NMOS finger
ROW_P = 4.0          # tallest PMOS finger
RAIL = 0.6           # supply rail along each row
SUPPLIES = ("VDD", "VSS")


# DEVICES
class Device:
    def __init__(self, line):
        fields = line.split(";")[0].split()
        self.name, self.kind = fields[0], fields[1]
        self.drain, self.gate, self.source, self.bulk = fields[2:6]
        values = dict(field.split("=") for field in fields[6:])
        assert values["l"] == "0.13u", self.name
        self.w = values["w"]
        self.ng = int(values.get("ng", "1"))
        self.finger = float(self.w.rstrip("u")) / self.ng
        self.gate_x = STRIP + FINGER * (self.ng + 1)
        self.width = self.gate_x + 0.15

    def terminals(self):
        """Strip and gate positions across the device, with their nets."""
        strips = [(STRIP + FINGER * j, self.drain if j % 2 else self.source) for j in range(self.ng + 1)]
        return strips + [(self.gate_x, self.gate)]


def read_devices(path):
    devices = {}
    for line in open(path):
        fields = line.split()
        if len(fields) > 1 and fields[1] in ("nmos", "pmos"):
            device = Device(line)
            assert device.bulk == ("VSS" if device.kind == "nmos" else "VDD"), device.name
            devices[device.name] = device
    return devices


DEVICES = read_devices(DEVICE_LIST)


# FLOORPLAN
# Three pairs of rows, bottom to top: the splitter (true path left, complement right, input and
# cross-coupling in the middle), the pulse gates around the divider latches, and the drivers.
# Each pair is an NMOS row (n) and a PMOS row (p) with a wiring channel between them, and a supply
# rail on the outer side of each. A row is given as its left part (outer to inner), its centre
# and its right part (outer to inner), and the right part is drawn mirrored. "TAP" is a substrate
# or well tie. "@name" is an empty column for a net's jumper to the channel above, or for an LO
# output.
def family(prefix, count):
    return [f"{prefix}_{index}" for index in range(1, count + 1)]


def gates(outer, inner, kind):
    """The pulse gates of two phases. Their level devices sit together at the inner end, next
    to the latch that drives them."""
    k = kind.upper()
    rows = []
    for phase in (outer, inner):
        if kind == "n":
            rows += [f"MNG{phase}H", f"MNG{phase}C"]
        else:
            rows += family(f"MPG{phase}H", 3) + family(f"MPG{phase}C", 3) + [f"@lo{phase}_b"]
        rows += ["TAP"] if phase == outer else []
    return rows + [f"M{k}G{outer}L", f"M{k}G{inner}L"]


def latch(stage, kind):
    """One divider latch and its reset device, ordered to keep each series pair together and the
    inputs from the other latch at the inner end."""
    k = kind.upper()
    return [f"M{k}R{stage}", f"M{k}{stage}KA1", f"M{k}{stage}KA2", f"M{k}{stage}KB",
            f"M{k}{stage}A2", f"M{k}{stage}A1", f"M{k}{stage}B1", f"M{k}{stage}B2"]


def driver(phase, kind):
    if kind == "n":
        return [f"MND{phase}1", f"MND{phase}2", f"MND{phase}3"]
    return family(f"MPD{phase}1", 3) + ["TAP"] + family(f"MPD{phase}2", 5) + ["TAP", f"MPD{phase}3"]


ROWS = {
    "n1": (["TAP", "MNA3D", "MNA3", "TAP", "MNA2", "MNA1", "TAP", "MNX3B", "MNX2B", "MNX1B"], ["TAP", "MNIN", "TAP"],
           ["TAP", "MNB3D", "MNB3", "TAP", "MNB2", "MNB1", "TAP", "MNX3A", "MNX2A", "MNX1A"]),
    "p1": (["TAP"] + family("MPA3D", 2) + ["@clk_div"] + family("MPA3", 3) + ["@clk", "TAP"] + family("MPA2", 3)
           + family("MPA1", 3) + ["TAP", "MPX3B", "MPX2B", "MPX1B"], ["TAP"] + family("MPIN", 5) + ["TAP"],
           ["TAP"] + family("MPB3D", 2) + ["@clkb_div"] + family("MPB3", 3) + ["@clkb", "TAP"] + family("MPB2", 3)
           + family("MPB1", 4) + ["TAP", "MPX3A", "MPX2A", "MPX1A"]),
    "n2": (["TAP"] + gates("180", "0", "n") + ["TAP"] + latch("M", "n"), ["TAP", "MNHB", "TAP"],
           ["TAP"] + gates("270", "90", "n") + ["TAP"] + latch("S", "n")),
    "p2": (["TAP"] + gates("180", "0", "p") + ["TAP"] + latch("M", "p"), ["TAP", "MPHB", "TAP"],
           ["TAP"] + gates("270", "90", "p") + ["TAP"] + latch("S", "p")),
    "n3": (["TAP"] + driver("180", "n")[::-1] + ["TAP"] + driver("0", "n") + ["TAP"], [],
           ["TAP"] + driver("270", "n")[::-1] + ["TAP"] + driver("90", "n") + ["TAP"]),
    "p3": (["@out180", "TAP"] + driver("180", "p")[::-1] + ["TAP"] + driver("0", "p") + ["TAP", "@out0"], [],
           ["@out270", "TAP"] + driver("270", "p")[::-1] + ["TAP"] + driver("90", "p") + ["TAP", "@out90"]),
}

# The LO chains. The right half of the gates and drivers mirrors the left, so LO90 mirrors LO0 and
# LO270 mirrors LO180.
PHASES = ["0", "90", "180", "270"]


# PLACEMENT
def item_width(item):
    if item == "TAP":
        return TAP
    if item.startswith("~"):
        return float(item[1:])
    if item.startswith("@"):
        return 3.0 if item.startswith("@out") else 1.0
    return DEVICES[item].width


def spacing(first, second):
    # the well tie's buried layer must keep 0.5 um from P+ active (NBL.f)
    return 0.8 if "TAP" in (first, second) else 0.25


def run(items, start, direction):
    """Lay items out from start, rightwards (+1) or leftwards (-1), in the order given."""
    placed = []
    cursor = start
    for index, item in enumerate(items):
        width = item_width(item)
        placed.append((item, cursor if direction > 0 else cursor - width))
        if index + 1 < len(items):
            cursor += direction * (width + spacing(item, items[index + 1]))
    return placed


def aligned(pmos, nmos):
    """The NMOS row of the drivers (outer to inner) with gaps ("~width"), so that each stage's NMOS
    sits under the middle of its PMOS fingers. Without them the outer chains' NMOS sat some 40 um
    inside their PMOS, and the long wires made LO180 and LO270 13 ps later than LO0 and LO90."""
    centres = {item: x + item_width(item) / 2 for item, x in run(pmos[::-1], -0.4, -1)}
    placed, cursor = [], -0.4
    for item in nmos[::-1]:
        if item.startswith("MND"):
            stage = "MPD" + item[3:]
            target = [x for name, x in centres.items() if name == stage or name.startswith(stage + "_")]
            target = sum(target) / len(target)
            gap = cursor - 0.25 - (target + item_width(item) / 2)
            if gap > 0.25:
                placed.append(f"~{gap:.3f}")
                cursor -= gap + 0.25
        placed.append(item)
        cursor -= item_width(item) + 0.25
    return placed[::-1]


ROWS["n3"] = (aligned(ROWS["p3"][0], ROWS["n3"][0]), [], aligned(ROWS["p3"][2], ROWS["n3"][2]))

def floorplan():
    """Every item as (name, row, left x, mirrored), and the row and centre of every empty column."""
    placed, columns = [], {}
    for row, (left, centre, right) in ROWS.items():
        if centre:
            width = sum(item_width(item) for item in centre) + 0.8 * (len(centre) - 1)
            middle = [(item, x) for item, x in run(centre, -width / 2, 1)]
            inner = width / 2 + 0.8
        else:
            middle, inner = [], 0.4
        items = [(item, x, False) for item, x in run(left[::-1], -inner, -1)]
        items += [(item, x, False) for item, x in middle]
        items += [(item, x, True) for item, x in run(right[::-1], inner, 1)]
        for item, x, mirror in items:
            if item.startswith("~"):
                continue
            if item.startswith("@"):
                columns[item[1:]] = (row, x + item_width(item) / 2)
            else:
                placed.append((item, row, x, mirror))
    return placed, columns


class Group:
    """Neighbouring transistors of one row with the same gate net, drawn as one: their gates share
    a poly bar and one contact, and a net on several strips is tied by a Metal2 strap and landed
    once where the fingers leave room. This keeps stubs, and their capacitance, few."""

    def __init__(self, row, members, outer=()):
        self.row, self.members, self.outer = row, members, set(outer)
        self.nmos = row[0] == "n"
        strips, self.finger = {}, {}
        for item, x, mirror in members:
            device = DEVICES[item]
            for local, net in device.terminals()[:-1]:
                strips.setdefault(net, []).append(x + device.width - local if mirror else x + local)
                self.finger[strips[net][-1]] = device.finger
        self.strips = strips
        signals = [net for net in strips if not on_rail(row, net) and net not in self.outer]
        shared = sorted((net for net in signals if len(strips[net]) > 1), key=lambda net: -len(strips[net]))
        lowest = min(DEVICES[item].finger for item, _, _ in members)
        room = 1 if self.nmos else int((lowest - 2 * HALF) / 0.65 + 1e-6) + 1
        if self.outer & set(strips):
            room = 1 if lowest >= 0.8 else 0   # the far ends of the strips are taken
        first = 1 if len(shared) < len(signals) else 0
        shared = shared[:max(0, room - first)]
        self.level = {net: first + index for index, net in enumerate(shared)}
        item, x, mirror = members[-1] if not members[-1][2] else members[0]
        device = DEVICES[item]
        self.gate = device.gate
        self.gate_x = x + device.width - device.gate_x if mirror else x + device.gate_x

    def landings(self):
        """One landing for every strapped net, one for each other strip, and the gate's, as
        (net, x, kind). A strip of a net that stays within the row lands on the outer side."""
        points = []
        for net, xs in self.strips.items():
            if net in self.level:
                middle = sum(xs) / len(xs)
                points.append((net, min(xs, key=lambda x: abs(x - middle)), "strip"))
            elif not on_rail(self.row, net):
                points += [(net, x, "outer" if net in self.outer else "strip") for x in xs]
        return points + [(self.gate, self.gate_x, "gate")]


def groups_of(placed, outer=None):
    rows = {}
    for item, row, x, mirror in sorted(placed, key=lambda entry: (entry[1], entry[2])):
        if item != "TAP":
            rows.setdefault(row, []).append((item, x, mirror))
    groups = []
    for row, items in rows.items():
        current = [items[0]]
        for previous, this in zip(items, items[1:]):
            one, two = DEVICES[previous[0]], DEVICES[this[0]]
            alike = (one.kind, one.gate, previous[2]) == (two.kind, two.gate, this[2])
            if alike and abs(this[1] - previous[1] - one.width - 0.25) < 1e-6:
                current.append(this)
            else:
                groups.append(Group(row, current, (outer or {}).get(row, ())))
                current = [this]
        groups.append(Group(row, current, (outer or {}).get(row, ())))
    return groups


def on_rail(row, net):
    return net is None or net == ("VSS" if row[0] == "n" else "VDD")


# TRACKS
# Nets that mirror each other across the middle are given neighbouring tracks.
MIRRORED = dict([("clk", "clkb"), ("clk_div", "clkb_div"), ("clk_a1", "clk_b1"), ("clk_a2", "clk_b2"),
                 ("master", "slave"), ("master_bar", "slave_bar"), ("LO0", "LO90"), ("LO180", "LO270")]
                + [(f"{stem}{left}{end}", f"{stem}{right}{end}") for left, right in (("0", "90"), ("180", "270"))
                   for stem, end in (("lo", "_b"), ("lo", "_d1"), ("lo", "_d2"), ("aoi", "_n"), ("aoi", "_p"))]
                + [(f"m{end}", f"s{end}") for end in ("a_p", "a_n", "b_p", "b_n", "ka_p", "ka_n", "kb_p", "kb_n")])
PAIR = {**MIRRORED, **{right: left for left, right in MIRRORED.items()}}
SHIELDED = ("clk",)   # when clk and clkb both need a track, VSS tracks go either side
OUTPUTS = ("LO0", "LO90", "LO180", "LO270")   # one track, so the four output wires have one length


def order_tracks(links):
    """Nets fed mostly from the NMOS row go low, mostly from the PMOS row high, to keep stubs short.
    Jumpers from the channel below land lowest, so no PMOS stub of another net passes their end.
    A net shares one of the three tracks below when their spans leave room."""
    spans, share = {}, {}
    for net, x, side in links:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x - 0.25), max(high, x + 0.25))
        up, total = share.get(net, (0, 0))
        share[net] = (up + {"n": 0, "p": 1, "jumper": -100}.get(side, 0.5), total + 1)

    def rank(net):
        if net in SUPPLIES:
            return (-0.5 if net == "VSS" else 2), net, net
        pair = [name for name in (net, PAIR.get(net)) if name in share]
        up = sum(share[name][0] for name in pair) / sum(share[name][1] for name in pair)
        return max(-1, up), min(pair), net

    nets = sorted(spans, key=rank)

    def apart(group):
        return all(spans[one][1] + GAP < spans[two][0] or spans[two][1] + GAP < spans[one][0]
                   for index, one in enumerate(group) for two in group[index + 1:])

    tracks, done = [], set()
    for net in nets:
        if net in done:
            continue
        unit = OUTPUTS if net in OUTPUTS else (net, PAIR.get(net))
        unit = [name for name in unit if name in spans and name not in done]
        done.update(unit)
        if not apart(unit):
            units = [[name] for name in unit]
        else:
            units = [unit]
        for unit in units:
            for track in tracks[-3:]:
                if unit[0] not in SUPPLIES and track[0] not in SUPPLIES and apart(track + unit):
                    track.extend(unit)
                    break
            else:
                tracks.append(unit)
    for net in SHIELDED:
        rows = [index for index, track in enumerate(tracks) if net in track or PAIR[net] in track]
        if len(rows) == 2:
            tracks.insert(rows[1] + 1, ["shield"])
            tracks.insert(rows[0], ["shield"])
    return tracks, spans


# DRAWING
class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("phase_gen")
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y, port):
        number = LAYERS[layer][0]
        if port:
            self.top.shapes(self.layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.top.shapes(self.layout.layer(number, 2 if port else 25)).insert(pya.DText(text, x, y))

    def pcell(self, name, params, x, y, mirror=False, width=0.0):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        if mirror:
            trans = pya.DTrans(pya.DTrans.M90, pya.DVector(x + width, y))
        else:
            trans = pya.DTrans(pya.DVector(x, y))
        self.top.insert(pya.DCellInstArray(self.cells[key].cell_index(), trans))

    def via_stack(self, x, y, lowest, highest):
        """Vias from Metal<lowest> up to Metal<highest>, with landings on the metals between."""
        for level in range(lowest, highest):
            self.square(f"Via{level}", x, y, 0.095)
            if level > lowest:
                self.box(f"Metal{level}", x - HALF, y - 0.25, x + HALF, y + 0.25)


def draw_group(drawing, group, base, track_y, rail):
    """Place a group's transistors, join their gates, tie their strips and land every net."""
    nmos, channel = group.nmos, int(group.row[1])
    edge = base - HALF if nmos else base + HALF
    inward = -1 if nmos else 1
    lowest = min(DEVICES[item].finger for item, _, _ in group.members)

    for item, x, mirror in group.members:
        device = DEVICES[item]
        y = base - device.finger if nmos else base
        drawing.pcell(device.kind, {"w": device.w, "l": "0.13u", "ng": str(device.ng)}, x, y, mirror, device.width)
    bar = (base + 0.10, base + 0.40) if nmos else (base - 0.40, base - 0.10)
    left = min(x if mirror else x + 0.34 for _, x, mirror in group.members)
    right = max(x + DEVICES[item].width - (0.34 if mirror else 0) for item, x, mirror in group.members)
    drawing.box("GatPoly", left, bar[0], right, bar[1])
    gate_y = (bar[0] + bar[1]) / 2
    drawing.square("Cont", group.gate_x, gate_y, 0.08)
    drawing.box("Metal1", group.gate_x - HALF, gate_y - 0.17, group.gate_x + HALF, gate_y + 0.17)

    landed = {net: x for net, x, _ in group.landings()}
    for net, strip_xs in group.strips.items():
        if on_rail(group.row, net):
            for x in strip_xs:
                end = base + inward * group.finger[x]
                drawing.box("Metal1", x - 0.1, end - inward * 0.3, x + 0.1, rail)
            continue
        if net in group.outer:
            for x in strip_xs:
                y = base + inward * (group.finger[x] - HALF)
                track = track_y[(group.row, net)]
                drawing.box("Metal1", x - HALF, y - HALF, x + HALF, y + HALF)
                drawing.square("Via1", x, y, 0.095)
                drawing.box("Metal2", x - HALF, y - HALF, x + HALF, y + HALF)
                drawing.box("Metal2", x - STUB, y, x + STUB, track)
                drawing.box("Metal2", x - HALF, track - HALF, x + HALF, track + HALF)
                drawing.square("Via2", x, track, 0.095)
            continue
        level = group.level.get(net, 0)
        y = edge + inward * 0.65 * level
        assert abs(y - base) + HALF <= lowest + 1e-6, group.row
        for x in strip_xs:
            drawing.box("Metal1", x - HALF, y - HALF, x + HALF, y + HALF)
            drawing.square("Via1", x, y, 0.095)
        if net in group.level:
            drawing.box("Metal2", min(strip_xs) - HALF, y - HALF, max(strip_xs) + HALF, y + HALF)
            land(drawing, nmos, landed[net], y, track_y[(channel, net)], pad=False)
        else:
            for x in strip_xs:
                land(drawing, nmos, x, y, track_y[(channel, net)], pad=True)
    drawing.square("Via1", group.gate_x, gate_y, 0.095)
    land(drawing, nmos, group.gate_x, gate_y, track_y[(channel, group.gate)], pad=True)


def land(drawing, nmos, x, y, track, pad):
    """Bring a strip or gate at (x, y) to its track: Metal2 up from the NMOS row, or a via stack
    and Metal4 down from the PMOS row."""
    if nmos:
        drawing.box("Metal2", x - HALF, y - HALF, x + HALF, y + HALF)
        drawing.box("Metal2", x - STUB, y, x + STUB, track)
        drawing.box("Metal2", x - HALF, track - HALF, x + HALF, track + HALF)
        drawing.square("Via2", x, track, 0.095)
    else:
        if pad:
            drawing.box("Metal2", x - HALF, y - 0.25, x + HALF, y + 0.25)
        drawing.square("Via2", x, y, 0.095)
        drawing.box("Metal3", x - HALF, y - 0.25, x + HALF, y + 0.25)
        drawing.square("Via3", x, y, 0.095)
        drawing.box("Metal4", x - HALF, y - HALF, x + HALF, y + HALF)
        drawing.box("Metal4", x - STUB, track, x + STUB, y)
        drawing.box("Metal4", x - HALF, track - HALF, x + HALF, track + HALF)
        drawing.square("Via3", x, track, 0.095)


def main(path):
    placed, columns = floorplan()
    outputs = {f"out{phase}": phase for phase in PHASES}

    # Nets that stay within one row (series nodes, the gate stacks) land on a small channel on
    # the row's outer side, which keeps the middle channel, and every stub across it, short.
    groups = groups_of(placed)
    leaving = set(columns) | {DEVICES[f"MND{phase}3"].drain for phase in PHASES} | set(SUPPLIES)
    sides = {}
    for group in groups:
        for net, _, kind in group.landings():
            sides.setdefault((group.row[1], net), set()).add("gate" if kind == "gate" else group.row)
    outer = {}
    for (_, net), rows in sides.items():
        if len(rows) == 1 and "gate" not in rows and net not in leaving:
            outer.setdefault(rows.pop(), set()).add(net)
    groups = groups_of(placed, outer)

    # where each channel's tracks are reached: from below (n), from above (p), or along it
    links = {key: [] for key in (1, 2, 3, "n1", "p1", "n2", "p2", "n3", "p3")}
    for group in groups:
        for net, point, kind in group.landings():
            links[group.row if kind == "outer" else int(group.row[1])].append((net, point, group.row[0]))
    for name, (row, x) in columns.items():
        channel = int(row[1])
        if name in outputs:
            output = DEVICES[f"MND{outputs[name]}3"].drain
            links[channel] += [(output, x, "p"), ("VSS", x - 1.0, "p"), ("VSS", x + 1.0, "p")]
        else:
            links[channel].append((name, x, "p"))
            links[channel + 1].append((name, x, "jumper"))

    edge = max([abs(x) + 1.5 for _, x in columns.values()]
               + [max(abs(x), abs(x + item_width(item))) for item, _, x, _ in placed]) + 1.5
    spines = [(net, sign * (edge + offset)) for sign in (-1, 1) for net, offset in (("VDD", 0.5), ("VSS", 2.0))]
    for channel in (1, 2, 3):
        present = {net for net, _, _ in links[channel]}
        for net, x in spines:
            if net in present:
                links[channel].append((net, x, "spine"))

    # tracks, rails and the heights of rows
    drawing = Drawing()
    track_y, row_y, rails, shields = {}, {}, {}, []

    def stack(key, cursor):
        """Draw the tracks of one channel upwards from cursor, and return the height reached."""
        tracks, spans = order_tracks(links[key])
        for nets in tracks:
            width = RAIL if nets[0] in SUPPLIES else TRACK
            if nets == ["shield"]:
                shields.append((cursor + width / 2, width))
            for net in nets if nets != ["shield"] else []:
                track_y[(key, net)] = cursor + width / 2
                drawing.box("Metal3", spans[net][0], cursor, spans[net][1], cursor + width)
            cursor += width + GAP
        return cursor

    y = 0.0
    for channel in (1, 2, 3):
        rails[f"n{channel}"] = y + 0.3
        row_y[f"n{channel}"] = stack(f"n{channel}", y + 0.3 + RAIL / 2 + 0.5) + 0.3 + ROW_N
        row_y[f"p{channel}"] = stack(channel, row_y[f"n{channel}"] + 0.82) + 1.0
        rails[f"p{channel}"] = stack(f"p{channel}", row_y[f"p{channel}"] + ROW_P + 0.5) + RAIL / 2
        y = rails[f"p{channel}"] + 1.3
    top_edge = y

    # devices and taps
    for group in groups:
        draw_group(drawing, group, row_y[group.row], track_y, rails[group.row])
    for item, row, x, mirror in placed:
        if item == "TAP":
            nmos, base = row[0] == "n", row_y[row]
            bottom = base - TAP if nmos else base
            drawing.pcell("ptap1" if nmos else "ntap1", {"w": "1u", "l": "1u"}, x, bottom)
            drawing.box("Metal1", x + 0.3, bottom + TAP / 2, x + TAP - 0.3, rails[row])

    for row in ("p1", "p2", "p3"):
        spans = [(x, x + item_width(item)) for item, where, x, _ in placed if where == row]
        drawing.box("NWell", min(spans)[0] - 0.6, row_y[row] - 0.6, max(end for _, end in spans) + 0.6,
                    row_y[row] + ROW_P + 0.6)

    # supply rails and spines
    supply = {"n": "VSS", "p": "VDD"}
    for row, ry in rails.items():
        net = supply[row[0]]
        reach = [x for name, x in spines if name == net]
        drawing.box("Metal1", min(reach) - 0.5, ry - RAIL / 2, max(reach) + 0.5, ry + RAIL / 2)
        for x in reach:
            drawing.via_stack(x, ry, 1, 4)
    for net, x in spines:
        ys = [ry for row, ry in rails.items() if supply[row[0]] == net]
        ys += [track_y[(channel, net)] for channel in (1, 2, 3) if (channel, net) in track_y]
        for ty in ys:
            drawing.square("Via3", x, ty, 0.095)
        drawing.box("Metal4", x - 0.5, min(ys) - 0.5, x + 0.5, max(ys) + 0.5)
        if x < 0:
            drawing.label("Metal4", net, x, min(ys), port=True)

    ends = [x for net, x in spines if net == "VSS"]
    for ty, width in shields:
        drawing.box("Metal3", min(ends) - 0.5, ty - width / 2, max(ends) + 0.5, ty + width / 2)
        for x in ends:
            drawing.square("Via3", x, ty, 0.095)

    # jumpers on Metal4
    for name, (row, x) in columns.items():
        if name not in outputs:
            low, high = track_y[(int(row[1]), name)], track_y[(int(row[1]) + 1, name)]
            drawing.square("Via3", x, low, 0.095)
            drawing.square("Via3", x, high, 0.095)
            drawing.box("Metal4", x - HALF, low - HALF, x + HALF, high + HALF)
            # join PMOS stubs of the same net landing beside the jumper, which would leave a notch
            for net, stub, side in links[int(row[1]) + 1]:
                if net == name and side == "p" and abs(stub - x) < 0.8:
                    drawing.box("Metal4", x, high - HALF, stub, high + HALF)

    # LO outputs on Metal5 to the top edge, each between two VSS shields of the same length and
    # labelled with its driver's drain net from the device list
    for phase in PHASES:
        row, x = columns[f"out{phase}"]
        channel = int(row[1])
        port = DEVICES[f"MND{phase}3"].drain
        for net, wire in ((port, x), ("VSS", x - 1.0), ("VSS", x + 1.0)):
            ty = track_y[(channel, net)]
            drawing.via_stack(wire, ty, 3, 5)
            drawing.box("Metal5", wire - 0.2, ty - HALF, wire + 0.2, top_edge)
        drawing.label("Metal5", port, x, top_edge - 0.3, port=True)

    # input ports and probed nets
    for channel, net in ((1, "CLK2X"), (2, "HOLD")):
        start = min(x for name, x, _ in links[channel] if name == net)
        drawing.label("Metal3", net, start, track_y[(channel, net)], port=True)
    for net in ("clk", "clkb"):
        drawing.label("Metal3", net, columns[net][1], track_y[(1, net)], port=False)

    drawing.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
