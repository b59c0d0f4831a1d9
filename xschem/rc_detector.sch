v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R_DET, four 87 um segments in series (350 kohm)} -620 -700 0 0 0.2 0.2 {}
T {C_DET 2 pF, tau 0.7 us with R_DET} -620 -20 0 0 0.2 0.2 {}
T {bypass while SET is low} 40 -450 0 0 0.2 0.2 {}
T {bypass while HON is low} 40 -330 0 0 0.2 0.2 {}
T {HON holds the clamp independent of the lag and
keeps the bypass off while a line still drives the pin} 40 -310 0 0 0.2 0.2 {}
T {bypass while GSB is low} 40 -210 0 0 0.2 0.2 {}
T {RBY1, RBY2, about 57 kohm: hold the bypass near
20 uA at a 7 V rail, so DETN follows a supply's
climb of 10 V/us but lags a zap's edge of 0.2 V/ns} 140 -100 0 0 0.2 0.2 {}
T {(gate still up, then for about 3 us)} 40 -190 0 0 0.2 0.2 {}
T {L 1 um limits the current. DETN follows a supply
ramp (about 10 V/us into C_DET) but lags a zap edge} 40 -170 0 0 0.2 0.2 {}
N -400 -570 -400 -540 {lab=r1}
N -400 -540 -400 -510 {lab=r1}
N -400 -450 -400 -420 {lab=r2}
N -400 -420 -400 -390 {lab=r2}
N -400 -330 -400 -300 {lab=r3}
N -400 -300 -400 -270 {lab=r3}
N -400 -210 -400 -170 {lab=DETN}
N -400 -170 -400 -130 {lab=DETN}
N -80 -390 -80 -330 {lab=byp1}
N -80 -270 -80 -210 {lab=byp2}
C {iopin.sym} -800 -700 0 0 {name=p1 lab=VDD5}
C {iopin.sym} -800 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -800 -640 0 0 {name=p3 lab=DETN}
C {iopin.sym} -800 -610 0 0 {name=p4 lab=SET}
C {iopin.sym} -800 -580 0 0 {name=p5 lab=GSB}
C {iopin.sym} -800 -550 0 0 {name=p23 lab=HON}
C {sky130_fd_pr/res_high_po.sym} -400 -600 2 1 {name=R1
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -480 2 1 {name=R2
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -360 2 1 {name=R3
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -240 2 1 {name=R4
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -400 -630 0 1 {name=p6 lab=VDD5}
C {lab_pin.sym} -400 -540 0 1 {name=p7 lab=r1}
C {lab_pin.sym} -400 -420 0 1 {name=p8 lab=r2}
C {lab_pin.sym} -400 -300 0 1 {name=p9 lab=r3}
C {lab_pin.sym} -400 -170 0 1 {name=p10 lab=DETN}
C {lab_pin.sym} -420 -600 0 0 {name=p11 lab=VSS}
C {lab_pin.sym} -420 -480 0 0 {name=p12 lab=VSS}
C {lab_pin.sym} -420 -360 0 0 {name=p13 lab=VSS}
C {lab_pin.sym} -420 -240 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -100 0 0 {name=C1
model=cap_mim_m3_1
W=31
L=31
MF=1
spiceprefix=X}
C {lab_pin.sym} -400 -70 0 1 {name=p15 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -420 0 0 {name=MB1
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
C {lab_pin.sym} -80 -450 0 1 {name=p16 lab=VDD5}
C {lab_pin.sym} -120 -420 0 0 {name=p17 lab=SET}
C {lab_pin.sym} -80 -420 0 1 {name=p18 lab=VDD5}
C {lab_pin.sym} -80 -390 0 1 {name=p22 lab=byp1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -300 0 0 {name=MB3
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
C {lab_pin.sym} -120 -300 0 0 {name=p24 lab=HON}
C {lab_pin.sym} -80 -300 0 1 {name=p25 lab=VDD5}
C {lab_pin.sym} -80 -270 0 1 {name=p26 lab=byp2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -180 0 0 {name=MB2
W=2
L=1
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
C {lab_pin.sym} -120 -180 0 0 {name=p19 lab=GSB}
C {lab_pin.sym} -80 -180 0 1 {name=p20 lab=VDD5}
C {lab_pin.sym} -80 -150 0 1 {name=p21 lab=byp3}
C {sky130_fd_pr/res_high_po.sym} 100 -80 2 1 {name=RBY1
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -110 0 1 {name=p90 lab=byp3}
C {lab_pin.sym} 100 -50 0 1 {name=p91 lab=byp4}
C {lab_pin.sym} 80 -80 0 0 {name=p92 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 20 2 1 {name=RBY2
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -10 0 1 {name=p93 lab=byp4}
C {lab_pin.sym} 100 50 0 1 {name=p94 lab=DETN}
C {lab_pin.sym} 80 20 0 0 {name=p95 lab=VSS}
