# The drawn sense amplifier had a systematic offset of -117 mV

Seen: the sense-offset bench (`benches/sa_offset.sp`, `signoff sim signoff/lessflip.toml
sa_offset --corner tt --samples 0`) gave offset_mv = -117 mV on the extracted core against
-0.5 mV on the schematic. The schematic is symmetric; the drawing was not.

Cause: the latch's wiring. In the extracted core SAE coupled 2.39 fF to SAT but 1.07 fF to
SAC, SAT carried 11.77 fF against SAC's 10.94, BL1 1.20 fF to SAE against BLB1's 0.52. The
channel router packs tracks left edge first and places each net's metal3 at the median of
its pins, so whichever of SAT and SAC came first got the track and the vertical next to SAE.
When SAE rises, the larger coupling kicks SAT up more than SAC, which biases the latch before
the bitline differential can. SDB (SAE inverted) falls at the same moment and kicks the other
way, so a vertical of SDB beside SAC does the same harm as one of SAE beside SAT.

Attempts (`signoff sim signoff/lessflip.toml sa_offset --corner tt --samples 0`, extracted
core; couplings read from the run's extracted netlist, subcircuit core):

| Step | offset_mv | SAT / SAC total (fF) | SAE to SAT / SAC (fF) | SDB to SAT / SAC (fF) |
|---|---|---|---|---|
| 0. Previous drawing (PMOS isolation only, access L = 0.15) | -117 | 11.77 / 10.94 | 2.39 / 1.07 | - |
| 1. NMOS isolation drawn; latch rows each one diffusion, their own mirror image (NMOS BL I1 SAT L1 TAIL T/2 VSS T/2 TAIL L2 SAC I2 BLB, PMOS BL I1 SAT L1 VDD L2 SAC I2 BLB); channel still by the router | -50.2 | 11.39 / 9.69 | 0.75 / 0.58 | 0.69 / 0.32 |
| 2. Rows turned so that SAT's half lies under BL1's metal3 (no bitline crossing); the latch channel drawn as its own mirror image (SAE on a track above and one below the pair SAT, SAC); SAT and SAC metal3 at the axis +-1.6 um | -119.3 | 8.32 / 8.31 | 2.05 / 0.93 | 0.25 / 0.96 |
| 3. SAE and SDB on two verticals each, mirror images (axis +-2.3 and +-3.7 um); the Q stage moved to SAT's side, its dummy to SAC's | +0.33 | 8.46 / 8.78 | 2.17 / 2.10 | 0.25 / 0.25 |
| 4. The second verticals stop where SAT's and SAC's metal3 end, not at the delay chain (kept) | +0.75 | 8.46 / 8.78 | 2.17 / 2.10 | 0.25 / 0.25 |

Step 2 made every track symmetric but left SAE's single metal3 (placed by the router) 0.75 um
from SAT's and SDB's 1.1 um from SAC's: both push SAT up against SAC, so the offset came back
whole. Step 3 cured it, but SDB's second vertical and its track ran the length of the
amplifier: the Q window closed 1.657 ns after SAE at ss (`signoff run signoff/core.toml`, row
en_close, limit 1.6 ns). Step 4 keeps the second verticals only where SAT and SAC run beside
them: en_close 1.536 ns at ss.

Fix (layout/draw_core.py):
- The latch pair's two rows are each one diffusion that is its own mirror image about the
  column's axis, the tail device split in two about the axis; SAT's half under BL1, SAC's
  under BLB1.
- The latch channel is drawn as a mirror image (plan_mirror, draw_mirror): tracks in a fixed
  order SDB, TAIL, SAE, SAT, SAC, SAE, BLB1 and BL1 from the NMOS row down; each track spans
  the mirror hull of its net's pins (and its partner's), so SAT's and SAC's tracks are each
  other's images and each lies beside one SAE track of the same span.
- SAT and SAC have their metal3 at the axis +-1.6 um; SAE and SDB two verticals each at
  +-2.3 and +-3.7 um, the second ones down to where SAT's and SAC's end.
- The Q stage sits on SAT's side and its dummy on SAC's, so that their metal3 runs are the
  same length.

Still open: the SAT and SAC totals differ by 0.32 fF (SAT 8.46, SAC 8.78). The Q stage is a
translated copy of its dummy, not a mirror image, and EN's vertical lies next to SAT while
QDB's lies next to SAC; those switch after the latch has decided. With the current
schematics (NMOS isolation, access devices at L = 0.3) the schematic alone gives
+14.6 mV (`--schematic`), against -0.5 mV before those changes. The extracted +0.75 mV may
therefore be the schematic's offset partly cancelled by what is left of the layout's. The
cause of the schematic offset is not yet known.

After the fix, on the extracted core (`signoff run signoff/core.toml`: DRC, LVS, the five
rows and the layout fault, all passed in 15 s; `signoff sim signoff/lessflip.toml ...`):
- sa_offset, `--samples 30` at tt: sigma 8.26 mV (limit 15), from -15.3 to +16.3 mV.
- read, `--corner ss`: 0 errors, access 4.613 ns at -40 C and 4.507 ns at 85 C (limit 5 ns;
  4.56 and 4.44 ns with the previous drawing), en_margin_ns 0.98 and 1.22.
- core_rw: SAE to Q 0.524 / 0.784 / 0.403 ns at tt / ss / ff; the window closes 1.536 ns
  after SAE at ss and lasts 0.555 ns at ff.
