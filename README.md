# lessflip_sram

A 256-bit SRAM hard macro, 16 words of 16 bits, for SKY130 (sky130A, 1.8 V devices), built on the
12-transistor dual interlocked storage cell (DICE), so that charge collected on any single storage
node never flips a word. It is register and scratch memory for a microcontroller that reads out
detectors close to a beam. Supply 1.62 to 1.98 V, -40 to 85 C; a 200 MHz clock, four clocks an
access (50 MHz accesses); 16 buffered outputs, each driving 10 fF.

Every block is in transistors (xschem leaf cells, hand-written SPICE levels above them, and the
sequencer placed and routed in the kit's standard cells by the kit's stock OpenROAD flow,
simulated as those cells' own layouts extracted, with its routed wiring's capacitance).
The whole macro is drawn (`make macro`: GDS and LEF of the hard macro, DRC and LVS clean in
`signoff/macro.toml`), and the read row simulates its extraction; the drawn core (a 3 x 3 tile
of DICE cells and one column's precharge, write driver and sense amplifier, `layout/draw_core.py`)
is simulated as its extraction wherever a row asks for the extracted core. The timed model (`model/`) runs the shipped sequencer with delays
taken from block runs at each corner and is held to the transistor read; the logic's
self-checking bench and reset test run on it; the sequencer goes through the kit's stock
OpenROAD flow, and the routed netlist, with its clock tree and extracted wiring, is what every
whole-macro bench simulates. The whole run ends on SIGNOFF PASS: every row of the
specification met, the four planted faults caught; the datasheet is `docs/datasheet.md`. The sense
amplifiers fire from a replica bitline timed from E0, not from the clock's falling edge, and
every column carries the drawn column's own control-line wiring (`docs/notes/sense-enable-replica.md`):
read access 4.437 ns at ss, -40 C on the whole drawn macro's extraction (4.069 ns on the
schematic top). The rows run at the corners as the kit names them: fs (the
weak NMOS with the strong PMOS) at 1.62 V, -40 C, and sf (the strong NMOS with the weak PMOS)
at 1.98 V, 85 C. What is still open, on `signoff/pending`: CI's time (1 h 55 min on the slower
machine, against a budget of 60 minutes)
and the model's transistor read on the drawn macro's extraction.

**Demo.** `make demo` builds everything, then runs the whole macro in transistors at the
typical corner (tt, 1.8 V, 27 C) through reset, three writes (words 3, 12 and 9) and three
reads, and prints each word written and each word read with the last word written there
(`benches/demo.seq`, 150 ns of simulated time). It took 2 min 46 s of wall time (2 min 46 s
of CPU) in a fresh clone on this 8-core machine, the build included, with an empty HOME;
one ngspice run of 3.9 GB. CI runs the longer `func` bench instead (README, Results).

## Block diagram

```
 CLK RST_N CS WE A[3:0] D[15:0]
   |
 +-v----------------------+ AR, AR_N, WL_EN  +---------------------+  WL[15:0]  +-------------------+
 | lessflip_ctrl          |----------------->| predec2to4 x2       |----------->| 16 x 16 dice_cell |
 | SystemVerilog ->       |  PRE_N, RDE ---->| row_driver x16      |            | (one row a word)  |
 | sky130_fd_sc_hd cells  |                  | sae_timer (replica) |---SAE--+   +---------+---------+
 | (rtl/, flow/, tools/)  |                  +---------------------+        |             |
 |                        |--PRE_N, WDE, WDE_N, DR[15:0]---------------> +--v-----------v----------+
 +------------------------+                                               | column x16: precharge, |--> Q[15:0]
                                                                          | write_driver, sense_amp|
                                                                          +------------------------+
```

| Where | What |
|---|---|
| `xschem/*.sch` | leaf cells: `dice_cell`, `predec2to4`, `row_driver`, `precharge`, `write_driver`, `sense_amp`, and `sae_timer` (the sense enable from a replica bitline: `docs/notes/sense-enable-replica.md`), each size with its reason beside the device |
| `spice/` | the levels above: `column`, `array`, `decoder`, top `lessflip_sram` (`macro.spice`), the drawn core's level `core`, the array with the core in place (`array_core`, `lessflip_sram_core`), and the wire loads of the undrawn parts from the drawn pitch and the drawn column's own control-line wiring (`wire_loads.spice`) |
| `layout/` | `draw_core.py`, the one script that draws the core with klayout.db (`make layout`; GDS in build/), and `core_png.py`, which draws `docs/core_layout.png` |
| `rtl/lessflip_ctrl.sv` | the read, write and precharge sequencer |
| `model/lessflip_sram_model.sv` | the timed model: the sequencer as it ships, the array, decoder and columns as behaviour, five delays |
| `flow/` | the sequencer's OpenROAD flow (`run_flow.sh`: the kit's stock ORFS, sky130hd, two corners; `config.mk`, `constraint.sdc`, `post_cts.tcl`, `keep.tcl`), the flow bench (`flow_bench.sh`, `sta.tcl`), the layout picture (`layout_png.py`), and the Yosys synthesis (`synth.tcl`) that gives the Icarus bench its netlist and the converter the RTL's port order; build rules in `ctrl.mk` |
| `tools/ctrl2spice.py`, `tools/flowreport.py` | the writer of the routed sequencer's SPICE (pins mapped by name, the RTL's port order, each net's extracted capacitance), and the reader of the flow's reports that prints the flow bench's figures |
| `tools/spread.py` | spreads a strike's charge over 0.5 um squares within a radius onto the drawn drains, by the tool's rule (a square over no drain is lost) or the nearest-drain bound; a critical pair's midpoint; the counted search of the lowest upsetting charge (the spread bench) |
| `tools/sweeps.py`, `tools/strike_access.py`, `tools/qcrit.py`, `tools/sanoise.py`, `tools/power_split.py`, `tools/records.py` | the records kept outside CI: crossings, watched corners, the strike-exposed window, critical charge, sense amplifier noise, supply breakdown (and their shared runner and readers) |
| `tools/plots/` | one script a datasheet plot, each reading a `signoff sim` run (`make plots`) |
| `benches/` | plain ngspice decks; `*.seq` are access sequences, turned into stimuli by `tools/accessbench.py` |
| `signoff/` | the sign-off configurations (`lessflip.toml`, the whole; `strike_busy.toml`, the project's busy-column strike row, run beside it; `core.toml`, the drawn core alone, kind analog), the cells that the two models configurations share (`lessflip.cells.toml`), the locked limits, and `pending` |
| `tests/` | the tools' unit tests, the logic's Icarus benches (`logic_tb.sv` around the model, `reset_tb.sv`), test inputs (`cases/`) and the planted faults (`faults/`) |
| `docs/` | the datasheet (`docs/datasheet.md`), the review table (`docs/review.md`), design notes (`docs/notes/`), the records (`crossings.md`, `watched-corners.md`, `strike-access.md`, `critical-charge.md`, `sense-amp-noise.md`, `power-breakdown.md`), the layout picture and the datasheet's plots (`img/`, generated) |

## Results

"The whole run" is `signoff run signoff/lessflip.toml` as CI runs it: `.ci/run` in a fresh clone
of this repository on this machine, with an empty HOME, on 2026-12-25, at commit a58d282 (the
whole macro drawn, the read row on its extraction, the drivers sized for the drawn loads; later
commits changed documents only). Every row of `signoff/lessflip.toml` was met (18 of 18, the
project's read_margin with them), and `signoff/core.toml`, `signoff/macro.toml` and
`signoff/strike_busy.toml` ended SIGNOFF PASS. The netlist column says what was simulated:
"drawn core" means the extracted core inside the schematic periphery; "schematic" the xschem leaf
cells with wire loads from the drawn pitch and the drawn column's own control-line wiring on
every column; "the whole drawn macro, extracted" the macro's layout as signoff extracts it; the
sequencer is always the routed netlist of the OpenROAD flow as the kit's cells, each simulated
as its own layout extracted, with each net's extracted wiring capacitance. Figures in brackets
from earlier whole runs name their change.

| Row | Limit | Figure | Where | Run | Netlist |
|---|---|---|---|---|---|
| func_typical: bit errors, whole macro from reset | 0 | 0 in 15 reads | tt | the whole run (func) | whole macro, schematic |
| func_order (own row): order violations in func | 0 | 0 | tt | the whole run (func) | the same |
| pattern_errors: bit errors, march at 45 % high time | 0 | 0 in 48 reads at each corner | tt, ss, ff, sf, fs | the whole run (pattern) | whole macro, schematic |
| pattern_order (own row): order violations in pattern | 0 | 0 at each corner | every corner | the whole run (pattern) | the same |
| read_access: clock edge to the last Q at VDD/2, 55 % high time | at most 5 ns | 4.437 ns (4.303 ns at 85 C; 4.953 and 4.742 ns before the drivers were sized for the drawn loads; 4.069 ns on the schematic top with the drawn core, bca908a) | ss, 1.62 V, -40 C | the whole run (read) | the whole drawn macro, extracted |
| read_margin (own row): the same, 0.5 ns of the limit kept | at most 4.5 ns | 4.437 ns (4.303 ns at 85 C) | ss, 1.62 V, -40 and 85 C | the same | the same |
| strike_upsets: words upset, 500 fC on each node, both states | 0 | 0 (0 at 1 pC too) | every corner | the whole run (strike) | drawn core, centre cell struck; its column and row at full load (schematic cells, drawn-pitch wire) |
| strike_settle: worst node off its rail 10 ns after the strike | at most 10 % | 1.9e-6 % | sf | the whole run (strike) | the same |
| bitline_dv: differential at SAE, far cell, opposite data, 45 % high time | at least 100 mV | 663.5 mV, worst of 30 samples (788 mV before the timer was sized for the drawn loads; 1307 mV with SAE at F0) | tt, 1.62 V | the whole run (bitline) | sequencer, decoder with the sense enable timer, columns 13-15 with the drawn core in place |
| write_margin: highest low bitline that still writes, 1.25 ns wordline pulse | at least 200 mV | 533 mV, worst of 30 samples (428 mV at fs, 1.62 V, -40 C: `docs/watched-corners.md`) | tt, 1.62 V | the whole run (write_margin) | one cell, schematic |
| sa_offset_sigma: sense amplifier input offset | at most 15 mV | 7.9 mV sigma of 30 samples (7.86 mV) | tt | the whole run (sa_offset) | the drawn sense amplifier through its own column (drawn core, 13 more cells) |
| supply_current: write and read alternating at 50 MHz | at most 1 mA | 0.503 mA (0.490 mA before the drivers were sized for the drawn loads; 0.475 mA before the wiring and the replica) | tt, 1.8 V | the whole run (power) | whole macro, schematic |
| standby_current (stretch): array, 256 x one cell | at most 1 uA | 0.042 uA | ff, 85 C | the whole run (standby) | one cell, schematic |
| spread_upsets (stretch): 200 fC over a 1 um radius | at most 10 % | 0 % of 209 positions | every corner | the whole run (spread; the earlier whole run's 0 % was made by a judge that saw no upset: `docs/notes/spread-judge-blind.md`) | drawn core, extracted; its column and row at full load (schematic cells) |
| model_access_error: the timed model against the transistor read | at most 15 % | 0.777 % (0.168 to 0.777 % over the corners) | fs | the whole run (model) | model; the transistors: whole macro with the drawn core in place |
| logic_failures: failed checks of the self-checking bench around the model | 0 | 0 in nine runs (3308 accesses each) | once (no corner) | the whole run (logic) | model with the RTL, the synthesised and the routed netlist (kit cells, zero delay) |
| logic_reset_unknowns: output bits unknown after reset | 0 | 0 in 6 x 25 samples of 29 bits | once (no corner) | the same | RTL, synthesised and routed netlist |
| flow_violations: routing and DRC violations, stock OpenROAD flow | 0 | 0 (detailed route DRC 0, antenna nets 0) | the flow's | the whole run (flow), on `make flow` of its build | routed sequencer |
| flow_setup_slack: worst setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.1244 ns (0.180 ns before the pins were put on the macro's sides and the grid cut to met4) | ss 1.60 V -40 C | the same | routed sequencer, its extracted SPEF |
| flow_hold_slack: worst hold slack, the same | at least 0 ns | 0.1704 ns (0.192 ns before) | ff 1.95 V -40 C | the same | the same |
| strike_busy_errors (own row): a strike on an idle cell of the column being read or written | 0 | 0 at every corner, with a strike between the wordline's rise and SAE at each (8 with the first replica of three cells at sf, then 1.62 V, -40 C: `docs/notes/sense-enable-replica.md`) | every corner | the whole run (strike_busy) | sequencer, decoder with the sense enable timer, one column, schematic |

Figures the benches print beside their rows, from the same run:

- The shortest addressed-wordline pulse in pattern at 45 % high time (`wl_pulse_ns`): 1.70 ns at
  ss, 1.77 at fs, 1.92 at tt, 1.98 at sf, 2.01 at ff; the write margin's 1.25 ns pulse stays under it.
- The sense amplifier's enable window closes before SAE falls (`en_margin_ns`, SAE's fall less
  the window's): 2.60 ns at ss -40 C and 2.63 ns at 85 C in the read bench, the drawn amplifier
  included; 2.56 to 3.75 ns in pattern (45 % high time, columns 0 and 15). SAE is now held from
  the replica's trip to about 1.7 ns after E1.
- The read's path at ss, 1.62 V, -40 C (read bench waves, the row with the last Q): E0 to the
  wordline 2.49 ns, wordline to SAE 0.62 ns, SAE to the last Q 0.96 ns (2.53, 0.65 and 0.95 ns
  with SAE's line at 36 fF); before the replica, with the same wiring, 2.50, 1.37 and 1.08 ns
  (`docs/notes/sense-enable-replica.md`).
- The replica against the read, in the bitline bench at tt, 1.62 V (30 samples, each at VDD/2
  after E0): the replica wordline rises at 1.80 to 1.90 ns, the row's wordline at 2.02 to 2.10 ns,
  the replica bitline falls through VDD/2 at 2.04 to 2.15 ns, when the read's low bitlines have
  fallen -17 to 31 mV, and SAE rises at 2.52 to 2.63 ns, when they have fallen 736 to 942 mV
  (`docs/notes/sense-enable-replica.md`, "What the replica is").
- Strike recovery, onset to every node back within 10 % of its rail (`recovery_ns`, 500 fC):
  1.15 ns at tt, 1.40 at ss, 1.15 at fs, 1.19 at sf, 1.04 at ff (1.18 to 1.54 ns at 1 pC; the
  published 65 nm cell's figure is 2.5 ns).
- Spread (the whole run; drawn core extracted, its column and row at full load; the table's
  tt and ss figures are the same in the whole run, which adds ff 1131 / 200 / 566 / 168 fC,
  fs 1131 / 238 / 476 / 119 fC and sf 951 / 200 / 476 / 168 fC in the table's column order): 176 of the 209
  positions reach drains of one storage node of each cell at most and are counted as not upset
  on the strength of the single-node rows; the other 33 are simulated in both states. At 1 um no
  position reaches both members of a critical pair (they are at least 2.76 um apart; the struck
  squares reach 1.35 um), so the row tests other reaches only. The drains collect a median
  7.7 % of the charge at those positions (`collected_pct`; a square over no drain is lost).
  At the ladder's two most exposed positions in each state, 1 um, no upset up to 12.8 pC: one
  node's charge. Struck midway between the members of each critical pair, in its state, the
  lowest total charge that upsets the word (quarter-octave steps, a factor 1.19):

  | Radius | tt, tool's rule | tt, nearest-drain bound | ss, tool's rule | ss, nearest-drain bound |
  |---|---|---|---|---|
  | 1.5 um (`min_upset_fc_r15`) | 1131 fC | 200 fC | 951 fC | 168 fC |
  | 2.0 um (`min_upset_fc_r20`) | 476 fC | 141 fC | 400 fC | 84 fC |

  Set by X1n/X3n (stored 1) but for two bounds at tt (200 fC by X2n/X4n, 141 fC by P1/X2n,
  stored 0). At 1.5 um the tool's rule reaches both members of 4 of the 8 pairs (not the
  3.866 um ones); at 2.0 um, and with the bound, all 8. Reported, not gated; the datasheet,
  section 10, has the accounting.
- Busy column (strike_busy, onsets from each corner's own reference read): the read's wordline
  rises 1.26 (ff) to 2.69 ns (ss) after E0 and SAE 1.62 to 3.34 ns; the strike between them
  lands 1.44 to 3.02 ns after E0. The worst droop of the read's high bitline at SAE is 238 (ff)
  to 412 mV (ss) over the corners, and the differential left at SAE at least 744 mV (fs), both
  from the strike just before the wordline rises (the whole run, strike_busy).
- The model bench's delays at every corner are in "The timed model and the logic bench".

The strike benches drive their double-exponential current into the node whatever the node's
voltage, so a struck node is driven to about 5 V, or down to -1.3 V, at 500 fC, where a real
collecting junction would stop collecting near the rail. The upset and settling figures are
taken 5 and 10 ns after the strike.

## The drawn core

![The drawn core: the 3 x 3 tile of DICE cells above, the middle column's precharge, write driver and sense amplifier below](docs/core_layout.png)

`make layout` draws it with one script, `layout/draw_core.py` (rectangles on the kit's GDS
layers through klayout.db; the picture is `make layout-png`). The DICE cell is 9.000 x 5.425 um,
a p+ guard ring round its NMOS and an n+ ring round its PMOS, odd rows mirrored so that rows share
wells and rings; the tile is 27.000 x 16.275 um; the core, with the middle column's periphery
within the same 9.0 um pitch, 27.77 x 57.18 um (1587.9 um2). Every port and the 36 storage
nodes are labelled on metal in the top cell, and the sense amplifier's SAT, SAC and EN. The
sense amplifier's isolation and latch pairs are each one diffusion, its own mirror image about
the column's axis, the latch NMOS between dummies; SAE and SDB run on two mirrored verticals
each (`docs/notes/sense-amp-offset-drawn.md`).

`signoff run signoff/core.toml` (kind analog, the core alone): zero DRC errors in the kit's
KLayout deck and in Magic's full rules, LVS match with `spice/core.spice`, 211.7 fF of wiring
extracted, and its own rows at tt, ss and ff, the extraction simulated: writes and reads of the
centre cell through the drawn periphery (core_rw, 0 errors); SAE to Q into 10 fF at most 0.9 ns
(0.784 ns at ss); the Q enable window closed at most 1.6 ns after SAE rises (1.536 ns at ss) and
open at least 0.4 ns (0.555 ns at ff). A planted layout fault (a via1 left out,
`tests/faults/layout_missing_via1.patch`) fails its LVS.

Edge-to-edge spacing of the drains, from the drawn geometry (the script prints it; design review
DR-8: every critical pair at least 2.7 um in both data states; Xn is every n+ junction on node X,
Pi the p+ drain of pull-up i, on node Xi):

| Pair | Data state | um |
|---|---|---|
| X1/X3, all drains (homologous) | both | 2.738 |
| X2/X4, all drains (homologous) | both | 2.738 |
| X1n/X3n | stored 1 | 2.760 |
| P2/P4 | stored 1 | 3.180 |
| P2/X3n | stored 1 | 3.866 |
| P4/X1n | stored 1 | 3.866 |
| X2n/X4n | stored 0 | 2.760 |
| P1/P3 | stored 0 | 3.180 |
| P1/X2n | stored 0 | 3.866 |
| P3/X4n | stored 0 | 3.866 |

Extracted wiring a cell, which the undrawn parts take as their wire loads
(`spice/wire_loads.spice`): 1.8 fF on BL and 2.1 fF on BLB, 2.4 fF on a wordline (the first
schematic estimates were 1.2 and 1.1 fF).

## The whole macro

![The whole macro: the sequencer bottom left, the decoder and its timer left of the array, the 16 columns' periphery under it, the DR and control straps below, met4 power straps over all](docs/macro_layout.png)

`make macro` draws the hard macro that a user places, `lessflip_sram_macro`, into
`build/layout/lessflip_sram_macro.gds` and writes its LEF abstract beside it
(`build/layout/lessflip_sram_macro.lef`); the picture is `make macro-png`. One script a block,
all rectangles on the kit's layers through klayout.db, no router:

- `layout/draw_array.py`: the 16 x 16 DICE cells as drawn in the core (odd rows mirrored), and
  under every column its precharge, write driver and sense amplifier
  (`layout/draw_core.py`'s `column_periphery`, the core's drawn column at the cell's 9.0 um
  pitch); PRE_N, WDE, WDE_N and SAE cross the 16 columns on metal2 tracks over rows of devices,
  each column's metal3 of that net dropping onto its track; each column's DR and Q leave at the
  bottom edge (DR down the column's edge past the sense amplifier:
  `docs/notes/array-dr-route.md`); metal3 supply bars across the top and the bottom.
- `layout/draw_decoder.py`: the 16 row drivers pitch-matched to the cell's row (5.425 um),
  mirrored as the rows, each beside its wordline; the predecoded lines on metal3 past them; the
  two predecoders and the sense enable timer (its replica bitline and dummies drawn) in rows
  under them; the block is 28.35 um wide.
- The routed sequencer: the stock flow's GDS of `lessflip_ctrl`, placed as a block. Its flow
  puts its pins on the sides the macro needs (`flow/io.tcl`: inputs south, PRE_N, WDE, WDE_N and
  DR east, the address rails, WL_EN and RDE north; `docs/notes/flow-pin-sides.md`) and builds its
  power grid of met1 rails and met4 stripes only, with signals on met3 at most
  (`flow/pdn.tcl`), so that the block holds no met5 and its met4 stripes run on as the macro's
  straps.
- `layout/draw_macro.py` joins them: horizontal straps on metal3 and vertical ones on metal2, a
  via2 at each turn, on fixed tracks; DR under the array and up to each column; PRE_N, WDE and
  WDE_N under the array and up the macro's right side to their tracks; the decoder's inputs
  through a channel under it; SAE from the timer down to its track; the macro's inputs and Q
  straight down to the bottom edge. Power: twelve met4 straps, 1.6 um wide, the whole height
  (the sequencer's three stripes run on, one over the decoder's VSS bar; one over its VDD bar;
  four pairs over the array, each landing on the array's bars with via3), and a metal3 bar that
  joins the sequencer's VDD stripe to the decoder's.
- `layout/write_lef.py`: the LEF from the GDS, in the kit's units (DATABASE MICRONS 1000):
  each signal pin the 1 um of its metal at the outline, VDD and VSS the whole met4 straps, and
  every layer from li1 to met4 under an obstruction except the pins.

**Size.** 216.625 x 192.300 um, 41,657 um2: 162.7 um2 a bit (`make macro`; signoff's area
figure). The DICE cell alone is 48.8 um2 (9.000 x 5.425 um), the array 144.8 x 86.8 um;
the sequencer (55.3 um square), the decoder's column and the straps' channels take the rest,
and the floorplan leaves the region above the sequencer and the channel under the columns
empty. OpenRAM's published SKY130 macros, built on the kit's 6T cell, come to about 23 um2 a
bit in their 1 kB macro: a 256-bit macro with its own sequencer pays its periphery over few bits,
and the DICE cell is twice the 6T cell's devices, spaced for DR-8.

**Pins** (all on the bottom edge, on metal2, x from the macro's lower-left corner; the LEF has
the exact shapes): CLK, RST_N, CS, WE, A0 to A3, D0 to D15 under the sequencer, in that order,
centres at x = 24.15 + 0.92 k um (k = 0 for CLK, 4 to 7 for A0 to A3, 8 to 23 for D0 to D15:
where the sequencer's flow placed them in this build, so the LEF is the reference); Q0 to Q15
under their columns, Q<i> at x = 71.34 + 9 i um. VDD and VSS:
the met4 straps over the whole height, VSS at x = 14.95, 42.09, 83.34, 119.34, 155.34, 191.34 and
VDD at 28.52, 44.39, 101.34, 137.34, 173.34, 209.34 (centres).

**Views**, each built from source:

| View | File | Made by |
|---|---|---|
| layout (GDS) | build/layout/lessflip_sram_macro.gds | `make macro` |
| abstract (LEF) | build/layout/lessflip_sram_macro.lef | `make macro` |
| netlist (SPICE, the one LVS matches) | spice/lessflip_sram_macro.spice over build/xschem/*.spice and build/ctrl/lessflip_ctrl_lvs.spice | `make cells ctrl` |
| netlist with wire loads (SPICE, schematic top) | spice/lessflip_sram.spice | `make cells ctrl` |
| timed model (SystemVerilog) | model/lessflip_sram_model.sv | source |
| timing stand-in (Liberty, no characterisation) | flow/wrapper/lessflip_sram_macro_{slow,fast}.lib | by hand, each figure naming its run |

**Sign-off of the macro**, `signoff run signoff/macro.toml` (kind analog; in the whole run on
a58d282, beside lessflip.toml: SIGNOFF PASS, DRC 19 s, LVS 34 s, its row 322 s, the fault 15 s;
4.23 GB at its largest process in a run by hand before): zero DRC errors in the kit's KLayout
deck and in Magic's full rules; LVS against `spice/lessflip_sram_macro.spice` with the leaf
cells' schematics and the routed sequencer's netlist (its kit cells from the kit): 5408 devices
and 2218 nets match; the LEF check (every pin on its own net's metal, the rest under
obstruction); and one row on the macro's extraction (5921 devices, 19,956 capacitors): reset,
three words written and read back at tt (`benches/macro_rw.sp` on `benches/demo.seq`): 0 wrong
bits, 0 order violations, wordline pulse 2.256 ns. A planted slip in the assembly (the strap from the decoder's SAE to the
array's track left out, `tests/faults/macro_missing_sae_strap.patch`) fails its LVS.

Drawn loads against the schematic's estimates (`signoff extract` of the blocks; each net's
wiring with coupling counted to ground, as `spice/wire_loads.spice` counts it):

| Net | Drawn | Estimate |
|---|---|---|
| PRE_N, WDE, WDE_N across the 16 columns (the array alone) | 43.1, 46.1, 60.6 fF | 66.4, 56.8, 64.8 fF |
| SAE across the 16 columns | 224.1 fF (233 with the strap from the timer) | 213.2 fF (now 233) |
| BL, BLB of a column | 38.0, 40.3 fF | 28.8, 33.6 fF |
| a wordline in the array | 41.2 fF | 38.4 fF |
| DR, Q of a column, to the array's edge | 12.0, 9.5 fF | 3.3, 6.1 fF |
| PL0..PL3, PH0..PH3 (the decoder) | 23 to 26, 14 to 18 fF | 4 fF (now the drawn figures, `spice/decoder.spice`) |
| RBL, the replica bitline | 29.3 fF of wire, 34.9 fF with its coupling | 28.8 fF (now 34.9) |

**The read on the extracted macro.** The read bench (`benches/read.sp`) simulates the whole
macro as its extraction: the drawn wiring
cost 0.8 ns over the schematic top's estimates (4.953 ns at ss, 1.62 V, -40 C against 4.119 ns
for the same bench on the schematic top with the drawn core, the sequencer from the same flow
run): the predecoded lines (23 to 26 fF, not 4), the timer's inner wire (3 to 5 fF a net on
devices sized without it), SAE's edge (about 375 fF under a 12 um driver), and the sequencer's
address path as drawn (0.24 ns). The predecoder's output inverters, the row driver's PMOS, the
timer's gates and detector and the SAE driver were sized for the drawn loads in five recorded
attempts (`docs/notes/read-on-the-drawn-macro.md`): 4.437 ns at -40 C and 4.303 ns at 85 C
(`signoff sim signoff/lessflip.toml read --corner ss` on the sizes as committed; the whole run's
figures in Results), under the 4.5 ns that the project's row read_margin keeps, 0.44 ns over the
4.0 ns aimed at. What is left on the path: the sequencer's clock-to-address (2.15 ns) and the
sense amplifiers' SAE to Q (0.94 ns). The other whole-macro benches (func, pattern, power, the
model's transistor read) stay on the schematic top, `spice/lessflip_sram.spice`, as the Results
table says beside each: CI's time holds at most four whole-macro runs at once, and the model's
blocks take the schematic's loads (on the drawn macro's extraction the model read 19 % short at
tt: pending).

**In a user's flow.** `make wrapper` (`flow/wrapper.mk`, not in CI) takes a small wrapper
design (`flow/wrapper/lessflip_wrapper.sv`: registers on the macro's inputs and outputs) through
the kit's stock OpenROAD flow with the macro's LEF and GDS: the macro placed by hand, the
platform's power grid joining its met4 straps to met5 (42 vias a net; OpenROAD's power grid
check passes on both), detailed route with 0 DRC violations and 0 antenna violations, KLayout's
deck 0 on the final GDS; 61 s of wall time, 69 CPU-s. With the stand-ins' CLK to Q at the drawn
macro's 4.437 ns the same flow (68.5 s) routes with 0 DRC violations and joined supplies, but
leaves hold 0.75 ns short at the slow corner on one input (`docs/notes/wrapper-flow.md`): the
wrapper's timing is not closed. The flow needs a timing view: two Liberty
files written by hand stand in (`flow/wrapper/lessflip_sram_macro_{slow,fast}.lib`), with the
macro's pins, CLK to Q from the read row and the input window from the sequencer's own timing
budget, no pin capacitance and no power (no run made those): `docs/notes/wrapper-flow.md`.

## The timed model and the logic bench

`model/lessflip_sram_model.sv` has the macro's ports (CLK, RST_N, CS, WE, A, D; Q) and runs the
sequencer that ships, `rtl/lessflip_ctrl.sv` (or its synthesised netlist), on the kit's
functional cell models with zero cell delay (`-DFUNCTIONAL -DUNIT_DELAY=`: the kit delays only
its flops, by `UNIT_DELAY` in a 1 ns unit, so `#1` would move every flop output 1 ns). The array,
decoder and columns are behaviour, taken from the sequencer's outputs: a word is written with DR
as its word line (WL_EN and PRE_N high, the address rails) falls with the write drivers on
(WDE high, WDE_N low); a write cut by RST_N while its word line is up leaves that word unknown;
the words are unknown at power-up; SAE is the model's own, the replica bitline beside the
decoder and the sequencer's read enable RDE: it rises T_E0_SAE after E0 of a read and falls
when RDE or PRE_N falls (E1); a read puts its word on Q only after SAE rises (a read whose word
line reset cut before SAE puts unknown), and Q holds through writes, idle cycles and reset. A
bit of Q that changes does so at

    t_Q = t_E0 + T_E0_SAE + max(T_SAE_DEC, T_SAE_EN) + T_Q_RISE (Q rising) or T_Q_FALL (Q falling)

so the access from E0 no longer holds the clock's high time. The five delays are parameters, in
ns:

| Parameter | From | To | Default |
|---|---|---|---|
| T_E0_SAE | CLK rising (E0) at the macro's pin | SAE at VDD/2 at the sense amplifiers (WL_EN and address path, decoder, replica bitline, SAE driver) | 2.0 |
| T_SAE_DEC | SAE at VDD/2 | latch decision (latch nodes VDD/2 apart) | 0.15 |
| T_SAE_EN | SAE at VDD/2 | Q enable window open (clocked first Q inverter's enable at VDD/2) | 0.35 |
| T_Q_RISE | later of decision and window | Q at VDD/2, 10 fF, rising | 0.20 |
| T_Q_FALL | the same | Q at VDD/2, 10 fF, falling | 0.20 |

The defaults are placeholders; the bench `model` (`benches/model.py`, the row
model_access_error at every corner) passes measured values by parameter. Q is scheduled by
nonblocking assignments with delays, which are transport delays, so a change still pending
when the next read is sensed is kept.

The bench `model`, at each corner, takes the delays from two block runs through signoff's
header and netlists (the drawn core as its extraction, the kit's cells as their layouts
extracted), runs the model in Icarus with them, and reads the same sequence on transistors:

- block A, the sequencer with its loads: the kit-cell netlist, the decoder with its sense
  enable timer (the replica bitline that fires SAE), and on the control lines every column's
  precharge, write driver and sense amplifier on bitlines of the column's capacitance with the
  cells of the two words read, each column's own control-line wiring (the drawn column's), and
  the lines' wire loads; reset and two reads at the read bench's clock (55 % high time) through
  kit buffers. It gives the clock's delay to the pin (rising and falling, which set the model's
  clock), its high time there, and T_E0_SAE;
- block B, the drawn column in its array: columns 13 to 15 as the macro has them (the drawn
  core and the schematic cells below it), thirteen cells more on each word read, the other
  thirteen columns' periphery on the control lines; the decoder's inputs, PRE_N and RDE from
  kit buffers (`buf_8` as in the sequencer for WL_EN and PRE_N) at the times block A measured,
  the decoder's own timer firing SAE; word 15 and word 0
  hold opposite data and are read in turn. It gives T_SAE_DEC, T_SAE_EN, T_Q_RISE and
  T_Q_FALL of the drawn sense amplifier (the slowest column in the macro: the schematic ones
  move Q about 0.3 ns earlier at ss);
- the model's run: `benches/read.seq`'s stimulus, the edges that `tools/accessbench.py stim`
  puts on the pins, with the clock's edges moved by block A's pin delays; its access is the
  worst, over the reads that change a known Q, of the last change of Q less E0;
- the transistor read: the read bench's netlist and sequence (the whole macro with the drawn
  core in place, 55 % high time), judged by `tools/accessbench.py check --access`.

It prints the five delays, t_high_ns, model_access_ns, access_ns and access_err_pct. The delay
measures are `tools/model_timing.py`, with unit tests (`tests/test_model_timing.py`). With SAE
from the replica the latch nodes are no longer VDD/2 apart when SAE rises, so T_SAE_DEC is 60 to
100 ps; the Q window still sets the access.

From the whole run on bca908a (`.ci/run` in a fresh clone; routed sequencer, schematic periphery
with every column's wiring, drawn core extracted; the corrected corners), in ns:

| Corner | t_high | T_E0_SAE | T_SAE_DEC | T_SAE_EN | T_Q_RISE | T_Q_FALL | model | transistors | error |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 2.775 | 1.977 | 0.098 | 0.371 | 0.247 | 0.233 | 2.595 | 2.567 | 1.10 % |
| ss, 1.62 V, -40 C | 2.798 | 3.119 | 0.149 | 0.617 | 0.361 | 0.370 | 4.106 | 4.069 | 0.90 % |
| ff, 1.98 V, 85 C | 2.775 | 1.511 | 0.063 | 0.291 | 0.187 | 0.155 | 1.990 | 1.970 | 1.03 % |
| sf, 1.98 V, 85 C | 2.771 | 1.736 | 0.060 | 0.322 | 0.197 | 0.191 | 2.255 | 2.277 | 0.95 % |
| fs, 1.62 V, -40 C | 2.775 | 2.442 | 0.140 | 0.485 | 0.313 | 0.266 | 3.240 | 3.237 | 0.10 % |

(limit 15 %, aim 5 %.) On the earlier corners (sf then at 1.62 V, -40 C) the worst was 2.08 %
at that sf, where the blocks' sum and the whole macro parted by 71 ps; that was not traced. The planted fault `tests/faults/sense_amp_q_driver_width.patch` (the Q output PMOS at
minimum width, `signoff/core.toml`) moved T_Q_RISE at ss from 0.359 to 0.669 ns, the model's
access from 4.671 to 4.971 ns and the transistors' from 4.613 to 4.911 ns (measured with the
synthesised sequencer, `signoff sim ... model --corner ss` in a patched copy), and fails the
core's row sae_q.

The bench `logic` (`benches/logic.py`, signoff's rows logic_failures and logic_reset_unknowns;
`make ctrl-sim` runs the same) compiles two Icarus benches, each once with the RTL and once with
the synthesised netlist, and sums their figures:

- `tests/logic_tb.sv`, around the model, at 50, 45 and 55 % high time (seeds 1, 2, 3): a
  reference written from the access sequence (CS taken at a rising edge while idle, busy E0 to
  E3) and a reference memory. It checks the sequencer's outputs in the middle of every phase;
  every read's Q at E1; every change of every bit of Q at the time the equation gives, only
  between SAE and E1 of a read (never in a write, an idle cycle or E0..SAE), and Q's held value
  between; and a second model with delays longer than an access (SAE 4.1 ns after E0, after
  F0, where the default's 2.0 ns is before it; Q 21 to 23 ns after SAE), whose changes must each
  come at their time although the next read is sensed first. Stimulus: a read of an unwritten
  word, every word written and read, all 0, all 1, alternate words, checkerboard and its inverse
  read so that every bit changes, back-to-back accesses with CS held high and reads right after
  reads, RST_N inside a write before and after F0 and inside a read before SAE, between the
  default model's SAE and F0, and after F0 (the word a cut write was writing reads unknown until
  written again, the others intact; a read cut before its model's SAE makes Q unknown: RDE holds
  to E1, so SAE still rises, on bitlines with no differential), then 3000 random accesses with
  random input times and random resets.
- `tests/reset_tb.sv`, the sequencer alone from power-up with every register unknown: RST_N low
  for two edges of a running clock, inputs 0 or random; every output bit (29) sampled 25 times,
  during reset after the second edge and in the four cycles after RST_N rises, before any access.
  It also counts them at 1 ns, before the first edge, and stops with an error if none is unknown
  there (28 of the 29 are: the start is unknown).

From `signoff sim signoff/lessflip.toml logic` on this machine (other simulations sharing it, load about 4 of 8 cores):
failures = 0 and reset_unknowns = 0; the bench took 28 to 41 s (ten simulations, two at a time;
7.5 to 12 s for each logic_tb run alone, under 0.1 s for each reset_tb run). On the sequencer
with RDE (and the model's own SAE) it gave failures = 0 and reset_unknowns = 0 again, in 57 s
(load 2 to 3 of 8 cores). The planted logic fault `tests/faults/cs_while_busy.patch` (CS taken
while busy) makes the same bench, in a patched copy with `make ctrl`, print failures = 4956351
and reset_unknowns = 0 (1556306 before RDE); that was run by hand in a scratch copy, not by
signoff's fault check.

## The sequencer's flow

![The routed sequencer, 55.3 x 55.3 um: power straps on met4 and met5, the pins on its four sides](docs/ctrl_layout.png)

`make flow` (part of `make all`) runs the kit's stock OpenROAD flow (ORFS at `$FLOW_HOME`,
platform sky130hd) on `rtl/lessflip_ctrl.sv` through `flow/run_flow.sh`, afresh into
`build/flow/` whenever its sources change: 68 s here (81 CPU-seconds, load 2 to 3 of 8 cores;
54 s and 63 CPU-seconds before RDE on a quieter machine). The flow's own Yosys
synthesis reads the SystemVerilog and keeps the kit cells instantiated by hand; the kit's slow
(ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty are repaired together, with a hold
margin of 0.05 ns; the timing repair after the clock tree is `flow/post_cts.tcl`'s, with the
SDC read again and the clock propagated. What the flow is told, and why (each in its file and
in `docs/notes/flow-*.md`):

- The hand-placed output buffers are dont_touch (`flow/keep.tcl`), so every analog control
  still leaves through one; the clock gates and flops may be resized only.
- The clock tree is clkbuf_8, without delay buffers, dummy loads or a non-default rule
  (`CTS_ARGS`): the stock tree delayed WL_EN by 1.5 ns, and its clkbuf_16 drew 0.06 mA more.
- `flow/constraint.sdc`: CLK at 5 ns with 45 % high time; the inputs settle within 2.0 ns of
  the mean clock arrival at the registers and may change 0.3 ns after it (at the CLK pin that
  window lies later: datasheet, section 2); each output's load
  as the netlists have it, the sum written beside it: the decoder's, replica's and columns'
  gate widths at 2 fF/um, the line across the columns and each column's own wiring of it
  (PRE_N 154.8 fF, WDE 152.6, WDE_N 192.5, DR 48.8; RDE: the replica's SAE gate, 4 um, and
  20 fF of line); WL_EN is a forwarded clock on its port, and AR, AR_N, PRE_N, DR,
  WDE, WDE_N and RDE must be at their pins 1.0 ns before WL_EN falls (the 1.25 ns wordline
  pulse, less the predecoder's two extra gates on WL_EN's path; for RDE, which need only be up
  before the replica fires, more than it needs) and must not change again before it has fallen.

The result, from the build of this commit: 113 cells (29 registers, 3 clock gates, 9 clkbuf_8
in the tree, 29 hand-placed output buffers, no hold buffer) on a die of 55.3 x 55.3 um (50.5 %
of the core filled), no detailed-route DRC violation and no antenna net. The flow bench
(`signoff sim signoff/lessflip.toml flow`: OpenSTA on the final netlist with its SPEF, one
corner a session, 5 % derate, in `flow/flow_bench.sh`) gives a worst setup slack of 0.1244 ns at
the slow corner (DR[8] against its budget) and a worst hold slack of 0.1704 ns at the fast
corner (the busy counter into an address flop); 0.180 and 0.192 ns before the pins were put on
the macro's sides and the grid cut to met4; on the SDC's earlier loads, without each
column's own wiring and the replica's precharge gate, 0.190 and 0.187 ns. The sense enable's gate, its clock
inverter and the registered WE that steered it left with SAE: before, with the inverter taken
off the tree (`docs/notes/sae-path-clock-tree.md`), 116 cells on 56.3 x 56.3 um, 0.176 and
0.176 ns. The flow's own report reads negative on the outputs: with both corners in one session
it holds slow data against WL_EN's fast latency (`docs/notes/flow-two-corner-forwarded-clock.md`).
The logic bench passes on the routed netlist.

`make ctrl` writes the routed netlist (6_final.v, read by Yosys against the kit's Liberty) as
`build/ctrl/lessflip_ctrl.spice` with `tools/ctrl2spice.py`: the same subcircuit and port order
as the RTL's, the 113 kit cells (the fill and tap cells that the final netlist leaves out have
no devices), and on each of its 139 nets one capacitor to VSS of the net's total extracted
capacitance (OpenRCX's SPEF, coupling taken to ground, 198.9 fF in all; no wire resistance).
Every deck that includes the sequencer simulates it; its last port, RDE, goes to the sense
enable timer in the decoder, which drives SAE. OpenSTA reports one unannotated driver, the
busy counter's half adder's SUM (`_86_/SUM`), which drives no pin: a net with no load has no
wire to extract, and no path runs through it. Runs on the routed sequencer as the flow
first gave it, before the SAE gate's clock inverter left the tree, one or two at a time while
other runs shared the machine (the before column is the earlier whole run's, on the synthesised
sequencer; the whole run before RDE is in Results):

| Run | Figures | Before | Wall time, CPU |
|---|---|---|---|
| `signoff sim signoff/lessflip.toml func --corner tt` | 0 errors in 15 reads, 0 order violations; shortest wordline pulse 2.17 ns, enable margin 1.77 ns | 0, 0 | 10.2 min, 10.2 CPU-min |
| `signoff sim signoff/lessflip.toml pattern --corner ss` | 0 errors in 48 reads, 0 order violations; shortest wordline pulse 1.67 ns (the write margin's is 1.25 ns), enable margin 1.48 ns | 0, 0; 1.80 ns | 31.9 min, 31.9 CPU-min |
| `signoff sim signoff/lessflip.toml read --corner ss` (-40 and 85 C, one after the other) | access 4.986 ns at -40 C (limit 5 ns: 14 ps left, `docs/notes/read-access-routed.md`), 4.777 ns at 85 C; 0 errors, 0 order violations | 4.613 and 4.507 ns | 6.6 min for both, 6.5 CPU-min |
| `signoff sim signoff/lessflip.toml power --corner tt` | 0.473 mA (limit 1 mA), 0 errors, 0 order violations | 0.382 mA | 6.0 min, 5.9 CPU-min |

The routed sequencer costs simulation time. Side by side, ngspice took 260 s on the power
bench's deck as signoff writes it with the routed sequencer, and 206 s with the same cells
without the wiring capacitors, which add a third more timepoints (2535 accepted against 1869);
`signoff sim ... power --corner tt` with the synthesised sequencer took 192 s of CPU.
pattern at ss took 31.9 minutes alone against 23.2 in the whole run (four at a time). The
whole run has not been made on the routed sequencer: at that rate pattern at sf (then 1.62 V, -40 C), its longest
run at 40 minutes, would take about 55, and `.ci/run`, at 58 min 43 s before, would run past its
60 minutes.

## Records kept outside CI

Longer sweeps are make targets whose tables are committed, failures too:

- `make crossings` writes `docs/crossings.md`: each block's shortest bench at the crossings that
  the ranges allow, each named by the process, supply and temperature it runs at (ss 1.62 V
  -40 C; ff 1.62 V 85 C; ff 1.98 V -40 C; fs 1.62 V 85 C and 1.98 V at -40 and 85 C; sf 1.98 V
  -40 C and 1.62 V at -40 and 85 C). Every figure held: write margin at least 405 mV (fs,
  1.62 V, 85 C, worst of 30 samples), no strike upset, nominal sense offset within 3.9 mV,
  bitline differential at least 755 mV, no busy-column error (last made with
  `python3 tools/sweeps.py crossings docs/crossings.md -j 3`, three runs at a time: 42 minutes
  on this machine, 117 CPU-minutes). Its strike_busy runs used the deck as it was before the
  onsets were placed from each corner's own wordline and SAE: onsets fixed at 0.3, 1.2, 1.7
  and 2.4 ns after E0 in a read and 1.2 ns in a write, so at the slow crossings no strike fell
  between the wordline's rise and SAE; they were not run again.
- `make watched` writes `docs/watched-corners.md` (design review RM-1, RM-5, DR-7), 30 samples
  a run, failures kept. Write margin, one cell, schematic (`signoff sim signoff/lessflip.toml
  write_margin --corner fs --samples 30`, and `--corner ss`): worst 428 mV at fs and 520 mV at
  ss, both 1.62 V, -40 C (target 300 mV). Bitline differential at the replica's sense enable,
  the sequencer, the decoder with the sense enable timer and columns 13-15 with the drawn core
  in place as its extraction (`signoff sim signoff/lessflip.toml bitline --corner fs
  --samples 30`, and `--corner ss`): worst 770 mV at fs and 885 mV at ss (target 200 mV). No
  sample under its target. Read disturb at sf, 1.98 V, 85 C (`signoff sim benches/records.toml
  read_disturb --corner sf --samples 30`; `benches/read_disturb.sp`, one read of word 0 through
  the routed sequencer, the decoder and one column of 16 cells with its precharge, write driver
  and sense amplifier, schematic): the read cell's two low nodes on BLB rise to 0.158 V at
  most, and the voltage that flips the cell when forced on both is at least 0.652 V; worst
  margin 504 mV (sample 7), no sample flipped its cell or read wrong. 17.7 minutes wall for
  read_disturb on three cores (52 CPU-minutes), 54 and 56 minutes for the two bitline runs and
  2 minutes for each write margin run, one core each.
- `make strike-access` writes `docs/strike-access.md` (design review DR-5): 500 fC on each node
  of the word being read or written, onsets from E0 to E1 on a 0.25 ns grid (benches/records.toml,
  about an hour of CPU a corner; the schematic, one column). The accessed word is exposed
  while it is read: a strike from 0.75 to 3.0 ns after E0 at tt (2.25 ns of onsets on the
  0.25 ns grid, the worst node X1 holding 1) and from 1.5 to 4.0 ns at ss (2.5 ns; the record made again with the replica's SAE, tt and ss) turns the
  read wrong or flips the word; that is, from shortly before its wordline rises (the node has
  not recovered when the access device opens) until just before it falls. A strike during a
  write failed at no onset, and no other word flipped. Run at tt and ss only; the target's
  third corner, the weak access devices at the low supply and cold, is now fs at 1.62 V, -40 C
  (it was named sf while that corner ran at 1.62 V, -40 C), and was not run (about an hour
  more of CPU).
- `make critical-charge` writes `docs/critical-charge.md`: what the DICE technique buys. A 6T
  reference cell of the DICE cell's own devices and junctions (`spice/sram6t_ref.spice`, used by
  this record alone) flips at 12.8 to 22.4 fC struck from the n+ drain of its node at 1 and at
  82 to 104 fC from the p+ drain of its node at 0 (ss, tt, ff; a 14-step bisection on the
  charge's logarithm, `tools/qcrit.py`). The DICE cell, the same search on one node: no upset
  up to 10 pC from the n+ drain of X1; from the p+ drain of X2 it flips at 3.2 to 6.7 pC, where
  the ideal strike source has driven the node to +17 to +21 V, far past what a collecting
  junction or the device models describe (schematic, one cell; 16 s on three cores).
- `make sa-noise` writes `docs/sense-amp-noise.md`: the sense amplifier's input noise, an
  estimate from .noise (ngspice has no periodic noise analysis and its devices are silent in a
  transient): the latch linearised at its metastable point with SAE high, its output noise
  over the bandwidth 1/(4 tau) that its regeneration time tau = 171 ps sets: 814 uV rms,
  referred to the latch inputs (the offset's reference; the offset sigma is 7.9 mV). Drawn
  core extracted, tt; 5 s.
- `make power-breakdown` writes `docs/power-breakdown.md`: the power bench's sequence on the
  macro with a supply pin a block (`spice/power_split.spice`, for this record alone): of
  0.382 mA at tt, the sequencer draws 48 %, the column periphery 46 %, the decoder and row
  drivers 4.5 %, the 256 cells 0.7 %; and the standby current by device type from one cell at
  ff, 85 C, times 256 (DR-11): pull-downs 18.5 nA, pull-ups 12.4 nA, access devices 10.9 nA
  of 41.8 nA, 5.1 nA of which is ngspice's gmin across the junctions (36.7 nA at 1e-15 S).
  One whole-macro run, 3.9 min.
- `make plots` remakes the datasheet's plots in `docs/img/` from `signoff sim` runs that it
  starts itself, each PNG by one script under `tools/plots/`, each naming its run: the read at
  ss, 1.62 V, -40 C with its access time marked (`read_ss.png`), the strikes on the four nodes
  of the drawn core's centre cell at tt (`strike_tt.png`), the write margin search at tt,
  1.62 V (`write_margin_tt.png`), the sense amplifier offset of 30 samples (`sa_offset_tt.png`)
  and the spread map over the centre cell (`spread_tt.png`). It installs matplotlib from PyPI
  for `$PYTHON_EXE` where that lacks it.

## Use

Two commands do all the set-up and work, from a fresh clone on the chip machine:

    make demo    # builds everything, writes three words at the typical corner, reads them back, prints them
    make test    # what CI runs: builds from source, runs the tests and `signoff run`, prints signoff/pending

`make demo` took 2 min 46 s in a fresh clone (one whole-macro run of 150 ns at tt, through
`benches/records.toml`, so CI does not run it); `make test` about 94 minutes on 8 cores (below). To run `signoff run` by hand, give it `-j 4` as `make test` does: a
whole-macro run holds 3.9 GB (4.1 GB with the routed sequencer), and more than four at once overran this machine's 24 GB.
`.ci/run` checks for (and where it can installs) every tool, Magic, netgen and klayout.db
included, and the OpenROAD flow's (openroad, sta, klayout, ORFS at `$FLOW_HOME`, by default
/opt/orfs/flow), then runs `make test`; it passes with an empty HOME.

`signoff` is a tool that this project needs and does not contain (it is installed on the chip
machine). Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that all that failed is on the pending list, `signoff/pending`, which `make test` prints.

## Bench run times

The whole run on bc662ce (`.ci/run` in a fresh clone with an empty HOME, nothing else on this
machine, which runs 1.7 to 1.8 times slower than the one of the runs below): **1 h 55 min 02 s**
and 671 CPU-minutes of user and system time, 6 passed, 0 failed, SIGNOFF PASS on the four
configurations, every figure as on 12c268e; the largest process 4.27 GB. The heavy runs take
four ngspice threads each (whole macro, bitline, the model's blocks, strike_busy), idle threads
asleep (the Makefile's OMP_WAIT_POLICY), and strike_busy runs first beside lessflip, two runs at
a time; the same tree with one thread a run took 2 h 27 min 22 s and 665 CPU-minutes here
(12c268e), and CI stopped it at its limit of 120 minutes. Per bench (the sum of its runs' wall
time, each from the first to the last file time of its run folder; minutes of lessflip's
benches):

| Configuration, bench | Runs | Sum of the runs (minutes) | Longest run | When (minutes) |
|---|---|---|---|---|
| lessflip, pattern | 5 corners | 267.5 | 59.1 min | 0.0 to 94.2 |
| strike_busy, strike_busy (beside, two at a time) | 5 corners | 88.8 | 18.6 min | 0.0 to 51.5 |
| lessflip, bitline | 30 samples | 55.0 | 3.4 min | 66.0 to 88.1 |
| lessflip, model | 5 corners | 34.1 | 6.9 min | 95.4 to 109.1 |
| lessflip, spread | 5 corners | 20.6 | 4.9 min | 90.5 to 99.4 |
| lessflip, func | 1 | 15.2 | 15.2 min | 0.0 to 15.2 |
| lessflip, read (the drawn macro's extraction) | 2 | 11.1 | 5.6 min | 58.3 to 64.6 |
| lessflip, sa_offset | 30 samples | 10.2 | 0.4 min | 86.5 to 90.6 |
| macro, macro_rw (beside) | 1 | 7.0 | 7.0 min | 53.3 to 60.3 |
| lessflip, power | 1 | 5.0 | 5.0 min | 90.3 to 95.3 |
| lessflip, strike, write_margin, logic, flow, standby | 5, 30, 1, 1, 1 | 6.9 | 1.2 min | 63.9 to 106.2 |
| core, core_rw (beside) | 3 corners | 0.5 | 0.2 min | 51.6 to 51.9 |

lessflip's spec took 6561 s and its faults 257 s. This is under CI's 120 minutes by 5 minutes
on a machine of this speed, and over the budget of 60 (`ci_time` stays pending): the machine's
eight cores are full (671 CPU-minutes is at least 84 minutes on them), and pattern's five
corners, four whole-macro runs at a time, end at 94 minutes of the benches
(`docs/notes/ci-run-time.md`, attempt 7).

On the earlier machine, the whole run on a58d282 (`.ci/run` in a fresh clone with an empty HOME, nothing else on the
machine, one thread a run): **81 min 26 s** and 362.9 CPU-minutes of user and system time, 6 passed, 0 failed;
the largest process 4.27 GB. Per bench (wall of a run from the first to the last file time of
its run folder; core-minutes the sum over its runs; minutes of the benches from signoff's start):

| Configuration, bench | Runs | Longest run | Core-minutes | When (minutes) |
|---|---|---|---|---|
| lessflip, pattern | 5 corners | 41.5 min | 191.4 | 0.2 to 72.4 |
| strike_busy, strike_busy (beside) | 5 corners | 19.0 min | 83.6 | 6.2 to 52.5 |
| lessflip, bitline | 30 samples | 1.6 min | 36.8 | 44.4 to 59.5 |
| lessflip, model | 5 corners | 5.6 min | 26.7 | 66.4 to 77.1 |
| lessflip, spread | 5 corners | 2.8 min | 12.7 | 61.4 to 68.6 |
| lessflip, func | 1 | 8.8 min | 8.8 | 0.2 to 9.0 |
| lessflip, read (the drawn macro's extraction) | 2 | 4.1 min | 8.2 | 39.2 to 43.4 |
| lessflip, sa_offset | 30 samples | 0.3 min | 6.0 | 59.3 to 61.5 |
| macro, macro_rw (beside; with DRC, LVS, extraction and its fault about 7 min) | 1 | 4.8 min | 4.8 | 1.0 to 5.8 |
| lessflip, power | 1 | 4.4 min | 4.4 | 61.4 to 65.7 |
| lessflip, strike | 5 corners | 0.6 min | 2.6 | 43.3 to 44.8 |
| lessflip, write_margin | 30 samples | 0.1 min | 1.5 | 58.4 to 59.4 |
| lessflip, logic, flow, standby | 1 each | 1.0 min | 1.0 | 61.4 to 73.4 |
| core, core_rw (beside) | 3 corners | 0.2 min | 0.3 | 0.0 to 0.2 |

strike_busy took 83.6 core-minutes against 48.5 on 1a7872f: its five runs fell beside four
whole-macro runs and macro_rw; not run alone after the sizing. The floor below still holds:
pattern's five corners, four at a time, end at 72.4 minutes of the benches.

The earlier runs:

From two whole runs of `.ci/run` in a fresh clone with an empty HOME on this machine, nothing
else on it: 7783c49 (strike_busy's row still in signoff/lessflip.toml) and 1a7872f (strike_busy
in signoff/strike_busy.toml, run beside it one run at a time). Wall time of a run is from the
first to the last file time of its run folder; the core-minutes are the sum over the bench's
runs (one thread each). lessflip.toml runs four at a time: a whole-macro run holds 4.1 GB.

| Bench | Runs in the whole run | Longest run, 7783c49 | Core-minutes, 7783c49 | Longest run, 1a7872f | Core-minutes, 1a7872f |
|---|---|---|---|---|---|
| pattern | 1 a corner (1630 ns) | 39.2 min | 189.7 | 41.9 min | 205.2 |
| strike_busy | 1 a corner (a 47 ns reference read, then 900 ns) | 10.5 min | 49.5 | 10.3 min | 48.5 |
| bitline | 30 samples (56 ns, tt, 1.62 V) | 1.6 min | 36.0 | 1.7 min | 37.9 |
| model | 1 a corner | 5.7 min | 26.9 | 5.7 min | 27.7 |
| spread | 1 a corner | 2.9 min | 12.9 | 3.4 min | 14.7 |
| func | 1 (375 ns, tt) | 9.5 min | 9.5 | 10.1 min | 10.1 |
| read | 2 (ss at -40 and 85 C, 130 ns) | 3.4 min | 6.7 | 3.3 min | 6.5 |
| sa_offset | 30 samples | 0.3 min | 6.0 | 0.3 min | 6.6 |
| power | 1 (190 ns, tt) | 4.6 min | 4.6 | 4.9 min | 4.9 |
| strike | 1 a corner | 0.6 min | 2.4 | 0.5 min | 2.1 |
| write_margin | 30 samples | 0.1 min | 1.4 | 0.1 min | 1.6 |
| logic | 1 | 0.8 min | 0.8 | 0.9 min | 0.9 |
| flow, standby | 1 each | under 0.1 min | under 0.1 | under 0.1 min | under 0.1 |
| faults (dice_pullup_width, cs_while_busy) | write_margin (30 samples) and logic again, in patched copies | 150 s for both | about 2.5 | 185 s for both | about 3 |
| signoff/core.toml | DRC, LVS, extraction, its rows at three corners, its two faults | about 25 s | under 1 | about 30 s | under 1 |

One run alone on the machine (`signoff sim ... --corner tt -j 1`, after the run on 7783c49):
pattern at tt 39.0 minutes (2340.6 CPU-seconds), against 38.3 minutes in the whole run, four at
a time. The other benches were not run alone this time; from earlier runs: strike_busy at tt
477 CPU-seconds, bitline 83 CPU-seconds a sample (`docs/notes/ci-run-time.md`).

The whole of `.ci/run`: **84 min 51 s** and 376.8 CPU-minutes of user and system time on
1a7872f; 96 min 04 s and 355.0 CPU-minutes on 7783c49; 93 min 41 s and 349 CPU-minutes on
bca908a. All over the budget of 60 minutes (aim 30); `ci_time` is on the pending list. With strike_busy
beside lessflip's runs the whole run is 11 minutes shorter and 22 CPU-minutes dearer: five
heavy runs at once slowed each a little (pattern's longest 41.9 minutes against 39.2), and
pattern at fs ended at 80.1 minutes of lessflip's benches, the run's new end.

The floor. The pattern's five corners take 36 to 39 minutes each and only four whole-macro runs
fit at once, so one corner starts when another ends: on 7783c49 pattern at fs ran from 35.8 to
73.6 minutes of the benches. With the build before and the faults after, about 77 minutes of
`.ci/run` are set by the locked rows alone, whatever the rest costs. Four runs at a time do not
slow each other: pattern at tt took 39.0 minutes alone and 38.3 in the whole run. What sets a
pattern run is the routed sequencer's clock tree, whose wired nets (3.5 to 6.5 fF each) set the
step on each clock edge; three attempts at those timepoints, each measured on the power bench at
tt, were not kept (the capacitors written in ten parts, one breakpoint an input edge, damped
trapezoidal integration: the first two moved the wordline pulse by 67 and 73 ps and the read
access at ss by 147 ps; the third cut nothing).

What has been cut since bca908a, each shown by `signoff sim` before and after at one corner
(`docs/notes/ci-run-time.md`): the slice decks share one read path and bitline stops at 56 ns;
func, read (and the model's transistor read) and power simulate less (245 simulated ns a whole
run); signoff/core.toml and signoff/strike_busy.toml run beside lessflip.toml. Tried and not
kept: a stand-in for the sequencer in bitline and strike_busy (the routed sequencer's output
buffers from a table of its launch times; bitline's samples moved by up to 74 mV, strike_busy's
droop by 39 mV at ss), one reset cycle less in bitline (a sample moved 30 mV), and a shorter
reference read in strike_busy (1.3 mV for 1 % of its time).
