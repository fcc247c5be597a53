# The sequencer's pins on the sides the macro needs

Seen: the stock flow placed the sequencer's 53 signal pins on all four sides, wherever its
pin placer liked (D[11] south, D[10] west, D[0] east, DR[2] south). The macro puts the
sequencer in its bottom-left corner, with the macro's input pins below it, the columns'
periphery to its east and the decoder to its north, so that layout would have needed wires
to go around the block.

Change: flow/io.tcl (IO_CONSTRAINTS in flow/config.mk) keeps each pin on its edge and each
edge's pins together in a fixed order (set_io_pin_constraint -region, then -group -order);
the stock place_pins still picks the tracks, on the platform's layers. Die (55.325 um
square), utilisation and every other setting are unchanged.

| edge | layer | order | pitch |
|---|---|---|---|
| south | met2 | left to right: CLK RST_N CS WE A[0..3] D[0..15] | 0.92 um |
| east | met3 | bottom to top: PRE_N WDE WDE_N DR[0..15] | 1.36 um |
| north | met2 | left to right: AR[0] AR_N[0] ... AR[3] AR_N[3] WL_EN RDE | 0.92 um |

The west edge has no pin. The placer chooses where each group sits along its edge, so a change
of the RTL or the flow may slide a group: take the places from 6_final.def, not from this note.

Flow bench (signoff sim signoff/lessflip.toml flow), before and after: 0 and 0 routing/DRC
violations; setup slack 0.180 and 0.146 ns (slow corner, both at a DR output: the data flops
now sit between the south D pins and the east DR pins); hold slack 0.192 and 0.175 ns (fast
corner). The flow upsized 7 of the 28 dfxtp flops from _1 to _2 (113 cells either way), and
the extracted wiring grew from 212 to 308 fF in all. One net (wl_r, the WL_EN buffer's input)
is now routed on met4 for 15.6 um; before, no signal used met4 or met5.

Found while checking the GDS as a block (scratch config of kind analog, DRC and LVS):

- The flow's GDS draws each pin only on the metal's pin purpose (met2 and met3 datatype 16,
  the platform's layer map), and the routes end short of the die edge (met2 at 0.34 um from
  the south edge, met3 at 0.58 um from the east). No label lies on drawn metal, so LVS finds
  every signal port open, and three to fifteen met3 stubs at the east pins are under the
  minimum area (m3.6; the random placement had the same, 2 and 10). With each pin rectangle
  drawn on its metal (as the macro's wire to the pin draws it), DRC in both decks and LVS
  pass: 1556 devices and 55 ports match.
- The platform's PDN puts met5 stripes (VSS, VDD, VSS) and the power pins on met5 inside the
  block; the macro's power is met4 and a wrapper lays its own met5 over the macro. A PDN of
  met1 rails and met4 stripes alone (pins on met4) with signals on met3 at most
  (MAX_ROUTING_LAYER met3, MIN_CLK_ROUTING_LAYER met2) was tried in a scratch run: 0
  violations, setup 0.124 ns, hold 0.170 ns, the same pin places, DRC and LVS clean with the
  pin metal drawn. Taken into flow/config.mk (PDN_TCL = flow/pdn.tcl, MAX_ROUTING_LAYER met3,
  MIN_CLK_ROUTING_LAYER met2) for the macro: `make flow ctrl` and the flow bench
  (`signoff sim signoff/lessflip.toml flow`) on it give 0 violations, setup slack 0.1244 ns,
  hold slack 0.1704 ns, and the macro's met4 straps run on from the block's stripes
  (layout/draw_macro.py).
