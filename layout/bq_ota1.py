#!/usr/bin/env python3
"""bq_ota1 layout (sky130A, gdstk): writes build/gds/bq_ota1.gds."""
import os
import sys

import gdstk

# GDS layers (sky130A)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5)}
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16)}

PORTS = "VDD VSS INP INN OUTP OUTN IBIAS VCMO P1 P2 P1B P2B CHOP CHOPB".split()
PROBED = ["CMC", "DA", "DB"]          # inner nets ota1_loop probes

G = 0.005                              # grid
TRK = 0.5                              # channel track pitch
TRUNK = 0.8                            # met3 trunk pitch
CAP = 3.385                            # cap_mim_m3_1 unit side

cell = gdstk.Cell("bq_ota1")


def sn(v):
    return round(round(v / G) * G, 3)


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((sn(min(x0, x1)), sn(min(y0, y1))),
                             (sn(max(x0, x1)), sn(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def box(layer, cx, cy, w, h):
    rect(layer, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)


def label(layer, x, y, text):
    cell.add(gdstk.Label(text, (sn(x), sn(y)), layer=LABEL[layer][0],
                         texttype=LABEL[layer][1]))
    box(PIN[layer], x, y, 0.2, 0.2)


class Strap:
    """A met2 strap from a terminal's via1 down to its net's channel track."""
    def __init__(self, net, x, ytop):
        self.net, self.x, self.ytop = net, x, ytop


def via1_stack(x, y):
    """mcon, met1 pad and via1 on li1 at (x, y)."""
    box(MCON, x, y, 0.17, 0.17)
    box(M1, x, y, 0.29, 0.35)
    box(VIA1, x, y, 0.15, 0.15)


# ---------------------------------------------------------------- transistor strings
def string(kind, w, l, seq, x0, y0, straps):
    """Diffusions and gates alternate in seq: 'NET' a diffusion, ('NET',) a gate,
    '|' a break of the diffusion. Each finger's gate has its own contact above the
    diffusion; every terminal gets a strap. Returns the right edge of the diffusion."""
    sd = max(0.45, 0.9 - l)            # S/D width: licon 0.17 + 2 x 0.14; strap pitch 0.45
    x = x0
    imp = NSDM if kind == "n" else PSDM
    gates = []
    for tok in seq:
        if tok == "|":
            x += 1.0
            continue
        if isinstance(tok, tuple):
            gates.append((x, tok[0]))
            x += l
        else:
            cx = x + sd / 2
            nl = int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1
            span = 0.17 + (nl - 1) * 0.34
            ly = y0 + (w - span) / 2
            for i in range(nl):
                box(LICON, cx, ly + 0.085 + i * 0.34, 0.17, 0.17)
            rect(LI, cx - 0.085, ly - 0.08, cx + 0.085, ly + span + 0.08)
            via1_stack(cx, y0 + w / 2)
            straps.append(Strap(tok, cx, y0 + w / 2 + 0.175))
            x += sd
    x1 = x
    # diffusion islands: rebuild from the sequence (the placeholders are zero-area)
    xs = x0
    x = x0
    for tok in seq:
        if tok == "|":
            rect(DIFF, xs, y0, x, y0 + w)
            x += 1.0
            xs = x
        elif isinstance(tok, tuple):
            x += l
        else:
            x += sd
    rect(DIFF, xs, y0, x, y0 + w)
    rect(imp, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
    # gates: finger, pad with licon above the diffusion, npc strip over the pads
    pw = max(l, 0.33)
    py = y0 + w + 0.465                # pad centre: licon 0.38 above the diffusion
    for gx, net in gates:
        gc = gx + l / 2
        rect(POLY, gx, y0 - 0.13, gx + l, py)
        box(POLY, gc, py, pw, 0.33)
        box(LICON, gc, py, 0.17, 0.17)
        box(LI, gc, py, 0.17, 0.33)
        via1_stack(gc, py)
        straps.append(Strap(net, gc, py + 0.175))
    if gates:
        rect(NPC, gates[0][0] + l / 2 - 0.185, py - 0.185,
             gates[-1][0] + l / 2 + 0.185, py + 0.185)
    return x1


def string_width(l, seq):
    sd = max(0.45, 0.9 - l)
    return sum(1.0 if t == "|" else (l if isinstance(t, tuple) else sd) for t in seq)


def string_top(w):
    return w + 0.465 + 0.175


# ---------------------------------------------------------------- rows
class Row:
    def __init__(self, kind, strings):
        self.kind = kind               # "n", "p" or "cap"
        self.strings = strings         # [(w, l, seq)] or cap units [(top, bottom)]


RING = 0.41                            # tap ring width
MARG = 0.6                             # diffusion to ring


def draw_row(row, x0, ybot, straps):
    """Draw a row of strings inside its tap ring, whose outer bottom edge is ybot.
    Returns (outer right, outer top)."""
    if row.kind == "cap":
        return draw_caps(row, x0, ybot, straps)
    inner_b = ybot + RING
    y0 = inner_b + 0.13 + MARG         # diffusion bottoms
    x = x0 + RING + MARG
    top = 0
    for w, l, seq in row.strings:
        string(row.kind, w, l, seq, x, y0, straps)
        x += string_width(l, seq) + 1.5
        top = max(top, string_top(w))
    inner_r = x - 1.5 + MARG
    inner_t = y0 + top + 0.5
    xl, xr, yb, yt = x0, inner_r + RING, ybot, inner_t + RING
    # tap ring, li1 over it, licons along it
    for (a, b, c, d) in [(xl, yb, xr, yb + RING), (xl, yt - RING, xr, yt),
                         (xl, yb, xl + RING, yt), (xr - RING, yb, xr, yt)]:
        rect(TAP, a, b, c, d)
        rect(LI, a, b, c, d)
    # licons along the ring, clear of the corners
    for yc_ in (yb + RING / 2, yt - RING / 2):
        n = int((xr - xl - 2 * RING - 0.6) / 0.6)
        for i in range(n + 1):
            box(LICON, xl + RING + 0.385 + i * 0.6, yc_, 0.17, 0.17)
    for xc_ in (xl + RING / 2, xr - RING / 2):
        n = int((yt - yb - 2 * RING - 0.6) / 0.6)
        for i in range(n + 1):
            box(LICON, xc_, yb + RING + 0.385 + i * 0.6, 0.17, 0.17)
    timp = PSDM if row.kind == "n" else NSDM
    for (a, b, c, d) in [(xl, yb, xr, yb + RING), (xl, yt - RING, xr, yt),
                         (xl, yb, xl + RING, yt), (xr - RING, yb, xr, yt)]:
        rect(timp, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
    if row.kind == "p":
        rect(NWELL, xl - 0.2, yb - 0.2, xr + 0.2, yt + 0.2)
    net = "VSS" if row.kind == "n" else "VDD"
    via1_stack(xl + RING / 2, yb + RING / 2)
    straps.append(Strap(net, xl + RING / 2, yb + RING / 2 + 0.175))
    return xr, yt


def draw_caps(row, x0, ybot, straps):
    """cap_mim_m3_1 units side by side: met3 bottom plate, capm, via3 array, met4 top
    plate led down to a met3 landing; both plates strapped down in met2."""
    pitch = CAP + 1.7
    yc = ybot + 2.8                    # capm bottom
    x = x0 + 0.5
    for top, bot in row.strings:
        rect(CAPM, x, yc, x + CAP, yc + CAP)
        rect(M3, x - 0.2, yc - 0.2, x + CAP + 0.2, yc + CAP + 0.2)
        # bottom-plate tab and via2 to met2
        bx = x + 0.4
        rect(M3, bx - 0.2, yc - 1.0, bx + 0.2, yc)
        box(VIA2, bx, yc - 0.75, 0.2, 0.2)
        box(M2, bx, yc - 0.75, 0.37, 0.37)
        straps.append(Strap(bot, bx, yc - 0.75 + 0.185))
        # via3 array on capm, met4 over it
        for i in range(4):
            for j in range(4):
                box(VIA3, x + 0.8 + i * 0.6, yc + 0.8 + j * 0.6, 0.2, 0.2)
        rect(M4, x + 0.5, yc + 0.5, x + CAP - 0.5, yc + CAP - 0.5)
        # met4 lead down to a met3 landing below the plate
        tx = x + CAP - 0.6
        rect(M4, tx - 0.25, yc - 2.3, tx + 0.25, yc + 1.0)
        box(VIA3, tx, yc - 2.0, 0.2, 0.2)
        rect(M3, tx - 0.2, yc - 2.6, tx + 0.2, yc - 1.75)
        box(VIA2, tx, yc - 2.35, 0.2, 0.2)
        box(M2, tx, yc - 2.35, 0.37, 0.37)
        straps.append(Strap(top, tx, yc - 2.35 + 0.185))
        x += pitch
    return x - pitch + CAP + 0.7, yc + CAP + 0.5


# ---------------------------------------------------------------- the floorplan
V, S = "VSS", "VDD"
# PMOS sources, gates VBP (W 1.5, L 4): m3a/m3b interdigitated, the VBP diode (2) and
# the VBN2 feed (1) in the middle row
src_a = ["FA", ("VBP",), S, ("VBP",), "FB", ("VBP",), S, ("VBP",), "FA", ("VBP",), S,
         ("VBP",), "FB", ("VBP",), S, ("VBP",), "FA", ("VBP",), S, ("VBP",), "FB"]
src_b = ["VBN2", ("VBP",), S, ("VBP",), "FA", ("VBP",), S, ("VBP",), "FB", ("VBP",), S,
         ("VBP",), "VBP", ("VBP",), S, ("VBP",), "FB", ("VBP",), S, ("VBP",), "FA",
         ("VBP",), S]
# folding-node chopper (W 1, L 0.15), PMOS cascodes (W 3, L 1), VBP2 diode (W 0.42, L 16)
chop_f = ["SA", ("CHOP",), "FA", ("CHOPB",), "SB", ("CHOP",), "FB", ("CHOPB",), "SA"]
casp = ["SA", ("VBP2",), "OUTN", "|", "OUTP", ("VBP2",), "SB"]
mpc = [S, ("VBP2",), "VBP2"]
# input chopper (W 2, L 0.15), symmetric about the pair's axis
chin_p = ["GA", ("CHOP",), "INP", ("CHOPB",), "GB", ("CHOP",), "INN", ("CHOPB",), "GA"]
chin_n = ["GA", ("CHOPB",), "INP", ("CHOP",), "GB", ("CHOPB",), "INN", ("CHOP",), "GA"]
# CMFB switches (W 0.42, L 0.15)
cmt_n = ["OUTN", ("P1",), "QTA", ("P2",), "VCMO", ("P2",), "QTB", ("P1",), "OUTP"]
cmb_n = ["CMC", ("P1",), "QBA", ("P2",), "IBIAS", ("P2",), "QBB", ("P1",), "CMC"]
cmt_p = ["OUTN", ("P1B",), "QTA", ("P2B",), "VCMO", ("P2B",), "QTB", ("P1B",), "OUTP"]
cmb_p = ["CMC", ("P1B",), "QBA", ("P2B",), "IBIAS", ("P2B",), "QBB", ("P1B",), "CMC"]
# input pair (W 1, L 0.5): cross-coupled quad, dummies on VSS at the ends
dum = [V, (V,), V]
pair_1 = dum + ["|", "FA", ("GA",), "TAIL", ("GB",), "FB", "|"] + dum
pair_2 = dum + ["|", "FB", ("GB",), "TAIL", ("GA",), "FA", "|"] + dum
# NMOS cascodes (W 1, L 1), sink-drain chopper (W 1, L 0.15)
casn = ["EA", ("VBN2",), "OUTN", "|", "OUTP", ("VBN2",), "EB"]
chop_s = ["EA", ("CHOPB",), "DA", ("CHOP",), "EB", ("CHOPB",), "DB", ("CHOP",), "EA"]
# sinks (W 1, L 2) interdigitated, VBN2 diode stack (W 0.5, L 20)
sinks = ["DA", ("CMC",), V, ("CMC",), "DB", ("CMC",), V, ("CMC",), "DA", ("CMC",), V,
         ("CMC",), "DB"]
ncd = [V, ("VBN2",), "NCD", ("VBN2",), "VBN2"]
# IBIAS mirror (W 1, L 2): tail 12, diode 4, VBP 2 in finger pairs about VSS, VBP2 1
bias = ["VBP2", ("IBIAS",)]
for d in ["TAIL", "TAIL", "TAIL", "IBIAS", "VBP", "IBIAS", "TAIL", "TAIL", "TAIL"]:
    bias += [V, ("IBIAS",), d, ("IBIAS",)]
bias += [V]
# CMFB capacitors: Cs a side at the ends, Cc common centroid (top plate, bottom plate)
caps = [("QTA", "QBA"), ("OUTN", "CMC"), ("OUTP", "CMC"), ("OUTP", "CMC"),
        ("OUTN", "CMC"), ("QTB", "QBB")]

ROWS = [  # bottom to top
    Row("n", [(1, 2, bias)]),
    Row("n", [(1, 2, sinks), (0.5, 20, ncd)]),
    Row("n", [(1, 1, casn), (1, 0.15, chop_s)]),
    Row("n", [(1, 0.5, pair_2)]),
    Row("n", [(1, 0.5, pair_1)]),
    Row("n", [(0.42, 0.15, cmt_n), (2, 0.15, chin_n), (0.42, 0.15, cmb_n)]),
    Row("p", [(0.42, 0.15, cmt_p), (2, 0.15, chin_p), (0.42, 0.15, cmb_p)]),
    Row("p", [(3, 1, casp), (1, 0.15, chop_f), (0.42, 16, mpc)]),
    Row("p", [(1.5, 4, src_b)]),
    Row("p", [(1.5, 4, src_a)]),
    Row("cap", caps),
]


def row_width(row):
    if row.kind == "cap":
        return len(row.strings) * (CAP + 1.7) - 1.7 + CAP * 0 + 1.2
    return 2 * (RING + MARG) + sum(string_width(l, s) for _, l, s in row.strings) \
        + 1.5 * (len(row.strings) - 1)


def main(out):
    widest = max(row_width(r) for r in ROWS)
    xdev = 0.0                         # device area's left edge (trunks left of it)
    rows = []                          # (straps, channel top y)
    y = 0.0
    plan = []
    # channel sizes depend on the nets of each row: draw each row into its own list
    for r in ROWS:
        straps = []
        xr = xdev + (widest - row_width(r)) / 2
        plan.append((r, xr, straps))
    # first pass: count nets per row (dry run on a scratch cell)
    global cell
    keep = cell
    heights = []
    for r, xr, straps in plan:
        cell = gdstk.Cell("scratch")
        xe, yt = draw_row(r, xr, 0.0, straps)
        nets = sorted({s.net for s in straps})
        heights.append((nets, yt))
    cell = keep
    tracks = {}                        # net -> list of (y, xmin, xmax)
    y = 0.0
    for (r, xr, _), (nets, yt) in zip(plan, heights):
        ch = max(len(nets) * TRK + 0.9, 2.4)
        ty = {n: y + 0.55 + i * TRK for i, n in enumerate(nets)}
        ybot = y + ch
        straps = []
        xe, ytop = draw_row(r, xr, ybot, straps)
        for s in straps:
            yt_ = ty[s.net]
            rect(M2, s.x - 0.145, yt_ - 0.175, s.x + 0.145, s.ytop)
            box(VIA1, s.x, yt_, 0.15, 0.15)
        for n in nets:
            xs = [s.x for s in straps if s.net == n]
            tracks.setdefault(n, []).append([ty[n], min(xs), max(xs)])
        y = ytop + 0.3
    height = y
    # trunks: nets on more than one track get a met3 trunk left of the devices,
    # columns shared by nets whose spans do not overlap
    multi = sorted((n for n in tracks if len(tracks[n]) > 1),
                   key=lambda n: min(t[0] for t in tracks[n]))
    cols = []                          # last y used in each column
    where = {}
    for n in multi:
        lo = min(t[0] for t in tracks[n])
        hi = max(t[0] for t in tracks[n])
        for i, last in enumerate(cols):
            if last < lo - 1.2:
                cols[i] = hi
                where[n] = i
                break
        else:
            cols.append(hi)
            where[n] = len(cols) - 1
    ncol = len(cols)
    for n in multi:
        tx = -1.0 - (ncol - 1 - where[n]) * TRUNK
        lo = min(t[0] for t in tracks[n])
        hi = max(t[0] for t in tracks[n])
        rect(M3, tx - 0.2, lo - 0.3, tx + 0.2, hi + 0.3)
        for t in tracks[n]:
            box(VIA1, tx, t[0], 0.15, 0.15)
            box(M2, tx, t[0], 0.37, 0.37)
            box(VIA2, tx, t[0], 0.2, 0.2)
            t[1] = min(t[1], tx)
    for n, ts in tracks.items():
        for yt_, a, b in ts:
            rect(M1, a - 0.3, yt_ - 0.145, b + 0.3, yt_ + 0.145)
    # labels: ports and probed nets, once each, on a trunk or a track
    for n in PORTS + PROBED:
        if n not in tracks:
            sys.exit(f"bq_ota1.py: net {n} is not drawn")
        t = tracks[n][0]
        if n in where:
            tx = -1.0 - (ncol - 1 - where[n]) * TRUNK
            label(M3, tx, t[0] + 0.25, n)
        else:
            label(M1, t[1] - 0.1, t[0], n)
    lib = gdstk.Library("bq_ota1", unit=1e-6, precision=1e-9)
    lib.add(cell)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    lib.write_gds(out)
    bb = cell.bounding_box()
    w, h = bb[1][0] - bb[0][0], bb[1][1] - bb[0][1]
    print(f"bq_ota1.py: {out}, {w:.2f} x {h:.2f} um = {w * h:.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bq_ota1.gds")
