# lessflip_sram datasheet

A 256-bit single-port SRAM hard macro, 16 words of 16 bits, for SKY130 (sky130A, 1.8 V
devices), built on the 12-transistor dual interlocked storage cell (DICE), so that charge
collected on any single storage node never flips a word. It is register and scratch memory for
a microcontroller that reads out detectors close to a beam. One access takes four cycles of a
200 MHz clock (50 MHz accesses); Q holds the last word read.

Each figure here names the run that made it and its netlist: **extracted** (the drawn core,
`layout/draw_core.py`, simulated as its extraction inside the schematic periphery),
**schematic** (the xschem leaf cells with wire loads from the drawn pitch; the sequencer as the
kit's standard cells simulated as their own layouts extracted) or **model** (the timed
SystemVerilog model). "The whole run" is `signoff run signoff/lessflip.toml` as CI runs it
(README, Results). Limits are the specification's; nothing here eases one.

**Status.** The whole run (`.ci/run` in a fresh clone on 2026-12-25, commit a58d282: the whole
macro drawn and signed off in `signoff/macro.toml`, the read row on its extraction, the
decoder's and timer's drivers sized for the drawn loads; the corners as the kit names them: fs at
1.62 V, -40 C and sf at 1.98 V, 85 C): every row met at every corner it names, and the five
planted faults caught (a DICE pull-up slip and a sense amplifier sizing slip that moves the
model's figure, a via left out of the core's layout, a strap left out of the macro's assembly,
CS taken while busy in the sequencer). Sections that quote an earlier run name it; the model's
table (section 13) is the run on bca908a, before the sizing (the whole run on a58d282: 0.168 to
0.777 % over the corners).

## 1. Pins

| Pin | Dir | Bits | Function |
|---|---|---|---|
| CLK | in | 1 | 200 MHz clock, high time 45 to 55 % of the period; four clocks an access |
| RST_N | in | 1 | reset of the sequencer, active low; hold it low for at least two rising edges of CLK |
| CS | in | 1 | chip select, sampled at a rising edge of CLK while the macro is idle; ignored while busy |
| WE | in | 1 | 1 = write, 0 = read; sampled with CS |
| A[3:0] | in | 4 | word address; sampled with CS |
| D[15:0] | in | 16 | write data; sampled with CS |
| Q[15:0] | out | 16 | read data, two-inverter buffers, each for 10 fF; holds between reads and through writes; unknown from power-up until the first read |
| VDD, VSS | supply | | 1.62 to 1.98 V |

## 2. An access

```
            E0        F0        E1        E2        E3        E4
 CLK     ___|‾‾‾‾‾‾‾‾‾|_________|‾‾‾‾‾‾‾‾‾|_________|‾‾‾‾‾‾‾‾‾|_________|‾‾‾‾
 CS, WE,  =X= valid =X================ ignored (busy) ==============X= next =
 A, D        (set-up and hold about E0 only; at the pin, below)
 WL       ______/‾‾‾‾‾‾‾\____________________________________________________   word line, E0 .. F0
 PRE_N    ‾‾‾‾\_/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________________ (low = precharge on)
 SAE      ___________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________________________  read only, replica .. E1
 Q        =========== old ================X===== new word, held =====================
                                          |<- t_access from E0 (read) ->|
```

- An access starts at E0, the rising edge of CLK at which CS is high while the macro is idle.
  The macro is busy from E0 to E3 and samples CS again at E4, so CS may be held high for
  back-to-back accesses, one every four clocks.
- A write: D is registered at E0; the word line is up from E0 to F0 with the write drivers on;
  the word holds the new data from F0. Q does not move.
- A read: the word line is up from E0 to F0; the sense amplifier fires (SAE) when a replica
  bitline beside the decoder, opened with the word line and pulled by one replica cell, has
  fallen past its detector's threshold, that is once the read has swung a bitline about 0.8 V,
  before or after F0; SAE falls at E1. The first Q inverter opens a short window after SAE,
  and Q takes the word; Q holds until the next read changes it. The access does not depend on
  the clock's high time.
- RST_N low drops the word line at once and clears the rest at the following edges. A write
  cut by reset leaves that word unknown (written again before it is read); a read cut by reset
  after E0 may leave Q unknown (the model makes it unknown: the read enable holds to E1, so
  SAE may still fire on bitlines with no differential); no other word is touched.
- Inputs are registered at E0 through the kit's flops, which the sequencer's clock tree reaches
  well after the CLK pin (section 8). At the CLK pin, CS, WE, A, D and RST_N must be settled
  1.858 ns before the rising edge and held 1.442 ns after it at the kit's slow corner (ss,
  1.60 V, -40 C), and settled 2.595 ns before and held 0.705 ns after at the fast (ff, 1.95 V,
  -40 C): at both, stable from 2.595 ns before the edge to 1.442 ns after it. This is the
  sequencer's input budget moved to the pin by the registers' mean clock arrival, at the 5 ns
  period, as the Liberty stand-ins (`flow/wrapper/lessflip_sram_macro_slow.lib`, `_fast.lib`)
  carry it; the macro's wiring from its pins to the sequencer's is not counted in it. With the
  inputs timed at the pin in this window, every input path of the routed sequencer is met at
  both corners (OpenSTA with its SPEF and the flow bench's settings, by hand on `make flow` of
  1d3475f: worst hold slack 0.305 ns at slow and 0.264 ns at fast, setup 0.578 and 2.171 ns).
  An input that changes 0.3 ns after the pin's edge is outside the window at both corners: one
  launched by a flop on the same rising edge holds only where that flop's clock comes late
  enough, or its path is delayed enough, to meet the hold above.

## 3. Operating conditions and corners

| | Min | Typ | Max |
|---|---|---|---|
| Supply VDD | 1.62 V | 1.8 V | 1.98 V |
| Temperature | -40 C | 27 C | 85 C |
| Clock | | 200 MHz | |
| Clock high time | 45 % | | 55 % |
| Load on each Q | | 10 fF | |

The rows are held at five corners: tt (1.8 V, 27 C); ss at 1.62 V, -40 C (speed and
headroom; the read also at 85 C); ff at 1.98 V, 85 C (leakage, hold); fs at 1.62 V, -40 C
(weak access against strong pull-ups: writing, and recovery of a struck low node); sf at
1.98 V, 85 C (strong access against weak pull-ups: read disturb). In the kit's models sf is
the strong NMOS with the weak PMOS and fs the opposite (single devices, W/L 1/0.15 um, 1.8 V,
27 C: nfet 514, 476, 438 uA and pfet 159, 183, 207 uA at sf, tt, fs); ss and fs run with the
high resistance and capacitance, ff and sf with the low. Before the locked corners were
corrected, the project ran sf at 1.62 V, -40 C and fs at 1.98 V, 85 C, the other way round;
figures from those runs say so where they are kept. Mismatch rows run 30 fixed-seed samples
at tt; the watched record runs them at fs and ss too (section 4).

## 4. Figures

From the whole run unless named. Margin is the figure's distance to its limit.

| Row | Limit | Figure | Margin | Corner | Netlist |
|---|---|---|---|---|---|
| Read access, clock edge to the last Q at VDD/2, 55 % high time | at most 5 ns | 4.069 ns (3.956 ns at 85 C) | 0.931 ns | ss, 1.62 V, -40 C (and 85 C) | whole macro, drawn core extracted in place |
| Checkerboard and inverse across all 16 words (march, 45 % high time): bit errors | 0 | 0 in 48 reads | - | every corner | whole macro, schematic |
| Words written and read back from reset (func): bit errors | 0 | 0 in 15 reads | - | tt | whole macro, schematic |
| 500 fC on each storage node, both states: words upset | 0 | 0 (0 at 1 pC too) | - | every corner | drawn core, extracted |
| 500 fC: worst node off its rail 10 ns after the strike | at most 10 % | 1.9e-6 % | 10 % | worst at sf | drawn core, extracted |
| Bitline differential at SAE, worst of 30 mismatch samples | at least 100 mV | 788 mV | 688 mV | tt, 1.62 V | drawn core extracted in its column |
| Write margin, worst of 30 mismatch samples | at least 200 mV | 533 mV | 333 mV | tt, 1.62 V | one cell, schematic |
| Sense amplifier input offset sigma, 30 samples | at most 15 mV | 7.9 mV | 7.1 mV | tt | drawn sense amplifier, extracted |
| Supply current, write and read alternating at 50 MHz | at most 1 mA | 0.490 mA | 0.510 mA | tt, 1.8 V | whole macro, schematic |
| Standby current of the array (stretch) | at most 1 uA | 0.042 uA | 0.958 uA | ff, 85 C | one cell x 256, schematic |
| 200 fC spread over 1 um across the centre cell (stretch) | at most 10 % | 0 % of 209 positions | 10 % | every corner (the whole run; an earlier whole run's 0 % was never judged: section 10) | drawn core, extracted; its column and row at full load |
| Timed model against the transistor read | at most 15 % | 1.10 % worst (0.10 to 1.10 %) | 13.9 % | worst at tt | model; transistors as the read |
| Sequencer's self-checking bench: failed checks | 0 | 0 | - | no corner (Icarus) | model, sequencer as RTL, synthesised and routed |
| Reset test: outputs unknown after reset | 0 | 0 | - | no corner (Icarus) | RTL, synthesised and routed |
| Flow: routing and DRC violations | 0 | 0 | - | the flow's | routed sequencer |
| Flow: worst setup slack, 5 % derate | at least 0 ns | 0.180 ns | 0.180 ns | slow Liberty | routed sequencer with its SPEF |
| Flow: worst hold slack, 5 % derate | at least 0 ns | 0.192 ns | 0.192 ns | fast Liberty | the same |
| Own row: a strike on an idle cell of the column being read or written | 0 | 0 | - | every corner | sequencer, decoder, one column, schematic |
| Own rows: order violations of wordline, precharge, write enable and Q | 0 | 0 | - | func tt, pattern every corner | whole macro, schematic |

Also printed by the benches (the whole run): shortest wordline pulse 1.70 ns (pattern, ss; the
write margin's 1.25 ns stays under it); the Q window closes 2.60 ns before SAE falls (read, ss,
-40 C); strike recovery 1.04 to 1.40 ns; the read at ss, -40 C takes 2.49 ns from E0 to the
wordline, 0.62 ns to SAE and 0.96 ns to the last Q. At fs and ss, 1.62 V, -40 C, the worst write
margin of 30 samples is 428 and 520 mV (schematic) and the worst bitline differential 770 and
885 mV (drawn core extracted, the replica's SAE); at sf, 1.98 V, 85 C, a read lifts the cell's
two low nodes on one bitline to 0.158 V at most against a flip voltage of 0.652 V at least,
worst margin 504 mV of 30 samples, none flipped (schematic, one column; `make watched`,
`docs/watched-corners.md`).

## 5. The curves

Each plot is made by one script under `tools/plots/` from the outputs of a `signoff sim` run
that `make plots` starts itself, and names its run in its title and caption (`make plots`, about
7 minutes). They were made again on this design before the whole run on bca908a (the routed
sequencer on the SDC's corrected loads, the replica's sense enable, every column's wiring, SAE's
line at 18 fF): the read shows an access of 4.069 ns at ss, -40 C, as the whole run reads it,
with SAE rising before the clock falls; the other four plots came out as before.

![A read at ss, -40 C, 55 % high time, with the access time marked](img/read_ss.png)

A read of word 15 after a read of word 0 at ss, 1.62 V, -40 C and 55 % high time: the whole macro
with the drawn core in place (extracted), the record deck `benches/read_waves.sp` (the read
bench's netlist with column 14's bitlines saved). E0 to the last Q crossing of VDD/2.

![A strike on each node and its recovery](img/strike_tt.png)

500 fC on each storage node of the drawn core's centre cell, both data states, tt (extracted;
`benches/strike.sp`): every node back within 10 % of its rail in 0.56 to 1.15 ns. The struck
node overshoots to -1.1 V and +3.9 V: the ideal strike source (section 10).

![The write margin search](img/write_margin_tt.png)

The write margin search of the nominal cell at tt, 1.62 V (schematic; `benches/write_margin_steps.sp`,
the write margin deck with one line printed a trial): the low bitline's level against written or
not, converging on the margin.

![Sense amplifier offset, 30 samples](img/sa_offset_tt.png)

The drawn sense amplifier's input offset over 30 fixed-seed mismatch samples at tt (extracted;
`benches/sa_offset.sp`): mean +2.50 mV, sigma 7.90 mV.

![Spread strikes over the centre cell](img/spread_tt.png)

200 fC spread over a 1 um radius at each position of the 0.5 um grid over the drawn tile's
centre cell, both data states, tt (`signoff sim signoff/lessflip.toml spread --corner tt` at
3d37dab; extracted, the column and row at full load; `benches/spread.py`): no position upsets;
the map shows which positions reach a single node's drains and were counted on the single-node
rows, and which were simulated. No position at 1 um reaches both members of a critical pair:
the strikes that do are in section 10.

## 6. The cell, and what changed from the published 65 nm cell

The cell is the DICE of "A Radiation Hardened Static RAM for High-Energy Physics Experiments"
(MIEL 2014), section III: four storage nodes X1..X4, X1/X3 and X2/X4 homologous; node Xi has a
pull-up gated by X(i-1) and a pull-down gated by X(i+1); X1 and X3 reach BL, X2 and X4 reach BLB
through access devices on the word line. Stored 1 is X1 = X3 = VDD.

| | Published cell (65 nm) | lessflip_sram (SKY130) | Why |
|---|---|---|---|
| Supply | 1.0 V | 1.62 to 1.98 V | the kit's 1.8 V devices |
| Devices | all W = 200 nm, L = 60 nm | pull-up PMOS 0.42 / 0.15 um, hvt (`pfet_01v8_hvt`); pull-down NMOS 0.84 / 0.15 um; access NMOS 0.42 / 0.30 um | pull-down over access about 4 in strength (read disturb at sf hot); the pull-ups hvt and minimum width, so an access device overpowers one in a write (fs cold) and standby stays low (design review DR-11); the access devices at L = 0.3 um, so that a struck idle node below ground drains half as much from a floating bitline (the busy-column case, section 10) |
| Cell | 2.2 x 3.3 um | 9.000 x 5.425 um | the critical-pair spacing of section 7 (at least 2.7 um edge to edge) and the guard rings |
| Guard rings | none (named as the cure for latch-up in its section VI) | a p+ ring round the NMOS and an n+ ring round the PMOS of every cell, shared by mirrored rows | latch-up, and a collecting junction's charge kept off the other type |
| Homologous nodes | adjacent | 2.738 um apart | section 7 |
| Array | 256 x 256, two-level column decode | 16 x 16, one word a row, no column decode | the specification |
| Sense amplifier | differential, buffered by two inverters | a clocked latch with PMOS and NMOS isolation, and a clocked first Q inverter with a keeper, then the Q driver | Q holds between reads without the latch (design review DR-2); the NMOS isolation lets the latch see a dragged bitline as it is (section 10) |

## 7. Spacing in the drawn cell

Edge to edge between drain junctions, from the drawn geometry (`layout/draw_core.py` prints
the table at each `make layout`; extracted layout). Xn is every n+ junction on node X, Pi the p+
drain of pull-up i (on node Xi). A critical pair is one whose two strikes together push both
homologous nodes of one data state over (design review DR-8): with X1 = X3 = 1, charge that
lowers X1 and X3, raises X2 and X4, or raises X2 while lowering X3 (and X4 with X1). The rule
is 2.7 um for every critical pair in both states.

| Pair | Data state | Edge to edge, um |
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

The pull-ups are drawn P1 P2 P3 P4 over the pull-downs N4 N1 N2 N3 (`layout/draw_core.py`), so
each Pi faces N(i-1) across the well edge, never a pull-down that makes a critical pair with it
(P2 with X3n, P4 with X1n, P1 with X2n, P3 with X4n). The published cell has its homologous nodes side by side in 2.2 x 3.3 um; its section VI names the
cure drawn here, physical separation, and the interleaving of two words that a later release
can add.

![The drawn core](core_layout.png)

The drawn core (`make layout-png`, from `build/layout/core.gds`): the 3 x 3 tile of DICE cells
above, the middle column's precharge, write driver and sense amplifier below; 27.77 x 57.18 um.
DRC clean in the kit's KLayout deck and in Magic's full rules, LVS clean against
`spice/core.spice` (`signoff run signoff/core.toml`).

## 8. The sequencer and its flow

The sequencer, `rtl/lessflip_ctrl.sv`, is synthesised and placed and routed by the kit's stock
OpenROAD flow (sky130hd, `make flow`, `flow/`), with a 200 MHz clock at 45 % high time, the slow
(ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty, and the constraints its outputs need:
WL_EN is a forwarded clock, and the address rails, PRE_N, DR, WDE, WDE_N and the read enable
RDE must reach their pins 1.0 ns before WL_EN falls; the inputs CS, WE, A, D and RST_N must
settle within 2.0 ns of the clock's mean arrival at the registers and may change 0.3 ns after
it (`flow/constraint.sdc`). That arrival, the mean over the 29 registers, is 1.142 ns after the
CLK pin at the slow Liberty and 0.405 ns after it at the fast (signoff's `mean_clock_arrival`
in OpenSTA on the routed netlist with its SPEF, `make flow` of 1d3475f), so the 2.0 ns and
0.3 ns count from there, not from the pin; section 2 gives the window at the pin. 113 kit cells
on 55.3 x 55.3 um.

![The routed sequencer](ctrl_layout.png)

| Figure (the whole run) | Limit | Value |
|---|---|---|
| routing and DRC violations | 0 | 0 (detailed-route DRC 0, antenna nets 0) |
| worst setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.1244 ns (slow: DR[8] against its budget) |
| worst hold slack, the same | at least 0 ns | 0.1704 ns (fast: the busy counter into an address flop) |
| logic bench: failed checks | 0 | 0 |
| reset test: outputs unknown after reset | 0 | 0 |

The sense enable is no longer the sequencer's: it gives a read enable, RDE, from one flop,
and the sense enable timer beside the decoder (`xschem/sae_timer.sch`) fires SAE from a
replica bitline (`docs/notes/sense-enable-replica.md`); the clock gate on the inverted clock
that made SAE at F0, and its clock inverter, are gone.

Every whole-macro bench simulates the routed netlist as SPICE of the kit's cells (each cell its
own layout extracted), with its clock tree and each net's extracted capacitance. The logic bench
(`benches/logic.py`) runs the self-checking Icarus bench around the model (3308 accesses a run at
50, 45 and 55 % high time: directed, back-to-back with CS held, reset inside reads and writes,
and random) and the reset test, on the RTL, the synthesised and the routed netlist.

## 9. What the technique buys

The same strike on a 6T cell of the same devices and junctions (`spice/sram6t_ref.spice`: the
DICE cell's pull-up, pull-down and access devices and drain areas, each node driving two gates
as a DICE node does), one cell on the schematic, the least charge that upsets it by a 14-step
bisection on the logarithm of the charge (`make critical-charge`, `docs/critical-charge.md`;
run `signoff sim benches/records.toml qcrit --corner tt,ss,ff`):

| Corner | 6T, n+ on the node at 1 | 6T, p+ on the node at 0 | DICE, n+ on X1 | DICE, p+ on X2 |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 16.7 fC | 91.7 fC | no upset up to 10 pC | 4.98 pC |
| ss, 1.62 V, -40 C | 12.8 fC | 81.6 fC | no upset up to 10 pC | 6.69 pC |
| ff, 1.98 V, 85 C | 22.4 fC | 104 fC | no upset up to 10 pC | 3.20 pC |

So the 6T cell flips at 13 to 22 fC, 4 % of the 500 fC that the DICE takes at every corner with
its word intact. The DICE's p+ figure is where the strike source's model fails, not a critical
charge: the ideal current source drives the struck node to +16.6 to +20.7 V before the cell
flips, far past where a real junction would stop collecting and past what the device models
describe; the n+ strike drives its node to -7.5 V at 10 pC and the cell holds.

## 10. Strikes: the exposed window, the busy column, the source's excursion

**A holding cell (the locked rows).** 500 fC on each of the four storage nodes of the drawn
core's centre cell in turn, both data states, at every corner: no upset, every node back within
10 % of its rail 1.04 to 1.45 ns after the onset (the published cell: 2.5 ns at 1 pC), and no
upset at 1 pC either (the whole run, strike; extracted).

**Spread strikes and the critical pairs (design review DR-8).** A strike's charge is shared
over the 0.5 um squares whose centres lie within its radius, each square's share going to the
drains it overlaps, split by overlap area (`tools/spread.py`). The tool's rule loses the share
of a square over no drain, as the published 65 nm cell's simulation lets charge generated
where there is no junction recombine ("A Radiation Hardened Static RAM for High-Energy Physics
Experiments", section V.B). The bound gives that share to the drain nearest the square's
centre: nothing is lost, and no drain collects less. Only the storage nodes' drains collect in
either: wells, well and substrate taps, the guard rings and the access devices' bitline-side
junctions are not modelled as collectors (they would take charge off the storage drains), nor
is the collection's time spread by distance (every drain gets the strike rows' 10 ps / 200 ps
pulse). Neither is a model of collection: the tool's rule gives the drains only the charge
that falls on them, the bound all of it.

At the locked row's 1 um no strike point reaches both members of a critical pair (section 7:
at least 2.76 um apart; the struck squares reach 1.35 um), so that row cannot show a pair's
weakness, and the drains collect a median 7.7 % of its 200 fC. Struck midway between the
closest junctions of each critical pair in the centre cell, in the data state in which the
pair is critical, the lowest total charge that upsets the word, on quarter-octave steps (a
factor 1.19; the figure is the lowest step that upsets, the step below held) from 25 fC to
12.8 pC (`signoff sim signoff/lessflip.toml spread --corner tt` and `--corner ss` at 3d37dab;
extracted core, its column and row at full load; reported, not gated):

| Radius | tt, tool's rule | tt, bound | ss, tool's rule | ss, bound |
|---|---|---|---|---|
| 1.5 um | 1131 fC (X1n/X3n) | 200 fC (X2n/X4n) | 951 fC (X1n/X3n) | 168 fC (X1n/X3n) |
| 2.0 um | 476 fC (X1n/X3n) | 141 fC (P1/X2n) | 400 fC (X1n/X3n) | 84 fC (X1n/X3n) |

At 1.5 um the tool's rule puts charge on both members of only 4 of the 8 pairs (the four
3.866 um apart are out of reach); at 2.0 um, and under the bound, on all 8. The search finds
the lowest over the pairs: each pair after the first is tried once, at the step below the
lowest found so far, and bisected only if it upsets there, so the other pairs' own thresholds
are not sought. The closest pairs, X1n/X3n and X2n/X4n (2.760 um), are the weakest:
each member gets 3.4 % of the charge at 1.5 um and 6.1 % at 2.0 um by the tool's rule, 20.7 %
and 24.5 % by the bound, while the pure pair, charge on its two members alone, upsets between
20 and 30 fC a node (tt). The midpoint falls on the n+ drain of the node between them (X2n for
X1n/X3n, X1n for X2n/X4n), which collects most and, being low, is only pushed further down,
keeping X3's pull-up on and X1's pull-down off (for X1n/X3n). These figures are
at the midpoints only, not the worst strike point near a pair. The whole run on bca908a gives
the same tt and ss figures, and at the other corners (in the table's order) ff 1131, 200, 566
and 168 fC; fs (1.62 V, -40 C) 1131, 238, 476 and 119 fC; sf (1.98 V, 85 C) 951, 200, 476 and
168 fC.

Set beside the published 65 nm DICE (the same paper, sections V.B and V.C): there a single
event of 1 pC, shared over a 5 x 5 array of 0.55 um squares (a radius of about 1.35 um) at
one position in the cell, with the same loss of charge over no junction, left the cell intact,
recovering in about 2.5 ns; the paper searches no threshold and gives no other charge, and
does not say how near a critical pair its position was. Here, at 1.5 um and by the same kind
of rule, the lowest charge that upsets a word at a critical pair's midpoint is 951 fC (ss) to
1131 fC (tt), the paper's 1 pC within a step or two; at 2.0 um it is 400 to 476 fC, and with
the bound 84 to 200 fC at either radius.

The earlier "no upset up to 12.8 pC" of this bench's ladder (README) was a single node's result: its
positions, the two most exposed in each state at 1 um, reach one member of a pair at most, so
the charge was one node's (with what fell on nodes that are not critical with it); it also
came from a judge that saw no upset at all (`docs/notes/spread-judge-blind.md`). With the judge
working it stands at tt and ss, as that: no upset up to 12.8 pC at those positions.

**The accessed word (design review DR-5).** A strike on a node of the word being read, while
its word line is up, is not one that the DICE survives: the access devices tie the struck node
to a bitline and its homologue follows. Measured by onset on a 0.25 ns grid from E0 to E1
(`make strike-access`, `docs/strike-access.md`; schematic, one column): the read is exposed to
strikes 0.75 to 3.0 ns after E0 at tt (2.25 ns of onsets) and 1.5 to 4.0 ns at ss (2.5 ns; made again with the replica's SAE),
from shortly before the word line rises until just before it falls; a strike during a write
failed at no onset, and no other word flipped. An accessed word is thus exposed for about
2.25 ns of each 20 ns read, 11 %, and never while it is held. The record's third corner, fs at
1.62 V, -40 C (the weak access devices), was not run.

**The busy column (FC-1).** A strike on an idle cell of the column being read, whose bitlines
float: the struck high node is driven below ground, turns its access device on and drains a
bitline. The project's own row strike_busy_errors strikes each node of an idle cell with 500
fC at onsets from E0 to SAE while another word of its column is read, and while another is
written, both states: 0 bits read wrong and 0 stored bits flipped at every corner (the whole
run; schematic, one column; the onsets placed from each corner's own wordline rise and SAE,
one between them): the worst droop of the read's high bitline at SAE is 412 mV (ss), and at
least 744 mV of the right sign are left at SAE (fs). On the first cut this case gave 4 wrong
reads at ss and 30 at sf (then 1.62 V, -40 C); NMOS isolation in the sense amplifier and access
devices at L = 0.3 um removed them (`docs/notes/busy-column-strike.md`).

**The strike source's node excursion.** Every strike bench drives its double-exponential
current into the node whatever the node's voltage, as the specification defines the strike. A
real collecting junction stops collecting as its node passes the rail by a diode drop; the
ideal source does not: at 500 fC a struck high node goes to about -1.1 to -1.3 V and a struck
low node to about +3.9 V (the strike plot above; -1.19 to -1.33 V in the busy-column bench), and
at 10 pC to -7.5 V and +17 to +21 V (the critical-charge record). The figures above are
therefore pessimistic on the droop a struck node causes, by an amount not yet known.

## 11. Supply current and standby

**Supply current**, write and read alternating at 50 MHz, tt, 1.8 V (the row supply_current,
limit 1 mA): 0.475 mA (the whole run, power; the routed sequencer). By block (`make power-breakdown`, `docs/power-breakdown.md`: the
power bench's sequence on a copy of the top level with a supply for each block; schematic;
run with the synthesised sequencer, before the routed one: 0.3825 mA in all. Only the
sequencer changed since, so the 0.093 mA more of the whole run is the routed sequencer's, its
clock tree and wiring; the record was not run again on it):

| Block | uA | % |
|---|---|---|
| sequencer (kit cells) | 184.9 | 48.3 |
| column periphery (precharge, write driver, sense amplifier, Q) | 177.7 | 46.5 |
| decoder and row drivers | 17.1 | 4.5 |
| array (256 DICE cells) | 2.8 | 0.7 |
| whole macro | 382.5 | 100 |

The sequencer's clock pins and the sixteen columns' bitline swings and sense amplifiers draw
nearly all of it; the cells themselves draw under 1 %.

**Standby current** of the array, ff, 85 C (stretch row, limit 1 uA): 0.042 uA (the whole
run, standby; 256 times one cell's transient, schematic). By device type (`docs/power-breakdown.md`,
`signoff sim benches/records.toml standby_split --corner ff`): pull-downs 18.5 nA, pull-ups 12.4
nA (hvt), access devices 10.9 nA, of 41.8 nA; 5.1 nA of it is ngspice's gmin across the
junctions (36.7 nA with gmin at 1e-15 S).

## 12. Sense amplifier input noise

An estimate from `.noise`, not a measurement of the clocked circuit: ngspice has no periodic
noise analysis and its devices make no noise in a transient. The drawn sense amplifier
(extracted) is linearised at its metastable point (SAE high, both bitlines at the supply, SAT =
SAC = 0.716 V); its regeneration time constant is 171 ps (the transient and the `.noise` pole
agree), and its output noise integrated over the noise bandwidth 1/(4 tau) = 1.47 GHz and
referred to its inputs gives **0.81 mV rms** (`make sa-noise`, `docs/sense-amp-noise.md`, tt).
Beside the offset's 7.9 mV sigma and the hundreds of millivolts at SAE (bitline_dv, section 4),
it does not matter to a read. Not included: the bitlines' and the precharge's noise
sampled before SAE.

## 13. The timed model

`model/lessflip_sram_model.sv` has the macro's ports and runs the sequencer that ships on the
kit's functional cell models; the array, decoder and columns are behaviour. A read's access is

    t_access = T_E0_SAE + max(T_SAE_DEC, T_SAE_EN) + T_Q_RISE (or T_Q_FALL)

T_E0_SAE being the clock's rise at the pin (E0) to SAE at the sense amplifiers (the sequencer's
WL_EN and address path, the predecoder, the replica bitline and the SAE driver), T_SAE_DEC SAE
to the latch decision, T_SAE_EN SAE to the opening of the Q window, and T_Q the window to Q at
10 fF. The bench `model` (`benches/model.py`) takes them at each corner from two block runs:
the sequencer with the decoder, its sense enable timer and every column's periphery and wiring
as loads (T_E0_SAE, the pin delays), and the drawn column in its array with the decoder's own
timer (the rest); it runs the model
in Icarus on the read bench's sequence and compares it with the whole macro's read on
transistors (the drawn core in place, 55 % high time).

From the whole run (model against transistors, in ns; the transistors' figure is the whole
macro with the drawn core extracted):

| Corner | t_high | T_E0_SAE | T_SAE_DEC | T_SAE_EN | T_Q_RISE | T_Q_FALL | model | transistors | error (limit 15 %) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 2.775 | 1.977 | 0.098 | 0.371 | 0.247 | 0.233 | 2.595 | 2.567 | 1.10 % |
| ss, 1.62 V, -40 C | 2.798 | 3.119 | 0.149 | 0.617 | 0.361 | 0.370 | 4.106 | 4.069 | 0.90 % |
| ff, 1.98 V, 85 C | 2.775 | 1.511 | 0.063 | 0.291 | 0.187 | 0.155 | 1.990 | 1.970 | 1.03 % |
| sf, 1.98 V, 85 C | 2.771 | 1.736 | 0.060 | 0.322 | 0.197 | 0.191 | 2.255 | 2.277 | 0.95 % |
| fs, 1.62 V, -40 C | 2.775 | 2.442 | 0.140 | 0.485 | 0.313 | 0.266 | 3.240 | 3.237 | 0.10 % |

With SAE from the replica the latch nodes are no longer VDD/2 apart when SAE rises (T_SAE_DEC
60 to 150 ps), and the Q window (T_SAE_EN) still sets the access. The read budget at ss: 3.12 ns
from E0 to SAE, 0.62 ns to the window, 0.36 ns to Q; the clock's high time is no longer in it.

## 14. Stability and start-up

No row applies. The macro has no feedback amplifier: the sense amplifier is a clocked
regenerative latch, reset (precharged and equalised through its isolation) before every read,
and no loop in it is ever closed in a linear region for longer than its decision. It has no
self-biased block: no bias network, reference or current source; every node is driven to a
rail by logic or by the cell. Power-up into a known state is what reset does, and the
whole-macro benches (func, pattern) start from reset with unknown cells and registers.

## 15. The hard macro

`make macro` draws the macro that a user places, `lessflip_sram_macro` (README, The whole macro,
has its blocks, its pins and its drawn loads), and writes its GDS and its LEF abstract.

| Figure | Value | Made by |
|---|---|---|
| size | 216.625 x 192.300 um, 41,657 um2 | `make macro`; signoff's area figure (`signoff/macro.toml`) |
| area a bit | 162.7 um2 (the DICE cell alone 48.8 um2) | the same; OpenRAM's published SKY130 1 kB macro on the kit's 6T cell: about 23 um2 a bit |
| pins | CLK, RST_N, CS, WE, A0 to A3, D0 to D15, Q0 to Q15 on metal2 at the bottom edge; VDD, VSS as twelve met4 straps over the whole height | the LEF (`layout/write_lef.py`) |
| DRC | 0 in the kit's KLayout deck, 0 in Magic's full rules | `signoff run signoff/macro.toml` |
| LVS | match, 5408 devices and 2218 nets, against `spice/lessflip_sram_macro.spice` | the same |
| reset, three writes and reads at tt | 0 wrong bits, 0 order violations | the same, on the macro's extraction (`benches/macro_rw.sp`) |
| read access, ss, 1.62 V | 4.437 ns at -40 C, 4.303 ns at 85 C (limit 5 ns; the project keeps 4.5) | the read bench on the macro's extraction (README, The whole macro) |
| in a wrapper through the stock flow | placed, routed, 0 DRC violations, VDD and VSS joined to the grid; its hold timing not closed (0.75 ns short at slow) | `make wrapper` (`docs/notes/wrapper-flow.md`) |

The macro's signal pins are on metal2 and its wiring stays on metal3 and below under a
whole-area obstruction from li1 to met4; a wrapper's power grid lands its met5 on the met4
straps. The Liberty views that the wrapper's flow reads are stand-ins written by hand (CLK to
Q from the read row, the input window from the sequencer's timing budget; no pin capacitance,
no power): no characterisation of the macro has been run.
