# ------------------------------------------------------------------------
# rows.tcl   device rows inside a well or substrate ring
# ------------------------------------------------------------------------
# The layout script that sources this file sets top_cell, cells, size(key)
# as {model finger_width length}, and track_pitch, ring_gap and
# island_gap. It also defines channel_end {name side net y}, which returns
# the x where a row's track of that net leaves for the channel, or an empty
# string for a net local to the row.

# One subcell an island, drawn by the kit's generator with gate pads on top.
proc device_cell {key nf} {
    lassign $::size($key) model w l
    set cell ${::top_cell}_${key}_$nf
    if {$cell ni $::cells} {
        lappend ::cells $cell
        load $cell -silent
        at 0 0
        set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
            [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
        sky130::sky130_fd_pr__${model}_draw $params
        load $::top_cell
    }
    return $cell
}

# An island with a dummy finger at each end. The strips given are the
# active ones; each dummy adds an outer strip that is tied to the inner one.
proc dummied {key strips gate} {
    set active [expr {[llength $strips] - 1}]
    return [list $key [list - {*}$strips -] [list dummy {*}[lrepeat $active $gate] dummy]]
}

# Width of a row from ring to ring.
proc row_width {islands} {
    set width 0.0
    foreach island $islands {
        lassign $island key strips
        set l [lindex $::size($key) 2]
        set width [expr {$width + ([llength $strips] - 1) * ($l + 0.29) + 0.29 + $::island_gap}]
    }
    return [expr {$width - $::island_gap + 2 * $::ring_gap}]
}

# ------------------------------------------------------------------------
# one row of islands inside one well or substrate ring
# ------------------------------------------------------------------------
# An island is {key strips gates}: strips lists the net of every source or
# drain strip ("-" for an inner node left unwired), gates one net or one
# net a finger. Strip tracks run over the diffusion (inside) or under it
# (below); gate tracks always run above. A dummy finger gets its gate and
# both strips joined on metal 1, so extraction sees g = d = s and LVS drops
# it. The ring is tied on the channel side, left or right, and every track
# runs out to the x that channel_end gives.
proc row {name ring_left ring_bottom side body body_net mode islands} {
    global track_pitch ring_gap island_gap

    # track lists and tallest finger
    set strip_nets {}
    set gate_nets  {}
    set tallest    0.0
    foreach island $islands {
        lassign $island key strips gates
        set tallest [expr {max($tallest, [lindex $::size($key) 1])}]
        foreach net $strips {
            if {$net ne "-" && $net ni $strip_nets} {lappend strip_nets $net}
        }
        foreach net $gates {
            if {$net ne "dummy" && $net ni $gate_nets} {lappend gate_nets $net}
        }
    }
    if {$body_net ni $strip_nets} {lappend strip_nets $body_net}

    # vertical budget
    set strip_count [llength $strip_nets]
    if {$mode eq "inside"} {
        set below 0.13
        if {0.6 + ($strip_count - 1) * $track_pitch + 0.3 > $tallest} {
            error "row $name: $strip_count tracks do not fit over its diffusion"
        }
    } else {
        set below [expr {0.6 + ($strip_count - 1) * $track_pitch + 0.19}]
    }
    set gate_base  [expr {$tallest + 0.935}]
    set above      [expr {$gate_base + ([llength $gate_nets] - 1) * $track_pitch + 0.19}]
    set y0         [grid [expr {$ring_bottom + $ring_gap + $below}]]
    set ring_top   [expr {$y0 + $above + $ring_gap}]
    set ring_right [expr {$ring_left + [row_width $islands]}]
    set ::row_box($name) [list $ring_left $ring_bottom $ring_right $ring_top]

    # track heights
    set index 0
    foreach net $strip_nets {
        if {$mode eq "inside"} {
            set track($net) [expr {$y0 + 0.6 + $index * $track_pitch}]
        } else {
            set track($net) [expr {$y0 - 0.6 - $index * $track_pitch}]
        }
        set low($net)  $ring_right
        set high($net) $ring_left
        incr index
    }
    set index 0
    foreach net $gate_nets {
        set gate_track($net) [expr {$y0 + $gate_base + $index * $track_pitch}]
        set gate_low($net)   $ring_right
        set gate_high($net)  $ring_left
        incr index
    }

    # islands, stubs, vias and dummy ties
    set x [expr {$ring_left + $ring_gap}]
    foreach island $islands {
        lassign $island key strips gates
        lassign $::size($key) model finger l
        set nf     [expr {[llength $strips] - 1}]
        set pitch  [expr {$l + 0.29}]
        set span   [expr {$nf * $pitch + 0.29}]
        set centre [expr {$x + $span / 2.0}]
        if {[string match pfet* $model]} {set poly_gap 0.32} else {set poly_gap 0.275}
        place [device_cell $key $nf] $centre [expr {$y0 + $finger / 2.0 + ($poly_gap + 0.035) / 2.0}]
        set top     [expr {$y0 + $finger}]
        set pad_top [expr {$top + $poly_gap + 0.115}]

        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $strips $j]
            if {$net eq "-"} continue
            set xs [expr {$centre + ($j - $nf / 2.0) * $pitch}]
            if {$mode ne "inside"} {
                rect m1 [expr {$xs - 0.115}] [expr {$track($net) - 0.13}] [expr {$xs + 0.115}] [expr {$y0 + 0.2}]
            }
            via1 $xs $track($net)
            set low($net)  [expr {min($low($net), $xs - 0.3)}]
            set high($net) [expr {max($high($net), $xs + 0.3)}]
        }
        for {set i 0} {$i < $nf} {incr i} {
            if {[llength $gates] == 1} {set net $gates} else {set net [lindex $gates $i]}
            set xg [expr {$centre + ($i - ($nf - 1) / 2.0) * $pitch}]
            if {$net eq "dummy"} {
                if {$i == 0} {
                    set outer 0; set inner 1; set toward 1
                } else {
                    set outer $nf; set inner [expr {$nf - 1}]; set toward -1
                }
                set xo [expr {$centre + ($outer - $nf / 2.0) * $pitch}]
                set xi [expr {$centre + ($inner - $nf / 2.0) * $pitch}]
                rect m1 [expr {min($xo, $xi) - 0.115}] [expr {$top - 0.4}] [expr {max($xo, $xi) + 0.115}] $top
                rect m1 [expr {$xo - 0.115}] [expr {$top - 0.4}] [expr {$xo + 0.115}] $pad_top
                rect m1 [expr {min($xo, $xo + 0.6 * $toward) - 0.115}] [expr {$pad_top - 0.23}] \
                    [expr {max($xo, $xo + 0.6 * $toward) + 0.115}] $pad_top
                continue
            }
            set pad [expr {$y0 + $finger + $poly_gap}]
            rect m1 [expr {$xg - 0.13}] $pad [expr {$xg + 0.13}] [expr {$gate_track($net) + 0.13}]
            via1 $xg $gate_track($net)
            set gate_low($net)  [expr {min($gate_low($net), $xg - 0.3)}]
            set gate_high($net) [expr {max($gate_high($net), $xg + 0.3)}]
        }
        set x [expr {$x + $span + $island_gap}]
    }

    # well or substrate ring, tied on the channel side
    if {$body eq "nwell"} {
        set ring {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set ring {plus_diff_type psd plus_contact_type psc sub_type pwell}
    }
    if {$side eq "left"} {
        lappend ring viagl 100
        set tie_x $ring_left
    } else {
        lappend ring viagr 100
        set tie_x $ring_right
    }
    at [expr {($ring_left + $ring_right) / 2.0}] [expr {($ring_bottom + $ring_top) / 2.0}]
    sky130::guard_ring [grid [expr {$ring_right - $ring_left}]] [grid [expr {$ring_top - $ring_bottom}]] \
        [dict merge $sky130::ruleset $ring]
    via1 $tie_x $track($body_net)
    set low($body_net)  [expr {min($low($body_net), $tie_x - 0.3)}]
    set high($body_net) [expr {max($high($body_net), $tie_x + 0.3)}]

    # tracks, run out to the channel where the net leaves the row
    foreach kind {strip gate} {
        if {$kind eq "strip"} {set nets $strip_nets} else {set nets $gate_nets}
        foreach net $nets {
            if {$kind eq "strip"} {
                set y $track($net); set x0 $low($net); set x1 $high($net)
            } else {
                set y $gate_track($net); set x0 $gate_low($net); set x1 $gate_high($net)
            }
            set end [channel_end $name $side $net $y]
            if {$end eq ""} {
                incr ::local_tracks($net)
            } elseif {$side eq "left"} {
                set x0 $end
            } else {
                set x1 $end
            }
            rect m2 [expr {$x0 - 0.19}] [expr {$y - 0.19}] [expr {$x1 + 0.19}] [expr {$y + 0.19}]
            set ::track_span($name,$kind,$net) [list $x0 $x1 $y]
        }
    }
}

# Every net local to rows must end in one track, or be joined.
proc check_local_tracks {} {
    foreach net [array names ::local_tracks] {
        if {$::local_tracks($net) > 1} {error "net $net has $::local_tracks($net) tracks and no spine"}
    }
}
