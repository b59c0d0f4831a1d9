set cell clamp_driver
set width 81.0
set height 43.0
set rail 6.0                     ;# both rails carry the clamp gate charge
set nmos_bottom 6.6
set pmos_top [expr {$height - $rail - 0.6}]
set finger_gap 0.29              ;# generator strip pitch is L plus this
set poly_contact(n) 0.275        ;# generator gate contact centre past the diffusion
set poly_contact(p) 0.32

set mn2_w 7.5                    ;# W 30 in four fingers
set mn2e_w 10.0                  ;# W 40 in four fingers
set mn2b_w 4.0
set mp2_w 12.0                   ;# MP2 and MP2B in series, one finger each
set mp3_w 15.0                   ;# W 300 in twenty fingers
set mnd_w 10.0                   ;# W 20 in two fingers
set mn3_l 8.0                    ;# long channel sets the GATE release time
set sense_w 1.0                  ;# MGN, MGH, MGK and MGF
set chain_l 20.0                 ;# slow GSB pull-up
set chain_pitch 1.6              ;# generator tile pitch at W 0.42
set mim 18.0
set res_l 43.5                   ;# every 87 um resistor drawn as two segments
set res_pitch 0.83               ;# generator segment pitch at W 0.35
set rg_ring 4.45                 ;# ring metal1 4.36 to 4.59 um off centre at ten segments
set rw_ring 2.75                 ;# 2.70 to 2.93 at six

set drv1_x 6.0
set mn2e_x 11.1                  ;# gbn strips clear the wide GATE stub (m2.3ab)
set mp3_x 20.5
set mnd_x 15.4
set mn3_x 22.3
set mn2b_x 28.9
set mgn_x 44.0                   ;# MGN and MGH share the GSB strip
set mgk_x 52.5                   ;# MGK and MGF share gk
set inverter_x 58.5              ;# MFP well 2 um from the chain's (nwell.8)
set chain_x 43.0                 ;# XCG sits over the chain
set res_x 55.25                  ;# left pads where the 87 um groups had them
set set_x 2.3
set dis_x 10.1
set gate_x0 12.5                 ;# GATE stub is 4 um wide for the gate charge
set gate_x1 16.5
set hon_x 30.0
set sd_x 46.3
set gsb_x 49.0
set hon_left_x 8.4               ;# HON climbs to metal3 right of MP2B
set hon_drop_x 42.6
set gate_riser_x 45.0            ;# GATE up to the MGP1 tile
set gate_drop_x 50.0
set flg_x [expr {$inverter_x - 0.395}]
set gsb_riser_x [expr {$inverter_x + 1.1}]
set hon_track 17.6               ;# metal3, 1.34 um or more below the MIM (capm.11)
set sd_track 15.75               ;# metal3, between the GATE and HON tracks

# HELPERS

source [file join [file dirname [info script]] draw.tcl]
lassign [pad_span] pad_inner pad_outer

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

# MN2 takes GB from its inner strips through vias on their upper half, and
# gbn from its outer strips through vias on their lower half, so that both
# nets stay on metal2.
set top [expr {$nmos_bottom + $mn2_w}]
set split [expr {$nmos_bottom + $mn2_w / 2}]
device nfet_g5v0d10v5 "w $mn2_w l 0.5 nf 4 botc 0 viagb 100" mvndiff $drv1_x [expr {$nmos_bottom + $mn2_w / 2}]
foreach k {0 2 4} { column [strip $drv1_x 0.5 4 $k] $nmos_bottom [expr {$split - 0.2}] }
foreach k {1 3} { column [strip $drv1_x 0.5 4 $k] [expr {$split + 0.2}] $top }
rect m2 [expr {[strip $drv1_x 0.5 4 1] - 0.2}] [expr {$split + 0.2}] [expr {[strip $drv1_x 0.5 4 3] + 0.2}] $top
rect m1 [expr {$set_x - 0.3}] [expr {$top + $poly_contact(n) - 0.115}] [expr {[strip $drv1_x 0.5 4 3] + 0.625}] [expr {$top + 0.7}]
via via1 [expr {$set_x - 0.25}] [expr {$top + 0.2}] [expr {$set_x + 0.25}] [expr {$top + 0.65}]
rect m2 [expr {$set_x - 0.3}] [expr {$top + 0.15}] [expr {$set_x + 0.3}] $height

# MN2E, gbn on the inner strips and SD from the SD track
set top [expr {$nmos_bottom + $mn2e_w}]
device nfet_g5v0d10v5 "w $mn2e_w l 0.5 nf 4 botc 0 viagb 100" mvndiff $mn2e_x [expr {$nmos_bottom + $mn2e_w / 2}]
foreach k {0 2 4} {
    set x [strip $mn2e_x 0.5 4 $k]
    rect m1 [expr {$x - 0.2}] [expr {$rail - 0.5}] [expr {$x + 0.2}] [expr {$top - 0.06}]
}
foreach k {1 3} { column [strip $mn2e_x 0.5 4 $k] $nmos_bottom $top }
rect m2 [expr {[strip $drv1_x 0.5 4 0] - 0.2}] $nmos_bottom [expr {[strip $mn2e_x 0.5 4 3] + 0.18}] [expr {$split - 0.2}]
rect m1 [expr {[strip $mn2e_x 0.5 4 0.5] - 0.23}] [expr {$top + $poly_contact(n) - 0.115}] [expr {[strip $mn2e_x 0.5 4 3.5] + 0.23}] [expr {$top + 0.7}]
via via1 [expr {$mn2e_x - 0.25}] [expr {$top + 0.2}] [expr {$mn2e_x + 0.25}] [expr {$top + 0.65}]
rect m2 [expr {$mn2e_x - 0.3}] [expr {$sd_track - 0.25}] [expr {$mn2e_x + 0.3}] [expr {$top + 0.7}]
via via2 [expr {$mn2e_x - 0.2}] [expr {$sd_track - 0.2}] [expr {$mn2e_x + 0.2}] [expr {$sd_track + 0.2}]
rect m3 [expr {$mn2e_x - 0.25}] [expr {$sd_track - 0.25}] [expr {$sd_x + 0.25}] [expr {$sd_track + 0.25}]
via via2 [expr {$sd_x - 0.2}] [expr {$sd_track - 0.2}] [expr {$sd_x + 0.2}] [expr {$sd_track + 0.2}]

# The two-finger PMOS holds MP2 (gate SET) on the left and MP2B (gate HON)
# on the right. Its strips are VDD5, gbp and GB from left to right.
set bottom [expr {$pmos_top - $mp2_w}]
device pfet_g5v0d10v5 "w $mp2_w l 0.5 nf 2 topc 0 viagt 100" mvpdiff $drv1_x [expr {$pmos_top - $mp2_w / 2}]
set x [strip $drv1_x 0.5 2 0]
rect m1 [expr {$x - 0.2}] [expr {$bottom + 0.06}] [expr {$x + 0.2}] [expr {$height - $rail}]
column [strip $drv1_x 0.5 2 2] $bottom $pmos_top

# SET leaves to the left and HON to the right
set pad_top [expr {$bottom - $poly_contact(p) + 0.115}]
set y [expr {$bottom - 1.5}]
set x [strip $drv1_x 0.5 2 0.5]
rect m1 [expr {$x - 0.23}] [expr {$y - 0.3}] [expr {$x + 0.23}] $pad_top
rect m1 [expr {$set_x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.23}] [expr {$y + 0.3}]
via via1 [expr {$set_x - 0.25}] [expr {$y - 0.25}] [expr {$set_x + 0.25}] [expr {$y + 0.25}]
set x [strip $drv1_x 0.5 2 1.5]
rect m1 [expr {$x - 0.23}] [expr {$y - 0.3}] [expr {$x + 0.23}] $pad_top
rect m1 [expr {$x - 0.23}] [expr {$y - 0.3}] [expr {$hon_left_x + 0.3}] [expr {$y + 0.3}]
via via1 [expr {$hon_left_x - 0.2}] [expr {$y - 0.2}] [expr {$hon_left_x + 0.2}] [expr {$y + 0.2}]
via via2 [expr {$hon_left_x - 0.2}] [expr {$y - 0.2}] [expr {$hon_left_x + 0.2}] [expr {$y + 0.2}]
rect m3 [expr {$hon_left_x - 0.25}] [expr {$hon_track - 0.25}] [expr {$hon_left_x + 0.25}] [expr {$y + 0.25}]

# GB to the MP3 and MN3 gates, MN2B and RG
set gb_x [strip $drv1_x 0.5 2 2]
set gb_bottom [expr {$pmos_top - $mp3_w - $poly_contact(p) - 0.5}]
set gb_top [expr {$pmos_top - $mp3_w - $poly_contact(p) + 0.115}]
set gb_y [expr {($gb_bottom + $gb_top) / 2}]
rect m2 [expr {$gb_x - 0.2}] [expr {$nmos_bottom + $mn2_w - 0.1}] [expr {$gb_x + 0.2}] $pmos_top
via via1 [expr {$gb_x - 0.2}] [expr {$gb_bottom + 0.05}] [expr {$gb_x + 0.2}] [expr {$gb_top - 0.05}]
rect m1 [expr {$gb_x - 0.2}] $gb_bottom [expr {$res_x - $pad_outer + 0.5}] $gb_top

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

# DIS runs above the MN2E gate contact
set y [expr {$top + 1.5}]
rect m1 [expr {[strip $mnd_x 0.5 2 0.5] - 0.23}] [expr {$top + $poly_contact(n) - 0.115}] [expr {[strip $mnd_x 0.5 2 1.5] + 0.23}] [expr {$y + 0.3}]
rect m1 [expr {$dis_x - 0.3}] [expr {$y - 0.3}] [expr {[strip $mnd_x 0.5 2 1.5] + 0.23}] [expr {$y + 0.3}]
via via1 [expr {$dis_x - 0.25}] [expr {$y - 0.25}] [expr {$dis_x + 0.25}] [expr {$y + 0.25}]
rect m2 [expr {$dis_x - 0.3}] [expr {$y - 0.3}] [expr {$dis_x + 0.3}] $height

# MN2B AND HON

set top [expr {$nmos_bottom + $mn2b_w}]
device nfet_g5v0d10v5 "w $mn2b_w l 0.5 nf 1 botc 0 viagb 100" mvndiff $mn2b_x [expr {$nmos_bottom + $mn2b_w / 2}]
set x [strip $mn2b_x 0.5 1 1]
rect m1 [expr {$x - 0.2}] [expr {$rail - 0.5}] [expr {$x + 0.2}] [expr {$top - 0.06}]
set x [strip $mn2b_x 0.5 1 0]
column $x $nmos_bottom $top
rect m2 [expr {$x - 0.2}] $nmos_bottom [expr {$x + 0.2}] $gb_top
via via1 [expr {$x - 0.2}] [expr {$gb_bottom + 0.05}] [expr {$x + 0.2}] [expr {$gb_top - 0.05}]
set y [expr {$top + $poly_contact(n)}]
rect m1 [expr {$mn2b_x - 0.23}] [expr {$y - 0.115}] [expr {$hon_x + 0.25}] [expr {$y + 0.115}]
via via1 [expr {$hon_x - 0.13}] [expr {$y - 0.13}] [expr {$hon_x + 0.13}] [expr {$y + 0.13}]
rect m2 [expr {$hon_x - 0.3}] [expr {$y - 0.18}] [expr {$hon_x + 0.3}] $height

# HON track from MP2B to MGH
via via2 [expr {$hon_x - 0.2}] [expr {$hon_track - 0.2}] [expr {$hon_x + 0.2}] [expr {$hon_track + 0.2}]
rect m3 $hon_left_x [expr {$hon_track - 0.25}] [expr {$hon_drop_x + 0.25}] [expr {$hon_track + 0.25}]

# RG AND RW

# RG pulls GB up from VDD5, and its segment 1 sits level with the GB row
# so that the row runs straight onto its pad. RW below it takes GATE at
# segment 1 and ends on the ring at segment 4. Both chains end at the left.
set feed_x [expr {$res_x - $pad_outer + 0.3}]
set rg_y [expr {$gb_y + 3.5 * $res_pitch}]
set rw_y [expr {$rg_y - $rg_ring - $rw_ring - 1.26}]   ;# rings 0.6 apart
set rg [resistor_group $res_x $rg_y 10 $rg_ring right]
set rw [resistor_group $res_x $rw_y 6 $rw_ring right]

set y [lindex $rg 8]
via via1 [expr {$feed_x - 0.2}] [expr {$y - 0.13}] [expr {$feed_x + 0.2}] [expr {$y + 0.13}]
rect m2 [expr {$feed_x - 0.25}] [expr {$y - 0.18}] [expr {$feed_x + 0.25}] [expr {$height - 1.5}]
via via1 [expr {$feed_x - 0.2}] [expr {$height - $rail + 0.5}] [expr {$feed_x + 0.2}] [expr {$height - 2.0}]

rect m1 [expr {$res_x - $pad_outer}] [lindex $rw 4] [expr {$res_x - $pad_inner}] [expr {$rw_y + $rw_ring}]
set gate_track [lindex $rw 1]
via via1 [expr {$feed_x - 0.2}] [expr {$gate_track - 0.2}] [expr {$feed_x + 0.2}] [expr {$gate_track + 0.2}]
via via2 [expr {$feed_x - 0.2}] [expr {$gate_track - 0.2}] [expr {$feed_x + 0.2}] [expr {$gate_track + 0.2}]
via via2 [expr {$gate_x0 + 0.5}] [expr {$gate_track - 0.2}] [expr {$gate_x1 - 0.5}] [expr {$gate_track + 0.2}]
rect m3 [expr {$gate_x0 + 0.45}] [expr {$gate_track - 0.25}] [expr {$gate_drop_x + 0.25}] [expr {$gate_track + 0.25}]

# Both rings reach VSS through straps kept under 3 um wide, clear of the
# gate sense wiring.
for {set x 62.0} {$x + 2.0 <= $res_x + $pad_inner} {set x [expr {$x + 8.0}]} {
    rect m1 $x [expr {$rail - 0.5}] [expr {$x + 2.0}] [expr {$rw_y - $rw_ring}]
    rect m1 $x [expr {$rw_y + $rw_ring}] [expr {$x + 2.0}] [expr {$rg_y - $rg_ring}]
}

# GATE SENSE

set top [expr {$nmos_bottom + $sense_w}]
set pad_y [expr {$top + $poly_contact(n)}]
set gsb_y [expr {$nmos_bottom + $sense_w / 2}]

# MGN and MGH drain GSB from the middle strip, MGH on the left.
device nfet_g5v0d10v5 "w $sense_w l 0.5 nf 2 botc 0 viagb 100" mvndiff $mgn_x $gsb_y
foreach k {0 2} {
    set x [strip $mgn_x 0.5 2 $k]
    rect m1 [expr {$x - 0.2}] [expr {$rail - 0.5}] [expr {$x + 0.2}] [expr {$top - 0.06}]
}
column $mgn_x $nmos_bottom $top
set x [strip $mgn_x 0.5 2 0.5]
rect m1 [expr {$hon_drop_x - 0.25}] [expr {$pad_y - 0.115}] [expr {$x + 0.23}] [expr {$pad_y + 0.115}]
via via1 [expr {$hon_drop_x - 0.13}] [expr {$pad_y - 0.13}] [expr {$hon_drop_x + 0.13}] [expr {$pad_y + 0.13}]
rect m2 [expr {$hon_drop_x - 0.18}] [expr {$pad_y - 0.18}] [expr {$hon_drop_x + 0.18}] [expr {$hon_track + 0.25}]
via via2 [expr {$hon_drop_x - 0.2}] [expr {$hon_track - 0.2}] [expr {$hon_drop_x + 0.2}] [expr {$hon_track + 0.2}]
set x [strip $mgn_x 0.5 2 1.5]
rect m1 [expr {$x - 0.23}] [expr {$pad_y - 0.115}] [expr {$sd_x + 0.25}] [expr {$pad_y + 0.115}]
via via1 [expr {$sd_x - 0.13}] [expr {$pad_y - 0.13}] [expr {$sd_x + 0.13}] [expr {$pad_y + 0.13}]
rect m2 [expr {$sd_x - 0.3}] [expr {$pad_y - 0.18}] [expr {$sd_x + 0.3}] $height

# MGK (gate GATE) and MGF (gate FLG) in series from GSB to VSS
device nfet_g5v0d10v5 "w $sense_w l 0.5 nf 2 botc 0 viagb 100" mvndiff $mgk_x $gsb_y
set x [strip $mgk_x 0.5 2 2]
rect m1 [expr {$x - 0.2}] [expr {$rail - 0.5}] [expr {$x + 0.2}] [expr {$top - 0.06}]
set x [strip $mgk_x 0.5 2 0]
column $x $nmos_bottom $top
rect m2 [expr {$mgn_x - 0.2}] [expr {$gsb_y - 0.2}] [expr {$x + 0.2}] [expr {$gsb_y + 0.2}]
rect m2 [expr {$gsb_x - 0.3}] [expr {$gsb_y - 0.2}] [expr {$gsb_x + 0.3}] $height
set x [strip $mgk_x 0.5 2 0.5]
rect m1 [expr {$gate_drop_x - 0.25}] [expr {$pad_y - 0.115}] [expr {$x + 0.23}] [expr {$pad_y + 0.115}]
via via1 [expr {$gate_drop_x - 0.13}] [expr {$pad_y - 0.13}] [expr {$gate_drop_x + 0.13}] [expr {$pad_y + 0.13}]
rect m2 [expr {$gate_drop_x - 0.18}] [expr {$pad_y - 0.18}] [expr {$gate_drop_x + 0.18}] [expr {$gate_track + 0.25}]
via via2 [expr {$gate_drop_x - 0.2}] [expr {$gate_track - 0.2}] [expr {$gate_drop_x + 0.2}] [expr {$gate_track + 0.2}]
set x [strip $mgk_x 0.5 2 1.5]
rect m1 [expr {$x - 0.23}] [expr {$pad_y - 0.115}] [expr {$flg_x + 0.25}] [expr {$pad_y + 0.115}]
via via1 [expr {$flg_x - 0.13}] [expr {$pad_y - 0.13}] [expr {$flg_x + 0.13}] [expr {$pad_y + 0.13}]

# Flag inverter, FLG on the left strips and GSB up the right side
set y [expr {$nmos_bottom + 0.21}]
device nfet_g5v0d10v5 "w 0.42 l 0.5 nf 1 botc 0 viagb 100" mvndiff $inverter_x $y
set x [strip $inverter_x 0.5 1 1]
rect m1 [expr {$x - 0.2}] [expr {$rail - 0.5}] [expr {$x + 0.2}] [expr {$nmos_bottom + 0.36}]
via via1 [expr {$flg_x - 0.13}] [expr {$y - 0.13}] [expr {$flg_x + 0.13}] [expr {$y + 0.13}]
set gate_n [expr {$nmos_bottom + 0.42 + $poly_contact(n)}]
rect m1 [expr {$inverter_x - 0.23}] [expr {$gate_n - 0.115}] [expr {$gsb_riser_x + 0.25}] [expr {$gate_n + 0.115}]
via via1 [expr {$gsb_riser_x - 0.13}] [expr {$gate_n - 0.13}] [expr {$gsb_riser_x + 0.13}] [expr {$gate_n + 0.13}]

set y [expr {$pmos_top - 0.21}]
device pfet_g5v0d10v5 "w 0.42 l 0.5 nf 1 topc 0 viagt 100" mvpdiff $inverter_x $y
set x [strip $inverter_x 0.5 1 1]
rect m1 [expr {$x - 0.2}] [expr {$pmos_top - 0.36}] [expr {$x + 0.2}] [expr {$height - $rail}]
via via1 [expr {$flg_x - 0.13}] [expr {$y - 0.13}] [expr {$flg_x + 0.13}] [expr {$y + 0.13}]
rect m2 [expr {$flg_x - 0.18}] [expr {$nmos_bottom + 0.03}] [expr {$flg_x + 0.18}] [expr {$y + 0.18}]
set gate_p [expr {$pmos_top - 0.42 - $poly_contact(p)}]
rect m1 [expr {$inverter_x - 0.23}] [expr {$gate_p - 0.115}] [expr {$gsb_riser_x + 0.25}] [expr {$gate_p + 0.115}]
via via1 [expr {$gsb_riser_x - 0.13}] [expr {$gate_p - 0.13}] [expr {$gsb_riser_x + 0.13}] [expr {$gate_p + 0.13}]
rect m2 [expr {$gsb_riser_x - 0.18}] [expr {$gate_n - 0.18}] [expr {$gsb_riser_x + 0.18}] [expr {$gate_p + 0.18}]

# The chain tiles count down from the VDD5 end, and the last one ends on
# GSB. Tiles 0 to 2 take VSS on their gates from the RG ring, and tile 3
# (MGP1) takes GATE, so the VSS feed crosses tile 3 on metal2.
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
rect m1 $right [expr {$tile_y(3) - 0.2}] [expr {$gsb_riser_x + 0.25}] [expr {$tile_y(3) + 0.2}]
via via1 [expr {$gsb_riser_x - 0.13}] [expr {$tile_y(3) - 0.13}] [expr {$gsb_riser_x + 0.13}] [expr {$tile_y(3) + 0.13}]

set low_gate [expr {$tile_y(2) - 0.53}]
set y [expr {$tile_y(3) - 1.3}]
rect m1 [expr {$chain_x - 0.3}] [expr {$rg_y + $rg_ring}] [expr {$chain_x + 0.3}] [expr {$y + 0.18}]
via via1 [expr {$chain_x - 0.13}] [expr {$y - 0.13}] [expr {$chain_x + 0.13}] [expr {$y + 0.13}]
rect m2 [expr {$chain_x - 0.18}] [expr {$y - 0.18}] [expr {$chain_x + 0.18}] [expr {$low_gate + 0.18}]
via via1 [expr {$chain_x - 0.13}] [expr {$low_gate - 0.13}] [expr {$chain_x + 0.13}] [expr {$low_gate + 0.13}]
rect m1 [expr {$chain_x - 0.3}] [expr {$low_gate - 0.115}] [expr {$chain_x + 0.3}] [expr {$tile_y(0) + 0.53 + 0.115}]

set y [expr {$tile_y(3) - 0.53}]
rect m1 [expr {$gate_riser_x - 0.3}] [expr {$y - 0.115}] [expr {$gate_riser_x + 0.3}] [expr {$tile_y(3) + 0.53 + 0.115}]
via via1 [expr {$gate_riser_x - 0.13}] [expr {$y - 0.13}] [expr {$gate_riser_x + 0.13}] [expr {$y + 0.13}]
rect m2 [expr {$gate_riser_x - 0.18}] [expr {$gate_track - 0.25}] [expr {$gate_riser_x + 0.18}] [expr {$y + 0.18}]
via via2 [expr {$gate_riser_x - 0.2}] [expr {$gate_track - 0.2}] [expr {$gate_riser_x + 0.2}] [expr {$gate_track + 0.2}]

# XCG
# The bottom plate goes to VSS by a metal3 strap down its right edge,
# which is the only side that the GATE, SD and HON tracks leave free.
set mim_y [expr {$height - $rail + 0.4 - $mim / 2}]
set mim_bottom [expr {$mim_y - $mim / 2}]
device cap_mim_m3_1 "w $mim l $mim" mimcap $chain_x $mim_y
set x0 [expr {$gate_drop_x + 0.75}]
set x1 [expr {$chain_x + $mim / 2 + 0.8}]
rect m3 $x0 0.4 $x1 $mim_y
via via2 [expr {$x0 + 0.4}] 0.8 [expr {$x1 - 0.4}] [expr {$rail - 0.8}]
via via1 [expr {$x0 + 0.4}] 0.8 [expr {$x1 - 0.4}] [expr {$rail - 0.8}]

# The top plate drops to the GSB stub 1.34 um or more below the MIM (capm.11).
set y [expr {$mim_bottom - 2.6}]
rect m4 [expr {$gsb_x - 0.5}] $y [expr {$gsb_x + 0.5}] [expr {$mim_bottom + 0.6}]
via via3 [expr {$gsb_x - 0.3}] [expr {$y + 0.1}] [expr {$gsb_x + 0.3}] [expr {$y + 0.9}]
via via2 [expr {$gsb_x - 0.3}] [expr {$y + 0.1}] [expr {$gsb_x + 0.3}] [expr {$y + 0.9}]

# PORTS

finish [list [list SET $set_x] [list GATE [expr {($gate_x0 + $gate_x1) / 2}] [expr {$gate_x1 - $gate_x0}]] [list GSB $gsb_x] [list DIS $dis_x] [list HON $hon_x] [list SD $sd_x]]
