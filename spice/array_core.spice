* array, with the drawn core in place: the same ports as spice/array.spice. Words 13 to 15 of
* columns 13 to 15 are the drawn core (core: a 3 x 3 tile and, under its middle column, that
* column's precharge, write driver and sense amplifier), simulated as its extraction where
* signoff has its layout; column 14 is the critical column at full load (its 13 other cells
* and their bitline wire), and wordlines 13 to 15 the critical rows (13 other cells each,
* and their wire). The other columns and cells are the schematic with wire loads from the
* drawn pitch (spice/wire_loads.spice). Read with spice/array.spice: same column order.
.subckt array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N SAE DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS
xcol0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR0 SAE Q0 VDD VSS column
xcol1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR1 SAE Q1 VDD VSS column
xcol2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR2 SAE Q2 VDD VSS column
xcol3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR3 SAE Q3 VDD VSS column
xcol4 BL4 BLB4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR4 SAE Q4 VDD VSS column
xcol5 BL5 BLB5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR5 SAE Q5 VDD VSS column
xcol6 BL6 BLB6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR6 SAE Q6 VDD VSS column
xcol7 BL7 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR7 SAE Q7 VDD VSS column
xcol8 BL8 BLB8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR8 SAE Q8 VDD VSS column
xcol9 BL9 BLB9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR9 SAE Q9 VDD VSS column
xcol10 BL10 BLB10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR10 SAE Q10 VDD VSS column
xcol11 BL11 BLB11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR11 SAE Q11 VDD VSS column
xcol12 BL12 BLB12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N DR12 SAE Q12 VDD VSS column
xcol13 BL13 BLB13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 PRE_N WDE WDE_N DR13 SAE Q13 VDD VSS column_edge
xcol14 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 VDD VSS column_lower
xcol15 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 PRE_N WDE WDE_N DR15 SAE Q15 VDD VSS column_edge
xcore BL13 BLB13 BL14 BLB14 BL15 BLB15 WL13 WL14 WL15 PRE_N WDE WDE_N DR14 SAE Q14 VDD VSS core
xwires WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WDE WDE_N SAE VSS array_wires
.ends array
