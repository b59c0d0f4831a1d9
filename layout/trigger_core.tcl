set cell trigger_core
set rail 3.0
set pitch 0.72                   ;# metal4 tracks at minimum spacing in the gap
set track_width 0.42
set strap 2.0

# The lower row stands upright and the upper one is flipped, so that every
# VDD5 rail and every port stub faces the gap between them. Latch and
# observe abut so that INV1 and its replica sit side by side.
set rows {
    lower {rc_detector hold_timer tm_input}
    upper {clamp_driver trigger_latch observe}
}
set ports {
    tm_input      {TM DET DIS VDD18}
    trigger_latch {DETN SET DIS HOLD}
    observe       {DETN DET VDD18 TRIG_OBS}
    rc_detector   {DETN SET GSB HON}
    hold_timer    {HOLD SD HON}
    clamp_driver  {SET GATE GSB DIS HON SD}
}
set nets {SET HON DIS SD DETN GSB HOLD DET VDD18}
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

# CELL SIZES AND STUBS

foreach {row children} $rows {
    set row_height($row) 0.0
    set x 0.0
    foreach child $children {
        load $child -silent
        select top cell
        lassign [box values] x0 y0 x1 y1
        set width($child) [expr {$x1 - $x0}]
        set height($child) $y1
        set origin($child) $x
        set row_of($child) $row
        set row_height($row) [expr {max($row_height($row), $y1)}]
        foreach name [dict get $ports $child] {
            findlabel $name
            lassign [box values] sx0 - sx1 -
            lappend stubs($name) [list $child [expr {$x + $sx0}] [expr {$x + $sx1}]]
        }
        if {[dict exists $probes $child]} {
            lassign [dict get $probes $child] name layer
            findlabel $name
            set probe($name) [list $child $layer {*}[box values]]
        }
        set x [expr {$x + $width($child)}]
    }
    set row_width($row) $x
}
set core_width [expr {max($row_width(lower), $row_width(upper))}]
set gap_bottom $row_height(lower)

# TRACK LEVELS

foreach name $nets {
    set left $core_width
    set right 0.0
    foreach stub $stubs($name) {
        lassign $stub - sx0 sx1
        set left [expr {min($left, $sx0)}]
        set right [expr {max($right, $sx1)}]
    }
    set span($name) [list $left $right]
}

# A stub of the lower row must end below the track of any upper-row stub
# over it, so that net takes a lower level.
foreach upper $nets {
    set below($upper) {}
    foreach stub_b $stubs($upper) {
        lassign $stub_b child_b bx0 bx1
        if {$row_of($child_b) ne "upper"} {
            continue
        }
        foreach lower $nets {
            foreach stub_a $stubs($lower) {
                lassign $stub_a child_a ax0 ax1
                if {$lower ne $upper && $row_of($child_a) eq "lower" && $ax0 < $bx1 + 0.2 && $bx0 < $ax1 + 0.2} {
                    lappend below($upper) $lower
                }
            }
        }
    }
}

# Each level takes, in order, the nets that overlap no other track on it
# and whose lower nets are placed already.
set levels {}
set placed {}
while {[llength $placed] < [llength $nets]} {
    set level {}
    foreach name $nets {
        if {$name in $placed} {
            continue
        }
        set free 1
        foreach other $below($name) {
            if {$other ni $placed} {
                set free 0
            }
        }
        lassign $span($name) left right
        foreach other $level {
            lassign $span($other) x0 x1
            if {$left < $x1 + 1.0 && $x0 < $right + 1.0} {
                set free 0
            }
        }
        if {$free} {
            lappend level $name
            set track_y($name) [expr {$gap_bottom + 0.5 + [llength $levels] * $pitch}]
        }
    }
    if {$level eq {}} {
        error "the stubs leave no order of tracks"
    }
    lappend levels $level
    lappend placed {*}$level
}
set gap_top [expr {$gap_bottom + 1.0 + ([llength $levels] - 1) * $pitch}]
set top [expr {$gap_top + $row_height(upper)}]

proc cell_y {child y} {
    global row_of gap_top height
    if {$row_of($child) eq "lower"} {
        return $y
    }
    expr {$gap_top + $height($child) - $y}
}

# ROWS

load $cell -silent
foreach {row children} $rows {
    foreach child $children {
        box values 0 0 0 0
        if {$row eq "lower"} {
            getcell $child child 0 0 parent $origin($child) 0
        } else {
            getcell $child v child 0 0 parent $origin($child) [expr {$gap_top + $height($child)}]
        }
    }
}

# An upper-row cell shorter than the row gets the VSS rail beyond it, fed by straps.
# A strap stays under 3 um wide, so the rails never become wide metal with
# its larger spacing to the cells' own metal1.
foreach child [dict get $rows upper] {
    if {$height($child) < $row_height(upper) - 1.0} {
        set left $origin($child)
        set right [expr {$left + $width($child)}]
        set edge [expr {$gap_top + $height($child)}]
        rect metal1 $left [expr {$top - $rail - 1.0}] $right [expr {$top - 1.0}]
        for {set sx [expr {$left + 2.0}]} {$sx + $strap <= $right - 2.0} {set sx [expr {$sx + 8.0}]} {
            rect metal1 $sx $edge [expr {$sx + $strap}] [expr {$top - $rail - 1.0}]
        }
    }
}

# VDD5 straps across the gap, where both rows have their rail
set reach [expr {min($row_width(lower), $row_width(upper))}]
for {set sx 4.0} {$sx + $strap <= $reach - 4.0} {set sx [expr {$sx + 12.0}]} {
    rect metal1 $sx [expr {$gap_bottom - $rail}] [expr {$sx + $strap}] [expr {$gap_top + $rail}]
}

# The upper row's VSS reaches the lower row's on metal4 along the left
# edge, where both rows begin.
set sx 0.4
rect metal4 $sx 0.5 [expr {$sx + 0.8}] [expr {$top - 1.5}]
foreach y [list 1.5 [expr {$top - 2.5}]] {
    foreach type {via1 via2 via3} {
        via $type [expr {$sx + 0.2}] [expr {$y - 0.2}] [expr {$sx + 0.6}] [expr {$y + 0.2}]
    }
}

# TRACKS

# A stub stops at its track centre and the via pads cover the rest, so that
# a stub on the first or last level keeps 0.29 um from a wide stub (GATE)
# ending on the facing cell edge (m2.3ab).

foreach name $nets {
    set y $track_y($name)
    lassign $span($name) left right
    if {$left < 2.0} {
        error "track $name runs into the VSS strap"
    }
    foreach stub $stubs($name) {
        lassign $stub child sx0 sx1
        set middle [expr {($sx0 + $sx1) / 2}]
        if {$row_of($child) eq "lower"} {
            rect metal2 $sx0 $height($child) $sx1 $y
        } else {
            rect metal2 $sx0 $y $sx1 $gap_top
        }
        rect metal3 [expr {$middle - 0.25}] [expr {$y - 0.25}] [expr {$middle + 0.25}] [expr {$y + 0.25}]
        foreach type {via2 via3} {
            via $type [expr {$middle - 0.16}] [expr {$y - 0.16}] [expr {$middle + 0.16}] [expr {$y + 0.16}]
        }
    }
    rect metal4 [expr {$left + 0.05}] [expr {$y - $track_width / 2}] [expr {$right - 0.05}] [expr {$y + $track_width / 2}]
}

# PORTS AND PROBED NETS

foreach name $through {
    lassign [lindex $stubs($name) 0] child sx0 sx1
    set ya [cell_y $child $height($child)]
    set yb [cell_y $child [expr {$height($child) - 0.6}]]
    set y0 [expr {min($ya, $yb)}]
    set y1 [expr {max($ya, $yb)}]
    rect metal2 $sx0 $y0 $sx1 $y1
    pin $name metal2 $sx0 $y0 $sx1 $y1
}

set driver $origin(clamp_driver)
set right [expr {$driver + $width(clamp_driver)}]
foreach {name y0 y1} [list VDD5 [expr {$height(clamp_driver) - $rail}] $height(clamp_driver) VSS 0 $rail] {
    set ya [cell_y clamp_driver $y0]
    set yb [cell_y clamp_driver $y1]
    pin $name metal1 $driver [expr {min($ya, $yb)}] $right [expr {max($ya, $yb)}]
}
foreach name $nets {
    lassign $span($name) left
    set y $track_y($name)
    box values [expr {$left + 0.05}] [expr {$y - $track_width / 2}] [expr {$left + 0.65}] [expr {$y + $track_width / 2}]
    label $name FreeSans 0.4 0 0 0 center metal4
    if {$name eq "VDD18"} {
        port make
    }
}

foreach name [array names probe] {
    lassign $probe($name) child layer px0 py0 px1 py1
    set x $origin($child)
    set ya [cell_y $child $py0]
    set yb [cell_y $child $py1]
    box values [expr {$x + $px0}] [expr {min($ya, $yb)}] [expr {$x + $px1}] [expr {max($ya, $yb)}]
    label $name FreeSans 0.5 0 0 0 center $layer
}

select top cell
puts "trigger_core: [format %.1f $core_width] x [format %.1f $top] um"

file mkdir build/layout
cd build/layout
gds write $cell
save $cell
quit -noprompt
