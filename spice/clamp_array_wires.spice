.subckt clamp_array_wires VDD5 VSS GATE
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13
+ d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13
+ g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13
+ s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26

* VDD5 enters at unit 1 and VSS at unit 26, so every unit sees about the same
* bus resistance. Feeds of 70 mohm and 5 mohm between units give about
* 0.22 ohm in the 1 A path. The gate line is fed at the middle, 1 ohm a unit
* pitch.

* FEEDS
rdrain VDD5 d1 0.07
rsource VSS s26 0.07
rgate GATE g13 1

* DRAIN BUS
rd1 d1 d2 5m
rd2 d2 d3 5m
rd3 d3 d4 5m
rd4 d4 d5 5m
rd5 d5 d6 5m
rd6 d6 d7 5m
rd7 d7 d8 5m
rd8 d8 d9 5m
rd9 d9 d10 5m
rd10 d10 d11 5m
rd11 d11 d12 5m
rd12 d12 d13 5m
rd13 d13 d14 5m
rd14 d14 d15 5m
rd15 d15 d16 5m
rd16 d16 d17 5m
rd17 d17 d18 5m
rd18 d18 d19 5m
rd19 d19 d20 5m
rd20 d20 d21 5m
rd21 d21 d22 5m
rd22 d22 d23 5m
rd23 d23 d24 5m
rd24 d24 d25 5m
rd25 d25 d26 5m

* SOURCE BUS
rs1 s1 s2 5m
rs2 s2 s3 5m
rs3 s3 s4 5m
rs4 s4 s5 5m
rs5 s5 s6 5m
rs6 s6 s7 5m
rs7 s7 s8 5m
rs8 s8 s9 5m
rs9 s9 s10 5m
rs10 s10 s11 5m
rs11 s11 s12 5m
rs12 s12 s13 5m
rs13 s13 s14 5m
rs14 s14 s15 5m
rs15 s15 s16 5m
rs16 s16 s17 5m
rs17 s17 s18 5m
rs18 s18 s19 5m
rs19 s19 s20 5m
rs20 s20 s21 5m
rs21 s21 s22 5m
rs22 s22 s23 5m
rs23 s23 s24 5m
rs24 s24 s25 5m
rs25 s25 s26 5m

* GATE LINE
rg1 g1 g2 1
rg2 g2 g3 1
rg3 g3 g4 1
rg4 g4 g5 1
rg5 g5 g6 1
rg6 g6 g7 1
rg7 g7 g8 1
rg8 g8 g9 1
rg9 g9 g10 1
rg10 g10 g11 1
rg11 g11 g12 1
rg12 g12 g13 1
rg13 g13 g14 1
rg14 g14 g15 1
rg15 g15 g16 1
rg16 g16 g17 1
rg17 g17 g18 1
rg18 g18 g19 1
rg19 g19 g20 1
rg20 g20 g21 1
rg21 g21 g22 1
rg22 g22 g23 1
rg23 g23 g24 1
rg24 g24 g25 1
rg25 g25 g26 1

* BUS CAPACITANCE
* 20 fF of drain bus and 10 fF of gate line a unit pitch
cd1 d1 VSS 20f
cd2 d2 VSS 20f
cd3 d3 VSS 20f
cd4 d4 VSS 20f
cd5 d5 VSS 20f
cd6 d6 VSS 20f
cd7 d7 VSS 20f
cd8 d8 VSS 20f
cd9 d9 VSS 20f
cd10 d10 VSS 20f
cd11 d11 VSS 20f
cd12 d12 VSS 20f
cd13 d13 VSS 20f
cd14 d14 VSS 20f
cd15 d15 VSS 20f
cd16 d16 VSS 20f
cd17 d17 VSS 20f
cd18 d18 VSS 20f
cd19 d19 VSS 20f
cd20 d20 VSS 20f
cd21 d21 VSS 20f
cd22 d22 VSS 20f
cd23 d23 VSS 20f
cd24 d24 VSS 20f
cd25 d25 VSS 20f
cd26 d26 VSS 20f
cg1 g1 VSS 10f
cg2 g2 VSS 10f
cg3 g3 VSS 10f
cg4 g4 VSS 10f
cg5 g5 VSS 10f
cg6 g6 VSS 10f
cg7 g7 VSS 10f
cg8 g8 VSS 10f
cg9 g9 VSS 10f
cg10 g10 VSS 10f
cg11 g11 VSS 10f
cg12 g12 VSS 10f
cg13 g13 VSS 10f
cg14 g14 VSS 10f
cg15 g15 VSS 10f
cg16 g16 VSS 10f
cg17 g17 VSS 10f
cg18 g18 VSS 10f
cg19 g19 VSS 10f
cg20 g20 VSS 10f
cg21 g21 VSS 10f
cg22 g22 VSS 10f
cg23 g23 VSS 10f
cg24 g24 VSS 10f
cg25 g25 VSS 10f
cg26 g26 VSS 10f

.ends clamp_array_wires
