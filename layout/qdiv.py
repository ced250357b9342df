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


# Labels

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
        self.bottom = -0.7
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
        """Straight poly resistor hanging from y = 6, nets = (bottom, top).

        The top head sits just under the channel, so the net on top gets the
        short stub and the bottom net climbs beside the body.
        """
        cell = self.cell
        head = 2.08
        cx = self.x + 0.8
        x0, x1 = cx - w / 2, cx + w / 2
        y0, y1 = 6.0 - l - 2 * head, 6.0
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
        self.bottom = min(self.bottom, y0 - 0.3)
        self.x = side + 0.13 + 1.3

    def land(self, net, x):
        """A point where a wire from outside the row meets the track of net."""
        self.landings.append((net, x))

    def nets(self):
        return {n for n, _, _ in self.stubs} | {n for n, _ in self.landings}

    def finish(self, exports=None, left=0.0, right=None, base=None, pitch=TRACK_PITCH,
               top_order=None, pairs=None, bottom_order=None):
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

        # nets with the most stubs nearest the devices, for short stubs
        count = {net: sum(1 for n, _, _ in self.stubs if n == net) for net in order}
        order.sort(key=lambda net: -count[net])
        if bottom_order:
            order = list(bottom_order) + [net for net in order if net not in bottom_order]
        if top_order:
            order = [net for net in order if net not in top_order]
            for net in top_order:
                if net in self.nets() or net == "":
                    order.append(net)
        tracks = {}
        for i, net in enumerate(order):
            if net:
                tracks[net] = base + i * pitch
        order = [net for net in order if net]
        for net, x, y in self.stubs:
            box(cell, MET1, x - 0.13, y - 0.1, x + 0.13, tracks[net] + 0.16)
            via1(cell, x, tracks[net])
        spans = {}
        for net in order:
            xs = [x for n, x, _ in self.stubs if n == net]
            xs += [x for n, x in self.landings if n == net]
            side = exports.get(net, "")
            if "left" in side:
                xs.append(left)
            if "right" in side:
                xs.append(right)
            spans[net] = (min(xs), max(xs))

        # both tracks of a differential pair span the same length
        for first, second in pairs or ():
            if first in spans and second in spans:
                joint = (min(spans[first][0], spans[second][0]),
                         max(spans[first][1], spans[second][1]))
                spans[first] = spans[second] = joint
        for net, (start, end) in spans.items():
            box(cell, MET2, start - 0.16, tracks[net] - 0.13, end + 0.16, tracks[net] + 0.13)
        landed = sorted(x for _, x in self.landings)
        for a, b in zip(landed, landed[1:]):
            assert b - a > 0.79, f"landings too close at {a:.3f}"
        self.tracks = tracks
        self.channel_top = base + (max(tracks.values()) - base) + pitch
        return tracks


def mim(cell, x, y, w, l, mirror=False):
    """MIM with its lower left at (x, y); both plates lead down on met4.

    Returns the x of the top plate's lead (left, or right if mirrored), the x of
    the bottom plate's lead and the y where both leads start.
    """
    box(cell, CAPM, x, y, x + w, y + l)
    box(cell, MET3, x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    for vx in column(x, x + w, 0.2, 0.2, 0.14):
        for vy in column(y, y + l, 0.2, 0.2, 0.14):
            centred(cell, VIA3, vx, vy, 0.2, 0.2)
    box(cell, MET4, x + 0.075, y + 0.075, x + w - 0.075, y + l - 0.075)
    top_x, bottom_x = x + 0.3, x + w - 0.3
    if mirror:
        top_x, bottom_x = bottom_x, top_x

    # Magic counts the bottom plate's own via3 as unrelated metal3, so the
    # tongue carries it 1.5 um clear of the capm.
    box(cell, MET3, bottom_x - 0.25, y - 1.95, bottom_x + 0.25, y - 0.14)
    via3(cell, bottom_x, y - 1.7)
    box(cell, MET4, top_x - 0.2, y - 1.45, top_x + 0.2, y + l / 2)
    return top_x, bottom_x, y - 1.45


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
    """Unit MIM array with a switch under every unit.

    Top plates are strapped on met4. Each unit's bottom plate drops straight
    onto the drain of its own switch, because any wire on that node stays in
    series with the unit when the switch is off and shrinks the step. Units of
    one bit share a met2 line in their row and a met3 riser between rows.
    """

    def __init__(self, x, pattern, prefixes, top_net):
        self.x = x
        self.pattern = pattern
        self.prefixes = prefixes
        self.top_net = top_net
        columns = max(len(entries) for entries in pattern)
        spread = {}
        for entries in pattern:
            for b in set(entries) - {None}:
                spread[b] = spread.get(b, 0) + 1
        order = []
        for entries in pattern:
            for entry in entries:
                if entry is None:
                    continue
                nets = self.nets(entry)
                if entry != "f" and spread[entry] == 1:
                    nets = nets[1:]
                for net in nets:
                    if net not in order:
                        order.append(net)
        first = x + (columns - 1) * UNIT_PITCH_X + 1.0 + 1.6
        self.risers = {net: first + i * 0.8 for i, net in enumerate(order)}
        self.spine = x - 0.8
        self.right = first + len(order) * 0.8

    def nets(self, entry):
        """Plate net and gate net of one unit; a fixed unit sits on vss."""
        if entry == "f":
            return ["vss"]
        return [f"{self.prefixes[0]}{entry}", f"{self.prefixes[1]}{entry}", "vss"]

    def plan(self, row):
        row.land(self.top_net, self.spine)
        for net, x in self.risers.items():
            if net == "vss" or net.startswith(self.prefixes[1]):
                row.land(net, x)

    def switch(self, cell, cx, cy, via_y, gate_y):
        """0.42/0.15 nfet under the unit at (cx, cy), drain up to via_y."""
        box(cell, DIFF, cx + 0.625, cy - 0.2, cx + 1.395, cy + 0.22)
        box(cell, NSDM, cx + 0.5, cy - 0.325, cx + 1.52, cy + 0.345)
        for sx in (0.77, 1.25):
            centred(cell, LICON, cx + sx, cy + 0.01, 0.17, 0.17)
            box(cell, LI, cx + sx - 0.085, cy - 0.155, cx + sx + 0.085, cy + 0.175)
            centred(cell, MCON, cx + sx, cy + 0.01, 0.17, 0.17)
        box(cell, MET1, cx + 0.625, cy - 0.68, cx + 0.915, cy + 0.155)
        box(cell, MET1, cx + 1.105, cy - 0.135, cx + 1.395, via_y + 0.16)
        centred(cell, VIA1, cx + 1.25, via_y, 0.15, 0.15)
        centred(cell, MET2, cx + 1.25, via_y, 0.32, 0.26)

        # gate down to its line
        box(cell, POLY, cx + 0.935, gate_y - 0.165, cx + 1.085, cy + 0.35)
        box(cell, POLY, cx + 0.875, gate_y - 0.165, cx + 1.145, gate_y + 0.165)
        centred(cell, LICON, cx + 1.01, gate_y, 0.17, 0.17)
        centred(cell, NPC, cx + 1.01, gate_y, 0.37, 0.37)
        box(cell, LI, cx + 0.925, gate_y - 0.165, cx + 1.095, gate_y + 0.165)
        centred(cell, MCON, cx + 1.01, gate_y, 0.17, 0.17)

    def draw(self, cell, row, y):
        lines = {}
        spread = {}
        for entries in self.pattern:
            for b in set(entries) - {None}:
                spread[b] = spread.get(b, 0) + 1
        cy = y + 1.2
        for r, entries in enumerate(self.pattern):
            bits = []
            for entry in entries:
                if entry is not None and entry not in bits:
                    bits.append(entry)
            switched = [b for b in bits if b != "f"]
            if len(switched) > 1:
                cy += 1.0
            plates = {b: (0.0, -0.4, 0.4)[i] for i, b in enumerate(bits)}
            gates = {b: -1.0 - 0.5 * i for i, b in enumerate(switched)}
            last = 0
            for c, entry in enumerate(entries):
                if entry is None:
                    continue
                cx = self.x + c * UNIT_PITCH_X
                via_y = cy + 0.5 + plates[entry]
                box(cell, CAPM, cx, cy, cx + 1.0, cy + 1.0)
                box(cell, MET3, cx - 0.14, cy - 0.14, cx + 1.45, cy + 1.14)
                centred(cell, VIA3, cx + 0.5, cy + 0.5, 0.2, 0.2)
                via2(cell, cx + 1.25, via_y, pad=0.4)
                if entry != "f":
                    self.switch(cell, cx, cy, via_y, cy + gates[entry])
                last = cx + 0.5
            first = {b: min(self.x + c * UNIT_PITCH_X for c, e in enumerate(entries) if e == b)
                     for b in bits}

            # plate lines on met2, out to the riser only where a bit spans rows
            for b, offset in plates.items():
                net = self.nets(b)[0]
                ly = cy + 0.5 + offset
                if spread[b] > 1 or b == "f":
                    box(cell, MET2, first[b] + 1.065, ly - 0.1, self.risers[net] + 0.185, ly + 0.1)
                    via2(cell, self.risers[net], ly)
                    lines.setdefault(net, []).append(ly)
                else:
                    end = max(self.x + c * UNIT_PITCH_X for c, e in enumerate(entries) if e == b)
                    box(cell, MET2, first[b] + 1.065, ly - 0.1, end + 1.435, ly + 0.1)

            # gate lines and the vss line on met1, with a tap at each end
            if switched:
                for b, offset in gates.items():
                    net = self.nets(b)[1]
                    gy = cy + offset
                    box(cell, MET1, first[b] + 0.8, gy - 0.13, self.risers[net] + 0.13, gy + 0.13)
                    via1(cell, self.risers[net], gy)
                    via2(cell, self.risers[net], gy)
                    lines.setdefault(net, []).append(gy)
                vy = cy - 0.55
                ends = (self.x - 0.8, self.x + (len(entries) - 1) * UNIT_PITCH_X + 2.0)
                for tap_x in ends:
                    box(cell, TAP, tap_x - 0.205, vy - 0.21, tap_x + 0.205, vy + 0.21)
                    box(cell, PSDM, tap_x - 0.33, vy - 0.335, tap_x + 0.33, vy + 0.335)
                    centred(cell, LICON, tap_x, vy, 0.17, 0.17)
                    centred(cell, LI, tap_x, vy, 0.17, 0.33)
                    centred(cell, MCON, tap_x, vy, 0.17, 0.17)
                box(cell, MET1, ends[0] - 0.2, vy - 0.13, self.risers["vss"] + 0.13, vy + 0.13)
                via1(cell, self.risers["vss"], vy)
                via2(cell, self.risers["vss"], vy)
                lines.setdefault("vss", []).append(vy)
            box(cell, MET4, self.spine - 0.2, cy + 0.3, last + 0.2, cy + 0.7)
            top_row = cy + 0.7
            cy += 2.6

        for net, ys in lines.items():
            x = self.risers[net]
            if net in row.tracks:
                riser(cell, row, net, x, max(ys))
            else:
                box(cell, MET3, x - 0.2, min(ys) - 0.25, x + 0.2, max(ys) + 0.25)
        lead(cell, row, self.top_net, self.spine, top_row)
        return cy


# Phase slice

# Rows of eight units, bottom row first. The bit 5 and bit 4 rows sit mirrored
# about the middle, so gradients cancel in the large bits, and the fixed units
# take outer rows. The three low bits share the middle row in contiguous
# groups, so their plates need no line past other bits' units.
RISE_PATTERN = [
    ["f"] * 8, ["f"] * 8,
    [5] * 8, [4] * 8, [5] * 8, [3] * 8,
    [2, 2, 2, 2, 1, 1, 0, None],
    [5] * 8, [4] * 8, [5] * 8,
    ["f"] * 8,
]
FALL_PATTERN = [
    ["f"] * 8,
    [5] * 8, [4] * 8, [5] * 8, [3] * 8,
    [2, 2, 2, 2, 1, 1, 0, None],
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

    # converter at the inner edge, nearest the coupled inputs
    row.mosfet("n", ("cs", "ibias", "vss"), 12, 0.5, 6)
    row.mosfet("n", ("cd", "ina", "cs"), 2, 0.15, 1, lvt=True)
    row.mosfet("n", ("co", "inb", "cs"), 2, 0.15, 1, lvt=True)
    row.mosfet("n", ("w", "co", "vss"), 1.5, 0.15)
    row.mosfet("n", ("iso", "co", "vss"), 0.42, 0.15)
    row.mosfet("p", ("cd", "cd", "vdd"), 1, 0.15)
    row.mosfet("p", ("co", "cd", "vdd"), 1, 0.15)
    row.mosfet("p", ("w", "co", "vdd"), 3, 0.15)
    row.mosfet("p", ("iso", "co", "vdd"), 0.84, 0.15)

    # trim pull-ups in one well with the converter's
    row.mosfet("p", ("wb", "w", "vdd"), 8, 0.15, 4)
    row.mosfet("p", ("x", "w", "vdd"), 6, 0.15, 2)
    row.mosfet("p", ("na", "wb", "vdd"), 4, 0.15, 2)
    row.mosfet("p", ("a", "x", "na"), 4, 0.15, 2)
    row.mosfet("p", ("y", "wb", "vdd"), 6, 0.15, 2)
    row.mosfet("p", ("nb", "a", "vdd"), 4, 0.15, 2)
    row.mosfet("p", ("bb", "y", "nb"), 4, 0.15, 2)
    row.mosfet("p", ("bb", "wb", "nb"), 2, 0.15, 1)

    # rise side
    row.x += 0.5
    row.mosfet("n", ("wb", "w", "vss"), 4, 0.15, 2)
    row.mosfet("n", ("x", "w", "mx"), 8, 0.15, 4)
    row.mosfet("n", ("mx", "vbt", "vss"), 27, 0.5, 9)
    row.mosfet("n", ("a", "wb", "vss"), 2, 0.15)
    row.mosfet("n", ("a", "x", "vss"), 0.42, 0.15)

    # fall side
    row.mosfet("n", ("y", "wb", "my"), 8, 0.15, 4)
    row.mosfet("n", ("my", "vbt", "vss"), 30, 0.5, 10)
    row.mosfet("n", ("bb", "a", "vss"), 1.5, 0.15)
    row.mosfet("n", ("bb", "y", "nd"), 1.5, 0.15)
    row.mosfet("n", ("nd", "wb", "vss"), 1.5, 0.15)

    # buffer and taps at the outer edge, nearest the clock and tap pins
    row.mosfet("n", ("p1", "bb", "vss"), 1, 0.15)
    row.mosfet("n", ("p2", "p1", "vss"), 2.5, 0.15)
    row.mosfet("n", ("clk", "p2", "vss"), 6, 0.15, 2)
    row.mosfet("n", ("tap", "p2", "vss"), 3, 0.15)
    row.mosfet("n", ("tapb", "clk", "vss"), 3, 0.15)
    row.mosfet("p", ("p1", "bb", "vdd"), 2, 0.15)
    row.mosfet("p", ("p2", "p1", "vdd"), 5, 0.15, 2)
    row.mosfet("p", ("clk", "p2", "vdd"), 12, 0.15, 4)
    row.mosfet("p", ("tap", "p2", "vdd"), 4.5, 0.15, 2)
    row.mosfet("p", ("tapb", "clk", "vdd"), 6, 0.15, 2)

    # DACs above the channel, clear of the device row
    rise = Dac(8.0, RISE_PATTERN, ("r", "tr"), "x")
    fall = Dac(rise.right + 4.0, FALL_PATTERN, ("f", "tf"), "y")
    rise.plan(row)
    fall.plan(row)
    row.x = max(row.x, fall.right + 1.0)
    width = row.x + 1.0
    exports = {net: "left" for net in SLICE_INNER}
    for net in SLICE_OUTER:
        exports[net] = exports.get(net, "") + "right"
    # The converter's nets take the lowest tracks, so their stubs stay short and
    # cross no other track. Wiring on co slows its edges, which moves the duty
    # differently at each corner.
    row.finish(exports, left=0.0, right=width, bottom_order=["cd", "co", "cs"])
    dac_y = row.channel_top + 2.0
    top = max(rise.draw(cell, row, dac_y), fall.draw(cell, row, dac_y))
    return cell, row, width, top


# Latch pair and bias

# Risers beside the core, nearest first, and channel tracks above the rest. The I
# pair sits mirrored about ckp on the left, the Q pair about ckn on the right. The
# mirror swaps each pair's members, which is the symmetry that sets the 0/180
# spacing, and the two sides are alike, which keeps I and Q alike.
CORE_LEFT = ["cip", "ip", "ckp", "im", "cim", "vdd", "vss", "vbt", "", "ibias"]
CORE_RIGHT = ["cqp", "qp", "ckn", "qm", "cqm", "vdd", "vss", "vbt", "", "ibias"]
SLICE_LINKS = {"left": ["cip", "vss", "cim", "vdd", "ibias", "vbt"],
               "right": ["cqp", "vss", "cqm", "vdd", "ibias", "vbt"]}
CORE_TRACKS = ["inp", "inn", "", "", "cip", "ip", "ckp", "im", "cim", "", "", "cqp", "qp", "ckn",
               "qm", "cqm"]
CORE_PAIRS = [("ip", "im"), ("qp", "qm"), ("cip", "cim"), ("cqp", "cqm")]


def interleave(row, pattern, devices, w, l):
    """Single-finger devices in the order of pattern (A and B)."""
    for letter in pattern:
        row.mosfet("n", devices[letter], w, l, 1, lvt=True)


def latch_cell(name, tail, clock, data, hold):
    cell = gdstk.Cell(name)
    row = Row(cell, x=0.5)

    # tail, then the pairs it feeds, each pair common-centroid
    row.mosfet("n", tail, 40, 0.5, 20)
    interleave(row, "ABBAABBA", clock, 2, 0.15)
    interleave(row, "ABBAABBA", data, 1.5, 0.15)
    interleave(row, "ABBA", hold, 1.5, 0.15)
    return cell, row


def bias_cell(start=0.5):
    cell = gdstk.Cell("qdiv_bias")
    row = Row(cell, x=start)

    # I side on the left and Q side on the right, mirrored about the row's middle,
    # so each pair and each clock sees the same route to its own risers
    for net in ("ip", "im"):
        row.resistor(("vdd", net), 0.69, 1.6)
    for net in ("cip", "cim"):
        row.resistor(("vbc", net), 0.35, 10, extra_high=True)
    row.resistor(("vck", "ckp"), 0.35, 20)
    row.resistor(("vdd", "vck"), 0.35, 13)

    # bias mirrors and the rest of the divider in the middle
    row.mosfet("n", ("ibias", "ibias", "vss"), 4, 0.5, 2)
    row.mosfet("n", ("vbp", "ibias", "vss"), 4, 0.5, 2)
    row.mosfet("n", ("vbt", "vbt", "vss"), 1, 0.5)
    row.mosfet("p", ("vbp", "vbp", "vdd"), 4, 0.5, 2)
    row.mosfet("p", ("vbt", "vbp", "vdd"), 4, 0.5, 2)
    row.resistor(("vbc", "vck"), 0.35, 2.6)
    row.resistor(("vss", "vbc"), 0.35, 21)

    row.resistor(("vck", "ckn"), 0.35, 20)
    for net in ("cqm", "cqp"):
        row.resistor(("vbc", net), 0.35, 10, extra_high=True)
    for net in ("qm", "qp"):
        row.resistor(("vdd", net), 0.69, 1.6)

    # capacitors above the channel, sizes mirrored about the middle
    caps = [("ip", "cip", 5), ("im", "cim", 5), ("inp", "ckp", 8),
            ("vbt", "vss", 10), ("vck", "vss", 10), ("vbc", "vss", 10),
            ("inn", "ckn", 8), ("qm", "cqm", 5), ("qp", "cqp", 5)]
    x = 1.0
    placed = []
    for i, (top, bottom, size) in enumerate(caps):
        mirror = i > len(caps) // 2
        placed.append((x, top, bottom, size, mirror))
        row.land(top, x + size - 0.3 if mirror else x + 0.3)
        row.land(bottom, x + 0.3 if mirror else x + size - 0.3)
        x += size + 2.0
    return cell, row, placed


def draw_caps(cell, row, placed):
    y = row.channel_top + 2.0
    for x, top, bottom, size, mirror in placed:
        top_x, bottom_x, start = mim(cell, x, y, size, size, mirror)
        lead(cell, row, top, top_x, start)
        lead(cell, row, bottom, bottom_x, start)
    return y + max(size for _, _, _, size, _ in placed)


# Top cell

PHASES = {
    # phase: (corner, ina, inb); 0 and 180 share the I pair, 90 and 270 the Q pair
    0: ("top left", "cim", "cip"),
    180: ("bottom left", "cip", "cim"),
    90: ("top right", "cqm", "cqp"),
    270: ("bottom right", "cqp", "cqm"),
}


def placement(corner, origin_x, origin_y):
    """Reference settings and a point map for one slice corner."""
    mirror_x = "left" in corner
    mirror_y = "bottom" in corner
    rotation = 3.141592653589793 if mirror_x else 0.0
    reflect = mirror_x != mirror_y

    def point(x, y):
        return (origin_x - x if mirror_x else origin_x + x,
                origin_y - y if mirror_y else origin_y + y)

    return dict(origin=(origin_x, origin_y), rotation=rotation, x_reflection=reflect), point


def riser_points(cell, x, points):
    """A met3 riser at x joining met2 tracks at the given y."""
    ys = sorted(points)
    box(cell, MET3, x - 0.2, ys[0] - 0.25, x + 0.2, ys[-1] + 0.25)
    for y in ys:
        via2(cell, x, y)


def build():
    top = gdstk.Cell("qdiv")
    slice_body, slice_row, slice_width, slice_height = slice_cell()
    cells = [slice_body]
    clearance = 1.5
    gap = 22.0
    core_width = 92.0
    center = 0.0

    # core rows in the middle, so the slices' inner edges face it from both sides
    master, master_row = latch_cell(
        "qdiv_master", ("tm", "ibias", "vss"),
        {"A": ("sm", "ckp", "tm"), "B": ("hm", "ckn", "tm")},
        {"A": ("ip", "qp", "sm"), "B": ("im", "qm", "sm")},
        {"A": ("ip", "im", "hm"), "B": ("im", "ip", "hm")})
    slave, slave_row = latch_cell(
        "qdiv_slave", ("ts", "ibias", "vss"),
        {"A": ("ss", "ckn", "ts"), "B": ("hs", "ckp", "ts")},
        {"A": ("qm", "ip", "ss"), "B": ("qp", "im", "ss")},
        {"A": ("qp", "qm", "hs"), "B": ("qm", "qp", "hs")})
    # bias row centred in the core, so its two halves are as far from their risers
    _, trial, _ = bias_cell()
    bias, bias_row, caps = bias_cell(0.5 + (core_width - trial.x) / 2)
    core_x = slice_width + gap
    left_core = [core_x - 1.0 - i * 1.2 for i in range(len(CORE_LEFT))]
    right_core = [core_x + core_width + 1.0 + i * 1.2 for i in range(len(CORE_RIGHT))]
    # The slave row is drawn mirrored, so that its clock and Q devices sit where
    # the master's clock and I devices sit, seen from the other side.
    def local(row, x):
        return core_x + core_width - x if row is slave_row else x - core_x

    for row in (master_row, slave_row, bias_row):
        nets = row.nets()
        for net, x in zip(CORE_LEFT + CORE_RIGHT, left_core + right_core):
            if net and net in nets:
                row.land(net, local(row, x))
        assert row.x < core_width, f"core row {row.cell.name} is {row.x:.1f} um wide"
    # The latch outputs swing in opposite senses on neighbouring tracks, so the
    # core channels take twice the pitch to halve their coupling.
    for row in (master_row, slave_row, bias_row):
        order = CORE_TRACKS
        if row is slave_row:
            # Q group nearest the devices here, I group in the master, so that the
            # stubs that climb past the lower group are shared out evenly
            order = CORE_TRACKS[:4] + CORE_TRACKS[11:] + ["", ""] + CORE_TRACKS[4:9]
        row.finish(pitch=2 * TRACK_PITCH, top_order=order, pairs=CORE_PAIRS)
    bias_top = draw_caps(bias, bias_row, caps)

    # stack: master, slave, bias with its capacitors
    core_rows = []
    stacked = ((master, master_row, master_row.channel_top),
               (slave, slave_row, slave_row.channel_top),
               (bias, bias_row, bias_top))
    total = sum(1.5 - row.bottom + height for _, row, height in stacked)
    y = center - total / 2
    for cell, row, height in stacked:
        y += 1.5 - row.bottom
        if row is slave_row:
            top.add(gdstk.Reference(cell, (core_x + core_width, y), rotation=3.141592653589793,
                                    x_reflection=True))
        else:
            top.add(gdstk.Reference(cell, (core_x, y)))
        cells.append(cell)
        core_rows.append((row, y))
        y += height
    assert total < 2 * slice_height, f"core is {total:.1f} um tall"

    # slices in the four corners, mirrored, so every route to the core is the same
    right_x = core_x + core_width + gap
    slice_points = {}
    for phase, (corner, ina, inb) in PHASES.items():
        origin_x = slice_width if "left" in corner else right_x
        origin_y = center + clearance if "top" in corner else center - clearance
        settings, point = placement(corner, origin_x, origin_y)
        top.add(gdstk.Reference(slice_body, **settings))
        slice_points[phase] = (corner, ina, inb, point)

    # slice inner tracks out to the slice risers, then over to the core risers
    links = {"left": {}, "right": {}}
    for phase, (corner, ina, inb, point) in slice_points.items():
        side = "left" if "left" in corner else "right"
        names = {"ina": ina, "inb": inb}
        for local in SLICE_INNER:
            net = names.get(local, local)
            links[side].setdefault(net, []).append(point(0.0, slice_row.tracks[local]))
    for side, nets in links.items():
        for i, net in enumerate(SLICE_LINKS[side]):
            points = nets[net]
            if side == "left":
                slice_x = slice_width + 1.0 + i * 0.8
                core_riser = left_core[CORE_LEFT.index(net)]
            else:
                slice_x = right_x - 1.0 - i * 0.8
                core_riser = right_core[CORE_RIGHT.index(net)]
            for px, py in points:
                box(top, MET2, min(px, slice_x) - 0.16, py - 0.13, max(px, slice_x) + 0.16, py + 0.13)
            link_y = center - 6.0 + i * 1.0
            ys = [py for _, py in points]
            box(top, MET3, slice_x - 0.2, min(ys + [link_y]) - 0.25, slice_x + 0.2,
                max(ys + [link_y]) + 0.25)
            for py in ys:
                via2(top, slice_x, py)
            via3(top, slice_x, link_y)
            via3(top, core_riser, link_y)

            # a pair's links run to the farther of its two core risers, for equal length
            ends = [slice_x, core_riser]
            for pair in CORE_PAIRS:
                if net in pair:
                    partner = pair[1 - pair.index(net)]
                    order = CORE_LEFT if side == "left" else CORE_RIGHT
                    risers = left_core if side == "left" else right_core
                    ends.append(risers[order.index(partner)])
            box(top, MET4, min(ends), link_y - 0.2, max(ends), link_y + 0.2)
            links[side][net] = link_y

    # core risers
    for side, names, xs in (("left", CORE_LEFT, left_core), ("right", CORE_RIGHT, right_core)):
        for net, x in zip(names, xs):
            if not net:
                continue
            ys = [y + row.tracks[net] for row, y in core_rows if net in row.tracks]
            if net in links[side]:
                ys.append(links[side][net])
                box(top, MET3, x - 0.2, min(ys) - 0.25, x + 0.2, max(ys) + 0.25)
                for y in ys[:-1]:
                    via2(top, x, y)
            elif len(ys) > 1:
                riser_points(top, x, ys)

    # outer edge: ports, and the dummy ck400 loads on three phases
    dummy = dummy_cell(slice_row, slice_width)
    cells.append(dummy)
    for phase, (corner, ina, inb, point) in slice_points.items():
        names = {"clk": f"clk{phase}", "tap": f"tap{phase}", "tapb": f"tap{phase}b"}
        names.update({f"tr{k}": f"tr{phase}_{k}" for k in range(6)})
        names.update({f"tf{k}": f"tf{phase}_{k}" for k in range(6)})
        if phase == 0:
            names["iso"] = "ck400"
        else:
            settings, _ = placement(corner, *point(0.0, 0.0))
            top.add(gdstk.Reference(dummy, **settings))
        for local, port in names.items():
            label(top, MET2, port, *point(slice_width, slice_row.tracks[local]))

    # core ports
    bias_row_y = core_rows[2][1]
    for net in ("inp", "inn", "ibias", "vdd", "vss"):
        xs = [x for n, x in bias_row.landings if n == net]
        xs += [x for n, x, _ in bias_row.stubs if n == net]
        label(top, MET2, net, core_x + min(xs), bias_row_y + bias_row.tracks[net])
    return top, cells


def dummy_cell(row, width):
    """17 fF on the ck400 inverter of phases 90, 180 and 270."""
    cell = gdstk.Cell("qdiv_dummy")
    x = width + 1.5
    for net in ("iso", "vss"):
        box(cell, MET2, width - 0.16, row.tracks[net] - 0.13, x + 2.6, row.tracks[net] + 0.13)
    top_x, bottom_x, start = mim(cell, x, row.channel_top + 2.0, 2.6, 2.6)
    lead(cell, row, "iso", top_x, start)
    lead(cell, row, "vss", bottom_x, start)
    return cell


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    gds = os.path.join(root, "build", "layout", "qdiv.gds")
    png = os.path.join(root, "doc", "qdiv_layout.png")
    os.makedirs(os.path.dirname(gds), exist_ok=True)

    print("layout: drawing qdiv")
    top, cells = build()
    library = gdstk.Library()
    library.add(top, *cells)
    library.write_gds(gds)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout: wrote {gds}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    if "--png" in sys.argv:
        render(top, png)
        print(f"layout: wrote {png}")


def render(top, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = [(NWELL, "#c8e6c9"), (DIFF, "#66bb6a"), (POLY, "#e53935"),
               (MET1, "#1e88e5"), (MET2, "#8e24aa"), (MET3, "#fb8c00"),
               (CAPM, "#6d4c41"), (MET4, "#00897b")]
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axes = plt.subplots(figsize=(16, 16 * (y1 - y0) / (x1 - x0) + 0.8), dpi=100)
    for layer, colour in colours:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=0.45))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("qdiv, drawn by layout/qdiv.py")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main()
