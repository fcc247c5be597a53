#!/usr/bin/env python3
"""Draw the decoder of lessflip_sram: 16 row drivers at the array's row pitch, the two
2-to-4 predecoders and the sense enable timer below them (spice/decoder.spice).

    $PYTHON_EXE layout/draw_decoder.py [OUTDIR]      (default build/layout)

writes OUTDIR/decoder.gds, whose top cell is macro_decoder. From an assembly script (with
layout/ on sys.path):

    from draw_decoder import draw_decoder, decoder_pins
    cell = draw_decoder()          # klayout cell 'macro_decoder' in draw_core.ly
    pins = decoder_pins()          # [(net, layer, x, y)] in the block's own um

The block sits left of the array (x < 0), drawn at the array's origin: row driver r beside
word r (rows mirrored as draw_core tiles them, so rails, wells and taps continue the
array's), its wordline on metal3 meeting the cell's at x = 0. The eight predecoded lines
run up on metal3 verticals left of the row drivers, each as far as its last row; at the
block's left edge the VSS and VDD bars (metal3, the block's whole height, for met3-met4
vias) with the replica bitline RBL between them (metal3, up to the array's top edge: a
bitline's length of wire).
Under the array's bottom edge (y < 0) four device rows: the sense enable timer (two rows)
and the predecoders of address bits 1:0 and 3:2. The inputs come in on metal3 verticals
that end at the block's bottom edge; SAE leaves on a metal3 vertical at the block's right
edge.

Every shape is a rectangle on the kit's GDS layers, um on the 5 nm grid. The devices, their
nets and sizes are read from the schematic netlists (build/xschem/*.spice, `make cells`).
The lower rows are drawn like standard cells with a routing channel between the NMOS and
the PMOS strip: gates are vertical poly through the channel; each net of a row has one
metal2 track in its channel; a gate meets its net's track with a poly contact at the
track's height, a contacted source or drain with a metal1 bar across the channel; nets
that leave their row (and the block's ports) have one metal3 vertical each.
"""
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw_core  # noqa: E402
from draw_core import (ly, Draw, nm, NWELL, DIFF, TAP, POLY, LICON, LI, MCON, M1, VIA, M2,  # noqa: E402
                       VIA2, M3, NSDM, PSDM, NPC)

ROOT = Path(__file__).resolve().parent.parent
NETS = ROOT / "build" / "xschem"
H = 5.425          # the DICE cell's height (draw_core.H): the row pitch
ROWS = 16
TOP = ROWS * H     # the array's top edge
SUPPLY = {"n": "VSS", "p": "VDD"}


def read_devices(name):
    """{device: dict(d, g, s, b, model, W, L, name, kind)} of build/xschem/NAME.spice: draw_core's
    reader, with each device's name and kind."""
    devs = draw_core.read_devices(name)
    for n, dv in devs.items():
        dv.update(name=n, kind="p" if "pfet" in dv["model"] else "n")
    return devs


def subckt_ports(name):
    text = (NETS / f"{name}.spice").read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    return m[1].split()


class View:
    """Draws into a Draw in a row's own coordinates (y from its VSS rail towards its VDD
    rail), placed at base and turned over when sign is -1."""
    def __init__(self, d, base=0.0, sign=1):
        self.d, self.base, self.sign = d, base, sign

    def Y(self, y):
        return self.base + self.sign * y

    def box(self, layer, x0, y0, x1, y1):
        self.d.box(layer, x0, self.Y(y0), x1, self.Y(y1))

    def sq(self, layer, x, y, a):
        self.d.sq(layer, x, self.Y(y), a)

    def stack(self, x, y, lo, hi):
        self.d.stack(x, self.Y(y), lo, hi)


def licon_ys(y0, w):
    """Diffusion contact centres in a strip from y0, w wide (0.34 pitch, centred)."""
    n = max(1, int((w - 0.29) / 0.34 + 1e-6) + 1)
    return [y0 + w / 2 + (j - (n - 1) / 2) * 0.34 for j in range(n)]


def li_column(v, x, ys, rail=None):
    """li over a column of licons (0.08 past the end ones), on to the rail at y = rail."""
    for y in ys:
        v.sq(LICON, x, y, 0.17)
    lo, hi = min(ys) - 0.165, max(ys) + 0.165
    if rail is not None:
        lo, hi = min(lo, rail), max(hi, rail)
    v.box(LI, x - 0.085, lo, x + 0.085, hi)


def tap_rail(v, x0, x1, y, kind, m1=True, imp=None):
    """Tap (p-tap on VSS, n-tap on VDD) with li, metal1 and their cuts on the 0.5 um grid
    (so that rails drawn twice agree), and its implant (to imp, if given, on the right); the
    n-well round an n-tap is the caller's, and so is the metal1 over the cuts when m1 is
    false."""
    v.box(TAP, x0, y - 0.205, x1, y + 0.205)
    v.box(PSDM if kind == "n" else NSDM, x0 - 0.125, y - 0.33, max(x1 + 0.125, imp or x1), y + 0.33)
    v.box(LI, x0, y - 0.085, x1, y + 0.085)
    if m1:
        v.box(M1, x0, y - 0.17, x1, y + 0.17)
    k = int((x1 - 0.2) / 0.5 + 1e-6) if x1 < 0 else int((x1 - 0.2) / 0.5)
    x = k * 0.5 if k * 0.5 <= x1 - 0.2 + 1e-9 else (k - 1) * 0.5
    while x >= x0 + 0.2 - 1e-9:
        v.sq(LICON, x, y, 0.17)
        v.sq(MCON, x, y, 0.17)
        x -= 0.5


# ---------------------------------------------------------------- the row driver
# NAND2 (PB by VSS, PA by WLB, as in the schematic) then the WL inverter, gates vertical,
# NMOS by the VSS rail (as the cell's), PMOS in the n-well by the VDD rail. The inverter in
# three fingers; PB and PA come in on metal1 (PB at Y_A, PA on a metal1 at Y_PBM that drops
# to its contact at Y_A); WLB on li
# in the channel (Y_W) to the inverter gates' poly bar; WL on metal1 to a via stack onto the
# wordline's metal3 at Y_WL, the cell's.
RD_XA, RD_XB = -3.95, -3.45                       # NAND gates PB (by VSS), PA
RD_C = [-2.4, -1.9, -1.4, -0.9]                   # inverter contact columns VSS WL VSS WL
RD_G = [-2.15, -1.65, -1.15]                      # inverter gates
Y_NB, Y_PB0 = 0.5, 3.49                           # NMOS bottom edge, PMOS bottom edge
Y_A, Y_W, Y_PBM, Y_WL = 1.85, 2.3, 2.75, 0.9
RD_X0 = -4.5                                      # taps from here to the cell's ring
RD_NW = -4.7                                      # n-well from here to the cell's
RD_TAP1 = -0.6                                    # taps end here, 0.395 short of the cell's ring


def draw_row_driver():
    devs = read_devices("row_driver")
    d = Draw("dec_row_driver")
    v = View(d)
    wn, wp = devs["MNa"]["W"], devs["MPa"]["W"]
    if (devs["MNb"]["W"], devs["MPb"]["W"]) != (wn, wp):
        raise ValueError("row_driver: the NAND's devices differ in width")
    wno, wpo = devs["MNo"]["W"] / 3, devs["MPo"]["W"] / 3
    lg = devs["MNa"]["L"]
    if any(dv["L"] != lg for dv in devs.values()):
        raise ValueError("row_driver: drawn for one gate length")
    if Y_NB + wn > Y_A - 0.275 or Y_PB0 + max(wp, wpo) > H - 0.475:
        raise ValueError("row_driver: a device does not fit the row")
    # nets as drawn: the netlist must say the same
    want = {"MNa": ("WLB", "PA", "S1"), "MNb": ("S1", "PB", "VSS"), "MPa": ("WLB", "PA", "VDD"),
            "MPb": ("WLB", "PB", "VDD"), "MNo": ("WL", "WLB", "VSS"), "MPo": ("WL", "WLB", "VDD")}
    for name, (dd, g, s) in want.items():
        dv = devs[name]
        if dv["g"] != g or {dv["d"], dv["s"]} != {dd, s}:
            raise ValueError(f"row_driver: {name} is not drawn as in the schematic")
    # NAND: N  VSS |PB| S1 |PA| WLB      P  VDD |PB| WLB |PA| VDD
    n0, n2 = RD_XA - 0.25, RD_XB + 0.45
    p0, p1, p2 = RD_XA - 0.25, RD_XA + 0.25, RD_XB + 0.25
    v.box(DIFF, n0 - 0.145, Y_NB, n2 + 0.145, Y_NB + wn)
    v.box(DIFF, p0 - 0.145, Y_PB0, p2 + 0.145, Y_PB0 + wp)
    for x in (RD_XA, RD_XB):
        v.box(POLY, x - lg / 2, Y_NB - 0.13, x + lg / 2, Y_PB0 + wp + 0.13)
        v.stack(x, Y_A, "poly", "m1")
    v.box(NPC, RD_XA - 0.185, Y_A - 0.185, RD_XB + 0.185, Y_A + 0.185)
    ny, py = licon_ys(Y_NB, wn), licon_ys(Y_PB0, wp)
    li_column(v, n0, ny, rail=0.0)
    li_column(v, n2, ny, rail=Y_W)
    li_column(v, p0, py, rail=H)
    li_column(v, p1, py, rail=Y_W)
    li_column(v, p2, py, rail=H)
    # inverter: N  VSS |WLB| WL |WLB| VSS |WLB| WL, P the same with VDD
    v.box(DIFF, RD_C[0] - 0.145, Y_NB, RD_C[3] + 0.145, Y_NB + wno)
    v.box(DIFF, RD_C[0] - 0.145, Y_PB0, RD_C[3] + 0.145, Y_PB0 + wpo)
    for x in RD_G:
        v.box(POLY, x - lg / 2, Y_NB - 0.13, x + lg / 2, Y_PB0 + wpo + 0.13)
    v.box(POLY, RD_G[0] - lg / 2, Y_W - 0.165, RD_G[2] + lg / 2, Y_W + 0.165)
    v.stack(RD_C[1], Y_W, "poly", "li")
    v.box(LI, p1 - 0.085, Y_W - 0.085, RD_C[1], Y_W + 0.085)     # WLB
    ny, py = licon_ys(Y_NB, wno), licon_ys(Y_PB0, wpo)
    for k, x in enumerate(RD_C):
        if k % 2 == 0:
            li_column(v, x, ny, rail=0.0)
            li_column(v, x, py, rail=H)
        else:
            li_column(v, x, ny)
            li_column(v, x, py)
            v.sq(MCON, x, ny[0], 0.17)
            v.sq(MCON, x, py[len(py) // 2], 0.17)
    yn, yp = ny[0], py[len(py) // 2]
    v.box(M1, RD_C[1] - 0.145, yn - 0.145, RD_C[3] + 0.145, yn + 0.145)
    v.box(M1, RD_C[1] - 0.145, yp - 0.145, RD_C[3] + 0.145, yp + 0.145)
    v.box(M1, RD_C[3] - 0.145, yn - 0.145, RD_C[3] + 0.145, yp + 0.145)
    v.stack(RD_C[3], Y_WL, "m1", "m3")
    v.box(M3, RD_C[3] - 0.185, Y_WL - 0.185, 0.0, Y_WL + 0.185)
    # rails (metal1 is the top cell's, the block's width), implants, well
    tap_rail(v, RD_X0, RD_TAP1, 0.0, "n", m1=False, imp=-0.33)
    tap_rail(v, RD_X0, RD_TAP1, H, "p", m1=False, imp=-0.33)
    v.box(LI, RD_TAP1, -0.085, 0.0, 0.085)
    v.box(LI, RD_TAP1, H - 0.085, 0.0, H + 0.085)
    xl, xr = n0 - 0.145 - 0.125, RD_C[3] + 0.145 + 0.125
    v.box(NSDM, xl, Y_NB - 0.125, xr, Y_NB + max(wn, wno) + 0.125)
    v.box(PSDM, xl, Y_PB0 - 0.125, xr, Y_PB0 + max(wp, wpo) + 0.125)
    v.box(NWELL, RD_NW, 3.31, -0.385, H + 0.385)
    return d


# ---------------------------------------------------------------- the lower rows
# A row: columns (N device, P device) left to right, each gate a vertical poly through both;
# "NAME/k" is one of k equal fingers of NAME, "NAME*/k" the devices NAME1, NAME2, ... (all
# in parallel) as k equal fingers; "|" starts new diffusion in both strips.
def _pre_cols():
    cols = [("MNE1", "MPE1"), ("MNE2", "MPE2"), "|", ("MNEI", "MPEI")]
    for k in range(4):      # the output inverter in two fingers: the row's height is its NAND's
        cols += ["|"] + [(f"MN{k}{s}", f"MP{k}{s}") for s in "abc"] + [(f"MN{k}i/2", f"MP{k}i/2")] * 2
    return cols


PRE_COLS = _pre_cols()
# the NOR's NMOS in two fingers each, the second ones with no PMOS above (NA |MNA0| VSS |MNA1| NA |MNA1|
# VSS |MNA0| NA), so that its PMOS stack stays one device each
T1_COLS = [("MNA0/2", "MPA0"), ("MNA1/2", "MPA1"), ("MNA1/2", None), ("MNA0/2", None), "|",
           ("MNB0/2", "MPB0"), ("MNB1/2", "MPB1"), ("MNB1/2", None), ("MNB0/2", None), "|",
           ("MNW0/2", "MPW0/2"), ("MNW1/2", "MPW1/2"), ("MNW1/2", "MPW1/2"), ("MNW0/2", "MPW0/2"), "|",
           ("MAR1", None), ("MDR1", None), ("MDR2", None), ("MAR2", None), "|",
           (None, "MPP")] + [("MNT/3", "MPT/3")] * 3
# the replica wordline's NAND (above) and the SAE gate in fingers, mirrored (SAEB |MNS0| NSM |MNS1| VSS
# |MNS1| NSM |MNS0| SAEB ..., four a device: NSM faces a VDD node across the channel), then the driver
# on its own diffusion
_SG = [("MNS0/4", "MPS0/4"), ("MNS1/4", "MPS1/4"), ("MNS1/4", "MPS1/4"), ("MNS0/4", "MPS0/4")]
T2_COLS = ([("MDL*/10", None)] * 10 + ["|"] + _SG * 2 + ["|"] + [("MND/12", "MPD/12")] * 12)      # MPD in 3.0 um fingers

# rows from the array's bottom edge down: (name, instance, schematic, columns, widest N, widest P)
ROW_SPECS = [
    ("timer_a", "xsaet", "sae_timer", T1_COLS),
    ("timer_b", "xsaet", "sae_timer", T2_COLS),
    ("predec_l", "xpl", "predec2to4", PRE_COLS),
    ("predec_h", "xph", "predec2to4", PRE_COLS),
]
# the instances' port maps (spice/decoder.spice)
INST_PORTS = {
    "xpl": "AR1 AR_N1 AR0 AR_N0 WL_EN PRE_N PL0 PL1 PL2 PL3 VDD VSS",
    "xph": "AR3 AR_N3 AR2 AR_N2 WL_EN PRE_N PH0 PH1 PH2 PH3 VDD VSS",
    "xsaet": "PL0 PL1 PL2 PL3 RDE PRE_N RBL SAE VDD VSS",
}
INPUTS = ["AR0", "AR1", "AR2", "AR3", "AR_N0", "AR_N1", "AR_N2", "AR_N3", "WL_EN", "PRE_N", "RDE"]
PORTS = INPUTS + [f"WL{r}" for r in range(ROWS)] + ["SAE", "VDD", "VSS"]
PLINES = [f"PL{k}" for k in range(4)] + [f"PH{k}" for k in range(4)]

X_RIGHT = -1.5      # the lower rows' diffusion, taps and wells end here (the columns' periphery is at x >= 0)
X_SAE = -0.75       # SAE's metal3, the block's rightmost: a strap from the right meets it
V_PITCH = 0.7       # metal3 verticals, centre to centre
X_PL = [-4.55 - 2 * V_PITCH * (7 - k) for k in range(8)]   # PL0..PL3, PH0..PH3: twice the pitch,
# so that each line couples less to the next (and another net's vertical fits between them below the array)
TP, T0 = 0.5, 0.4  # channel track pitch; first and last track from the diffusion
TW = 0.32           # metal2 track width: encloses via1 as its pad does, so no pad sticks out of it


def finger(devs, spec):
    """A column's device from its spec: the device dict (W of one finger) and what it counts for."""
    if spec is None:
        return None
    base, _, k = spec.partition("/")
    k = int(k or 1)
    if base.endswith("*"):
        group = [dv for n, dv in devs.items() if re.fullmatch(re.escape(base[:-1]) + r"\d+", n)]
        first = group[0]
        for dv in group:
            if (dv["d"], dv["g"], dv["s"], dv["L"], dv["model"]) != (first["d"], first["g"], first["s"], first["L"], first["model"]):
                raise ValueError(f"{base}: not all in parallel")
        return dict(first, name=base, W=round(sum(dv["W"] for dv in group) / k, 4),
                    members=[dv["name"] for dv in group])
    dv = devs[base]
    return dict(dv, W=round(dv["W"] / k, 4), members=[base])


class Row:
    """One row of the lower part: devices placed (x), pins, nets."""
    def __init__(self, name, inst, sch, cols):
        self.name, self.inst = name, inst
        devs = read_devices(sch)
        ports = dict(zip(subckt_ports(sch), INST_PORTS[inst].split()))
        self.net = lambda n: ports.get(n, f"{inst}.{n}")
        self.cols, self.brk = [], set()
        used = {}
        for item in cols:
            if item == "|":
                self.brk.add(len(self.cols))
                continue
            n, p = (finger(devs, s) for s in item)
            for dv in (n, p):
                if dv:
                    for t in "dgs":
                        dv[t] = self.net(dv[t])
                    for m in dv["members"]:
                        used[m] = used.get(m, 0) + dv["W"] / len(dv["members"])
            if n and p and (n["g"] != p["g"] or n["L"] != p["L"]):
                raise ValueError(f"{name}: {n['name']} and {p['name']} share a gate but differ")
            self.cols.append(dict(n=n, p=p, g=(n or p)["g"], L=(n or p)["L"]))
        self.devs = devs
        self.used = used
        self.wn = max(c["n"]["W"] for c in self.cols if c["n"])
        self.wp = max(c["p"]["W"] for c in self.cols if c["p"])
        self.strips = {k: self._strips(k) for k in "np"}

    def _strips(self, kind):
        """[(first column, nodes)] of each diffusion strip: nodes[j] left of the strip's column j."""
        runs, cur = [], []
        for i, c in enumerate(self.cols):
            if (c[kind] is None or i in self.brk) and cur:
                runs.append(cur)
                cur = []
            if c[kind] is not None:
                cur.append(i)
        if cur:
            runs.append(cur)
        out = []
        for run in runs:
            ds = [self.cols[i][kind] for i in run]
            nx = ds[1] if len(ds) > 1 else None
            if nx is None:
                firsts = [ds[0]["d"] if ds[0]["d"] == SUPPLY[kind] else ds[0]["s"]]
            else:
                dflt = ds[0]["s"] in (nx["s"], nx["d"]) and ds[0]["d"] not in (nx["s"], nx["d"])
                firsts = [ds[0]["d"], ds[0]["s"]] if dflt else [ds[0]["s"], ds[0]["d"]]
            for start in firsts:
                nodes = [start]
                for dv in ds:
                    if nodes[-1] not in (dv["s"], dv["d"]):
                        break
                    nodes.append(dv["s"] if nodes[-1] == dv["d"] else dv["d"])
                else:
                    break
            else:
                raise ValueError(f"{self.name}: no order of {[dv['name'] for dv in ds]} shares its nets")
            out.append((run[0], nodes))
        return out


def node_kind(net, kind, internal):
    if net == SUPPLY[kind]:
        return "rail"
    return "int" if net in internal else "sig"


def place(row, internal):
    """x of every gate and contact column, from 0; sets row.x, row.nodes [(kind, x, net, type,
    w, left W, right W)], row.gpins, row.npins, row.extent."""
    cols = row.cols
    # per column and strip: (nodes left, right) and whether the strip continues
    info = {}
    for kind in "np":
        for first, nodes in row.strips[kind]:
            for j in range(len(nodes) - 1):
                i = first + j
                info[(kind, i)] = dict(left=nodes[j], right=nodes[j + 1], start=(j == 0),
                                       end=(j == len(nodes) - 2))

    def e(L, t):
        return 0.425 if t == "sig" else max(L / 2 + 0.14, 0.25)

    xs = [0.0]
    for i in range(1, len(cols)):
        a, b = cols[i - 1], cols[i]
        need = max(0.5, a["L"] / 2 + b["L"] / 2 + 0.36)
        left, right, mid = [], [], []     # metal1 bars in the gap: offset from a, from b; at the middle
        for kind in "np":
            ia, ib = info.get((kind, i - 1)), info.get((kind, i))
            if ia and ib and not ib["start"]:       # one strip through the gap
                t = node_kind(ia["right"], kind, internal)
                base = a["L"] / 2 + b["L"] / 2
                need = max(need, 0.85 if t == "sig" else base + (0.28 if t == "rail" else 0.36))
                if abs(a[kind]["W"] - b[kind]["W"]) > 1e-6:
                    need = max(need, base + 0.325)
                if t == "sig":
                    mid.append(ia["right"])
            else:
                ta = node_kind(ia["right"], kind, internal) if ia else None
                tb = node_kind(ib["left"], kind, internal) if ib else None
                ea = e(a["L"], ta) if ia else None
                eb = e(b["L"], tb) if ib else None
                if ta == "sig":
                    left.append((ea, ia["right"]))
                if tb == "sig":
                    right.append((eb, ib["left"]))
                if ea is not None and eb is not None:
                    need = max(need, ea + eb + 0.56)
                elif ea is not None:
                    need = max(need, ea + 0.145 + 0.075 + b["L"] / 2, ea + 0.425 if ta == "sig" else 0)
                elif eb is not None:
                    need = max(need, eb + 0.145 + 0.075 + a["L"] / 2, eb + 0.425 if tb == "sig" else 0)
        pairs = [(la + rb, nl == nr) for la, nl in left for rb, nr in right]
        pairs += [(2 * o, n == m) for o, n in left + right for m in mid]
        for d_, same in pairs:          # bars of two nets at least 0.4 apart
            if not same:
                need = max(need, d_ + 0.4)
        for d_, same in pairs:          # one net's: at one place, or 0.4 apart
            if same and abs(need - d_) > 1e-6:
                need = max(need, d_ + 0.4) if need > d_ else d_
        xs.append(xs[-1] + round(need / 0.005 + 0.4999) * 0.005)
    row.x = xs
    # contact columns
    nodes = []
    for kind in "np":
        for si, (first, nn) in enumerate(row.strips[kind]):
            k = len(nn) - 1
            for j, net in enumerate(nn):
                t = node_kind(net, kind, internal)
                if j == 0:
                    c = cols[first]
                    x = xs[first] - e(c["L"], t)
                    wl, wr = None, c[kind]["W"]
                elif j == k:
                    c = cols[first + k - 1]
                    x = xs[first + k - 1] + e(c["L"], t)
                    wl, wr = c[kind]["W"], None
                else:
                    ca, cb = cols[first + j - 1], cols[first + j]
                    x = (xs[first + j - 1] + ca["L"] / 2 + xs[first + j] - cb["L"] / 2) / 2
                    wl, wr = ca[kind]["W"], cb[kind]["W"]
                x = round(x / 0.005) * 0.005
                nodes.append(dict(kind=kind, x=x, net=net, t=t, wl=wl, wr=wr, strip=si))
    row.nodes = nodes
    row.gpins = [(c["g"], x) for c, x in zip(cols, xs)]
    bars = {}
    for nd in nodes:
        if nd["t"] == "sig":
            bars.setdefault(round(nd["x"], 3), set()).add(nd["net"])
    for x, ns in bars.items():
        if len(ns) > 1:
            raise ValueError(f"{row.name}: two nets {sorted(ns)} on one contact column at {x}")
    xb = sorted(bars)
    for x1, x2 in zip(xb, xb[1:]):
        if x2 - x1 < 0.4 - 1e-6:
            raise ValueError(f"{row.name}: contact columns at {x1} and {x2} too close")
    row.npins = [(next(iter(ns)), x) for x, ns in sorted(bars.items())]
    lo = min(nd["x"] for nd in nodes) - 0.145
    hi = max(nd["x"] for nd in nodes) + 0.145
    row.extent = (lo, hi)


def plan():
    """Everything but the drawing: rows placed and routed, verticals, heights. Deterministic."""
    rows = [Row(*spec) for spec in ROW_SPECS]
    # drawn width of every schematic device
    for inst, sch in (("xpl", "predec2to4"), ("xph", "predec2to4"), ("xsaet", "sae_timer")):
        devs = read_devices(sch)
        used = {}
        for r in rows:
            if r.inst == inst:
                for k, w in r.used.items():
                    used[k] = used.get(k, 0) + w
        for name, dv in devs.items():
            if abs(used.get(name, 0) - dv["W"]) > 1e-3:
                raise ValueError(f"{inst}: {name} drawn {used.get(name, 0)} of W={dv['W']}")
    # nets used once as a node between two gates, nowhere else: no contact
    count, gates = {}, set()
    for r in rows:
        for kind in "np":
            for first, nodes in r.strips[kind]:
                for j, net in enumerate(nodes):
                    count[net] = count.get(net, 0) + (1 if 0 < j < len(nodes) - 1 else 99)
        gates |= {c["g"] for c in r.cols}
    internal = {n for n, c in count.items() if c == 1 and n not in gates and n not in PORTS
                and n not in PLINES and n not in ("RBL", "VDD", "VSS")}
    for r in rows:
        place(r, internal)
    # right-align the rows at X_RIGHT
    for r in rows:
        dx = X_RIGHT - 0.3 - r.extent[1]
        dx = round(dx / 0.005) * 0.005
        r.x = [x + dx for x in r.x]
        for nd in r.nodes:
            nd["x"] = round(nd["x"] + dx, 3)
        r.gpins = [(n, round(x + dx, 3)) for n, x in r.gpins]
        r.npins = [(n, round(x + dx, 3)) for n, x in r.npins]
        r.extent = (r.extent[0] + dx, r.extent[1] + dx)
    # the block's left edge (the rows' wells, or room for the bars and RBL left of PL0), the
    # bars and the replica bitline's metal3
    x_left = min(min(r.extent[0] for r in rows) - 0.65, X_PL[0] - 4.2)
    xw = -round((-x_left) / 0.05 + 0.4999) * 0.05
    bars = {"VSS": (xw, xw + 1.2), "VDD": (xw + 2.3, xw + 3.5)}
    x_rbl = xw + 1.75       # between the supply bars
    # metal3 verticals: fixed ones, then the rest near their pins
    where = {}   # net: {row index: [x]}
    for i, r in enumerate(rows):
        for n, x in r.gpins + r.npins:
            where.setdefault(n, {}).setdefault(i, []).append(x)
    fixed = {n: X_PL[k] for k, n in enumerate(PLINES)}
    fixed.update({"RBL": x_rbl, "SAE": X_SAE})
    vert = {}    # net: (x, lowest row index reached (down), highest (up); -1 is the driver region)
    nrows = len(rows)
    for n, x in fixed.items():
        rs = list(where.get(n, {}))
        vert[n] = (x, max(rs), -1)
    for n in INPUTS:
        if n not in where:
            raise ValueError(f"input {n} on no row")
    order = sorted((n for n in where if n not in fixed and n not in ("VDD", "VSS")
                    and (len(where[n]) > 1 or n in INPUTS)),
                   key=lambda n: (n not in INPUTS, n))
    for n in order:
        rs = list(where[n])
        lo_r = nrows if n in INPUTS else max(rs)     # inputs come up from the bottom edge
        hi_r = min(rs)
        xs = sorted(x for v in where[n].values() for x in v)
        want = round(xs[len(xs) // 2] / 0.05) * 0.05
        for k in range(2000):
            x = round(want + (k + 1) // 2 * 0.05 * (1 if k % 2 else -1), 3)
            if not (xw + 4.0 - 0.01 <= x <= X_RIGHT - 0.2):
                continue
            if all(abs(x - x2) >= V_PITCH - 1e-6 for n2, (x2, a, b) in vert.items()
                   if not (b > lo_r or a < hi_r)):
                break
        else:
            raise ValueError(f"no room for the metal3 of {n}")
        vert[n] = (x, lo_r, hi_r)
    # tracks: one a net in each row, packed from the left
    for i, r in enumerate(rows):
        spans = {}
        for n, x in r.gpins + r.npins:
            spans.setdefault(n, []).append(x)
        segs = []
        for n, xs in spans.items():
            ends = list(xs)
            if n in vert and (vert[n][1] >= i >= vert[n][2]):
                ends.append(vert[n][0])
            elif n in bars:
                ends.append(sum(bars[n]) / 2)
            elif len(xs) < 2:
                raise ValueError(f"{r.name}: {n} has one pin and leaves nowhere")
            segs.append((min(ends), max(ends), n))
        tracks = []
        for a, b, n in sorted(segs):
            for tr in tracks:
                if a >= tr[-1][1] + 0.6:
                    tr.append((a, b, n))
                    break
            else:
                tracks.append([(a, b, n)])
        r.tracks = tracks
        r.track_of = {n: k for k, tr in enumerate(tracks) for _, _, n in tr}
        # heights, in the row's own coordinates (VSS rail at 0)
        r.yn = 0.5 + r.wn
        r.yp = r.yn + 2 * T0 + (len(tracks) - 1) * TP
        r.h = r.yp + r.wp + 0.5
    # stack the rows down from y = 0, each turned so that rails are shared
    y = 0.0
    for i, r in enumerate(rows):
        if i % 2 == 0:      # VSS on top
            r.base, r.sign = y, -1
            y -= r.h
        else:               # VDD on top, VSS at the bottom
            y -= r.h
            r.base, r.sign = y, 1
    bottom = y
    return dict(rows=rows, vert=vert, bars=bars, xw=xw, x_rbl=x_rbl, bottom=bottom)


def draw_row(d, r, p):
    v = View(d, r.base, r.sign)
    yn, yp = r.yn, r.yp
    ty = lambda n: yn + T0 + r.track_of[n] * TP
    # diffusion, by device
    for kind in "np":
        for si, (first, nodes) in enumerate(r.strips[kind]):
            k = len(nodes) - 1
            xn = [nd["x"] for nd in r.nodes if nd["kind"] == kind and nd["strip"] == si]
            for j in range(k):
                c = r.cols[first + j]
                w, x, L = c[kind]["W"], r.x[first + j], c["L"]
                xl = xn[j] - 0.145 if j == 0 else xn[j]
                xr = xn[j + 1] + 0.145 if j == k - 1 else xn[j + 1]
                if j > 0 and w > r.cols[first + j - 1][kind]["W"] + 1e-6:
                    xl = min(xl, x - L / 2 - 0.25)
                if j < k - 1 and w > r.cols[first + j + 1][kind]["W"] + 1e-6:
                    xr = max(xr, x + L / 2 + 0.25)
                if kind == "n":
                    v.box(DIFF, xl, yn - w, xr, yn)
                else:
                    v.box(DIFF, xl, yp, xr, yp + w)
    # gates: poly through the channel, a contact on the net's track
    for c, x in zip(r.cols, r.x):
        L = c["L"]
        y0 = yn - c["n"]["W"] - 0.13 if c["n"] else yn + 0.2
        y1 = yp + c["p"]["W"] + 0.13 if c["p"] else yp - 0.2
        v.box(POLY, x - L / 2, y0, x + L / 2, y1)
        v.stack(x, ty(c["g"]), "poly", "m2")
    v.box(NPC, min(r.x) - 0.185, yn + T0 - 0.185, max(r.x) + 0.185, yp - T0 + 0.185)
    # contacts: rails in li; signals with metal1 across the channel
    for nd in r.nodes:
        if nd["t"] == "int":
            continue
        w = min(x for x in (nd["wl"], nd["wr"]) if x is not None)
        if nd["kind"] == "n":
            ys = licon_ys(yn - w, w)
            rail, near = 0.0, max(ys)
        else:
            ys = licon_ys(yp, w)
            rail, near = r.h, min(ys)
        li_column(v, nd["x"], ys, rail=rail if nd["t"] == "rail" else None)
        if nd["t"] == "sig":
            v.sq(MCON, nd["x"], near, 0.17)
            v.sq(M1, nd["x"], near, 0.29)
            far = yp - 0.1 if nd["kind"] == "n" else yn + 0.1
            v.box(M1, nd["x"] - 0.1, min(near, far), nd["x"] + 0.1, max(near, far))
    for n, x in r.npins:
        v.sq(VIA, x, ty(n), 0.15)
        v.sq(M1, x, ty(n), 0.32)
        v.sq(M2, x, ty(n), 0.32)
    # tracks and their vias to metal3
    vias = {}
    for k, tr in enumerate(r.tracks):
        y = yn + T0 + k * TP
        for a, b, n in tr:
            v.box(M2, a - 0.16, y - TW / 2, b + 0.16, y + TW / 2)
    for n in r.track_of:
        if n in p["vert"] and p["vert"][n][1] >= r.idx >= p["vert"][n][2]:
            x = p["vert"][n][0]
        elif n in p["bars"]:
            x = sum(p["bars"][n]) / 2
        else:
            continue
        v.sq(VIA2, x, ty(n), 0.2)
        v.box(M2, x - 0.185, ty(n) - TW / 2, x + 0.185, ty(n) + TW / 2)
        vias.setdefault(n, []).append(v.Y(ty(n)))
    # rails, implants, well
    x0, x1 = r.extent[0] - 0.3, X_RIGHT
    tap_rail(v, x0, x1, 0.0, "n", m1=False)
    tap_rail(v, x0, x1, r.h, "p", m1=False)
    v.box(NSDM, x0 - 0.125, yn - r.wn - 0.125, x1 + 0.125, yn + 0.125)
    v.box(PSDM, x0 - 0.125, yp - 0.125, x1 + 0.125, yp + r.wp + 0.125)
    v.box(NWELL, x0 - 0.305, yp - 0.3, x1 + 0.18, r.h + 0.385)
    return vias


def draw_decoder():
    """Draw the block into draw_core's layout; returns the cell macro_decoder."""
    p = plan()
    rows, vert, bars, xw = p["rows"], p["vert"], p["bars"], p["xw"]
    top = Draw("macro_decoder")
    rd = draw_row_driver()
    vias = {}
    # the row drivers, mirrored as the array's rows
    for r in range(ROWS):
        if r % 2:
            t = db.DTrans(db.DTrans.M0, db.DVector(0, H * (r + 1)))
        else:
            t = db.DTrans(db.DVector(0, H * r))
        top.cell.insert(db.DCellInstArray(rd.cell.cell_index(), t))
        v = View(top, H * (r + 1), -1) if r % 2 else View(top, H * r, 1)
        xa, xb = X_PL[4 + r // 4], X_PL[r % 4]        # PH to the gate by VSS, PL to the other
        v.box(M1, xa, Y_A - 0.07, RD_XA, Y_A + 0.07)
        v.stack(xa, Y_A, "m1", "m3")
        v.box(M1, xb, Y_PBM - 0.07, RD_XB + 0.07, Y_PBM + 0.07)
        v.box(M1, RD_XB - 0.07, Y_A, RD_XB + 0.07, Y_PBM + 0.07)
        v.stack(xb, Y_PBM, "m1", "m3")
        vias.setdefault(f"PH{r // 4}", []).append(v.Y(Y_A))
        vias.setdefault(f"PL{r % 4}", []).append(v.Y(Y_PBM))
        top.text(M3, f"WL{r}", -0.3, v.Y(Y_WL))
    # the lower rows
    for i, r in enumerate(rows):
        r.idx = i
        for n, ys in draw_row(top, r, p).items():
            vias.setdefault(n, []).extend(ys)
    # metal1 rails across the block, each with its via stack onto its bar
    rails = [(H * k, "VSS" if k % 2 == 0 else "VDD") for k in range(ROWS + 1)]
    for r in rows:
        rails += [(r.base, "VSS"), (r.base + r.sign * r.h, "VDD")]
    seen = set()
    for y, net in rails:
        key = round(y, 3)
        if key in seen:
            continue
        seen.add(key)
        x_end = 0.0 if y >= -1e-6 else X_RIGHT
        top.box(M1, xw, y - 0.17, x_end, y + 0.17)
        top.stack(sum(bars[net]) / 2, y, "m1", "m3")
    y_bot, y_top = p["bottom"], TOP
    for net, (a, b) in bars.items():
        top.box(M3, a, y_bot - 0.17, b, y_top + 0.17)
        top.text(M3, net, (a + b) / 2, y_bot)
    # metal3 verticals
    for n, (x, lo_r, hi_r) in vert.items():
        ys = vias.get(n, [])
        if not ys:
            raise ValueError(f"{n}: a vertical with no via")
        y0, y1 = min(ys), max(ys)
        if n in INPUTS:
            y0 = y_bot - 0.17
        if n == "SAE":
            y1 = -1.0
        if n == "RBL":
            y1 = TOP - 0.5
        top.box(M3, x - 0.185, y0 - 0.185, x + 0.185, y1 + 0.185)
        if n in INPUTS:
            top.text(M3, n, x, y_bot)
        elif n in PLINES or n in ("RBL", "SAE"):
            top.text(M3, n, x, (y0 + y1) / 2 if n != "SAE" else y1)
    return top.cell


def decoder_pins():
    """The block's ports (and the inner nets PL, PH, RBL) as (net, layer, x, y) in its own um:
    the inputs at the bottom ends of their metal3, WL at the array's edge, SAE at the top of
    its metal3 (the block's rightmost), VDD and VSS at the bottom of their bars."""
    p = plan()
    out = []
    for n in INPUTS:
        out.append((n, "met3", p["vert"][n][0], p["bottom"]))
    for r in range(ROWS):
        out.append((f"WL{r}", "met3", 0.0, H * (r + 1) - Y_WL if r % 2 else H * r + Y_WL))
    out.append(("SAE", "met3", X_SAE, -1.0))
    for net, (a, b) in p["bars"].items():
        out.append((net, "met3", (a + b) / 2, p["bottom"]))
    return [(n, layer, round(x, 3), round(y, 3)) for n, layer, x, y in out]


def main(out="build/layout"):
    OUT = Path(out)
    OUT.mkdir(parents=True, exist_ok=True)
    cell = draw_decoder()
    opts = db.SaveLayoutOptions()
    opts.add_cell(cell.cell_index())
    ly.write(str(OUT / "decoder.gds"), opts)
    bb = cell.dbbox()
    p = plan()
    print(f"macro_decoder {bb.width():.3f} x {bb.height():.3f} um, x {bb.left:.3f} to {bb.right:.3f}, "
          f"y {bb.bottom:.3f} to {bb.top:.3f}")
    for r in p["rows"]:
        print(f"  {r.name:9s} {r.extent[1] - r.extent[0]:6.3f} x {r.h:6.3f} um, {len(r.tracks)} tracks")
    print(f"wrote {OUT / 'decoder.gds'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))
