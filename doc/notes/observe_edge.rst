TRIG_OBS fell 125 ns after DET
==============================

The first observe path took DET straight from the INV1 replica. With TM high
the tm bench gave an observe delay of 124.6 ns at tt against 50 ns
(``signoff sim signoff/vdd5_clamp.toml tm --corner tt``, schematic).

Cause: the replica has no feedback. While the detector recovers, the lag
falls at about 1.7 V/us and the replica output follows it through the
inverter's own gain. It needed 125 ns to fall from VDD5/2, where the delay is
measured, to the VDD18 inverter's threshold near 0.8 V.

Fix: two VDD5 inverters after the replica (REP to DETB to DET) turn the slow
output into a logic edge. The same run now gives 3.9 ns, and 3.8 to 3.9 ns at
ss_cold and ff_hot.
