v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row driver: WL = PA and PB (NAND2 + WL inverter)} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} 80 -100 0 0 {name=p1 lab=PA}
C {ipin.sym} 220 -100 0 0 {name=p2 lab=PB}
C {opin.sym} 360 -100 0 0 {name=p3 lab=WL}
C {iopin.sym} 500 -100 0 0 {name=p4 lab=VDD}
C {iopin.sym} 640 -100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 40 0 0 {name=MNa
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
C {lab_pin.sym} 100 40 0 0 {name=l0g sig_type=std_logic lab=PA}
C {lab_pin.sym} 140 10 0 1 {name=l0t sig_type=std_logic lab=WLB}
C {lab_pin.sym} 140 70 0 1 {name=l0b sig_type=std_logic lab=S1}
C {lab_pin.sym} 140 40 0 1 {name=l0k sig_type=std_logic lab=VSS}
T {NAND2 stack of 2: W=1.0 for a fast WLB fall} 250 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 40 0 0 {name=MNb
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
C {lab_pin.sym} 800 40 0 0 {name=l1g sig_type=std_logic lab=PB}
C {lab_pin.sym} 840 10 0 1 {name=l1t sig_type=std_logic lab=S1}
C {lab_pin.sym} 840 70 0 1 {name=l1b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 40 0 1 {name=l1k sig_type=std_logic lab=VSS}
T {NAND2 stack of 2: W=1.0 for a fast WLB fall} 950 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 40 0 0 {name=MPa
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
C {lab_pin.sym} 1500 40 0 0 {name=l2g sig_type=std_logic lab=PA}
C {lab_pin.sym} 1540 10 0 1 {name=l2t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 70 0 1 {name=l2b sig_type=std_logic lab=WLB}
C {lab_pin.sym} 1540 40 0 1 {name=l2k sig_type=std_logic lab=VDD}
T {NAND2 pull-ups in parallel: 0.84 each} 1650 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 220 0 0 {name=MPb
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
C {lab_pin.sym} 100 220 0 0 {name=l3g sig_type=std_logic lab=PB}
C {lab_pin.sym} 140 190 0 1 {name=l3t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 250 0 1 {name=l3b sig_type=std_logic lab=WLB}
C {lab_pin.sym} 140 220 0 1 {name=l3k sig_type=std_logic lab=VDD}
T {NAND2 pull-ups in parallel: 0.84 each} 250 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 220 0 0 {name=MNo
L=0.15
W=1.5
nf=1
ad=0.435
as=0.435
pd=3.58
ps=3.58
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=l4g sig_type=std_logic lab=WLB}
C {lab_pin.sym} 840 190 0 1 {name=l4t sig_type=std_logic lab=WL}
C {lab_pin.sym} 840 250 0 1 {name=l4b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 220 0 1 {name=l4k sig_type=std_logic lab=VSS}
T {WL driver: 16 cells x 2 access gates plus wire} 950 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 220 0 0 {name=MPo
L=0.15
W=4.35
nf=1
ad=1.2615
as=1.2615
pd=9.28
ps=9.28
mult=1
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 220 0 0 {name=l5g sig_type=std_logic lab=WLB}
C {lab_pin.sym} 1540 190 0 1 {name=l5t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 250 0 1 {name=l5b sig_type=std_logic lab=WL}
C {lab_pin.sym} 1540 220 0 1 {name=l5k sig_type=std_logic lab=VDD}
T {WL driver: P 4.35 (three fingers of 1.45, the most the row's height holds): the drawn wordline is 44 fF of wire and 64 access gates; its faster rise keeps the bitline's swing at SAE as the timer's faster SAE driver takes time out} 1650 200 0 0 0.2 0.2 {}
