# end pads of a resistor segment, as distances from its centre
proc pad_span {} {
    global res_l
    list [expr {$res_l / 2 - 0.055}] [expr {$res_l / 2 + 2.05}]
}

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Both metals are grown by 0.05 um around the via, which covers the
# one-direction enclosure rules of via1, via2 and via3.
proc via {type x0 y0 x1 y1} {
    foreach metal [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $type] {
        rect $metal [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    }
    rect $type $x0 $y0 $x1 $y1
}

# The generator draws into a cell of its own, which is placed with the
# centre of the anchor layer on (x, y) and then flattened.
proc device {type params anchor x y {orient 0}} {
    global cell
    units internal
    set part [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$params]
    units microns
    load $part
    box values -100 -100 100 100
    select area $anchor
    lassign [select bbox] x0 y0 x1 y1
    select clear
    load $cell
    getcell $part $orient child [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] parent $x $y
    flatten -doinplace
    select clear
    cellname delete $part
}

# Labels the rails and the top ends of the metal2 stubs as ports, given as
# {name centre} or {name centre width}, and writes the cell out. Every cell
# has VSS below and VDD5 on top, 3 um of metal1 each, and its stubs end on
# the top edge. The core flips the upper row and lands a via2 and via3 on
# each stub just past that edge, so a cell keeps its own metal3 0.1 um and
# its MIM plates 1.1 um inside the top edge.
proc finish {stubs} {
    global cell width height rail
    set pins [list VDD5 m1 0 [expr {$height - $rail}] $width $height VSS m1 0 0 $width $rail]
    foreach stub $stubs {
        lassign $stub name centre stub_width
        if {$stub_width eq ""} {
            set stub_width 0.6
        }
        set half [expr {$stub_width / 2}]
        lappend pins $name m2 [expr {$centre - $half}] [expr {$height - 0.6}] [expr {$centre + $half}] $height
    }
    foreach {name layer x0 y0 x1 y1} $pins {
        box values $x0 $y0 $x1 $y1
        label $name FreeSans 0.5 0 0 0 center $layer
        port make
    }

    file mkdir build/layout
    cd build/layout
    save $cell
    gds write $cell
    quit -noprompt
}

# A group of nx res_high_po_0p35 segments of length res_l turned to lie
# along x, centred on (x, y), the outer two dummies. The dummies' end pads
# are tied by metal1 to the ring's long sides (ring_metal off the centre),
# and the segments between are joined in series at alternate ends, the
# join of segments 1 and 2 at the end named by first (left or right), so
# that the chain's ends are the pads of segments 1 and nx - 2. Returns the
# segment centres.
proc resistor_group {x y nx ring_metal first} {
    global res_l res_pitch
    lassign [pad_span] pad_inner pad_outer
    device res_high_po_0p35 "w 0.35 l $res_l nx $nx viagl 100 viagr 100" ppres $x $y 90
    set pads [dict create \
        left [list [expr {$x - $pad_outer}] [expr {$x - $pad_inner}]] \
        right [list [expr {$x + $pad_inner}] [expr {$x + $pad_outer}]]]
    for {set segment 0} {$segment < $nx} {incr segment} {
        lappend centres [expr {$y + ($segment - ($nx - 1) / 2.0) * $res_pitch}]
    }
    foreach side {left right} {
        lassign [dict get $pads $side] x0 x1
        rect m1 $x0 [expr {$y - $ring_metal}] $x1 [lindex $centres 0]
        rect m1 $x0 [lindex $centres end] $x1 [expr {$y + $ring_metal}]
    }
    set side $first
    for {set lower 1} {$lower < $nx - 2} {incr lower} {
        lassign [dict get $pads $side] x0 x1
        rect m1 $x0 [expr {[lindex $centres $lower] - 0.125}] $x1 [expr {[lindex $centres [expr {$lower + 1}]] + 0.125}]
        set side [expr {$side eq "left" ? "right" : "left"}]
    }
    return $centres
}

# A square MIM of the given side with its top-left corner at (left, top),
# its bottom plate brought down on metal3 to the VSS rail. The generator
# puts the bottom-plate contact strip on the right, or along the top with
# orient 270. Returns the bottom edge of the plate.
proc mim_on_vss {side left top {orient 0}} {
    set x [expr {$left + $side / 2}]
    set bottom [expr {$top - $side}]
    device cap_mim_m3_1 "w $side l $side" mimcap $x [expr {$top - $side / 2}] $orient
    rect m3 [expr {$x - 8}] 0.4 [expr {$x + 8}] $bottom
    via via2 [expr {$x - 7.5}] 0.8 [expr {$x + 7.5}] 2.2
    via via1 [expr {$x - 7.5}] 0.8 [expr {$x + 7.5}] 2.2
    return $bottom
}
