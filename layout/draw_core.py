#!/usr/bin/env python3
"""Draw the lessflip core: a 3 x 3 tile of the 12-T DICE cell and, under its middle
column, that column's precharge, write driver and sense amplifier.

    $PYTHON_EXE layout/draw_core.py [OUTDIR]      (default build/layout)

Writes OUTDIR/core.gds (cells dice_cell, precharge, write_driver, sense_amp, core) and
OUTDIR/drains.json, and prints the drain-spacing table of design rule DR-8.

Every shape is a rectangle on the kit's GDS layers. Units are um, on the 5 nm grid.
The periphery devices, their nets and sizes are read from the schematic netlists
(build/xschem/*.spice, `make cells`), so the drawn blocks are their schematics.
"""
import json
import math
import re
import sys
from pathlib import Path

import klayout.db as db

NETS = Path("build/xschem")

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, M1, VIA, M2, VIA2, M3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, HVTP, NPC = (93, 44), (94, 20), (78, 44), (95, 20)
TEXT = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5)}

ly = db.Layout()
ly.dbu = 0.001


def nm(v):
    """um to database units, snapped to the 5 nm manufacturing grid."""
    return int(round(v / 0.005)) * 5


class Draw:
    def __init__(self, name):
        self.cell = ly.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(ly.layer(*layer)).insert(
            db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def sq(self, layer, x, y, a):
        self.box(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)

    def region(self, layer, reg):
        self.cell.shapes(ly.layer(*layer)).insert(reg)

    def text(self, layer, name, x, y):
        self.cell.shapes(ly.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(nm(x), nm(y))))

    def stack(self, x, y, lo, hi):
        """Contacts from lo (diff, poly, li, m1, m2) up to hi (li, m1, m2, m3), each cut
        with its pad: li 0.33 (0.08 round a licon), m1 0.29 (0.06 round a mcon) or 0.32
        (0.085 round a via), m2 0.32 or 0.37 (0.085 round a via2), m3 0.37."""
        order = ["base", "li", "m1", "m2", "m3"]
        i0 = 0 if lo in ("diff", "tap", "poly") else order.index(lo)
        i1 = order.index(hi)
        if lo == "poly":  # poly enclosure 0.05 across, 0.08 along; npc 0.1 round the licon
            self.box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
            self.sq(NPC, x, y, 0.37)
        cuts = {1: (LICON, 0.17), 2: (MCON, 0.17), 3: (VIA, 0.15), 4: (VIA2, 0.2)}
        for k in range(i0 + 1, i1 + 1):
            self.sq(cuts[k][0], x, y, cuts[k][1])
        pads = {"li": 0.33, "m1": 0.32 if i1 >= 3 else 0.29, "m2": 0.37 if i1 >= 4 else 0.32, "m3": 0.37}
        for k in range(max(i0, 1), i1 + 1):
            self.sq([LI, M1, M2, M3][k - 1], x, y, pads[order[k]])


def rect_dist(a, b):
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


# ---------------------------------------------------------------- the DICE cell
# Four columns, one for each storage node's pull-down and one for its pull-up:
#   pull-ups   P1 P2 P3 P4   (n-well, top)
#   pull-downs N4 N1 N2 N3   (p-substrate, bottom), each in series with its access device
# so each Pi faces N(i-1) across the well edge. Node Xi wires P_i's drain (column i-1)
# to N_i's drain (column i) and to the gates of N(i-1) and P(i+1), all in the gap
# between those columns; X4 closes the ring on metal3 over the cell.
P = 1.8            # column pitch: 2P - 0.84 = 2.76 >= 2.7 um between the n drains two columns apart (DR-8)
CELLW = 5 * P      # four columns and the gaps left of column 0 and right of column 3
H = 5.425          # cell height, from the p-tap ring centre (bottom) to the n-tap ring centre (top)
CX = [P * (c + 1) for c in range(4)]
GX = {c: P * (c + 1.5) for c in range(-1, 4)}   # gap right of column c
TH = 0.205         # half a tap ring: licon 0.17 + 2 x 0.12 enclosure = 0.41
# heights (bottom to top), each from the one below by the kit's minimum or a little more
Y_BLB, Y_BL = 0.48, 0.93          # metal1 rows joining the access devices to BLB, BL
Y_N0, Y_JOG, Y_N1 = 0.815, 1.475, 2.16   # n strip: 0.42 wide (access) up to the jog, 0.84 (pull-down) above
Y_BIT, Y_XN, Y_VSS = 0.96, 1.39, 2.015   # licon centres: bitline, node, source
WL_Y = (1.10, 1.25)               # access gate (the wordline in poly)
NG_Y = (1.725, 1.875)             # pull-down gate: 0.25 above the jog (diff past poly)
PRING_IN = 2.665                  # inner p-tap ring: 0.3 above the n strip
NW_Y0 = 3.31                      # n-well: 0.44 above the p-tap
NRING_IN = 3.695                  # inner n-tap ring: 0.18 inside the well
Y_P0, Y_P1 = 4.20, 4.92           # p strip, 0.3 above the n-tap; set so that P3 and X1n are 2.74 apart
Y_XP, Y_VDD = 4.345, 4.775
PG_Y = (4.485, 4.635)


def draw_dice():
    d = Draw("dice_cell")
    w = CELLW
    # guard rings: p-tap round the NMOS, n-tap round the PMOS, shared by abutting cells
    for y0, y1 in ((0.0, PRING_IN), (NRING_IN, H)):
        for b in ((-TH, y0 - TH, w + TH, y0 + TH), (-TH, y1 - TH, w + TH, y1 + TH),
                  (-TH, y0 - TH, TH, y1 + TH), (w - TH, y0 - TH, w + TH, y1 + TH)):
            d.box(TAP, *b)
        for y in (y0, y1):
            d.box(LI, -0.085, y - 0.085, w + 0.085, y + 0.085)
            for k in range(1, int(w / 0.5)):
                d.sq(LICON, k * 0.5, y, 0.17)
        for x in (0.0, w):
            d.box(LI, x - 0.085, y0 - 0.085, x + 0.085, y1 + 0.085)
            for k in range(1, int((y1 - y0) / 0.5)):
                d.sq(LICON, x, y0 + k * 0.5, 0.17)
    for y in (0.0, H):  # outer rings carry the rails in metal1; the inner ones stay li, crossed by the nodes
        d.box(M1, -TH, y - 0.17, w + TH, y + 0.17)
        for k in range(1, int(w / 0.5)):
            d.sq(MCON, k * 0.5, y, 0.17)
    # implants, well, high-Vt
    n_in = db.Region(db.Box(nm(0.33), nm(0.33), nm(w - 0.33), nm(PRING_IN - TH - 0.125)))
    p_in = db.Region(db.Box(nm(0.33), nm(NRING_IN + TH + 0.125), nm(w - 0.33), nm(H - TH - 0.125)))
    d.region(NSDM, n_in)
    d.region(PSDM, db.Region(db.Box(nm(-0.33), nm(-0.33), nm(w + 0.33), nm(PRING_IN + TH + 0.125))) - n_in)
    d.region(PSDM, p_in)
    d.region(HVTP, p_in)
    d.region(NSDM, db.Region(db.Box(nm(-0.33), nm(NRING_IN - TH - 0.125), nm(w + 0.33), nm(H + 0.33))) - p_in)
    d.box(NWELL, -0.385, NW_Y0, w + 0.385, H + TH + 0.18)
    for c, x in enumerate(CX):
        # n strip: access device (0.42) under the pull-down (0.84), sharing the node junction
        d.box(DIFF, x - 0.21, Y_N0, x + 0.21, Y_JOG)
        d.box(DIFF, x - 0.42, Y_JOG, x + 0.42, Y_N1)
        d.box(DIFF, x - 0.21, Y_P0, x + 0.21, Y_P1)
        for y in (Y_BIT, Y_XN, Y_VSS, Y_XP, Y_VDD):
            d.sq(LICON, x, y, 0.17)
        # pull-down gate: to its contact in the gap on the right; pull-up gate: in the gap on the left
        d.box(POLY, x - 0.55, NG_Y[0], GX[c], NG_Y[1])
        d.stack(GX[c], sum(NG_Y) / 2, "poly", "li")
        d.box(POLY, GX[c - 1], PG_Y[0], x + 0.34, PG_Y[1])
        d.stack(GX[c - 1], sum(PG_Y) / 2, "poly", "li")
        # li: bitline contact, node stubs into the gaps, sources up into the rings
        if c % 2:   # A1, A3 on BL
            d.box(LI, x - 0.165, Y_BIT - 0.165, x + 0.165, Y_BIT + 0.085)
            d.stack(x, Y_BL, "li", "m1")
        else:       # A4, A2 on BLB
            d.box(LI, x - 0.165, Y_BLB - 0.085, x + 0.165, Y_BIT + 0.085)
            d.stack(x, Y_BLB, "li", "m1")
        d.box(LI, GX[c - 1] - 0.165, Y_XN - 0.085, x + 0.165, Y_XN + 0.165)
        d.box(LI, x - 0.165, Y_VSS - 0.085, x + 0.165, PRING_IN)
        d.box(LI, x - 0.165, Y_XP - 0.085, GX[c] + 0.165, Y_XP + 0.165)
        d.box(LI, x - 0.165, Y_VDD - 0.085, x + 0.165, H)
    d.box(POLY, CX[0] - 0.34, WL_Y[0], GX[3] + 0.135, WL_Y[1])      # wordline poly, all four access gates
    d.box(POLY, GX[3] - 0.135, 0.735, GX[3] + 0.135, WL_Y[1])       # tab down to its contact
    d.stack(GX[3], 0.9, "poly", "m3")
    ng, pg = sum(NG_Y) / 2, sum(PG_Y) / 2
    for c in range(0, 3):   # gap c holds node X(c+1): N_c's gate, N_(c+1)'s drain, P_(c+1)'s drain, P_(c+2)'s gate
        d.box(LI, GX[c] - 0.165, Y_XN - 0.085, GX[c] + 0.165, ng + 0.165)
        d.stack(GX[c], ng, "li", "m1")
        d.stack(GX[c], pg, "li", "m1")
        d.box(M1, GX[c] - 0.145, ng - 0.145, GX[c] + 0.145, pg + 0.145)
    # X4: drain of N4 and gate of P1 left of column 0; drain of P4 and gate of N3 right of column 3
    d.stack(GX[-1], Y_XN, "li", "m1")
    d.stack(GX[-1], pg, "li", "m1")
    d.box(M1, GX[-1] - 0.145, Y_XN - 0.145, GX[-1] + 0.145, pg + 0.145)
    d.stack(GX[3], ng, "li", "m1")
    d.stack(GX[3], Y_XP, "li", "m1")
    d.box(M1, GX[3] - 0.145, ng - 0.145, GX[3] + 0.145, Y_XP + 0.145)
    d.stack(GX[-1], 3.0, "m1", "m3")
    d.stack(GX[3], 3.0, "m1", "m3")
    d.box(M3, GX[-1] - 0.185, 3.0 - 0.185, GX[3] + 0.185, 3.0 + 0.185)
    # bitlines: metal1 rows to metal2 verticals; wordline: metal3 row; supply straps in metal2
    d.box(M1, CX[1] - 0.145, Y_BL - 0.145, CX[3] + 0.145, Y_BL + 0.145)
    d.box(M1, CX[0] - 0.145, Y_BLB - 0.145, CX[2] + 0.145, Y_BLB + 0.145)
    # the bitline verticals sit over columns 1 and 2, off the node wiring in the gaps
    d.stack(CX[2], Y_BL, "m1", "m2")
    d.stack(CX[1], Y_BLB, "m1", "m2")
    for x in (CX[1], CX[2], 0.0, GX[1]):   # BLB, BL, VSS strap, VDD strap
        d.box(M2, x - 0.16, 0.0, x + 0.16, H)
    d.stack(0.0, 0.0, "m1", "m2")
    d.stack(GX[1], H, "m1", "m2")
    d.box(M3, 0.0, 0.9 - 0.185, w, 0.9 + 0.185)
    return d.cell


def dice_drains(cell):
    """Drain junctions on the storage nodes, from the drawn diffusion less the poly:
    {device: (node, type, rect)} in cell coordinates."""
    diff = db.Region(cell.begin_shapes_rec(ly.layer(*DIFF))).merged()
    poly = db.Region(cell.begin_shapes_rec(ly.layer(*POLY))).merged()
    pieces = list((diff - poly).merged().each())
    def piece_at(x, y):
        p = db.Point(nm(x), nm(y))
        return next(db.Region(q) for q in pieces if q.inside(p))
    out = {}
    for i in range(1, 5):
        col_n, col_p = i % 4, i - 1
        junction = piece_at(CX[col_n], Y_XN)
        for dev, part in (("MN%d" % i, junction & db.Region(db.Box(-10**7, nm(Y_JOG), 10**7, 10**7))),
                          ("MA%d" % i, junction & db.Region(db.Box(-10**7, -10**7, 10**7, nm(Y_JOG))))):
            b = part.bbox()
            out[dev] = ("x%d" % i, "n", [b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu])
        b = piece_at(CX[col_p], Y_XP).bbox()
        out["MP%d" % i] = ("x%d" % i, "p", [b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu])
    return out


def spacing_table(drains):
    def group(node, kind=None):
        return [r for dev, (n, t, r) in drains.items() if n == node and (kind is None or t == kind)]
    def pdrain(i):
        return [drains["MP%d" % i][2]]
    def dist(a, b):
        return min(rect_dist(x, y) for x in a for y in b)
    rows = [("X1/X3 (all drains)", group("x1"), group("x3")),
            ("X2/X4 (all drains)", group("x2"), group("x4")),
            ("X1n/X3n  (stored 1)", group("x1", "n"), group("x3", "n")),
            ("P2/P4    (stored 1)", pdrain(2), pdrain(4)),
            ("P2/X3n   (stored 1)", pdrain(2), group("x3", "n")),
            ("P4/X1n   (stored 1)", pdrain(4), group("x1", "n")),
            ("X2n/X4n  (stored 0)", group("x2", "n"), group("x4", "n")),
            ("P1/P3    (stored 0)", pdrain(1), pdrain(3)),
            ("P1/X2n   (stored 0)", pdrain(1), group("x2", "n")),
            ("P3/X4n   (stored 0)", pdrain(3), group("x4", "n"))]
    print("DR-8 drain spacing, edge to edge, drawn geometry (um); rule 2.70")
    ok = True
    for name, a, b in rows:
        s = dist(a, b)
        ok &= s >= 2.7 - 1e-9
        print(f"  {name:24s} {s:6.3f}  {'pass' if s >= 2.7 - 1e-9 else 'FAIL'}")
    return ok


# ---------------------------------------------------------------- periphery
# Each device is its own diffusion with a vertical gate; its source, gate and drain come
# out on metal1 stubs at 0.5 um pitch towards a routing channel of horizontal metal2
# tracks, one a net (PMOS row above the channel, NMOS row below, each with its own
# tracks, so no stub crosses another). Nets that leave a channel half go on metal3
# verticals, one x a net. A source or drain on the row's supply goes straight to the
# tap rail in li.
def read_devices(name):
    text = (NETS / f"{name}.spice").read_text().replace("\n+", " ")
    devs = {}
    for line in text.splitlines():
        w = line.split()
        if w and w[0].upper().startswith("XM"):
            size = {k: re.search(rf"\b{k}=([\d.]+)", line) for k in ("W", "L")}
            if not all(size.values()):
                raise ValueError(f"{name}.spice: {w[0]} has no numeric W and L")
            size = {k: float(m[1]) for k, m in size.items()}
            devs[w[0][1:]] = dict(d=w[1], g=w[2], s=w[3], b=w[4], model=w[5], **size)
    if not devs:
        raise ValueError(f"{name}.spice holds no transistor")
    return devs


def centres(items, xc):
    """Device x positions, the row centred on xc: 0.5 between stubs of neighbours, 0.27
    between their diffusions."""
    xs, prev = [0.0], None
    for it in items:
        uo = max(0.5, it["L"] / 2 + 0.14)
        if prev:
            xs.append(xs[-1] + max(prev[0] + uo + 0.5, prev[1] / 2 + it["L"] / 2 + 0.84))
        prev = (uo, it["L"])
    shift = round((xc - xs[-1] / 2) / 0.005) * 0.005
    return [x + shift for x in xs]


def row(d, items, xc, y0, up, rail, wmax):
    """Draw a row of devices (dicts with W, L, s, g, d nets), diffusion from y0 away from
    the channel (up = True: PMOS row, the channel below). Returns [(net, x, y_pin)]."""
    sgn = 1 if up else -1
    Y = lambda v: y0 + sgn * v
    box = lambda layer, x0_, v0, x1_, v1: d.box(layer, x0_, Y(v0), x1_, Y(v1))
    v_rail = wmax + 0.505        # tap rail centre: 0.3 clear of the widest diffusion
    pins, xs = [], centres(items, xc)
    for it, x in zip(items, xs):
        W, L = it["W"], it["L"]
        uo = max(0.5, L / 2 + 0.14)               # stub offset: 0.5 pitch keeps 0.18 between 0.32 stubs
        box(DIFF, x - L / 2 - 0.285, 0, x + L / 2 + 0.285, W)   # 0.285: licon 0.055 off the gate, 0.06 inside
        box(POLY, x - L / 2, -0.885, x + L / 2, W + 0.13)
        box(POLY, x - max(L / 2, 0.135), -1.05, x + max(L / 2, 0.135), -0.72)
        d.sq(LICON, x, Y(-0.885), 0.17)       # gate contact 0.8 off the diffusion, clear of the li jogs
        d.sq(NPC, x, Y(-0.885), 0.37)
        box(LI, x - 0.165, -1.05, x + 0.165, -0.72)
        d.sq(MCON, x, Y(-0.885), 0.17)
        pins.append((it["g"], x, Y(-0.885)))
        n = max(1, int((W - 0.29) / 0.34 + 1e-6) + 1)
        vs = [W / 2 + (k - (n - 1) / 2) * 0.34 for k in range(n)]
        for side, net in ((-1, it["s"]), (1, it["d"])):
            uc = side * (L / 2 + 0.14)
            for v in vs:
                d.sq(LICON, x + uc, Y(v), 0.17)
            if net == rail:
                box(LI, x + uc - 0.085, vs[0] - 0.165, x + uc + 0.085, v_rail)
                continue
            box(LI, x + uc - 0.085, -0.52, x + uc + 0.085, vs[-1] + 0.165)
            xo = x + side * uo
            box(LI, min(x + uc, xo) - 0.085, -0.52, max(x + uc, xo) + 0.085, -0.35)
            box(LI, xo - 0.085, -1.05, xo + 0.085, -0.35)
            d.sq(MCON, xo, Y(-0.885), 0.17)
            pins.append((net, xo, Y(-0.885)))
    xl, xr = xs[0] - 1.0, xs[-1] + 1.0
    return pins, (xl, xr), Y(v_rail), Y


def rail(d, xl, xr, y, kind):
    d.box(TAP, xl, y - TH, xr, y + TH)
    d.box(NSDM if kind == "p" else PSDM, xl - 0.125, y - TH - 0.125, xr + 0.125, y + TH + 0.125)
    d.box(LI, xl, y - 0.085, xr, y + 0.085)
    d.box(M1, xl, y - 0.17, xr, y + 0.17)
    x = xl + 0.3
    while x < xr - 0.3:
        d.sq(LICON, x, y, 0.17)
        d.sq(MCON, x, y, 0.17)
        x += 0.5


def expand(devs, names, kind):
    """Row entries: 'MP1' a device, 'MNL1/2' half of its width (a finger of a split
    device), 'D W L' a dummy with every terminal on the row's supply."""
    supply = "VDD" if kind == "p" else "VSS"
    out = []
    for n in names:
        if n.startswith("D "):
            _, w, l = n.split()
            out.append(dict(name="dummy", W=float(w), L=float(l), s=supply, g=supply, d=supply))
        else:
            base, _, k = n.partition("/")
            dv = dict(devs[base], name=base)
            dv["W"] = round(dv["W"] / int(k or 1), 3)
            out.append(dv)
    return out


BLOCKS = [  # (cell, instance, schematic, port map, [(PMOS row, NMOS row), ...])
    ("precharge", "xpre", "precharge", {"BL": "BL1", "BLB": "BLB1"},
     [(["MP1", "MPEQ", "MP2"], [])]),
    ("write_driver", "xwd", "write_driver", {"BL": "BL1", "BLB": "BLB1"},
     [(["MPI", "MP1a", "MP1b", "MP2b", "MP2a"], ["MNI", "MN1a", "MN1b", "MN2b", "MN2a"])]),
    # three blocks: the latch (isolation and latch pairs A B B A between dummies, common
    # centroid); the clocked Q inverter, keeper and output with their dummies mirrored beside
    # them (equal load on SAT and SAC); the SAE delay chain, pulse NAND and EN inverter
    ("sense_amp", "xsa", "sense_amp", {"BL": "BL1", "BLB": "BLB1"},
     [(["D 0.5 0.15", "MPI1/2", "MPI2/2", "MPI2/2", "MPI1/2", "D 0.5 0.15", "D 0.5 0.3",
        "MPL1/2", "MPL2/2", "MPL2/2", "MPL1/2", "D 0.5 0.3"],
       ["D 1.0 0.3", "MNL1/2", "MNL2/2", "MNL2/2", "MNL1/2", "D 1.0 0.3", "MNT"]),
      (["MPC1", "MPC2", "MPK", "MPKE", "MPO", "MPOD", "MPKDE", "MPKD", "MPC2D", "MPC1D"],
       ["MNC1", "MNC2", "MNK", "MNKE", "MNO", "MNOD", "MNKDE", "MNKD", "MNC2D", "MNC1D"]),
      (["MPD1", "MPD2", "MPD3", "MPD4", "MPD5", "MPG1", "MPG2", "MPG3"],
       ["MND1", "MND2", "MND3", "MND4", "MND5", "MNG1", "MNG2", "MNG3"])]),
]
CORE_PORTS = ["BL0", "BLB0", "BL1", "BLB1", "BL2", "BLB2", "WL0", "WL1", "WL2",
              "PRE_N", "WDE", "WDE_N", "DR", "SAE", "Q", "VDD", "VSS"]
FIXED_X = {"BL1": 9 + CX[2], "BLB1": 9 + CX[1], "VDD": 9 + GX[1], "VSS": 9.0}   # the middle column's metal2
TRACK = 0.52       # metal2 track pitch: tracks as wide as a via2 pad (0.37), 0.15 apart, one net a track
X_MID = 9 + 4.5    # rows centred under the middle column


def draw_periphery(top_y):
    """Blocks stacked down from top_y. Returns the block cells (each with .tracks: (net, y,
    x_min, x_max) and .rails: (net, x, y)) and the bottom y."""
    cells, y_t = [], top_y
    for cname, inst, sch, pmap, rows in BLOCKS:
        d = Draw(cname)
        d.tracks, d.rails = [], []
        devs = read_devices(sch)
        used = {}
        def gnet(n):
            return n if n in ("VDD", "VSS") else pmap.get(n, n if n in CORE_PORTS else f"{inst}.{n}")
        for prow, nrow in rows:
            ip, inn = expand(devs, prow, "p"), expand(devs, nrow, "n")
            for it in ip + inn:
                if it["name"] != "dummy":
                    used[it["name"]] = used.get(it["name"], 0) + it["W"]
                for k in "sgd":
                    it[k] = gnet(it[k])
            wp = max(i["W"] for i in ip)
            y_pd = y_t - 2 * TH - 0.3 - wp            # PMOS diffusions 0.3 under the VDD tap rail
            pins_p, (xl, xr), yr, _ = row(d, ip, X_MID, y_pd, True, "VDD", wp)
            d.box(PSDM, xl + 0.05, y_pd - 0.125, xr - 0.05, yr - TH - 0.125)
            tracks, y = [], y_pd - 0.885 - 0.66       # first track 0.66 under the pins
            for n in dict.fromkeys(p[0] for p in pins_p):
                tracks.append((pins_p, n, y))
                y -= TRACK
            rails = [("VDD", yr, xl, xr, "p")]
            if inn:
                nets_n = [n for it in inn for n in [it["g"]] + [m for m in (it["s"], it["d"]) if m != "VSS"]]
                for n in dict.fromkeys(nets_n):
                    tracks.append(("n", n, y))
                    y -= TRACK
                wn = max(i["W"] for i in inn)
                y_nd = y + TRACK - 0.66 - 0.885
                pins_n, (xl2, xr2), yr2, _ = row(d, inn, X_MID, y_nd, False, "VSS", wn)
                d.box(NSDM, xl2 + 0.05, y_nd + 0.125, xr2 - 0.05, yr2 + TH + 0.125)
                rails.append(("VSS", yr2, xl2, xr2, "n"))
                tracks = [(pins_n if t[0] == "n" else t[0], t[1], t[2]) for t in tracks]
                y_b = yr2 - TH
            else:
                y_b = y
            for net, yy, a, b, kind in rails:
                a, b = min(a, FIXED_X[net] - 0.5), max(b, FIXED_X[net] + 0.5)
                rail(d, a, b, yy, kind)
                if kind == "p":   # the well holds the PMOS row and its tap rail, 0.18 round
                    d.box(NWELL, a - 0.18, y_pd - 0.3, b + 0.18, yy + TH + 0.18)
                d.stack(FIXED_X[net], yy, "m1", "m2")
                d.rails.append((net, FIXED_X[net], yy))
            # tracks: metal2 from the leftmost to the rightmost pin, via1 on each stub
            for pins, net, yy in tracks:
                xs = [x for n, x, yp in pins if n == net]
                for n, x, yp in pins:
                    if n == net:
                        d.box(M1, x - 0.16, min(yy, yp) - 0.16, x + 0.16, max(yy, yp) + 0.16)
                        d.stack(x, yy, "m1", "m2")
                d.tracks.append((net, yy, min(xs), max(xs)))
            y_t = y_b - 1.2
        for name, dv in devs.items():   # every schematic device drawn, at its whole width
            if abs(used.get(name, 0) - dv["W"]) > 1e-6:
                raise ValueError(f"{cname}: {name} drawn {used.get(name, 0)} of W={dv['W']}")
        cells.append(d)
    return cells, y_t


def main(out="build/layout"):
    OUT = Path(out)
    OUT.mkdir(parents=True, exist_ok=True)
    dice = draw_dice()
    core = Draw("core")
    # 3 x 3 tile; odd rows mirrored so that rows share their n-wells and p-tap rings
    cells_um = {}
    for r in range(3):
        for c in range(3):
            if r % 2:
                t = db.DTrans(db.DTrans.M0, db.DVector(9 * c, H * (r + 1)))
            else:
                t = db.DTrans(db.DVector(9 * c, H * r))
            core.cell.insert(db.DCellInstArray(dice.cell_index(), t))
            cells_um[f"xc{r}{c}"] = (t, [9 * c, H * r, 9 * c + CELLW, H * (r + 1)])
    tile = [0.0, 0.0, 3 * CELLW, 3 * H]

    # periphery under column 1: its metal2 bitlines and supply straps come down to metal3
    per, _ = draw_periphery(-1.5)
    points = {net: [-0.8] for net in FIXED_X}
    for net, x in FIXED_X.items():
        core.box(M2, x - 0.16, -0.8 - 0.185, x + 0.16, 0.0)
        core.stack(x, -0.8, "m2", "m3")
    for d in per:
        core.cell.insert(db.CellInstArray(d.cell.cell_index(), db.Trans()))
    tracks = [t for d in per for t in d.tracks]
    count = {}
    for net, *_ in tracks:
        count[net] = count.get(net, 0) + 1
    # metal3 verticals: one for each net that leaves its channel half, placed as near its pins
    # as the others allow (0.37 wide, 0.7 between centres where their spans overlap)
    spans = {}
    for net, yy, a, b in tracks:
        s_ = spans.setdefault(net, [yy, yy, []])
        s_[0], s_[1] = min(s_[0], yy), max(s_[1], yy)
        s_[2] += [a, b]
    net_x, taken = dict(FIXED_X), []
    for net, x in FIXED_X.items():
        ys = [y for d in per for n, _, y in d.rails if n == net] + spans.get(net, [0.0])[:1]
        taken.append((x, min(ys), -0.8))
    for net in sorted(spans, key=lambda n: spans[n][0] - spans[n][1]):
        lo, hi, xs = spans[net]
        if net in net_x or not (count[net] > 1 or net in CORE_PORTS):
            continue
        want = sorted(xs)[len(xs) // 2]
        for k in range(400):
            x = want + (k + 1) // 2 * 0.05 * (1 if k % 2 else -1)
            if x > 0.4 and all(abs(x - x2) >= 0.7 for x2, l2, h2 in taken if l2 <= hi + 0.6 and h2 >= lo - 0.6):
                break
        net_x[net] = round(x / 0.005) * 0.005
        taken.append((net_x[net], lo, hi))
    for d in per:
        for net, yy, a, b in d.tracks:
            x = net_x.get(net)
            d.box(M2, min(a, x or a) - 0.185, yy - 0.185, max(b, x or b) + 0.185, yy + 0.185)
            if x is not None:
                core.stack(x, yy, "m2", "m3")
                points.setdefault(net, []).append(yy)
        for net, x, yy in d.rails:
            core.stack(x, yy, "m2", "m3")
            points[net].append(yy)
    for net, x in net_x.items():
        ys = points[net]
        y0 = min(min(ys), max(ys) - 0.3)   # at least 0.67 long: metal3 area 0.24
        core.box(M3, x - 0.185, y0 - 0.185, x + 0.185, max(ys) + 0.185)
        if net in CORE_PORTS:
            core.text(M3, net, x, min(ys))

    # ports and storage nodes, labelled in the top cell
    for c in range(3):
        core.text(M2, f"BLB{c}", 9 * c + CX[1], 3 * H - 0.3)
        core.text(M2, f"BL{c}", 9 * c + CX[2], 3 * H - 0.3)
    for r in range(3):
        y = H * r + (H - 0.9 if r % 2 else 0.9)
        core.text(M3, f"WL{r}", 0.5, y)
    core.text(M1, "VSS", 0.5, 0.0)
    core.text(M1, "VDD", 0.5, H)
    node_at = {"x1": (GX[0], 3.2), "x2": (GX[1], 3.2), "x3": (GX[2], 3.2), "x4": (GX[-1], 3.2)}
    drains = dice_drains(dice)
    records = []
    for name, (t, box) in cells_um.items():
        tf = t
        for node, (x, y) in node_at.items():
            p = tf * db.DPoint(x, y)
            core.text(M1, f"{name}/{node}", p.x, p.y)
        for dev, (node, kind, r) in sorted(drains.items(), key=lambda kv: (kv[1][0], kv[0])):
            b = tf * db.DBox(*r)
            records.append({"cell": name, "node": node, "type": kind, "device": dev,
                            "rect_um": [round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)]})
    records.append({"tile_um": tile, "cells": {k: [round(v, 3) for v in b] for k, (t, b) in cells_um.items()}})
    (OUT / "drains.json").write_text(json.dumps(records, indent=1) + "\n")

    ly.write(str(OUT / "core.gds"))
    bb = core.cell.dbbox()
    print(f"dice_cell {CELLW:.3f} x {H:.3f} um; tile {tile[2]:.3f} x {tile[3]:.3f} um; "
          f"core {bb.width():.3f} x {bb.height():.3f} um")
    ok = spacing_table(drains)
    print(f"wrote {OUT / 'core.gds'} and {OUT / 'drains.json'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))
