# The macro in a user's flow: lessflip_wrapper

What a user of the macro does with it: instantiate it as a hard macro in a design of their own
and take that design through the kit's stock OpenROAD flow (ORFS, platform sky130hd) with the
macro's LEF and GDS. `make wrapper` (`flow/wrapper.mk`, outside CI) runs it into
`build/wrapper/`; the final layout is
`build/wrapper/results/sky130hd/lessflip_wrapper/base/6_final.gds`.

## The wrapper

`flow/wrapper/lessflip_wrapper.sv`: a bus-side register stage on each side of the macro. CS,
WE, A[3:0], D[15:0] and RST_N are registered at the rising edge and the registers drive the
macro's pins (CS is cleared while RST_N is low); Q[15:0] is registered at every rising edge.
39 flops and one AND gate, the macro instance `u_sram`, 40 ports. The die is 240.1 x 260.0 um:
the macro (206.9 x 192.3 um) placed by hand in the upper part (`flow/wrapper/macro_place.tcl`;
its x on a multiple of 0.46 um, so that its met2 pins lie on the platform's met2 tracks), a band
of 19 rows below it for the wrapper's cells, every port on the bottom edge (`PLACE_PINS_ARGS`),
a 5 um halo (the platform's 40 um would leave no rows below the macro). The PDN is the
platform's own `pdn.tcl`, unchanged. Two corners, as in the sequencer's flow: the kit's slow (ss,
1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty.

## What stands in for the macro's Liberty, and why

The flow needs a Liberty cell for the instance (synthesis takes the cell in `ADDITIONAL_LIBS`
as a black box, so no Verilog stub is needed; placement, clock tree and repair time through it).
No characterisation of the macro exists, so two views are written by hand,
`flow/wrapper/lessflip_sram_macro_slow.lib` and `_fast.lib`, each carrying only figures that a
run made, the run named in the file's header:

- CLK to each Q, 4.437 ns: read_access (ss, 1.62 V, -40 C, 10 fF on each Q) on the whole drawn
  macro's extraction (README, The whole macro), in both views (no run gives the read at the fast
  corner; Q moves only after the sense enable, so the figure read as the earliest change is far
  from any register's hold time). The first views took 4.069 ns, the schematic top's read on
  bca908a; the results below say which.
- Setup and hold of every input to CLK's rising edge: the macro's own input budget (its
  sequencer's SDC: settled within 2.0 ns of the mean clock arrival at the sequencer's 29
  registers, changing no earlier than 0.3 ns after it), counted from the CLK pin with that mean
  arrival as OpenSTA gives it on the sequencer's routed netlist and SPEF: 1.142 ns at slow,
  0.405 ns at fast. Setup = 5.0 - 2.0 - mean (1.858 and 2.595 ns), hold = mean + 0.3 (1.442 and
  0.705 ns). These hold for the 5 ns period only.
- Left out: pin capacitance and power (the tool takes 0); Q's transition is written as 0 (see
  below).

## Result (make wrapper, 2026-12-24, on this machine)

| Figure | Value |
|---|---|
| run time (CLK to Q 4.069 ns) | 61.3 s wall, 69.2 s CPU (56.5 s user + 12.7 s system), NUM_CORES=2 (58.3 s and 66.3 s in the run before); the steps themselves about 30 s, the largest 595 MB (detailed route) |
| detailed route DRC violations | 0 (`5_route_drc.rpt` empty; `Number of violations = 0`) |
| antenna violations | 0 |
| KLayout DRC, the platform's deck, on the final GDS (`flow/wrapper/run.sh drc`, by hand) | 0 (12 s) |
| macro's VDD and VSS | joined: 6 of 6 met4 straps of each net carry met4-met5 vias to the platform's met5 stripes (42 vias a net), `check_power_grid` passes on VDD and VSS (`flow/wrapper/power_check.tcl`, run by `make wrapper`; the PDN log inserts `CORE_macro_grid_1 - u_sram`) |
| macro's signal pins | 40 of 40 on routed nets |
| worst setup slack | +0.39 ns, slow (register to the macro's A3), the flow's final report on these stand-ins |
| worst hold slack | +0.01 ns, fast (register to the macro's CS) |
| Q to the Q registers | +0.66 ns setup at slow |
| cells | 39 dfxtp_1, 1 and2, 69 clkdlybuf4s50_1 (hold), 39 port buffers (the flow's own choice, clkdlybuf4s25_1), 9 clkbuf_16 in the clock tree and its 3 dummy loads |

Again with CLK to Q at 4.437 ns (`make wrapper` after the drivers were sized for the drawn
loads, 68.5 s wall, 77.1 s CPU): detailed route DRC 0, the macro's VDD and VSS joined as above
(`check_power_grid` passes), worst setup slack +0.29 ns at slow; but hold is not closed: the
clock tree put a delay buffer on the macro's CLK, the resizer reported "Unable to repair all hold
checks within margin" after 22 hold buffers, and the final report gives -0.75 ns of hold at the
slow corner (a register to the macro's D4). `make wrapper` checks DRC and the supplies, not
timing, so it passed. Open.

## What failed on the way, and the fixes

1. **Global placement stopped with signal 11** (3_3_place_gp, in the resizer's rebuffering:
   `GateTableModel::driveResistance`). The first views gave Q's arcs a delay and no transition
   table; the resizer asks a driver's drive resistance from that table and found none. Fix: Q's
   arcs carry `rise_transition` and `fall_transition` of 0, said as such in the files' headers
   (no run gives Q's edge; 0 is what the tool took before).
2. **Hold left 0.16 ns short on four inputs** (D7, D9, D12, D13 at the fast corner; the flow
   said `RSZ-0066 Unable to repair all hold violations`). The macro's input window is narrow
   against the corners' spread: an input must not change before 0.705 ns after the CLK pin at
   fast and must be there 3.142 ns after it at slow, and a delay cell is about three times
   slower at slow. The resizer pads with one cell kind, the kit's dlygate4sd3_1 (0.35 ns fast,
   1.1 ns slow): one left those four short of hold, a second would have broken setup at slow in
   its estimate. Fix: dlygate4sd3_1 is dont_use in the wrapper's config; the resizer then pads
   with clkdlybuf4s50_1 (about 0.27 ns at fast), fine enough for both (hold +0.01, setup
   +0.39 ns). The margin is thin: `HOLD_SLACK_MARGIN` is 0.05 ns as in the sequencer's flow,
   but the resizer stops at +0.034 ns before routing (0.10 ns gives the same 69 buffers and the
   same result): a third buffer on CS, about 0.85 ns at slow, would take its 0.49 ns of setup
   slack. After detailed routing hold is +0.01 ns.
3. **The merged GDS holds the kit's cells twice over.** The macro's GDS carries the 24 kit cells
   of its sequencer; the flow's merge reads the platform's GDS and the macro's into one layout,
   and each of those cells gets both copies' shapes (the macro's shape count rises from 130,457
   to 150,767). Checked: every layer of all 24 cells is the same region as the platform's, so
   the layout is unchanged. Not fixed.

## Open

- The stand-ins are not a characterisation: no pin capacitance, no output transition, no power,
  no fast-corner read; the input budget is the sequencer's SDC, not a measured setup and hold.
- The wrapper is not simulated, and not compared by LVS (the flow's `make lvs` fails as
  installed; the macro's own LVS is signoff's).
- Hold at fast closes by 0.01 ns: any change of the macro's pins or the die may open it.
