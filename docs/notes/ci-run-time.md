# CI run time: where a whole-macro run spends its CPU, and what cuts it

The runs named sf in this note ran the sf process at 1.62 V, -40 C with high R and C, the
corner as the project had it before its lock was corrected; in this kit's models that is the
strong NMOS with the weak PMOS. The corner named sf now runs at 1.98 V, 85 C with low R and C,
and fs (the weak NMOS with the strong PMOS) at 1.62 V, -40 C with high R and C.

Seen: `.ci/run` took 53 to 70 minutes on this 8-core machine and about 100 on a slower one
(CI stops at 120). Almost all of it is whole-macro ngspice time: about 9,100 ns a whole run,
pattern 8,150 of them (1630 ns at each of five corners), at 1.2 to 1.5 s of CPU a ns, and at
most four such runs at once (3.9 GB each, `docs/notes/whole-macro-memory.md`).

Every run below is plain ngspice 45 on the deck that `signoff sim` leaves (its header, the
netlist, `benches/macro_tb.spice`), one thread, one run alone or two side by side on this
machine while other work shared it; CPU is user time from `/usr/bin/time`, the split from
ngspice's `option acct` and `rusage all`. Figures are from `tools/accessbench.py check`.

## Where the CPU goes

Read bench at ss, 1.62 V, -40 C (150 ns; the tight reference row), trapezoidal with KLU at
reltol 1e-3 as committed before this note: 174 s of CPU, 1.16 s a ns.

| Part | Seconds |
|---|---|
| reading the deck: subcircuit and parameter expansion 19.4, parsing 6.0 | 25 |
| operating point | 2 |
| transient: transistor evaluation (matrix load) | 125 |
| transient: LU factorisation (KLU) | 17 |
| transient: solve 4.1, truncation error 1.5, the rest 0.4 | 6 |

The transient took 1195 accepted and 127 rejected time points and 8510 Newton iterations (6.4
a point) on 29,799 equations. A profile of a func run (`perf`) agrees: about 70 % in the BSIM4
load and its exp/log, 20 % in KLU. So the cost is transistor evaluations: points times
iterations times 6500 devices.

The time points of one access at 45 or 55 % high time: E0 57 to 67, E1 39 to 43, E2 33 to
36, E3 33 to 37. In an idle cycle about 26 of its 33 points are the two clock edges: each PWL
corner is a breakpoint, the step after it starts near 8 ps and at most doubles, and the clock
buffers and the sequencer's flops switch on every edge whether an access is on or not; the
0.5 ns maximum step binds on only two or three points a cycle. Timing the CPU against simulated
time (a four-access deck at tt, ngspice's progress lines stamped with the process's CPU time):
E0 8.0 to 11.5 s, E1 4.8 to 6.0, E2 3.9 to 6.4, E3 3.6 to 5.4; E2 and E3 take 38 % of the CPU
of an access, as they hold 41 % of its points. A cycle with CS low costs about the same (3.1 to
3.9 s). With bypass (below), the same deck: E0 5.7 to 6.6 s, E1 3.2 to 4.4, E2 2.1 to 2.9, E3
2.5 to 2.9, so E2 and E3 fall to 35 % of an access and cost 40 to 50 % less than before; the
rest of their cost is the clock edges' points, which no setting short of a looser truncation
tolerance (trtol, below) removes without touching the stimulus.

## Attempts

Each on the read bench at ss, -40 C, 150 ns; the reference is the same deck at reltol 1e-4.
A lever passes if the access time moves by 10 ps or less and errors and order violations stay
at 0; func at tt must keep 0 errors and 0 order violations.

| Options (trap, KLU unless named) | CPU | Transient (load) | Points, iterations | access_ns | wl_pulse_ns | Verdict |
|---|---|---|---|---|---|---|
| reltol 1e-3 (as committed before) | 174 s | 158 s (125) | 1195 + 127, 8510 | 4.1784 | 2.5406 | baseline |
| reltol 1e-4 (reference) | 351 s | 333 s (257) | 2805 + 831, 17242 | 4.0357 | 2.6190 | reference |
| reltol 1e-3, bypass=1 | 128 s | 110 s (77) | 1194 + 125, 8549 | 4.1781 | 2.5405 | taken: 0.3 ps |
| reltol 1e-4, bypass=1 | 285 s | 266 s (186) | 2831 + 863, 18013 | 4.0401 | 2.6041 | 4.4 ps from the reference |
| bypass=1, trtol=14 (default 7) | 109 s | 91 s (63) | 1003 + 28, 7187 | 4.1176 | 2.5331 | rejected: access moved 61 ps |
| bypass=1, abstol=1e-10 | 130 s | 114 s (78) | 1194 + 125, 8592 | 4.1780 | 2.5397 | no gain: iterations unchanged |
| bypass=1, vntol=1e-4 | 121 s | 103 s (71) | 1192 + 125, 8344 | 4.1774 | 2.5382 | not taken: 7 % for a hundredfold looser tolerance |
| bypass=1, maximum step 2.5 ns | 126 s | 108 s (75) | 1172 + 125, 8564 | 4.1782 | 2.5401 | not taken: 2 % |

Errors and order violations were 0 in every run. Two more, on the bitline deck (two columns,
70 ns, tt, 1.62 V, mismatch on, seeds 1 to 3): the sparse solver in place of KLU took 63 s
against 35 s (factorisation 11.0 s against 2.6 s), rejected; bypass=1 took 29 to 33 s against
33 to 37 s and moved dv_mv by 1.0 to 1.1 mV (1635.2 to 1636.2 mV at seed 1), not taken there,
since it moves that row's figure for about 3 CPU-minutes of the whole run.

Not tried, and why: gear (1.7 times slower than trap on this macro,
`docs/notes/whole-macro-run-time.md`); `noopiter` and `gminsteps` act on the operating point
alone (2 s of a run); fewer saved vectors (37 vectors of about 1200 points each, nothing to
save); a larger chgtol (the same kind of lever as trtol, which moved the access time 61 ps).

The reference itself says that the committed integration reads the access time 0.14 ns long
at ss, -40 C: 4.18 ns against 4.04 ns at reltol 1e-4, on the safe side of the 5 ns limit.

## What was changed

`benches/macro_tb.spice` (func, pattern, power, read): `bypass=1` beside the trapezoidal
integration and KLU at reltol 1e-3. ngspice leaves bypass off; with it on, a transistor whose
terminal voltages and currents moved less than the tolerances since its last evaluation keeps
its last currents and conductances. It cuts the transistor evaluation by 38 % at the same time
points and iterations. Shown:

| Run | Before | With bypass |
|---|---|---|
| read, ss, -40 C, 150 ns (plain ngspice) | 174 s, 1.16 s/ns; access 4.1784 ns, 0 errors, 0 violations | 128 s, 0.85 s/ns; access 4.1781 ns, 0 errors, 0 violations |
| read, ss, 85 C, 150 ns (before: `signoff sim`; with bypass: plain ngspice) | access 3.9952 ns, 0 errors, 0 violations | 121 s; access 3.9949 ns, 0 errors, 0 violations |
| func, tt, 475 ns (`signoff sim signoff/lessflip.toml func --corner tt`) | 507 s CPU, 8.5 min wall, 1.07 s/ns; 0 errors, 0 violations, wl_pulse 2.3999 ns | 360 s CPU, 6.1 min wall, 0.76 s/ns; 0 errors, 0 violations, wl_pulse 2.4000 ns |
| four accesses, tt, 110 ns (plain ngspice) | 126 s | 84 s |
| power, tt, 195 ns (plain ngspice) | 201 s, transient 185 s (load 144); 0.25388 mA, 0 violations | 162 s, transient 146 s (load 103); 0.25394 mA, 0 violations (186 s through `signoff sim` beside pattern at sf) |
| pattern, tt, 1630 ns (`signoff sim ... pattern --corner tt`) | 25.6 and 34 min wall in the two whole runs, four at a time | 1141 s CPU, 19.0 min wall, 0.70 s/ns; 0 errors in 48 reads, 0 violations, wl_pulse 2.1432 ns |
| pattern, sf, 1630 ns (`signoff sim ... pattern --corner sf`; before: plain ngspice, the same deck without bypass) | 44.4 and 58 min wall in the two whole runs, four at a time; alone beside one other run, not finished after 49 min of CPU, when it was stopped | 1985 s CPU, 33.1 min wall, 1.22 s/ns; 0 errors in 48 reads, 0 violations, wl_pulse 2.0743 ns |

Power's figure moved by 0.02 %. Memory is unchanged: 3.89 GB resident in every whole-macro run
above.

## Memory

What holds the 3.9 GB is not the parsed model cards but the text of the expanded deck. The
kit's `sky130_fd_pr__nfet_01v8` is a subcircuit with 48 binned cards that use instance
parameters, so each transistor instance expands to all 48; the `hsa` compatibility mode that
signoff's start-up file sets keeps only the card that fits, but the expanded text stays in
memory (832,411 deck lines for the macro, about 128 a transistor). Measured on 800 transistors
at tt: 553 MB through the kit's subcircuits; 626 MB through a copy of the nfet subcircuit with
all 48 cards, 56 MB through the same copy with only the one card used; 37 MB with 800 distinct
plain `.model` cards and no subcircuit. No start-up setting changed it (ngbehavior hs, hsa with
wnflag 0, hsa with nonomod: 553 MB each; spa: 737 MB), and malloc settings changed nothing, so
the memory is in use, not fragmented. The kit's models and signoff's header are not the
project's to change, so a whole-macro run stays at 3.9 GB and four at a time is still the most
that fits in 24 GB beside the other work.

## Whole run

The whole run was not made again for this note; this is an estimate from the runs above. The
whole-macro runs take about 0.7 times their old CPU with bypass (func 0.71, read 0.74
with its fixed 25 s of reading, power 0.81, the transient alone 0.70 to 0.79); the leaf benches
are unchanged. The second whole run took about 200 CPU-minutes (func 8.3, pattern 150 over five corners, read 7, power 4.1, bitline 25, strike 3.1, sa_offset 2.9,
write_margin 1.7) and 53 minutes at four runs at a time. With bypass, pattern took 19 CPU-minutes
at tt and 33 at sf, two runs at a time; with ff and fs as tt and ss at its old ratio to tt, about
112 over five corners, and the whole about 155 CPU-minutes, about 40 minutes of `.ci/run` on this machine if the four slots stay full, and
about 70 on the slower one. The longest single run, pattern at sf, now takes 33 minutes here
with two runs at a time; with four at a time it will take more (memory traffic), and the run is
never shorter than it. That meets the 60 minutes on this machine, not the aim of 30: what is
left is transistor evaluations at the clock edges (6.4 Newton iterations a point, not changed
by abstol or vntol), and the kit's 0.58 MB a transistor that keeps the runs at four at a time.

## The leaf and column benches

Four more cuts, each on the bench's own figures at one corner (`signoff sim signoff/lessflip.toml
BENCH --corner C --out DIR`, the same deck with and without the change):

| Bench | Change | CPU before, after | Figures before, after | Verdict |
|---|---|---|---|---|
| strike, tt (drawn core, column and row at full load) | each transient's maximum step 50 ps in place of 5 ps (the breakpoint at the onset keeps the first steps short) | 103 s, 25 s | upsets 0, 0; settle_pct 2.2929e-07, 2.2929e-07; recovery_ns 1.176, 1.153 (one 50 ps step of resolution); struck node 5.449 V, 5.480 V at its peak | taken: the rows' figures unchanged |
| sa_offset, tt, schematic, nominal | maximum step 50 ps in place of 5 ps | 38 s, 13 s | offset_mv 14.576, 14.677 | taken: 0.1 mV against a 15 mV sigma limit |
| strike_busy, sf | device bypass (`bypass=1`), as the whole-macro decks | 671 s, 426 s (two other runs beside each) | errors 0, 0; droop_mv 580.3, 580.94; dv_min_mv 1001.5, 1001.3 | taken: the row (errors) unchanged, the reported figures within 0.7 mV |
| spread, tt | 13-step charge ladder on three positions cut to 7 steps on two; maximum step 100 ps with a 20 ps print step in place of 5 ps | 350 s, 35 s | upset_pct 0, 0; no upset up to 12.8 pC at the ladder's positions in both | taken: the stretch row unchanged; the ladder reports in factors of 2 |

## The routed sequencer (over the budget)

Seen: the whole `.ci/run` in a fresh clone took 86 min 48 s (323 CPU-minutes), against 58 min 43
s (224) before; pattern 180 CPU-minutes against 137, bitline 40 against 33, strike_busy 36
against 26, func 10.6 against 7.2 minutes, and the new model bench 29.

Cause: every whole-macro deck now simulates the routed sequencer, with its clock tree and one
capacitor on each of its 142 nets (the flow's extracted wiring, 213 fF in all). On the power
bench's deck, ngspice took 260 s with those capacitors and 206 s without (2535 accepted
timepoints against 1869); on the model bench's block A at ss (the sequencer and the columns'
periphery), 66.8 s with and 57.4 s without. The tree's buffers add the rest.

Tried here, each on a whole-macro read at sf (`signoff sim` of a copy of benches/read.sp,
before the routed sequencer; 13,848 Newton iterations and 1382 timepoints as it is):
- abstol 1e-10 and vntol 1e-4 (at ss): no faster (2 min 39 s against 2 min 34 s);
- rshunt 1e12 on every node: 13,741 iterations, no faster;
- gear in place of trapezoidal integration: 15,775 iterations and 1788 timepoints, slower;
- rshunt 1e9 or 1e10 on block A at sf: 15 % faster, but it loads every node, and it moves the
  supply current by about 2 %; not taken.
Not tried here: splitting pattern's march over two runs. The wiring model, the stimulus's
breakpoints and the trapezoidal rule's damping were tried next (below). The four-at-a-time limit
(4.1 GB a whole-macro run) stays.

## The routed sequencer's timepoints: three attempts

How it was measured. `signoff sim signoff/lessflip.toml power --corner tt --out
build/ci_power_base` (the build of `make all` at commit 4cb6d11: 143 wired nets, 204.2 fF) gave
the deck; every run below is plain ngspice 45 on a copy of that deck (its `run.sp`, cells and
start-up file) with `.option acct` and `rusage all` added and one edit, one thread. The read
runs are the same on the deck of `signoff sim signoff/lessflip.toml read --corner ss --out
build/ci_read_base` at -40 C. Figures are `tools/accessbench.py check` on each run's waves. CPU
is user time from `/usr/bin/time` with other work sharing the machine (up to seven other
ngspice runs), which moves it by about 15 % at the same work: the base deck at reltol 0.99e-3
and 1.01e-3 took 231 and 236 s for the iterations (14257, 14149) that took the base 268 s. So
the timepoints and Newton iterations are the measure; the CPU stands beside them.

A change is kept only if errors and order violations stay 0, idd_ma moves by at most 1 %, and
each timing figure (wl_pulse_ns, en_margin_ns; access_ns on the read bench) by at most 10 ps.
How far the figures move at all under a change that should not matter is in the third and
fourth rows: a 1 % change of reltol moves wl_pulse_ns by up to 9 ps, en_margin_ns by up to 10
ps and idd_ma by up to 0.5 %.

Power bench, tt, 195 ns (accepted + rejected timepoints, Newton iterations):

| Run | CPU | Points, iterations | idd_ma | wl_pulse_ns | en_margin_ns | Errors, violations |
|---|---|---|---|---|---|---|
| base (as committed: trap, KLU, reltol 1e-3, bypass) | 268 s | 2403 + 467, 14254 | 0.47542 | 2.1825 | 1.7957 | 0, 0 |
| reference: reltol 1e-4 | 673 s | 5850 + 2271, 33633 | 0.47433 | 2.2200 | 1.8031 | 0, 0 |
| reltol 0.99e-3 | 231 s | 2405 + 484, 14257 | 0.47437 | 2.1735 | 1.7856 | 0, 0 |
| reltol 1.01e-3 | 236 s | 2387 + 481, 14149 | 0.47316 | 2.1896 | 1.7922 | 0, 0 |
| no wiring capacitors (a diagnosis, not a candidate) | 240 s | 1839 + 318, 11270 | 0.46528 | 2.2213 | 1.8066 | 0, 0 |

The base itself reads the wordline pulse 38 ps short and the current 0.2 % high against the
reference.

### Where the wiring's timepoints are

With the wiring, a cycle with no access edge in it (E2 and E3 of an access) takes 49 to 53
accepted points; without it, 39. The extra points lie 0.2 to 1.2 ns after each clock
edge, where the edge runs down the sequencer's clock tree. The voltages of the 143 wired nets
were saved in a second base run (the same points to the last digit), and ngspice's truncation
estimate for a capacitor (the third divided difference of its charge over the last four points,
held to the larger of abstol plus reltol times its current and reltol times its charge over the
step, the charge taken as at least chgtol; trtol 7, trapezoidal, second order) was replayed on
each wiring capacitor. One of them sets the step (its estimate within 10 % of the next step taken) at 771 of the 2399
points: clknet_1_1_leaf_CLK (5.7 fF) at 225, clknet_0_CLK (3.5 fF) 169, CLK (3.9 fF) 114,
clknet_0_clk_adr (6.0 fF) 72, clknet_1_1_leaf_clk_adr (4.4 fF) 46, clknet_1_0_leaf_clk_reg (6.5
fF) 21, and the logic nets cnt_0 32, start 26, n01 15 and fewer. Of the clock nets' 649, 630
have a voltage more than 50 mV off both rails among their four points (an edge), and 19 have all
four within 50 mV of a rail (the settling after one). No net under 1 fF sets more than 2 points.

The cause is the floor of that estimate. A charge under chgtol (1e-14 C, 5.6 fF at 1.8 V) is
held to the same absolute error whatever its size, while its error grows with its capacitance.
The tree's nets, 3.5 to 6.5 fF each as one capacitor, are the largest charges under the floor
that switch on every edge. So they set the step through each of the tree's levels (about 100 ps
an edge, two to four points each), where the kit cells' own extracted capacitors (under 1 fF
each) and the transistors' charges on the same nodes allow longer steps. With no wire
resistance a net is one node, so the capacitor already sits at the driver's output.

### Attempt 1: the wiring capacitors written in ten parts

Changed: each net's capacitor written as ten parallel capacitors of a tenth (the same
capacitance on the same node; the SPEF's own entries, written one a capacitor, would split the
nets into 2 to 129 parts).

| Run | CPU | Points, iterations | Figures |
|---|---|---|---|
| power, tt, base | 268 s | 2403 + 467, 14254 | idd_ma 0.47542, wl_pulse_ns 2.1825, en_margin_ns 1.7957, 0 errors, 0 violations |
| power, tt, ten parts (side by side with the base) | 204 s | 1809 + 209, 11014 | idd_ma 0.48229 (+1.4 %), wl_pulse_ns 2.1154 (-67 ps), en_margin_ns 1.7736 (-22 ps), 0, 0 |
| power, tt, ten parts at reltol 1e-4 | 536 s | 4676 + 1607, 27312 | idd_ma 0.47459, wl_pulse_ns 2.2228, en_margin_ns 1.8020, 0, 0 |
| read, ss, -40 C, base | 220 s | 1773 + 469, 12070 | access_ns 4.5209, wl_pulse_ns 2.2749, en_margin_ns 1.0751, 0, 0 |
| read, ss, -40 C, ten parts | 167 s | 1232 + 166, 8977 | access_ns 4.6681 (+147 ps), wl_pulse_ns 2.0288 (-246 ps), en_margin_ns 0.9434, 0, 0 |

Not taken. It cuts a quarter to a third of the points, but the same circuit at reltol 1e-4 lands
within 3 ps and 0.06 % of the reference, so what the ten parts move is integration error: the
lumped capacitors' points are what holds the clock tree's timing, and without them the read
access at ss moves by 147 ps. A larger chgtol would loosen the same floor for every capacitor
and transistor charge at once, the same kind of lever as trtol; it was not run.

### Attempt 2: the stimulus's breakpoints

Each PWL corner is a breakpoint: the run lands on it, drops to first order, and takes a tenth
of the shorter of the last step and the gap to the next corner. An input edge (0.1 ns) costs
about seven points (steps of 10, 20, 40 and 30 ps to the ramp's end, then 8, 16 and 32 ps),
where the points that follow, set by the truncation estimate, are 45 to 65 ps apart.

| Run (power, tt) | CPU | Points, iterations | Figures | Verdict |
|---|---|---|---|---|
| base | 268 s | 2403 + 467, 14254 | 0.47542 mA, 2.1825 ns, 1.7957 ns | |
| every input a behavioural source with the same points, `pwl(time, ...)`, so no breakpoints | 149 s | 714 + 279, 8264 | 0.33843 mA; the read at 45 ns has no SAE pulse | wrong: the steps run over the clock's edges (CLK at 34.95, 35.33 and 35.60 ns: 0.00, 1.57 and 1.90 V) |
| edges as smooth curves (quintic, the same 0.1 ns, eight points each) in behavioural sources, and one constant PWL source whose corners are the edges' starts, so one breakpoint an edge | 212 s (250 s in a second run on a busier machine) | 1904 + 620, 13675 | 0.47768 mA (+0.5 %), wl_pulse 2.1092 ns (-73 ps), en_margin 1.8513 ns (+56 ps), 0 errors, 0 violations | not taken: 4 % fewer iterations (the rejected points rose by a third), timing moved 73 ps |

`.option minbreak=0.15n`, which would fold each ramp's end into its start, was tried on a test
deck of a PWL source with four 0.1 ns edges through an RC: the run landed on the first edge's
start and on no later corner, since ngspice sets a PWL source's next breakpoint only when the
run lands on its current corner; it was not run on the macro. Not tried: moving the A, D, WE and CS changes onto
the clock's falling ramp so that their corners fall on the clock's (at most about 4 % of
pattern's points, and it moves the inputs against SAE).

### Attempt 3: damped trapezoidal integration (xmu)

After each edge the clock nets step about the rail point to point, the trapezoidal rule's
ringing: clknet_1_1_leaf_CLK at 1.8179, 1.7910, 1.8051, 1.7964 and 1.8026 V from 35.49 to 35.87
ns, CLK within 0.3 mV. ngspice's xmu (0.5, the plain rule) below 0.5 mixes in the backward
Euler rule and damps it (on a test RC at xmu 0.3, from +-0.8 mV to +-0.05 mV).

| Run (power, tt; the two xmu runs side by side) | CPU | Points, iterations | Figures | Verdict |
|---|---|---|---|---|
| base | 268 s | 2403 + 467, 14254 | 0.47542 mA, 2.1825 ns, 1.7957 ns | |
| xmu=0.45 | 254 s | 2383 + 492, 14328 | 0.47733 mA (+0.4 %), 2.1904 ns (+8 ps), 1.7974 ns, 0, 0 | not taken: no fewer iterations |
| xmu=0.4 | 251 s | 2384 + 516, 14787 | 0.48049 mA (+1.1 %), 2.2118 ns (+29 ps), 1.8021 ns, 0, 0 | not taken: no fewer iterations, the figures moved |

The ringing is not what sets the steps (19 of the clock nets' 649 points above); the edges
are.

### What the three show

The third more timepoints of the routed sequencer are the clock tree's edges, resolved at the
accuracy the committed tolerance gives, and each way to take fewer of them (looser capacitors,
fewer breakpoints) moves the figures by tens of picoseconds, the read access at ss by 147 ps.
None was kept; the decks are unchanged, and `ci_time` stays pending. Not tried: the voltage-based
truncation estimate (`newtrunc`), which this ngspice ignores (a test deck gave the same points
with and without it); the SPEF's coupling capacitances written between their nets (other
physics, and the clock nets' partners are mostly still, so no fewer points are expected);
splitting pattern's march over two runs (wall time, not CPU); and a shallower clock tree, which
is the sequencer's flow.

## The corrected corners (bca908a)

The whole `.ci/run` in a fresh clone with an empty HOME, nothing else on the machine: 93 min
41 s, 349 CPU-minutes of user and system time (`/usr/bin/time -v`), SIGNOFF PASS on both
configurations. Moving fs to 1.62 V, -40 C and sf to 1.98 V, 85 C added no run; pattern's
five corners took 187 core-minutes (38.8 min for the longest, four whole-macro runs at a time),
strike_busy 40 with its reference reads, bitline 42. Each bench's share is in the README's
run-time table. No new attempt at the run time was made with this change.

## Attempt 4: the slices' shared read path, and bitline's unread tail (487e201 and after)

What was done. The read path that the four slice decks (bitline, strike_busy, strike_access,
read_disturb) each wrote out is now one file, `spice/read_path.spice` (`read_path_three`,
the bitline bench's columns 13 to 15 less the drawn core, which the deck places itself so
that signoff maps its inner nodes to the extraction's; `read_path_column`, one schematic
column; `word_rest13` and `word_rest15`, the rest of a word on a wordline). Each deck now
instantiates the read path first and its drivers (the stimulus's kit buffers and the routed
sequencer) after it: the kit's devices take their mismatch draws in netlist order, so the
read path's draws no longer hang on what drives it. That moved bitline's samples (the same
seeds now draw other devices' values: 844, 788, 938 mV before, 861, 951, 960 mV after), so the
comparisons below are against the reordered deck. bitline's run then stops at 56 ns, not
70 ns: every figure is read by E0 + 2.6 ns of the read of word 15 (45 ns) but Q, which is now
taken at E0 + 10 ns (55 ns, where `tools/accessbench.py` samples a read) instead of E0 + 20 ns.

Tolerance written before the after-run: each sample's dv_mv within 5 mV, read_errors equal,
tsae_ns, twl_ns, trwl_ns and trbl_ns within 50 ps.

Commands (tt, 1.62 V, the seeds signoff gives samples 1 to 3, one sample at a time beside
other workers' runs; CPU is user + system of `/usr/bin/time -v` around the command):
`signoff sim signoff/lessflip.toml bitline --corner tt --samples 3 -j 1 --out build/cmp/NAME`.

| Run | CPU (3 samples) | dv_mv, samples 1 / 2 / 3 | read_errors | tsae_ns | twl_ns | trwl_ns | trbl_ns |
|---|---|---|---|---|---|---|---|
| reordered deck, 70 ns (bitline_tt_routed) | 282.2 + 11.0 = 293.2 s | 860.64 / 950.89 / 959.54 | 0 / 0 / 0 | 2.5332 / 2.5595 / 2.6138 | 2.0356 / 2.0320 / 2.0514 | 1.8178 / 1.8358 / 1.8678 | 2.0562 / 2.0679 / 2.1325 |
| the same, run stopped at 56 ns (bitline_tt_cut) | 241.2 + 6.6 = 247.7 s | 860.64 / 950.89 / 959.54 | 0 / 0 / 0 | the same to the last digit | the same | the same | the same |

Kept: every figure is unchanged to the printed digit (bl_at_rbl_mv and bl_swing_mv too), and
the CPU falls by 16 % (83 against 98 CPU-seconds a sample). For reference, the deck as it was
before this attempt (xctrl first), three samples run at once: 327.7 + 15.3 = 343.0 s,
dv_mv 844.33 / 787.88 / 937.99 (bitline_tt_before).

strike_busy, the deck as it was before this attempt, for the record of its cost: tt 675.2 +
5.2 = 680.4 CPU-seconds, errors 0, droop_mv 269.4, dv_min_mv 905.49, wl_rise_ns 1.653,
sae_rise_ns 2.1155; ss 629.9 + 4.9 = 634.8 CPU-seconds, errors 0, droop_mv 412.29, dv_min_mv
791.54, wl_rise_ns 2.6868, sae_rise_ns 3.3436 (each one run, two at a time). Its 450 ns runs
have no unread tail: the end state at 450 ns judges the last write and is read 24 ns after
the last strike, so they were not cut.

Not done in this attempt: the stand-in for the sequencer in the slices (kit buffers of the
routed netlist's kinds, buf_2 on AR, AR_N and RDE, buf_8 on WL_EN, PRE_N, WDE and WDE_N,
buf_4 on DR, driven from a timing table measured on the routed sequencer at tt), its
generator, table and tests, and its same-deck comparisons at tt and ss; strike_busy's
reference transient (47 ns, nothing read after the wordline falls at about E0 + 3.6 ns at tt)
was not shortened. strike_busy, strike_access and read_disturb were not rerun on the
reordered decks (nominal strike_busy has no mismatch draw, so its figures are expected to be
the same; not checked by a run). `ci_time` stays pending.

strike_busy on the merged decks (the shared read path, read path placed before its drivers),
`/usr/bin/time -v signoff sim signoff/lessflip.toml strike_busy --corner tt --out
build/chk/strike_busy_tt`, schematic, alone on the machine: 477 CPU-seconds, 8.0 min wall;
errors 0, droop_mv 267.37, dv_min_mv 905.81, wl_rise_ns 1.653, sae_rise_ns 2.116, onsets o1 to
o4 0.601, 1.203, 1.885, 2.566 ns. Against the deck before (tt, two runs at a time, 680 CPU-seconds):
errors 0, droop_mv 269.4, dv_min_mv 905.49, the same wordline and SAE rise; the droop moved by
2 mV.

## Simulated time that no row reads

What each whole-macro deck simulates against what its rows judge (pattern not changed). The
figures of `tools/accessbench.py check` are read over the accesses: errors and order
violations over every access, the wordline pulse over every access not cut by reset, the
access time over the reads that change Q from its value at E0, the enable margin over every
read. `check --words` now prints each access's own value of each, so a cut can be judged
against the read that set a figure. Each sequence ran before (the commit before this section)
and after, `signoff sim signoff/lessflip.toml BENCH --corner C --out DIR` under
`/usr/bin/time -v`, one thread a run, the build of `make all`; CPU is user plus system of the
whole `signoff sim`. The runs shared the machine with each other (two to four whole-macro ngspice runs at once:
`signoff sim ... read` runs its two temperatures side by side) and with other work, so CPU
moves by 10 to 15 % at the same work: the accepted timepoints (samples in waves.txt) stand
beside it.

Tolerances, written before the after runs: access_ns within 5 ps; errors and order violations
equal; wl_pulse_ns and en_margin_ns within 5 ps; idd_ma within 1 %; where the cut changes
which access sets a figure, the after-figure no better than the before-figure's worst over the
accesses kept.

| Bench, corner | Cut | Simulated | CPU and accepted points, before; after (points at -40 C for read) | Figures before | Figures after | Verdict |
|---|---|---|---|---|---|---|
| func, tt | the second round of five reads before the cuts (reads of 0, 1, 2, 4, 8 at 225 to 305 ns) | 475 to 375 ns | 754 s, 6222 points; 533 s, 4903 points | errors 0 in 15 reads, order 0, wl_pulse 2.17728, en_margin 3.39431 | errors 0 in 10 reads, order 0, wl_pulse 2.17731, en_margin 3.39432 | kept |
| read, ss, -40 and 85 C | the fourth read (word 15 again, 125 ns) | 150 to 130 ns | 526 s, 1766 points; 470 s, 1521 points (CPU of both temperatures) | -40 C: access 4.06928, errors 0, order 0, wl_pulse 2.22389, en_margin 2.60027; 85 C: 3.95597, 0, 0, 2.12469, 2.63144 | -40 C: 4.06928, 0, 0, 2.20185, 2.60378; 85 C: 3.95597, 0, 0, 2.12469, 2.63144 | kept (wl_pulse at -40 C: below) |
| model, ss | the same, through read.seq (the model in Icarus and the transistor read) | 150 to 130 ns (the transistor read) | 349 s; 349 s (the blocks and Icarus unchanged) | t_high 2.7975, T_E0_SAE 3.119, T_SAE_DEC 0.1485, T_SAE_EN 0.617, T_Q_RISE 0.3608, T_Q_FALL 0.3699, model 4.106, transistors 4.0693, error 0.902 % | all the same to the printed digit | kept |
| power, tt | the idle cycle after the last access (185 to 190 ns; the average is 25 to 185 ns) | 195 to 190 ns | 292 s, 2466 points; 336 s, 2419 points (the after run beside the model's) | idd_ma 0.49023, errors 0, order 0, wl_pulse 2.1845, en_margin 3.3921 | the same | kept |

Per access, before (check --words on the before runs' waves):
- func: wordline pulses 2.1773 ns at the read of word 1 at 145 ns (kept) and at 245 ns (cut),
  2.1774 at 390 ns (kept), every other access 2.1816 to 2.2237 ns; enable margins 3.3943 ns at
  the read of word 8 at 450 ns (kept), the cut round's 3.3994 to 3.4505 ns; every read gave its
  word. The round after the cuts reads the same words in the same order as the cut round, and
  its per-access values are those of the before run to 0.1 ps in the after run.
- read, -40 C: access 4.0693 ns (word 0 at 65 ns, Q from its power-up value), 4.0522 (word 15
  at 85 ns, rising), 4.0687 (word 0 at 105 ns, falling after a read), 4.0648 (word 15 at 125
  ns, cut); 85 C: 3.9137, 3.9560, 3.9059, 3.9450 (cut). The cut read is the worst at neither.
  The model's reads (Icarus) at ss: rising 4.097 ns (85 and 125 ns), falling 4.106 ns (105 ns);
  the read at 65 ns has an unknown Q before it and is not timed. The rising read kept (85 ns)
  moves Q the same way as the cut one; the falling read after a read (105 ns) is the only one
  of its kind and stays.
- Outside these runs: the transistor read of a model run at sf and fs found on this machine
  (not made here; its access figures, 2.2766 and 3.2368 ns, are the whole run's on bca908a)
  gave per read, sf: 2.2523, 2.2766, 2.2484, 2.2764 ns; fs: 3.2056, 3.2348, 3.2027, 3.2368 ns.
  At fs the cut read was the worst, by 2.0 ps: the model bench's access there should move from
  3.237 to 3.235 ns. tt and ff were not looked at.

The read's wordline pulse at -40 C. The read of word 0 at 105 ns is now the last access: CS
falls at its F0, where before the address changed to word 15 with CS held. Its wordline pulse
went from 2.2495 to 2.2019 ns at -40 C (and from 2.1258 to 2.1640 ns at 85 C), its access from
4.0687 to 4.0573 ns (3.9059 to 3.9090), its enable margin from 2.6003 to 2.6038 ns. So
wl_pulse_ns at -40 C moved 22 ps, shorter, from the read of word 15 at 85 ns (2.2239) to this
one. That is more than 5 ps, but the access that sets it changed and the after-figure is below
(not better than) the before-figure's worst over the accesses kept, so the cut stands under the
rule for a changed worst; the read bench's row is access_ns alone, which did not move. The
-40 C enable margin moved 3.5 ps the other way, inside 5 ps. Not traced: why the last read's
wordline is 48 ps shorter at -40 C and 38 ps longer at 85 C than the same read followed by
another.

Seen while reading the figures: en_margin_ns covers the enable windows of columns 0 and 15
only. The drawn amplifier's window is saved (`xdut.xarr.xcore.xsa_en`, as the core's flat
extraction names it) but check takes the vectors whose names end in `xsa.en`, so it is not
read; the read bench's comment and the README say it is. Not changed here.

Not run: the read at 85 C alone, tt, ff, sf, fs for read and model (only ss, as above; the
model's transistor read at sf and fs only from the folder named above); func and power at any
corner but tt; a whole `.ci/run`. Not tried: the trailing cycle that `end_ns` adds after the
last operation of every sequence (5 ns a deck; pattern shares it and is not changed, and the
order check reads that cycle for an unselected wordline); the idle cycle after func's cut read
(5 ns; it separates reset's release from the next access); one reset cycle fewer (5 ns a deck).
Simulated time cut: func 100 ns (21 %), read 20 ns at each of its two runs (13 %), the model's
transistor read 20 ns at each corner, power 5 ns (3 %). At about a CPU-second a simulated
nanosecond, about 100 + 40 + 100 + 5 = 245 CPU-seconds a whole run, 4 CPU-minutes of 349.

## Attempt 5: the sequencer's stand-in in the slices (282474a, not kept)

What was built, in 282474a. `spice/sequencer_standin.spice` held the routed sequencer's
output stage alone: the kit buffers that drive its outputs (buf_8 on PRE_N, WL_EN, WDE and
WDE_N, buf_2 on RDE and the eight address rails, buf_4 on DR), with the flow's wiring
capacitance on each output. Their inputs (the routed netlist's nets pre_q, wl_r, rde_q, wde_q,
wde_qn, a_t_i, a_f_i, d_q_i) came from PWL sources that `tools/standin.py stim` placed from a
table of the routed sequencer's own buffer inputs at tt, 1.8 V: each net's delay from its
launching clock edge to VDD/2 and its 20-80 % time, the mean over the edges of a sequence that
steps each of them both ways. A `standin` bench (one column's read path, the routed sequencer
and the stand-in on the same sequence) wrote that table and checked it in two project rows at
tt. For the other corners the sources' delays were scaled by kl, the delay of a probe (the
routed sequencer's clock path to a flop in its kit cells: the pin's clkbuf_4, two clkbuf_8 and a
dfxtp_1) at the run's corner over its delay at tt, measured in a 6 ns transient before the
deck's own.

Tolerances. For bitline, those of attempt 4 (written there before its runs): each sample's
dv_mv within 5 mV, read_errors equal, the reported rises within 50 ps. For strike_busy, written
before its stand-in runs: errors equal, droop_mv and dv_min_mv within 10 mV, and at tt
wl_rise_ns and sae_rise_ns within 50 ps. At ss the rises were to be reported beside the routed
run's with no tolerance.

Runs. `signoff sim signoff/lessflip.toml BENCH --corner C --out build/cmp/NAME`, schematic with
the drawn core extracted; CPU is user plus system of `/usr/bin/time -v` around it, with up to
seven other ngspice runs on the machine. The routed runs are the decks of 71084c1.

The stand-in against the routed sequencer on one column at tt (`standin` bench, 1.8 V): the
table within 6.7 ps of the routed run's buffer-input delays; the outputs, both wordlines, SAE
and Q within 28 ps of the routed run's from the second access on (SAE 11 ps, Q 28 ps); the
bench 127 CPU-seconds, of which the routed run about 98.

bitline, tt, 1.62 V, samples 1 to 3 (kl = 1; the table then had no probe):

| Run | CPU | dv_mv | twl_ns | tsae_ns - twl_ns |
|---|---|---|---|---|
| routed (attempt 4's bitline_tt_cut) | 247.7 s | 860.64 / 950.89 / 959.54 | 2.0356 / 2.0320 / 2.0514 | 0.4976 / 0.5275 / 0.5624 |
| stand-in (bitline_tt_standin) | 117.9 s | 934.61 / 933.22 / 912.81 | 1.7798 / 1.7954 / 1.7798 | 0.5374 / 0.5194 / 0.5385 |

Outside the tolerance: dv moved by +74.0, -17.7 and -46.7 mV. Each sample's dv moved with its
wordline-to-SAE interval, about 2 mV a ps (+39.8, -8.1, -23.9 ps), and that interval varies
less from sample to sample with the stand-in (0.519 to 0.539 ns) than with the routed
sequencer (0.498 to 0.562 ns), whose own devices draw mismatch too. The wordline rose 0.26 ns
earlier: the table is 1.8 V's and the row runs at 1.62 V. Not traced further: which of the
routed sequencer's edges sets the interval (the replica wordline rises from the low
predecoder's lines, the selected wordline from both predecoders', so a skew of the upper
address rails would shorten it). bitline keeps the routed sequencer.

strike_busy (nominal, no mismatch draw):

| Run | CPU | errors | droop_mv | dv_min_mv | wl_rise_ns | sae_rise_ns | kl |
|---|---|---|---|---|---|---|---|
| tt, routed (build/chk/strike_busy_tt, end of attempt 4) | 477 s | 0 | 267.37 | 905.81 | 1.6530 | 2.1160 | |
| tt, stand-in, kl = 1 | 90.1 s | 0 | 275.70 | 904.52 | 1.6503 | 2.1185 | 1 |
| tt, stand-in, kl from the probe (tt delay 0.7518 ns) | 117.7 s | 0 | 280.75 | 921.65 | 1.6033 | 2.0517 | 0.953 |
| ss, routed | 582.6 s | 0 | 412.85 | 777.73 | 2.6937 | 3.3652 | |
| ss, stand-in, kl = 1 | 91.8 s | 0 | 371.21 | 826.81 | 1.9455 | 2.6014 | 1 |
| ss, stand-in, kl from the probe (tt delay 0.7518 ns) | 122.8 s | 0 | 360.82 | 836.88 | 2.6123 | 3.3036 | 1.581 |
| ss, stand-in, kl from the probe (tt delay 0.7168 ns) | 117.1 s | 0 | 373.99 | 817.73 | 2.6949 | 3.3859 | 1.658 |

The probe's tt delay was first taken inside the bench's 0.5 ns transient (0.7518 ns) and read 35
ps long against the probe alone at 20 ps steps (0.7168 ns, as the decks measure it), which put
kl at 0.953 at tt; the last row has the corrected table. The row's figure, errors, was 0 in
every run. The tolerance held at tt with kl = 1 (droop +8.3 mV) and failed at ss in every form:
with kl from the probe the wordline and SAE rose within 1 and 21 ps of the routed run's, and
still droop was 38.9 mV lower and dv_min 40.0 mV higher. The worst strike is o2, 0.45 ns before
the wordline rises. At ss the routed sequencer's wordline rose 2.595 to 2.691 ns after E0 from
one access to the next (the stand-in's 2.668 to 2.686 ns), and the droop of the o2 read
followed the strike-to-wordline interval by about 2 mV a ps (412.45 mV at 0.447 ns, 373.99 mV at
0.426 ns). Droop within 10 mV asks for each access's wordline within about 5 ps of the routed
sequencer's, which a table of mean delays does not give. strike_busy keeps the routed
sequencer.

Taken out again in the commit after 282474a: the stand-in, its table, tool, tests, bench and
rows, and the decks' use of it; no deck used it any more. CPU it would have saved: strike_busy
about 80 % a corner (90 to 123 against 477 to 583 CPU-seconds), bitline about half.

Also tried and not kept: one reset cycle in bitline's sequence in place of two (its read of
word 15 at 40 ns, the run 51 ns; bitline_tt_reset1, 217.7 CPU-seconds against 247.7). Samples 1
and 3 kept their dv (860.64, 959.57 mV) and sample 2 moved from 950.89 to 981.03 mV, with its
replica wordline 20 ps later; outside 5 mV.

And strike_busy's reference transient stopped at 35 ns (E0 + 10 ns) in place of 47 ns, on the
routed deck at tt (strike_busy_tt_ref35, 579.9 CPU-seconds beside one other run): the
reference's rises moved by 0.05 ps (wordline 1.65298 to 1.65303 ns), and through the onsets'
breakpoints the struck runs' droop_mv by +0.26 mV and dv_min_mv by -1.26 mV (267.37 to 267.63,
905.81 to 904.55), errors 0 in both. For 12 of the bench's 947 simulated ns a corner, not kept.

## The whole run on 7783c49: where its 96 minutes go

`.ci/run` in a fresh clone (`/usr/bin/time -v env HOME= CI=true bash .ci/run`), nothing else
on the machine: 4 passed, 0 failed, SIGNOFF PASS on signoff/lessflip.toml (18 of 18 rows) and
signoff/core.toml; **96 min 04 s, 355.0 CPU-minutes** of user and system time (21052 + 247 s),
4.16 GB at its largest process. This run has attempt 4 and the cuts of simulated time (bitline,
func, read, the model's read, power) and core.toml beside lessflip.toml; against bca908a (93 min
41 s, 349 CPU-minutes) it is no shorter. Its parts: build and unit tests 1.3 min; lessflip's
benches 92.5 min (5547 s); its faults 2.5 min (150 s); core.toml (beside, 24 s).

Each run's wall time from the first to the last file time of its run folder, minutes from the
start of lessflip's benches (four runs at a time; one thread a run, so its core-minutes):

| Bench | Runs | Sum of the runs (core-minutes) | Longest run | From, to |
|---|---|---|---|---|
| pattern | 5 | 189.7 | 39.2 | 0.0 to 73.6 |
| strike_busy | 5 | 49.5 | 10.5 | 73.1 to 92.3 |
| bitline | 30 | 36.0 | 1.6 | 43.2 to 57.5 |
| model | 5 | 26.9 | 5.7 | 64.6 to 75.4 |
| spread | 5 | 12.9 | 2.9 | 59.4 to 66.5 |
| func | 1 | 9.5 | 9.5 | 0.0 to 9.5 |
| read | 2 | 6.7 | 3.4 | 38.3 to 42.5 |
| sa_offset | 30 | 6.0 | 0.3 | 57.4 to 59.5 |
| power | 1 | 4.6 | 4.6 | 59.4 to 64.0 |
| strike | 5 | 2.4 | 0.6 | 41.7 to 43.4 |
| write_margin | 30 | 1.4 | 0.1 | 56.6 to 57.4 |
| logic | 1 | 0.8 | 0.8 | 72.3 to 73.1 |
| flow, standby | 1 each | under 0.1 | | 73.1; 59.4 |

The order is signoff's: the locked rows' benches in the order of their rows, then the project's
rows (strike_busy). The pattern runs at ss, tt and ff start with func; sf starts when func ends
(9.5 min), fs when pattern at ss ends (35.8 min), and fs ends at 73.6 min. **That is the floor
that this machine sets for the locked rows**: two pattern runs one after the other, since five
corners of 36 to 39 minutes each (four whole-macro runs at a time, 4.1 GB each) cannot share
four slots in less; with the build before and the faults after, about 77 minutes of `.ci/run`,
above the budget of 75 minutes of this room-in-CI work and the project's 60. Beside fs, from
39 to 73.6 min, the three other slots ran the rest of the locked rows (read, strike, bitline,
write_margin, sa_offset, power, standby, spread, model, logic, flow), done by 75.4 min. Then
the project's own row, strike_busy, ran its five corners alone: 73.1 to 92.3 min, four at once
and then fs alone for 8.8 minutes. Those last 17 minutes are the run's tail.

Alone. Pattern at tt alone on the machine after this run (`/usr/bin/time signoff sim
signoff/lessflip.toml pattern --corner tt -j 1`, nothing else running): **39.0 min wall, 2340.6
CPU-seconds (39.0 CPU-minutes)**, against 38.3 minutes in the whole run four at a time. So
four whole-macro runs at a time do not slow each other now: the earlier reading that they ran
about twice as slow (19 CPU-minutes alone against 39 in a whole run) set a lone run before the
routed sequencer (1141 s with bypass, above) against a whole run after it. The pattern's five
corners are about 190 CPU-minutes of work alone as in the whole run; the floor is that work,
not the sharing of the machine. The other benches were not run alone this time: the lone runs
of func and the rest were stopped to leave the time for the whole run below. Lone figures from
earlier in this note and attempt 5: strike_busy at tt 477 CPU-seconds alone (build/chk, before
attempt 5), against 10.5 minutes for its longest corner in the whole run; bitline 83
CPU-seconds a sample, three samples one at a time (attempt 4), against 1.2 minutes a sample in
the whole run (36.0 core-minutes over 30).

## Attempt 6: strike_busy beside lessflip.toml (1a7872f)

What was done. The project's row strike_busy_errors and its bench moved to a configuration of
their own, `signoff/strike_busy.toml` (kind models; the leaf and kit cells in
`signoff/lessflip.cells.toml`, which both include; the five corners written out as the
specification's, which `tests/test_configs.py` checks), and `tests/run_all.sh` runs it beside
lessflip.toml one run at a time (1.6 GB a run; with four whole-macro runs 18.4 GB in use, the
most seen). The deck and its figures are unchanged; only when its runs start moved.

Before, on 7783c49: strike_busy from 73.1 to 92.3 minutes of the benches, after every locked
row, the last 8.8 minutes fs alone; the whole `.ci/run` 96 min 04 s, 355.0 CPU-minutes.
After, on 1a7872f (`.ci/run` in a fresh clone, nothing else on the machine): 5 passed, 0
failed, SIGNOFF PASS on lessflip.toml, strike_busy.toml and core.toml; **84 min 51 s, 376.8
CPU-minutes** (22350 + 255 s). strike_busy's five corners ran one after another from 0.5 to 49.1
minutes of lessflip's benches (48.5 minutes, 9.3 to 10.3 a corner); lessflip's benches ended at
80.5 minutes (pattern at fs 80.1, model 80.5), then its faults (185 s). Five heavy runs at once
slowed the others a little: pattern's runs 205.2 core-minutes against 189.7, its longest 41.9
minutes against 39.2, func 10.1 against 9.5. Kept: 11 minutes less wall time for 22 CPU-minutes
more; the row's figure is the same (errors 0 at every corner).

## Where the room-in-CI work stands

Measured in whole runs of `.ci/run` in a fresh clone, nothing else on the machine: 96 min 04 s
and 355.0 CPU-minutes on 7783c49 (the cuts of attempt 4 and of simulated time, core.toml
beside); 84 min 51 s and 376.8 CPU-minutes on 1a7872f (strike_busy beside too). The budget of this work, 75 minutes
and 280 CPU-minutes, is not met, and `ci_time` stays pending against the project's 60.

The floor: pattern's five corners, 36 to 39 minutes each alone or four at a time, on four
slots: two of them one after the other, about 77 minutes of `.ci/run` with the build and the
faults. The 280 CPU-minutes are below the work itself: pattern's five corners are about 190
CPU-minutes alone, the other locked benches 107 in the whole run, strike_busy 50. Neither limit can
be met on this machine while every locked row runs as it does; what would move them is a
pattern run of under about 30 minutes (its clock tree's timepoints: three attempts above, none
kept) or a cheaper slice bench that keeps its figures (attempt 5: the stand-in did not).

Each cut and its before-and-after run at one corner: attempt 4 (shared read path, bitline's
tail), "Simulated time that no row reads" (func, read, the model's read, power), attempt 5 and
the two trials after it (not kept), attempt 6 (strike_busy beside). Not run after their cuts
at other corners than those named there: none any more; the whole runs ran every row at every
corner, SIGNOFF PASS (7783c49: bitline_dv worst 773.49 mV, read access 4.0693 ns at ss,
model_access_error 0.159 to 1.106 %). strike_access and read_disturb (benches/records.toml,
outside CI) were not run on the shared read path.

## The whole run with the drawn macro (a58d282)

`.ci/run` in a fresh clone, nothing else on the machine: 6 passed, 0 failed, SIGNOFF PASS on
lessflip.toml, core.toml, macro.toml and strike_busy.toml; **81 min 26 s, 362.9 CPU-minutes**
(21502 + 271 s), the largest process 4.27 GB. signoff/macro.toml ran beside lessflip.toml before
strike_busy (its extraction's run 4.23 GB, about 21 GB in use with lessflip's four whole-macro
runs, 2.9 GB left, the most seen); the read bench now simulates the drawn macro's extraction
(4.1 minutes a run, against 3.3). Pattern's five corners: 191.4 core-minutes, the longest 41.5
minutes, ending at 72.4 minutes of the benches; strike_busy 83.6 core-minutes (48.5 on 1a7872f),
not run alone since the timer's sizing. The budget of 60 minutes and the room-in-CI budget of 75
minutes and 280 CPU-minutes are still not met; the floor is unchanged.

## The whole run on a slower machine (12c268e)

`.ci/run` in a fresh clone of 12c268e, empty HOME, nothing else on the machine: 6 passed, 0
failed, SIGNOFF PASS on all four configurations, every figure the same as on a58d282; **2 h 27
min 22 s and 665 CPU-minutes** (39,582 s user + 320 s system), the largest process 4.27 GB. The
same tree's CI stopped at its limit of 120 minutes while lessflip's benches still ran (its
strike_busy's spec took 5451 s there, 5541 s here), so CI's machine runs at about this one's
speed. This machine is 1.7 to 1.8 times slower than the one of the runs above: pattern took 58
to 75 minutes a corner against 36 to 42. Each bench (run folders' first to last file time, one
thread a run):

| Configuration, bench | Runs | Core-minutes | Longest run | When (minutes of lessflip's benches) |
|---|---|---|---|---|
| lessflip, pattern | 5 corners | 346.3 | 75.0 min (sf) | 0.2 to 126.8 |
| strike_busy (beside, one run at a time) | 5 corners | 166.6 | 39.2 min (tt) | 11.3 to 103.4 |
| lessflip, bitline | 30 samples | 79.8 | 4.6 min | 82.6 to 114.3 |
| lessflip, model | 5 corners | 39.6 | 8.7 min | 126.1 to 141.3 |
| lessflip, spread | 5 corners | 23.3 | 5.2 min | 116.8 to 128.7 |
| lessflip, func | 1 | 16.4 | 16.4 min | 0.2 to 16.7 |
| lessflip, read | 2 | 15.1 | 8.1 min | 73.0 to 81.1 |
| lessflip, sa_offset | 30 samples | 10.3 | | |
| macro, macro_rw (beside) | 1 | 8.6 | 8.6 min | 1.9 to 10.5 |
| lessflip, power | 1 | 7.4 | 7.4 min | 116.6 to 124.1 |
| lessflip, strike, write_margin, logic | 5, 30, 1 | 8.7 | | |

lessflip's benches hold 547 core-minutes, and its four slots (four whole-macro runs at a time)
make that at least 137 minutes; its spec took 8481 s (141 minutes), its faults 244 s. The
machine's eight cores were half used: 665 CPU-minutes in 147 minutes.

## Attempt 7: four threads a heavy run (bc662ce)

The four slots are set by memory, not by cores, so each heavy run may use the cores that the
slots leave free. This ngspice is built with OpenMP and shares out the transistor evaluation of
each Newton iteration; the decks set `num_threads=1` in their control blocks (after signoff's
start-up file, which sets it too), so every run had one thread.

Measured on the power deck at tt (`signoff sim signoff/lessflip.toml power --corner tt`, its
run.sp and cells as written, plain ngspice 45, `num_threads` edited), four copies at once as CI
runs four whole-macro runs, with OMP_WAIT_POLICY=PASSIVE (a waiting thread sleeps):

| Threads a run | Wall, each of four | CPU, each (user) |
|---|---|---|
| 1 | 6:59 to 7:11 | 410 to 423 s |
| 2 | 5:55 to 6:00 | 442 to 449 s |
| 3 | 5:42 to 5:44 | 448 to 455 s |
| 4 | 5:13 to 5:18 | 423 to 427 s |
| 8 | 5:17 to 5:25 | 438 to 445 s |

Three at once, earlier: one thread 6:43 (396 s); two threads with the default wait policy
(threads spin) 5:41 and 600 s of CPU, with PASSIVE 5:54 and 458 s. The waveforms (waves.txt)
were the same to the last digit as the one-thread signoff run at every thread count, and two
bitline samples at tt, 1.62 V with four threads gave the figures of the whole run on 12c268e to
the last digit (dv_mv 702.5832 and 735.698). ngspice shares out only the device evaluation; the
rest of each time point (the solver, the capacitors, the truncation estimate, reading the deck)
stays on one thread, so four threads give a run 1.33 times less wall time, not four.

What was changed: four threads in every whole-macro deck (benches/macro_io.spice: func, pattern,
power, read, macro_rw and the model's transistor read), bitline, the model's blocks A and B and
strike_busy; the Makefile exports OMP_WAIT_POLICY=PASSIVE; tests/run_all.sh runs
signoff/strike_busy.toml first beside lessflip.toml, two runs at a time (its five corners took
92 minutes one at a time, 20 GB in all with lessflip's four whole-macro runs), then core.toml
and macro.toml.

The whole run after it: `.ci/run` in a fresh clone of bc662ce (`/usr/bin/time -v env
HOME=<an empty folder> CI=true bash .ci/run`), nothing else on the machine: 6 passed, 0 failed,
SIGNOFF PASS on all four configurations, and every figure in the four configurations'
spec/values.csv the same as on 12c268e (compared file to file). **1 h 55 min 02 s and 671
CPU-minutes** (39,784 s user + 492 s system, 583 % of a core on average), the largest process
4.27 GB, against 2 h 27 min 22 s and 665 CPU-minutes before. lessflip's spec 6561 s (8481
before), its faults 257 s; strike_busy's spec 3104 s (5541).

Each bench's runs are in the README's run-time table (pattern's five corners 267.5
minutes of wall time summed, the longest 59.1, ending at 94.2 minutes of the benches, fs from 56.0;
strike_busy 0.0 to 51.5; model, the tail, 95.4 to 109.1; spread, sa_offset, strike,
write_margin and logic still one thread a run).

The whole-macro runs went 1.1 to 1.2 times faster, not 1.33 (pattern's first three corners
56 to 59 minutes against 68 to 73, func 15.2 against 16.4): the machine was full (a load of about
eleven on eight cores while strike_busy ran beside four whole-macro runs, and 583 % of a core
over the whole run), so the four threads shared the cores that one thread a run had left idle,
and no more. Pattern at fs took 38 minutes, from when the first three ended. The run is now set by the CPU: 671 CPU-minutes on eight cores is at
least 84 minutes, and pattern's two corners one after the other end at 94 minutes of the
benches; after them model's five corners (95 to 109 minutes) and the faults (257 s) are the tail.

Not met: the budget of 60 minutes. **Under CI's limit of 120 minutes by 5 minutes only** on a
machine of this speed, the speed that CI's machine had on 12c268e (strike_busy's spec 5451 s there, 5541
s here). What would cut the CPU itself is what the attempts above did not find: pattern's
346 CPU-minutes on this machine are its clock tree's timepoints at the tolerance the figures
need. Not tried in this attempt: four threads in spread, sa_offset, write_margin and strike
(one thread each, 37 core-minutes in all, spread and sa_offset in the tail).
