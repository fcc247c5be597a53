* read_path: the macro's read path as the slice benches simulate it, beside the routed
* sequencer (which the deck supplies): the decoder with its predecoders, row
* drivers and sense enable timer (spice/decoder.spice), one or three of the sixteen columns,
* the wire loads of the undrawn parts (spice/wire_loads.spice), and the load that the columns
* not simulated put on the lines they share. The deck includes spice/wire_loads.spice,
* spice/decoder.spice and spice/column.spice.
*
* The columns not simulated load the shared control lines with their gates, as capacitance:
* 1.7 fF per um of gate width at L = 0.15 um (8.4 fF/um2 of oxide times 0.15 um, plus
* 0.25 fF/um of overlap on each side), and with their own wiring of those lines, the drawn
* column's (ctl_wires, spice/wire_loads.spice). A column's gates:
*   PRE_N  3 x 0.84 um                 4.3 fF
*   WDE    2 x 1.5 um                  5.1 fF
*   WDE_N  2 x 2.0 um                  6.8 fF
*   SAE    2 x 1.0 + 2.0 + 0.84 + 0.42 8.9 fF
* Their cells on a wordline that the bench uses are word_rest13 or word_rest15 (below), which
* the deck places on those wordlines: a cell of every wordline would be 240 cells more.

* read_path_three: columns 13 (C, load only), 14 (A) and 15 (B) of the macro as
* spice/array_core.spice has them, the bitline bench's, less the drawn core. Words 13 to 15
* of the three columns and column 14's precharge, write driver and sense amplifier are the
* drawn core, which the deck places itself on these ports (core BL_C BLB_C BL_A BLB_A BL_B
* BLB_B WL13 WL14 WL15 PRE_N WDE WDE_N DR14 SAE Q_A VDD VSS): signoff simulates it as its
* extraction and maps the deck's names of its inner nodes (xcore.xc01.x1) to the extraction's
* only for an instance at the deck's top level. Words 0 to 12 and the outer columns'
* periphery are the schematic.
.subckt read_path_three AR0 AR1 AR2 AR3 AR_N0 AR_N1 AR_N2 AR_N3 WL_EN PRE_N RDE WDE WDE_N DR13 DR14 DR15
+ SAE Q_A Q_B Q_C BL_A BLB_A BL_B BLB_B BL_C BLB_C WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
xdec AR0 AR1 AR2 AR3 AR_N0 AR_N1 AR_N2 AR_N3 WL_EN PRE_N RDE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 SAE VDD VSS decoder
xcc BL_C BLB_C WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 PRE_N WDE WDE_N DR13 SAE Q_C VDD VSS column_edge
xca BL_A BLB_A WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 VDD VSS column_lower
xcb BL_B BLB_B WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 PRE_N WDE WDE_N DR15 SAE Q_B VDD VSS column_edge
* each output loaded with 10 fF (the macro's output load)
cqa Q_A VSS 10f
cqb Q_B VSS 10f
cqc Q_C VSS 10f
* wire loads as in spice/macro.spice (address lines, WL_EN, RDE) and wire_loads.spice (WL, controls)
car0 AR0 VSS 8f
carn0 AR_N0 VSS 8f
car1 AR1 VSS 8f
carn1 AR_N1 VSS 8f
car2 AR2 VSS 8f
carn2 AR_N2 VSS 8f
car3 AR3 VSS 8f
carn3 AR_N3 VSS 8f
cwlen WL_EN VSS 10f
crde RDE VSS 20f
xwires WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N SAE VSS array_wires
* the gates of the thirteen columns not simulated (a column's above, x 13)
cgpre PRE_N VSS 56f
cgwde WDE VSS 66f
cgwden WDE_N VSS 88f
cgsae SAE VSS 116f
* and their own wiring of those lines inside their periphery (spice/wire_loads.spice)
xcw PRE_N WDE WDE_N SAE VSS ctl_wires n=13
.ends read_path_three

* read_path_column: one schematic column of 16 cells with its precharge, write driver and
* sense amplifier (spice/column.spice), the bench's of strike_busy, strike_access and
* read_disturb.
.subckt read_path_column AR0 AR1 AR2 AR3 AR_N0 AR_N1 AR_N2 AR_N3 WL_EN PRE_N RDE WDE WDE_N DR
+ SAE Q BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
xdec AR0 AR1 AR2 AR3 AR_N0 AR_N1 AR_N2 AR_N3 WL_EN PRE_N RDE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 SAE VDD VSS decoder
xc BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR SAE Q VDD VSS column
* the output loaded with 10 fF (the macro's output load)
cq Q VSS 10f
* wire loads as in spice/macro.spice (address lines, WL_EN, RDE) and wire_loads.spice (WL, controls)
car0 AR0 VSS 8f
carn0 AR_N0 VSS 8f
car1 AR1 VSS 8f
carn1 AR_N1 VSS 8f
car2 AR2 VSS 8f
carn2 AR_N2 VSS 8f
car3 AR3 VSS 8f
carn3 AR_N3 VSS 8f
cwlen WL_EN VSS 10f
crde RDE VSS 20f
xwires WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N SAE VSS array_wires
* the gates of the fifteen columns not simulated (a column's above, x 15)
cgpre PRE_N VSS 64f
cgwde WDE VSS 77f
cgwden WDE_N VSS 102f
cgsae SAE VSS 134f
* and their own wiring of those lines inside their periphery (spice/wire_loads.spice)
xcw PRE_N WDE WDE_N SAE VSS ctl_wires n=15
.ends read_path_column

* word_rest13, word_rest15: the cells of the columns not simulated on one wordline, the rest
* of the word (13 beside read_path_three, 15 beside read_path_column). Their bitlines are
* held at VDD (a column not simulated, precharged), so they load the wordline as a row's
* cells do and hold their data through the bench's writes.
.subckt word_rest13 WL VDD VSS
xc0 VDD VDD WL VDD VSS dice_cell
xc1 VDD VDD WL VDD VSS dice_cell
xc2 VDD VDD WL VDD VSS dice_cell
xc3 VDD VDD WL VDD VSS dice_cell
xc4 VDD VDD WL VDD VSS dice_cell
xc5 VDD VDD WL VDD VSS dice_cell
xc6 VDD VDD WL VDD VSS dice_cell
xc7 VDD VDD WL VDD VSS dice_cell
xc8 VDD VDD WL VDD VSS dice_cell
xc9 VDD VDD WL VDD VSS dice_cell
xc10 VDD VDD WL VDD VSS dice_cell
xc11 VDD VDD WL VDD VSS dice_cell
xc12 VDD VDD WL VDD VSS dice_cell
.ends word_rest13
.subckt word_rest15 WL VDD VSS
xc0 VDD VDD WL VDD VSS dice_cell
xc1 VDD VDD WL VDD VSS dice_cell
xc2 VDD VDD WL VDD VSS dice_cell
xc3 VDD VDD WL VDD VSS dice_cell
xc4 VDD VDD WL VDD VSS dice_cell
xc5 VDD VDD WL VDD VSS dice_cell
xc6 VDD VDD WL VDD VSS dice_cell
xc7 VDD VDD WL VDD VSS dice_cell
xc8 VDD VDD WL VDD VSS dice_cell
xc9 VDD VDD WL VDD VSS dice_cell
xc10 VDD VDD WL VDD VSS dice_cell
xc11 VDD VDD WL VDD VSS dice_cell
xc12 VDD VDD WL VDD VSS dice_cell
xc13 VDD VDD WL VDD VSS dice_cell
xc14 VDD VDD WL VDD VSS dice_cell
.ends word_rest15
