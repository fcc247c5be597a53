# The power bench simulated twice, and lost its figure

Seen: the first power run at tt took 385 s for 195 ns, twice the rate of func, and signoff
found no value of idd_ma although the log printed `idd_ma = 2.41745e-01` once.

Cause: with `.meas` lines in the netlist and a `.control` block that runs the transient,
`ngspice -b` runs the transient a second time after the control block. The second pass printed
the measures again, and the `param=` measure failed there (`insertnumber: fails`), so the last
value of idd_ma in the log was 'failed'. A three-line RC deck shows the same (two transient
solutions, the param measure failed on the second).

Fix: power.sp takes its figure in a second `.control` block (ngspice runs the blocks in order),
with `meas` and `let`, and has no `.meas` line; no other whole-macro deck has one.
