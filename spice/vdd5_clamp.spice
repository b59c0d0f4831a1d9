.subckt vdd5_clamp VDD5 VSS VDD18 TM TRIG_OBS
xtm TM TMI VSS VDD18 tm_protect
xcore VDD5 VSS VDD18 TMI GATE TRIG_OBS trigger_core
xarray vdd5_array vss_array GATE clamp_array
xbus VDD5 VSS vdd5_array vss_array array_bus
.ends vdd5_clamp
