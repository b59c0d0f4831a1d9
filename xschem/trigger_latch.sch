v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test-mode switch in the INV1 pull-up} 140 -450 0 0 0.2 0.2 {}
T {as wide as MP1, so it costs little drive} 140 -430 0 0 0.2 0.2 {}
T {INV1 pull-up, strong} 140 -330 0 0 0.2 0.2 {}
T {puts the set point near its threshold in lag} 140 -310 0 0 0.2 0.2 {}
T {and lets SET rise fast} 140 -290 0 0 0.2 0.2 {}
T {INV1 pull-down, weak} 140 -150 0 0 0.2 0.2 {}
T {sets the trip point at 1.0 to 1.3 V of lag} 140 -130 0 0 0.2 0.2 {}
T {test mode holds SET low} 660 -150 0 0 0.2 0.2 {}
T {against the keeper} 660 -130 0 0 0.2 0.2 {}
T {INV2 8/4: the original 2:1 ratio keeps
the set lag and hysteresis; ten times the
strength pulls HOLD down within a
nanosecond, so the latch decides before
the clamp pulls a powered rail under DETN} 1140 -330 0 0 0.2 0.2 {}
T {keeper pull-up, 0.42/1.2 um for at
least 0.15 V of hysteresis at 5.5 V} 1640 -330 0 0 0.2 0.2 {}
T {keeper pull-down, weak} 1640 -150 0 0 0.2 0.2 {}
T {holds SET low between events} 1640 -130 0 0 0.2 0.2 {}
N 20 -390 20 -360 {lab=pu}
N 20 -360 20 -330 {lab=pu}
N 20 -270 20 -210 {lab=SET}
N 20 -210 20 -150 {lab=SET}
N 1020 -270 1020 -210 {lab=HOLD}
N 1020 -210 1020 -150 {lab=HOLD}
N 1520 -270 1520 -210 {lab=SET}
N 1520 -210 1520 -150 {lab=SET}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD5}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=DETN}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=SET}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=DIS}
C {iopin.sym} -400 -350 0 0 {name=p34 lab=HOLD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -420 0 0 {name=MPD
W=12
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -450 0 1 {name=p6 lab=VDD5}
C {lab_pin.sym} -20 -420 0 0 {name=p7 lab=DIS}
C {lab_pin.sym} 20 -420 0 1 {name=p8 lab=VDD5}
C {lab_pin.sym} 20 -360 0 1 {name=p9 lab=pu}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MP1
W=12
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -20 -300 0 0 {name=p10 lab=DETN}
C {lab_pin.sym} 20 -300 0 1 {name=p11 lab=VDD5}
C {lab_pin.sym} 20 -210 0 1 {name=p12 lab=SET}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -120 0 0 {name=MN1
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -20 -120 0 0 {name=p13 lab=DETN}
C {lab_pin.sym} 20 -120 0 1 {name=p14 lab=VSS}
C {lab_pin.sym} 20 -90 0 1 {name=p15 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -120 0 0 {name=MNS
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 540 -150 0 1 {name=p16 lab=SET}
C {lab_pin.sym} 500 -120 0 0 {name=p17 lab=DIS}
C {lab_pin.sym} 540 -120 0 1 {name=p18 lab=VSS}
C {lab_pin.sym} 540 -90 0 1 {name=p19 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -300 0 0 {name=MP2
W=8
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 -330 0 1 {name=p20 lab=VDD5}
C {lab_pin.sym} 980 -300 0 0 {name=p21 lab=SET}
C {lab_pin.sym} 1020 -300 0 1 {name=p22 lab=VDD5}
C {lab_pin.sym} 1020 -210 0 1 {name=p23 lab=HOLD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -120 0 0 {name=MN2
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 980 -120 0 0 {name=p24 lab=SET}
C {lab_pin.sym} 1020 -120 0 1 {name=p25 lab=VSS}
C {lab_pin.sym} 1020 -90 0 1 {name=p26 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -300 0 0 {name=MKP
W=0.42
L=1.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1520 -330 0 1 {name=p27 lab=VDD5}
C {lab_pin.sym} 1480 -300 0 0 {name=p28 lab=HOLD}
C {lab_pin.sym} 1520 -300 0 1 {name=p29 lab=VDD5}
C {lab_pin.sym} 1520 -210 0 1 {name=p30 lab=SET}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -120 0 0 {name=MKN
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1480 -120 0 0 {name=p31 lab=HOLD}
C {lab_pin.sym} 1520 -120 0 1 {name=p32 lab=VSS}
C {lab_pin.sym} 1520 -90 0 1 {name=p33 lab=VSS}
