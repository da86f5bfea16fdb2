#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# run_blocks.tcl   runs the block testbenches at the typical corner
# ------------------------------------------------------------------------
# Usage: tclsh scripts/run_blocks.tcl output_folder ?bench ...?

source [file join [file dirname [file normalize [info script]]] blocks.tcl]

set output [lindex $argv 0]
set wanted [lrange $argv 1 end]
if {$output eq ""} {
    puts stderr "usage: tclsh scripts/run_blocks.tcl output_folder ?bench ...?"
    exit 2
}
set output [file normalize $output]

set benches [lsort [glob -directory [file join $blocks::root benches blocks] *_tb.spice]]
if {[llength $wanted]} {
    set benches [lmap bench $benches {
        expr {[file rootname [file tail $bench]] in $wanted ? $bench : [continue]}
    }]
}

set typical [dict create name tt process tt supply 1.8 temperature 27 res nominal cap nominal]
if {[catch {blocks::header $typical} header]} {
    puts stderr "block benches: $header"
    exit 1
}

# ------------------------------------------------------------------------
# runs, one at a time
# ------------------------------------------------------------------------

set runs [lmap bench $benches {
    set name [file rootname [file tail $bench]]
    dict create key $name bench $bench folder [file join $output $name] header $header
}]
set results [blocks::run_all $runs 1]

set passed 0
set failed 0
foreach run $runs {
    set name    [dict get $run key]
    set result  [dict get $results $name]
    set figures [dict get $result figures]
    if {[dict get $result status] ne "ran"} {
        puts "$name: FAILED ([dict get $result reason]); see [dict get $run folder]/run.log"
        incr failed
    } else {
        puts "$name: [dict size $figures] figures"
        dict for {figure value} $figures {
            puts "    $figure = $value"
        }
        incr passed
    }
}
puts "block benches: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
