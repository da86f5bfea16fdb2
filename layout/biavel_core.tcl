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
    tail            pfet_01v8                 130      10      10
    tail_top        pfet_01v8_lvt             52       2       4
    tail_ref        pfet_01v8                 50       10      2
    load            pfet_01v8                 100      10      4
    sink            nfet_01v8                 54       19      3
    sink_ref        nfet_01v8                 7.5      19      1
    cascode         nfet_01v8                 10       2       1
    cascode_ref     nfet_01v8                 0.6      20      1
    mirror          pfet_01v8_lvt             16       20      2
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
    set size($key) [list $model [expr {$w / double($fingers)}] $l]
}

# ------------------------------------------------------------------------
# channel spines, left to right
# ------------------------------------------------------------------------
# vpn runs between two vref spines; the left vref serves the MIM array
# and the right one the pair B gate.
set spines {
    vref vpn vref_shield sink_a5 sink_b5 sink_a4 sink_b4 sink_a3 sink_b3 sink_a2 sink_b2 sink_a1 sink_b1
    in1 in2 vss vb out stage1
    trim_a trim_b mirror vg elec vnp ip1 vdd ip2
    tail_a tail_b ls rep5 rep11
}
set ports  {elec vref vnp vb fs fsb ip1 ip2 in1 in2 trim_a trim_b out vdd vss vpn vg}

# ------------------------------------------------------------------------
# floorplan constants (um)
# ------------------------------------------------------------------------
set track_pitch   0.8
set ring_gap      1.0
set outer_gap     1.0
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
source [file join [file dirname [info script]] draw.tcl]

proc reach {net y side} {
    lappend ::reaches($net) [list $y $side]
}

# ------------------------------------------------------------------------
# rows
# ------------------------------------------------------------------------
source [file join [file dirname [info script]] rows.tcl]
set top_cell biavel_core

# A row's track leaves for the channel where its net has a spine: a left
# row's track runs to its spine on metal 2, a right row's to the rise at the
# channel edge. On the right, vref takes the spine that shields vpn.
proc channel_end {name side net y} {
    if {$side eq "right"} {set column left} else {set column right}
    set spine $net
    if {$net eq "vref" && $column eq "right"} {set spine vref_shield}
    if {$spine ni $::spines} {return ""}
    reach $spine $y $column
    if {$column eq "left"} {return [spine_x $spine]}
    return $::rise_x
}

# A row in the left or right column, stacked on the rows below it. Each
# right-hand well also gets a p+ ring on vss outside its own, and the
# column's metal 1 strip beside the channel joins those rings.
proc core_row {name column body body_net mode islands} {
    set bottom [expr {$::column($column) + $::row_gap}]
    if {$column eq "left"} {
        row $name [expr {$::left_edge - [row_width $islands]}] $bottom right $body $body_net $mode $islands
    } else {
        row $name $::right_edge $bottom left $body $body_net $mode $islands
    }
    lassign $::row_box($name) x0 y0 x1 y1
    set ::column($column) $y1
    if {$body eq "nwell" && $column eq "right" && $name ne "elec"} {
        set gap $::outer_gap
        tap_ring p [expr {$x0 - $gap}] [expr {$y0 - $gap}] [expr {$x1 + $gap}] [expr {$y1 + $gap}]
        lappend ::outer_rows $name
    }
}
set outer_rows {}

# A net local to two rows joins through a metal 3 jumper, where both strip
# tracks overlap or else midway between them, with the tracks run out to
# it. Each further jumper between the same rows moves 1 um to the right.
proc join_rows {net lower upper} {
    lassign $::track_span($lower,strip,$net) x0 x1 y0
    lassign $::track_span($upper,strip,$net) g0 g1 y1
    set key $lower,$upper
    if {![info exists ::jumpers($key)]} {set ::jumpers($key) 0}
    if {max($x0, $g0) <= min($x1, $g1)} {
        set x [expr {max($x0, $g0)}]
    } else {
        set x [expr {(max($x0, $g0) + min($x1, $g1)) / 2.0}]
    }
    set x [expr {$x + $::jumpers($key)}]
    incr ::jumpers($key)
    foreach {low high y} [list $x0 $x1 $y0 $g0 $g1 $y1] {
        rect m2 [expr {min($low, $x) - 0.19}] [expr {$y - 0.19}] [expr {max($high, $x) + 0.19}] [expr {$y + 0.19}]
        via2 $x $y
    }
    rect m3 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
    incr ::local_tracks($net) -1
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
# Magic counts metal 4 over a top plate as wire capacitance to the bottom
# plate that silicon does not have, so each top-plate contact is cut to a
# strip of 3% of the plate's width on one edge: "+" keeps the cell's west
# edge, "-" its east edge.
set plate_cover(cap)  +3
set plate_cover(comp) -3
foreach key {cap comp} {
    lassign $size($key) model w l
    load biavel_core_$key -silent
    at 0 0
    sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $w l $l ccov $plate_cover($key)]]
    select top cell
    set cap_box($key) [lmap value [box values] {magic::i2u $value}]
    load biavel_core
}
lassign $size(null) model null_w null_l
set plate_half  [expr {[lindex $size(cap) 2] / 2.0}]
set strip_width [expr {max(0.32, ([lindex $size(cap) 1] - 0.4) * abs($plate_cover(cap)) / 100.0)}]
set strip_edge  [expr {$plate_half - 0.2}]

# Every unit is flipped so that its bottom-plate contact faces outwards and
# its top-plate strip lies on the inner edge, beside the middle gap.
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
set gap_x    [expr {($array_x0 + $array_x1) / 2.0}]
rect m3 $sheet_x0 $sheet_y0 $array_right $sheet_y1
# The vref strap lies under the vpn strap and shields it from below.
set vpn_y [expr {$sheet_y1 + 2.0}]
rect m3 [expr {$gap_x - 1.5}] $sheet_y1 $array_right [expr {$vpn_y + 1.5}]
rect m3 $array_right [expr {$vpn_y - 1.5}] [expr {[spine_x vref] + 0.22}] [expr {$vpn_y + 1.5}]
reach vref $vpn_y left

# top plates: one metal 4 bar up the middle gap, a stub to each strip, out
# to the vpn spine above the array
set cross_y [expr {($array_y0 + $array_y1) / 2.0}]
foreach y [list $array_y0 $array_y1] {
    rect m4 [expr {$array_x0 + $strip_edge - $strip_width}] [expr {$y - 0.5}] \
        [expr {$array_x1 - $strip_edge + $strip_width}] [expr {$y + 0.5}]
}
rect m4 [expr {$gap_x - 0.5}] [expr {$array_y0 - 0.5}] [expr {$gap_x + 0.5}] [expr {$vpn_y + 0.5}]
rect m4 [expr {$gap_x - 0.5}] [expr {$vpn_y - 0.5}] [expr {[spine_x vpn] + 0.2}] [expr {$vpn_y + 0.5}]
via3 [spine_x vpn] $vpn_y
reach vpn $vpn_y mim

# Miller capacitor left of the array, its top-plate strip on the far side
set comp_x [expr {$sheet_x0 - 3.0 - [lindex $cap_box(comp) 2]}]
place biavel_core_comp $comp_x $cross_y h
set comp_plate_x [expr {$comp_x + [lindex $cap_box(comp) 0] + 0.6}]
set comp_strip_x [expr {$comp_x - $strip_edge + $strip_width / 2.0}]

# nulling resistor, comp end down and across to the capacitor's strip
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
rect m4 [expr {$null_x + 1.1}] [expr {$comp_y - 0.3}] [expr {$comp_strip_x + 0.3}] [expr {$comp_y + 0.3}]
rect m4 [expr {$comp_strip_x - 0.3}] [expr {$comp_y - 0.3}] [expr {$comp_strip_x + 0.3}] [expr {$cross_y - 5.0}]
set stage_y [expr {$cross_y + $null_end}]
via1 $null_x $stage_y
set column(left) [expr {max($vpn_y + 1.5, $stage_y + 1.0)}]
set mim_top [expr {$column(left) + 1.0}]

# ------------------------------------------------------------------------
# right column: transmission gate nfet in its deep n-well
# ------------------------------------------------------------------------
core_row gate_n right psub elec below {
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
# The pfet of the transmission gate sits at the row's right end, so fsb
# runs out to the edge without passing the pseudo-resistors' gates.
core_row elec right nwell elec below {
    {pseudo        {elec - vpn}               vg}
    {gate_p        {vpn elec}                 fsb}
}
rect nwell [expr {$x0 - 2.4}] [expr {$dnw_top - 0.2}] [expr {$x1 + 2.4}] [expr {[lindex $row_box(elec) 1] + 0.3}]

# The deep n-well and the elec well share one p+ ring on vss, whose top
# side runs between the transmission gate and pair A.
lassign $row_box(elec) elec_left - elec_right elec_top
set block_left   [expr {min($x0 - 2.4, $elec_left - 0.5) - 1.5}]
set block_right  [expr {max($x1 + 2.4, $elec_right + 0.5) + 1.5}]
set block_bottom [expr {$y0 - 2.4 - 1.5}]
set block_top    [expr {$elec_top + 0.5 + 1.5}]
tap_ring p $block_left $block_bottom $block_right $block_top
set bus_y $block_bottom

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
    core_row $name right nwell $tail inside [list [list [string range $name 0 5] $strips $gates]]
}
pair_row pair_a_lower 2 tail_a elec trim_b vpn trim_a 0
pair_row pair_a_upper 2 tail_a elec trim_b vpn trim_a 1
pair_row pair_b_row_1 3 tail_b vref trim_b vnp trim_a 0
pair_row pair_b_row_2 3 tail_b vref trim_b vnp trim_a 1
pair_row pair_b_row_3 3 tail_b vref trim_b vnp trim_a 0
pair_row pair_b_row_4 3 tail_b vref trim_b vnp trim_a 1

# Tails in two rows of ten 13 um fingers, ABBAABBAAB over BAABBAABBA, so
# both centroids fall on the middle of the pair of rows. The halves of each
# self-cascode top device sit cross-wise at the row ends, and a shorted
# dummy closes each end of the tail diffusion.
set tail_row 0
foreach {left right first} {a b tail_a_s b a tail_b_s} {
    incr tail_row
    set other [expr {$first eq "tail_a_s" ? "tail_b_s" : "tail_a_s"}]
    set strips [list $first]
    for {set finger 0} {$finger < 10} {incr finger} {
        lappend strips [lindex [list vdd $other vdd $first] [expr {$finger % 4}]]
    }
    core_row tails_$tail_row right nwell vdd inside [list \
        [list tail_top  [list tail_${left}_s tail_$left tail_${left}_s]     ip1] \
        [dummied tail   $strips                                            ip1] \
        [list tail_top  [list tail_${right}_s tail_$right tail_${right}_s]  ip1] \
    ]
}
join_rows tail_a_s tails_1 tails_2
join_rows tail_b_s tails_1 tails_2

# Mirror halves in two rows, split in two fingers each: dummy a2 a1 b1 b2
# dummy over dummy b2 b1 a1 a2 dummy, so every half has its centroid in the
# middle of the pair. The cascode fingers sit cross-wise at the row ends,
# and a shorted dummy closes each end of the mirror diffusion.
core_row mirror_1 right nwell vdd below [list \
    {mirror_ref     {ip2 vdd}                                         ip2} \
    {mirror_cascode {mirror load_a}                                   ip2} \
    [dummied mirror {load_a mirror_a vdd mirror_b load_b}             mirror] \
    {mirror_cascode {load_b stage1}                                   ip2} \
]
core_row mirror_2 right nwell vdd below [list \
    {mirror_cascode {stage1 load_b}                                   ip2} \
    [dummied mirror {load_b mirror_b vdd mirror_a load_a}             mirror] \
    {mirror_cascode {load_a mirror}                                   ip2} \
]
foreach net {load_a load_b mirror_a mirror_b} {
    join_rows $net mirror_1 mirror_2
}

# replica stack of sixteen, folded over three rows in the ls well
core_row level_shift right nwell ls below {
    {follower      {vss ls}                   elec}
    {replica       {ls - - - - rep5}          vg}
}
core_row replica_middle right nwell ls below {
    {replica       {rep5 - - - - - rep11}     vg}
}
core_row replica_top right nwell ls below {
    {replica       {rep11 - - - - vg}         vg}
}

# ------------------------------------------------------------------------
# left column: NMOS rows
# ------------------------------------------------------------------------
# The rows start above the last vpn reach and its vref join, so no left
# track or spine runs beside or under vpn.
set vpn_top [tcl::mathfunc::max {*}[lmap point $reaches(vpn) {lindex $point 0}]]
set column(left) [expr {max($column(left), $vpn_top + 1.0)}]

core_row small_nmos left psub vss below {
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

core_row sink_ref left psub vss inside {
    {sink_ref      {in1 - - - - - vss}        in1}
}

# Sinks checkerboard over six rows, one A and one B device a row. Each
# device is three 18 um fingers, because a 27 um finger puts its middle
# more than 15 um from the ring's taps (LU.2).
core_row sink_1 left psub vss inside {
    {sink          {sink_a5 vss sink_a5 vss}                   in1}
    {sink          {sink_b5 vss sink_b5 vss}                   in1}
}
core_row sink_2 left psub vss inside {
    {sink          {sink_b4 sink_b5 sink_b4 sink_b5}           in1}
    {sink          {sink_a4 sink_a5 sink_a4 sink_a5}           in1}
}
core_row sink_3 left psub vss inside {
    {sink          {sink_a3 sink_a4 sink_a3 sink_a4}           in1}
    {sink          {sink_b3 sink_b4 sink_b3 sink_b4}           in1}
}
core_row sink_4 left psub vss inside {
    {sink          {sink_b2 sink_b3 sink_b2 sink_b3}           in1}
    {sink          {sink_a2 sink_a3 sink_a2 sink_a3}           in1}
}
core_row sink_5 left psub vss inside {
    {sink          {sink_a1 sink_a2 sink_a1 sink_a2}           in1}
    {sink          {sink_b1 sink_b2 sink_b1 sink_b2}           in1}
}
core_row sink_6 left psub vss inside {
    {sink          {trim_b sink_b1 trim_b sink_b1}             in1}
    {sink          {trim_a sink_a1 trim_a sink_a1}             in1}
}

# loads, then the series tail reference: outer fingers from vdd, inner to ip1
core_row loads left nwell vdd inside {
    {load          {vdd out vdd out vdd out vdd out vdd}   ip1}
    {tail_ref      {vdd tail_ref ip1 tail_ref vdd}         ip1}
}

# ls feed, four in series
core_row feed left nwell vdd below {
    {feed          {vdd - - - ls}             ip1}
}

# ------------------------------------------------------------------------
# fast-settle pins at the right edge
# ------------------------------------------------------------------------
# fs and fsb run from the gate's own track straight out to the right edge,
# away from every Vpn conductor, so their pins lie far from the input.
set core_right [tcl::mathfunc::max {*}[lmap name [array names row_box] {lindex $row_box($name) 2}]]
set core_right [expr {$core_right + $outer_gap + 2.0}]

# Each gate leaves its track on metal 2 and climbs to metal 3 just past its
# own row, so the long metal 2 run to the edge reaches the gate only through
# metal 3 and adds nothing to its antenna ratio. fs steps below its row,
# because the elec row's vpn track runs right above the gate's track, and
# fsb steps above the elec row, away from that row's vpn track.
foreach {net row side} {fs gate_n below fsb elec above} {
    lassign $track_span($row,gate,$net) - gate_x gate_y
    lassign $row_box($row) - row_bottom row_right row_top
    set jog_x [expr {$row_right + 0.6}]
    if {$side eq "below"} {
        set run_y [expr {$row_bottom - 1.0}]
    } else {
        set run_y [expr {$row_top + 1.0}]
    }
    rect m2 [expr {$gate_x - 0.19}] [expr {$gate_y - 0.19}] [expr {$jog_x + 0.19}] [expr {$gate_y + 0.19}]
    via2 $jog_x $gate_y
    via2 $jog_x $run_y
    rect m3 [expr {$jog_x - 0.15}] [expr {min($gate_y, $run_y) - 0.15}] \
        [expr {$jog_x + 0.15}] [expr {max($gate_y, $run_y) + 0.15}]
    rect m2 [expr {$jog_x - 0.19}] [expr {$run_y - 0.19}] $core_right [expr {$run_y + 0.19}]
    via2 [expr {$core_right - 0.3}] $run_y
    rect m3 [expr {$core_right - 0.6}] [expr {$run_y - 0.3}] $core_right [expr {$run_y + 0.3}]
    label $net c m3
    incr local_tracks($net) -1
}

# ------------------------------------------------------------------------
# substrate ties on vss
# ------------------------------------------------------------------------
# The right column's p+ rings join on a metal 1 strip beside the channel,
# which meets the bus under the core. The bus also takes the ring around
# the capacitors and the tap pair under the vpn spine. The strip reaches
# the vss spine through the follower's vss track at the top of the column,
# so the spine stays out of the channel where the vpn reaches cross it.
set strip_x [expr {$right_edge - $outer_gap}]
set strip_top [tcl::mathfunc::max {*}[lmap name $outer_rows {lindex $row_box($name) 3}]]
rect m1 [expr {$strip_x - 0.15}] $bus_y [expr {$strip_x + 0.15}] [expr {$strip_top + $outer_gap}]
via1 $strip_x [lindex $track_span(level_shift,strip,vss) 2]

set mim_left  [expr {$null_x - 3.0}]
set mim_right [expr {$array_right + 1.0}]
tap_ring p $mim_left $bus_y $mim_right $mim_top

set tap_top  [expr {$vpn_top + 2.0}]
tap_ring p [expr {[spine_x vpn] - 1.0}] $bus_y [expr {[spine_x vpn] + 1.0}] $tap_top

# The bus runs on into the metal 1 of the ring's lower side, whose cuts
# stop short of the corner, so the strip and the bus are one vss net in
# metal and not only through the substrate.
rect m1 $mim_left [expr {$bus_y - 0.15}] [expr {$block_left + 1.0}] [expr {$bus_y + 0.15}]

# ------------------------------------------------------------------------
# vref shield on metal 5
# ------------------------------------------------------------------------
# One sheet covers the capacitor array, the vpn spine and its branches, the
# transmission gate, the pseudo-resistors and pair A. It takes vref from a
# tab of the bottom-plate sheet below the array.
set tab_y [expr {$sheet_y0 - 2.0}]
rect m3 $sheet_x0 [expr {$tab_y - 1.0}] $array_right $sheet_y0
for {set x [expr {$sheet_x0 + 4.0}]} {$x < $array_right - 2.0} {set x [expr {$x + 8.0}]} {
    via3 $x $tab_y
    via4 $x $tab_y
}
set shield_right [tcl::mathfunc::max {*}[lmap name {gate_n elec pair_a_lower pair_a_upper} {lindex $row_box($name) 2}]]
rect m5 [expr {$sheet_x0 - 2.0}] [expr {min($bus_y, $tab_y - 1.5)}] [expr {$shield_right + $outer_gap + 1.0}] \
    [expr {[lindex $row_box(pair_a_upper) 3] + $outer_gap + 1.0}]

# ------------------------------------------------------------------------
# guards around vpn
# ------------------------------------------------------------------------
# Magic gives the fringe of every wire edge that has no neighbour on its own
# layer within 8 um to the substrate, which is vss, even where an unbroken
# plate lies below. Each vpn wire outside the wells therefore runs over a
# vref plate and between guard lines on its own layer, about 2.5 um away,
# and inside the wells the well's own net serves as the guard.
set guard_gap 2.5

# channel: a metal 2 plate under the spine and the reaches, and metal 4
# lines either side of each reach, tied to both vref spines
set reach_ys {}
foreach point $reaches(vpn) {
    lassign $point y side
    if {$side eq "right"} {lappend reach_ys $y}
}
set all_ys [lmap point $reaches(vpn) {lindex $point 0}]
set plate_left  [expr {[spine_x vref] - 1.2}]
set plate_right [expr {$rise_x - 0.5}]
rect m2 $plate_left [expr {[tcl::mathfunc::min {*}$all_ys] - 3.0}] \
    $plate_right [expr {[tcl::mathfunc::max {*}$all_ys] + 2.5}]
foreach y $reach_ys {
    foreach guard_y [list [expr {$y - $guard_gap - 0.1}] [expr {$y + $guard_gap + 0.1}]] {
        rect m4 [expr {[spine_x vref] - 0.2}] [expr {$guard_y - 0.15}] [expr {$plate_right - 0.1}] [expr {$guard_y + 0.15}]
        foreach net {vref vref_shield} {
            via3 [spine_x $net] $guard_y
            via2 [spine_x $net] $guard_y
            reach $net $guard_y none
        }
    }
}

# capacitor array: metal 4 lines outside the top-plate strips, joined over
# the vpn strap and tied to the bottom-plate tab and the vref spine. No
# via3 may land inside a top plate, so the lines take vref only at the ends.
set guard_left  [expr {$array_x0 + $strip_edge - $strip_width - $guard_gap - 0.15}]
set guard_right [expr {$array_x1 - $strip_edge + $strip_width + $guard_gap + 0.15}]
set guard_low   [expr {$vpn_y - $guard_gap - 0.15}]
set guard_high  [expr {$vpn_y + $guard_gap + 0.15}]
set guard_end   [expr {[spine_x vref] + 0.2}]
rect m4 [expr {$guard_left - 0.15}] [expr {$tab_y - 0.15}] [expr {$guard_left + 0.15}] [expr {$guard_high + 0.15}]
rect m4 [expr {$guard_right - 0.15}] [expr {$tab_y - 0.15}] [expr {$guard_right + 0.15}] [expr {$guard_low + 0.15}]
rect m4 [expr {$guard_left - 0.15}] [expr {$guard_high - 0.15}] $guard_end [expr {$guard_high + 0.15}]
rect m4 [expr {$guard_right - 0.15}] [expr {$guard_low - 0.15}] $guard_end [expr {$guard_low + 0.15}]
foreach x [list $guard_left $guard_right] {
    via3 $x $tab_y
}
foreach y [list $guard_low $guard_high] {
    via3 [spine_x vref] $y
    reach vref $y none
}

# pair A: tail_a lines give the vpn gates a neighbour on each layer, a
# metal 2 line one pitch above the top gate track, looped in from the tail_a
# track past the row's end, a metal 1 line above the gate stubs that meets
# the ring's tie side, and poly lines above the gate pads and below the end
# caps that join the shorted end dummies
lassign $size(pair_a) - finger length
set pitch [expr {$length + 0.29}]
# sixteen fingers and two end dummies a row
set nf    18
foreach name {pair_a_lower pair_a_upper} {
    lassign $row_box($name) ring_left ring_bottom ring_right
    set top_y [tcl::mathfunc::max {*}[lmap net {tail_a elec vpn} {lindex $track_span($name,gate,$net) 2}]]
    lassign $track_span($name,gate,tail_a) - tail_end tail_y

    set cover_y [expr {$top_y + $track_pitch}]
    set loop_x  [expr {$tail_end + 0.7}]
    rect m2 [expr {$rise_x + 0.5}] [expr {$cover_y - 0.19}] [expr {$loop_x + 0.19}] [expr {$cover_y + 0.19}]
    rect m2 [expr {$loop_x - 0.19}] [expr {$tail_y - 0.19}] [expr {$loop_x + 0.19}] [expr {$cover_y + 0.19}]
    rect m2 [expr {$tail_end - 0.19}] [expr {$tail_y - 0.19}] [expr {$loop_x + 0.19}] [expr {$tail_y + 0.19}]

    set island_left  [expr {$ring_left + $ring_gap}]
    set island_right [expr {$ring_right - $ring_gap}]
    rect m1 $ring_left [expr {$top_y + 0.53}] $island_right [expr {$top_y + 0.83}]

    set diff_bottom [expr {$ring_bottom + $ring_gap + 0.13}]
    set pad_top     [expr {$diff_bottom + $finger + 0.32 + 0.165}]
    set cap_bottom  [expr {$diff_bottom - 0.13}]
    rect poly $island_left [expr {$pad_top + 0.25}] $island_right [expr {$pad_top + 0.42}]
    rect poly $island_left [expr {$cap_bottom - 0.42}] $island_right [expr {$cap_bottom - 0.25}]
    set centre [expr {($island_left + $island_right) / 2.0}]
    foreach finger_index [list 0 [expr {$nf - 1}]] {
        set x [expr {$centre + ($finger_index - ($nf - 1) / 2.0) * $pitch}]
        rect poly [expr {$x - $length / 2.0 + 0.3}] [expr {$pad_top - 0.1}] [expr {$x + $length / 2.0 - 0.3}] [expr {$pad_top + 0.3}]
        rect poly [expr {$x - $length / 2.0 + 0.3}] [expr {$cap_bottom - 0.3}] [expr {$x + $length / 2.0 - 0.3}] [expr {$cap_bottom + 0.1}]
    }
}

# transmission gate: an elec line on metal 2 below the elec row's vpn
# track, whose only neighbour on that layer is the elec track above it
lassign $track_span(elec,strip,vpn) - vpn_end vpn_track
lassign $track_span(elec,strip,elec) - elec_end elec_track
set tg_guard_y [expr {$vpn_track - $guard_gap - 0.1}]
set tg_guard_x [expr {max($vpn_end, $elec_end) + 0.6}]
rect m2 [expr {$rise_x + 1.0}] [expr {$tg_guard_y - 0.19}] [expr {$tg_guard_x + 0.19}] [expr {$tg_guard_y + 0.19}]
rect m2 [expr {$tg_guard_x - 0.19}] [expr {$tg_guard_y - 0.19}] [expr {$tg_guard_x + 0.19}] [expr {$elec_track + 0.19}]
rect m2 [expr {$elec_end - 0.19}] [expr {$elec_track - 0.19}] [expr {$tg_guard_x + 0.19}] [expr {$elec_track + 0.19}]

# ------------------------------------------------------------------------
# channel: spines, rises from the right rows and port labels
# ------------------------------------------------------------------------
check_local_tracks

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
