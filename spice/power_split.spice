* power_split: lessflip_sram with a supply pin for each block, for the supply-current
* breakdown record alone (benches/power_split.sp, docs/power-breakdown.md); it is not part of
* the macro. The subcircuits, devices and wire loads are those of spice/lessflip_sram.spice
* (macro.spice, array.spice, column.spice: the schematic array), only the supply pins split:
*   VDDS  the sequencer (lessflip_ctrl, the kit's cells)
*   VDDD  the decoder: both predecoders, the 16 row drivers and the sense enable timer
*   VDDA  the 256 DICE cells
*   VDDP  the column periphery: precharge, write driver and sense amplifier of each column
* Ground, wells and substrate of the NMOS stay on the one VSS; each PMOS body is on its own
* block's supply, as its source. Keep in step with those files.

* column_split: spice/column.spice's column, its cells on VDDA and its periphery on VDDP
.subckt column_split BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR SAE Q VDDA VDDP VSS
xc0 BL BLB WL0 VDDA VSS dice_cell
xc1 BL BLB WL1 VDDA VSS dice_cell
xc2 BL BLB WL2 VDDA VSS dice_cell
xc3 BL BLB WL3 VDDA VSS dice_cell
xc4 BL BLB WL4 VDDA VSS dice_cell
xc5 BL BLB WL5 VDDA VSS dice_cell
xc6 BL BLB WL6 VDDA VSS dice_cell
xc7 BL BLB WL7 VDDA VSS dice_cell
xc8 BL BLB WL8 VDDA VSS dice_cell
xc9 BL BLB WL9 VDDA VSS dice_cell
xc10 BL BLB WL10 VDDA VSS dice_cell
xc11 BL BLB WL11 VDDA VSS dice_cell
xc12 BL BLB WL12 VDDA VSS dice_cell
xc13 BL BLB WL13 VDDA VSS dice_cell
xc14 BL BLB WL14 VDDA VSS dice_cell
xc15 BL BLB WL15 VDDA VSS dice_cell
cbl0 BL VSS {cbl_cell}
cblb0 BLB VSS {cblb_cell}
cbl1 BL VSS {cbl_cell}
cblb1 BLB VSS {cblb_cell}
cbl2 BL VSS {cbl_cell}
cblb2 BLB VSS {cblb_cell}
cbl3 BL VSS {cbl_cell}
cblb3 BLB VSS {cblb_cell}
cbl4 BL VSS {cbl_cell}
cblb4 BLB VSS {cblb_cell}
cbl5 BL VSS {cbl_cell}
cblb5 BLB VSS {cblb_cell}
cbl6 BL VSS {cbl_cell}
cblb6 BLB VSS {cblb_cell}
cbl7 BL VSS {cbl_cell}
cblb7 BLB VSS {cblb_cell}
cbl8 BL VSS {cbl_cell}
cblb8 BLB VSS {cblb_cell}
cbl9 BL VSS {cbl_cell}
cblb9 BLB VSS {cblb_cell}
cbl10 BL VSS {cbl_cell}
cblb10 BLB VSS {cblb_cell}
cbl11 BL VSS {cbl_cell}
cblb11 BLB VSS {cblb_cell}
cbl12 BL VSS {cbl_cell}
cblb12 BLB VSS {cblb_cell}
cbl13 BL VSS {cbl_cell}
cblb13 BLB VSS {cblb_cell}
cbl14 BL VSS {cbl_cell}
cblb14 BLB VSS {cblb_cell}
cbl15 BL VSS {cbl_cell}
cblb15 BLB VSS {cblb_cell}
xpre PRE_N BL BLB VDDP precharge
xwd DR WDE WDE_N BL BLB VDDP VSS write_driver
xsa BL BLB SAE Q VDDP VSS sense_amp
* the column's own control-line and output wiring, as spice/column.spice
xcw PRE_N WDE WDE_N DR SAE Q VSS column_wires
.ends column_split

* array_split: spice/array.spice's array of column_split
.subckt array_split WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N SAE DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDA VDDP VSS
xcol0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR0 SAE Q0 VDDA VDDP VSS column_split
xcol1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR1 SAE Q1 VDDA VDDP VSS column_split
xcol2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR2 SAE Q2 VDDA VDDP VSS column_split
xcol3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR3 SAE Q3 VDDA VDDP VSS column_split
xcol4 BL4 BLB4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR4 SAE Q4 VDDA VDDP VSS column_split
xcol5 BL5 BLB5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR5 SAE Q5 VDDA VDDP VSS column_split
xcol6 BL6 BLB6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR6 SAE Q6 VDDA VDDP VSS column_split
xcol7 BL7 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR7 SAE Q7 VDDA VDDP VSS column_split
xcol8 BL8 BLB8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR8 SAE Q8 VDDA VDDP VSS column_split
xcol9 BL9 BLB9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR9 SAE Q9 VDDA VDDP VSS column_split
xcol10 BL10 BLB10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR10 SAE Q10 VDDA VDDP VSS column_split
xcol11 BL11 BLB11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR11 SAE Q11 VDDA VDDP VSS column_split
xcol12 BL12 BLB12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR12 SAE Q12 VDDA VDDP VSS column_split
xcol13 BL13 BLB13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR13 SAE Q13 VDDA VDDP VSS column_split
xcol14 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR14 SAE Q14 VDDA VDDP VSS column_split
xcol15 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR15 SAE Q15 VDDA VDDP VSS column_split
xwires WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N SAE VSS array_wires
.ends array_split

* lessflip_sram_split: spice/macro.spice's top level with the supplies split
.subckt lessflip_sram_split CLK RST_N CS WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDDS VDDD VDDA VDDP VSS
xctrl CLK RST_N CS WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 AR3 AR2 AR1 AR0 AR_N3 AR_N2 AR_N1 AR_N0 DR15 DR14 DR13 DR12 DR11 DR10 DR9 DR8 DR7 DR6 DR5 DR4 DR3 DR2 DR1 DR0 WL_EN PRE_N WDE WDE_N RDE VDDS VSS lessflip_ctrl
xdec AR0 AR1 AR2 AR3 AR_N0 AR_N1 AR_N2 AR_N3 WL_EN PRE_N RDE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 SAE VDDD VSS decoder
xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N SAE DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDA VDDP VSS array_split
* the address lines' and WL_EN's estimated wire loads, as in spice/macro.spice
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
.ends lessflip_sram_split
