#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# test_probes.tcl   tests of the probe runs' netlist reader
# ------------------------------------------------------------------------
set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts netlist_caps.tcl]

source [file join $root tests tally.tcl]

proc check_value {name script expected} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "raised: $value"
    } else {
        report $name [expr {abs($value - $expected) <= 1e-9 * abs($expected)}] "got $value, expected $expected"
    }
}

proc case {name} {
    return [file join $::cases $name]
}

# ------------------------------------------------------------------------
# known sums
# ------------------------------------------------------------------------
# Each unit on a pair of its own, in fF: 1.5f, 250a, 0.002p, 1e-15 and
# 3.5e-6n. vb and vref hold 0.5f and 0.25f, written in both orders.
set netlist [read_netlist [case probe_units.spice]]
check_value "femto"         {coupling $netlist vpn vref} 1.5
check_value "atto"          {coupling $netlist vpn vss} 0.25
check_value "pico"          {coupling $netlist vpn fs} 2.0
check_value "bare farads"   {coupling $netlist vpn fsb} 1.0
check_value "nano"          {coupling $netlist vpn ip2} 3.5
check_value "bare zero"     {coupling $netlist vpn a_2415_14764#} 0.0
check_value "both orders summed once"   {coupling $netlist vb vref} 0.75
check_value "pair asked the other way"  {coupling $netlist vref vb} 0.75
check_value "pairs read"    {dict size [lindex $netlist 0]} 7
report "plates on vref" [expr {[lindex $netlist 1] eq {plate_a plate_b}}] [lindex $netlist 1]
check_error "pair not in the netlist" {coupling $netlist vpn out} "no capacitance between vpn and out"

# ------------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------------
check_error "garbled value"  {read_netlist [case probe_garbled.spice]}      "*cannot be read: C1 vpn vss 4..7f"
check_error "unknown unit"   {read_netlist [case probe_unknown_unit.spice]} "*cannot be read: C1 vpn vss 2.5u"
check_error "no value"       {read_netlist [case probe_truncated.spice]}    "*cannot be read: C1 vpn vss"
check_error "no capacitors"  {read_netlist [case probe_empty.spice]}        "*no capacitors read"
check_error "missing file"   {read_netlist [case probe_none.spice]}         "*probe_none.spice: no netlist"

finish probe
