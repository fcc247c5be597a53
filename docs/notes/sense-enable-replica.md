# The sense enable from a replica bitline, and every column's own wiring

The runs named sf in this note ran the sf process at 1.62 V, -40 C with high R and C, the
corner as the project had it before its lock was corrected; in this kit's models that is the
strong NMOS with the weak PMOS. The corner named sf now runs at 1.98 V, 85 C with low R and C,
and fs (the weak NMOS with the strong PMOS) at 1.62 V, -40 C with high R and C.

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
- the replica wordline opens one replica cell (the DICE cell's own access and pull-down
  devices, two stacks, as a stored 0 pulls its bitline through X1 and X3) on a replica bitline
  that carries a column's junctions (the other fifteen cells' access devices, off) and its
  wire (16 cells of bitline wire); it is lighter than a bitline and its wordline is faster
  than a row's, so it falls well before a bitline read does (below, "What the replica is");
- a detector inverter with its threshold near mid-rail, a NAND with RDE (the sequencer's read enable,
  E0..E1 of a read, from one flop, in place of its SAE clock gate) and a 12 um driver make
  SAE; SAE falls when RDE falls or precharge restores the replica at E1.

The sequencer lost its clock inverter, SAE clock gate and buf_8, and gained a flop and a
buf_2 (`rtl/lessflip_ctrl.sv`; 113 cells in place of 116). Writes fire the replica too, but
RDE is low, so SAE stays low.

## How many replica cells: a strike on the busy column

The first cut had three replica cells (six stacks: the replica bitline fell three times as
fast as a bitline read, so SAE fired once the read had swung about 0.27 V). It read in 3.907
ns at ss, -40 C, but strike_busy failed: a strike on an idle cell of the column being read,
0.5 to 1.5 ns before the wordline rises, drags that cell's bitline (the read's high one) down
by up to 0.67 V at sf, and the latch node on that side follows it through the isolation; the
read then pulls the other bitline down fast, but its latch node lags it through the isolation
devices, so at SAE the latch nodes still held the wrong sign although the bitlines had the
right one (at sf, data 1, X1 struck 1.2 ns after E0: BL 1.02 V and BLB 0.49 V at SAE, SAT
0.87 V and SAC 1.23 V; the latch read 0). The sense amplifier is drawn, so the cure is time:
SAE must wait until the read has swung its bitline further than a strike can drag the other.

| Replica cells (stacks) | read_access at ss, -40 C / 85 C | strike_busy errors at sf | dv_min_mv at sf | Run |
|---|---|---|---|---|
| 3 (6) | 3.907 / 3.717 ns | 8 | 386 | `signoff sim ... read --corner ss`, `... strike_busy --corner sf` |
| 2 (4) | 3.974 / 3.766 ns | 4 | 436 | the same |
| 1.5 (3) | (killed: memory) / 3.823 ns | 0 | 515 | the same, in a copy of the tree |
| **1 (2)** | **4.125 / 3.936 ns** | **0** | **656** | the same |

One cell is kept: it passes at sf with the most room (the bitline read has swung about as
far as the detector's threshold drop, 0.8 V, more than the 0.67 V drag), at 0.14 ns more
access than one and a half. At tt, strike_busy gave 4 errors with the first cut and its old
onsets, and 0 once the onsets were moved to bracket the new SAE (o2 1.2 ns, o3 1.7 ns, o4 2.4
ns after E0; the wordline rises at about 1.65 ns and SAE at 1.95 ns at tt).

After (`signoff sim signoff/lessflip.toml read --corner ss`, whole macro, drawn core in
place, every column with its wiring, one replica cell, 0 errors, 0 order violations):

| | E0 to WL | WL to SAE | SAE to last Q | access |
|---|---|---|---|---|
| -40 C | 2.533 ns | 0.647 ns | 0.946 ns | **4.125 ns** |
| 85 C | 2.368 ns | 0.643 ns | 0.924 ns | **3.936 ns** |

0.875 ns under the limit and 0.375 ns under the 4.5 ns asked of the read here; 0.125 ns over
the 4.0 ns aimed at. The access no longer depends on the clock's high time. What is left is
the wordline's own path: 2.5 ns from E0 to WL at ss, -40 C (the address flops behind their
clock gate, a buf_2, the predecoder's enable and NAND3, the row driver). It was not
shortened here.

## What the replica is

The replica bitline is a replica set to fire early, not a copy of a bitline. Against a
column's bitline it lacks the equaliser and the second precharge device, the write driver's
two output devices and the sense amplifier's two isolation devices; its wordline drives the
replica cell's two access gates, where a row's wordline drives 64 gates and 38 fF of wire.
The detector (`xschem/sae_timer.sch`, P 1.0 / N 0.42 um) switches near mid-rail, not high:
its DC threshold is 0.893 V at tt, 1.8 V; 0.884 V at fs and 0.781 V at ss, 1.62 V, -40 C;
0.898 V at sf and 0.987 V at ff, 1.98 V, 85 C (`signoff sim benches/records.toml sae_detector
--corner tt,ss,ff,sf,fs`, a DC sweep of the schematic timer), so SAE waits for the replica
bitline to swing 0.74 V (fs) to 1.08 V (sf).

Timed in the bitline bench (the read of word 15 in columns 13 to 15 with the drawn core in
place; `signoff sim signoff/lessflip.toml bitline --corner fs --samples 2`, fs, 1.62 V, -40 C,
two mismatch samples, times after E0, each at VDD/2):

| | replica wordline | replica bitline | wordline | SAE |
|---|---|---|---|---|
| time after E0 | 1.838 to 1.872 ns | 2.089 to 2.112 ns | 2.061 to 2.063 ns | 2.556 to 2.584 ns |
| the read's low bitline, fall from the supply then | | -15 to -12 mV (the wordline's kick) | | 719 to 799 mV |

The replica wordline rises about 0.2 ns before the row's, and the replica bitline is through
VDD/2 within 0.05 ns of the row's wordline crossing VDD/2, before the read's bitline has
moved at all. What times SAE is then the detector, the NAND and the 12 um driver into SAE's
356 fF: 0.47 ns from the replica bitline to SAE, in which the read's low bitline falls
0.72 to 0.80 V. The replica tracks the wordline's path (address, predecoder, the row
driver's gate, at each corner) and the cell's own access and pull-down devices; it does not
track the bitline's load. So the differential at SAE, and the room left for a struck idle
cell's drag on the busy column, rest on that chain's delay after the wordline: a faster SAE
driver or a lighter SAE line would leave less. At fs the bitline row's differential is 770
and 848 mV in those two samples, and strike_busy's least differential at SAE with a strike
between the wordline's rise and SAE 744 mV (`signoff sim signoff/lessflip.toml strike_busy
--corner fs`, `docs/notes/busy-column-strike.md`). The bitline bench prints these times and
falls (`twl_ns`, `trwl_ns`, `trbl_ns`, `tsae_ns`, `bl_at_rbl_mv`, `bl_swing_mv`) at every
corner and sample of the whole run.
