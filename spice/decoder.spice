* decoder: two 2-to-4 predecoders (address bits 1:0 and 3:2), each enabled by WL_EN and by
* precharge being off (PRE_N high), and 16 row drivers, word r = PL(r mod 4) and PH(r div 4).
* Wire loads of the predecoded lines, as drawn (layout/draw_decoder.py; the whole macro's extraction,
* each line's wire with its coupling taken to ground): PL0..PL3 run up the array's height past
* four row drivers, 26.3, 23.7, 23.0, 23.0 fF; PH0..PH3 up to their four rows, 14.3, 15.1, 17.2,
* 17.9 fF (the first estimate, 15 um and 4 fF a line, left out the metal3 verticals' length).
* Beside the row drivers, the sense enable timer (sae_timer): any of PL0..PL3 raises a replica
* wordline one gate later, as a row driver raises its wordline, and one replica cell pulls a
* replica bitline RBL (a column's junctions and wire) down as a cell pulls its bitline. RBL is
* lighter than a bitline (no equaliser, one precharge device, no write driver or sense
* amplifier on it) and the replica wordline drives two gates, not a row's 64 and its wire:
* a replica set to fire early. SAE rises when RBL has fallen past the detector's threshold
* (near mid-rail: a swing of 0.74 V at fs to 1.08 V at sf) during a read (RDE), and falls at
* E1 (RDE falls, precharge restores RBL). So SAE is timed from E0 through the address, the
* predecoder and a bitline's discharge, not from the clock's falling edge.
.subckt decoder AR0 AR1 AR2 AR3 AR_N0 AR_N1 AR_N2 AR_N3 WL_EN PRE_N RDE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 SAE VDD VSS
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
cpl0 PL0 VSS 26.3f
cph0 PH0 VSS 14.3f
cpl1 PL1 VSS 23.7f
cph1 PH1 VSS 15.1f
cpl2 PL2 VSS 23.0f
cph2 PH2 VSS 17.2f
cpl3 PL3 VSS 23.0f
cph3 PH3 VSS 17.9f
xsaet PL0 PL1 PL2 PL3 RDE PRE_N RBL SAE VDD VSS sae_timer
crbl RBL VSS {crbl}
.ends decoder
