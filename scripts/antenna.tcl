#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# antenna.tcl   Magic antenna check of every drawn leaf
# ------------------------------------------------------------------------
# Usage: tclsh scripts/antenna.tcl output_folder leaf.gds ?leaf.gds ...?
#
# signoff runs no antenna rules, so each leaf is flattened, extracted and
# checked with Magic's antennacheck against the kit's ratios.

# ------------------------------------------------------------------------
# one leaf
# ------------------------------------------------------------------------
# Extraction warnings are feedback entries too, so the feedback is cleared
# before the check and what is left afterwards is the check's alone. The
# debug mode prints one line for each violation, which is what is counted.
proc magic_script {layout cell} {
    return [join [list \
        "gds read $layout" \
        "load $cell" \
        "select top cell" \
        "flatten ${cell}_flat" \
        "load ${cell}_flat" \
        "select top cell" \
        "extract no all" \
        "extract do local" \
        "extract all" \
        "feedback clear" \
        "antennacheck debug" \
        "antennacheck" \
        "puts \"antenna feedback: \[feedback count\]\"" \
        "quit -noprompt"] \n]
}

# Each leaf's Magic runs in a folder of its own, all leaves at once; the
# pipe is closed, and so the exit status read, once every one is started.
proc start_leaf {layout} {
    global output magicrc
    set cell [file rootname [file tail $layout]]
    set folder [file join $output $cell]
    file delete -force $folder
    file mkdir $folder
    if {![file readable $layout]} {
        return {}
    }
    set handle [open [file join $folder antenna.tcl] w]
    puts $handle [magic_script [file normalize $layout] $cell]
    close $handle
    set here [pwd]
    cd $folder
    set command "exec magic -dnull -noconsole -rcfile $magicrc antenna.tcl < /dev/null > antenna.log 2>&1"
    set pipe [open [list | sh -c $command] r]
    cd $here
    return $pipe
}

# The log and the flat extraction give {ok detail violations lines}: the
# check must have finished, and every feedback entry left must be a
# violation that was read. Lines are what is printed for a judged leaf.
proc judge_leaf {cell text extraction} {
    set devices [llength [regexp -all -inline -line {^device } $extraction]]
    if {$devices == 0} {
        return [list 0 "no devices extracted from $cell" {} {}]
    }
    if {[string first "antennacheck finished." $text] < 0 ||
        ![regexp -line {^antenna feedback: (\d+)$} $text -> feedback]} {
        return [list 0 "the check did not finish" {} {}]
    }
    set ratios [regexp -all -inline -line {^Effective antenna ratio .*$} $text]
    set violations [llength [regexp -all -inline -line {^Antenna violation detected} $text]]
    if {$violations == 0 && $feedback > 0} {
        return [list 0 "$feedback feedback entries but no violation read" {} {}]
    }
    set lines [list "$cell: $devices devices, $violations antenna violations"]
    foreach ratio $ratios {
        lappend lines "    $ratio"
    }
    return [list [expr {$violations == 0}] "$violations violations" $violations $lines]
}

proc read_leaf {layout pipe} {
    global output
    set cell [file rootname [file tail $layout]]
    set folder [file join $output $cell]
    set log [file join $folder antenna.log]
    if {$pipe eq ""} {
        return [list 0 "no layout $layout"]
    }
    if {[catch {close $pipe} message]} {
        return [list 0 "magic failed ($message); see $log"]
    }

    set handle [open $log]
    set text [read $handle]
    close $handle
    set extraction [file join $folder ${cell}_flat.ext]
    set extraction_text ""
    if {[file readable $extraction]} {
        set handle [open $extraction]
        set extraction_text [read $handle]
        close $handle
    }
    lassign [judge_leaf $cell $text $extraction_text] ok detail violations lines
    foreach line $lines {
        puts $line
    }
    return [list $ok "$detail; see $log"]
}

# ------------------------------------------------------------------------
# every leaf
# ------------------------------------------------------------------------
# The tests source this file for judge_leaf alone.
if {[file normalize [info script]] ne [file normalize $::argv0]} return

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests tally.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/antenna.tcl output_folder leaf.gds ?leaf.gds ...?"
    exit 2
}
set output [file normalize [lindex $argv 0]]
set layouts [lrange $argv 1 end]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "antenna: PDK_ROOT is not set"
    exit 2
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

set pipes [lmap layout $layouts {start_leaf $layout}]
foreach layout $layouts pipe $pipes {
    lassign [read_leaf $layout $pipe] ok detail
    report [file rootname [file tail $layout]] $ok $detail
}
finish antenna
