# The drawn sense amplifier opened its Q window late and closed it after SAE fell

Seen: the first core read/write bench held SAE high for 1 ns. On the schematic it read both
values; on the extracted core it read 0.70 V for a 0 and 0.06 V for a 1 (tt). The latch
itself had resolved the right way (SAT at 0 and at the supply); Q had not been captured.
With SAE held for the macro's 2.5 ns it read right at tt, ss and ff, but slowly.

Cause: the Q window is set by the SAE delay chain (three long-L inverters and the pulse
NAND), then ENN and EN drive the clocked inverter and keeper and their dummies. Those were
minimum gates, and the first drawn periphery (each device on its own diffusion, a 72 um
tower 18.9 um wide, a metal2 track for each net in each half of a routing channel and a
metal3 between) put 4 to 7 fF on the chain's nodes and 14 to 15 fF on EN and ENN, where the
schematic has only the devices' junctions.

Figures below are from `signoff sim signoff/core.toml core_rw` (extracted core) and the
same with `--schematic`; second read, SAE rising at 12 ns, Q from 0 to 1 into 10 fF; ss is
1.62 V at -40 C, ff 1.98 V at 85 C. EN open and close are EN's rise and fall after SAE's rise.

| Step | Netlist | SAE to Q tt / ss / ff (ns) | EN opens tt / ss / ff | EN closes tt / ss / ff | EN, ENN wiring (fF) |
|---|---|---|---|---|---|
| First cut, delay stages L = 0.7 | extracted | 1.030 / 1.676 / 0.738 | 0.625 / 1.022 / 0.446 | 2.322 / after 15 ns / 1.691 | 13.7, 15.0 |
| First cut | schematic | 0.389 / 0.596 / 0.286 | 0.233 / 0.362 / 0.167 | 0.982 / 1.467 / 0.745 | - |
| 1. Periphery redrawn in the 9.0 um column (below) | extracted | 0.788 / - / 0.561 | 0.522 / - / 0.370 | 2.110 / after 15 ns / 1.546 | 8.4, 9.5 |
| 2. Rows of a pair on one pitch grid; Q stage gate over gate; EN and ENN metal3 1.4 apart | extracted | 0.752 / - / 0.536 | 0.499 / - / 0.353 | 2.024 / after 15 ns / 1.486 | 7.8, 8.3 |
| 3. Window drivers sized against their wire (below) | extracted | 0.514 / 0.785 / 0.388 | 0.273 / 0.404 / 0.212 | 1.676 / 2.529 / 1.282 | 8.0, 8.5 |
| 3 | schematic | 0.309 / 0.453 / 0.235 | 0.153 / 0.220 / 0.118 | 0.873 / 1.264 / 0.685 | - |
| 4. Delay stages W = 0.84 (L = 0.7); tracks 0.35 from the pins | extracted | 0.495 / 0.750 / 0.376 | 0.261 / 0.381 / 0.204 | 1.352 / 2.030 / 1.064 | 7.5, 7.9 |
| 5. The chain's NAND and EN inverter next to the first two inverters (tried, undone: ENN 10 fF) | extracted | 0.512 / 0.775 / 0.388 | 0.275 / 0.402 / 0.215 | 1.372 / 2.060 / 1.083 | 8.1, 10.0 |
| 6. Delay stages L = 0.5 (W = 0.84) | extracted | 0.487 / 0.738 / 0.370 | 0.253 / 0.368 / 0.199 | 0.981 / 1.488 / 0.761 | 7.5, 7.9 |
| 7. Pins 0.65 um off the diffusion, not 0.885 (kept) | extracted | 0.480 / 0.727 / 0.365 | 0.249 / 0.362 / 0.195 | 0.964 / 1.462 / 0.749 | 7.2, 7.6 |
| 7 | schematic | 0.305 / 0.444 / 0.234 | 0.149 / 0.210 / 0.116 | 0.593 / 0.869 / 0.469 | - |
| 8. Aligned gates joined by one poly across the channel (tried, undone: more tracks, ENN 9.0 fF) | extracted | 0.497 / 0.757 / 0.375 | 0.251 / 0.366 / 0.197 | 0.972 / 1.483 / 0.752 | 6.9, 9.0 |
| 9. Track pitch 0.6 um, not 0.52 (tried, undone) | extracted | 0.485 / 0.734 / 0.368 | 0.253 / 0.367 / 0.198 | 0.980 / 1.487 / 0.761 | 7.4, 7.8 |

"-": at ss the window of steps 1 and 2 was still open when the run ended, so the figures that
rest on its closing were not printed.

Fix:
- The periphery is drawn within the 9.0 um column (precharge 3.4 um, write driver 9.3 um,
  sense amplifier 27.6 um tall; 38.9 um in all, from 72 um): rows of devices facing each
  other across a channel, as in a standard-cell row; devices in series or sharing a node on
  one diffusion, uncontacted where the node serves nothing else; rails shared between
  pairs; tracks packed left edge first, so nets whose spans do not overlap share one; a pin
  right above a pin of its own net joined by a straight metal1 vertical; one metal3 a net
  that leaves its channel. The latch: isolation and latch PMOS on one diffusion, I1 A B I2
  I2 B A I1 (each pair common centroid, the isolation fingers outermost); latch NMOS A B B A
  between dummies. The Q stage and its dummy are repeated side by side, the NMOS row
  reversed and set half a pitch over, so that each EN and ENN gate of one row sits above one
  of the other.
- Window drivers sized against their drawn wire (xschem/sense_amp.sch, reasons beside the
  devices): SAE buffer MND1 0.84 and MPD2 1.68; pulse NAND pull-downs 1.26, pull-ups 0.84;
  EN inverter 1.68 / 0.84.
- The delay stages at W = 0.84 (their own gates outweigh the 3 to 3.5 fF on SD3, SD4 and
  SD2N) and L = 0.5, so that the drawn window, stretched by its wire, still closes 0.4 ns
  before SAE falls at ss: it closes 1.46 ns after SAE rises at ss -40 C (SAE high for 2.0 ns
  leaves 1.6) and lasts 0.55 ns at ff. The schematic's window is now the shorter one: 0.35 ns
  at ff, 85 C, 0.66 ns at ss.
- core_rw prints sae_q_ns, en_open_ns, en_close_ns and en_window_ns, held in
  signoff/core.toml as rows (SAE to Q at most 0.9 ns, closing at most 1.6 ns, window at
  least 0.4 ns; opening printed).

The whole macro's read on the schematic after the change (`signoff sim signoff/lessflip.toml
read --corner ss`): 0 errors, access 4.184 ns at -40 C and 4.000 ns at 85 C (from 4.355 and
4.149), en_margin_ns 1.024 and 1.262 (from 0.488 and 0.645); at ff (`--corner ff`), with the shorter
schematic window, 0 errors, access 3.369 and 3.404 ns.

Still open: the drawn amplifier is 1.58, 1.64 and 1.56 times its own (resized) schematic
at tt, ss and ff, against a target of 1.3; against the schematic as it stood before the
resizing (first-cut rows above) it is 1.23, 1.22 and 1.28 times, and it adds 0.13 ns at ss
to the read path (0.727 against 0.596 ns), within the 0.3 ns that the 5 ns access limit
leaves. EN and ENN still carry 7.2 and 7.6 fF, SD1 5.2 fF: a channel between facing rows
costs every connection two pin offsets and a track. What would cut it further is drawing
the delay chain and the EN inverter as ordinary CMOS cells (one poly through the PMOS and
NMOS of a stage, its output in li between them), and feeding EN and ENN to the Q stage and
its dummy from the middle of their row rather than across a rail and two rows.
