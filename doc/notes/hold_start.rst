Hold that completes its own start
=================================

The first hold timer charged CT through the source follower MTS while SD
was high. On a stiff line at ff and -40 C the clamp pulls VDD5 under the old
DETN about 1 ns after the decision, the latch resets, and SD falls. CT then
held only 1.2 V instead of 2.5 V, the hold ended 0.28 us after MHD's
threshold instead of 1.4 us, and the flag enabled the bypass while the line
still drove the pin. With powered_zap_long at 40 V (0.69 A) VDD5 reached
11.25 V in the flat top, and at 85 V (1.6 A) 8.26 V (extracted core, the
line's open-circuit voltage changed, nothing else). The earlier note on the
powered-rail hold had met the same cause at MTS 10 um and answered it by
width.

Cause
-----

The charge that sets the hold's length was taken from the rail during the
decision, for as long as the decision lasted. Both depend on the line.

Fix
---

- CT is kept charged while the rail is powered: the follower MPC holds TS at
  about VDD5 less a threshold (4.2 V at 5.5 V, tt). Nothing needs to be
  charged once the decision comes.
- A latch (QB, HON) is set by SD through MST. MKN (gate HON) and MKT (gate
  TS) keep it set while CT is above about an NMOS threshold, so a decision
  of 0.2 ns starts the whole hold. While the latch runs, MDS lets CT down
  through RT, and MPC is off, so a collapsing rail cannot take the charge
  back. If the latch is still set at the timer's end, SET and SD keep DRV1
  on, so the clamp holds for the longer of the two.
- RT discharges CT only while the timer runs, so the idle rail carries no
  current through it.
- RQ (about 340 kohm) pulls QB up to end the hold and on power-up. A
  resistor still acts on a 1 V rail.
- SD is made from HOLD by three inverters in the timer, the middle one
  tripping near a third of VDD5, and the same SD enables DRV1's pull-down
  and sets the timer. The gate therefore moves exactly when the timer
  starts, and a partial level left by a glitch that does not set the latch
  does neither. MST returns through MKT, so the timer starts only with CT
  charged. That kept the SD that follows VDD5 early in a first power-up
  from starting the hold, but not a power-up after a power cycle, which
  finds CT still charged (note on the power cycle: MST's set now also needs EN from MQT).
- MPC is gated by HON NOR SD (MBP, MBS, MBN, MBT), and MTD1 empties CT into
  TD while QB rises and HON is still high, so the end of the hold cannot
  stop half way, and CT is charged again only once the latch has reset.
- CT is 29 x 29 um (about 1.7 pF), which puts the hold near 2 us at ss_cold.

Bench hold (timer and driver, array as load, schematic) gives the same hold
for decisions of 0.2 to 5 ns to within 0.01 us, and ends it on rails from 1 V
to 5.5 V. The README gives the rows' figures.

First tries that failed
-----------------------

- QB pulled up by a 0.42/10 um PMOS, as MHL was: on a rail collapsed to 1 V
  at -40 C the PMOS is off, QB never rose, and the hold never ended (bench
  hold, tt, ss_cold and ff_hot at -40 C and a 1 V floor). RQ replaced it.
- MST gated by SD directly: MST trips near 0.6 V of SD. At ff and -40 C the
  timer then started before the latch had decided, and the 1.5 V glitch of
  glitch15, which leaves the latch unset at tt, started a full hold and drew
  358 mA on average over the train (schematic, tt). The two inverters in
  front of MST fixed it: glitch15 at tt and ss_cold again draws under 1 uA.
- The restored level used by the timer alone, with DRV1 still on the
  first inverter's output: at tt and -40 C the decision on a 20 V line
  lifted that output to 1.5 V for a nanosecond, DRV1 moved the gate enough
  to pull the rail down, the latch reset, and the timer, waiting for a
  third of VDD5, never started. VDD5 reached 7.92 V in the flat top.
- MST to VSS: the SD that follows VDD5 near 1 V of every power-up set the
  latch, and on a 5 us ramp at ff_hot HON followed the rail to 1.04 V and
  the clamp gate to 1.08 V (the first timer took the gate to 3.0 V there).
  With MST through MKT HON stays under 0.25 V on 20, 8 and 5 us ramps at
  every corner.
- MPC gated by QB: once the start waited for a charged CT, the 50 ns ramp on
  a 1 ohm supply set the latch with CT half charged, and QB settled at
  1.8 V, where MPC fed CT exactly as fast as RT drained it. The clamp stayed
  on with 1.2 A to the end of the run (fast_ramp, tt). MTD1 and MTD2 ended
  that case, and gating MPC by HON inverted ended the same hang on a stiff
  5.5 V rail at ff_hot and 105 C (bench hold with a 5.5 V floor). Neither
  alone covered both.
- MPC gated by HON inverted alone: while the latch stayed set past the
  timer's end, MPC charged CT again, SD set the timer again, and HON fell
  and rose every 0.1 to 0.2 us (bench hold with SD high for 3 us, tt). The
  model bench's latch deck, which holds the latch set for tens of
  microseconds, then ran past signoff's 30 minute limit. With SD in the
  NOR, HON falls once, 2.09 us after the decision, and the driver keeps the
  gate on through SET and SD until the latch resets.

Current-limited supply
----------------------

With the supply held to 3 mA by a PMOS current mirror instead of a 1833 ohm
resistor, the clamp fired again and again and never released (tt, 3 mA, 9
sets in 20 us; ss_cold, 10 mA, 6 sets), with the previous hold timer as
well as this one. After the release the rail climbs at 3 V/us from 0.9 V.
CG, the bypass delay capacitor, sat between GSB and VDD5, so GSB followed
the climb once the gate had fallen below MGK's threshold, MB2 turned off,
and DETN lagged the rail past the set point. A resistor's current grows as
the rail falls, which lifted the rail sooner and hid this.

CG now goes from GSB to VSS. GSB then rises only through the MGP chain,
about 3 us after the gate has fallen, whatever VDD5 does, and DETN follows
the climb. weak_supply at 2, 3 and 10 mA releases within 3 us with one set
at every corner (schematic). On a fast power-up GSB starts low, but SET is
high within a nanosecond of a zap and MB1 keeps the bypass off during a set.
With the weak supply the timer does not start, since CT is charged only to
the rail at the decision less a threshold, so the release is the latch's
own time plus the gate's fall.
