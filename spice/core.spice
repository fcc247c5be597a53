* core: the drawn core of lessflip_sram, a 3 x 3 tile of DICE cells (3 words x 3 bits) and,
* under its middle column (BL1/BLB1), that column's precharge, write driver and sense
* amplifier. Drawn by layout/draw_core.py; no wire loads here, the layout's extraction
* brings its own. Cell xc<row><col> sits on WL<row> and BL<col>/BLB<col>.
.subckt core BL0 BLB0 BL1 BLB1 BL2 BLB2 WL0 WL1 WL2 PRE_N WDE WDE_N DR SAE Q VDD VSS
xc00 BL0 BLB0 WL0 VDD VSS dice_cell
xc01 BL1 BLB1 WL0 VDD VSS dice_cell
xc02 BL2 BLB2 WL0 VDD VSS dice_cell
xc10 BL0 BLB0 WL1 VDD VSS dice_cell
xc11 BL1 BLB1 WL1 VDD VSS dice_cell
xc12 BL2 BLB2 WL1 VDD VSS dice_cell
xc20 BL0 BLB0 WL2 VDD VSS dice_cell
xc21 BL1 BLB1 WL2 VDD VSS dice_cell
xc22 BL2 BLB2 WL2 VDD VSS dice_cell
xpre PRE_N BL1 BLB1 VDD precharge
xwd DR WDE WDE_N BL1 BLB1 VDD VSS write_driver
xsa BL1 BLB1 SAE Q VDD VSS sense_amp
.ends core
