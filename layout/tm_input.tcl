set cell tm_input
set width 53.3
set height 43.0
set rail 3.0
set row_bottom 3.6               ;# nfet ring metal1 lands on the VSS rail
set upper_bottom 6.6             ;# MSR above the pad pull-down
set finger_gap 0.29              ;# generator strip pitch is L plus this
set pitch 3.38                   ;# L 0.5 nfets side by side, wells 0.6 apart

set mpad_x 12.74
set msr_x 19.5                   ;# MSR drain over the MS2 source
set tm_x 24.2
set vdd_x 5.0                    ;# MPAD gate up to the VDD5 rail
set tie_x 10.0                   ;# MSR ring down to the VSS rail
set ntm_x 48.0                   ;# NTM up through the MPU drain to the CB top plate
set mpi_bottom 12.0
set mpu_x $ntm_x
set mpu_y 29.2                   ;# ring metal1 of the turned MPU on the VDD5 rail
set ctm_x 17.75
set ctm_y 25.2
set ctm 32.0
set cb_x 44.75                   ;# 1.34 um from the CTM bottom-plate strip (capm.11)
set cb_y 31.6
set cb 16.0
set cdis_x 40.5                  ;# between CTM, CB and the lower row
set cdis_y 16.5
set cdis 7.0

set x 25.87                      ;# MS1 beside the MPAD well
foreach name {MS1 MS2 MT2 MH2 MH1 MT1 MNI} {
    set at($name) $x
    set x [expr {$x + $pitch}]
}

# HELPERS

source [file join [file dirname [info script]] draw.tcl]

proc cut {x y} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal2 up to a metal4 plate
proc stack {x y} {
    foreach type {via2 via3} {
        via $type [expr {$x - 0.3}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$y + 0.4}]
    }
}

# Single-finger nfet standing on its ring at the given diffusion bottom,
# gate contact above.
proc nmos {w l x bottom} {
    device nfet_g5v0d10v5 "w $w l $l nf 1 botc 0 viagb 100" mvndiff $x [expr {$bottom + $w / 2.0}]
}

# source or drain strip, side -1 or 1
proc strip {x l side} {
    global finger_gap
    return [expr {$x + $side * ($l + $finger_gap) / 2.0}]
}

# gate contact pulled up to a via1 above the diffusion
proc gate_via {x top} {
    rect m1 [expr {$x - 0.23}] [expr {$top + 0.16}] [expr {$x + 0.23}] [expr {$top + 0.75}]
    cut $x [expr {$top + 0.53}]
}

# diffusion-level metal1 between strips of neighbouring devices
proc link {x0 x1 bottom top} {
    rect m1 [expr {$x0 - 0.115}] $bottom [expr {$x1 + 0.115}] $top
}

# gate contact joined to the left strip
proc diode {x top} {
    set left [strip $x 0.5 -1]
    rect m1 [expr {$left - 0.115}] $top [expr {$left + 0.115}] [expr {$top + 0.39}]
    rect m1 [expr {$left - 0.115}] [expr {$top + 0.16}] [expr {$x + 0.23}] [expr {$top + 0.39}]
}

proc vss_drop {x top} {
    global rail
    rect m1 [expr {$x - 0.115}] [expr {$rail - 0.5}] [expr {$x + 0.115}] $top
}

units microns
drc off
load $cell -silent

# RAILS

rect m1 0 0 $width $rail
rect m1 0 [expr {$height - $rail}] $width $height

# CTM

device cap_mim_m3_1 "w $ctm l $ctm" mimcap $ctm_x $ctm_y
set ctm_bottom [expr {$ctm_y - $ctm / 2}]

# bottom plate down to the VSS rail
rect m3 3.0 0.4 14.0 [expr {$ctm_bottom + 0.3}]
via via2 3.5 0.8 13.5 2.2
via via1 3.5 0.8 13.5 2.2

# MPAD, MS1, MS2

set top [expr {$row_bottom + 0.42}]
set mid [expr {$row_bottom + 0.21}]
nmos 0.42 20 $mpad_x $row_bottom
vss_drop [strip $mpad_x 20 -1] $top

# gate up to the VDD5 rail
cut $vdd_x [expr {$top + 0.275}]
rect m2 [expr {$vdd_x - 0.2}] [expr {$top + 0.1}] [expr {$vdd_x + 0.2}] [expr {$height - 2.2}]
cut $vdd_x [expr {$height - 2.5}]

nmos 0.42 0.5 $at(MS1) $row_bottom
nmos 0.42 0.5 $at(MS2) $row_bottom
diode $at(MS1) $top
diode $at(MS2) $top
link [strip $mpad_x 20 1] [strip $at(MS1) 0.5 -1] $row_bottom $top
link [strip $at(MS1) 0.5 1] [strip $at(MS2) 0.5 -1] $row_bottom $top

# TM stub with the CTM top plate dropped onto it
cut $tm_x $mid
rect m2 [expr {$tm_x - 0.3}] [expr {$mid - 0.18}] [expr {$tm_x + 0.3}] $height
set y 7.0
stack $tm_x $y
rect m4 [expr {$tm_x - 0.5}] [expr {$y - 0.5}] [expr {$tm_x + 0.5}] [expr {$ctm_bottom + 0.4}]

# MSR

set top [expr {$upper_bottom + 0.42}]
set mid [expr {$upper_bottom + 0.21}]
set gate [expr {$top + 0.275}]
nmos 0.42 20 $msr_x $upper_bottom
set ring [expr {$upper_bottom - 0.655}]
set x [strip $msr_x 20 -1]
rect m1 [expr {$x - 0.115}] $ring [expr {$x + 0.115}] $upper_bottom

# ring down to the VSS rail across MPAD
cut $tie_x $ring
rect m2 [expr {$tie_x - 0.2}] 2.2 [expr {$tie_x + 0.2}] $ring

# MSR drain to the MS2 source, and on to the MT1 gate
set tg_x [strip $msr_x 20 1]
cut $tg_x [expr {$row_bottom + 0.21}]
cut $tg_x $mid
rect m2 [expr {$tg_x - 0.15}] [expr {$row_bottom + 0.21}] [expr {$tg_x + 0.15}] $mid
rect m1 [expr {$tg_x - 0.115}] $upper_bottom [expr {$at(MT1) + 0.23}] $top
rect m1 [expr {$at(MT1) - 0.23}] [expr {$row_bottom + 2.16}] [expr {$at(MT1) + 0.23}] $top

# VDD18 from the MSR gate to the MT2 gate
set vdd18_x $at(MT2)
cut 28.9 $gate
rect m2 28.75 [expr {$gate - 0.15}] $vdd18_x [expr {$gate + 0.15}]

# TM BRANCH AND HOLD

nmos 2 0.5 $at(MT2) $row_bottom
nmos 1 0.5 $at(MH2) $row_bottom
nmos 1 0.5 $at(MH1) $row_bottom
nmos 2 0.5 $at(MT1) $row_bottom
vss_drop [strip $at(MT2) 0.5 -1] [expr {$row_bottom + 2}]

set top [expr {$row_bottom + 1}]
set foot_x [expr {([strip $at(MT2) 0.5 1] + [strip $at(MH2) 0.5 -1]) / 2}]
set link_x [expr {([strip $at(MH1) 0.5 1] + [strip $at(MT1) 0.5 -1]) / 2}]
link [strip $at(MT2) 0.5 1] [strip $at(MH2) 0.5 -1] $row_bottom $top
link [strip $at(MH2) 0.5 1] [strip $at(MH1) 0.5 -1] $row_bottom $top
link [strip $at(MH1) 0.5 1] [strip $at(MT1) 0.5 -1] $row_bottom $top

# foot returns from MT1 under the DET and DIS gate vias
set y 3.8
cut $foot_x $y
cut [strip $at(MT1) 0.5 1] $y
rect m2 $foot_x [expr {$y - 0.15}] [strip $at(MT1) 0.5 1] [expr {$y + 0.15}]

gate_via $at(MT2) [expr {$row_bottom + 2}]
rect m2 [expr {$vdd18_x - 0.3}] [expr {$row_bottom + 2.35}] [expr {$vdd18_x + 0.3}] $height
gate_via $at(MH2) $top
set det_x $at(MH2)
rect m2 [expr {$det_x - 0.3}] [expr {$top + 0.35}] [expr {$det_x + 0.3}] $height
gate_via $at(MH1) $top

# INVERTER

set top [expr {$row_bottom + 4}]
nmos 4 0.5 $at(MNI) $row_bottom
vss_drop [strip $at(MNI) 0.5 1] $top
device pfet_g5v0d10v5 "w 4 l 0.5 nf 1 topc 0 viagt 100" mvpdiff $at(MNI) [expr {$mpi_bottom + 2}]
set x [strip $at(MNI) 0.5 1]
rect m1 [expr {$x - 0.115}] [expr {$mpi_bottom + 3.94}] [expr {$x + 0.115}] [expr {$height - $rail + 0.1}]
rect m1 [expr {$at(MNI) - 0.115}] [expr {$top + 0.16}] [expr {$at(MNI) + 0.115}] [expr {$mpi_bottom - 0.205}]

# DIS from the inverter drains, to the MH1 gate
set dis_x [strip $at(MNI) 0.5 -1]
set y [expr {$mpi_bottom + 2}]
cut $dis_x [expr {$row_bottom + 2}]
cut $dis_x $y
rect m2 [expr {$dis_x - 0.3}] [expr {$row_bottom + 1.82}] [expr {$dis_x + 0.3}] $height
set y 10.5
rect m2 [expr {$at(MH1) - 0.15}] [expr {$row_bottom + 1.35}] [expr {$at(MH1) + 0.15}] [expr {$y + 0.15}]
rect m2 [expr {$at(MH1) - 0.15}] [expr {$y - 0.15}] $dis_x [expr {$y + 0.15}]

# MPU AND CB

# MPU stands upright under CB, with its source at the VDD5 end and its
# gate taken down to VSS along the right edge.
device pfet_g5v0d10v5 "w 0.42 l 20 nf 1 topc 0 viagr 100" mvpdiff $mpu_x $mpu_y 270
set y [expr {$mpu_y + 10.145}]
rect m1 [expr {$mpu_x - 0.21}] [expr {$y - 0.115}] [expr {$mpu_x + 0.21}] [expr {$height - $rail + 0.1}]
set y [expr {$mpu_y - 9.9}]
rect m1 [expr {$mpu_x + 0.415}] [expr {$y - 0.15}] [expr {$mpu_x + 2.2}] [expr {$y + 0.15}]
rect m1 [expr {$mpu_x + 1.9}] [expr {$rail - 0.5}] [expr {$mpu_x + 2.2}] [expr {$y + 0.15}]

# The MPU and MPI wells are joined, since both sit on VDD5 and are closer
# than nwell.8 allows.
rect nwell [expr {$mpu_x - 1.34}] 17.0 [expr {$at(MNI) + 1.54}] 18.0

device cap_mim_m3_1 "w $cb l $cb" mimcap $cb_x $cb_y 270
set cb_top [expr {$cb_y + $cb / 2}]

# bottom plate up to the VDD5 rail
rect m3 [expr {$cb_x - 7.3}] [expr {$cb_top - 0.1}] [expr {$cb_x - 0.3}] [expr {$height - 1.6}]
via via2 [expr {$cb_x - 6.8}] [expr {$height - 2.8}] [expr {$cb_x - 0.8}] [expr {$height - 2.0}]
via via1 [expr {$cb_x - 6.8}] [expr {$height - 2.8}] [expr {$cb_x - 0.8}] [expr {$height - 2.0}]

# NTM

# NTM stays short and clear of the CTM plate, because its capacitance to
# VSS takes from the bootstrap through CB.
set y 9.3
cut $link_x 4.35
rect m2 [expr {$link_x - 0.15}] 4.35 [expr {$link_x + 0.15}] $y
cut $link_x $y
rect m1 $link_x [expr {$y - 0.15}] $ntm_x [expr {$y + 0.15}]
cut $ntm_x $y
set stack_y 21.5
rect m2 [expr {$ntm_x - 0.15}] $y [expr {$ntm_x + 0.15}] $stack_y
stack $ntm_x $stack_y
rect m4 [expr {$ntm_x - 0.5}] [expr {$stack_y - 0.5}] [expr {$ntm_x + 0.5}] [expr {$cb_y - $cb / 2 + 0.4}]
box values [expr {$ntm_x - 0.5}] [expr {$stack_y - 0.5}] [expr {$ntm_x + 0.5}] [expr {$stack_y + 0.5}]
label NTM FreeSans 0.5 0 0 0 center m4
set y [expr {$mpu_y - 10.145}]
cut $mpu_x $y
rect m2 [expr {$ntm_x - 0.15}] [expr {$y - 0.15}] $mpu_x [expr {$y + 0.15}]

# CDIS

# Turned so that the generator's bottom-plate strip is on the left. The top
# plate reaches the DIS stub through a metal4 tab, with the via stack more
# than 1.34 um clear of the plate. The bottom plate goes straight down to the
# VSS rail on metal3.
device cap_mim_m3_1 "w $cdis l $cdis" mimcap $cdis_x $cdis_y 180
rect m4 [expr {$cdis_x + $cdis / 2 - 1.0}] [expr {$cdis_y - 0.5}] [expr {$dis_x + 0.5}] [expr {$cdis_y + 0.5}]
stack $dis_x $cdis_y
set bottom [expr {$cdis_y - $cdis / 2}]
rect m3 [expr {$cdis_x - 2.5}] 0.4 [expr {$cdis_x + 0.5}] [expr {$bottom + 0.5}]
via via2 [expr {$cdis_x - 2.0}] 0.8 $cdis_x 2.2
via via1 [expr {$cdis_x - 2.0}] 0.8 $cdis_x 2.2

# PORTS

finish [list [list TM $tm_x] [list VDD18 $vdd18_x] [list DET $det_x] [list DIS $dis_x]]
