* lessflip_sram: the top level's subcircuit, without its includes: the sequencer
* (lessflip_ctrl), the decoder with the sense enable timer, and the array.
* spice/lessflip_sram.spice brings it with the
* schematic array, spice/lessflip_sram_core.spice with the drawn core in place.
.subckt lessflip_sram CLK RST_N CS WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDD VSS
xctrl CLK RST_N CS WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 AR3 AR2 AR1 AR0 AR_N3 AR_N2 AR_N1 AR_N0 DR15 DR14 DR13 DR12 DR11 DR10 DR9 DR8 DR7 DR6 DR5 DR4 DR3 DR2 DR1 DR0 WL_EN PRE_N WDE WDE_N RDE VDD VSS lessflip_ctrl
xdec AR0 AR1 AR2 AR3 AR_N0 AR_N1 AR_N2 AR_N3 WL_EN PRE_N RDE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 SAE VDD VSS decoder
xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N SAE DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS array
* Estimated wire loads of the address lines from the sequencer to both predecoders (40 um).
car0 AR0 VSS 8f
carn0 AR_N0 VSS 8f
car1 AR1 VSS 8f
carn1 AR_N1 VSS 8f
car2 AR2 VSS 8f
carn2 AR_N2 VSS 8f
car3 AR3 VSS 8f
carn3 AR_N3 VSS 8f
cwlen WL_EN VSS 10f
* RDE from the sequencer to the sense enable timer beside the decoder (80 um)
crde RDE VSS 20f
.ends lessflip_sram
