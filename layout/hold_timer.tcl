set cell hold_timer
set width 95.0
set height 43.0                  ;# row height of rc_detector and clamp_driver
set rail 3.0
set finger_gap 0.29              ;# generator strip pitch is L plus this
set poly_contact(n) 0.275        ;# generator gate contact centre past the diffusion
set poly_contact(p) 0.32

set res_l 87.0
set res_pitch 0.83               ;# generator segment pitch at W 0.35
set pad_outer 45.55              ;# segment end pads from the group centre
set pad_inner 43.445
set ring_metal 4.85              ;# generator ring metal1 runs 4.775 to 5.005 um off centre
set ring_edge 46.12              ;# ring metal1 ends this far from the group centre
set mim 31.0

set res_x [expr {$width / 2}]
set res_y 7.5
set nmos_bottom 14.4             ;# clear of the RT ring
set pmos_top [expr {$height - $rail - 0.6}]

set inv_h_x 3.5                  ;# MIP over MIN
set mhd_x 7.96                   ;# MHD drain under the MHL drain
set mhl_x 13.5                   ;# HV n-wells 2 um or more apart (nwell.8)
set inv_s_x 24.0                 ;# MSP over MSN
set mts_x 28.0
set stack_x 31.4                 ;# TS up to the CT top plate
set mim_left 33.5
set mim_top 41.1
set hold_x 21.5
set hold_y 30.0
set hb_y 27.0
set ts_pad_x 3.0

# HELPERS

source [file join [file dirname [info script]] draw.tcl]

proc strip {x l side} {
    global finger_gap
    return [expr {$x + $side * ($l + $finger_gap) / 2.0}]
}

proc cut {x y} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc column {x bottom top} {
    via via1 [expr {$x - 0.13}] [expr {$bottom + 0.1}] [expr {$x + 0.13}] [expr {$top - 0.1}]
}

proc nmos {w l x} {
    global nmos_bottom
    device nfet_g5v0d10v5 "w $w l $l nf 1 botc 0 viagb 100" mvndiff $x [expr {$nmos_bottom + $w / 2.0}]
}

proc pmos {w l x} {
    global pmos_top
    device pfet_g5v0d10v5 "w $w l $l nf 1 topc 0 viagt 100" mvpdiff $x [expr {$pmos_top - $w / 2.0}]
}

# The nfet rings stand above RT, and their metal1 reaches VSS through the
# top side of the RT ring.
proc ring_tie {x} {
    global res_y ring_metal nmos_bottom
    rect m1 [expr {$x - 0.9}] [expr {$res_y + $ring_metal - 0.05}] [expr {$x + 0.9}] [expr {$nmos_bottom - 0.7}]
}

proc vss_drop {x top} {
    global nmos_bottom
    rect m1 [expr {$x - 0.2}] [expr {$nmos_bottom - 0.7}] [expr {$x + 0.2}] [expr {$top - 0.06}]
}

proc vdd_rise {x bottom} {
    global height rail
    rect m1 [expr {$x - 0.2}] [expr {$bottom + 0.06}] [expr {$x + 0.2}] [expr {$height - $rail}]
}

# metal1 from the nfet gate contact up to the pfet gate contact
proc gate_line {x ntop pbottom} {
    global poly_contact
    rect m1 [expr {$x - 0.15}] [expr {$ntop + $poly_contact(n) - 0.115}] [expr {$x + 0.15}] [expr {$pbottom - $poly_contact(p) + 0.115}]
}

# gate contact widened to the left over a via1 at x
proc gate_via {x gate_x top} {
    rect m1 [expr {$x - 0.23}] [expr {$top + 0.16}] [expr {$gate_x + 0.23}] [expr {$top + 0.7}]
    cut $x [expr {$top + 0.43}]
}

# An nfet of width nw over the VSS side and a pfet of width pw under the
# VDD5 rail share a gate line at x. The output climbs from both drains on
# metal2 to the top edge, and its x is returned.
proc inverter {x nw pw} {
    global nmos_bottom pmos_top height
    set ntop [expr {$nmos_bottom + $nw}]
    set pbottom [expr {$pmos_top - $pw}]
    nmos $nw 0.5 $x
    pmos $pw 0.5 $x
    ring_tie $x
    vss_drop [strip $x 0.5 -1] $ntop
    vdd_rise [strip $x 0.5 -1] $pbottom
    gate_line $x $ntop $pbottom
    set out [strip $x 0.5 1]
    column $out $nmos_bottom $ntop
    column $out $pbottom $pmos_top
    rect m2 [expr {$out - 0.3}] $nmos_bottom [expr {$out + 0.3}] $height
    return $out
}

units microns
drc off
load $cell -silent

# RAILS

rect m1 0 0 $width $rail
rect m1 0 [expr {$height - $rail}] $width $height

# RT

# Eleven segments turned to lie along x, the outer two dummies. Segments 1
# to 9 run from VSS at the right end of segment 1 to TS at the left end of
# segment 9.
set segment_y [resistor_group $res_x $res_y 11 $ring_metal left]
# Segment 1's right pad, the VSS end, down to the ring's lower side
rect m1 [expr {$res_x + $pad_inner}] [expr {$res_y - $ring_metal}] [expr {$res_x + $pad_outer}] [expr {[lindex $segment_y 1] + 0.125}]

# The generator puts metal1 on the long sides of the ring only. A strap at
# each end joins the top side to the VSS rail.
foreach x [list [expr {$res_x - $ring_edge}] [expr {$res_x + $ring_edge - 0.26}]] {
    rect m1 $x [expr {$res_y - $ring_metal - 0.35}] [expr {$x + 0.26}] [expr {$res_y + $ring_metal + 0.15}]
}

# TS along metal2 over the segments
set ts_y [lindex $segment_y 9]
via via1 [expr {$ts_pad_x - 0.2}] [expr {$ts_y - 0.13}] [expr {$ts_pad_x + 0.2}] [expr {$ts_y + 0.13}]
rect m2 [expr {$ts_pad_x - 0.25}] [expr {$ts_y - 0.2}] [expr {$stack_x + 0.35}] [expr {$ts_y + 0.2}]

# CT

mim_on_vss $mim $mim_left $mim_top

# The stack keeps its metal3 1.34 um or more clear of the MIM (capm.11).
foreach type {via2 via3} {
    via $type [expr {$stack_x - 0.3}] [expr {$ts_y - 0.4}] [expr {$stack_x + 0.3}] [expr {$ts_y + 0.4}]
}
rect m4 [expr {$stack_x - 0.5}] [expr {$ts_y - 0.5}] [expr {$mim_left + 1}] [expr {$ts_y + 0.5}]

# MIP, MIN

set hon_x [inverter $inv_h_x 1 2]

# MHD, MHL

set ntop [expr {$nmos_bottom + 0.42}]
set pbottom [expr {$pmos_top - 0.42}]
nmos 0.42 0.5 $mhd_x
pmos 0.42 10 $mhl_x
ring_tie $mhd_x
vss_drop [strip $mhd_x 0.5 -1] $ntop
vdd_rise [strip $mhl_x 10 1] $pbottom

# HB up from the MHD drain to the MHL drain, and over to the MIP and MIN gates
set hb_x [strip $mhd_x 0.5 1]
cut $hb_x [expr {$nmos_bottom + 0.21}]
cut $hb_x [expr {$pmos_top - 0.21}]
rect m2 [expr {$hb_x - 0.15}] $nmos_bottom [expr {$hb_x + 0.15}] [expr {$pmos_top - 0.21}]
rect m1 [expr {$inv_h_x - 0.15}] [expr {$hb_y - 0.3}] [expr {$hb_x + 0.18}] [expr {$hb_y + 0.3}]
cut $hb_x $hb_y

# MHD gate down to TS
set x [strip $mhd_x 0.5 -1]
gate_via $x $mhd_x $ntop
rect m2 [expr {$x - 0.15}] $ts_y [expr {$x + 0.15}] [expr {$ntop + 0.5}]

# The MHL gate drops straight to the top side of the RT ring.
rect m1 [expr {$mhl_x - 0.15}] [expr {$res_y + $ring_metal - 0.05}] [expr {$mhl_x + 0.15}] [expr {$pbottom - $poly_contact(p) + 0.115}]

# MSP, MSN

set sd_x [inverter $inv_s_x 1 8]

# HOLD stub
rect m1 [expr {$hold_x - 0.3}] [expr {$hold_y - 0.3}] [expr {$inv_s_x + 0.15}] [expr {$hold_y + 0.3}]
via via1 [expr {$hold_x - 0.25}] [expr {$hold_y - 0.25}] [expr {$hold_x + 0.25}] [expr {$hold_y + 0.25}]
rect m2 [expr {$hold_x - 0.3}] [expr {$hold_y - 0.3}] [expr {$hold_x + 0.3}] $height

# MTS
# W 30 in two fingers: both outer strips are TS, the middle one VDD5.

set ntop [expr {$nmos_bottom + 15.0}]
device nfet_g5v0d10v5 "w 15 l 0.5 nf 2 botc 0 viagb 100" mvndiff $mts_x [expr {$nmos_bottom + 7.5}]
ring_tie $mts_x

# sources down to TS
foreach side {-2 2} {
    set x [strip $mts_x 0.5 $side]
    column $x $nmos_bottom $ntop
    rect m2 [expr {$x - 0.15}] $ts_y [expr {$x + 0.15}] [expr {$ntop - 0.05}]
}

# SD in from the MSP and MSN drains, onto a bar over both gate contacts
set x [strip $mts_x 0.5 -2]
gate_via $x [strip $mts_x 0.5 1] $ntop
set y [expr {$ntop + 0.43}]
rect m2 $sd_x [expr {$y - 0.15}] $x [expr {$y + 0.15}]

# drain up to the VDD5 rail
set x $mts_x
column $x $nmos_bottom $ntop
rect m2 [expr {$x - 0.15}] $nmos_bottom [expr {$x + 0.15}] [expr {$height - 1.5}]
via via1 [expr {$x - 0.2}] [expr {$height - $rail + 0.5}] [expr {$x + 0.2}] [expr {$height - 2.0}]

# PORTS

finish [list [list HOLD $hold_x] [list SD $sd_x] [list HON $hon_x]]
