# The sequencer's kit cells had no drain junctions

Seen (design review FC-2): the kit's standard-cell SPICE carries no ad, as, pd or ps, and the
converter (tools/ctrl2spice.py) instantiates the kit's cells as they are, so about 175 devices
of the sequencer and the input drivers, among them the clock gates and the buf_8 that drive
SAE, WL_EN, PRE_N and WDE, had no drain capacitance and no cell wiring.

Fix: signoff/lessflip.toml lists each kit cell that the sequencer and the stimulus use as a
[[cell]] with `parasitics = "c"`: signoff simulates it as the kit's own layout extracted
(capacitance), so every device has its junctions and the cell its wiring. The synthesised
netlist and the converter are unchanged. The list must grow with the synthesis: a kit cell
that is not listed falls back to the kit's SPICE without junctions, so the list is checked
against the synthesised netlist and the stimuli by `make all` (its kitcells step fails on
an unlisted kit cell).

The read bench at ss, 1.62 V, 55 % high time (`signoff sim signoff/lessflip.toml read
--corner ss`), before (the first cut's whole run) and after:

| | -40 C | 85 C |
|---|---|---|
| access_ns, kit cells without junctions | 4.18 | 3.99 |
| access_ns, kit cells extracted | 4.37 | 4.16 |

The access grew by 0.19 and 0.17 ns, more than the review's estimate of 0.05 to 0.15 ns, as
the extraction adds the cells' wiring as well as their junctions. The limit is 5 ns.
