#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# run_blocks.tcl   runs the block testbenches with the kit's library
# ------------------------------------------------------------------------
# Usage: tclsh scripts/run_blocks.tcl output_folder ?bench ...?

set root   [file dirname [file dirname [file normalize [info script]]]]
set output [file normalize [lindex $argv 0]]
set wanted [lrange $argv 1 end]
if {$output eq ""} {
    puts stderr "usage: tclsh scripts/run_blocks.tcl output_folder ?bench ...?"
    exit 2
}

set benches [lsort [glob -directory [file join $root benches blocks] *_tb.spice]]
if {[llength $wanted]} {
    set benches [lmap bench $benches {
        expr {[file rootname [file tail $bench]] in $wanted ? $bench : [continue]}
    }]
}

set passed 0
set failed 0
foreach bench $benches {
    set name   [file rootname [file tail $bench]]
    set folder [file join $output $name]
    file mkdir $folder

    # one thread a run, no KLU
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $init

    set status [catch {
        exec -ignorestderr sh -c "cd '$folder' && ngspice -b '$bench' > run.log 2>&1"
    } message]
    set log [read [set channel [open [file join $folder run.log]]]][close $channel]

    # a crash, a simulator error or a silent run is a failure
    set errors [regexp -all -line -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small} $log]
    set figures [regexp -all -line -inline {^\s*[A-Za-z_]\w*\s*=\s*[-+0-9.eE]+\s*$} $log]
    if {$status || $errors || ![llength $figures]} {
        puts "$name: FAILED (exit $status, $errors error lines, [llength $figures] figures); see $folder/run.log"
        incr failed
    } else {
        puts "$name: [llength $figures] figures"
        foreach line $figures {
            puts "    [string trim $line]"
        }
        incr passed
    }
}
puts "block benches: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
