read: read access time of lessflip_sram, clock edge to the last Q crossing of VDD/2, 55 % high time
* The whole drawn macro, lessflip_sram_macro (layout/draw_macro.py), simulated as its layout's
* extraction (capacitance): every cell, column, the decoder with the sense enable timer and the
* routed sequencer's kit cells as drawn, with the wiring between them. The figures come from
* tools/accessbench.py check --access; en_margin_ns covers the sense amplifiers of columns 0 and
* 15, whose enable windows are labelled xarr/xcol0/xsa/en and xarr/xcol15/xsa/en in the macro's
* top cell (the extraction is flat: xarr_xcol0_xsa_en).
.control
set sa_en = ( v(xdut.xarr_xcol0_xsa_en) v(xdut.xarr_xcol15_xsa_en) )
.endc
.include "../build/benches/read.stim.spice"
xdut clk rst_n cs we a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 lessflip_sram_macro
.include "macro_io.spice"
.tran 0.5n {tstop}
.end
