set cell trigger_core
set height 43.0                  ;# row height of rc_detector, clamp_driver and tm_input
set rail 3.0
set channel [expr {$height + 1.5}]
set pitch 2.0                    ;# metal3 track pitch in the channel
set track_width 0.8

# Latch and observe abut so that INV1 and its replica sit side by side.
set row {tm_input trigger_latch observe rc_detector hold_timer clamp_driver}
set ports {
    tm_input      {TM DET DIS VDD18}
    trigger_latch {DETN SET DIS HOLD}
    observe       {DETN DET VDD18 TRIG_OBS}
    rc_detector   {DETN SET GSB HON}
    hold_timer    {HOLD SD HON}
    clamp_driver  {SET GATE GSB DIS HON SD}
}
set tracks {DETN SET GSB DIS DET VDD18 HOLD SD HON}
set probes {tm_input {NTM metal4}}    ;# inner nets that the benches may probe
set through {TM TRIG_OBS GATE}

source [file join [file dirname [info script]] draw.tcl]

proc pin {name layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name FreeSans 0.5 0 0 0 center $layer
    port make
}

# start from an empty top cell, not from the last run's
file delete -force build/layout/$cell.mag
units microns
drc off
addpath build/layout
load $cell -silent

# ROW

set x 0.0
foreach child $row {
    load $child -silent
    select top cell
    lassign [box values] x0 y0 x1 y1
    set width($child) [expr {$x1 - $x0}]
    set top($child) $y1
    foreach name [dict get $ports $child] {
        findlabel $name
        lassign [box values] sx0 sy0 sx1 sy1
        lappend stubs($name) [list [expr {$x + $sx0}] [expr {$x + $sx1}] $y1]
    }
    if {[dict exists $probes $child]} {
        lassign [dict get $probes $child] name layer
        findlabel $name
        lassign [box values] px0 py0 px1 py1
        set probe($name) [list $layer [expr {$x + $px0}] $py0 [expr {$x + $px1}] $py1]
    }
    load $cell -silent
    box values $x 0 $x 0
    getcell $child child 0 0 parent $x 0
    set origin($child) $x
    set x [expr {$x + $width($child)}]
}
set row_width $x

# The 24 um cells get the row's VDD5 rail above them, fed down by straps.
# A strap stays under 3 um wide, so the rails never become wide metal with
# its larger spacing to the cells' own metal1.
set strap 2.0
foreach child $row {
    if {$top($child) < $height} {
        set left $origin($child)
        set right [expr {$left + $width($child)}]
        rect metal1 $left [expr {$height - $rail}] $right $height
        for {set sx [expr {$left + 2.0}]} {$sx + $strap <= $right - 2.0} {set sx [expr {$sx + 8.0}]} {
            rect metal1 $sx $top($child) [expr {$sx + $strap}] [expr {$height - $rail}]
        }
    }
}

# CHANNEL

set index 0
foreach name $tracks {
    set y [expr {$channel + $index * $pitch + $track_width / 2}]
    set left $row_width
    set right 0.0
    foreach stub $stubs($name) {
        lassign $stub sx0 sx1 sy
        rect metal2 $sx0 $sy $sx1 [expr {$y + $track_width / 2}]
        set middle [expr {($sx0 + $sx1) / 2}]
        rect via2 [expr {$middle - 0.2}] [expr {$y - 0.2}] [expr {$middle + 0.2}] [expr {$y + 0.2}]
        set left [expr {min($left, $sx0)}]
        set right [expr {max($right, $sx1)}]
    }
    rect metal3 $left [expr {$y - $track_width / 2}] $right [expr {$y + $track_width / 2}]
    set track_y($name) $y
    incr index
}
set channel_top [expr {$channel + $index * $pitch + 1.0}]

foreach name $through {
    lassign [lindex $stubs($name) 0] sx0 sx1 sy
    rect metal2 $sx0 $sy $sx1 $channel_top
    pin $name metal2 $sx0 [expr {$channel_top - 0.6}] $sx1 $channel_top
}

# PORTS AND PROBED NETS

set driver $origin(clamp_driver)
pin VDD5 metal1 $driver [expr {$height - $rail}] [expr {$driver + $width(clamp_driver)}] $height
pin VSS metal1 $driver 0 [expr {$driver + $width(clamp_driver)}] $rail
foreach name $tracks {
    lassign [lindex $stubs($name) 0] sx0 sx1 sy
    set y $track_y($name)
    box values $sx0 [expr {$y - $track_width / 2}] $sx1 [expr {$y + $track_width / 2}]
    label $name FreeSans 0.5 0 0 0 center metal3
    if {$name eq "VDD18"} {
        port make
    }
}

foreach name [array names probe] {
    lassign $probe($name) layer px0 py0 px1 py1
    box values $px0 $py0 $px1 $py1
    label $name FreeSans 0.5 0 0 0 center $layer
}

select top cell
puts "trigger_core: [format %.1f $row_width] x [format %.1f $channel_top] um"

file mkdir build/layout
cd build/layout
gds write $cell
save $cell
quit -noprompt
