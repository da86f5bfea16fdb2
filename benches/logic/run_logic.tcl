#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# run_logic.tcl   control logic testbenches and lint
# ------------------------------------------------------------------------
# Usage: SIGNOFF_DIR=run_folder tclsh benches/logic/run_logic.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

set rtl        [file join $root rtl biavel_ctrl.sv]
set model      [file join $root model biavel_model.sv]
set bench      [file join $root benches logic biavel_ctrl_tb.sv]
set reset      [file join $root benches logic biavel_ctrl_reset_tb.sv]
set parameters [file join $root tests cases model_tt.params]

# a bench that runs longer than this has hung
set timeout_s 600

proc fail {message} {
    puts stderr "run_logic: $message"
    exit 1
}

# ------------------------------------------------------------------------
# set-up
# ------------------------------------------------------------------------
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set work [file normalize $env(SIGNOFF_DIR)]
file mkdir $work
cd $work

foreach tool {iverilog vvp verilator timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
foreach path [list $rtl $model $bench $reset $parameters] {
    if {![file isfile $path]} {
        fail "no file $path"
    }
}

# runs a command with its output in a log, and returns its exit status
proc run {log args} {
    set status 0
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            fail "[lindex $args 0] did not run: $message"
        }
    }
    return $status
}

proc read_log {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

# the one line 'name = N' of a bench, and no other line naming it
proc figure {log name} {
    set found {}
    foreach line [split [read_log $log] "\n"] {
        if {[string first $name $line] < 0} {
            continue
        }
        if {![regexp "^$name = (\[0-9\]+)\$" [string trim $line] -> value]} {
            fail "unparsed line in $log: $line"
        }
        lappend found $value
    }
    if {[llength $found] != 1} {
        fail "$log holds [llength $found] lines '$name = N', not one"
    }
    return [lindex $found 0]
}

# ------------------------------------------------------------------------
# control bench with the model
# ------------------------------------------------------------------------
if {[run compile_bench.log iverilog -g2012 -o biavel_ctrl_tb.vvp $rtl $model $bench] != 0} {
    fail "iverilog failed on the control bench, see $work/compile_bench.log"
}
set status [run bench.log timeout $timeout_s vvp -n biavel_ctrl_tb.vvp +biavel_parameters=$parameters]
if {$status == 124} {
    fail "the control bench timed out after $timeout_s s"
}
if {$status != 0} {
    fail "vvp exited with $status on the control bench, see $work/bench.log"
}
set failures [figure bench.log failures]

# ------------------------------------------------------------------------
# reset bench
# ------------------------------------------------------------------------
if {[run compile_reset.log iverilog -g2012 -o biavel_ctrl_reset_tb.vvp $rtl $reset] != 0} {
    fail "iverilog failed on the reset bench, see $work/compile_reset.log"
}
set status [run reset.log timeout $timeout_s vvp -n biavel_ctrl_reset_tb.vvp]
if {$status == 124} {
    fail "the reset bench timed out after $timeout_s s"
}
if {$status != 0} {
    fail "vvp exited with $status on the reset bench, see $work/reset.log"
}
set unknowns [figure reset.log unknowns]

# ------------------------------------------------------------------------
# lint
# ------------------------------------------------------------------------
# Verilator prints one line starting %Warning or %Error for each message,
# and a closing %Error that only counts them.
# The model steps on a delay read at run time and checked positive there,
# which --no-sched-zero-delay states, so ZERODLY stays quiet.
set lint_warnings 0
foreach {name path options} [list rtl $rtl {} model $model --no-sched-zero-delay] {
    set log lint_$name.log
    set status [run $log verilator --lint-only -Wall {*}$options $path]
    set count 0
    foreach line [split [read_log $log] "\n"] {
        if {[regexp {^%Error: Exiting due to} $line]} {
            continue
        }
        if {[regexp {^%(Warning|Error)} $line]} {
            incr count
        }
    }
    if {$status != 0 && $count == 0} {
        fail "verilator exited with $status on $path and printed no message, see $work/$log"
    }
    incr lint_warnings $count
}

# ------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------
puts "failures = $failures"
puts "unknowns = $unknowns"
puts "lint_warnings = $lint_warnings"
