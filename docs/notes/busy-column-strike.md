# A strike on an idle cell of the column being read: wrong reads, and the word read flipped

Seen: the busy-column strike bench (`benches/strike_busy.sp`, row strike_busy_errors) strikes
each node of an idle cell (word 5) with 500 fC while word 15 of the same column is read, at four
onsets after E0 (0.3, 1.0, 2.6 and 3.0 ns), and while word 0 is written. The struck cell holds
the data of the word read, so its high nodes sit on the read's high bitline. On the first cut
(`signoff sim signoff/lessflip.toml strike_busy --corner C`, schematic, one column; the "sf" of
this table and the next is the sf process at 1.62 V, -40 C: see "The corners of the runs above"
at the end):

| Corner | errors | worst droop of the high bitline at SAE | lowest differential at SAE | struck node, lowest | CPU |
|---|---|---|---|---|---|
| tt | 0 | 642 mV | 1166 mV | -1.25 V | 328 s |
| ss | 4 | 849 mV | 800 mV | -1.32 V | 350 s |
| sf | 30 | 1767 mV | -1764 mV | -1.31 V | 512 s |
| ff | 0 | 171 mV | 1819 mV | -1.19 V | 349 s |
| fs | 0 | 74 mV | 1914 mV | -1.20 V | 340 s |

At ss the four wrong reads are the strikes of a high node at E0 + 1.0 ns (as the wordline
rises): the bitlines still held 800 mV of the right sign at SAE (VDD/2), yet Q came out wrong;
no word flipped. At sf the first wrong read is the strike at E0 + 0.3 ns (873 mV of the right
sign at SAE, droop 771 mV), and in that read word 15 itself flipped: every later read of the
run reads the flipped word, which is why sf counts 30. No idle word flipped at any corner, and
every write held.

Causes, from the waveforms of the sf case (data 0, X2 struck):
- The strike current drives the struck high node to -1.3 V (the bench's ideal source; a
  collecting junction would stop near -0.6 V). Its access device, gate at 0 V, turns on and
  drains the floating bitline: BLB fell from 1.62 V to 0.53 V in 0.5 ns, before the read's
  wordline had risen.
- The sense amplifier's isolation is PMOS alone. It cannot pass a level below about |Vtp|, so
  when the high bitline has been dragged under 1 V both latch nodes are clipped: BL at 0 V and
  BLB at 0.87 V at SAE reached the latch as 0.97 V and 0.92 V, 50 mV of the wrong sign. This is
  the wrong read at ss and at sf E0 + 0.3 ns.
- With the wordline open onto a bitline dragged to about 0.5 V, the word read is written: its two
  high homologous nodes share that bitline, so the DICE cell does not hold (sf, E0 + 1.0 ns, with
  the first fix in: word 15 flipped 0.4 ns after its wordline rose). This is the case of the
  review's DR-5 (a strike during the wordline pulse), reached here through the bitline from
  another word of the column.

## Attempts

1. NMOS isolation beside the PMOS one in the sense amplifier (`xschem/sense_amp.sch`, MNI1 and
   MNI2, 1.0/0.15, gate SDB, the inverted SAE that the amplifier already makes), so that the
   latch sees a low bitline as it is. The bench's deck as signoff wrote it at sf, with this
   change in the sense amplifier's netlist: errors 28 (30 before). The strikes at E0 + 0.3 ns now
   read right (1286 mV at SAE); the first failure moved to E0 + 1.0 ns, where the word read is
   written before SAE (the third cause), which this does not touch.
2. Attempt 1, and the cell's access devices at L = 0.3 um in place of 0.15 (`xschem/dice_cell.sch`),
   which halves what a struck idle node below ground can drain from the bitline, and what a
   dragged bitline can write into the word read, for about half the read current (the
   differential at SAE is full swing at every corner, against a 100 mV limit). A probe of the
   sf case up to the X2 strikes read right at all four onsets (1452, 1241, 933, 1528 mV at SAE)
   and word 15 held. The bench at every corner with it: see below.

With attempt 2 in the leaf cells (`make cells`, then `signoff sim signoff/lessflip.toml
strike_busy --corner C`, schematic, one column):

| Corner | errors | worst droop at SAE | lowest differential at SAE | struck node, lowest | CPU |
|---|---|---|---|---|---|
| tt | 0 | 148 mV | 1657 mV | -1.25 V | 374 s |
| ss | 0 | 348 mV | 1241 mV | -1.33 V | 366 s |
| sf | 0 | 671 mV | 933 mV | -1.31 V | 534 s |
| ff | 0 | 66 mV | 1928 mV | -1.19 V | 391 s |
| fs | 0 | 27 mV | 1955 mV | -1.20 V | 333 s |

The worst case left is sf, a high node struck 2.6 ns after E0, just before SAE: 933 mV of the
right sign at SAE. The other rows on the changed cells, with `signoff sim`: write_margin 533 mV
worst of 30 samples at tt, 1.62 V (522 mV before, limit 200 mV); sa_offset_sigma 11.8 mV (12.0
before, limit 15 mV); read_access 4.19 ns at ss, -40 C and 4.04 ns at 85 C (4.18 and 3.99 ns
before, limit 5 ns); strike_upsets 0 and strike_settle at most 3.3e-6 % at every corner; bitline_dv 1604 mV worst
of 6 samples (`--samples 6`; 1634 mV worst of 30 before). func,
pattern and power, which run the whole macro at length, are not rerun yet on the changed cells.

The struck node still goes to -1.2 to -1.3 V, because the bench's source forces the charge out
whatever the node's voltage; how much of the droop a collecting junction that stops near -0.6 V
would leave is not known until the strike is modelled at the junction.

## The corners of the runs above

The two tables above, and the reasoning beside them, were made when the project's sf corner ran
at 1.62 V, -40 C, high R and C. Their "sf" is the kit's sf process at 1.62 V, -40 C, which in
this kit's models is the strong NMOS with the weak PMOS (the kit's sf is the strong NMOS and weak
PMOS; its fs the opposite), not a weak-access corner. The corners are now sf at 1.98 V, 85 C, low
R and C, and fs at 1.62 V, -40 C, high R and C (the weak NMOS with the strong PMOS).

## Onsets placed from each corner's own wordline and SAE (design review RM-4)

Seen: the deck struck at onsets fixed at tt (0.3, 1.2, 1.7 and 2.4 ns after E0 in the read, 1.2
ns in the write). The read's wordline rises 1.26 ns after E0 at ff and 2.69 ns at ss (the table
below), so those onsets land differently at each corner: at ss all four fell before the wordline,
and none after SAE; at ff none fell between the wordline's rise and SAE (the interval for which
the replica's sense enable is sized), 1.2 ns being before the rise and 1.7 ns after SAE; at fs
only 2.4 ns fell in that interval, and none after SAE.

Fix: the deck measures the corner's own read first. A short transient (reset and the read of
access 0, no strike, 47 ns) gives the rise through VDD/2 of the read's wordline (WL15), twl, and
of SAE, tsae, after that access's E0 (25 ns); the struck runs then strike at

- o1 = (twl - 0.45 ns)/2: early, halfway from E0 to o2, with precharge still on;
- o2 = twl - 0.45 ns: just before the wordline rises, the struck node still far below ground;
- o3 = (twl + tsae)/2: between the wordline's rise and SAE;
- o4 = tsae + 0.45 ns: after SAE, the wordline still high;
- w1 = twl - 0.45 ns: in the write, just before its wordline rises (WL0 rises 0.01 to 0.06 ns
  before the read's WL15 at every corner).

The offsets are in the strike's own time (tf = 200 ps), the same at each corner. A failed measure
of the reference, or onsets out of that order before the wordline falls, stops the run with an
ngspice error and no figures (tried at tt with the SAE measure pointed at 5 V: the run failed with
the deck's message, and signoff gave no value). The log has a line a onset, and each struck read
prints where its strike began (the breakpoint source's step) beside its own wordline and SAE rise;
the onsets and twl, tsae are printed as figures beside errors (o1_ns ... o4_ns, w1_ns,
wl_rise_ns, sae_rise_ns).

Each row is `signoff sim signoff/lessflip.toml strike_busy --corner C` (its own `--out` folder),
schematic netlist: the routed sequencer as kit cells, the decoder with the sense enable timer,
one column. Times in ns after E0; wall clock and CPU (user and system) with two of these runs at a
time, on an 8-core machine shared with other runs.

| Corner | WL15 rise | SAE rise | WL15 fall | o1 | o2 | o3 | o4 | w1 | errors | droop_mv | dv_min_mv | excursion_v | undershoot_v | wall | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.8 V 27 C | 1.653 | 2.115 | 3.597 | 0.602 | 1.203 | 1.884 | 2.565 | 1.203 | 0 | 269.4 | 905.5 | 3.060 | 1.255 | 10 min 15 s | 614 s |
| ss 1.62 V -40 C | 2.687 | 3.344 | 4.441 | 1.118 | 2.237 | 3.015 | 3.794 | 2.237 | 0 | 412.3 | 791.5 | 3.244 | 1.326 | 9 min 51 s | 590 s |
| ff 1.98 V 85 C | 1.264 | 1.619 | 3.289 | 0.407 | 0.814 | 1.441 | 2.069 | 0.814 | 0 | 238.5 | 982.2 | 2.834 | 1.192 | 11 min 32 s | 692 s |
| sf 1.98 V 85 C | 1.450 | 1.856 | 3.453 | 0.500 | 1.000 | 1.653 | 2.306 | 1.000 | 0 | 244.1 | 1006.4 | 2.906 | 1.192 | 11 min 22 s | 682 s |
| fs 1.62 V -40 C | 2.054 | 2.621 | 3.869 | 0.802 | 1.604 | 2.337 | 3.071 | 1.604 | 0 | 327.8 | 744.3 | 3.225 | 1.324 | 10 min 27 s | 627 s |

The worst droop of the high bitline at SAE and the lowest differential at SAE, by onset (mV,
over the four nodes and both states):

| Corner | o1 | o2 | o3 | o4 |
|---|---|---|---|---|
| tt | 204 / 1041 | 269 / 905 | 138 / 991 | 6 / 1172 |
| ss | 277 / 934 | 412 / 792 | 243 / 949 | 3 / 1195 |
| ff | 151 / 1063 | 239 / 982 | 93 / 1076 | 5 / 1191 |
| sf | 186 / 1143 | 244 / 1006 | 101 / 1164 | 5 / 1285 |
| fs | 251 / 847 | 328 / 744 | 215 / 912 | 3 / 1122 |

No read came out wrong, no write was lost and no word flipped at any corner. The strike just
before the wordline rises (o2) is the worst at every corner: the struck node is below ground for
the whole of the wordline's rise and drains the floating high bitline before the read has built
its differential. A strike between the wordline's rise and SAE (o3) drains less by SAE, and one
after SAE (o4) leaves the decision alone (at most 6 mV). The lowest differential is now at fs
(744 mV, the weak NMOS at 1.62 V, -40 C), the largest droop at ss (412 mV). In the struck runs
each read's wordline rises within 0.09 ns of the reference's (the first read after a write, or
after reset, rises up to 0.09 ns earlier at ss), so each onset keeps its place against its own
read's edges (the log has each).

The excursion figure is that of a low node pushed above VDD (to 4.86 V at ss) by the bench's
ideal source, which forces the charge in whatever the node's voltage, as the undershoot is
(-1.19 to -1.33 V); see above.

