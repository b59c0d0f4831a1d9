v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RT, nine 87 um segments in series (about 770 kohm)} -620 -700 0 0 0.2 0.2 {}
T {nine segments: RC about 1.5 us with CT} -620 -680 0 0 0.2 0.2 {}
T {CT 2 pF (31 x 31 um MIM)} -300 -470 0 0 0.2 0.2 {}
T {MSP W 8: SD follows VDD5 on an unpowered rail, so} -60 -560 0 0 0.2 0.2 {}
T {DRV1 is enabled from the first nanosecond of a zap} -60 -540 0 0 0.2 0.2 {}
T {MSN W 1: switch near 3.1 V at 5 V,} -60 -520 0 0 0.2 0.2 {}
T {a shallow dip of HOLD does nothing} -60 -500 0 0 0.2 0.2 {}
T {MTS W 30: charges CT to about 2.5 V in the ns before a powered rail collapses} 290 -520 0 0 0.2 0.2 {}
T {source follower referred to VSS, and a} 290 -500 0 0 0.2 0.2 {}
T {VDD5 collapse cannot take the charge back} 290 -480 0 0 0.2 0.2 {}
T {MHL L 10, W 0.42: gate at VSS,} 640 -520 0 0 0.2 0.2 {}
T {always on, weak load for MHD} 640 -500 0 0 0.2 0.2 {}
T {MHD W 0.42: HB low while TS is above} 640 -140 0 0 0.2 0.2 {}
T {about an NMOS threshold; narrow, so the few tenths of a volt that MTS leaks into CT on a 0.7 V rail start no hold} 640 -120 0 0 0.2 0.2 {}
T {MIP W 2, MIN W 1: HON at full VDD5 swing} 990 -520 0 0 0.2 0.2 {}
T {HON stays high for 1.4 us or more after a powered zap's set at every corner,} -60 -40 0 0 0.2 0.2 {}
T {longer than a 1 us line on a powered rail} -60 -20 0 0 0.2 0.2 {}
N -400 -570 -400 -550 {lab=t1}
N -400 -490 -400 -470 {lab=t2}
N -400 -410 -400 -390 {lab=t3}
N -400 -330 -400 -310 {lab=t4}
N -400 -250 -400 -230 {lab=t5}
N -400 -170 -400 -150 {lab=t6}
N -400 -90 -400 -70 {lab=t7}
N -400 -10 -400 10 {lab=t8}
N 20 -370 20 -280 {lab=SD}
N 720 -370 720 -280 {lab=HB}
N 1070 -370 1070 -280 {lab=HON}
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
W=31
L=31
MF=1
spiceprefix=X}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 350 -250 0 0 {name=MTS
W=30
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -250 0 0 {name=MHD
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -400 0 0 {name=MHL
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1050 -400 0 0 {name=MIP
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1050 -250 0 0 {name=MIN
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
C {lab_pin.sym} -420 -600 0 0 {name=p6 lab=VSS}
C {lab_pin.sym} -400 -570 0 1 {name=p7 lab=t1}
C {lab_pin.sym} -420 -520 0 0 {name=p8 lab=VSS}
C {lab_pin.sym} -400 -490 0 1 {name=p9 lab=t2}
C {lab_pin.sym} -420 -440 0 0 {name=p10 lab=VSS}
C {lab_pin.sym} -400 -410 0 1 {name=p11 lab=t3}
C {lab_pin.sym} -420 -360 0 0 {name=p12 lab=VSS}
C {lab_pin.sym} -400 -330 0 1 {name=p13 lab=t4}
C {lab_pin.sym} -420 -280 0 0 {name=p14 lab=VSS}
C {lab_pin.sym} -400 -250 0 1 {name=p15 lab=t5}
C {lab_pin.sym} -420 -200 0 0 {name=p16 lab=VSS}
C {lab_pin.sym} -400 -170 0 1 {name=p17 lab=t6}
C {lab_pin.sym} -420 -120 0 0 {name=p18 lab=VSS}
C {lab_pin.sym} -400 -90 0 1 {name=p19 lab=t7}
C {lab_pin.sym} -420 -40 0 0 {name=p20 lab=VSS}
C {lab_pin.sym} -400 -10 0 1 {name=p21 lab=t8}
C {lab_pin.sym} -420 40 0 0 {name=p22 lab=VSS}
C {lab_pin.sym} -400 -630 0 1 {name=p23 lab=TS}
C {lab_pin.sym} -400 70 0 1 {name=p24 lab=VSS}
C {lab_pin.sym} -250 -430 0 1 {name=p25 lab=TS}
C {lab_pin.sym} -250 -370 0 1 {name=p26 lab=VSS}
C {lab_pin.sym} 20 -430 0 1 {name=p27 lab=VDD5}
C {lab_pin.sym} -20 -400 0 0 {name=p28 lab=HOLD}
C {lab_pin.sym} 20 -400 0 1 {name=p29 lab=VDD5}
C {lab_pin.sym} -20 -250 0 0 {name=p30 lab=HOLD}
C {lab_pin.sym} 20 -220 0 1 {name=p31 lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=p32 lab=VSS}
C {lab_pin.sym} 20 -325 0 1 {name=p33 lab=SD}
C {lab_pin.sym} 330 -250 0 0 {name=p34 lab=SD}
C {lab_pin.sym} 370 -220 0 1 {name=p35 lab=TS}
C {lab_pin.sym} 370 -250 0 1 {name=p36 lab=VSS}
C {lab_pin.sym} 370 -280 0 1 {name=p37 lab=VDD5}
C {lab_pin.sym} 680 -250 0 0 {name=p38 lab=TS}
C {lab_pin.sym} 720 -220 0 1 {name=p39 lab=VSS}
C {lab_pin.sym} 720 -250 0 1 {name=p40 lab=VSS}
C {lab_pin.sym} 720 -430 0 1 {name=p41 lab=VDD5}
C {lab_pin.sym} 680 -400 0 0 {name=p42 lab=VSS}
C {lab_pin.sym} 720 -400 0 1 {name=p43 lab=VDD5}
C {lab_pin.sym} 720 -325 0 1 {name=p44 lab=HB}
C {lab_pin.sym} 1070 -430 0 1 {name=p45 lab=VDD5}
C {lab_pin.sym} 1030 -400 0 0 {name=p46 lab=HB}
C {lab_pin.sym} 1070 -400 0 1 {name=p47 lab=VDD5}
C {lab_pin.sym} 1030 -250 0 0 {name=p48 lab=HB}
C {lab_pin.sym} 1070 -220 0 1 {name=p49 lab=VSS}
C {lab_pin.sym} 1070 -250 0 1 {name=p50 lab=VSS}
C {lab_pin.sym} 1070 -325 0 1 {name=p51 lab=HON}
