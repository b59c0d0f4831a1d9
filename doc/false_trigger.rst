False triggering
================

The clamp must fire on a zap and stay off through the supply's own power-up
and switching noise. Two maps show where that boundary lies: power-up ramps
from 0 to 5.5 V over 10 ns to 100 us, and trains of five square pulses up
from a settled 5.5 V rail (2 ns edges, 50 % duty, 0.25 to 2 V, period 100 ns
to 10 us), both through 1 ohm.

The lines come from the error model (doc/model.rst) with its parameters from
the model bench at each corner (``make maps``: ``signoff sim
signoff/vdd5_clamp.toml model`` at tt, ss_cold and ff_hot, then
model/maps.py). The points are transistor runs of the whole IP at the same
corners, trigger core extracted and array schematic (``make -f Makefile -f
sweeps/false_trigger.mk false-trigger-transistor``, results in
doc/false_trigger_transistor.csv). Each point is a set of the latch, a
conduction above 1 mA with the latch unset, or quiet. The model's answer at
every transistor point is tabulated in doc/false_trigger_tables.md, which
model/maps.py writes.

Power-up ramps
--------------

.. image:: plots/ramp_map.png

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors fire (ramp time)
     - Transistors quiet
     - Model's slowest firing ramp
     - Agreement
   * - tt
     - up to 4 us, set at 1.09 to 1.42 V
     - 6 us and slower, 2.7 uA or less
     - 3.54 us
     - 8 of 9
   * - ss_cold
     - up to 6 us, set at 1.29 to 1.66 V
     - 10 us and slower, 15 nA or less
     - 3.51 us
     - 7 of 9
   * - ff_hot
     - up to 4 us, set at 0.86 to 1.15 V; 6 us conducts 72 mA unset
     - 10 us and slower, 19 uA or less
     - 4.00 us
     - 7 of 9

Every ramp of 10 us or longer leaves the clamp off at tt, ss_cold and
ff_hot, the only corners these runs cover, and the specification's 20 us ramp draws at most 7 uA (ramp_current). A firing ramp
sets the latch at about 1 to 1.7 V of VDD5 and holds the clamp on for the
latch's on-time, drawing up to 1.3 A from the 1 ohm supply.

The model places the boundary 0.5 to 2.5 us short of the transistors. At
the rail's low end INV1's NMOS is hardly on, and the ramp itself couples SET
up through INV1's PMOS before the static set lag is reached. The model's
VDD5 at the set is up to 0.45 V below the transistors' on the fastest ramps,
where the latch works in weak inversion and lags the rail.

Glitch trains
-------------

.. image:: plots/glitch_map.png

.. list-table::
   :header-rows: 1

   * - Amplitude
     - tt
     - ss_cold
     - ff_hot
   * - 0.25 and 0.5 V
     - quiet (0.3 uA)
     - quiet (4 nA)
     - quiet (7 uA)
   * - 1.0 V
     - quiet (0.7 uA)
     - quiet (4 nA)
     - conducts 70 to 72 mA
   * - 1.5 V
     - conducts 0.85 to 0.87 A
     - conducts 0.27 A
     - conducts 1.51 to 1.55 A
   * - 2.0 V
     - conducts 1.78 A
     - conducts 1.85 A
     - conducts 1.68 to 1.69 A
   * - model's least firing amplitude
     - 1.33 V
     - 1.50 V
     - 1.14 V

The period does not move any point, because the first edge of a train
decides: DETN starts settled at the rail, so the first lag equals the
amplitude, and the drain junction of the bypass keeps DETN within 0.6 to
0.9 V above the rail on the falling edges. An edge beyond the set lag fires
the clamp, which pulls the rail back through the 1 ohm source until the lag
is below the set point, so the latch never completes its set and the gate
falls over about 300 ns on the slow pull-down. The model counts these as
sets and agrees with the transistors at every point at tt and ss_cold. At
ff_hot the 1.0 V edge already draws 70 mA through a partial set, below the
model's 1.14 V, the three points where the two disagree.

The specification's 500 mV glitch is quiet at every corner and period. At
ff_hot the next point, 1.0 V, already conducts, and the threshold between
the two was not run.
