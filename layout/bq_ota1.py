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
LVTN = (125, 44)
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
def string(kind, w, l, seq, x0, y0, straps, lvt=False):
    """Diffusions and gates alternate in seq: 'NET' a diffusion, ('NET',) a gate,
    '|' a break of the diffusion. Each finger's gate has its own contact above the
    diffusion; every terminal gets a strap; lvt puts the string under LVTN.
    Returns the right edge of the diffusion."""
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
    # diffusion islands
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
    if lvt:                            # lvtn.4b: gates enclosed by 0.18
        rect(LVTN, x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + w + 0.18)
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
    def __init__(self, kind, strings, centred=False):
        self.kind = kind               # "n", "p" or "cap"
        self.strings = strings         # [(w, l, seq)] or cap units [(top, bottom)]
        self.centred = centred         # on the input pair's axis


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
    for w, l, seq, *opt in row.strings:
        string(row.kind, w, l, seq, x, y0, straps, lvt="lvt" in opt)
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
dn = [V, (V,), V]                      # NMOS dummy, shorted
# PMOS sources, gates VBP (W 1.5, L 4): m3a/m3b interdigitated, the VBP diode (2) and
# the VBN2 feed (1) in the lower row; no dummies (they would lengthen FA and FB)
src_a = ["FA", ("VBP",), S, ("VBP",), "FB", ("VBP",), S, ("VBP",), "FA", ("VBP",), S,
         ("VBP",), "FB", ("VBP",), S, ("VBP",), "FA", ("VBP",), S, ("VBP",), "FB"]
src_b = ["VBN2", ("VBP",), S, ("VBP",), "FA", ("VBP",), S, ("VBP",), "FB", ("VBP",), S,
         ("VBP",), "VBP", ("VBP",), S, ("VBP",), "FB", ("VBP",), S, ("VBP",), "FA",
         ("VBP",), S]
# folding-node chopper (W 1, L 0.15), PMOS cascodes (W 3, L 1), VBP2 diode (W 0.42, L 16)
chop_f = ["SA", ("CHOP",), "FA", ("CHOPB",), "SB", ("CHOP",), "FB", ("CHOPB",), "SA"]
dp = [S, (S,), S]                      # PMOS dummy
casp = dp + ["|", "SA", ("VBP2",), "OUTN", "|", "OUTP", ("VBP2",), "SB", "|"] + dp
mpc = [S, ("VBP2",), "VBP2"]
# input chopper (W 2, L 0.15), a half on each side of the pair
chin_pl = ["GA", ("CHOP",), "INP", ("CHOPB",), "GB"]
chin_pr = ["GB", ("CHOP",), "INN", ("CHOPB",), "GA"]
chin_nl = ["GA", ("CHOPB",), "INP", ("CHOP",), "GB"]
chin_nr = ["GB", ("CHOPB",), "INN", ("CHOP",), "GA"]
# CMFB switches (W 0.42, L 0.15)
cmt_n = ["OUTN", ("P1",), "QTA", ("P2",), "VCMO", ("P2",), "QTB", ("P1",), "OUTP"]
cmb_n = ["CMC", ("P1",), "QBA", ("P2",), "IBIAS", ("P2",), "QBB", ("P1",), "CMC"]
cmt_p = ["OUTN", ("P1B",), "QTA", ("P2B",), "VCMO", ("P2B",), "QTB", ("P1B",), "OUTP"]
cmb_p = ["CMC", ("P1B",), "QBA", ("P2B",), "IBIAS", ("P2B",), "QBB", ("P1B",), "CMC"]
# input pair (W 1, L 0.5, lvt): ABBA, dummies on VSS at the ends
pair = dn + ["|", "FA", ("GA",), "TAIL", ("GB",), "FB", ("GB",), "TAIL", ("GA",), "FA",
             "|"] + dn
# NMOS cascodes (W 1, L 1), sink-drain chopper (W 1, L 0.15)
casn = dn + ["|", "EA", ("VBN2",), "OUTN", "|", "OUTP", ("VBN2",), "EB", "|"] + dn
chop_s = ["EA", ("CHOPB",), "DA", ("CHOP",), "EB", ("CHOPB",), "DB", ("CHOP",), "EA"]
# sinks (W 1, L 2) interdigitated, VBN2 diode stack (W 0.5, L 20)
sinks = dn + ["|", "DA", ("CMC",), V, ("CMC",), "DB", ("CMC",), V, ("CMC",), "DA",
              ("CMC",), V, ("CMC",), "DB", "|"] + dn
ncd = [V, ("VBN2",), "NCD", ("VBN2",), "VBN2"]
# IBIAS mirror (W 1, L 2): tail 12, diode 4, VBP 2 in finger pairs about VSS, VBP2 1
bias = dn + ["|", "VBP2", ("IBIAS",)]
for d in ["TAIL", "TAIL", "TAIL", "IBIAS", "VBP", "IBIAS", "TAIL", "TAIL", "TAIL"]:
    bias += [V, ("IBIAS",), d, ("IBIAS",)]
bias += [V, (V,), V]                   # dummy on the last VSS
# CMFB capacitors: Cs a side at the ends, Cc common centroid (top plate, bottom plate)
caps = [("QTA", "QBA"), ("OUTN", "CMC"), ("OUTP", "CMC"), ("OUTP", "CMC"),
        ("OUTN", "CMC"), ("QTB", "QBB")]

ROWS = [  # bottom to top
    Row("n", [(1, 2, bias)]),
    Row("n", [(1, 2, sinks), (0.5, 20, ncd)]),
    Row("n", [(0.42, 0.15, cmt_n), (1, 1, casn), (1, 0.15, chop_s), (0.42, 0.15, cmb_n)]),
    Row("p", [(2, 0.15, chin_pl), (2, 0.15, chin_pr)], True),
    Row("n", [(2, 0.15, chin_nl), (1, 0.5, pair, "lvt"), (2, 0.15, chin_nr)], True),
    Row("p", [(0.42, 0.15, cmt_p), (3, 1, casp), (1, 0.15, chop_f), (0.42, 0.15, cmb_p),
              (0.42, 16, mpc)]),
    Row("p", [(1.5, 4, src_b)]),
    Row("p", [(1.5, 4, src_a)]),
    Row("cap", caps),
]


def row_width(row):
    if row.kind == "cap":
        return len(row.strings) * (CAP + 1.7) - 1.7 + 1.2
    return 2 * (RING + MARG) + sum(string_width(l, s) for _, l, s, *_ in row.strings) \
        + 1.5 * (len(row.strings) - 1)


SENS = ["GA", "GB", "FA", "FB", "SA", "SB", "EA", "EB", "DA", "DB"]  # narrow, spaced
QUIET = ["VSS", "VDD", "VBP", "VBP2", "VBN2", "IBIAS", "VCMO", "NCD"]  # AC grounds
# signal trunks nearest the devices first
FIRST = ["GA", "GB", "FA", "FB", "INP", "INN", "OUTP", "OUTN", "SA", "SB", "EA", "EB",
         "DA", "DB", "TAIL", "CMC", "QTA", "QTB", "QBA", "QBB"]


def channel(nets, ring):
    """Track order, top (next to the row) first: signals apart, a quiet net or a
    shield of the ring's net between each two."""
    sig = [n for n in FIRST if n in nets] + sorted(n for n in nets
                                                   if n not in FIRST + QUIET)
    qui = [n for n in QUIET if n in nets]
    order = []
    for i, n in enumerate(sig):
        order.append((n, False))
        if i < len(sig) - 1:
            sh = (qui.pop(0), True) if qui else (ring, True)
            if n in SENS or sig[i + 1] in SENS:    # free tracks beside a folding node
                order += [(None, False), sh, (None, False)]
            else:
                order.append(sh)
    order += [(n, True) for n in qui]
    return order


def main(out):
    global cell
    centred = [r for r in ROWS if r.centred]
    axis = max(row_width(r) for r in centred) / 2
    plan = []
    for r in ROWS:
        xr = axis - row_width(r) / 2 if r.centred else 0.0
        straps = []
        keep = cell
        cell = gdstk.Cell("scratch")   # dry run: the row's nets
        draw_row(r, xr, 0.0, straps)
        cell = keep
        ring = "VDD" if r.kind == "p" else "VSS"
        plan.append((r, xr, channel({s.net for s in straps}, ring)))
    tracks = {}                        # net -> [[y, xmin, xmax, full width]]
    y = 0.0
    for r, xr, order in plan:
        ch = len(order) * TRK + 0.9
        ybot = y + ch
        straps = []
        xe, ytop = draw_row(r, xr, ybot, straps)
        xmax = max(s.x for s in straps)
        ty = {}
        for i, (n, shield) in enumerate(order):
            yt_ = ybot - 0.55 - i * TRK
            if n is None:
                continue
            xs = [s.x for s in straps if s.net == n] if n not in ty else []
            ty.setdefault(n, yt_)      # straps land on a net's first track
            if shield:                 # full width
                span = [min(xs + [xr]), max(xs + [xmax])]
            else:
                span = [min(xs), max(xs)]
            tracks.setdefault(n, []).append([yt_] + span + [shield])
        for s in straps:
            yt_ = ty[s.net]
            rect(M2, s.x - 0.145, yt_ - 0.175, s.x + 0.145, s.ytop)
            box(VIA1, s.x, yt_, 0.15, 0.15)
            box(M1, s.x, yt_, 0.29, 0.35)
        y = ytop + 0.3
    # trunks: met3 columns left of the devices, signals nearest, a quiet net or a VSS
    # shield between each two signal columns
    multi = [n for n in tracks if len(tracks[n]) > 1 and
             len({round(t[0], 3) for t in tracks[n]}) > 1]
    sig = [n for n in FIRST if n in multi] + sorted(n for n in multi
                                                    if n not in FIRST + QUIET)
    qui = [n for n in QUIET if n in multi]
    cols = []                          # right to left
    for i, n in enumerate(sig):
        cols.append(n)
        if n in SENS:
            cols.append(None)
        else:
            cols.append(qui.pop(0) if qui else "VSS")
    cols += qui
    where = {}
    for k, n in enumerate(cols):
        tx = -1.0 - k * TRUNK
        if n is None:
            continue
        where.setdefault(n, tx)
        ys = [t[0] for t in tracks[n]]
        rect(M3, tx - 0.2, min(ys) - 0.3, tx + 0.2, max(ys) + 0.3)
        for t in tracks[n]:
            box(VIA1, tx, t[0], 0.15, 0.15)
            box(M2, tx, t[0], 0.37, 0.37)
            box(VIA2, tx, t[0], 0.2, 0.2)
            box(M1, tx, t[0], 0.29, 0.35)
            t[1] = min(t[1], tx)
    for n, ts in tracks.items():
        hw = 0.085 if n in SENS else 0.145
        for yt_, a, b, _ in ts:
            rect(M1, a - 0.2, yt_ - hw, b + 0.2, yt_ + hw)
    # labels: ports and probed nets, once each, on a trunk or a track
    for n in PORTS + PROBED:
        if n not in tracks:
            sys.exit(f"bq_ota1.py: net {n} is not drawn")
        t = tracks[n][0]
        if n in where:
            label(M3, where[n], t[0] + 0.25, n)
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
