set cell vdd5_clamp

# The array lies at the bottom with its VDD5 plate and gate spine facing the
# core, so the 1 A path runs from plate to plate inside the array. The TM
# clamp spans the top, its VSS plate over the core's upper VSS rail, and the
# pad cell fills the corner beside the array. TM and GTM come down a channel
# on the right edge.
set array_x 0.0
set array_y 0.0
set core_y 37.05                 ;# the gate's metal3 leg and metal5 landing fit under the core
set clamp_y 130.37               ;# tm_clamp's n-well 1 um above the core
set pad_x 109.15                 ;# 1.5 um from the array's collector well
set pad_y 0.0
set width 132.45                 ;# the TM and GTM channel past tm_clamp
set height 150.3                 ;# GTM's metal3 over tm_clamp

# array and tm_clamp features, from layout/clamp_array.tcl
set array_w 107.61
set array_h 33.05
set array_spine 49.965           ;# GATE on metal2, 1.5 um wide, at the top edge
set drain_plate 24.74            ;# the array's VDD5 plate runs from here to its top edge
set source_plate 8.31            ;# and its VSS plate from its bottom edge to here
set clamp_w 130.65
set clamp_h 18.62
set clamp_spine 65.325
set clamp_band [list 9.56 18.32] ;# tm_clamp's TM band on metal4, to x 129.36
set tm_plate 10.31               ;# tm_clamp's TM plate runs from here to its top edge

source [file join [file dirname [info script]] draw.tcl]

# A pin is a label over the whole of its metal, painted in this cell too,
# since Magic's LEF clips a pin's label to the top cell's own paint under it.
proc pin {name layer use class x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box values $x0 $y0 $x1 $y1
    label $name FreeSans 0.5 0 0 0 center $layer
    port make
    port use $use
    port class $class
}

# Magic turns a via back into plain metal where that metal is painted over it
# later, so every via is kept here and painted after all the metal.
set cuts {}
proc cut {type x0 y0 x1 y1} {
    global cuts
    lappend cuts [list $type $x0 $y0 $x1 $y1]
}

# A stack of vias from the given metal up to metal5 over one box, each
# metal as large as the box. Magic cuts a via4 only into an area of about
# 1.5 um or more a side, so every via4 is drawn nearly as large as its pads.
proc stack {from x0 y0 x1 y1} {
    set metals {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3}
    set start [lsearch $metals $from]
    for {set level $start} {$level < 4} {incr level} {
        rect [lindex $metals [expr {$level + 1}]] $x0 $y0 $x1 $y1
        if {$level < 3} {
            cut [lindex $vias $level] [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
        }
    }
    cut via4 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# A stack on a metal2 stub narrower than the stack's pads: via2 stays on the
# stub, the pads spread around it.
proc stub_stack {stub_x0 stub_x1 y0 y1 pad_x0 pad_x1} {
    cut via2 [expr {$stub_x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$stub_x1 - 0.1}] [expr {$y1 - 0.1}]
    foreach metal {m3 m4 m5} {
        rect $metal $pad_x0 $y0 $pad_x1 $y1
    }
    cut via3 [expr {$pad_x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$pad_x1 - 0.1}] [expr {$y1 - 0.1}]
    cut via4 [expr {$pad_x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$pad_x1 - 0.1}] [expr {$y1 - 0.1}]
}

file delete -force build/layout/$cell.mag
units microns
drc off
addpath build/layout
load $cell -silent

# BLOCKS

foreach {child x y} [list clamp_array $array_x $array_y trigger_core 0 $core_y tm_clamp 0 $clamp_y tm_pad $pad_x $pad_y] {
    box values 0 0 0 0
    getcell $child child 0 0 parent $x $y
}

# GATE

# From the array's spine up on metal2, left on metal3 under the core, and
# up over the core's lower row on metal5 to the driver's stub.
set gate_x0 12.5
set gate_x1 16.5
rect m2 [expr {$array_spine - 0.75}] [expr {$array_h - 0.6}] [expr {$array_spine + 0.75}] 35.6
cut via2 [expr {$array_spine - 0.65}] 34.2 [expr {$array_spine + 0.65}] 35.5
rect m3 $gate_x0 34.1 [expr {$array_spine + 0.75}] 35.6
cut via3 [expr {$gate_x0 + 0.2}] 34.75 [expr {$gate_x1 - 0.2}] 35.45
rect m4 $gate_x0 34.65 $gate_x1 36.55
cut via4 [expr {$gate_x0 + 0.1}] 34.75 [expr {$gate_x1 - 0.1}] 36.45
rect m5 $gate_x0 34.65 $gate_x1 [expr {$core_y + 55.6}]
stack m2 $gate_x0 [expr {$core_y + 51.5}] $gate_x1 [expr {$core_y + 55.6}]

# VDD5

# Strips from the core's upper VDD5 rail down to the array's plate, where the
# rail has no metal2 to metal4 over it
set rail [list [expr {$core_y + 49.52}] [expr {$core_y + 52.12}]]
foreach {x0 x1} {3.3 9.1 18.2 29.0 32.7 36.1} {
    stack m1 $x0 {*}[lindex $rail 0] $x1 [lindex $rail 1]
    rect m5 $x0 [expr {$drain_plate + 0.5}] $x1 [lindex $rail 1]
}

# VSS

# The core's upper rail joins tm_clamp's VSS plate, and its lower rail the
# array's plate, which runs on under the pad cell.
set rail [list [expr {$core_y + 89.52}] [expr {$core_y + 92.12}]]
foreach {x0 x1} {2.0 50.0 53.5 94.2} {
    stack m1 $x0 {*}[lindex $rail 0] $x1 [lindex $rail 1]
    rect m5 $x0 [lindex $rail 0] $x1 [expr {$clamp_y + 1.0}]
}
rect m5 $array_w 0 $clamp_w $source_plate
set vss_x0 [expr {$pad_x + 9.1}]
set vss_x1 [expr {$pad_x + 20.3}]
stack m1 $vss_x0 [expr {$core_y + 0.2}] $vss_x1 [expr {$core_y + 2.8}]
rect m5 $vss_x0 0 $vss_x1 [expr {$core_y + 2.8}]

# TMI

# From the pad cell's top up to the metal4 strap that drops CTM's plate
# onto tm_input's TM stub, widened for via4 there, since Magic refuses a via
# on the MIM's own contact.
set tmi_x0 [expr {$pad_x + 0.4}]
set tmi_x1 [expr {$pad_x + 2.4}]
set y0 [expr {$core_y + 6.5}]
set y1 [expr {$core_y + 8.3}]
rect m4 99.9 $y0 101.5 $y1
rect m5 99.9 34.65 101.5 $y1
cut via4 99.9 [expr {$y0 + 0.1}] 101.5 [expr {$y1 - 0.1}]
rect m5 99.9 34.65 $tmi_x1 36.55
rect m5 $tmi_x0 31.0 $tmi_x1 36.55

# VDD18

# From observe's VDD18 stub down to the pad cell, and out to the right edge
set vdd18_x0 [expr {$pad_x + 4.0}]
set vdd18_x1 [expr {$pad_x + 6.0}]
set y0 [expr {$core_y + 53.5}]
set y1 [expr {$core_y + 57.0}]
stub_stack 117.78 118.38 $y0 $y1 117.08 119.08
rect m5 $vdd18_x0 $y0 119.08 $y1
rect m5 $vdd18_x0 31.0 $vdd18_x1 $y1
rect m5 $vdd18_x0 44.0 $width 46.0

# TRIG_OBS

set y0 [expr {$core_y + 53.0}]
set y1 [expr {$core_y + 57.0}]
stub_stack 124.195 124.795 $y0 $y1 123.5 125.5
rect m5 123.5 $y0 $width $y1

# TM AND GTM

# TM leaves tm_clamp's band on metal4 and comes down the channel to the pad
# cell. GTM leaves the spine at the top edge on metal2, runs over tm_clamp
# on metal3 and down the channel under TM.
set top [expr {$clamp_y + $clamp_h}]
rect m4 129.0 [expr {$clamp_y + [lindex $clamp_band 0]}] 132.45 [expr {$clamp_y + [lindex $clamp_band 1]}]
rect m4 130.95 [expr {$pad_y + 22.0}] 132.45 [expr {$clamp_y + [lindex $clamp_band 1]}]
rect m4 [expr {$pad_x + 20.0}] [expr {$pad_y + 22.0}] 132.45 [expr {$pad_y + 25.0}]

rect m2 [expr {$clamp_spine - 0.75}] [expr {$top - 0.6}] [expr {$clamp_spine + 0.75}] $height
cut via2 [expr {$clamp_spine - 0.65}] [expr {$height - 0.9}] [expr {$clamp_spine + 0.65}] [expr {$height - 0.1}]
rect m3 [expr {$clamp_spine - 0.75}] [expr {$height - 1.0}] 132.0 $height
rect m3 131.0 [expr {$pad_y + 16.0}] 132.0 $height
rect m3 [expr {$pad_x + 20.0}] [expr {$pad_y + 16.0}] 132.0 [expr {$pad_y + 18.0}]

# PINS

# VDD5, VSS and TM are the plates themselves, so that the pad ring can join
# them along their whole length from the left edge; VSS also meets the
# bottom edge, and the TM plate is carried up to the top edge over GTM.
pin VDD5 m5 power inout 0 $drain_plate $array_w $array_h
pin VSS m5 ground inout 0 0 $clamp_w $source_plate
pin TM m5 signal input 0 [expr {$clamp_y + $tm_plate}] $clamp_w $height
pin VDD18 m5 power inout [expr {$width - 4.0}] 44.0 $width 46.0
pin TRIG_OBS m5 signal output [expr {$width - 4.0}] [expr {$core_y + 53.0}] $width [expr {$core_y + 57.0}]

foreach via $cuts {
    rect {*}$via
}

select top cell
puts "vdd5_clamp: [format %.2f $width] x [format %.2f $height] um"

file mkdir build/layout
cd build/layout
save $cell
gds write $cell
lef write $cell -hide
quit -noprompt
