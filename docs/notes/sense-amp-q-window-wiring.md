# The drawn sense amplifier opens its Q window 2.6 times later than its schematic

Seen: the first core read/write bench held SAE high for 1 ns. On the schematic it read both
values; on the extracted core it read 0.70 V for a 0 and 0.06 V for a 1 (tt). The latch
itself had resolved the right way (SAT at 0 and at the supply); Q had not been captured.
With SAE held for the macro's 2.5 ns it reads right at tt, ss and ff, but SAE to Q (second
read, Q from 0 to 1, 10 fF) is 1.06 ns at tt, 1.74 ns at ss and 0.76 ns at ff on the
extracted core, against 0.41, 0.63 and 0.30 ns on the schematic (`signoff sim
signoff/core.toml core_rw`, with and without `--schematic`).

Cause: the Q window is set by the SAE delay chain (three long-L inverters, L = 1.0 um, and
the pulse NAND), then ENN and EN drive the clocked inverter and keeper and their dummies.
Those are weak, small gates, and the first drawn periphery gives each net a metal2 track in
each half of a routing channel and a metal3 vertical between them: 4 to 7 fF on the chain's
nodes and 14 to 15 fF on EN and ENN, where the schematic has only the devices' own
junctions. The window therefore opens later, and a 1 ns SAE closed it before Q was written.

Fix so far: the sense amplifier is drawn in three blocks (latch; Q stage with its dummy
mirrored beside it; delay chain), so EN, ENN, SAT and SAC cross one block boundary only, and
each metal3 vertical sits next to its pins (EN and ENN came down from 17 and 20 fF; SAT and
SAC are 18.9 and 19.5 fF, equal within 0.6 fF). The bench keeps the macro's 2.5 ns SAE.
Still open: the added 0.65 ns at tt (1.1 ns at ss) falls on the read access path. Either the
periphery is compacted (shared diffusions, the chain's stages abutted with short li/metal1
links, no channel tracks) or the chain is shortened so that the drawn window matches the
schematic's; the read access rows must be rerun on the drawn sense amplifier.
