* lessflip_sram_macro: the drawn macro's netlist, what its layout is matched against (LVS).
* The same devices and nets as spice/lessflip_sram.spice, without its wire-load capacitors (the
* layout's extraction brings its own): the routed sequencer as plain kit cells
* (build/ctrl/lessflip_ctrl_lvs.spice, `make ctrl`), the decoder with the sense enable timer, and
* 16 columns of 16 DICE cells with their precharge, write driver and sense amplifier. The leaves
* are the xschem cells (build/xschem/*.spice, `make cells`).

* one column: cell xcR on WLR, as spice/column.spice
.subckt macro_column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR SAE Q VDD VSS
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
xpre PRE_N BL BLB VDD precharge
xwd DR WDE WDE_N BL BLB VDD VSS write_driver
xsa BL BLB SAE Q VDD VSS sense_amp
.ends macro_column

* the 16 columns, column c on DRc and Qc, as spice/array.spice
.subckt macro_array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N SAE DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS
xcol0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR0 SAE Q0 VDD VSS macro_column
xcol1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR1 SAE Q1 VDD VSS macro_column
xcol2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR2 SAE Q2 VDD VSS macro_column
xcol3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR3 SAE Q3 VDD VSS macro_column
xcol4 BL4 BLB4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR4 SAE Q4 VDD VSS macro_column
xcol5 BL5 BLB5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR5 SAE Q5 VDD VSS macro_column
xcol6 BL6 BLB6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR6 SAE Q6 VDD VSS macro_column
xcol7 BL7 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR7 SAE Q7 VDD VSS macro_column
xcol8 BL8 BLB8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR8 SAE Q8 VDD VSS macro_column
xcol9 BL9 BLB9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR9 SAE Q9 VDD VSS macro_column
xcol10 BL10 BLB10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR10 SAE Q10 VDD VSS macro_column
xcol11 BL11 BLB11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR11 SAE Q11 VDD VSS macro_column
xcol12 BL12 BLB12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR12 SAE Q12 VDD VSS macro_column
xcol13 BL13 BLB13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR13 SAE Q13 VDD VSS macro_column
xcol14 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR14 SAE Q14 VDD VSS macro_column
xcol15 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR15 SAE Q15 VDD VSS macro_column
.ends macro_array

* the decoder and the sense enable timer, as spice/decoder.spice
.subckt macro_decoder AR0 AR1 AR2 AR3 AR_N0 AR_N1 AR_N2 AR_N3 WL_EN PRE_N RDE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 SAE VDD VSS
xpl AR1 AR_N1 AR0 AR_N0 WL_EN PRE_N PL0 PL1 PL2 PL3 VDD VSS predec2to4
xph AR3 AR_N3 AR2 AR_N2 WL_EN PRE_N PH0 PH1 PH2 PH3 VDD VSS predec2to4
xrow0 PL0 PH0 WL0 VDD VSS row_driver
xrow1 PL1 PH0 WL1 VDD VSS row_driver
xrow2 PL2 PH0 WL2 VDD VSS row_driver
xrow3 PL3 PH0 WL3 VDD VSS row_driver
xrow4 PL0 PH1 WL4 VDD VSS row_driver
xrow5 PL1 PH1 WL5 VDD VSS row_driver
xrow6 PL2 PH1 WL6 VDD VSS row_driver
xrow7 PL3 PH1 WL7 VDD VSS row_driver
xrow8 PL0 PH2 WL8 VDD VSS row_driver
xrow9 PL1 PH2 WL9 VDD VSS row_driver
xrow10 PL2 PH2 WL10 VDD VSS row_driver
xrow11 PL3 PH2 WL11 VDD VSS row_driver
xrow12 PL0 PH3 WL12 VDD VSS row_driver
xrow13 PL1 PH3 WL13 VDD VSS row_driver
xrow14 PL2 PH3 WL14 VDD VSS row_driver
xrow15 PL3 PH3 WL15 VDD VSS row_driver
xsaet PL0 PL1 PL2 PL3 RDE PRE_N RBL SAE VDD VSS sae_timer
.ends macro_decoder

* the macro: the ports of spice/lessflip_sram.spice, in its order
.subckt lessflip_sram_macro CLK RST_N CS WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDD VSS
xctrl CLK RST_N CS WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 AR3 AR2 AR1 AR0 AR_N3 AR_N2 AR_N1 AR_N0 DR15 DR14 DR13 DR12 DR11 DR10 DR9 DR8 DR7 DR6 DR5 DR4 DR3 DR2 DR1 DR0 WL_EN PRE_N WDE WDE_N RDE VDD VSS lessflip_ctrl
xdec AR0 AR1 AR2 AR3 AR_N0 AR_N1 AR_N2 AR_N3 WL_EN PRE_N RDE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 SAE VDD VSS macro_decoder
xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N SAE DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS macro_array
.ends lessflip_sram_macro
