# lessflip_sram

A 256-bit SRAM hard macro, 16 words of 16 bits, for SKY130 (sky130A, 1.8 V devices), built on the
12-transistor dual interlocked storage cell (DICE), so that charge collected on any single storage
node never flips a word. It is register and scratch memory for a microcontroller that reads out
detectors close to a beam. Supply 1.62 to 1.98 V, -40 to 85 C; a 200 MHz clock, four clocks an
access (50 MHz accesses); 16 buffered outputs, each driving 10 fF.

This is the first cut: every block is in transistors (xschem leaf cells, hand-written SPICE
levels above them, and the sequencer synthesised to the kit's standard cells); nothing is drawn
yet. What is met and what is not stands in the table below and in `signoff/pending`.

## Block diagram

```
 CLK RST_N CS WE A[3:0] D[15:0]
   |
 +-v----------------------+ AR, AR_N, WL_EN  +---------------------+  WL[15:0]  +-------------------+
 | lessflip_ctrl          |----------------->| predec2to4 x2       |----------->| 16 x 16 dice_cell |
 | SystemVerilog ->       |     PRE_N ------>| row_driver x16      |            | (one row a word)  |
 | sky130_fd_sc_hd cells  |                  +---------------------+            +---------+---------+
 | (rtl/, flow/, tools/)  |--PRE_N, WDE, WDE_N, SAE, DR[15:0]-------------> +--------------v---------+
 +------------------------+                                                  | column x16: precharge, |--> Q[15:0]
                                                                             | write_driver, sense_amp|
                                                                             +------------------------+
```

| Where | What |
|---|---|
| `xschem/*.sch` | leaf cells: `dice_cell`, `predec2to4`, `row_driver`, `precharge`, `write_driver`, `sense_amp`, each size with its reason beside the device |
| `spice/` | the levels above: `column`, `array`, `decoder`, top `lessflip_sram` (with estimated wire loads) |
| `rtl/lessflip_ctrl.sv` | the read, write and precharge sequencer |
| `flow/`, `tools/ctrl2spice.py` | Yosys synthesis to sky130_fd_sc_hd, and the writer of its SPICE (pins mapped by name) |
| `benches/` | plain ngspice decks; `*.seq` are access sequences, turned into stimuli by `tools/accessbench.py` |
| `signoff/` | the sign-off configuration, the locked limits, and `pending` |
| `docs/` | the review table (`docs/review.md`) and design notes (`docs/notes/`) |

## Results

Each figure is from the schematic: transistors for every block, the sequencer as the kit's
standard cells from its synthesised netlist, and estimated wire loads, since nothing is drawn
yet. Each names the run that made it; "the whole run" is `signoff run signoff/lessflip.toml`
as CI runs it (`make test` in a fresh clone, on this machine, 2026-12-22), on the same circuits,
benches and sequencer as this commit; signoff leaves its tables in `build/signoff/lessflip/spec/`.
Rows that ask for the extracted core (read_access, strike, bitline_dv, sa_offset_sigma) are met
on the schematic only until the core is drawn (`signoff/pending`, drawn_core).

| Row | Limit | Figure | Where | Run | Netlist |
|---|---|---|---|---|---|
| func_typical: bit errors, whole macro from reset | 0 | 0 in 15 reads | tt | the whole run (func) | whole macro: transistors, sequencer as kit cells |
| func_order (own row): order violations in func | 0 | 0 | tt | the whole run (func) | the same |
| pattern_errors: bit errors, march at 45 % high time | 0 | 0 in 48 reads at each corner | tt, ss, ff, sf, fs | the whole run (pattern) | the same |
| pattern_order (own row): order violations in pattern | 0 | 0 at each corner | every corner | the whole run (pattern) | the same |
| read_access: clock edge to the last Q at VDD/2, 55 % high time | at most 5 ns | 4.18 ns (3.99 ns at 85 C) | ss, 1.62 V, -40 C | the whole run (read) | whole macro, schematic; the row asks for the extracted core |
| strike_upsets: words upset, 500 fC on each node, both states | 0 | 0 (0 at 1 pC too) | every corner | the whole run (strike) | one column of cells, schematic; the row asks for the extracted core |
| strike_settle: worst node off its rail 10 ns after the strike | at most 10 % | 3.2e-6 % | fs | the whole run (strike) | the same |
| bitline_dv: differential at SAE, far cell, opposite data, 45 % high time | at least 100 mV | 1634 mV, worst of 30 samples | tt, 1.62 V | the whole run (bitline) | sequencer, decoder and two columns, schematic; the row asks for the extracted core |
| write_margin: highest low bitline that still writes, 1.25 ns wordline pulse | at least 200 mV | 522 mV, worst of 30 samples | tt, 1.62 V | the whole run (write_margin) | one cell, schematic |
| sa_offset_sigma: sense amplifier input offset | at most 15 mV | 12.0 mV sigma of 30 samples | tt | the whole run (sa_offset) | sense amplifier, schematic; the row asks for the extracted one |
| supply_current: write and read alternating at 50 MHz | at most 1 mA | 0.254 mA | tt, 1.8 V | the whole run (power) | whole macro, transistors |
| standby_current (stretch): array, 256 x one cell | at most 1 uA | 0.041 uA | ff, 85 C | the whole run (standby) | one cell, schematic |
| spread_upsets (stretch) | at most 10 % | not measured | | | needs the drawn tile (pending) |
| model_access_error, logic_*, flow_* | | not measured | | | not built (pending) |

Two figures the benches print beside their rows, from the same run: the shortest wordline
pulse in pattern at 45 % high time (`wl_pulse_ns`: 1.99 ns at ss, 2.07 ns at sf, 2.14 ns at tt
and fs, 2.20 ns at ff), which the write margin's 1.25 ns pulse stays under; and the strike
bench's 1 pC runs (the published cell's charge), which upset no word at any corner either.

The strike bench drives its double-exponential current into the node whatever the node's
voltage, so a struck node is driven briefly to 4.9 V, or down to -1.2 V, at tt and 500 fC (7.2 V
and -1.6 V at 1 pC; `signoff sim signoff/lessflip.toml strike --corner tt`), where a real
collecting junction would stop collecting near the rail. The upset and settling figures are
taken 5 and 10 ns after the strike.

## Use

Two commands do all the set-up and work, from a fresh clone on the chip machine:

    make demo    # builds everything, writes and reads the macro at the typical corner (func), prints the words read
    make test    # what CI runs: builds from source, runs the tests and `signoff run`, prints signoff/pending

`make demo` takes 8 to 12 minutes (one whole-macro run of 475 ns at tt); `make test` 53 to 70
minutes on 8 cores. To run `signoff run` by hand, give it `-j 4` as `make test` does: a
whole-macro run holds 3.9 GB, and more than four at once overran this machine's 24 GB. `.ci/run` checks for (and where it can installs) every tool, then runs
`make test`; it passes with an empty HOME.

`signoff` is a tool that this project needs and does not contain (it is installed on the chip
machine). Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that all that failed is on the pending list, `signoff/pending`, which `make test` prints.

## Bench run times at tt

From the whole run on this machine, four runs at a time (a whole-macro run holds 3.9 GB,
`docs/notes/whole-macro-memory.md`), so each is a little slower than alone. One thread a run.

| Bench | Runs in the whole run | Wall time of one run (at tt where it runs there) | CPU, all its runs |
|---|---|---|---|
| func | 1 (475 ns) | 11.3 min | 11.3 min |
| pattern | 1 a corner (1630 ns) | 34 min at tt (34 ff, 33 fs, 39 ss, 58 sf) | 198 min over five corners |
| read | 2 (ss at -40 and 85 C, 150 ns) | 3.5 min | 6.4 min |
| power | 1 (195 ns) | 4.1 min | 4.1 min |
| bitline | 30 samples (70 ns, 1.62 V) | 50 s (at most 71 s) | 25 min |
| strike | 1 a corner (16 transients) | 34 s | 3.1 min over five corners |
| write_margin | 30 samples (2 searches of 12 transients) | 3 s | 1.7 min |
| sa_offset | 30 samples (one search) | 6 s | 2.9 min |
| standby | 1 (ff) | under 1 s | under 1 s |

The whole of `.ci/run` took 70 minutes (signoff 4181 s of it); pattern at sf is its longest run.
A second whole run, in a fresh clone on the next commit with the same circuits and benches, took
53 minutes (signoff 3164 s): func 8.3 min, pattern 25.6 min at tt (26.3 ff, 24.2 fs, 29.5 ss,
44.4 sf), with the same figures.
That is over the plan's budget (30 minutes, and 25 core-minutes a corner for pattern): it stands
in `signoff/pending` as ci_time.
