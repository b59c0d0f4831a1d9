Hold timer set by a power cycle
===============================

With VDD5 powered up to 5.5 V, taken to 0 in 1 us, held there for 100 us
and ramped back from 0 to 5.5 V in 20 us through 1 ohm, the clamp conducted
on the ramp back at 105 C. Every first power-up held, so the ramp bench,
which starts from an unpowered rail, never showed it.

Peak clamp channel current of the ramp back on the previous hold timer
(bench power_cycle, drawn blocks extracted, 100 us and 1 ms off):

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 105 C, 100 us off
     - 105 C, 1 ms off
   * - tt
     - 1.0e-05 uA
     - 138 mA
     - 129 mA
   * - ss_cold
     - 3.2e-06 uA
     - 0.15 uA
     - 161 mA
   * - ff_hot
     - 3.4e-05 uA
     - 109 mA
     - 91 mA
   * - ff_hot_4v5_rc_high (crossing)
     -
     - 205 mA
     - 175 mA

Cause
-----

CT keeps its charge while VDD5 is at 0. MPC has its gate on honb, which
falls with the rail, and no other path leaves TS but junction leakage, so
TS was still at 4.41 V after 100 us off (4.02 V after 1 ms, tt and 105 C).
At 105 C SD, which follows VDD5 while HOLD is low, is high for VDD5 between
about 0.65 and 1.0 V of every power-up, before the latch has resolved. The
window opens where SD's PMOS starts to conduct and closes a few hundred
millivolts higher. With CT charged, MST and MKT pulled QB down, the timer
set, and HON held the driver on until RT had let CT down, about 5.8 us of
the ramp. At -40 C SD stays low through the power-up, which is why the
cold runs held.

Fix
---

MST's set now runs through MEN, whose gate EN is pulled up from VDD5 by
MQT, whose gate is CT's plate TS. EN therefore follows the rail only while
VDD5 is a PMOS threshold above TS. While the rail is powered MPC holds TS
a threshold below it, so EN sits at VDD5 before any decision, and MST sets
the timer from SD as fast as before, with MEN's gate at the full rail. On
the ramp back after a power cycle VDD5 is under 1 V while SD is high and
TS is up to 4.4 V, so MQT is off and EN is low: the p+ of MQT's drain lets
EN down into the well as the rail falls, and nothing lifts it while MQT is
off. A plate that has decayed part way cannot slip through either, since
MQT then opens only with VDD5 above TS plus its threshold, and MKT needs TS
above an NMOS threshold, which together ask for SD high above about 1.5 V
of VDD5.

The hold itself is unchanged: MKN and MKT keep the timer set, so EN
matters only for the start, and the hold row gives the same figures as
before (bench hold, schematic leaf cells, below).

First tries that failed
-----------------------

Each of these held the power cycle and was then run on powered_zap_long
with the core extracted. All three put the condition into MST's gate,
which has about half a nanosecond before the clamp pulls the rail down and
resets the latch.

- MQP alone as a pass device from SD to MST's gate, its gate on TS: at tt
  10.40 V after the edge of an 85 V line at 105 C, 9.92 V at 85 V and
  -40 C, six of twelve runs over 7 V. By the time SD is up the clamp has
  pulled the rail back to about the old DETN, and MPC had lifted TS by
  0.3 V on the edge, so SD was 5.15 V against 4.72 V on TS and MQP stayed
  off (40 V, 105 C). The schematic passed the same case, because there the
  edge coupled HON up through QB's lag behind the rail and the timer's own
  latch set itself.
- MQP as a diode from SD to MST's gate, with no reference to CT: held at
  ff_hot and ss_cold, but at tt and 105 C the 20 V line still reached
  7.92 V. The clamp cut that decision short with SD at 2.8 V for 0.3 ns,
  and MQP, its n-well on VDD5 (then 6.2 V) and its source on SD, had a
  threshold near 2 V from the body effect, so its drain reached 0.14 V.
- MST's gate pulled up from VDD5 through MQT (gate TS) and a second PMOS
  gated by SD's complement, and cleared by an NMOS: at tt 10.05 V (40 V,
  105 C), six of twelve runs over 7 V. MQT's drain was charged, but it
  shared its charge with MST's gate and the 18 um of metal3 to it, which
  reached 0.68 V, while the collapsing rail had already turned MQT off.
- Not used: a path that empties CT into the rail once VDD5 falls below it.
  While a powered zap is held the crowbarred rail sits near 1.9 V (1 V in
  the hold bench) with CT still above 3 V, so such a path would also end
  the hold early.

Layout
------

MST and MEN are the two fingers of one NMOS (strips kk, their junction and
QB), and MIP and MQT the two fingers of one PMOS (strips HON, VDD5 and EN),
each finger with a gate contact of its own. The strip grows by 1.6 um into
the free space beside the column and the cell keeps its 40.2 x 44.0 um. CT
now lies below the strip (top at 36.1 um), so that metal3 is free over it
and EN runs there from MQT to MEN. MQT's gate reaches the TS trunk on
metal4, and RQ's riser to VDD5 moved to the right of MIP. The trigger core
passes DRC and LVS at 129 devices (127 before) and keeps its 11983 um2.

Runs
----

- power_cycle after the fix, drawn blocks extracted: the ramp back peaks
  at the ramp row's own figure at every corner, temperature end and off
  time (the README gives the row).
- The crossing ff_hot_4v5_rc_high (crossings configuration, drawn blocks
  extracted): the first power-up's figure after 100 us and 1 ms off.
- SD's window on the ramp back was read from the raw files of the runs on
  the previous hold timer: VDD5 from 0.65 to 1.01 V at 105 C, never at
  -40 C.
