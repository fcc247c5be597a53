# The read on the drawn macro: 0.8 ns more than the schematic top

## What failed

Once the whole macro was drawn (`make macro`), the read bench on its extraction
(`signoff sim signoff/lessflip.toml read --corner ss`) measured 4.953 ns at ss, 1.62 V, -40 C
and 4.742 ns at 85 C, against 4.119 ns for the same bench on the schematic top with the drawn
core in place. The limit is 5 ns; the drawn macro was to read in at most 4.5 ns.

## Where the 0.8 ns went

The macro's first extraction was simulated again to 93 ns with the decoder's, the timer's and the
sequencer's inner nets saved (the flat extraction keeps the schematic's net names after LVS,
`xdec_pl3`, `xdec_xsaet_rbt`), and so was the schematic top's deck. The read of word 15 at
85 ns, ss, 1.62 V, -40 C, every time at VDD/2:

| stage | schematic top | drawn macro | more |
|---|---|---|---|
| CLK to AR0 (sequencer: clock gate, address flop, buf_2) | 1.916 ns | 2.152 ns | 0.236 |
| AR to PB3 (predecoder's NAND3) | 0.115 | 0.113 | 0 |
| PB3 to PL3 (predecoder's output inverter) | 0.131 | 0.228 | 0.097 |
| PL3 to WLB15, WLB15 to WL15 (row driver) | 0.091, 0.291 | 0.145, 0.299 | 0.062 |
| PL3 to NB, NB to RWL (replica wordline) | 0.065, 0.087 | 0.115, 0.146 | 0.109 |
| RWL to RBL (replica cell) | 0.259 | 0.324 | 0.065 |
| RBL to RBT (detector) | 0.211 | 0.278 | 0.067 |
| RBT to SAEB, SAEB to SAE (SAE gate and driver) | 0.098, 0.289 | 0.128, 0.331 | 0.072 |
| SAE to the last Q (sense amplifiers) | 0.949 | 1.066 | 0.117 |

The wordline is not on the access path: SAE is timed from the predecoded line PL by the
replica, so the access is CLK to AR, AR to PL, PL to SAE and SAE to Q. The wordline sets only
the bitline's swing at SAE. Four causes, from the loads:

- The sequencer as drawn is slower than the routed netlist with its extracted net loads:
  CLK to AR 0.236 ns more, WL_EN 0.134, PRE_N 0.118. PRE_N and WL_EN are not on the read's
  path: the predecoders' enable ENI rises 0.36 ns before the address rails do. So a shorter
  PRE_N strap into the array would not shorten the read.
- The predecoded lines are 23 to 26 fF (PL) and 14 to 18 fF (PH) of wire, not the 4 fF of the
  estimate. The predecoder's 1.68 um output inverter rises 0.1 ns later, and its slower edge
  costs each NAND and NOR that it drives another 0.05 ns.
- Each of the timer's inner nets carries 3 to 5 fF of drawn wire (NA 3.2, RWL 4.7, RBT 3.9,
  SAEB 4.7 fF, RBL 34.9 fF with its coupling), on devices of 0.42 to 2 um that the schematic
  sized with no wire. Each stage takes 0.03 to 0.07 ns more, 0.31 ns from PL to SAE.
- SAE is 233 fF of wire and 16 columns' gates, about 375 fF, under a 12 um driver: a 0.33 ns
  rise at VDD/2, and the columns' SAE buffers (N 0.84 um, switching low on the slow edge) start
  late. 0.117 ns more from SAE to Q.

The differential at SAE was larger on the drawn macro than on the schematic top: SAE rose
0.878 ns after the wordline, not 0.627 ns, and column 15's bitlines were 1187 mV apart when
SAE crossed VDD/2 (the schematic top's drawn column 14: 1012 mV). So the timer could take some
of its own 0.31 ns back without the bitline's swing at SAE falling below the schematic's.

## What-if runs on the extraction

Before any drawing, widths were scaled in the macro's first extracted netlist (each device's w, ad
and as) and the read simulated again at -40 C to 93 ns (the reads of word 0 at 65 ns, the
worst read, and word 15 at 85 ns). The access is each read's last Q at VDD/2 less CLK at E0;
the swing is column 15's bitlines at SAE.

| run | widths, from the first extraction | read at 65 ns | read at 85 ns | swing at SAE |
|---|---|---|---|---|
| e0 | as drawn | 4.953 ns | 4.881 ns | 1187 mV |
| e1 | predecoder output inverters twice | 4.788 | 4.824 | 1198 |
| e2 | e1, and the timer's NOR, replica wordline NAND, detector, SAE gate twice | 4.633 | 4.693 | 1068 |
| e3 | e1, and the SAE gate and driver twice | 4.618 | 4.624 | 1142 |
| e4 | e2 and e3, and the row driver's P 1.45 times | 4.469 | 4.446 | 1130 |
| e5 | e4, the SAE driver's P three times | 4.417 | 4.406 | 1106 |

The SAE driver's edge buys more than its own delay (e3: SAE 0.07 ns sooner at VDD/2, the
columns' SDB 0.13 ns sooner, Q 0.20 ns sooner). The replica wordline's NOR and NAND twice gave
0.05 ns together (the bigger NAND loads the NOR); they were widened last (attempts 4 and 5).

## Attempts

Each attempt is drawn (`make cells macro`, DRC and LVS clean: `signoff run signoff/macro.toml
--only drc,lvs`) and read on the whole macro's extraction (`signoff sim signoff/lessflip.toml
read --corner ss`, ss, 1.62 V, -40 C and 85 C; the worst of the three reads). Before: 4.953 ns
at -40 C, 4.742 ns at 85 C, en_margin_ns 1.232 and 1.489, the first run on the macro's extraction.

| attempt | what changed (each on top of the one before) | -40 C | 85 C | en_margin_ns (-40 / 85 C) |
|---|---|---|---|---|
| 1 | predecoder output inverters N 0.84 to 1.68, P 1.68 to 3.36, drawn as two fingers (the row keeps its height) | 4.816 ns | 4.664 ns | 1.310 / 1.507 |
| 2 | timer: detector P 1.0 to 2.0, N 0.42 to 0.84 (the same threshold); SAE gate's NMOS stack 2.0 to 4.0; SAE driver's P 12 to 24 um (its N stays 6: SAE's fall is not timed) | 4.564 | 4.386 | 1.819 / 1.996 |
| 3 | row driver's P 3.0 to 4.35 (three fingers of 1.45, the most the row holds); SAE driver's P 24 to 36 um | 4.531 | 4.366 | 2.020 / 2.113 |
| 4 | timer: replica wordline NAND's P 1.0 to 2.0 (two fingers each); SAE gate's NMOS stack 4.0 to 6.0 (four fingers each) | 4.510 | 4.370 | 2.168 / 2.217 |
| **5** | timer: the NOR's NMOS 0.84 to 1.68 (the replica wordline's NAND, now 2 um of P, and NA's wire); detector P 2.0 to 3.0, N 0.84 to 1.26 (the same threshold, into the SAE gate's 8 um) | **4.437** | **4.303** | 2.253 / 2.280 |

Runs: `build/h5/a1` to `build/h5/a5` (each `signoff sim signoff/lessflip.toml read --corner ss
--out ...`). After attempt 5 the read is 0.516 ns shorter at -40 C and 0.439 ns at 85 C: 0.063 ns
under the 4.5 ns asked, 0.437 ns over the 4.0 ns aimed at. At -40 C the three reads are
4.437, 4.427 and 4.420 ns (the first read of word 0 is the worst); the wordline rises 2.79 to
2.81 ns after CLK and SAE 0.68 to 0.70 ns after it (0.88 before, 0.63 on the schematic top).

At -40 C attempt 1 took 0.137 ns, attempt 2 0.252, attempt 3 0.033, attempt 4 0.021 and
attempt 5 0.074: the predecoder's edge, then the SAE driver's edge and the detector. Attempt 3's SAE
driver at 36 um moved SAE at VDD/2 by 0.01 ns: the SAE gate's 4 um NMOS stack then pulled
42 um of gate; attempt 4 widened that stack and bought 0.02 ns more. The replica wordline
was widened after the row driver (the row driver's P in attempt 3, the replica's NAND in 4,
its NOR in 5), so that it still rises one gate after PL as a wordline does.

## What else moved

- The bitline's swing at SAE on the drawn macro (attempt 5's extraction simulated again with
  the bitlines saved, -40 C): 1094 to 1137 mV in columns 0 and 15 at SAE's VDD/2 (1187 to 1207
  before; 958 to 1012 mV on the schematic top before, the figure strike_busy was judged on).
  The drawn timer keeps its inner wire, so SAE still rises later after the wordline on the
  macro (0.68 to 0.70 ns) than on the schematic top before (0.63 ns).
- The schematic's benches (bitline, strike_busy) see the timer without that wire, so the same
  sizes take more time out of them. `spice/decoder.spice` and `spice/wire_loads.spice` now
  carry the drawn figures of the lines whose drivers were sized here: PL and PH (23 to 26, 14
  to 18 fF, not 4), SAE (233 fF, not 213: `csae_line` 38 fF) and RBL (34.9 fF, not 28.8).
  bitline at ss, 1.62 V, -40 C, the same four mismatch samples (`signoff sim
  signoff/lessflip.toml bitline --corner ss --samples 4`): dv_mv 954 to 1053 before (the
  tree as it was, in a copy: `build/h5/bl_base_ss`), 931 to 1043 after attempt 3
  (`build/h5/bl_a3_ss`), 773 to 842 after attempt 5 (`build/h5/bl_a5_ss`); SAE 0.60 to 0.65 ns
  after the wordline before, 0.47 to 0.53 after attempt 5. The limit is 100 mV.
- strike_busy after attempt 5 (`signoff sim signoff/strike_busy.toml strike_busy --corner fs`,
  `build/h5/sb_a5_fs`): 0 errors; the least differential at SAE with a strike between the
  wordline and SAE 613 mV (744 mV before, README), the worst droop 325 mV. The first replica's
  failures came at 436 mV and less, and one and a half cells passed at 515 mV
  (`docs/notes/sense-enable-replica.md`): the room is smaller, not gone. At sf (`--corner sf`,
  `build/h5/sb_a5_sf`): 0 errors, least differential 778 mV, droop 249 mV. At ss
  (`build/h5/sb_a5_ss`): 0 errors, least differential 694 mV, droop 415 mV. tt and ff
  were not run again.
- en_margin_ns grew (1.232 to 2.253 at -40 C, 1.489 to 2.280 at 85 C): the SAE gate's PMOS was
  left at 2.0 um, so SAEB rises slower into the wider driver and SAE falls 0.47 ns later,
  1.0 ns after PRE_N falls instead of 0.45. SAE's fall is not timed; the enable window
  closes on the amplifiers' own delay after SAE rises.
- write: func at tt (`signoff sim signoff/lessflip.toml func --corner tt`): 0 errors, 0 order
  violations, on attempt 4's netlists (`build/h5/func_a4`) and on attempt 5's
  (`build/h5/func_a5`).
- The drawn core's rows (`signoff run signoff/core.toml`): pass, unchanged (no cell of the
  core was touched).
- The macro (`make cells macro`, `signoff run signoff/macro.toml --only drc,lvs,lef`): DRC,
  LVS (5783 devices) and LEF pass; the fault `tests/faults/macro_missing_sae_strap.patch`
  (re-made for its moved lines) is still caught (`--only faults`). The macro is 216.625 x
  192.300 um, 41,657 um2 (206.925 x 192.300, 39,792 um2 before): the decoder's rows are
  wider by the fingers of the wider devices (the sense enable timer's second row is now the
  widest, 25.9 um), and the sequencer, placed from the decoder's VSS bar, moves left with it.
  The decoder is 2.3 um deeper at the bottom; the channel's metal3 VDD bar under it now
  follows its bottom edge (`Y_VDD_JOIN` in `layout/draw_macro.py`).

## What is left

- The sequencer's address path is the largest part of the read that was not touched: CLK to
  AR0 2.15 to 2.18 ns at ss, -40 C on the drawn macro (CLK to the gated address clock 0.77 ns,
  its tree 0.23 ns, the flop about 0.87 ns, the buf_2 onto AR 0.3 ns), 0.236 ns more than the
  routed netlist with its extracted loads gave. ENI is ready 0.36 ns before it.
- SAE to the last Q is 0.94 ns, the sense amplifiers' own chain (SDB, SD1, the pulse NAND, EN,
  the clocked inverter, Q); its buffers were not resized here.
- The schematic's benches lost more swing at SAE than the drawn macro did (above), because
  the timer's inner wire (3 to 5 fF a net) is in the drawing only. Their decks reach the
  timer's ports, not its inner nets; carrying that wire would need the nets as ports (the
  macro's LVS netlist instantiates the timer too) or the drawn decoder in the slices.
- The wordline's estimate (`cwl_cell`, 38.4 fF a row) was left below the drawn 44.5 fF.
