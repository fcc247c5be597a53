func: lessflip_sram from reset, distinct words written and read back, RST_N inside a write and a read
* Whole macro: the sequencer as the kit's cells, decoder and array as transistors.
* The stimulus (build/benches/func.stim.spice) is made from benches/func.seq by
* tools/accessbench.py; its post step judges the waveforms against the same sequence.
.include "../spice/lessflip_sram.spice"
.include "../build/benches/func.stim.spice"
.include "macro_tb.spice"
.tran 0.5n {tstop}
.end
