#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# run_crossings.tcl   block testbenches at the corner crossings
# ------------------------------------------------------------------------
# Usage: tclsh scripts/run_crossings.tcl output_folder document

source [file join [file dirname [file normalize [info script]]] blocks.tcl]

lassign $argv output document
if {$output eq "" || $document eq ""} {
    puts stderr "usage: tclsh scripts/run_crossings.tcl output_folder document"
    exit 2
}
set output   [file normalize $output]
set document [file normalize $document]
set jobs     3

# ------------------------------------------------------------------------
# crossings, typical first for reference
# ------------------------------------------------------------------------

set crossings {
    tt                tt  1.8   27  nominal  nominal
    ss_hot            ss  1.71  70  nominal  nominal
    ff_cold           ff  1.89  0   nominal  nominal
    ff_low_hot        ff  1.71  70  nominal  nominal
    ss_passives_low   ss  1.71  0   low      low
    ff_passives_high  ff  1.89  70  high     high
}

# Each block has one bench. The core also runs core_tb, its longer bench,
# because the follower share is taken there.
set benches {
    bias_tb       bias     "bias mirror"
    core_loop_tb  core     "core, open loop"
    core_tb       core     "core, closed loop at 35.5 dB"
    decode_tb     decode   "decode"
    ladder_tb     ladder   "feedback ladder"
    trimdac_tb    trimdac  "trim DAC"
}

# ------------------------------------------------------------------------
# judged figures
# ------------------------------------------------------------------------

# pattern, lowest, highest, source; an empty bound is open
set limits {
    follower_share_*          0.8    {}     "four fifths of the feed, the core's sizing rule"
    pm_deg_*                  55     {}     "the specification's loop phase margin"
    a0_db_*                   90     {}     "the DC open-loop gain budget"
    gbw_hz_*                  0.6e6  {}     "the GBW budget"
    replica_sink_vds_mv_0p35  100    {}     "replica sink headroom at elec 0.35 V"
    hp_corner_hz              0.95   1.05   "the vb search reaches 1 Hz"
    hp_corner_low_hz          0.095  0.105  "the vb search reaches 0.1 Hz"
    step_err_100ms_mv_*       -60    60     "the specification's DC step error"
    vin_corrected_uvrms       {}     8      "the specification's noise limit, on the core alone"
    decode_errors             {}     0      "every decode level correct"
    monotonic                 1      {}     "the trim DAC is monotonic"
}

proc limit_of {figure} {
    foreach {pattern lowest highest source} $::limits {
        if {[string match $pattern $figure]} {
            return [list $lowest $highest]
        }
    }
    return {}
}

proc finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

proc misses {figure value} {
    set limit [limit_of $figure]
    if {![llength $limit]} {
        return 0
    }
    if {![finite $value]} {
        return 1
    }
    lassign $limit lowest highest
    return [expr {($lowest ne "" && $value < $lowest) || ($highest ne "" && $value > $highest)}]
}

proc shown {value} {
    if {[finite $value]} {
        return [format %.4g $value]
    }
    return $value
}

proc relative {path} {
    set prefix "$blocks::root/"
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc bounds {lowest highest} {
    if {$lowest eq ""}  {return "at most $highest"}
    if {$highest eq ""} {return "at least $lowest"}
    return "$lowest to $highest"
}

# ------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------

set runs {}
foreach {name process supply temperature res cap} $crossings {
    set corner [dict create name $name process $process supply $supply \
        temperature $temperature res $res cap $cap]
    if {[catch {blocks::header $corner} header]} {
        puts stderr "crossings: $header"
        exit 1
    }
    foreach {bench block title} $benches {
        lappend runs [dict create key "$name $bench" \
            bench [file join $blocks::root benches blocks $bench.spice] \
            folder [file join $output $name $bench] header $header]
    }
}

# The netlists must stay the same through every run, or the columns
# would compare different circuits.
proc stamps {} {
    lmap path [lsort [glob -directory [file join $blocks::root spice] *.spice]] {
        list $path [file mtime $path] [file size $path]
    }
}

set netlists [stamps]
set started  [clock seconds]
set results  [blocks::run_all $runs $jobs]
set elapsed  [expr {[clock seconds] - $started}]
set changed  [expr {[stamps] ne $netlists}]

catch {exec ngspice -v 2>@1} banner
if {![regexp {ngspice-\S+} $banner simulator]} {
    set simulator ngspice
}

# the commit the records were made from, marked when the tree differs
if {[catch {exec git -C $blocks::root describe --always --dirty --abbrev=7} commit]} {
    set commit "an unknown commit"
} else {
    set commit "commit $commit"
}
set day [clock format $started -format %Y-%m-%d -gmt 1]

# ------------------------------------------------------------------------
# console summary
# ------------------------------------------------------------------------

set failed   {}
set missed   {}
set failures {}
foreach {name process supply temperature res cap} $crossings {
    foreach {bench block title} $benches {
        set result [dict get $results "$name $bench"]
        set log    [file join $output $name $bench run.log]
        set cited  "``[relative $log]``"
        if {[dict get $result status] ne "ran"} {
            lappend failed "$name $bench: [dict get $result reason], see $log"
            lappend failures [list $name $bench "failed: [dict get $result reason]" $cited]
        }
        dict for {figure value} [dict get $result figures] {
            if {[misses $figure $value]} {
                lappend missed "$name $bench: $figure = $value, see $log"
                lappend failures [list $name $bench "``$figure`` = [shown $value] missed" $cited]
            }
        }

        # a figure printed at tt and not here counts as missed
        dict for {figure value} [dict get $results "tt $bench" figures] {
            if {![dict exists $result figures $figure]} {
                lappend missed "$name $bench: $figure not printed, see $log"
                lappend failures [list $name $bench "``$figure`` not printed" $cited]
            }
        }
    }
}
puts "crossings: [llength $runs] runs in $elapsed s, [llength $failed] failed, [llength $missed] figures missed"
foreach line $failed {
    puts "  FAILED  $line"
}
foreach line $missed {
    puts "  MISSED  $line"
}
if {$changed} {
    puts "crossings: FAILED, a netlist under spice/ changed during the runs"
}

# ------------------------------------------------------------------------
# document
# ------------------------------------------------------------------------

proc cell {figure result} {
    if {![dict exists $result figures $figure]} {
        return "**none**"
    }
    set value [dict get $result figures $figure]
    set text  [shown $value]
    if {[misses $figure $value]} {
        return "**$text** miss"
    }
    return $text
}

proc table_row {cells} {
    set first 1
    set text ""
    foreach cell $cells {
        append text [expr {$first ? "   * - " : "     - "}] $cell "\n"
        set first 0
    }
    return $text
}

set names [lmap {name process supply temperature res cap} $crossings {set name}]
set text ""
append text ".. Generated by scripts/run_crossings.tcl with make crossings. Edits are lost.\n\n"
append text "Biavel block crossings\n"
append text "======================\n\n"

append text "1. Crossings\n"
append text "------------\n\n"
append text "The sign-off corners pair slow transistors with the cold end, the low supply\n"
append text "and high passives, and fast transistors with the hot end, the high supply and\n"
append text "low passives. The crossings take the other pairings that the specification's\n"
append text "ranges allow, so a block that only works along the sign-off diagonal shows\n"
append text "here. They run once outside CI before the corners close. Every block testbench\n"
append text "in ``benches/blocks`` runs once at each crossing, and at tt for reference.\n\n"
append text "The crossings are listed below.\n\n"
append text ".. list-table::\n   :header-rows: 1\n\n"
append text [table_row {Crossing Process Supply Temperature Resistors Capacitors}]
foreach {name process supply temperature res cap} $crossings {
    append text [table_row [list $name $process "$supply V" "$temperature C" $res $cap]]
}
append text "\n"

append text "2. Records\n"
append text "----------\n\n"
append text "This file and its tables are generated by ``scripts/run_crossings.tcl``,\n"
append text "which ``make crossings`` runs as\n"
append text "``tclsh scripts/run_crossings.tcl build/crossings doc/crossings.rst``. Each\n"
append text "run is $simulator in batch mode on one thread, with a corner header that the\n"
append text "script writes from the kit's parameter files under ``\$PDK_ROOT`` (process,\n"
append text "resistor and capacitor corners set apart, ``.temp`` and the ``supply``\n"
append text "parameter). The benches keep gmin at 1e-15 S. The logs are kept in\n"
append text "``build/crossings/<crossing>/<bench>/run.log``. The records below come\n"
append text "from [llength $runs] runs of $commit on $day, which took $elapsed s\n"
append text "on $jobs cores.\n\n"
if {$changed} {
    append text "**A netlist under spice/ changed during these runs, so the columns may\n"
    append text "compare different circuits. The records must be made again.**\n\n"
}
append text "A run fails on a non-zero exit, a time-out, any simulator error line\n"
append text "(a failed measurement included), a figure that is not a number or a log\n"
append text "without figures. A failed run keeps its column, and the figures it printed\n"
append text "stay in the table. The run row also counts the operating points that fell\n"
append text "back to a transient (\"op by tran\"). A figure printed twice with different\n"
append text "values is listed again with a count. A figure that a run did not print\n"
append text "reads **none**, and it counts as missed where tt printed it.\n\n"
append text "The figures below are judged, and a miss is shown in bold. Every other\n"
append text "figure is recorded without a limit.\n\n"
append text ".. list-table::\n   :header-rows: 1\n\n"
append text [table_row {Figure Limit Reason}]
foreach {pattern lowest highest source} $limits {
    append text [table_row [list "``$pattern``" [bounds $lowest $highest] $source]]
}
append text "\n"

if {![llength $failures]} {
    append text "Every run completed and every judged figure met its limit.\n\n"
} else {
    append text "The failed runs and the missed figures are listed below.\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n"
    append text [table_row {Crossing Bench Result Log}]
    foreach failure $failures {
        append text [table_row $failure]
    }
    append text "\n"
}

set section 3
foreach {bench block title} $benches {
    set heading "$section. [string toupper [string index $title 0]][string range $title 1 end] (``$bench``)"
    append text "$heading\n[string repeat - [string length $heading]]\n\n"
    append text "The ``$bench`` figures at every crossing are listed below.\n\n"

    set figures {}
    foreach name $names {
        dict for {figure value} [dict get $results "$name $bench" figures] {
            if {$figure ni $figures} {
                lappend figures $figure
            }
        }
    }

    append text ".. list-table::\n   :header-rows: 1\n\n"
    append text [table_row [concat Figure $names]]
    set row [list run]
    foreach name $names {
        set result [dict get $results "$name $bench"]
        set state [expr {[dict get $result status] eq "ran" ? "ran" : "**FAILED** ([dict get $result reason])"}]
        set fallbacks [dict get $result fallbacks]
        if {$fallbacks} {
            append state ", $fallbacks op by tran"
        }
        lappend row $state
    }
    append text [table_row $row]
    foreach figure $figures {
        set row [list "``$figure``"]
        foreach name $names {
            lappend row [cell $figure [dict get $results "$name $bench"]]
        }
        append text [table_row $row]
    }
    append text "\n"
    incr section
}

file mkdir [file dirname $document]
set channel [open $document w]
puts -nonewline $channel $text
close $channel
puts "crossings: wrote $document"

exit [expr {[llength $failed] > 0 || $changed}]
