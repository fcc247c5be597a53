lessflip standby: one DICE cell holding data, wordline low, bitlines precharged; array current
* The array's standby current is 256 cells times one cell's leakage. It is taken from a
* transient after a settled start (an operating point can land a latch on its metastable
* point), averaged over the last 100 ns of 200 ns.
* Branches, for one cell:
*   ipu  : current into the cell's VDD pin (off pull-ups and their wells)
*   ipd  : current out of the cell's VSS pin (off pull-downs, junctions, access bodies)
*   iacc : current drawn from the two precharged bitlines (off access devices)

.param rsrc = 100


vdd vdd 0 {vdd}
* ammeters: one per branch of the cell
vpu vdd vddc_cell 0
vpd vssc_cell 0 0
* bitlines at the supply, as the precharge leaves them, through a source resistance
vbl  blsrc  0 {vdd}
vblb blbsrc 0 {vdd}
rbl  blsrc  bl  {rsrc}
rblb blbsrc blb {rsrc}
vacc1 bl  blc  0
vacc2 blb blbc 0
* wordline held low by its driver's pull-down, modelled as a resistance to ground
rwl wl 0 {rsrc}

xdut blc blbc wl vddc_cell vssc_cell dice_cell

* data 1: X1 = X3 high, X2 = X4 low
.ic v(xdut.x1)={vdd} v(xdut.x3)={vdd} v(xdut.x2)=0 v(xdut.x4)=0

.save v(vdd) v(xdut.x1) v(xdut.x2) v(xdut.x3) v(xdut.x4) i(vpu) i(vpd) i(vacc1) i(vacc2)

.control
set num_threads=1
tran 0.5n 200n
let vddc = v(vdd)[0]
meas tran ipu_a  avg i(vpu)   from=100n to=200n
meas tran ipd_a  avg i(vpd)   from=100n to=200n
meas tran iac1_a avg i(vacc1) from=100n to=200n
meas tran iac2_a avg i(vacc2) from=100n to=200n
meas tran x1e find v(xdut.x1) at=200n
meas tran x2e find v(xdut.x2) at=200n
let ipu_na  = ipu_a*1e9
let ipd_na  = ipd_a*1e9
let iacc_na = (iac1_a + iac2_a)*1e9
* the supply delivers both the cell's VDD pin and the precharged bitlines
let istby_ua = 256*(ipu_a + iac1_a + iac2_a)*1e6
* the data must still be held at the end, or the figure is not a standby current
let held = (x1e gt vddc/2) and (x2e lt vddc/2)
print istby_ua ipu_na ipd_na iacc_na held
.endc
.end
