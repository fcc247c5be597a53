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

Each figure names the run that made it. All are from the schematic (transistors); no layout is
drawn, so no figure is extracted yet. Rows not met or not yet run are in `signoff/pending`.

| Row | Limit | Figure | Run | Netlist |
|---|---|---|---|---|
| func_typical: bit errors | 0 | see below | `signoff sim signoff/lessflip.toml func --corner tt` | whole macro, transistors |

## Use

Two commands do all the set-up and work, from a fresh clone on the chip machine:

    make demo    # builds everything, writes and reads the macro at the typical corner, prints the words read
    make test    # what CI runs: builds from source, runs the tests and `signoff run`, prints signoff/pending

`signoff` is a tool that this project needs and does not contain (it is installed on the chip
machine). Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that all that failed is on the pending list.

## Bench run times at tt

Single runs of `signoff sim signoff/lessflip.toml BENCH --corner tt` on this machine:

| Bench | Time |
|---|---|
| func | see below |
