# Quadrature divider layout

import os
import sys

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
RPM = (86, 20)
URPM = (79, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005
TRACK_PITCH = 0.46
DEVICE_GAP = 1.0
UNIT_PITCH_X = 2.85
UNIT_PITCH_Y = 2.5


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def centred(cell, layer, x, y, width, height):
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def column(start, end, size, space, margin):
    """Centres of cuts of one size that fit between start and end."""
    span = end - start - 2 * margin
    count = max(1, int((span - size) / (size + space) + 1e-6) + 1)
    used = count * size + (count - 1) * space
    first = start + (end - start - used) / 2 + size / 2
    return [first + i * (size + space) for i in range(count)]


# Via stack

def via1(cell, x, y):
    centred(cell, VIA1, x, y, 0.15, 0.15)
    centred(cell, MET1, x, y, 0.26, 0.32)
    centred(cell, MET2, x, y, 0.32, 0.26)


def via2(cell, x, y, pad=0.5):
    centred(cell, VIA2, x, y, 0.2, 0.2)
    centred(cell, MET2, x, y, 0.37, 0.28)
    centred(cell, MET3, x, y, pad, pad)


def via3(cell, x, y):
    centred(cell, VIA3, x, y, 0.2, 0.2)
    centred(cell, MET3, x, y, 0.5, 0.5)
    centred(cell, MET4, x, y, 0.4, 0.4)


def stack(cell, x, y, low, high):
    """Vias from metal level low up to metal level high at one point."""
    steps = {1: via1, 2: via2, 3: via3}
    for level in range(low, high):
        steps[level](cell, x, y)


# Wires

def wire(cell, layer, x0, y0, x1, y1, width):
    if abs(x0 - x1) < 1e-9:
        box(cell, layer, x0 - width / 2, min(y0, y1), x0 + width / 2, max(y0, y1))
    else:
        box(cell, layer, min(x0, x1), y0 - width / 2, max(x0, x1), y0 + width / 2)


def label(cell, layer, text, x, y):
    centred(cell, PIN[layer], x, y, 0.2, 0.2)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0],
                         texttype=LABEL[layer][1]))


# Devices

class Row:
    """One row of devices along y = 0 and the channel of met2 tracks above it.

    Every terminal rises on its own met1 stub to the track of its net, so the
    stubs never cross and the tracks never touch.
    """

    def __init__(self, cell, x=0.0):
        self.cell = cell
        self.x = x
        self.top = 0.0
        self.stubs = []
        self.landings = []
        self.well = []

    def stub(self, net, x, y):
        self.stubs.append((net, x, y))

    def mosfet(self, kind, nets, w, l, fingers=1, lvt=False):
        """nets = (drain, gate, source); fingers alternate source and drain."""
        cell = self.cell
        drain, gate, source = nets
        finger = w / fingers
        pitch = 0.33 + l
        x0 = self.x + 1.3
        width = 0.12 + (fingers + 1) * 0.17 + fingers * (l + 0.16)
        x1 = x0 + width
        y0, y1 = 0.0, finger
        box(cell, DIFF, x0, y0, x1, y1)
        implant, tap_implant = (NSDM, PSDM) if kind == "n" else (PSDM, NSDM)
        box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if lvt:
            box(cell, LVTN, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

        # gates and the bar below
        for i in range(fingers):
            gx = x0 + 0.06 + 0.17 + 0.08 + i * pitch
            box(cell, POLY, gx, y0 - 0.52, gx + l, y1 + 0.13)
        bar_end = x1 - 0.31
        box(cell, POLY, x0 - 0.5, y0 - 0.52, bar_end, y0 - 0.19)
        gate_x = x0 - 0.335
        cuts = [gate_x]
        while cuts[-1] + 0.34 + 0.165 <= bar_end:
            cuts.append(cuts[-1] + 0.34)
        for cx in cuts:
            centred(cell, LICON, cx, y0 - 0.35, 0.17, 0.17)
        box(cell, NPC, cuts[0] - 0.185, y0 - 0.535, cuts[-1] + 0.185, y0 - 0.165)
        box(cell, LI, cuts[0] - 0.165, y0 - 0.435, cuts[-1] + 0.165, y0 - 0.265)
        centred(cell, MCON, gate_x, y0 - 0.35, 0.17, 0.17)
        box(cell, MET1, gate_x - 0.13, y0 - 0.495, gate_x + 0.13, y0 - 0.2)
        self.stub(gate, gate_x, y0 - 0.2)

        # source and drain strips
        for i in range(fingers + 1):
            sx = x0 + 0.145 + i * pitch
            rows = column(y0, y1, 0.17, 0.17, 0.06)
            for cy in rows:
                centred(cell, LICON, sx, cy, 0.17, 0.17)
            li_bottom, li_top = rows[0] - 0.165, rows[-1] + 0.165
            box(cell, LI, sx - 0.085, li_bottom, sx + 0.085, li_top)
            contacts = column(li_bottom, li_top, 0.17, 0.19, 0.0)
            for cy in contacts:
                centred(cell, MCON, sx, cy, 0.17, 0.17)
            box(cell, MET1, sx - 0.13, contacts[0] - 0.145, sx + 0.13, y1)
            self.stub(source if i % 2 == 0 else drain, sx, y1)

        # body tap
        tx = x0 - 1.095
        box(cell, TAP, tx - 0.205, y0, tx + 0.205, max(y1, 0.42))
        box(cell, tap_implant, tx - 0.33, y0 - 0.125, tx + 0.33, max(y1, 0.42) + 0.125)
        rows = column(y0, max(y1, 0.42), 0.17, 0.17, 0.06)
        for cy in rows:
            centred(cell, LICON, tx, cy, 0.17, 0.17)
        li_bottom, li_top = rows[0] - 0.165, rows[-1] + 0.165
        box(cell, LI, tx - 0.085, li_bottom, tx + 0.085, li_top)
        contacts = column(li_bottom, li_top, 0.17, 0.19, 0.0)
        for cy in contacts:
            centred(cell, MCON, tx, cy, 0.17, 0.17)
        box(cell, MET1, tx - 0.13, contacts[0] - 0.145, tx + 0.13, max(y1, 0.42))
        self.stub("vss" if kind == "n" else "vdd", tx, max(y1, 0.42))

        if kind == "p":
            self.well.append((tx - 0.205 - 0.18, x1 + 0.18, max(y1, 0.42) + 0.18))
        self.top = max(self.top, y1 + 0.2)
        self.x = x1 + DEVICE_GAP

    def resistor(self, nets, w, l, extra_high=False):
        """Straight poly resistor standing on y = 0, nets = (bottom, top)."""
        cell = self.cell
        head = 2.08
        cx = self.x + 0.8
        x0, x1 = cx - w / 2, cx + w / 2
        y0, y1 = 0.0, l + 2 * head
        box(cell, POLY, x0, y0, x1, y1)
        box(cell, POLYRES, x0, y0 + head, x1, y1 - head)
        box(cell, PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
        box(cell, NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
        marker_width = max(1.27, w + 0.4)
        box(cell, URPM if extra_high else RPM, cx - marker_width / 2, y0 - 0.2,
            cx + marker_width / 2, y1 + 0.2)
        for end, sign in ((y0 + 0.08, 1), (y1 - 0.08, -1)):
            slot_far = end
            slot_near = end + sign * 2.0
            box(cell, LICON, cx - 0.095, slot_far, cx + 0.095, slot_near)
            li_far = end - sign * 0.08
            li_near = slot_near + sign * 0.08
            box(cell, LI, x0, li_far, x1, li_near)
            contacts = column(min(li_far, li_near), max(li_far, li_near), 0.17, 0.19, 0.095)
            mx = [cx] if w < 0.6 else [cx - 0.18, cx + 0.18]
            for ix in mx:
                for cy in contacts:
                    centred(cell, MCON, ix, cy, 0.17, 0.17)
            half = 0.13 if w < 0.6 else 0.3
            box(cell, MET1, cx - half, min(li_far, li_near) + 0.03, cx + half,
                max(li_far, li_near) - 0.03)
        # bottom head leaves on the right and climbs beside the body
        side = cx + max(w / 2, 0.3) + 0.45
        box(cell, MET1, cx, y0 + 0.105, side + 0.13, y0 + 0.365)
        box(cell, MET1, side - 0.13, y0 + 0.105, side + 0.13, y1)
        self.stub(nets[0], side, y1)
        self.stub(nets[1], cx, y1 - 0.105)
        self.top = max(self.top, y1 + 0.4)
        self.x = side + 0.13 + 1.3

    def land(self, net, x):
        """A point where a wire from outside the row meets the track of net."""
        self.landings.append((net, x))

    def finish(self, exports=None, left=0.0, right=None, base=None):
        """Wells and tracks; exports maps a net to the edge its track runs to."""
        cell = self.cell
        exports = exports or {}
        if self.well:
            runs = []
            for start, end, top in sorted(self.well):
                if runs and start - runs[-1][1] < 1.5:
                    runs[-1] = (runs[-1][0], end, max(runs[-1][2], top))
                else:
                    runs.append((start, end, top))
            for start, end, top in runs:
                box(cell, NWELL, start, -0.7, end, top)
        right = self.x if right is None else right
        base = self.top + 1.0 if base is None else base
        order = []
        for net, _, _ in self.stubs:
            if net not in order:
                order.append(net)
        for net in list(dict.fromkeys([n for n, _ in self.landings] + list(exports))):
            if net not in order:
                order.append(net)
        tracks = {net: base + i * TRACK_PITCH for i, net in enumerate(order)}
        for net, x, y in self.stubs:
            box(cell, MET1, x - 0.13, y - 0.1, x + 0.13, tracks[net] + 0.16)
            via1(cell, x, tracks[net])
        for net in order:
            xs = [x for n, x, _ in self.stubs if n == net]
            xs += [x for n, x in self.landings if n == net]
            side = exports.get(net, "")
            if "left" in side:
                xs.append(left)
            if "right" in side:
                xs.append(right)
            box(cell, MET2, min(xs) - 0.16, tracks[net] - 0.13, max(xs) + 0.16,
                tracks[net] + 0.13)
        landed = sorted(x for _, x in self.landings)
        for a, b in zip(landed, landed[1:]):
            assert b - a > 0.79, f"landings too close at {a:.3f}"
        self.tracks = tracks
        self.channel_top = base + len(order) * TRACK_PITCH
        return tracks


def mim(cell, x, y, w, l):
    """MIM with its lower left at (x, y); both plates lead down on met4.

    Returns the x of the top plate's lead, the x of the bottom plate's lead and
    the y where both leads start.
    """
    box(cell, CAPM, x, y, x + w, y + l)
    box(cell, MET3, x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    for vx in column(x, x + w, 0.2, 0.2, 0.14):
        for vy in column(y, y + l, 0.2, 0.2, 0.14):
            centred(cell, VIA3, vx, vy, 0.2, 0.2)
    box(cell, MET4, x + 0.075, y + 0.075, x + w - 0.075, y + l - 0.075)
    top_x = x + 0.3
    bottom_x = x + w - 0.3
    # bottom plate: met3 tongue, via3 beyond the capm, then met4
    box(cell, MET3, bottom_x - 0.2, y - 0.94, bottom_x + 0.2, y - 0.14)
    via3(cell, bottom_x, y - 0.74)
    box(cell, MET4, top_x - 0.2, y - 0.54, top_x + 0.2, y + l / 2)
    return top_x, bottom_x, y - 0.54


def lead(cell, row, net, x, y_start):
    """A met4 lead from y_start down to the track of net, stacked onto met2."""
    track = row.tracks[net]
    box(cell, MET4, x - 0.2, track - 0.2, x + 0.2, y_start)
    stack(cell, x, track, 2, 4)


def riser(cell, row, net, x, y_top):
    """A met3 riser from the track of net up to y_top."""
    track = row.tracks[net]
    box(cell, MET3, x - 0.2, track - 0.2, x + 0.2, y_top)
    via2(cell, x, track)


class Dac:
    """Unit MIM array on a grid; bottom plates by row on met2, top plates on met4."""

    def __init__(self, x, pattern, nets, top_net):
        self.x = x
        self.pattern = pattern
        self.nets = nets
        self.top_net = top_net
        columns = max(len(entries) for entries in pattern)
        order = []
        for entries in pattern:
            for entry in entries:
                if entry is not None and nets[entry] not in order:
                    order.append(nets[entry])
        first = x + (columns - 1) * UNIT_PITCH_X + 1.0 + 1.6
        self.risers = {net: first + i * 0.8 for i, net in enumerate(order)}
        self.spine = x - 0.8
        self.right = first + len(order) * 0.8

    def plan(self, row):
        row.land(self.top_net, self.spine)
        for net, x in self.risers.items():
            row.land(net, x)

    def draw(self, cell, row, y):
        tops = {}
        for r, entries in enumerate(self.pattern):
            cy = y + r * UNIT_PITCH_Y
            present = []
            for entry in entries:
                if entry is not None and self.nets[entry] not in present:
                    present.append(self.nets[entry])
            offsets = {net: (0.0, -0.4, 0.4)[i] for i, net in enumerate(present)}
            last = 0
            for c, entry in enumerate(entries):
                if entry is None:
                    continue
                net = self.nets[entry]
                cx = self.x + c * UNIT_PITCH_X
                box(cell, CAPM, cx, cy, cx + 1.0, cy + 1.0)
                box(cell, MET3, cx - 0.14, cy - 0.14, cx + 1.45, cy + 1.14)
                centred(cell, VIA3, cx + 0.5, cy + 0.5, 0.2, 0.2)
                via2(cell, cx + 1.25, cy + 0.5 + offsets[net], pad=0.4)
                last = cx + 0.5
            for net, offset in offsets.items():
                ly = cy + 0.5 + offset
                start = min(self.x + c * UNIT_PITCH_X for c, e in enumerate(entries)
                            if e is not None and self.nets[e] == net) + 1.25
                box(cell, MET2, start - 0.185, ly - 0.1, self.risers[net] + 0.185, ly + 0.1)
                via2(cell, self.risers[net], ly)
                tops[net] = ly
            box(cell, MET4, self.spine - 0.2, cy + 0.3, last + 0.2, cy + 0.7)
        for net, top in tops.items():
            riser(cell, row, net, self.risers[net], top)
        top_row = y + (len(self.pattern) - 1) * UNIT_PITCH_Y + 0.7
        lead(cell, row, self.top_net, self.spine, top_row)
        return y + len(self.pattern) * UNIT_PITCH_Y


# Phase slice

RISE_PATTERN = [
    ["f"] * 8, ["f"] * 8,
    [5] * 8, [4] * 8, [5] * 8, [3] * 8,
    [2, 1, 2, 0, None, 2, 1, 2],
    [5] * 8, [4] * 8, [5] * 8,
    ["f"] * 8, ["f"] * 8,
]
FALL_PATTERN = [
    ["f"] * 8,
    [5] * 8, [4] * 8, [5] * 8, [3] * 8,
    [2, 1, 2, 0, None, 2, 1, 2],
    ["f"] * 8,
    [5] * 8, [4] * 8, [5] * 8,
    ["f"] * 8,
]

SLICE_INNER = ["ina", "inb", "ibias", "vbt", "vdd", "vss"]
SLICE_OUTER = ["clk", "tap", "tapb", "iso", "vss"] + \
    [f"tr{k}" for k in range(6)] + [f"tf{k}" for k in range(6)]


def slice_cell():
    """One phase: converter, edge trim with both DACs, buffer and taps."""
    cell = gdstk.Cell("qdiv_slice")
    row = Row(cell, x=0.5)

    # converter
    row.mosfet("n", ("cs", "ibias", "vss"), 8, 0.5, 4)
    row.mosfet("n", ("cd", "ina", "cs"), 2, 0.15, 1, lvt=True)
    row.mosfet("n", ("co", "inb", "cs"), 2, 0.15, 1, lvt=True)
    row.mosfet("n", ("w", "co", "vss"), 1, 0.15)
    row.mosfet("n", ("iso", "co", "vss"), 0.42, 0.15)
    row.mosfet("p", ("cd", "cd", "vdd"), 1, 0.15)
    row.mosfet("p", ("co", "cd", "vdd"), 1, 0.15)
    row.mosfet("p", ("w", "co", "vdd"), 2, 0.15)
    row.mosfet("p", ("iso", "co", "vdd"), 0.84, 0.15)

    # trim stage pull-ups
    row.mosfet("p", ("wb", "w", "vdd"), 4, 0.15, 2)
    row.mosfet("p", ("x", "w", "vdd"), 6, 0.15, 2)
    row.mosfet("p", ("na", "wb", "vdd"), 4, 0.15, 2)
    row.mosfet("p", ("a", "x", "na"), 4, 0.15, 2)
    row.mosfet("p", ("y", "wb", "vdd"), 6, 0.15, 2)
    row.mosfet("p", ("nb", "a", "vdd"), 4, 0.15, 2)
    row.mosfet("p", ("bb", "y", "nb"), 4, 0.15, 2)
    row.mosfet("p", ("bb", "wb", "nb"), 2, 0.15, 1)

    # rise side: x stage, its switches under its DAC
    row.x += 0.5
    row.mosfet("n", ("wb", "w", "vss"), 2, 0.15)
    row.mosfet("n", ("x", "w", "mx"), 8, 0.15, 4)
    row.mosfet("n", ("mx", "vbt", "vss"), 27, 0.5, 9)
    row.mosfet("n", ("a", "wb", "vss"), 2, 0.15)
    row.mosfet("n", ("a", "x", "vss"), 0.42, 0.15)
    rise_x = row.x + 1.0
    for k in range(6):
        row.mosfet("n", (f"r{k}", f"tr{k}", "vss"), 0.42 * 2 ** k, 0.15, 2 ** k)

    # fall side
    row.x = max(row.x, rise_x + 30.0)
    fall_x = row.x + 1.0
    row.mosfet("n", ("y", "wb", "my"), 8, 0.15, 4)
    row.mosfet("n", ("my", "vbt", "vss"), 30, 0.5, 10)
    row.mosfet("n", ("bb", "a", "vss"), 1.5, 0.15)
    row.mosfet("n", ("bb", "y", "nd"), 1.5, 0.15)
    row.mosfet("n", ("nd", "wb", "vss"), 1.5, 0.15)
    for k in range(6):
        row.mosfet("n", (f"f{k}", f"tf{k}", "vss"), 0.42 * 2 ** k, 0.15, 2 ** k)
    row.x = max(row.x, fall_x + 30.0)

    # output buffer and monitor taps
    row.mosfet("n", ("p1", "bb", "vss"), 1, 0.15)
    row.mosfet("n", ("p2", "p1", "vss"), 2.5, 0.15)
    row.mosfet("n", ("clk", "p2", "vss"), 6, 0.15, 2)
    row.mosfet("n", ("tap", "p2", "vss"), 0.42, 0.15)
    row.mosfet("n", ("tapb", "clk", "vss"), 0.42, 0.15)
    row.mosfet("p", ("p1", "bb", "vdd"), 2, 0.15)
    row.mosfet("p", ("p2", "p1", "vdd"), 5, 0.15, 2)
    row.mosfet("p", ("clk", "p2", "vdd"), 12, 0.15, 4)
    row.mosfet("p", ("tap", "p2", "vdd"), 0.84, 0.15)
    row.mosfet("p", ("tapb", "clk", "vdd"), 0.84, 0.15)

    # DACs above the channel, each over its own switches
    rise = Dac(rise_x + 1.0, RISE_PATTERN, {**{k: f"r{k}" for k in range(6)}, "f": "vss"}, "x")
    fall = Dac(fall_x + 1.0, FALL_PATTERN, {**{k: f"f{k}" for k in range(6)}, "f": "vss"}, "y")
    rise.plan(row)
    fall.plan(row)
    width = row.x + 1.0
    exports = {net: "left" for net in SLICE_INNER}
    for net in SLICE_OUTER:
        exports[net] = exports.get(net, "") + "right"
    row.finish(exports, left=0.0, right=width)
    dac_y = row.channel_top + 2.0
    top = max(rise.draw(cell, row, dac_y), fall.draw(cell, row, dac_y))
    return cell, row, width, top
