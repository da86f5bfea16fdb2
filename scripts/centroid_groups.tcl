# ------------------------------------------------------------------------
# centroid_groups.tcl   device table, matched groups and centroid offsets
# ------------------------------------------------------------------------

# ------------------------------------------------------------------------
# device table
# ------------------------------------------------------------------------
# One line a device: model, the extraction's point, the body rectangle in
# um, the node names (substrate, gate or body, then terminals), l and w.
proc finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

proc table_line_valid {line} {
    if {[catch {llength $line} count] || $count != 6} {
        return 0
    }
    lassign $line model point corners nodes l w
    if {![regexp {^sky130_fd_pr__\w+$} $model]} {
        return 0
    }
    if {[catch {llength $point} points] || $points != 2 ||
        [catch {llength $corners}] || [catch {llength $nodes} names] || $names < 3} {
        return 0
    }
    foreach value [concat $point $corners [list $l $w]] {
        if {![finite $value]} {
            return 0
        }
    }
    return 1
}

proc read_table {path} {
    if {![file readable $path]} {
        error "no device table $path"
    }
    set handle [open $path]
    set text [string trim [read $handle]]
    close $handle
    if {$text eq ""} {
        error "the device table $path is empty"
    }
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![table_line_valid $line]} {
            error "line $number of $path cannot be read: $line"
        }
        lappend records $line
    }
    return $records
}

proc model_counts {models} {
    set counts {}
    foreach model $models {
        if {[string match *cap_mim* $model]} continue
        dict incr counts $model
    }
    return [lsort -stride 2 $counts]
}

# The GDS read here must be the layout whose extraction is signed off, so
# its devices are counted against the netlist that signoff simulates.
proc check_counts {records netlist} {
    if {![file readable $netlist]} {
        error "no netlist $netlist"
    }
    set handle [open $netlist]
    set signed [model_counts [regexp -all -inline -line {sky130_fd_pr__\w+} [read $handle]]]
    close $handle
    set drawn [model_counts [lmap record $records {lindex $record 0}]]
    if {$drawn ne $signed} {
        error "the layout's devices ($drawn) are not those of $netlist ($signed)"
    }
}

# Every body must hold the extraction's point and have the extracted
# length on one side, or the rectangle is not the device's.
proc matched_devices {records} {
    set devices {}
    foreach record $records {
        lassign $record model point corners nodes l w
        lassign $point x y
        if {[llength $corners] != 4} {
            error "no body found for $model at $x $y"
        }
        lassign $corners x0 y0 x1 y1
        set sides [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
        if {$x < $x0 || $x > $x1 || $y < $y0 || $y > $y1 ||
            ![expr {abs([lindex $sides 0] - $l) < 0.01 || abs([lindex $sides 1] - $l) < 0.01}]} {
            error "the body $corners of $model at $x $y is not $l um long"
        }

        # shorted dummies (every terminal on one net) are left out
        set ends [lrange $nodes 2 end]
        if {[llength [lsort -unique [concat $ends [expr {[string match *res_* $model] ? {} : [lindex $nodes 1]}]]]] == 1} {
            continue
        }
        lappend devices [dict create model $model \
            x [expr {($x0 + $x1) / 2.0}] y [expr {($y0 + $y1) / 2.0}] \
            area [expr {($x1 - $x0) * ($y1 - $y0)}] \
            substrate [lindex $nodes 0] gate [lindex $nodes 1] \
            terminals [lrange $nodes 2 end] l $l w $w]
    }
    if {[llength $devices] == 0} {
        error "no devices but shorted dummies in the table"
    }
    return $devices
}

# ------------------------------------------------------------------------
# selection and geometry
# ------------------------------------------------------------------------
# pick {key value ...}: the devices whose model, gate, l or w equal the
# values given, and with touch, those with a terminal on that net.
proc pick {from args} {
    set result {}
    foreach device $from {
        set keep 1
        foreach {key value} $args {
            if {$key eq "touch"} {
                set keep [expr {$keep && $value in [dict get $device terminals]}]
            } elseif {$key in {l w}} {
                set keep [expr {$keep && abs([dict get $device $key] - $value) < 0.01}]
            } else {
                set keep [expr {$keep && [dict get $device $key] eq $value}]
            }
        }
        if {$keep} {lappend result $device}
    }
    return $result
}

# the one net that the devices share in the field given, less the rails
proc only_net {group field {except {}}} {
    set nets {}
    foreach device $group {
        foreach net [dict get $device $field] {
            if {$net ni $except && $net ni $nets} {lappend nets $net}
        }
    }
    if {[llength $nets] != 1} {
        error "expected one $field net, found [llength $nets]: $nets"
    }
    return [lindex $nets 0]
}

proc centroid {group} {
    set total 0.0
    set sum_x 0.0
    set sum_y 0.0
    foreach device $group {
        set area [dict get $device area]
        set total [expr {$total + $area}]
        set sum_x [expr {$sum_x + $area * [dict get $device x]}]
        set sum_y [expr {$sum_y + $area * [dict get $device y]}]
    }
    return [list [expr {$sum_x / $total}] [expr {$sum_y / $total}]]
}

# Offset of two groups' centroids, each group held to its expected count.
proc offset {name first first_count second second_count} {
    foreach group [list $first $second] count [list $first_count $second_count] {
        if {[llength $group] != $count} {
            error "$name: expected $count devices, found [llength $group]"
        }
    }
    lassign [centroid $first] x0 y0
    lassign [centroid $second] x1 y1
    return [expr {hypot($x1 - $x0, $y1 - $y0)}]
}

# groups of devices joined through their terminals, the nets given aside
proc components {group except} {
    set result {}
    set left $group
    while {[llength $left]} {
        set members [list [lindex $left 0]]
        set nets [lmap net [dict get [lindex $left 0] terminals] {expr {$net in $except ? [continue] : $net}}]
        set left [lrange $left 1 end]
        set grew 1
        while {$grew} {
            set grew 0
            set rest {}
            foreach device $left {
                set shared [lmap net [dict get $device terminals] {expr {$net in $nets ? $net : [continue]}}]
                if {[llength $shared]} {
                    lappend members $device
                    foreach net [dict get $device terminals] {
                        if {$net ni $except && $net ni $nets} {lappend nets $net}
                    }
                    set grew 1
                } else {
                    lappend rest $device
                }
            }
            set left $rest
        }
        lappend result $members
    }
    return $result
}

# the nets of the list given that the devices reach
proc touched_nets {group nets} {
    set found {}
    foreach device $group {
        foreach net [dict get $device terminals] {
            if {$net in $nets && $net ni $found} {lappend found $net}
        }
    }
    return $found
}

# ------------------------------------------------------------------------
# groups of each leaf
# ------------------------------------------------------------------------
# Device counts are those of the drawn fingers, so a lost or extra finger
# stops the script rather than shifting a centroid quietly.
proc core_figures {devices} {
    set lvt sky130_fd_pr__pfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8

    # input pairs, each half against the other
    set vpp [pick $devices model $lvt l 4 gate elec]
    set vpn [pick $devices model $lvt l 4 gate vpn]
    set vnp [pick $devices model $lvt l 4 gate vnp]
    set vnn [pick $devices model $lvt l 4 gate vref]
    dict set figures pair_a_um [offset pair_a $vpp 16 $vpn 16]
    dict set figures pair_b_um [offset pair_b $vnp 48 $vnn 48]

    # tails, each under its own pair's well
    foreach pair {a b} half [list $vpp $vnp] {
        set well [only_net $half substrate]
        set top($pair) [pick $devices model $lvt gate ip1 touch $well]
        set middle [only_net $top($pair) terminals [list $well]]
        set bottom($pair) [pick $devices model $pfet gate ip1 touch $middle]
    }
    dict set figures tail_um     [offset tails $bottom(a) 10 $bottom(b) 10]
    dict set figures tail_top_um [offset tail_tops $top(a) 4 $top(b) 4]

    # mirror halves, each with its cascode: the diode side's cascode drains
    # into the mirror's own gate
    set mirror [pick $devices model $lvt l 20 w 8]
    set gate [only_net $mirror gate]
    set cascodes [pick $devices model $lvt l 2 gate ip2]
    set halves [components [concat $mirror $cascodes] {vdd}]
    if {[llength $halves] != 2} {
        error "mirror: expected two halves, found [llength $halves]"
    }
    lassign $halves first second
    if {[llength [pick $first touch $gate]] == 0} {
        lassign [list $second $first] first second
    }
    dict set figures mirror_um [offset mirror \
        [pick $first gate $gate] 4 [pick $second gate $gate] 4]
    dict set figures mirror_cascode_um [offset mirror_cascodes \
        [pick $first gate ip2] 2 [pick $second gate ip2] 2]
    return $figures
}

proc trimdac_figures {devices} {
    set units [pick $devices model sky130_fd_pr__pfet_01v8 gate idac]
    set reference [pick $units touch idac]
    foreach bit {5 4 3 2 1 0} {
        set switches [pick $devices gate t$bit]
        set node [only_net $switches terminals {trim_a trim_b}]
        set group [pick $units touch $node]
        dict set figures bit${bit}_um [offset bit$bit $group [expr {1 << $bit}] $reference 40]
    }
    return $figures
}

proc ladder_figures {devices} {
    set units [pick $devices model sky130_fd_pr__res_high_po_2p85]

    # taps from the switches; a section is the units joined between two of
    # them without passing another
    set ends {vref out}
    foreach index {0 1 2 3} {
        set tap($index) [only_net [pick $devices gate sel$index] terminals {vnp}]
        lappend ends $tap($index)
    }
    # Parallel chains between the same two taps make one section, and a
    # group that does not join exactly two of them is a wiring fault.
    foreach group [components $units $ends] {
        set touched [lsort [touched_nets $group $ends]]
        if {[llength $touched] != 2} {
            error "[llength $group] units join [llength $touched] taps or ends: $touched"
        }
        lappend section($touched) {*}$group
    }
    set expected [dict create a [list vref $tap(3)] b [list $tap(3) $tap(2)] \
        c [list $tap(2) $tap(1)] d [list $tap(1) $tap(0)] top [list $tap(0) out]]
    set keys [lmap ends [dict values $expected] {lsort $ends}]
    foreach key [array names section] {
        if {$key ni $keys} {
            error "[llength $section($key)] units join [join $key { and }], which no section does"
        }
    }
    dict for {name ends} $expected {
        set key [lsort $ends]
        if {![info exists section($key)]} {
            error "no section of units from [join $ends { to }]"
        }
        dict set figures section_${name}_um [offset section_$name $section($key) \
            [llength $section($key)] $units [llength $units]]
    }
    return $figures
}

# the largest offset of a leaf, which its row holds
proc worst_offset {figures} {
    if {[dict size $figures] == 0} {
        error "no figures to take the worst of"
    }
    set worst 0.0
    dict for {name value} $figures {
        set worst [expr {max($worst, $value)}]
    }
    return $worst
}
