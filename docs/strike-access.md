<!-- made by `make strike-access` (tools/strike_access.py record); do not edit -->
# Strike on the accessed word: the exposed window (design review DR-5)

500 fC (the strike bench's double exponential, 10 ps and 200 ps) on each storage node
X1..X4 of word 5 while word 5 itself is read or written, onsets from E0 to E1 on a
0.25 ns grid, both data states of each access kind (a read of 1 and of 0; a write of 0
over 1 and of 1 over 0, the strike working against the data written). Each struck
access is followed by an unstruck write that re-establishes the word. A case fails if
Q of the read comes out wrong, the word flips (read) or is lost (write); every other
word is checked at the end of each transient. The window of an access kind is the
count of failing onsets x 0.25 ns of the worst node and data state; earliest and
latest are over every node and state. Schematic, sequencer as the kit's cells, one
column (benches/strike_access.sp). A record: it gates nothing.

| Corner | read window (ns) | worst | read onsets failing | write window (ns) | worst | write onsets failing | other words flipped | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.25 | X1, data 1 | 0.75 to 3.00 ns | 0.00 | - | none | 0 | 117.0 |
| ss | 2.50 | X1, data 1 | 1.50 to 4.00 ns | 0.00 | - | none | 0 | 113.9 |

## Failing onsets, by corner

A cell names the nodes whose strike at that onset failed, and how (Q: the read
came out wrong; word: the word flipped or the write was lost); a dot, none.

### tt

Run: `signoff sim benches/records.toml strike_access --corner tt`, 117.0 CPU minutes. Read: WL5 above VDD/2 from E0 + 1.64 to E0 + 3.59 ns, SAE from E0 + 2.08 to E0 + 6.18 ns. Write: WL5 from E0 + 1.61 to E0 + 3.60 ns.

| Onset after E0 (ns) | against WL and SAE | read of 1 | read of 0 | write of 0 | write of 1 |
|---|---|---|---|---|---|
| 0.00 | before WL / before WL | . | . | . | . |
| 0.25 | before WL / before WL | . | . | . | . |
| 0.50 | before WL / before WL | . | . | . | . |
| 0.75 | before WL / before WL | . | X2 (Q), X4 (Q) | . | . |
| 1.00 | before WL / before WL | X1 (Q) | X2 (Q+word), X4 (Q+word) | . | . |
| 1.25 | before WL / before WL | X1 (Q+word) | X1 (Q+word), X2 (Q+word), X4 (Q+word) | . | . |
| 1.50 | before WL / before WL | X1 (Q+word), X2 (Q+word), X4 (Q+word) | X1 (word), X2 (Q+word), X4 (Q+word) | . | . |
| 1.75 | WL high / WL high | X1 (Q+word), X2 (word), X4 (word) | X1 (word), X2 (word), X4 (word) | . | . |
| 2.00 | WL high / WL high | X1 (word), X2 (word), X4 (word) | X2 (word), X4 (word) | . | . |
| 2.25 | WL high, SAE high / WL high | X1 (word) | X2 (word), X4 (word) | . | . |
| 2.50 | WL high, SAE high / WL high | X1 (word) | X2 (word), X4 (word) | . | . |
| 2.75 | WL high, SAE high / WL high | X1 (word) | X2 (word), X4 (word) | . | . |
| 3.00 | WL high, SAE high / WL high | X1 (word) | . | . | . |
| 3.25 | WL high, SAE high / WL high | . | . | . | . |
| 3.50 | WL high, SAE high / WL high | . | . | . | . |
| 3.75 | after WL, SAE high / after WL | . | . | . | . |
| 4.00 | after WL, SAE high / after WL | . | . | . | . |
| 4.25 | after WL, SAE high / after WL | . | . | . | . |
| 4.50 | after WL, SAE high / after WL | . | . | . | . |
| 4.75 | after WL, SAE high / after WL | . | . | . | . |
| 5.00 | after WL, SAE high / after WL | . | . | . | . |

### ss

Run: `signoff sim benches/records.toml strike_access --corner ss`, 113.9 CPU minutes. Read: WL5 above VDD/2 from E0 + 2.57 to E0 + 4.43 ns, SAE from E0 + 3.23 to E0 + 6.91 ns. Write: WL5 from E0 + 2.60 to E0 + 4.40 ns.

| Onset after E0 (ns) | against WL and SAE | read of 1 | read of 0 | write of 0 | write of 1 |
|---|---|---|---|---|---|
| 0.00 | before WL / before WL | . | . | . | . |
| 0.25 | before WL / before WL | . | . | . | . |
| 0.50 | before WL / before WL | . | . | . | . |
| 0.75 | before WL / before WL | . | . | . | . |
| 1.00 | before WL / before WL | . | . | . | . |
| 1.25 | before WL / before WL | . | . | . | . |
| 1.50 | before WL / before WL | . | X2 (Q), X4 (Q) | . | . |
| 1.75 | before WL / before WL | X1 (Q) | X2 (Q), X4 (Q) | . | . |
| 2.00 | before WL / before WL | X1 (Q) | X2 (Q+word), X4 (Q+word) | . | . |
| 2.25 | before WL / before WL | X1 (Q+word) | X1 (Q), X2 (Q+word), X4 (Q+word) | . | . |
| 2.50 | before WL / before WL | X1 (Q+word), X2 (Q), X4 (Q) | X1 (Q), X2 (Q+word), X4 (Q+word) | . | . |
| 2.75 | WL high / WL high | X1 (Q+word), X2 (Q), X4 (Q) | X2 (Q+word), X4 (Q+word) | . | . |
| 3.00 | WL high / WL high | X1 (Q+word) | X2 (word), X4 (word) | . | . |
| 3.25 | WL high, SAE high / WL high | X1 (word) | X2 (word), X4 (word) | . | . |
| 3.50 | WL high, SAE high / WL high | X1 (word) | X2 (word), X4 (word) | . | . |
| 3.75 | WL high, SAE high / WL high | X1 (word) | X4 (word) | . | . |
| 4.00 | WL high, SAE high / WL high | X1 (word) | . | . | . |
| 4.25 | WL high, SAE high / WL high | . | . | . | . |
| 4.50 | after WL, SAE high / after WL | . | . | . | . |
| 4.75 | after WL, SAE high / after WL | . | . | . | . |
| 5.00 | after WL, SAE high / after WL | . | . | . | . |
