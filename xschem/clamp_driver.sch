v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -670 0 0 0.3 0.3 {}
T {DRV1} -20 -380 0 0 0.3 0.3 {}
T {DRV2} 480 -260 0 0 0.3 0.3 {}
T {TEST MODE} 960 -260 0 0 0.3 0.3 {}
T {GATE SENSE AND BYPASS DELAY} 1460 -660 0 0 0.3 0.3 {}
T {MP2, MP2B: DRV1 is a NOR of SET and HON.
HON is the hold from hold_timer, which
does not depend on the detector lag} 40 -310 0 0 0.2 0.2 {}
T {MN2: DRV1 pull-down, turns the
300 um PMOS on within 0.5 ns} 60 130 0 0 0.2 0.2 {}
T {MN2B: HON holds GB
low for the hold} 370 130 0 0 0.2 0.2 {}
T {MN2E: the pull-down acts only once the
latch has decided (SD high). SD rises with
VDD5 on an unpowered rail, so the trigger
delay is kept. W 40 keeps the fall of GB
within the 0.9 ns trigger budget} 60 190 0 0 0.2 0.2 {}
T {RG1-RG4, about 325 kohm: pull GB up to a
rail of about 1 V (current-limited supply),
where the DRV1 PMOS are off, so MP3 lets go.
Only 17 uA from VDD5 while GB is held low} 270 -610 0 0 0.2 0.2 {}
T {MP3: DRV2 pull-up, charges the
6.5 pF clamp gate in under 1 ns} 620 -150 0 0 0.2 0.2 {}
T {MN3: DRV2 pull-down, L 8 sets
the release on a stiff supply
together with RW, slow enough
that VDD5 climbs back unset} 560 130 0 0 0.2 0.2 {}
T {RW1-RW2, about 170 kohm:
discharge the gate from a 0.7 V
rail, about 4 uA there and
32 uA at 5.5 V} 600 250 0 0 0.2 0.2 {}
T {MND: test mode holds the clamp gate
below 0.1 V against Cgd coupling of a
3 V step in 10 ns (about 0.25 mA)} 1040 200 0 0 0.2 0.2 {}
T {MGN: the latch decision (SD)
sets the bypass flag (GSB low),
so only a real set does it} 1340 200 0 0 0.2 0.2 {}
T {MGH: GSB stays low
through the hold} 1680 140 0 0 0.2 0.2 {}
T {MGK, MGF and the inverter MFP, MFN: once
the flag is set, GSB stays low while the
gate is still up, so the detector bypass
acts through the gate's fall. A gate that
rises without a set never sets it} 1840 260 0 0 0.2 0.2 {}
T {MGP1-MGP4: four 20 um PMOS
in series give about 1 uA
into CG, so GSB returns about
3 us after the gate falls.
MGP1 (gate on GATE) starts
the return only once the
gate has fallen} 1640 -560 0 0 0.2 0.2 {}
T {CG: 0.65 pF to VDD5 sets the
bypass delay, and GSB follows
a fast VDD5 edge so the
bypass stays off} 1800 -230 0 0 0.2 0.2 {}
N 20 -190 20 -160 {}
N 20 -160 20 -130 {}
N 20 -70 20 0 {}
N 20 0 20 70 {}
N -20 0 -20 100 {}
N -80 0 -20 0 {}
N 20 0 250 0 {}
N 250 0 350 0 {}
N 350 0 480 0 {}
N 350 0 350 70 {}
N 20 130 20 160 {}
N 20 160 20 190 {}
N 250 -510 250 -480 {}
N 250 -480 250 -450 {}
N 250 -390 250 -360 {}
N 250 -360 250 -330 {}
N 250 -270 250 -240 {}
N 250 -240 250 -210 {}
N 250 -150 250 0 {}
N 480 -100 480 0 {}
N 480 0 480 100 {}
N 520 -70 520 0 {}
N 520 0 520 70 {}
N 520 0 800 0 {}
N 800 0 1020 0 {}
N 1020 0 1020 70 {}
N 1020 0 1440 0 {}
N 800 0 800 30 {}
N 800 90 800 120 {}
N 800 120 800 150 {}
N 800 210 800 240 {}
N 1800 130 1800 160 {}
N 1800 160 1800 190 {}
N 2020 -70 2020 -30 {}
N 2020 -30 2020 10 {}
N 1520 -470 1520 -430 {}
N 1520 -370 1520 -330 {}
N 1520 -270 1520 -230 {}
N 1520 -170 1520 -40 {}
N 1520 -40 1520 70 {}
N 1520 -40 1660 -40 {}
N 1660 -40 1750 -40 {}
N 1750 -40 1800 -40 {}
N 1800 -40 1880 -40 {}
N 1660 -40 1660 70 {}
N 1800 -40 1800 70 {}
N 1750 -130 1750 -160 {}
N 1750 -70 1750 -40 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD5}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=SET}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=GATE}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=GSB}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=DIS}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=HON}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=SD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -220 0 0 {name=MP2
W=12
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
C {lab_pin.sym} 20 -250 0 1 {name=p9 lab=VDD5}
C {lab_pin.sym} -20 -220 0 0 {name=p10 lab=SET}
C {lab_pin.sym} 20 -220 0 1 {name=p11 lab=VDD5}
C {lab_pin.sym} 20 -160 0 1 {name=p12 lab=gbp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MP2B
W=12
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
C {lab_pin.sym} -20 -100 0 0 {name=p13 lab=HON}
C {lab_pin.sym} 20 -100 0 1 {name=p14 lab=VDD5}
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
C {lab_pin.sym} 20 100 0 1 {name=p16 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=p15 lab=gbn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MN2E
W=40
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
C {lab_pin.sym} 20 250 0 1 {name=p76 lab=VSS}
C {lab_pin.sym} -20 220 0 0 {name=p77 lab=SD}
C {lab_pin.sym} 20 220 0 1 {name=p78 lab=VSS}
C {lab_pin.sym} -80 0 0 0 {name=p17 lab=SET}
C {lab_wire.sym} 250 0 0 1 {name=p18 lab=GB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 330 100 0 0 {name=MN2B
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
C {lab_pin.sym} 350 130 0 1 {name=p19 lab=VSS}
C {lab_pin.sym} 310 100 0 0 {name=p20 lab=HON}
C {lab_pin.sym} 350 100 0 1 {name=p21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 250 -540 2 1 {name=RG1
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 250 -570 0 1 {name=p22 lab=VDD5}
C {lab_pin.sym} 230 -540 0 0 {name=p23 lab=VSS}
C {lab_pin.sym} 250 -480 0 1 {name=p24 lab=g1}
C {sky130_fd_pr/res_high_po.sym} 250 -420 2 1 {name=RG2
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 230 -420 0 0 {name=p25 lab=VSS}
C {lab_pin.sym} 250 -360 0 1 {name=p26 lab=g2}
C {sky130_fd_pr/res_high_po.sym} 250 -300 2 1 {name=RG3
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 230 -300 0 0 {name=p27 lab=VSS}
C {lab_pin.sym} 250 -240 0 1 {name=p28 lab=g3}
C {sky130_fd_pr/res_high_po.sym} 250 -180 2 1 {name=RG4
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 230 -180 0 0 {name=p29 lab=VSS}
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
C {lab_pin.sym} 520 -130 0 1 {name=p30 lab=VDD5}
C {lab_pin.sym} 520 -100 0 1 {name=p31 lab=VDD5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 100 0 0 {name=MN3
W=0.42
L=8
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
C {lab_pin.sym} 520 130 0 1 {name=p32 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=p33 lab=VSS}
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
C {lab_pin.sym} 1020 130 0 1 {name=p34 lab=VSS}
C {lab_pin.sym} 980 100 0 0 {name=p35 lab=DIS}
C {lab_pin.sym} 1020 100 0 1 {name=p36 lab=VSS}
C {lab_pin.sym} 1440 0 0 1 {name=p37 lab=GATE}
C {sky130_fd_pr/res_high_po.sym} 800 60 2 1 {name=RW1
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 780 60 0 0 {name=p38 lab=VSS}
C {lab_pin.sym} 800 120 0 1 {name=p39 lab=w1}
C {sky130_fd_pr/res_high_po.sym} 800 180 2 1 {name=RW2
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 780 180 0 0 {name=p40 lab=VSS}
C {lab_pin.sym} 800 240 0 1 {name=p41 lab=VSS}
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
C {lab_pin.sym} 1520 130 0 1 {name=p46 lab=VSS}
C {lab_pin.sym} 1480 100 0 0 {name=p47 lab=SD}
C {lab_pin.sym} 1520 100 0 1 {name=p48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 100 0 0 {name=MGH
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
C {lab_pin.sym} 1660 130 0 1 {name=p49 lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=p50 lab=HON}
C {lab_pin.sym} 1660 100 0 1 {name=p51 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 100 0 0 {name=MGK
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
C {lab_pin.sym} 1760 100 0 0 {name=p52 lab=GATE}
C {lab_pin.sym} 1800 100 0 1 {name=p53 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 220 0 0 {name=MGF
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
C {lab_pin.sym} 1800 250 0 1 {name=p54 lab=VSS}
C {lab_pin.sym} 1760 220 0 0 {name=p55 lab=FLG}
C {lab_pin.sym} 1800 220 0 1 {name=p56 lab=VSS}
C {lab_pin.sym} 1800 160 0 1 {name=p57 lab=gk}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -100 0 0 {name=MFP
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2020 -130 0 1 {name=p58 lab=VDD5}
C {lab_pin.sym} 1980 -100 0 0 {name=p59 lab=GSB}
C {lab_pin.sym} 2020 -100 0 1 {name=p60 lab=VDD5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 40 0 0 {name=MFN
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
C {lab_pin.sym} 2020 70 0 1 {name=p61 lab=VSS}
C {lab_pin.sym} 1980 40 0 0 {name=p62 lab=GSB}
C {lab_pin.sym} 2020 40 0 1 {name=p63 lab=VSS}
C {lab_pin.sym} 2020 -30 0 1 {name=p64 lab=FLG}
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
C {lab_pin.sym} 1520 -530 0 1 {name=p65 lab=VDD5}
C {lab_pin.sym} 1480 -500 0 0 {name=p66 lab=VSS}
C {lab_pin.sym} 1520 -500 0 1 {name=p67 lab=VDD5}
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
C {lab_pin.sym} 1480 -400 0 0 {name=p68 lab=VSS}
C {lab_pin.sym} 1520 -400 0 1 {name=p69 lab=VDD5}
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
C {lab_pin.sym} 1480 -300 0 0 {name=p70 lab=VSS}
C {lab_pin.sym} 1520 -300 0 1 {name=p71 lab=VDD5}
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
C {lab_pin.sym} 1480 -200 0 0 {name=p72 lab=GATE}
C {lab_pin.sym} 1520 -200 0 1 {name=p73 lab=VDD5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 -100 2 0 {name=CG
model=cap_mim_m3_1
W=18
L=18
MF=1
spiceprefix=X
}
C {lab_pin.sym} 1750 -160 0 1 {name=p74 lab=VSS}
C {lab_pin.sym} 1880 -40 0 1 {name=p75 lab=GSB}
