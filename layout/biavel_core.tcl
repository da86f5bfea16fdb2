# ------------------------------------------------------------------------
# biavel_core.tcl   hand-placed Magic layout of the DDA core
# ------------------------------------------------------------------------
# Devices come from the kit's generators (sky130::*_draw), one subcell an
# island. Rows sit left and right of a channel of metal 3 spines. The left
# rows reach the spines on metal 2 and the right rows rise to metal 4 at
# the channel edge, so the two sides never cross on one layer.

# ------------------------------------------------------------------------
# device sizes
# ------------------------------------------------------------------------
# w is the width of one whole device, split evenly over its fingers.
#   key             model                     w        l       fingers
set sizes {
    pair_a          pfet_01v8_lvt             400      4       16
    pair_b          pfet_01v8_lvt             600      4       24
    tail            pfet_01v8                 130      10      5
    tail_top        pfet_01v8_lvt             52       2       2
    tail_ref        pfet_01v8                 50       10      2
    load            pfet_01v8                 100      10      4
    sink            nfet_01v8                 54       19      3
    sink_ref        nfet_01v8                 7.5      19      1
    cascode         nfet_01v8                 10       2       1
    cascode_ref     nfet_01v8                 0.6      20      1
    mirror          pfet_01v8_lvt             16       20      1
    mirror_cascode  pfet_01v8_lvt             20       2       2
    mirror_ref      pfet_01v8_lvt             1.6      20      1
    driver          nfet_01v8                 10       2       1
    pseudo          pfet_01v8_lvt             1.26     20      1
    follower        pfet_01v8_lvt             1        8       1
    feed            pfet_01v8                 1        10      1
    replica         pfet_01v8_lvt             0.42     20      1
    replica_sink    nfet_01v8                 0.5      20      1
    gate_n          nfet_01v8                 0.42     0.15    1
    gate_p          pfet_01v8                 0.42     0.15    1
    cap             cap_mim_m3_1              35       35      1
    comp            cap_mim_m3_1              35       35      1
    null            res_high_po_0p69          0.69     63      1
}
foreach {key model w l fingers} $sizes {
    set size($key) [list $model $w $l $fingers]
}

# ------------------------------------------------------------------------
# channel spines, left to right
# ------------------------------------------------------------------------
# vpn runs between two vref spines; the left vref serves the MIM array
# and the right one the pair B gate.
set spines {
    vref vpn vref_shield sink_a5 sink_b5 sink_a4 sink_b4 sink_a3 sink_b3 sink_a2 sink_b2 sink_a1 sink_b1
    in1 in2 vss vb out stage1
    trim_a trim_b mirror vg fs elec vnp fsb ip1 vdd ip2
    tail_a tail_b ls rep5 rep11
}
set ports  {elec vref vnp vb fs fsb ip1 ip2 in1 in2 trim_a trim_b out vdd vss vpn vg}

# ------------------------------------------------------------------------
# floorplan constants (um)
# ------------------------------------------------------------------------
set track_pitch   0.8
set ring_gap      1.0
set island_gap    1.5
set row_gap       3.0
set spine_pitch   1.0
set left_edge     132.0
set channel_left  [expr {$left_edge + 2.0}]
set channel_right [expr {$channel_left + [llength $spines] * $spine_pitch}]
set rise_x        [expr {$channel_right + 1.0}]
set right_edge    [expr {$rise_x + 4.0}]
set column(left)  0.0
set column(right) 5.0

# ------------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------------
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

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc stack23 {x y} {
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

proc place {cell x y {orient ""}} {
    at 0 0
    getcell $cell {*}$orient child 0 0 parent [grid $x]um [grid $y]um
}

proc device_cell {key nf} {
    lassign $::size($key) model w l fingers
    set cell biavel_core_${key}_$nf
    if {[lsearch $::cells $cell] < 0} {
        lappend ::cells $cell
        load $cell -silent
        at 0 0
        set finger [expr {$w / double($fingers)}]
        set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
            [list w $finger l $l nf $nf guard 0 topc 1 botc 0]]
        sky130::sky130_fd_pr__${model}_draw $params
        load biavel_core
    }
    return $cell
}

proc reach {net y side} {
    lappend ::reaches($net) [list $y $side]
}

# ------------------------------------------------------------------------
# one row of islands inside one well or substrate ring
# ------------------------------------------------------------------------
# An island is {key strips gates}: strips lists the net of every source or
# drain strip ("-" for an inner node left unwired), gates one net or one
# net a finger. Strip tracks run over the diffusion (inside) or under it
# (below); gate tracks always run above.
proc row {name side body body_net mode islands} {
    global track_pitch ring_gap island_gap row_gap column left_edge right_edge rise_x spines

    # island widths and track lists
    set strip_nets {}
    set gate_nets  {}
    set width      0.0
    set tallest    0.0
    foreach island $islands {
        lassign $island key strips gates
        lassign $::size($key) model w l fingers
        set nf     [expr {[llength $strips] - 1}]
        set finger [expr {$w / double($fingers)}]
        set pitch  [expr {$l + 0.29}]
        set width  [expr {$width + $nf * $pitch + 0.29 + $island_gap}]
        set tallest [expr {max($tallest, $finger)}]
        foreach net $strips {
            if {$net ne "-" && [lsearch $strip_nets $net] < 0} {lappend strip_nets $net}
        }
        foreach net $gates {
            if {[lsearch $gate_nets $net] < 0} {lappend gate_nets $net}
        }
    }
    set width [expr {$width - $island_gap}]
    if {[lsearch $strip_nets $body_net] < 0} {lappend strip_nets $body_net}

    # vertical budget
    set strip_count [llength $strip_nets]
    if {$mode eq "inside"} {
        set below 0.13
    } else {
        set below [expr {0.6 + ($strip_count - 1) * $track_pitch + 0.19}]
    }
    set gate_base [expr {$tallest + 0.935}]
    set above [expr {$gate_base + ([llength $gate_nets] - 1) * $track_pitch + 0.19}]
    set ring_bottom [expr {$column($side) + $row_gap}]
    set y0 [grid [expr {$ring_bottom + $ring_gap + $below}]]
    set ring_top [expr {$y0 + $above + $ring_gap}]
    set column($side) $ring_top
    if {$side eq "left"} {
        set ring_right $left_edge
        set ring_left  [expr {$left_edge - 2 * $ring_gap - $width}]
    } else {
        set ring_left  $right_edge
        set ring_right [expr {$right_edge + 2 * $ring_gap + $width}]
    }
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

    # islands, stubs and vias
    set x [expr {$ring_left + $ring_gap}]
    foreach island $islands {
        lassign $island key strips gates
        lassign $::size($key) model w l fingers
        set nf     [expr {[llength $strips] - 1}]
        set finger [expr {$w / double($fingers)}]
        set pitch  [expr {$l + 0.29}]
        set span   [expr {$nf * $pitch + 0.29}]
        set centre [expr {$x + $span / 2.0}]
        if {[string match pfet* $model]} {set poly_gap 0.32} else {set poly_gap 0.275}
        place [device_cell $key $nf] $centre [expr {$y0 + $finger / 2.0 + ($poly_gap + 0.035) / 2.0}]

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
        lappend ring viagr 100
        set tie_x $ring_right
    } else {
        lappend ring viagl 100
        set tie_x $ring_left
    }
    at [expr {($ring_left + $ring_right) / 2.0}] [expr {($ring_bottom + $ring_top) / 2.0}]
    sky130::guard_ring [grid [expr {$ring_right - $ring_left}]] [grid [expr {$ring_top - $ring_bottom}]] \
        [dict merge $sky130::ruleset $ring]
    via1 $tie_x $track($body_net)
    set low($body_net)  [expr {min($low($body_net), $tie_x - 0.3)}]
    set high($body_net) [expr {max($high($body_net), $tie_x + 0.3)}]

    # tracks, run out to the channel where the net has a spine
    foreach kind {strip gate} {
        if {$kind eq "strip"} {set nets $strip_nets} else {set nets $gate_nets}
        foreach net $nets {
            if {$kind eq "strip"} {
                set y $track($net); set x0 $low($net); set x1 $high($net)
            } else {
                set y $gate_track($net); set x0 $gate_low($net); set x1 $gate_high($net)
            }
            set spine $net
            if {$net eq "vref" && $side eq "right"} {set spine vref_shield}
            if {[lsearch $spines $spine] >= 0} {
                if {$side eq "left"} {
                    set x1 [spine_x $spine]
                } else {
                    set x0 $rise_x
                }
                reach $spine $y $side
            } else {
                incr ::local_tracks($net)
            }
            rect m2 [expr {$x0 - 0.19}] [expr {$y - 0.19}] [expr {$x1 + 0.19}] [expr {$y + 0.19}]
            set ::track_span($name,$kind,$net) [list $x0 $x1 $y]
        }
    }
}

proc spine_x {net} {
    return [expr {$::channel_left + ([lsearch $::spines $net] + 0.5) * $::spine_pitch}]
}

# ------------------------------------------------------------------------
# start
# ------------------------------------------------------------------------
snap internal
set cells {}
load biavel_core
at 0 0

# ------------------------------------------------------------------------
# left column: MIM array, Miller capacitor and nulling resistor
# ------------------------------------------------------------------------
foreach key {cap comp} {
    lassign $size($key) model w l fingers
    load biavel_core_$key -silent
    at 0 0
    sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list w $w l $l]]
    select top cell
    set cap_box($key) [lmap value [box values] {magic::i2u $value}]
    load biavel_core
}
lassign $size(null) model null_w null_l

# Every unit is flipped so that its bottom-plate contact faces outwards and
# the gaps between units stay free for the top-plate cross.
set cap_gap    2.0
set cap_step_x [expr {[lindex $cap_box(cap) 2] - [lindex $cap_box(cap) 0] + $cap_gap}]
set cap_step_y [expr {[lindex $cap_box(cap) 3] - [lindex $cap_box(cap) 1] + $cap_gap}]
set array_right [expr {$left_edge - 1.0}]
set array_x1    [expr {$array_right - [lindex $cap_box(cap) 2]}]
set array_x0    [expr {$array_x1 - $cap_step_x}]
set array_y0    [expr {$column(left) + 6.0 - [lindex $cap_box(cap) 1]}]
set array_y1    [expr {$array_y0 + $cap_step_y}]
place biavel_core_cap $array_x0 $array_y0 h
place biavel_core_cap $array_x1 $array_y0
place biavel_core_cap $array_x0 $array_y1 h
place biavel_core_cap $array_x1 $array_y1

# bottom plates: one vref sheet under the array, out to the vref spine
set sheet_x0 [expr {$array_x0 - [lindex $cap_box(cap) 2]}]
set sheet_y0 [expr {$array_y0 + [lindex $cap_box(cap) 1]}]
set sheet_y1 [expr {$array_y1 + [lindex $cap_box(cap) 3]}]
rect m3 $sheet_x0 $sheet_y0 $array_right $sheet_y1
# The vref strap lies under the vpn strap and shields it from below.
set vpn_y [expr {$sheet_y1 + 2.0}]
rect m3 [expr {$array_right - 20.0}] $sheet_y1 $array_right [expr {$vpn_y + 1.5}]
rect m3 $array_right [expr {$vpn_y - 1.5}] [expr {[spine_x vref] + 0.22}] [expr {$vpn_y + 1.5}]
reach vref $vpn_y left

# top plates: metal 4 bars across the gaps, out to the vpn spine
set cross_y [expr {($array_y0 + $array_y1) / 2.0}]
foreach y [list $array_y0 $array_y1] {
    rect m4 $array_x0 [expr {$y - 0.5}] $array_x1 [expr {$y + 0.5}]
}
rect m4 [expr {$array_x1 - 0.5}] $array_y0 [expr {$array_x1 + 0.5}] [expr {$vpn_y + 0.5}]
rect m4 $array_x1 [expr {$vpn_y - 0.5}] [expr {[spine_x vpn] + 0.2}] [expr {$vpn_y + 0.5}]
via3 [spine_x vpn] $vpn_y
reach vpn $vpn_y mim

# Miller capacitor left of the array
set comp_x [expr {$sheet_x0 - 3.0 - [lindex $cap_box(comp) 2]}]
place biavel_core_comp $comp_x $cross_y h
set comp_plate_x [expr {$comp_x + [lindex $cap_box(comp) 0] + 0.6}]

# nulling resistor, comp end down to the capacitor's top plate
load biavel_core_null -silent
at 0 0
sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] \
    [list w $null_w l $null_l guard 0]]
load biavel_core
set null_x [expr {$comp_x - [lindex $cap_box(comp) 2] - 3.0}]
place biavel_core_null $null_x $cross_y
set null_end [expr {$null_l / 2.0 + 1.1}]
set comp_y   [expr {$cross_y - $null_end}]
via1 $null_x $comp_y
rect m2 [expr {$null_x - 0.2}] [expr {$comp_y - 0.2}] [expr {$null_x + 1.5}] [expr {$comp_y + 0.2}]
stack23 [expr {$null_x + 1.3}] $comp_y
rect m4 [expr {$null_x + 1.1}] [expr {$comp_y - 0.3}] [expr {$comp_x + 5.0}] [expr {$comp_y + 0.3}]
rect m4 [expr {$comp_x + 4.4}] [expr {$comp_y - 0.3}] [expr {$comp_x + 5.0}] [expr {$cross_y - 5.0}]
set stage_y [expr {$cross_y + $null_end}]
via1 $null_x $stage_y
set column(left) [expr {max($vpn_y + 1.5, $stage_y + 1.0)}]

# ------------------------------------------------------------------------
# right column: transmission gate nfet in its deep n-well
# ------------------------------------------------------------------------
row gate_n right psub elec below {
    {gate_n        {vpn elec}                 fs}
}
lassign $row_box(gate_n) x0 y0 x1 y1
set dnw_top [expr {$y1 + 2.0}]
box values [grid [expr {$x0 - 2.0}]]um [grid [expr {$y0 - 2.0}]]um [grid [expr {$x1 + 2.0}]]um [grid $dnw_top]um
sky130::deep_nwell_draw
set column(right) [expr {$dnw_top - 1.5}]

# ------------------------------------------------------------------------
# right column: PMOS rows
# ------------------------------------------------------------------------
# The elec well overlaps the deep n-well's ring, which ties that ring too.
row elec right nwell elec below {
    {gate_p        {vpn elec}                 fsb}
    {pseudo        {vpn - elec}               vg}
}
rect nwell [expr {$x0 - 2.4}] [expr {$dnw_top - 0.2}] [expr {$x1 + 2.4}] [expr {[lindex $row_box(elec) 1] + 0.3}]

# extra room between the deep n-well and the tail_a well
set column(right) [expr {$column(right) + 3.0}]

# Pair A spans two rows and pair B four. Each row repeats AABBBBAA in
# drain-sharing finger pairs, the next row the same with A and B exchanged,
# and a shorted dummy finger closes each end.
set pair_strips {one tail two tail two tail one tail}
set pair_gates  {A A B B B B A A}
proc pair_row {name units tail a_gate a_drain b_gate b_drain flip} {
    if {$flip} {
        set map [list tail $tail one $b_drain two $a_drain A $b_gate B $a_gate]
    } else {
        set map [list tail $tail one $a_drain two $b_drain A $a_gate B $b_gate]
    }
    set strips [list $tail $tail]
    set gates  [list $tail]
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend strips {*}[lmap net $::pair_strips {dict get $map $net}]
        lappend gates  {*}[lmap net $::pair_gates {dict get $map $net}]
    }
    lappend strips $tail
    lappend gates  $tail
    row $name right nwell $tail inside [list [list [string range $name 0 5] $strips $gates]]
}
pair_row pair_a_lower 2 tail_a elec trim_b vpn trim_a 0
pair_row pair_a_upper 2 tail_a elec trim_b vpn trim_a 1
pair_row pair_b_row_1 3 tail_b vref trim_b vnp trim_a 0
pair_row pair_b_row_2 3 tail_b vref trim_b vnp trim_a 1
pair_row pair_b_row_3 3 tail_b vref trim_b vnp trim_a 0
pair_row pair_b_row_4 3 tail_b vref trim_b vnp trim_a 1

# Tails share one row as ABBAABBAAB, each 5 fingers of 26 um.
row tails right nwell vdd inside {
    {tail          {tail_a_s vdd tail_b_s vdd tail_a_s vdd tail_b_s vdd tail_a_s vdd tail_b_s}   ip1}
    {tail_top      {tail_a tail_a_s tail_a}               ip1}
    {tail_top      {tail_b tail_b_s tail_b}               ip1}
}

# Mirror halves in series, placed a1 b1 b2 a2 around a shared vdd strip.
row mirror right nwell vdd below {
    {mirror_ref     {ip2 vdd}                        ip2}
    {mirror_cascode {mirror load_a}                  ip2}
    {mirror         {mirror_a vdd - load_b}          mirror}
    {mirror         {mirror_a load_a}                mirror}
    {mirror_cascode {stage1 load_b stage1}           ip2}
    {mirror_cascode {load_a mirror}                  ip2}
}

# replica stack of sixteen, folded over three rows in the ls well
row level_shift right nwell ls below {
    {follower      {vss ls}                   elec}
    {replica       {ls - - - - rep5}          vg}
}
row replica_middle right nwell ls below {
    {replica       {rep5 - - - - - rep11}     vg}
}
row replica_top right nwell ls below {
    {replica       {rep11 - - - - vg}         vg}
}

# ------------------------------------------------------------------------
# left column: NMOS rows
# ------------------------------------------------------------------------
# The rows start above the last vpn reach and its vref join, so no left
# track or spine runs beside or under vpn.
set vpn_top [tcl::mathfunc::max {*}[lmap point $reaches(vpn) {lindex $point 0}]]
set column(left) [expr {max($column(left), $vpn_top + 1.0)}]

row small_nmos left psub vss below {
    {cascode_ref   {in2 vss}                  in2}
    {cascode       {mirror trim_a}            in2}
    {driver        {out vss}                  stage1}
    {cascode       {trim_b stage1}            in2}
    {replica_sink  {vg vss}                   vb}
}

# The Miller loop joins the driver row's own out and stage1 tracks, so
# neither net has a spine beside the vpn reaches below.
lassign $track_span(small_nmos,strip,out) out_x - out_y
rect m3 [expr {$comp_plate_x - 0.3}] [expr {$cross_y + 10.0}] [expr {$comp_plate_x + 0.3}] $out_y
via2 $comp_plate_x $out_y
rect m2 [expr {$comp_plate_x - 0.19}] [expr {$out_y - 0.19}] [expr {$out_x + 0.19}] [expr {$out_y + 0.19}]
lassign $track_span(small_nmos,strip,stage1) stage_x - stage_track
rect m2 [expr {$null_x - 0.19}] [expr {$stage_y - 0.19}] [expr {$null_x + 0.19}] [expr {$stage_track + 0.19}]
rect m2 [expr {$null_x - 0.19}] [expr {$stage_track - 0.19}] [expr {$stage_x + 0.19}] [expr {$stage_track + 0.19}]

row sink_ref left psub vss inside {
    {sink_ref      {in1 - - - - - vss}        in1}
}

# Sinks checkerboard over six rows, one A and one B device a row. Each
# device is three 18 um fingers, because a 27 um finger puts its middle
# more than 15 um from the ring's taps (LU.2).
row sink_1 left psub vss inside {
    {sink          {sink_a5 vss sink_a5 vss}                   in1}
    {sink          {sink_b5 vss sink_b5 vss}                   in1}
}
row sink_2 left psub vss inside {
    {sink          {sink_b4 sink_b5 sink_b4 sink_b5}           in1}
    {sink          {sink_a4 sink_a5 sink_a4 sink_a5}           in1}
}
row sink_3 left psub vss inside {
    {sink          {sink_a3 sink_a4 sink_a3 sink_a4}           in1}
    {sink          {sink_b3 sink_b4 sink_b3 sink_b4}           in1}
}
row sink_4 left psub vss inside {
    {sink          {sink_b2 sink_b3 sink_b2 sink_b3}           in1}
    {sink          {sink_a2 sink_a3 sink_a2 sink_a3}           in1}
}
row sink_5 left psub vss inside {
    {sink          {sink_a1 sink_a2 sink_a1 sink_a2}           in1}
    {sink          {sink_b1 sink_b2 sink_b1 sink_b2}           in1}
}
row sink_6 left psub vss inside {
    {sink          {trim_b sink_b1 trim_b sink_b1}             in1}
    {sink          {trim_a sink_a1 trim_a sink_a1}             in1}
}

# loads, then the series tail reference: outer fingers from vdd, inner to ip1
row loads left nwell vdd inside {
    {load          {vdd out vdd out vdd out vdd out vdd}   ip1}
    {tail_ref      {vdd tail_ref ip1 tail_ref vdd}         ip1}
}

# ls feed, four in series
row feed left nwell vdd below {
    {feed          {vdd - - - ls}             ip1}
}

# ------------------------------------------------------------------------
# channel: spines, rises from the right rows and port labels
# ------------------------------------------------------------------------
foreach net [array names local_tracks] {
    if {$local_tracks($net) > 1} {error "net $net has $local_tracks($net) tracks and no spine"}
}

# both vref spines run past the ends of vpn and join there
set vpn_ys [lmap point $reaches(vpn) {lindex $point 0}]
set joins  [list [expr {[tcl::mathfunc::min {*}$vpn_ys] - 2.0}] [expr {[tcl::mathfunc::max {*}$vpn_ys] + 2.0}]]
foreach y $joins {
    reach vref $y none
    reach vref_shield $y none
    rect m3 [expr {[spine_x vref] - 0.22}] [expr {$y - 0.3}] [expr {[spine_x vref_shield] + 0.22}] [expr {$y + 0.3}]
}

foreach net $spines {
    if {![info exists reaches($net)]} continue
    set x  [spine_x $net]
    set ys {}
    foreach point $reaches($net) {
        lassign $point y side
        lappend ys $y
        if {$side eq "left"} {
            via2 $x $y
        } elseif {$side eq "right"} {
            stack23 $rise_x $y
            rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$rise_x + 0.2}] [expr {$y + 0.2}]
            via3 $x $y
        }
    }
    # A short spine is extended upwards, clear of the vpn reach below fs.
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [expr {max([tcl::mathfunc::max {*}$ys], $y0 + 4.0)}]
    rect m3 [expr {$x - 0.22}] [expr {$y0 - 0.3}] [expr {$x + 0.22}] [expr {$y1 + 0.3}]
    set name $net
    if {$net eq "vref_shield"} {set name vref}
    if {[lsearch $ports $name] >= 0} {
        rect m3 [expr {$x - 0.22}] [expr {$y0 - 0.3}] [expr {$x + 0.22}] [expr {$y0 + 0.3}]
        label $name c m3
    }
}

# ------------------------------------------------------------------------
# write
# ------------------------------------------------------------------------
# The ring and capacitor generators leave a fixed bounding box behind,
# which GDS would carry as a boundary of one ring; drop it.
foreach cell [list biavel_core_cap biavel_core_comp biavel_core] {
    load $cell
    property FIXED_BBOX ""
}
select top cell
puts stdout "biavel_core: [lmap value [box values] {magic::i2u $value}] um"
file mkdir build/layout
gds write build/layout/biavel_core.gds
quit -noprompt
