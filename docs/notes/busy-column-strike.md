# A strike on an idle cell of the column being read: wrong reads, and the word read flipped

Seen: the busy-column strike bench (`benches/strike_busy.sp`, row strike_busy_errors) strikes
each node of an idle cell (word 5) with 500 fC while word 15 of the same column is read, at four
onsets after E0 (0.3, 1.0, 2.6 and 3.0 ns), and while word 0 is written. The struck cell holds
the data of the word read, so its high nodes sit on the read's high bitline. On the first cut
(`signoff sim signoff/lessflip.toml strike_busy --corner C`, schematic, one column):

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
