v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch sense amp with PMOS and NMOS isolation; SAE-derived pulse captures SAT into the Q latch} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} 80 -100 0 0 {name=p1 lab=BL}
C {iopin.sym} 220 -100 0 0 {name=p2 lab=BLB}
C {ipin.sym} 360 -100 0 0 {name=p3 lab=SAE}
C {opin.sym} 500 -100 0 0 {name=p4 lab=Q}
C {iopin.sym} 640 -100 0 0 {name=p5 lab=VDD}
C {iopin.sym} 780 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 120 40 0 0 {name=MPI1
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 40 0 0 {name=l0g sig_type=std_logic lab=SAE}
C {lab_pin.sym} 140 10 0 1 {name=l0t sig_type=std_logic lab=SAT}
C {lab_pin.sym} 140 70 0 1 {name=l0b sig_type=std_logic lab=BL}
C {lab_pin.sym} 140 40 0 1 {name=l0k sig_type=std_logic lab=VDD}
T {isolation: passes the bitlines while SAE is low, cuts them off when the latch fires} 250 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 40 0 0 {name=MPI2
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 40 0 0 {name=l1g sig_type=std_logic lab=SAE}
C {lab_pin.sym} 840 10 0 1 {name=l1t sig_type=std_logic lab=SAC}
C {lab_pin.sym} 840 70 0 1 {name=l1b sig_type=std_logic lab=BLB}
C {lab_pin.sym} 840 40 0 1 {name=l1k sig_type=std_logic lab=VDD}
T {isolation: passes the bitlines while SAE is low, cuts them off when the latch fires} 950 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 40 0 0 {name=MNL1
L=0.3
W=2.0
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 40 0 0 {name=l2g sig_type=std_logic lab=SAC}
C {lab_pin.sym} 1540 10 0 1 {name=l2t sig_type=std_logic lab=SAT}
C {lab_pin.sym} 1540 70 0 1 {name=l2b sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1540 40 0 1 {name=l2k sig_type=std_logic lab=VSS}
T {latch N: L=0.3 for matching (low offset), 2x P for fast regeneration} 1650 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 220 0 0 {name=MNL2
L=0.3
W=2.0
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 220 0 0 {name=l3g sig_type=std_logic lab=SAT}
C {lab_pin.sym} 140 190 0 1 {name=l3t sig_type=std_logic lab=SAC}
C {lab_pin.sym} 140 250 0 1 {name=l3b sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 140 220 0 1 {name=l3k sig_type=std_logic lab=VSS}
T {latch N: L=0.3 for matching (low offset), 2x P for fast regeneration} 250 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 220 0 0 {name=MPL1
L=0.3
W=1.0
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=l4g sig_type=std_logic lab=SAC}
C {lab_pin.sym} 840 190 0 1 {name=l4t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 250 0 1 {name=l4b sig_type=std_logic lab=SAT}
C {lab_pin.sym} 840 220 0 1 {name=l4k sig_type=std_logic lab=VDD}
T {latch P: L=0.3 for matching, restores the high side} 950 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 220 0 0 {name=MPL2
L=0.3
W=1.0
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 220 0 0 {name=l5g sig_type=std_logic lab=SAT}
C {lab_pin.sym} 1540 190 0 1 {name=l5t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 250 0 1 {name=l5b sig_type=std_logic lab=SAC}
C {lab_pin.sym} 1540 220 0 1 {name=l5k sig_type=std_logic lab=VDD}
T {latch P: L=0.3 for matching, restores the high side} 1650 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 400 0 0 {name=MNT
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 400 0 0 {name=l6g sig_type=std_logic lab=SAE}
C {lab_pin.sym} 140 370 0 1 {name=l6t sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 140 430 0 1 {name=l6b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 400 0 1 {name=l6k sig_type=std_logic lab=VSS}
T {tail: 2.0 so it does not limit regeneration} 250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 400 0 0 {name=MND1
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
C {lab_pin.sym} 800 400 0 0 {name=l7g sig_type=std_logic lab=SAE}
C {lab_pin.sym} 840 370 0 1 {name=l7t sig_type=std_logic lab=SDB}
C {lab_pin.sym} 840 430 0 1 {name=l7b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 400 0 1 {name=l7k sig_type=std_logic lab=VSS}
T {SAE buffer: N 2x, so SDB falls fast when SAE rises (the window opens on that edge) into its drawn wire} 950 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 400 0 0 {name=MPD1
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 400 0 0 {name=l8g sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1540 370 0 1 {name=l8t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 430 0 1 {name=l8b sig_type=std_logic lab=SDB}
C {lab_pin.sym} 1540 400 0 1 {name=l8k sig_type=std_logic lab=VDD}
T {SAE buffer: minimum inverters} 1650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 580 0 0 {name=MND2
L=0.15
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
C {lab_pin.sym} 100 580 0 0 {name=l9g sig_type=std_logic lab=SDB}
C {lab_pin.sym} 140 550 0 1 {name=l9t sig_type=std_logic lab=SD1}
C {lab_pin.sym} 140 610 0 1 {name=l9b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 580 0 1 {name=l9k sig_type=std_logic lab=VSS}
T {SAE buffer: minimum inverters} 250 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 580 0 0 {name=MPD2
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 580 0 0 {name=l10g sig_type=std_logic lab=SDB}
C {lab_pin.sym} 840 550 0 1 {name=l10t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 610 0 1 {name=l10b sig_type=std_logic lab=SD1}
C {lab_pin.sym} 840 580 0 1 {name=l10k sig_type=std_logic lab=VDD}
T {SAE buffer: P 4x, so SD1 rises fast into the delay stage, the NAND and its drawn wire (about 6 fF)} 950 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 580 0 0 {name=MND3
L=0.5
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
C {lab_pin.sym} 1500 580 0 0 {name=l11g sig_type=std_logic lab=SD1}
C {lab_pin.sym} 1540 550 0 1 {name=l11t sig_type=std_logic lab=SD3}
C {lab_pin.sym} 1540 610 0 1 {name=l11b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 580 0 1 {name=l11k sig_type=std_logic lab=VSS}
T {long-L delay stage, L=0.5, W=0.84 so that its own gates outweigh the drawn wire on SD3, SD4 and SD2N: on the extracted core the Q enable window closes 0.4 ns or more before SAE falls at ss -40 C and lasts 0.4 ns or more at ff} 1650 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 760 0 0 {name=MPD3
L=0.5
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
C {lab_pin.sym} 100 760 0 0 {name=l12g sig_type=std_logic lab=SD1}
C {lab_pin.sym} 140 730 0 1 {name=l12t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 790 0 1 {name=l12b sig_type=std_logic lab=SD3}
C {lab_pin.sym} 140 760 0 1 {name=l12k sig_type=std_logic lab=VDD}
T {long-L delay stage, L=0.5, W=0.84 so that its own gates outweigh the drawn wire on SD3, SD4 and SD2N: on the extracted core the Q enable window closes 0.4 ns or more before SAE falls at ss -40 C and lasts 0.4 ns or more at ff} 250 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 760 0 0 {name=MND4
L=0.5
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
C {lab_pin.sym} 800 760 0 0 {name=l13g sig_type=std_logic lab=SD3}
C {lab_pin.sym} 840 730 0 1 {name=l13t sig_type=std_logic lab=SD4}
C {lab_pin.sym} 840 790 0 1 {name=l13b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 760 0 1 {name=l13k sig_type=std_logic lab=VSS}
T {long-L delay stage, L=0.5, W=0.84 so that its own gates outweigh the drawn wire on SD3, SD4 and SD2N: on the extracted core the Q enable window closes 0.4 ns or more before SAE falls at ss -40 C and lasts 0.4 ns or more at ff} 950 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 760 0 0 {name=MPD4
L=0.5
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
C {lab_pin.sym} 1500 760 0 0 {name=l14g sig_type=std_logic lab=SD3}
C {lab_pin.sym} 1540 730 0 1 {name=l14t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 790 0 1 {name=l14b sig_type=std_logic lab=SD4}
C {lab_pin.sym} 1540 760 0 1 {name=l14k sig_type=std_logic lab=VDD}
T {long-L delay stage, L=0.5, W=0.84 so that its own gates outweigh the drawn wire on SD3, SD4 and SD2N: on the extracted core the Q enable window closes 0.4 ns or more before SAE falls at ss -40 C and lasts 0.4 ns or more at ff} 1650 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 940 0 0 {name=MND5
L=0.5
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
C {lab_pin.sym} 100 940 0 0 {name=l15g sig_type=std_logic lab=SD4}
C {lab_pin.sym} 140 910 0 1 {name=l15t sig_type=std_logic lab=SD2N}
C {lab_pin.sym} 140 970 0 1 {name=l15b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 940 0 1 {name=l15k sig_type=std_logic lab=VSS}
T {long-L delay stage, L=0.5, W=0.84 so that its own gates outweigh the drawn wire on SD3, SD4 and SD2N: on the extracted core the Q enable window closes 0.4 ns or more before SAE falls at ss -40 C and lasts 0.4 ns or more at ff} 250 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 940 0 0 {name=MPD5
L=0.5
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
C {lab_pin.sym} 800 940 0 0 {name=l16g sig_type=std_logic lab=SD4}
C {lab_pin.sym} 840 910 0 1 {name=l16t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 970 0 1 {name=l16b sig_type=std_logic lab=SD2N}
C {lab_pin.sym} 840 940 0 1 {name=l16k sig_type=std_logic lab=VDD}
T {long-L delay stage, L=0.5, W=0.84 so that its own gates outweigh the drawn wire on SD3, SD4 and SD2N: on the extracted core the Q enable window closes 0.4 ns or more before SAE falls at ss -40 C and lasts 0.4 ns or more at ff} 950 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 940 0 0 {name=MNG1
L=0.15
W=1.26
nf=1
ad=0.3654
as=0.3654
pd=3.1
ps=3.1
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 940 0 0 {name=l17g sig_type=std_logic lab=SD1}
C {lab_pin.sym} 1540 910 0 1 {name=l17t sig_type=std_logic lab=ENS}
C {lab_pin.sym} 1540 970 0 1 {name=l17b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 940 0 1 {name=l17k sig_type=std_logic lab=VSS}
T {pulse NAND2(SD1, SD2N) stack of 2: 3x (1.26), ENN falls fast into its drawn wire (about 8 fF)} 1650 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1120 0 0 {name=MNG2
L=0.15
W=1.26
nf=1
ad=0.3654
as=0.3654
pd=3.1
ps=3.1
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 1120 0 0 {name=l18g sig_type=std_logic lab=SD2N}
C {lab_pin.sym} 140 1090 0 1 {name=l18t sig_type=std_logic lab=ENN}
C {lab_pin.sym} 140 1150 0 1 {name=l18b sig_type=std_logic lab=ENS}
C {lab_pin.sym} 140 1120 0 1 {name=l18k sig_type=std_logic lab=VSS}
T {pulse NAND2(SD1, SD2N) stack of 2: 3x (1.26), as MNG1} 250 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1120 0 0 {name=MPG1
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
C {lab_pin.sym} 800 1120 0 0 {name=l19g sig_type=std_logic lab=SD1}
C {lab_pin.sym} 840 1090 0 1 {name=l19t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 1150 0 1 {name=l19b sig_type=std_logic lab=ENN}
C {lab_pin.sym} 840 1120 0 1 {name=l19k sig_type=std_logic lab=VDD}
T {pulse NAND2 pull-ups in parallel: 2x, ENN rises (the window closes) into its drawn wire} 950 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1120 0 0 {name=MPG2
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
C {lab_pin.sym} 1500 1120 0 0 {name=l20g sig_type=std_logic lab=SD2N}
C {lab_pin.sym} 1540 1090 0 1 {name=l20t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 1150 0 1 {name=l20b sig_type=std_logic lab=ENN}
C {lab_pin.sym} 1540 1120 0 1 {name=l20k sig_type=std_logic lab=VDD}
T {pulse NAND2 pull-ups in parallel: 2x, as MPG1} 1650 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1300 0 0 {name=MNG3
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
C {lab_pin.sym} 100 1300 0 0 {name=l21g sig_type=std_logic lab=ENN}
C {lab_pin.sym} 140 1270 0 1 {name=l21t sig_type=std_logic lab=EN}
C {lab_pin.sym} 140 1330 0 1 {name=l21b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1300 0 1 {name=l21k sig_type=std_logic lab=VSS}
T {EN inverter: N 2x, EN falls (the window closes) into its drawn wire} 250 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1300 0 0 {name=MPG3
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 1300 0 0 {name=l22g sig_type=std_logic lab=ENN}
C {lab_pin.sym} 840 1270 0 1 {name=l22t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 1330 0 1 {name=l22b sig_type=std_logic lab=EN}
C {lab_pin.sym} 840 1300 0 1 {name=l22k sig_type=std_logic lab=VDD}
T {EN inverter: P = 2x N, 4x minimum, EN rises fast into its drawn wire (about 8 fF)} 950 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1300 0 0 {name=MPC1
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
C {lab_pin.sym} 1500 1300 0 0 {name=l23g sig_type=std_logic lab=ENN}
C {lab_pin.sym} 1540 1270 0 1 {name=l23t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 1330 0 1 {name=l23b sig_type=std_logic lab=CP}
C {lab_pin.sym} 1540 1300 0 1 {name=l23k sig_type=std_logic lab=VDD}
T {clocked inverter: captures SAT into QI during the enable window} 1650 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 1480 0 0 {name=MPC2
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
C {lab_pin.sym} 100 1480 0 0 {name=l24g sig_type=std_logic lab=SAT}
C {lab_pin.sym} 140 1450 0 1 {name=l24t sig_type=std_logic lab=CP}
C {lab_pin.sym} 140 1510 0 1 {name=l24b sig_type=std_logic lab=QI}
C {lab_pin.sym} 140 1480 0 1 {name=l24k sig_type=std_logic lab=VDD}
T {clocked inverter: captures SAT into QI during the enable window} 250 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1480 0 0 {name=MNC2
L=0.15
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
C {lab_pin.sym} 800 1480 0 0 {name=l25g sig_type=std_logic lab=SAT}
C {lab_pin.sym} 840 1450 0 1 {name=l25t sig_type=std_logic lab=QI}
C {lab_pin.sym} 840 1510 0 1 {name=l25b sig_type=std_logic lab=CN}
C {lab_pin.sym} 840 1480 0 1 {name=l25k sig_type=std_logic lab=VSS}
T {clocked inverter: captures SAT into QI during the enable window} 950 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1480 0 0 {name=MNC1
L=0.15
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
C {lab_pin.sym} 1500 1480 0 0 {name=l26g sig_type=std_logic lab=EN}
C {lab_pin.sym} 1540 1450 0 1 {name=l26t sig_type=std_logic lab=CN}
C {lab_pin.sym} 1540 1510 0 1 {name=l26b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1480 0 1 {name=l26k sig_type=std_logic lab=VSS}
T {clocked inverter: captures SAT into QI during the enable window} 1650 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 1660 0 0 {name=MPK
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 1660 0 0 {name=l27g sig_type=std_logic lab=Q}
C {lab_pin.sym} 140 1630 0 1 {name=l27t sig_type=std_logic lab=KP}
C {lab_pin.sym} 140 1690 0 1 {name=l27b sig_type=std_logic lab=QI}
C {lab_pin.sym} 140 1660 0 1 {name=l27k sig_type=std_logic lab=VDD}
T {keeper, clocked (with MPKE, MNKE): off while the enable window is open, so nothing fights the clocked inverter; minimum size, it only holds QI} 250 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1660 0 0 {name=MNK
L=0.15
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
C {lab_pin.sym} 800 1660 0 0 {name=l28g sig_type=std_logic lab=Q}
C {lab_pin.sym} 840 1630 0 1 {name=l28t sig_type=std_logic lab=QI}
C {lab_pin.sym} 840 1690 0 1 {name=l28b sig_type=std_logic lab=KN}
C {lab_pin.sym} 840 1660 0 1 {name=l28k sig_type=std_logic lab=VSS}
T {keeper, clocked (with MPKE, MNKE): off while the enable window is open, so nothing fights the clocked inverter; minimum size, it only holds QI} 950 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1660 0 0 {name=MNO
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
C {lab_pin.sym} 1500 1660 0 0 {name=l29g sig_type=std_logic lab=QI}
C {lab_pin.sym} 1540 1630 0 1 {name=l29t sig_type=std_logic lab=Q}
C {lab_pin.sym} 1540 1690 0 1 {name=l29b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1660 0 1 {name=l29k sig_type=std_logic lab=VSS}
T {Q output inverter: P = 2x N, drives the data-out bus} 1650 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 1840 0 0 {name=MPO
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 1840 0 0 {name=l30g sig_type=std_logic lab=QI}
C {lab_pin.sym} 140 1810 0 1 {name=l30t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1870 0 1 {name=l30b sig_type=std_logic lab=Q}
C {lab_pin.sym} 140 1840 0 1 {name=l30k sig_type=std_logic lab=VDD}
T {Q output inverter: P = 2x N, drives the data-out bus} 250 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1840 0 0 {name=MPC1D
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
C {lab_pin.sym} 800 1840 0 0 {name=l31g sig_type=std_logic lab=ENN}
C {lab_pin.sym} 840 1810 0 1 {name=l31t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 1870 0 1 {name=l31b sig_type=std_logic lab=CPD}
C {lab_pin.sym} 840 1840 0 1 {name=l31k sig_type=std_logic lab=VDD}
T {dummy clocked inverter on SAC: equal load on both latch nodes} 950 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1840 0 0 {name=MPC2D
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
C {lab_pin.sym} 1500 1840 0 0 {name=l32g sig_type=std_logic lab=SAC}
C {lab_pin.sym} 1540 1810 0 1 {name=l32t sig_type=std_logic lab=CPD}
C {lab_pin.sym} 1540 1870 0 1 {name=l32b sig_type=std_logic lab=QD}
C {lab_pin.sym} 1540 1840 0 1 {name=l32k sig_type=std_logic lab=VDD}
T {dummy clocked inverter on SAC: equal load on both latch nodes} 1650 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 2020 0 0 {name=MNC2D
L=0.15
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
C {lab_pin.sym} 100 2020 0 0 {name=l33g sig_type=std_logic lab=SAC}
C {lab_pin.sym} 140 1990 0 1 {name=l33t sig_type=std_logic lab=QD}
C {lab_pin.sym} 140 2050 0 1 {name=l33b sig_type=std_logic lab=CND}
C {lab_pin.sym} 140 2020 0 1 {name=l33k sig_type=std_logic lab=VSS}
T {dummy clocked inverter on SAC: equal load on both latch nodes} 250 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2020 0 0 {name=MNC1D
L=0.15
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
C {lab_pin.sym} 800 2020 0 0 {name=l34g sig_type=std_logic lab=EN}
C {lab_pin.sym} 840 1990 0 1 {name=l34t sig_type=std_logic lab=CND}
C {lab_pin.sym} 840 2050 0 1 {name=l34b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 2020 0 1 {name=l34k sig_type=std_logic lab=VSS}
T {dummy clocked inverter on SAC: equal load on both latch nodes} 950 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2020 0 0 {name=MPKD
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 2020 0 0 {name=l35g sig_type=std_logic lab=QDB}
C {lab_pin.sym} 1540 1990 0 1 {name=l35t sig_type=std_logic lab=KPD}
C {lab_pin.sym} 1540 2050 0 1 {name=l35b sig_type=std_logic lab=QD}
C {lab_pin.sym} 1540 2020 0 1 {name=l35k sig_type=std_logic lab=VDD}
T {dummy keeper, clocked like the Q keeper (MPKDE, MNKDE)} 1650 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 2200 0 0 {name=MNKD
L=0.15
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
C {lab_pin.sym} 100 2200 0 0 {name=l36g sig_type=std_logic lab=QDB}
C {lab_pin.sym} 140 2170 0 1 {name=l36t sig_type=std_logic lab=QD}
C {lab_pin.sym} 140 2230 0 1 {name=l36b sig_type=std_logic lab=KND}
C {lab_pin.sym} 140 2200 0 1 {name=l36k sig_type=std_logic lab=VSS}
T {dummy keeper, clocked like the Q keeper (MPKDE, MNKDE)} 250 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2200 0 0 {name=MNOD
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
C {lab_pin.sym} 800 2200 0 0 {name=l37g sig_type=std_logic lab=QD}
C {lab_pin.sym} 840 2170 0 1 {name=l37t sig_type=std_logic lab=QDB}
C {lab_pin.sym} 840 2230 0 1 {name=l37b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 2200 0 1 {name=l37k sig_type=std_logic lab=VSS}
T {dummy output inverter: mirrors the Q output load} 950 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2200 0 0 {name=MPOD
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 2200 0 0 {name=l38g sig_type=std_logic lab=QD}
C {lab_pin.sym} 1540 2170 0 1 {name=l38t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 2230 0 1 {name=l38b sig_type=std_logic lab=QDB}
C {lab_pin.sym} 1540 2200 0 1 {name=l38k sig_type=std_logic lab=VDD}
T {dummy output inverter: mirrors the Q output load} 1650 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 2380 0 0 {name=MPKE
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 2380 0 0 {name=lMPKEg sig_type=std_logic lab=EN}
C {lab_pin.sym} 140 2350 0 1 {name=lMPKEt sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 2410 0 1 {name=lMPKEb sig_type=std_logic lab=KP}
C {lab_pin.sym} 140 2380 0 1 {name=lMPKEk sig_type=std_logic lab=VDD}
T {keeper clock: on only while EN is low (window closed)} 250 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2380 0 0 {name=MNKE
L=0.15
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
C {lab_pin.sym} 800 2380 0 0 {name=lMNKEg sig_type=std_logic lab=ENN}
C {lab_pin.sym} 840 2350 0 1 {name=lMNKEt sig_type=std_logic lab=KN}
C {lab_pin.sym} 840 2410 0 1 {name=lMNKEb sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 2380 0 1 {name=lMNKEk sig_type=std_logic lab=VSS}
T {keeper clock: on only while ENN is high (window closed)} 950 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2380 0 0 {name=MPKDE
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 2380 0 0 {name=lMPKDEg sig_type=std_logic lab=EN}
C {lab_pin.sym} 1540 2350 0 1 {name=lMPKDEt sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 2410 0 1 {name=lMPKDEb sig_type=std_logic lab=KPD}
C {lab_pin.sym} 1540 2380 0 1 {name=lMPKDEk sig_type=std_logic lab=VDD}
T {dummy keeper clock, as MPKE} 1650 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 2560 0 0 {name=MNKDE
L=0.15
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
C {lab_pin.sym} 100 2560 0 0 {name=lMNKDEg sig_type=std_logic lab=ENN}
C {lab_pin.sym} 140 2530 0 1 {name=lMNKDEt sig_type=std_logic lab=KND}
C {lab_pin.sym} 140 2590 0 1 {name=lMNKDEb sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2560 0 1 {name=lMNKDEk sig_type=std_logic lab=VSS}
T {dummy keeper clock, as MNKE} 250 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 2400 0 0 {name=MNI1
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
C {lab_pin.sym} 100 2400 0 0 {name=l90g sig_type=std_logic lab=SDB}
C {lab_pin.sym} 140 2370 0 1 {name=l90t sig_type=std_logic lab=SAT}
C {lab_pin.sym} 140 2430 0 1 {name=l90b sig_type=std_logic lab=BL}
C {lab_pin.sym} 140 2400 0 1 {name=l90k sig_type=std_logic lab=VSS}
T {NMOS isolation beside the PMOS one, gate SDB (SAE inverted): passes a bitline below |Vtp| to the latch, which the PMOS alone clips} 250 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2400 0 0 {name=MNI2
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
C {lab_pin.sym} 800 2400 0 0 {name=l91g sig_type=std_logic lab=SDB}
C {lab_pin.sym} 840 2370 0 1 {name=l91t sig_type=std_logic lab=SAC}
C {lab_pin.sym} 840 2430 0 1 {name=l91b sig_type=std_logic lab=BLB}
C {lab_pin.sym} 840 2400 0 1 {name=l91k sig_type=std_logic lab=VSS}
T {NMOS isolation beside the PMOS one, gate SDB (SAE inverted): passes a bitline below |Vtp| to the latch, which the PMOS alone clips} 950 2380 0 0 0.2 0.2 {}
