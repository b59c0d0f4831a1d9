v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DECISION} -60 -700 0 0 0.3 0.3 {}
T {START LATCH} 290 -700 0 0 0.3 0.3 {}
T {TIMER} -620 -760 0 0 0.3 0.3 {}
T {RT1-RT27, 29 um segments (about 770 kohm), and CT set
the hold: RT x CT x ln(TS at the start / MKT's trip)} -620 -730 0 0 0.2 0.2 {}
T {CT 29 x 29 um MIM: hold about 2 us at ss_cold,
1.4 us or more at ff_hot from a 4.5 V supply} -300 -560 0 0 0.2 0.2 {}
T {MSP W 4: sd0, and so SD, follows VDD5 on an unpowered
rail, so DRV1 is enabled from the first nanosecond of a zap} -60 -650 0 0 0.2 0.2 {}
T {MSN W 1: sd0 switches near 2.8 V at 5 V,
a shallow dip of HOLD does nothing} -60 -150 0 0 0.2 0.2 {}
T {MPC: follower that keeps CT charged to
about VDD5 less a threshold while idle.
Its gate is HON inverted, so it is off while
the timer runs, and a collapsing rail cannot
take the charge back} -300 -200 0 0 0.2 0.2 {}
T {MDS W 4: RT discharges CT only while the timer
runs, so the idle rail carries no current} -620 140 0 0 0.2 0.2 {}
T {MRP1, MRN1 trip near a third of VDD5, and MRP2 W 8, MRN2 W 2
drive SD to DRV1 and the timer alike: the gate moves exactly when
the timer starts, and a partial level left by a glitch that does
not set the latch does neither} 60 -760 0 0 0.2 0.2 {}
T {MST W 2: SD sets the latch within 0.2 ns, so a decision of
0.5 ns starts a full hold however short SD is. MST returns
through MKT, so the timer starts only with CT charged} 290 -150 0 0 0.2 0.2 {}
T {MQT W 2, MEN W 2: second fingers of MIP and MST, so their width.
EN follows VDD5 while the rail is a PMOS threshold above
CT's plate TS, as it is whenever the rail is powered. MEN W 2 passes
MST's set only then. CT keeps its charge through a power-down, and early
in every power-up SD follows VDD5 near 0.8 V, where MQT is off and EN
is low, so that SD starts no hold. EN is ready before any decision, so
MST sets the latch as fast as before} 720 -600 0 0 0.2 0.2 {}
T {MKN, MKT W 2: keep QB low while the timer runs and CT
is above about an NMOS threshold. The latch (SET and SD
into DRV1) holds the clamp past the timer's end if it is
still set, so the clamp holds for the longer of the two} 290 -90 0 0 0.2 0.2 {}
T {RQ1-RQ12, 29 um segments (about 340 kohm): pull QB up to end the hold and on power-up.
A resistor still acts on a 1 V rail, where every PMOS is off at -40 C} 290 -760 0 0 0.2 0.2 {}
T {MIP W 2, MIN W 1: HON at full VDD5 swing} 700 -650 0 0 0.2 0.2 {}
C {iopin.sym} -800 -700 0 0 {name=p1 lab=VDD5}
C {iopin.sym} -800 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -800 -640 0 0 {name=p3 lab=HOLD}
C {iopin.sym} -800 -610 0 0 {name=p4 lab=SD}
C {iopin.sym} -800 -580 0 0 {name=p5 lab=HON}
C {sky130_fd_pr/res_high_po.sym} -400 -600 2 1 {name=RT1
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -520 2 1 {name=RT2
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -440 2 1 {name=RT3
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -360 2 1 {name=RT4
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -280 2 1 {name=RT5
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -200 2 1 {name=RT6
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -120 2 1 {name=RT7
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -40 2 1 {name=RT8
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 40 2 1 {name=RT9
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -480 -600 2 1 {name=RT10
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -480 -520 2 1 {name=RT11
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -480 -440 2 1 {name=RT12
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -480 -360 2 1 {name=RT13
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -480 -280 2 1 {name=RT14
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -480 -200 2 1 {name=RT15
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -480 -120 2 1 {name=RT16
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -480 -40 2 1 {name=RT17
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -480 40 2 1 {name=RT18
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -560 -600 2 1 {name=RT19
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -560 -520 2 1 {name=RT20
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -560 -440 2 1 {name=RT21
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -560 -360 2 1 {name=RT22
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -560 -280 2 1 {name=RT23
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -560 -200 2 1 {name=RT24
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -560 -120 2 1 {name=RT25
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -560 -40 2 1 {name=RT26
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -560 40 2 1 {name=RT27
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 350 -640 2 1 {name=RQ1
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 350 -560 2 1 {name=RQ2
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 350 -480 2 1 {name=RQ3
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 350 -400 2 1 {name=RQ4
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 430 -640 2 1 {name=RQ5
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 430 -560 2 1 {name=RQ6
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 430 -480 2 1 {name=RQ7
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 430 -400 2 1 {name=RQ8
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 510 -640 2 1 {name=RQ9
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 510 -560 2 1 {name=RQ10
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 510 -480 2 1 {name=RQ11
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 510 -400 2 1 {name=RQ12
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 -400 0 0 {name=CT
model=cap_mim_m3_1
W=29
L=29
MF=1
spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 200 0 0 {name=MDS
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -250 -250 0 0 {name=MPC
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MSP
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -250 0 0 {name=MSN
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -400 0 0 {name=MRP1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -250 0 0 {name=MRN1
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -400 0 0 {name=MRP2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -250 0 0 {name=MRN2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 350 -250 0 0 {name=MST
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 350 -150 0 0 {name=MEN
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 550 -250 0 0 {name=MKN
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 550 -150 0 0 {name=MKT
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -400 0 0 {name=MIP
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -250 0 0 {name=MIN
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
C {lab_pin.sym} -250 -430 0 1 {name=p33 lab=TS}
C {lab_pin.sym} -250 -370 0 1 {name=p34 lab=VSS}
C {lab_pin.sym} -380 170 0 1 {name=p35 lab=TD}
C {lab_pin.sym} -380 230 0 1 {name=p36 lab=VSS}
C {lab_pin.sym} -420 200 0 0 {name=p37 lab=HON}
C {lab_pin.sym} -380 200 0 1 {name=p38 lab=VSS}
C {lab_pin.sym} -230 -280 0 1 {name=p39 lab=VDD5}
C {lab_pin.sym} -230 -220 0 1 {name=p40 lab=TS}
C {lab_pin.sym} -270 -250 0 0 {name=p41 lab=honb}
C {lab_pin.sym} -230 -250 0 1 {name=p42 lab=VSS}
C {lab_pin.sym} 20 -430 0 1 {name=p43 lab=VDD5}
C {lab_pin.sym} 20 -370 0 1 {name=p44 lab=sd0}
C {lab_pin.sym} -20 -400 0 0 {name=p45 lab=HOLD}
C {lab_pin.sym} 20 -400 0 1 {name=p46 lab=VDD5}
C {lab_pin.sym} 20 -280 0 1 {name=p47 lab=sd0}
C {lab_pin.sym} 20 -220 0 1 {name=p48 lab=VSS}
C {lab_pin.sym} -20 -250 0 0 {name=p49 lab=HOLD}
C {lab_pin.sym} 20 -250 0 1 {name=p50 lab=VSS}
C {lab_pin.sym} 120 -430 0 1 {name=p63 lab=VDD5}
C {lab_pin.sym} 120 -370 0 1 {name=p64 lab=sdb}
C {lab_pin.sym} 80 -400 0 0 {name=p65 lab=sd0}
C {lab_pin.sym} 120 -400 0 1 {name=p66 lab=VDD5}
C {lab_pin.sym} 120 -280 0 1 {name=p67 lab=sdb}
C {lab_pin.sym} 120 -220 0 1 {name=p68 lab=VSS}
C {lab_pin.sym} 80 -250 0 0 {name=p69 lab=sd0}
C {lab_pin.sym} 120 -250 0 1 {name=p70 lab=VSS}
C {lab_pin.sym} 220 -430 0 1 {name=p71 lab=VDD5}
C {lab_pin.sym} 220 -370 0 1 {name=p72 lab=SD}
C {lab_pin.sym} 180 -400 0 0 {name=p73 lab=sdb}
C {lab_pin.sym} 220 -400 0 1 {name=p74 lab=VDD5}
C {lab_pin.sym} 220 -280 0 1 {name=p75 lab=SD}
C {lab_pin.sym} 220 -220 0 1 {name=p76 lab=VSS}
C {lab_pin.sym} 180 -250 0 0 {name=p77 lab=sdb}
C {lab_pin.sym} 220 -250 0 1 {name=p78 lab=VSS}
C {lab_pin.sym} 370 -280 0 1 {name=p79 lab=QB}
C {lab_pin.sym} 370 -220 0 1 {name=p80 lab=mq}
C {lab_pin.sym} 330 -250 0 0 {name=p81 lab=SD}
C {lab_pin.sym} 370 -250 0 1 {name=p82 lab=VSS}
C {lab_pin.sym} 570 -280 0 1 {name=p83 lab=QB}
C {lab_pin.sym} 570 -220 0 1 {name=p84 lab=kk}
C {lab_pin.sym} 530 -250 0 0 {name=p85 lab=HON}
C {lab_pin.sym} 570 -250 0 1 {name=p86 lab=VSS}
C {lab_pin.sym} 570 -180 0 1 {name=p87 lab=kk}
C {lab_pin.sym} 570 -120 0 1 {name=p88 lab=VSS}
C {lab_pin.sym} 530 -150 0 0 {name=p89 lab=TS}
C {lab_pin.sym} 570 -150 0 1 {name=p90 lab=VSS}
C {lab_pin.sym} 820 -430 0 1 {name=p91 lab=VDD5}
C {lab_pin.sym} 820 -370 0 1 {name=p92 lab=HON}
C {lab_pin.sym} 780 -400 0 0 {name=p93 lab=QB}
C {lab_pin.sym} 820 -400 0 1 {name=p94 lab=VDD5}
C {lab_pin.sym} 820 -280 0 1 {name=p95 lab=HON}
C {lab_pin.sym} 820 -220 0 1 {name=p96 lab=VSS}
C {lab_pin.sym} 780 -250 0 0 {name=p97 lab=QB}
C {lab_pin.sym} 820 -250 0 1 {name=p98 lab=VSS}
C {lab_pin.sym} -400 -630 0 1 {name=p99 lab=TS}
C {lab_pin.sym} -420 -600 0 0 {name=p100 lab=VSS}
C {lab_pin.sym} -400 -570 0 1 {name=p101 lab=t1}
C {lab_pin.sym} -400 -550 0 1 {name=p102 lab=t1}
C {lab_pin.sym} -420 -520 0 0 {name=p103 lab=VSS}
C {lab_pin.sym} -400 -490 0 1 {name=p104 lab=t2}
C {lab_pin.sym} -400 -470 0 1 {name=p105 lab=t2}
C {lab_pin.sym} -420 -440 0 0 {name=p106 lab=VSS}
C {lab_pin.sym} -400 -410 0 1 {name=p107 lab=t3}
C {lab_pin.sym} -400 -390 0 1 {name=p108 lab=t3}
C {lab_pin.sym} -420 -360 0 0 {name=p109 lab=VSS}
C {lab_pin.sym} -400 -330 0 1 {name=p110 lab=t4}
C {lab_pin.sym} -400 -310 0 1 {name=p111 lab=t4}
C {lab_pin.sym} -420 -280 0 0 {name=p112 lab=VSS}
C {lab_pin.sym} -400 -250 0 1 {name=p113 lab=t5}
C {lab_pin.sym} -400 -230 0 1 {name=p114 lab=t5}
C {lab_pin.sym} -420 -200 0 0 {name=p115 lab=VSS}
C {lab_pin.sym} -400 -170 0 1 {name=p116 lab=t6}
C {lab_pin.sym} -400 -150 0 1 {name=p117 lab=t6}
C {lab_pin.sym} -420 -120 0 0 {name=p118 lab=VSS}
C {lab_pin.sym} -400 -90 0 1 {name=p119 lab=t7}
C {lab_pin.sym} -400 -70 0 1 {name=p120 lab=t7}
C {lab_pin.sym} -420 -40 0 0 {name=p121 lab=VSS}
C {lab_pin.sym} -400 -10 0 1 {name=p122 lab=t8}
C {lab_pin.sym} -400 10 0 1 {name=p123 lab=t8}
C {lab_pin.sym} -420 40 0 0 {name=p124 lab=VSS}
C {lab_pin.sym} -400 70 0 1 {name=p125 lab=t9}
C {lab_pin.sym} -480 -630 0 1 {name=p126 lab=t9}
C {lab_pin.sym} -500 -600 0 0 {name=p127 lab=VSS}
C {lab_pin.sym} -480 -570 0 1 {name=p128 lab=t10}
C {lab_pin.sym} -480 -550 0 1 {name=p129 lab=t10}
C {lab_pin.sym} -500 -520 0 0 {name=p130 lab=VSS}
C {lab_pin.sym} -480 -490 0 1 {name=p131 lab=t11}
C {lab_pin.sym} -480 -470 0 1 {name=p132 lab=t11}
C {lab_pin.sym} -500 -440 0 0 {name=p133 lab=VSS}
C {lab_pin.sym} -480 -410 0 1 {name=p134 lab=t12}
C {lab_pin.sym} -480 -390 0 1 {name=p135 lab=t12}
C {lab_pin.sym} -500 -360 0 0 {name=p136 lab=VSS}
C {lab_pin.sym} -480 -330 0 1 {name=p137 lab=t13}
C {lab_pin.sym} -480 -310 0 1 {name=p138 lab=t13}
C {lab_pin.sym} -500 -280 0 0 {name=p139 lab=VSS}
C {lab_pin.sym} -480 -250 0 1 {name=p140 lab=t14}
C {lab_pin.sym} -480 -230 0 1 {name=p141 lab=t14}
C {lab_pin.sym} -500 -200 0 0 {name=p142 lab=VSS}
C {lab_pin.sym} -480 -170 0 1 {name=p143 lab=t15}
C {lab_pin.sym} -480 -150 0 1 {name=p144 lab=t15}
C {lab_pin.sym} -500 -120 0 0 {name=p145 lab=VSS}
C {lab_pin.sym} -480 -90 0 1 {name=p146 lab=t16}
C {lab_pin.sym} -480 -70 0 1 {name=p147 lab=t16}
C {lab_pin.sym} -500 -40 0 0 {name=p148 lab=VSS}
C {lab_pin.sym} -480 -10 0 1 {name=p149 lab=t17}
C {lab_pin.sym} -480 10 0 1 {name=p150 lab=t17}
C {lab_pin.sym} -500 40 0 0 {name=p151 lab=VSS}
C {lab_pin.sym} -480 70 0 1 {name=p152 lab=t18}
C {lab_pin.sym} -560 -630 0 1 {name=p153 lab=t18}
C {lab_pin.sym} -580 -600 0 0 {name=p154 lab=VSS}
C {lab_pin.sym} -560 -570 0 1 {name=p155 lab=t19}
C {lab_pin.sym} -560 -550 0 1 {name=p156 lab=t19}
C {lab_pin.sym} -580 -520 0 0 {name=p157 lab=VSS}
C {lab_pin.sym} -560 -490 0 1 {name=p158 lab=t20}
C {lab_pin.sym} -560 -470 0 1 {name=p159 lab=t20}
C {lab_pin.sym} -580 -440 0 0 {name=p160 lab=VSS}
C {lab_pin.sym} -560 -410 0 1 {name=p161 lab=t21}
C {lab_pin.sym} -560 -390 0 1 {name=p162 lab=t21}
C {lab_pin.sym} -580 -360 0 0 {name=p163 lab=VSS}
C {lab_pin.sym} -560 -330 0 1 {name=p164 lab=t22}
C {lab_pin.sym} -560 -310 0 1 {name=p165 lab=t22}
C {lab_pin.sym} -580 -280 0 0 {name=p166 lab=VSS}
C {lab_pin.sym} -560 -250 0 1 {name=p167 lab=t23}
C {lab_pin.sym} -560 -230 0 1 {name=p168 lab=t23}
C {lab_pin.sym} -580 -200 0 0 {name=p169 lab=VSS}
C {lab_pin.sym} -560 -170 0 1 {name=p170 lab=t24}
C {lab_pin.sym} -560 -150 0 1 {name=p171 lab=t24}
C {lab_pin.sym} -580 -120 0 0 {name=p172 lab=VSS}
C {lab_pin.sym} -560 -90 0 1 {name=p173 lab=t25}
C {lab_pin.sym} -560 -70 0 1 {name=p174 lab=t25}
C {lab_pin.sym} -580 -40 0 0 {name=p175 lab=VSS}
C {lab_pin.sym} -560 -10 0 1 {name=p176 lab=t26}
C {lab_pin.sym} -560 10 0 1 {name=p177 lab=t26}
C {lab_pin.sym} -580 40 0 0 {name=p178 lab=VSS}
C {lab_pin.sym} -560 70 0 1 {name=p179 lab=TD}
C {lab_pin.sym} 350 -670 0 1 {name=p180 lab=VDD5}
C {lab_pin.sym} 330 -640 0 0 {name=p181 lab=VSS}
C {lab_pin.sym} 350 -610 0 1 {name=p182 lab=q1}
C {lab_pin.sym} 350 -590 0 1 {name=p183 lab=q1}
C {lab_pin.sym} 330 -560 0 0 {name=p184 lab=VSS}
C {lab_pin.sym} 350 -530 0 1 {name=p185 lab=q2}
C {lab_pin.sym} 350 -510 0 1 {name=p186 lab=q2}
C {lab_pin.sym} 330 -480 0 0 {name=p187 lab=VSS}
C {lab_pin.sym} 350 -450 0 1 {name=p188 lab=q3}
C {lab_pin.sym} 350 -430 0 1 {name=p189 lab=q3}
C {lab_pin.sym} 330 -400 0 0 {name=p190 lab=VSS}
C {lab_pin.sym} 350 -370 0 1 {name=p191 lab=q4}
C {lab_pin.sym} 430 -670 0 1 {name=p192 lab=q4}
C {lab_pin.sym} 410 -640 0 0 {name=p193 lab=VSS}
C {lab_pin.sym} 430 -610 0 1 {name=p194 lab=q5}
C {lab_pin.sym} 430 -590 0 1 {name=p195 lab=q5}
C {lab_pin.sym} 410 -560 0 0 {name=p196 lab=VSS}
C {lab_pin.sym} 430 -530 0 1 {name=p197 lab=q6}
C {lab_pin.sym} 430 -510 0 1 {name=p198 lab=q6}
C {lab_pin.sym} 410 -480 0 0 {name=p199 lab=VSS}
C {lab_pin.sym} 430 -450 0 1 {name=p200 lab=q7}
C {lab_pin.sym} 430 -430 0 1 {name=p201 lab=q7}
C {lab_pin.sym} 410 -400 0 0 {name=p202 lab=VSS}
C {lab_pin.sym} 430 -370 0 1 {name=p203 lab=q8}
C {lab_pin.sym} 510 -670 0 1 {name=p204 lab=q8}
C {lab_pin.sym} 490 -640 0 0 {name=p205 lab=VSS}
C {lab_pin.sym} 510 -610 0 1 {name=p206 lab=q9}
C {lab_pin.sym} 510 -590 0 1 {name=p207 lab=q9}
C {lab_pin.sym} 490 -560 0 0 {name=p208 lab=VSS}
C {lab_pin.sym} 510 -530 0 1 {name=p209 lab=q10}
C {lab_pin.sym} 510 -510 0 1 {name=p210 lab=q10}
C {lab_pin.sym} 490 -480 0 0 {name=p211 lab=VSS}
C {lab_pin.sym} 510 -450 0 1 {name=p212 lab=q11}
C {lab_pin.sym} 510 -430 0 1 {name=p213 lab=q11}
C {lab_pin.sym} 490 -400 0 0 {name=p214 lab=VSS}
C {lab_pin.sym} 510 -370 0 1 {name=p215 lab=QB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 -100 0 0 {name=MTD1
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
C {lab_pin.sym} -80 -130 0 1 {name=p201 lab=TS}
C {lab_pin.sym} -80 -70 0 1 {name=p202 lab=TD}
C {lab_pin.sym} -120 -100 0 0 {name=p203 lab=QB}
C {lab_pin.sym} -80 -100 0 1 {name=p204 lab=VSS}
T {MTD1: empties CT into TD, which MDS holds at VSS, once QB rises
while HON is still high, so the end of the hold is regenerative.
Without it a 1 ohm supply held the latch half set after a fast ramp} -300 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=MBP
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
C {lab_pin.sym} 1020 -430 0 1 {name=p301 lab=hn}
C {lab_pin.sym} 1020 -370 0 1 {name=p302 lab=honb}
C {lab_pin.sym} 1020 -400 0 1 {name=p303 lab=VDD5}
C {lab_pin.sym} 980 -400 0 0 {name=p304 lab=HON}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -250 0 0 {name=MBN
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
C {lab_pin.sym} 1020 -280 0 1 {name=p305 lab=honb}
C {lab_pin.sym} 1020 -220 0 1 {name=p306 lab=VSS}
C {lab_pin.sym} 1020 -250 0 1 {name=p307 lab=VSS}
C {lab_pin.sym} 980 -250 0 0 {name=p308 lab=HON}
T {MBP, MBS, MBN, MBT: honb is HON NOR SD, so MPC charges CT
only once HON has fallen and the latch has reset. Gated by QB the
precharge held the timer half set on a stiff rail, and without SD
it set the timer again and again while the latch stayed set} 960 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -520 0 0 {name=MBS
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
C {lab_pin.sym} 1020 -550 0 1 {name=p321 lab=VDD5}
C {lab_pin.sym} 1020 -490 0 1 {name=p322 lab=hn}
C {lab_pin.sym} 980 -520 0 0 {name=p323 lab=SD}
C {lab_pin.sym} 1020 -520 0 1 {name=p324 lab=VDD5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1150 -250 0 0 {name=MBT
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
C {lab_pin.sym} 1170 -280 0 1 {name=p325 lab=honb}
C {lab_pin.sym} 1170 -220 0 1 {name=p326 lab=VSS}
C {lab_pin.sym} 1130 -250 0 0 {name=p327 lab=SD}
C {lab_pin.sym} 1170 -250 0 1 {name=p328 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 650 -520 0 0 {name=MQT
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
C {lab_pin.sym} 670 -550 0 1 {name=p337 lab=VDD5}
C {lab_pin.sym} 670 -490 0 1 {name=p338 lab=EN}
C {lab_pin.sym} 630 -520 0 0 {name=p339 lab=TS}
C {lab_pin.sym} 670 -520 0 1 {name=p340 lab=VDD5}
C {lab_pin.sym} 370 -180 0 1 {name=p341 lab=mq}
C {lab_pin.sym} 370 -120 0 1 {name=p342 lab=kk}
C {lab_pin.sym} 330 -150 0 0 {name=p343 lab=EN}
C {lab_pin.sym} 370 -150 0 1 {name=p344 lab=VSS}
