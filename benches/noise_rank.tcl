#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# noise_rank.tcl   largest input-referred noise contributors by device
# ------------------------------------------------------------------------
# Usage: SIGNOFF_DIR=run_folder tclsh benches/noise_rank.tcl

set shown 5

# vectors of the noise plot that are not ranked
set ignored {frequency vin_noise_uvrms pseudo_model_uvrms pseudo_kt_uvrms vin_uvrms}

# BSIM4 noise sources, as ngspice names the parts of a MOSFET
set mosfet_parts {rd rs rg rbps rbpd rbpb rbsb rbdb id 1overf igs igd igb}

proc fail {message} {
    puts stderr "noise_rank: $message"
    exit 1
}

# ------------------------------------------------------------------------
# input
# ------------------------------------------------------------------------
if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set path [file join $env(SIGNOFF_DIR) noise_devices.txt]
if {![file isfile $path]} {
    fail "no file $path"
}
set channel [open $path]
set lines [split [string trimright [read $channel]] \n]
close $channel
if {[llength $lines] == 0} {
    fail "$path is empty"
}

# ------------------------------------------------------------------------
# totals and parts
# ------------------------------------------------------------------------
# Devices are keyed by their ngspice instance name. A part is kept with its
# suffix, so the ranking sees device totals only.
set number      {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
set seen        [dict create]
set devices     [dict create]
set parts       [dict create]
set line_number 0
foreach line $lines {
    incr line_number
    set where "$path line $line_number"
    if {![regexp {^(\S+) = (\S+)$} [string trim $line] -> name value]} {
        fail "$where cannot be parsed: $line"
    }
    if {![regexp $number $value]} {
        fail "$where has a value that is negative or not a number: $line"
    }
    if {[dict exists $seen $name]} {
        fail "$where repeats $name"
    }
    dict set seen $name $value

    if {$name eq "inoise_total"} {
        set total $value
    } elseif {[regexp {^inoise_total\.(m\..+\.m[^.]*)\.([^.]+)$} $name -> device part]
              && $part in $mosfet_parts} {
        dict set parts $device $part $value
    } elseif {[regexp {^inoise_total\.(m\..+\.m[^.]*)$} $name -> device]} {
        dict set devices $device $value
    } elseif {[regexp {^inoise_total_(r.*)_(1overf|thermal)$} $name -> device part]} {
        dict set parts $device $part $value
    } elseif {[regexp {^inoise_total_(r.*)$} $name -> device]} {
        dict set devices $device $value
    } elseif {[string match onoise_* $name] || $name in $ignored} {
        continue
    } else {
        fail "$where is not a known noise vector: $line"
    }
}

if {![info exists total]} {
    fail "$path has no inoise_total line"
}
if {$total == 0} {
    fail "$path has a zero inoise_total"
}
foreach device [dict keys $parts] {
    if {![dict exists $devices $device]} {
        fail "$path has parts of $device but not its total"
    }
}
if {[dict size $devices] < $shown} {
    fail "$path has [dict size $devices] devices, fewer than $shown"
}

# ------------------------------------------------------------------------
# ranking
# ------------------------------------------------------------------------
# Sorted by name first so that equal totals come out in one order whatever
# the order of the file.
set ranked [lsort -real -decreasing -stride 2 -index 1 [lsort -stride 2 -index 0 $devices]]
set power  0.0
set place  0
foreach {device value} [lrange $ranked 0 [expr {2 * $shown - 1}]] {
    incr place
    if {[string index $device 0] eq "m"} {
        regexp {^m\.(.+)\.[^.]+$} $device -> label
        set thermal_part id
    } else {
        regsub {^r\.} $device {} label
        set thermal_part thermal
    }
    foreach part [list 1overf $thermal_part] {
        if {![dict exists $parts $device $part]} {
            fail "$path has no $part part for $device"
        }
    }
    set power [expr {$power + $value ** 2}]
    puts [format "noise contributor %d: %s %.3f uVrms (1/f %.3f, thermal %.3f)" \
        $place $label [expr {$value * 1e6}] \
        [expr {[dict get $parts $device 1overf] * 1e6}] \
        [expr {[dict get $parts $device $thermal_part] * 1e6}]]
}
puts [format "noise_top_share_pct = %.1f" [expr {100 * $power / $total ** 2}]]
