v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -670 0 0 0.3 0.3 {}
T {DRV1} -20 -260 0 0 0.3 0.3 {}
T {DRV2} 480 -260 0 0 0.3 0.3 {}
T {TEST MODE} 960 -260 0 0 0.3 0.3 {}
T {GATE SENSE AND BYPASS DELAY} 1460 -660 0 0 0.3 0.3 {}
T {MP2: DRV1 pull-up, only
releases GB, speed not needed} 120 -150 0 0 0.2 0.2 {}
T {MN2: DRV1 pull-down, turns the
300 um PMOS on within 0.5 ns} 120 130 0 0 0.2 0.2 {}
T {MP3: DRV2 pull-up, charges the
6.5 pF clamp gate in under 1 ns} 620 -150 0 0 0.2 0.2 {}
T {MN3: DRV2 pull-down, long
channel lets the gate fall
in about 1 us} 620 130 0 0 0.2 0.2 {}
T {MND: test mode holds the clamp gate
below 0.1 V against Cgd coupling of a
3 V step in 10 ns (about 0.25 mA)} 960 200 0 0 0.2 0.2 {}
T {MGN: GSB is low while
GATE is above about 1 V} 1460 200 0 0 0.2 0.2 {}
T {MGP1-MGP4: four 20 um PMOS
in series give about 1 uA
into CG, so GSB returns about
3 us after the gate falls} 1640 -520 0 0 0.2 0.2 {}
T {CG: 0.65 pF to VDD5 sets the
bypass delay, and GSB follows
a fast VDD5 edge so the
bypass stays off} 1800 -230 0 0 0.2 0.2 {}
N 20 -130 20 -160 {}
N 20 130 20 160 {}
N 520 -130 520 -160 {}
N 520 130 520 160 {}
N 1020 130 1020 160 {}
N 1520 130 1520 160 {}
N 1520 -530 1520 -560 {}
N 20 -70 20 0 {}
N 20 0 20 70 {}
N -20 -100 -20 0 {}
N -20 0 -20 100 {}
N -80 0 -20 0 {}
N 20 0 250 0 {}
N 250 0 480 0 {}
N 480 -100 480 0 {}
N 480 0 480 100 {}
N 520 -70 520 0 {}
N 520 0 520 70 {}
N 520 0 1020 0 {}
N 1020 0 1020 70 {}
N 1020 0 1440 0 {}
N 1440 0 1440 100 {}
N 1440 100 1480 100 {}
N 1520 -470 1520 -430 {}
N 1520 -370 1520 -330 {}
N 1520 -270 1520 -230 {}
N 1520 -170 1520 -40 {}
N 1520 -40 1520 70 {}
N 1520 -40 1750 -40 {}
N 1750 -130 1750 -160 {}
N 1750 -70 1750 -40 {}
N 1750 -40 1880 -40 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD5}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=SET}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=GATE}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=GSB}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=DIS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MP2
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -160 0 1 {name=p7 lab=VDD5}
C {lab_pin.sym} 20 -100 0 1 {name=p8 lab=VDD5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MN2
W=30
L=0.5
nf=4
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
C {lab_pin.sym} 20 160 0 1 {name=p9 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} -80 0 0 0 {name=p11 lab=SET}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -100 0 0 {name=MP3
W=300
L=0.5
nf=20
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
C {lab_pin.sym} 520 -160 0 1 {name=p12 lab=VDD5}
C {lab_pin.sym} 520 -100 0 1 {name=p13 lab=VDD5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 100 0 0 {name=MN3
W=0.42
L=5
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
C {lab_pin.sym} 520 160 0 1 {name=p14 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=p15 lab=VSS}
C {lab_wire.sym} 250 0 0 0 {name=p16 lab=GB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=MND
W=20
L=0.5
nf=2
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
C {lab_pin.sym} 980 100 0 0 {name=p17 lab=DIS}
C {lab_pin.sym} 1020 160 0 1 {name=p18 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=p19 lab=VSS}
C {lab_pin.sym} 1440 0 0 1 {name=p20 lab=GATE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 100 0 0 {name=MGN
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
C {lab_pin.sym} 1520 160 0 1 {name=p21 lab=VSS}
C {lab_pin.sym} 1520 100 0 1 {name=p22 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -500 0 0 {name=MGP4
W=0.42
L=20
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
C {lab_pin.sym} 1520 -560 0 1 {name=p23 lab=VDD5}
C {lab_pin.sym} 1520 -500 0 1 {name=p24 lab=VDD5}
C {lab_pin.sym} 1480 -500 0 0 {name=p25 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -400 0 0 {name=MGP3
W=0.42
L=20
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
C {lab_pin.sym} 1520 -400 0 1 {name=p26 lab=VDD5}
C {lab_pin.sym} 1480 -400 0 0 {name=p27 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -300 0 0 {name=MGP2
W=0.42
L=20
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
C {lab_pin.sym} 1520 -300 0 1 {name=p28 lab=VDD5}
C {lab_pin.sym} 1480 -300 0 0 {name=p29 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -200 0 0 {name=MGP1
W=0.42
L=20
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
C {lab_pin.sym} 1520 -200 0 1 {name=p30 lab=VDD5}
C {lab_pin.sym} 1480 -200 0 0 {name=p31 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 -100 2 0 {name=CG
model=cap_mim_m3_1
W=18
L=18
MF=1
spiceprefix=X
}
C {lab_pin.sym} 1750 -160 0 1 {name=p32 lab=VDD5}
C {lab_pin.sym} 1880 -40 0 1 {name=p33 lab=GSB}
