DIS lifted by the drawn wiring
==============================

With the core first drawn and extracted, the hbm bench gave a DIS peak of
0.45 V at tt and -40 C against 0.23 V on the schematic and the 0.5 V of row
hbm_dis (``signoff sim signoff/vdd5_clamp.toml hbm --corner tt``, extracted
core, C only).

Cause: in the first 1.5 ns of a zap VDD5 is below every threshold, so no
device holds DIS and it follows VDD5 by capacitive division, reaching about a
third of VDD5 at 1.3 V. The drawn DIS runs the whole row on metal3 and
crosses the VDD5 rails and the gate stub, so the extraction gave DIS 11 fF to
VDD5 and 2 fF to GATE, and only 21 fF of wiring to VSS where the estimated
load had put 30 fF. A wider DIS pull-down (MNI 8 um) gave 0.43 V, since MNI
is off at that point too.

Fix: CDIS, a 7 x 7 um MIM (about 0.1 pF) from DIS to VSS in tm_input. In the
extracted netlist with a lumped 70 or 130 fF added, the same zap gave 0.26
and 0.19 V. With CDIS drawn, ``signoff run signoff/vdd5_clamp.toml`` gives DIS
peaks of 0.19 to 0.29 V over every zap row, corner and temperature, and the
test-mode rows hold (tm_current at most 5.6 uA at ff_hot, tm_observe at most
4.4 ns).
