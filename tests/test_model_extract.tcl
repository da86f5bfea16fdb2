#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# test_model_extract.tcl   tests of the model parameter extraction
# ------------------------------------------------------------------------
set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model extract.tcl]

source [file join $root tests tally.tcl]

proc close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

proc check_value {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "raised: $value"
    } else {
        report $name [close_to $value $expected $tolerance] "got $value, expected $expected"
    }
}

proc read_case {name} {
    global cases
    set file [open [file join $cases $name]]
    set text [read $file]
    close $file
    return $text
}

# ------------------------------------------------------------------------
# printed figures
# ------------------------------------------------------------------------
set text [read_case model_ladder_valid.txt]
check_value "figures: meas and print lines" {dict get [extract::figures $text {beta_0 beta_3}] beta_3} 1.64615e-03 1e-9
check_error "figures: empty output" {extract::figures "" {beta_0}} "*printed nothing*"
check_error "figures: a name missing" {extract::figures $text {beta_0 beta_4}} "*no value printed for beta_4*"
check_error "figures: ngspice error inside a line" \
    {extract::figures [read_case model_ngspice_error.txt] {beta_0}} "*reported*no such variable*"
check_error "figures: garbled number" \
    {extract::figures [read_case model_garbled.txt] {beta_0 beta_1}} "*beta_1 is not a finite number*"
check_error "figures: nan" {extract::figures "beta_0 = nan\n" {beta_0}} "*not a finite number*"
check_error "figures: printed twice" {extract::figures "beta_0 = 1\nbeta_0 = 2\n" {beta_0}} "*printed twice*"
check_error "figures: simulator fatal" {extract::figures "FATAL: biavel_model: no file\n" {beta_0}} "*reported*"
check_error "figures: Verilator error" {extract::figures "%Error: model.sv:3: bad\n" {beta_0}} "*reported*"

# ------------------------------------------------------------------------
# block parameters
# ------------------------------------------------------------------------
check_value "ladder: factors kept" {dict get [extract::ladder {beta_0 0.0132 beta_1 0.0066 beta_2 0.0033 beta_3 0.00165}] beta_2} 0.0033 1e-12
check_error "ladder: words out of order" {extract::ladder {beta_0 0.0066 beta_1 0.0132 beta_2 0.0033 beta_3 0.00165}} "*word 1*"

set steps {dac_zero_a -5.2e-8 dac_bit_0 1.6e-9 dac_bit_1 3.2e-9 dac_bit_2 6.4e-9 dac_bit_3 1.28e-8 dac_bit_4 2.56e-8 dac_bit_5 5.12e-8}
check_value "dac: bit 0 first" {lindex [dict get [extract::dac $steps] dac_bit_a] 0} 1.6e-9 1e-12
check_value "dac: bit 5 last" {lindex [dict get [extract::dac $steps] dac_bit_a] 5} 5.12e-8 1e-12
check_error "dac: a bit that steers the wrong way" {extract::dac [dict replace $steps dac_bit_3 -1.28e-8]} "*bit 3*"

set channel [dict create vb_1hz 0.44 r_vpn_ohm 1e10 r_vpn_low_ohm [expr {1e10 * exp(2.5)}] \
    r_settle_ohm 4e3 c_vpn_f 12e-12 coupling 0.14 gm_a_s 2e-5 gm_b_s -2.5e-5 \
    offset_out_32 -3e-3 out_low_v 0.01 out_high_v 1.78]
set ladder [dict create beta_0 0.0125]
check_value "channel: pair ratio from opposite currents" {dict get [extract::channel $channel $ladder] gain_ratio} 0.8 1e-12
check_error "channel: pair currents of one sign" {extract::channel [dict replace $channel gm_b_s 2.5e-5] $ladder} "*not negative*"
check_value "channel: e-fold of R over 50 mV" {dict get [extract::channel $channel $ladder] vb_efold_v} 0.02 1e-9
check_error "channel: R falling as vb falls" {extract::channel [dict replace $channel r_vpn_low_ohm 5e9] $ladder} "*does not rise*"
# out offset -3 mV at a loop gain of 0.8 / 0.0125 = 64 is -46.875 uV at pair A
check_value "channel: mid-scale offset at the pair" {dict get [extract::channel $channel $ladder] offset_mid_v} -46.875e-6 1e-9

# The closed loop of T = wa / (s (1 + s/wp2)) is checked at the corner that
# the extraction returns, with wa and wp2 set from the crossover and margin
# by their own definition: |T(fc)| = 1 and a lag of 180 - PM there.
proc closed_loop_gain {f crossover margin_deg} {
    set margin [expr {$margin_deg * acos(-1) / 180}]
    set fp2 [expr {$crossover * tan($margin)}]
    set fa  [expr {$crossover * sqrt(1 + ($crossover / $fp2) ** 2)}]
    set real_part [expr {1 - $f ** 2 / ($fa * $fp2)}]
    return [expr {1 / sqrt($real_part ** 2 + ($f / $fa) ** 2)}]
}
foreach {crossover margin} {19897 79.1 10038 84.7 2492 88.8 20000 60.0} {
    set corner [extract::upper_corner $crossover $margin]
    check_value "loop: -3 dB at the corner, margin $margin deg" \
        {closed_loop_gain $corner $crossover $margin} [expr {1 / sqrt(2)}] 1e-9
}
check_value "loop: a lone pole closes at its crossover" {extract::upper_corner 5000 89.9999} 5000.0 1e-5
set margins {margin_0 79.1 margin_1 84.7 margin_2 87.5 margin_3 88.8}
check_value "loop: corner kept for its word" \
    {dict get [extract::loop [dict merge {crossover_0 2e4 crossover_1 1e4 crossover_2 5e3 crossover_3 2.5e3} $margins]] upper_hz_3} \
    [extract::upper_corner 2.5e3 88.8] 1e-12
check_error "loop: crossovers out of order" \
    {extract::loop [dict merge {crossover_0 1e4 crossover_1 2e4 crossover_2 5e3 crossover_3 2.5e3} $margins]} "*word 1*"
check_error "loop: margin out of range" {extract::upper_corner 2e4 -10} "*out of range*"

# ------------------------------------------------------------------------
# records
# ------------------------------------------------------------------------
check_value "offsets: divided by the gain" {lindex [extract::input_offsets_uv {-3e-3 6e-3} 60.0] 1} 100.0 1e-12
check_error "offsets: gain not positive" {extract::input_offsets_uv {1e-3} 0.0} "*not positive*"
check_value "worst difference: larger second" {extract::worst_difference {1 5 3} {2 1 3}} 4.0 1e-12
check_value "worst difference: larger first" {extract::worst_difference {2 1 3} {1 5 3}} 4.0 1e-12
check_value "worst difference: a negative gap" {extract::worst_difference {-10 0} {-3 0}} 7.0 1e-12
check_error "worst difference: lengths differ" {extract::worst_difference {1 2} {1}} "*2 and 1 entries*"

# first-order responses with known corners
set fh 5000.0
proc lowpass {f fh} { return [expr {60.0 / sqrt(1 + ($f / $fh) ** 2)}] }
proc highpass {f fc} { return [expr {60.0 * $f / sqrt($f ** 2 + $fc ** 2)}] }
check_value "low-pass: corner at the probe" {extract::lowpass_corner 5000 [lowpass 5000 $fh] 500 [lowpass 500 $fh]} 5000.0 1e-9
check_value "low-pass: probe at twice the corner" {extract::lowpass_corner 10000 [lowpass 10000 $fh] 1000 [lowpass 1000 $fh]} 5000.0 1e-9
check_error "low-pass: reference above the probe" {extract::lowpass_corner 500 1.0 5000 1.0} "*lower reference*"
check_error "low-pass: no fall" {extract::lowpass_corner 5000 60 500 60} "*no first-order*"
check_value "high-pass: corner at the probe" {extract::highpass_corner 1.0 [highpass 1.0 1.0] 40.0 [highpass 40.0 1.0]} 1.0 1e-9
check_value "high-pass: probe at half the corner" {extract::highpass_corner 0.5 [highpass 0.5 1.0] 40.0 [highpass 40.0 1.0]} 1.0 1e-9
check_error "high-pass: reference below the probe" {extract::highpass_corner 40.0 1.0 1.0 1.0} "*higher reference*"
check_value "decibels" {extract::decibels 10.0} 20.0 1e-12

finish model
