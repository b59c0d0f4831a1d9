# VDD5 power-rail ESD clamp

This is the power-rail ESD clamp for the VDD5 domain (4.5 to 5.5 V) of an LCD
source-driver chip, on SKY130 with g5v0d10v5 devices. It keeps VDD5 below
7.0 V while it sinks a 1 A, 100 ns pulse, and it stays off through the
switching of the gate-scan logic beside it. An RC detector (res_high_po and
cap_mim_m3_1) sees a fast rise of VDD5, a feedback latch with hysteresis turns
that into a clean decision, and a tapered driver turns on 26 units of
nfet_g5v0d10v5 (2.6 mm at L 0.5 um). A test input (TM) holds the clamp off
while the detector keeps working, and TRIG_OBS reports the detector in the
1.8 V domain.

```
 VDD5 ─┬──────────────┬──────────────────────────────────────────┬───────────┐
       R_DET ║ bypass │ (off during a set and the hold, on       │           │
       │     ║        │  after it while GSB is low)              │           │
       ├─ DETN ─ INV1 ┴ SET ─┬─ DRV1 (NOR of SET.SD and HON) ─ DRV2 ─ GATE ┤ clamp array
       C_DET     ║ latch     │      (300 um) ─┘                            │ 26 x 100 um
       │         ║ INV2 ─ HOLD ─ INV3 ─ SD ─ hold timer (CT, RT) ─ HON      │
       │         └─ replica ─ REP ─ 2 inverters ─ DET ─ 2 VDD18 inverters ─ TRIG_OBS
 TM ───┴─ 2 diode drops ─ TG ─ qualifier (TG and VDD18, held by DIS and DET
       │                       through VDD18) ─ NTM ─ DIS: opens INV1, holds SET and GATE low
       CTM 2 pF
 VSS ────────────────────────────────────────────────────────────────────────┘
```

TM reaches the qualifier through two diode drops that TM itself powers, and
carries 2 pF to VSS, so a floating TM that a zap couples up never acts, while
a tester's TM, driven from its own source to 4.5 V or more, acts from the
first instant of a ramp. TM tied to the VDD5 pin rises with the rail and
does not hold the clamp off. Both
branches that pull NTM down, the TM branch and the hold branch, need VDD18
up, so no path sets or holds the disable with VDD18 down.

The pin TM has its own ESD protection, tm_protect, in front of the core,
which sees TMI instead. A primary clamp of 16 clamp_unit devices (1.6 mm)
runs from TM to VSS with its gate on GTM. Its trigger, the leaf tm_pad, is
powered from TM itself: CC couples TM onto RCN, an inverter holds X at VSS,
and the output PMOS MP2, whose gate X sits at VSS with no charge, lifts GTM
with TM from the first volt of a zap. Two NMOS gated by VDD18 disarm it (MD1
holds RCN and MD2 holds GTM at VSS), so with VDD18 up X rises with TM, MN2
holds GTM low, and a tester's TM edge leaves the primary off. RS
(res_high_po, about 1.05 kohm) feeds TMI, where the secondary MSC, gated with
the primary, holds MS1's gate within 1.8 V of VSS during a positive zap. A
negative zap is carried by the units' drain junctions. No diode runs to
VDD5, since the tester holds TM high while VDD5 rises.

When the latch decides, INV2 pulls HOLD down and SD rises. SD comes from
HOLD through three inversions in the hold timer, the middle one tripping
near a third of VDD5, so it is a clean logic level. SD enables DRV1's
pull-down, so the gate moves only once the latch has decided, and the same
SD sets the hold timer's own latch, so the timer starts whenever the
gate moves on a powered rail. While the rail is powered, the follower MPC keeps CT (29 x 29 um MIM)
charged to about VDD5 less a threshold. Once set, the timer's latch turns
MPC off, lets CT down through RT (about 770 kohm), and keeps itself set
while CT is above about an NMOS threshold, so HON holds the driver on for
about 2 us from the decision however short the decision was. A zap on a
powered rail pulls VDD5 under the old DETN as soon as the clamp conducts,
which resets the latch, so the clamp is then held by HON alone. If the
latch is still set when the timer ends, SET and SD keep the driver on, so
the clamp holds for the longer of the two. The timer is set through CT's
own sense device, so it starts only with CT charged, and MST's set runs
through MEN, whose gate EN is pulled up from VDD5 by MQT, gated by CT's
plate, so it starts only while the rail is a PMOS threshold above CT. That
holds whenever the rail is powered, since MPC keeps CT a threshold below
it, and EN is then up before any decision. CT keeps its charge while VDD5
is down, and early in every power-up SD follows VDD5 near 0.8 V, where MQT
is off and EN low, so a ramp after a power cycle starts no hold (note on
the power cycle). On an unpowered rail and during a power-up the clamp is
therefore held by the latch alone, as a zap there keeps the lag high.
RQ, a resistor, ends the hold and gives the power-up state, because it
still acts on a rail of 1 V where every PMOS is off at -40 C. MTD1 empties CT as the hold ends, and MPC is
gated by HON NOR SD, so the end cannot stop half way and the timer is
armed again only once the latch has reset.

After the latch has reset and the hold has ended, the bypass across R_DET
ties DETN to VDD5 through a current-limited PMOS stack while the long-channel
pull-down of DRV2 lets the gate down over about a microsecond. The bypass is
enabled only by a set: GSB, its flag, is pulled low by SD and HON and held
low while the gate is still up. It returns about 3 us after the gate has
fallen, through a chain of long PMOS into CG, which goes to VSS so that a
climbing rail cannot lift it early. RBY (about 57 kohm) in series with the
bypass holds its current near 23 uA at a 6.5 V rail, so DETN follows a
supply's climb of about 10 V/us. A rail behind large decoupling or a
current-limited supply then climbs back without firing the detector again,
while a second zap in that window still fires. RW and RG let the gate go
from a rail of about 1 V, where every PMOS is off at -40 C, so a supply
limited to a few milliamperes is released within 5 us.

![HBM and step at tt](doc/plots/main_curves.png)

The plot shows the latch (SET) holding the clamp through a 2 kV HBM zap and
through a 10 ns power-up step, then releasing about 0.3 us after SET has
fallen; both runs start from an unpowered rail, where the hold timer does
not start (extracted core, tt, drawn by `make plots` from
doc/plot_curves.py).

The trigger core is drawn in Magic by layout/trigger_core.tcl as two rows
of leaf cells, the upper row flipped so that the two VDD5 rails face each
other across the gap and are joined by metal1 straps: rc_detector,
hold_timer and tm_input below, clamp_driver, trigger_latch and observe
above. The nets between cells run on metal4
tracks in the 5 um gap between the rows, so there is no routing channel.
INV1 at the right edge of trigger_latch and its replica at the left edge of
observe are drawn by one procedure and sit side by side. Every resistor is
folded into a group of 29 or 43.5 um segments with a dummy at each end
(R_DET with RBY in one group of sixteen, RT with RQ in one group of
forty-one), and the MIM plates C_DET, CT, CG and CB lie over resistors or
devices, with only metal1 and metal2 under it. CT covers RT and RQ alone,
so that the hold timer's EN can cross its device strip on metal3. Every NMOS has a p+ ring
to VSS and every PMOS an n+ ring to its well's supply. The core measures
129.8 x 92.3 um (11983 um2), as `signoff run signoff/trigger_core.toml` prints it, against
a budget of 12000 um2 that the configuration holds as a goal. Its cells
measure:

| Cell | Width x height (um) | Area (um2) |
|---|---|---|
| rc_detector | 36.3 x 43.0 | 1561 |
| hold_timer | 40.2 x 44.0 | 1769 |
| tm_input | 53.3 x 43.0 | 2292 |
| clamp_driver | 81.0 x 43.0 | 3483 |
| trigger_latch | 18.9 x 43.0 | 813 |
| observe | 27.3 x 43.0 | 1174 |

The single row of the previous revision measured 445.2 x 63.5 um
(28270 um2).

![Trigger core layout](doc/plots/trigger_core_layout.png)

The layout pictures are drawn from the built GDS by doc/plot_layout.py
(`make plots`).

The whole IP is one macro, drawn by layout/vdd5_clamp.tcl from the core,
the clamp array, the TM pad's primary (tm_clamp) and its pad cell (tm_pad),
with VDD5, VSS, VDD18, TM and TRIG_OBS labelled on metal5 in the top cell
and a LEF written by Magic (build/layout/vdd5_clamp.lef). VDD5, VSS and TM
are labelled over their whole plates, so the LEF's pins are the plates,
reaching the left edge (VSS also the bottom, TM also the top); VDD18 and
TRIG_OBS are metal5 strips to the right edge. TM is an INPUT and TRIG_OBS an
OUTPUT in the LEF. The array lies at
the bottom, its VDD5 plate and gate spine facing the core, so the 1 A path
runs from the VDD5 plate along the top edge of the array to the VSS plate
along its bottom edge, with every unit's drain and source strapped on
metal3 and metal4 bands and metal5 fingers between the plates. The gate
leaves the spine on metal3 under the core and rises on metal5 over the
core's lower row to the driver's stub. tm_clamp spans the top, its VSS plate
over the core's upper VSS rail and its TM plate along the macro's top edge,
and tm_pad fills the corner beside the array. TM and GTM come down a channel
on the right edge on metal4 and metal3.

| Block | Width x height (um) | Area (um2) |
|---|---|---|
| trigger_core | 129.8 x 92.3 | 11983 |
| clamp_array (26 units, 2 rows) | 107.6 x 33.1 | 3556 |
| tm_clamp (16 units, 1 row) | 130.7 x 18.6 | 2433 |
| tm_pad | 21.5 x 33.0 | 710 |
| vdd5_clamp (the macro) | 132.5 x 150.3 | 19907 |

The macro is 19907 um2 against the budget of 20000 um2, which
signoff/vdd5_clamp_macro.toml holds as a goal; the blocks take 18682 um2
and the gaps, the gate's landing under the core and the right-hand channel
1225 um2. The kit's own 5 V clamp cell, sky130_fd_io__top_hvclampv2, is
75 x 200 um (15000 um2) and holds 2.6 mm of the same device and an
inverter trigger, but no test input, observe output or pad protection.

![Macro layout](doc/plots/vdd5_clamp_layout.png)

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD5 | supply | 4.5 to 5.5 V | protected rail, clamp drain |
| VSS | ground | 0 V | clamp source and body |
| VDD18 | supply | 1.62 to 1.98 V | observe output supply, TM qualifier |
| TM | input | VDD5's level, 4.5 V or more, from its own source | high holds the clamp off while VDD18 is up; internal pull-down |
| TRIG_OBS | output | VDD18 level | high while the detector sees an event, low while VDD5 is absent; load one 1.8 V logic input (such as one sky130_fd_sc_hd__inv_1) and 50 fF of wire; a pad or tester channel must be driven through a buffer |

## Results

Every figure below comes from `signoff run signoff/vdd5_clamp.toml`, with
every drawn block (trigger core, clamp array, tm_clamp, tm_pad) extracted by
Magic with its capacitance and the two arrays' buses as lumped resistors
worked out from their extraction with wire resistance
(doc/notes/drawn_macro.rst). The arrays' own configuration and the macro's
run them with wire resistance (below). The latch and replica rows come from
block benches of the schematic leaf cells, since the extracted core is flat.
The rows model_peak and detector_tau come from the model bench, whose block
decks run the extracted core and array. Corners are tt (5.0 V, 27 C), ss_cold (4.5 V, -40 C, high R and C)
and ff_hot (5.5 V, 105 C, low R and C). Where a row runs at both temperature
ends, at two supply limits or over mismatch samples, the worse value is
shown. Clamp current in the step, glitch and new rows counts all that the
array takes from VDD5 (channel and impact-ionisation substrate current; GIDL
and junction leakage, under 1 uA, are left out); ramp_current and tm_current keep
the channel current that the specification states.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typical (HBM 2 kV peak) | at most 7.0 V | 4.27 | | |
| function_corners (HBM, -40 and 105 C) | at most 7.0 V | 4.63 | 4.76 | 4.51 |
| tlp_peak (1 A) | at most 7.0 V | 4.18 | 4.29 | 4.07 |
| tlp_current | at least 1.0 A | 1.06 | 1.05 | 1.06 |
| tlp_stretch (1.5 A, not judged) | at most 6.5 V | 5.04 | 4.86 | 5.34 |
| step_on_time | at least 300 ns | 1668 | 1861 | 1436 |
| step_release | at most 5.0 us | 1.85 | 1.99 | 1.69 |
| ramp_current | at most 100 uA | 0.0043 | 3.2e-06 | 0.686 |
| powerup_latch | 0 | 0 | 0 | 0 |
| glitch_latch (30 samples) | 0 | 0 | 0 | 0 |
| glitch_settle (30 samples) | at most 200 ns | 0 | 0 | 0 |
| tm_current | at most 50 uA | 0.312 | 0.0038 | 5.92 |
| tm_observe | at most 50 ns | 1.28 | 3.11 | 2.67 |
| leakage | at most 2 uA | | | 0.713 |
| quiescent | at most 5 uW | 0.0344 | | |
| model_peak (model against transistors, 1 A TLP peak) | at most 5 % | 0.0075 | 0.006 | 0.009 |

tm_observe is timed from the replica's output (REP), where the detector's
state first shows, to TRIG_OBS, so the replica and both VDD5 inverters are
inside it.

The trigger core's own configuration, signoff/trigger_core.toml, passes DRC
(the kit's KLayout deck and Magic's full rules), LVS and its one row.
Neither deck runs the kit's diff/tap.21 and diff/tap.23 (diffusion or tap
across HVI, and diffusion or tap outside HVI closer than 0.18 um to it), so
`make test` runs them with layout/hvi_rules.py on trigger_core, clamp_array
and the macro, and fails on any place that breaks them; it finds none.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trigger_delay (VDD5 at 1.5 V to GATE at 2.5 V, 2 kV HBM, -40 and 105 C) | at most 0.9 ns | 0.849 | 0.881 | 0.819 |

The project adds rows of its own for cases found in review:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| step_sets (latch decisions in the step) | at most 1 | 1 | 1 | 1 |
| decoupled_release (step into 33 nF) | at most 5.0 us | 1.99 | 2.12 | 1.87 |
| decoupled_sets | at most 1 | 1 | 1 | 1 |
| limited_release (100 mA into 47 nF) | at most 5.0 us | 2.48 | 2.48 | 2.46 |
| limited_sets | at most 1 | 1 | 1 | 1 |
| observe_unpowered (TRIG_OBS peak, VDD5 absent) | at most 0.2 V | 3.7e-08 | 3.4e-08 | 5.7e-08 |
| fast_ramp_dis (DIS peak, 50 ns ramp, TM floating) | at most 0.5 V | 0.14 | 0.15 | 0.125 |
| fast_ramp_on_time | at least 300 ns | 1465 | 1518 | 1426 |
| hbm_dis, tlp_dis, tlp15_dis (DIS peak) | at most 0.5 V | 0.208 | 0.206 | 0.209 |
| hbm8k_dis (8 kV, VDD18 floating) | at most 0.5 V | 0.280 | 0.283 | 0.278 |
| hbm8k_late (VDD5 after 200 ns) | at most 7.0 V | 5.26 | 5.39 | 5.13 |
| hbm8k_vdd18_dis (8 kV, VDD18 up) | at most 0.5 V | 0.280 | 0.283 | 0.277 |
| hbm8k_vdd18_late | at most 7.0 V | 5.26 | 5.39 | 5.13 |
| tlp_vdd18_dis (1 A, VDD18 up) | at most 0.5 V | 0.187 | 0.182 | 0.191 |
| tlp_vdd18_peak | at most 7.0 V | 4.18 | 4.29 | 4.07 |
| detector_tau (model bench, extracted core) | 0.55 to 0.95 us | 0.753 | 0.897 | 0.621 |
| latch_set_lag_2v2, _5v5 | at most 1.6 V | 1.31 | 1.46 | 1.13 |
| latch_reset_lag_2v2, _5v5 | at least 0.4 V | 0.455 | 0.457 | 0.468 |
| latch_hysteresis_2v2, _5v5 | at least 0.15 V | 0.177 | 0.193 | 0.156 |
| fast_ramp_dis_mismatch (30 samples) | at most 0.5 V | 0.141 | 0.151 | 0.127 |
| tm_observe_mismatch (30 samples) | at most 50 ns | 2.65 | 3.27 | 2.83 |
| step_sets_mismatch (30 samples) | at most 1 | 1 | 1 | 1 |
| step_release_mismatch (30 samples) | at most 5.0 us | 1.93 | 2.09 | 1.75 |
| replica_match (INV1 and replica trip lags, 30 samples) | at most 0.15 V | 0.0530 | 0.0596 | 0.0429 |
| glitch1v_sets (1.0 V glitch on 5.5 V, 30 samples) | 0 | 0 | 0 | 0 |
| weak_supply_release (3 and 10 mA into 1 nF, PMOS current mirror) | at most 5.0 us | 3.33 | 3.47 | 3.19 |
| weak_supply_sets | at most 1 | 1 | 1 | 1 |
| weak_supply_release_2ma (stretch, not judged) | at most 5.0 us | 2.75 | 3.16 | 2.98 |
| weak_supply_release_20ma (stretch, not judged) | at most 5.0 us | 5.67 | 20 (never) | 2.79 |
| hold (timer and driver, decisions of 0.5 to 5 ns) | at least 1.25 us | 1.80 | 2.08 | 1.49 |
| power_cycle_current (ramp back after 100 us or 1 ms at 0 V, -40 and 105 C) | at most 100 uA | 0.319 | 0.150 | 0.686 |

Two budgets of the plan are missed while their rows hold. Leakage at ff_hot
is 0.71 uA against a budget of 0.5 uA (limit 2 uA). The set lag at ff_hot
and 2.2 V is 0.81 V against the budget's floor of 0.9 V. It follows INV1's
PMOS threshold, and the glitch rows under mismatch at every corner are its
test (doc/notes/latch_hysteresis.rst). The hysteresis at ff_hot and 5.5 V
(0.157 V) and the trigger delay at ss_cold and 105 C (0.88 ns) are met with
little margin. The crossings of the specification's ranges are in
doc/crossings.rst: their table was made on the schematic of an earlier
revision, and on this one only power_cycle was run there, with the drawn
blocks extracted.

### TM pad

tm_zap puts 2 kV HBM between TM and one of VSS, VDD5 and VDD18 (the kit's
sky130_fd_io__top_lvclamp stands in for the chip's VDD18 clamp), both
polarities, with every supply unpowered; each figure is the worst of the
three reference pins and both polarities at -40 and 105 C. tm_edge drives
TM from 0 to the corner's VDD5 in 10 ns through 1 kohm, 1 us before the
ramp and step of the tm bench. Figures from `signoff run
signoff/vdd5_clamp.toml` with tm_pad and tm_clamp drawn and extracted
(capacitance, with tm_clamp's bus lumped).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| tm_zap_peak (TM - VSS, -40 / 105 C) | at most 7.0 V | 5.68 / 6.55 | 5.80 / 6.67 | 5.55 / 6.43 |
| tm_zap_min | at least -2.5 V | -1.67 / -1.49 | -1.67 / -1.49 | -1.66 / -1.49 |
| tm_zap_gate (largest oxide voltage on TM's side) | at most 7.0 V | 5.67 / 6.54 | 5.79 / 6.66 | 5.55 / 6.42 |
| tm_edge_current (clamp channel) | at most 50 uA | 0.32 | 0.004 | 6.02 |

The worst oxide is the primary's own gate against VSS, at TM's level. MPAD's
gate against its drain stays within 5.5 V, so MPAD stays where it is. With
tm_clamp extracted with wire resistance instead, the negative zap reached
-4.57 V at tt and -40 C in one run; that difference is open in
signoff/pending. Beside the rows, tm_edge prints the primary's channel
current, which peaks at 0.014, 2.4e-05 and 1.6 uA on the edge (tt, ss_cold,
ff_hot) and leaks 0.34 uA at ff_hot with TM at 5.48 V. That leakage is drawn
from TM, not from VDD5, so the leakage row is unchanged. TM's input current
at the end of the run is 19.7, 21.8 and 18.0 uA, of which MPAD, whose gate
is then at 6 V, takes 19.0, 21.4 and 16.6 uA.

### Powered rail

A TLP line (10 ns rise) is switched onto VDD5 held at 5.5 V through 10 ohm,
with a 100 ns flat top at 57 V behind 50 ohm, 1 A (powered_zap), and with a
1 us flat top followed 2 us later by a second 100 ns line (powered_zap_long)
at 20, 30, 40, 57, 85 and 114 V (about 0.3 to 2.2 A). Without the clamp even
20 V would lift the rail to 7.9 V. The rows run at every corner and both
temperature ends. The figures of this table, like those above, come from
the sign-off run of `.ci/run` in a clean clone, every drawn block
extracted; the prose below gives figures of schematic runs where it says
so.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| powered_zap_late (after the first 20 ns of the flat top) | at most 7.0 V | 4.46 | 4.55 | 4.37 |
| powered_zap_release (from the line's end) | at most 5.0 us | 3.28 | 3.78 | 2.76 |
| powered_zap_long_late (both lines, 20 to 114 V) | at most 7.0 V | 6.7 | 6.79 | 6.61 |
| powered_zap_long_release (from the second line's end) | at most 5.0 us | 2.59 | 2.83 | 2.77 |
| powered_zap_edge (pending) | at most 7.0 V | 7.79 | 8.05 | 7.93 |
| powered_zap_long_edge (pending) | at most 7.0 V | 8.06 | 8.05 | 8.14 |

The late peak grows with the line and is set by the array's I-V at 2.2 A:
the worst figures are all at 114 V and 105 C. After the line the hold
crowbars the rail: VDD5 stays below 4.5 V for up to 2.81 us (tt), 3.28 us
(ss_cold) and 2.32 us (ff_hot) after the line's end, at a least VDD5 of 1.91,
1.89 and 1.85 V (low_us and least_v of every powered-zap run, schematic). The chip's
5 V logic browns out for that time after every system-level zap, which the
datasheet states as a known limit.

The hold row gives the same hold for decisions of 0.5, 1, 2 and 5 ns to
within 1 ns (schematic leaf cells), its least figure at each corner being 1.80 us (tt), 2.08 us
(ss_cold) and 1.49 us (ff_hot), all at -40 C, a 4.5 V idle supply and a rail
collapsing to 3 V. weak_supply prints the release as a sum (schematic
runs): the time to the
decision (0.41, 0.51 and 0.31 us at 3 mA), the hold (0, since CT is charged
only to the rail at the decision less a threshold, so the timer does not
start), the time the latch stays set (2.40, 2.46 and 2.21 us) and the gate's
fall (0.05, 0.05 and 0.08 us), at tt, ss_cold and ff_hot.

Beside the rows, a supply limited to 5 mA releases within 3.4 us with one
set at tt, ss_cold and ff_hot, and one limited to 1.5 mA within 3.0 us at tt and
ff_hot (at ss_cold the latch decides twice but the clamp current stays
under 1 mA), but one limited to 20 mA into 1 nF is never
released at tt and ss_cold (signoff sim, extracted core): its 20 V/us climb
after the release is faster than the bypass follows with RBY, so the latch
sets again. The bypass was limited to about 12 V/us so that a second zap in
its window still fires (note on the second zap in the bypass window); a
current-limited supply must stay at or below 10 mA per nF of decoupling,
which the datasheet states. The stretch row weak_supply_release_20ma
prints it. At ss and 105 C, which no sign-off corner runs, supplies of 2, 3
and 10 mA into 1 nF release at 4.27 to 4.56 us with one decision each (one
`signoff sim` of weak_supply at ss_cold with the temperature at 105 C).

The edge rows stand in signoff/pending. The latch may not commit before the
rail is 1.0 V above its supply, since a 1.0 V glitch must not set it, and
the drive from a decision to a conducting gate takes at least the trigger
delay, so the edge needs 7.2 V even with an instant decision (note on the
powered-rail edge, with the three recorded attempts). The block bench
decision (`make printed`, schematic leaf cells) ramps VDD5 from 5.5 V at
0.9 V/ns with DETN held by C_DET and gives the pieces of the sum:

| Corner | Lag as the gate starts to move (V) | Gate 0.5 to 2.5 V (ns) | 5.5 V + lag + 0.9 V/ns x time (V) | Edge peak, powered_zap (V) |
|---|---|---|---|---|
| tt | 2.13 | 0.22 | 7.83 | 7.92 |
| ss_cold | 2.44 | 0.15 | 8.07 | 7.99 |
| ff_hot | 1.95 | 0.31 | 7.73 | 7.77 |

The latch decides on a fast edge at about twice its static set lag, since
INV1 gains overdrive only at the rail's slew.

The bench glitch15 (`make printed`, schematic run) puts a 1.5 V step with
2 ns edges on the 5.5 V rail behind 1 ohm, then ten 1.5 V pulses of 0.5 us
at a 1 us period. At tt and ss_cold the latch does not decide (clamp current
below 1 uA). At ff_hot the step sets the latch and starts the hold (settled
2122 ns after the step), and the train sets it three times, with a mean clamp
current of 667 mA over the train. The previous hold, which a short decision
left short, settled in 582 ns with 26 mA. A false set on a stiff supply now
draws amperes for the whole hold, which is why the least glitch that sets is
held at 1.0 V or more by glitch1v_sets.

## Model

An error model in Python (model/clamp_model.py, described in doc/model.rst)
treats the detector as an RC, the latch as set and reset lags that depend on
VDD5, the driver as a delay and a gate release current, and the array as its
I-V, around the rail equation C dV/dt = I_source - I_clamp. The command bench
`model` (model/extract.py) takes every parameter from block decks of the
extracted core and the array at the corner, runs the transistor TLP beside
the model's, and prints the error in the peak with the model's own figures.
The TLP peak agrees within 0.01 % at every corner (it is set on the flat
top by the array's I-V), the 2 kV HBM peak within 0.4 %, and the 10 ohm
step's on-time and release within 5 %. The model's driver has a second delay
for a rail that rises from 0 V, where the decision enable SD is already up. The model maps false triggering over
ramp rates and glitch trains (doc/false_trigger.rst); the datasheet is
doc/datasheet.md.

The IP has no clocked logic, so the check's logic items (a bench around the
model, the reset test in Icarus, the OpenROAD flow and a logic fault) do not
apply. Six planted faults are caught: a hold branch gated by DET instead
of DIS (fails fast_ramp_dis), C_DET drawn at half its area (moves the
model's tau to 0.31 to 0.45 us and fails detector_tau), the detector bypass
enabled without the set flag, its HON and GSB devices tied to VSS as the
first cut had it (the bypass then shorts R_DET whenever the latch is unset,
tau 0.12 us at tt, fails detector_tau), the first hold timer, whose CT
charges only while SD is high (11.2 V in the flat top of a 40 V line at ff
and -40 C, fails powered_zap_long_late), MEN's gate tied to VDD5, so that
the timer's set ignores CT (fails power_cycle_current), and a missing via on R_DET's feed (fails LVS in
signoff/trigger_core.toml). The hold block bench does not
catch the first timer: its full-swing decisions charge that timer's CT
within 0.5 ns through the 30 um follower, and only the decision that the
whole IP cuts short shows the fault. With RBY in the bypass, the long zap
holds even without the flag, so bypass_without_flag is no longer caught by
powered_zap_long_late as it was on the previous revision.

## Requirements

The flow runs on a Linux machine with these tools on PATH:

| Tool | Use |
|---|---|
| signoff | sign-off runs, where only a run whose last line is SIGNOFF PASS is signed off |
| ngspice | every bench |
| xschem | leaf cell netlists |
| Magic | trigger core layout and extraction |
| netgen | LVS |
| KLayout | DRC, and its Python module for the HVI rules (layout/hvi_rules.py) and the layout picture |

The sky130A PDK must be installed under $PDK_ROOT (/opt/pdk by default).
Every target that needs the PDK stops at once, naming the path, when
$PDK_ROOT/sky130A is missing.

Python 3.11 or later is needed. The system python3 is used only to create
the virtual environment build/venv (`make setup`, which on Debian needs the
python3-venv package). The environment sees the system's site packages, so
numpy and the KLayout module come from the system, and requirements.txt is
installed into it. Every Python step of the Makefile runs from build/venv,
and so do the figure scripts that signoff starts as `python3`. The layout
picture is drawn by $PYTHON_EXE (python3 by default), which must import the
KLayout module.

## Running

`.ci/run` on a clean clone took 57 minutes on 8 cores on this revision (66
on the previous one), over the 30 minutes aimed at;
the IP's configuration alone takes most of them (its five planted faults
22), since its drawn arrays simulate
336 finger devices where the schematic had 42 units, and the power-cycle
row and its fault each run twelve transients of up to 1 ms.

The project needs `signoff`, the sign-off command installed on the machine:
only a run whose last line is SIGNOFF PASS is signed off. It also needs
ngspice, xschem, Magic, netgen and KLayout, the sky130A PDK under $PDK_ROOT,
GNU make and Python 3 with NumPy (pytest and GNU patch for the tests).

```
make demo    # HBM and TLP benches at the typical corner, printing the peaks
make test    # installs the Python test packages, then the tests, the HVI rules on the drawn cells, and signoff run on every configuration
```

Other targets: `make netlists` writes the leaf netlists and the core's LVS
and wired views into build/, `make layout` draws the trigger core into
build/layout/, `make plots` redraws the two pictures in doc/plots,
`make tm-early` runs the tm_early bench (TM released 0.2 us after the
overstress ramp) at the three corners, and `make crossings` runs each block's
shortest bench at the crossings of the specification's ranges. `make
printed` runs the two benches that print figures with no row, decision and
glitch15, at the three corners. `make model`
runs the model bench at the three corners and `make maps` draws the
false-trigger maps and the TLP comparison from it. `make transistor-sweeps`
(rail capacitance, current-limited supply, TLP ladder, powered-rail and
reverse zaps) and `make false-trigger-transistor` (the transistor points of
the maps) are the longer sweeps, with results in doc/; they were run on the
previous revision and not again on this one. `make datasheet` writes the
datasheet's results table from the last `make test`.

## Files

| Path | Content |
|---|---|
| xschem/ | leaf cells: rc_detector, trigger_latch, hold_timer, clamp_driver, observe, tm_input, tm_pad, clamp_unit |
| spice/ | clamp_array, trigger_core, its estimated wire loads, tm_protect (the TM pad), vdd5_clamp (the IP) |
| layout/ | Magic scripts of the drawn leaf cells and of the trigger core that joins them, and hvi_rules.py |
| benches/ | ngspice decks, shared bench parts, figures.py (figures from each deck's raw file) |
| signoff/ | vdd5_clamp.toml (the IP), trigger_core.toml (the drawn core), the locked limits, the pending list, views/drawn_blocks.toml (the drawn blocks and their extraction, which the IP's configuration and the crossings include) |
| crossings/ | the corner-crossing configuration, outside signoff/ so that CI leaves it out |
| model/ | the error model, its command bench (extract.py) and the maps |
| sweeps/ | configurations, decks and scripts of the longer transistor sweeps |
| tests/ | tests of the measurements, the model, the generators and the HVI rules check, inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review, model, false triggering, sweeps, corner crossings, design notes, the plots and their scripts |
