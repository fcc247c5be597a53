v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense enable timer: a replica bitline of one cell, fired by any predecoded line, sets SAE from E0} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} 80 -100 0 0 {name=p1 lab=PL0}
C {ipin.sym} 220 -100 0 0 {name=p2 lab=PL1}
C {ipin.sym} 360 -100 0 0 {name=p3 lab=PL2}
C {ipin.sym} 500 -100 0 0 {name=p4 lab=PL3}
C {ipin.sym} 640 -100 0 0 {name=p5 lab=RDE}
C {ipin.sym} 780 -100 0 0 {name=p6 lab=PRE_N}
C {iopin.sym} 920 -100 0 0 {name=p7 lab=RBL}
C {opin.sym} 1060 -100 0 0 {name=p8 lab=SAE}
C {iopin.sym} 1200 -100 0 0 {name=p9 lab=VDD}
C {iopin.sym} 1340 -100 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 40 0 0 {name=MNA0
L=0.15
W=1.68
nf=1
ad=0.4872
as=0.4872
pd=3.94
ps=3.94
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 40 0 0 {name=l0g sig_type=std_logic lab=PL0}
C {lab_pin.sym} 140 10 0 1 {name=l0t sig_type=std_logic lab=NA}
C {lab_pin.sym} 140 70 0 1 {name=l0b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 40 0 1 {name=l0k sig_type=std_logic lab=VSS}
T {replica wordline: NOR of PL0, PL1 pulls NA down when any line of the predecoder rises, as a row driver's NAND pulls WLB; 1.68 (twice 0.84) into NA's 3 fF of drawn wire and the replica wordline NAND's 3 um of gate} 250 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 40 0 0 {name=MNA1
L=0.15
W=1.68
nf=1
ad=0.4872
as=0.4872
pd=3.94
ps=3.94
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 40 0 0 {name=l1g sig_type=std_logic lab=PL1}
C {lab_pin.sym} 840 10 0 1 {name=l1t sig_type=std_logic lab=NA}
C {lab_pin.sym} 840 70 0 1 {name=l1b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 40 0 1 {name=l1k sig_type=std_logic lab=VSS}
T {same, PL1; each line sees 2.5 um more gate, against one row driver's 1.84} 950 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 40 0 0 {name=MPA0
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 40 0 0 {name=l2g sig_type=std_logic lab=PL0}
C {lab_pin.sym} 1540 10 0 1 {name=l2t sig_type=std_logic lab=NAM}
C {lab_pin.sym} 1540 70 0 1 {name=l2b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 40 0 1 {name=l2k sig_type=std_logic lab=VDD}
T {NOR pull-up stack: restores NA between accesses, off the timed edge} 1650 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 220 0 0 {name=MPA1
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 220 0 0 {name=l3g sig_type=std_logic lab=PL1}
C {lab_pin.sym} 140 190 0 1 {name=l3t sig_type=std_logic lab=NA}
C {lab_pin.sym} 140 250 0 1 {name=l3b sig_type=std_logic lab=NAM}
C {lab_pin.sym} 140 220 0 1 {name=l3k sig_type=std_logic lab=VDD}
T {NOR pull-up stack, second device} 250 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 220 0 0 {name=MNB0
L=0.15
W=1.68
nf=1
ad=0.4872
as=0.4872
pd=3.94
ps=3.94
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=l4g sig_type=std_logic lab=PL2}
C {lab_pin.sym} 840 190 0 1 {name=l4t sig_type=std_logic lab=NB}
C {lab_pin.sym} 840 250 0 1 {name=l4b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 220 0 1 {name=l4k sig_type=std_logic lab=VSS}
T {the same NOR for PL2, PL3, N 1.68 as MNA0} 950 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 220 0 0 {name=MNB1
L=0.15
W=1.68
nf=1
ad=0.4872
as=0.4872
pd=3.94
ps=3.94
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 220 0 0 {name=l5g sig_type=std_logic lab=PL3}
C {lab_pin.sym} 1540 190 0 1 {name=l5t sig_type=std_logic lab=NB}
C {lab_pin.sym} 1540 250 0 1 {name=l5b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 220 0 1 {name=l5k sig_type=std_logic lab=VSS}
T {the same NOR for PL2, PL3, N 1.68 as MNA0} 1650 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 400 0 0 {name=MPB0
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 400 0 0 {name=l6g sig_type=std_logic lab=PL2}
C {lab_pin.sym} 140 370 0 1 {name=l6t sig_type=std_logic lab=NBM}
C {lab_pin.sym} 140 430 0 1 {name=l6b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 400 0 1 {name=l6k sig_type=std_logic lab=VDD}
T {NOR pull-up stack} 250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 400 0 0 {name=MPB1
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 400 0 0 {name=l7g sig_type=std_logic lab=PL3}
C {lab_pin.sym} 840 370 0 1 {name=l7t sig_type=std_logic lab=NB}
C {lab_pin.sym} 840 430 0 1 {name=l7b sig_type=std_logic lab=NBM}
C {lab_pin.sym} 840 400 0 1 {name=l7k sig_type=std_logic lab=VDD}
T {NOR pull-up stack} 950 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 400 0 0 {name=MPW0
L=0.15
W=2.0
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 400 0 0 {name=l8g sig_type=std_logic lab=NA}
C {lab_pin.sym} 1540 370 0 1 {name=l8t sig_type=std_logic lab=RWL}
C {lab_pin.sym} 1540 430 0 1 {name=l8b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 400 0 1 {name=l8k sig_type=std_logic lab=VDD}
T {replica wordline driver, NAND of NA, NB: RWL rises one gate after PL as WL does; 2.0 um into two access gates and 4.7 fF of drawn wire (the row driver's P is 4.35 into a wordline)} 1650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 580 0 0 {name=MPW1
L=0.15
W=2.0
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 580 0 0 {name=l9g sig_type=std_logic lab=NB}
C {lab_pin.sym} 140 550 0 1 {name=l9t sig_type=std_logic lab=RWL}
C {lab_pin.sym} 140 610 0 1 {name=l9b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 580 0 1 {name=l9k sig_type=std_logic lab=VDD}
T {same, NB, 2.0} 250 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 580 0 0 {name=MNW0
L=0.15
W=1.0
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 580 0 0 {name=l10g sig_type=std_logic lab=NA}
C {lab_pin.sym} 840 550 0 1 {name=l10t sig_type=std_logic lab=RWL}
C {lab_pin.sym} 840 610 0 1 {name=l10b sig_type=std_logic lab=NWM}
C {lab_pin.sym} 840 580 0 1 {name=l10k sig_type=std_logic lab=VSS}
T {NAND stack: drops RWL at F0 when PL falls} 950 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 580 0 0 {name=MNW1
L=0.15
W=1.0
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 580 0 0 {name=l11g sig_type=std_logic lab=NB}
C {lab_pin.sym} 1540 550 0 1 {name=l11t sig_type=std_logic lab=NWM}
C {lab_pin.sym} 1540 610 0 1 {name=l11b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 580 0 1 {name=l11k sig_type=std_logic lab=VSS}
T {NAND stack, second device} 1650 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 760 0 0 {name=MAR1
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 760 0 0 {name=l12g sig_type=std_logic lab=RWL}
C {lab_pin.sym} 140 730 0 1 {name=l12t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 140 790 0 1 {name=l12b sig_type=std_logic lab=NR1}
C {lab_pin.sym} 140 760 0 1 {name=l12k sig_type=std_logic lab=VSS}
T {replica cell, access: the DICE cell's own (0.42 / 0.3); one cell of two stacks (X1 and X3) pulls RBL as a cell pulls its bitline, but RBL is lighter than a bitline (no equaliser, one precharge device, no write driver or sense amplifier on it) and RWL drives two gates, not a wordline's 64 and 38 fF: a replica set to fire early; three and two cells fired SAE before a latch node had followed the read past a strike-dragged bitline (sf process at 1.62 V, -40 C)} 250 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 760 0 0 {name=MDR1
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 760 0 0 {name=l13g sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 730 0 1 {name=l13t sig_type=std_logic lab=NR1}
C {lab_pin.sym} 840 790 0 1 {name=l13b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 760 0 1 {name=l13k sig_type=std_logic lab=VSS}
T {replica pull-down: the cell's (0.84 / 0.15), gate held high as on the side of a stored 0} 950 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 760 0 0 {name=MAR2
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 760 0 0 {name=l14g sig_type=std_logic lab=RWL}
C {lab_pin.sym} 1540 730 0 1 {name=l14t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1540 790 0 1 {name=l14b sig_type=std_logic lab=NR2}
C {lab_pin.sym} 1540 760 0 1 {name=l14k sig_type=std_logic lab=VSS}
T {replica cell, access: the DICE cell's own (0.42 / 0.3); one cell of two stacks (X1 and X3) pulls RBL as a cell pulls its bitline, but RBL is lighter than a bitline (no equaliser, one precharge device, no write driver or sense amplifier on it) and RWL drives two gates, not a wordline's 64 and 38 fF: a replica set to fire early; three and two cells fired SAE before a latch node had followed the read past a strike-dragged bitline (sf process at 1.62 V, -40 C)} 1650 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 940 0 0 {name=MDR2
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 940 0 0 {name=l15g sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 910 0 1 {name=l15t sig_type=std_logic lab=NR2}
C {lab_pin.sym} 140 970 0 1 {name=l15b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 940 0 1 {name=l15k sig_type=std_logic lab=VSS}
T {replica pull-down: the cell's (0.84 / 0.15), gate held high as on the side of a stored 0} 250 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 940 0 0 {name=MDL1
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 940 0 0 {name=l16g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 910 0 1 {name=l16t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 840 970 0 1 {name=l16b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 940 0 1 {name=l16k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 950 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 940 0 0 {name=MDL2
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 940 0 0 {name=l17g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 910 0 1 {name=l17t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1540 970 0 1 {name=l17b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 940 0 1 {name=l17k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 1650 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1120 0 0 {name=MDL3
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 1120 0 0 {name=l18g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1090 0 1 {name=l18t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 140 1150 0 1 {name=l18b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1120 0 1 {name=l18k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 250 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1120 0 0 {name=MDL4
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 1120 0 0 {name=l19g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1090 0 1 {name=l19t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 840 1150 0 1 {name=l19b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1120 0 1 {name=l19k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 950 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1120 0 0 {name=MDL5
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 1120 0 0 {name=l20g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1090 0 1 {name=l20t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1540 1150 0 1 {name=l20b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1120 0 1 {name=l20k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 1650 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1300 0 0 {name=MDL6
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 1300 0 0 {name=l21g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1270 0 1 {name=l21t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 140 1330 0 1 {name=l21b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1300 0 1 {name=l21k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 250 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1300 0 0 {name=MDL7
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 1300 0 0 {name=l22g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1270 0 1 {name=l22t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 840 1330 0 1 {name=l22b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1300 0 1 {name=l22k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 950 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1300 0 0 {name=MDL8
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 1300 0 0 {name=l23g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1270 0 1 {name=l23t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1540 1330 0 1 {name=l23b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1300 0 1 {name=l23k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 1650 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1480 0 0 {name=MDL9
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 1480 0 0 {name=l24g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1450 0 1 {name=l24t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 140 1510 0 1 {name=l24b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1480 0 1 {name=l24k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 250 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1480 0 0 {name=MDL10
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 1480 0 0 {name=l25g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1450 0 1 {name=l25t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 840 1510 0 1 {name=l25b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1480 0 1 {name=l25k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 950 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1480 0 0 {name=MDL11
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 1480 0 0 {name=l26g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1450 0 1 {name=l26t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1540 1510 0 1 {name=l26b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1480 0 1 {name=l26k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 1650 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1660 0 0 {name=MDL12
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 1660 0 0 {name=l27g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1630 0 1 {name=l27t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 140 1690 0 1 {name=l27b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1660 0 1 {name=l27k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 250 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1660 0 0 {name=MDL13
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 1660 0 0 {name=l28g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1630 0 1 {name=l28t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 840 1690 0 1 {name=l28b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1660 0 1 {name=l28k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 950 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1660 0 0 {name=MDL14
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 1660 0 0 {name=l29g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1630 0 1 {name=l29t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1540 1690 0 1 {name=l29b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1660 0 1 {name=l29k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 1650 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1840 0 0 {name=MDL15
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 1840 0 0 {name=l30g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1810 0 1 {name=l30t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 140 1870 0 1 {name=l30b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1840 0 1 {name=l30k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 250 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1840 0 0 {name=MDL16
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 1840 0 0 {name=l31g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1810 0 1 {name=l31t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 840 1870 0 1 {name=l31b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1840 0 1 {name=l31k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 950 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1840 0 0 {name=MDL17
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 1840 0 0 {name=l32g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1810 0 1 {name=l32t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1540 1870 0 1 {name=l32b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1840 0 1 {name=l32k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 1650 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 2020 0 0 {name=MDL18
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 2020 0 0 {name=l33g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1990 0 1 {name=l33t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 140 2050 0 1 {name=l33b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2020 0 1 {name=l33k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 250 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2020 0 0 {name=MDL19
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 2020 0 0 {name=l34g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1990 0 1 {name=l34t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 840 2050 0 1 {name=l34b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 2020 0 1 {name=l34k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 950 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2020 0 0 {name=MDL20
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 2020 0 0 {name=l35g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1990 0 1 {name=l35t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1540 2050 0 1 {name=l35b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 2020 0 1 {name=l35k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 1650 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 2200 0 0 {name=MDL21
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 2200 0 0 {name=l36g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2170 0 1 {name=l36t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 140 2230 0 1 {name=l36b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2200 0 1 {name=l36k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 250 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2200 0 0 {name=MDL22
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 2200 0 0 {name=l37g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 2170 0 1 {name=l37t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 840 2230 0 1 {name=l37b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 2200 0 1 {name=l37k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 950 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2200 0 0 {name=MDL23
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 2200 0 0 {name=l38g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 2170 0 1 {name=l38t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1540 2230 0 1 {name=l38b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 2200 0 1 {name=l38k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 1650 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 2380 0 0 {name=MDL24
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 2380 0 0 {name=l39g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2350 0 1 {name=l39t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 140 2410 0 1 {name=l39b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2380 0 1 {name=l39k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 250 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2380 0 0 {name=MDL25
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 2380 0 0 {name=l40g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 2350 0 1 {name=l40t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 840 2410 0 1 {name=l40b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 2380 0 1 {name=l40k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 950 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2380 0 0 {name=MDL26
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 2380 0 0 {name=l41g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 2350 0 1 {name=l41t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1540 2410 0 1 {name=l41b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 2380 0 1 {name=l41k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 1650 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 2560 0 0 {name=MDL27
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 2560 0 0 {name=l42g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2530 0 1 {name=l42t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 140 2590 0 1 {name=l42b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2560 0 1 {name=l42k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 250 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2560 0 0 {name=MDL28
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 2560 0 0 {name=l43g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 2530 0 1 {name=l43t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 840 2590 0 1 {name=l43b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 2560 0 1 {name=l43k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 950 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2560 0 0 {name=MDL29
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 2560 0 0 {name=l44g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 2530 0 1 {name=l44t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1540 2590 0 1 {name=l44b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 2560 0 1 {name=l44k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 1650 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 2740 0 0 {name=MDL30
L=0.3
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 2740 0 0 {name=l45g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2710 0 1 {name=l45t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 140 2770 0 1 {name=l45b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2740 0 1 {name=l45k sig_type=std_logic lab=VSS}
T {the other 15 cells' access devices, off: RBL carries a bitline's junction load} 250 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2740 0 0 {name=MPP
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 2740 0 0 {name=l46g sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 840 2710 0 1 {name=l46t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 840 2770 0 1 {name=l46b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 2740 0 1 {name=l46k sig_type=std_logic lab=VDD}
T {replica precharge: the column's (0.84); restores RBL from E1 and ends SAE} 950 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2740 0 0 {name=MPT
L=0.15
W=3.0
nf=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 2740 0 0 {name=l47g sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1540 2710 0 1 {name=l47t sig_type=std_logic lab=RBT}
C {lab_pin.sym} 1540 2770 0 1 {name=l47b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 2740 0 1 {name=l47k sig_type=std_logic lab=VDD}
T {detector: P 3.0 against N 1.26 (the ratio of 1.0 / 0.42 at three times the width, to drive the NAND's 6 um of N and 2 um of P on RBT and its drawn wire, 4 fF), its threshold near mid-rail (DC, benches/sae_detector.sp, measured at 1.0 / 0.42: 0.893 V at tt 1.8 V; 0.884 V at fs and 0.781 V at ss, 1.62 V; 0.898 V at sf and 0.987 V at ff, 1.98 V): SAE fires once RBL has swung 0.74 V (fs) to 1.08 V (sf)} 1650 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 2920 0 0 {name=MNT
L=0.15
W=1.26
nf=1
ad=0.3654
as=0.3654
pd=3.10
ps=3.10
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 2920 0 0 {name=l48g sig_type=std_logic lab=RBL}
C {lab_pin.sym} 140 2890 0 1 {name=l48t sig_type=std_logic lab=RBT}
C {lab_pin.sym} 140 2950 0 1 {name=l48b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2920 0 1 {name=l48k sig_type=std_logic lab=VSS}
T {detector N: 1.26, three times the minimum, with the P at 3.0: the same threshold} 250 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2920 0 0 {name=MPS0
L=0.15
W=2.0
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 2920 0 0 {name=l49g sig_type=std_logic lab=RBT}
C {lab_pin.sym} 840 2890 0 1 {name=l49t sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 840 2950 0 1 {name=l49b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 2920 0 1 {name=l49k sig_type=std_logic lab=VDD}
T {SAE gate: NAND of RBT and RDE (a read, E0..E1); 2.0 um pull-ups into the driver's 42 um of gate: SAEB's rise ends SAE, not timed} 950 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2920 0 0 {name=MPS1
L=0.15
W=2.0
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 2920 0 0 {name=l50g sig_type=std_logic lab=RDE}
C {lab_pin.sym} 1540 2890 0 1 {name=l50t sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 1540 2950 0 1 {name=l50b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 2920 0 1 {name=l50k sig_type=std_logic lab=VDD}
T {same, RDE: SAE falls as RDE falls at E1} 1650 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 3100 0 0 {name=MNS0
L=0.15
W=6.0
nf=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 3100 0 0 {name=l51g sig_type=std_logic lab=RBT}
C {lab_pin.sym} 140 3070 0 1 {name=l51t sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 140 3130 0 1 {name=l51b sig_type=std_logic lab=NSM}
C {lab_pin.sym} 140 3100 0 1 {name=l51k sig_type=std_logic lab=VSS}
T {NAND stack: RBT, the late input, next to the output; 6.0 (three times 2.0, four fingers): SAEB's fall into the driver's 42 um of gate and 5 fF of drawn wire starts SAE} 250 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 3100 0 0 {name=MNS1
L=0.15
W=6.0
nf=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 3100 0 0 {name=l52g sig_type=std_logic lab=RDE}
C {lab_pin.sym} 840 3070 0 1 {name=l52t sig_type=std_logic lab=NSM}
C {lab_pin.sym} 840 3130 0 1 {name=l52b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 3100 0 1 {name=l52k sig_type=std_logic lab=VSS}
T {NAND stack: RDE, settled long before RBT; 6.0 as MNS0} 950 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 3100 0 0 {name=MPD
L=0.15
W=36.0
nf=1
ad=10.44
as=10.44
pd=72.58
ps=72.58
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 3100 0 0 {name=l53g sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 1540 3070 0 1 {name=l53t sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1540 3130 0 1 {name=l53b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 3100 0 1 {name=l53k sig_type=std_logic lab=VDD}
T {SAE driver: 36 um (12 gave a 0.33 ns rise at ss -40 C on the drawn macro, and the columns' SAE buffers switched late on its slow edge) into the line across 16 columns, 16 x (8.9 fF of gate + 12.2 fF of own wiring) + 18 fF of line between the columns, about 356 fF (the drawn macro: 233 fF of wire with its coupling, about 375 fF)} 1650 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 3280 0 0 {name=MND
L=0.15
W=6.0
nf=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 3280 0 0 {name=l54g sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 140 3250 0 1 {name=l54t sig_type=std_logic lab=SAE}
C {lab_pin.sym} 140 3310 0 1 {name=l54b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 3280 0 1 {name=l54k sig_type=std_logic lab=VSS}
T {SAE driver N: half the P, SAE's fall is not timed} 250 3260 0 0 0.2 0.2 {}
