v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica of INV1 with the switch held on} 140 -450 0 0 0.2 0.2 {}
T {so REP trips at the set point} 140 -430 0 0 0.2 0.2 {}
T {replica of MP1} 140 -330 0 0 0.2 0.2 {}
T {replica of MN1} 140 -150 0 0 0.2 0.2 {}
T {weak pull-down from VDD18} 1360 -150 0 0 0.2 0.2 {}
T {keeps DET low while VDD5 is absent} 1360 -130 0 0 0.2 0.2 {}
T {VDD18 inverter} 1840 -330 0 0 0.2 0.2 {}
T {the 5 V gates take DET at VDD5 level} 1840 -310 0 0 0.2 0.2 {}
T {output inverter} 2340 -330 0 0 0.2 0.2 {}
T {drives a logic input and 50 fF} 2340 -310 0 0 0.2 0.2 {}
N 20 -390 20 -360 {lab=pu}
N 20 -360 20 -330 {lab=pu}
N 20 -270 20 -210 {lab=REP}
N 20 -210 20 -150 {lab=REP}
N 1720 -270 1720 -210 {lab=OBSB}
N 1720 -210 1720 -150 {lab=OBSB}
N 2220 -270 2220 -210 {lab=TRIG_OBS}
N 2220 -210 2220 -150 {lab=TRIG_OBS}
C {iopin.sym} -400 -530 0 0 {name=p1 lab=VDD5}
C {iopin.sym} -400 -500 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -470 0 0 {name=p3 lab=VDD18}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=DETN}
C {iopin.sym} -400 -410 0 0 {name=p5 lab=DET}
C {iopin.sym} -400 -380 0 0 {name=p6 lab=TRIG_OBS}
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
C {lab_pin.sym} 20 -450 0 1 {name=p7 lab=VDD5}
C {lab_pin.sym} -20 -420 0 0 {name=p8 lab=VSS}
C {lab_pin.sym} 20 -420 0 1 {name=p9 lab=VDD5}
C {lab_pin.sym} 20 -360 0 1 {name=p10 lab=pu}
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
C {lab_pin.sym} -20 -300 0 0 {name=p11 lab=DETN}
C {lab_pin.sym} 20 -300 0 1 {name=p12 lab=VDD5}
C {lab_pin.sym} 20 -210 0 1 {name=p13 lab=REP}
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
C {lab_pin.sym} -20 -120 0 0 {name=p14 lab=DETN}
C {lab_pin.sym} 20 -120 0 1 {name=p15 lab=VSS}
C {lab_pin.sym} 20 -90 0 1 {name=p16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 -120 0 0 {name=MNK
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
C {lab_pin.sym} 1240 -150 0 1 {name=p17 lab=DET}
C {lab_pin.sym} 1200 -120 0 0 {name=p18 lab=VDD18}
C {lab_pin.sym} 1240 -120 0 1 {name=p19 lab=VSS}
C {lab_pin.sym} 1240 -90 0 1 {name=p20 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -300 0 0 {name=MPA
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
C {lab_pin.sym} 1720 -330 0 1 {name=p21 lab=VDD18}
C {lab_pin.sym} 1680 -300 0 0 {name=p22 lab=DET}
C {lab_pin.sym} 1720 -300 0 1 {name=p23 lab=VDD18}
C {lab_pin.sym} 1720 -210 0 1 {name=p24 lab=OBSB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -120 0 0 {name=MNA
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
C {lab_pin.sym} 1680 -120 0 0 {name=p25 lab=DET}
C {lab_pin.sym} 1720 -120 0 1 {name=p26 lab=VSS}
C {lab_pin.sym} 1720 -90 0 1 {name=p27 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -300 0 0 {name=MPB
W=8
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
C {lab_pin.sym} 2220 -330 0 1 {name=p28 lab=VDD18}
C {lab_pin.sym} 2180 -300 0 0 {name=p29 lab=OBSB}
C {lab_pin.sym} 2220 -300 0 1 {name=p30 lab=VDD18}
C {lab_pin.sym} 2220 -210 0 1 {name=p31 lab=TRIG_OBS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -120 0 0 {name=MNB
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
C {lab_pin.sym} 2180 -120 0 0 {name=p32 lab=OBSB}
C {lab_pin.sym} 2220 -120 0 1 {name=p33 lab=VSS}
C {lab_pin.sym} 2220 -90 0 1 {name=p34 lab=VSS}
T {gain stage} 560 -330 0 0 0.2 0.2 {}
T {makes clean DET edges from the slow replica output} 560 -310 0 0 0.2 0.2 {}
T {DET driver, also feeds the TM hold stack} 960 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -300 0 0 {name=MPC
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 520 -330 0 1 {name=p40 lab=VDD5}
C {lab_pin.sym} 480 -300 0 0 {name=p41 lab=REP}
C {lab_pin.sym} 520 -300 0 1 {name=p42 lab=VDD5}
C {lab_pin.sym} 520 -270 0 1 {name=p43 lab=DETB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -120 0 0 {name=MNC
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
C {lab_pin.sym} 520 -150 0 1 {name=p44 lab=DETB}
C {lab_pin.sym} 480 -120 0 0 {name=p45 lab=REP}
C {lab_pin.sym} 520 -120 0 1 {name=p46 lab=VSS}
C {lab_pin.sym} 520 -90 0 1 {name=p47 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -300 0 0 {name=MPE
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 -330 0 1 {name=p48 lab=VDD5}
C {lab_pin.sym} 880 -300 0 0 {name=p49 lab=DETB}
C {lab_pin.sym} 920 -300 0 1 {name=p50 lab=VDD5}
C {lab_pin.sym} 920 -270 0 1 {name=p51 lab=DET}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -120 0 0 {name=MNE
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
C {lab_pin.sym} 920 -150 0 1 {name=p52 lab=DET}
C {lab_pin.sym} 880 -120 0 0 {name=p53 lab=DETB}
C {lab_pin.sym} 920 -120 0 1 {name=p54 lab=VSS}
C {lab_pin.sym} 920 -90 0 1 {name=p55 lab=VSS}
