# The column's DR had no free metal3 track through the sense amplifier

**Seen.** Drawing macro_array (layout/draw_array.py), each column's DR had to leave the write
driver for the block's bottom edge, past the latch and the Q stage. Between y = -17.6 and
-28.9 um (the column's own coordinates) every metal3 track of the 9.0 um column is taken:
twelve verticals at the 0.7 um pitch (VSS on the edge, SDB x2, SAE x2, SAT, SAC, VDD, Q,
QDB, EN, ENN), and the latch's nets are placed by hand as mirror images about the axis, so
the allocator had no place for a thirteenth.

**Cause.** The core's column never sent DR down: its port stayed on a short metal3 in the
write driver. The column's VSS metal3 ran the whole height on the column's left edge only to
reach the sense amplifier's lower VSS rail, which in the array is one metal1 rail across all
16 columns and can be fed from the bottom bar instead.

**Fix.** draw_core.draw_column_periphery leaves VSS's edge track open from the write
driver's rail (-12.765) to the Q stage's rail (-31.585) and keeps a stub at that rail. The
array feeds the stub from its bottom VSS bar and routes DR over the open stretch (metal2 jog
at -14.5 to the edge, metal3 down, metal2 jog at -30.1 onto SAC's track, free below the
latch). The core fills the stretch with a metal3 bridge on the same track, so its drawn
geometry is unchanged (XOR of the flattened core against the previous one: no difference).
