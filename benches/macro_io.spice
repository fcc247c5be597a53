* The bench round a whole macro, xdut: supply, a 10 fF load on each Q, and the waveforms that
* tools/accessbench.py judges (written to waves.txt in the run folder), with the enable window
* of the first and last sense amplifiers (the read bench prints its closing margin). Included
* after the deck's stimulus (which sets tstop) and its xdut: benches/macro_tb.spice for the
* schematic top, benches/macro_drawn.sp for the drawn macro.
vdd vdd 0 {vdd}
* the input drivers have a supply of their own, so that i(vdd) is the macro's alone
vdrv vdrv 0 {vdd}
* each output loaded with 10 fF
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f
* Whole-macro runs only: trapezoidal integration with KLU, at the default tolerances (reltol
* 1e-3): 1.7 times faster than gear with KLU on a 110 ns run at tt, and it read right at ss,
* -40 C, where a relative tolerance of 3e-3 made three identical sense amplifiers latch the
* wrong way (docs/notes/whole-macro-run-time.md). The leaf benches keep the configuration's gear.
* bypass=1: a transistor whose terminal voltages and currents moved less than the tolerances
* since its last evaluation keeps its last currents and conductances (ngspice leaves it off).
* Most of the 6500 devices are still in any clock cycle: transistor evaluation fell from 125 s
* to 77 s of the read's 158 s at ss, -40 C, with the same access time within 0.3 ps (4.4 ps at
* reltol 1e-4), and func at tt, pattern at sf (then 1.62 V, -40 C) and power at tt kept their figures
* (docs/notes/ci-run-time.md).
.option method=trap klu reltol=1e-3 bypass=1
.control
* Four threads: each whole-macro run takes a core of its own and three more when they are free
* (CI runs four of them at once on eight cores, each waiting thread asleep: OMP_WAIT_POLICY
* PASSIVE, set by the Makefile). ngspice shares out only the transistor evaluation: four power
* runs at tt at once took 5.2 to 5.3 minutes each, against 7.0 to 7.2 with one thread, and
* wrote the same waveforms to the last digit (docs/notes/ci-run-time.md, attempt 7).
set num_threads=4
* the sense amplifiers' enable windows to keep: a deck may name its own in an earlier
* .control block (set sa_en = ( ... )); else the first and the last column's
if $?sa_en
else
  set sa_en = ( v(xdut.xarr.xcol0.xsa.en) v(xdut.xarr.xcol15.xsa.en) )
end
save vdd#branch v(clk) v(xdut.pre_n) v(xdut.wde) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) $sa_en
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(xdut.pre_n) v(xdut.wde) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) $sa_en
.endc
