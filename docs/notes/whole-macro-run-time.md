# Whole-macro runs too slow for CI, and a tolerance that read wrong

Seen: the whole macro (about 6500 devices with its input drivers: the sequencer as kit cells,
decoder, 256 cells, 16 columns of periphery) took about 1.8 s of CPU per ns simulated with the
configuration's gear integration; func (475 ns) would take a quarter of an hour and pattern
(1630 ns) about 50 minutes a corner, over the CI budget.

Cause: each time step costs one solve of the whole macro per Newton iteration, and steps were
capped at the deck's 0.1 ns print step.

Attempts, each on a run of four accesses, 110 ns, at tt, runs side by side on this machine
(one thread each), and then on the read bench at ss, -40 C:

| Options (all with a 0.5 ns print step unless named) | 110 ns at tt | Read at ss, -40 C |
|---|---|---|
| trap, KLU, reltol 1e-3, 0.1 ns print step | 159 s, access 3.515 ns | not run |
| trap, KLU, reltol 1e-3 | 128 s, access 3.518 ns | right; access 4.178 ns, 272 s |
| trap, KLU, reltol 3e-3 | 103 s, access 3.511 ns | wrong: 12 bits |
| gear, KLU, reltol 1e-3 | 219 s (access 3.288 ns, see below) | right; access 4.074 ns, 276 s |
| gear, KLU, reltol 3e-3 | not run | right; access 4.088 ns, 271 s |

The loose tolerance failed: at ss, -40 C, three of the sixteen sense amplifiers (columns 13 to
15) latched against a 675 mV input, while the other thirteen, the same circuit with the same
inputs, latched right. The columns are the same subcircuit with the same estimated wire loads,
and the same bench with gear, or with trap at reltol 1e-3, read every bit right, which points
at the integration error of the loose tolerance rather than at the circuit.

Fix: the whole-macro decks (func, pattern, power, read, all through `benches/macro_tb.spice`)
use trapezoidal integration with KLU at reltol 1e-3 and a 0.5 ns print step (the step still
shrinks at every edge). At ss, -40 C, its access time is 0.10 ns longer than gear's (4.18 ns
against 4.07 ns), on the safe side of the limit. The trap runs at tt in the table were made
before the sense amplifier's keeper was clocked (docs/notes/sense-amp-keeper-fight.md), the
gear run after it, so their access times are not compared. The leaf
benches (write margin, sense offset, strike, standby), which resolve millivolts, keep the
configuration's gear; the bitline bench, which reads hundreds of mV, uses trap with KLU too.
