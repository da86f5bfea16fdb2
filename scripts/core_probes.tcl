# ------------------------------------------------------------------------
# core_probes.tcl   vpn couplings of the drawn core, by extraction
# ------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#     scripts/core_probes.tcl < /dev/null       (from the project's root)

source [file join [file dirname [file normalize [info script]]] netlist_caps.tcl]

set gds_path [file normalize build/layout/biavel_core.gds]
set work_dir [file normalize build/probes]

# ------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------
proc in_um {values} {
    return [lmap value $values {magic::i2u $value}]
}

# A flat copy of the core, or of another cell, left loaded.
proc flat_copy {name {source biavel_core}} {
    load $source
    select top cell
    flatten $name
    load $name
    select top cell
}

# Capacitance only, with signoff's settings, so the figures match its
# extraction of the same layout.
proc extract_copy {name} {
    extract do local
    extract no resistance
    extract do aliases
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract all
    ext2spice -o $name.spice
    if {![file exists $name.spice]} {error "$name: no netlist written"}
    return [read_netlist $name.spice]
}

# Figures are printed only once every one of them has been read.
proc report {name value} {
    lappend ::figures [format "%-28s = %.3f" $name $value]
}

# Bounding boxes in um of the instances of one subcell of the core.
proc instance_boxes {pattern} {
    load biavel_core
    set boxes {}
    foreach instance [cellname list childinst biavel_core] {
        if {![string match $pattern $instance]} continue
        select cell $instance
        lappend boxes [in_um [box values]]
    }
    select clear
    return $boxes
}

# The vpn wire on metal 2 inside a band of the flat copy: x0 x1 y.
proc vpn_track {band} {
    lassign $band x0 y0 x1 y1
    load vpn_net
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select clear
    select area m2
    lassign [in_um [select bbox]] left bottom right top
    select clear
    if {$right - $left < 10.0} {error "no vpn track on metal 2 in $band"}
    return [list $left $right [expr {($bottom + $top) / 2.0}]]
}

proc paint_probe {name layer width track} {
    lassign $track x0 x1 y
    set x0 [expr {$x0 + 2.0}]
    box values ${x0}um [expr {$y - $width / 2.0}]um ${x1}um [expr {$y + $width / 2.0}]um
    paint $layer
    box values ${x0}um ${y}um ${x0}um ${y}um
    label $name c $layer
}

proc drop_sheet {} {
    select top cell
    erase m5
    erase via4
    select clear
    select area m5
    lassign [in_um [select bbox]] left - right
    select clear
    if {$right - $left > 0.1} {error "metal 5 is left after the sheet was removed"}
}

# ------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------
proc measure {} {
    global gds_path work_dir
    if {![file exists $gds_path]} {error "$gds_path is missing; run make layout first"}
    file mkdir $work_dir
    cd $work_dir
    crashbackups stop
    drc off
    gds read $gds_path
    if {[cellname list exists biavel_core] eq 0} {error "no cell biavel_core in $gds_path"}

    # bands where pair A's and the transmission gate's vpn tracks run
    set units [instance_boxes biavel_core_cap_*]
    set pairs [instance_boxes biavel_core_pair_a_*]
    set elec_row [concat [instance_boxes biavel_core_pseudo_*] [instance_boxes biavel_core_gate_p_*]]
    if {[llength $units] != 4 || [llength $pairs] != 2 || [llength $elec_row] != 2} {
        error "expected four MIM units, two pair A rows and the elec row's two devices"
    }
    set pairs [lsort -real -index 1 $pairs]
    load biavel_core
    select top cell
    lassign [in_um [box values]] core_left - core_right
    set bands {}
    foreach pair $pairs {
        set top [lindex $pair 3]
        lappend bands [list $core_left $top $core_right [expr {$top + 3.0}]]
    }
    set elec_bottom [tcl::mathfunc::min {*}[lmap device $elec_row {lindex $device 1}]]
    lappend bands [list $core_left [expr {$elec_bottom - 3.0}] $core_right $elec_bottom]

    # a: as drawn
    flat_copy core_drawn
    lassign [lindex $units 0] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set y [expr {($y0 + $y1) / 2.0}]
    box values ${x}um ${y}um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
    select clear
    select net mimcap
    select save vpn_net
    select clear
    set tracks [lmap band $bands {vpn_track $band}]
    load core_drawn
    set drawn [extract_copy core_drawn]

    # b: without the metal 5 sheet
    flat_copy core_no_sheet
    drop_sheet
    set no_sheet [extract_copy core_no_sheet]

    # c: the four top plates cut off vpn by opening their straps in the gap
    # between the two columns of units, so what the floating straps hold to
    # vref is Magic's count onto the bottom plate through the top plate. The
    # sheet and the vref lines beside the straps go first, since their
    # coupling to the straps is real: the units' metal 4 is cleared and only
    # vpn's is put back.
    set left   [tcl::mathfunc::min {*}[lmap unit $units {lindex $unit 2}]]
    set right  [tcl::mathfunc::max {*}[lmap unit $units {lindex $unit 0}]]
    set bottom [tcl::mathfunc::min {*}[lmap unit $units {lindex $unit 1}]]
    set top    [tcl::mathfunc::max {*}[lmap unit $units {lindex $unit 3}]]
    set array_left  [tcl::mathfunc::min {*}[lmap unit $units {lindex $unit 0}]]
    set array_right [tcl::mathfunc::max {*}[lmap unit $units {lindex $unit 2}]]
    flat_copy core_cleared
    drop_sheet
    box values ${array_left}um ${bottom}um ${array_right}um ${top}um
    erase m4
    box values 0 0 0 0
    getcell vpn_net child 0 0 parent 0 0
    flat_copy core_floating core_cleared
    box values ${left}um ${bottom}um ${right}um ${top}um
    erase m4
    set floating [extract_copy core_floating]
    set plates [lsort -unique [lindex $floating 1]]
    if {[llength $plates] != 4 || "vpn" in $plates} {
        error "the straps did not leave four floating top plates: $plates"
    }

    # d: minimum-width probe wires over the vpn tracks, each its own net,
    # metal 4 under the sheet and metal 5 with the sheet removed
    set probes {pair_a_lower pair_a_upper tg}
    flat_copy core_probe_m4
    foreach probe $probes track $tracks {
        paint_probe probe_m4_$probe m4 0.3 $track
    }
    set probe_m4 [extract_copy core_probe_m4]
    flat_copy core_probe_m5
    drop_sheet
    foreach probe $probes track $tracks {
        paint_probe probe_m5_$probe m5 1.6 $track
    }
    set probe_m5 [extract_copy core_probe_m5]

    # figures
    set wire_ff [coupling $drawn vpn vref]
    report vpn_vref_wire_ff $wire_ff
    report sheet_real_ff [expr {$wire_ff - [coupling $no_sheet vpn vref]}]
    set false_ff 0.0
    foreach plate $plates {
        set false_ff [expr {$false_ff + [coupling $floating $plate vref]}]
    }
    report top_plate_false_ff $false_ff
    report vpn_vss_ff  [coupling $drawn vpn vss]
    report vpn_fs_ff   [coupling $drawn vpn fs]
    report vpn_fsb_ff  [coupling $drawn vpn fsb]
    foreach probe $probes track $tracks {
        lassign $track x0 x1
        report probe_m4_${probe}_ff [coupling $probe_m4 vpn probe_m4_$probe]
        report probe_m5_${probe}_ff [coupling $probe_m5 vpn probe_m5_$probe]
        report probe_${probe}_length_um [expr {$x1 - $x0 - 2.0}]
    }
}

set figures {}
if {[catch measure problem]} {
    puts stderr "core_probes: $problem"
    exit 1
}
puts [join $figures \n]
exit 0
