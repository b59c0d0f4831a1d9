v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DECISION} -60 -700 0 0 0.3 0.3 {}
T {START LATCH} 290 -700 0 0 0.3 0.3 {}
T {TIMER} -620 -760 0 0 0.3 0.3 {}
T {RT, nine 87 um segments (about 770 kohm), and CT set
the hold: RT x CT x ln(TS at the start / MKT's trip)} -620 -730 0 0 0.2 0.2 {}
T {CT 29 x 29 um MIM: hold about 2 us at ss_cold,
1.4 us or more at ff_hot} -300 -560 0 0 0.2 0.2 {}
T {MSP W 8: SD follows VDD5 on an unpowered rail, so
DRV1 is enabled from the first nanosecond of a zap} -60 -650 0 0 0.2 0.2 {}
T {MSN W 1: switch near 3.1 V at 5 V,
a shallow dip of HOLD does nothing} -60 -150 0 0 0.2 0.2 {}
T {MPC: follower that keeps CT charged to
about VDD5 less a threshold while idle.
It is off once the timer runs, and a
collapsing rail cannot take the charge back} -300 -200 0 0 0.2 0.2 {}
T {MDS W 4: RT discharges CT only while the timer
runs, so the idle rail carries no current} -620 140 0 0 0.2 0.2 {}
T {MRP1, MRN1 trip near a third of VDD5, and MRP2, MRN2 restore the
level: a partial SD left by a glitch that does not set the latch
never starts the timer} 60 -760 0 0 0.2 0.2 {}
T {MST W 2: SD sets the latch within 0.2 ns, so a decision of
0.5 ns starts a full hold however short SD is} 290 -150 0 0 0.2 0.2 {}
T {MKN, MKT: keep QB low while the timer runs and CT is
above about an NMOS threshold. The set wins over the
end, so the clamp holds for the longer of latch and timer} 290 -90 0 0 0.2 0.2 {}
T {RQ1-RQ4, about 340 kohm: pull QB up to end the hold and on power-up.
A resistor still acts on a 1 V rail, where every PMOS is off at -40 C} 290 -760 0 0 0.2 0.2 {}
T {MIP W 2, MIN W 1: HON at full VDD5 swing} 700 -650 0 0 0.2 0.2 {}
C {iopin.sym} -800 -700 0 0 {name=p1 lab=VDD5}
C {iopin.sym} -800 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -800 -640 0 0 {name=p3 lab=HOLD}
C {iopin.sym} -800 -610 0 0 {name=p4 lab=SD}
C {iopin.sym} -800 -580 0 0 {name=p5 lab=HON}
C {sky130_fd_pr/res_high_po.sym} -400 -600 2 1 {name=RT1
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -520 2 1 {name=RT2
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -440 2 1 {name=RT3
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -360 2 1 {name=RT4
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -280 2 1 {name=RT5
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -200 2 1 {name=RT6
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -120 2 1 {name=RT7
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -40 2 1 {name=RT8
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 40 2 1 {name=RT9
W=0.35
L=87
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
C {sky130_fd_pr/res_high_po.sym} 350 -640 2 1 {name=RQ1
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 350 -560 2 1 {name=RQ2
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 350 -480 2 1 {name=RQ3
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 350 -400 2 1 {name=RQ4
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -250 0 0 {name=MRN2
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
C {lab_pin.sym} -400 -630 0 1 {name=p6 lab=TS}
C {lab_pin.sym} -400 -570 0 1 {name=p7 lab=t1}
C {lab_pin.sym} -420 -600 0 0 {name=p8 lab=VSS}
C {lab_pin.sym} -400 -550 0 1 {name=p9 lab=t1}
C {lab_pin.sym} -400 -490 0 1 {name=p10 lab=t2}
C {lab_pin.sym} -420 -520 0 0 {name=p11 lab=VSS}
C {lab_pin.sym} -400 -470 0 1 {name=p12 lab=t2}
C {lab_pin.sym} -400 -410 0 1 {name=p13 lab=t3}
C {lab_pin.sym} -420 -440 0 0 {name=p14 lab=VSS}
C {lab_pin.sym} -400 -390 0 1 {name=p15 lab=t3}
C {lab_pin.sym} -400 -330 0 1 {name=p16 lab=t4}
C {lab_pin.sym} -420 -360 0 0 {name=p17 lab=VSS}
C {lab_pin.sym} -400 -310 0 1 {name=p18 lab=t4}
C {lab_pin.sym} -400 -250 0 1 {name=p19 lab=t5}
C {lab_pin.sym} -420 -280 0 0 {name=p20 lab=VSS}
C {lab_pin.sym} -400 -230 0 1 {name=p21 lab=t5}
C {lab_pin.sym} -400 -170 0 1 {name=p22 lab=t6}
C {lab_pin.sym} -420 -200 0 0 {name=p23 lab=VSS}
C {lab_pin.sym} -400 -150 0 1 {name=p24 lab=t6}
C {lab_pin.sym} -400 -90 0 1 {name=p25 lab=t7}
C {lab_pin.sym} -420 -120 0 0 {name=p26 lab=VSS}
C {lab_pin.sym} -400 -70 0 1 {name=p27 lab=t7}
C {lab_pin.sym} -400 -10 0 1 {name=p28 lab=t8}
C {lab_pin.sym} -420 -40 0 0 {name=p29 lab=VSS}
C {lab_pin.sym} -400 10 0 1 {name=p30 lab=t8}
C {lab_pin.sym} -400 70 0 1 {name=p31 lab=TD}
C {lab_pin.sym} -420 40 0 0 {name=p32 lab=VSS}
C {lab_pin.sym} -250 -430 0 1 {name=p33 lab=TS}
C {lab_pin.sym} -250 -370 0 1 {name=p34 lab=VSS}
C {lab_pin.sym} -380 170 0 1 {name=p35 lab=TD}
C {lab_pin.sym} -380 230 0 1 {name=p36 lab=VSS}
C {lab_pin.sym} -420 200 0 0 {name=p37 lab=HON}
C {lab_pin.sym} -380 200 0 1 {name=p38 lab=VSS}
C {lab_pin.sym} -230 -280 0 1 {name=p39 lab=VDD5}
C {lab_pin.sym} -230 -220 0 1 {name=p40 lab=TS}
C {lab_pin.sym} -270 -250 0 0 {name=p41 lab=QB}
C {lab_pin.sym} -230 -250 0 1 {name=p42 lab=VSS}
C {lab_pin.sym} 20 -430 0 1 {name=p43 lab=VDD5}
C {lab_pin.sym} 20 -370 0 1 {name=p44 lab=SD}
C {lab_pin.sym} -20 -400 0 0 {name=p45 lab=HOLD}
C {lab_pin.sym} 20 -400 0 1 {name=p46 lab=VDD5}
C {lab_pin.sym} 20 -280 0 1 {name=p47 lab=SD}
C {lab_pin.sym} 20 -220 0 1 {name=p48 lab=VSS}
C {lab_pin.sym} -20 -250 0 0 {name=p49 lab=HOLD}
C {lab_pin.sym} 20 -250 0 1 {name=p50 lab=VSS}
C {lab_pin.sym} 350 -670 0 1 {name=p51 lab=VDD5}
C {lab_pin.sym} 350 -610 0 1 {name=p52 lab=q1}
C {lab_pin.sym} 330 -640 0 0 {name=p53 lab=VSS}
C {lab_pin.sym} 350 -590 0 1 {name=p54 lab=q1}
C {lab_pin.sym} 350 -530 0 1 {name=p55 lab=q2}
C {lab_pin.sym} 330 -560 0 0 {name=p56 lab=VSS}
C {lab_pin.sym} 350 -510 0 1 {name=p57 lab=q2}
C {lab_pin.sym} 350 -450 0 1 {name=p58 lab=q3}
C {lab_pin.sym} 330 -480 0 0 {name=p59 lab=VSS}
C {lab_pin.sym} 350 -430 0 1 {name=p60 lab=q3}
C {lab_pin.sym} 350 -370 0 1 {name=p61 lab=QB}
C {lab_pin.sym} 330 -400 0 0 {name=p62 lab=VSS}
C {lab_pin.sym} 120 -430 0 1 {name=p63 lab=VDD5}
C {lab_pin.sym} 120 -370 0 1 {name=p64 lab=sdb}
C {lab_pin.sym} 80 -400 0 0 {name=p65 lab=SD}
C {lab_pin.sym} 120 -400 0 1 {name=p66 lab=VDD5}
C {lab_pin.sym} 120 -280 0 1 {name=p67 lab=sdb}
C {lab_pin.sym} 120 -220 0 1 {name=p68 lab=VSS}
C {lab_pin.sym} 80 -250 0 0 {name=p69 lab=SD}
C {lab_pin.sym} 120 -250 0 1 {name=p70 lab=VSS}
C {lab_pin.sym} 220 -430 0 1 {name=p71 lab=VDD5}
C {lab_pin.sym} 220 -370 0 1 {name=p72 lab=sdr}
C {lab_pin.sym} 180 -400 0 0 {name=p73 lab=sdb}
C {lab_pin.sym} 220 -400 0 1 {name=p74 lab=VDD5}
C {lab_pin.sym} 220 -280 0 1 {name=p75 lab=sdr}
C {lab_pin.sym} 220 -220 0 1 {name=p76 lab=VSS}
C {lab_pin.sym} 180 -250 0 0 {name=p77 lab=sdb}
C {lab_pin.sym} 220 -250 0 1 {name=p78 lab=VSS}
C {lab_pin.sym} 370 -280 0 1 {name=p79 lab=QB}
C {lab_pin.sym} 370 -220 0 1 {name=p80 lab=VSS}
C {lab_pin.sym} 330 -250 0 0 {name=p81 lab=sdr}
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
