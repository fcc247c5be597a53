macro_rw: the drawn macro from reset, three words written and read back at the typical corner
* signoff/macro.toml's row: lessflip_sram_macro, the whole drawn macro (layout/draw_macro.py)
* simulated as its layout's extraction (capacitance; the sequencer's kit cells extracted in
* place), on the stimulus of benches/demo.seq: reset, three words on rows of both predecoders
* written and read back. The figures come from tools/accessbench.py check: wrong bits and
* order violations. The extraction is flat: the two sense amplifiers' enable windows are the
* nets labelled xarr/xcol0/xsa/en and xarr/xcol15/xsa/en in the macro's top cell.
.control
set sa_en = ( v(xdut.xarr_xcol0_xsa_en) v(xdut.xarr_xcol15_xsa_en) )
.endc
.include "../build/benches/demo.stim.spice"
xdut clk rst_n cs we a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 lessflip_sram_macro
.include "macro_io.spice"
.tran 0.5n {tstop}
.end
