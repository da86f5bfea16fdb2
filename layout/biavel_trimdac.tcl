# ------------------------------------------------------------------------
# biavel_trimdac.tcl   Magic layout of the trim DAC
# ------------------------------------------------------------------------
# The unit sources form one common-centroid array in a vdd well, and the
# steering switches sit in a well of their own below it. The pins face the
# core to the west, the decode to the east and the bias block to the north.

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------
# device sizes
# ------------------------------------------------------------------------
# The schematic's sizes: a unit source of matching area in weak inversion,
# and a minimum switch finger for each unit on either side.
#   key       w       l       gate contact
set sizes {
    unit      3       20      top
    switch    0.42    0.5     bottom
}
foreach {key w l contact} $sizes {
    set size($key) [list $w $l $contact]
}
set strip_width 0.29

# ------------------------------------------------------------------------
# unit array
# ------------------------------------------------------------------------
# Fifteen rows of seven units, top row first: R is a reference diode
# unit, B the balance unit, D an inner dummy and a digit the bit a unit
# belongs to. Bit 0 stands on the centre. Each place of the upper left
# quarter (seven rows by three columns) is mirrored about both centre
# lines, and the places on the centre lines pair up about the centre,
# where the balance unit faces the inner dummy. The quarter was dealt so
# that the mean square distance from the centre of bits 5, 4 and 3, along
# either axis, is within 4% of the reference's, so a bowl-shaped gradient
# scales them alike; bits 2 and 1 have too few units to follow. No row
# holds more than three steered nets, the most its drain tracks allow. A
# ring of dummy units surrounds the array.
set pattern {
    5 4 R R R 4 5
    R 3 5 5 5 3 R
    R 4 R 5 R 4 R
    5 2 R B R 2 5
    R 5 5 5 5 5 R
    R 3 R 4 R 3 R
    5 4 R 5 R 4 5
    4 1 R 0 R 1 4
    5 4 R 5 R 4 5
    R 3 R 4 R 3 R
    R 5 5 5 5 5 R
    5 2 R D R 2 5
    R 4 R 5 R 4 R
    R 3 5 5 5 3 R
    5 4 R R R 4 5
}
set active_rows    15
set active_columns 7
set rows           [expr {$active_rows + 2}]
set columns        [expr {$active_columns + 2}]

# net of the unit at row r (0 at the bottom) and column c, dummies included
proc unit_net {r c} {
    global pattern rows columns active_columns
    if {$r == 0 || $r == $rows - 1 || $c == 0 || $c == $columns - 1} {
        return dummy
    }
    set symbol [lindex $pattern [expr {($rows - 2 - $r) * $active_columns + $c - 1}]]
    switch -- $symbol {
        R       {return idac}
        B       {return balance}
        D       {return dummy}
        default {return bit$symbol}
    }
}

# ------------------------------------------------------------------------
# floorplan constants (um)
# ------------------------------------------------------------------------
set row_pitch    7.0
set island_gap   1.2
set track_pitch  0.8
set bus_pitch    1.0
set ring_gap     1.5
set well_gap     2.0
set outer_gap    2.0
set nodes        {balance bit0 bit1 bit2 bit3 bit4 bit5}

lassign $size(unit) unit_w unit_l
set finger_pitch [expr {$unit_l + $strip_width}]
set island_width [expr {$finger_pitch + $strip_width}]
set island_pitch [expr {$island_width + $island_gap}]
set array_width  [expr {$columns * $island_pitch - $island_gap}]

# Heights from the diffusion bottom of a unit row: drain tracks below,
# the tap rail under them, and the gate bar along the top.
set gate_bar_low  [expr {$unit_w + 0.205}]
set gate_bar_high [expr {$unit_w + 0.435}]
set gate_bar_y    [expr {($gate_bar_low + $gate_bar_high) / 2.0}]
set tap_y         -2.9

# ------------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------------
proc device_cell {key fingers} {
    lassign $::size($key) w l contact
    set cell biavel_trimdac_${key}_$fingers
    if {[lsearch $::cells $cell] < 0} {
        lappend ::cells $cell
        load $cell -silent
        at 0 0
        if {$contact eq "top"} {set top 1; set bottom 0} else {set top 0; set bottom 1}
        set params [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] \
            [list w $w l $l nf $fingers guard 0 topc $top botc $bottom]]
        sky130::sky130_fd_pr__pfet_01v8_draw $params
        load biavel_trimdac
    }
    return $cell
}

# A device cell placed with its diffusion's lower left corner at x y.
proc place_device {key fingers x y} {
    lassign $::size($key) w l contact
    set span [expr {$fingers * ($l + $::strip_width) + $::strip_width}]
    if {$contact eq "top"} {set shift 0.18} else {set shift -0.18}
    place [device_cell $key $fingers] [expr {$x + $span / 2.0}] [expr {$y + $w / 2.0 + $shift}]
}

proc hwire {layer x0 x1 y {half 0.19}} {
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# ------------------------------------------------------------------------
# start
# ------------------------------------------------------------------------
snap internal
set cells {}
load biavel_trimdac
at 0 0

# ------------------------------------------------------------------------
# unit rows
# ------------------------------------------------------------------------
# Every unit has a diffusion of its own, drain strip west and vdd strip
# east, so all of them see the same edges whatever their neighbours, and
# the pitch is the same across the row. Drains reach metal 2 tracks under
# the row, vdd strips drop to the tap rail, reference drains join the gate
# bar above them, and a dummy's strips and gate all sit on vdd.
proc unit_row {r} {
    global columns island_pitch finger_pitch row_pitch track_pitch tap_y
    global gate_bar_low gate_bar_high gate_bar_y unit_w strip_width
    set y0 [expr {$r * $row_pitch}]

    # drain nets of the row and their tracks
    set drains {}
    for {set c 0} {$c < $columns} {incr c} {
        set net [unit_net $r $c]
        if {[string match bit* $net] || $net eq "balance"} {
            if {[lsearch $drains $net] < 0} {lappend drains $net}
        }
    }
    set drains [lsort $drains]
    set index 0
    foreach net $drains {
        set track($net) [expr {$y0 - 0.6 - $index * $track_pitch}]
        set east($net) 0.0
        incr index
    }

    # Runs of units between dummies share one gate rail each.
    set rails {}
    set rail {}
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$c * $island_pitch}]
        place_device unit 1 $x $y0
        set net [unit_net $r $c]
        set drain_x [expr {$x + $strip_width / 2.0}]
        set vdd_x   [expr {$drain_x + $finger_pitch}]

        rect m1 [expr {$vdd_x - 0.115}] [expr {$y0 + $tap_y}] [expr {$vdd_x + 0.115}] [expr {$y0 + 0.2}]
        if {$net eq "dummy"} {
            rect m1 [expr {$drain_x - 0.115}] [expr {$y0 + $tap_y}] [expr {$drain_x + 0.115}] [expr {$y0 + 0.2}]
        } elseif {$net eq "idac"} {
            rect m1 [expr {$drain_x - 0.115}] [expr {$y0 + $unit_w - 0.1}] [expr {$drain_x + 0.115}] [expr {$y0 + $gate_bar_low + 0.1}]
        } else {
            rect m1 [expr {$drain_x - 0.115}] [expr {$track($net) - 0.13}] [expr {$drain_x + 0.115}] [expr {$y0 + 0.2}]
            via1 $drain_x $track($net)
            set east($net) [expr {max($east($net), $drain_x)}]
        }

        # Gates: a dummy ties its bar to its vdd strip, and a run of units
        # shares a rail, which starts over the first drain strip so that a
        # reference unit there meets it.
        set x_bar1 [expr {$x + $finger_pitch - 0.02}]
        if {$net eq "dummy"} {
            rect m1 [expr {$vdd_x - 0.4}] [expr {$y0 + $unit_w - 0.1}] \
                [expr {$vdd_x + 0.115}] [expr {$y0 + $gate_bar_high}]
            if {[llength $rail]} {lappend rails $rail}
            set rail {}
        } else {
            if {![llength $rail]} {set rail [list [expr {$drain_x - 0.115}] $x_bar1]}
            lset rail 1 $x_bar1
        }
    }
    if {[llength $rail]} {lappend rails $rail}

    # gate rails, out to the idac bus on metal 2
    if {[llength $rails]} {
        set y [expr {$y0 + $gate_bar_y}]
        foreach rail $rails {
            lassign $rail rail_x0 rail_x1
            rect m1 $rail_x0 [expr {$y0 + $gate_bar_low}] $rail_x1 [expr {$y0 + $gate_bar_high}]
            via1 [expr {$rail_x1 - $finger_pitch / 2.0}] $y
        }
        set via_x [expr {[lindex $rails 0 1] - $finger_pitch / 2.0}]
        hwire m2 $via_x $::idac_x $y
        via2 $::idac_x $y
        lappend ::idac_reaches $y
    }

    # drain tracks, out to their buses on the west side
    foreach net $drains {
        hwire m2 $::bus_x($net) $east($net) $track($net)
        via2 $::bus_x($net) $track($net)
        lappend ::bus_reaches($net) $track($net)
    }

    # tap rail under the row
    tap_line n $::ring_x0 [expr {$y0 + $tap_y}] $::ring_x1 [expr {$y0 + $tap_y}]
}

# ring of the array well, and the buses either side of it
set ring_x0 [expr {-$ring_gap}]
set ring_x1 [expr {$array_width + $ring_gap}]
set ring_y0 [expr {$tap_y - 1.3}]
set ring_y1 [expr {($rows - 1) * $row_pitch + $gate_bar_high + 1.2}]
set idac_x  [expr {$ring_x1 + 2.0}]
set index 0
foreach net [lreverse $nodes] {
    set bus_x($net) [expr {$ring_x0 - 2.0 - $index * $bus_pitch}]
    set bus_reaches($net) {}
    incr index
}
set idac_reaches {}

for {set r 0} {$r < $rows} {incr r} {
    unit_row $r
}
tap_ring n $ring_x0 $ring_y0 $ring_x1 $ring_y1

# ------------------------------------------------------------------------
# switch row
# ------------------------------------------------------------------------
# A single pair is drawn trim_a, node, trim_b. Larger groups repeat node,
# trim_a, node, trim_b and end on a node strip, so trim_a and trim_b get
# equal junctions. Trim and node tracks run above the row, the switch
# gates below it, so no digital wire passes beside trim_a or trim_b. The
# trim tracks lie side by side between two vdd shields, so each sees the
# same neighbours, and every node stub crosses both.
lassign $size(switch) switch_w switch_l
set switch_pitch [expr {$switch_l + $strip_width}]
set switch_gap   1.5

set gate_nets {vdd vss}
foreach net [lrange $nodes 1 end] {
    set bit [string range $net 3 end]
    lappend gate_nets t${bit}b t$bit
}

# heights from the switch diffusion's bottom
set shield_y   [list [expr {$switch_w + 0.6}] [expr {$switch_w + 0.6 + 3 * $track_pitch}]]
set trim_y(a)  [expr {[lindex $shield_y 0] + $track_pitch}]
set trim_y(b)  [expr {$trim_y(a) + $track_pitch}]
set node_base  [expr {[lindex $shield_y 1] + $track_pitch}]
set gate_base  -0.9
set switch_top [expr {$node_base + ([llength $nodes] - 1) * $track_pitch + 0.19 + $ring_gap}]
set switch_bottom [expr {$gate_base - ([llength $gate_nets] - 1) * $track_pitch - 0.19 - $ring_gap}]

# The switch well sits a well gap under the array well.
set array_well_bottom [expr {$ring_y0 - 0.265}]
set switch_y0 [expr {$array_well_bottom - $well_gap - 0.265 - $switch_top}]
set switch_x0 [expr {$ring_x0}]

set x [expr {$switch_x0 + $ring_gap}]
set trim_east 0.0
set index 0
foreach net $nodes {
    set count [expr {$net eq "balance" ? 1 : 1 << [string range $net 3 end]}]
    if {$net eq "balance"} {
        set gates {vdd vss}
    } else {
        set bit [string range $net 3 end]
        set gates [list t${bit}b t$bit]
    }
    if {$count == 1} {
        set strips [list trim_a $net trim_b]
        set finger_gates $gates
    } else {
        set strips {}
        set finger_gates {}
        for {set pair 0} {$pair < $count / 2} {incr pair} {
            lappend strips $net trim_a $net trim_b
            lappend finger_gates {*}[lrepeat 2 [lindex $gates 0]] {*}[lrepeat 2 [lindex $gates 1]]
        }
        lappend strips $net
    }
    set fingers [llength $finger_gates]
    place_device switch $fingers $x $switch_y0

    set node_y($net) [expr {$switch_y0 + $node_base + $index * $track_pitch}]
    set node_east 0.0
    # Both trim stubs rise to the trim_b track, so each runs beside the
    # node stubs for the same length.
    foreach net_j $strips j [lsearch -all $strips *] {
        set xs [expr {$x + $strip_width / 2.0 + $j * $switch_pitch}]
        if {$net_j eq $net} {
            set y $node_y($net)
            set top $y
            set node_east [expr {max($node_east, $xs)}]
        } else {
            set y [expr {$switch_y0 + $trim_y([string index $net_j end])}]
            set top [expr {$switch_y0 + $trim_y(b)}]
            set trim_east [expr {max($trim_east, $xs)}]
        }
        rect m1 [expr {$xs - 0.115}] [expr {$switch_y0 + $switch_w - 0.2}] [expr {$xs + 0.115}] [expr {$top + 0.13}]
        via1 $xs $y
    }
    hwire m2 $bus_x($net) $node_east $node_y($net)
    via2 $bus_x($net) $node_y($net)
    lappend bus_reaches($net) $node_y($net)

    foreach gate $finger_gates i [lsearch -all $finger_gates *] {
        set xg [expr {$x + $strip_width + $switch_l / 2.0 + $i * $switch_pitch}]
        set y [expr {$switch_y0 + $gate_base - [lsearch $gate_nets $gate] * $track_pitch}]
        rect m1 [expr {$xg - 0.13}] [expr {$y - 0.13}] [expr {$xg + 0.13}] [expr {$switch_y0 - 0.3}]
        via1 $xg $y
        lappend gate_reach($gate) $xg
    }
    set x [expr {$x + $fingers * $switch_pitch + $strip_width + $switch_gap}]
    incr index
}
set switch_x1 [expr {$x - $switch_gap + $ring_gap}]
tap_ring n $switch_x0 [expr {$switch_y0 + $switch_bottom}] $switch_x1 [expr {$switch_y0 + $switch_top}]

foreach y $shield_y {
    hwire m2 $switch_x0 [expr {$trim_east + 0.5}] [expr {$switch_y0 + $y}]
    via1 $switch_x0 [expr {$switch_y0 + $y}]
}

# the two wells tied together east of the switch row
set tie_x [expr {$switch_x1 - 3.0}]
rect m1 [expr {$tie_x - 0.5}] [expr {$switch_y0 + $switch_top}] [expr {$tie_x + 0.5}] $ring_y0

# ------------------------------------------------------------------------
# outer ring and edges
# ------------------------------------------------------------------------
set west_bus [tcl::mathfunc::min {*}[lmap net $nodes {set bus_x($net)}]]
set outer_x0 [expr {$west_bus - $outer_gap - 1.0}]
set outer_x1 [expr {$idac_x + $outer_gap + 1.0}]
set outer_y0 [expr {$switch_y0 + $switch_bottom - $outer_gap - 0.5}]
set outer_y1 [expr {$ring_y1 + $outer_gap + 1.0}]
tap_ring p $outer_x0 $outer_y0 $outer_x1 $outer_y1
set edge_x0 [expr {$outer_x0 - 0.085}]
set edge_x1 [expr {$outer_x1 + 0.085}]
set edge_y0 [expr {$outer_y0 - 0.085}]
set edge_y1 [expr {$outer_y1 + 0.085}]

# buses to their lowest and highest reaches
foreach net $nodes {
    set ys $bus_reaches($net)
    vwire m3 $bus_x($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
vwire m3 $idac_x [tcl::mathfunc::min {*}$idac_reaches] [expr {$edge_y1 - 0.2}]

# trim tracks west to the core's edge
foreach side {a b} {
    set y [expr {$switch_y0 + $trim_y($side)}]
    hwire m2 [expr {$edge_x0 + 0.19}] $trim_east $y
    pin trim_$side m2 $edge_x0 [expr {$y - 0.19}] [expr {$edge_x0 + 0.6}] [expr {$y + 0.19}]
}

# switch gates east to the decode's edge; the balance pair's gates tie off
# Each gate track hops onto metal 3 just past its last finger. The long
# metal 2 run to the edge then joins the gates only once metal 3 is etched,
# which keeps a lone minimum gate under the kit's antenna ratio.
set hop_offset 0.8
set hop_length 2.0
foreach gate $gate_nets {
    set y [expr {$switch_y0 + $gate_base - [lsearch $gate_nets $gate] * $track_pitch}]
    set xs $gate_reach($gate)
    if {$gate eq "vdd"} {
        hwire m2 $switch_x0 [tcl::mathfunc::max {*}$xs] $y
        via1 $switch_x0 $y
    } elseif {$gate eq "vss"} {
        hwire m2 $outer_x0 [tcl::mathfunc::max {*}$xs] $y
        via1 $outer_x0 $y
    } else {
        set hop_x0 [expr {[tcl::mathfunc::max {*}$xs] + $hop_offset}]
        set hop_x1 [expr {$hop_x0 + $hop_length}]
        hwire m2 [tcl::mathfunc::min {*}$xs] $hop_x0 $y
        via2 $hop_x0 $y
        hwire m3 $hop_x0 $hop_x1 $y 0.15
        via2 $hop_x1 $y
        hwire m2 $hop_x1 [expr {$edge_x1 - 0.19}] $y
        pin $gate m2 [expr {$edge_x1 - 0.6}] [expr {$y - 0.19}] $edge_x1 [expr {$y + 0.19}]
    }
}

# idac and vdd at the bias block's edge, vss at the south edge
pin idac m3 [expr {$idac_x - 0.2}] [expr {$edge_y1 - 0.6}] [expr {$idac_x + 0.2}] $edge_y1
set vdd_x [expr {$array_width / 2.0}]
via1 $vdd_x $ring_y1
via2 $vdd_x $ring_y1
vwire m3 $vdd_x $ring_y1 [expr {$edge_y1 - 0.2}]
pin vdd m3 [expr {$vdd_x - 0.2}] [expr {$edge_y1 - 0.6}] [expr {$vdd_x + 0.2}] $edge_y1
set vss_x [expr {($switch_x1 + $outer_x1) / 2.0}]
via1 $vss_x $outer_y0
via2 $vss_x $outer_y0
pin vss m3 [expr {$vss_x - 0.3}] $edge_y0 [expr {$vss_x + 0.3}] [expr {$outer_y0 + 0.4}]

# ------------------------------------------------------------------------
# write
# ------------------------------------------------------------------------
select top cell
puts stdout "biavel_trimdac: [lmap value [box values] {magic::i2u $value}] um"
file mkdir build/layout
gds write build/layout/biavel_trimdac.gds
quit -noprompt
