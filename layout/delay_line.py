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
    "m1p":     ("n",    12,     0.15,   2,      2),
    "m1n":     ("n",    12,     0.15,   2,      2),
    "t1p":     ("n",    12,     0.5,    2,      2),
    "t1n":     ("n",    12,     0.5,    2,      2),
    "blp":     ("n",    8,      0.5,    2,      2),
    "bln":     ("n",    8,      0.5,    2,      2),
    "g1p":     ("n",    7,      0.3,    2,      2),
    "g1n":     ("n",    7,      0.3,    2,      2),
    "tg1":     ("n",    18,     0.5,    4,      1),
    "lp":      ("pl",   12,     0.5,    2,      2),
    "ln":      ("pl",   12,     0.5,    2,      2),
    "g2p":     ("nl",   12,     0.3,    2,      2),
    "g2n":     ("nl",   12,     0.3,    2,      2),
    "tg2":     ("n",    18,     0.5,    4,      1),
    "sb4":     ("nl",   16,     0.15,   4,      1),
    "sb3":     ("nl",   8,      0.15,   2,      1),
    "vb2":     ("pl",   6,      1,      2,      1),
    "vb1":     ("pl",   3,      1,      1,      1),
    "vb0":     ("pl",   1.5,    1,      1,      1),
    "oa":      ("nl",   6,      0.15,   2,      1),
    "ob":      ("nl",   12,     0.15,   2,      2),
    "oc":      ("nl",   12,     0.15,   2,      2),
    "od":      ("nl",   6,      0.15,   2,      1),
    "to":      ("n",    144,    1,      18,     1),
    "rs1":     ("r",    1,      5.0,    1,      1),
    "rfp":     ("r",    1,      4.5,    1,      1),
    "rfn":     ("r",    1,      4.5,    1,      1),
    "rlp":     ("r",    2.85,   4.15,   1,      1),
    "rln":     ("r",    2.85,   4.15,   1,      1),
    "rcp":     ("r",    0.35,   120,    1,      2),
    "rcn":     ("r",    0.35,   120,    1,      2),
    "cx":      ("c",    6.8,    6.8,    1,      1),
    "cb4":     ("c",    7.1,    7.1,    1,      1),
    "cb3":     ("c",    5.02,   5.02,   1,      1),
    "dgm":     ("n",    4,      0.5,    2,      1),
    "dir":     ("n",    4,      1,      2,      1),
    "sap":     ("n",    4,      0.15,   2,      1),
    "san":     ("n",    4,      0.15,   2,      1),
    "sfp":     ("n",    4,      0.15,   2,      1),
    "sfn":     ("n",    4,      0.15,   2,      1),
    "st":      ("n",    16,     0.5,    4,      1),
    "pb":      ("pl",   8,      1,      2,      1),
    "pa":      ("pl",   8,      1,      2,      1),
    "dop":     ("nl",   6,      0.15,   2,      1),
    "don":     ("nl",   6,      0.15,   2,      1),
    "dto":     ("n",    48,     1,      6,      1),
}

# ----------------------------------------------------------------------------
# Connections
# ----------------------------------------------------------------------------
# Transistors drain gate source, resistors and capacitors their two ends
# (a capacitor's top plate first). Bodies are vss, or vdd in the n-well.
NETS = {
    "m1p": "filtern inp s1p",     "m1n": "filterp inn s1n",
    "t1p": "s1p ibias vss",       "t1n": "s1n ibias vss",
    "rs1": "s1p s1n",             "rfp": "vdd filterp",     "rfn": "vdd filtern",
    "blp": "filterp bleed vss",   "bln": "filtern bleed vss",
    "g1p": "xp filterp sg1",      "g1n": "xn filtern sg1",  "tg1": "sg1 ibias vss",
    "lp":  "xp xcm vdd",          "ln":  "xn xcm vdd",
    "rcp": "xp xcm",              "rcn": "xn xcm",
    "g2p": "filtern xp sg2",      "g2n": "filterp xn sg2",  "tg2": "sg2 ibias vss",
    "cx":  "xp xn",               "cb4": "xp b4",           "cb3": "xp b3",
    "sb4": "b4 dly4 xn",          "sb3": "b3 dly3 xn",
    "vb2": "dly2 xp dly2",        "vb1": "dly1 xn dly1",    "vb0": "dly0 xp dly0",
    "oa":  "outn inp so",         "ob":  "outn filtern so",
    "oc":  "outp filterp so",     "od":  "outp inn so",     "to":  "so ibcm vss",
    "rlp": "vdd outp",            "rln": "vdd outn",
    "dgm": "ibias ibias vss",     "dir": "ibcm ibcm vss",
    "sfp": "nb filterp sc",       "sfn": "nb filtern sc",
    "sap": "bleed inp sc",        "san": "bleed inn sc",    "st":  "sc ibias vss",
    "pb":  "nb nb vdd",           "pa":  "bleed nb vdd",
    "dop": "vdd inp so",          "don": "vdd inn so",      "dto": "so ibcm vss",
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Rows list units left to right: name.unit, "ptap", "ntap", "well" (n-well
# edge). Pairs are common-centroid (ABBA) or mirrored about their centre.
CELL_ROW = """ptap m1p.0 m1n.0 m1n.1 m1p.1 ptap oa.0 ob.0 oc.0 oc.1 ob.1 od.0
    ptap t1p.0 t1n.0 t1n.1 t1p.1 rlp rln rs1 ptap blp.0 bln.0 bln.1 blp.1
    rfp rfn ptap g1p.0 g1n.0 g1n.1 g1p.1 tg1.0 ptap g2p.0 g2n.0 g2n.1 g2p.1
    tg2.0 ptap sb4.0 sb3.0 well ntap lp.0 ln.0 ln.1 lp.1 ntap vb2.0 vb1.0
    vb0.0 ntap well ptap to.0 ptap"""
HEAD_ROW = "ptap dgm.0 dir.0 ptap sfp.0 sfn.0 ptap"
TAIL_ROW = """ptap sap.0 dop.0 don.0 san.0 ptap st.0 ptap dto.0 ptap well ntap
    pb.0 pa.0 ntap well"""
# MIM capacitors sit over the transistor row, at these left edges
CAPS_AT = {"cx": 50.0, "cb4": 59.0, "cb3": 68.5}
# Level-sense resistors lie in lanes above the channel, from this x
LANES_AT = 6.0

# Channel tracks from the bottom; the first ones run through every block
BUSES = "vss vdd ibias ibcm bleed dly0 dly1 dly2 dly3 dly4 sc nb".split()
LOCALS = """inp inn outp outn filterp filtern s1p s1n sg1 sg2 so b4 b3 xp xn
    xcm""".split()
TRACKS = BUSES + LOCALS
WIDE = {"vss": 2.0, "vdd": 2.0}

# ----------------------------------------------------------------------------
# Kit layers and rules
# ----------------------------------------------------------------------------
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
POLYRES, LI, MCON, MET1, VIA = (66, 13), (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, LVTN, NPC, RPM = ((89, 44), (93, 44), (94, 20), (125, 44),
                                    (95, 20), (86, 20))
TEXT = {MET1: (68, 5), MET2: (69, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16)}

SD = 0.29           # source or drain strip between gates
GAP = 0.7           # between units
WELL_GAP = 1.6      # n-well edge to an n unit
STRIPE = 0.26       # met1 riser
ROW_TOP = 9.4       # risers start here
CHANNEL = 10.6      # first track
PITCH = 0.44        # track pitch
TRACK = 0.30        # track width
LANE = 1.2          # level-sense resistor pitch
GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Block:
    """One drawn cell: shapes, risers to tracks and track spans."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.risers = []    # (x, y, net, layer, from_above)
        self.claims = []    # (layer, x0, y0, x1, y1, net)
        self.width = 0.0

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def array(self, layer, x0, y0, x1, y1, size, space, margin_x, margin_y):
        """Cuts of one size centred in a box, as many as fit."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - 2 * margin_x + space) / pitch + 1e-6))
        ny = max(1, int((y1 - y0 - 2 * margin_y + space) / pitch + 1e-6))
        sx = x0 + (x1 - x0 - (nx * pitch - space)) / 2
        sy = y0 + (y1 - y0 - (ny * pitch - space)) / 2
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch,
                         sx + i * pitch + size, sy + j * pitch + size)
        return sx, sy, sx + nx * pitch - space, sy + ny * pitch - space

    def riser(self, x, y, net, layer=MET1, above=False):
        self.risers.append((x, y, net, layer, above))

    def claim(self, layer, x0, y0, x1, y1, net):
        self.claims.append((layer, x0, y0, x1, y1, net))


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


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def contact_column(b, xc, y0, y1, net):
    """licon, li and mcon up a source or drain strip, and its met1 riser."""
    cuts = b.array(LICON, xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06,
                   0.17, 0.17, 0, 0)
    b.box(LI, xc - 0.085, cuts[1] - 0.08, xc + 0.085, cuts[3] + 0.08)
    b.array(MCON, xc - 0.085, cuts[1], xc + 0.085, cuts[3], 0.17, 0.19, 0, 0)
    b.box(MET1, xc - STRIPE / 2, y0, xc + STRIPE / 2, ROW_TOP)
    b.riser(xc, ROW_TOP, net)


def transistor(b, x0, name, unit):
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
    b.box(MET1, hx - STRIPE / 2, hy - 0.145, hx + STRIPE / 2, ROW_TOP)
    b.riser(hx, ROW_TOP, gate)
    implant = PSDM if kind == "pl" else NSDM
    b.box(implant, x0 - 0.125, -0.125, x0 + width + 0.125, wf + 0.125)
    if kind in ("nl", "pl"):
        b.box(LVTN, x0 + SD - 0.18, -0.18, x0 + width - SD + 0.18, wf + 0.18)
    return x0 - 0.525, x0 + width


def tap(b, x0, kind):
    net = "vss" if kind == "ptap" else "vdd"
    b.box(TAP, x0, 0, x0 + 0.41, 2.0)
    xc = x0 + 0.205
    cuts = b.array(LICON, xc - 0.085, 0.12, xc + 0.085, 1.88, 0.17, 0.17, 0, 0)
    b.box(LI, xc - 0.085, cuts[1] - 0.08, xc + 0.085, cuts[3] + 0.08)
    b.array(MCON, xc - 0.085, cuts[1], xc + 0.085, cuts[3], 0.17, 0.19, 0, 0)
    b.box(MET1, xc - STRIPE / 2, 0.06, xc + STRIPE / 2, ROW_TOP)
    b.riser(xc, ROW_TOP, net)
    implant = PSDM if kind == "ptap" else NSDM
    b.box(implant, x0 - 0.125, -0.125, x0 + 0.535, 2.125)
    return x0, x0 + 0.41


def resistor_body(b, x0, y0, w, l, vertical=True):
    """A res_high_po body with its two heads; returns the head centres."""
    span = l + 4.16
    slots = max(1, int(0.5 + (w - 0.33) / 0.36))
    def rect(layer, a0, b0, a1, b1):
        if vertical:
            b.box(layer, x0 + a0, y0 + b0, x0 + a1, y0 + b1)
        else:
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


def resistor(b, x0, name):
    kind, w, l, nf, units = SIZES[name]
    low, high = NETS[name].split()
    span = resistor_body(b, x0, 0, w, l)
    xc = x0 + w / 2
    b.box(MET1, xc - STRIPE / 2, span - 2.0, xc + STRIPE / 2, ROW_TOP)
    b.riser(xc, ROW_TOP, high)
    xs = x0 + w + 0.35
    b.box(MET1, x0, 0.14, xs + STRIPE / 2, 0.6)
    b.box(MET1, xs - STRIPE / 2, 0.14, xs + STRIPE / 2, ROW_TOP)
    b.riser(xs, ROW_TOP, low)
    return x0 - 0.46, xs + STRIPE / 2


def place_row(b, row, x=0.6):
    """Units left to right; n-well boxes between 'well' marks."""
    well_from, last = None, None
    for item in row.split():
        if item == "well":
            if well_from is None:
                x += WELL_GAP - GAP
                well_from = x - 0.4
            else:
                b.box(NWELL, well_from, -0.6, last + 0.4, ROW_TOP - 0.4)
                well_from = None
                x = last + 0.4 + WELL_GAP
            continue
        if item in ("ptap", "ntap"):
            left, right = tap(b, x, item)
        elif SIZES[item.split(".")[0]][0] == "r":
            left, right = resistor(b, x + 0.6, item)
            right += 0.5
        else:
            name, unit = item.split(".")
            left, right = transistor(b, x + 0.525, name, int(unit))
        last = right
        x = right + GAP
    return x


def capacitor(b, x0, y0, name):
    """MIM square; bottom plate up in met3, top plate up in met4."""
    kind, w, l, nf, units = SIZES[name]
    top, bottom = NETS[name].split()
    b.box(CAPM, x0, y0, x0 + w, y0 + l)
    b.box(MET3, x0 - 0.14, y0 - 0.14, x0 + w + 0.14, y0 + l + 0.14)
    b.array(VIA3, x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3, 0.2, 0.2, 0, 0)
    b.box(MET4, x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    xb = x0 + 0.6
    b.box(MET3, xb - 0.5, y0 + l, xb + 0.5, track_y(bottom) + 0.5)
    b.riser(xb, y0 + l, bottom, MET3)
    xt = x0 + w - 0.8
    b.box(MET4, xt - 0.5, y0 + l - 0.5, xt + 0.5, track_y(top) + 0.5)
    b.riser(xt, y0 + l, top, MET4)


def lanes(b, x0):
    """Level-sense resistors: two series segments each, above the channel."""
    y = CHANNEL_TOP + 1.2
    for k, name in enumerate(("rcp", "rcn")):
        kind, w, l, nf, units = SIZES[name]
        end, common = NETS[name].split()
        seg = l / units
        ys = [y + (2 * k) * LANE, y + (2 * k + 1) * LANE]
        xs = [x0 - (2 * k) * 0.8, x0 - (2 * k + 1) * 0.8]
        for yy, xx in zip(ys, xs):
            resistor_body(b, xx, yy, w, seg, vertical=False)
        right = [xx + seg + 4.16 for xx in xs]
        b.box(LI, min(right) - 1.2, ys[0], min(right) - 0.4, ys[1] + w)
        for yy, xx, net in zip(ys, xs, (end, common)):
            b.riser(xx + 0.2 + STRIPE / 2, yy + w, net, MET1, above=True)
    return y + 4 * LANE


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
    b.box(MET3, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    if upper == MET4:
        b.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def channel(b, width, left=(), right=()):
    """Risers end on their nets' tracks; tracks span their risers."""
    spans = {}
    for x, y0, net, layer, above in b.risers:
        y = track_y(net)
        if layer == MET1:
            lo, hi = (y - 0.16, y0) if above else (y0, y + 0.16)
            b.box(MET1, x - STRIPE / 2, lo, x + STRIPE / 2, hi)
            b.claim(MET1, x - STRIPE / 2, lo, x + STRIPE / 2, hi, net)
        else:
            b.claim(layer, x - 0.5, y0, x + 0.5, y + 0.5, net)
            b.claim(MET3, x - 0.5, y - 0.5, x + 0.5, y + 0.5, net)
        via_stack(b, x, y, layer)
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    for net in TRACKS:
        if net in BUSES:
            spans[net] = (0, width)
        if net not in spans:
            continue
        lo, hi = spans[net]
        lo = 0 if net in left else lo - 0.5
        hi = width if net in right else hi + 0.5
        y, h = track_y(net), WIDE.get(net, TRACK) / 2
        b.box(MET2, lo, y - h, hi, y + h)
    check(b)


def check(b):
    """Stop on two nets' risers that meet on one layer."""
    space = {MET1: 0.14, MET3: 0.3, MET4: 0.3}
    for i, (layer, x0, y0, x1, y1, net) in enumerate(b.claims):
        for layer2, u0, v0, u1, v1, net2 in b.claims[:i]:
            s = space[layer]
            if layer2 == layer and net2 != net and x0 < u1 + s and u0 < x1 + s \
                    and y0 < v1 + s and v0 < y1 + s:
                sys.exit(f"{b.cell.name}: {net} meets {net2} near "
                         f"x={x0:.2f} y={y0:.2f} on {layer}")


def jog(b, x):
    """Link from the previous block's outputs onto this block's inputs."""
    for out, inp in (("outp", "inp"), ("outn", "inn")):
        yo, yi = track_y(out), track_y(inp)
        b.box(MET2, 0, yo - TRACK / 2, x + 0.5, yo + TRACK / 2)
        via_stack(b, x, yo, MET1)
        via_stack(b, x, yi, MET1)
        b.box(MET1, x - STRIPE / 2, min(yo, yi) - 0.16, x + STRIPE / 2,
              max(yo, yi) + 0.16)
        b.claim(MET1, x - STRIPE / 2, min(yo, yi) - 0.16, x + STRIPE / 2,
                max(yo, yi) + 0.16, inp)
        b.box(MET2, x - 0.5, yi - TRACK / 2, x + 0.5, yi + TRACK / 2)
        x += 0.8
    return (x - 1.6, x - 0.8)


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
def delay_cell():
    b = Block("delay_cell")
    jog(b, 0.6)
    for name, x in CAPS_AT.items():
        capacitor(b, x, 1.0, name)
    width = place_row(b, CELL_ROW, 2.2)
    lanes(b, LANES_AT + 3.2)
    channel(b, width, left=("inp", "inn", "filterp", "filtern"),
            right=("outp", "outn"))
    b.width = width
    return b


def head():
    b = Block("line_head")
    width = place_row(b, HEAD_ROW)
    channel(b, width, right=("filterp", "filtern"))
    b.width = width
    return b


def tail():
    b = Block("line_tail")
    jog(b, 0.6)
    width = place_row(b, TAIL_ROW, 2.2)
    channel(b, width, left=("inp", "inn"))
    b.width = width
    return b


def label(top, layer, x, y, text):
    top.add(gdstk.rectangle((x - 0.07, y - 0.07), (x + 0.07, y + 0.07),
                            layer=PIN[layer][0], datatype=PIN[layer][1]))
    top.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0],
                        texttype=TEXT[layer][1]))


def build(cells=4):
    lib = gdstk.Library("crest_delay", unit=1e-6, precision=1e-9)
    blocks = [head(), delay_cell(), tail()]
    top = gdstk.Cell("delay_line")
    x = 0.0
    sequence = [blocks[0]] + [blocks[1]] * cells + [blocks[2]]
    taps = ["inp inn", "t1p t1n", "t2p t2n", "t3p t3n", "t4p t4n"]
    for k, b in enumerate(sequence):
        top.add(gdstk.Reference(b.cell, (x, 0)))
        if 0 < k <= len(taps):
            p, n = taps[k - 1].split()
            label(top, MET1, x + 0.6, track_y("inp"), p)
            label(top, MET1, x + 1.4, track_y("inn"), n)
        x += b.width
    for net, port in (("vss", "vss"), ("vdd", "vdd"), ("ibias", "ibias"),
                      ("ibcm", "ibcm"), ("dly0", "dly0"), ("dly1", "dly1"),
                      ("dly2", "dly2"), ("dly3", "dly3"), ("dly4", "dly4")):
        label(top, MET2, 0.2, track_y(net), port)
    for b in blocks:
        lib.add(b.cell)
    lib.add(top)
    return lib


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/delay_line.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    lib = build()
    lib.write_gds(out)
    top = lib.top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
