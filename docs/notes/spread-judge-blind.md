# The spread bench's judge saw nothing

Seen: aiming strikes at both members of a critical pair, every run of the spread bench
reported no upset, even with 1 pC on each of X1n and X3n together, which must flip the word
(the DICE holds against one node, not against a homologous pair). The deck's log held an
`Error: RHS "v(vdd)[0]/2" invalid` for every run.

Cause: the deck saved only the tile's storage nodes (`.save`), not v(vdd), so the judge's
`let h = v(vdd)[0]/2` failed in every run, and with it each `let bad = bad + ...`: `bad`
stayed 0 and every run printed RESULT ... 0. ngspice reports such control-block errors and
still exits 0, and the bench read only the RESULT lines. So spread_upsets' 0 % at every corner
in the whole run of 2026-12-23, and the ladder's "no upset up to 12.8 pC", were never judged.

Fix (benches/spread.py): v(vdd) is saved; any ngspice line starting with "Error" fails the
bench; and two control runs check the judge in every deck, the pure critical pair X1n + X3n in
state 1 and X2n + X4n in state 0 at 200 fC on each member, which must upset (the pure pair
upsets between 20 and 30 fC a node at tt), or the bench exits 1. With the judge working, the
bench at tt (`signoff sim signoff/lessflip.toml spread --corner tt`, the core extracted, as it
stood before the column and row loads) still gives 0 % of 209 positions and no upset up to
12.8 pC at the ladder's positions; both controls upset.
