read: read access time of lessflip_sram, clock edge to the last Q crossing of VDD/2, 55 % high time
* Whole macro with the drawn core in place (spice/lessflip_sram_core.spice): Q14 comes from
* the drawn sense amplifier and column, word 15 of columns 13 to 15 from the drawn cells, all
* simulated as the core's extraction; the sequencer is the kit's cells (their layouts
* extracted), the rest the schematic with wire loads from the drawn pitch. The figures come
* from tools/accessbench.py check --access; en_margin_ns covers the drawn sense amplifier
* and the schematic ones of columns 0 and 15. The drawn one is named as the core's flat
* extraction names it (xsa/en is xsa_en), since the core sits two levels down, inside the
* array, where the schematic's hierarchical name does not reach it.
.control
set sa_en = ( v(xdut.xarr.xcore.xsa_en) v(xdut.xarr.xcol0.xsa.en) v(xdut.xarr.xcol15.xsa.en) )
.endc
.include "../spice/lessflip_sram_core.spice"
.include "../build/benches/read.stim.spice"
.include "macro_tb.spice"
.tran 0.5n {tstop}
.end
