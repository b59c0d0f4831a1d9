Latch decision on a powered rail
================================

On a powered rail the latch must decide before the clamp pulls VDD5 under
DETN, or the lag is gone before INV2 flips and the hold timer never starts.
With the first cut's INV2 (0.84/0.42 um) and DRV1 tripping at about 1 V of
SET, a powered zap at tt left the latch unset (schematic, ``signoff sim
--schematic`` on a working copy): the partial drive pulled the 100 pF rail
from 6.7 V to 3.0 V within a nanosecond.

Two ways were tried:

- INV2 at 0.42/4 um, which trips near 1 V of SET, before DRV1. The latch
  decided, and the powered zap peaked at 6.90 (ff_hot), 7.17 (tt) and 7.39 V
  (ss_cold) with partial drive. The latch bench then gave a set lag of 0.96 V
  at ff_hot and 5.5 V, so a 1.0 V glitch would set the latch on a stiff
  supply, and a hysteresis of 0.06 to 0.10 V at 5.5 V against 0.15 V. A
  stronger keeper (0.42/0.9 um) restored the hysteresis but took the reset
  lag at 2.2 V down to 0.20 V against 0.4 V. Rejected.
- INV2 at 8/4 um, the first cut's 2:1 ratio at ten times the strength, so
  the set lag and hysteresis stay where they were, and DRV1 enabled only by
  the decision (MN2E, gate SD). This is the design. The gate does not move
  before the latch decides, so the edge of a powered zap is higher (note on
  the powered-rail edge).

With MN2E in series, the extracted core's trigger delay first read 0.84 to
0.98 ns against 0.9 ns: SD, driven by a 2 um PMOS into MN2E's 40 um gate and
the metal3 track, reached 0.87 V only 0.6 ns after VDD5 passed 1.5 V on the
HBM edge. MSP at 8 um, which also drives MTS at 30 um, brings the delay to
0.75 to 0.88 ns (``signoff run signoff/trigger_core.toml``).
