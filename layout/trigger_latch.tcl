source [file join [file dirname [info script]] inv1.tcl]

# KEEPER SIZES
# The placement follows these, and MKP sets the hysteresis.
set keeper_pw 0.42
set keeper_pl 1.2
set keeper_nw 0.42
set keeper_nl 10.0

drc off
load trigger_latch
box values 0 0 0 0
units microns

# PLACEMENT
# MKN stands upright at the left edge, under the MKP well.
set mkn 2.85                                             ;# HVI 1.5 from the edge
set mkn_y [expr {3.055 + ($keeper_nl + 0.29) / 2.0}]    ;# source row on the VSS rail
set inv2 7.4                                             ;# MN2 ring clear of MKN
set keeper_drain [expr {$inv2 - 2.625}]                 ;# tap rings 0.6 apart
set mkp [expr {$keeper_drain - ($keeper_pl + 0.29) / 2.0}]
set set_stub [expr {$inv2 + 0.7}]
set dis_stub [expr {$set_stub + 2.1}]
set mp2 [expr {$inv2 + 0.095}]                           ;# centred between the MKP and MPD tap rings
set hold_stub [expr {$keeper_drain + 1.1}]               ;# between the SET and HOLD columns
set hold_track 9.0                                       ;# above the MN2 ring
set keeper_track [expr {$mkn_y + $keeper_nl / 2.0 + 2.2}]  ;# MKN drain over to the SET column
set set_track 10.0
set width [expr {ceil(($inv2 + 1.6 + $inv1_width + 1.5) * 10) / 10.0}]   ;# 1.6 for the DIS stub
set x0 [expr {$width - 1.5 - $inv1_width}]               ;# INV1 ends 1.5 from the edge

# INV1 AND MNS
set mns [expr {$x0 + 1.935}]                             ;# under MPD, which shares its gate
lassign [mos XMNS nfet_g5v0d10v5 1 0.5 1 $mns $vss_ring] bottom top gate pitch
lassign [inv1 $x0 $gate] mpd out_column
wire metal1 [expr {$mns - $pitch / 2.0}] $bottom [expr {$mns - $pitch / 2.0}] $vss_ring 0.23
set drain [expr {$mns + $pitch / 2.0}]
via $drain [expr {($bottom + $top) / 2.0}]
wire metal2 $drain [expr {($bottom + $top) / 2.0}] $drain $out_track 0.3

# INV2
# HOLD leaves XMP2 from its middle column, which is off the XMN2 drain
# column, so it jogs over on metal2.
lassign [mos XMP2 pfet_g5v0d10v5 4 0.5 2 $mp2 $vdd_ring] pbottom ptop pgate pitch
lassign [mos XMN2 nfet_g5v0d10v5 4 0.5 1 $inv2 $vss_ring] nbottom ntop ngate
foreach x [list [expr {$mp2 - $pitch}] [expr {$mp2 + $pitch}]] {
    wire metal1 $x $ptop $x $vdd_ring 0.23
}
set source [expr {$inv2 + $pitch / 2.0}]
wire metal1 $source $nbottom $source $vss_ring 0.23
wire metal1 [expr {$mp2 - 0.51}] $pgate [expr {$mp2 + 0.51}] $pgate 0.23
wire metal1 $inv2 $pgate $inv2 $ngate
set hold [expr {$inv2 - $pitch / 2.0}]
set pmiddle [expr {($pbottom + $ptop) / 2.0}]
set nmiddle [expr {($nbottom + $ntop) / 2.0}]
via $mp2 $pmiddle
via $hold $nmiddle
wire metal2 $mp2 $pmiddle $hold $pmiddle
wire metal2 $hold $pmiddle $hold $nmiddle

# KEEPER
# The MKN source row sits on the VSS rail. The keeper gates meet HOLD on
# its track.
lassign [mos XMKP pfet_g5v0d10v5 $keeper_pw $keeper_pl 1 $mkp $vdd_ring] pbottom ptop pgate pitch
lassign [upright_nmos XMKN $keeper_nw $keeper_nl $mkn $mkn_y] - ndrain ncolumn ngate
set source [expr {$mkp - $pitch / 2.0}]
wire metal1 $source $ptop $source $vdd_ring 0.23
wire metal1 $mkp $pgate $mkp $hold_track
wire metal1 $ncolumn $ndrain $ncolumn $keeper_track 0.42
via $ncolumn $keeper_track
wire metal2 $ncolumn $keeper_track $keeper_drain $keeper_track 0.3
via $keeper_drain [expr {($pbottom + $ptop) / 2.0}]
wire metal2 $keeper_drain [expr {($pbottom + $ptop) / 2.0}] $keeper_drain $set_track

# CROSS-COUPLING
# SET crosses the HOLD column on metal1 above MN2, HOLD crosses the SET column the same way
wire metal1 $keeper_drain $set_track $set_stub $set_track 0.3
via $keeper_drain $set_track
via $set_stub $set_track
wire metal2 $set_stub $out_track $out_column $out_track 0.3
wire metal1 $ngate $hold_track $hold $hold_track 0.3
via $hold $hold_track

# N-WELL AND RAILS
rect nwell [expr {$mkp - [ring_half $keeper_pl 1] - 0.475}] $well_bottom \
    [expr {$x0 + $inv1_well}] [expr {$vdd_ring + 0.475}]
pin VSS metal1 0 0 $width 3
pin VDD5 metal1 0 [expr {$height - 3}] $width $height

# PORT STUBS
stub SET $set_stub $out_track
stub DIS $dis_stub 10.0
wire metal2 $dis_stub 10.0 $mpd 10.0 0.3
via $mpd 10.0
via $hold_stub $hold_track
stub HOLD $hold_stub $hold_track

# OUTPUT
finish trigger_latch
puts "trigger_latch: width $width height $height"
quit -noprompt
