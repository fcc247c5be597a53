* column: 16 DICE cells on one bitline pair, with its precharge, write driver and sense
* amplifier. The bitline wire of each cell, from the drawn cell (spice/wire_loads.spice,
* included by the deck), is lumped at the cell; the wiring of its control lines and output
* inside its periphery is the drawn column's (column_wires, spice/wire_loads.spice).
.subckt column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR SAE Q VDD VSS
xc0 BL BLB WL0 VDD VSS dice_cell
xc1 BL BLB WL1 VDD VSS dice_cell
xc2 BL BLB WL2 VDD VSS dice_cell
xc3 BL BLB WL3 VDD VSS dice_cell
xc4 BL BLB WL4 VDD VSS dice_cell
xc5 BL BLB WL5 VDD VSS dice_cell
xc6 BL BLB WL6 VDD VSS dice_cell
xc7 BL BLB WL7 VDD VSS dice_cell
xc8 BL BLB WL8 VDD VSS dice_cell
xc9 BL BLB WL9 VDD VSS dice_cell
xc10 BL BLB WL10 VDD VSS dice_cell
xc11 BL BLB WL11 VDD VSS dice_cell
xc12 BL BLB WL12 VDD VSS dice_cell
xc13 BL BLB WL13 VDD VSS dice_cell
xc14 BL BLB WL14 VDD VSS dice_cell
xc15 BL BLB WL15 VDD VSS dice_cell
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
xpre PRE_N BL BLB VDD precharge
xwd DR WDE WDE_N BL BLB VDD VSS write_driver
xsa BL BLB SAE Q VDD VSS sense_amp
* the column's own control-line and output wiring (spice/wire_loads.spice, from the drawn column)
xcw PRE_N WDE WDE_N DR SAE Q VSS column_wires
.ends column

* column_lower: words 0 to 12 of a column (the drawn core holds words 13 to 15 of columns 13
* to 15), with their bitline wire.
.subckt column_lower BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 VDD VSS
xc0 BL BLB WL0 VDD VSS dice_cell
xc1 BL BLB WL1 VDD VSS dice_cell
xc2 BL BLB WL2 VDD VSS dice_cell
xc3 BL BLB WL3 VDD VSS dice_cell
xc4 BL BLB WL4 VDD VSS dice_cell
xc5 BL BLB WL5 VDD VSS dice_cell
xc6 BL BLB WL6 VDD VSS dice_cell
xc7 BL BLB WL7 VDD VSS dice_cell
xc8 BL BLB WL8 VDD VSS dice_cell
xc9 BL BLB WL9 VDD VSS dice_cell
xc10 BL BLB WL10 VDD VSS dice_cell
xc11 BL BLB WL11 VDD VSS dice_cell
xc12 BL BLB WL12 VDD VSS dice_cell
cbl BL VSS {13*cbl_cell}
cblb BLB VSS {13*cblb_cell}
.ends column_lower

* column_edge: a column beside the drawn core's middle one: its words 0 to 12, and its
* precharge, write driver and sense amplifier (schematic); words 13 to 15 are in the core.
.subckt column_edge BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 PRE_N WDE WDE_N DR SAE Q VDD VSS
xlow BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 VDD VSS column_lower
xpre PRE_N BL BLB VDD precharge
xwd DR WDE WDE_N BL BLB VDD VSS write_driver
xsa BL BLB SAE Q VDD VSS sense_amp
* the column's own control-line and output wiring (spice/wire_loads.spice, from the drawn column)
xcw PRE_N WDE WDE_N DR SAE Q VSS column_wires
.ends column_edge
