sae_detector: the DC switching threshold of the sense enable timer's detector
* The detector of xschem/sae_timer.sch is an inverter from the replica bitline RBL to RBT
* (P 1.0 / 0.15, N 0.42 / 0.15). Its threshold is the RBL at which RBT crosses VDD/2, swept
* here at DC with precharge off (PRE_N high), RDE high and the predecoded lines low, as in a
* read before the replica wordline rises. The replica's cell pulls RBL down from VDD, so SAE
* fires when RBL has fallen by VDD - vth_v. Figure: vth_v (V), and swing_v = VDD - vth_v.
vdd vdd 0 {vdd}
vrbl rbl 0 0
vpl pl 0 0
vrde rde 0 {vdd}
vpre pre_n 0 {vdd}
xt pl pl pl pl rde pre_n rbl sae vdd 0 sae_timer
.save v(vdd) v(rbl) v(xt.rbt) v(sae)
.control
set num_threads=1
* 0 to 2.0 V covers the whole supply range (1.62 to 1.98 V) in 1 mV steps
dc vrbl 0 2.0 1m
let vddc = v(vdd)[0]
let half = vddc/2
meas dc vth_v find v(rbl) when v(xt.rbt)=$&half
let swing_v = vddc - vth_v
print vth_v swing_v
.endc
.end
