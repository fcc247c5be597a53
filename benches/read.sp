read: read access time of lessflip_sram, clock edge to the last Q crossing of VDD/2, 55 % high time
* Whole macro: the sequencer as the kit's cells, decoder and array as transistors (schematic;
* the drawn core does not exist yet). The figure comes from tools/accessbench.py check --access.
.include "../spice/lessflip_sram.spice"
.include "../build/benches/read.stim.spice"
.include "macro_tb.spice"
.tran 0.5n {tstop}
.end
