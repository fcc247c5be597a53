# Q could not fall at -40 C: the keeper fought the clocked inverter

Seen: the read bench at tt (1.8 V) at -40 C read ffff from a word written 0000; at 85 C the
same bench read right (access 3.70 ns). A run of the same bench with the sense amplifier's
nodes saved showed the latch resolving the right way (SAT at 0 V) and the clocked first
inverter's output QI stopping at 0.6 V for the whole enable window, so Q stayed high.

Cause: the keeper was a plain inverter from Q back to QI, made weak with L = 1 um. At -40 C its
NMOS (0.42/1.0) sinks 70 uA at QI = 0.6 V, while the clocked inverter's two series PMOS
(0.84/0.15 each) source 54 uA there (DC sweep of the three devices, tt, -40 C; 40 and 59 uA at
27 C). A long channel does not make an NMOS weak enough against a stack of two PMOS; the fight
was lost outright at -40 C and only slowed Q at 27 C.

Fix: the keeper is clocked. Its PMOS has a series PMOS gated by EN and its NMOS a series NMOS
gated by ENN, so it is off while the enable window is open and on once it closes; nothing
fights the clocked inverter, and the keeper is now minimum size (0.42/0.15), which also halves
its gate load on Q. The dummy on SAC got the same keeper, so the two latch nodes still see the
same load. The sense amplifier alone (bitline falling to 0.9 V, SAE at 3 ns, 10 fF on Q) now
takes Q to 0 V 0.45 ns after SAE at both -40 C and 27 C, against QI stuck at 0.6 V (-40 C)
and Q falling 0.75 ns after SAE (27 C) before.
