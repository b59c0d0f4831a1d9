.subckt tm_clamp TM VSS GTM

* 16 units (1.6 mm) hold a 2 kV zap to 6.5 V at ss and 105 C. Each unit is
* written out on its own line, as in clamp_array.
xu1 TM GTM VSS clamp_unit
xu2 TM GTM VSS clamp_unit
xu3 TM GTM VSS clamp_unit
xu4 TM GTM VSS clamp_unit
xu5 TM GTM VSS clamp_unit
xu6 TM GTM VSS clamp_unit
xu7 TM GTM VSS clamp_unit
xu8 TM GTM VSS clamp_unit
xu9 TM GTM VSS clamp_unit
xu10 TM GTM VSS clamp_unit
xu11 TM GTM VSS clamp_unit
xu12 TM GTM VSS clamp_unit
xu13 TM GTM VSS clamp_unit
xu14 TM GTM VSS clamp_unit
xu15 TM GTM VSS clamp_unit
xu16 TM GTM VSS clamp_unit

.ends tm_clamp
