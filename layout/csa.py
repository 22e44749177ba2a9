#!/usr/bin/env python3
# =============================================================================
# csa.py  layout of the charge amplifier leaf cell
# =============================================================================

import sys
from pathlib import Path

import gdstk

# -----------------------------------------------------------------------------
# Layers (GDS number, datatype)
# -----------------------------------------------------------------------------

NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
RPM     = (86, 20)
CAPM    = (89, 44)
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)
LVTN    = (125, 44)

LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# -----------------------------------------------------------------------------
# Rules and drawing constants (um)
# -----------------------------------------------------------------------------

GRID       = 0.005
CONTACT    = 0.17     # licon and mcon
SD         = 0.29     # source or drain between gates, one licon wide
GATE_END   = 0.13     # poly past diffusion
IMPLANT    = 0.125    # select implant around diffusion
WELL_EDGE  = 0.18     # n-well around p diffusion or n tap
BAR_GAP    = 0.20     # diffusion to gate bar
BAR        = 0.33     # gate bar height
TRACK      = 0.40     # met3 track width
TRACK_STEP = 0.80
WIRE2      = 0.30     # met2 drop width

CAP_SIDE   = 30.0     # bias filter MIMs
CF_SIDE    = 4.85     # feedback MIM

UNIT_GATE  = 20.0     # one of three series gates of a feedback unit leg
ROW_STEP   = 1.27     # feedback array row pitch
UNITS      = 60       # Mpz units; Mf sits in the middle row

RES_BODY   = 25.0     # high-resistance poly segment
RES_STEP   = 1.0
RES_WIDTH  = 0.35
RES_HEAD   = 2.08


def snap(value):
    return round(value / GRID) * GRID


# -----------------------------------------------------------------------------
# Primitive shapes
# -----------------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Cuts centred in a box, in rows and columns."""
        def places(low, high):
            count = max(1, int((high - low - size) // (size + space)) + 1)
            start = (low + high - (count - 1) * (size + space)) / 2
            return [start + k * (size + space) for k in range(count)]
        for x in places(x0, x1):
            for y in places(y0, y1):
                self.square(layer, x, y, size)

    def stack(self, x, y, low, high):
        """Via stack on one point, from li (0) up to met4 (4)."""
        pads = {1: (MET1, 0.32), 2: (MET2, 0.37), 3: (MET3, 0.40), 4: (MET4, 0.40)}
        vias = {1: (MCON, 0.17), 2: (VIA1, 0.15), 3: (VIA2, 0.20), 4: (VIA3, 0.20)}
        if low == 0:
            self.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        for level in range(low + 1, high + 1):
            layer, size = vias[level]
            self.square(layer, x, y, size)
            layer, size = pads[level]
            self.square(layer, x, y, size)
        if low > 0:
            layer, size = pads[low]
            self.square(layer, x, y, size)

    def wire(self, layer, x0, y0, x1, y1, width):
        """A straight horizontal or vertical wire between two centres."""
        half = width / 2
        if abs(y1 - y0) < 1e-9:
            self.box(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        else:
            self.box(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)


# -----------------------------------------------------------------------------
# MOS finger row
# -----------------------------------------------------------------------------

class Row:
    """MOS fingers in one diffusion; each run of gates on one net shares a contacted poly bar."""

    def __init__(self, drawing, x, y, width, length, nets, gates, pmos, lvt=False, bar="top"):
        self.drawing, self.nets, self.gates = drawing, nets, gates
        self.x, self.y, self.width, self.length, self.bar_side = x, y, width, length, bar
        step = SD + length
        self.sd = [x + k * step + SD / 2 for k in range(len(nets))]
        self.gate_x = [x + SD + k * step for k in range(len(gates))]
        self.right = x + len(gates) * step + SD
        top = y + width
        d = drawing

        d.box(DIFF, x, y, self.right, top)
        d.box(PSDM if pmos else NSDM, x - IMPLANT, y - IMPLANT, self.right + IMPLANT, top + IMPLANT)
        if lvt:
            d.box(LVTN, x - 0.18, y - 0.18, self.right + 0.18, top + 0.18)

        # diffusion contacts
        count = max(1, int((width - 0.12 - CONTACT) // 0.34) + 1)
        first = y + (width - (count - 1) * 0.34) / 2
        self.contact_low, self.contact_high = first - 0.085, first + (count - 1) * 0.34 + 0.085
        for cx in self.sd:
            for k in range(count):
                d.square(LICON, cx, first + k * 0.34, CONTACT)
            d.box(LI, cx - 0.085, self.contact_low - 0.08, cx + 0.085, self.contact_high + 0.08)

        # gates and bar
        if bar == "top":
            self.bar_low, self.bar_high = top + BAR_GAP, top + BAR_GAP + BAR
            poly_low, poly_high = y - GATE_END, self.bar_high
        else:
            self.bar_low, self.bar_high = y - BAR_GAP - BAR, y - BAR_GAP
            poly_low, poly_high = self.bar_low, top + GATE_END
        self.bar_y = (self.bar_low + self.bar_high) / 2
        for gx in self.gate_x:
            d.box(POLY, gx, poly_low, gx + length, poly_high)
        groups = []
        for k, net in enumerate(gates):
            if groups and groups[-1][0] == net and groups[-1][2] == k - 1:
                groups[-1][2] = k
            else:
                groups.append([net, k, k])
        self.bars = {}
        for net, first_gate, last_gate in groups:
            left, right = self.gate_x[first_gate], self.gate_x[last_gate] + length
            d.box(POLY, left, self.bar_low, right, self.bar_high)
            for gx in self.gate_x[first_gate:last_gate + 1]:
                d.square(LICON, gx + length / 2, self.bar_y, CONTACT)
            d.box(LI, left, self.bar_y - 0.085, right, self.bar_y + 0.085)
            self.bars.setdefault(net, []).append((left, right))
        d.box(NPC, self.gate_x[0] - 0.03, self.bar_y - 0.185, self.gate_x[-1] + length + 0.03, self.bar_y + 0.185)

    def gate_centres(self, net):
        return [gx + self.length / 2 for gx, g in zip(self.gate_x, self.gates) if g == net]

    def tie(self, index):
        """Join one diffusion's li to the gate bar."""
        cx = self.sd[index]
        edge = self.contact_high if self.bar_side == "top" else self.contact_low
        self.drawing.box(LI, cx - 0.085, min(edge, self.bar_y - 0.085), cx + 0.085, max(edge, self.bar_y + 0.085))
        ends = [x for spans in self.bars.values() for span in spans for x in span]
        left, right = min(ends), max(ends)
        self.drawing.box(LI, min(cx - 0.085, left), self.bar_y - 0.085, max(cx + 0.085, right), self.bar_y + 0.085)

    def to_rail(self, net, rail_y):
        """Extend the li of each diffusion on net to a rail on the side away from the bar."""
        for cx, n in zip(self.sd, self.nets):
            if n == net:
                if self.bar_side == "top":
                    self.drawing.box(LI, cx - 0.085, rail_y, cx + 0.085, self.contact_high)
                else:
                    self.drawing.box(LI, cx - 0.085, self.contact_low, cx + 0.085, rail_y)

    def strap(self, net, level):
        """Met1 strap across the diffusions of one net, at level 0 or 1 from the bar side."""
        places = [cx for cx, n in zip(self.sd, self.nets) if n == net]
        if self.bar_side == "top":
            y = self.y + self.width - 0.26 - level * 0.46
        else:
            y = self.y + 0.26 + level * 0.46
        for cx in places:
            self.drawing.square(MCON, cx, y, CONTACT)
        self.drawing.box(MET1, places[0] - 0.16, y - 0.16, places[-1] + 0.16, y + 0.16)
        return y


# -----------------------------------------------------------------------------
# Channel of met3 tracks between the device rows
# -----------------------------------------------------------------------------

class Channel:
    def __init__(self, drawing, bottom, nets):
        self.drawing = drawing
        self.y = {net: bottom + k * TRACK_STEP for k, net in enumerate(nets)}
        self.span = {}

    def drop(self, net, x, y, low=1):
        """Via stack from a met1 (or li) point to met2, and a met2 wire to the net's track."""
        d, ty = self.drawing, self.y[net]
        d.stack(x, y, low, 2)
        d.wire(MET2, x, y, x, ty, WIRE2)
        d.stack(x, ty, 2, 3)
        self.reach(net, x)

    def reach(self, net, x):
        left, right = self.span.get(net, (x, x))
        self.span[net] = (min(left, x), max(right, x))

    def draw(self):
        for net, (left, right) in self.span.items():
            self.drawing.wire(MET3, left, self.y[net], right, self.y[net], TRACK)


# -----------------------------------------------------------------------------
# Taps, MIM capacitors and resistor segments
# -----------------------------------------------------------------------------

def tap_strip(d, x0, x1, y, ntype, rail=True):
    """Horizontal tap 0.34 high centred on y, li over it, met1 rail on top."""
    d.box(TAP, x0, y - 0.17, x1, y + 0.17)
    d.box(NSDM if ntype else PSDM, x0 - IMPLANT, y - 0.17 - IMPLANT, x1 + IMPLANT, y + 0.17 + IMPLANT)
    d.cuts(LICON, x0 + 0.12, y - 0.17, x1 - 0.12, y + 0.17, CONTACT, 0.17)
    d.box(LI, x0, y - 0.2, x1, y + 0.2)
    if rail:
        d.cuts(MCON, x0 + 0.05, y - 0.17, x1 - 0.05, y + 0.17, CONTACT, 0.19)
        d.box(MET1, x0, y - 0.3, x1, y + 0.3)


def mim(d, x, y, side, contact=None):
    """MIM with its capm corner at (x, y): met3 bottom plate, via3 and met4 on the top plate.

    A contact (x0, y0, x1, y1) keeps the met4 to that patch: Magic counts met4 over
    the capm as coupling to the bottom plate, on top of the device itself.
    """
    d.box(CAPM, x, y, x + side, y + side)
    d.box(MET3, x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    x0, y0, x1, y1 = contact or (x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)
    d.cuts(VIA3, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.2, 0.2 if side < 10 else 0.8)
    d.box(MET4, x0, y0, x1, y1)


def resistor_segment(d, x, y):
    """Vertical high-resistance poly segment, body from y to y + RES_BODY, contact heads beyond."""
    half = RES_WIDTH / 2
    d.box(POLY, x - half, y - RES_HEAD, x + half, y + RES_BODY + RES_HEAD)
    d.box(POLYRES, x - half, y, x + half, y + RES_BODY)
    for low in (y - 2.0, y + RES_BODY):
        d.box(LICON, x - 0.095, low, x + 0.095, low + 2.0)
        d.box(LI, x - half, low - 0.08, x + half, low + 2.08)


# -----------------------------------------------------------------------------
# Feedback array: Mf among the Mpz units
# -----------------------------------------------------------------------------

def feedback_array(d, ax, ay):
    """Rows of two unit legs, s-G3-n2-G2-n1-G1-d-G1-n1-G2-n2-G3-s, under six poly columns."""
    step = UNIT_GATE + SD
    gates = [SD + k * step for k in range(6)]
    gaps = [SD + UNIT_GATE + k * step for k in range(5)]
    length = 2 * SD + 6 * UNIT_GATE + 5 * SD
    right = ax + length
    centre = ax + gaps[2] + SD / 2
    left_tap, right_tap = ax - 0.61, right + 0.27
    poly_left, poly_right = ax + gates[0], ax + gates[-1] + UNIT_GATE

    def contacts(x, y, count):
        for k in range(count):
            d.square(LICON, x, y + 0.5 + (k - (count - 1) / 2) * 0.34, CONTACT)

    def bar(low, split=True):
        """Poly bar across the columns; a split li stays clear of the pz line."""
        middle = low + BAR / 2
        d.box(POLY, poly_left, low, poly_right, low + BAR)
        if split:
            spans = ((gates[0] + 0.3, gaps[2] - 0.4), (gaps[2] + SD + 0.4, gates[-1] + UNIT_GATE - 0.3))
        else:
            spans = ((gates[0] + 0.3, gates[-1] + UNIT_GATE - 0.3),)
        for x0, x1 in spans:
            d.cuts(LICON, ax + x0, middle - 0.085, ax + x1, middle + 0.085, CONTACT, 0.33)
            d.box(LI, ax + x0, middle - 0.085, ax + x1, middle + 0.085)
        d.box(NPC, poly_left + 0.15, middle - 0.185, poly_right - 0.15, middle + 0.185)
        return middle

    def tap_row(low):
        d.box(TAP, left_tap, low, right_tap + 0.34, low + 0.34)
        d.box(NSDM, left_tap - 0.135, low - IMPLANT, right_tap + 0.34 + 0.135, low + 0.34 + IMPLANT)
        d.cuts(LICON, left_tap + 0.44, low, right_tap - 0.1, low + 0.34, CONTACT, 0.33)
        d.box(LI, left_tap, low, right_tap + 0.34, low + 0.34)

    # from the bottom: tap, dummy, three banks between vgf bars with taps between, dummy, tap
    banks = [UNITS // 3, UNITS - 2 * (UNITS // 3) + 1, UNITS // 3]
    taps, vgf_bars, dummies, rows, columns = [], [], [], [], []
    y = ay
    taps.append(y)
    y += 0.34 + BAR_GAP
    dummies.append((y + BAR + BAR_GAP, y))
    y += BAR + BAR_GAP + 1.0 + GATE_END + 0.21
    for number, count in enumerate(banks):
        start = y
        vgf_bars.append(bar(y))
        y += BAR + BAR_GAP
        bank = [y + k * ROW_STEP for k in range(count)]
        rows += bank
        d.box(PSDM, ax - 0.135, bank[0] - IMPLANT, right + 0.135, bank[-1] + 1.0 + IMPLANT)
        y = bank[-1] + 1.0 + BAR_GAP
        vgf_bars.append(bar(y))
        y += BAR
        columns.append((start, y))
        if number < len(banks) - 1:
            taps.append(y + BAR_GAP)
            y += 2 * BAR_GAP + 0.34
    y += 0.21 + GATE_END
    dummies.append((y, y + 1.0 + BAR_GAP))
    y += 1.0 + 2 * BAR_GAP + BAR
    taps.append(y)
    mf_row = rows[UNITS // 2]

    # unit rows; the Mf drain gets no mcon, its stack comes later
    for y in rows:
        d.box(DIFF, ax, y, right, y + 1.0)
        for x in (ax + SD / 2, right - SD / 2, centre):
            contacts(x, y, 3)
        d.box(LI, centre - 0.085, y - 0.02, centre + 0.085, y + 1.02)
        if y != mf_row:
            d.square(MCON, centre, y + 0.5, CONTACT)
    for low, high in columns:
        for g in gates:
            d.box(POLY, ax + g, low, ax + g + UNIT_GATE, high)

    # dummy rows: diffusion and gates all on out
    for y, bar_low in dummies:
        d.box(DIFF, ax, y, right, y + 1.0)
        d.box(PSDM, ax - 0.135, y - IMPLANT, right + 0.135, y + 1.0 + IMPLANT)
        for x in [SD / 2, length - SD / 2] + [g + SD / 2 for g in gaps]:
            contacts(ax + x, y, 1)
        d.box(LI, ax - 0.6, y + 0.415, right + 0.6, y + 0.585)
        middle = bar(bar_low, split=False)
        d.box(LI, ax - 0.6, middle - 0.085, right + 0.6, middle + 0.085)
        for g in gates:
            d.box(POLY, ax + g, min(bar_low, y - GATE_END), ax + g + UNIT_GATE, max(bar_low + BAR, y + 1.0 + GATE_END))

    # n-well on out, tapped in rows and along both ends, the out bus over the end taps
    for low in taps:
        tap_row(low)
    well = (taps[0] - WELL_EDGE, taps[-1] + 0.34 + WELL_EDGE)
    tap = (taps[0], taps[-1] + 0.34)
    for tx in (left_tap, right_tap):
        d.box(TAP, tx, tap[0], tx + 0.34, tap[1])
        d.cuts(LICON, tx, tap[0] + 0.12, tx + 0.34, tap[1] - 0.12, CONTACT, 0.3)
    d.box(NSDM, left_tap - 0.135, tap[0] - IMPLANT, ax - 0.135, tap[1] + IMPLANT)
    d.box(NSDM, right + 0.135, tap[0] - IMPLANT, right_tap + 0.34 + 0.135, tap[1] + IMPLANT)
    d.box(NWELL, left_tap - WELL_EDGE, well[0], right_tap + 0.34 + WELL_EDGE, well[1])
    buses = ((left_tap, ax + SD - 0.06), (right - SD + 0.06, right_tap + 0.34))
    for x0, x1 in buses:
        d.box(LI, x0, tap[0], x1, tap[1])
        d.cuts(MCON, x0 + 0.03, tap[0] + 0.1, x1 - 0.03, tap[1] - 0.1, CONTACT, 0.6)
        d.box(MET1, x0, tap[0], x1, tap[1])

    # pz down the drain gap, stepping aside around the Mf drain
    top = well[1] + 0.6
    d.box(MET1, centre - 0.115, rows[0] + 0.2, centre + 0.115, mf_row + 0.10)
    d.box(MET1, centre - 0.115, mf_row + 0.90, centre + 0.115, top)
    d.box(MET1, centre - 0.115, mf_row - 0.13, centre + 0.585, mf_row + 0.10)
    d.box(MET1, centre - 0.115, mf_row + 0.90, centre + 0.585, mf_row + 1.13)
    d.box(MET1, centre + 0.355, mf_row - 0.13, centre + 0.585, mf_row + 1.13)
    d.label(MET1, "pz", centre, top - 0.3)

    # vgf spine over the G2 column, one mcon on each bar
    vgf_x = ax + gates[1] + UNIT_GATE / 2
    for middle in vgf_bars:
        d.square(MCON, vgf_x, middle, CONTACT)
    d.box(MET1, vgf_x - 0.16, vgf_bars[0] - 0.16, vgf_x + 0.16, top)
    d.label(MET1, "vgf", vgf_x, top - 0.3)

    width = right_tap + 0.34 + 2 * WELL_EDGE - left_tap
    return {"centre": centre, "mf_row": mf_row, "bus": sum(buses[0]) / 2, "well": width * (well[1] - well[0])}


# -----------------------------------------------------------------------------
# Amplifier
# -----------------------------------------------------------------------------

def amplifier(d):
    """Device rows either side of the track channel, bias filter block above."""
    vss_y, n_low = 0.3, 1.3
    channel = Channel(d, n_low + 11.4, ["sink", "ng", "nr", "cn", "bn", "cp", "fold", "pr", "pg", "ib", "out", "reset"])
    drop = channel.drop
    p_top = channel.y["out"] + 6.2
    vdd_y = p_top + 1.0

    # n row, sources down to the vss rail
    n = {
        "xmsink": Row(d, 1.0, n_low, 2, 8, ["vss", "sink"] * 2 + ["vss"], ["ng"] * 4, False),
        "xmcn":   Row(d, 35.5, n_low, 2, 1, ["sink", "out"] * 2 + ["sink"], ["cn"] * 4, False),
        "xmnd":   Row(d, 42.0, n_low, 2, 1, ["nr", "cn"], ["cn"], False),
        "xmbn":   Row(d, 44.6, n_low, 2, 8, ["vss", "bn"], ["bn"], False),
        "xmnp":   Row(d, 54.2, n_low, 2, 8, ["vss", "cp"], ["bn"], False),
        "xsp":    Row(d, 66.8, n_low, 1, 1, ["ib", "pg"], ["reset"], False, True),
        "xsn":    Row(d, 68.7, n_low, 1, 1, ["bn", "ng"], ["reset"], False, True),
    }
    d.box(NSDM, n["xsp"].x - IMPLANT, n_low - IMPLANT, n["xsn"].right + IMPLANT, n_low + 1 + IMPLANT)
    tap_strip(d, 0.5, 63.5, vss_y, False)
    for row in n.values():
        row.to_rail("vss", vss_y)

    row = n["xmsink"]
    drop("sink", row.sd[1], row.strap("sink", 0))
    drop("ng", row.gate_centres("ng")[1], row.bar_y, 0)
    row = n["xmcn"]
    drop("sink", row.sd[0] + 0.2, row.strap("sink", 1))
    drop("out", row.sd[1] + 0.3, row.strap("out", 0))
    drop("cn", row.gate_centres("cn")[3], row.bar_y, 0)
    row = n["xmnd"]
    row.tie(1)
    drop("nr", row.sd[0], row.strap("nr", 1))
    drop("cn", row.sd[1], row.strap("cn", 0))
    row = n["xmbn"]
    row.tie(1)
    drop("bn", row.sd[1], row.strap("bn", 0))
    row = n["xmnp"]
    drop("cp", row.sd[1], row.strap("cp", 0))
    drop("bn", row.gate_centres("bn")[0], row.bar_y, 0)

    # reset switches on the filtered gates
    for name, (outer, inner) in (("xsp", ("ib", "pg")), ("xsn", ("bn", "ng"))):
        row = n[name]
        drop(outer, row.sd[0], row.strap(outer, 0))
        drop(inner, row.sd[1], row.strap(inner, 0))
        drop("reset", row.gate_centres("reset")[0], row.bar_y, 0)

    # p row, diffusion tops under the vdd rail
    def p_row(x, width, length, nets, gates):
        return Row(d, x, p_top - width, width, length, nets, gates, True, True, "bottom")

    p = {
        "xmref": p_row(1.0, 3, 4, ["vdd", "ib"], ["ib"]),
        "xmpn1": p_row(6.6, 1.5, 4, ["vdd", "bn"], ["ib"]),
        "xmpn2": p_row(12.2, 1.5, 4, ["vdd", "cn"], ["ib"]),
        "xmpd":  p_row(17.8, 4, 1, ["pr", "cp"], ["cp"]),
        "xmcp":  p_row(20.4, 4, 1, ["fold", "out"] * 2 + ["fold"], ["cp"] * 4),
        "xmsrc": p_row(26.9, 3, 4, ["vdd", "fold"] * 5 + ["vdd"], ["pg"] * 10),
    }
    p_right = p["xmsrc"].right
    tap_strip(d, 0.5, p_right + 0.3, vdd_y, True, rail=False)
    d.box(NWELL, 0.2, p_top - 4.6, p_right + 0.6, vdd_y + 0.47)
    for row in p.values():
        row.to_rail("vdd", vdd_y)

    for name, drain in (("xmref", "ib"), ("xmpn1", "bn"), ("xmpn2", "cn")):
        row = p[name]
        drop(drain, row.sd[1], row.strap(drain, 0))
        drop("ib", row.gate_centres("ib")[0], row.bar_y, 0)
    row = p["xmpd"]
    row.tie(1)
    drop("cp", row.sd[1], row.strap("cp", 0))
    drop("pr", row.sd[0], row.strap("pr", 1))
    row = p["xmcp"]
    drop("out", row.sd[1], row.strap("out", 0))
    drop("fold", row.sd[2] + 0.2, row.strap("fold", 1))
    drop("cp", row.gate_centres("cp")[3], row.bar_y, 0)
    row = p["xmsrc"]
    drop("fold", row.sd[9], row.strap("fold", 0))
    drop("pg", row.gate_centres("pg")[4], row.bar_y, 0)

    # pseudo-resistor pairs, each in a well of its own on the middle node
    for x, (outer, middle, inner) in ((p_right + 2.2, ("ib", "pm", "pg")), (p_right + 7.2, ("bn", "nm", "ng"))):
        row = Row(d, x, p_top - 0.42, 0.42, 1, [outer, middle, inner], [middle] * 2, True, True, "bottom")
        cx = row.sd[1]
        d.box(TAP, cx - 0.3, p_top + 0.27, cx + 0.3, p_top + 0.61)
        d.box(NSDM, cx - 0.3 - IMPLANT, p_top + 0.145, cx + 0.3 + IMPLANT, p_top + 0.61 + IMPLANT)
        d.square(LICON, cx, p_top + 0.44, CONTACT)
        d.box(LI, cx - 0.085, row.bar_y, cx + 0.085, p_top + 0.61)
        d.box(NWELL, row.x - 0.3, row.bar_low - 0.2, row.right + 0.3, p_top + 0.91)
        drop(outer, row.sd[0], p_top - 0.21, 0)
        drop(inner, row.sd[2], p_top - 0.21, 0)

    d.box(MET1, 0.0, vdd_y - 0.3, p_right + 0.3, vdd_y + 0.3)
    d.cuts(MCON, 0.55, vdd_y - 0.17, p_right + 0.25, vdd_y + 0.17, CONTACT, 0.19)
    d.label(MET1, "vdd", 1.0, vdd_y)
    d.label(MET1, "vss", 1.0, vss_y)

    # bias filter block: MOS capacitor and resistors, an upper vss rail
    block = vdd_y + 1.5
    res_low = block + 2.0 + RES_HEAD
    top_vss = res_low + RES_BODY + RES_HEAD + 1.2
    xccp = Row(d, 1.0, block + 1.0, 20, 20, ["vss", "vss"], ["cp"], False, False, "bottom")
    tap_strip(d, 0.0, 77.0, top_vss, False)
    xccp.to_rail("vss", top_vss)
    drop("cp", p["xmpn1"].x - 0.4, xccp.bar_y, 0)

    # substrate ties around the MOS capacitor
    tap_strip(d, 0.0, 22.24, vdd_y + 1.1, False)
    d.square(VIA1, 0.25, vdd_y + 1.1, 0.15)
    for x in (0.3, 21.9):
        d.box(TAP, x, vdd_y + 1.1, x + 0.34, top_vss)
        d.box(PSDM, x - IMPLANT, vdd_y + 1.1, x + 0.34 + IMPLANT, top_vss)
        d.cuts(LICON, x, vdd_y + 1.6, x + 0.34, top_vss - 0.5, CONTACT, 0.5)
        d.box(LI, x, vdd_y + 1.1, x + 0.34, top_vss)

    # Rp and Rn as 25 um segments in series, joined at alternate ends
    res_x, count_p, count_n = 24.0, 28, 24
    for k in range(count_p + count_n):
        resistor_segment(d, res_x + k * RES_STEP, res_low)
    res_right = res_x + (count_p + count_n - 1) * RES_STEP
    body = (res_low - RES_HEAD, res_low + RES_BODY + RES_HEAD)
    d.box(RPM, res_x - 0.8, body[0] - 0.2, res_right + 0.8, body[1] + 0.2)
    d.box(PSDM, res_x - 0.9, body[0] - 0.3, res_right + 0.9, body[1] + 0.3)
    d.box(NPC, res_x - 0.3, body[0] - 0.1, res_right + 0.3, body[1] + 0.1)
    head_low, head_high = res_low - 1.0, res_low + RES_BODY + 1.0
    for first, count in ((0, count_p), (count_p, count_n)):
        for k in range(first, first + count - 1):
            y = head_high if (k - first) % 2 == 0 else head_low
            d.box(LI, res_x + k * RES_STEP, y - 0.3, res_x + (k + 1) * RES_STEP, y + 0.3)
    ends = [res_x + k * RES_STEP for k in (0, count_p - 1, count_p, count_p + count_n - 1)]
    d.stack(ends[0], head_low, 0, 1)
    d.box(MET1, ends[0] - 0.16, vdd_y, ends[0] + 0.16, head_low)
    drop("pr", ends[1], head_low, 0)
    drop("nr", ends[2], head_low, 0)
    d.stack(ends[3], head_low, 0, 2)
    d.wire(MET2, ends[3], head_low, ends[3] + 0.8, head_low, WIRE2)
    d.wire(MET2, ends[3] + 0.8, head_low, ends[3] + 0.8, top_vss, WIRE2)
    d.stack(ends[3] + 0.8, top_vss, 1, 2)

    # vss up the left edge to the upper rail
    d.box(MET1, 0.0, vss_y - 0.3, 0.5, vss_y + 0.3)
    d.wire(MET2, 0.25, vss_y, 0.25, top_vss, 0.4)
    for y in (vss_y, top_vss):
        d.square(VIA1, 0.25, y, 0.15)

    # bias filter MIMs over the block, top plates down to their tracks on met4
    cap_low = vdd_y + 1.0
    for x, net, rail, taps in ((1.0, "pg", vdd_y, (4.0, 28.0)), (33.0, "ng", top_vss, (36.0, 60.0))):
        mim(d, x, cap_low, CAP_SIDE)
        for tx in taps:
            d.stack(tx, rail, 1, 3)
            d.box(MET3, tx - 0.2, min(rail, cap_low), tx + 0.2, max(rail, cap_low + CAP_SIDE))
        drop_x = x + CAP_SIDE / 2
        d.wire(MET4, drop_x, cap_low + 1.0, drop_x, channel.y[net], 0.4)
        d.stack(drop_x, channel.y[net], 3, 4)
        channel.reach(net, drop_x)
    return channel, vss_y


def input_device(d, channel, x, y, vss_x):
    """Eight W 10 L 1 fingers between two dummies, on a tap strip of their own."""
    row = Row(d, x, y, 10, 1, ["vss", "vss"] + ["fold", "vss"] * 4 + ["vss"], ["dummy"] + ["gate"] * 8 + ["dummy"], False)
    tap_y = y - 0.83
    tap_strip(d, x - 0.5, vss_x + 0.3, tap_y, False)
    d.square(VIA1, vss_x, tap_y, 0.15)
    row.to_rail("vss", tap_y)

    # dummy gates to the end diffusions
    for cx, gx in zip((row.sd[0], row.sd[-1]), row.gate_centres("dummy")):
        d.box(LI, cx - 0.085, row.contact_high, cx + 0.085, row.bar_y)
        d.box(LI, min(cx, gx) - 0.085, row.bar_y - 0.085, max(cx, gx) + 0.085, row.bar_y + 0.085)

    channel.drop("fold", row.sd[4], row.strap("fold", 0))
    gate_x = row.gate_centres("gate")[3]
    d.stack(gate_x, row.bar_y, 0, 1)
    d.label(MET1, "gate", gate_x, row.bar_y)


# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------

def build():
    d = Drawing("csa")
    array_x = 100.0
    channel, vss_y = amplifier(d)
    array = feedback_array(d, array_x, -0.6)
    centre, in_y = array["centre"], array["mf_row"] + 0.5
    vss_x = array_x - 3.0
    cf_x, cf_y = array_x - 12.0, in_y - CF_SIDE / 2

    # input device under Cf, its gate bar towards it
    input_device(d, channel, cf_x - 6.0, cf_y - 14.3, vss_x)

    # out: the track turns down short of the input device and runs to the
    # array's source bus well below its gates; Cf's bottom plate goes over the top
    out_y, low_y, turn = channel.y["out"], channel.y["sink"] - 2.5, vss_x - 16.0
    channel.reach("out", turn)
    channel.draw()
    d.stack(turn, out_y, 2, 3)
    d.wire(MET2, turn, out_y, turn, low_y, WIRE2)
    d.stack(turn, low_y, 2, 3)
    d.wire(MET3, turn, low_y, array["bus"], low_y, TRACK)
    d.stack(array["bus"], low_y, 1, 3)
    mim(d, cf_x, cf_y, CF_SIDE, (cf_x + CF_SIDE - 1.0, in_y - 0.3, cf_x + CF_SIDE - 0.2, in_y + 0.3))
    strap_y = cf_y + CF_SIDE + 1.6
    d.box(MET3, cf_x + 0.5, cf_y + CF_SIDE, cf_x + 1.3, strap_y)
    d.wire(MET3, cf_x + 0.9, strap_y, array["bus"], strap_y, 0.4)
    d.stack(array["bus"], strap_y, 1, 3)
    d.label(MET3, "out", array["bus"], low_y)
    d.label(MET3, "ib", channel.span["ib"][0], channel.y["ib"])
    d.label(MET3, "reset", channel.span["reset"][0], channel.y["reset"])

    # in: Mf drain up to met3, then met4 onto the MIM
    in_end = cf_x + CF_SIDE + 1.7
    d.stack(centre, in_y, 0, 3)
    d.wire(MET3, in_end, in_y, centre, in_y, 0.4)
    d.stack(in_end, in_y, 3, 4)
    d.wire(MET4, cf_x + CF_SIDE - 0.6, in_y, in_end, in_y, 0.4)
    d.label(MET3, "in", in_end + 1.0, in_y)

    # in shield: met2 below and met3 guards either side, all on vss. Without the
    # guards the fringe of the 60 um run reaches the vgf poly past the shield's
    # edges (4.6 fF in Magic's extraction); with them it is under 0.1 fF.
    d.box(MET2, in_end - 1.5, in_y - 1.5, centre - 0.5, in_y + 1.5)
    for side in (-1, 1):
        d.box(MET3, in_end + 0.5, in_y + side * 0.6, centre - 0.7, in_y + side * 1.4)
        d.cuts(VIA2, in_end + 0.6, in_y + side * 1.0 - 0.1, centre - 0.8, in_y + side * 1.0 + 0.1, 0.2, 2.0)
    d.wire(MET2, vss_x, in_y, vss_x, vss_y, 0.6)
    d.box(MET1, 63.5, vss_y - 0.3, vss_x + 0.3, vss_y + 0.3)
    d.square(VIA1, vss_x, vss_y, 0.15)
    return d, array


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/csa.gds")
    d, array = build()
    library = gdstk.Library("csa", unit=1e-6, precision=1e-9)
    library.add(d.cell)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    print(f"{output}: n-well on out {array['well']:.0f} um2")


if __name__ == "__main__":
    main()
