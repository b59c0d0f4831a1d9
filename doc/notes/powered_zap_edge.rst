Edge of a zap on a powered rail
===============================

A 1 A line (57 V behind 50 ohm, 10 ns rise) switched onto VDD5 held at
5.5 V lifts the 100 pF rail at about 0.9 V/ns near the set point. The peak
on the edge is the supply, plus the lag at which the gate starts to move,
plus the slew times the time to drive the array into conduction. The late
peak (after the first 20 ns of the flat top) is met by a wide margin, and
the edge peak misses the 7.0 V target at every corner.

Bound
-----

- The latch must not commit below 1.0 V of lag, since a 1.0 V, 2 ns glitch
  on a stiff supply must not set it (a false set holds amperes for the whole
  hold). The rail is then at 6.5 V.
- From a decision to a gate that conducts 1 A, the drive takes at least the
  trigger delay of the extracted core, 0.75 to 0.88 ns on the HBM edge
  (``signoff run signoff/trigger_core.toml``).
- Even with a decision at exactly 1.0 V and no time to decide, the edge
  reaches 5.5 + 1.0 + 0.9 x 0.75 = 7.2 V. A slew detector cannot help within
  the glitch row, because the first nanosecond of the zap (0.9 V of rise)
  looks like the 1.0 V glitch's 2 ns edge, and the two part only once the
  rise passes 1.0 V, which is the lag detector's own point.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Edge peak
     - Why it was left
   * - First cut: DRV1 trips below INV2, so the gate moves before the latch
       decides (partial drive)
     - 7.8 V (tt), 8.7 V (ff, -40 C), 100 ns flat top, extracted core
     - the latch never decides, the bypass collapses the lag and the clamp
       gives up (note on the powered-rail hold)
   * - Partial drive kept, INV2 at 0.42/4 um so that the latch decides first,
       hold timer added
     - 6.90 V (ff_hot), 7.17 V (tt), 7.39 V (ss_cold), schematic
     - set lag 0.96 V at ff_hot and 5.5 V (a 1.0 V glitch sets the latch) and
       0.06 to 0.10 V of hysteresis at 5.5 V (note on the latch decision)
   * - Decision before drive: INV2 at 8/4 um, DRV1 enabled by SD (this design)
     - 7.84 V (ff_hot) to 8.18 V (ss_cold, -40 C), long zap 7.97 to 8.21 V,
       extracted core (``signoff run``, rows powered_zap_edge and
       powered_zap_long_edge)
     - kept: the late peak is 4.40 to 4.58 V and every other row holds

The block bench ``decision`` (``make printed``) gives the pieces of the sum
at every corner: the lag at which the gate starts to move and the time from
there to 2.5 V on the gate, with VDD5 ramped from 5.5 V at 0.9 V/ns. The
README prints the sum beside the edge peak. The rows stay in signoff/pending
with this analysis.
