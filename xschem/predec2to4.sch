v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2-to-4 predecoder: NAND3(A1, A0, ENI) + inverter per output; ENI = EN and not PRE_OFF} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} 80 -100 0 0 {name=p1 lab=A1}
C {ipin.sym} 220 -100 0 0 {name=p2 lab=A1_N}
C {ipin.sym} 360 -100 0 0 {name=p3 lab=A0}
C {ipin.sym} 500 -100 0 0 {name=p4 lab=A0_N}
C {ipin.sym} 640 -100 0 0 {name=p5 lab=EN}
C {ipin.sym} 780 -100 0 0 {name=p6 lab=PRE_OFF}
C {opin.sym} 920 -100 0 0 {name=p7 lab=P0}
C {opin.sym} 1060 -100 0 0 {name=p8 lab=P1}
C {opin.sym} 1200 -100 0 0 {name=p9 lab=P2}
C {opin.sym} 1340 -100 0 0 {name=p10 lab=P3}
C {iopin.sym} 1480 -100 0 0 {name=p11 lab=VDD}
C {iopin.sym} 1620 -100 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 40 0 0 {name=MNE1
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
C {lab_pin.sym} 100 40 0 0 {name=l0g sig_type=std_logic lab=EN}
C {lab_pin.sym} 140 10 0 1 {name=l0t sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 140 70 0 1 {name=l0b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 40 0 1 {name=l0k sig_type=std_logic lab=VSS}
T {NAND2(EN, PRE_OFF) stack of 2: 2x width (0.84)} 250 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 40 0 0 {name=MNE2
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
C {lab_pin.sym} 800 40 0 0 {name=l1g sig_type=std_logic lab=PRE_OFF}
C {lab_pin.sym} 840 10 0 1 {name=l1t sig_type=std_logic lab=ENB}
C {lab_pin.sym} 840 70 0 1 {name=l1b sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 840 40 0 1 {name=l1k sig_type=std_logic lab=VSS}
T {NAND2(EN, PRE_OFF) stack of 2: 2x width (0.84)} 950 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 40 0 0 {name=MPE1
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
C {lab_pin.sym} 1500 40 0 0 {name=l2g sig_type=std_logic lab=EN}
C {lab_pin.sym} 1540 10 0 1 {name=l2t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 70 0 1 {name=l2b sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1540 40 0 1 {name=l2k sig_type=std_logic lab=VDD}
T {NAND2 pull-ups in parallel: one on is enough, 0.84} 1650 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 220 0 0 {name=MPE2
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
C {lab_pin.sym} 100 220 0 0 {name=l3g sig_type=std_logic lab=PRE_OFF}
C {lab_pin.sym} 140 190 0 1 {name=l3t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 250 0 1 {name=l3b sig_type=std_logic lab=ENB}
C {lab_pin.sym} 140 220 0 1 {name=l3k sig_type=std_logic lab=VDD}
T {NAND2 pull-ups in parallel: one on is enough, 0.84} 250 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 220 0 0 {name=MNEI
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
C {lab_pin.sym} 800 220 0 0 {name=l4g sig_type=std_logic lab=ENB}
C {lab_pin.sym} 840 190 0 1 {name=l4t sig_type=std_logic lab=ENI}
C {lab_pin.sym} 840 250 0 1 {name=l4b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 220 0 1 {name=l4k sig_type=std_logic lab=VSS}
T {NAND2(EN, PRE_OFF) stack of 2: 2x width (0.84)} 950 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 220 0 0 {name=MPEI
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
C {lab_pin.sym} 1500 220 0 0 {name=l5g sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1540 190 0 1 {name=l5t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 250 0 1 {name=l5b sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1540 220 0 1 {name=l5k sig_type=std_logic lab=VDD}
T {NAND2 pull-ups in parallel: one on is enough, 0.84} 1650 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 400 0 0 {name=MN0a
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
C {lab_pin.sym} 100 400 0 0 {name=l6g sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 140 370 0 1 {name=l6t sig_type=std_logic lab=PB0}
C {lab_pin.sym} 140 430 0 1 {name=l6b sig_type=std_logic lab=S0a}
C {lab_pin.sym} 140 400 0 1 {name=l6k sig_type=std_logic lab=VSS}
T {stack of 3: 1.5x width (1.26)} 250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 400 0 0 {name=MN0b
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
C {lab_pin.sym} 800 400 0 0 {name=l7g sig_type=std_logic lab=A0_N}
C {lab_pin.sym} 840 370 0 1 {name=l7t sig_type=std_logic lab=S0a}
C {lab_pin.sym} 840 430 0 1 {name=l7b sig_type=std_logic lab=S0b}
C {lab_pin.sym} 840 400 0 1 {name=l7k sig_type=std_logic lab=VSS}
T {stack of 3: 1.5x width (1.26)} 950 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 400 0 0 {name=MN0c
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
C {lab_pin.sym} 1500 400 0 0 {name=l8g sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1540 370 0 1 {name=l8t sig_type=std_logic lab=S0b}
C {lab_pin.sym} 1540 430 0 1 {name=l8b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 400 0 1 {name=l8k sig_type=std_logic lab=VSS}
T {stack of 3: 1.5x width (1.26)} 1650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 580 0 0 {name=MP0a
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
C {lab_pin.sym} 100 580 0 0 {name=l9g sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 140 550 0 1 {name=l9t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 610 0 1 {name=l9b sig_type=std_logic lab=PB0}
C {lab_pin.sym} 140 580 0 1 {name=l9k sig_type=std_logic lab=VDD}
T {NAND3 pull-ups in parallel: 0.84 each} 250 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 580 0 0 {name=MP0b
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
C {lab_pin.sym} 800 580 0 0 {name=l10g sig_type=std_logic lab=A0_N}
C {lab_pin.sym} 840 550 0 1 {name=l10t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 610 0 1 {name=l10b sig_type=std_logic lab=PB0}
C {lab_pin.sym} 840 580 0 1 {name=l10k sig_type=std_logic lab=VDD}
T {NAND3 pull-ups in parallel: 0.84 each} 950 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 580 0 0 {name=MP0c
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
C {lab_pin.sym} 1500 580 0 0 {name=l11g sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1540 550 0 1 {name=l11t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 610 0 1 {name=l11b sig_type=std_logic lab=PB0}
C {lab_pin.sym} 1540 580 0 1 {name=l11k sig_type=std_logic lab=VDD}
T {NAND3 pull-ups in parallel: 0.84 each} 1650 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 760 0 0 {name=MN0i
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
C {lab_pin.sym} 100 760 0 0 {name=l12g sig_type=std_logic lab=PB0}
C {lab_pin.sym} 140 730 0 1 {name=l12t sig_type=std_logic lab=P0}
C {lab_pin.sym} 140 790 0 1 {name=l12b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 760 0 1 {name=l12k sig_type=std_logic lab=VSS}
T {output inverter: N 1.68 (2x), for the drawn line: PL 23 to 26 fF, PH 14 to 18 fF of wire past four row drivers, and their gates (7.4 um)} 250 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 760 0 0 {name=MP0i
L=0.15
W=3.36
nf=1
ad=0.9744
as=0.9744
pd=7.30
ps=7.30
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 760 0 0 {name=l13g sig_type=std_logic lab=PB0}
C {lab_pin.sym} 840 730 0 1 {name=l13t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 790 0 1 {name=l13b sig_type=std_logic lab=P0}
C {lab_pin.sym} 840 760 0 1 {name=l13k sig_type=std_logic lab=VDD}
T {output inverter: P = 2x N, 3.36; its rise starts the wordline and the replica (PL 0.05 ns sooner than with 1.68 on the drawn macro at ss -40 C)} 950 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 760 0 0 {name=MN1a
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
C {lab_pin.sym} 1500 760 0 0 {name=l14g sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 1540 730 0 1 {name=l14t sig_type=std_logic lab=PB1}
C {lab_pin.sym} 1540 790 0 1 {name=l14b sig_type=std_logic lab=S1a}
C {lab_pin.sym} 1540 760 0 1 {name=l14k sig_type=std_logic lab=VSS}
T {stack of 3: 1.5x width (1.26)} 1650 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 940 0 0 {name=MN1b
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
C {lab_pin.sym} 100 940 0 0 {name=l15g sig_type=std_logic lab=A0}
C {lab_pin.sym} 140 910 0 1 {name=l15t sig_type=std_logic lab=S1a}
C {lab_pin.sym} 140 970 0 1 {name=l15b sig_type=std_logic lab=S1b}
C {lab_pin.sym} 140 940 0 1 {name=l15k sig_type=std_logic lab=VSS}
T {stack of 3: 1.5x width (1.26)} 250 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 940 0 0 {name=MN1c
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
C {lab_pin.sym} 800 940 0 0 {name=l16g sig_type=std_logic lab=ENI}
C {lab_pin.sym} 840 910 0 1 {name=l16t sig_type=std_logic lab=S1b}
C {lab_pin.sym} 840 970 0 1 {name=l16b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 940 0 1 {name=l16k sig_type=std_logic lab=VSS}
T {stack of 3: 1.5x width (1.26)} 950 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 940 0 0 {name=MP1a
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
C {lab_pin.sym} 1500 940 0 0 {name=l17g sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 1540 910 0 1 {name=l17t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 970 0 1 {name=l17b sig_type=std_logic lab=PB1}
C {lab_pin.sym} 1540 940 0 1 {name=l17k sig_type=std_logic lab=VDD}
T {NAND3 pull-ups in parallel: 0.84 each} 1650 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 1120 0 0 {name=MP1b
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
C {lab_pin.sym} 100 1120 0 0 {name=l18g sig_type=std_logic lab=A0}
C {lab_pin.sym} 140 1090 0 1 {name=l18t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1150 0 1 {name=l18b sig_type=std_logic lab=PB1}
C {lab_pin.sym} 140 1120 0 1 {name=l18k sig_type=std_logic lab=VDD}
T {NAND3 pull-ups in parallel: 0.84 each} 250 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1120 0 0 {name=MP1c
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
C {lab_pin.sym} 800 1120 0 0 {name=l19g sig_type=std_logic lab=ENI}
C {lab_pin.sym} 840 1090 0 1 {name=l19t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 1150 0 1 {name=l19b sig_type=std_logic lab=PB1}
C {lab_pin.sym} 840 1120 0 1 {name=l19k sig_type=std_logic lab=VDD}
T {NAND3 pull-ups in parallel: 0.84 each} 950 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1120 0 0 {name=MN1i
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
C {lab_pin.sym} 1500 1120 0 0 {name=l20g sig_type=std_logic lab=PB1}
C {lab_pin.sym} 1540 1090 0 1 {name=l20t sig_type=std_logic lab=P1}
C {lab_pin.sym} 1540 1150 0 1 {name=l20b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1120 0 1 {name=l20k sig_type=std_logic lab=VSS}
T {output inverter: N 1.68 (2x), for the drawn line: PL 23 to 26 fF, PH 14 to 18 fF of wire past four row drivers, and their gates (7.4 um)} 1650 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 1300 0 0 {name=MP1i
L=0.15
W=3.36
nf=1
ad=0.9744
as=0.9744
pd=7.30
ps=7.30
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 1300 0 0 {name=l21g sig_type=std_logic lab=PB1}
C {lab_pin.sym} 140 1270 0 1 {name=l21t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1330 0 1 {name=l21b sig_type=std_logic lab=P1}
C {lab_pin.sym} 140 1300 0 1 {name=l21k sig_type=std_logic lab=VDD}
T {output inverter: P = 2x N, 3.36; its rise starts the wordline and the replica (PL 0.05 ns sooner than with 1.68 on the drawn macro at ss -40 C)} 250 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1300 0 0 {name=MN2a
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
C {lab_pin.sym} 800 1300 0 0 {name=l22g sig_type=std_logic lab=A1}
C {lab_pin.sym} 840 1270 0 1 {name=l22t sig_type=std_logic lab=PB2}
C {lab_pin.sym} 840 1330 0 1 {name=l22b sig_type=std_logic lab=S2a}
C {lab_pin.sym} 840 1300 0 1 {name=l22k sig_type=std_logic lab=VSS}
T {stack of 3: 1.5x width (1.26)} 950 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1300 0 0 {name=MN2b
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
C {lab_pin.sym} 1500 1300 0 0 {name=l23g sig_type=std_logic lab=A0_N}
C {lab_pin.sym} 1540 1270 0 1 {name=l23t sig_type=std_logic lab=S2a}
C {lab_pin.sym} 1540 1330 0 1 {name=l23b sig_type=std_logic lab=S2b}
C {lab_pin.sym} 1540 1300 0 1 {name=l23k sig_type=std_logic lab=VSS}
T {stack of 3: 1.5x width (1.26)} 1650 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1480 0 0 {name=MN2c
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
C {lab_pin.sym} 100 1480 0 0 {name=l24g sig_type=std_logic lab=ENI}
C {lab_pin.sym} 140 1450 0 1 {name=l24t sig_type=std_logic lab=S2b}
C {lab_pin.sym} 140 1510 0 1 {name=l24b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1480 0 1 {name=l24k sig_type=std_logic lab=VSS}
T {stack of 3: 1.5x width (1.26)} 250 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1480 0 0 {name=MP2a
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
C {lab_pin.sym} 800 1480 0 0 {name=l25g sig_type=std_logic lab=A1}
C {lab_pin.sym} 840 1450 0 1 {name=l25t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 1510 0 1 {name=l25b sig_type=std_logic lab=PB2}
C {lab_pin.sym} 840 1480 0 1 {name=l25k sig_type=std_logic lab=VDD}
T {NAND3 pull-ups in parallel: 0.84 each} 950 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1480 0 0 {name=MP2b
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
C {lab_pin.sym} 1500 1480 0 0 {name=l26g sig_type=std_logic lab=A0_N}
C {lab_pin.sym} 1540 1450 0 1 {name=l26t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 1510 0 1 {name=l26b sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1540 1480 0 1 {name=l26k sig_type=std_logic lab=VDD}
T {NAND3 pull-ups in parallel: 0.84 each} 1650 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 1660 0 0 {name=MP2c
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
C {lab_pin.sym} 100 1660 0 0 {name=l27g sig_type=std_logic lab=ENI}
C {lab_pin.sym} 140 1630 0 1 {name=l27t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1690 0 1 {name=l27b sig_type=std_logic lab=PB2}
C {lab_pin.sym} 140 1660 0 1 {name=l27k sig_type=std_logic lab=VDD}
T {NAND3 pull-ups in parallel: 0.84 each} 250 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1660 0 0 {name=MN2i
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
C {lab_pin.sym} 800 1660 0 0 {name=l28g sig_type=std_logic lab=PB2}
C {lab_pin.sym} 840 1630 0 1 {name=l28t sig_type=std_logic lab=P2}
C {lab_pin.sym} 840 1690 0 1 {name=l28b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1660 0 1 {name=l28k sig_type=std_logic lab=VSS}
T {output inverter: N 1.68 (2x), for the drawn line: PL 23 to 26 fF, PH 14 to 18 fF of wire past four row drivers, and their gates (7.4 um)} 950 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1660 0 0 {name=MP2i
L=0.15
W=3.36
nf=1
ad=0.9744
as=0.9744
pd=7.30
ps=7.30
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 1660 0 0 {name=l29g sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1540 1630 0 1 {name=l29t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 1690 0 1 {name=l29b sig_type=std_logic lab=P2}
C {lab_pin.sym} 1540 1660 0 1 {name=l29k sig_type=std_logic lab=VDD}
T {output inverter: P = 2x N, 3.36; its rise starts the wordline and the replica (PL 0.05 ns sooner than with 1.68 on the drawn macro at ss -40 C)} 1650 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1840 0 0 {name=MN3a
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
C {lab_pin.sym} 100 1840 0 0 {name=l30g sig_type=std_logic lab=A1}
C {lab_pin.sym} 140 1810 0 1 {name=l30t sig_type=std_logic lab=PB3}
C {lab_pin.sym} 140 1870 0 1 {name=l30b sig_type=std_logic lab=S3a}
C {lab_pin.sym} 140 1840 0 1 {name=l30k sig_type=std_logic lab=VSS}
T {stack of 3: 1.5x width (1.26)} 250 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1840 0 0 {name=MN3b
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
C {lab_pin.sym} 800 1840 0 0 {name=l31g sig_type=std_logic lab=A0}
C {lab_pin.sym} 840 1810 0 1 {name=l31t sig_type=std_logic lab=S3a}
C {lab_pin.sym} 840 1870 0 1 {name=l31b sig_type=std_logic lab=S3b}
C {lab_pin.sym} 840 1840 0 1 {name=l31k sig_type=std_logic lab=VSS}
T {stack of 3: 1.5x width (1.26)} 950 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1840 0 0 {name=MN3c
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
C {lab_pin.sym} 1500 1840 0 0 {name=l32g sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1540 1810 0 1 {name=l32t sig_type=std_logic lab=S3b}
C {lab_pin.sym} 1540 1870 0 1 {name=l32b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1840 0 1 {name=l32k sig_type=std_logic lab=VSS}
T {stack of 3: 1.5x width (1.26)} 1650 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 2020 0 0 {name=MP3a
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
C {lab_pin.sym} 100 2020 0 0 {name=l33g sig_type=std_logic lab=A1}
C {lab_pin.sym} 140 1990 0 1 {name=l33t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 2050 0 1 {name=l33b sig_type=std_logic lab=PB3}
C {lab_pin.sym} 140 2020 0 1 {name=l33k sig_type=std_logic lab=VDD}
T {NAND3 pull-ups in parallel: 0.84 each} 250 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2020 0 0 {name=MP3b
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
C {lab_pin.sym} 800 2020 0 0 {name=l34g sig_type=std_logic lab=A0}
C {lab_pin.sym} 840 1990 0 1 {name=l34t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 2050 0 1 {name=l34b sig_type=std_logic lab=PB3}
C {lab_pin.sym} 840 2020 0 1 {name=l34k sig_type=std_logic lab=VDD}
T {NAND3 pull-ups in parallel: 0.84 each} 950 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2020 0 0 {name=MP3c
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
C {lab_pin.sym} 1500 2020 0 0 {name=l35g sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1540 1990 0 1 {name=l35t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 2050 0 1 {name=l35b sig_type=std_logic lab=PB3}
C {lab_pin.sym} 1540 2020 0 1 {name=l35k sig_type=std_logic lab=VDD}
T {NAND3 pull-ups in parallel: 0.84 each} 1650 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 2200 0 0 {name=MN3i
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
C {lab_pin.sym} 100 2200 0 0 {name=l36g sig_type=std_logic lab=PB3}
C {lab_pin.sym} 140 2170 0 1 {name=l36t sig_type=std_logic lab=P3}
C {lab_pin.sym} 140 2230 0 1 {name=l36b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2200 0 1 {name=l36k sig_type=std_logic lab=VSS}
T {output inverter: N 1.68 (2x), for the drawn line: PL 23 to 26 fF, PH 14 to 18 fF of wire past four row drivers, and their gates (7.4 um)} 250 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2200 0 0 {name=MP3i
L=0.15
W=3.36
nf=1
ad=0.9744
as=0.9744
pd=7.30
ps=7.30
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 2200 0 0 {name=l37g sig_type=std_logic lab=PB3}
C {lab_pin.sym} 840 2170 0 1 {name=l37t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 2230 0 1 {name=l37b sig_type=std_logic lab=P3}
C {lab_pin.sym} 840 2200 0 1 {name=l37k sig_type=std_logic lab=VDD}
T {output inverter: P = 2x N, 3.36; its rise starts the wordline and the replica (PL 0.05 ns sooner than with 1.68 on the drawn macro at ss -40 C)} 950 2180 0 0 0.2 0.2 {}
