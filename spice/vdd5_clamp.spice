.subckt vdd5_clamp VDD5 VSS VDD18 TM TRIG_OBS
xcore VDD5 VSS VDD18 TM GATE TRIG_OBS trigger_core
xarray VDD5 VSS GATE clamp_array
.ends vdd5_clamp
