pattern: checkerboard and inverse in march order across all 16 words, 45 % clock high time
* Whole macro: the sequencer as the kit's cells, decoder and array as transistors.
* The stimulus (build/benches/pattern.stim.spice) is made from benches/pattern.seq by
* tools/accessbench.py; its post step judges the waveforms against the same sequence.
.include "../spice/lessflip_sram.spice"
.include "../build/benches/pattern.stim.spice"
.include "macro_tb.spice"
.tran 0.5n {tstop}
.end
