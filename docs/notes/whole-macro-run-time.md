# Whole-macro runs too slow for CI

Seen: the whole macro (about 5500 devices: the sequencer as kit cells, decoder, 256 cells, 16
columns of periphery) took about 1.8 s of CPU per ns simulated with the configuration's gear
integration; func (475 ns) would take a quarter of an hour and pattern (1630 ns) about 50
minutes a corner, over the CI budget.

Cause: each time step costs one sparse solve of the whole macro per Newton iteration, and steps
were capped at the deck's 0.1 ns print step.

Fix: the whole-macro decks (func, pattern, power, read, all through `benches/macro_tb.spice`)
use trapezoidal integration with the KLU solver and a relative tolerance of 3e-3, and a 0.5 ns
print step (the step still shrinks at every edge). Measured on a run of four accesses, 110 ns,
at tt, three runs side by side on this machine (one thread each):

| Options | Wall time | Read access |
|---|---|---|
| trap, KLU, reltol 1e-3, step 0.1 ns | 159 s | 3.5153 ns |
| trap, KLU, reltol 1e-3, step 0.5 ns | 128 s | 3.5176 ns |
| trap, KLU, reltol 3e-3, step 0.5 ns | 103 s | 3.5108 ns |

The access time moves by less than 5 ps, and the words read and order_violations are the same.
A fourth run with a 1 ns step and abstol 1e-10, vntol 1e-5 gained nothing (120 to 126 s with
other runs beside it). The leaf benches (write margin, sense offset, strike, standby, bitline),
which resolve millivolts, keep the configuration's gear and default tolerances.
