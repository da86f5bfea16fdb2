#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# test_centroids.tcl   tests of the matched groups' centroid offsets
# ------------------------------------------------------------------------
set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts centroid_groups.tcl]

source [file join $root tests tally.tcl]

proc check_value {name script expected} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "raised: $value"
    } else {
        report $name [expr {abs($value - $expected) < 1e-9}] "got $value, expected $expected"
    }
}

proc check_figures {name script expected} {
    if {[catch {uplevel 1 $script} figures]} {
        report $name 0 "raised: $figures"
        return
    }
    set ok [expr {[lsort [dict keys $figures]] eq [lsort [dict keys $expected]]}]
    dict for {figure value} $expected {
        if {!$ok} break
        set ok [expr {abs([dict get $figures $figure] - $value) < 1e-9}]
    }
    report $name $ok "got $figures, expected $expected"
}

proc case {name} {
    return [file join $::cases $name]
}

proc devices {name} {
    return [matched_devices [read_table [case $name]]]
}

# offset between the devices on gate ga and those on gate gb
proc gate_offset {devices first_count second_count} {
    return [offset ab [pick $devices gate ga] $first_count [pick $devices gate gb] $second_count]
}

# one record: a body of l by w centred on x y, its point at the lower left
proc record {model x y nodes l w} {
    set x0 [expr {$x - $l / 2.0}]
    set y0 [expr {$y - $w / 2.0}]
    set x1 [expr {$x + $l / 2.0}]
    set y1 [expr {$y + $w / 2.0}]
    return [list $model [list $x0 $y0] [list $x0 $y0 $x1 $y1] $nodes $l $w]
}

# count records in a row along x, 10 um apart, at height y
proc row {count model x y nodes l w} {
    set records {}
    for {set index 0} {$index < $count} {incr index} {
        lappend records [record $model [expr {$x + 10.0 * $index}] $y $nodes $l $w]
    }
    return $records
}

# ------------------------------------------------------------------------
# offsets with known answers
# ------------------------------------------------------------------------
# ga at (-3, 1) and (3, -1), gb at (-3, -1) and (3, 1): one centre
check_value "offset: mirrored quad" {gate_offset [devices centroid_mirror.txt] 2 2} 0.0

# gb is ga moved 0.75 um to the right
check_value "offset: shifted group" {gate_offset [devices centroid_shift.txt] 2 2} 0.75

# ga: area 2 at x = 0 and area 6 at x = 4, so 3, where an unweighted mean
# would give 2
check_value "offset: weighted by area" {gate_offset [devices centroid_weighted.txt] 2 1} 3.0

# ga centred on (1, 1), gb on (4, 5)
check_value "offset: 3-4-5" {gate_offset [devices centroid_345.txt] 2 2} 5.0
check_value "offset: 3-4-5 groups exchanged" \
    {set devices [devices centroid_345.txt]; offset ba [pick $devices gate gb] 2 [pick $devices gate ga] 2} 5.0
check_value "table: shorted dummy left out" {llength [devices centroid_345.txt]} 4
check_error "offset: a device short" {gate_offset [devices centroid_345.txt] 3 2} "ab: expected 3 devices, found 2"

# ------------------------------------------------------------------------
# trim DAC
# ------------------------------------------------------------------------
# 40 reference units about the origin; bit 5 on it, bit 4 0.5 um up, bit 3
# 2 um up, bit 2 1.5 um right, bit 1 0.25 um up and bit 0 at (-3, 4).
set trimdac {bit5_um 0.0 bit4_um 0.5 bit3_um 2.0 bit2_um 1.5 bit1_um 0.25 bit0_um 5.0}
check_figures "trimdac: each bit" {trimdac_figures [devices centroid_trimdac.txt]} $trimdac
check_figures "trimdac: table reversed" \
    {trimdac_figures [matched_devices [lreverse [read_table [case centroid_trimdac.txt]]]]} $trimdac
check_value "trimdac: worst is bit 0" {worst_offset [trimdac_figures [devices centroid_trimdac.txt]]} 5.0

set records [read_table [case centroid_trimdac.txt]]
set short [lreplace $records [lsearch -index 3 $records {vdd idac src3 vdd}] [lsearch -index 3 $records {vdd idac src3 vdd}]]
check_error "trimdac: bit 3 a unit short" {trimdac_figures [matched_devices $short]} "bit3: expected 8 devices, found 7"
set extra [concat $records [list [record sky130_fd_pr__pfet_01v8 30 1 {vdd idac idac vdd} 2.0 1.0]]]
check_error "trimdac: reference a unit over" {trimdac_figures [matched_devices $extra]} "bit5: expected 40 devices, found 41"

# ------------------------------------------------------------------------
# ladder
# ------------------------------------------------------------------------
# Eight units about the origin: sections a and c on it, b 2 um down, d
# 4 um up and the top 1 um down.
set ladder {section_a_um 0.0 section_b_um 2.0 section_c_um 0.0 section_d_um 4.0 section_top_um 1.0}
check_figures "ladder: each section" {ladder_figures [devices centroid_ladder.txt]} $ladder
check_figures "ladder: table reversed" \
    {ladder_figures [matched_devices [lreverse [read_table [case centroid_ladder.txt]]]]} $ladder
set records [read_table [case centroid_ladder.txt]]
set bypass [concat $records [list [record sky130_fd_pr__res_high_po_2p85 0.0 8.0 {vss body tap2 tap0} 4.0 0]]]
check_error "ladder: a unit from tap2 to tap0" {ladder_figures [matched_devices $bypass]} "*units join*which no section does"
set across [concat $records [list [record sky130_fd_pr__res_high_po_2p85 0.0 8.0 {vss body mid_c tap0} 4.0 0]]]
check_error "ladder: a unit from a section to a third tap" {ladder_figures [matched_devices $across]} "*units join 3 taps*"

# ------------------------------------------------------------------------
# core
# ------------------------------------------------------------------------
# Every group in a row, its partner the same row moved by a known amount:
# pair A 0.3 um, pair B 0.4 um, the tails 0.1 um, their top devices
# 0.2 um, the mirror (0.6, 0.8) so 1.0 um and its cascodes 0.5 um.
set lvt  sky130_fd_pr__pfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set core [concat \
    [row 16 $lvt  0.0 0.0   {tail_a elec drain_a tail_a} 4  25] \
    [row 16 $lvt  0.0 0.3   {tail_a vpn drain_b tail_a}  4  25] \
    [row 48 $lvt  0.0 50.0  {tail_b vnp drain_a tail_b}  4  25] \
    [row 48 $lvt  0.0 50.4  {tail_b vref drain_b tail_b} 4  25] \
    [row 4  $lvt  0.0 100.0 {vdd ip1 tail_a top_a}       4  25] \
    [row 4  $lvt  0.0 100.2 {vdd ip1 tail_b top_b}       4  25] \
    [row 10 $pfet 0.0 150.0 {vdd ip1 top_a vdd}          10 25] \
    [row 10 $pfet 0.0 150.1 {vdd ip1 top_b vdd}          10 25] \
    [row 4  $lvt  0.0 200.0 {vdd mirror vdd mirror_a}    20 8] \
    [row 4  $lvt  0.6 200.8 {vdd mirror vdd mirror_b}    20 8] \
    [row 2  $lvt  0.0 250.0 {vdd ip2 mirror_a mirror}    2  10] \
    [row 2  $lvt  0.0 250.5 {vdd ip2 mirror_b stage1}    2  10] \
    [list [record $lvt -20.0 0.0 {tail_a tail_a tail_a tail_a} 4 25]]]
set expected {pair_a_um 0.3 pair_b_um 0.4 tail_um 0.1 tail_top_um 0.2 mirror_um 1.0 mirror_cascode_um 0.5}
check_figures "core: each group" {core_figures [matched_devices $core]} $expected
check_figures "core: table reversed, so the mirror's other half first" \
    {core_figures [matched_devices [lreverse $core]]} $expected
check_value "core: worst is the mirror" {worst_offset [core_figures [matched_devices $core]]} 1.0

set joined [lreplace $core end end [record $lvt 0 260 {vdd ip2 mirror_a mirror_b} 2 10]]
check_error "core: mirror halves joined" {core_figures [matched_devices $joined]} "mirror: expected two halves*"

# ------------------------------------------------------------------------
# worst offset
# ------------------------------------------------------------------------
check_value "worst: larger last"  {worst_offset {first 0.3 second 0.7}} 0.7
check_value "worst: larger first" {worst_offset {first 0.7 second 0.3}} 0.7
check_value "worst: one of three" {worst_offset {first 0.2 second 0.9 third 0.4}} 0.9
check_error "worst: no figures"   {worst_offset {}} "*no figures*"

# ------------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------------
check_error "table: missing"      {read_table [case centroid_none.txt]} "no device table *centroid_none.txt"
check_error "table: empty"        {read_table [case centroid_empty.txt]} "*centroid_empty.txt is empty"
check_error "table: cut-off line" {read_table [case centroid_garbled.txt]} "line 2 of *cannot be read*"
check_error "table: unit in a number" {read_table [case centroid_garbled_number.txt]} "line 2 of *cannot be read*"

set records [read_table [case centroid_mirror.txt]]
set first [lindex $records 0]
check_error "table: no body" {matched_devices [lreplace $records 0 0 [lreplace $first 2 2 {}]]} "no body found*"
check_error "table: body not the device's length" \
    {matched_devices [lreplace $records 0 0 [lreplace $first 4 4 1.5]]} "the body * is not 1.5 um long"
check_error "table: point outside the body" \
    {matched_devices [lreplace $records 0 0 [lreplace $first 1 1 {0.0 0.0}]]} "the body * is not 1.0 um long"
check_error "table: dummies alone" \
    {matched_devices [list [record sky130_fd_pr__pfet_01v8 0 0 {vdd vdd vdd vdd} 1.0 2.0]]} "no devices but shorted dummies*"

check_value "netlist: counts agree" {check_counts $records [case centroid_netlist.txt]; expr 1} 1
check_error "netlist: one device short" {check_counts $records [case centroid_netlist_differs.txt]} \
    "the layout's devices (sky130_fd_pr__pfet_01v8 4) are not those of * (sky130_fd_pr__pfet_01v8 3)"
check_error "netlist: missing" {check_counts $records [case centroid_no_netlist.txt]} "no netlist *"

finish centroid
