v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DICE storage cell: 12T, four interlocked nodes X1..X4, BL on X1/X3, BLB on X2/X4} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} 80 -100 0 0 {name=p1 lab=BL}
C {iopin.sym} 220 -100 0 0 {name=p2 lab=BLB}
C {ipin.sym} 360 -100 0 0 {name=p3 lab=WL}
C {iopin.sym} 500 -100 0 0 {name=p4 lab=VDD}
C {iopin.sym} 640 -100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 120 40 0 0 {name=MP1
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
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 100 40 0 0 {name=l0g sig_type=std_logic lab=X4}
C {lab_pin.sym} 140 10 0 1 {name=l0t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 70 0 1 {name=l0b sig_type=std_logic lab=X1}
C {lab_pin.sym} 140 40 0 1 {name=l0k sig_type=std_logic lab=VDD}
T {hvt pull-up: weakest device, lets the access win a write; low standby leak} 250 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 40 0 0 {name=MP2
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
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 800 40 0 0 {name=l1g sig_type=std_logic lab=X1}
C {lab_pin.sym} 840 10 0 1 {name=l1t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 70 0 1 {name=l1b sig_type=std_logic lab=X2}
C {lab_pin.sym} 840 40 0 1 {name=l1k sig_type=std_logic lab=VDD}
T {hvt pull-up: weakest device, lets the access win a write; low standby leak} 950 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1520 40 0 0 {name=MP3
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
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1500 40 0 0 {name=l2g sig_type=std_logic lab=X2}
C {lab_pin.sym} 1540 10 0 1 {name=l2t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 70 0 1 {name=l2b sig_type=std_logic lab=X3}
C {lab_pin.sym} 1540 40 0 1 {name=l2k sig_type=std_logic lab=VDD}
T {hvt pull-up: weakest device, lets the access win a write; low standby leak} 1650 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 120 220 0 0 {name=MP4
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
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 100 220 0 0 {name=l3g sig_type=std_logic lab=X3}
C {lab_pin.sym} 140 190 0 1 {name=l3t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 250 0 1 {name=l3b sig_type=std_logic lab=X4}
C {lab_pin.sym} 140 220 0 1 {name=l3k sig_type=std_logic lab=VDD}
T {hvt pull-up: weakest device, lets the access win a write; low standby leak} 250 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 220 0 0 {name=MN1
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
C {lab_pin.sym} 800 220 0 0 {name=l4g sig_type=std_logic lab=X2}
C {lab_pin.sym} 840 190 0 1 {name=l4t sig_type=std_logic lab=X1}
C {lab_pin.sym} 840 250 0 1 {name=l4b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 220 0 1 {name=l4k sig_type=std_logic lab=VSS}
T {pull-down 2x access: read disturb; restores a struck low node} 950 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 220 0 0 {name=MN2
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
C {lab_pin.sym} 1500 220 0 0 {name=l5g sig_type=std_logic lab=X3}
C {lab_pin.sym} 1540 190 0 1 {name=l5t sig_type=std_logic lab=X2}
C {lab_pin.sym} 1540 250 0 1 {name=l5b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 220 0 1 {name=l5k sig_type=std_logic lab=VSS}
T {pull-down 2x access: read disturb; restores a struck low node} 1650 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 400 0 0 {name=MN3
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
C {lab_pin.sym} 100 400 0 0 {name=l6g sig_type=std_logic lab=X4}
C {lab_pin.sym} 140 370 0 1 {name=l6t sig_type=std_logic lab=X3}
C {lab_pin.sym} 140 430 0 1 {name=l6b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 400 0 1 {name=l6k sig_type=std_logic lab=VSS}
T {pull-down 2x access: read disturb; restores a struck low node} 250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 400 0 0 {name=MN4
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
C {lab_pin.sym} 800 400 0 0 {name=l7g sig_type=std_logic lab=X1}
C {lab_pin.sym} 840 370 0 1 {name=l7t sig_type=std_logic lab=X4}
C {lab_pin.sym} 840 430 0 1 {name=l7b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 400 0 1 {name=l7k sig_type=std_logic lab=VSS}
T {pull-down 2x access: read disturb; restores a struck low node} 950 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 400 0 0 {name=MA1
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
C {lab_pin.sym} 1500 400 0 0 {name=l8g sig_type=std_logic lab=WL}
C {lab_pin.sym} 1540 370 0 1 {name=l8t sig_type=std_logic lab=BL}
C {lab_pin.sym} 1540 430 0 1 {name=l8b sig_type=std_logic lab=X1}
C {lab_pin.sym} 1540 400 0 1 {name=l8k sig_type=std_logic lab=VSS}
T {access: minimum width, L = 0.3: a struck idle node driven below ground drains a floating bitline through it; 1/2 of the pull-down} 1650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 580 0 0 {name=MA3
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
C {lab_pin.sym} 100 580 0 0 {name=l9g sig_type=std_logic lab=WL}
C {lab_pin.sym} 140 550 0 1 {name=l9t sig_type=std_logic lab=BL}
C {lab_pin.sym} 140 610 0 1 {name=l9b sig_type=std_logic lab=X3}
C {lab_pin.sym} 140 580 0 1 {name=l9k sig_type=std_logic lab=VSS}
T {access: minimum width, L = 0.3: a struck idle node driven below ground drains a floating bitline through it; 1/2 of the pull-down} 250 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 580 0 0 {name=MA2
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
C {lab_pin.sym} 800 580 0 0 {name=l10g sig_type=std_logic lab=WL}
C {lab_pin.sym} 840 550 0 1 {name=l10t sig_type=std_logic lab=BLB}
C {lab_pin.sym} 840 610 0 1 {name=l10b sig_type=std_logic lab=X2}
C {lab_pin.sym} 840 580 0 1 {name=l10k sig_type=std_logic lab=VSS}
T {access: minimum width, L = 0.3: a struck idle node driven below ground drains a floating bitline through it; 1/2 of the pull-down} 950 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 580 0 0 {name=MA4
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
C {lab_pin.sym} 1500 580 0 0 {name=l11g sig_type=std_logic lab=WL}
C {lab_pin.sym} 1540 550 0 1 {name=l11t sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1540 610 0 1 {name=l11b sig_type=std_logic lab=X4}
C {lab_pin.sym} 1540 580 0 1 {name=l11k sig_type=std_logic lab=VSS}
T {access: minimum width, L = 0.3: a struck idle node driven below ground drains a floating bitline through it; 1/2 of the pull-down} 1650 560 0 0 0.2 0.2 {}
