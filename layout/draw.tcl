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
# {name centre} or {name centre width}, and writes the cell out.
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
