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
let lo = -0.15
let hi = 0.15
* the two ends must decide opposite ways
alterparam dv = $&lo
reset
tran 5p 6n
let vddc = v(vdd)[0]
meas tran dlo find v(xdut.sat) at=6n
meas tran dlo2 find v(xdut.sac) at=6n
let declo = dlo gt dlo2
alterparam dv = $&hi
reset
tran 5p 6n
meas tran dhi find v(xdut.sat) at=6n
meas tran dhi2 find v(xdut.sac) at=6n
let dechi = dhi gt dhi2
let split = (declo eq 0) and (dechi eq 1)
if split
  while (hi - lo) gt 0.1m
    let mid = (lo + hi)/2
    alterparam dv = $&mid
    reset
    tran 5p 6n
    meas tran dm find v(xdut.sat) at=6n
    meas tran dm2 find v(xdut.sac) at=6n
    if dm gt dm2
      let hi = mid
    else
      let lo = mid
    end
  end
  let offset_mv = 1000*(lo + hi)/2
  * the decision must be full swing at the read time, not a metastable tie
  let resolved = abs(dm - dm2) gt vddc/2
  print offset_mv resolved
else
  echo "sense amplifier did not split inside +-150 mV"
end
.endc
.end
