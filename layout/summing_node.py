# ============================================================================
# summing_node.py    gdstk layout of the five taps and their load
# ============================================================================
import math
import sys
from pathlib import Path

import gdstk

# ----------------------------------------------------------------------------
# Tap sizes
# ----------------------------------------------------------------------------
# Full scale by position, as the .params of spice/tap_gm.sp give them
POSITIONS = {0: 0.5, 1: 4 / 3, 2: 0.5, 3: 0.3, 4: 0.3}
KINDS     = {0.5: "tap_inner", 4 / 3: "tap_main", 0.3: "tap_outer"}
BITS = [4, 3, 2, 1, 0]


def devices(size):
    """Each device of one tap as kind, nets, finger width, l and fingers.

    kind n = nfet_01v8, nl = nfet_01v8_lvt, p = pfet_01v8, pl = pfet_01v8_lvt,
    r = res_high_po (finger width is w). Nets are drain gate source, or a
    resistor's two ends. Finger widths are the schematic's, so that every
    drawn finger falls in the model bin that the schematic simulates."""
    unit    = round(0.42 * max(size, 1), 3)
    gate    = round(5 * max(size, 1), 3)
    cascode = max(1, math.floor(4 * size + 0.5))
    table = {
        #            kind  nets                      width                     l      fingers
        "bias":     ("n",  "ibias ibias vss",        4,                        1,     2),
        "feedref":  ("n",  "pbias ibias vss",        4,                        1,     1),
        "tailp":    ("n",  "sp ibias vss",           4 * size,                 1,     30),
        "tailn":    ("n",  "sn ibias vss",           4 * size,                 1,     30),
        "feeddio":  ("pl", "pbias pbias vdd",        1,                        0.5,   1),
        "feedp":    ("pl", "da pbias vdd",           8 * size,                 0.5,   2),
        "feedn":    ("pl", "db pbias vdd",           8 * size,                 0.5,   2),
        "bleedp":   ("pl", "outp pbias vdd",         4 * size,                 0.5,   2),
        "bleedn":   ("pl", "outn pbias vdd",         4 * size,                 0.5,   2),
        "selpp":    ("p",  "inp w5 gatep",           gate,                     0.15,  1),
        "selnn":    ("p",  "inn w5 gaten",           gate,                     0.15,  1),
        "selpn":    ("p",  "inp w5b gaten",          gate,                     0.15,  1),
        "selnp":    ("p",  "inn w5b gatep",          gate,                     0.15,  1),
        "inap":     ("nl", "ap gatep sp",            unit,                     0.15,  31),
        "inan":     ("nl", "an gaten sn",            unit,                     0.15,  31),
        "onp":      ("nl", "ap vdd da",              unit,                     0.15,  31),
        "onn":      ("nl", "an vdd db",              unit,                     0.15,  31),
        "casp":     ("nl", "outn vdd da",            16 * size / cascode,      0.15,  cascode),
        "casn":     ("nl", "outp vdd db",            16 * size / cascode,      0.15,  cascode),
        "degen":    ("r",  "sp sn",                  4,                        5.6 / size + 7.3 * max(
                                                     1 / size - 1 / math.sqrt(size), 0),  1),
    }
    for k in BITS:
        m = 1 << k
        table[f"inbp{k}"] = ("nl", f"bp{k} gatep sp",    unit, 0.15, m)
        table[f"inbn{k}"] = ("nl", f"bn{k} gaten sn",    unit, 0.15, m)
        table[f"sp{k}"]   = ("nl", f"bp{k} w{k} da",     unit, 0.15, m)
        table[f"xp{k}"]   = ("nl", f"bp{k} w{k}b db",    unit, 0.15, m)
        table[f"sn{k}"]   = ("nl", f"bn{k} w{k} db",     unit, 0.15, m)
        table[f"xn{k}"]   = ("nl", f"bn{k} w{k}b da",    unit, 0.15, m)
    for k in range(6):
        table[f"i{k}n"] = ("n", f"w{k}b w{k} vss",       0.42, 0.15, 1)
        table[f"i{k}p"] = ("p", f"w{k}b w{k} vdd",       0.84, 0.15, 1)
    return table


# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# A tap is one block: a lower row, the channel and an upper row drawn
# mirrored, whose risers come down into the channel. Output devices sit
# at the left, beside the node's two buses, and the input devices together
# over the sign select, so that the gate tracks stay short. Rows list
# devices left to right, with "ntap" and "well" (an n-well edge); a
# substrate tap runs along each.
LOWER = """casp casn well ntap bleedp bleedn feedp feedn ntap feeddio selpp selnp
    selpn selnn i5p i4p i3p i2p i1p i0p ntap well tailp degen tailn bias feedref
    i5n i4n i3n i2n i1n i0n"""
UPPER = """inap onp inbp4 sp4 xp4 inbp3 sp3 xp3 inbp2 sp2 xp2 inbp1 sp1 xp1 inbp0 sp0
    xp0 xn0 sn0 inbn0 xn1 sn1 inbn1 xn2 sn2 inbn2 xn3 sn3 inbn3 xn4 sn4 inbn4 onn
    inan"""

# Channel tracks from the bottom, in two zones. Each row's risers stay in
# its own zone, since the upper row's risers stand too close together for
# a lower riser to pass between them: a net of both rows has a track in
# each zone, joined by a met3 jumper. No track of one side lies next to its
# twin of the other: the static weight bits lie between the two sides'
# groups, and each coupling femtofarad between twins counts twice.
LOWER_TRACKS = """gap outp gap outn gap pbias ibias inp sp da gatep gap w5 w5b vdd w4
    w4b w3 w3b w2 w2b w1 w1b w0 w0b gap gaten db sn inn""".split()
UPPER_TRACKS = """gaten db sn gap vdd w4 w4b w3 w3b w2 w2b w1 w1b w0 w0b gap gatep da sp
    ap an bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4""".split()
TRACKS = LOWER_TRACKS + [net + "^" for net in UPPER_TRACKS]
# Drain strips on the node carry li alone below their top cut, as the
# delay line's filtered pair does: met1 down a strip couples it to the
# sources beside it.
LIGHT = {"outp", "outn"}
JUMPER = 0.4        # met3 jumper width
JUMPER_PITCH = 0.9
WIDE = {"vdd": 0.6}
# Ports leave on the left (line taps) or the right (weights, bias)
LEFT  = ["inp", "inn"]
RIGHT = ["w5", "w4", "w3", "w2", "w1", "w0", "ibias"]

# Load legs in a column over the last tap, node heads at the buses, the
# legs of each side outside and inside
LOAD = ["sump", "sumn", "sumn", "sump"]
LOAD_SIZE  = (3, 14.3)      # w, l of each leg (spice/summer.sp)
LOAD_PITCH = 4.8

# Node buses in met4, x from the block's left edge, 2.6 um apart: the
# coupling between the two sides counts twice
PORT_X  = 0.4               # line-tap ports at the left edge
BUS_X   = {"sump": 1.8, "sumn": 4.8}
BUS     = 0.4
LEFT_IN = 6.6               # first device
RAIL_FROM = LEFT_IN - 1.0   # rails and substrate taps start clear of the buses
# Both sides' tracks start under the far bus, so each crosses the other once
NODE_SPAN = (min(BUS_X.values()), max(BUS_X.values()))

# ----------------------------------------------------------------------------
# Kit layers and rules
# ----------------------------------------------------------------------------
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
POLYRES, LI, MCON, MET1, VIA = (66, 13), (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, LVTN, NPC, RPM = (93, 44), (94, 20), (125, 44), (95, 20), (86, 20)
PINS = {MET2: ((69, 16), (69, 5)), MET3: ((70, 16), (70, 5)), MET4: ((71, 16), (71, 5))}

SD = 0.29           # source or drain strip between gates
GAP = 0.7           # between devices
WELL_GAP = 1.6      # n-well edge to an n device
RES_GAP = 1.5       # resistor's implant to its neighbours
STRIPE = 0.26       # met1 over contacts
RISER = 0.14        # met1 riser
RAIL = (-1.5, -0.35)  # vss rail over the substrate tap
BOTTOM = -1.6       # block edge
PITCH = 0.44        # track pitch
TRACK = 0.30        # track width
GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def shape(layer, x0, y0, x1, y1):
    return gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                           layer=layer[0], datatype=layer[1])


class Block:
    """One drawn block: shapes, risers to its tracks and its channel."""

    def __init__(self, name, tracks, channel):
        self.cell = gdstk.Cell(name)
        self.tracks = tracks
        self.channel = channel
        self.mirror = None  # y of the upper row's axis, while it is drawn
        self.risers = []    # (x, y, net, from_above)
        self.wells = []
        self.row_end = 0.0

    def box(self, layer, x0, y0, x1, y1):
        if self.mirror is not None:
            y0, y1 = self.mirror - y1, self.mirror - y0
        self.cell.add(shape(layer, x0, y0, x1, y1))

    def array(self, layer, x0, y0, x1, y1, size, space):
        """Cuts of one size centred in a box, as many as fit."""
        pitch = size + space
        nx = max(1, int((x1 - x0 + space) / pitch + 1e-6))
        ny = max(1, int((y1 - y0 + space) / pitch + 1e-6))
        sx = snap(x0 + (x1 - x0 - (nx * pitch - space)) / 2)
        sy = snap(y0 + (y1 - y0 - (ny * pitch - space)) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch,
                         sx + i * pitch + size, sy + j * pitch + size)
        return sx, sy, sx + nx * pitch - space, sy + ny * pitch - space

    def riser(self, x, y, net):
        if self.mirror is None:
            self.risers.append((x, y, net, False))
        else:
            self.risers.append((x, self.mirror - y, net + "^", True))

    def track_y(self, net):
        """Centre of a net's channel track; net^ is its upper zone's."""
        y = self.channel
        for name in self.tracks:
            w = WIDE.get(name, TRACK)
            if name == net:
                return y + w / 2
            y += w + PITCH - TRACK
        raise KeyError(net)

    def channel_top(self):
        return self.track_y(self.tracks[-1]) + TRACK / 2


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def contact_column(b, xc, y0, y1, net):
    """licon, li and mcon up a source or drain strip, and its met1."""
    cuts = b.array(LICON, xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06, 0.17, 0.17)
    # li at least 0.4 tall: a narrow finger's one cut leaves it under li's least area
    lo = min(cuts[1] - 0.08, (cuts[1] + cuts[3]) / 2 - 0.2)
    b.box(LI, xc - 0.085, lo, xc + 0.085, max(cuts[3] + 0.08, lo + 0.4))
    if net in LIGHT:
        b.box(MCON, xc - 0.085, cuts[3] - 0.17, xc + 0.085, cuts[3])
        b.box(MET1, xc - STRIPE / 2, cuts[3] - 0.23, xc + STRIPE / 2, cuts[3] + 0.06)
        b.riser(xc, cuts[3], net)
        return
    b.array(MCON, xc - 0.085, cuts[1], xc + 0.085, cuts[3], 0.17, 0.19)
    if net == "vss":
        b.box(MET1, xc - STRIPE / 2, RAIL[1] - 0.1, xc + STRIPE / 2, y1)
    else:
        b.box(MET1, xc - STRIPE / 2, min(y0, cuts[1] - 0.06), xc + STRIPE / 2,
              cuts[3] + 0.06)
        b.riser(xc, cuts[3], net)


def transistor(b, x0, kind, nets, wf, l, nf):
    drain, gate, source = nets.split()
    wf = snap(wf)
    width = nf * l + (nf + 1) * SD
    b.box(DIFF, x0, 0, x0 + width, wf)
    for k in range(nf + 1):
        xc = x0 + SD / 2 + k * (l + SD)
        contact_column(b, xc, 0, wf, source if k % 2 == 0 else drain)
    strap = wf + 0.15
    for k in range(nf):
        xg = x0 + SD + k * (l + SD)
        b.box(POLY, xg, -0.13, xg + l, strap + 0.17)
    hx, hy = x0 - 0.36, strap + 0.085
    b.box(POLY, hx - 0.165, strap, x0 + width - SD, strap + 0.17)
    b.box(POLY, hx - 0.165, hy - 0.165, hx + 0.165, hy + 0.165)
    b.box(LICON, hx - 0.085, hy - 0.085, hx + 0.085, hy + 0.085)
    b.box(NPC, hx - 0.185, hy - 0.185, hx + 0.185, hy + 0.185)
    b.box(LI, hx - 0.085, hy - 0.165, hx + 0.085, hy + 0.165)
    b.box(MCON, hx - 0.085, hy - 0.085, hx + 0.085, hy + 0.085)
    b.box(MET1, hx - STRIPE / 2, hy - 0.145, hx + STRIPE / 2, hy + 0.145)
    b.riser(hx, hy, gate)
    implant = PSDM if kind in ("p", "pl") else NSDM
    b.box(implant, x0 - 0.125, -0.125, x0 + width + 0.125, wf + 0.125)
    if kind in ("nl", "pl"):
        b.box(LVTN, x0 + SD - 0.18, -0.18, x0 + width - SD + 0.18, wf + 0.18)
    return x0 - 0.525, x0 + width


def resistor(b, x0, nets, w, l):
    """A horizontal res_high_po with its two heads, clear of the row."""
    x0 += RES_GAP - GAP
    span = resistor_body(b, x0, 0.9, w, l)
    for x, net in zip((x0 + 1.0, x0 + span - 1.0), nets.split()):
        b.riser(x, 0.9 + w - 0.2, net)
    return x0, x0 + span + RES_GAP - GAP


def resistor_body(b, x0, y0, w, l):
    """Poly, implants and the two heads' cuts; returns its length."""
    span = l + 4.16
    slots = max(1, int(0.5 + (w - 0.33) / 0.36))

    def rect(layer, a0, b0, a1, b1):
        b.box(layer, x0 + b0, y0 + a0, x0 + b1, y0 + a1)
    rect(POLY, 0, 0, w, span)
    rect(POLYRES, 0, 2.08, w, 2.08 + l)
    rect(RPM, -0.46, -0.2, w + 0.46, span + 0.2)
    rect(PSDM, -0.11, -0.11, w + 0.11, span + 0.11)
    rect(NPC, -0.095, -0.095, w + 0.095, span + 0.095)
    s0 = (w - (slots * 0.36 - 0.17)) / 2
    mcols = max(1, int((w - 0.06 + 0.19) / 0.36))
    m0 = (w - (mcols * 0.36 - 0.19)) / 2
    for head in (0.08, span - 2.08):
        for k in range(slots):
            rect(LICON, s0 + k * 0.36, head, s0 + k * 0.36 + 0.19, head + 2.0)
        rect(LI, 0, head - 0.08, w, head + 2.08)
        for k in range(mcols):
            for j in range(5):
                a = m0 + k * 0.36
                c = head + 0.12 + j * 0.36
                rect(MCON, a, c, a + 0.17, c + 0.17)
        rect(MET1, min(0, m0 - 0.045), head + 0.06,
             max(w, m0 + mcols * 0.36 - 0.19 + 0.045), head + 1.94)
    return span


def ntap(b, x0):
    b.box(TAP, x0, 0, x0 + 0.41, 2.0)
    xc = x0 + 0.205
    cuts = b.array(LICON, xc - 0.085, 0.12, xc + 0.085, 1.88, 0.17, 0.17)
    b.box(LI, xc - 0.085, cuts[1] - 0.08, xc + 0.085, cuts[3] + 0.08)
    b.array(MCON, xc - 0.085, cuts[1], xc + 0.085, cuts[3], 0.17, 0.19)
    b.box(MET1, xc - STRIPE / 2, 0.06, xc + STRIPE / 2, cuts[3] + 0.06)
    b.riser(xc, cuts[3], "vdd")
    b.box(NSDM, x0 - 0.125, -0.125, x0 + 0.535, 2.125)
    return x0, x0 + 0.41


def substrate(b, x0, x1):
    """Substrate tap and vss rail under the row, broken at the n-wells."""
    b.box(MET1, x0, RAIL[0], x1, RAIL[1])
    edges = [x0] + [e for left, right in b.wells for e in (left - 1.0, right + 1.0)]
    edges.append(x1)
    for a, c in zip(edges[::2], edges[1::2]):
        if c - a < 1.0:
            continue
        b.box(TAP, a + 0.3, -1.0, c - 0.3, -0.59)
        b.box(PSDM, a + 0.175, -1.125, c - 0.175, -0.465)
        cuts = b.array(LICON, a + 0.42, -0.88, c - 0.42, -0.71, 0.17, 0.17)
        b.box(LI, cuts[0] - 0.08, -0.88, cuts[2] + 0.08, -0.71)
        b.array(MCON, cuts[0], -0.88, cuts[2], -0.71, 0.17, 0.19)


def row_height(table, row):
    """Top of a row's tallest device, its gate contact included."""
    return snap(max(table[item][2] + 0.9 for item in row.split() if item in table))


def place_row(b, table, row, x, top):
    """Devices left to right, n-wells between 'well' marks, tap underneath."""
    well_from, last = None, x
    b.wells = []
    for item in row.split():
        if item == "well":
            if well_from is None:
                x += WELL_GAP - GAP
                well_from = x - 0.4
            else:
                b.box(NWELL, well_from, -0.3, last + 0.4, top - 0.2)
                b.wells.append((well_from, last + 0.4))
                well_from = None
                x = last + 0.4 + WELL_GAP
            continue
        if item == "ntap":
            left, right = ntap(b, x)
        elif table[item][0] == "r":
            kind, nets, w, l, fingers = table[item]
            left, right = resistor(b, x, nets, w, l)
        else:
            kind, nets, w, l, fingers = table[item]
            left, right = transistor(b, x + 0.525, kind, nets, w, l, fingers)
        last = right
        x = right + GAP
    return x


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
def channel(b, left, right, spans):
    """Risers end on their nets' tracks; tracks span their risers and ends."""
    found = dict(spans)
    claims = []
    for x, y0, net, above in b.risers:
        y = b.track_y(net)
        lo, hi = (y - 0.2, y0) if above else (y0, y + 0.2)
        b.cell.add(shape(MET1, x - RISER / 2, lo, x + RISER / 2, hi))
        claims.append((x - RISER / 2, lo, x + RISER / 2, hi, net))
        b.cell.add(shape(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075))
        b.cell.add(shape(MET1, x - STRIPE / 2, y - 0.16, x + STRIPE / 2, y + 0.16))
        claims.append((x - STRIPE / 2, y - 0.16, x + STRIPE / 2, y + 0.16, net))
        lo_x, hi_x = found.get(net, (x, x))
        found[net] = (min(lo_x, x), max(hi_x, x))
    for i, (x0, y0, x1, y1, net) in enumerate(claims):
        for u0, v0, u1, v1, net2 in claims[:i]:
            if net2 != net and x0 < u1 + 0.14 and u0 < x1 + 0.14 \
                    and y0 < v1 + 0.14 and v0 < y1 + 0.14:
                sys.exit(f"{b.cell.name}: {net} meets {net2} near x={x0:.2f}")
    taken = list(BUS_X.values())
    for net in [key for key in found if key + "^" in found]:
        upper = net + "^"
        lo_x = max(found[net][0], found[upper][0])
        hi_x = min(found[net][1], found[upper][1])
        x = jumper_place((lo_x + hi_x) / 2, taken)
        taken.append(x)
        y0, y1 = b.track_y(net), b.track_y(upper)
        b.cell.add(shape(MET3, x - JUMPER / 2, y0 - 0.2, x + JUMPER / 2, y1 + 0.2))
        for y in (y0, y1):
            b.cell.add(shape(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        for key in (net, upper):
            found[key] = (min(found[key][0], x), max(found[key][1], x))
    for net, (lo_x, hi_x) in found.items():
        y, h = b.track_y(net), WIDE.get(net, TRACK) / 2
        lo_x = left if net in LEFT else lo_x - 0.3
        hi_x = right if net in RIGHT + ["vdd"] else hi_x + 0.3
        b.cell.add(shape(MET2, lo_x, y - h, hi_x, y + h))


def jumper_place(x, taken):
    """The nearest place to x at a jumper's pitch from every other."""
    for step in range(400):
        for trial in (x + step * 0.05, x - step * 0.05):
            if trial > LEFT_IN and all(abs(trial - other) >= JUMPER_PITCH for other in taken):
                return snap(trial)
    sys.exit(f"no place for a jumper near x={x:.2f}")


def tap(size, width=None):
    """One tap: lower row, channel and the mirrored upper row."""
    table = devices(size)
    lower, upper = row_height(table, LOWER), row_height(table, UPPER)
    b = Block(KINDS[size], TRACKS, lower + 0.6)
    lower_end = place_row(b, table, LOWER, LEFT_IN, lower)
    substrate(b, RAIL_FROM, lower_end)
    b.mirror = b.channel_top() + 0.6 + upper
    b.wells = []
    upper_end = place_row(b, table, UPPER, LEFT_IN, upper)
    b.row_end = max(lower_end, upper_end)
    b.top = b.mirror - BOTTOM
    right = width if width else b.row_end + 0.5
    substrate(b, RAIL_FROM, right)
    b.mirror = None
    b.box(MET1, RAIL_FROM, RAIL[0], right, RAIL[1])
    b.rails = [sum(RAIL) / 2, b.top + BOTTOM - sum(RAIL) / 2]
    channel(b, 0, right, {net: NODE_SPAN for net in ("outp", "outn")})
    return b


def load_block():
    """The four load legs in a column, joined in met2 at their heads."""
    b = Block("summing_load", [], 0)
    w, l = LOAD_SIZE
    b.heads = []
    for k, node in enumerate(LOAD):
        y = k * (w + LOAD_PITCH)
        span = resistor_body(b, LEFT_IN, y, w, l)
        b.heads.append((LEFT_IN + 1.0, y + w / 2, node))
        right = LEFT_IN + span - 1.0
        b.box(VIA, right - 0.075, y + w / 2 - 0.075, right + 0.075, y + w / 2 + 0.075)
    b.box(MET2, right - 0.3, w / 2 - 0.3, right + 0.3, y + w / 2 + 0.3)
    b.vdd = (right, y + w / 2)
    b.top = y + w + 1.0 - BOTTOM
    b.rails = []
    return b


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
def label(top, layer, x, y, text):
    pin, note = PINS[layer]
    top.add(shape(pin, x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.add(gdstk.Label(text, (x, y), layer=note[0], texttype=note[1]))


def straps(top, stack, bases, width):
    """vdd and vss up the right side in met3, with cuts to each block."""
    y0, y1 = bases[0] + BOTTOM, bases[-1] + stack[-1].top
    for k, net in enumerate(("vss", "vdd")):
        x = width + 1.0 + 1.6 * k
        top.add(shape(MET3, x - 0.5, y0, x + 0.5, y1))
        for b, base in zip(stack, bases):
            if net == "vss":
                for rail in b.rails:
                    y = base + rail
                    top.add(shape(MET1, width - 0.5, y - 0.575, x + 0.5, y + 0.575))
                    top.add(shape(MET2, x - 0.4, y - 0.4, x + 0.4, y + 0.4))
                    for dx in (-0.25, 0.25):
                        top.add(shape(VIA, x + dx - 0.075, y - 0.075, x + dx + 0.075,
                                      y + 0.075))
                        top.add(shape(VIA2, x + dx - 0.1, y - 0.1, x + dx + 0.1,
                                      y + 0.1))
            else:
                if b.rails:
                    y, start = base + b.track_y("vdd"), width - 0.5
                else:
                    y, start = base + b.vdd[1], b.vdd[0] - 0.3
                top.add(shape(MET2, start, y - 0.3, x + 0.5, y + 0.3))
                for dx in (-0.25, 0.25):
                    top.add(shape(VIA2, x + dx - 0.1, y - 0.1, x + dx + 0.1, y + 0.1))
        label(top, MET3, x, y0 + 1.0, net)


def node_cut(top, x, y):
    """Cuts from a met2 track up to a met4 bus."""
    top.add(shape(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.add(shape(MET3, x - 0.2, y - 0.31, x + 0.2, y + 0.31))
    top.add(shape(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1))


def build():
    lib = gdstk.Library("crest_delay", unit=1e-6, precision=1e-9)
    width = max(tap(size).row_end for size in KINDS) + 0.5
    drawn = {size: tap(size, width) for size in KINDS}
    load = load_block()
    stack = [drawn[POSITIONS[k]] for k in sorted(POSITIONS)] + [load]

    top = gdstk.Cell("summing_node")
    bases, y = [], 0.0
    for b in stack:
        bases.append(snap(y - BOTTOM))
        top.add(gdstk.Reference(b.cell, (0, bases[-1])))
        y = bases[-1] + b.top
    for node, out in (("sump", "outp"), ("sumn", "outn")):
        x = BUS_X[node]
        ys = [base + b.track_y(out) for b, base in zip(stack[:-1], bases)]
        for hx, hy, net in load.heads:
            if net == node:
                hy += bases[-1]
                top.add(shape(VIA, hx - 0.075, hy - 0.075, hx + 0.075, hy + 0.075))
                top.add(shape(MET2, NODE_SPAN[0] - 0.3, hy - 0.15, hx + 0.3, hy + 0.15))
                ys.append(hy)
        top.add(shape(MET4, x - BUS / 2, min(ys) - 0.3, x + BUS / 2, max(ys) + 0.3))
        for y in ys:
            node_cut(top, x, y)
        label(top, MET4, x, ys[0], node)
    for k, base in enumerate(bases[:-1]):
        b = stack[k]
        for net, side in (("inp", "p"), ("inn", "n")):
            label(top, MET2, PORT_X, base + b.track_y(net), f"t{k}{side}")
        for net in RIGHT:
            name = f"bias{k}" if net == "ibias" else f"w{k}_{net[1]}"
            label(top, MET2, width - 0.3, base + b.track_y(net), name)
    straps(top, stack, bases, width)
    for b in {id(b): b for b in stack}.values():
        lib.add(b.cell)
    lib.add(top)
    return lib


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/summing_node.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    lib = build()
    lib.write_gds(out)
    (x0, y0), (x1, y1) = lib.top_level()[0].bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
