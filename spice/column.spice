* column: 16 DICE cells on one bitline pair, with its precharge, write driver and sense
* amplifier. Estimated wire loads stand in for the undrawn layout: per cell, 1.2 fF on each
* bitline (about 4 um of metal1 a cell at 0.3 fF/um with its fringe), lumped at the cell.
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
cbl0 BL VSS 1.2f
cblb0 BLB VSS 1.2f
cbl1 BL VSS 1.2f
cblb1 BLB VSS 1.2f
cbl2 BL VSS 1.2f
cblb2 BLB VSS 1.2f
cbl3 BL VSS 1.2f
cblb3 BLB VSS 1.2f
cbl4 BL VSS 1.2f
cblb4 BLB VSS 1.2f
cbl5 BL VSS 1.2f
cblb5 BLB VSS 1.2f
cbl6 BL VSS 1.2f
cblb6 BLB VSS 1.2f
cbl7 BL VSS 1.2f
cblb7 BLB VSS 1.2f
cbl8 BL VSS 1.2f
cblb8 BLB VSS 1.2f
cbl9 BL VSS 1.2f
cblb9 BLB VSS 1.2f
cbl10 BL VSS 1.2f
cblb10 BLB VSS 1.2f
cbl11 BL VSS 1.2f
cblb11 BLB VSS 1.2f
cbl12 BL VSS 1.2f
cblb12 BLB VSS 1.2f
cbl13 BL VSS 1.2f
cblb13 BLB VSS 1.2f
cbl14 BL VSS 1.2f
cblb14 BLB VSS 1.2f
cbl15 BL VSS 1.2f
cblb15 BLB VSS 1.2f
xpre PRE_N BL BLB VDD precharge
xwd DR WDE WDE_N BL BLB VDD VSS write_driver
xsa BL BLB SAE Q VDD VSS sense_amp
.ends column
