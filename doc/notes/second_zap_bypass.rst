Second zap in the bypass window
===============================

powered_zap_long puts a second 100 ns line on the pin 2 us after the first
one ends, while the bypass still ties DETN to VDD5. With lines of 17.5 to
22.5 V behind 50 ohm (0.25 to 0.35 A) the second line lifted VDD5 to 7.1 to
8.3 V and the latch never decided (schematic, every corner at one
temperature end or the other, 36 runs). The rows' own 20 V point passed or
failed with small changes of the hold's length, so it was luck either way.

Cause
-----

The line lifts a 5.5 V rail behind 10 ohm at 0.2 V/ns or less, and the
array's gate, coupled up through its drain capacitance, slows the rail
further, to 0.03 V/ns at ff and -40 C. The bypass was three PMOS in series,
the last 2/1 um, and carried 140 uA at a 6.5 V rail and 1.5 V of lag (tt),
so DETN followed edges of up to 70 V/us and the lag never reached the set
point. The architecture asks that the bypass follow a supply's climb (up to
about 10 V/us) but lag a zap's edge.

Fix
---

RBY1 and RBY2 (two 29 um segments of res_high_po, about 57 kohm) sit in
series with the bypass. A DC run of the stack at tt gives 23 uA at a 6.5 V
rail and 1.5 V of lag (140 uA without them), so DETN follows about 12 V/us
and a faster edge builds lag. At 0.3 V of lag the current is 4.5 uA at
6.5 V and 2.7 uA at 1.5 V (4.5 uA without them), since at a rail of 1 to
2 V the PMOS limit it anyway, so the weak supply's climb is followed as
before.

Runs on the schematic, powered_zap_long at every corner and both
temperature ends, lines of 15 to 114 V: every late peak from 17.5 V up is
6.84 V or less. A 15 V line cannot lift the rail past 7.08 V even with no
clamp, and there the latch does not decide. weak_supply (2, 3 and 10 mA)
and the 10 ohm step keep their figures.

Attempts that failed
--------------------

- An NMOS that holds the gate down once it is below an inverter's
  threshold (inverter 1/1 um, clamp 2 um): the second lines were clamped,
  but the fast end of the release made the 10 ohm step fire four times and
  the long zap never released (tt).
- The same with the inverter's threshold pulled down (PMOS 0.42/4 um, NMOS
  4 um): the 20 V line at tt and 105 C still reached 7.92 V.
- 100 kohm in the bypass: the second lines fired, but a 10 mA supply at
  ss_cold and ff_hot was never released, since DETN lagged its 10 V/us
  climb past the set point.

Limit left
----------

The bypass now follows about 12 V/us, so a supply limited to 20 mA into
1 nF (20 V/us) is never released at tt and ss_cold (weak_supply at 20 mA,
extracted core, 20 us window); ff_hot releases at 2.69 us. 5 mA releases
within 3.4 us with one set at tt, ss_cold and ff_hot. A climb of 10 to 30 V/us is the range
where a supply's recovery and a slowed zap edge cannot be told apart by the
lag alone. The datasheet limits current-limited supplies to 10 mA per nF,
and the stretch row weak_supply_release_20ma prints the case.
