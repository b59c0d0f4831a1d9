set cell tm_pad
set width 21.5
set height 33.0
set tm_pad {20.0 22.0 21.5 25.0}        ;# metal4
set gtm_pad {20.0 16.0 21.5 18.0}       ;# metal3
set tmi_pad {0.4 31.0 2.4 33.0}         ;# metal5, as are the two below
set vdd18_pad {4.0 31.0 6.0 33.0}
set vss_top 8.3                  ;# the macro's VSS plate covers y 0 to 8.3
set ring 0.29                    ;# tap ring width, as the generators draw it
set tap_gap 0.76                 ;# n tap to p tap (diff/tap.20)

# A generator ring lies 0.8 um past the diffusion on the side without a
# gate contact, and 1.11 (NMOS) or 1.16 (PMOS) on the side with one.
set pmos_ring {0.6 0.6 7.25 14.66}
set pmos_well {1.32 1.32 6.53 13.94}     ;# 0.43 inside the p ring
set mp2_x 2.86
set mp2_y 7.81
set mp1_x [expr {$mp2_x + 2.13}]         ;# tap rings share a side
set mp1_y 3.45

set pitch 2.2                    ;# hvntm 0.7 um apart (hvntm.2), ring sides merged
set mn1_x 8.17                   ;# MN1 ring shares the PMOS p ring's right side
set mn2_x [expr {$mn1_x + $pitch}]
set md2_x [expr {$mn1_x + 2 * $pitch}]
set md1_x [expr {$mn1_x + 3 * $pitch}]
set mn1_y 3.4                    ;# every ring bottom at 0.6
set row_y 3.71
set md1_y 2.71

set msc_x 3.19
set msc_y 23.5                   ;# its n-well 2.07 um above the PMOS well (nwell.8)
set res_x 8.375
set res_y 22.1
set mim 10.0
set mim_x 11.5
set mim_y 25.0

set gtm_bus {2.2 15.5 20.0 16.3}         ;# metal3 along the foot of the MSC block
set link_y 16.9                  ;# TM metal1 from the MSC n ring to the RS foot
set tm_x 6.1                     ;# TM stack between the MSC block and RS
set rcn_x 12.5                   ;# RCN metal2 from the CC stack down to the row
set rcn_y 7.3
set vdd18_x 4.5
set vdd18_y 9.6
set vdd18_drop [expr {($md2_x + $md1_x) / 2}]

# HELPERS

source [file join [file dirname [info script]] draw.tcl]

proc pin {name layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name FreeSans 0.5 0 0 0 center $layer
    port make
}

# Tap ring of the given outer box, with contacts and metal1 all round. The
# side contacts stop short of the top and bottom ones.
proc tap_ring {tap contact x0 y0 x1 y1} {
    global ring
    set inner_x0 [expr {$x0 + $ring}]
    set inner_y0 [expr {$y0 + $ring}]
    set inner_x1 [expr {$x1 - $ring}]
    set inner_y1 [expr {$y1 - $ring}]
    foreach side [list [list $x0 $y0 $x1 $inner_y0] [list $x0 $inner_y1 $x1 $y1] \
            [list $x0 $y0 $inner_x0 $y1] [list $inner_x1 $y0 $x1 $y1]] {
        foreach layer [list $tap li m1] {
            rect $layer {*}$side
        }
    }
    set near 0.06
    set far [expr {$ring - 0.06}]
    set end [expr {$ring + 0.25}]
    foreach box [list \
            [list [expr {$x0 + 0.12}] [expr {$y0 + $near}] [expr {$x1 - 0.12}] [expr {$y0 + $far}]] \
            [list [expr {$x0 + 0.12}] [expr {$y1 - $far}] [expr {$x1 - 0.12}] [expr {$y1 - $near}]] \
            [list [expr {$x0 + $near}] [expr {$y0 + $end}] [expr {$x0 + $far}] [expr {$y1 - $end}]] \
            [list [expr {$x1 - $far}] [expr {$y0 + $end}] [expr {$x1 - $near}] [expr {$y1 - $end}]]] {
        rect $contact {*}$box
        rect mcon {*}$box
    }
}

# via1 column along a source or drain strip
proc column {x bottom top} {
    via via1 [expr {$x - 0.13}] [expr {$bottom + 0.15}] [expr {$x + 0.13}] [expr {$top - 0.15}]
}

# Gate contact beyond the diffusion edge (side 1 above, -1 below), carried
# out on metal1 to a via1 inside the ring.
proc gate_via {x edge side} {
    set y0 [expr {$edge + $side * 0.16}]
    set y1 [expr {$edge + $side * 0.76}]
    rect m1 [expr {$x - 0.23}] [expr {min($y0, $y1)}] [expr {$x + 0.23}] [expr {max($y0, $y1)}]
    set y [expr {$edge + $side * 0.58}]
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    return $y
}

# source strip joined over a ring side to the next device's strip, the
# ring contacted beneath
proc spine {x0 x1 bottom top {contact 1}} {
    rect m1 [expr {$x0 - 0.115}] $bottom [expr {$x1 + 0.115}] $top
    if {$contact} {
        set x [expr {($x0 + $x1) / 2}]
        rect mcon [expr {$x - 0.085}] [expr {$bottom + 0.1}] [expr {$x + 0.085}] [expr {$top - 0.1}]
    }
}

proc square {type x y half} {
    via $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal4 to metal5 stack inside a pad, inset by the given margin
proc pad_stack {pad margin} {
    lassign $pad x0 y0 x1 y1
    via4 [expr {$x0 + $margin}] [expr {$y0 + $margin}] [expr {$x1 - $margin}] [expr {$y1 - $margin}]
}

proc via4 {x0 y0 x1 y1} {
    rect m4 [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
    rect m5 [expr {$x0 - 0.35}] [expr {$y0 - 0.35}] [expr {$x1 + 0.35}] [expr {$y1 + 0.35}]
    rect via4 $x0 $y0 $x1 $y1
}

proc strip {x side} {
    expr {$x + $side * 0.395}
}

units microns
drc off
load $cell -silent

# PMOS GROUP

# MP2 and MP1 share a tap ring side in one n-well on TM, with a p+ ring to
# VSS round the well.
device pfet_g5v0d10v5 "w 10 l 0.5 nf 1 topc 0" mvpdiff $mp2_x $mp2_y
device pfet_g5v0d10v5 "w 2 l 0.5 nf 1 botc 0" mvpdiff $mp1_x $mp1_y
rect nwell {*}$pmos_well
tap_ring mvpsd mvpsc {*}$pmos_ring

set mp2_bottom [expr {$mp2_y - 5}]
set mp2_top [expr {$mp2_y + 5}]
set mp1_bottom [expr {$mp1_y - 1}]
set mp1_top [expr {$mp1_y + 1}]

# TM spine: MP2 source, the shared ring side and the MP1 source
set x [expr {$mp2_x + 1.065}]
rect m1 [expr {[strip $mp2_x 1] - 0.115}] $mp2_bottom [expr {$x + 0.145}] $mp2_top
rect mcon [expr {$x - 0.085}] [expr {$mp2_bottom + 0.1}] [expr {$x + 0.085}] [expr {$mp2_top - 0.1}]
rect m1 $x $mp1_bottom [expr {[strip $mp1_x -1] + 0.115}] $mp1_top

# GTM from the MP2 drain, X from the MP1 drain
column [strip $mp2_x -1] $mp2_bottom $mp2_top
column [strip $mp1_x 1] $mp1_bottom $mp1_top

# NMOS ROW

# MN1 and MN2 share a VSS spine, MN2 and MD2 a GTM bridge over their ring
# side (no contact there), MD2 and MD1 another VSS spine.
device nfet_g5v0d10v5 "w 4 l 0.5 nf 1 botc 0" mvndiff $mn1_x $mn1_y
device nfet_g5v0d10v5 "w 4 l 0.5 nf 1 topc 0" mvndiff $mn2_x $row_y
device nfet_g5v0d10v5 "w 4 l 0.5 nf 1 topc 0" mvndiff $md2_x $row_y
device nfet_g5v0d10v5 "w 2 l 0.5 nf 1 topc 0" mvndiff $md1_x $md1_y

set mn1_bottom [expr {$mn1_y - 2}]
set mn1_top [expr {$mn1_y + 2}]
set row_bottom [expr {$row_y - 2}]
set row_top [expr {$row_y + 2}]
set md1_bottom [expr {$md1_y - 1}]
set md1_top [expr {$md1_y + 1}]
spine [strip $mn1_x 1] [strip $mn2_x -1] $row_bottom $mn1_top
spine [strip $mn2_x 1] [strip $md2_x -1] $row_bottom $row_top 0
spine [strip $md2_x 1] [strip $md1_x -1] $md1_bottom $md1_top

column [strip $mn1_x -1] $mn1_bottom $mn1_top
column [strip $md1_x 1] $md1_bottom $md1_top

# MSC

# MSC sits in its own p+ ring inside an n-well ring on TM. The drain strip
# (left) is TMI, the source strip joins the ring's right side.
device nfet_g5v0d10v5 "w 10 l 0.5 nf 1 topc 0 viagr 100" mvndiff $msc_x $msc_y
set msc_bottom [expr {$msc_y - 5}]
set msc_top [expr {$msc_y + 5}]
rect m1 [expr {[strip $msc_x 1] - 0.115}] $msc_bottom [expr {$msc_x + 1.15}] $msc_top
column [strip $msc_x -1] $msc_bottom $msc_top

set p_ring [list [expr {$msc_x - 1.21}] [expr {$msc_y - 6.11}] [expr {$msc_x + 1.21}] [expr {$msc_y + 5.8}]]
lassign $p_ring px0 py0 px1 py1
set n0 [expr {$tap_gap + $ring}]
tap_ring mvnsd mvnsc [expr {$px0 - $n0}] [expr {$py0 - $n0}] [expr {$px1 + $n0}] [expr {$py1 + $n0}]
set outer [expr {$n0 + 0.33}]
set inner 0.43
foreach {x0 y0 x1 y1} [list \
        [expr {$px0 - $outer}] [expr {$py0 - $outer}] [expr {$px1 + $outer}] [expr {$py0 - $inner}] \
        [expr {$px0 - $outer}] [expr {$py1 + $inner}] [expr {$px1 + $outer}] [expr {$py1 + $outer}] \
        [expr {$px0 - $outer}] [expr {$py0 - $outer}] [expr {$px0 - $inner}] [expr {$py1 + $outer}] \
        [expr {$px1 + $inner}] [expr {$py0 - $outer}] [expr {$px1 + $outer}] [expr {$py1 + $outer}]] {
    rect nwell $x0 $y0 $x1 $y1
}
set n_bottom [expr {$py0 - $n0 + $ring / 2}]   ;# middle of the n ring's bottom side

# RS

device res_high_po_2p85 "w 2.85 l 8 viagb 100" ppres $res_x $res_y
set head [expr {$res_y + 5.0}]   ;# middle of the TMI end pad

# guard ring to the PMOS p ring's top right corner
rect m1 [expr {[lindex $pmos_ring 2] - $ring}] [expr {[lindex $pmos_ring 3] - $ring}] \
    [lindex $pmos_ring 2] [expr {$res_y - 6.5}]

# CC

# The bottom plate (metal3) is TM, and the generator's strip on the right
# lifts it to metal4 for the TM pad. The top plate (RCN) leaves through a
# metal4 tab to a stack above the plate, 1.34 um or more from it (capm.11).
device cap_mim_m3_1 "w $mim l $mim" mimcap $mim_x $mim_y
set cap_top [expr {$mim_y + $mim / 2}]
set stack_y [expr {$cap_top + 2.0}]
rect m4 [expr {$rcn_x - 0.5}] [expr {$cap_top - 0.5}] [expr {$rcn_x + 0.5}] [expr {$stack_y + 0.5}]
square via3 $rcn_x $stack_y 0.35
square via2 $rcn_x $stack_y 0.35

# TM

# metal1 from the MSC n ring to the RS foot, stacked up to a metal3 tab
# into the bottom plate
rect m1 [expr {$px1 + $tap_gap}] [expr {$link_y - 0.3}] [expr {$res_x - 1.0}] [expr {$link_y + 0.3}]
foreach type {via1 via2} {
    via $type [expr {$tm_x - 0.25}] [expr {$link_y - 0.2}] [expr {$tm_x + 0.25}] [expr {$link_y + 0.2}]
}
rect m3 [expr {$tm_x - 0.3}] [expr {$link_y - 0.25}] [expr {$tm_x + 0.5}] [expr {$mim_y - $mim / 2}]

# MSC n ring down to the PMOS spine
set x [expr {$mp2_x + 0.64}]
square via1 $x $n_bottom 0.13
square via1 $x [expr {$mp2_top - 0.3}] 0.13
rect m2 [expr {$x - 0.18}] [expr {$mp2_top - 0.48}] [expr {$x + 0.18}] [expr {$n_bottom + 0.18}]

# TM pad from the generator strip
lassign $tm_pad x0 y0 x1 y1
rect m4 [expr {$mim_x + 6.1}] $y0 $x1 $y1

# VSS

# MSC p ring down to the PMOS p ring
set x [expr {$px1 - 0.145}]
set y0 [expr {[lindex $pmos_ring 3] - $ring / 2}]
set y1 [expr {$py0 + 0.5}]
square via1 $x $y0 0.13
square via1 $x $y1 0.13
rect m2 [expr {$x - 0.18}] [expr {$y0 - 0.18}] [expr {$x + 0.18}] [expr {$y1 + 0.18}]

# MD1 ring to the stack under the VSS plate
set x [expr {$md1_x + 1.065}]
rect mcon [expr {$x - 0.085}] 1.0 [expr {$x + 0.085}] 4.4
rect m1 [expr {$md1_x + 0.92}] 0.9 20.6 4.5
foreach type {via1 via2 via3} {
    via $type 16.2 1.2 20.3 4.2
}
via4 16.6 1.4 19.9 4.0
rect m5 0 0 $width $vss_top

# GTM

rect m3 {*}$gtm_bus
rect m3 {*}$gtm_pad

# MP2 drain up past the bus to the MSC gate
set msc_gate [gate_via $msc_x $msc_bottom -1]
set x [strip $mp2_x -1]
rect m2 [expr {$x - 0.18}] $mp2_bottom [expr {$x + 0.18}] [expr {$msc_gate + 0.18}]
rect m2 [expr {$x - 0.18}] [expr {$msc_gate - 0.18}] [expr {$msc_x + 0.18}] [expr {$msc_gate + 0.18}]
set bus_y [expr {([lindex $gtm_bus 1] + [lindex $gtm_bus 3]) / 2}]
square via2 $x $bus_y 0.14

# MN2 and MD2 drains up to the bus on metal3
set x [expr {$mn2_x + $pitch / 2}]
via via1 [expr {$x - 0.13}] [expr {$row_top - 1.2}] [expr {$x + 0.13}] [expr {$row_top - 0.2}]
via via2 [expr {$x - 0.14}] [expr {$row_top - 1.2}] [expr {$x + 0.14}] [expr {$row_top - 0.2}]
rect m3 [expr {$x - 0.25}] [expr {$row_top - 1.25}] [expr {$x + 0.25}] [lindex $gtm_bus 1]

# X

set mp2_gate [gate_via $mp2_x $mp2_bottom -1]
set mn2_gate [gate_via $mn2_x $row_bottom -1]
set x [strip $mp1_x 1]
set x1 [strip $mn1_x -1]
rect m2 [expr {$mp2_x - 0.18}] [expr {$mp2_gate - 0.18}] [expr {$x1 + 0.18}] [expr {$mp2_gate + 0.18}]
rect m2 [expr {$x - 0.18}] [expr {$mp2_gate - 0.18}] [expr {$x + 0.18}] [expr {$mp1_bottom + 0.2}]
rect m2 [expr {$x1 - 0.18}] [expr {$mn2_gate - 0.18}] [expr {$x1 + 0.18}] [expr {$mn1_bottom + 0.2}]
rect m2 [expr {$x1 - 0.18}] [expr {$mn2_gate - 0.18}] [expr {$mn2_x + 0.18}] [expr {$mn2_gate + 0.18}]

# RCN

set mp1_gate [gate_via $mp1_x $mp1_top 1]
set mn1_gate [gate_via $mn1_x $mn1_top 1]
set x [strip $md1_x 1]
rect m2 [expr {$mp1_x - 0.18}] [expr {$rcn_y - 0.2}] [expr {$x + 0.18}] [expr {$rcn_y + 0.2}]
rect m2 [expr {$mp1_x - 0.18}] [expr {$mp1_gate - 0.18}] [expr {$mp1_x + 0.18}] $rcn_y
rect m2 [expr {$mn1_x - 0.18}] [expr {$mn1_gate - 0.18}] [expr {$mn1_x + 0.18}] $rcn_y
rect m2 [expr {$x - 0.18}] [expr {$md1_top - 0.2}] [expr {$x + 0.18}] $rcn_y
rect m2 [expr {$rcn_x - 0.2}] $rcn_y [expr {$rcn_x + 0.2}] $stack_y

# VDD18

set md2_gate [gate_via $md2_x $row_bottom -1]
gate_via $md1_x $md1_bottom -1
rect m2 [expr {$md2_x - 0.18}] [expr {$md2_gate - 0.18}] [expr {$md1_x + 0.18}] [expr {$md2_gate + 0.18}]
square via2 $vdd18_drop $md2_gate 0.2
square via3 $vdd18_drop $md2_gate 0.2
rect m4 [expr {$vdd18_drop - 0.4}] [expr {$md2_gate - 0.4}] [expr {$vdd18_drop + 0.4}] [expr {$vdd18_y + 0.4}]
rect m4 [expr {$vdd18_x - 0.4}] [expr {$vdd18_y - 0.4}] [expr {$vdd18_drop + 0.4}] [expr {$vdd18_y + 0.4}]
rect m4 [expr {$vdd18_x - 0.4}] [expr {$vdd18_y - 0.4}] [expr {$vdd18_x + 0.4}] [expr {[lindex $vdd18_pad 1] + 1.0}]
rect m5 {*}$vdd18_pad
pad_stack $vdd18_pad 0.4

# TMI

# MSC drain up to the pad stack, and over to the RS head
set x [strip $msc_x -1]
lassign $tmi_pad x0 y0 x1 y1
set y [expr {$y1 - 0.35}]
rect m2 [expr {$x - 0.18}] [expr {$msc_top - 0.2}] [expr {$x + 0.18}] $y
rect m2 [expr {$x0 + 0.35}] [expr {$y0 + 0.35}] [expr {$x + 0.18}] $y
foreach type {via2 via3} {
    via $type [expr {$x0 + 0.4}] [expr {$y0 + 0.4}] [expr {$x1 - 0.4}] [expr {$y1 - 0.4}]
}
rect m5 {*}$tmi_pad
pad_stack $tmi_pad 0.4
via via1 [expr {$res_x - 1.2}] [expr {$head - 0.4}] [expr {$res_x - 0.6}] [expr {$head + 0.4}]
rect m2 [expr {$x - 0.18}] [expr {$head - 0.2}] [expr {$res_x - 0.6}] [expr {$head + 0.2}]

# PORTS

# Ports go in the schematic's order. X and RCN get plain labels for probes.
pin TM m4 {*}$tm_pad
pin TMI m5 {*}$tmi_pad
pin GTM m3 {*}$gtm_pad
pin VSS m5 0 0 $width $vss_top
pin VDD18 m5 {*}$vdd18_pad
foreach {name x y} [list X [strip $mp1_x 1] $mp1_y RCN $rcn_x [expr {$rcn_y + 2.0}]] {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name FreeSans 0.5 0 0 0 center m2
}

file mkdir build/layout
cd build/layout
save $cell
gds write $cell
quit -noprompt
