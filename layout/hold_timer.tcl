set cell hold_timer
set width 40.2
set height 44.0
set rail 3.0
set pitch 0.79                   ;# generator strip pitch at L 0.5

set res_l 29.0
set res_pitch 0.83               ;# generator segment pitch at W 0.35
set ring_metal 17.34             ;# generator ring metal1 runs 17.225 to 17.455 um off centre
set mim 29.0

# Segment 1 clears the VSS rail, and the lower ring side lies on it.
set res_x 17.75
set res_y 19.04
set mim_left 1.4                 ;# 1.34 um or more from C_DET in the cell to its left (capm.11)
set mim_top 36.1                 ;# below the strip, so metal3 is free over it

set nmos_bottom 37.63            ;# strip NMOS HVI 0.18 um above the RT ring (diff/tap.23)
set pmos_top 40.6
set column_x 37.6
set mds_bottom 3.7
set mbt_bottom 10.0
set mtd1_bottom 13.3
set mbn_bottom 16.6
set mbp_top 21.9
set mbs_top 25.5                 ;# n-well shared with MBP
set mkt_bottom 29.0
set mkn_bottom 33.3
set mpc_bottom 37.4

# Metal3 and the stacks keep 1.34 um or more from the MIM (capm.11).
set trunk_x 33.6                 ;# TS on metal4
set hop_x 34.9                   ;# HON up to metal4
set qb_x 35.6
set honb_x 36.0                  ;# honb on metal3
set hon_x 39.55
set hon_y 27.5
set kk_x 31.6                    ;# kk back on metal2 clear of the RT pads
set kk_y [expr {$mkt_bottom + 1}]
set spine_x 39.6                 ;# VSS on metal1 under the HON line
set sd_down_x 23.3               ;# SD down between MRP2 and MST
set sd_across_y 24.18            ;# clear of the TS pad cut above
set sd_column_x 38.9             ;# SD on metal4 right of the column
set riser_x 35.35                ;# RQ up to the VDD5 rail right of MIP

# HELPERS

source [file join [file dirname [info script]] draw.tcl]

# via1 on a segment pad
proc pad_cut {x y} {
    via via1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
}

proc column {x bottom top} {
    via via1 [expr {$x - 0.13}] [expr {$bottom + 0.1}] [expr {$x + 0.13}] [expr {$top - 0.1}]
}

proc stack {x y types} {
    foreach type $types {
        via $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc hwire {layer x0 x1 y {half 0.15}} {
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# port stub from y up to the top edge
proc stub {x y} {
    global height
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] $height
}

proc strip {x side} {
    global pitch
    expr {$x + $side * $pitch / 2.0}
}

# An NMOS with its gate contacts on top and its ring tied on the lower
# side, and a PMOS with its gate contacts below and its ring tied on the
# upper side.
proc nmos {w x bottom {nf 1}} {
    device nfet_g5v0d10v5 "w $w l 0.5 nf $nf botc 0 viagb 100" mvndiff $x [expr {$bottom + $w / 2.0}]
}

proc pmos {w x top {nf 1}} {
    device pfet_g5v0d10v5 "w $w l 0.5 nf $nf topc 0 viagt 100" mvpdiff $x [expr {$top - $w / 2.0}]
}

proc vss_drop {x bottom top} {
    rect m1 [expr {$x - 0.2}] [expr {$bottom - 0.7}] [expr {$x + 0.2}] [expr {$top - 0.06}]
}

proc vdd_rise {x bottom} {
    global height rail
    rect m1 [expr {$x - 0.2}] [expr {$bottom + 0.06}] [expr {$x + 0.2}] [expr {$height - $rail}]
}

# gate contact bar centred on y, stretched sideways to a via1 at x
proc gate_bar {gate_x x y} {
    rect m1 [expr {min($gate_x, $x) - 0.23}] [expr {$y - 0.115}] [expr {max($gate_x, $x) + 0.23}] [expr {$y + 0.115}]
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    return $y
}

# gate contact at x on y, its metal1 run up or down to a via1 at via_y,
# for contacts of their own on a multi-finger device
proc gate_drop {x y via_y} {
    rect m1 [expr {$x - 0.23}] [expr {min($y - 0.115, $via_y - 0.18)}] [expr {$x + 0.23}] [expr {max($y + 0.115, $via_y + 0.18)}]
    via via1 [expr {$x - 0.13}] [expr {$via_y - 0.13}] [expr {$x + 0.13}] [expr {$via_y + 0.13}]
}

# NMOS gate contact above the device
proc gate_cut {gate_x x top} {
    gate_bar $gate_x $x [expr {$top + 0.275}]
}

# m2 from a via1 column up through the VDD5 rail
proc vdd_riser {x bottom} {
    global height rail
    rect m2 [expr {$x - 0.18}] $bottom [expr {$x + 0.18}] [expr {$height - 1.4}]
    via via1 [expr {$x - 0.13}] [expr {$height - $rail + 0.5}] [expr {$x + 0.13}] [expr {$height - 1.5}]
}

# An NMOS of width nw at xn beside a PMOS of width pw and nf fingers at xp
# in the strip above RT. The NMOS source is its left strip, and the PMOS
# strips alternate from a source at the right end. The input is a via1
# left of the NMOS, and the output joins the NMOS right strip to the PMOS
# drains on metal2. Returns the input via and the drain strips.
proc pair {xn nw xp pw {nf 1}} {
    global nmos_bottom pmos_top pitch
    set ntop [expr {$nmos_bottom + $nw}]
    set pbottom [expr {$pmos_top - $pw}]
    nmos $nw $xn $nmos_bottom
    pmos $pw $xp $pmos_top $nf
    ring_tie $xn
    vss_drop [strip $xn -1] $nmos_bottom $ntop

    # sources and drains across the PMOS fingers
    set half [expr {$nf / 2.0}]
    set drains {}
    for {set finger 0} {$finger <= $nf} {incr finger} {
        set x [expr {$xp + ($finger - $half) * $pitch}]
        if {($finger + $nf) % 2 == 0} {
            vdd_rise $x $pbottom
        } else {
            column $x $pbottom $pmos_top
            lappend drains $x
        }
    }

    # gate contacts joined and taken over to the NMOS
    set gate_y [expr {$pbottom - 0.32}]
    set spread [expr {($half - 0.5) * $pitch}]
    rect m1 [expr {$xp - $spread - 0.23}] [expr {$gate_y - 0.115}] [expr {$xp + $spread + 0.23}] [expr {$gate_y + 0.115}]
    set jog [expr {($xn + 1.21 + $xp - $spread - 1.54) / 2}]   ;# between the NMOS tap and the n-well
    set in_y [gate_cut $xn [expr {$xn - 0.85}] $ntop]
    rect m1 $xn [expr {$ntop + 0.16}] [expr {$jog + 0.15}] [expr {$ntop + 0.39}]
    rect m1 [expr {$jog - 0.15}] [expr {min($gate_y, $ntop + 0.275) - 0.115}] [expr {$jog + 0.15}] [expr {max($gate_y, $ntop + 0.275) + 0.115}]
    rect m1 [expr {$jog - 0.15}] [expr {$gate_y - 0.115}] [expr {$xp - $spread}] [expr {$gate_y + 0.115}]

    # output
    set out [strip $xn 1]
    column $out $nmos_bottom $ntop
    set drain [lindex $drains 0]
    rect m2 [expr {$out - 0.18}] [expr {$ntop - 0.35}] [expr {$drain + 0.18}] [expr {$pbottom + 0.4}]
    if {[llength $drains] > 1} {
        rect m2 [expr {$drain - 0.18}] [expr {$pmos_top - 1.0}] [expr {[lindex $drains end] + 0.18}] [expr {$pmos_top - 0.6}]
    }
    return [list [expr {$xn - 0.85}] $in_y $drains]
}

# A strip NMOS ring reaches VSS through the top side of the RT ring.
proc ring_tie {x} {
    global res_y ring_metal nmos_bottom
    rect m1 [expr {$x - 0.9}] [expr {$res_y + $ring_metal - 0.05}] [expr {$x + 0.9}] [expr {$nmos_bottom - 0.6}]
}

# A column NMOS ring reaches the VSS spine on its lower side.
proc spine_tie {bottom} {
    global column_x spine_x
    rect m1 [expr {$column_x + 0.9}] [expr {$bottom - 0.77}] [expr {$spine_x + 0.3}] [expr {$bottom - 0.54}]
}

units microns
drc off
load $cell -silent

# RAILS

rect m1 0 0 $width $rail
rect m1 0 [expr {$height - $rail}] $width $height

# RT AND RQ

# One group of 41 segments along x, the outer two dummies. RT runs over
# segments 1 to 27 from TD at the left end of segment 1 to TS at the right
# end of segment 27. RQ runs over segments 28 to 39 from QB at the right
# end of segment 28 to VDD5 at the right end of segment 39.
lassign [pad_span] pad_inner pad_outer
device res_high_po_0p35 "w 0.35 l $res_l nx 41 viagl 100 viagr 100" ppres $res_x $res_y 90
for {set segment 0} {$segment < 41} {incr segment} {
    lappend segment_y [expr {$res_y + ($segment - 20) * $res_pitch}]
}
set pads [dict create \
    left [list [expr {$res_x - $pad_outer}] [expr {$res_x - $pad_inner}]] \
    right [list [expr {$res_x + $pad_inner}] [expr {$res_x + $pad_outer}]]]
foreach side {left right} {
    lassign [dict get $pads $side] x0 x1
    rect m1 $x0 [expr {$res_y - $ring_metal}] $x1 [lindex $segment_y 0]
    rect m1 $x0 [lindex $segment_y end] $x1 [expr {$res_y + $ring_metal}]
}
foreach {first last side} {1 27 right 28 39 left} {
    for {set lower $first} {$lower < $last} {incr lower} {
        lassign [dict get $pads $side] x0 x1
        rect m1 $x0 [expr {[lindex $segment_y $lower] - 0.125}] $x1 [expr {[lindex $segment_y [expr {$lower + 1}]] + 0.125}]
        set side [expr {$side eq "left" ? "right" : "left"}]
    }
}
set pad_left [expr {$res_x - ($pad_inner + $pad_outer) / 2}]
set pad_near [expr {$res_x + $pad_inner + 0.5}]
set td_y [lindex $segment_y 1]
set ts_y [lindex $segment_y 27]
set qb_y [lindex $segment_y 28]
set vdd_y [lindex $segment_y 39]

# CT

set mim_bottom [mim_on_vss $mim $mim_left $mim_top]

# The generator ties the bottom plate to a metal4 strip along the right
# side, so the top plate leaves downwards and turns to the TS trunk.
set x [expr {$mim_left + 26.5}]
set y [expr {$mim_bottom - 0.85}]
rect m4 [expr {$x - 0.5}] [expr {$y - 0.35}] [expr {$x + 0.5}] [expr {$mim_bottom + 0.9}]
hwire m4 $x $trunk_x $y 0.35
rect m4 [expr {$trunk_x - 0.5}] [expr {$y - 0.35}] [expr {$trunk_x + 0.5}] [expr {$mpc_bottom + 1.3}]

pad_cut $trunk_x $ts_y
stack $trunk_x $ts_y {via2 via3}

# STRIP

# MSN and MSP make sd0 from HOLD, MRN1 and MRP1 make sdb, MRN2 and MRP2
# make SD, MST and MEN pull QB down to kk, and MIN and MIP make HON. MQT
# pulls EN up.
lassign [pair 1.6 1 5.345 2 2] hold_x hold_y sd0_drains
lassign [pair 9.09 2 12.44 1] sd0_x sd0_y sdb_drains
lassign [pair 15.79 2 20.325 2 4] sdb_x sdb_y sd_drains

# MST and MEN are the two fingers of one NMOS, on strips kk, their
# junction and QB, with a gate contact each: EN on the left, SD on the
# right.
set mst_x 25.255
set ntop [expr {$nmos_bottom + 2}]
set pbottom [expr {$pmos_top - 2}]
set gate_y [expr {$pbottom - 0.32}]
nmos 2 $mst_x $nmos_bottom 2
ring_tie $mst_x
set mst_kk [expr {$mst_x - $pitch}]
set mst_qb [expr {$mst_x + $pitch}]
column $mst_kk $nmos_bottom $ntop
column $mst_qb $nmos_bottom $ntop
set sd_y [expr {$ntop + 0.275}]
set mst_gate [expr {$mst_x + $pitch / 2}]
gate_drop $mst_gate $sd_y [expr {$sd_y + 0.1}]
set men_gate [expr {$mst_x - $pitch / 2}]
set en_y [expr {$sd_y + 0.6}]
gate_drop $men_gate $sd_y $en_y

# HON STAGE
# MIP and MQT are the two fingers of one PMOS, on strips HON, VDD5 and EN,
# with a gate contact each: QB and TS.
set xq 28.47
set xc 32.215
set qtop [expr {$nmos_bottom + 1}]
nmos 1 $xq $nmos_bottom
pmos 2 $xc $pmos_top 2
ring_tie $xq
vss_drop [strip $xq -1] $nmos_bottom $qtop
set hon_out [strip $xq 1]
column $hon_out $nmos_bottom $qtop
set hon_p [expr {$xc - $pitch}]
set en_p [expr {$xc + $pitch}]
column $hon_p $pbottom $pmos_top
vdd_rise $xc $pbottom
column $en_p $pbottom $pmos_top
rect m2 [expr {$hon_out - 0.18}] [expr {$qtop - 0.35}] [expr {$hon_p + 0.18}] [expr {$pbottom + 0.4}]

# QB onto MIN and MIP
set qb_x_in [expr {$xq - 0.85}]
set qb_y_in [gate_cut $xq $qb_x_in $qtop]
set jog [expr {($xq + 1.21 + $xc - $pitch / 2 - 1.54) / 2}]
rect m1 $xq [expr {$qtop + 0.16}] [expr {$jog + 0.15}] [expr {$qtop + 0.39}]
rect m1 [expr {$jog - 0.15}] [expr {$gate_y - 0.115}] [expr {$jog + 0.15}] [expr {$qtop + 0.39}]
rect m1 [expr {$jog - 0.15}] [expr {$gate_y - 0.115}] [expr {$xc - $pitch / 2 + 0.23}] [expr {$gate_y + 0.115}]

# MQT's gate down to metal4 and over to the TS trunk, the cut below the
# gate contact and clear of the drain columns
set x [expr {$xc + $pitch / 2}]
set cut_y [expr {$gate_y - 0.38}]
gate_drop $x $gate_y $cut_y
stack $x $cut_y {via2 via3}
hwire m4 $x $trunk_x $cut_y 0.25

# EN from MQT over to MEN on metal3
stack $en_p $en_y via2
stack $men_gate $en_y via2
hwire m3 $men_gate $en_p $en_y

# HOLD stub
stub $hold_x $hold_y

# sd0 over to MRN1 and MRP1
hwire m2 [lindex $sd0_drains 0] $sd0_x $sd0_y

# sdb over to MRN2 and MRP2
set drain [lindex $sdb_drains 0]
vwire m2 $drain $sdb_y [expr {$pmos_top - 0.6}] 0.18
hwire m2 $drain $sdb_x $sdb_y

# SD over to MST, its stub, and down and across to the column on metal4
hwire m2 [lindex $sd_drains 0] $mst_gate $sd_y
set sd_stub [lindex $sd_drains end]
stub $sd_stub [expr {$pmos_top - 0.8}]
vwire m2 $sd_down_x $sd_across_y $sd_y
hwire m2 $sd_down_x $hop_x $sd_across_y
stack $hop_x $sd_across_y {via2 via3}
hwire m4 $hop_x $sd_column_x $sd_across_y

# QB from MST to MIN and MIP, and down to RQ
hwire m2 $mst_qb $qb_x_in $qb_y_in
vwire m2 $mst_qb $qb_y [expr {$nmos_bottom + 0.3}]
pad_cut $pad_near $qb_y
hwire m2 $mst_qb $qb_x $qb_y

# kk down from MST and under QB on metal1
vwire m2 $mst_kk $kk_y [expr {$nmos_bottom + 0.3}] 0.18
stack $mst_kk $kk_y via1
hwire m1 $mst_kk $kk_x $kk_y
stack $kk_x $kk_y via1
hwire m2 $kk_x [strip $column_x 1] $kk_y

# HON stub, and down and across to the column on metal4
set hon_stub $hon_p
stub $hon_stub [expr {$pmos_top - 1.0}]
vwire m2 $hon_out $hon_y [expr {$nmos_bottom + 0.3}]
hwire m2 $hon_out $hop_x $hon_y
stack $hop_x $hon_y {via2 via3}
hwire m4 $hop_x $hon_x $hon_y 0.2
stack $hon_x $hon_y {via2 via3}

# RQ to the VDD5 rail
pad_cut $pad_near $vdd_y
hwire m2 $pad_near $riser_x $vdd_y
vdd_riser $riser_x $vdd_y

# COLUMN

# MDS, MBT, MTD1 and MBN stand one above the other right of the group,
# MBP and MBS above them in one n-well, and MKT, MKN and MPC at the top.
# QB and honb run up their left side, and HON, SD and the VSS spine up
# their right side.
rect m1 [expr {$spine_x - 0.3}] 0 [expr {$spine_x + 0.3}] [expr {$mpc_bottom - 0.5}]

# MDS
set bottom $mds_bottom
nmos 4 $column_x $bottom
vss_drop [strip $column_x 1] $bottom [expr {$bottom + 4}]
column [strip $column_x -1] $bottom [expr {$bottom + 4}]
set y [gate_cut $column_x [expr {$column_x + 1.1}] [expr {$bottom + 4}]]
hwire m2 [expr {$column_x + 1.1}] $hon_x $y
vwire m2 $hon_x $y $hon_y

# TD from segment 1 across the bottom. The cut sits 0.05 um above the
# pad centre to keep its metal1 clear of the VSS rail.
set y [expr {$td_y + 0.05}]
pad_cut $pad_left $y
hwire m2 $pad_left [strip $column_x -1] $y
vwire m2 [strip $column_x -1] $y [expr {$bottom + 1}] 0.18

# MBT, with its VSS strip under TD
set bottom $mbt_bottom
set y [expr {$bottom + 0.5}]
nmos 1 $column_x $bottom
spine_tie $bottom
vss_drop [strip $column_x -1] $bottom [expr {$bottom + 1}]
column [strip $column_x 1] $bottom [expr {$bottom + 1}]
stack [strip $column_x 1] $y via2
hwire m3 $honb_x [strip $column_x 1] $y
set honb_bottom $y
set y [gate_cut $column_x $sd_column_x [expr {$bottom + 1}]]
stack $sd_column_x $y {via2 via3}
vwire m4 $sd_column_x $y $sd_across_y

# MTD1, TS from the trunk on metal4
set bottom $mtd1_bottom
set y [expr {$bottom + 0.5}]
nmos 1 $column_x $bottom
spine_tie $bottom
column [strip $column_x 1] $bottom [expr {$bottom + 1}]
stack [strip $column_x 1] $y {via2 via3}
hwire m4 $trunk_x [strip $column_x 1] $y 0.3
column [strip $column_x -1] $bottom [expr {$bottom + 1}]
vwire m2 [strip $column_x -1] [expr {$mds_bottom + 4}] $y 0.18
set y [gate_cut $column_x [expr {$column_x - 1.1}] [expr {$bottom + 1}]]
hwire m2 $qb_x [expr {$column_x - 1.1}] $y
vwire m2 $qb_x $y $qb_y

# MBN
set bottom $mbn_bottom
set y [expr {$bottom + 0.5}]
nmos 1 $column_x $bottom
spine_tie $bottom
vss_drop [strip $column_x 1] $bottom [expr {$bottom + 1}]
column [strip $column_x -1] $bottom [expr {$bottom + 1}]
stack [strip $column_x -1] $y via2
hwire m3 $honb_x [strip $column_x -1] $y
set y [gate_cut $column_x [expr {$column_x + 1.1}] [expr {$bottom + 1}]]
hwire m2 [expr {$column_x + 1.1}] $hon_x $y

# MBP, its ring tied up to the MBS source
set top $mbp_top
set bottom [expr {$top - 1}]
set y [expr {$top - 0.5}]
pmos 1 $column_x $top
column [strip $column_x -1] $bottom $top
stack [strip $column_x -1] $y via2
hwire m3 $honb_x [strip $column_x -1] $y
column [strip $column_x 1] $bottom $top
set y [gate_bar $column_x [expr {$column_x + 1.1}] [expr {$bottom - 0.32}]]
hwire m2 [expr {$column_x + 1.1}] $hon_x $y
set y [expr {$top + 0.65}]
stack [strip $column_x -1] $y via1
vwire m2 [strip $column_x -1] $y [expr {$mbs_top - 0.5}] 0.18

# MBS, VDD5 down from the MPC riser on metal3 and hn over to MBP
set top $mbs_top
set bottom [expr {$top - 1}]
set y [expr {$top - 0.5}]
pmos 1 $column_x $top
column [strip $column_x -1] $bottom $top
rect m1 [expr {[strip $column_x -1] - 0.2}] [expr {$bottom + 0.06}] [expr {[strip $column_x -1] + 0.2}] [expr {$top + 0.8}]
stack [strip $column_x -1] $y via2
vwire m3 [strip $column_x -1] $y [expr {$height - $rail + 0.5}]
stack [strip $column_x -1] [expr {$height - $rail + 0.5}] via2
column [strip $column_x 1] $bottom $top
vwire m2 [strip $column_x 1] [expr {$mbp_top - 0.5}] $y 0.18
set y [gate_bar $column_x $sd_column_x [expr {$bottom - 0.32}]]
stack $sd_column_x $y {via2 via3}
vwire m4 $sd_column_x $y $sd_across_y

# MKT
set bottom $mkt_bottom
nmos 2 $column_x $bottom
spine_tie $bottom
vss_drop [strip $column_x -1] $bottom [expr {$bottom + 2}]
column [strip $column_x 1] $bottom [expr {$bottom + 2}]
set y [gate_cut $column_x [expr {$column_x + 1.1}] [expr {$bottom + 2}]]
stack [expr {$column_x + 1.1}] $y {via2 via3}
hwire m4 $trunk_x [expr {$column_x + 1.1}] $y 0.3

# MKN, with QB up from RQ on metal1 under kk
set bottom $mkn_bottom
nmos 1 $column_x $bottom
spine_tie $bottom
column [strip $column_x -1] $bottom [expr {$bottom + 1}]
column [strip $column_x 1] $bottom [expr {$bottom + 1}]
vwire m2 [strip $column_x 1] $kk_y [expr {$bottom + 0.5}] 0.18
set y [gate_cut $column_x [expr {$column_x + 1.1}] [expr {$bottom + 1}]]
hwire m2 [expr {$column_x + 1.1}] $hon_x $y
vwire m2 $hon_x $y $hon_y
set y [expr {$bottom + 0.5}]
stack $qb_x $qb_y via1
vwire m1 $qb_x $qb_y $y
stack $qb_x $y via1
hwire m2 $qb_x [strip $column_x -1] $y

# MPC, its gate on honb
set bottom $mpc_bottom
nmos 2 $column_x $bottom
spine_tie $bottom
column [strip $column_x -1] $bottom [expr {$bottom + 2}]
vdd_riser [strip $column_x -1] $bottom
column [strip $column_x 1] $bottom [expr {$bottom + 2}]
set y [gate_cut $column_x [expr {$column_x - 1.1}] [expr {$bottom + 2}]]
hwire m2 $honb_x [expr {$column_x - 1.1}] $y 0.25
stack $honb_x $y via2
vwire m3 $honb_x $honb_bottom $y
set y [expr {$bottom + 1}]
set x [expr {$column_x + 1.4}]
hwire m2 [strip $column_x 1] $x $y
stack $x $y {via2 via3}
hwire m4 $trunk_x $x $y 0.3

# PORTS

finish [list [list HOLD $hold_x] [list SD $sd_stub] [list HON $hon_stub]]
