power: average supply current of lessflip_sram, write and read alternating at 50 MHz, data toggling
* Whole macro: the sequencer as the kit's cells, decoder and array as transistors. The
* current is the macro's supply alone (the bench's input drivers have their own), averaged
* over eight accesses, 25 ns to 185 ns (benches/power.seq).
.include "../spice/lessflip_sram.spice"
.include "../build/benches/power.stim.spice"
.include "macro_tb.spice"
.tran 0.5n {tstop}
* measured in a second control block, after the run of macro_tb.spice's: a .meas line here
* makes ngspice -b run the transient a second time (docs/notes/power-run-twice.md)
.control
meas tran iavg avg i(vdd) from=25n to=185n
let idd_ma = -iavg*1e3
print idd_ma
.endc
.end
