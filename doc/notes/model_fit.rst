Fitting the error model
=======================

The first cuts of the model bench (``signoff sim signoff/vdd5_clamp.toml
model``) missed in three places. Each is fixed in model/extract.py and
model/clamp_model.py.

Trigger delay below zero. The driver delay was taken from SET to GATE at
half swing on a rail stepped from 0 V. At 5.5 V it came out at -53 ps,
because SET and GATE both follow the rail and DRV1 trips well below half of
SET's swing. A delay taken instead with DETN pulled slowly (0.24 V/ns) came
out near 3 ns at 2.2 V, and in a trial run outside signoff the rail then ran
on unclamped during the edge and the model's TLP peak came out about 8 %
high. Fix: the delay runs from the lag
passing the set point to the gate at half swing, on a settled rail, with a
charge drawn from DETN at about a zap's slew (2.4 V/ns). The peak error is
now under 0.001 % at every corner.

Release too fast. With the pull-down current and a single gate capacitance
from a stiff 5.5 V rail, the model's on-time of the 10 ohm step was 1314 ns
against the transistors' 1637 ns at tt. The gate falls while the rail climbs
from 2 V to 5.5 V, and the array's gate-to-drain capacitance (0.75 pF)
feeds charge back onto the gate, while the pull-down is weaker at the low
rail. Fix: the pull-down current and the gate capacitance are tables against
the gate voltage at rails of 2.2, 3.3 and 5.5 V, the gate falls as
C_gate dVg/dt = C_miller dVDD5/dt - I_pulldown, and the driver's release
delay is added. On-time and release now agree within 2 %.

Latch at low VDD5. With set and reset lags at 2.2 and 5.5 V only, straight
lines below 2.2 V put the model's slowest firing ramp at 3.5 us at ss_cold,
while the transistors fire on a 6 us ramp. Points at 1.5 and 3.3 V and the
least supply at which SET rises were added. They move the ramp boundary by
less than 0.5 us, and the difference that remains comes from the ramp itself
coupling SET up through INV1's PMOS while its NMOS is hardly on, which a
static lag cannot hold. It is stated as the model's error in the note on
false triggering.
