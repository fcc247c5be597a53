v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitline precharge and equalise, active-low PRE_N} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} 80 -100 0 0 {name=p1 lab=PRE_N}
C {iopin.sym} 220 -100 0 0 {name=p2 lab=BL}
C {iopin.sym} 360 -100 0 0 {name=p3 lab=BLB}
C {iopin.sym} 500 -100 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 40 0 0 {name=MP1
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
C {lab_pin.sym} 100 40 0 0 {name=l0g sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 140 10 0 1 {name=l0t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 70 0 1 {name=l0b sig_type=std_logic lab=BL}
C {lab_pin.sym} 140 40 0 1 {name=l0k sig_type=std_logic lab=VDD}
T {precharge: restores a 16-cell bitline within the precharge phase} 250 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 40 0 0 {name=MP2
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
C {lab_pin.sym} 800 40 0 0 {name=l1g sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 840 10 0 1 {name=l1t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 70 0 1 {name=l1b sig_type=std_logic lab=BLB}
C {lab_pin.sym} 840 40 0 1 {name=l1k sig_type=std_logic lab=VDD}
T {precharge: restores a 16-cell bitline within the precharge phase} 950 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 40 0 0 {name=MPEQ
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
C {lab_pin.sym} 1500 40 0 0 {name=l2g sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 1540 10 0 1 {name=l2t sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1540 70 0 1 {name=l2b sig_type=std_logic lab=BL}
C {lab_pin.sym} 1540 40 0 1 {name=l2k sig_type=std_logic lab=VDD}
T {equaliser: BL = BLB at sense time, no offset from precharge} 1650 20 0 0 0.2 0.2 {}
