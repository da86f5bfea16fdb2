#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# test_antenna.tcl   tests of the antenna check's log judgement
# ------------------------------------------------------------------------
set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts antenna.tcl]

source [file join $root tests tally.tcl]

proc read_case {name} {
    set file [open [file join $::cases $name]]
    set text [read $file]
    close $file
    return $text
}

# judges a log and an extraction, each a case file or "" for none, and
# compares ok, the detail and the violation count with those expected
proc expect {name log extraction ok detail violations} {
    set text [expr {$log eq "" ? "" : [read_case $log]}]
    set ext  [expr {$extraction eq "" ? "" : [read_case $extraction]}]
    if {[catch {judge_leaf biavel_leaf $text $ext} result]} {
        report $name 0 "raised: $result"
        return {}
    }
    lassign $result got_ok got_detail got_violations lines
    set good [expr {$got_ok == $ok && [string match $detail $got_detail] && $got_violations eq $violations}]
    report $name $good "got ok $got_ok, '$got_detail', $got_violations violations"
    return $lines
}

# ------------------------------------------------------------------------
# judged logs
# ------------------------------------------------------------------------
set lines [expect clean antenna_log_clean.txt antenna_log_ext.txt 1 "0 violations" 0]
report "clean: summary" [expr {$lines eq [list "biavel_leaf: 3 devices, 0 antenna violations"]}] $lines

set lines [expect "two violations" antenna_log_two.txt antenna_log_ext.txt 0 "2 violations" 2]
set expected [list "biavel_leaf: 3 devices, 2 antenna violations" \
    "    Effective antenna ratio 1308.2 > limit 400" \
    "    Effective antenna ratio 728.4 > limit 400"]
report "two violations: summary and ratios" [expr {$lines eq $expected}] $lines

# ------------------------------------------------------------------------
# logs that must fail
# ------------------------------------------------------------------------
expect "log cut off"             antenna_log_unfinished.txt    antenna_log_ext.txt       0 "the check did not finish" ""
expect "no finished line"        antenna_log_no_finished.txt   antenna_log_ext.txt       0 "the check did not finish" ""
expect "no feedback line"        antenna_log_no_feedback.txt   antenna_log_ext.txt       0 "the check did not finish" ""
expect "feedback, no violations" antenna_log_feedback_only.txt antenna_log_ext.txt       0 "3 feedback entries but no violation read" ""
expect "no devices"              antenna_log_clean.txt         antenna_log_ext_empty.txt 0 "no devices extracted from biavel_leaf" ""
expect "no extraction"           antenna_log_clean.txt         ""                        0 "no devices extracted from biavel_leaf" ""
expect "empty log"               ""                            antenna_log_ext.txt       0 "the check did not finish" ""

finish antenna_log
