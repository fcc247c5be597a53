v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write driver: two tri-state inverters, BL = DR, BLB = not DR while WDE} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} 80 -100 0 0 {name=p1 lab=DR}
C {ipin.sym} 220 -100 0 0 {name=p2 lab=WDE}
C {ipin.sym} 360 -100 0 0 {name=p3 lab=WDE_N}
C {iopin.sym} 500 -100 0 0 {name=p4 lab=BL}
C {iopin.sym} 640 -100 0 0 {name=p5 lab=BLB}
C {iopin.sym} 780 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} 920 -100 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 40 0 0 {name=MNI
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
C {lab_pin.sym} 100 40 0 0 {name=l0g sig_type=std_logic lab=DR}
C {lab_pin.sym} 140 10 0 1 {name=l0t sig_type=std_logic lab=DRB}
C {lab_pin.sym} 140 70 0 1 {name=l0b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 40 0 1 {name=l0k sig_type=std_logic lab=VSS}
T {DR inverter: minimum N, drives two gates only} 250 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 40 0 0 {name=MPI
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
C {lab_pin.sym} 800 40 0 0 {name=l1g sig_type=std_logic lab=DR}
C {lab_pin.sym} 840 10 0 1 {name=l1t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 70 0 1 {name=l1b sig_type=std_logic lab=DRB}
C {lab_pin.sym} 840 40 0 1 {name=l1k sig_type=std_logic lab=VDD}
T {DR inverter: P = 2x N} 950 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 40 0 0 {name=MP1a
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
C {lab_pin.sym} 1500 40 0 0 {name=l2g sig_type=std_logic lab=WDE_N}
C {lab_pin.sym} 1540 10 0 1 {name=l2t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 70 0 1 {name=l2b sig_type=std_logic lab=T1P}
C {lab_pin.sym} 1540 40 0 1 {name=l2k sig_type=std_logic lab=VDD}
T {WDE_N header: stack of 2, tri-states the driver on reads} 1650 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 220 0 0 {name=MP1b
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
C {lab_pin.sym} 100 220 0 0 {name=l3g sig_type=std_logic lab=DRB}
C {lab_pin.sym} 140 190 0 1 {name=l3t sig_type=std_logic lab=T1P}
C {lab_pin.sym} 140 250 0 1 {name=l3b sig_type=std_logic lab=BL}
C {lab_pin.sym} 140 220 0 1 {name=l3k sig_type=std_logic lab=VDD}
T {pull-up stack of 2: 2.0, restores the high bitline} 250 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 220 0 0 {name=MN1b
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
C {lab_pin.sym} 800 220 0 0 {name=l4g sig_type=std_logic lab=DRB}
C {lab_pin.sym} 840 190 0 1 {name=l4t sig_type=std_logic lab=BL}
C {lab_pin.sym} 840 250 0 1 {name=l4b sig_type=std_logic lab=T1N}
C {lab_pin.sym} 840 220 0 1 {name=l4k sig_type=std_logic lab=VSS}
T {pull-down stack of 2: 1.5, overpowers the hvt cell pull-up through the access} 950 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 220 0 0 {name=MN1a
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
C {lab_pin.sym} 1500 220 0 0 {name=l5g sig_type=std_logic lab=WDE}
C {lab_pin.sym} 1540 190 0 1 {name=l5t sig_type=std_logic lab=T1N}
C {lab_pin.sym} 1540 250 0 1 {name=l5b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 220 0 1 {name=l5k sig_type=std_logic lab=VSS}
T {WDE footer: stack of 2, tri-states the driver on reads} 1650 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 400 0 0 {name=MP2a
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
C {lab_pin.sym} 100 400 0 0 {name=l6g sig_type=std_logic lab=WDE_N}
C {lab_pin.sym} 140 370 0 1 {name=l6t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 430 0 1 {name=l6b sig_type=std_logic lab=T2P}
C {lab_pin.sym} 140 400 0 1 {name=l6k sig_type=std_logic lab=VDD}
T {WDE_N header: stack of 2, tri-states the driver on reads} 250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 400 0 0 {name=MP2b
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
C {lab_pin.sym} 800 400 0 0 {name=l7g sig_type=std_logic lab=DR}
C {lab_pin.sym} 840 370 0 1 {name=l7t sig_type=std_logic lab=T2P}
C {lab_pin.sym} 840 430 0 1 {name=l7b sig_type=std_logic lab=BLB}
C {lab_pin.sym} 840 400 0 1 {name=l7k sig_type=std_logic lab=VDD}
T {pull-up stack of 2: 2.0, restores the high bitline} 950 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 400 0 0 {name=MN2b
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
C {lab_pin.sym} 1500 400 0 0 {name=l8g sig_type=std_logic lab=DR}
C {lab_pin.sym} 1540 370 0 1 {name=l8t sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1540 430 0 1 {name=l8b sig_type=std_logic lab=T2N}
C {lab_pin.sym} 1540 400 0 1 {name=l8k sig_type=std_logic lab=VSS}
T {pull-down stack of 2: 1.5, overpowers the hvt cell pull-up through the access} 1650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 580 0 0 {name=MN2a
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
C {lab_pin.sym} 100 580 0 0 {name=l9g sig_type=std_logic lab=WDE}
C {lab_pin.sym} 140 550 0 1 {name=l9t sig_type=std_logic lab=T2N}
C {lab_pin.sym} 140 610 0 1 {name=l9b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 580 0 1 {name=l9k sig_type=std_logic lab=VSS}
T {WDE footer: stack of 2, tri-states the driver on reads} 250 560 0 0 0.2 0.2 {}
