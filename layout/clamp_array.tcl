# A second array is drawn from the same unit by a script that sets these
# and sources this one.
if {![info exists cell]} {set cell clamp_array}
if {![info exists count]} {set count 26}
if {![info exists rows]} {set rows 2}    ;# 1 or 2
if {![info exists drain_pin]} {set drain_pin VDD5}
if {![info exists source_pin]} {set source_pin VSS}
if {![info exists gate_pin]} {set gate_pin GATE}

set finger_w 12.5                ;# W 100 in eight fingers, as clamp_unit
set pitch 0.79                   ;# generator strip pitch at L 0.5
set ring_x 3.975                 ;# generator ring runs 3.685 to 3.975 um off centre in x
set ring_y 7.36                  ;# and 7.07 to 7.36 in y
set unit_x 7.68                  ;# neighbours' hvntm 0.7 um apart (hvntm.2), ring sides merged
set unit_y 14.43                 ;# rows share a ring side
set diff_top [expr {$finger_w / 2}]

set collector_gap 1.0            ;# p+ ring to n+ collector, 0.76 um or more (diff/tap.20)
set collector_tap 0.6
set well_margin 0.35             ;# n-well around the collector tap, 0.33 um or more
set border [expr {$collector_gap + $collector_tap + $well_margin}]

set column_half [expr {$unit_x / 2 - 3.16 + 0.115}]    ;# metal1 over a ring side and both outer source strips
set column_m2 0.75
set gate_line 1.83               ;# metal2 from a gate bar to the next row's
set band_gap 0.25                ;# bands 0.5 um apart, wide-metal spacing 0.4 um (met3.3d)
set plate_edge 1.0               ;# metal5 plate edge past the middle of its row
set finger_w5 2.23               ;# metal5 fingers at 1.6 um spacing, two to a unit pitch
set via4_margin 0.12             ;# metal5 past a via4 (met5.3)
set spine_gap 3.6                ;# the gate spine between two rings, 0.3 um clear of their metal2

# Buses carry 2.5 A for 100 ns at no more than 1e7 A/cm2 (0.1 A per um2 of
# metal section). The metal5 plates take the current across the whole
# width, and each finger carries one unit pitch of its row.

set columns [expr {($count + $rows - 1) / $rows}]   ;# the upper row full
set spine_column [expr {$columns / 2}]  ;# GATE enters left of this column
set width [expr {2 * ($border + $ring_x) + ($columns - 1) * $unit_x + $spine_gap}]
set height [expr {2 * ($border + $ring_y) + ($rows - 1) * $unit_y}]

# HELPERS

source [file join [file dirname [info script]] draw.tcl]

proc pin {name layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name FreeSans 0.5 0 0 0 center $layer
    port make
}

proc unit_x {column} {
    global border ring_x unit_x spine_column spine_gap
    expr {$border + $ring_x + $column * $unit_x + ($column >= $spine_column ? $spine_gap : 0)}
}

proc unit_y {row} {
    global border ring_y unit_y
    expr {$border + $ring_y + $row * $unit_y}
}

# Strips 1 to 7 are strapped to metal2 over their whole length, the
# drains (odd) into the upper band and the sources into the lower one.
# Strips 0 and 8 belong to the ring sides. Both gate bars go up to the
# gate lines.
proc unit {x y} {
    global finger_w pitch diff_top
    device nfet_g5v0d10v5 "w $finger_w l 0.5 nf 8" mvndiff $x $y
    for {set strip 1} {$strip < 8} {incr strip} {
        set sx [expr {$x + ($strip - 4) * $pitch}]
        via via1 [expr {$sx - 0.13}] [expr {$y - $diff_top + 0.15}] [expr {$sx + 0.13}] [expr {$y + $diff_top - 0.15}]
        if {$strip % 2} {
            via via2 [expr {$sx - 0.14}] [expr {$y + 0.45}] [expr {$sx + 0.14}] [expr {$y + $diff_top - 0.25}]
        } else {
            via via2 [expr {$sx - 0.14}] [expr {$y - $diff_top + 0.25}] [expr {$sx + 0.14}] [expr {$y - 0.45}]
        }
    }
    foreach sign {1 -1} {
        set inner [expr {$y + $sign * ($diff_top + 0.16)}]
        set outer [expr {$y + $sign * ($diff_top + 0.7)}]
        rect m1 [expr {$x - 2.995}] [expr {min($inner, $outer)}] [expr {$x + 2.995}] [expr {max($inner, $outer)}]
        set inner [expr {$y + $sign * ($diff_top + 0.25)}]
        set outer [expr {$y + $sign * ($diff_top + 0.61)}]
        via via1 [expr {$x - 2.9}] [expr {min($inner, $outer)}] [expr {$x + 2.9}] [expr {max($inner, $outer)}]
    }
}

# A ring side ties the p+ ring and the outer source strips on metal1, and
# goes up to the source band.
proc ring_side {x y} {
    global column_half column_m2 diff_top
    rect m1 [expr {$x - $column_half}] [expr {$y - $diff_top}] [expr {$x + $column_half}] [expr {$y + $diff_top}]
    rect mcon [expr {$x - 0.085}] [expr {$y - $diff_top + 0.05}] [expr {$x + 0.085}] [expr {$y + $diff_top - 0.05}]
    set half [expr {$column_m2 - 0.05}]
    via via1 [expr {$x - $half}] [expr {$y - $diff_top + 0.15}] [expr {$x + $half}] [expr {$y + $diff_top - 0.15}]
    via via2 [expr {$x - $half + 0.05}] [expr {$y - $diff_top + 0.25}] [expr {$x + $half - 0.05}] [expr {$y - 0.45}]
}

# metal3 and metal4 joined by via3 over the whole band
proc band {x0 y0 x1 y1} {
    rect m4 $x0 $y0 $x1 $y1
    via via3 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

proc via4 {x0 y0 x1 y1} {
    global via4_margin
    rect m5 [expr {$x0 - $via4_margin}] [expr {$y0 - $via4_margin}] [expr {$x1 + $via4_margin}] [expr {$y1 + $via4_margin}]
    rect via4 $x0 $y0 $x1 $y1
}

units microns
drc off
load $cell -silent

# UNITS

for {set index 0} {$index < $count} {incr index} {
    set row [expr {$rows - 1 - $index / $columns}]
    set column [expr {$index % $columns}]
    set x [unit_x $column]
    unit $x [unit_y $row]
    lappend sides($row) [format %.3f [expr {$x - $unit_x / 2}]] [format %.3f [expr {$x + $unit_x / 2}]]
}

foreach row [array names sides] {
    foreach x [lsort -real -unique $sides($row)] {
        ring_side $x [unit_y $row]
    }
}

# GATE LINES

# One line runs along each end of each row, and the line between the rows
# serves both. The spine, between the two middle units of each row, feeds
# them all and leaves at the top edge.
set left [expr {[unit_x 0] - 2.995}]
set right [expr {[unit_x [expr {$columns - 1}]] + 2.995}]
for {set row 0} {$row <= $rows} {incr row} {
    set y [expr {[unit_y $row] - $diff_top - 0.05}]
    rect m2 $left [expr {$y - $gate_line}] $right $y
}
set spine_x [expr {([unit_x [expr {$spine_column - 1}]] + [unit_x $spine_column]) / 2}]
set bottom_line [expr {[unit_y 0] - $diff_top - 0.05 - $gate_line}]
rect m2 [expr {$spine_x - $column_m2}] $bottom_line [expr {$spine_x + $column_m2}] $height

# BANDS

# Each row has its drain band over the upper half of its units and its
# source band over the lower half. The outer bands run on over the
# collector ring to the cell edge.
set band_left [expr {[unit_x 0] - $unit_x / 2 - $column_half}]
set band_right [expr {[unit_x [expr {$columns - 1}]] + $unit_x / 2 + $column_half}]
for {set row 0} {$row < $rows} {incr row} {
    set y [unit_y $row]
    set top [expr {$row == $rows - 1 ? $height - 0.3 : $y + $unit_y / 2 - $band_gap}]
    set bottom [expr {$row == 0 ? 0.3 : $y - $unit_y / 2 + $band_gap}]
    band $band_left [expr {$y + $band_gap}] $band_right $top
    band $band_left $bottom $band_right [expr {$y - $band_gap}]
}

# COLLECTOR RING

# n+ in an n-well around the array, tied to the drain on the top side
# through stacks either side of the gate spine
set well [expr {$collector_tap + 2 * $well_margin}]
set inner [expr {$well_margin + $collector_tap}]
foreach {x0 y0 x1 y1} [list 0 0 $width $well 0 [expr {$height - $well}] $width $height \
        0 0 $well $height [expr {$width - $well}] 0 $width $height] {
    rect nwell $x0 $y0 $x1 $y1
    foreach layer {mvnsd li m1} {
        rect $layer [expr {$x0 + $well_margin}] [expr {$y0 + $well_margin}] [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}]
    }
}

# The side contacts stop short of the top and bottom ones, whose arrays
# would otherwise land too close at the corners.
set near [expr {$well_margin + 0.215}]
set far [expr {$inner - 0.215}]
set end [expr {$inner + 0.4}]
foreach {x0 y0 x1 y1} [list $near $near [expr {$width - $near}] $far \
        $near [expr {$height - $far}] [expr {$width - $near}] [expr {$height - $near}] \
        $near $end $far [expr {$height - $end}] [expr {$width - $far}] $end [expr {$width - $near}] [expr {$height - $end}]] {
    rect mvnsc $x0 $y0 $x1 $y1
    rect mcon $x0 $y0 $x1 $y1
}
set y0 [expr {$height - $inner + 0.15}]
set y1 [expr {$height - $well_margin - 0.15}]
foreach {x0 x1} [list $inner [expr {$spine_x - $column_m2 - 0.5}] [expr {$spine_x + $column_m2 + 0.5}] [expr {$width - $inner}]] {
    via via1 $x0 $y0 $x1 $y1
    via via2 $x0 $y0 $x1 $y1
}

# METAL5

# The drain plate lies over the top row's drain band and the source plate
# under the bottom row's source band. Between them, fingers of both reach
# the other row's band, two to a unit pitch.
set top_row [unit_y [expr {$rows - 1}]]
set drain_plate [expr {$top_row + $plate_edge}]
via4 $band_left [expr {$drain_plate + $via4_margin}] $band_right [expr {$height - 0.3 - $via4_margin}]
rect m5 0 $drain_plate $width $height
set source_plate [expr {[unit_y 0] - $plate_edge}]
via4 $band_left [expr {0.3 + $via4_margin}] $band_right [expr {$source_plate - $via4_margin}]
rect m5 0 0 $width $source_plate

set drain_band [list [expr {[unit_y 0] + $band_gap}] [expr {[unit_y 0] + $unit_y / 2 - $band_gap}]]
set source_band [list [expr {$top_row - $unit_y / 2 + $band_gap}] [expr {$top_row - $band_gap}]]
for {set column 0} {$rows == 2 && $column < $columns} {incr column} {
    set x [expr {[unit_x $column] - $unit_x / 2 + 0.8}]
    set y [expr {$source_plate + 1.6}]
    rect m5 $x $y [expr {$x + $finger_w5}] $drain_plate
    lassign $drain_band y0 y1
    via4 [expr {$x + $via4_margin}] [expr {max($y0, $y) + $via4_margin}] [expr {$x + $finger_w5 - $via4_margin}] [expr {$y1 - 0.05}]

    set x [expr {$x + $finger_w5 + 1.6}]
    set y [expr {$drain_plate - 1.6}]
    rect m5 $x $source_plate [expr {$x + $finger_w5}] $y
    lassign $source_band y0 y1
    via4 [expr {$x + $via4_margin}] [expr {$y0 + 0.05}] [expr {$x + $finger_w5 - $via4_margin}] [expr {min($y1, $y) - $via4_margin}]
}

# PORTS

# The plates are labelled at the middle of their edges, where the
# extraction takes the pin to be.
pin $drain_pin m5 [expr {$spine_x - 0.8}] [expr {$height - 1.6}] [expr {$spine_x + 0.8}] $height
pin $source_pin m5 [expr {$spine_x - 0.8}] 0 [expr {$spine_x + 0.8}] 1.6
pin $gate_pin m2 [expr {$spine_x - $column_m2}] [expr {$height - 0.6}] [expr {$spine_x + $column_m2}] $height

file mkdir build/layout
cd build/layout
save $cell
gds write $cell
quit -noprompt
