# ============================================================================
# delay_line.py    gdstk layout of the four-section delay line
# ============================================================================
import sys
from pathlib import Path

import gdstk

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# Each device is drawn as units of parallel fingers; w is the total width.
# kind n = nfet_01v8, nl = nfet_01v8_lvt, pl = pfet_01v8_lvt,
# r = res_high_po (segments in series), c = cap_mim_m3_1 (w = l).
#                kind   w       l       fingers units
SIZES = {
    "m1p":     ("n",    15,     0.15,   2,      2),
    "m1n":     ("n",    15,     0.15,   2,      2),
    "t1p":     ("n",    55.5,   1,      5,      2),
    "t1n":     ("n",    55.5,   1,      5,      2),
    "g1p":     ("n",    13,     0.3,    2,      2),
    "g1n":     ("n",    13,     0.3,    2,      2),
    "tg1":     ("n",    66.5,   1,      12,     1),
    "lp":      ("pl",   22,     0.5,    2,      2),
    "ln":      ("pl",   22,     0.5,    2,      2),
    "g2p":     ("nl",   44.5,   0.3,    4,      2),
    "g2n":     ("nl",   44.5,   0.3,    4,      2),
    "tg2":     ("n",    66.5,   1,      12,     1),
    "sb4":     ("nl",   89,     0.15,   15,     1),
    "sb3":     ("nl",   44.5,   0.15,   8,      1),
    "sb2":     ("nl",   22,     0.15,   4,      1),
    "sb1":     ("nl",   11,     0.15,   2,      1),
    "sb0":     ("nl",   5.55,   0.15,   1,      1),
    "oa":      ("nl",   10,     0.2,    2,      1),
    "ob":      ("nl",   20,     0.2,    2,      2),
    "oc":      ("nl",   20,     0.2,    2,      2),
    "od":      ("nl",   10,     0.2,    2,      1),
    "toa":     ("n",    177.5,  1,      30,     1),
    "tof":     ("n",    355,    1,      60,     1),
    "rs1":     ("r",    3.7,    7.5,    1,      1),
    "rfp":     ("r",    3.7,    7.5,    1,      1),
    "rfn":     ("r",    3.7,    7.5,    1,      1),
    "rlp":     ("r",    5.25,   4.34,   1,      1),
    "rln":     ("r",    5.25,   4.34,   1,      1),
    "rcp":     ("r",    0.35,   120,    1,      2),
    "rcn":     ("r",    0.35,   120,    1,      2),
    "cb4":     ("c",    11.7,   11.7,   1,      1),
    "cb3":     ("c",    8.3,    8.3,    1,      1),
    "cb2":     ("c",    5.85,   5.85,   1,      1),
    "cb1":     ("c",    4.15,   4.15,   1,      1),
    "cb0":     ("c",    2.92,   2.92,   1,      1),
    "dir":     ("n",    8,      1,      2,      1),
    "sap":     ("n",    22.2,   0.15,   2,      3),
    "san":     ("n",    22.2,   0.15,   2,      3),
    "sfp":     ("n",    7.4,    0.15,   2,      1),
    "sfn":     ("n",    7.4,    0.15,   2,      1),
    "st":      ("n",    32,     1,      6,      1),
    "pb":      ("pl",   8,      1,      2,      1),
    "pa":      ("pl",   24,     1,      2,      3),
    "hd":      ("pl",   370,    0.35,   31,     2),
}

# ----------------------------------------------------------------------------
# Connections
# ----------------------------------------------------------------------------
# Transistors drain gate source, resistors and capacitors their two ends
# (a capacitor's top plate first). Bodies are vss, or vdd in the n-well.
NETS = {
    "m1p": "filtern inp s1p",     "m1n": "filterp inn s1n",
    "t1p": "s1p ibcm vss",        "t1n": "s1n ibcm vss",
    "rs1": "s1p s1n",             "rfp": "ftop filterp",    "rfn": "ftop filtern",
    "g1p": "xp filterp sg1",      "g1n": "xn filtern sg1",  "tg1": "sg1 ibcm vss",
    "lp":  "xp xcm vdd",          "ln":  "xn xcm vdd",
    "rcp": "xp xcm",              "rcn": "xn xcm",
    "g2p": "filtern xp sg2",      "g2n": "filterp xn sg2",  "tg2": "sg2 ibcm vss",
    "cb4": "xp b4",               "cb3": "xp b3",           "cb2": "xp b2",
    "cb1": "xp b1",               "cb0": "xp b0",
    "sb4": "b4 dly4 xn",          "sb3": "b3 dly3 xn",      "sb2": "b2 dly2 xn",
    "sb1": "b1 dly1 xn",          "sb0": "b0 dly0 xn",
    "oa":  "outn inp sa",         "ob":  "outn filtern sf",
    "oc":  "outp filterp sf",     "od":  "outp inn sa",
    "toa": "sa ibcm vss",         "tof": "sf ibcm vss",
    "rlp": "vdd outp",            "rln": "vdd outn",
    "dir": "ibcm ibcm vss",
    "sfp": "nb filterp sc",       "sfn": "nb filtern sc",
    "sap": "level inp sc",        "san": "level inn sc",    "st":  "sc ibcm vss",
    "pb":  "nb nb vdd",           "pa":  "level nb vdd",    "hd":  "ftop level vdd",
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Blocks stack upwards: head, four cells, tail. Rows list transistor units
# left to right, as name.unit, with "ntap" and "well" (an n-well edge); the
# substrate tap runs under each row. Pairs are common-centroid (ABBA) or
# mirrored about their centre.
CELL_ROW = """t1p.0 t1n.0 t1n.1 t1p.1 oa.0 od.0 m1p.0 m1n.0 m1n.1 m1p.1 ob.0 oc.0
    oc.1 ob.1 g1p.0 g1n.0 g1n.1 g1p.1 g2p.0
    g2n.0 g2n.1 g2p.1 sb4.0 sb3.0 sb2.0 sb1.0 sb0.0 well ntap lp.0 ln.0 ln.1
    lp.1 ntap well tg1.0 tg2.0 toa.0 tof.0"""
HEAD_ROW = "dir.0 sfp.0 sfn.0"
TAIL_ROW = """sap.0 san.0 san.1 sap.1 sap.2 san.2 st.0 well ntap pa.0 pa.1 pb.0 pa.2 ntap
    hd.0 ntap hd.1 ntap well"""
# Resistors lie above the channel, left to right, and the level-sense pair
# in lanes above them, from their right
RESISTORS = "rs1 rlp rln rfp rfn".split()
# MIM capacitors sit over the lanes, left to right from this far past the
# lanes' risers
CAPS = "cb4 cb3 cb2 cb1 cb0".split()
CAPS_AFTER = 2.2
CAP_SPACE = 1.6

# Channel tracks from the bottom. The nets that set the delay take the
# shortest risers, the filtered pair first, and a quiet net lies between
# the two halves of each pair. An empty track ("gap") on each side of a
# filtered track: every femtofarad there widens the spread of the sections.
TRACKS = """filterp gap sg1 gap filtern gap sg2 xp xcm xn b4 b3 b2 b1 b0 s1p sa
    s1n inp ibcm inn outp sf outn ftop dly0 dly1 dly2 dly3 dly4 vdd sc
    nb level""".split()
WIDE = {"vdd": 1.5}
# Drain strips of the filtered pair carry li alone below their top cut: met1
# down the strip added about 2 fF a node against the sources beside it.
LIGHT = {"filterp", "filtern"}
# Buses leave every block on its right and run up in met3 straps
STRAPS = "vss vdd ibias ibcm ftop dly0 dly1 dly2 dly3 dly4 sc nb".split()
# In and out links of a cell, p and n; cell 1's filtered pair runs down
# to the head just right of these units
LINKS = (0.5, 2.0)
FILTER_LINKS = (("m1p.1", "filterp"), ("ob.0", "filtern"))
HEAD_BEFORE = 4.0

# ----------------------------------------------------------------------------
# Kit layers and rules
# ----------------------------------------------------------------------------
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
POLYRES, LI, MCON, MET1, VIA = (66, 13), (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, LVTN, NPC, RPM = ((89, 44), (93, 44), (94, 20), (125, 44),
                                    (95, 20), (86, 20))
PIN, TEXT = (70, 16), (70, 5)

SD = 0.29           # source or drain strip between gates
GAP = 0.7           # between units
WELL_GAP = 1.6      # n-well edge to an n unit
STRIPE = 0.26       # met1 over contacts and cuts
RISER = 0.14        # met1 riser above the row
RAIL = (-1.5, -0.35)  # vss rail over the substrate tap
BOTTOM = -1.6       # block edge
ROW_TOP = 6.6       # top of the row
CHANNEL = 7.2       # first track
PITCH = 0.44        # track pitch
TRACK = 0.30        # track width
RISER3 = 0.4        # met3 riser
LANE = 1.2          # level-sense resistor pitch
GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def shape(layer, x0, y0, x1, y1):
    return gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                           layer=layer[0], datatype=layer[1])


def track_y(net):
    """Centre of a net's channel track."""
    y = CHANNEL
    for name in TRACKS:
        w = WIDE.get(name, TRACK)
        if name == net:
            return y + w / 2
        y += w + PITCH - TRACK
    raise KeyError(net)


CHANNEL_TOP = track_y(TRACKS[-1]) + TRACK / 2
RES_Y = CHANNEL_TOP + 1.2
LANE_Y = RES_Y + max(SIZES[r][1] for r in RESISTORS) + 1.8


class Block:
    """One drawn cell: shapes, risers to its tracks, and the units' places."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.risers = []    # (x, y, net, layer, from_above)
        self.claims = []    # (layer, x0, y0, x1, y1, net)
        self.places = {}    # unit: (left, right)
        self.wells = []     # (left, right)
        self.spans = {}     # net: (left, right) of its track
        self.row_end = 0.0
        self.top = CHANNEL_TOP + 0.8

    def box(self, layer, x0, y0, x1, y1):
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

    def riser(self, x, y, net, layer=MET1, above=False):
        self.risers.append((x, y, net, layer, above))

    def claim(self, layer, x0, y0, x1, y1, net):
        self.claims.append((layer, x0, y0, x1, y1, net))


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def contact_column(b, xc, y0, y1, net):
    """licon, li and mcon up a source or drain strip, and its met1."""
    cuts = b.array(LICON, xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06, 0.17, 0.17)
    b.box(LI, xc - 0.085, cuts[1] - 0.08, xc + 0.085, cuts[3] + 0.08)
    if net in LIGHT:
        # li alone down the strip, met1 from its top cut
        b.box(MCON, xc - 0.085, cuts[3] - 0.17, xc + 0.085, cuts[3])
        b.box(MET1, xc - STRIPE / 2, cuts[3] - 0.23, xc + STRIPE / 2, cuts[3] + 0.06)
        b.riser(xc, cuts[3], net)
        return
    b.array(MCON, xc - 0.085, cuts[1], xc + 0.085, cuts[3], 0.17, 0.19)
    if net == "vss":
        b.box(MET1, xc - STRIPE / 2, RAIL[1] - 0.1, xc + STRIPE / 2, y1)
    else:
        b.box(MET1, xc - STRIPE / 2, y0, xc + STRIPE / 2, cuts[3] + 0.06)
        b.riser(xc, cuts[3], net)


def transistor(b, x0, name):
    kind, w, l, nf, units = SIZES[name]
    drain, gate, source = NETS[name].split()
    wf = snap(w / (nf * units))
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
    implant = PSDM if kind == "pl" else NSDM
    b.box(implant, x0 - 0.125, -0.125, x0 + width + 0.125, wf + 0.125)
    if kind in ("nl", "pl"):
        b.box(LVTN, x0 + SD - 0.18, -0.18, x0 + width - SD + 0.18, wf + 0.18)
    return x0 - 0.525, x0 + width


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


def resistor_body(b, x0, y0, w, l, implant=True):
    """A horizontal res_high_po with its two heads; returns its length."""
    span = l + 4.16
    slots = max(1, int(0.5 + (w - 0.33) / 0.36))

    def rect(layer, a0, b0, a1, b1):
        b.box(layer, x0 + b0, y0 + a0, x0 + b1, y0 + a1)
    rect(POLY, 0, 0, w, span)
    rect(POLYRES, 0, 2.08, w, 2.08 + l)
    if implant:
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


def head_down(b, x, y, net):
    """Cuts from a resistor head to a met3 riser down to the channel."""
    b.box(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    b.box(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    b.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    b.box(MET3, x - RISER3 / 2, y - 0.2, x + RISER3 / 2, y + 0.2)
    b.riser(x, y + 0.2, net, MET3, above=True)


def resistors(b, x):
    """Short resistors in a row above the channel."""
    for name in RESISTORS:
        kind, w, l, nf, units = SIZES[name]
        low, high = NETS[name].split()
        span = resistor_body(b, x, RES_Y, w, l)
        yc = RES_Y + w / 2
        head_down(b, x + 1.0, yc, low)
        head_down(b, x + span - 1.0, yc, high)
        x += span + 1.4
    return x


def lanes(b, x0):
    """Level-sense resistors: two series segments each, staggered."""
    for k, name in enumerate(("rcp", "rcn")):
        kind, w, l, nf, units = SIZES[name]
        end, common = NETS[name].split()
        seg = l / units
        ys = [LANE_Y + (2 * k + i) * LANE for i in (0, 1)]
        xs = [x0 - (2 * k + i) * 0.8 for i in (0, 1)]
        for yy, xx, net in zip(ys, xs, (end, common)):
            span = resistor_body(b, xx, yy, w, seg, implant=False)
            head_down(b, xx + 1.0, yy + w / 2, net)
        right = min(xs) + span
        b.box(LI, right - 1.2, ys[0], right - 0.4, ys[1] + w)
    b.box(RPM, x0 - 3 * 0.8 - 0.2, LANE_Y - 0.46, x0 + span + 0.2,
          LANE_Y + 3 * LANE + w + 0.46)
    b.top = LANE_Y + 3 * LANE + 0.35 + 1.0
    return x0 + 1.0


def capacitor(b, x0, y0, name):
    """MIM square; both plates run down to the channel, in met3 and met4."""
    kind, w, l, nf, units = SIZES[name]
    top, bottom = NETS[name].split()
    b.box(CAPM, x0, y0, x0 + w, y0 + l)
    b.box(MET3, x0 - 0.14, y0 - 0.14, x0 + w + 0.14, y0 + l + 0.14)
    b.array(VIA3, x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3, 0.2, 0.2)
    b.box(MET4, x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    b.riser(x0 + 0.6, y0, bottom, MET3, above=True)
    b.riser(x0 + w - 0.8, y0 + 0.5, top, MET4, above=True)


def place_row(b, row, x=2.4):
    """Units left to right, n-wells between 'well' marks, tap underneath."""
    well_from, last = None, x
    for item in row.split():
        if item == "well":
            if well_from is None:
                x += WELL_GAP - GAP
                well_from = x - 0.4
            else:
                b.box(NWELL, well_from, -0.3, last + 0.4, ROW_TOP - 0.2)
                b.wells.append((well_from, last + 0.4))
                well_from = None
                x = last + 0.4 + WELL_GAP
            continue
        if item == "ntap":
            left, right = ntap(b, x)
        else:
            left, right = transistor(b, x + 0.525, item.split(".")[0])
        b.places[item] = (left, right)
        last = right
        x = right + GAP
    b.row_end = x


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
def via_stack(b, x, y, upper):
    """Cuts from a met2 track at (x, y) up to met1, met3 or met4."""
    if upper == MET1:
        b.box(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        b.box(MET1, x - STRIPE / 2, y - 0.16, x + STRIPE / 2, y + 0.16)
        return
    b.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    b.box(MET3, x - 0.2, y - 0.31, x + 0.2, y + 0.31)
    if upper == MET4:
        b.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def channel(b, width, spans=None):
    """Risers end on their nets' tracks; tracks span their risers."""
    found = {}
    for x, y0, net, layer, above in b.risers:
        y = track_y(net)
        lo, hi = (y - 0.2, y0) if above else (y0, y + 0.2)
        half = RISER / 2 if layer == MET1 else RISER3 / 2 + 0.05 * (layer == MET4)
        b.box(layer, x - half, lo, x + half, hi)
        b.claim(layer, x - half, lo, x + half, hi, net)
        if layer == MET4:
            b.claim(MET3, x - 0.2, y - 0.31, x + 0.2, y + 0.31, net)
        via_stack(b, x, y, layer)
        left, right = found.get(net, (x, x))
        found[net] = (min(left, x), max(right, x))
    for net, (left, right) in (spans or {}).items():
        left0, right0 = found.get(net, (left, right))
        found[net] = (min(left, left0), max(right, right0))
    for net, (left, right) in found.items():
        if net in STRAPS:
            right = strap_places(width)[1]
        y, h = track_y(net), WIDE.get(net, TRACK) / 2
        b.box(MET2, left - 0.5, y - h, right + 0.5, y + h)
        b.spans[net] = (left, right)
    b.box(MET1, 0, RAIL[0], strap_places(width)[1] + 0.5, RAIL[1])
    substrate(b, 0, b.row_end)
    check(b)


def check(b):
    """Stop on two nets' wires that meet on one layer."""
    space = {MET1: 0.14, MET3: 0.3, MET4: 0.3}
    for i, (layer, x0, y0, x1, y1, net) in enumerate(b.claims):
        for layer2, u0, v0, u1, v1, net2 in b.claims[:i]:
            s = space[layer]
            if layer2 == layer and net2 != net and x0 < u1 + s and u0 < x1 + s \
                    and y0 < v1 + s and v0 < y1 + s:
                sys.exit(f"{b.cell.name}: {net} meets {net2} near "
                         f"x={x0:.2f} y={y0:.2f} on {layer}")


def link(b, x, net, up):
    """A met3 link from the block's lower or upper edge to a track."""
    y = track_y(net)
    lo, hi = (y - 0.2, b.top) if up else (BOTTOM, y + 0.2)
    b.box(MET3, x - RISER3 / 2, lo, x + RISER3 / 2, hi)
    b.claim(MET3, x - RISER3 / 2, lo, x + RISER3 / 2, hi, net)
    via_stack(b, x, y, MET3)


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
def delay_cell():
    b = Block("delay_cell")
    place_row(b, CELL_ROW)
    x = lanes(b, resistors(b, 2.4) + 3.0) + CAPS_AFTER
    for name in CAPS:
        capacitor(b, x, CHANNEL_TOP + 1.5, name)
        x += SIZES[name][1] + CAP_SPACE
    for x, inp, out in zip(LINKS, ("inp", "inn"), ("outp", "outn")):
        link(b, x, inp, up=False)
        link(b, x, out, up=True)
    return b


def filter_links(cell):
    """Where cell 1's filtered pair runs down to the loop in the head."""
    return [(cell.places[unit][1] + 0.35, net) for unit, net in FILTER_LINKS]


def head(x):
    """Bias diode and the loop's filtered-level pair, under cell 1."""
    b = Block("line_head")
    place_row(b, HEAD_ROW, x)
    for x, out in zip(LINKS, ("outp", "outn")):
        link(b, x, out, up=True)
    return b


def tail():
    """The loop's tap-4 half, its mirror and the header, over cell 4."""
    b = Block("line_tail")
    place_row(b, TAIL_ROW)
    for x, inp in zip(LINKS, ("inp", "inn")):
        link(b, x, inp, up=False)
    return b


def label(top, x, y, text):
    """A port on met3, in the top cell."""
    top.add(shape(PIN, x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.add(gdstk.Label(text, (x, y), layer=TEXT[0], texttype=TEXT[1]))


def strap_places(width):
    """Centre and half width of each strap, and the right edge of them all."""
    places, x = {}, width + 0.3
    for net in STRAPS:
        half = 0.5 if net in ("vss", "vdd") else 0.25
        places[net] = (x + half, half)
        x += 2 * half + 0.3
    return places, x


def straps(top, stack, bases, width):
    """Met3 straps up the right side, one a bus, with cuts to each block."""
    y0, y1 = bases[0] + BOTTOM, bases[-1] + stack[-1].top
    for net, (x, half) in strap_places(width)[0].items():
        top.add(shape(MET3, x - half, y0, x + half, y1))
        for b, base in zip(stack, bases):
            if net == "vss":
                y = base + sum(RAIL) / 2
                top.add(shape(MET2, x - 0.4, y - 0.4, x + 0.4, y + 0.4))
                for dx in (-0.25, 0.25):
                    top.add(shape(VIA, x + dx - 0.075, y - 0.075, x + dx + 0.075,
                                  y + 0.075))
                    top.add(shape(VIA2, x + dx - 0.1, y - 0.1, x + dx + 0.1,
                                  y + 0.1))
            elif net in b.spans:
                y = base + track_y(net)
                top.add(shape(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        label(top, x, bases[0] + 1.0, net)


def build(cells=4):
    lib = gdstk.Library("crest_delay", unit=1e-6, precision=1e-9)
    cell = delay_cell()
    down = filter_links(cell)
    # Keep the head's filtered tracks short: its pair sits under the links
    first, last = head(min(x for x, net in down) - HEAD_BEFORE), tail()
    width = max(b.row_end for b in (cell, first, last)) + 0.5
    ends = {net: (x, x) for x, net in down}
    ends.update({net: (x, x) for x, net in zip(LINKS * 2, "inp inn outp outn".split())})
    channel(cell, width, ends)
    # Taps see equal wire: the head carries a cell's output track and the
    # tail a cell's input track.
    spans = {net: cell.spans[net] for net in ("outp", "outn")}
    spans.update({net: (x, x) for x, net in down})
    channel(first, width, spans)
    channel(last, width, {net: cell.spans[net] for net in ("inp", "inn")})

    top = gdstk.Cell("delay_line")
    stack, bases, y = [first] + [cell] * cells + [last], [], 0.0
    for b in stack:
        bases.append(y - BOTTOM)
        top.add(gdstk.Reference(b.cell, (0, bases[-1])))
        y = bases[-1] + b.top
    for x, text in zip(LINKS, ("inp", "inn")):
        label(top, x, bases[1] + 0.5, text)
    for k in range(1, cells + 1):
        for x, text in zip(LINKS, (f"t{k}p", f"t{k}n")):
            label(top, x, bases[k] + stack[k].top - 0.6, text)
    for x, net in down:
        y0, y1 = bases[0] + track_y(net) - 0.2, bases[1] + track_y(net) + 0.2
        top.add(shape(MET3, x - RISER3 / 2, y0, x + RISER3 / 2, y1))
        for y in (y0 + 0.2, y1 - 0.2):
            top.add(shape(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    straps(top, stack, bases, width)
    for b in (first, cell, last):
        lib.add(b.cell)
    lib.add(top)
    return lib


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/delay_line.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    lib = build()
    lib.write_gds(out)
    (x0, y0), (x1, y1) = lib.top_level()[0].bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
