Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the locked limits and the plan. They worked by reading and
hand calculation. A second review of the plan added two cases, A1 and A2.
The table gives each failing case, the fix, and the run or test that covers
it. Figures in this first table come from the first-cut schematic,
simulated by ``signoff sim signoff/vdd5_clamp.toml BENCH --corner CORNER``,
unless the row says otherwise. The README gives every row's current figure
on the extracted core.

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
     - hbm at ss_cold: 4.16 V at -40 C and 4.79 V at 105 C. Row
       trigger_delay of signoff/trigger_core.toml on the extracted core,
       with the clamp array as the gate load: 0.68 to 0.78 ns over the
       three corners and both temperature ends, against 0.9 ns.
   * - 4
     - The reset point was a ratio of INV1's NMOS to the keeper, which moves
       15% over temperature, so the latch could hold on a stiff supply.
     - serious
     - INV1's PMOS (12 um) dominates both thresholds. The keeper pull-up is
       a 0.42/2 um PMOS, weaker than MN1 and a fiftieth of INV1's pull-up.
     - The latch bench (rows latch_*) prints the set and reset lags at 2.2
       and 5.5 V at every corner. With the keeper at 0.42/1.3 um the reset
       lag is 0.50 V or more and the hysteresis 0.156 V or more. The set lag
       at ff_hot and 2.2 V is 0.81 V, under the plan's 0.9 V floor, as the
       note on latch hysteresis explains.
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
     - ``make tm-early``, extracted core: peak clamp current 0.33 uA at tt,
       0.0048 uA at ss_cold, 5.6 uA at ff_hot. The supply-ramp map (note on
       false triggering): every ramp of 10 us or longer leaves the clamp off
       at tt, ss_cold and ff_hot.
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
       limited release. The sweep of 1 nF to 1 uF and of limits from 10 mA
       to 1 A (note on transistor sweeps, extracted core) never sets the
       latch twice. A 10 mA supply into 1 nF misses 5 us (6.46, 11.57 and
       5.63 us), because DRV2's pull-down is gated from a rail held near
       1 V (doc/notes/weak_supply_release.rst).
   * - A2
     - With VDD18 up and VDD5 absent, the plan's VDD5 inverter sits at 0 V,
       so TRIG_OBS reports an event.
     - moderate
     - DET is active high through two VDD5 inverters, with a 0.42/20 um
       pull-down gated by VDD18, and drives two VDD18 inverters.
     - Row observe_unpowered at every corner: TRIG_OBS peak below 20 nV.
       The plan's observe path in a copy at tt gave 1.80 V, so the case
       held for the plan.

Second review: test mode and zaps
---------------------------------

Runs of the first cut beyond its own benches (TLP up to 3.5 A, HBM up to
8 kV, zaps with VDD18 up, fast power-up ramps) found two faults, R1 and R2,
and a review of the changed test-mode plan added S1 to S4. Figures after the
fix come from ``signoff run signoff/vdd5_clamp.toml`` with the core drawn and
extracted (C only) and the array schematic under its estimated loads.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, with figures
   * - R1
     - TM floating, VDD18 up, VDD5 0 to 5.5 V in 50 ns: TM couples to
       0.86 V, the TM branch pulls NTM down, DIS rises and the hold branch
       latches it. The clamp conducted for 64 ns at ff_hot.
     - serious
     - The TM device is driven through two diode drops powered from TM
       (MS1, MS2) and TM has 2 pF to VSS (CTM). The note on the disable
       setting itself gives the runs.
     - Rows fast_ramp_dis and fast_ramp_on_time at every corner: DIS 0.13
       to 0.16 V, on-time 1381 ns or more. Row fast_ramp_dis_mismatch, 30
       samples at each corner: 0.128 to 0.161 V.
   * - R2
     - 8 kV HBM, VDD18 floating: NTM lags VDD5, DIS rises and the hold
       branch, returned straight to VSS, latches the disable mid-zap. VDD5
       reached 13.5 V at ff_hot.
     - serious
     - The hold branch returns through the VDD18 device MT2. CB is 0.5 pF,
       so NTM lags a 10 V zap by 0.4 V. CDIS (0.1 pF) holds DIS while VDD5
       is below every threshold, which the drawn wiring made necessary.
     - Rows hbm8k_dis and hbm8k_late at every corner and both temperature
       ends: DIS 0.24 to 0.29 V, VDD5 after 200 ns 5.44 V at most. hbm, tlp
       and tlp15 print their DIS peak too (rows hbm_dis, tlp_dis,
       tlp15_dis): 0.19 to 0.22 V.
   * - S1
     - A TM stage powered from VDD5 acts only once VDD5 is up, too late at
       ff_hot where the latch sets near 0.8 V of VDD5.
     - serious
     - TM gates the NTM pull-down directly, through the diode drops that TM
       itself powers. Nothing in the TM branch needs VDD5.
     - tm_current at every corner: 5.6 uA at most (ff_hot). tm_observe:
       4.4 ns at most. observe_unpowered: 0.3 uV. ``make tm-early``: peak
       clamp current 0.33 uA at tt, 0.0048 uA at ss_cold, 5.6 uA at ff_hot.
   * - S2
     - With VDD18 up and VDD5 unpowered, a floating TM carries a fifth of
       the zap (about 2 V at 8 kV), above a plain NMOS threshold.
     - serious
     - The branch needs about 2.5 V of TM at ff_hot (3.35 V at ss_cold) in
       a DC sweep of the branch alone, and CTM cuts the coupled TM to 1.17 V
       at a 10.1 V zap (hbm8k_vdd18 at ff_hot, schematic).
     - Rows hbm8k_vdd18_dis, hbm8k_vdd18_late, tlp_vdd18_dis and
       tlp_vdd18_peak at every corner and both temperature ends: DIS 0.29 V
       at most, TLP peak 4.33 V at most.
   * - S3
     - The set point sits outside the 0.9 to 1.6 V budget at both ends, and
       the glitch rows ran mismatch at tt only.
     - moderate
     - The budget stands. The glitch rows run 30 samples at every corner.
     - glitch_latch and glitch_settle: 0 in every sample at every corner.
       Latch bench as finding 4. The top of the budget holds (1.46 V at
       ss_cold and 5.5 V).
   * - S4
     - The plan named a DISB-gated PMOS in INV1's pull-up, which would keep
       INV1 from setting the latch.
     - moderate
     - INV1's pull-up PMOS MPD is gated by DIS, as built from the first cut.
     - Every zap row, since INV1 must set the latch for the clamp to work.

Third review: the signed-off IP beyond its benches
--------------------------------------------------

The signed-off IP was run beyond its benches (extracted core, array
schematic): a 1 A line onto a powered rail, glitches up to 2 V, supplies
limited to a few milliamperes, and the measures and set-up were read again.
The figures in the last column come from ``signoff run
signoff/vdd5_clamp.toml`` on the repaired, extracted core unless marked.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, with figures
   * - T1
     - 1 A line with a 1 us flat top onto VDD5 held at 5.0 V: DRV1 drove the
       gate before the latch decided, the gate above 1 V enabled the bypass,
       the lag collapsed and the clamp let go, VDD5 13.66 V at tt.
     - serious
     - Hold timer (hold_timer: CT referred to VSS, charged by the source
       follower MTS on the latch's decision, RT about 770 kohm) holds the
       driver through HON for 1.4 us or more after the set, whatever the
       lag does. DRV1 is enabled only by the decision (MN2E, gate SD). The
       bypass is blocked by SET and HON and enabled only through the flag GSB,
       which SD and HON pull low (note on the powered-rail hold).
     - Rows powered_zap_late and powered_zap_long_late: 4.40 to 4.58 V at
       every corner and both temperature ends. Releases 2.29 to 2.91 us. The
       planted fault bypass_without_flag (MB3 and MB2 gated by VSS) took the
       long zap to 12.87 V at ff and -40 C on that revision; with RBY in the
       bypass (fourth review) it is caught by detector_tau instead.
   * - T2
     - After a 100 ns zap on a powered rail the half-on clamp held the supply
       at 2.2 to 2.8 V for up to 0.7 us; 1.0 V (ff_hot) to 1.4 V (ss_cold)
       glitches drew over 100 mA with the latch unset.
     - serious
     - As T1: the gate moves only after a decision, and a set is a whole
       event of 1.4 us or more. Set lag and hysteresis kept at the signed-off
       values (INV2 at 8/4 um, keeper 0.42/1.2 um).
     - glitch1v_sets: no decision in 30 samples at every corner; the 1.0 V
       glitch draws 0.07 mA at most (ff_hot). The 1.5 V step and
       train are printed by ``make printed`` (glitch15). The edge of the
       powered zap misses the 7.0 V target (7.84 to 8.18 V); the rows stand
       in signoff/pending with the analysis (note on the powered-rail edge).
   * - T5
     - A supply limited to 3 mA into 1 nF held the clamp on for 37.7 us at
       ss_cold: after the reset the gate sat at a 0.9 V rail where DRV2's
       pull-down is subthreshold.
     - serious
     - RW (about 170 kohm, GATE to VSS) and RG (about 325 kohm, VDD5 to GB)
       let the gate go from a 0.7 V rail; the bypass flag is held through
       the gate's fall; MHD narrow so that the timer starts no hold on such a
       rail (note on the weak supply).
     - weak_supply_release at 3 and 10 mA: 3.11 to 3.37 us, one set.
       step, step_decoupled, step_limited still hold.
   * - T6
     - The benches' clamp current was the channel alone, while in a powered
       zap at ff and -40 C the substrate carried 0.58 of 0.79 A.
     - moderate
     - clamp_current sums id and isub of every array device, now through
       sums that the decks build after each run from the drawn array's
       extracted fingers (GIDL and junction leakage, under 1 uA for the
       whole IP, are left out); step, glitch, fast_ramp and the new benches
       use it, ramp and tm keep the channel.
     - ``test_clamp_current_adds_the_substrate`` and
       ``test_sums_match_the_supply_current`` (ngspice, with a third of the
       fingers named the other way round).
   * - T7
     - ``make setup`` failed on a fresh Debian machine; bad raw files ended in
       tracebacks; a missing PDK_ROOT was not named.
     - moderate
     - Virtual environment under build/ with the system's packages, messages
       that name the file and the fault, a PDK check before any recipe,
       progress lines.
     - Tests of the bad raw files and of the datasheet table; .ci/run from a
       clean clone with the system Python first on PATH and an empty HOME.
   * - T9
     - tm_observe was timed from DET, after the replica and its inverters.
     - moderate
     - tm_observe is timed from the replica's output REP. A block bench
       (replica) prints INV1's and the replica's trip lags on one sweep.
     - tm_observe 2.3 to 5.9 ns, worst of 30 samples 5.2 to 6.3 ns;
       replica_match worst 0.040 to 0.056 V over 30 samples at every corner,
       against 0.15 V.

The review of the change added U1 (edge peak against glitch immunity), U2
(a one-shot shorter than the event), U4 (a false set draws amperes for the
whole hold) and U3 and U5 (TM pad and area, for the drawn macro). U1 is the
pending edge row. U2 is closed by a timer that starts at the decision, is
held after it by CT referred to VSS and lasts 1.44 us at ff and -40 C, the
shortest case (schematic, powered_zap_long); a line that outlasts it sets
the latch again, since the bypass lags a zap's edge. U4 is the row
glitch1v_sets.

Fourth review: the powered-rail repair
--------------------------------------

The repaired IP was run with the powered-zap deck at other line amplitudes,
with a supply that holds its current limit, and the core's floorplan was
read. The figures in the last column come from ``signoff run
signoff/vdd5_clamp.toml`` on the extracted core (array schematic) unless
marked.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, with figures
   * - V1
     - powered_zap_long with the line at 40 V (0.69 A), ff and -40 C: 11.25 V
       in the flat top. SD was high for about 1 ns before the clamp pulled
       the rail under the old DETN, MTS charged CT to 1.2 V instead of
       2.5 V, and the hold ended inside the line. 85 V gave 8.26 V.
     - serious
     - The timer completes its own start: CT is kept charged while the rail
       is powered (follower MPC), and a latch set by SD starts its discharge
       through RT and keeps itself set until CT falls to about an NMOS
       threshold. SD is restored by three inverters, so the driver moves
       and the timer starts on the same level. QB's pull-up is a resistor
       (RQ), which still ends the hold on a 1 V rail (note on the hold that
       completes its own start). Lines of 17.5 to 22.5 V then showed that a
       second zap in the bypass window was tracked by DETN and never
       decided; RBY in series with the bypass fixed it (note on the second
       zap in the bypass window).
     - Row hold (block bench, decisions of 0.5 to 5 ns, rail collapsing from
       7 V to 3 V and to 1 V, every corner and both temperature ends); rows
       powered_zap_long_late and _release over 20 to 114 V of line (late
       peak at most 6.84 V, release at most 2.77 us, extracted core); hold
       at least 1.49 us (ff_hot, schematic leaf cells). Planted fault
       timer_started_by_sd (the previous timer), caught by
       powered_zap_long_late (11.2 V at 40 V, ff and -40 C): the hold
       bench's full-swing decisions charge that timer's CT within 0.5 ns,
       so the hold row does not catch it.
   * - V2
     - The core was 445.2 x 63.5 um (28270 um2): one row, a metal3 channel,
       MIM plates beside the resistors.
     - serious
     - Two rows with the upper one flipped, metal4 tracks between them,
       resistors folded into shorter segments, MIM plates over resistors
       and devices.
     - trigger_core.area_um2 of ``signoff run signoff/trigger_core.toml``,
       11983 um2 under a goal of 12000 um2 (129.8 x 92.3 um; README, with
       each cell's area). trigger_delay worst 0.881 ns at ss_cold and
       105 C.
   * - V3
     - After a powered zap the hold crowbars VDD5 near 2 V for 1 to 2 us,
       and no document stated it.
     - moderate
     - powered_zap and powered_zap_long print low_us (time below 4.5 V after
       the line) and least_v (least VDD5 after it). The README and the
       datasheet state both as a known limit.
     - Printed by every powered-zap run.
   * - V4
     - A supply that holds its current limit was benched as a resistor
       (1833 and 550 ohm), whose current grows as the rail falls.
     - moderate
     - weak_supply is held by a PMOS current mirror of the kit's devices at
       2, 3 and 10 mA. On that bench the IP fired again and again after the
       release (tt, 3 mA, 9 sets in 20 us), because the bypass delay
       capacitor CG coupled GSB to the climbing rail. CG now goes to VSS.
     - Rows weak_supply_release and weak_supply_sets at 3 and 10 mA, the
       stretch row weak_supply_release_2ma, and the terms decision_us,
       hold_us, latch_us and fall_us printed beside them.
   * - V5
     - The edge rows stood with their reason only.
     - moderate
     - powered_zap_edge and powered_zap_long_edge carry their three recorded
       attempts as out_of_reach records and stay pending.
     - Printed unmet with their best figure.
   * - V6
     - Ramp after a power cycle, 105 C: the charged CT let SD's early rise
       set the timer, 91 to 205 mA.
     - serious
     - MST's set enabled through MQT, gated by CT's plate.
     - Row power_cycle_current (note on the power cycle).
   * - V7
     - Documents gave TM high from 3.4 V, a 10 us least ramp and release for
       any 100 mA supply, named no TRIG_OBS load; LEF pins were label squares.
     - moderate
     - Documents corrected; pins are the plates.
     - LEF check, macro_tlp_peak.

The review of the change added W2 (the gate must not move before the
decision, or a 0.5 A line never starts the hold) and W4 (the weak-supply
release is a sum of the decision, the hold and the gate's fall). W2 is kept:
DRV1's pull-down still waits for SD, and the powered_zap_long rows at 20 and
30 V cover it. W4 is printed by weak_supply.

Fifth review: the drawn arrays, the TM pad and the macro
--------------------------------------------------------

The clamp array, the TM pad protection and the whole macro were drawn and
signed off, and the third review's T3 and T8 and the review of the change's
U3 and U5 were closed on them. The drawn array was then reviewed on its own:
the bus resistance as drawn against the estimate, the voltage drop of the
1 A path, and the ring and collector spacings. Figures come from ``signoff
run`` of signoff/clamp_array.toml (array alone, wire resistance extracted),
signoff/vdd5_clamp_macro.toml (the macro extracted whole with wire
resistance) and signoff/vdd5_clamp.toml (every block extracted with its
capacitance, the arrays' buses lumped, doc/notes/drawn_macro.rst), unless
marked.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, with figures
   * - T3
     - 2 kV HBM from TM to VSS, supplies unpowered: nothing conducted and TM
       reached about 2 kV.
     - serious
     - tm_protect: a primary of 16 clamp units from TM to VSS, driven by
       tm_pad from TM itself (its output PMOS on from the first volt) and
       held off by two NMOS gated by VDD18, so it is armed only while VDD18
       is absent. RS (about 1.05 kohm of res_high_po) feeds TMI, where the
       secondary MSC, gated with the primary, holds MS1's gate. The PMOS
       well on TM sits in an n+ ring with a p+ ring around it, and MSC in
       its p+ ring inside an n-well ring on TM. No diode to VDD5.
     - tm_zap (TM against VSS, VDD5 and VDD18, both polarities, -40 and
       105 C): TM 5.55 to 6.67 V, least -1.49 to -1.67 V, largest oxide
       voltage on TM's side 6.66 V (ss_cold, 105 C, the primary's own gate).
   * - U3
     - A clamp powered from TM would fire on the tester's edge and hold TM
       near 1 V, below the TM branch's threshold.
     - serious
     - The disarm by VDD18 (T3); no TM leakage row, TM's input current
       printed.
     - tm_edge_current: 0.32, 0.004 and 6.0 uA (tt, ss_cold, ff_hot)
       against 50 uA. The primary takes at most 1.6 uA on the edge and
       leaks 0.34 uA at ff_hot from TM, not from VDD5. TM draws 18.0 to
       21.8 uA at the end of the run, of which MPAD takes 16.6 to 21.4 uA.
   * - T8
     - The array was schematic under an estimated bus of 0.22 ohm, the
       estimate being 0.3 to 0.7 V short at 1 A, and there was no macro,
       LEF or top-level LVS netlist.
     - moderate
     - layout/clamp_array.tcl: 2 rows of 13 units, each in its p+ ring,
       ring sides shared, an n-well collector ring on VDD5 around the
       array, metal3 and metal4 bands over every unit's drains and
       sources, a VDD5 plate and a VSS plate on metal5 along the two long
       edges with metal5 fingers between them, the gate fed at the middle.
       layout/vdd5_clamp.tcl joins core, array, tm_clamp and tm_pad and
       writes the LEF.
     - Array alone: VDD5 at 1 A with the gate at VDD5, 3.51 to 4.26 V
       (ss_cold and 105 C worst) against 4.5 V. Macro: 1 A TLP 3.70 to
       4.44 V, DRC, LVS and LEF clean.
   * - U5
     - 15000 um2 for the whole IP could not be reached; 22000 to
       26000 um2 was the estimate.
     - serious
     - The core drawn compact (11983 um2), the primary in one row over the
       core, the pad cell beside the array.
     - vdd5_clamp.area_um2 19907 against the goal of 20000 (kit's cell
       15000 um2).

Review of the drawn array and macro:

- Bus resistance. From Magic's network of the array with 1 A spread over
  every diffusion contact, the buses give about 65 mohm on each side,
  130 mohm pin to pin, and 108 mohm when the plates are fed along their
  edges as the macro feeds them; the diffusion contacts add about
  105 mohm. Against capacitance alone, the wire resistance lifts the
  1 A TLP peak by 0.23 V at tt (3.994 against 3.759 V), which is 0.22 ohm,
  the schematic's estimate. The third review's fear of 0.3 to 0.7 V more
  did not come true: the drawn IP peaks at 3.99 V at tt where the
  schematic array under its estimate gave 4.22 V (``signoff sim`` of tlp).
- Voltage drop of the 1 A path. The array alone takes 1 A at 4.26 V at
  ss and 105 C, 0.24 V below its 4.5 V budget, and the macro's TLP peak
  is 4.44 V there, 2.56 V below the limit.
- Rings and spacings. The collector's n+ tap lies 1.0 um from the units'
  p+ rings (0.76 um or more, diff/tap.20), its well 0.35 um past the tap.
  tm_pad keeps its wells 0.6 um inside its edge, 2.1 um from the array's
  collector well. tm_clamp's collector well lies 1.0 um above the core's
  upper VSS rail. Magic's full rules and the kit's KLayout deck pass on
  the macro. Neither runs diff/tap.21 and diff/tap.23 (diffusion or tap
  against HVI); layout/hvi_rules.py runs them in ``make test`` on the core,
  the array and the macro and finds no place that breaks them. The hold
  timer's strip NMOS keep their HVI 0.18 um from the RT resistor's p+ ring.
- Open: with tm_clamp extracted with wire resistance, a negative 2 kV zap
  from TM to VSS reached -4.57 V at tt and -40 C (one ``signoff sim``
  run), against -1.67 V with capacitance and the lumped buses that the
  IP's configuration runs. Magic lumps each finger's gate and contacts at
  one point, which may overstate the resistance of that path; it is
  listed in signoff/pending.

Corners and mismatch
--------------------

The crossings of the specification's ranges are recorded in the note on
corner crossings (``make crossings``, schematic), run on an earlier
revision. No figure missed there; on this revision only power_cycle was
run at the crossings, with the drawn blocks extracted.

Mismatch runs 30 fixed-seed samples at tt, ss_cold and ff_hot where matching
matters, on the extracted core (block benches on the schematic leaf cells):

- INV1 against its replica: tm_observe_mismatch, from REP to TRIG_OBS,
  worst 2.65 to 3.27 ns over the three corners against 50 ns; replica_match,
  the difference of their trip lags, worst 0.043 to 0.060 V against 0.15 V.
- The latch on the 10 ohm step (step_sets_mismatch, step_release_mismatch):
  one decision in every sample, worst release 1.75 to 2.09 us.
- The qualifier (fast_ramp_dis_mismatch): worst DIS 0.127 to 0.151 V.
- The glitch rows of the specification: latch unset and no current above
  1 mA in every sample. The 1.0 V glitch (glitch1v_sets): no decision in any
  sample.
