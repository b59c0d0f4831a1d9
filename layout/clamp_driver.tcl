set cell clamp_driver
set width 56.0
set height 43.0
set rail 6.0                     ;# both rails carry the clamp gate charge
set nmos_bottom 6.6
set pmos_top [expr {$height - $rail - 0.6}]
set finger_gap 0.29              ;# generator strip pitch is L plus this
set poly_contact(n) 0.275        ;# generator gate contact centre past the diffusion
set poly_contact(p) 0.32

set mn2_w 7.5                    ;# W 30 in four fingers
set mp2_w 4.0
set mp3_w 15.0                   ;# W 300 in twenty fingers
set mnd_w 10.0                   ;# W 20 in two fingers
set mn3_l 5.0                    ;# long channel sets the GATE release time
set mgn_w 1.0
set chain_l 20.0                 ;# slow GSB pull-up
set chain_pitch 1.6              ;# generator tile pitch at W 0.42
set mim 18.0

set drv1_x 6.3
set mp3_x 20.5
set mnd_x 13.5
set mn3_x 20.0
set mgn_x 49.5
set chain_x 43.0                 ;# XCG sits over the chain
set set_x 2.3
set dis_x 10.1
set gate_x0 12.5                 ;# GATE stub is 4 um wide for the gate charge
set gate_x1 16.5
set gsb_x 49.0

# HELPERS

source [file join [file dirname [info script]] draw.tcl]

proc strip {x l nf k} {
    global finger_gap
    return [expr {$x + ($k - $nf / 2.0) * ($l + $finger_gap)}]
}

proc column {x bottom top} {
    via via1 [expr {$x - 0.13}] [expr {$bottom + 0.1}] [expr {$x + 0.13}] [expr {$top - 0.1}]
}

units microns
drc off
load $cell -silent

# RAILS

rect m1 0 0 $width $rail
rect m1 0 [expr {$height - $rail}] $width $height

# DRV1

set top [expr {$nmos_bottom + $mn2_w}]
device nfet_g5v0d10v5 "w $mn2_w l 0.5 nf 4 botc 0 viagb 100" mvndiff $drv1_x [expr {$nmos_bottom + $mn2_w / 2}]
foreach k {0 2 4} {
    set x [strip $drv1_x 0.5 4 $k]
    rect m1 [expr {$x - 0.2}] [expr {$rail - 0.5}] [expr {$x + 0.2}] [expr {$top - 0.06}]
}
foreach k {1 3} { column [strip $drv1_x 0.5 4 $k] $nmos_bottom $top }
rect m2 [expr {[strip $drv1_x 0.5 4 1] - 0.2}] $nmos_bottom [expr {[strip $drv1_x 0.5 4 3] + 0.2}] $top
rect m1 [expr {$set_x - 0.3}] [expr {$top + $poly_contact(n) - 0.115}] [expr {[strip $drv1_x 0.5 4 3] + 0.625}] [expr {$top + 0.7}]
via via1 [expr {$set_x - 0.25}] [expr {$top + 0.2}] [expr {$set_x + 0.25}] [expr {$top + 0.65}]
rect m2 [expr {$set_x - 0.3}] [expr {$top + 0.15}] [expr {$set_x + 0.3}] $height

set bottom [expr {$pmos_top - $mp2_w}]
device pfet_g5v0d10v5 "w $mp2_w l 0.5 nf 1 topc 0 viagt 100" mvpdiff $drv1_x [expr {$pmos_top - $mp2_w / 2}]
set x [strip $drv1_x 0.5 1 0]
rect m1 [expr {$x - 0.2}] [expr {$bottom + 0.06}] [expr {$x + 0.2}] [expr {$height - $rail}]
column [strip $drv1_x 0.5 1 1] $bottom $pmos_top
rect m1 [expr {$set_x - 0.3}] [expr {$bottom - 0.7}] [expr {$drv1_x + 0.23}] [expr {$bottom - $poly_contact(p) + 0.115}]
via via1 [expr {$set_x - 0.25}] [expr {$bottom - 0.65}] [expr {$set_x + 0.25}] [expr {$bottom - 0.2}]

# GB to the MP3 and MN3 gates
set gb_x [strip $drv1_x 0.5 1 1]
set gb_bottom [expr {$pmos_top - $mp3_w - $poly_contact(p) - 0.5}]
set gb_top [expr {$pmos_top - $mp3_w - $poly_contact(p) + 0.115}]
rect m2 [expr {$gb_x - 0.2}] [expr {$nmos_bottom + $mn2_w - 0.1}] [expr {$gb_x + 0.2}] $pmos_top
via via1 [expr {$gb_x - 0.2}] [expr {$gb_bottom + 0.05}] [expr {$gb_x + 0.2}] [expr {$gb_top - 0.05}]
rect m1 [expr {$gb_x - 0.2}] $gb_bottom [strip $mp3_x 0.5 20 20] $gb_top

# DRV2

set bottom [expr {$pmos_top - $mp3_w}]
device pfet_g5v0d10v5 "w $mp3_w l 0.5 nf 20 topc 0 viagt 100" mvpdiff $mp3_x [expr {$pmos_top - $mp3_w / 2}]
for {set k 0} {$k <= 20} {incr k 2} {
    set x [strip $mp3_x 0.5 20 $k]
    rect m1 [expr {$x - 0.2}] [expr {$bottom + 0.06}] [expr {$x + 0.2}] [expr {$height - $rail}]
}
for {set k 1} {$k < 20} {incr k 2} { column [strip $mp3_x 0.5 20 $k] $bottom $pmos_top }
rect m2 [expr {[strip $mp3_x 0.5 20 1] - 0.2}] $bottom [expr {[strip $mp3_x 0.5 20 19] + 0.2}] $pmos_top
rect m2 $gate_x0 $nmos_bottom $gate_x1 $height

set y [expr {$nmos_bottom + 0.21}]
device nfet_g5v0d10v5 "w 0.42 l $mn3_l nf 1 botc 0 viagb 100" mvndiff $mn3_x $y
set x [strip $mn3_x $mn3_l 1 1]
rect m1 [expr {$x - 0.2}] [expr {$rail - 0.5}] [expr {$x + 0.2}] [expr {$nmos_bottom + 0.36}]
set x [strip $mn3_x $mn3_l 1 0]
via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
rect m2 $gate_x1 [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
rect m1 [expr {$mn3_x - 0.3}] [expr {$nmos_bottom + 0.42 + $poly_contact(n) - 0.115}] [expr {$mn3_x + 0.3}] $gb_top

# DISCHARGE

set top [expr {$nmos_bottom + $mnd_w}]
device nfet_g5v0d10v5 "w $mnd_w l 0.5 nf 2 botc 0 viagb 100" mvndiff $mnd_x [expr {$nmos_bottom + $mnd_w / 2}]
foreach k {0 2} {
    set x [strip $mnd_x 0.5 2 $k]
    rect m1 [expr {$x - 0.2}] [expr {$rail - 0.5}] [expr {$x + 0.2}] [expr {$top - 0.06}]
}
column [strip $mnd_x 0.5 2 1] $nmos_bottom $top
rect m1 [expr {$dis_x - 0.3}] [expr {$top + $poly_contact(n) - 0.115}] [expr {[strip $mnd_x 0.5 2 1] + 0.625}] [expr {$top + 0.7}]
via via1 [expr {$dis_x - 0.25}] [expr {$top + 0.2}] [expr {$dis_x + 0.25}] [expr {$top + 0.65}]
rect m2 [expr {$dis_x - 0.3}] [expr {$top + 0.15}] [expr {$dis_x + 0.3}] $height

# GATE SENSE

set top [expr {$nmos_bottom + $mgn_w}]
device nfet_g5v0d10v5 "w $mgn_w l 0.5 nf 1 botc 0 viagb 100" mvndiff $mgn_x [expr {$nmos_bottom + $mgn_w / 2}]
set x [strip $mgn_x 0.5 1 1]
rect m1 [expr {$x - 0.2}] [expr {$rail - 0.5}] [expr {$x + 0.2}] [expr {$top - 0.06}]
column [strip $mgn_x 0.5 1 0] $nmos_bottom $top
set sense_y [expr {$top + 1.6}]
rect m1 [expr {$mgn_x - 2.5}] [expr {$top + $poly_contact(n) - 0.115}] [expr {$mgn_x + 0.23}] [expr {$top + $poly_contact(n) + 0.115}]
rect m1 [expr {$mgn_x - 2.5}] [expr {$top + $poly_contact(n) - 0.115}] [expr {$mgn_x - 1.9}] [expr {$sense_y + 0.3}]
via via1 [expr {$mgn_x - 2.45}] [expr {$sense_y - 0.25}] [expr {$mgn_x - 1.95}] [expr {$sense_y + 0.25}]
rect m2 $gate_x1 [expr {$sense_y - 0.3}] [expr {$mgn_x - 1.9}] [expr {$sense_y + 0.3}]
rect m2 [expr {$gsb_x - 0.3}] $nmos_bottom [expr {$gsb_x + 0.3}] $height

# The chain tiles count down from the VDD5 end, and the last one ends on GSB.
set chain_y [expr {$pmos_top + 1.13 - 4.095}]
device pfet_g5v0d10v5 "w 0.42 l $chain_l nf 1 m 4 viagt 100" mvpdiff $chain_x $chain_y
set left [strip $chain_x $chain_l 1 0]
set right [strip $chain_x $chain_l 1 1]
foreach tile {0 1 2 3} {
    set tile_y($tile) [expr {$chain_y + (1.5 - $tile) * $chain_pitch}]
}
rect m1 [expr {$right - 0.115}] [expr {$tile_y(0) - 0.21}] [expr {$right + 0.48}] [expr {$tile_y(0) + 0.21}]
rect m1 [expr {$right + 0.18}] [expr {$tile_y(0) - 0.21}] [expr {$right + 0.48}] [expr {$height - $rail}]
foreach {x upper lower} [list $left 0 1 $right 1 2 $left 2 3] {
    foreach tile [list $upper $lower] {
        via via1 [expr {$x - 0.13}] [expr {$tile_y($tile) - 0.13}] [expr {$x + 0.13}] [expr {$tile_y($tile) + 0.13}]
    }
    rect m2 [expr {$x - 0.18}] $tile_y($lower) [expr {$x + 0.18}] $tile_y($upper)
}
via via1 [expr {$right - 0.13}] [expr {$tile_y(3) - 0.13}] [expr {$right + 0.13}] [expr {$tile_y(3) + 0.13}]
rect m2 $gsb_x [expr {$tile_y(3) - 0.2}] [expr {$right + 0.18}] [expr {$tile_y(3) + 0.2}]
rect m1 [expr {$chain_x - 0.3}] [expr {$rail - 0.5}] [expr {$chain_x + 0.3}] [expr {$tile_y(0) + 0.53 + 0.115}]

# XCG
set mim_y [expr {$height - $rail + 0.4 - $mim / 2}]
set mim_bottom [expr {$mim_y - $mim / 2}]
device cap_mim_m3_1 "w $mim l $mim" mimcap $chain_x $mim_y
set y [expr {$height - $rail + 0.4}]
rect m3 [expr {$chain_x - 8}] $y [expr {$chain_x + 3.5}] [expr {$height - 1.7}]
via via2 [expr {$chain_x - 7.5}] [expr {$y + 0.6}] [expr {$chain_x + 3}] [expr {$height - 2.3}]
via via1 [expr {$chain_x - 7.5}] [expr {$y + 0.6}] [expr {$chain_x + 3}] [expr {$height - 2.3}]

# The top plate drops to the GSB stub 1.34 um or more below the MIM (capm.11).
set y [expr {$mim_bottom - 2.6}]
rect m4 [expr {$gsb_x - 0.5}] $y [expr {$gsb_x + 0.5}] [expr {$mim_bottom + 0.6}]
via via3 [expr {$gsb_x - 0.3}] [expr {$y + 0.1}] [expr {$gsb_x + 0.3}] [expr {$y + 0.9}]
via via2 [expr {$gsb_x - 0.3}] [expr {$y + 0.1}] [expr {$gsb_x + 0.3}] [expr {$y + 0.9}]

# PORTS

finish [list [list SET $set_x] [list GATE [expr {($gate_x0 + $gate_x1) / 2}] [expr {$gate_x1 - $gate_x0}]] [list GSB $gsb_x] [list DIS $dis_x]]
