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
 VDD5 ─┬──────────────┬─────────────────────────────────┬───────────┐
       R_DET ║ bypass │                                 │           │
       ├─ DETN ─ INV1 ┴ SET ─ DRV1 ─ DRV2 (300 um) ─ GATE ┤ clamp array
       C_DET     ║ latch (INV2 + keeper)        │         │ 26 x 100 um
       │         ║                              GSB: gate sense, held ~3 us
       │         └─ replica ─ REP ─ 2 inverters ─ DET ─ 2 VDD18 inverters ─ TRIG_OBS
 TM ───┴─ qualifier (TM and VDD18, held while DET) ─ DIS: opens INV1, holds SET and GATE low
 VSS ────────────────────────────────────────────────────────────────────┘
```

After an event the latch resets once DETN is within about 1 V of VDD5. The
bypass across R_DET then ties DETN to VDD5 while the long-channel pull-down of
DRV2 lets the clamp gate down over about a microsecond. The bypass stays on
for about 3 us after the gate has fallen, so that a rail behind large
decoupling or a current-limited supply climbs back without firing the
detector again.

![HBM and step at tt](doc/plots/main_curves.png)

The plot shows the latch (SET) holding the clamp through a 2 kV HBM zap and
through a 10 ns power-up step, then releasing (schematic, tt, drawn by
`make plots` from doc/plot_curves.py).

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD5 | supply | 4.5 to 5.5 V | protected rail, clamp drain |
| VSS | ground | 0 V | clamp source and body |
| VDD18 | supply | 1.62 to 1.98 V | observe output supply, TM qualifier |
| TM | input | VDD5 level | high holds the clamp off while VDD18 is up; internal pull-down |
| TRIG_OBS | output | VDD18 level | high while the detector sees an event, low while VDD5 is absent |

## Results

Every figure below comes from the schematic (xschem leaf cells, SPICE above
them, estimated wire loads), simulated by `signoff sim signoff/vdd5_clamp.toml
BENCH --corner CORNER` at each corner. No figure comes from the model or an
extracted layout yet. Corners are tt (5.0 V, 27 C), ss_cold (4.5 V, -40 C,
high R and C) and ff_hot (5.5 V, 105 C, low R and C). Where a row runs at
both temperature ends, the worse end is shown.

| Row | Limit | tt | ss_cold | ff_hot | Status in `signoff run` |
|---|---|---|---|---|---|
| function_typical (HBM 2 kV peak) | at most 7.0 V | 4.31 | | | met |
| function_corners (HBM, -40 and 105 C) | at most 7.0 V | 4.67 | 4.79 | 4.55 | pending (tool) |
| tlp_peak (1 A) | at most 7.0 V | 4.22 | 4.33 | 4.11 | pending (tool, layout) |
| tlp_current | at least 1.0 A | 1.056 | 1.053 | 1.058 | pending (tool) |
| tlp_stretch (1.5 A) | at most 6.5 V | 5.09 | 4.90 | 5.38 | stretch, not judged (tool) |
| step_on_time | at least 300 ns | 1322 | 1457 | 1236 | pending (tool) |
| step_release | at most 5.0 us | 1.46 | 1.55 | 1.45 | pending (tool) |
| ramp_current | at most 100 uA | 0.13 | 0.0012 | 3.9 | pending (tool) |
| powerup_latch | 0 | 0 | 0 | 0 | pending (tool) |
| glitch_latch (30 samples) | 0 | 0 | 0 | 0 | met |
| glitch_settle (30 samples) | at most 200 ns | 0 | 0 | 0 | met |
| tm_current | at most 50 uA | 0.14 | 0.0013 | 3.1 | met |
| tm_observe | at most 50 ns | 3.9 | 3.8 | 3.9 | met |
| leakage | at most 2 uA | | | 0.70 | met |
| quiescent | at most 5 uW | 0.020 | | | met |
| model_peak | at most 5 % | | | | pending (model not built) |

The project adds rows of its own for cases found in review:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| step_sets (latch set events in the step) | at most 1 | 1 | 1 | 1 |
| decoupled_release (step into 33 nF) | at most 5.0 us | 1.71 | 1.79 | 1.73 |
| decoupled_sets | at most 1 | 1 | 1 | 1 |
| limited_release (100 mA into 47 nF) | at most 5.0 us | 2.90 | 2.96 | 2.90 |
| limited_sets | at most 1 | 1 | 1 | 1 |
| observe_unpowered (TRIG_OBS peak, VDD5 absent) | at most 0.2 V | 2e-9 | 2e-9 | 2e-8 |

"Pending (tool)" marks a locked row that gives no reason for a bench without
the corner's supply. Those benches have an unpowered rail, or a stimulus that
the specification fixes at 5.5 V, and `signoff run` will not judge them until
the row carries that reason. Their figures above are from `signoff sim`.
signoff/pending lists every open item with its reason.

Two budgets of the plan are missed while their rows hold. Leakage at ff_hot
is 0.70 uA against a budget of 0.5 uA (limit 2 uA). The latch hysteresis is
0.12 V at a 5.5 V rail against 0.15 V, from a DC sweep of the prototype latch
at tt, and the model bench that will print it at every corner is not built.

## Running

The project needs `signoff`, the sign-off command installed on the machine:
only a run whose last line is SIGNOFF PASS is signed off. It also needs
ngspice, xschem, the sky130A PDK under $PDK_ROOT, GNU make and Python 3 with
NumPy (pytest for the tests).

```
make demo    # HBM and TLP benches at the typical corner, printing the peaks
make test    # installs the Python test packages, then tests and signoff run on every configuration
```

Other targets: `make netlists` writes the leaf netlists into build/,
`make plots` redraws doc/plots/main_curves.png, and `make tm-early` runs the
tm_early bench (TM released 0.2 us after the overstress ramp) at the three
corners.

## Files

| Path | Content |
|---|---|
| xschem/ | leaf cells: rc_detector, trigger_latch, clamp_driver, observe, tm_input, clamp_unit |
| spice/ | clamp_array, trigger_core, its estimated wire loads, vdd5_clamp (the IP) |
| benches/ | ngspice decks, shared bench parts, figures.py (figures from each deck's raw file) |
| signoff/ | vdd5_clamp.toml, the locked limits, the pending list |
| tests/ | tests of figures.py, with their inputs in tests/cases/ |
| doc/ | design review, design notes, the main-curve plot and its script |
