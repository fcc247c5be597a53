read_disturb: the low storage nodes of a DICE cell during a read of its word, beside the voltage that flips it
* What it simulates: the macro's read path with one of its sixteen columns, as strike_busy has
* it: the routed sequencer as the kit's cells (their layouts extracted), the decoder with its
* predecoders, row drivers and sense enable timer, and one column of 16 DICE cells with its
* precharge, write driver and sense amplifier (spice/column.spice), wire loads from the drawn
* pitch (spice/wire_loads.spice); the project's blocks as their schematics, the kit's cells as
* their layouts extracted (signoff/lessflip.toml). The clock and inputs come from
* benches/read_disturb.seq through kit buffers (45 % high time): reset for two cycles, then
* one read of word 0 (E0 at 25 ns), judged to the end of the stimulus (50 ns).
*
* Why this is the worst read for the cell's low nodes:
* - The read cell (word 0) holds 1: its low nodes X2 and X4 hang on BLB through MA2 and MA4,
*   and BLB carries the larger wire load of the two (cblb_cell 2.1 fF a cell against 1.8 fF),
*   so it holds the precharge level longest against the cell's pull-downs (MN2, MN4).
* - The first read after reset: the precharge has been on for two cycles, so BLB starts at
*   the full supply; no earlier read has left it short of it.
* - The other fifteen cells of the column hold 0: their high nodes sit on BLB, so none of them
*   leaks BLB down before or during the read.
* - The wordline is the decoder's own row driver's, at the corner's timing from the routed
*   sequencer, with the fifteen cells of the other columns and its wire on it.
* Run at sf, 1.98 V, 85 C (strong NMOS access devices against the weak PMOS that restore the
* high nodes once a low node has risen); other corners are not the case this bench is for.
*
* Two analyses of the same devices in one run, so that both figures come from one draw of
* mismatch (signoff's sample seed; a run keeps its draw across analyses):
* 1. tran: the read. excursion_v is the highest voltage of X2 or X4 of the read cell from
*    24 ns (before E0) to the end; flipped is 1 if the cell's state is not the one it started
*    with at the end (any node on the wrong side of VDD/2); read_errors is 1 if Q is not 1
*    two cycles after E0 (accessbench's sample point).
* 2. a second transient, the flip voltage of the same cell: a source VFRC forces X2 and X4
*    together through two behavioural conductances of 1 kS that the control block enables only
*    for this analysis (the enable ven is 0 V in the read, so the forcing elements carry no
*    current there), with the wordline held at 0 V and both bitlines at the supply the same
*    way (the column at rest, precharged). VFRC ramps from 0 V at 4 ns to the supply at
*    404 ns (5 mV/ns; 1 ns steps, 5 mV): X2 and X4 being forced, X1 (MP1 gate X4, MN1 gate X2)
*    and X3 (MP3 gate X2, MN3 gate X4) are two inverters of VFRC, and the slow ramp is a DC
*    sweep of them. It lags a dc sweep by 1.5 mV (the cell alone at sf, 1.98 V, 85 C, nominal:
*    0.7050 V from dc, 0.7065 V from this ramp, 0.7189 V from a 40 ns ramp), on the high
*    side. A dc sweep of the whole read path needed gmin stepping at many points: 6 minutes
*    of CPU for a nominal run, against 2 with this ramp (docs/notes/read-disturb-flip-sweep.md).
*    vflip1_v and vflip3_v are VFRC where X1 and X3 fall through VDD/2, and vflip_v is the
*    lower of the two (the first high node lost: the lower, safer bound of the voltage at
*    which the released cell would settle in the other state).
*    at_rest is 1 if the column stayed at rest throughout the ramp (wordline below VDD/10,
*    both bitlines above 0.9 VDD); a figure of another state would not be the flip voltage.
* margin_mv = 1000 * (vflip_v - excursion_v): a read that flips its own cell shows as an
* excursion over the flip voltage, a negative margin (and flipped = 1).
*
* The other fifteen columns are not simulated; their load stays on the lines they share, as
* in strike_busy (spice/read_path.spice, read_path_column and word_rest15): fifteen cells on the wordline read (bitlines at VDD), their gates on the
* control lines as capacitance (1.7 fF per um of gate width), and their own wiring of those
* lines (ctl_wires):
*   PRE_N  4.3 fF a column x 15 = 64 fF    WDE    5.1 fF x 15 = 77 fF
*   WDE_N  6.8 fF x 15 = 102 fF            SAE    8.9 fF x 15 = 134 fF
.include "../build/ctrl/lessflip_ctrl.spice"
.include "../spice/wire_loads.spice"
.include "../spice/decoder.spice"
.include "../spice/column.spice"
.include "../spice/read_path.spice"

vdd vdd 0 {vdd}
* the input drivers have a supply of their own
vdrv vdrv 0 {vdd}

* The read path first, then what drives it: the kit's devices take their mismatch draws in
* the order of the netlist, so the read path's draws do not hang on what drives it.
xrp ar0 ar1 ar2 ar3 arn0 arn1 arn2 arn3 wl_en pre_n rde wde wde_n dr0 sae q bl blb
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 read_path_column
* fifteen cells on the wordline read, as the rest of the word (bitlines at VDD)
xr0 wl0 vdd 0 word_rest15
.include "../build/benches/read_disturb.stim.spice"
xctrl clk rst_n cs we a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ ar3 ar2 ar1 ar0 arn3 arn2 arn1 arn0 dr15 dr14 dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0
+ wl_en pre_n wde wde_n rde vdd 0 lessflip_ctrl

* the flip-voltage forcing (analysis 2): VFRC drives X2 and X4 of the read cell through 1 kS
* each while ven is 1 V; ven is 0 V in the read, and the elements then carry no current
vfrc frc 0 pwl(0 0 4n 0 404n {vdd})
ven ven 0 0
bfrc2 xrp.xc.xc0.x2 0 i = v(ven) * 1e3 * (v(xrp.xc.xc0.x2) - v(frc))
bfrc4 xrp.xc.xc0.x4 0 i = v(ven) * 1e3 * (v(xrp.xc.xc0.x4) - v(frc))
* and, in the same analysis alone, hold the cell's column at rest: wordline 0 at 0 V, both
* bitlines at the supply (whatever the sequencer does after its reset)
bhwl wl0 0 i = v(ven) * 1e3 * v(wl0)
bhbl bl 0 i = v(ven) * 1e3 * (v(bl) - v(vdd))
bhblb blb 0 i = v(ven) * 1e3 * (v(blb) - v(vdd))

* stored data: word 0 (read) holds 1, the other fifteen 0 (X1 = X3 high is 1)
.ic v(xrp.xc.xc0.x1)={vdd} v(xrp.xc.xc0.x3)={vdd} v(xrp.xc.xc0.x2)=0 v(xrp.xc.xc0.x4)=0
.ic v(xrp.xc.xc1.x1)=0 v(xrp.xc.xc1.x3)=0 v(xrp.xc.xc1.x2)={vdd} v(xrp.xc.xc1.x4)={vdd}
.ic v(xrp.xc.xc2.x1)=0 v(xrp.xc.xc2.x3)=0 v(xrp.xc.xc2.x2)={vdd} v(xrp.xc.xc2.x4)={vdd}
.ic v(xrp.xc.xc3.x1)=0 v(xrp.xc.xc3.x3)=0 v(xrp.xc.xc3.x2)={vdd} v(xrp.xc.xc3.x4)={vdd}
.ic v(xrp.xc.xc4.x1)=0 v(xrp.xc.xc4.x3)=0 v(xrp.xc.xc4.x2)={vdd} v(xrp.xc.xc4.x4)={vdd}
.ic v(xrp.xc.xc5.x1)=0 v(xrp.xc.xc5.x3)=0 v(xrp.xc.xc5.x2)={vdd} v(xrp.xc.xc5.x4)={vdd}
.ic v(xrp.xc.xc6.x1)=0 v(xrp.xc.xc6.x3)=0 v(xrp.xc.xc6.x2)={vdd} v(xrp.xc.xc6.x4)={vdd}
.ic v(xrp.xc.xc7.x1)=0 v(xrp.xc.xc7.x3)=0 v(xrp.xc.xc7.x2)={vdd} v(xrp.xc.xc7.x4)={vdd}
.ic v(xrp.xc.xc8.x1)=0 v(xrp.xc.xc8.x3)=0 v(xrp.xc.xc8.x2)={vdd} v(xrp.xc.xc8.x4)={vdd}
.ic v(xrp.xc.xc9.x1)=0 v(xrp.xc.xc9.x3)=0 v(xrp.xc.xc9.x2)={vdd} v(xrp.xc.xc9.x4)={vdd}
.ic v(xrp.xc.xc10.x1)=0 v(xrp.xc.xc10.x3)=0 v(xrp.xc.xc10.x2)={vdd} v(xrp.xc.xc10.x4)={vdd}
.ic v(xrp.xc.xc11.x1)=0 v(xrp.xc.xc11.x3)=0 v(xrp.xc.xc11.x2)={vdd} v(xrp.xc.xc11.x4)={vdd}
.ic v(xrp.xc.xc12.x1)=0 v(xrp.xc.xc12.x3)=0 v(xrp.xc.xc12.x2)={vdd} v(xrp.xc.xc12.x4)={vdd}
.ic v(xrp.xc.xc13.x1)=0 v(xrp.xc.xc13.x3)=0 v(xrp.xc.xc13.x2)={vdd} v(xrp.xc.xc13.x4)={vdd}
.ic v(xrp.xc.xc14.x1)=0 v(xrp.xc.xc14.x3)=0 v(xrp.xc.xc14.x2)={vdd} v(xrp.xc.xc14.x4)={vdd}
.ic v(xrp.xc.xc15.x1)=0 v(xrp.xc.xc15.x3)=0 v(xrp.xc.xc15.x2)={vdd} v(xrp.xc.xc15.x4)={vdd}
* the cells of the other columns on the wordline read, alternating data
.ic v(xr0.xc0.x1)={vdd} v(xr0.xc0.x3)={vdd} v(xr0.xc0.x2)=0 v(xr0.xc0.x4)=0
.ic v(xr0.xc1.x1)=0 v(xr0.xc1.x3)=0 v(xr0.xc1.x2)={vdd} v(xr0.xc1.x4)={vdd}
.ic v(xr0.xc2.x1)={vdd} v(xr0.xc2.x3)={vdd} v(xr0.xc2.x2)=0 v(xr0.xc2.x4)=0
.ic v(xr0.xc3.x1)=0 v(xr0.xc3.x3)=0 v(xr0.xc3.x2)={vdd} v(xr0.xc3.x4)={vdd}
.ic v(xr0.xc4.x1)={vdd} v(xr0.xc4.x3)={vdd} v(xr0.xc4.x2)=0 v(xr0.xc4.x4)=0
.ic v(xr0.xc5.x1)=0 v(xr0.xc5.x3)=0 v(xr0.xc5.x2)={vdd} v(xr0.xc5.x4)={vdd}
.ic v(xr0.xc6.x1)={vdd} v(xr0.xc6.x3)={vdd} v(xr0.xc6.x2)=0 v(xr0.xc6.x4)=0
.ic v(xr0.xc7.x1)=0 v(xr0.xc7.x3)=0 v(xr0.xc7.x2)={vdd} v(xr0.xc7.x4)={vdd}
.ic v(xr0.xc8.x1)={vdd} v(xr0.xc8.x3)={vdd} v(xr0.xc8.x2)=0 v(xr0.xc8.x4)=0
.ic v(xr0.xc9.x1)=0 v(xr0.xc9.x3)=0 v(xr0.xc9.x2)={vdd} v(xr0.xc9.x4)={vdd}
.ic v(xr0.xc10.x1)={vdd} v(xr0.xc10.x3)={vdd} v(xr0.xc10.x2)=0 v(xr0.xc10.x4)=0
.ic v(xr0.xc11.x1)=0 v(xr0.xc11.x3)=0 v(xr0.xc11.x2)={vdd} v(xr0.xc11.x4)={vdd}
.ic v(xr0.xc12.x1)={vdd} v(xr0.xc12.x3)={vdd} v(xr0.xc12.x2)=0 v(xr0.xc12.x4)=0
.ic v(xr0.xc13.x1)=0 v(xr0.xc13.x3)=0 v(xr0.xc13.x2)={vdd} v(xr0.xc13.x4)={vdd}
.ic v(xr0.xc14.x1)={vdd} v(xr0.xc14.x3)={vdd} v(xr0.xc14.x2)=0 v(xr0.xc14.x4)=0

.save v(vdd) v(wl0) v(bl) v(blb) v(q) v(sae) v(frc)
.save v(xrp.xc.xc0.x1) v(xrp.xc.xc0.x2) v(xrp.xc.xc0.x3) v(xrp.xc.xc0.x4)

* trapezoidal with KLU, as bitline; no device bypass (the excursion is a fine figure)
.option method=trap klu
.tran 0.5n {tstop}
.control
set num_threads=1
* 1. the read
run
let tend = time[length(time)-1]
let half = v(vdd)[0]/2
let vddc = v(vdd)[0]
set vddv = $&vddc
meas tran ex2 max v(xrp.xc.xc0.x2) from=24n to=$&tend
meas tran ex4 max v(xrp.xc.xc0.x4) from=24n to=$&tend
meas tran e1 find v(xrp.xc.xc0.x1) at=$&tend
meas tran e2 find v(xrp.xc.xc0.x2) at=$&tend
meas tran e3 find v(xrp.xc.xc0.x3) at=$&tend
meas tran e4 find v(xrp.xc.xc0.x4) at=$&tend
* Q two cycles after E0 (25 ns)
meas tran qr find v(q) at=35n
let excursion_v = ex2
if ex4 gt ex2
  let excursion_v = ex4
end
let flipped = (e1 lt half) or (e3 lt half) or (e2 gt half) or (e4 gt half)
let read_errors = qr lt half
* ngspice starts a new plot with each analysis: the read's figures go on in shell variables
set halfv = $&half
set exv = $&excursion_v
set flv = $&flipped
set rev = $&read_errors
* 2. the flip voltage of the same cell: X2 and X4 forced together, VFRC ramped
alter ven dc = 1
tran 1n 406n 0 1n
meas tran vflip1_v find v(frc) when v(xrp.xc.xc0.x1)=$halfv fall=1
meas tran vflip3_v find v(frc) when v(xrp.xc.xc0.x3)=$halfv fall=1
* the column must be at rest: wordline below VDD/10, both bitlines above 0.9 VDD
meas tran wlmax max v(wl0)
meas tran blmin min v(bl)
meas tran blbmin min v(blb)
let vddc = $vddv
let at_rest = (wlmax lt 0.1*vddc) and (blmin gt 0.9*vddc) and (blbmin gt 0.9*vddc)
let vflip_v = vflip1_v
if vflip3_v lt vflip1_v
  let vflip_v = vflip3_v
end
let excursion_v = $exv
let flipped = $flv
let read_errors = $rev
let margin_mv = 1000*(vflip_v - excursion_v)
print excursion_v vflip1_v vflip3_v vflip_v margin_mv flipped read_errors at_rest
.endc
.end
