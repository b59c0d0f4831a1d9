.subckt clamp_array VDD5 VSS GATE

* Each unit is written out on its own line: no m= on a subcircuit of ours,
* and every unit keeps its own mismatch draw.

* UNITS
xu1 d1 g1 s1 clamp_unit
xu2 d2 g2 s2 clamp_unit
xu3 d3 g3 s3 clamp_unit
xu4 d4 g4 s4 clamp_unit
xu5 d5 g5 s5 clamp_unit
xu6 d6 g6 s6 clamp_unit
xu7 d7 g7 s7 clamp_unit
xu8 d8 g8 s8 clamp_unit
xu9 d9 g9 s9 clamp_unit
xu10 d10 g10 s10 clamp_unit
xu11 d11 g11 s11 clamp_unit
xu12 d12 g12 s12 clamp_unit
xu13 d13 g13 s13 clamp_unit
xu14 d14 g14 s14 clamp_unit
xu15 d15 g15 s15 clamp_unit
xu16 d16 g16 s16 clamp_unit
xu17 d17 g17 s17 clamp_unit
xu18 d18 g18 s18 clamp_unit
xu19 d19 g19 s19 clamp_unit
xu20 d20 g20 s20 clamp_unit
xu21 d21 g21 s21 clamp_unit
xu22 d22 g22 s22 clamp_unit
xu23 d23 g23 s23 clamp_unit
xu24 d24 g24 s24 clamp_unit
xu25 d25 g25 s25 clamp_unit
xu26 d26 g26 s26 clamp_unit

* Estimated feeds, buses and gate line, for schematic runs only: the LVS
* view puts every unit on the ports, and the drawn array brings its own.
xwires VDD5 VSS GATE
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13
+ d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13
+ g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13
+ s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 clamp_array_wires

.ends clamp_array
