Transistor sweeps of the supply and zap cases
=============================================

The clamp fires on a fast rise of VDD5, holds through the latch and releases
once DETN is back within about 1 V of the rail. The sign-off benches check
this at single points: a 10 ohm step with and without 33 nF of decoupling, a
100 mA supply into 47 nF, and 1 A and 1.5 A TLP pulses into the unpowered
rail. We swept these cases on transistors to see how far the margins reach,
and ran two zaps that no row judges, a TLP onto the powered rail and a
reverse TLP. The powered zap is a known limit of the IP (Design review,
Open, known limits).

Running
-------

The target runs every point with ``signoff sim`` on
sweeps/transistor_sweeps.toml, three runs at a time, each in its own folder
under build/sweeps/SWEEP/CORNER_TEMPERATURE/POINT:

.. code-block:: sh

   make -f Makefile -f sweeps/transistor_sweeps.mk transistor-sweeps

The swept values reach the decks (sweeps/decks/) as parameters
(``--at decoupling=33n``), and sweeps/transistor_sweeps.py measures each
run's raw file as the bench's post script. Every point's figures, failed
points included, go to doc/transistor_sweeps.csv with the run folder, and
the plots in this note are drawn from them. The whole target took 4 minutes
for 116 rows, so every case ran, 1 uF included.

Every figure comes from the trigger core drawn and extracted (capacitance
only) and the clamp array as schematic, as in sign-off. The corners are
those of sign-off:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD5 (V)
     - VDD18 (V)
     - Temperature (C)
     - R and C
   * - tt
     - tt
     - 5.0
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 4.5
     - 1.62
     - -40
     - high
   * - ff_hot
     - ff
     - 5.5
     - 1.98
     - 105
     - low

The supply sweeps take VDD5 to 5.5 V at every corner, as the sign-off step
rows do. The corner's VDD5 reaches only the powered zap.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Bench
     - Stimulus
     - Window
   * - rail_capacitance
     - 0 to 5.5 V in 10 ns through 10 ohm, VDD18 up, 1 nF to 1 uF on VDD5
       beside the 100 pF of the rail
     - 5 x 10 ohm x C + 10 us, 12 us at least
   * - current_limited
     - supply giving its limit (10 mA to 1 A) until VDD5 is within 50 mV of
       5.5 V, VDD18 up, 1 nF, 47 nF or 1 uF on VDD5
     - C x 5.5 V / limit + 10 us
   * - tlp_ladder
     - TLP into the unpowered rail, 50 ohm, 10 ns rise, 100 ns flat, 10 ns
       fall, open circuit 7 V + 12.5 V per level
     - 200 ns
   * - powered_zap
     - VDD5 ramped to the corner's supply over 20 us through 10 ohm, VDD18
       up, then at 25 us a 57 V, 50 ohm TLP (10 ns rise, 100 ns flat)
     - 40 us
   * - reverse_zap
     - -57 V, 50 ohm TLP into the unpowered rail
     - 200 ns

The TLP ladder steps the current by 0.25 A into 50 ohm, and its 1 A level is
the 57 V pulse of the sign-off TLP bench. It runs at each corner's own
temperature and at 105 C for ss, the worst case of the sign-off TLP rows,
and stops at the first level whose VDD5 peak reaches 7.0 V (40 levels at
most). In the powered zap the pulse line is switched onto the pin by a relay
for the pulse only, so that its 50 ohm does not load the powered rail before
and after.

The figures are these:

- Sets: latch set events (SET above VDD5/2 by 0.1 V, counted again only
  after it has fallen below by as much), the measure of the sign-off step
  rows.
- On-time: the first stretch of clamp channel current above 100 mA. Release:
  the last instant it exceeds 1 mA, 0 where it never does. Channel current
  is the sum of the array devices' drain currents.
- TLP level: VDD5, channel current and pin current averaged over 70 to
  90 ns, and the VDD5 peak. The current at 7.0 V is interpolated linearly in
  the peak between the last level below 7.0 V and the first at or above it.
- Zaps: the currents are averaged over the last tenth of the flat top, as
  the sign-off TLP bench takes its current. The lowest VDD5 of the powered
  zap is taken from the start of the pulse on.

A current-limited point whose clamp still conducts above 1 mA at the end of
its window, or whose rail has not reached 5.45 V, runs again with 100 us in
place of the last 10 us. One point needed this.

Rail capacitance
----------------

Each cell gives tt, ss_cold and ff_hot in that order.

.. list-table::
   :header-rows: 1

   * - Decoupling
     - Window (us)
     - Sets
     - On-time (ns)
     - Release (us)
     - Peak channel current (A)
   * - 1 nF
     - 12.00
     - 1, 1, 1
     - 1644, 1803, 1473
     - 1.79, 1.91, 1.70
     - 0.352, 0.354, 0.348
   * - 3.3 nF
     - 12.00
     - 1, 1, 1
     - 1652, 1811, 1485
     - 1.82, 1.93, 1.73
     - 0.353, 0.355, 0.349
   * - 10 nF
     - 12.00
     - 1, 1, 1
     - 1675, 1829, 1511
     - 1.88, 1.99, 1.80
     - 0.354, 0.356, 0.351
   * - 33 nF
     - 12.00
     - 1, 1, 1
     - 1719, 1870, 1556
     - 2.02, 2.12, 1.96
     - 0.355, 0.356, 0.351
   * - 100 nF
     - 15.00
     - 1, 1, 1
     - 1780, 1914, 1633
     - 2.33, 2.41, 2.29
     - 0.353, 0.357, 0.347
   * - 330 nF
     - 26.50
     - 1, 1, 1
     - 1745, 1666, 1652
     - 3.10, 3.14, 3.07
     - 0.308, 0.329, 0.277
   * - 1 uF
     - 60.00
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 6.2e-7, 9.0e-9, 1.4e-5

.. image:: plots/rail_capacitance.png

Up to 330 nF the step still sets the latch once, and the clamp conducts
above 100 mA for 1.47 to 1.91 us. Release grows with the decoupling, from
1.70 to 1.91 us at 1 nF to 3.07 to 3.14 us at 330 nF, as the rail climbs
more slowly. At 330 nF the channel peaks lower (0.28 to 0.33 A). At 1 uF the
rail starts at 0.55 V/us and the detector treats it as a slow power-up: no
set and no channel current above 14 uA. The 33 nF points agree with the
decoupled_release row of sign-off.

Current-limited supply
----------------------

Each cell gives tt, ss_cold and ff_hot in that order. "Held" marks a clamp
still above 1 mA at the end of the window.

.. list-table::
   :header-rows: 1

   * - Limit
     - Decoupling
     - Window (us)
     - Sets
     - On-time (ns)
     - Release (us)
     - Peak channel current (A)
   * - 10 mA
     - 1 nF
     - 10.55
     - 1, 1, 1
     - 0, 0, 0
     - 6.46, 10.55 (held), 5.63
     - 0.0438, 0.0619, 0.0323
   * - 10 mA
     - 47 nF
     - 35.85
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 2.2e-7, 2.4e-9, 5.6e-6
   * - 10 mA
     - 1 uF
     - 560.00
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 4.2e-8, 3.9e-10, 3.0e-6
   * - 30 mA
     - 1 nF
     - 10.18
     - 1, 1, 1
     - 0, 0, 0
     - 3.84, 4.59, 3.59
     - 0.0741, 0.102, 0.0624
   * - 30 mA
     - 47 nF
     - 18.62
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 1.2e-6, 2.1e-8, 3.3e-5
   * - 30 mA
     - 1 uF
     - 193.33
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 6.4e-8, 5.8e-10, 2.6e-6
   * - 100 mA
     - 1 nF
     - 10.05
     - 1, 1, 1
     - 23, 21, 25
     - 2.42, 2.62, 2.32
     - 0.138, 0.183, 0.116
   * - 100 mA
     - 47 nF
     - 12.59
     - 1, 1, 1
     - 1, 1479, 100
     - 3.26, 3.35, 3.27
     - 0.106, 0.182, 0.105
   * - 100 mA
     - 1 uF
     - 65.00
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 1.1e-7, 1.0e-9, 3.6e-6
   * - 300 mA
     - 1 nF
     - 10.02
     - 1, 1, 1
     - 1621, 1786, 1420
     - 1.72, 1.85, 1.57
     - 0.307, 0.305, 0.303
   * - 300 mA
     - 47 nF
     - 10.86
     - 1, 1, 1
     - 1779, 1927, 1617
     - 2.24, 2.32, 2.20
     - 0.311, 0.313, 0.306
   * - 300 mA
     - 1 uF
     - 28.33
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 3.3e-7, 4.2e-9, 7.6e-6
   * - 1 A
     - 1 nF
     - 10.01
     - 1, 1, 1
     - 1253, 1300, 1256
     - 1.35, 1.36, 1.40
     - 1.00, 1.00, 1.00
   * - 1 A
     - 47 nF
     - 10.26
     - 1, 1, 1
     - 1404, 1437, 1419
     - 1.56, 1.57, 1.63
     - 1.00, 1.01, 1.00
   * - 1 A
     - 1 uF
     - 15.50
     - 0, 1, 0
     - 0, 1732, 137
     - 0, 3.54, 2.46
     - 4.1e-6, 0.528, 0.101

.. image:: plots/current_limited.png

The 10 mA, 1 nF point at ss_cold ran again with a 100 us settle. The clamp
released at 11.57 us and VDD5 reached 5.45 V at 11.86 us.

Whether the latch sets follows the rail's initial slope, the limit over the
decoupling. From 2 V/us up (100 mA to 1 A into 47 nF, and every 1 nF
point) it sets once at every corner. At 0.64 V/us (30 mA into 47 nF) and
below it never sets. 1 A into 1 uF (1 V/us) lies on the boundary: ss_cold
sets and holds the clamp for 1.73 us, ff_hot draws 0.10 A for 137 ns without
setting, and tt stays off. Where the latch sets, the channel takes what the
supply and the decoupling give, so the on-time above 100 mA is 0 for the 10
mA and 30 mA limits and no guide to the clamp's hold time there.

With 10 mA or 30 mA into 1 nF the latch sets while VDD5 is still near 1 V
(0.89 to 1.31 V, 0.04 to 0.15 us after the start) and resets at 1.5 to 2.6
us. The clamp gate stays at the rail (0.81 to 1.14 V) after the reset, and
the array at that gate voltage sinks the whole supply current, so the rail
does not rise until the clamp lets go. At 10 mA that takes 5.63 us (ff_hot),
6.46 us (tt) and 11.57 us (ss_cold). We have not traced which device holds
the gate at the rail.

The 100 mA, 47 nF points agree with the limited_release row of sign-off.

TLP ladder
----------

Each cell gives the VDD5 mean (V), the channel current mean (A), the pin
current mean (A) and the VDD5 peak (V).

.. list-table::
   :header-rows: 1
   :widths: 8 12 20 20 20 20

   * - Level
     - Open circuit (V)
     - tt, 27 C
     - ss_cold, -40 C
     - ff_hot, 105 C
     - ss_cold, 105 C
   * - 1
     - 19.5
     - 2.05, 0.349, 0.349, 2.32
     - 2.05, 0.349, 0.349, 2.42
     - 2.09, 0.348, 0.348, 2.17
     - 2.24, 0.345, 0.345, 2.40
   * - 2
     - 32
     - 2.68, 0.586, 0.586, 2.69
     - 2.64, 0.587, 0.587, 2.64
     - 2.78, 0.584, 0.584, 2.78
     - 2.95, 0.581, 0.581, 2.96
   * - 3
     - 44.5
     - 3.30, 0.824, 0.824, 3.30
     - 3.21, 0.826, 0.826, 3.21
     - 3.44, 0.821, 0.821, 3.45
     - 3.64, 0.817, 0.817, 3.64
   * - 4
     - 57
     - 3.91, 1.062, 1.062, 3.91
     - 3.79, 1.064, 1.064, 3.79
     - 4.11, 1.058, 1.058, 4.11
     - 4.33, 1.053, 1.053, 4.33
   * - 5
     - 69.5
     - 4.51, 1.299, 1.300, 4.51
     - 4.36, 1.302, 1.303, 4.36
     - 4.76, 1.294, 1.295, 4.76
     - 5.00, 1.288, 1.290, 5.00
   * - 6
     - 82
     - 5.11, 1.534, 1.538, 5.11
     - 4.92, 1.538, 1.542, 4.92
     - 5.41, 1.528, 1.532, 5.41
     - 5.65, 1.519, 1.527, 5.65
   * - 7
     - 94.5
     - 5.69, 1.763, 1.776, 5.69
     - 5.47, 1.768, 1.781, 5.47
     - 6.03, 1.754, 1.769, 6.03
     - 6.27, 1.737, 1.765, 6.27
   * - 8
     - 107
     - 6.24, 1.980, 2.015, 6.24
     - 5.99, 1.985, 2.020, 5.99
     - 6.61, 1.964, 2.008, 6.61
     - 6.83, 1.935, 2.003, 6.83
   * - 9
     - 119.5
     - 6.74, 2.176, 2.255, 6.74
     - 6.46, 2.185, 2.261, 6.46
     - 7.12, 2.151, 2.248, 7.12
     - 7.32, 2.108, 2.244, 7.32
   * - 10
     - 132
     - 7.18, 2.351, 2.496, 7.18
     - 6.88, 2.363, 2.502, 6.88
     - -
     - -
   * - 11
     - 144.5
     - -
     - 7.25, 2.522, 2.745, 7.25
     - -
     - -

Current at which the VDD5 peak reaches 7.0 V:

.. list-table::
   :header-rows: 1

   * - Ladder
     - Pin current (A)
     - Channel current (A)
   * - tt, 27 C
     - 2.40
     - 2.28
   * - ss_cold, -40 C
     - 2.58
     - 2.41
   * - ff_hot, 105 C
     - 2.19
     - 2.11
   * - ss_cold, 105 C
     - 2.09
     - 1.99

.. image:: plots/tlp_ladder.png

The clamp behaves as a resistor of about 2.5 ohm above 0.6 A, with VDD5 at
the 1 A level of 3.79 to 4.33 V. The VDD5 peak lies within 0.01 V of the
mean of the flat top from the second level on. At the first level (0.35 A)
it exceeds the mean by 0.08 to 0.37 V. From about 1.5 A on the pin current
exceeds the channel current, by 0.10 to 0.22 A at the last level. As in the
powered zap below, we take this to be the array's substrate current. The
weakest ladder is ss at 105 C, which reaches 7.0 V at 2.09 A on the pin, and
the strongest is ss_cold at 2.58 A.

Powered-rail zap
----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD5 peak (V)
     - VDD5 lowest (V)
     - Channel at end (A)
     - Pin at end (A)
     - Supply at end (A)
     - Sets
   * - tt
     - 6.97
     - 3.48
     - 0.52
     - 1.00
     - -0.19
     - 0
   * - ss_cold
     - 6.81
     - 2.66
     - 0.51
     - 1.00
     - -0.22
     - 0
   * - ff_hot
     - 7.25
     - 3.84
     - 0.49
     - 1.00
     - -0.17
     - 0

Positive supply current flows from the supply into the rail, so the negative
values are the pulse current taken up by the 10 ohm supply.

.. image:: plots/powered_zap.png

The latch never sets: SET peaks at 1.35 to 1.55 V, below half of VDD5. In
the first 10 ns the gate rises to 3.4 to 3.6 V and the clamp pulls VDD5 down
to 2.66 V (ss_cold) to 4.24 V (ff_hot). The gate then decays through the
flat top, the channel current falls from about 0.9 A to 0.5 A, and VDD5
climbs to its peak at the end of the flat top (110 ns), so a longer pulse
would go higher. After the pulse VDD5 dips to 3.4 to 3.8 V and the channel
falls below 1 mA 0.24 to 0.40 us after the pulse started.

The design review gives 6.6, 7.15 and 6.9 V from the first-cut schematic,
and a supply held near 1.4 V for about 0.8 us after the pulse. The extracted
core gives 6.97, 6.81 and 7.25 V and no such hold. Two hand runs on copies
of the generated decks, outside the target, add this:

- At tt, 26 times the substrate current of one array device is 0.29 A at
  the end of the flat top. Channel (0.52 A), supply (0.19 A) and substrate
  current together account for the 1.0 A pulse.
- With the pulse line left on the pin (no relay), the rail sits at 5/6 of
  its supply before the pulse and the peaks are 5.81, 6.67 and 6.04 V. The
  figure therefore depends on how the bench loads the rail.

Reverse zap
-----------

.. list-table::
   :header-rows: 1

   * - Corner
     - Most negative VDD5 (V)
     - Pin current at end (A)
   * - tt
     - -2.31
     - -1.09
   * - ss_cold
     - -2.40
     - -1.09
   * - ff_hot
     - -2.21
     - -1.10

.. image:: plots/reverse_zap.png

VDD5 settles within the rise and stays flat through the pulse. A hand run at
tt with one array device's drain-to-body junction current saved gives 26 x
38.5 mA, so the whole pulse flows through the array's drain junctions. The
first cut gave -2.05 to -2.24 V, and the extracted core goes about 0.16 V
further at each end of that range.

Limits missed
-------------

The sweeps go beyond the points that the rows judge, so nothing here fails
sign-off. Held to the limits of the nearest rows, these miss:

- Release at most 5.0 us (step_release, decoupled_release,
  limited_release): 10 mA into 1 nF misses at every corner, with 6.46 us
  (tt), 11.57 us (ss_cold, 100 us settle) and 5.63 us (ff_hot). 30 mA into
  1 nF holds with 0.41 us to spare at ss_cold (4.59 us).
- VDD5 at most 7.0 V (tlp_peak): the powered zap at ff_hot peaks at 7.25 V,
  and tt comes within 0.03 V (6.97 V).

Every other point holds: at most one set everywhere, release at most 4.59 us
outside the 10 mA, 1 nF points, and 7.0 V reached on the ladder at 2.09 A or
more, twice the 1 A of tlp_peak. No row holds the reverse zap.