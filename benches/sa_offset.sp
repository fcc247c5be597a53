lessflip sense amplifier offset: bitline differential at SAE at which the latch decision splits
* The drawn sense amplifier in the drawn core (extracted where the layout exists), driven
* through its own column: BL1/BLB1 carry the core's three cells, its precharge and write
* driver, and the other thirteen cells of the column (schematic) with their bitline wire, so
* the charge sharing and kick-back at the isolation edge are those of the column.
* Each trial is a transient (5 ps print step, steps of at most 50 ps: on the schematic at tt
* the offset read 14.68 mV against 14.58 mV with steps of at most 5 ps, in a third of the time):
*   0 - 1.5 ns     PRE_N low: the precharge holds both bitlines, and through the open
*                  isolation the latch nodes, at the supply
*   1.5 ns         PRE_N rises (100 ps edge): the column floats
*   2.0 - 3.0 ns   a current pulse discharges one bitline by a set charge, dq: BLB for
*                  dq > 0, BL for dq < 0 (about 1 mV a 0.04 fC on this column)
*   3.5 ns         SAE rises (100 ps edge): the isolation closes and the latch fires
*   7.5 ns         the decision is read from the latch nodes SAT and SAC
* The differential that the amplifier saw, v(BL) - v(BLB), is measured at SAE's start.
* A bisection on dq finds the charge at which the decision splits; offset_mv is the
* differential at SAE of the last trial there, signed (positive: BL must sit that much above
* BLB for the latch to call BL high). The wordlines stay low through source resistances;
* the write driver is off (WDE low, WDE_N high); the outer columns' bitlines are held high.

.param rsrc = 1k
.param dq = 0
.param tr = 100p
.param tp = 1n

vdd vdd 0 {vdd}
vss vss 0 0

vpre presrc 0 pwl(0 0 1.5n 0 {1.5n+tr} {vdd})
rpre presrc pre_n {rsrc}
vsae saesrc 0 pwl(0 0 3.5n 0 {3.5n+tr} {vdd})
rsae saesrc sae {rsrc}
rwl0 wl0 vss {rsrc}
rwl1 wl1 vss {rsrc}
rwl2 wl2 vss {rsrc}
rwlo wloff vss {rsrc}
rwde wde vss {rsrc}
rwden wde_n vdd {rsrc}
rdr dr vss {rsrc}
rbl0 bl0 vdd {rsrc}
rblb0 blb0 vdd {rsrc}
rbl2 bl2 vdd {rsrc}
rblb2 blb2 vdd {rsrc}

xcore bl0 blb0 bl blb bl2 blb2 wl0 wl1 wl2 pre_n wde wde_n dr sae q vdd vss core
cq q 0 10f

* the other thirteen cells of the column, alternating data, as the bitlines' load
xl3 bl blb wloff vdd vss dice_cell
xl4 bl blb wloff vdd vss dice_cell
xl5 bl blb wloff vdd vss dice_cell
xl6 bl blb wloff vdd vss dice_cell
xl7 bl blb wloff vdd vss dice_cell
xl8 bl blb wloff vdd vss dice_cell
xl9 bl blb wloff vdd vss dice_cell
xl10 bl blb wloff vdd vss dice_cell
xl11 bl blb wloff vdd vss dice_cell
xl12 bl blb wloff vdd vss dice_cell
xl13 bl blb wloff vdd vss dice_cell
xl14 bl blb wloff vdd vss dice_cell
xl15 bl blb wloff vdd vss dice_cell
* their bitline wire, from the drawn cell's pitch (spice/wire_loads.spice)
cwbl bl 0 {13*cbl_cell}
cwblb blb 0 {13*cblb_cell}
.include "../spice/wire_loads.spice"

.ic v(xcore.xc01.x1)={vdd} v(xcore.xc01.x3)={vdd} v(xcore.xc01.x2)=0 v(xcore.xc01.x4)=0
.ic v(xcore.xc11.x1)=0 v(xcore.xc11.x3)=0 v(xcore.xc11.x2)={vdd} v(xcore.xc11.x4)={vdd}
.ic v(xcore.xc21.x1)={vdd} v(xcore.xc21.x3)={vdd} v(xcore.xc21.x2)=0 v(xcore.xc21.x4)=0
.ic v(xl3.x1)=0 v(xl3.x3)=0 v(xl3.x2)={vdd} v(xl3.x4)={vdd}
.ic v(xl4.x1)={vdd} v(xl4.x3)={vdd} v(xl4.x2)=0 v(xl4.x4)=0
.ic v(xl5.x1)=0 v(xl5.x3)=0 v(xl5.x2)={vdd} v(xl5.x4)={vdd}
.ic v(xl6.x1)={vdd} v(xl6.x3)={vdd} v(xl6.x2)=0 v(xl6.x4)=0
.ic v(xl7.x1)=0 v(xl7.x3)=0 v(xl7.x2)={vdd} v(xl7.x4)={vdd}
.ic v(xl8.x1)={vdd} v(xl8.x3)={vdd} v(xl8.x2)=0 v(xl8.x4)=0
.ic v(xl9.x1)=0 v(xl9.x3)=0 v(xl9.x2)={vdd} v(xl9.x4)={vdd}
.ic v(xl10.x1)={vdd} v(xl10.x3)={vdd} v(xl10.x2)=0 v(xl10.x4)=0
.ic v(xl11.x1)=0 v(xl11.x3)=0 v(xl11.x2)={vdd} v(xl11.x4)={vdd}
.ic v(xl12.x1)={vdd} v(xl12.x3)={vdd} v(xl12.x2)=0 v(xl12.x4)=0
.ic v(xl13.x1)=0 v(xl13.x3)=0 v(xl13.x2)={vdd} v(xl13.x4)={vdd}
.ic v(xl14.x1)={vdd} v(xl14.x3)={vdd} v(xl14.x2)=0 v(xl14.x4)=0
.ic v(xl15.x1)=0 v(xl15.x3)=0 v(xl15.x2)={vdd} v(xl15.x4)={vdd}

* the set discharge: a 1 ns pulse (50 ps edges) of charge |dq| out of one bitline
idbl bl 0 pwl(0 0 2n 0 {2n+50p} {max(-dq,0)/tp} {3n-50p} {max(-dq,0)/tp} 3n 0)
idblb blb 0 pwl(0 0 2n 0 {2n+50p} {max(dq,0)/tp} {3n-50p} {max(dq,0)/tp} 3n 0)

.save v(vdd) v(bl) v(blb) v(xcore.xsa.sat) v(xcore.xsa.sac)

.control
set num_threads=1
* ngspice starts a new plot with each transient, so the search keeps its state in
* shell variables (set), not in vectors
* the two ends of the range (about +-400 mV) must decide opposite ways
alterparam dq = -16f
reset
tran 5p 7.5n 0 50p
meas tran a1 find v(xcore.xsa.sat) at=7.5n
meas tran a2 find v(xcore.xsa.sac) at=7.5n
let declo = a1 gt a2
set declo = $&declo
alterparam dq = 16f
reset
tran 5p 7.5n 0 50p
meas tran a1 find v(xcore.xsa.sat) at=7.5n
meas tran a2 find v(xcore.xsa.sac) at=7.5n
let split = (a1 gt a2) and ($declo eq 0)
if split
  set lo = -16e-15
  set hi = 16e-15
  * 11 halvings of 32 fC give 0.016 fC, about 0.4 mV on the column
  repeat 11
    let mid = ($lo + $hi)/2
    set midv = $&mid
    alterparam dq = $midv
    reset
    tran 5p 7.5n 0 50p
    meas tran a1 find v(xcore.xsa.sat) at=7.5n
    meas tran a2 find v(xcore.xsa.sac) at=7.5n
    meas tran dbl find v(bl) at=3.5n
    meas tran dblb find v(blb) at=3.5n
    if a1 gt a2
      set hi = $midv
    else
      set lo = $midv
    end
  end
  let offset_mv = 1000*(dbl - dblb)
  * how far the last trial, at the split, had resolved at the read time
  let last_swing_v = abs(a1 - a2)
  let split_fc = 1e15*($lo + $hi)/2
  print offset_mv last_swing_v split_fc
else
  echo "sense amplifier did not split inside +-16 fC on the column"
end
.endc
.end
