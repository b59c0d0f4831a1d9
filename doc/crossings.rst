Corner crossings
================

The sign-off corners move process, supply, temperature and the passives
together. At ss_cold the transistors are slow and R_DET and C_DET are high,
which lengthens the detector's time constant. At ff_hot fast transistors meet
a short time constant and the highest supply. The crossings pull these apart. Before the corners count as closed, the shortest
bench of each block runs once at four crossings of the specification's ranges
(VDD5 4.5 to 5.5 V, VDD18 1.62 to 1.98 V, -40 to 105 C).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD5 (V)
     - VDD18 (V)
     - Temperature (C)
     - R and C
   * - ss_cold_rc_low
     - ss
     - 4.5
     - 1.62
     - -40
     - low
   * - ff_hot_4v5_rc_high
     - ff
     - 4.5
     - 1.62
     - 105
     - high
   * - tt_rc_high
     - tt
     - 5.0
     - 1.8
     - 27
     - high
   * - tt_rc_low
     - tt
     - 5.0
     - 1.8
     - 27
     - low

Running
-------

The corners and benches are in crossings/vdd5_clamp_crossings.toml, which is
kept outside signoff/ so that CI leaves it out. ``make crossings`` runs hbm,
tlp, glitch, step, tm, fast_ramp, obs_unpowered, idle and power_cycle at
every crossing with ``signoff sim``, four runs at a time, each in its own
folder (build/crossings/BENCH/CORNER). The target fails if any run fails.
The configuration runs the drawn blocks extracted, as the IP's own does,
since the benches sum the currents of the extracted array devices; the
table below was made on the schematic of an earlier revision and has not
been run again.

The hbm and tlp benches zap an unpowered rail, and step, glitch and fast_ramp
take VDD5 to 5.5 V at every corner. The corner's VDD5 therefore reaches only
tm (the TM level), obs_unpowered and idle. VDD18 reaches every bench with a
powered pad.

Results
-------

Every figure below comes from the schematic (xschem leaf cells, SPICE above
them, estimated wire loads), simulated by ``make crossings``. Each is held to
the limit of its row in signoff/vdd5_clamp.limits.toml or among the project's
own rows in signoff/vdd5_clamp.toml, also where the specification names a
single corner for the row (leakage, quiescent). The glitch figures are the
nominal run, without the 30 mismatch samples of the sign-off rows.
glitch.set_peak_v is printed to show that mismatch acts, and no row holds it.

.. list-table::
   :header-rows: 1
   :widths: 26 16 12 11 12 11 12

   * - Figure
     - Row
     - Limit
     - ss_cold_rc_low
     - ff_hot_4v5_rc_high
     - tt_rc_high
     - tt_rc_low
   * - hbm.vdd5_peak_v
     - function_corners
     - at most 7.0 V
     - 4.16
     - 4.55
     - 4.31
     - 4.31
   * - hbm.dis_peak_v
     - hbm_dis
     - at most 0.5 V
     - 0.111
     - 0.101
     - 0.098
     - 0.110
   * - tlp.vdd5_peak_v
     - tlp_peak
     - at most 7.0 V
     - 3.79
     - 4.11
     - 3.91
     - 3.91
   * - tlp.dis_peak_v
     - tlp_dis
     - at most 0.5 V
     - 0.106
     - 0.087
     - 0.087
     - 0.100
   * - tlp.clamp_current_a
     - tlp_current
     - at least 1.0 A
     - 1.064
     - 1.058
     - 1.062
     - 1.062
   * - glitch.latch_set
     - glitch_latch
     - 0
     - 0
     - 0
     - 0
     - 0
   * - glitch.settle_ns
     - glitch_settle
     - at most 200 ns
     - 0
     - 0
     - 0
     - 0
   * - glitch.set_peak_v
     - none
     - none
     - 0.059
     - 0.076
     - 0.068
     - 0.068
   * - step.on_time_ns
     - step_on_time
     - at least 300 ns
     - 1171
     - 1952
     - 1843
     - 1285
   * - step.release_us
     - step_release
     - at most 5.0 us
     - 1.27
     - 2.17
     - 1.98
     - 1.42
   * - step.sets
     - step_sets
     - at most 1
     - 1
     - 1
     - 1
     - 1
   * - tm.clamp_peak_ua
     - tm_current
     - at most 50 uA
     - 0.0023
     - 4.93
     - 0.238
     - 0.213
   * - tm.obs_delay_ns
     - tm_observe
     - at most 50 ns
     - 3.91
     - 3.86
     - 0.68
     - 2.47
   * - fast_ramp.dis_peak_v
     - fast_ramp_dis
     - at most 0.5 V
     - 0.089
     - 0.055
     - 0.065
     - 0.077
   * - fast_ramp.on_time_ns
     - fast_ramp_on_time
     - at least 300 ns
     - 939
     - 1914
     - 1594
     - 1103
   * - obs_unpowered.trig_obs_peak_v
     - observe_unpowered
     - at most 0.2 V
     - 1.9e-9
     - 1.9e-8
     - 2.0e-9
     - 2.0e-9
   * - idle.idd5_ua
     - leakage
     - at most 2.0 uA
     - 0.00022
     - 0.474
     - 0.0041
     - 0.0041
   * - idle.power_uw
     - quiescent
     - at most 5.0 uW
     - 0.00099
     - 2.13
     - 0.020
     - 0.020

No figure misses its limit at any crossing. The smallest margins are these:

- Low R and C shortens the detector's time constant, and with it the on-time.
  The fast ramp holds the clamp for 939 ns at ss_cold_rc_low and the step for
  1171 ns, against 300 ns.
- DIS peaks highest at ss_cold_rc_low (0.111 V in hbm, 0.106 V in tlp), under
  a quarter of the 0.5 V limit.
- The fast, hot corner at 4.5 V leaks 0.474 uA, well under the 2 uA limit and
  just under the plan's 0.5 uA budget.

The observe delay in tm moves between 0.68 and 3.9 ns over the crossings and
stays far under 50 ns. We have not looked into the cause of the spread.

These runs are of the schematic with the 0.42/1.3 um keeper and CDIS. The
crossings were not run on the extracted core.

Power cycle
-----------

power_cycle powers the IP up, takes VDD5 to 0 for 100 us or 1 ms and ramps
it back over 20 us (note on the power cycle). It ran at every crossing with
the drawn blocks extracted (``signoff sim crossings/vdd5_clamp_crossings.toml
power_cycle --corner CORNER --at off_us=100,1000``). At ff_hot_4v5_rc_high,
where SD follows the rail early in the power-up, the ramp back peaks at
0.70 uA after either off time, the first power-up's own figure, against the
100 uA of the row. The previous hold timer drew 205 mA there after 100 us
off and 175 mA after 1 ms.
