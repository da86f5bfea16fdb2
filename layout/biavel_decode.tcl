# ------------------------------------------------------------------------
# biavel_decode.tcl   Magic layout of the gain and trim decode
# ------------------------------------------------------------------------
# Every gate is one column: its nfet below, its pfet above, their gates
# joined on metal 1 through the middle channel. Drains drop to the lower
# channel or rise to the upper one, and each net joins its channel tracks
# on one metal 3 vertical. Pins are metal 3 at the top edge.

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------
# gates, left to right
# ------------------------------------------------------------------------
# A column is {name kind inputs output}. Chains sit side by side, so most
# nets cross one column only.
set columns {
    {xig1b  inv   gain1            gain1b}
    {xig1   inv   gain1b           gain1t}
    {xig0b  inv   gain0            gain0b}
    {xig0   inv   gain0b           gain0t}
    {xns0   nand  {gain1b gain0b}  sel0b}
    {xis0   inv   sel0b            sel0}
    {xns1   nand  {gain1b gain0t}  sel1b}
    {xis1   inv   sel1b            sel1}
    {xns2   nand  {gain1t gain0b}  sel2b}
    {xis2   inv   sel2b            sel2}
    {xns3   nand  {gain1t gain0t}  sel3b}
    {xis3   inv   sel3b            sel3}
    {xifs   inv   fs               fsb}
    {xifsp  inv   fsb              fsp}
    {xifsn  inv   fsp              fsn}
}
foreach bit {5 4 3 2 1 0} {
    lappend columns [list xit$bit  inv trim$bit  trim${bit}b]
    lappend columns [list xit${bit}p inv trim${bit}b t$bit]
    lappend columns [list xit${bit}n inv t$bit    t${bit}b]
}
set pins {gain1 gain0 fs trim5 trim4 trim3 trim2 trim1 trim0
          sel3 sel2 sel1 sel0 sel3b sel2b sel1b sel0b fsp fsn
          t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b}

# ------------------------------------------------------------------------
# floorplan (um)
# ------------------------------------------------------------------------
# Device offsets are those of the kit's generator at w = 0.42 and 0.84,
# l = 0.35: strips at 0.32 from a gate, gate pads above the nfet and below
# the pfet.
set pitch        2.6
set lane_pitch   0.8
set first_x      3.0
set strip_offset 0.32
set finger_pitch 0.64
set input_offset 0.6

# ------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------
proc device_cell {kind fingers} {
    set cell biavel_decode_${kind}_$fingers
    if {[lsearch $::cells $cell] < 0} {
        lappend ::cells $cell
        load $cell -silent
        at 0 0
        if {$kind eq "n"} {
            set params [list w 0.42 l 0.35 nf $fingers guard 0 topc 1 botc 0]
            sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] $params]
        } else {
            set params [list w 0.84 l 0.35 nf $fingers guard 0 topc 0 botc 1]
            sky130::sky130_fd_pr__pfet_01v8_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] $params]
        }
        property FIXED_BBOX ""
        load biavel_decode
    }
    return $cell
}

# ------------------------------------------------------------------------
# terminals of every net
# ------------------------------------------------------------------------
# A terminal is {channel x}: channel lower, middle or upper. Each net also
# gets one vertical x: its driver's output strip, or for a pin input the
# slot left of its first load.
proc terminal {net channel x} {
    lappend ::terminals($net) [list $channel $x]
}

set x $first_x
foreach column $columns {
    lassign $column name kind inputs output
    set centre($name) $x
    if {$kind eq "inv"} {
        terminal $inputs middle $x
        terminal $output lower [expr {$x + $strip_offset}]
        terminal $output upper [expr {$x + $strip_offset}]
        set vertical($output) [expr {$x + $strip_offset}]
        if {$inputs in $pins && ![info exists vertical($inputs)]} {
            set vertical($inputs) [expr {$x - $input_offset}]
        }
    } else {
        lassign $inputs input_a input_b
        terminal $input_a middle [expr {$x - $strip_offset}]
        terminal $input_b middle [expr {$x + $strip_offset}]
        terminal $output lower [expr {$x - $finger_pitch}]
        terminal $output upper $x
        set vertical($output) [expr {$x - $finger_pitch}]
    }
    set x [expr {$x + $pitch}]
}
set last_x [expr {$x - $pitch}]

# ------------------------------------------------------------------------
# track lanes, one channel at a time
# ------------------------------------------------------------------------
# Spans sorted by their left end take the lowest lane whose last span ends
# at least a via's width before them.
foreach net [array names terminals] {
    foreach channel {lower middle upper} {
        set xs [lmap point $terminals($net) {
            expr {[lindex $point 0] eq $channel ? [lindex $point 1] : [continue]}
        }]
        if {![llength $xs]} continue
        lappend xs $vertical($net)
        lappend spans($channel) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
    }
}
foreach channel {lower middle upper} {
    set ends {}
    foreach span [lsort -real -index 0 $spans($channel)] {
        lassign $span x0 x1 net
        set lane 0
        while {$lane < [llength $ends] && [lindex $ends $lane] > $x0 - 0.8} {incr lane}
        if {$lane == [llength $ends]} {lappend ends $x1} else {lset ends $lane $x1}
        set lane_of($channel,$net) $lane
        set span_of($channel,$net) [list $x0 $x1]
    }
    set lanes($channel) [llength $ends]
}

# ------------------------------------------------------------------------
# heights, bottom to top
# ------------------------------------------------------------------------
set vss_y       0.0
set lower_base  1.2
set nfet_y      [expr {$lower_base + ($lanes(lower) - 1) * $lane_pitch + 1.0}]
set middle_base [expr {$nfet_y + 1.1}]
set ring_y      [expr {$middle_base + ($lanes(middle) - 1) * $lane_pitch + 1.0}]
set pfet_y      [expr {$ring_y + 1.6}]
set upper_base  [expr {$pfet_y + 1.3}]
set vdd_y       [expr {$upper_base + ($lanes(upper) - 1) * $lane_pitch + 1.2}]
set outer_top   [expr {$vdd_y + 1.6}]
set pin_y       [expr {$outer_top + 1.5}]
set left_x      [expr {$first_x - 2.0}]
set right_x     [expr {$last_x + 2.0}]
set base(lower)  $lower_base
set base(middle) $middle_base
set base(upper)  $upper_base

proc lane_y {channel net} {
    return [expr {$::base($channel) + $::lane_of($channel,$net) * $::lane_pitch}]
}

# ------------------------------------------------------------------------
# start
# ------------------------------------------------------------------------
snap internal
set cells {}
load biavel_decode
at 0 0

# substrate ring on vss, and the pfets' well with its ring on vdd
tap_ring p $left_x $vss_y $right_x $outer_top
set well_left  [expr {$left_x + 0.8}]
set well_right [expr {$right_x - 0.8}]
at [expr {($well_left + $well_right) / 2.0}] [expr {($ring_y + $vdd_y) / 2.0}]
sky130::guard_ring [grid [expr {$well_right - $well_left}]] [grid [expr {$vdd_y - $ring_y}]] \
    [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell viagt 100}]

# ------------------------------------------------------------------------
# columns
# ------------------------------------------------------------------------
# nfet sources drop to the vss ring and pfet sources rise to the vdd ring;
# drains reach their lane on metal 1 and a via.
proc stub {x from to} {
    rect m1 [expr {$x - 0.115}] [expr {min($from, $to)}] [expr {$x + 0.115}] [expr {max($from, $to)}]
}

foreach column $columns {
    lassign $column name kind inputs output
    set x $centre($name)
    set fingers [expr {$kind eq "inv" ? 1 : 2}]
    place [device_cell n $fingers] $x $nfet_y
    place [device_cell p $fingers] $x $pfet_y
    set nfet_bottom [expr {$nfet_y - 0.365}]
    set pfet_top    [expr {$pfet_y + 0.6}]

    # gates: nfet pad up to pfet pad, with a via on the input's lane
    if {$kind eq "inv"} {
        set gates [list $x $inputs]
    } else {
        set gates [list [expr {$x - $strip_offset}] [lindex $inputs 0] [expr {$x + $strip_offset}] [lindex $inputs 1]]
    }
    foreach {gate_x net} $gates {
        rect m1 [expr {$gate_x - 0.155}] [expr {$nfet_y + 0.215}] [expr {$gate_x + 0.155}] [expr {$pfet_y - 0.445}]
        via1 $gate_x [lane_y middle $net]
    }

    # strips
    if {$kind eq "inv"} {
        set lower [list [expr {$x - $strip_offset}] vss [expr {$x + $strip_offset}] $output]
        set upper [list [expr {$x - $strip_offset}] vdd [expr {$x + $strip_offset}] $output]
    } else {
        set lower [list [expr {$x - $finger_pitch}] $output [expr {$x + $finger_pitch}] vss]
        set upper [list [expr {$x - $finger_pitch}] vdd $x $output [expr {$x + $finger_pitch}] vdd]
    }
    foreach {strip_x net} $lower {
        if {$net eq "vss"} {
            stub $strip_x $nfet_bottom $vss_y
        } else {
            set y [lane_y lower $net]
            stub $strip_x $nfet_bottom [expr {$y - 0.13}]
            via1 $strip_x $y
        }
    }
    foreach {strip_x net} $upper {
        if {$net eq "vdd"} {
            stub $strip_x $pfet_top $vdd_y
        } else {
            set y [lane_y upper $net]
            stub $strip_x $pfet_top [expr {$y + 0.13}]
            via1 $strip_x $y
        }
    }
}

# ------------------------------------------------------------------------
# tracks, verticals and pins
# ------------------------------------------------------------------------
foreach net [lsort [array names terminals]] {
    set x  $vertical($net)
    set ys {}
    foreach channel {lower middle upper} {
        if {![info exists lane_of($channel,$net)]} continue
        lassign $span_of($channel,$net) x0 x1
        set y [lane_y $channel $net]
        rect m2 [expr {$x0 - 0.19}] [expr {$y - 0.19}] [expr {$x1 + 0.19}] [expr {$y + 0.19}]
        via2 $x $y
        lappend ys $y
    }
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    if {$net in $pins} {
        set y1 $pin_y
    }
    rect m3 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] $y1
    if {$net in $pins} {
        rect m3 [expr {$x - 0.15}] [expr {$pin_y - 0.6}] [expr {$x + 0.15}] $pin_y
        label $net c m3
    }
}

# supply pins on metal 2 over the middle of each ring's metal 1
set pin_x [expr {($left_x + $right_x) / 2.0 + 0.3}]
foreach {net y} [list vss $vss_y vdd $vdd_y] {
    via1 $pin_x $y
    rect m2 [expr {$pin_x - 0.3}] [expr {$y - 0.3}] [expr {$pin_x + 0.3}] [expr {$y + 0.3}]
    label $net c m2
}

# ------------------------------------------------------------------------
# write
# ------------------------------------------------------------------------
property FIXED_BBOX ""
select top cell
puts stdout "biavel_decode: [lmap value [box values] {magic::i2u $value}] um"
file mkdir build/layout
gds write build/layout/biavel_decode.gds
quit -noprompt
