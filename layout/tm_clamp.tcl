set cell tm_clamp
set count 16                     ;# 1.6 mm holds a 2 kV zap on TM within 7.0 V at ss and 105 C
set rows 1                       ;# one row spans the core's width
set drain_pin TM
set gate_pin GTM
source [file join [file dirname [info script]] clamp_array.tcl]
