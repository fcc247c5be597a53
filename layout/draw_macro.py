#!/usr/bin/env python3
"""Draw the whole lessflip_sram hard macro, lessflip_sram_macro: the array with its 16 columns'
periphery (layout/draw_array.py), the decoder with the sense enable timer
(layout/draw_decoder.py) and the routed sequencer (the stock flow's GDS of lessflip_ctrl), joined
by straight straps on fixed tracks, with met4 VDD and VSS straps and the pins on the boundary.

    $PYTHON_EXE layout/draw_macro.py [OUTDIR] [SEQUENCER_GDS]

Writes OUTDIR/lessflip_sram_macro.gds (default build/layout; the sequencer from
build/flow/results/sky130hd/lessflip_ctrl/base/6_final.gds) and prints the macro's size.

Floorplan, in the array's coordinates (origin at its bottom-left cell; shifted at the end so
that the macro's lower-left corner is the origin):

      decoder (row drivers)  | array: 16 x 16 DICE cells
      decoder (predecoders,  | 16 columns' periphery     | PRE_N, WDE, WDE_N risers
               timer)        |                           |
      channel to the decoder | DR straps, Q down         |
      sequencer              |                           |
      pins: CLK RST_N CS WE A D              Q

- The sequencer sits left of and below the array: its east pins (PRE_N, WDE, WDE_N, DR0..15, on
  metal3) run east under the array's bottom edge, each DR up to its column's pin; PRE_N, WDE and
  WDE_N on past the last column and up the macro's right side to their tracks' right ends (the
  decoder fills the tracks' left ends). Its north pins (the address rails, WL_EN, RDE, on metal2)
  rise into a channel under the decoder, cross it on metal3 and rise to the decoder's pins; PRE_N
  reaches the decoder the same way. Its south pins go straight down to the macro's boundary.
- Straps: horizontal on metal3, vertical on metal2, a via2 where they turn, so that no two nets
  cross on one layer. Signals stay on metal3 and below.
- SAE: the decoder's metal3 runs on down to the array's SAE track.
- Power: vertical met4 straps over the whole height, 1.6 um wide: the sequencer's own met4
  stripes (its flow's grid, flow/pdn.tcl) run on, one of them over the decoder's VSS bar, one
  more over the decoder's VDD bar, and pairs over the array landing on its supply bars; a metal3
  bar in the channel joins the sequencer's VDD stripe to the decoder's. Each strap is a VDD or
  VSS pin.
"""
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw_core as dc                                    # noqa: E402
from draw_core import ly, Draw, M2, M3, VIA2              # noqa: E402
import draw_array as da                                   # noqa: E402
import draw_decoder as dd                                 # noqa: E402

NAME = "lessflip_sram_macro"
SEQ_GDS = "build/flow/results/sky130hd/lessflip_ctrl/base/6_final.gds"
M4, VIA3 = (71, 20), (70, 44)
M4_TEXT = (71, 5)
SEQ = 55.325                      # the sequencer's die, square
W4 = 1.6                          # met4 straps: the sequencer's stripe width

# the sequencer's place: its right-hand VSS stripe (x 42.09 in its die) over the decoder's VSS
# bar, and its east pins' highest (DR15, y 52.02) one metal3 space under the array's pins
DEC_PLAN = dd.plan()
DEC_BARS = DEC_PLAN["bars"]
X_SEQ = sum(DEC_BARS["VSS"]) / 2 - 42.09
Y_SEQ = -99.4
Y_BOT = Y_SEQ - 1.0               # the macro's bottom edge: the pins' ends
Y_TOP = da.VDD_TOP[1]             # the array's top bar
X_RISE = {"WDE_N": 145.2, "WDE": 145.9, "PRE_N": 146.6}   # the right side's risers, lowest
                                                            # horizontal farthest out
X_PRE_DEC = -1.5                  # PRE_N's riser to the decoder, right of its pins
Y_CHAN0, CHAN_PITCH = -42.8, 0.8  # the decoder channel's first track, pitch
# the channel's metal3 VDD bar, 2.065 to 0.965 um under the decoder's bottom edge (clear of
# the via2 pads where its inputs turn up)
Y_VDD_JOIN = (round(DEC_PLAN["bottom"] - 2.065, 3), round(DEC_PLAN["bottom"] - 0.965, 3))
# met4 straps over the array: (net, x) at a column's middle, landing on its bars
ARRAY_STRAPS = [("VSS", 9 * c + 4.5) for c in (1, 5, 9, 13)] + [("VDD", 9 * c + 4.5) for c in (3, 7, 11, 15)]


def read_sequencer(path):
    """Copy the sequencer's layout into ly; returns its cell and its pins {net: (layer, box um)},
    bus bits named as the macro's ports (A[0] -> A0)."""
    src = db.Layout()
    src.read(path)
    top = src.top_cell()
    if top.name != "lessflip_ctrl" or abs(top.dbbox().width() - SEQ) > 1e-6:
        raise ValueError(f"{path}: top cell {top.name}, {top.dbbox()}, not the {SEQ} um lessflip_ctrl")
    cell = ly.create_cell("lessflip_ctrl")
    cell.copy_tree(top)
    pins = {}
    for layer, pin in (((69, 5), (69, 16)), ((70, 5), (70, 16))):
        lt, lp = src.find_layer(*layer), src.find_layer(*pin)
        rects = [s.dbox for s in top.shapes(lp).each()] if lp is not None else []
        for s in top.shapes(lt).each() if lt is not None else []:
            if not s.is_text():
                continue
            p = db.DPoint(s.text_pos.x * src.dbu, s.text_pos.y * src.dbu)
            hit = [r for r in rects if r.contains(p)]
            if len(hit) != 1:
                raise ValueError(f"{path}: pin {s.text_string} has {len(hit)} pin shapes")
            pins[re.sub(r"\[(\d+)\]", r"\1", s.text_string)] = ("m2" if layer[0] == 69 else "m3", hit[0])
    want = (["CLK", "RST_N", "CS", "WE", "PRE_N", "WDE", "WDE_N", "WL_EN", "RDE"]
            + [f"{n}{i}" for n in ("A", "AR", "AR_N") for i in range(4)]
            + [f"{n}{i}" for n in ("D", "DR") for i in range(16)])
    missing = [n for n in want if n not in pins]
    if missing:
        raise ValueError(f"{path}: no pin {' '.join(missing)}")
    return cell, pins


class Top(Draw):
    """The macro's top cell, drawn in the array's coordinates and shifted by (ox, oy)."""
    def __init__(self, name, ox, oy):
        super().__init__(name)
        self.ox, self.oy = ox, oy

    def box(self, layer, x0, y0, x1, y1):
        super().box(layer, x0 + self.ox, y0 + self.oy, x1 + self.ox, y1 + self.oy)

    def text(self, layer, name, x, y):
        lay = M4_TEXT if layer == M4 else dc.TEXT[layer]
        self.cell.shapes(ly.layer(*lay)).insert(db.Text(name, db.Trans(dc.nm(x + self.ox), dc.nm(y + self.oy))))

    def place(self, cell, x, y):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x + self.ox, y + self.oy))))

    def m2v(self, x, ya, yb, w=0.28):
        self.box(M2, x - w / 2, min(ya, yb), x + w / 2, max(ya, yb))

    def m3h(self, y, xa, xb, w=0.3):
        self.box(M3, min(xa, xb), y - w / 2, max(xa, xb), y + w / 2)

    def turn(self, x, y):
        """A via2 with its pads, where a metal2 vertical meets a metal3 horizontal."""
        self.stack(x, y, "m2", "m3")

    def via3s(self, x, y0, y1, cols=2):
        """via3 cuts (0.2, 0.2 apart) under a met4 strap at x, from y0 to y1, on metal3."""
        n = max(1, int((y1 - y0 - 0.2) / 0.4))
        for i in range(n):
            y = y0 + 0.2 + i * 0.4
            for k in range(cols):
                self.sq(VIA3, x + (k - (cols - 1) / 2) * 0.4, y, 0.2)


def main(out="build/layout", seq_gds=SEQ_GDS):
    OUT = Path(out)
    OUT.mkdir(parents=True, exist_ok=True)
    arr = da.draw_array()
    dec = dd.draw_decoder()
    seq, spins = read_sequencer(seq_gds)
    per, outs = da.column_pins()
    ox, oy = -X_SEQ, -Y_BOT
    top = Top(NAME, ox, oy)
    top.place(arr, 0, 0)
    top.place(dec, 0, 0)
    top.place(seq, X_SEQ, Y_SEQ)

    def sp(net):
        """A sequencer pin's box in the array's coordinates."""
        layer, b = spins[net]
        return layer, db.DBox(b.left + X_SEQ, b.bottom + Y_SEQ, b.right + X_SEQ, b.top + Y_SEQ)

    # south: the macro's inputs, straight down to its edge; the pin's metal under the strap
    for net in ["CLK", "RST_N", "CS", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(16)]:
        _, b = sp(net)
        x = b.center().x
        top.m2v(x, Y_BOT, Y_SEQ)
        top.m2v(x, Y_SEQ, b.top, w=b.width())     # the pin's own width inside the die
        top.text(M2, net, x, Y_BOT + 0.2)
    # east: each pin's metal3 strap eastward
    east = {}
    for net in ["PRE_N", "WDE", "WDE_N"] + [f"DR{i}" for i in range(16)]:
        _, b = sp(net)
        east[net] = b.center().y
    y_pin_arr = sum(da.PIN_BOT) / 2
    for c in range(16):
        xd = 9 * c + outs["DR"]
        y = east[f"DR{c}"]
        top.m3h(y, sp(f"DR{c}")[1].left, xd + 0.185)
        top.turn(xd, y)
        top.m2v(xd, y, y_pin_arr)
        top.turn(xd, y_pin_arr)
    for c in range(16):
        xq = 9 * c + outs["Q"]
        top.turn(xq, y_pin_arr)
        top.m2v(xq, Y_BOT, y_pin_arr)
        top.text(M2, f"Q{c}", xq, Y_BOT + 0.2)
    # PRE_N, WDE, WDE_N: east under the array, up the right side, onto their tracks
    for net, x in X_RISE.items():
        y = east[net]
        top.m3h(y, sp(net)[1].left, x + 0.185)
        y_tr = da.TRACKS[net]
        top.box(M3, x - 0.185, y - 0.15, x + 0.185, y_tr + 0.185)
        top.turn(x, y_tr)
        top.box(M2, 138.0, y_tr - 0.16, x + 0.185, y_tr + 0.16)
    # the decoder's inputs: from the sequencer's north pins (and PRE_N's riser), each on its
    # own channel track
    dpins = {n: (x, y) for n, _, x, y in dd.decoder_pins()}
    y_dec = DEC_PLAN["bottom"] - 0.17 - 0.185 + 0.2      # inside the pin's metal3 bottom end
    nets = [f"{n}{i}" for i in range(4) for n in ("AR", "AR_N")] + ["WL_EN", "RDE", "PRE_N"]
    for k, net in enumerate(nets):
        y_k = Y_CHAN0 + k * CHAN_PITCH
        if net == "PRE_N":
            xs, ys = X_PRE_DEC, east["PRE_N"]
            top.turn(xs, ys)
        else:
            _, b = sp(net)
            xs, ys = b.center().x, Y_SEQ + SEQ
            top.m2v(xs, b.bottom, ys, w=b.width())   # the pin's own width inside the die
        xd = dpins[net][0]
        top.m2v(xs, ys, y_k)
        top.turn(xs, y_k)
        top.m3h(y_k, xs, xd)
        top.turn(xd, y_k)
        top.m2v(xd, y_k, y_dec)
        top.turn(xd, y_dec)
    if Y_CHAN0 + len(nets) * CHAN_PITCH > Y_VDD_JOIN[0] - 0.3:
        raise ValueError("the decoder channel runs into its VDD bar")
    # SAE: the decoder's metal3 on down to the array's track
    x_sae = dd.X_SAE
    y_sae = da.TRACKS["SAE"]
    top.box(M3, x_sae - 0.185, y_sae - 0.185, x_sae + 0.185, -9.7)
    top.turn(x_sae, y_sae)
    top.box(M2, x_sae - 0.185, y_sae - 0.16, da.X_LEFT + 0.3, y_sae + 0.16)

    # power: met4 straps, the whole height
    straps = [("VSS", X_SEQ + 14.95), ("VDD", X_SEQ + 28.52), ("VSS", sum(DEC_BARS["VSS"]) / 2),
              ("VDD", sum(DEC_BARS["VDD"]) / 2)] + ARRAY_STRAPS
    for net, x in straps:
        top.box(M4, x - W4 / 2, Y_BOT, x + W4 / 2, Y_TOP)
        top.text(M4, net, x, Y_TOP - 1.0)
    for net, (a, b) in DEC_BARS.items():
        top.via3s((a + b) / 2, DEC_PLAN["bottom"], dd.TOP)
    for net, x in ARRAY_STRAPS:
        for y0, y1 in ((da.VDD_BAR, da.VDD_TOP) if net == "VDD" else (da.VSS_BAR, da.VSS_TOP)):
            top.via3s(x, y0 + 0.1, y1 - 0.1, cols=3)
    # the sequencer's VDD stripe to the decoder's VDD strap: a metal3 bar in the channel
    xv0, xv1 = X_SEQ + 28.52, sum(DEC_BARS["VDD"]) / 2
    top.box(M3, xv0 - W4 / 2, Y_VDD_JOIN[0], xv1 + W4 / 2, Y_VDD_JOIN[1])
    top.via3s(xv0, *Y_VDD_JOIN, cols=3)
    top.via3s(xv1, *Y_VDD_JOIN, cols=3)

    # inner nets that benches reach, labelled in the top cell
    for net, y in da.TRACKS.items():
        top.text(M2, net, da.X_LEFT + 0.2, y)
    for r in range(16):
        top.text(M3, f"WL{r}", 0.5, dc.H * r + (dc.H - 0.9 if r % 2 else 0.9))
    for layer, text, x, y in per["labels"]:
        if text == "xsa/en":
            for c in (0, 15):
                top.text(layer, f"xarr/xcol{c}/xsa/en", 9 * c + x, y)

    # the outline: the drawn shapes from the origin to the right-hand risers
    bb = top.cell.dbbox()
    if bb.left < -1e-6 or bb.bottom < -1e-6:
        raise ValueError(f"shapes left of or below the origin: {bb}")
    opts = db.SaveLayoutOptions()
    opts.add_cell(top.cell.cell_index())
    gds = OUT / f"{NAME}.gds"
    ly.write(str(gds), opts)
    print(f"{NAME}: {bb.width():.3f} x {bb.height():.3f} um, {bb.width() * bb.height():.0f} um2, "
          f"{bb.width() * bb.height() / 256:.1f} um2 a bit")
    print(f"wrote {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
