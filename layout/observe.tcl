source [file join [file dirname [info script]] inv1.tcl]

# Inverter with the gate line down the middle and the drain on the right.
# Returns the drain column and the top of its metal2 line.
proc stage {pname nname x pw nw ring} {
    global vss_ring
    lassign [mos $pname pfet_g5v0d10v5 $pw 0.5 1 $x $ring] pbottom ptop pgate pitch
    lassign [mos $nname nfet_g5v0d10v5 $nw 0.5 1 $x $vss_ring] nbottom ntop ngate
    set source [expr {$x - $pitch / 2.0}]
    set drain [expr {$x + $pitch / 2.0}]
    wire metal1 $source $ptop $source $ring 0.23
    wire metal1 $source $nbottom $source $vss_ring 0.23
    wire metal1 $x $pgate $x $ngate
    set pmid [expr {($pbottom + $ptop) / 2.0}]
    set nmid [expr {($nbottom + $ntop) / 2.0}]
    via $drain $pmid
    via $drain $nmid
    wire metal2 $drain $pmid $drain $nmid
    return [list $drain $pmid]
}

drc off
load observe
box values 0 0 0 0
units microns

# PLACEMENT
set x0 1.5                           ;# replica starts 1.5 from the edge
set mpc [expr {$x0 + 10.0}]          ;# clear of the DETN stub and MN1
set mpe [expr {$mpc + 3.1}]
set mnk [expr {$mpe + 3.25}]          ;# upright, between the MNE and MNA rings
set mnk_y 13.2                        ;# source row on the VSS rail
set mpa [expr {$mpe + 6.5}]
set mpb [expr {$mpa + 3.1}]
set vdd18_ring [expr {$height - 3.5}] ;# clear of the VDD5 rail
set width [expr {ceil(($mpb + 3.04) * 10) / 10.0}]   ;# MPB well ends 1.5 from the edge

# REPLICA OF INV1
# MPD is held on, its gate line runs down into the VSS rail
lassign [inv1 $x0 $vss_ring] mpd out_column
wire metal2 $out_column $out_track $mpc $out_track 0.3
via $mpc $out_track
box values [expr {$out_column + 0.3}] [expr {$out_track - 0.15}] [expr {$out_column + 0.9}] [expr {$out_track + 0.15}]
label REP c metal2

# VDD5 INVERTERS
lassign [stage XMPC XMNC $mpc 1 0.42 $vdd_ring] detb
lassign [stage XMPE XMNE $mpe 2 1 $vdd_ring] det
wire metal1 $detb 10.0 $mpe 10.0 0.3
via $detb 10.0

# WEAK PULL-DOWN
# MNK stands under the gap between the two n-wells. Its source row sits on
# the VSS rail, and DET crosses above it.
set det_track 25.0
lassign [upright_nmos XMNK 0.42 20 $mnk $mnk_y] - drain column gate
wire metal1 $column $drain $column $det_track 0.42

# VDD18 INVERTERS
lassign [stage XMPA XMNA $mpa 4 2 $vdd18_ring] obsb
lassign [stage XMPB XMNB $mpb 8 4 $vdd18_ring] trig_obs trig_top
wire metal1 $det $det_track $mpa $det_track 0.3
via $det $det_track
wire metal1 $obsb 9.5 $mpb 9.5 0.3
via $obsb 9.5

# N-WELLS AND RAILS
# A 0.5 um pfet well reaches 1.54 from its centre. The VDD18 well, down to the
# bottom of MPB, stays far from the VDD5 one (hvnwell.8 asks for 2 um).
rect nwell $x0 $well_bottom [expr {$mpe + 1.54}] [expr {$vdd_ring + 0.475}]
rect nwell [expr {$mpa - 1.54}] [expr {$vdd18_ring - 10.145}] \
    [expr {$mpb + 1.54}] [expr {$vdd18_ring + 0.475}]
pin VSS metal1 0 0 $width 3
pin VDD5 metal1 0 [expr {$height - 3}] $width $height

# PORT STUBS
set det_stub [expr {$mpe + 1.5}]
stub DET $det_stub $det_track
via $det_stub $det_track
set vdd18_stub $gate
stub VDD18 $vdd18_stub $mnk_y
via $vdd18_stub $mnk_y
wire metal2 $vdd18_stub $vdd18_ring [expr {$mpb - 0.395}] $vdd18_ring 0.3
via [expr {$mpa - 0.395}] $vdd18_ring
via [expr {$mpb - 0.395}] $vdd18_ring
stub TRIG_OBS $trig_obs $trig_top

# OUTPUT
finish observe
puts "observe: width $width height $height"
quit -noprompt
