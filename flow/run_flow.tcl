#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# run_flow.tcl   biavel_ctrl through ORFS, final slack and violations
# ------------------------------------------------------------------------
# Usage: SIGNOFF_DIR=run_folder tclsh flow/run_flow.tcl

set root    [file dirname [file dirname [file normalize [info script]]]]
set config  [file join $root flow config.mk]
set cores   3
set limit_s 900
set corners {slow fast}

# the flow's own report and the timing rerun must agree to this, in ns
set agreement_ns 0.001

proc fail {message} {
    puts stderr "run_flow: $message"
    exit 1
}

proc read_file {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the number in the last line that matches, from the pattern's one group
proc last_count {text pattern what} {
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] == 0} {
        fail "no $what found"
    }
    return [lindex $matches end]
}

# runs a command with its output in a log, and fails on a non-zero exit
proc run {log what args} {
    global limit_s
    if {[catch {exec timeout $limit_s {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            fail "$what timed out after $limit_s s, see $log"
        }
        fail "$what failed, see $log"
    }
}

# ------------------------------------------------------------------------
# set-up
# ------------------------------------------------------------------------
foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach tool {make yosys openroad klayout timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "no ORFS Makefile in $env(FLOW_HOME)"
}

# Each run starts empty, so no report of an earlier run can be read.
set run [file join [file normalize $env(SIGNOFF_DIR)] flow]
file delete -force $run
file mkdir $run
cd $run

# yosys-abc hangs under a long TMPDIR
set env(TMPDIR)    /tmp
set env(NUM_CORES) $cores
set make [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
              WORK_HOME=$run NUM_CORES=$cores]

# ------------------------------------------------------------------------
# flow
# ------------------------------------------------------------------------
set start [clock seconds]
run [file join $run flow.log] "the flow" {*}$make
run [file join $run drc.log] "the flow's KLayout DRC" {*}$make drc
set elapsed [expr {[clock seconds] - $start}]

set results [file join $run results sky130hd biavel_ctrl base]
set reports [file join $run reports sky130hd biavel_ctrl base]
set logs    [file join $run logs sky130hd biavel_ctrl base]

# The flow goes on past a constraint that names nothing, so a warning of
# the timer in any step fails here.
foreach log [lsort [glob -nocomplain -directory $logs *.log]] {
    foreach line [split [read_file $log] "\n"] {
        if {[regexp {^\[(WARNING STA|ERROR)} $line]} {
            fail "[file tail $log]: $line"
        }
    }
}

# ------------------------------------------------------------------------
# timing at each corner
# ------------------------------------------------------------------------
run [file join $run libraries.log] "make print" {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES
set libraries [dict create]
foreach line [split [read_file [file join $run libraries.log]] "\n"] {
    if {[regexp {^(SLOW|FAST)_LIB_FILES: (\S+)$} $line -> corner path]} {
        dict set libraries [string tolower $corner] $path
    }
}
foreach corner $corners {
    if {![dict exists $libraries $corner]} {
        fail "the flow names no Liberty for the $corner corner"
    }
}

# The final odb, SDC and SPEF are timed again, one table of slack by path
# group for each corner and check.
set script [file join $run final_timing.tcl]
set channel [open $script w]
puts $channel "define_corners $corners"
foreach corner $corners {
    puts $channel "read_liberty -corner $corner [dict get $libraries $corner]"
}
puts $channel "read_db [file join $results 6_final.odb]"
puts $channel "read_sdc [file join $results 6_final.sdc]"
puts $channel "read_spef [file join $results 6_final.spef]"
puts $channel "set_propagated_clock \[all_clocks\]"
foreach corner $corners {
    foreach delay {max min} {
        puts $channel "puts \"table $corner $delay\""
        puts $channel "report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4"
    }
}
close $channel
run [file join $run final_timing.log] "the timing rerun" openroad -no_init -exit $script

set slack [dict create]
set table {}
foreach line [split [read_file [file join $run final_timing.log]] "\n"] {
    set line [string trim $line]
    if {[regexp {^table (\S+) (max|min)$} $line -> corner delay]} {
        set table [list $corner $delay]
        dict set slack $table {}
    } elseif {$table ne "" && [regexp {^(\S+)\s+(-?[0-9]+\.[0-9]+)$} $line -> group value]} {
        dict lappend slack $table $value
    } elseif {[regexp {^(\[ERROR|Error)} $line]} {
        fail "the timing rerun reported: $line"
    }
}

set worst [dict create max {} min {}]
foreach corner $corners {
    foreach delay {max min} {
        set key [list $corner $delay]
        if {![dict exists $slack $key] || [llength [dict get $slack $key]] == 0} {
            fail "no $delay slack read for the $corner corner in final_timing.log"
        }
        set least [tcl::mathfunc::min {*}[dict get $slack $key]]
        dict set slack $key $least
        dict lappend worst $delay $least
    }
    puts [format "%s corner: setup slack %.4f ns, hold slack %.4f ns" $corner \
              [dict get $slack [list $corner max]] [dict get $slack [list $corner min]]]
}
set setup [tcl::mathfunc::min {*}[dict get $worst max]]
set hold  [tcl::mathfunc::min {*}[dict get $worst min]]

# ------------------------------------------------------------------------
# the flow's final report
# ------------------------------------------------------------------------
# Its sections start with a ruled line, then 'finish NAME'.
set finish [read_file [file join $reports 6_finish.rpt]]
set sections [dict create]
set name ""
foreach line [split $finish "\n"] {
    if {[regexp {^finish (.+)$} $line -> title]} {
        set name [string trim $title]
        dict set sections $name {}
    } elseif {$name ne ""} {
        dict lappend sections $name $line
    }
}
proc section {name} {
    global sections
    if {![dict exists $sections $name]} {
        fail "6_finish.rpt has no section '$name'"
    }
    return [dict get $sections $name]
}

set flow_setup ""
foreach line [section report_worst_slack] {
    regexp {^worst slack max (-?[0-9.]+)$} [string trim $line] -> flow_setup
}
set flow_hold {}
foreach line [section "report_checks -path_delay min"] {
    if {[regexp {^(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)$} [string trim $line] -> value]} {
        lappend flow_hold $value
    }
}
if {$flow_setup eq "" || [llength $flow_hold] == 0} {
    fail "no worst setup or hold slack read in 6_finish.rpt"
}
set flow_hold [tcl::mathfunc::min {*}$flow_hold]

# The report prints two decimals.
set agreement [expr {$agreement_ns + 0.005}]
if {abs($flow_setup - $setup) > $agreement || abs($flow_hold - $hold) > $agreement} {
    fail "6_finish.rpt reads setup $flow_setup ns and hold $flow_hold ns,\
          the rerun $setup ns and $hold ns"
}

# ------------------------------------------------------------------------
# violations
# ------------------------------------------------------------------------
set route_log [read_file [file join $logs 5_2_route.log]]
if {![regexp {Complete detail routing} $route_log]} {
    fail "5_2_route.log does not show detailed routing complete"
}
set route [last_count $route_log {Number of violations = ([0-9]+)\.} "detailed-route violation count in 5_2_route.log"]
set listed [regexp -all -line {violation type:} [read_file [file join $reports 5_route_drc.rpt]]]
if {$listed != $route} {
    fail "5_route_drc.rpt lists $listed violations, 5_2_route.log counts $route"
}

set antenna [last_count $route_log {Found ([0-9]+) net violations} "antenna check in 5_2_route.log"]

# 6_drc_count.rpt holds the number of values in the KLayout database
set drc_count [string trim [read_file [file join $reports 6_drc_count.rpt]]]
set drc_values [regexp -all {<value>} [read_file [file join $reports 6_drc.lyrdb]]]
if {![string is integer -strict $drc_count] || $drc_count != $drc_values} {
    fail "6_drc_count.rpt reads '$drc_count', 6_drc.lyrdb holds $drc_values values"
}

set electrical 0
foreach check {max_slew max_fanout max_cap} {
    set count ""
    foreach line [section ${check}_violation_count] {
        regexp {violation count ([0-9]+)$} [string trim $line] -> count
    }
    if {$count eq ""} {
        fail "no $check violation count in 6_finish.rpt"
    }
    incr electrical $count
}

set violations [expr {$route + $antenna + $drc_count + $electrical}]
puts "violations: $route detailed-route, $antenna antenna, $drc_count KLayout DRC,\
      $electrical slew, fanout or capacitance"
puts "flow time: $elapsed s on $cores cores"

# ------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "violations = $violations"
