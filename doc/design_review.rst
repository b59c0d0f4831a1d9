Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the locked limits and the plan. They worked by reading and
hand calculation. A second review of the plan added two cases, A1 and A2.
The table gives each failing case, the fix, and the run or test that covers
it. Every figure comes from the schematic, simulated by
``signoff sim signoff/vdd5_clamp.toml BENCH --corner CORNER`` unless the row
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, with figures
   * - 1
     - 10 ohm step: the gate charge (about 10 pC) takes 8 to 14 us to leave
       at the first release current, and the fast climb of VDD5 that follows
       sets the latch again.
     - serious
     - Bypass across R_DET (MB1, MB2) while SET is low and the gate sense
       GSB is low. DRV2's long-channel pull-down (0.42/5 um) lets the gate
       down in about 1 us.
     - step at ss_cold and ff_hot: on-time 1457 and 1236 ns, release 1.55
       and 1.45 us, one latch set at each (row step_sets).
   * - 2
     - tm at ss_cold: a VDD18-gated pass device gives only about 0.5 V, so
       the disable never acts. In a zap the floating node fights the
       trigger.
     - serious
     - Qualifier in the VDD5 domain: NTM pulled up weakly and bootstrapped to
       VDD5 by 0.2 pF, pulled down by the TM and VDD18 stack. DIS opens
       INV1's pull-up and holds SET and GATE low.
     - tm at ss_cold: 0.0013 uA of clamp current, delay 3.8 ns. hbm and tlp
       run with TM floating on its pad.
   * - 3
     - 2 kV HBM at ss_cold: five inversions between DETN and GATE are too
       slow for the 0.27 A/ns edge.
     - serious
     - Driver taken from SET (three inversions), last PMOS 300 um.
     - hbm at ss_cold: 4.16 V at -40 C and 4.79 V at 105 C. In a copy of
       the hbm bench that also saves the clamp gate, GATE passed 2.5 V
       0.73 ns (-40 C) and 0.79 ns (105 C) after VDD5 passed 1.5 V, within
       the 0.9 ns budget. The trigger delay row on the drawn core does not
       exist yet.
   * - 4
     - The reset point was a ratio of INV1's NMOS to the keeper, which moves
       15% over temperature, so the latch could hold on a stiff supply.
     - serious
     - INV1's PMOS (12 um) dominates both thresholds. The keeper pull-up is
       a 0.42/2 um PMOS, weaker than MN1 and a fiftieth of INV1's pull-up.
     - step at ss_cold and ff_hot, as finding 1. The model bench that prints
       set and reset points at every corner is not built (signoff/pending).
       A DC sweep of the latch alone at tt, on the prototype netlist
       outside the project, gave set
       and reset lags of 1.30 and 1.18 V at 5.5 V, and 0.97 and 0.70 V at
       2.2 V. The 0.15 V hysteresis budget is missed at 5.5 V.
   * - 5
     - tm_observe: on a ramp from 0 V the detector never makes a clean edge
       pair.
     - serious
     - The tm run adds a fall to 3 V and a 10 ns step to 6 V. The delay is
       the largest over every DET edge once VDD5 has reached 3 V. An early
       TRIG_OBS edge counts as a negative delay.
     - tm at every corner: 3.8 to 3.9 ns. Tests of edge_delays in
       tests/test_figures.py.
   * - 6
     - glitch_settle: a last-crossing measure finds nothing on a working
       design, so every sample fails.
     - serious
     - A last crossing is 0 when there is none.
     - ``test_last_above_is_none_without_a_crossing`` and
       ``test_glitch_settle_with_and_without_a_crossing``. glitch at every
       corner, 30 samples at each: 0 ns.
   * - 7
     - The observe inverter tripped near VDD5/2, far above the latch's set
       point.
     - moderate
     - The first observe stage is a replica of INV1, followed by two VDD5
       inverters for clean edges.
     - tm bench. Printing the set point beside the DET threshold waits for
       the model bench.
   * - 8
     - Clamp sized at the wrong corner, 2 mm needs 4.8 V at ss and 105 C.
     - moderate
     - 2.6 mm, 26 units.
     - tlp at ss_cold and 105 C: 4.33 V at 1.053 A. tlp15 at ff_hot:
       5.38 V at 1.52 A.
   * - 9
     - TM released 0.3 us after the overstress ramp sets the latch across a
       stiff tester supply.
     - moderate
     - The hold stack (MH1, MH2) keeps the disable until DET reports the
       detector idle.
     - ``make tm-early``: peak clamp current 0.14 uA at tt, 0.0013 uA at
       ss_cold, 3.1 uA at ff_hot. The supply-ramp map waits for the model.
   * - A1
     - A decoupled or current-limited rail climbs slowly after the clamp
       releases, and the bypass opens before it is done, so the clamp
       fires again and again.
     - serious
     - GSB returns to VDD5 through four 0.42/20 um PMOS in series into
       0.65 pF, about 3 us after the gate falls, so the bypass stays on
       that long. The capacitor goes to VDD5, so a fast edge on a powered
       rail keeps the bypass off.
     - Rows decoupled_release, decoupled_sets, limited_release and
       limited_sets at every corner: 33 nF releases in 1.71 to 1.79 us,
       100 mA into 47 nF in 2.90 to 2.96 us, one set each. With the plan's
       undelayed bypass in a copy at ff_hot, the same circuit did not
       re-fire (33 nF: 2.05 us; 100 mA into 47 nF: 4.57 us, one set), so
       the case did not hold here, but the delay takes 1.7 us off the
       limited release. A sweep from 1 nF to 1 uF was not run.
   * - A2
     - With VDD18 up and VDD5 absent, the plan's VDD5 inverter sits at 0 V,
       so TRIG_OBS reports an event.
     - moderate
     - DET is active high through two VDD5 inverters, with a 0.42/20 um
       pull-down gated by VDD18, and drives two VDD18 inverters.
     - Row observe_unpowered at every corner: TRIG_OBS peak below 20 nV.
       The plan's observe path in a copy at tt gave 1.80 V, so the case
       held for the plan.
