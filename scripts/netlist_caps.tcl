# ------------------------------------------------------------------------
# netlist_caps.tcl   capacitances read from an ext2spice netlist
# ------------------------------------------------------------------------

# Wire capacitance between each pair of nodes in fF, and the plates of
# every MIM unit whose bottom plate is vref. A capacitor line whose value
# is not a number with an optional a, f, p or n stops the read, because a
# unit left unread would be taken as farads.
proc read_netlist {path} {
    if {![file readable $path]} {
        error "$path: no netlist"
    }
    set scale {a 1e-3 f 1 p 1e3 n 1e6}
    set caps   [dict create]
    set plates {}
    set file [open $path]
    set text [read $file]
    close $file
    set number {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([afpn]?)$}
    foreach line [split $text \n] {
        if {[string match C* $line]} {
            if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line - a b field] ||
                ![regexp $number $field - value unit]} {
                error "$path: capacitor line cannot be read: $line"
            }
            set value [scan $value %g]
            if {$unit eq ""} {
                set femto [expr {$value * 1e15}]
            } else {
                set femto [expr {$value * [dict get $scale $unit]}]
            }
            set key [lsort [list $a $b]]
            if {![dict exists $caps $key]} {dict set caps $key 0.0}
            dict set caps $key [expr {[dict get $caps $key] + $femto}]
        } elseif {[regexp {^X\S*\s+(\S+)\s+vref\s+sky130_fd_pr__cap_mim_m3_1\s} $line - top]} {
            lappend plates $top
        }
    }
    if {[dict size $caps] == 0} {error "$path: no capacitors read"}
    return [list $caps $plates]
}

proc coupling {netlist a b} {
    set caps [lindex $netlist 0]
    set key [lsort [list $a $b]]
    if {![dict exists $caps $key]} {error "no capacitance between $a and $b"}
    return [dict get $caps $key]
}
