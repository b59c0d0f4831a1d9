Hold on a powered rail
======================

A 1 A TLP line switched onto VDD5 held at 5.0 V through 10 ohm, with a 1 us
flat top, took the signed-off IP to 13.66 V at tt (extracted core, array
schematic). With a 100 ns flat top on 5.5 V it peaked at 6.9 to 8.7 V over
the corners, and the half-on clamp then held the supply at 2.2 to 2.8 V for
up to 0.7 us.

Cause
-----

- DRV1 tripped below INV2, so the gate rose while the latch was undecided
  (SET at 1.35 V, GATE near 3 V at +3.8 ns).
- A gate above about 1 V pulled GSB low, and with SET low the bypass (MB1,
  MB2) tied DETN to VDD5 by +20 ns. The lag collapsed to 0.1 V, DRV2's
  pull-down bled the gate off, and the array sat at 13.6 V of drain with
  0.4 V of gate.
- Once the clamp conducts it pulls VDD5 below the old DETN, which resets the
  latch. Nothing held the clamp for the rest of the event.

Fix
---

- hold_timer: a latch decision (HOLD falling, then SD through an inverter
  that switches near 3.1 V) lets the source follower MTS (W 30) charge CT
  (2 pF) to about 2.5 V within a few nanoseconds. CT is referred to VSS, so the collapse of VDD5
  under the clamp cannot undo the charge. RT (nine 87 um segments, about
  770 kohm) discharges it, and MHD against the weak MHL holds HON high while
  TS is above about an NMOS threshold. HON holds GB low through MN2B and
  opens DRV1's pull-up through MP2B, for 1.4 us or more after the set
  whatever the detector's lag does.
- DRV1's pull-down MN2 is in series with MN2E, gated by SD, so the gate moves
  only once the latch has decided. On an unpowered rail HOLD starts low and
  SD follows VDD5 from the first nanosecond, so the HBM trigger is kept.
- The bypass gains MB3, gated by HON, so it never acts during the hold, and
  MB2 is lengthened to 1 um so that DETN follows a supply's climb but lags a
  zap's edge. GSB is pulled low only by SD and HON, and held low through the
  gate's fall by MGK and MGF once the flag is set, so a gate that rises
  without a set never enables the bypass.

First tries that failed
-----------------------

- With the bypass flag set by SD alone, a powered zap pulled GSB only part
  of the way in the 2 ns that SD was high, the bypass stayed weak at the
  release, and the clamp fired again. MGH (gate HON) and the flag latch fixed
  it.
- With TS charged by a PMOS gated by HOLD, a 0.5 V dip of HOLD in a 1.0 V
  glitch at ff_hot charged CT to 1.1 V through the 30 um device, and the
  hold drew 1.4 A for a microsecond with the latch unset. The inverter and
  the source follower fixed it.
- With MTS at 10 um, CT reached only 1.7 to 1.9 V in the nanosecond or two
  before the clamp pulled the rail down and the latch reset, and at ff and
  -40 C the hold ended 0.85 us after the set, inside the 1 us line. VDD5 then
  climbed to 7.15 V (extracted core, ``signoff run``). At 18 um the hold was
  1.20 us (schematic), short of the 1.25 us that the fastest corner needs.
  At 30 um it is 1.44 us there and 1.70 to 1.79 us at tt and -40 C and ff
  and 105 C (schematic, powered_zap_long).
- A hold time set from the reset instead of the set added the timer to the
  latch's own hold, and the 100 mA supply into 47 nF released after 5 us. The
  timer now starts at the decision, so the clamp holds for the longer of the
  two.
