# The sense amplifier's enable window closed after SAE fell

Seen: the read bench at ss, 1.62 V, 55 % high time now prints the enable window's closing
margin (`en_margin_ns`: SAE's fall less the fall of the window, EN, of sense amplifiers 0 and
15). With the sequencer's kit cells extracted (docs/notes/kit-cell-junctions.md) it was
-0.148 ns at -40 C and -0.180 ns at 85 C: the window was still open when SAE fell, so the
clocked first Q inverter still listened to the latch node while the isolation opened it onto
the precharging bitline. Q held (the node rises from 0 slowly and the window closed 0.1 to
0.2 ns later), but by a race, not by design.

Cause: the window is a pulse, NAND(SAE delayed, SAE delayed and inverted through three
inverters of L = 1.0 um). Alone, at ss -40 C, those three stages made a 1.78 ns window that
opened 0.40 ns after SAE rose, so it would close 2.18 ns after SAE rose; SAE is high for only
about 2.0 ns (F0 to E1 at 55 % high time, less the clock gate's skew), so SAE's own fall
closed the window, three gate delays late.

Fix: the three delay stages at L = 0.7 um. The window alone (a sense amplifier with an ideal
SAE step and 0.2 V input, one deck a corner, outside signoff):

| L of the delay stages | ss -40 C, 1.62 V | ss 85 C, 1.62 V | tt 27 C, 1.8 V | ff -40 C, 1.98 V | ff 85 C, 1.98 V |
|---|---|---|---|---|---|
| 1.0 um (before) | opens 0.40, lasts 1.78 ns | 0.37, 1.96 | 0.26, 1.26 | 0.18, 0.84 | 0.18, 0.98 |
| 0.7 um (now) | 0.37, 1.10 | 0.34, 1.13 | 0.24, 0.75 | 0.17, 0.50 | 0.17, 0.58 |
| 0.5 um | 0.34, 0.74 | 0.32, 0.73 | 0.22, 0.48 | 0.16, 0.32 | 0.16, 0.36 |
| 0.4 um | 0.33, 0.57 | 0.31, 0.55 | 0.21, 0.37 | 0.15, 0.25 | 0.15, 0.27 |

At L = 0.7 um the window closes about 1.5 ns after SAE rises at ss, some 0.5 ns before SAE
falls, and still lasts 0.5 ns at the fastest crossing, where Q follows the latch within
0.1 ns of the window opening (0.27 ns at ss -40 C in the read bench). Shorter stages would
buy closing margin at the cost of the window at ff; 0.7 um keeps both near 0.5 ns.
The read bench after the fix (`signoff sim signoff/lessflip.toml read --corner ss`, whole
macro, schematic, kit cells extracted): en_margin_ns 0.488 at -40 C and 0.645 at 85 C (from
-0.148 and -0.180), access_ns 4.355 and 4.149 (from 4.373 and 4.164), 0 errors and 0 order
violations.

Since: the drawn sense amplifier's wire stretched this window (docs/notes/
sense-amp-q-window-wiring.md); the delay stages are now L = 0.5 um at W = 0.84 um, sized on
the extracted core, where the window closes 1.46 ns after SAE rises at ss -40 C and lasts
0.55 ns at ff. The whole macro's read on the schematic then gives en_margin_ns 1.024 at
-40 C and 1.262 at 85 C (ss), access_ns 4.184 and 4.000.
