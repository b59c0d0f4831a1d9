set cell rc_detector
set width 36.3
set height 43.0                  ;# row height of clamp_driver
set rail 3.0
set finger_gap 0.29              ;# generator strip pitch is L plus this

set res_l 29.0                   ;# R_DET folded into twelve segments of 29 um, RBY into two
set res_pitch 0.83               ;# generator segment pitch at W 0.35
set ring_metal 6.93              ;# generator ring metal1 runs 6.85 to 7.08 um off centre
set mim 31.0
set bypass_w 2.0
set bypass_l 1.0                 ;# MB2

set res_x 18.3
set res_y 9.3                    ;# lower ring metal1 on the VSS rail
set vdd_x 2.1                    ;# R1 feed up to the VDD5 rail
set detn_x 3.2
set byp_x 4.4                    ;# byp3 up to MB2
set bypass_x [expr {$detn_x + 2.9}]      ;# MB2, at the DETN end of the stack
set stack_x [expr {$bypass_x + 3.665}]   ;# tap rings 0.6 apart
set set_x [expr {$bypass_x + 6.3}]
set hon_x [expr {$bypass_x + 8.3}]
set gsb_x [expr {$bypass_x + 10.3}]
set mim_left 5.0                 ;# plate 1.34 um or more from the DETN stack (capm.11)
set mim_top 40.5

# HELPERS

source [file join [file dirname [info script]] draw.tcl]

units microns
drc off
load $cell -silent

# RAILS

rect m1 0 0 $width $rail
rect m1 0 [expr {$height - $rail}] $width $height

# R_DET AND RBY

# Sixteen segments along x under C_DET, the lower ring side on the VSS
# rail. Segments 0 and 15 are dummies. R_DET runs from the VDD5 feed on
# segment 1 to DETN on segment 12, and RBY on from there to byp3 on
# segment 14, all three at the left end.
set segments [resistor_group $res_x $res_y 16 $ring_metal right]
set feed_y [lindex $segments 1]
set detn_y [lindex $segments 12]
set byp_y [lindex $segments 14]

via via1 [expr {$vdd_x - 0.2}] [expr {$feed_y - 0.13}] [expr {$vdd_x + 0.2}] [expr {$feed_y + 0.13}]
rect m2 [expr {$vdd_x - 0.25}] [expr {$feed_y - 0.18}] [expr {$vdd_x + 0.25}] [expr {$height - 1.5}]
via via1 [expr {$vdd_x - 0.2}] [expr {$height - $rail + 0.5}] [expr {$vdd_x + 0.2}] [expr {$height - 2.0}]
via via1 [expr {$detn_x - 0.2}] [expr {$detn_y - 0.13}] [expr {$detn_x + 0.2}] [expr {$detn_y + 0.13}]
rect m2 [expr {$detn_x - 0.3}] [expr {$detn_y - 0.18}] [expr {$detn_x + 0.3}] $height

# The DETN and VDD5 columns cover the byp3 pad, so its metal1 runs on
# over the segment to a via right of them.
set pad_inner [lindex [pad_span] 0]
rect m1 [expr {$res_x - $pad_inner - 0.1}] [expr {$byp_y - 0.13}] [expr {$byp_x + 0.25}] [expr {$byp_y + 0.13}]
via via1 [expr {$byp_x - 0.2}] [expr {$byp_y - 0.13}] [expr {$byp_x + 0.2}] [expr {$byp_y + 0.13}]

# C_DET

# The plate covers R_DET and the bypass, which keep to metal1 and metal2.
set mim_bottom [mim_on_vss $mim $mim_left $mim_top 270]
set y [expr {$mim_bottom + 8}]
rect m4 [expr {$detn_x - 0.5}] [expr {$y - 0.5}] [expr {$mim_left + 1}] [expr {$y + 0.5}]
via via3 [expr {$detn_x - 0.3}] [expr {$y - 0.4}] [expr {$detn_x + 0.3}] [expr {$y + 0.4}]
via via2 [expr {$detn_x - 0.3}] [expr {$y - 0.4}] [expr {$detn_x + 0.3}] [expr {$y + 0.4}]

# BYPASS

# MB2 stands alone next to the byp3 column, since its L differs. The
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
rect m1 [expr {$byp_x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.115}] [expr {$y + 0.3}]
via via1 [expr {$byp_x - 0.25}] [expr {$y - 0.25}] [expr {$byp_x + 0.25}] [expr {$y + 0.25}]
rect m2 [expr {$byp_x - 0.25}] [expr {$byp_y - 0.18}] [expr {$byp_x + 0.25}] [expr {$y + 0.3}]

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
