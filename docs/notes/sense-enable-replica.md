# The sense enable from a replica bitline, and every column's own wiring

## What failed

The drawn column carries 12.16 fF of its own wiring on SAE inside its periphery (metal3
verticals and the channel tracks through the sense amplifier, coupling included), 1.86 on
PRE_N, 1.29 on WDE, 1.78 on WDE_N, 3.30 on DR and 6.06 on Q (`signoff extract
signoff/core.toml core`, each net's total capacitance with its coupling taken to ground). The
fifteen schematic columns carried none of it, nor did the model bench's block A, the column
slices (bitline, strike_busy, strike_access) or the SDC. With those loads on every schematic
column (`spice/wire_loads.spice`, `cw_*` in `spice/column.spice`) and the design otherwise as
it was, the read at ss, 1.62 V, 55 % high time measured (`signoff sim signoff/lessflip.toml
read --corner ss`, whole macro with the drawn core in place, before any other change):

| | E0 to WL | WL to SAE | SAE to last Q | access |
|---|---|---|---|---|
| -40 C | 2.498 ns | 1.369 ns | 1.082 ns | **4.949 ns** |
| 85 C | 2.417 ns | 1.258 ns | 1.022 ns | **4.697 ns** |

(the read of the row with the last Q; E0 and every crossing at VDD/2.) 51 ps under the 5 ns
limit. The cause of most of it is the sequence, not a slow circuit: SAE rose from a clock gate
on the inverted clock at F0, 2.75 ns after E0 at 55 % high time, then through one buf_8 into
the whole SAE line, now about 370 fF; the bitline meanwhile had more than a volt of
differential (bitline_dv, 1307 mV at tt, 1.62 V, 45 % high time).

## The fix

SAE is now timed from E0 by the bitline itself (`xschem/sae_timer.sch`, placed in
`spice/decoder.spice` beside the row drivers):

- any of the predecoded lines PL0..PL3 raises a replica wordline through a NOR-NAND pair,
  one gate after PL as a row driver raises its wordline; so the replica starts with the real
  wordline, address and WL_EN and PRE_N included, at every corner;
- the replica wordline opens three replica cells (the DICE cell's own access and pull-down
  devices, two stacks a cell as a stored 0 pulls its bitline through X1 and X3) on a replica
  bitline that carries a column's junctions (the other thirteen cells' access devices, off)
  and its wire (16 cells of bitline wire): it falls three times as fast as a bitline read;
- a detector inverter with a high threshold, a NAND with RDE (the sequencer's read enable,
  E0..E1 of a read, from one flop, in place of its SAE clock gate) and a 12 um driver make
  SAE; SAE falls when RDE falls or precharge restores the replica at E1.

The sequencer lost its clock inverter, SAE clock gate and buf_8, and gained a flop and a
buf_2 (`rtl/lessflip_ctrl.sv`; 113 cells in place of 116). Writes fire the replica too, but
RDE is low, so SAE stays low.

After (`signoff sim signoff/lessflip.toml read --corner ss`, whole macro, drawn core in
place, every column with its wiring, 0 errors, 0 order violations):

| | E0 to WL | WL to SAE | SAE to last Q | access |
|---|---|---|---|---|
| -40 C | 2.497 ns | 0.448 ns | 0.962 ns | **3.907 ns** |
| 85 C | 2.371 ns | 0.425 ns | 0.921 ns | **3.717 ns** |

The access no longer depends on the clock's high time. The bitline differential at SAE
falls from 1307 mV to about 630 mV at tt, 1.62 V (`signoff sim ... bitline --corner tt
--samples 2`: 632 and 639 mV), still six times the row's 100 mV; the whole run's 30 samples
are in the README.

What is left of the access is the wordline's own path: 2.5 ns from E0 to WL at ss, -40 C
(the address flops behind their clock gate, a buf_2, the predecoder's enable and NAND3, the
row driver). It was not shortened here.
