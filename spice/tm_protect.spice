.subckt tm_protect TM TMI VSS VDD18

xpad TM TMI GTM VSS VDD18 tm_pad
xclamp tm_array vss_array GTM tm_clamp
xbus TM VSS tm_array vss_array tm_clamp_bus

.ends tm_protect
