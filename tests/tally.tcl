# ------------------------------------------------------------------------
# tally.tcl   pass and fail count shared by the Tcl test suites
# ------------------------------------------------------------------------
set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "ok     $name"
    } else {
        incr failed
        puts "FAILED $name: $detail"
    }
}

# a script that must raise an error whose message matches the pattern
proc check_error {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        report $name [string match -nocase $pattern $message] "wrong message: $message"
    } else {
        report $name 0 "no error, returned $message"
    }
}

# the count line that CI reads, then an exit that fails on any failure or
# on a suite that ran nothing
proc finish {suite} {
    global passed failed
    puts "$suite tests: $passed passed, $failed failed"
    exit [expr {$failed > 0 || $passed == 0}]
}
