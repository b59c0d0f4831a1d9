v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -370 0 0 0.3 0.3 {}
T {PAD} -60 -260 0 0 0.3 0.3 {}
T {TM LEVEL SHIFT} 160 -60 0 0 0.3 0.3 {}
T {NTM NODE} 440 -260 0 0 0.3 0.3 {}
T {DIS INVERTER} 1060 -260 0 0 0.3 0.3 {}
T {CTM: 2 pF on TM cuts the pad's share
of a VDD5 swing from 1/5 to about 1/9} -80 -230 0 0 0.2 0.2 {}
T {MPAD: pad pull-down,
about 10 uA, gate at VDD5} -60 180 0 0 0.2 0.2 {}
T {MS1, MS2: two diode drops powered
from TM itself, so the TM branch
stays off below about 2.5 V of TM
(ff_hot) and needs no VDD5} 250 40 0 0 0.2 0.2 {}
T {MSR: bleed of TG} 250 440 0 0 0.2 0.2 {}
T {MPU: weak pull-up
of NTM, about 4 uA} 560 -170 0 0 0.2 0.2 {}
T {CB: 0.5 pF bootstrap, NTM
lags a 10 V zap by 0.4 V} 740 -170 0 0 0.2 0.2 {}
T {MT1: TM branch} 560 120 0 0 0.2 0.2 {}
T {MH1, MH2: hold branch, the
disable stays while DET is high} 860 120 0 0 0.2 0.2 {}
T {MT2: both branches need VDD18 up.
At the VSS end for full gate drive
at VDD18 = 1.62 V.} 560 440 0 0 0.2 0.2 {}
T {MNI twice MPI: DIS stays low
against coupling from a zap} 1160 150 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 20 130 0 1 {name=p9 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=p10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -150 0 0 {name=CTM
model=cap_mim_m3_1
W=32
L=32
MF=1
spiceprefix=X}
C {lab_pin.sym} 0 -180 0 1 {name=p11 lab=TM}
C {lab_pin.sym} 0 -120 0 1 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=MS1
W=0.42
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
C {lab_pin.sym} 220 70 0 1 {name=p13 lab=TM}
C {lab_pin.sym} 180 100 0 0 {name=p14 lab=TM}
C {lab_pin.sym} 220 130 0 1 {name=p15 lab=ts}
C {lab_pin.sym} 220 100 0 1 {name=p16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 250 0 0 {name=MS2
W=0.42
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
C {lab_pin.sym} 220 220 0 1 {name=p17 lab=ts}
C {lab_pin.sym} 180 250 0 0 {name=p18 lab=ts}
C {lab_pin.sym} 220 280 0 1 {name=p19 lab=TG}
C {lab_pin.sym} 220 250 0 1 {name=p20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=MSR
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
C {lab_pin.sym} 220 370 0 1 {name=p21 lab=TG}
C {lab_pin.sym} 180 400 0 0 {name=p22 lab=VDD18}
C {lab_pin.sym} 220 430 0 1 {name=p23 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=p24 lab=VSS}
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
C {lab_pin.sym} 520 -130 0 1 {name=p25 lab=VDD5}
C {lab_pin.sym} 480 -100 0 0 {name=p26 lab=VSS}
C {lab_pin.sym} 520 -70 0 1 {name=p27 lab=NTM}
C {lab_pin.sym} 520 -100 0 1 {name=p28 lab=VDD5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=CB
model=cap_mim_m3_1
W=16
L=16
MF=1
spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=p29 lab=NTM}
C {lab_pin.sym} 700 -70 0 1 {name=p30 lab=VDD5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 100 0 0 {name=MT1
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
C {lab_pin.sym} 520 70 0 1 {name=p31 lab=NTM}
C {lab_pin.sym} 480 100 0 0 {name=p32 lab=TG}
C {lab_pin.sym} 520 130 0 1 {name=p33 lab=foot}
C {lab_pin.sym} 520 100 0 1 {name=p34 lab=VSS}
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
C {lab_pin.sym} 820 70 0 1 {name=p35 lab=NTM}
C {lab_pin.sym} 780 100 0 0 {name=p36 lab=DIS}
C {lab_pin.sym} 820 130 0 1 {name=p37 lab=hold}
C {lab_pin.sym} 820 100 0 1 {name=p38 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 250 0 0 {name=MH2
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
C {lab_pin.sym} 820 220 0 1 {name=p39 lab=hold}
C {lab_pin.sym} 780 250 0 0 {name=p40 lab=DET}
C {lab_pin.sym} 820 280 0 1 {name=p41 lab=foot}
C {lab_pin.sym} 820 250 0 1 {name=p42 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 400 0 0 {name=MT2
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
C {lab_pin.sym} 520 370 0 1 {name=p43 lab=foot}
C {lab_pin.sym} 480 400 0 0 {name=p44 lab=VDD18}
C {lab_pin.sym} 520 430 0 1 {name=p45 lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=p46 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -100 0 0 {name=MPI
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
C {lab_pin.sym} 1120 -130 0 1 {name=p47 lab=VDD5}
C {lab_pin.sym} 1080 -100 0 0 {name=p48 lab=NTM}
C {lab_pin.sym} 1120 -70 0 1 {name=p49 lab=DIS}
C {lab_pin.sym} 1120 -100 0 1 {name=p50 lab=VDD5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 100 0 0 {name=MNI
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
C {lab_pin.sym} 1120 70 0 1 {name=p51 lab=DIS}
C {lab_pin.sym} 1080 100 0 0 {name=p52 lab=NTM}
C {lab_pin.sym} 1120 130 0 1 {name=p53 lab=VSS}
C {lab_pin.sym} 1120 100 0 1 {name=p54 lab=VSS}
T {CDIS: 0.1 pF keeps DIS below
0.3 V while a zap lifts VDD5
through every threshold} 1160 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=CDIS
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=p80 lab=DIS}
C {lab_pin.sym} 1300 330 0 1 {name=p81 lab=VSS}
