v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -370 0 0 0.3 0.3 {}
T {PAD PULL-DOWN} -60 -60 0 0 0.3 0.3 {}
T {NTM NODE} 380 -260 0 0 0.3 0.3 {}
T {DIS INVERTER} 1260 -260 0 0 0.3 0.3 {}
T {MPAD: pad pull-down,
about 10 uA, gate at VDD5} -60 200 0 0 0.2 0.2 {}
T {MPU: weak pull-up
of NTM, about 4 uA} 600 -170 0 0 0.2 0.2 {}
T {CB: bootstrap, NTM follows
a fast VDD5 edge, so a zap
never disables the trigger} 960 -200 0 0 0.2 0.2 {}
T {MT1, MT2: TM and VDD18 stack.
The VDD18 device sits at the VSS
end for full gate drive even at
VDD18 = 1.62 V.} 340 310 0 0 0.2 0.2 {}
T {MH1, MH2: hold stack,
the disable stays while
DET is high} 760 310 0 0 0.2 0.2 {}
T {MPI, MNI: DIS inverter,
full VDD5 swing} 1380 150 0 0 0.2 0.2 {}
N 20 130 20 160 {}
N 520 -130 520 -160 {}
N 420 230 420 260 {}
N 820 230 820 260 {}
N 1320 -130 1320 -160 {}
N 1320 130 1320 160 {}
N 420 0 520 0 {}
N 520 0 820 0 {}
N 820 0 900 0 {}
N 900 0 1280 0 {}
N 420 0 420 70 {}
N 520 -70 520 0 {}
N 820 0 820 70 {}
N 900 -130 900 -160 {}
N 900 -70 900 0 {}
N 420 130 420 170 {}
N 820 130 820 170 {}
N 1280 -100 1280 0 {}
N 1280 0 1280 100 {}
N 1320 -70 1320 0 {}
N 1320 0 1320 70 {}
N 1320 0 1420 0 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD5}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VDD18}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=TM}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=DET}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=DIS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MPAD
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=p7 lab=TM}
C {lab_pin.sym} -20 100 0 0 {name=p8 lab=VDD5}
C {lab_pin.sym} 20 160 0 1 {name=p9 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -100 0 0 {name=MPU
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
C {lab_pin.sym} 520 -160 0 1 {name=p11 lab=VDD5}
C {lab_pin.sym} 520 -100 0 1 {name=p12 lab=VDD5}
C {lab_pin.sym} 480 -100 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 2 0 {name=CB
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X
}
C {lab_pin.sym} 900 -160 0 1 {name=p14 lab=VDD5}
C {lab_wire.sym} 820 0 0 0 {name=p15 lab=NTM}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MT1
W=2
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
C {lab_pin.sym} 380 100 0 0 {name=p16 lab=TM}
C {lab_pin.sym} 420 100 0 1 {name=p17 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MT2
W=2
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
C {lab_pin.sym} 380 200 0 0 {name=p18 lab=VDD18}
C {lab_pin.sym} 420 260 0 1 {name=p19 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=p20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=MH1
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
C {lab_pin.sym} 780 100 0 0 {name=p21 lab=DIS}
C {lab_pin.sym} 820 100 0 1 {name=p22 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MH2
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
C {lab_pin.sym} 780 200 0 0 {name=p23 lab=DET}
C {lab_pin.sym} 820 260 0 1 {name=p24 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=p25 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -100 0 0 {name=MPI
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
C {lab_pin.sym} 1320 -160 0 1 {name=p26 lab=VDD5}
C {lab_pin.sym} 1320 -100 0 1 {name=p27 lab=VDD5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 100 0 0 {name=MNI
W=2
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
C {lab_pin.sym} 1320 160 0 1 {name=p28 lab=VSS}
C {lab_pin.sym} 1320 100 0 1 {name=p29 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=p30 lab=DIS}
