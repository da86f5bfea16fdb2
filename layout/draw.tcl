# ------------------------------------------------------------------------
# draw.tcl   Magic drawing procedures shared by the layout scripts
# ------------------------------------------------------------------------
# Coordinates are in um, snapped to the 5 nm manufacturing grid.

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc at {x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
}

# ------------------------------------------------------------------------
# vias, centred on x y
# ------------------------------------------------------------------------
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# The kit's via4 procedure draws no metal 4 landing, so one is painted here.
proc via4 {x y} {
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    sky130::via4_draw
}

proc stack23 {x y} {
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
}

# ------------------------------------------------------------------------
# taps and pins
# ------------------------------------------------------------------------
# A straight tap from x0 y0 to x1 y1 with local interconnect over it. Its
# contacts and metal 1 stop short of both ends, so a tap that meets
# another at a corner or a tee leaves their cuts apart.
proc tap_line {type x0 y0 x1 y1} {
    if {$type eq "n"} {set layers {nsd nsc}} else {set layers {psd psc}}
    lassign $layers diffusion contact
    rect $diffusion [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect li [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    set length [expr {max($x1 - $x0, $y1 - $y0) - 1.2}]
    if {$y0 == $y1} {set direction horz} else {set direction vert}
    at [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
    if {$direction eq "horz"} {
        sky130::draw_contact $length 0 0 0.08 0.17 $diffusion $contact li horz
        rect mcon [expr {$x0 + 0.6}] [expr {$y0 - 0.085}] [expr {$x1 - 0.6}] [expr {$y0 + 0.085}]
    } else {
        sky130::draw_contact 0 $length 0 0.08 0.17 $diffusion $contact li vert
        rect mcon [expr {$x0 - 0.085}] [expr {$y0 + 0.6}] [expr {$x0 + 0.085}] [expr {$y1 - 0.6}]
    }
    sky130::mcon_draw $direction
}

# A tap ring on the centre lines x0 .. x1 and y0 .. y1. An n ring also
# paints its well, 0.18 um beyond the tap. The kit's ring procedure paints
# its well or substrate type over the whole area inside, which wipes every
# well there, so a p ring around wells is drawn with this one.
proc tap_ring {type x0 y0 x1 y1} {
    tap_line $type $x0 $y0 $x1 $y0
    tap_line $type $x0 $y1 $x1 $y1
    tap_line $type $x0 $y0 $x0 $y1
    tap_line $type $x1 $y0 $x1 $y1
    if {$type eq "n"} {
        rect nwell [expr {$x0 - 0.265}] [expr {$y0 - 0.265}] [expr {$x1 + 0.265}] [expr {$y1 + 0.265}]
    }
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

# ------------------------------------------------------------------------
# subcells
# ------------------------------------------------------------------------
proc place {cell x y {orient ""}} {
    at 0 0
    getcell $cell {*}$orient child 0 0 parent [grid $x]um [grid $y]um
}
