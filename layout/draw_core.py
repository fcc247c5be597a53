#!/usr/bin/env python3
"""Draw the lessflip core: a 3 x 3 tile of the 12-T DICE cell and, under its middle
column, that column's precharge, write driver and sense amplifier.

    $PYTHON_EXE layout/draw_core.py [OUTDIR]      (default build/layout)

Writes OUTDIR/core.gds (cells dice_cell, precharge, write_driver, sense_amp,
column_periphery, core) and OUTDIR/drains.json, and prints the drain-spacing table of design rule DR-8.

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
Y_N0, Y_JOG, Y_N1 = 0.665, 1.475, 2.16   # n strip: 0.42 wide (access) up to the jog, 0.84 (pull-down) above
Y_BIT, Y_XN, Y_VSS = 0.81, 1.39, 2.015   # licon centres: bitline, node, source
WL_Y = (0.95, 1.25)               # access gate (the wordline in poly), L = 0.3: the strip and the
                                  # bitline contact moved 0.15 down, the node side and the pitch kept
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
            d.box(LI, x - 0.165, Y_BIT - 0.165, x + 0.165, Y_BL)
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
# The column's periphery is drawn within the 9.0 um column pitch, in the column's own
# coordinates (its left edge at x = 0, the tile's bottom edge at y = 0), as the cell
# column_periphery that the core places once, under its middle column, and the array once
# under each column. It is drawn as rows of devices with horizontal diffusion and vertical
# gates, like a standard-cell row: a top row and a bottom row face each other across a
# routing channel, and each row's supply rail (tap, li and metal1, the full column width)
# is shared with the next pair's row of the same type. Devices that share a source or drain net abut on one diffusion; a
# series node used by nothing else gets no contact. Gates and contacted nodes come out on
# metal1 pins at 0.5 um or more apart, a gate at its own x and a shared node between its
# two gates; nets in the supply go straight to the rail in li.
# In the channel each net has a metal2 track in the top half (for the top row's pins) and/or
# one in the bottom half (for the bottom row's), packed left edge first so that nets whose
# spans do not overlap share a track; a net with a pin right above its own pin in the other
# row joins them with a straight metal1 vertical, and two halves of one net are joined by
# such a vertical, by metal1 in a free column, or by the net's metal3. Nets that leave
# their channel (and the core's ports) have one metal3 vertical each, as near their pins
# as the others allow.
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


def up5(v):
    """Round up to the 5 nm grid."""
    return math.ceil(v / 0.005 - 1e-6) * 0.005


X_LO, X_HI, X_MID = 0.0, 9.0, 4.5       # the column, its centre (the column's own x)
PIN = 0.65         # gate and node pins: 0.65 from the diffusion into the channel (gate pad 0.485 off it)
T0, TP = 0.35, 0.52   # first track from the pins, track pitch (0.32 tracks, 0.2 apart)
TW = 0.32          # metal2 track width: encloses via1 by 0.085 and via2 by 0.06 across, no pads
SUPPLY = {"p": "VDD", "n": "VSS"}

# Rows from the tile down, in pairs (top row, bottom row) across a channel; '|' starts a new
# diffusion; 'NAME/2' is half of a device (a finger); 'D W L' a dummy, all on the row's supply.
BLOCKS = [
    ("precharge", "xpre", "precharge",
     [(None, ["MP2", "MPEQ", "MP1"])]),
    ("write_driver", "xwd", "write_driver",
     [(["MPI", "|", "MP2b", "MP2a", "MP1a", "MP1b"], ["MNI", "|", "MN2b", "MN2a", "MN1a", "MN1b"])]),
    # latch: drawn as its own mirror image about the column's axis, SAT's half on the right
    # (over BL, as the cell's bitlines run) and SAC's on the left: NMOS row
    # BLB I2 SAC L2 TAIL T/2 VSS T/2 TAIL L1 SAT I1 BL, PMOS row BLB I2 SAC L2 VDD L1 SAT I1 BL,
    # and their channel as a mirror image too (plan_mirror): SAE on a track above and one
    # below the pair SAT, SAC, so that each of them lies beside one SAE track of the same span.
    # Then the clocked Q inverter, keeper and output and, beside them, their dummies (equal
    # load on SAT and SAC): the dummy on SAC's side, the Q stage on SAT's; the NMOS row set
    # 0.5 over, so that each EN and ENN gate of the PMOS row is right above one of the NMOS
    # row. Then the SAE delay chain, the pulse NAND and the EN inverter, gate over gate and
    # drain over drain, so that EN and ENN cross one rail from the chain to the Q stage.
    # A third entry: the pitch grid that keeps a pair's columns in line; a fourth: the track
    # order of a mirrored channel.
    ("sense_amp", "xsa", "sense_amp",
     [(["MNI2", "MNL2", "MNT/2", "MNT/2", "MNL1", "MNI1"],
       ["@1.035", "MPI2", "MPL2", "MPL1", "MPI1"], 0.005,
       ["xsa.SDB", "xsa.TAIL", "SAE^", "xsa.SAT", "xsa.SAC", "SAE_", "BLB1 BL1"]),
      (["MPOD", "MPKDE", "MPKD", "MPC2D", "MPC1D", "|", "MPO", "MPKE", "MPK", "MPC2", "MPC1"],
       ["@0.5", "MNC1D", "MNC2D", "MNKD", "MNKDE", "MNOD", "|", "MNC1", "MNC2", "MNK", "MNKE", "MNO"], 0.25),
      (["MND1", "MND2", "|", "MND3", "MND4", "|", "MND5", "MNG1", "MNG2", "|", "MNG3"],
       ["MPD1", "MPD2", "|", "MPD3", "MPD4", "|", "MPD5", "MPG1", "MPG2", "MPG3"], 0.25)]),
]
CORE_PORTS = ["BL0", "BLB0", "BL1", "BLB1", "BL2", "BLB2", "WL0", "WL1", "WL2",
              "PRE_N", "WDE", "WDE_N", "DR", "SAE", "Q", "VDD", "VSS"]
FIXED_X = {"BL1": CX[2], "BLB1": CX[1], "VDD": GX[1], "VSS": X_LO}   # the column's metal2 from the tile
# VSS runs on the column's left edge, shared with the neighbour; where a channel track takes
# it, its metal3 widens into the column (to 0.4) and the via sits at 0.215, so that the
# track stays inside the column
EDGE_VIA = {"VSS": X_LO + 0.215}
APART = [{"xsa.EN", "xsa.ENN"}]   # nets that switch against each other: metal3 1.4 apart, not 0.7
MIRROR = {"xsa.SAT": "xsa.SAC", "xsa.SAC": "xsa.SAT", "BL1": "BLB1", "BLB1": "BL1"}   # images across the axis
# metal3 set by hand, each the image of another across the axis: the latch nodes, and the
# two nets that switch with the latch (SAE rising, SDB falling) on two verticals each, so
# that SAT and SAC see them alike
M3_AT = {"xsa.SAT": (X_MID + 1.6,), "xsa.SAC": (X_MID - 1.6,),
         "SAE": (X_MID - 2.3, X_MID + 2.3), "xsa.SDB": (X_MID - 3.7, X_MID + 3.7)}
M2_PORTS = {"Q"}   # a port that stays in its channel: labelled on its metal2 track, no metal3
M2_LABELS = []
PROBES = {"xsa.SAT": "xsa/sat", "xsa.SAC": "xsa/sac", "xsa.EN": "xsa/en"}       # inner nets labelled for benches


def place_row(devs, names, gnet):
    """Devices of one row with their orientation, x (row from 0) and nodes; raises if a
    listed abutment has no common net."""
    out, strip = [], []
    real = [devs[n.partition("/")[0]] for n in names if n != "|" and n[0] not in "D@"]
    sup = SUPPLY["p" if "pfet" in real[0]["model"] else "n"]
    for n in names + ["|"]:
        if n.startswith("@"):
            continue
        if n != "|":
            if n.startswith("D "):
                _, w, l = n.split()
                strip.append(dict(name="dummy", W=float(w), L=float(l), s=sup, g=sup, d=sup))
            else:
                base, _, k = n.partition("/")
                dv = dict(devs[base], name=base)
                dv["W"] = round(dv["W"] / int(k or 1), 3)
                for t in "sgd":
                    dv[t] = gnet(dv[t])
                strip.append(dv)
            continue
        for i, dv in enumerate(strip):
            if i == 0:
                nxt = strip[1] if len(strip) > 1 else None
                flip = nxt is not None and dv["s"] in (nxt["s"], nxt["d"]) and dv["d"] not in (nxt["s"], nxt["d"])
            else:
                prev = strip[i - 1]["right"]
                if prev not in (dv["s"], dv["d"]):
                    raise ValueError(f"{dv['name']} shares no net with its left neighbour")
                flip = dv["s"] != prev
            dv["left"], dv["right"] = (dv["d"], dv["s"]) if flip else (dv["s"], dv["d"])
            dv["shared"] = i > 0
        out += strip
        strip = []
    return out


def row_x(items, kind, internal, grid=0.005, start=0.0):
    """Gate x of a row's devices from the first at start, each pitch rounded up to grid,
    and the row's extent (diffusion and pins)."""
    sup = SUPPLY[kind]
    def nkind(net):
        return "rail" if net == sup else "int" if internal(net) else "stub"
    # x positions
    xs = [start]
    for a, b in zip(items, items[1:]):
        if b["shared"]:
            # the node's contact centred between the gates' edges, a stub pin there 0.5
            # from either gate's pin; where the widths differ, the wider diffusion runs 0.25
            # past its gate and stays 0.075 from the narrower one's
            k = nkind(b["left"])
            p = a["L"] / 2 + b["L"] / 2 + (0.21 if k == "int" else 0.28)
            p = max(p, 0.5, 1.0 + abs(a["L"] - b["L"]) / 2 if k == "stub" else 0.0)
            if abs(a["W"] - b["W"]) > 1e-6:
                p = max(p, a["L"] / 2 + b["L"] / 2 + 0.325)
        else:
            nst = (nkind(a["right"]) == "stub") + (nkind(b["left"]) == "stub")
            p = max(a["L"] / 2 + b["L"] / 2 + 2 * 0.285 + 0.27, 0.5 * (1 + nst))
        xs.append(xs[-1] + math.ceil(p / grid - 1e-6) * grid)
    lo = min(min(x - it["L"] / 2 - 0.285 for x, it in zip(xs, items)), xs[0] - 0.5)
    hi = max(max(x + it["L"] / 2 + 0.285 for x, it in zip(xs, items)), xs[-1] + 0.5)
    return xs, lo, hi


def draw_row(d, items, kind, y0, up, internal, shift, grid=0.005, start=0.0):
    """Draw a row: diffusion from y0 away from the channel (up: the channel below), gates at
    row_x + shift. Returns the pins [(net, x, y)], the rail's y and the diffusion's x extent."""
    sup = SUPPLY[kind]
    def nkind(net):
        return "rail" if net == sup else "int" if internal(net) else "stub"
    xs, _, _ = row_x(items, kind, internal, grid, start)
    xs = [x + shift for x in xs]
    sgn = 1 if up else -1
    Y = lambda v: y0 + sgn * v
    box = lambda layer, xa, va, xb, vb: d.box(layer, xa, Y(va), xb, Y(vb))
    wmax = max(it["W"] for it in items)
    v_rail = wmax + 0.505            # tap rail centre: 0.3 clear of the widest diffusion
    pins = []
    for i, (it, x) in enumerate(zip(items, xs)):
        W, L = it["W"], it["L"]
        shl = it["shared"]
        shr = i + 1 < len(items) and items[i + 1]["shared"]
        def mid(j):   # centre between the gates of items j and j + 1
            return (xs[j] + items[j]["L"] / 2 + xs[j + 1] - items[j + 1]["L"] / 2) / 2
        if shl:
            xl = min(mid(i - 1), x - L / 2 - 0.25) if W > items[i - 1]["W"] + 1e-6 else mid(i - 1)
        else:
            xl = x - L / 2 - 0.285
        if shr:
            xr = max(mid(i), x + L / 2 + 0.25) if W > items[i + 1]["W"] + 1e-6 else mid(i)
        else:
            xr = x + L / 2 + 0.285
        box(DIFF, xl, 0, xr, W)
        box(POLY, x - L / 2, -PIN, x + L / 2, W + 0.13)
        box(POLY, x - max(L / 2, 0.135), -PIN - 0.165, x + max(L / 2, 0.135), -PIN + 0.165)
        d.sq(LICON, x, Y(-PIN), 0.17)
        box(LI, x - 0.165, -PIN - 0.165, x + 0.165, -PIN + 0.165)
        d.sq(MCON, x, Y(-PIN), 0.17)
        pins.append((it["g"], x, Y(-PIN)))
        # nodes: the left one unless shared (drawn by the left neighbour), and the right one
        nodes = [] if shl else [(it["left"], x - L / 2 - 0.14, x - 0.5, W)]
        if shr:
            nb = items[i + 1]
            nodes.append((it["right"], mid(i), mid(i), min(W, nb["W"])))
        else:
            nodes.append((it["right"], x + L / 2 + 0.14, x + 0.5, W))
        for net, xc, xo, wn in nodes:
            k = nkind(net)
            if k == "int":
                continue
            n = max(1, int((wn - 0.29) / 0.34 + 1e-6) + 1)
            vs = [wn / 2 + (j - (n - 1) / 2) * 0.34 for j in range(n)]
            for v in vs:
                d.sq(LICON, xc, Y(v), 0.17)
            if k == "rail":
                box(LI, xc - 0.085, vs[0] - 0.165, xc + 0.085, v_rail)
                continue
            if abs(xo - xc) < 1e-6:
                box(LI, xc - 0.085, -PIN - 0.165, xc + 0.085, vs[-1] + 0.165)
            else:
                box(LI, xc - 0.085, -0.27, xc + 0.085, vs[-1] + 0.165)
                box(LI, min(xc, xo) - 0.085, -0.27, max(xc, xo) + 0.085, -0.10)
                box(LI, xo - 0.085, -PIN - 0.165, xo + 0.085, -0.10)
            d.sq(MCON, xo, Y(-PIN), 0.17)
            pins.append((net, xo, Y(-PIN)))
    gx = [x for x in xs]
    d.box(NPC, min(gx) - 0.185, Y(-PIN) - 0.185, max(gx) + 0.185, Y(-PIN) + 0.185)
    dl = min(x - it["L"] / 2 - 0.285 for x, it in zip(xs, items))
    dr = max(x + it["L"] / 2 + 0.285 for x, it in zip(xs, items))
    px = [p[1] for p in pins]
    if dl < X_LO + 0.2 - 1e-6 or dr > X_HI - 0.2 + 1e-6 or min(px) < X_LO + 0.2 or max(px) > X_HI - 0.2:
        raise ValueError(f"row {[it['name'] for it in items]} does not fit the column: {dl:.3f} to {dr:.3f}")
    # implant over the row up to the rail's, and the n-well round a PMOS row and its rail
    imp = PSDM if kind == "p" else NSDM
    d.box(imp, X_LO, Y(-0.125), X_HI, Y(v_rail - TH - 0.125))
    if kind == "p":
        d.box(NWELL, X_LO, Y(-0.3), X_HI, Y(v_rail + TH + 0.18))
    return pins, Y(v_rail), (dl, dr)


def rail(d, y, kind):
    """Tap rail (n-tap for VDD under a PMOS row, p-tap for VSS), li and metal1, the column's
    width, so that neighbouring columns' rails abut."""
    d.box(TAP, X_LO + 0.2, y - TH, X_HI - 0.2, y + TH)
    d.box(NSDM if kind == "p" else PSDM, X_LO, y - TH - 0.125, X_HI, y + TH + 0.125)
    d.box(LI, X_LO, y - 0.085, X_HI, y + 0.085)
    d.box(M1, X_LO, y - 0.17, X_HI, y + 0.17)
    x = X_LO + 0.5
    while x < X_HI - 0.4:
        d.sq(LICON, x, y, 0.17)
        d.sq(MCON, x, y, 0.17)
        x += 0.5


class NeedM3(Exception):
    """A net whose two halves find no free column: it is joined by a metal3 of its own."""


def plan_channel(top, bot, ext, fixed_cols=()):
    """Tracks of one channel. top, bot: pins [(net, x)]; ext: {net: metal3 x}. Returns
    {'up': [(net, a, b, [xs])...] per track, 'lo': ..., 'vert': [(net, x)], 'joint': [(net, x)]}."""
    nets = list(dict.fromkeys([n for n, _ in top] + [n for n, _ in bot]))
    allx = [x for _, x in top] + [x for _, x in bot]
    spans = {"up": [], "lo": []}
    vert, joint = [], []
    for net in nets:
        tx = sorted({round(x, 3) for n, x in top if n == net})
        bx = sorted({round(x, 3) for n, x in bot if n == net})
        al = [x for x in tx if x in bx]
        to = [x for x in tx if x not in al]
        bo = [x for x in bx if x not in al]
        e = list(ext[net]) if isinstance(ext.get(net), tuple) else [ext[net]] if net in ext else []
        pts = len(to) + len(bo) + len(al) + len(e)
        vert += [(net, x) for x in al]
        if pts <= 1:
            if not al:
                raise ValueError(f"{net}: a single pin, connected to nothing")
            continue
        up, lo = bool(to), bool(bo)
        if not up and not lo:
            up = True
        j = []
        if up and lo and not al and not e:     # join the halves in a free column
            want = (min(to + bo) + max(to + bo)) / 2
            for k in range(400):
                x = round(want + (k + 1) // 2 * 0.05 * (1 if k % 2 else -1), 3)
                if X_LO + 0.3 <= x <= X_HI - 0.3 and all(abs(x - x2) >= 0.5 for x2 in allx + [q for _, q in joint] + list(fixed_cols)):
                    break
            else:
                raise NeedM3(net)
            joint.append((net, x))
            j = [x]
        if up:     # span, and where metal1 comes onto the track (not at the metal3)
            xs = to + al + e + j
            spans["up"].append((net, min(xs), max(xs), to + al + j))
        if lo:
            xs = bo + al + e + j
            spans["lo"].append((net, min(xs), max(xs), bo + al + j))
    plan = {"vert": vert, "joint": joint}
    for half in ("up", "lo"):
        tracks = []
        for it in sorted(spans[half], key=lambda t: (t[1], t[2])):
            for tr in tracks:
                if it[1] >= tr[-1][2] + 0.6:
                    tr.append(it)
                    break
            else:
                tracks.append([it])
        plan[half] = tracks
    return plan


def channel_height(plan, one_side=False):
    if "rows" in plan:
        return 2 * T0 + (len(plan["rows"]) - 1) * TP
    nu, nl = len(plan["up"]), len(plan["lo"])
    return 2 * T0 + max(0, nu + nl - 1) * TP


def plan_mirror(top, bot, ext, order):
    """A channel drawn as its own mirror image about the column's axis: tracks in the given
    order from the top row down, one string a track ('A B' two nets on one; 'N^' the track
    of N's top-row pins, 'N_' of its bottom-row pins). Each track spans the mirror hull of
    its net's pins and metal3, and of its partner's (MIRROR), so that a pair's tracks are
    each other's images and a net on the axis spans equally both ways."""
    keys = {}
    for i, t in enumerate(order):
        for key in t.split():
            keys[key] = i
    def track(net, side):
        for key in (net + side, net):
            if key in keys:
                return key
        raise ValueError(f"{net}: no track in the channel's order")
    pts = {}
    for pins, side in ((top, "^"), (bot, "_")):
        for net, x in pins:
            pts.setdefault(track(net, side), []).append(x)
    for key in keys:
        net = key.rstrip("^_")
        if net in ext:
            pts.setdefault(key, []).extend(ext[net] if isinstance(ext[net], tuple) else [ext[net]])
    rows = [[] for _ in order]
    for key, i in keys.items():
        net, side = key.rstrip("^_"), key[len(key.rstrip("^_")):]
        own = pts.get(key, [])
        mate = MIRROR.get(net, net) + side
        image = [2 * X_MID - x for x in pts.get(mate, [])]
        hull = own + image
        rows[i].append((net, min(hull), max(hull), key))
    return {"rows": rows, "track": track}


def draw_mirror(d, plan, y_tp, top, bot):
    """Draw a plan_mirror channel from its top pins (at y_tp) down; every pin reaches its
    net's track by a straight metal1. Returns {net: [track y]}."""
    ys, at = {}, {}
    for k, row in enumerate(plan["rows"]):
        y = y_tp - T0 - k * TP
        for net, a, b, key in row:
            d.box(M2, a - 0.185, y - TW / 2, b + 0.185, y + TW / 2)
            ys.setdefault(net, []).append(y)
            at[key] = y
    y_bp = y_tp - 2 * T0 - (len(plan["rows"]) - 1) * TP
    for pins, side, y_pin in ((top, "^", y_tp), (bot, "_", y_bp)):
        for net, x in pins:
            y = at[plan["track"](net, side)]
            d.sq(VIA, x, y, 0.15)
            d.box(M1, x - 0.16, min(y, y_pin) - 0.16, x + 0.16, max(y, y_pin) + 0.16)
    return ys


def draw_channel(d, plan, y_tp, y_bp, top, bot):
    """Draw a planned channel between the top pins (at y_tp) and the bottom pins (y_bp).
    Returns {net: [track y]} for the metal2-metal3 vias."""
    ys, where = {}, {}
    for half, sgn, y_pin in (("up", -1, y_tp), ("lo", 1, y_bp)):
        for k, tr in enumerate(plan[half]):
            y = y_pin + sgn * (T0 + k * TP)
            for net, a, b, xs in tr:
                d.box(M2, a - 0.185, y - TW / 2, b + 0.185, y + TW / 2)
                ys.setdefault(net, []).append(y)
                where[(net, half)] = y
                for x in xs:     # the metal1 stub and the track enclose the via
                    d.sq(VIA, x, y, 0.15)
    def m1(x, ya, yb):
        d.box(M1, x - 0.16, min(ya, yb) - 0.16, x + 0.16, max(ya, yb) + 0.16)
    for net, x in plan["vert"]:
        m1(x, y_tp, y_bp)
    for net, x in plan["joint"]:
        m1(x, where[(net, "up")], where[(net, "lo")])
    for pins, half, y_pin in ((top, "up", y_tp), (bot, "lo", y_bp)):
        for net, x in pins:
            if any(n == net and abs(q - round(x, 3)) < 1e-6 for n, q in plan["vert"]):
                continue
            m1(x, y_pin, where[(net, half)])
    return ys


def draw_periphery(top_y):
    """The blocks stacked down from top_y (the first channel's top track). Returns the block
    cells, the via points {net: [(x, y)]} that need metal3 (drawn by the caller) and the
    metal3 x of each net."""
    # 1. rows: devices, orientation and pins relative to each row's own base
    chans = []        # per channel: dict(cell, top, bot) items
    cells = []
    for cname, inst, sch, pairs in BLOCKS:
        d = Draw(cname)
        devs = read_devices(sch)
        def gnet(n, inst=inst):
            return n if n in ("VDD", "VSS") else {"BL": "BL1", "BLB": "BLB1"}.get(n, n if n in CORE_PORTS else f"{inst}.{n}")
        used, sd, gates = {}, {}, set()
        rows = []
        for tnames, bnames, *grid in pairs:
            order = grid[1] if len(grid) > 1 else None
            pair = []
            for names in (tnames, bnames):
                if names is None:
                    pair.append(None)
                    continue
                items = place_row(devs, names, gnet)
                items[0]["start"] = float(names[0][1:]) if names[0].startswith("@") else 0.0
                items[0]["grid"] = grid[0] if grid else 0.005
                kinds = {("p" if "pfet" in it["model"] else "n") for it in items if it["name"] != "dummy"}
                kind = kinds.pop()
                for it in items:
                    if it["name"] != "dummy":
                        used[it["name"]] = used.get(it["name"], 0) + it["W"]
                        for t in "sd":
                            sd[it[t]] = sd.get(it[t], 0) + 1
                        gates.add(it["g"])
                pair.append((items, kind))
            rows.append(pair)
        for name, dv in devs.items():   # every schematic device drawn, at its whole width
            if abs(used.get(name, 0) - dv["W"]) > 1e-6:
                raise ValueError(f"{cname}: {name} drawn {used.get(name, 0)} of W={dv['W']}")
        internal = lambda net, sd=sd, gates=gates, inst=inst: (
            net.startswith(inst + ".") and sd.get(net, 0) == 2 and net not in gates and net not in PROBES)
        for pair, (_, _, *g) in zip(rows, pairs):
            chans.append(dict(cell=d, pair=pair, internal=internal, order=g[1] if len(g) > 1 else None))
        cells.append(d)
    # 2. pins with x (rows are centred, so x does not depend on y): draw each row once in a
    # scratch cell to learn them
    # the two rows of a pair share one origin (so that a gate over a gate lines up), the
    # pair centred under the column
    scratch = Layout_scratch()
    for ch in chans:
        ext = [row_x(r[0], r[1], ch["internal"], r[0][0]["grid"], r[0][0]["start"])[1:]
               for r in ch["pair"] if r is not None]
        lo, hi = min(e[0] for e in ext), max(e[1] for e in ext)
        ch["shift"] = round((X_MID - (lo + hi) / 2) / 0.005) * 0.005
        ch["pins"] = []
        for row in ch["pair"]:
            if row is None:
                ch["pins"].append([])
                continue
            items, kind = row
            pins, _, _ = draw_row(scratch, [dict(it) for it in items], kind, 0.0, True, ch["internal"], ch["shift"],
                                  items[0]["grid"], items[0]["start"])
            ch["pins"].append([(n, x) for n, x, _ in pins])
    # 3. metal3: one vertical for each net in more than one channel, or a port; fixed ones
    # for the bitlines and supplies. Spans in channel indices (a rail below channel k is k + 0.5).
    where = {}
    for k, ch in enumerate(chans):
        for pins in ch["pins"]:
            for n, x in pins:
                where.setdefault(n, {}).setdefault(k, []).append(x)
    m3 = {}      # net: (x, first, last)
    rails = []   # (k + 0.5, kind) below channel k where a bottom row has its rail
    for k, ch in enumerate(chans):
        bot = ch["pair"][1]
        if bot is not None and (k + 1 == len(chans) or chans[k + 1]["pair"][0][1] == bot[1]):
            rails.append((k + 0.5, bot[1]))
    for net, x in FIXED_X.items():
        ks = list(where.get(net, {})) + [r for r, kind in rails if SUPPLY[kind] == net]
        m3[net] = (x, -1, max(ks))
    for net, xs in M3_AT.items():
        for i, x in enumerate(xs):
            m3[net + (f"#{i}" if i else "")] = (x, min(where[net]), max(where[net]))
    local = set()     # nets joined by their own metal3 inside one channel
    for k, ch in enumerate(chans):
        pins = ch["pins"][0] + ch["pins"][1]
        while True:
            ext = {n: 0.0 for n, _ in pins if n in m3 or len(where[n]) > 1 or n in CORE_PORTS and n not in M2_PORTS or n in local}
            try:
                plan_channel(ch["pins"][0], ch["pins"][1], ext)
                break
            except NeedM3 as e:
                local.add(e.args[0])
    order = sorted((n for n in where if n not in m3 and (len(where[n]) > 1 or n in CORE_PORTS and n not in M2_PORTS or n in local)),
                   key=lambda n: -(max(where[n]) - min(where[n])))
    for net in order:
        lo_k, hi_k = min(where[net]), max(where[net])
        xs = sorted(x for v in where[net].values() for x in v)
        want = xs[len(xs) // 2]
        for k in range(400):
            x = round(want + (k + 1) // 2 * 0.05 * (1 if k % 2 else -1), 3)
            if X_LO + 0.9 <= x <= X_HI - 0.7 and all(
                    abs(x - x2) >= (1.4 if {net, n2} in APART else 0.7) - 1e-6
                    for n2, (x2, a, b) in m3.items() if a <= hi_k + 0.6 and b >= lo_k - 0.6):
                break
        else:
            raise ValueError(f"no room for the metal3 of {net}: {sorted((round(v[0],3), k) for k, v in m3.items())}")
        m3[net] = (x, lo_k, hi_k)
    # 4. plan the channels, then place rows, rails and channels from the top down
    vias = {}
    y_cursor = top_y
    prev_rail = None
    for k, ch in enumerate(chans):
        top_pins, bot_pins = ch["pins"]
        ext = {n: EDGE_VIA.get(n, M3_AT.get(n, m3[n][0])) for n in set(n for n, _ in top_pins + bot_pins) if n in m3}
        if k > max(where["xsa.SAT"]):   # past the latch nodes' metal3 a net needs its first vertical only
            ext = {n: x[0] if isinstance(x, tuple) else x for n, x in ext.items()}
        plan = plan_mirror(top_pins, bot_pins, ext, ch["order"]) if ch["order"] else plan_channel(top_pins, bot_pins, ext)
        d = ch["cell"]
        t_row, b_row = ch["pair"]
        if t_row is None:   # first channel: its top track at top_y
            y_bp = top_y - T0 - max(0, len(plan["lo"]) - 1) * TP
            y_tp = y_bp + channel_height(plan)
        else:
            items, kind = t_row
            y0 = prev_rail - (max(it["W"] for it in items) + 0.505)
            pins, _, _ = draw_row(d, items, kind, y0, True, ch["internal"], ch["shift"], items[0]["grid"], items[0]["start"])
            y_tp = y0 - PIN
            y_bp = y_tp - max(channel_height(plan), 1.5)
        items, kind = b_row
        y0 = y_bp - PIN
        _, y_rail, _ = draw_row(d, items, kind, y0, False, ch["internal"], ch["shift"], items[0]["grid"], items[0]["start"])
        # the rail below: this block's, shared with the next pair's top row
        rail(d, y_rail, kind)
        if k + 1 < len(chans) and chans[k + 1]["cell"] is not d:
            rail(chans[k + 1]["cell"], y_rail, kind)
        net_r = SUPPLY[kind]
        vias.setdefault(net_r, []).append((FIXED_X[net_r], y_rail, "m1"))
        prev_rail = y_rail
        ys = (draw_mirror(d, plan, y_tp, top_pins, bot_pins) if ch["order"]
              else draw_channel(d, plan, y_tp, y_bp, top_pins, bot_pins))
        for net, yl in ys.items():
            if net in ext:
                xs = ext[net] if isinstance(ext[net], tuple) else (ext[net],)
                for i, x in enumerate(xs):
                    for y in yl:
                        vias.setdefault(net + (f"#{i}" if i else ""), []).append((x, y, "m2"))
        ch["plan"] = plan
        for net in M2_PORTS:
            if net in ys and net not in m3:
                x = min(x for n, x in top_pins + bot_pins if n == net)
                M2_LABELS.append((net, x, min(ys[net])))
    # the second verticals of SAE and SDB run down as far as the latch nodes' metal3, no further
    y_end = min(y for n in ("xsa.SAT", "xsa.SAC") for _, y, _ in vias[n])
    for net, xs in M3_AT.items():
        for i, x in enumerate(xs[1:], 1):
            vias[f"{net}#{i}"].append((x, y_end, None))
    return cells, vias, m3, chans


class Layout_scratch:
    """Draws nothing: used to learn a row's pins before its y is known."""
    def box(self, *a):
        pass

    def sq(self, *a):
        pass


def draw_column_periphery(top_y=-1.31):
    """One column's periphery as the cell column_periphery, in the column's own coordinates
    (left edge x = 0, the tile's bottom edge y = 0): the blocks of draw_periphery (their
    first channel's top track at top_y), the column's metal2 bitlines and supply straps
    from the tile's edge down to metal3, and each net's metal3 vertical with its vias.

    VSS's metal3 on the column's left edge stops at the write driver's rail: below it,
    across the sense amplifier, every other metal3 track is taken, and the array routes the
    column's DR down that stretch; the sense amplifier's VSS rails keep stubs, which the
    array feeds from below and the core joins to the upper part with a bridge on the same
    track. Returns the cell and {"m3": {net: (x, first, last)}, "vias": {net: [(x, y,
    lo)]}, "labels": [(layer, text, x, y)] of the ports and probes, "vss_gap": (x, y_top,
    y_bottom) of the stretch left open}."""
    per, vias, m3, chans = draw_periphery(top_y)
    col = Draw("column_periphery")
    for net, x in FIXED_X.items():
        col.box(M2, x - 0.16, -0.8 - 0.185, x + 0.16, 0.0)
        col.stack(x, -0.8, "m2", "m3")
        vias.setdefault(net, []).append((x, -0.8, None))
    for d in per:
        col.cell.insert(db.CellInstArray(d.cell.cell_index(), db.Trans()))
    y_wd = min(p.cell.dbbox().bottom for p in per if p.cell.name == "write_driver")
    labels, gap = [], None
    for net, pts in vias.items():
        x = m3[net][0]
        for xx, y, lo in pts:
            if lo == "m1":       # a rail
                col.stack(xx, y, lo, "m3")
            elif lo == "m2":     # a track: via2 alone, the track and the vertical enclose it
                col.sq(VIA2, xx, y, 0.2)
        ys = [y for _, y, _ in pts]
        parts = [ys]
        if net == "VSS":
            upper = [y for y in ys if y >= y_wd]
            lower = [y for y in ys if y < y_wd]
            parts = [upper] + [[y, y + 0.3] for y in lower]     # each lower rail's stub 0.67 long
            gap = (x, min(upper), max(lower)) if lower else None
        for part in parts:
            y0 = min(min(part), max(part) - 0.3)   # at least 0.67 long: metal3 area 0.24
            col.box(M3, x - 0.185, y0 - 0.185, x + 0.185, max(part) + 0.185)
        edge = [y for xx, y, lo in pts if net in EDGE_VIA and abs(xx - EDGE_VIA[net]) < 1e-6]
        if edge:
            col.box(M3, x - 0.185, min(edge) - 0.185, X_LO + 0.4, max(edge) + 0.185)
        if net in CORE_PORTS and net not in FIXED_X:
            labels.append((M3, net, x, min(ys)))
        if net in PROBES:
            labels.append((M3, PROBES[net], x, min(ys)))
    labels += [(M2, net, x, y) for net, x, y in M2_LABELS]
    M2_LABELS.clear()
    return col.cell, {"m3": m3, "vias": vias, "labels": labels, "vss_gap": gap}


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

    # periphery under column 1; VSS's metal3 joined across the sense amplifier (the array
    # leaves that stretch to the column's DR and feeds the lower rails from below)
    col, pins = draw_column_periphery()
    core.cell.insert(db.DCellInstArray(col.cell_index(), db.DTrans(db.DVector(9.0, 0.0))))
    x, y_hi, y_lo = pins["vss_gap"]
    core.box(M3, 9.0 + x - 0.185, y_lo, 9.0 + x + 0.185, y_hi)
    for layer, text, x, y in pins["labels"]:
        core.text(layer, text, 9.0 + x, y)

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
    layout = {"tile_um": tile, "cells": {k: [round(v, 3) for v in b] for k, (t, b) in cells_um.items()},
              "drains": records}
    (OUT / "drains.json").write_text(json.dumps(layout, indent=1) + "\n")

    ly.write(str(OUT / "core.gds"))
    bb = core.cell.dbbox()
    print(f"dice_cell {CELLW:.3f} x {H:.3f} um; tile {tile[2]:.3f} x {tile[3]:.3f} um; "
          f"core {bb.width():.3f} x {bb.height():.3f} um")
    ok = spacing_table(drains)
    print(f"wrote {OUT / 'core.gds'} and {OUT / 'drains.json'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))
