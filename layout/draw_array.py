#!/usr/bin/env python3
"""Draw macro_array of lessflip_sram: the 16 x 16 DICE cells and, under each of the 16
columns, its periphery (precharge, write driver, sense amplifier), with the control lines
across the columns, each column's DR and Q out at the bottom edge, and the supply bars.

    $PYTHON_EXE layout/draw_array.py [OUTDIR]      (default build/layout)

Writes OUTDIR/array.gds. From a macro assembly script (layout/ on sys.path):

    from draw_array import draw_array
    cell = draw_array()          # the klayout cell macro_array, in draw_core's ly

Origin at the bottom-left cell corner; column c at x = 9c, row r at y = H*r, odd rows
mirrored, as draw_core's tile. Ports (labels in macro_array): WL0..WL15 on their metal3 at
x = 0.5; PRE_N, WDE, WDE_N, SAE on metal2 tracks at the left edge; DR0..DR15, Q0..Q15 on
metal3 at the bottom edge; VDD, VSS on the metal3 bars across the top and the bottom.
BL0..BL15 and BLB0..BLB15 are labelled on their metal2 for benches.
"""
import sys
from pathlib import Path

import klayout.db as db

import draw_core as dc
from draw_core import ly, Draw, M2, M3, VIA2, H, CX, GX

COLS, ROWS, PITCH = 16, 16, 9.0
TOP = ROWS * H                      # the top row's outer edge (row 15 mirrored: its p-tap ring)

# The control lines cross the columns on metal2 over a row of devices, where the periphery
# has no metal2 (its metal2 is all in the channels), each column's metal3 vertical of the
# net brought down to its track. y in the column's own coordinates.
TRACKS = {"PRE_N": -2.6,            # over the precharge's PMOS row (free -3.99 to -1.99)
          "WDE": -10.4,             # over the write driver's NMOS row (free -12.58 to -9.92)
          "WDE_N": -11.0,
          "SAE": -23.5}             # over the Q stage's PMOS row (free -24.92 to -22.08),
                                    # across both of the column's SAE verticals
# DR goes from the write driver to the bottom edge. Across the latch and the Q stage every
# metal3 track of the column is taken (twelve at 0.7 um in 9.0 um), save the column's left
# edge, where VSS's metal3 leaves that stretch open (draw_core.draw_column_periphery): DR
# jogs on metal2 to the edge above the latch (over the latch's top row), runs down the edge
# and jogs back below the Q stage onto the SAC track, free from there down.
DR_JOG = (-14.5, -30.1)             # free metal2: -16.11 to -12.95 and -31.4 to -29.4
# Below the periphery (bottom -40.52): VSS, Q and DR go to metal2 at Y_DOWN and pass under
# the VDD bar (VSS up into the VSS bar below it; Q and DR on under both, up to metal3 pins).
Y_DOWN = -40.75
VDD_BAR = (-43.3, -41.3)            # 2.0 um wide: room for via3 stacks of the macro's met4 straps
VSS_BAR = (-45.8, -43.8)
PIN_BOT = (-46.85, -46.15)          # DR and Q metal3 pins, 0.37 x 0.7 (area 0.26), 0.35 below the bar
# Above the top row: VSS bar, then VDD bar; each column's metal2 supply straps rise into them.
VSS_TOP = (TOP + 0.6, TOP + 2.6)
VDD_TOP = (TOP + 3.1, TOP + 5.1)
X_LEFT = -0.385                     # the block's left edge (the cells' n-well)

_built = {}


def m3v(d, x, ya, yb):
    d.box(M3, x - 0.185, min(ya, yb) - 0.185, x + 0.185, max(ya, yb) + 0.185)


def m2v(d, x, ya, yb):
    d.box(M2, x - 0.16, min(ya, yb) - 0.185, x + 0.16, max(ya, yb) + 0.185)


def m2h(d, y, xa, xb):
    d.box(M2, min(xa, xb) - 0.185, y - 0.16, max(xa, xb) + 0.185, y + 0.16)


def draw_column_route(per):
    """The array's wiring of one column (its own coordinates), beside its periphery."""
    d = Draw("column_route")
    m3, vias = per["m3"], per["vias"]
    # control lines: each net's metal3 down (or across) to its track, a via2 where they cross
    for net, y in TRACKS.items():
        for key in (net, net + "#1"):
            if key not in m3:
                continue
            x = m3[key][0]
            ys = [p[1] for p in vias[key]]
            if not min(ys) - 1e-6 <= y <= max(ys) + 1e-6:
                m3v(d, x, y, min(ys, key=lambda v: abs(v - y)))
            d.sq(VIA2, x, y, 0.2)
    # DR: its metal3, the jog to the left edge, down the edge, back onto the SAC track
    x_dr, y_dr = m3["DR"][0], vias["DR"][0][1]
    x_edge, y_open, y_shut = per["vss_gap"]
    x_out = m3["xsa.SAC"][0]
    j1, j2 = DR_JOG
    assert y_shut < j2 < j1 < y_open
    m3v(d, x_dr, y_dr, j1)
    m2h(d, j1, x_dr, x_edge)
    m3v(d, x_edge, j1, j2)
    m2h(d, j2, x_edge, x_out)
    m3v(d, x_out, j2, Y_DOWN)
    for x, y in ((x_dr, j1), (x_edge, j1), (x_edge, j2), (x_out, j2)):
        d.sq(VIA2, x, y, 0.2)
    # Q: its metal3 straight down
    x_q = m3["Q"][0]
    m3v(d, x_q, min(p[1] for p in vias["Q"]), Y_DOWN)
    # VSS: the sense amplifier's lower rails fed from below, on the column's edge
    m3v(d, x_edge, max(y for x, y, lo in vias["VSS"] if y < y_open), Y_DOWN)
    # down to metal2 under the bars: DR and Q on to their pins, VSS up into its bar
    y_pin = sum(PIN_BOT) / 2
    for x in (x_out, x_q):
        d.sq(VIA2, x, Y_DOWN, 0.2)
        m2v(d, x, Y_DOWN, y_pin)
        d.sq(VIA2, x, y_pin, 0.2)
        d.box(M3, x - 0.185, PIN_BOT[0], x + 0.185, PIN_BOT[1])
    d.sq(VIA2, x_edge, Y_DOWN, 0.2)
    m2v(d, x_edge, Y_DOWN, sum(VSS_BAR) / 2)
    d.sq(VIA2, x_edge, sum(VSS_BAR) / 2, 0.2)
    # VDD: its metal3 on into the bar
    x_vdd = m3["VDD"][0]
    y_vdd = min(p[1] for p in vias["VDD"])
    d.box(M3, x_vdd - 0.185, VDD_BAR[1] - 0.1, x_vdd + 0.185, y_vdd)
    # top: the cell's metal2 supply straps up into the bars
    for x, bar in ((0.0, VSS_TOP), (GX[1], VDD_TOP)):
        y = sum(bar) / 2
        d.box(M2, x - 0.16, TOP, x + 0.16, y)
        d.stack(x, y, "m2", "m3")
    return d.cell, {"DR": x_out, "Q": x_q}


def draw_array():
    """Draw (once) and return the cell macro_array in draw_core's ly."""
    if "cell" in _built:
        return _built["cell"]
    dice = dc.draw_dice()
    col, per = dc.draw_column_periphery()
    route, outs = draw_column_route(per)
    _built["per"], _built["outs"] = per, outs
    top = Draw("macro_array")
    for r in range(ROWS):
        for c in range(COLS):
            if r % 2:
                t = db.DTrans(db.DTrans.M0, db.DVector(PITCH * c, H * (r + 1)))
            else:
                t = db.DTrans(db.DVector(PITCH * c, H * r))
            top.cell.insert(db.DCellInstArray(dice.cell_index(), t))
    for cell in (col, route):
        top.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, 0)),
                                          db.DVector(PITCH, 0), db.DVector(0, 0), COLS, 1))
    right = PITCH * (COLS - 1) + dc.CELLW - X_LEFT
    # control tracks from the left edge to the last column's vertical
    for net, y in TRACKS.items():
        xs = [per["m3"][k][0] for k in (net, net + "#1") if k in per["m3"]]
        top.box(M2, X_LEFT, y - 0.16, PITCH * (COLS - 1) + max(xs) + 0.185, y + 0.16)
        top.text(M2, net, X_LEFT + 0.2, y)
    # supply bars
    for net, bars in (("VDD", (VDD_BAR, VDD_TOP)), ("VSS", (VSS_BAR, VSS_TOP))):
        for y0, y1 in bars:
            top.box(M3, X_LEFT, y0, right, y1)
            top.text(M3, net, X_LEFT + 0.5, (y0 + y1) / 2)
    # labels: wordlines at the left edge, bitlines near the top, DR and Q at their pins
    for r in range(ROWS):
        top.text(M3, f"WL{r}", 0.5, H * r + (H - 0.9 if r % 2 else 0.9))
    for c in range(COLS):
        top.text(M2, f"BLB{c}", PITCH * c + CX[1], TOP - 0.3)
        top.text(M2, f"BL{c}", PITCH * c + CX[2], TOP - 0.3)
        for net, x in outs.items():
            top.text(M3, f"{net}{c}", PITCH * c + x, sum(PIN_BOT) / 2)
    _built["cell"] = top.cell
    return top.cell


def column_pins():
    """For the macro's assembly: the column periphery's description (draw_core's
    draw_column_periphery: metal3, vias, labels, the VSS gap) and the x of a column's DR and Q
    pins in its own coordinates, as draw_array placed them."""
    draw_array()
    return _built["per"], _built["outs"]


def main(out="build/layout"):
    OUT = Path(out)
    OUT.mkdir(parents=True, exist_ok=True)
    cell = draw_array()
    opt = db.SaveLayoutOptions()
    opt.add_cell(cell.cell_index())     # macro_array and what it holds, nothing else of ly
    ly.write(str(OUT / "array.gds"), opt)
    bb = cell.dbbox()
    print(f"macro_array {bb.width():.3f} x {bb.height():.3f} um "
          f"(x {bb.left:.3f} to {bb.right:.3f}, y {bb.bottom:.3f} to {bb.top:.3f})")
    print(f"wrote {OUT / 'array.gds'}")
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    sys.exit(main(*sys.argv[1:2]))
