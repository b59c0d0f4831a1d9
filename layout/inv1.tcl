# ROW GEOMETRY
# Both leaf cells share the height of the other row cells, so that INV1 and
# its replica line up.
set height 43.0
set vdd_ring [expr {$height - 2.5}]   ;# pfet ring tops, inside the VDD5 rail
set vss_ring 2.5                      ;# nfet ring bottoms, inside the VSS rail
set out_track 6.5                     ;# SET or REP leaves INV1 here
set detn_track 8.0
set well_bottom [expr {$vdd_ring - 8.145}]   ;# under the INV1 pfets
set inv1_well 7.74                           ;# n-well of MPD and MP1
set inv1_width 8.305                         ;# out to the MN1 HVI edge

# DRAWING HELPERS
set devices {}

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# straight run from point to point, squared off half a width past each end
proc wire {layer x0 y0 x1 y1 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

proc via {x y} {
    foreach layer {metal1 metal2} {
        wire $layer $x [expr {$y - 0.06}] $x [expr {$y + 0.06}] 0.26
    }
    wire via1 $x $y $x $y 0.26
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# port stub on metal2, ending on the top edge
proc stub {name x y} {
    global height
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] $height
    box values [expr {$x - 0.3}] [expr {$height - 0.6}] [expr {$x + 0.3}] $height
    label $name c metal2
    port make
}

# One kit device centred on x. A pfet hangs from its ring top at y with the
# gate contacts below, an nfet stands on its ring bottom at y with them above,
# and the ring side next to the rail gets metal1.
# Returns the diffusion bottom and top, the gate contact row and the S/D pitch.
proc mos {name model w l nf x y} {
    set pmos [string match pfet* $model]
    if {$pmos} {
        set options {topc 0 viagt 100}
    } else {
        set options {botc 0 viagb 100}
    }
    lappend ::devices $name
    box position $x $y
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf {*}$options
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] x0 y0 x1 y1
    select cell $name
    move w [expr {($x1 - $x0) / 2.0}]um
    if {$pmos} {
        move s [expr {$y1 - $y0}]um
    }
    select clear

    # the generator leaves 0.655 from ring centre to diffusion on the side
    # without poly contacts
    if {$pmos} {
        set top [expr {$y - 0.655}]
        set bottom [expr {$top - $w}]
        set gate [expr {$bottom - 0.32}]
    } else {
        set bottom [expr {$y + 0.655}]
        set top [expr {$bottom + $w}]
        set gate [expr {$top + 0.275}]
    }
    return [list $bottom $top $gate [expr {$l + 0.29}]]
}

# A single-finger nfet turned upright with its centre on (x, y), the source
# at the bottom, the drain at the top and the gate contact along the right
# side. The ring side with metal1 is on the left. Returns the source and
# drain rows, the S/D column and the gate contact column (offsets as drawn
# at W 0.42).
proc upright_nmos {name w l x y} {
    lappend ::devices $name
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name w $w l $l nf 1 botc 0 viagb 100
    select cell $name
    clockwise 90
    lassign [select bbox] x0 y0 x1 y1
    set dx [expr {$x - ($x0 + $x1) / 2.0}]
    set dy [expr {$y - ($y0 + $y1) / 2.0}]
    move e ${dx}um
    move n ${dy}um
    select clear
    set half [expr {($l + 0.29) / 2.0}]
    return [list [expr {$y - $half}] [expr {$y + $half}] [expr {$x - 0.155}] [expr {$x + 0.33}]]
}

# tap ring centre line from the gate centre, as the generator draws it
proc ring_half {l nf} {
    expr {$nf * ($l + 0.29) / 2.0 + 0.67}
}

# INV1
# MPD and MP1 side by side in one n-well from x0, MN1 under MP1. SET (REP in
# the replica) runs down the MP1 left column to the MN1 drain, and DETN has
# its own stub right of MP1. The MPD gate line runs down to gate_end.
# Returns the MPD centre and the SET column.
proc inv1 {x0 gate_end} {
    global vdd_ring vss_ring out_track detn_track

    set pd [expr {$x0 + 1.935}]     ;# n-well edge on x0
    set p1 [expr {$pd + 3.87}]      ;# n-wells abut
    set n1 [expr {$p1 + 0.355}]     ;# MN1 drain under the MP1 left column

    lassign [mos XMPD pfet_g5v0d10v5 6 0.5 2 $pd $vdd_ring] bottom top gate pitch
    mos XMP1 pfet_g5v0d10v5 6 0.5 2 $p1 $vdd_ring
    lassign [mos XMN1 nfet_g5v0d10v5 0.42 2 1 $n1 $vss_ring] nbottom ntop ngate npitch

    # MPD sources up to the rail
    foreach x [list [expr {$pd - $pitch}] [expr {$pd + $pitch}]] {
        wire metal1 $x $top $x $vdd_ring 0.23
    }

    # gate contacts of both fingers
    foreach x [list $pd $p1] {
        wire metal1 [expr {$x - 0.51}] $gate [expr {$x + 0.51}] $gate 0.23
    }

    # pu between the middle columns
    set pu [expr {$top - 1.0}]
    wire metal2 $pd $pu $p1 $pu 0.3
    via $pd $pu
    via $p1 $pu

    # SET from the MP1 outer columns down to MN1
    set left [expr {$p1 - $pitch}]
    set drain [expr {($nbottom + $ntop) / 2.0}]
    set strap [expr {$bottom + 1.0}]
    wire metal2 $left $strap [expr {$p1 + $pitch}] $strap 0.3
    via $left $strap
    via [expr {$p1 + $pitch}] $strap
    wire metal2 $left $strap $left $drain 0.3
    via $left $drain

    # MN1 source
    set source [expr {$n1 + $npitch / 2.0}]
    wire metal1 $source $nbottom $source $vss_ring 0.23

    # gates
    wire metal1 $pd $gate $pd $gate_end
    wire metal1 $p1 $gate $p1 $ngate

    # DETN stub
    set detn [expr {$p1 + 2.1}]
    wire metal2 $p1 $detn_track $detn $detn_track 0.3
    via $p1 $detn_track
    stub DETN $detn $detn_track

    return [list $pd $left]
}

# Flatten the kit devices, so that the cell is written as one .mag and one GDS
# cell. The GDS goes first because save renames the cell after its path.
proc finish {cell} {
    global devices
    foreach name $devices {
        flatten -doinplace $name
    }
    file mkdir build/layout
    gds write build/layout/$cell.gds
    save build/layout/$cell.mag
}
