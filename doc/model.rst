Error model
===========

The model in model/clamp_model.py describes the clamp as four blocks around
one rail equation. It is what a user sizes rail capacitance and supply ramps
with, and it maps false triggering over cases too many to run on transistors.

Equations
---------

- Detector: DETN follows VDD5 through the time constant tau,
  tau dDETN/dt = VDD5 - DETN, stepped exactly for a rail that moves linearly
  within a time step. DETN never rises more than the forward drop of the
  bypass PMOS's drain junction above VDD5. Under a ramp of slope S from rest
  the lag is S tau (1 - exp(-t/tau)).
- Latch: it sets when the lag VDD5 - DETN exceeds the set lag at that VDD5 and
  VDD5 exceeds the least supply at which SET can rise, and it resets when the
  lag falls below the reset lag. Both lags are measured at 1.5, 2.2, 3.3 and
  5.5 V and joined by straight lines.
- Driver: once set, the gate reaches the rail after the trigger delay (from
  the lag passing the set point to the gate at half swing). On a rail that
  has not yet stood above 2 V with the latch unset (a zap into an unpowered
  chip), SD is already up when the latch sets, and the delay is the rise
  delay instead: SD rising to the gate at half swing on the 2.2 V rail. The
  hold timer is not modelled. Once reset, the
  gate leaves the rail after the release delay and falls as
  C_gate dVg/dt = C_miller dVDD5/dt - I_pulldown, with I_pulldown and C_gate
  tabulated against the gate voltage at rails of 2.2, 3.3 and 5.5 V. The
  bypass holds DETN at VDD5 from the reset until the channel is below 1 mA.
- Clamp: the array's channel current, bus resistance included, is a table
  against drain and gate voltage, with a finer table for the gate tied to the
  rail.
- Rail: (C_rail + C_IP) dVDD5/dt = I_source - I_clamp, integrated by backward
  Euler with the source in the loop (a Thevenin source, a current-limited
  supply, or the HBM network of 100 pF, 1.5 kohm and 7.5 uH).

From these the model gives the on-time and release of the 10 ohm step, the
on-resistance (slope of the gate-at-rail curve between 0.5 and 1 A), the TLP
and HBM peaks, the latch's decision on any ramp and the slowest ramp from 0 to
5.5 V that still sets it, and the least amplitude of a glitch train that
sets it.

Parameters
----------

No parameter is typed in. The command bench ``model`` of
signoff/vdd5_clamp.toml (model/extract.py) runs five decks at the corner,
through the header and cells that signoff supplies, with the trigger core
extracted and the array schematic:

.. list-table::
   :header-rows: 1

   * - Deck
     - Stimulus
     - Parameters
   * - detector
     - extracted core on a 5.5 V rail, a 0.3 V step and later a 2 V fall
     - tau (20 to 60 % of the step), forward drop
   * - latch
     - DETN forced through 1 kohm, swept at 10 mV/us down and back on rails of 1.5, 2.2, 3.3 and 5.5 V; DETN at VSS under a slow rail
     - set and reset lags, least set supply
   * - driver
     - a charge drawn from DETN at a zap's slew sets the latch of a core on a settled rail of 2.2, 3.3 and 5.5 V, whose gate drives the whole array through a sense source
     - trigger delay, rise delay, release delay, pull-down current and gate capacitance in 0.1 V bins of the falling gate
   * - array
     - DC sweeps of the array, drain 0 to 10 V against gate 0 to 10 V and gate tied to drain; drain ramps
     - I-V tables, drain capacitance, gate-to-drain capacitance at 1 V of gate
   * - tlp
     - the tlp bench's deck, whole IP
     - transistor peak beside the model's

The bench writes the fitted parameters to model_parameters.json in its run
folder for the maps, and nothing that a later run reads.

Accuracy
--------

Figures from the model bench of ``signoff run signoff/vdd5_clamp.toml`` at
each corner (model against the extracted core and schematic array; the
transistor HBM, step and ramp figures are the benches of the same run). The
maps and the misses listed below were made on the previous revision, before
the hold timer, and were not made again on this one.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - tau (us)
     - 0.732
     - 0.872
     - 0.603
   * - set lag at 2.2 / 5.5 V (V)
     - 0.97 / 1.33
     - 1.13 / 1.50
     - 0.82 / 1.14
   * - reset lag at 2.2 / 5.5 V (V)
     - 0.50 / 1.12
     - 0.49 / 1.26
     - 0.52 / 0.95
   * - trigger delay at 5.5 V, settled rail (ns)
     - 1.30
     - 1.24
     - 1.36
   * - rise delay, rail rising from 0 V (ns)
     - 0.74
     - 0.76
     - 0.72
   * - pull-down at 2.75 V of gate, 5.5 V rail (uA)
     - 36.6
     - 48.0
     - 26.2
   * - on-resistance, 0.5 to 1 A (ohm)
     - 2.58
     - 2.42
     - 2.82
   * - 1 A TLP peak, model / transistors (V)
     - 3.9078 / 3.9080
     - 3.7892 / 3.7894
     - 4.1056 / 4.1060
   * - 2 kV HBM peak, model / transistors (V)
     - 4.30 / 4.31
     - 4.16 / 4.16
     - 4.55 / 4.55
   * - step on-time, model / transistors (ns)
     - 2195 / 2151
     - 1994 / 1899
     - 2303 / 2306
   * - step release, model / transistors (us)
     - 2.36 / 2.32
     - 2.11 / 2.02
     - 2.54 / 2.54
   * - slowest firing ramp, model (us)
     - 3.54
     - 3.49
     - 4.00

The TLP peak falls on the flat top, where VDD5 is the crossing of the
source's load line with the array's I-V. The model's error there (under
0.01 % at every corner, row model_peak) is the interpolation in that table,
so the row mainly shows that the peak is quasi-static. The HBM peak, which
the rise of the zap shapes, agrees within 0.4 %, and the step's on-time and
release within 5 %. The hold timer is not in the model, and the step
figures agree within 5 % without it. The transistor HBM figures are at the
corner's own temperature (27, -40 and 105 C).

Where the model misses
----------------------

- Slow ramps at low VDD5. The transistors set the latch on a 4 us ramp at tt
  and ff_hot and on a 6 us ramp at ss_cold, where the model's boundary is
  3.5 to 4.0 us. Below about 1.7 V, INV1's NMOS is hardly on, and the rail's
  slew couples SET up through INV1's PMOS before the static set lag is
  reached, which the static lags leave out. At ff_hot a 6 us ramp draws
  72 mA with the latch unset. The model's VDD5 at the set is up to 0.45 V
  low on the fastest ramps, where the latch works in weak inversion.
- Glitches near the set lag. A 1.5 V edge in 2 ns from a 1 ohm source passes
  the set lag (1.33 V at tt), SET starts to rise and DRV2 charges the gate to
  about 3.4 V in 2 ns. The clamp then pulls the rail back within 1 V of DETN,
  the lag falls below the set point and the latch never completes its set,
  while the slow pull-down holds the gate up for about 300 ns. The model
  calls this a set, the transistors a conduction without one, and both fire
  the clamp. At ff_hot a 1.0 V edge, below the model's 1.14 V, already draws
  70 mA through a partial set.
- The bypass's hold of about 3 us after the release is left out, so the
  model does not judge a second event within that time.

The ramp and glitch maps with the transistor points beside them are in
doc/false_trigger.rst.
