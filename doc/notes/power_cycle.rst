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

Hold bench under the trapezoidal rule
-------------------------------------

With MQT in the schematic the hold bench stopped advancing at ff_hot and
105 C with a 5.5 V idle supply and a 0.5 ns decision (both floors): two
runs went on for more than 20 minutes in the sign-off run, where the same
deck finishes in 10 s. EN is a node of a few femtofarads in the leaf
netlist, with no wire load there, and under the trapezoidal rule it rang
on the 2 ns rail step until the time step collapsed (MQT at W 1.9 or with
20 fF on EN ran through, at W 1.5, 2 and 3 it did not). The bench now uses
Gear integration, which gives the same holds (1.49, 2.08 and 1.80 us at
ff_hot, ss_cold and tt, least of 32 cases each) and ends both runs in
about 10 s. The IP's benches, where EN carries its extracted wiring, run
with the trapezoidal rule as before.

Runs
----

Every run below is ``signoff sim`` with the drawn blocks extracted, on the
final circuit, unless marked.

- power_cycle at every corner and both temperature ends, 100 us and 1 ms
  off: the ramp back peaks at the first power-up's own figure, 1.0e-05 and
  0.319 uA (tt, -40 and 105 C), 3.2e-06 and 0.150 uA (ss_cold) and 3.4e-05
  and 0.686 uA (ff_hot).
- Beside the row: ff_hot and 105 C after 2, 5, 20 and 50 us off, 0.686 uA
  each; tt and 105 C with the power-down over 10 and 100 us, 0.319 uA; tt
  and 105 C after 10 ms off, with TS down to 1.53 V at the ramp, 0.319 uA.
- The crossings (crossings configuration), 100 us and 1 ms off:
  0.698 uA at ff_hot_4v5_rc_high, 3.1e-06 uA at ss_cold_rc_low and
  0.0043 uA at tt_rc_high and tt_rc_low, each the first power-up's figure.
- powered_zap_long at every corner, both temperature ends and 20 to 114 V:
  late peaks of at most 6.70 V (tt), 6.79 V (ss_cold) and 6.61 V (ff_hot),
  release within 2.83 us, as before the change.
- hold (schematic leaf cells): 1.80 us at tt and 2.08 us at ss_cold, the
  least over its 32 cases, as before.
- signoff/trigger_core.toml: SIGNOFF PASS (DRC, LVS, trigger_delay).
- The planted fault men_gate_on_vdd5 in a patched copy: 142 mA on the ramp
  after 100 us off at tt and 105 C.
- SD's window on the ramp back was read from the raw files of the runs on
  the previous hold timer: VDD5 from 0.65 to 1.01 V at 105 C, never at
  -40 C.
