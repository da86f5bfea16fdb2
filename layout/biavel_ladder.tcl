# ------------------------------------------------------------------------
# biavel_ladder.tcl   Magic layout of the switched gain ladder
# ------------------------------------------------------------------------
# Every resistor is one res_high_po unit (w 2.85, l 17) standing upright
# in eleven rows of 59, with a dummy unit at both ends of every row. The
# short sections below tap0 fill the middle row, mirrored about the
# array's centre, and the top section runs up and down the columns around
# them. The middle row's nets run on metal 3 in the channels either side
# of it, and the top section's columns cross that row on metal 2.

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------
# unit and array
# ------------------------------------------------------------------------
set unit_width    2.85
set unit_length   17
set half_columns  29
set rows          11
set middle        5
set pitch_x       3.33
set channel_gap   3.5

# unit outline from the kit's generator, about the unit's centre
set poly_end      10.58
set head_inner    8.475
set head_outer    10.52
set head_half     1.405
set pitch_y       [expr {2 * $poly_end + $channel_gap}]

# offsets inside a column: top section crossings left, cluster stubs right
set hop_x         -0.8
set stub_x0       0.1
set stub_x1       1.3

# switch outline from the kit's generator, about the device's centre
set switch_half   0.365
set strip_x       0.22
set strip_half    0.115
set strip_low     -2.155
set gate_pad      2.005

# switch block in the left margin, beside row 6
set switch_pitch  2.4
set switch_gap    3.0
set ring_gap      3.2

# ------------------------------------------------------------------------
# middle row
# ------------------------------------------------------------------------
# The two halves of every parallel pair sit at mirrored columns, and each
# half of A and B is strapped in series on its own heads, so the links
# between halves carry no current. Sections C and D are placed in mirrored
# pairs too, which puts every section's centroid on the array's centre.
#   column  unit   bottom  top
set cluster {
    -21     A1a    vref    s1
    -20     A2a    tap3    s1
    -19     B1a    tap3    s2
    -18     B2a    tap2    s2
    -17     D2     s5      s6
    -16     D1     s5      tap1
    -1      Cs1    tap2    s3
     1      Cs2    s4      s3
     16     D4     s7      tap0
     17     D3     s7      s6
     18     B2b    tap2    s2
     19     B1b    tap3    s2
     20     A2b    tap3    s1
     21     A1b    vref    s1
}
foreach {column unit bottom top} $cluster {
    set net($column,bottom) $bottom
    set net($column,top)    $top
}

# 28 parallel units between s4 and tap1, fourteen each side
for {set column 2} {$column <= 15} {incr column} {
    foreach side [list -1 1] {
        set net([expr {$side * $column}],bottom) s4
        set net([expr {$side * $column}],top)    tap1
    }
}

# spare positions, dummies tied to vss
set spares {}
for {set column 26} {$column <= $half_columns} {incr column} {
    lappend spares -$column $column
}

proc in_top_section {row column} {
    global middle net spares
    if {$row != $middle} {return 1}
    return [expr {![info exists net($column,bottom)] && [lsearch $spares $column] < 0}]
}

# ------------------------------------------------------------------------
# channel tracks on metal 3
# ------------------------------------------------------------------------
# y is taken from the middle row's centre. Columns name the heads that
# reach the track; a track that ends in a margin says so. Two via2 cuts
# come to 1.7 ohm, 0.007 dB at tap3, so vref and s3, which carry the
# whole string current into sections A and C, lie over the heads on
# stacked via arrays.
#   net    y       width  from     to       columns
set tracks {
    vref   -9.5    2.0    outline  21       {-21 21}
    s4     -11.65  1.4    -15      15       {-14 -8 -2 1 8 14}
    tap2   -13.45  1.4    tap2     18       {-18 -1 18}
    tap3   -15.1   0.6    tap3     19       {-19 19}
    s3      9.5    2.0    -1       1        {-1 1}
    s6      11.4   1.2    -17      17       {-17 17}
    tap1    12.9   1.2    tap1     15       {-16 -9 -2 2 9 15}
    tap0    14.1   0.6    tap0     right    {16}
    s2      14.95  0.5    -18      18       {-18 18}
    s1      15.75  0.5    -21      21       {-21 21}
}

# ------------------------------------------------------------------------
# geometry helpers
# ------------------------------------------------------------------------
proc column_x {column} {
    return [expr {$column * $::pitch_x}]
}

proc row_y {row} {
    return [expr {($row - $::middle) * $::pitch_y}]
}

proc head_y {row side} {
    set centre [expr {($::head_inner + $::head_outer) / 2.0}]
    if {$side eq "top"} {
        return [expr {[row_y $row] + $centre}]
    }
    return [expr {[row_y $row] - $centre}]
}

proc head_span {row side} {
    set y [row_y $row]
    if {$side eq "top"} {
        return [list [expr {$y + $::head_inner}] [expr {$y + $::head_outer}]]
    }
    return [list [expr {$y - $::head_outer}] [expr {$y - $::head_inner}]]
}

# channel centre above a row
proc channel_y {row} {
    return [expr {[row_y $row] + $::pitch_y / 2.0}]
}

proc via1_area {x0 y0 x1 y1} {
    rect via1 $x0 $y0 $x1 $y1
    sky130::via1_draw
}

proc via2_area {x0 y0 x1 y1} {
    rect via2 $x0 $y0 $x1 $y1
    sky130::via2_draw
}

# top section unit over unit, on the full head width
proc link {column row} {
    set x [column_x $column]
    rect m1 [expr {$x - $::head_half}] [lindex [head_span $row top] 0] \
        [expr {$x + $::head_half}] [lindex [head_span [expr {$row + 1}] bottom] 1]
}

proc strap {row column side} {
    lassign [head_span $row $side] y0 y1
    rect m1 [expr {[column_x $column] - $::head_half}] $y0 [expr {[column_x [expr {$column + 1}]] + $::head_half}] $y1
}

# metal 2 over the middle row, rows 4 and 6 joined
proc hop {column} {
    set x [expr {[column_x $column] + $::hop_x}]
    set y0 [head_y [expr {$::middle - 1}] top]
    set y1 [head_y [expr {$::middle + 1}] bottom]
    via1 $x $y0
    via1 $x $y1
    rect m2 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

# head of the middle row down or up to a track, with via arrays
proc stub {column side y width} {
    set x [column_x $column]
    set x0 [expr {$x + $::stub_x0}]
    set x1 [expr {$x + $::stub_x1}]
    lassign [head_span $::middle $side] h0 h1
    set half [expr {max($width / 2.0 - 0.1, 0.14)}]
    via1_area [expr {$x0 + 0.05}] [expr {$h0 + 0.15}] [expr {$x1 - 0.05}] [expr {$h1 - 0.15}]
    via2_area [expr {$x0 + 0.05}] [expr {$y - $half}] [expr {$x1 - 0.05}] [expr {$y + $half}]
    rect m2 $x0 [expr {min($h0 + 0.1, $y - $half - 0.05)}] $x1 [expr {max($h1 - 0.1, $y + $half + 0.05)}]
}

# dummy head tied through local interconnect to the strip or ring beside it
proc tie {row column side} {
    set x [column_x $column]
    if {$side eq "top"} {
        set y [channel_y $row]
    } else {
        set y [channel_y [expr {$row - 1}]]
    }
    rect li [expr {$x - 0.5}] [expr {min($y, [head_y $row $side])}] [expr {$x + 0.5}] [expr {max($y, [head_y $row $side])}]
}

# substrate tie across a channel
proc tie_strip {x0 x1 y} {
    at [expr {($x0 + $x1) / 2.0}] $y
    sky130::draw_contact [grid [expr {$x1 - $x0}]] 0 0 0.08 0.17 psd psc li horz
}

# ------------------------------------------------------------------------
# start
# ------------------------------------------------------------------------
snap internal
load biavel_ladder -silent
at 0 0

load biavel_ladder_unit -silent
at 0 0
sky130::sky130_fd_pr__res_high_po_2p85_draw [dict merge [sky130::sky130_fd_pr__res_high_po_2p85_defaults] \
    [list w $unit_width l $unit_length guard 0]]

load biavel_ladder_switch -silent
at 0 0
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    [list w 4 l 0.15 nf 1 guard 0 topc 1 botc 0]]
load biavel_ladder

# ------------------------------------------------------------------------
# units
# ------------------------------------------------------------------------
set dummy_column [expr {$half_columns + 1}]
for {set row 0} {$row < $rows} {incr row} {
    for {set column -$dummy_column} {$column <= $dummy_column} {incr column} {
        place biavel_ladder_unit [column_x $column] [row_y $row]
    }
}

# ------------------------------------------------------------------------
# top section, tap0 to out
# ------------------------------------------------------------------------
# Columns run down from the right-hand end and alternate, so tap0 enters
# at the top of column 29 and out leaves at the bottom of column -29.
for {set column $half_columns} {$column >= -$half_columns} {incr column -1} {
    for {set row 0} {$row < $rows - 1} {incr row} {
        if {$row == $middle - 1 && ![in_top_section $middle $column]} {
            hop $column
            incr row
        } elseif {[in_top_section $row $column] && [in_top_section [expr {$row + 1}] $column]} {
            link $column $row
        }
    }
    if {$column == -$half_columns} break
    if {($half_columns - $column) % 2 == 0} {
        strap 0 [expr {$column - 1}] bottom
    } else {
        strap [expr {$rows - 1}] [expr {$column - 1}] top
    }
}

# ------------------------------------------------------------------------
# sections A to D and the parallel bank
# ------------------------------------------------------------------------
for {set column -$half_columns} {$column < $half_columns} {incr column} {
    set next [expr {$column + 1}]
    foreach side {bottom top} {
        if {[info exists net($column,$side)] && [info exists net($next,$side)] &&
            $net($column,$side) eq $net($next,$side)} {
            strap $middle $column $side
        }
    }
}

# ------------------------------------------------------------------------
# switch block
# ------------------------------------------------------------------------
# Four single-finger switches side by side, taps to their bottom ends, vnp
# across their middle and the gates out at the top, so a select line runs
# beside neither a tap nor vnp. Left to right: tap3, tap2, tap1, tap0.
set array_left   [expr {[column_x -$dummy_column] - $unit_width / 2.0}]
set array_right  [expr {[column_x $dummy_column] + $unit_width / 2.0}]
set switch_y     [row_y [expr {$middle + 1}]]
set switch_right [expr {$array_left - $switch_gap - $switch_half}]
foreach index {0 1 2 3} {
    set switch_x($index) [expr {$switch_right - $index * $switch_pitch}]
    place biavel_ladder_switch $switch_x($index) $switch_y
}

# The odd switches have the tap on the left strip, the even ones on the
# right, so the vnp strips face each other in pairs.
foreach index {0 1 2 3} {
    set x $switch_x($index)
    if {$index % 2} {set side -1} else {set side 1}
    set tap_x($index) [expr {$x + $side * $strip_x}]
    rect m1 [expr {$tap_x($index) - $strip_half}] [expr {$switch_y - 3.1}] \
        [expr {$tap_x($index) + $strip_half}] [expr {$switch_y + $strip_low}]
    via1 $tap_x($index) [expr {$switch_y - 3.0}]

    rect m1 [expr {$x - 0.145}] [expr {$switch_y + $gate_pad}] [expr {$x + 0.145}] [expr {$switch_y + 2.9}]
    via1 $x [expr {$switch_y + 2.8}]
}
foreach {left right} {3 2 1 0} {
    set x0 [expr {$switch_x($left) + $strip_x - $strip_half}]
    set x1 [expr {$switch_x($right) - $strip_x + $strip_half}]
    rect m1 $x0 [expr {$switch_y - 0.4}] $x1 [expr {$switch_y + 0.1}]
    via1 [expr {($x0 + $x1) / 2.0}] [expr {$switch_y - 0.15}]
}
set vnp_end [expr {($switch_x(1) + $switch_x(0)) / 2.0 + 0.2}]

# ------------------------------------------------------------------------
# ring and outline
# ------------------------------------------------------------------------
set ring_left   [expr {$switch_x(3) - $switch_half - $ring_gap}]
set ring_right  [expr {$array_right + 3.0}]
set ring_bottom [channel_y -1]
set ring_top    [channel_y [expr {$rows - 1}]]
set margin_x    [expr {$array_right + 1.5}]
set outline_left   [expr {$ring_left - 0.5}]
set outline_right  [expr {$ring_right + 0.5}]
set outline_top    [expr {$ring_top + 0.5}]

at [expr {($ring_left + $ring_right) / 2.0}] [expr {($ring_bottom + $ring_top) / 2.0}]
sky130::guard_ring [grid [expr {$ring_right - $ring_left}]] [grid [expr {$ring_top - $ring_bottom}]] \
    [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type pwell viagr 100}]

for {set row 0} {$row < $rows - 1} {incr row} {
    tie_strip $ring_left $ring_right [channel_y $row]
}

for {set row 0} {$row < $rows} {incr row} {
    foreach column [list -$dummy_column $dummy_column] {
        tie $row $column bottom
        tie $row $column top
    }
}
foreach column $spares {
    tie $middle $column bottom
    tie $middle $column top
}

# ------------------------------------------------------------------------
# tracks
# ------------------------------------------------------------------------
proc track_end {name edge} {
    global outline_left margin_x tap_x
    switch -glob -- $name {
        outline {return $outline_left}
        right   {return [expr {$margin_x + 0.4}]}
        tap*    {return [expr {$tap_x([string index $name 3]) - 0.3}]}
        default {return [expr {[column_x $name] + ($edge eq "from" ? -1.0 : 1.6)}]}
    }
}

foreach {name y width from to columns} $tracks {
    set x0 [track_end $from from]
    set x1 [track_end $to to]
    rect m3 $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
    if {$y < 0} {set side bottom} else {set side top}
    foreach column $columns {
        stub $column $side $y $width
    }
    set track_y($name) $y
}

# taps up to the switches
foreach index {0 1 2 3} {
    set x $tap_x($index)
    set y $track_y(tap$index)
    via2_area [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$switch_y - 3.0}]
}

# tap0 round the right margin into the top of column 29
set entry_y [head_y [expr {$rows - 1}] top]
via2_area [expr {$margin_x - 0.2}] [expr {$track_y(tap0) - 0.2}] [expr {$margin_x + 0.2}] [expr {$track_y(tap0) + 0.2}]
rect m2 [expr {$margin_x - 0.2}] $track_y(tap0) [expr {$margin_x + 0.2}] [expr {$entry_y + 0.2}]
rect m2 [column_x $half_columns] [expr {$entry_y - 0.2}] [expr {$margin_x + 0.2}] [expr {$entry_y + 0.2}]
via1 [column_x $half_columns] $entry_y

# ------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------

set vref_y $track_y(vref)
pin vref m3 $outline_left [expr {$vref_y - 0.4}] [expr {$outline_left + 0.8}] [expr {$vref_y + 0.4}]

rect m2 $outline_left [expr {$switch_y - 0.35}] $vnp_end [expr {$switch_y + 0.05}]
pin vnp m2 $outline_left [expr {$switch_y - 0.55}] [expr {$outline_left + 0.8}] [expr {$switch_y + 0.25}]

foreach index {0 1 2 3} {
    set x $switch_x($index)
    rect m2 [expr {$x - 0.2}] [expr {$switch_y + 2.8}] [expr {$x + 0.2}] $outline_top
    pin sel$index m2 [expr {$x - 0.4}] [expr {$outline_top - 0.8}] [expr {$x + 0.4}] $outline_top
}

set exit_y [head_y 0 bottom]
via1 [column_x -$half_columns] $exit_y
rect m2 $outline_left [expr {$exit_y - 0.2}] [column_x -$half_columns] [expr {$exit_y + 0.2}]
pin out m2 $outline_left [expr {$exit_y - 0.4}] [expr {$outline_left + 0.8}] [expr {$exit_y + 0.4}]

via1 $ring_right 0
rect m2 $ring_right -0.4 $outline_right 0.4
pin vss m2 [expr {$outline_right - 0.8}] -0.4 $outline_right 0.4

# ------------------------------------------------------------------------
# write
# ------------------------------------------------------------------------
# The generators leave a fixed bounding box behind, which GDS would carry
# as a boundary; drop it.
foreach cell {biavel_ladder_unit biavel_ladder_switch biavel_ladder} {
    load $cell
    property FIXED_BBOX ""
}
select top cell
puts stdout "biavel_ladder: [lmap value [box values] {magic::i2u $value}] um"
file mkdir build/layout
gds write build/layout/biavel_ladder.gds
quit -noprompt
