#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# gen_ladder.tcl   writes the switched gain ladder netlist
# ------------------------------------------------------------------------
#
# Usage: tclsh scripts/gen_ladder.tcl ?scale? > spice/biavel_ladder.spice

# ---------------------------------------------------------------- settings

set unit_width   2.85
set unit_length  17
set gains_db     {35.5 41.5 47.6 53.6}
set switch_width 4
set switch_len   0.15

# arguments

# The input pair's gate capacitance to its own source divides Vpp - Vpn by
# C/(C + Cg/2), and pair B's larger gm lowers the gain against pair A's.
# Together they cost 0.57 to 0.86 dB over the three corners, so the taps
# sit higher by the middle of that span, 0.71 dB.
set scale 0.7896
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh scripts/gen_ladder.tcl ?scale?"
    exit 1
}
if {[llength $argv] == 1} {
    set scale [lindex $argv 0]
}
if {![string is double -strict $scale] || $scale < 0.5 || $scale > 1.2} {
    puts stderr "scale must be a number from 0.5 to 1.2, got '$scale'"
    exit 1
}

# ---------------------------------------------------------------- placement

# Every resistor is the same unit, so a ratio holds at every corner and
# temperature, heads included. The string below tap0 is set by the ratios
# between the words alone, and scale moves only the length above tap0.
#
# Tap resistances from vref, in units: taps 3 and 2 sit at one and two
# units, and tap 1 needs 4.027, so a group of p parallel units adds 1/p.
proc tap_units {parallel} {
    set fine [expr {1.0 / $parallel}]
    return [list [expr {8 + $fine}] [expr {4 + $fine}] 2.0 1.0]
}

proc errors_db {taps total scale} {
    global gains_db
    set result {}
    foreach units $taps gain $gains_db {
        set target [expr {pow(10.0, $gain / 20.0) / $scale}]
        lappend result [expr {20.0 * log10($total / $units / $target)}]
    }
    return $result
}

proc worst {values} {
    set largest 0.0
    foreach value $values {
        if {abs($value) > $largest} {
            set largest [expr {abs($value)}]
        }
    }
    return $largest
}

# best group and top length, in half units (two units in parallel)
set best {}
for {set parallel 16} {$parallel <= 40} {incr parallel} {
    set taps   [tap_units $parallel]
    set bottom [lindex $taps 0]
    set ideal  [expr {pow(10.0, [lindex $gains_db 3] / 20.0) / $scale}]
    set center [expr {int(round(2.0 * ($ideal - $bottom)))}]
    for {set halves [expr {$center - 3}]} {$halves <= $center + 3} {incr halves} {
        set total [expr {$bottom + $halves / 2.0}]
        set error [worst [errors_db $taps $total $scale]]
        if {$best eq {} || $error < [lindex $best 0]} {
            set best [list $error $parallel $halves]
        }
    }
}
lassign $best worst_error parallel halves
set taps     [tap_units $parallel]
set top      [expr {$halves / 2}]
set half     [expr {$halves % 2}]
set total    [expr {[lindex $taps 0] + $halves / 2.0}]
set errors   [errors_db $taps $total $scale]

# ---------------------------------------------------------------- netlist

set lines {}
set count 0
set node  0

proc unit {from to} {
    global lines count unit_width unit_length
    incr count
    lappend lines [format "xr%-4d %-6s %-6s vss  sky130_fd_pr__res_high_po  w=%s l=%s" \
        $count $from $to $unit_width $unit_length]
}

proc next_node {} {
    global node
    incr node
    return "s$node"
}

# Two units in series, twice in parallel: one unit, better matched.
proc quad {from to} {
    set middle [next_node]
    unit $from $middle
    unit $from $middle
    unit $middle $to
    unit $middle $to
}

# An empty end node gets a new name, which is returned.
proc series {from to units} {
    set here $from
    for {set i 1} {$i < $units} {incr i} {
        set there [next_node]
        unit $here $there
        set here $there
    }
    if {$to eq ""} {
        set to [next_node]
    }
    unit $here $to
    return $to
}

proc parallel_group {from to units} {
    for {set i 0} {$i < $units} {incr i} {
        unit $from $to
    }
}

lappend lines "* vref to tap3, one unit"
quad vref tap3
lappend lines ""
lappend lines "* tap3 to tap2, one unit"
quad tap3 tap2
lappend lines ""
lappend lines "* tap2 to tap1, two units and 1/$parallel"
set fine_node [series tap2 "" 2]
parallel_group $fine_node tap1 $parallel
lappend lines ""
lappend lines "* tap1 to tap0, four units"
series tap1 tap0 4
lappend lines ""
if {$half} {
    lappend lines "* tap0 to out, $top units and a half"
    set half_node [series tap0 "" $top]
    parallel_group $half_node out 2
} else {
    lappend lines "* tap0 to out, $top units"
    series tap0 out $top
}

# ---------------------------------------------------------------- output

set rule "* ------------------------------------------------------------------------"
set ad   [format %.4g [expr {$switch_width * 0.29}]]
set pd   [format %.4g [expr {2 * ($switch_width + 0.29)}]]

puts $rule
puts "* biavel_ladder.spice   gain ladder generated by scripts/gen_ladder.tcl, never hand-edited"
puts $rule
puts ""
puts "* ---------------------------------------------------------------- ratios"
puts "*"
puts [format "* scale %.4f, unit res_high_po w=%s l=%s, %d units, top %.1f units" \
    $scale $unit_width $unit_length $count [expr {$halves / 2.0}]]
puts "*"
puts [format "* %-5s %-8s %-10s %-10s %-10s %s" word gain_db rg_units target achieved error_db]
foreach index {0 1 2 3} {
    set units  [lindex $taps $index]
    set gain   [lindex $gains_db $index]
    set target [expr {pow(10.0, $gain / 20.0) / $scale}]
    puts [format "* sel%-2d %-8s %-10.4f %-10.3f %-10.3f %+.4f" $index $gain \
        $units $target [expr {$total / $units}] [lindex $errors $index]]
}
puts "*"
puts [format "* worst placement error %.4f dB" $worst_error]
puts ""
puts ".subckt biavel_ladder out vref vnp sel3 sel2 sel1 sel0 vss"
puts ""
puts "* ---------------------------------------------------------------- tap switches"
puts ""
puts "* W = $switch_width um keeps Ron under 1 kOhm at ss_cold, no DC current flows"
foreach index {0 1 2 3} {
    puts [format "xsw%d  tap%d  sel%d  vnp  vss  sky130_fd_pr__nfet_01v8  l=%s w=%s nf=1 ad=%s as=%s pd=%s ps=%s" \
        $index $index $index $switch_len $switch_width $ad $ad $pd $pd]
}
puts ""
puts "* ---------------------------------------------------------------- string"
puts ""
puts "* unit $unit_width x $unit_length um, about 2.08 kOhm, the 53.6 dB word's Rg"
puts ""
foreach line $lines {
    puts $line
}
puts ""
puts ".ends biavel_ladder"
