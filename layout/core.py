# ==============================================================================
# core.py    Placement and wiring of the drawn core
# ==============================================================================
"""Places the kit's device cells from build/gds/devices and wires them by hand.

Usage: python3 layout/core.py [OUT_GDS]   (default build/gds/core.gds)
"""

import math
import sys
from pathlib import Path

import gdstk

DEVICES = Path("build/gds/devices")
OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")

# ---------------------------------------------------------------- layers

LAYER = {"li": (67, 20), "m1": (68, 20), "m2": (69, 20), "m3": (70, 20), "m4": (71, 20), "m5": (72, 20),
         "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44)}
LABEL = {"m2": (69, 16), "m3": (70, 16), "m4": (71, 16), "m5": (72, 16)}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
CUTS = {"li": ((67, 44), 0.17), "m1": ((68, 44), 0.15), "m2": ((69, 44), 0.2),
        "m3": ((70, 44), 0.2), "m4": ((71, 44), 0.8)}
PAD = {"li": (0.17, 0.17), "m1": (0.36, 0.36), "m2": (0.4, 0.4), "m3": (0.4, 0.4), "m4": (0.5, 0.5), "m5": (1.6, 1.6)}
STRIPE_PADS = {"m1": (0.26, 0.36), "m2": (0.26, 0.32)}     # via1 on a finger's stripe
STRAP_PADS = {"m2": (0.37, 0.28)}                          # via2 at a strap's end
WIDTH = {"m1": 0.3, "m2": 0.3, "m3": 0.4, "m4": 0.6, "m5": 1.6}

# ---------------------------------------------------------------- placement constants

TRACK_PITCH = 0.9          # channel tracks, met3
RISER_PITCH = 1.2          # channel risers, met4
STAGE_GAP = 27.0           # stage 1 to stage 2, one coupling capacitor high
SPINE = 5.6                # rectifier pair spines from the stage centre
RAILS = ("vss", "vrect", "vmid")
RAIL_X = (6.6, 7.6, 8.6)   # rectifier rail risers from the stage centre
CAP_X = 12.0               # coupling capacitor edge from the stage centre
RF_WIDTH = 2.0             # met4 of rfp, rfn and the stage inputs
UNIT_X, UNIT_Y = 31.86, 31.0
ARRAY_COLUMNS, ARRAY_ROWS = 8, 8

library = gdstk.Library("core")
top = library.new_cell("core")


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), *LAYER[layer]))


def pad(layer, x, y, width, height):
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(x, y, lower, upper, pads=None):
    """A stack of cuts from lower to upper metal, with a pad on each."""
    sizes = dict(PAD, **(pads or {}))
    if upper == "m5":
        sizes["m4"] = (1.2, 1.2)
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    if "m3" in levels[1:-1]:
        sizes["m3"] = (0.5, 0.5)
    for below, above in zip(levels, levels[1:]):
        layer, size = CUTS[below]
        top.add(gdstk.rectangle((x - size / 2, y - size / 2), (x + size / 2, y + size / 2), *layer))
        pad(below, x, y, *sizes[below])
        pad(above, x, y, *sizes[above])


def wire(layer, points, width=None):
    """Straight segments through the points, squared ends."""
    width = width or WIDTH[layer]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        h = width / 2
        box(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def label(layer, x, y, text):
    top.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# ---------------------------------------------------------------- device cells

def load(name):
    cell = {c.name: c for c in gdstk.read_gds(DEVICES / f"{name}.gds").cells}[name]
    for child in [cell, *cell.dependencies(True)]:
        if child.name not in {c.name for c in library.cells}:
            library.add(child)
    return cell


def rects(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=LAYER[layer][0], datatype=LAYER[layer][1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x0, y0, x1, y1))
    return found


class Device:
    """A device cell placed at (x, y), mirrored left to right if asked."""

    def __init__(self, name, x, y, mirror=False):
        self.cell = load(name)
        self.x, self.y, self.sign = x, y, -1 if mirror else 1
        top.add(gdstk.Reference(self.cell, (x, y), rotation=math.pi if mirror else 0, x_reflection=mirror))

    def at(self, x0, y0, x1, y1):
        xs = sorted((self.x + self.sign * x0, self.x + self.sign * x1))
        return (xs[0], self.y + y0, xs[1], self.y + y1)

    def shapes(self, layer):
        return [self.at(*r) for r in rects(self.cell, layer)]


class Mos(Device):
    """A transistor cell with its stripes, gate pads and guard ring in core coordinates."""

    def __init__(self, name, x, y):
        super().__init__(name, x, y)
        diffusion = self.shapes("diff")[0]
        metal = self.shapes("m1")
        middle = lambda r: (r[1] + r[3]) / 2
        self.stripes = sorted((r for r in metal if diffusion[1] <= middle(r) <= diffusion[3]), key=lambda r: r[0])
        self.top_pads = sorted((r for r in metal if middle(r) > diffusion[3]), key=lambda r: r[0])
        self.bottom_pads = sorted((r for r in metal if middle(r) < diffusion[1]), key=lambda r: r[0])
        taps = self.shapes("tap")
        self.ring = (min(r[0] for r in taps), min(r[1] for r in taps), max(r[2] for r in taps), max(r[3] for r in taps))
        self.centres = [(a[2] + b[0]) / 2 for a, b in zip(self.stripes, self.stripes[1:])]

    def finger(self, pad):
        middle = (pad[0] + pad[2]) / 2
        return min(range(len(self.centres)), key=lambda k: abs(self.centres[k] - middle))

    def stripe_via(self, k, y):
        """via1 on stripe k at height y; returns x."""
        x = (self.stripes[k][0] + self.stripes[k][2]) / 2
        via(x, y, "m1", "m2", STRIPE_PADS)
        return x

    def gate_via(self, p, up):
        """via1 on a gate pad, its met1 widened outward; returns (x, y)."""
        x = (p[0] + p[2]) / 2
        inner = p[1] if up else p[3]
        y = inner + 0.18 if up else inner - 0.18
        box("m1", p[0], inner, p[2], inner + (0.36 if up else -0.36))
        via(x, y, "m1", "m2")
        return x, y

    def ring_tie(self, x, y, upper, pads=None):
        via(x, y, "li", upper, pads)


# ---------------------------------------------------------------- channels

class Channel:
    """Horizontal met3 tracks, one a net, reached by vertical stubs."""

    def __init__(self, y, nets, downward=True):
        step = -TRACK_PITCH if downward else TRACK_PITCH
        self.y = {net: y + k * step for k, net in enumerate(nets)}
        self.xs = {net: [] for net in nets}

    def stub(self, net, x, y, layer="m2"):
        """From a via of the given metal at (x, y) to the net's track."""
        ty = self.y[net]
        wire(layer, [(x, y), (x, ty)])
        via(x, ty, "m2" if layer == "m2" else "m3", "m3" if layer == "m2" else "m4")
        self.xs[net].append(x)

    def riser(self, net, x):
        via(x, self.y[net], "m3", "m4")
        self.xs[net].append(x)

    def draw(self):
        for net, xs in self.xs.items():
            if xs:
                wire("m3", [(min(xs), self.y[net]), (max(xs), self.y[net])])


# ---------------------------------------------------------------- rectifier

def pattern_nets(pattern, drain, source):
    """Stripe nets of a row like dAABBBBAAd: even inner stripes are drains."""
    nets = []
    for k in range(len(pattern) + 1):
        inner = 0 < k < len(pattern)
        nets.append(drain[pattern[k]] if inner and k % 2 == 0 else source)
    return nets


def rect_pair(name, pattern, cx, cy, p, n, source, straps):
    """A cross-coupled pair, A drains and B gates on p, B drains and A gates on n.

    Straps leave on met2. Near gate tracks (met2) carry n to a met2 spine at
    cx - SPINE; far ones (met3) carry p to a met3 spine at cx + SPINE.
    """
    device = Mos(name, cx, cy)
    nets = pattern_nets(pattern, {"A": p, "B": n}, source)
    levels = {p: cy + straps, source: cy, n: cy - straps}
    xs = {net: [device.stripe_via(k, levels[net]) for k, m in enumerate(nets) if m == net] for net in levels}
    wire("m2", [(min(xs[p]), levels[p]), (cx + SPINE, levels[p])], 0.28)
    via(cx + SPINE, levels[p], "m2", "m3", STRAP_PADS)
    wire("m2", [(cx - SPINE, levels[n]), (max(xs[n]), levels[n])], 0.28)
    device.ring_tie(device.ring[2] - 0.085, cy, "m2", {"m2": (0.4, 0.28)})

    tracks = {}
    for pads, up in ((device.top_pads, True), (device.bottom_pads, False)):
        sign = 1 if up else -1
        a, b = [], []
        for gate in pads:
            role = pattern[device.finger(gate)]
            if role == "d":
                # dummy gate to its outer stripe, on met1
                stripe = device.stripes[0 if device.finger(gate) == 0 else -1]
                edge = stripe[3] if up else stripe[1]
                box("m1", min(stripe[0], gate[0]), gate[1], max(stripe[2], gate[2]), gate[3])
                box("m1", stripe[0], min(edge, gate[1]), stripe[2], max(edge, gate[3]))
                continue
            x, y = device.gate_via(gate, up)
            near, far = y + sign * 0.56, y + sign * 1.21
            if role == "A":
                wire("m2", [(x, y), (x, near)])
                a.append(x)
            else:
                via(x, y, "m2", "m3")
                wire("m3", [(x, y), (x, far)])
                b.append(x)
        wire("m2", [(cx - SPINE, near), (max(a), near)])
        wire("m3", [(min(b), far), (cx + SPINE, far)])
        tracks[up] = (near, far, min(b))
    return device, tracks


def stage(cx, cy, rails, p, n, isolated):
    """One bridge: nfet pair below, pfet pair above, their spines joined."""
    lift = 5.95 if isolated else 5.4
    nfet, low = rect_pair("rect_n", "dAABBBBAAd", cx, cy, p, n, rails[0], 0.45)
    pfet, high = rect_pair("rect_p", "dAABBBBAAAABBBBAAd", cx, cy + lift, p, n, rails[1], 0.6)
    wire("m3", [(cx + SPINE, low[False][1]), (cx + SPINE, high[True][1])])
    wire("m2", [(cx - SPINE, low[False][0]), (cx - SPINE, high[True][0])])
    box("m3", min(low[True][2], high[False][2]), low[True][1] - 0.2, cx + SPINE, high[False][1] + 0.2)
    for device, net, y in ((nfet, rails[0], cy), (pfet, rails[1], cy + lift)):
        x = cx + RAIL_X[RAILS.index(net)]
        wire("m2", [(device.stripes[0][0], y), (x, y)], 0.28)
        via(x, y, "m2", "m3", STRAP_PADS)
    if isolated:
        # p-well over deep n-well; its n-well ring joins the pfets' well
        hole = (nfet.ring[0] - 0.6, nfet.ring[1] - 0.6, nfet.ring[2] + 0.6, nfet.ring[3] + 0.6)
        deep = (hole[0] - 1.03, hole[1] - 1.03, hole[2] + 1.03, hole[3] + 1.03)
        outer = (deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4)
        box("dnwell", *deep)
        box("nwell", outer[0], outer[1], hole[0], outer[3])
        box("nwell", hole[2], outer[1], outer[2], outer[3])
        box("nwell", outer[0], outer[1], outer[2], hole[1])
        box("nwell", outer[0], hole[3], outer[2], pfet.ring[1] + 0.5)
    return cy + lift / 2



def rectifier(cx, cy):
    """Two stages with their coupling capacitors, rfp on the right and rfn on the left."""
    middles = [stage(cx, cy, ("vss", "vmid"), "in1p", "in1n", False),
               stage(cx, cy + STAGE_GAP, ("vmid", "vrect"), "in2p", "in2n", True)]
    for middle, p, n in zip(middles, ("in1p", "in2p"), ("in1n", "in2n")):
        via(cx + SPINE, middle, "m3", "m4")
        via(cx - SPINE, middle, "m2", "m4")
        wire("m4", [(cx + SPINE, middle), (cx + CAP_X + 2, middle)], RF_WIDTH)
        wire("m4", [(cx - SPINE, middle), (cx - CAP_X - 2, middle)], RF_WIDTH)
        Device("mim_rf", cx + CAP_X + 13.43, middle)
        Device("mim_rf", cx - CAP_X - 13.43, middle, mirror=True)
        label("m4", cx + SPINE + 2, middle, f"xrect/{p}")
        label("m4", cx - SPINE - 2, middle, f"xrect/{n}")
    bar = CAP_X + 13.43 + 13.17
    for side, port in ((1, "rfp"), (-1, "rfn")):
        wire("m4", [(cx + side * bar, 0), (cx + side * bar, middles[1] + 12.6)], RF_WIDTH)
        label("m4", cx + side * bar, 1, port)
    return middles


# ---------------------------------------------------------------- limiter

LIM_UPPER = ("tap", "o1", "vss", "md", "tail", "ibl", "g", "vref", "u1", "u3", "d2", "z2", "vrect")
LIM_LOWER = ("o1", "vss", "md", "tail", "g", "vrect", "ibl")
LIM_BOTTOM = ("vss", "vrect", "oc", "u2", "u4", "d1", "z1")
ROW_TOP = 93.0             # limiter transistors' rings
UPPER_Y = 94.5             # first upper track
RES_Y = 50.4               # resistor rows' centre
BOTTOM_Y = 6.0             # first bottom track
ROW_GAP = 1.5              # between limiter cells

# The row, left to right. Transistors: gate nets by finger, stripe nets, body,
# risers in the gap after the cell. Resistor rows: (top, bottom) nets by unit.
LIM_ROW = (
    ("lim_divider", [("vss", "vss"), ("u1", "vrect"), ("d2", "vss"), ("u1", "u2"), ("u3", "u2"),
                     ("d2", "d1"), ("u3", "u4"), ("tap", "u4"), ("tap", "d1"), ("vss", "vss")]),
    ("lim_pair",    ["tail", "tap", "tap", "vref", "vref", "vref", "vref", "tap", "tap", "tail"],
                    pattern_nets("dAABBBBAAd", {"A": "o1", "B": "md"}, "tail"), "vss", ()),
    ("lim_tail",    ["ibl"] * 2, ["ibl", "vss", "tail"], "vss", ("tail", "ibl")),
    ("lim_mirror",  ["vrect"] + ["md"] * 8 + ["vrect"],
                    pattern_nets("dAABBBBAAd", {"A": "md", "B": "o1"}, "vrect"), "vrect", ("md",)),
    ("lim_clamp",   ["o1"] * 2, ["o1", "md", "o1"], "vss", ("o1",)),
    ("lim_driver",  ["o1"] * 4, ["vrect", "g", "vrect", "g", "vrect"], "vrect", ()),
    ("lim_sense",   ["g"], ["g", "vss"], "vss", ("g",)),
    ("lim_shunt",   ["g"] * 8, ["vss", "vrect"] * 4 + ["vss"], "vss", ()),
    ("lim_pulldown", [("vss", "vss"), ("g", "vss"), ("o1", "z1"), ("z2", "z1"), ("z2", "oc"), ("vss", "vss")]),
)

# capacitor, centre from the cell named, top plate net, bottom plate net, channel
LIM_MIM = (
    ("mim_inj", "lim_tail",    (0.0, -24.0), "ibl", "vrect", "lower"),
    ("mim_cf1", "lim_clamp",   (0.0, -16.0), "o1", "vss", "lower"),
    ("mim_cf2", "lim_driver",  (3.0, -16.0), "o1", "vrect", "lower"),
    ("mim_cc1", "lim_shunt",   (0.0, -62.0), "oc", "vss", "bottom"),
    ("mim_cc2", "lim_mirror",  (0.0, -62.0), "oc", "vrect", "bottom"),
    ("mim_ff",  "lim_pair",    (-8.0, 4.2), "tap", "vrect", "upper"),
)


def resistors(name, x, nets, upper, bottom):
    """A row of resistor units; top ends to the upper channel, bottom ends to the bottom one."""
    row = Device(name, x, RES_Y)
    pads = row.shapes("m1")
    for end, high in ((0, True), (1, False)):
        side = sorted((r for r in pads if ((r[1] + r[3]) / 2 > RES_Y) == high), key=lambda r: r[0])
        for r, ends in zip(side, nets):
            px, py = (r[0] + r[2]) / 2, (r[1] + 0.4) if high else (r[3] - 0.4)
            via(px, py, "m1", "m2", STRIPE_PADS)
            (upper if high else bottom).stub(ends[end], px, py)
    taps = row.shapes("tap")
    tie = (min(r[0] for r in taps) + 0.085, min(r[1] for r in taps) + 0.085)
    via(*tie, "li", "m2")
    bottom.stub("vss", *tie)
    return row


def limiter(x0):
    """Transistor row between an upper and a lower channel, resistor rows reaching a bottom one."""
    upper = Channel(UPPER_Y, LIM_UPPER, downward=False)
    bottom = Channel(BOTTOM_Y, LIM_BOTTOM)
    lows, placed, risers = [], {}, {"vss": x0 + 1.0, "vrect": x0 + 1.0 + RISER_PITCH}
    x = x0 + 4.0
    for item in LIM_ROW:
        cell = load(item[0])
        ring = rects(cell, "tap")
        left, right, ceiling = min(r[0] for r in ring), max(r[2] for r in ring), max(r[3] for r in ring)
        if len(item) == 2:
            placed[item[0]] = resistors(item[0], x - left, item[1], upper, bottom)
            x += right - left + ROW_GAP
            continue
        device = Mos(item[0], x - left, ROW_TOP - ceiling)
        placed[item[0]] = device
        lows.append(device.ring[1])
        x += right - left + ROW_GAP
        for net in item[4]:
            risers[net] = x - 0.2
            x += RISER_PITCH
    lower = Channel(min(lows) - 1.2, LIM_LOWER)

    for item in LIM_ROW:
        if len(item) == 2:
            continue
        device, (name, gates, stripes, body, _) = placed[item[0]], item
        for gate in device.top_pads:
            gx, gy = device.gate_via(gate, True)
            upper.stub(gates[device.finger(gate)], gx, gy)
        for k, net in enumerate(stripes):
            y = device.stripes[k][1] + 0.2
            lower.stub(net, device.stripe_via(k, y), y)
        tie = (device.ring[0] + 0.085, device.ring[1] + 0.085)
        device.ring_tie(*tie, "m2")
        lower.stub(body, *tie)

    channels = {"upper": upper, "lower": lower, "bottom": bottom}
    for name, anchor, (dx, dy), top_net, bottom_net, side in LIM_MIM:
        ax, ay = placed[anchor].x, placed[anchor].y
        cap = Device(name, ax + dx, (lower.y["ibl"] if dy < 0 else upper.y["vrect"]) + dy)
        plates = sorted(cap.shapes("m4"), key=lambda r: r[2] - r[0])
        bar, plate = plates[0], plates[1]
        channel = channels[side]
        up = channel.y[top_net] > cap.y
        for net, r, sx in ((top_net, plate, (plate[0] + plate[2]) / 2), (bottom_net, bar, (bar[0] + bar[2]) / 2)):
            channel.stub(net, sx, r[3] - 0.3 if up else r[1] + 0.3, "m4")

    for net, rx in risers.items():
        ys = []
        for channel in channels.values():
            if net in channel.y and channel.xs[net]:
                channel.riser(net, rx)
                ys.append(channel.y[net])
        wire("m4", [(rx, min(ys)), (rx, max(ys))])
    for channel in channels.values():
        channel.draw()

    label("m3", min(upper.xs["vref"]) + 0.5, upper.y["vref"], "vref")
    label("m3", min(lower.xs["ibl"]) + 0.5, lower.y["ibl"], "ibl")
    label("m3", min(upper.xs["tap"]) + 0.5, upper.y["tap"], "xlim/tap")
    label("m3", min(upper.xs["g"]) + 0.5, upper.y["g"], "xlim/g")
    return risers["vss"], risers["vrect"]


# ---------------------------------------------------------------- capacitor array

def array(x0, y0, kinds):
    """MIM units on one met3 plate (vss); top plates to met5 plates by net."""
    plates = {}
    for (column, row), net in kinds.items():
        cx, cy = x0 + column * UNIT_X, y0 + row * UNIT_Y
        Device("mim_unit", cx, cy)
        for vx in (-10.0, -1.0, 8.0):
            for vy in (-9.0, 0.0, 9.0):
                via(cx + vx, cy + vy, "m4", "m5")
        box("m5", cx - 15.0, cy - 14.3, cx + 13.5, cy + 14.3)
        plates[column, row] = net
        if (column, row - 1) in kinds:
            box("m3", cx - 15.93, cy - UNIT_Y + 15.2, cx + 15.93, cy - 15.2)
            if kinds[column, row - 1] == net:
                box("m5", cx - 15.0, cy - UNIT_Y + 14.3, cx + 13.5, cy - 14.3)
        if kinds.get((column - 1, row)) == net:
            box("m5", cx - UNIT_X + 13.5, cy - 14.3, cx - 15.0, cy + 14.3)


# ---------------------------------------------------------------- core

RECT_X, RECT_Y = 145.0, 15.0
ARRAY_X, ARRAY_Y = 20.93, 99.2


def main():
    vss_riser, vrect_riser = limiter(0.0)
    middles = rectifier(RECT_X, RECT_Y)

    kinds = {}
    for column in range(ARRAY_COLUMNS):
        for row in range(ARRAY_ROWS):
            if row == 0 and column < 3:
                continue
            kinds[column, row] = "vmid" if column >= 5 and row < 2 else "vrect"
    array(ARRAY_X, ARRAY_Y, kinds)
    bottom = ARRAY_Y - 15.2

    # rectifier rails into the array
    top_rail = RECT_Y + STAGE_GAP + 5.95
    wire("m3", [(RECT_X + RAIL_X[0], RECT_Y), (RECT_X + RAIL_X[0], bottom + 0.5)])
    wire("m3", [(RECT_X + RAIL_X[1], top_rail), (RECT_X + RAIL_X[1], bottom - 4.0)])
    via(RECT_X + RAIL_X[1], bottom - 4.0, "m3", "m4")
    wire("m4", [(RECT_X + RAIL_X[1], bottom - 4.0), (RECT_X + RAIL_X[1], bottom + 1.0)])
    wire("m3", [(RECT_X + RAIL_X[2], RECT_Y + 5.4), (RECT_X + RAIL_X[2], 62.0)])
    via(RECT_X + RAIL_X[2], 62.0, "m3", "m4")
    cmid = ARRAY_X + 5 * UNIT_X
    wire("m4", [(RECT_X + RAIL_X[2], 62.0), (cmid, 62.0), (cmid, bottom + 1.0)])
    label("m4", cmid, 63.0, "xrect/vmid")

    # limiter rails into the array, vss by a met3 tab on the plate
    plate = ARRAY_Y + UNIT_Y - 15.2
    wire("m4", [(vrect_riser, UPPER_Y), (vrect_riser, plate - 1.5), (ARRAY_X, plate - 1.5), (ARRAY_X, plate + 1.0)])
    wire("m4", [(vss_riser, UPPER_Y), (vss_riser, plate - 3.0)])
    via(vss_riser, plate - 3.0, "m3", "m4")
    wire("m3", [(vss_riser, plate - 3.0), (ARRAY_X - 10.0, plate - 3.0), (ARRAY_X - 10.0, plate + 0.2)], 0.8)

    label("m3", ARRAY_X, bottom + 0.1 + UNIT_Y, "vss")
    label("m5", ARRAY_X + 3 * UNIT_X, ARRAY_Y, "vrect")

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(top.references)} device cells, {OUT}")


if __name__ == "__main__":
    main()
