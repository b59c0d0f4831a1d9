v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -370 0 0 0.3 0.3 {}
T {SERIES RESISTOR AND SECONDARY} -60 -370 0 0 0.3 0.3 {}
T {ARMING} -60 40 0 0 0.3 0.3 {}
T {TRIGGER} 360 40 0 0 0.3 0.3 {}
T {DISARM} 760 40 0 0 0.3 0.3 {}
T {RS W 2.85 L 8, about 1.05 kohm: TMI stays within 1.8 V
of VSS while TM reaches 6.5 V, and a zap drives under
5 mA through it, below 2 mA a micrometre of width} -60 -340 0 0 0.2 0.2 {}
T {MSC W 10: secondary on TMI, gated with the primary
so that it is off too while VDD18 is up} -60 -130 0 0 0.2 0.2 {}
T {CC 10 x 10 um MIM, 0.2 pF: RCN follows
TM to within 5 % while VDD18 is absent} -60 70 0 0 0.2 0.2 {}
T {MP1 W 2, MN1 W 4: powered from TM, X stays
at VSS while RCN follows TM, and rises to TM
while MD1 holds RCN at VSS} 360 70 0 0 0.2 0.2 {}
T {MP2 W 10: on from the first volt, since X
starts at VSS, and GTM reaches TM within
about 5 ns of an HBM edge} 360 360 0 0 0.2 0.2 {}
T {MN2 W 4: holds GTM at VSS once X is up} 360 560 0 0 0.2 0.2 {}
T {MD1 W 2: holds RCN at VSS while VDD18 is up,
against CC's 0.1 mA on a 10 ns tester edge} 760 70 0 0 0.2 0.2 {}
T {MD2 W 4: holds GTM below 0.2 V at the start
of a tester edge, before X has risen} 760 360 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=TM}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=TMI}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=GTM}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDD18}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -60 0 0 {name=MSC
W=10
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 180 0 0 {name=MP1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 280 0 0 {name=MN1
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 460 0 0 {name=MP2
W=10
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 620 0 0 {name=MN2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 180 0 0 {name=MD1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 460 0 0 {name=MD2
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
C {sky130_fd_pr/res_high_po.sym} 0 -220 0 0 {name=RS
W=2.85
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CC
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=p6 lab=TMI}
C {lab_pin.sym} 20 -30 0 1 {name=p7 lab=VSS}
C {lab_pin.sym} -20 -60 0 0 {name=p8 lab=GTM}
C {lab_pin.sym} 20 -60 0 1 {name=p9 lab=VSS}
C {lab_pin.sym} 420 210 0 1 {name=p10 lab=X}
C {lab_pin.sym} 420 150 0 1 {name=p11 lab=TM}
C {lab_pin.sym} 380 180 0 0 {name=p12 lab=RCN}
C {lab_pin.sym} 420 180 0 1 {name=p13 lab=TM}
C {lab_pin.sym} 420 250 0 1 {name=p14 lab=X}
C {lab_pin.sym} 420 310 0 1 {name=p15 lab=VSS}
C {lab_pin.sym} 380 280 0 0 {name=p16 lab=RCN}
C {lab_pin.sym} 420 280 0 1 {name=p17 lab=VSS}
C {lab_pin.sym} 420 490 0 1 {name=p18 lab=GTM}
C {lab_pin.sym} 420 430 0 1 {name=p19 lab=TM}
C {lab_pin.sym} 380 460 0 0 {name=p20 lab=X}
C {lab_pin.sym} 420 460 0 1 {name=p21 lab=TM}
C {lab_pin.sym} 420 590 0 1 {name=p22 lab=GTM}
C {lab_pin.sym} 420 650 0 1 {name=p23 lab=VSS}
C {lab_pin.sym} 380 620 0 0 {name=p24 lab=X}
C {lab_pin.sym} 420 620 0 1 {name=p25 lab=VSS}
C {lab_pin.sym} 820 150 0 1 {name=p26 lab=RCN}
C {lab_pin.sym} 820 210 0 1 {name=p27 lab=VSS}
C {lab_pin.sym} 780 180 0 0 {name=p28 lab=VDD18}
C {lab_pin.sym} 820 180 0 1 {name=p29 lab=VSS}
C {lab_pin.sym} 820 430 0 1 {name=p30 lab=GTM}
C {lab_pin.sym} 820 490 0 1 {name=p31 lab=VSS}
C {lab_pin.sym} 780 460 0 0 {name=p32 lab=VDD18}
C {lab_pin.sym} 820 460 0 1 {name=p33 lab=VSS}
C {lab_pin.sym} 0 -250 0 1 {name=p34 lab=TM}
C {lab_pin.sym} 0 -190 0 1 {name=p35 lab=TMI}
C {lab_pin.sym} -20 -220 0 0 {name=p36 lab=VSS}
C {lab_pin.sym} 0 170 0 1 {name=p37 lab=RCN}
C {lab_pin.sym} 0 230 0 1 {name=p38 lab=TM}
