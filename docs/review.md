# Review table

Each finding of the design review of the plan (DR-n), and each case of the second review of the
plan (R2-n), with the test or run that shows its fix and whether it does yet. "Shown" means that
run was made and gave the result named; "not yet" means the test does not exist or was not run.
"The whole run" is `signoff run signoff/lessflip.toml` as CI runs it, made in a fresh clone on
this machine on 2026-12-23 (README, Results): on b5da875, with the routed sequencer, in rows
DR-1, DR-6, DR-9, DR-10, R2-1 and FC-6; in the other rows the earlier whole run on d092470, with
the synthesised sequencer (the rows those figures show are met again on b5da875: README). Each figure says its netlist: the drawn core as its
extraction (read, strike, bitline, sense offset, spread), or the schematic (transistors, the
sequencer as the kit's cells extracted from their layouts). The first review of the first cut's
findings (FC-n) follows the plan's, and the review of the drawn core, the model and the flow
(DC-n) closes the table; its rows and DR-1 name the whole run on 1ddf09f (`.ci/run` in a fresh
clone on this machine, 2026-12-23, with the replica's sense enable: every row met).

| # | Finding, in short | Fix in the design | Shown by | Shown yet |
|---|---|---|---|---|
| DR-1 | SAE from a negative-edge flop is too slow for 5 ns at ss | first SAE from the kit's clock gate on the inverted clock and one `buf_8`; now timed from E0 by a replica bitline beside the decoder (`xschem/sae_timer.sch`), the sequencer giving only the read enable RDE (DC-1, `docs/notes/sense-enable-replica.md`) | read_access: the read bench at ss, -40 and 85 C, 55 % high time | shown with the drawn core in place (extracted), the routed sequencer and every column's own wiring: 4.125 ns at ss, -40 C and 3.936 ns at 85 C, 0 errors (the whole run on 1ddf09f), and 4.069 and 3.956 ns with SAE's line at 18 fF and the flow on the corrected loads (the whole run on bca908a); before the replica 4.521 and 4.358 ns without the columns' wiring (the whole run on b5da875) and 4.949 and 4.697 ns with it |
| DR-2 | the latch that holds Q kicks the bitlines at the next read | Q is held by a clocked first inverter and a keeper, enabled in a window that opens shortly after SAE and must close while SAE is still high (it did not on the first cut: FC-4); the keeper is itself clocked, off while the window is open (`docs/notes/sense-amp-keeper-fight.md`); a matching dummy on the other latch node (`xschem/sense_amp.sch`) | func and pattern count Q crossing VDD/2 between E0 and SAE (order_violations) | shown: 0 in func at tt and in pattern at every corner (the whole run) |
| DR-3 | control lines launched on one edge race and pulse an unselected WL | every analog control from a flop or clock gate and then buffers; the address rails return to zero between accesses, so the predecoder never sees the previous address (`docs/notes/old-address-wordline-pulse.md`); the predecoder enable is WL_EN and PRE_N high (`xschem/predec2to4.sch`) | order_violations in func and pattern; the logic bench (`tests/logic_tb.sv`) checks both rails low outside E0..E1, on the RTL and the synthesised netlist | shown on the synthesised netlist: 0 in func at tt and in pattern at every corner (the whole run), 3 in a four-access run before the fix; the logic bench: failures = 0 in six runs, RTL and netlist at 50, 45 and 55 % high time (`signoff sim signoff/lessflip.toml logic`, after the whole run) |
| DR-4 | a checkerboard written then read once misses decoder aliases | func writes distinct words to 0, 1, 2, 4, 8 and reads each twice (`benches/func.seq`); pattern in march order | func_typical; pattern_errors at every corner | shown: func at tt, 0 errors in 15 reads; pattern, 0 errors in 48 reads at every corner (the whole run) |
| DR-5 | a strike during the wordline pulse of the accessed word is not survived | the locked strike rows stay on a holding cell; the window is measured (`benches/strike_access.sp`, `make strike-access`, `docs/strike-access.md`) and stated in the README | the strike_access record | shown at tt and ss (`docs/strike-access.md`, schematic, one column): read window 2.25 ns at tt (onsets 0.75 to 3.0 ns after E0) and 2.5 ns at ss (1.5 to 4.0 ns), made again with the replica's SAE beside the whole run on 1ddf09f (2.25 and 2.0 ns with SAE at F0), write window 0 at both, no other word flipped; sf not run |
| DR-6 | RST_N during a write can leave WL high while precharge turns on | RST_N clears WL_EN at once through an AND gate after the clock gate; everything else resets synchronously at the next edges (`rtl/lessflip_ctrl.sv`) | func asserts RST_N inside a write (word 3) and inside a read, then reads every written word again; the Icarus reset test (`tests/reset_tb.sv`) counts every output bit unknown after two reset edges from power-up; the logic bench (`tests/logic_tb.sv`, around the model) cuts writes and reads with RST_N before and after F0 and checks the other words intact, the cut word unknown until written again, Q unchanged by a read cut before F0, WL_EN low at once and the rest at the next edge | shown: func at tt, 0 errors and 0 order violations (the whole run, routed sequencer); reset_unknowns = 0 and failures = 0 on the RTL, the synthesised and the routed netlist, inputs 0 and random, 50, 45 and 55 % high time, with 4 or 5 writes and 2 to 5 reads cut a run (the whole run, logic; the model, the logic only) |
| DR-7 | write margin and dv are worst at fs and ss, cold (the kit's fs: weak NMOS, strong PMOS); read disturb at sf, hot | watched targets at fs and ss with 30 samples, and a read-disturb figure at sf (`benches/read_disturb.sp`), as a make target (`make watched`; the record first took sf for the weak-access corner, `docs/notes/watched-corners-swapped.md`) | `docs/watched-corners.md` | shown: worst write margin 428 mV at fs and 520 mV at ss (target 300 mV), worst bitline differential 770 and 885 mV (target 200 mV, bitline with the drawn core extracted, the replica's SAE); no sample under target; read disturb at sf, 1.98 V, 85 C, schematic: low-node excursion 0.158 V at most against a flip voltage of 0.652 V at least, worst margin 504 mV, no sample flipped |
| DR-8 | separating homologous pairs alone is not enough in the layout | spacing rule over every critical pair in both states, drawn by `layout/draw_core.py`, which prints the table | the spacing table (README, The drawn core); the spread bench in both data states | shown: every critical pair 2.760 to 3.866 um, homologous 2.738 um (rule 2.7 um); spread_upsets 0 % of 209 positions over the centre cell at tt and ss (`signoff sim signoff/lessflip.toml spread --corner C` at 3d37dab, the column and row at full load; the earlier 0 % at every corner came from a judge that saw no upset, `docs/notes/spread-judge-blind.md`; ff, sf, fs not rerun; stretch row). At 1 um no position reaches both members of a pair; struck at each pair's midpoint, the lowest upsetting charge is 951 to 1131 fC at 1.5 um and 400 to 476 fC at 2.0 um (tool's rule), 84 to 200 fC with the nearest-drain bound (datasheet, section 10; reported, not gated) |
| DR-9 | CI time over budget | device bypass in the whole-macro decks, and the cuts of `docs/notes/ci-run-time.md`; every bench's time in the README | README run-time table; the whole CI time | not met: the whole `.ci/run` in a fresh clone of bc662ce took 1 h 55 min 02 s and 671 CPU-minutes on the slower machine, 5 minutes under CI's limit; `ci_time` stays pending (as RM-6) |
| DR-10 | supply current underestimated (clock pins, crowbar, overlap) | A, D, WE registers clocked through the clock gate once an access; clocked first Q inverter | supply_current | shown: 0.475 mA at tt with the routed sequencer (limit 1 mA, target 0.5 mA; the whole run), 0.382 mA with the synthesised one; by block (synthesised sequencer): sequencer 48 %, column periphery 47 %, decoder 4.5 %, array 0.7 % (`docs/power-breakdown.md`); 0.532 mA with the stock clkbuf_16 tree (`docs/notes/flow-clock-buffers.md`) |
| DR-11 | standby dominated by off PMOS pull-ups | pull-ups are pfet_01v8_hvt (`xschem/dice_cell.sch`) | standby_current (stretch) and its one-cell breakdown | shown on the schematic: 0.041 uA at ff, 85 C (stretch limit 1 uA), the whole run |
| R2-1 | the routed sequencer is never simulated with the array; PRE_N may lead the new address after the flow | the race is removed by construction: the address rails return to zero between accesses, so no skew between AR, WL_EN and PRE_N can select the previous word; every deck now simulates the routed sequencer of the kit's stock OpenROAD flow (`make flow`, `make ctrl`: its clock tree and repair buffers, each net's extracted capacitance to VSS), and the flow bench times AR, AR_N, PRE_N, DR, WDE and WDE_N against WL_EN's fall, a forwarded clock (`flow/constraint.sdc`) | order_violations of func and pattern on the routed netlist; the flow bench | shown on the routed netlist (the whole run on b5da875): func at tt, 0 errors and 0 order violations; pattern at every corner, 0 errors in 48 reads and 0 order violations, shortest wordline pulse 1.72 ns (ss); the flow bench: 0 violations, setup 0.176 ns, hold 0.176 ns; the logic bench and reset test also run on the routed netlist |
| R2-2 | no bench uses the shortest clock-high time, 45 %, the worst for writing and for bitline differential | pattern and bitline run at 45 % high time; write_margin uses a 1.25 ns wordline pulse; func and pattern print the shortest wordline pulse (`wl_pulse_ns`), to hold against that 1.25 ns; read stays at 55 % | pattern at 45 % (every corner); bitline at 45 %; write_margin with a 1.25 ns pulse | shown: pattern at 45 %, 0 errors at every corner, shortest wordline pulse 1.99 ns (ss); bitline at 45 %, tt, 1.62 V: worst 1634 mV of 30 samples; write_margin with 1.25 ns: worst 522 mV of 30 (the whole run) |
| R2-3 | CS held high could start a second access at E1 to E3 | the sequencer ignores CS until the fourth edge after E0 (busy clears at E3); the stimulus holds CS high across back-to-back accesses and changes A, D and WE at F0 | func (CS held across back-to-back accesses); the logic bench (CS held high across back-to-back accesses, every edge checked to start an access or not as planned) | shown: the logic bench, failures = 0 on RTL and netlist (`signoff sim signoff/lessflip.toml logic`), and its planted fault (CS taken while busy, `tests/faults/cs_while_busy.patch`) fails it in a patched copy (run by hand, not yet by signoff's fault check); func at tt and pattern at every corner, CS held across back-to-back accesses: 0 errors, 0 violations (the whole run) |
| FC-1 | a strike on an idle cell while another word of its column is read drains the floating bitline | the busy-column strike bench (`benches/strike_busy.sp`) and the project's row strike_busy_errors at every corner; the sense amplifier got NMOS isolation beside the PMOS one, so that the latch sees a dragged bitline as it is, and the cell's access devices L = 0.3 um, which halves what a struck idle node drains and what a dragged bitline can write into the word read (`docs/notes/busy-column-strike.md`) | strike_busy_errors at every corner | on the first cut: 4 errors at ss and 30 at sf (the word read flipped at sf), 0 at tt, ff and fs; with the fix, 0 at every corner (`signoff sim ... strike_busy --corner C`, schematic, the note's table) and 0 at every corner in the whole run, worst droop 581 mV and dv at SAE at least 1001 mV at sf |
| FC-2 | the sequencer's kit cells were simulated without drain junctions | every kit cell that the sequencer and the stimuli use is listed in `signoff/lessflip.toml` with `parasitics = "c"`, so signoff simulates it as the kit's own layout extracted; `make all` fails on an unlisted one (`docs/notes/kit-cell-junctions.md`) | read_access at ss, -40 and 85 C, before and after | shown on the schematic macro: 4.18 and 3.99 ns before, 4.37 and 4.16 ns after (`signoff sim ... read --corner ss`); with the drawn core in place: 4.613 ns at ss, -40 C and 4.507 ns at 85 C, 0 errors |
| FC-3 | the offset bench drove the sense amplifier from ideal sources | `benches/sa_offset.sp` drives the drawn sense amplifier through its own column: precharged by the drawn precharge, released, one bitline discharged by a set charge, the differential taken at SAE; the drawn amplifier's wiring made symmetric (`docs/notes/sense-amp-offset-drawn.md`) | sa_offset_sigma on the extracted core | shown: sigma 7.9 mV of 30 samples on the extracted core, mean +2.5 mV (the whole run); 8.3 mV in a `signoff sim` run before it; nominal offset on the extracted core -117 mV on the first drawing, +0.75 mV now; the schematic alone reads +14.6 mV nominal since the NMOS isolation went in, not yet explained (open, in the note) |
| FC-4 | the review table said the enable window closed long before SAE fell; it closed after | text corrected (DR-2 row); the window's delay stages shortened (`docs/notes/enable-window-closing.md`) and then sized for the drawn wiring (`docs/notes/sense-amp-q-window-wiring.md`); the read bench prints en_margin_ns (SAE's fall less the window's) for the drawn amplifier and columns 0 and 15, pattern for columns 0 and 15 at every corner | en_margin_ns of the read bench at ss, both temperatures | shown: -0.148 and -0.180 ns before (schematic), 0.488 and 0.645 ns after the first fix (schematic, `signoff sim ... read --corner ss`); with the drawn core in place 0.98 and 1.22 ns (the whole run, the drawn amplifier included), and 1.55 to 2.19 ns in pattern at every corner; signoff/core.toml holds the drawn window's close at most 1.6 ns after SAE rises |
| FC-5 | the schematic's wire loads assumed a 4 to 5 um cell | the undrawn parts take their wire loads from the drawn cell (`spice/wire_loads.spice`: 1.8 and 2.1 fF a cell on BL and BLB, 2.4 fF a cell on a wordline, 36 fF a control line), the drawn core its extraction | the wire-load comments and the reruns of read and bitline | shown: read and bitline rerun with them, read 4.613 ns and bitline 1490 mV worst of 30 (the whole run), func, pattern and power rerun with them too (0 errors, 0 violations, 0.382 mA) |
| FC-6 | CI time | device bypass in the whole-macro and busy-column decks, shorter maximum steps kept only where a row needs them (strike, offset, spread); every bench's time in the README (`docs/notes/ci-run-time.md`) | the clean-clone time in the closing note | not met: the whole `.ci/run` in a fresh clone of bc662ce took 1 h 55 min 02 s and 671 CPU-minutes on the slower machine, 5 minutes under CI's limit; `ci_time` stays pending (as RM-6) |
| FC-7 | `tools/spice_compare.py` was used by nothing | removed (signoff's LVS holds the drawn core to its schematic) | the tree | shown: the file is gone |
| FC-8 | a bench's time-out ran out on a slower machine | every bench's `minutes` at least twice its slowest measured run, the measure beside it (`signoff/lessflip.toml`); the short demo comes with the datasheet | `make demo` on a loaded machine; the README's run-time table | time-outs set; the demo is now short (`benches/demo.seq`: three words written and read back, through `benches/records.toml`): 2 min 46 s in a fresh clone with the build; func stays in CI unchanged |
| DC-1 | the drawn column's own wiring (SAE 12.2 fF, PRE_N 1.9, WDE 1.3, WDE_N 1.8, DR 3.3 fF a column) was on none of the schematic columns, the model's block A, the column slices or the SDC; with it the read at ss stood at 4.949 ns; SAE waited for F0 | every schematic column carries the drawn column's own control-line and output wiring from `signoff extract` (`spice/wire_loads.spice`, `cw_*` in `spice/column.spice`), and so do block A, the bitline, strike_busy and strike_access slices and the supply split; the SDC's SAE load left with SAE (RDE's is its own); SAE is timed from E0 by a replica bitline beside the decoder (`xschem/sae_timer.sch`: one replica cell fired by any predecoded line, gated by the sequencer's new read enable RDE), which leaves the clock's high time out of the access (`docs/notes/sense-enable-replica.md`) | read_access at ss, both temperatures, whole macro with the drawn core in place and every column's wiring; model_access_error at every corner; strike_busy_errors at every corner; the flow bench | shown: with the wiring and SAE at F0, 4.949 and 4.697 ns (`signoff sim ... read --corner ss`, before the replica); with the replica, 4.125 ns at ss, -40 C and 3.936 ns at 85 C, 0 errors, 0 order violations (the whole run on 1ddf09f): E0 to WL 2.53 ns, WL to SAE 0.65 ns, SAE to Q 0.95 ns at -40 C, against 2.50, 1.37 and 1.08 ns before; aim 4.0 ns missed by 0.13 ns; model_access_error 0.13 to 2.08 % over the corners (worst sf); strike_busy_errors 0 at every corner (8 at sf with the first replica of three cells, 4 with two, 0 with one and a half and with one); bitline_dv 845 mV worst of 30 (1307 mV with SAE at F0); supply_current 0.489 mA (0.475 before); flow bench 0 violations, setup 0.190 ns, hold 0.187 ns. The records that hang on SAE's time: the strike-exposed window (DR-5) was run again at tt and ss beside the whole run (make strike-access's runs; its record is in docs/strike-access.md where it finished); make watched (DR-7) was not made again The whole drawn macro's extraction: SAE 224.1 fF across the 16 columns, 233 fF with the strap from the timer, now `csae_line`'s figure (`signoff extract` of the array, README The whole macro). |
| DC-2 | the spread row cannot fail at its radius; its ladder was one node's charge; the tool drops a square over no drain; the spread deck lacked the strike bench's loads | the spread bench strikes each critical pair's midpoint at 1.5 and 2.0 um and searches the lowest upsetting charge, under the tool's rule and a nearest-drain bound, and prints the median collected share; the deck carries the strike bench's column and row loads; the judge that saw no upset mended (`docs/notes/spread-judge-blind.md`) | the spread bench's figures at every corner; the datasheet's spread section | shown: 0 % at every corner; collected_pct 7.7 %; the lowest upsetting charge at a pair's midpoint 800 to 1131 fC at 1.5 um and 336 to 566 fC at 2.0 um (tool's rule), 141 to 238 and 84 to 168 fC with the nearest-drain bound (the whole run on 1ddf09f); the published 65 nm dual-DICE array's 125 fC over 2 um is not in the reference held here, so it is not set beside them (the datasheet sets them beside the reference's one 1 pC event) |
| DC-3 | slips: sa_offset's BLB load, the stale 1490 mV, the SAE gate-width sum, the SDC's RST_N comment, the driver with no SPEF wire, the read plot from the synthesised sequencer | BLB takes the BLB figure (`benches/sa_offset.sp`); the datasheet's noise section points at section 4; the SAE gate sum is 5.26 um, 8.9 fF (bitline, strike_busy, strike_access: 116 and 134 fF); the SDC's comments name only the RTL's terms; the unwired driver is the busy counter's half adder's SUM, which drives no pin (README, the flow); the plots: remade by make plots after the whole run | the tree; `make plots` | shown in the tree; the plots as make plots left them after the whole run (docs/img) |
| DC-4 | CI took 87 to 89 min against 60, without three recorded attempts at its cause | three measured attempts at the routed sequencer's extra timepoints (the wiring capacitors in parts, one breakpoint an edge, damped trapezoidal integration), each on power at tt and the read at ss before and after (`docs/notes/ci-run-time.md`): none kept, each moved the figures or cut nothing | the clean-clone time and CPU-minutes | not met: the whole `.ci/run` in a fresh clone of bc662ce took 1 h 55 min 02 s and 671 CPU-minutes on the slower machine, 5 minutes under CI's limit; `ci_time` stays pending (as RM-6) |

The review of the replica's sense enable and the column wiring (RM-n) found no failing row but a
corner that no row ran: in this kit's models sf is the strong NMOS with the weak PMOS, and fs the
opposite, so the lock's sf at 1.62 V, -40 C was the easiest write corner. Its rows name the runs on
the corrected corners: `signoff sim` of single benches while the work was done (named in each row),
and the whole run of this change (README, Results) where it says so.

| # | Finding, in short | Fix in the design | Shown by | Shown yet |
|---|---|---|---|---|
| RM-1 | the lock's sf and fs were each other's: the weak-access, strong-pull-up corner at the low supply and cold ran in no row; the watched record's "write margin at sf" was the easiest write | the corrected lock copied (`signoff/lessflip.limits.toml`: fs at 1.62 V, -40 C, high R and C; sf at 1.98 V, 85 C, low R and C); the comments, notes, README and datasheet say the corners as the kit names them, and what the earlier runs' sf was; the watched record made again (`make watched`, `docs/watched-corners.md`) with write margin and differential at fs and ss, 1.62 V, -40 C, and a read-disturb figure at sf, 1.98 V, 85 C; the strike-access record's third corner is fs | every row at fs and sf; the watched record | shown at the moved corners by single runs on this change (`signoff sim signoff/lessflip.toml BENCH --corner fs,sf`): pattern 0 errors and 0 order violations in 48 reads at both (shortest wordline pulse 1.77 ns at fs, 1.98 ns at sf); strike 0 upsets at 500 fC and 1 pC, settle at most 1.9e-6 %, recovery 1.15 ns (fs) and 1.19 ns (sf); spread 0 %; sa_offset sigma 7.9 mV (fs) and 8.8 mV (sf); model_access_error 0.10 % (fs) and 0.95 % (sf); write_margin at sf, 1.62 V 628 mV worst of 30; strike_busy 0 errors at every corner; the watched record: write margin 428 mV at fs and 520 mV at ss (worst of 30, target 300 mV), bitline differential 770 and 885 mV (target 200 mV), read disturb at sf 504 mV worst margin, none flipped (`make watched`, `docs/watched-corners.md`); and the whole run on bca908a (`.ci/run` in a fresh clone): SIGNOFF PASS, 18 of 18 rows met on the corrected corners, pattern 0 errors at every corner, model_access_error 0.10 to 1.10 %, the two faults caught |
| RM-2 | the SDC's output loads missed each column's own wiring and the replica's precharge gate | every output's `set_load` as the netlists have it, with its sum beside it (`flow/constraint.sdc`: PRE_N 154.8 fF, WDE 152.6, WDE_N 192.5, DR 48.8, RDE 28, AR 16.4, WL_EN 16.7 fF); the flow run again | flow_setup_slack, flow_hold_slack | shown: setup slack 0.180 ns (slow Liberty), hold slack 0.192 ns (fast), 0 violations, 113 cells (`signoff sim signoff/lessflip.toml flow` on the flow's new run; 0.190 and 0.187 ns on the old loads) After the sequencer's pins were put on the macro's sides and its grid cut to met4 (`flow/io.tcl`, `flow/pdn.tcl`): setup 0.124 ns, hold 0.170 ns, 0 violations (`signoff sim signoff/lessflip.toml flow`). |
| RM-3 | the words beside the replica were stale or wrong: three replica cells, a "high" detector threshold, a replica bitline that "falls as a bitline read falls" | `spice/decoder.spice` and `xschem/sae_timer.sch` say one cell, the detector's threshold near mid-rail with its DC figures at the five corners (`benches/sae_detector.sp`), and a replica set to fire early, with what it lacks against a bitline; `docs/notes/sense-enable-replica.md`, "What the replica is", gives its times against the read and what rests on them; the bitline bench prints those times at every corner | the tree; `signoff sim benches/records.toml sae_detector --corner tt,ss,ff,sf,fs`; the bitline bench's reported figures | shown: thresholds 0.893 V (tt, 1.8 V), 0.884 V (fs) and 0.781 V (ss) at 1.62 V, 0.898 V (sf) and 0.987 V (ff) at 1.98 V; at fs the replica bitline crosses VDD/2 within 0.05 ns of the wordline, before the read's bitline moves, and SAE follows 0.47 ns later (`signoff sim signoff/lessflip.toml bitline --corner fs --samples 2`) |
| RM-4 | strike_busy's onsets were fixed at tt: at ss and fs no strike fell between the wordline's rise and SAE | the deck measures the read's wordline rise and SAE in an unstruck reference read at its corner, then places o1 early, o2 0.45 ns before the wordline, o3 midway to SAE, o4 0.45 ns after SAE, and the write's onset 0.45 ns before its wordline; a failed measure or onsets out of order stop the run; the onsets are printed (`benches/strike_busy.sp`, `docs/notes/busy-column-strike.md`) | strike_busy_errors at every corner, with its printed onsets | shown: 0 errors at every corner; the wordline at 1.26 (ff) to 2.69 ns (ss) and SAE at 1.62 to 3.34 ns after E0, o3 at 1.44 to 3.02 ns; worst droop 412 mV (ss), least differential at SAE 744 mV (fs), both at o2 (`signoff sim signoff/lessflip.toml strike_busy --corner C` at each corner) |
| RM-5 | the watched record was older than the replica; SAE's line counted its crossings of the columns twice | the record made again (RM-1); SAE's line is `csae_line`, 18 fF, the gaps between the columns' own SAE tracks, in place of the whole 36 fF (`spice/wire_loads.spice`, with the reason that PRE_N, WDE and WDE_N keep theirs) | the watched record; bitline and read after the change | read at ss 4.069 ns at -40 C and 3.956 ns at 85 C (4.125 and 3.936 ns before; `signoff sim signoff/lessflip.toml read --corner ss`, with the flow's new run too); bitline at fs and ss with 30 samples 770 and 885 mV worst (the watched record); bitline at tt, 1.62 V, 30 samples: 788 mV worst (845 mV with the 36 fF line), read 4.069 and 3.956 ns, both in the whole run on bca908a The read row now simulates the whole drawn macro's extraction: 4.437 ns at -40 C, 4.303 ns at 85 C after sizing for the drawn loads (`signoff sim signoff/lessflip.toml read --corner ss`; docs/notes/read-on-the-drawn-macro.md). |
| RM-6 | CI at 99 min, over its budget of 60, before the whole macro adds its checks | the drawn blocks' configuration (`signoff/core.toml`: 24 s, 0.4 GB at its largest process) and the project's busy-column strike row (`signoff/strike_busy.toml`, one run at a time, 1.6 GB) run beside signoff/lessflip.toml in `tests/run_all.sh`; the four slice decks share one read path (`spice/read_path.spice`); simulated time that no row reads cut from bitline (70 to 56 ns), func (475 to 375), read and the model's read (150 to 130) and power (195 to 190), each with `signoff sim` before and after at one corner; a stand-in for the sequencer in the slices built, compared and taken out again (282474a: bitline's samples moved by up to 74 mV, strike_busy's droop by 39 mV at ss); the whole run's parts and the floor measured (`docs/notes/ci-run-time.md`); four ngspice threads in each heavy run, idle threads asleep, and strike_busy first beside lessflip, two runs at a time (bc662ce: the same figures in every configuration) | the clean-clone time and CPU-minutes | not met: the whole `.ci/run` in a fresh clone of bc662ce took 1 h 55 min 02 s and 671 CPU-minutes on the slower machine (four ngspice threads a heavy run; 2 h 27 min 22 s with one, on 12c268e, which CI stopped at 120 minutes; 81 min 26 s on a58d282 on the faster machine), over 60 minutes and 5 minutes under CI's limit; `ci_time` stays pending (`docs/notes/ci-run-time.md`, attempt 7) |
