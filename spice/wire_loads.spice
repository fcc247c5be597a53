* Wire loads of the undrawn parts of lessflip_sram, per cell and per line, from the drawn
* core's pitch (layout/draw_core.py: a DICE cell of 9.0 x 5.425 um). The per-cell figures
* are the extracted wiring of the drawn tile's outer columns and rows, coupling included
* (`signoff extract signoff/core.toml core`); the control lines are estimates from the
* drawn pitch, 16 columns of 9.0 um, at 0.25 fF/um of metal with its fringe.
* bitline wire a cell: BL on X1/X3, BLB on X2/X4 (extracted, outer columns of the tile)
.param cbl_cell = 1.8f
.param cblb_cell = 2.1f
* wordline wire a cell (extracted, rows of the tile)
.param cwl_cell = 2.4f
* PRE_N, WDE, WDE_N across the 16 columns: 144 um. Each column's own figure of these lines
* below (1.3 to 1.9 fF) is less than a 9.0 um crossing at 0.25 fF/um (2.25 fF), so it cannot
* hold the line's crossing of its column: the whole line stays on top of it.
.param cctl_line = 36f
* SAE: the drawn column's SAE tracks span its metal3 verticals at the axis +-2.3 um, 4.6 um of
* the 9.0 um pitch, and are in its 12.2 fF below; the line adds the 16 gaps between one
* column's tracks and the next, 16 x 4.4 um = 70 um at 0.25 fF/um (18 fF); brought to the drawn
* macro: its extraction carries 233 fF on SAE (the line, the decoder's metal3 down to its track,
* the columns' own 16 x 12.2 fF), 20 fF more than 18 + 16 x 12.2
.param csae_line = 38f
* Each column's own wiring of its control lines and output, inside its precharge, write driver
* and sense amplifier: the drawn column's, from its extraction (`signoff extract
* signoff/core.toml core`), each net's total capacitance with its coupling to every other net
* taken to ground. SAE 12.16 fF (6.9 of it to the sense amplifier's own nodes SDB, SAT and SAC),
* PRE_N 1.86, WDE 1.29, WDE_N 1.78, DR 3.30, Q 6.06 fF. The schematic columns carry them at the
* column; the line across the columns stays on top of them: on PRE_N, WDE and WDE_N whole
* (cctl_line), on SAE without the part of each crossing that the column's own tracks hold
* (csae_line).
.param csae_col = 12.2f
.param cpre_col = 1.9f
.param cwde_col = 1.3f
.param cwden_col = 1.8f
.param cdr_col = 3.3f
.param cq_col = 6.1f
* column_wires: one column's own wiring, at the column (spice/column.spice and the decks'
* columns); ctl_wires: that of n columns not simulated, on the lines they share.
.subckt column_wires PRE_N WDE WDE_N DR SAE Q VSS
cw_pre PRE_N VSS {cpre_col}
cw_wde WDE VSS {cwde_col}
cw_wden WDE_N VSS {cwden_col}
cw_dr DR VSS {cdr_col}
cw_sae SAE VSS {csae_col}
cw_q Q VSS {cq_col}
.ends column_wires
.subckt ctl_wires PRE_N WDE WDE_N SAE VSS params: n=1
cw_pre PRE_N VSS {n*cpre_col}
cw_wde WDE VSS {n*cwde_col}
cw_wden WDE_N VSS {n*cwden_col}
cw_sae SAE VSS {n*csae_col}
.ends ctl_wires
* the replica bitline of the sense enable timer (spice/decoder.spice): a column's bitline wire
* (16 x 1.8 fF) at first; brought to the drawn macro, whose RBL (metal3 a bitline's length,
* between the decoder's supply bars) carries 34.9 fF with its coupling taken to ground
.param crbl = 34.9f

* array_wires: the wire loads of the wordlines and control lines across the array. With the
* drawn core in place, wordlines 13 to 15 keep the whole row's estimate on top of the core's
* extracted three cells (7 fF more a row, on the slow side).
.subckt array_wires WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N SAE VSS
cwl0 WL0 VSS {16*cwl_cell}
cwl1 WL1 VSS {16*cwl_cell}
cwl2 WL2 VSS {16*cwl_cell}
cwl3 WL3 VSS {16*cwl_cell}
cwl4 WL4 VSS {16*cwl_cell}
cwl5 WL5 VSS {16*cwl_cell}
cwl6 WL6 VSS {16*cwl_cell}
cwl7 WL7 VSS {16*cwl_cell}
cwl8 WL8 VSS {16*cwl_cell}
cwl9 WL9 VSS {16*cwl_cell}
cwl10 WL10 VSS {16*cwl_cell}
cwl11 WL11 VSS {16*cwl_cell}
cwl12 WL12 VSS {16*cwl_cell}
cwl13 WL13 VSS {16*cwl_cell}
cwl14 WL14 VSS {16*cwl_cell}
cwl15 WL15 VSS {16*cwl_cell}
cpre PRE_N VSS {cctl_line}
cwde WDE VSS {cctl_line}
cwden WDE_N VSS {cctl_line}
csae SAE VSS {csae_line}
.ends array_wires
