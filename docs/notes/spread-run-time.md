# The spread bench's run time with the column and row loads

Seen: with the strike bench's column and row loads in the spread deck (26 more DICE cells,
schematic) and the searches at the critical pairs added, one run at tt took 210 s of CPU,
against 34 s before, over the 3 minutes a corner that five corners in CI allow.

Cause: each transient cost about 1.4 s, and little of it was the transient. ngspice's
`option acct` on one run: subcircuit and parameter expansion 0.36 s and parsing 0.29 s,
repeated by every `reset` (the deck set each run's charges by alterparam, which needs a
reset); the operating point with the tile's .ic, about 0.5 s (36 iterations); the transient
itself 0.35 s (134 points). KLU in place of the default solver gave nothing (5.1 s against
4.4 s for three runs); device bypass 8 % and a maximum step of 250 or 500 ps 15 %, with the
same results.

Fix (benches/spread.py): each current's charge is the voltage of its own control source,
set by alter, which needs no reset; the runs of one data state are grouped, so a deck resets
only where the state changes; the first case of each search is bisected at once rather than
tried at the top of the ladder first; the old ladder at 1 um became a search too. Round 0 of
the tt run (73 transients) went from 102 s to 73 s with identical results, and the whole run
to 169 s of CPU at tt and 132 s at ss (`signoff sim signoff/lessflip.toml spread --corner C`).
The maximum step (100 ps) and the solver were kept.
