v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8 fingers of 12.5 um: 1/26 of the 2.6 mm clamp, one drain strip per finger pair} 60 -90 0 0 0.2 0.2 {}
T {L 0.5 um, the shortest 5 V gate, for the lowest on-resistance} 60 -70 0 0 0.2 0.2 {}
T {junction areas from the finger count (0.29 um contact strips)} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
W=100
L=0.5
nf=8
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
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=S}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=D}
C {iopin.sym} -200 -70 0 0 {name=p6 lab=G}
C {iopin.sym} -200 -40 0 0 {name=p7 lab=S}
