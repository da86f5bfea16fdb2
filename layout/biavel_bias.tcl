# ------------------------------------------------------------------------
# biavel_bias.tcl   hand-placed Magic layout of the bias mirrors
# ------------------------------------------------------------------------
# Devices come from the kit's generators, one subcell an island. Three rows
# sit east of a channel of metal 3 spines and reach them on metal 2.

# ------------------------------------------------------------------------
# finger sizes
# ------------------------------------------------------------------------
# Fingers keep every W/L of the schematic. Devices wider than 16 um are
# split so that no point lies more than 15 um from a tap. Every nmos sink
# is built from the reference's 16/16 finger, since 4 um wide fingers
# carry 5 to 13 % less against it. Each 8/8 source is two 4/8
# fingers, so the three sources share vdd strips on one diffusion.
#   key              model          w      l
set sizes {
    quiet            nfet_01v8      16     16
    cascode          nfet_01v8      16     2
    dac_cascode      nfet_01v8      3.6    2
    narrow_sink      nfet_01v8      0.8    8
    diode            nfet_01v8      1      8
    source           pfet_01v8      4      8
    source_cascode   pfet_01v8      8      2
    pmos_diode       pfet_01v8      1      8
}
foreach {key model w l} $sizes {
    set size($key) [list $model $w $l]
}

# ------------------------------------------------------------------------
# channel spines, west to east
# ------------------------------------------------------------------------
set spines {
    ibias vss vdd ncascode pcascode pgate ip2_drain pgate_drain idac_10
    ip1 ip2 in1 in2 idac
}
set north_ports {ip1 ip2 in1 in2}
set south_ports {idac}
set west_ports  {ibias vss vdd}

# ------------------------------------------------------------------------
# floorplan constants (um)
# ------------------------------------------------------------------------
set track_pitch   0.8
set ring_gap      1.0
set island_gap    1.5
set row_gap       4.0
set spine_pitch   1.0
set outer_margin  4.0
set channel_left  2.0
set channel_right [expr {$channel_left + [llength $spines] * $spine_pitch}]
set rows_left     [expr {$channel_right + 1.5}]
set column        $outer_margin
set rows_right    $rows_left

# ------------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

proc spine_x {net} {
    return [expr {$::channel_left + ([lsearch $::spines $net] + 0.5) * $::spine_pitch}]
}

proc reach {net y} {
    lappend ::reaches($net) $y
}

# ------------------------------------------------------------------------
# rows
# ------------------------------------------------------------------------
source [file join [file dirname [info script]] rows.tcl]
set top_cell biavel_bias

# Rows stack upwards east of the channel, and every track of a net with a
# spine runs west to it on metal 2.
proc channel_end {name side net y} {
    if {$net ni $::spines} {return ""}
    reach $net $y
    return [spine_x $net]
}

proc bias_row {name body body_net mode islands} {
    row $name $::rows_left [expr {$::column + $::row_gap}] left $body $body_net $mode $islands
    lassign $::row_box($name) - - x1 y1
    set ::column     $y1
    set ::rows_right [expr {max($::rows_right, $x1)}]
}

# ------------------------------------------------------------------------
# start
# ------------------------------------------------------------------------
snap internal
set cells {}
load biavel_bias
at 0 0

# ------------------------------------------------------------------------
# dac rows: the DAC reference stack, on the trim DAC's side
# ------------------------------------------------------------------------
# Twenty quiet units in series, folded at idac_10 into two diffusions of
# ten, since one would be wider than the block.
bias_row dac_low psub vss inside [list \
    [dummied quiet       {vss - - - - - - - - - idac_10}  ibias] \
]

bias_row dac_high psub vss inside [list \
    [dummied quiet       {idac_10 - - - - - - - - - idac_drain}  ibias] \
    [list dac_cascode    {idac_drain idac}                       ncascode] \
]

# ------------------------------------------------------------------------
# unit row: ip2 and pgate sinks and the cascode bias diodes
# ------------------------------------------------------------------------
# The two sinks fold about a shared vss strip, beside the reference row.
bias_row unit_row psub vss below [list \
    [dummied quiet       {ip2_drain - vss - pgate_drain}  ibias] \
    [dummied narrow_sink {vss pcascode}                   ibias] \
    [dummied diode       {ncascode - - - - vss}           ncascode] \
]

# ------------------------------------------------------------------------
# quiet row: reference units, ip1 sink and the nmos cascodes
# ------------------------------------------------------------------------
# Common centroid on one diffusion: reference stack A at the west end,
# stack B at the east end, the ip1 units folded about ip1_drain between
# them, two 16/16 fingers a unit.
bias_row quiet_row psub vss inside [list \
    [list cascode {reference_drain ibias reference_drain ibias reference_drain} ncascode] \
    [list cascode {ip1_drain ip1 ip1_drain}                                     ncascode] \
    [list cascode {ip2_drain ip2 ip2_drain}                                     ncascode] \
    [list cascode {pgate_drain pgate pgate_drain}                               ncascode] \
    [dummied quiet {reference_drain - vss ip1_1 ip1_2 ip1_3 ip1_drain ip1_3 ip1_2 ip1_1 vss - reference_drain} ibias] \
]

# ------------------------------------------------------------------------
# pmos row, on the core's side
# ------------------------------------------------------------------------
# The reference source sits between in1 and in2 on one diffusion. The
# pcascode diode and its feed copy fold about a shared vdd strip.
bias_row pmos_row nwell vdd below [list \
    [dummied source          {vdd in1_drain vdd pmos_drain vdd in2_drain vdd}       pgate] \
    [list source_cascode     {in1_drain in1 in1_drain in1 in1_drain}                pcascode] \
    [list source_cascode     {pmos_drain pgate pmos_drain pgate pmos_drain}         pcascode] \
    [list source_cascode     {in2_drain in2 in2_drain in2 in2_drain}                pcascode] \
    [dummied pmos_diode      {pcascode - - - vdd - - - ncascode}                    pcascode] \
]

# ------------------------------------------------------------------------
# outer ring and west pins
# ------------------------------------------------------------------------
check_local_tracks

set outer_left   [expr {$channel_left - 2.0}]
set outer_right  [expr {$rows_right + $outer_margin}]
set outer_bottom 0.0
set outer_top    [expr {$column + $outer_margin}]
tap_ring p $outer_left $outer_bottom $outer_right $outer_top
set edge_left   [expr {$outer_left - 0.265}]
set edge_top    [expr {$outer_top + 0.265}]
set edge_bottom [expr {$outer_bottom - 0.265}]

# West pins run on metal 2 through the row gaps, clear of every track.
lassign $row_box(dac_low)       - dac_bottom
lassign $row_box(unit_row)      - - - unit_top
lassign $row_box(quiet_row)     - quiet_bottom
lassign $row_box(pmos_row)      - - - pmos_top
set west_y(vss)   [expr {($outer_bottom + $dac_bottom) / 2.0}]
set west_y(ibias) [expr {($unit_top + $quiet_bottom) / 2.0}]
set west_y(vdd)   [expr {($pmos_top + $outer_top) / 2.0}]
foreach net $west_ports {
    set y $west_y($net)
    reach $net $y
    rect m2 $edge_left [expr {$y - 0.19}] [expr {[spine_x $net] + 0.19}] [expr {$y + 0.19}]
    rect m2 $edge_left [expr {$y - 0.19}] [expr {$edge_left + 0.38}] [expr {$y + 0.19}]
    label $net w m2
}

# outer ring tie
via1 $outer_left $west_y(vss)

# ------------------------------------------------------------------------
# channel spines and north and south pins
# ------------------------------------------------------------------------
# The core will lie to the north and the trim DAC to the south.
foreach net $spines {
    set x  [spine_x $net]
    set y0 [tcl::mathfunc::min {*}$reaches($net)]
    set y1 [tcl::mathfunc::max {*}$reaches($net)]
    foreach y $reaches($net) {
        via2 $x $y
    }
    if {$net in $north_ports} {set y1 [expr {$edge_top - 0.3}]}
    if {$net in $south_ports} {set y0 [expr {$edge_bottom + 0.3}]}
    rect m3 [expr {$x - 0.22}] [expr {$y0 - 0.3}] [expr {$x + 0.22}] [expr {$y1 + 0.3}]
    if {$net in $north_ports} {
        rect m3 [expr {$x - 0.22}] [expr {$edge_top - 0.6}] [expr {$x + 0.22}] $edge_top
        label $net n m3
    }
    if {$net in $south_ports} {
        rect m3 [expr {$x - 0.22}] $edge_bottom [expr {$x + 0.22}] [expr {$edge_bottom + 0.6}]
        label $net s m3
    }
}

# ------------------------------------------------------------------------
# write
# ------------------------------------------------------------------------
# The ring generator leaves a fixed bounding box behind, which GDS would
# carry as a boundary of one ring; drop it.
load biavel_bias
property FIXED_BBOX ""
select top cell
puts stdout "biavel_bias: [lmap value [box values] {magic::i2u $value}] um"
file mkdir build/layout
gds write build/layout/biavel_bias.gds
quit -noprompt
