lessflip sense amplifier offset: input difference at which the latch decision splits
* One sense amplifier. The bitlines sit at vdd - 0.2 V +- dv/2 through source resistances,
* with a bitline's worth of capacitance. SAE low samples them onto the latch (the PMOS
* input switches pass); SAE rises with a 100 ps edge at 2 ns, isolates and fires the latch,
* which is read at 6 ns from its own nodes SAT and SAC. Q carries 10 fF.
* A bisection on dv finds the input at which the decision splits: offset_mv, signed
* (positive: BL must sit that much above BLB for the latch to call BL high).

.param rsrc = 1k
.param cbl = 50f
.param dv = 0
.param tr = 100p

vdd vdd 0 {vdd}
vss vss 0 0

vbl  blsrc  0 {vdd - 0.2 + dv/2}
vblb blbsrc 0 {vdd - 0.2 - dv/2}
rbl  blsrc  bl  {rsrc}
rblb blbsrc blb {rsrc}
cbl  bl  0 {cbl}
cblb blb 0 {cbl}

vsae saesrc 0 pwl(0 0 2n 0 {2n+tr} {vdd})
rsae saesrc sae {rsrc}

xdut bl blb sae q vdd vss sense_amp
cq q 0 10f

.save v(vdd) v(xdut.sat) v(xdut.sac) v(q)

.control
set num_threads=1
* ngspice starts a new plot with each transient, so the search keeps its state in
* shell variables (set), not in vectors
* the two ends of the range must decide opposite ways
alterparam dv = -0.15
reset
tran 5p 6n
meas tran a1 find v(xdut.sat) at=6n
meas tran a2 find v(xdut.sac) at=6n
let declo = a1 gt a2
set declo = $&declo
alterparam dv = 0.15
reset
tran 5p 6n
meas tran a1 find v(xdut.sat) at=6n
meas tran a2 find v(xdut.sac) at=6n
let split = (a1 gt a2) and ($declo eq 0)
if split
  set lo = -0.15
  set hi = 0.15
  * 12 halvings of 300 mV give 0.07 mV
  repeat 12
    let mid = ($lo + $hi)/2
    set midv = $&mid
    alterparam dv = $midv
    reset
    tran 5p 6n
    let vddc = v(vdd)[0]
    meas tran a1 find v(xdut.sat) at=6n
    meas tran a2 find v(xdut.sac) at=6n
    if a1 gt a2
      set hi = $midv
    else
      set lo = $midv
    end
  end
  let offset_mv = 1000*($lo + $hi)/2
  * the last trial sits at the split: how far it had resolved at the read time
  let last_swing_v = abs(a1 - a2)
  print offset_mv last_swing_v
else
  echo "sense amplifier did not split inside +-150 mV"
end
.endc
.end
