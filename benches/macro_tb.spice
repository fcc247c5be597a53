* The whole macro (the schematic top, lessflip_sram) in its bench (benches/macro_io.spice).
* Included by the whole-macro decks after their stimulus, which sets tstop.
xdut clk rst_n cs we a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 lessflip_sram
.include "macro_io.spice"
