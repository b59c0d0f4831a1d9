Clamp gate coupled up in test mode
==================================

With TM high, the 10 ns step from 3 V to 6 V in the tm bench drew 271 uA of
clamp current at ff_hot against 50 uA
(``signoff sim signoff/vdd5_clamp.toml tm --corner ff_hot``, schematic).

Cause: the step drives about Cgd dV/dt, some 0.25 mA, into the clamp gate
through the array's gate-drain overlap. The test-mode pull-down MND was 1 um
wide and let the gate rise toward threshold, which is lowest at ff_hot.

Fix: MND is 20 um (two fingers) and holds the gate within a few tens of mV.
The same run now gives 3.1 uA, and 0.14 uA at tt.
