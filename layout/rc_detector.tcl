set cell rc_detector
set width 96.0
set height 43.0                  ;# row height of clamp_driver
set rail 3.0
set finger_gap 0.29              ;# generator strip pitch is L plus this

set res_l 87.0
set res_pitch 0.83               ;# generator segment pitch at W 0.35
set pad_outer 45.55              ;# segment end pads from the group centre
set pad_inner 43.445
set ring_metal 2.75              ;# generator ring metal1 runs 2.70 to 2.93 um off centre
set mim 31.0
set bypass_w 2.0
set bypass_l 1.0                 ;# MB2

set res_x 48.0
set res_y 5.5
set bypass_x 7.0                 ;# MB2, at the DETN end of the stack
set stack_x [expr {$bypass_x + 3.665}]   ;# tap rings 0.6 apart
set vdd_x 2.7                    ;# R1 feed up to the VDD5 rail
set detn_x 4.1
set set_x 13.3
set hon_x 15.3
set gsb_x 17.3
set mim_left 19.0
set mim_top [expr {$height - 1.9}]

# HELPERS

source [file join [file dirname [info script]] draw.tcl]

units microns
drc off
load $cell -silent

# RAILS

rect m1 0 0 $width $rail
rect m1 0 [expr {$height - $rail}] $width $height

# R_DET

# The six segments are turned to lie along x, so the ring's long sides,
# both with metal1 to VSS, run along the rails. Segments 0 and 5 are dummies.
# R_DET runs from the VDD5 feed on segment 1 to DETN on segment 4.
lassign [resistor_group $res_x $res_y 6 $ring_metal right] - feed_y - - detn_y

via via1 [expr {$vdd_x - 0.2}] [expr {$feed_y - 0.13}] [expr {$vdd_x + 0.2}] [expr {$feed_y + 0.13}]
rect m2 [expr {$vdd_x - 0.25}] [expr {$feed_y - 0.18}] [expr {$vdd_x + 0.25}] [expr {$height - 1.5}]
via via1 [expr {$vdd_x - 0.2}] [expr {$height - $rail + 0.5}] [expr {$vdd_x + 0.2}] [expr {$height - 2.0}]
via via1 [expr {$detn_x - 0.2}] [expr {$detn_y - 0.13}] [expr {$detn_x + 0.2}] [expr {$detn_y + 0.13}]
rect m2 [expr {$detn_x - 0.3}] [expr {$detn_y - 0.18}] [expr {$detn_x + 0.3}] $height

# C_DET

set mim_bottom [mim_on_vss $mim $mim_left $mim_top]
set y [expr {$mim_bottom + 8}]
rect m4 [expr {$detn_x - 0.5}] [expr {$y - 0.5}] [expr {$mim_left + 1}] [expr {$y + 0.5}]
via via3 [expr {$detn_x - 0.3}] [expr {$y - 0.4}] [expr {$detn_x + 0.3}] [expr {$y + 0.4}]
via via2 [expr {$detn_x - 0.3}] [expr {$y - 0.4}] [expr {$detn_x + 0.3}] [expr {$y + 0.4}]

# BYPASS

# MB2 stands alone next to the DETN column, since its L differs. The
# two-finger PMOS right of it holds MB3 (gate HON) and MB1 (gate SET), with
# strips byp2, byp1 and VDD5 from left to right.
set top [expr {$height - $rail - 0.6}]
set bottom [expr {$top - $bypass_w}]
set y [expr {$bottom + $bypass_w / 2}]
set pitch [expr {0.5 + $finger_gap}]
set half [expr {($bypass_l + $finger_gap) / 2}]
device pfet_g5v0d10v5 "w $bypass_w l $bypass_l nf 1 topc 0 viagt 100" mvpdiff $bypass_x $y
device pfet_g5v0d10v5 "w $bypass_w l 0.5 nf 2 topc 0 viagt 100" mvpdiff $stack_x $y

set x [expr {$stack_x + $pitch}]
rect m1 [expr {$x - 0.2}] [expr {$bottom + 0.06}] [expr {$x + 0.2}] [expr {$height - $rail}]
rect m1 [expr {$bypass_x + $half - 0.115}] [expr {$y - 0.3}] [expr {$stack_x - $pitch + 0.115}] [expr {$y + 0.3}]
set x [expr {$bypass_x - $half}]
rect m1 [expr {$detn_x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.115}] [expr {$y + 0.3}]
via via1 [expr {$detn_x - 0.25}] [expr {$y - 0.25}] [expr {$detn_x + 0.25}] [expr {$y + 0.25}]

# A gate line drops deeper the further left its gate is, which keeps the
# lines from crossing on their way to the stubs.
set pad_top [expr {$bottom - 0.32 + 0.115}]
set gates [list [expr {$stack_x + $pitch / 2}] $set_x 1.1 [expr {$stack_x - $pitch / 2}] $hon_x 2.1 $bypass_x $gsb_x 3.1]
foreach {x stub_x drop} $gates {
    set y [expr {$bottom - $drop}]
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.3}] [expr {$x + 0.23}] $pad_top
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.3}] [expr {$stub_x + 0.3}] [expr {$y + 0.3}]
    via via1 [expr {$stub_x - 0.25}] [expr {$y - 0.25}] [expr {$stub_x + 0.25}] [expr {$y + 0.25}]
    rect m2 [expr {$stub_x - 0.3}] [expr {$y - 0.3}] [expr {$stub_x + 0.3}] $height
}

# PORTS

finish [list [list DETN $detn_x] [list SET $set_x] [list GSB $gsb_x] [list HON $hon_x]]
