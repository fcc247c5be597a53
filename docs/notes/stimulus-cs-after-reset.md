# A held CS started an access one edge early after a reset

Seen: func at tt read every word right but printed `order_violations = 1`:
`tools/accessbench.py check --words` showed WL8 high at 341.1 ns, inside the span that the
sequence gives to the write to word 3 cut by RST_N (E0 at 325 ns).

Cause: the stimulus, not the macro. It held CS high from one access into the next, as it
should across back-to-back accesses. After an access cut by RST_N, the sequencer is idle from
the first edge after RST_N rises (340 ns), and a high CS there is a new E0: the macro rightly
started the read of word 8 at 340 ns, one edge before the sequence's 345 ns.

Fix: after an access cut by reset, the stimulus drops CS at F0 and raises it half a period
before the next access, as after the last access. A known-answer test in
`tests/test_accessbench.py` pins the CS and RST_N edges of a cut write followed by a read.
