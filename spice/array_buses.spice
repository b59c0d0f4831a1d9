* The drawn buses of the two arrays, lumped at their pins. Each value is the
* rise of the zap peak when the drawn array is extracted with its wire
* resistance rather than capacitance alone, over the current: the 1 A TLP at
* tt and 27 C for clamp_array (3.994 against 3.759 V at 1.06 A), and the
* positive 2 kV zap from TM to VSS at tt and 105 C for tm_clamp (6.723
* against 6.293 V near 1.33 A). The IP's configuration extracts the arrays
* with capacitance alone and runs them behind these.

.subckt array_bus VDD5 VSS vdd5_array vss_array
rdrain VDD5 vdd5_array 0.111
rsource vss_array VSS 0.111
.ends array_bus

.subckt tm_clamp_bus TM VSS tm_array vss_array
rdrain TM tm_array 0.16
rsource vss_array VSS 0.16
.ends tm_clamp_bus
