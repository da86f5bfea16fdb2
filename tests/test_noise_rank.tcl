#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# test_noise_rank.tcl   tests of the noise contributor ranking
# ------------------------------------------------------------------------
set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches noise_rank.tcl]
set cases  [file join $root tests cases]
set work   [file join $root build tests noise_rank]

source [file join $root tests tally.tcl]

# copies the case, or nothing, into a run folder and runs the script there
proc run_case {name source} {
    global script work cases
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    if {$source ne ""} {
        file copy [file join $cases $source] [file join $folder noise_devices.txt]
    }
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh $script 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return [list error $output]
    }
    return [list [expr {$status ? "failed" : "passed"}] $output]
}

proc expect_output {name source expected} {
    lassign [run_case $name $source] status output
    report $name [expr {$status eq "passed" && $output eq $expected}] "$status\n$output"
}

proc expect_failure {name source message} {
    lassign [run_case $name $source] status output
    set ok [expr {$status eq "failed" && [string match "noise_rank: *$message*" $output]}]
    report $name $ok "$status\n$output"
}

# ------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------
# Seven devices, input-referred power in uV^2: xpair_a_vpn 25, rseries 16,
# xpair_b_vpn 9, rfs 4, xfeed_1 1, xfeed_2 0.25, xr1 0.09.
# Top five 25 + 16 + 9 + 4 + 1 = 55 of inoise_total 10 uV (100), so 55.0 %.
set known [join {
    {noise contributor 1: xdut.xcore.xpair_a_vpn 5.000 uVrms (1/f 4.000, thermal 3.000)}
    {noise contributor 2: xrecelec.rseries 4.000 uVrms (1/f 0.000, thermal 4.000)}
    {noise contributor 3: xdut.xcore.xpair_b_vpn 3.000 uVrms (1/f 2.400, thermal 1.800)}
    {noise contributor 4: rfs 2.000 uVrms (1/f 0.000, thermal 2.000)}
    {noise contributor 5: xdut.xbias.xfeed_1 1.000 uVrms (1/f 0.600, thermal 0.800)}
    {noise_top_share_pct = 55.0}
} \n]
expect_output known    noise_rank_known.txt    $known
expect_output reversed noise_rank_reversed.txt $known

# The id part of xpair_a_vpn (2.4) exceeds xpair_b_vpn (2.0) and the thermal
# part of rseries (1.5) exceeds xsink_a1 (1.0).
# Top five 9 + 4 + 2.25 + 1 + 0.25 = 16.5 of 5 uV (25), so 66.0 %.
expect_output part_larger noise_rank_part_larger.txt [join {
    {noise contributor 1: xdut.xcore.xpair_a_vpn 3.000 uVrms (1/f 1.800, thermal 2.400)}
    {noise contributor 2: xdut.xcore.xpair_b_vpn 2.000 uVrms (1/f 1.200, thermal 1.600)}
    {noise contributor 3: xrecelec.rseries 1.500 uVrms (1/f 0.000, thermal 1.500)}
    {noise contributor 4: xdut.xcore.xsink_a1 1.000 uVrms (1/f 0.800, thermal 0.600)}
    {noise contributor 5: rfs 0.500 uVrms (1/f 0.000, thermal 0.500)}
    {noise_top_share_pct = 66.0}
} \n]

# ------------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------------
expect_failure missing  ""                      "no file"
expect_failure empty    noise_rank_empty.txt    "is empty"
expect_failure garbled  noise_rank_garbled.txt  "cannot be parsed"
expect_failure negative noise_rank_negative.txt "negative or not a number"
expect_failure nan      noise_rank_nan.txt      "negative or not a number"
expect_failure no_total noise_rank_no_total.txt "no inoise_total line"
expect_failure few      noise_rank_few.txt      "fewer than 5"

finish rank
