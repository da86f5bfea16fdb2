# ------------------------------------------------------------------------
# extract.tcl   model parameters from block simulation figures
# ------------------------------------------------------------------------
namespace eval extract {
    variable words {35p5 41p5 47p6 53p6}
}

# ------------------------------------------------------------------------
# printed figures
# ------------------------------------------------------------------------
# Figures are "name = number" lines. Every name asked for must be there
# once and be finite, and a simulator's error line voids the whole text.
proc extract::figures {text names} {
    if {[string trim $text] eq ""} {
        error "the simulator printed nothing"
    }
    foreach pattern {{error:} {\mfatal\M} {simulation\(s\) aborted} {timestep too small}
                     {no such vector} {unable to open}} {
        if {[regexp -nocase -line -- "^.*$pattern.*\$" $text line]} {
            error "the simulator reported: [string trim $line]"
        }
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$name is printed twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$name is not a finite number: '$value'"
        }
        dict set found $name [expr {double($value)}]
    }
    set missing {}
    foreach name $names {
        if {![dict exists $found $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "no value printed for [join $missing {, }]"
    }
    return $found
}

proc extract::require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# ------------------------------------------------------------------------
# block parameters
# ------------------------------------------------------------------------
# ladder: tap over out, each word, falling with the gain
proc extract::ladder {figures} {
    set result [dict create]
    set previous 1.0
    foreach word {0 1 2 3} {
        set beta [dict get $figures beta_$word]
        require {$beta > 0 && $beta < $previous} \
            "ladder feedback factor of word $word is $beta, not below the word before"
        dict set result beta_$word $beta
        set previous $beta
    }
    return $result
}

# DAC: current at code 0 and the step of each bit, bit 0 first; each bit
# steers its units from trim_b to trim_a, so every step is positive
proc extract::dac {figures} {
    set steps {}
    foreach bit {0 1 2 3 4 5} {
        set step [dict get $figures dac_bit_$bit]
        require {$step > 0} "trim bit $bit steps the DAC current by $step A, not a positive amount"
        lappend steps $step
    }
    return [dict create dac_zero_a [dict get $figures dac_zero_a] dac_bit_a $steps]
}

# loop: the upper corner of each word from its loop crossover fc and phase
# margin. A loop T = wa / (s (1 + s/wp2)) that crosses at fc with that
# margin has fa = fc / sin(PM) and fa / fp2 = a = cos(PM) / sin(PM)^2, and
# closes to 1 / (1 + s/wa + s^2 / (wa wp2)). Its -3 dB point is fa x, with
# a^2 x^4 + (1 - 2a) x^2 - 1 = 0, taken in a form that holds as a -> 0.
proc extract::upper_corner {crossover_hz margin_deg} {
    require {$crossover_hz > 0} "loop crossover $crossover_hz Hz is not positive"
    require {$margin_deg > 0 && $margin_deg < 180} "phase margin $margin_deg deg is out of range"
    set margin [expr {$margin_deg * acos(-1) / 180}]
    set fa [expr {$crossover_hz / sin($margin)}]
    set a  [expr {cos($margin) / sin($margin) ** 2}]
    set x2 [expr {2 / ((1 - 2 * $a) + sqrt((1 - 2 * $a) ** 2 + 4 * $a ** 2))}]
    return [expr {$fa * sqrt($x2)}]
}

proc extract::loop {figures} {
    set result [dict create]
    set previous Inf
    foreach word {0 1 2 3} {
        set crossover [dict get $figures crossover_$word]
        require {$crossover > 0 && $crossover < $previous} \
            "loop crossover of word $word is $crossover Hz, not below the word before"
        dict set result upper_hz_$word [upper_corner $crossover [dict get $figures margin_$word]]
        set previous $crossover
    }
    return $result
}

# channel: Vpn, the pair transconductances, the mid-scale offset, the swing.
# Pair B closes the loop, so its current runs opposite to pair A's.
proc extract::channel {figures ladder} {
    set gm_a [dict get $figures gm_a_s]
    set gm_b [dict get $figures gm_b_s]
    require {$gm_a != 0 && $gm_b != 0} "a pair transconductance is zero"
    set gain_ratio [expr {-$gm_a / $gm_b}]
    require {$gain_ratio > 0} \
        "pair A ($gm_a S) and pair B ($gm_b S) deliver current the same way: the loop is not negative"

    set r_vpn [dict get $figures r_vpn_ohm]
    set r_low [dict get $figures r_vpn_low_ohm]
    require {$r_vpn > 0 && $r_low > $r_vpn} \
        "the pseudo-resistance does not rise as vb falls ($r_vpn to $r_low ohm)"
    set efold [expr {0.05 / log($r_low / $r_vpn)}]

    set beta_0 [dict get $ladder beta_0]
    set offset_mid [expr {[dict get $figures offset_out_32] * $beta_0 / $gain_ratio}]

    set c_vpn [dict get $figures c_vpn_f]
    set coupling [dict get $figures coupling]
    require {$c_vpn > 0} "Vpn capacitance $c_vpn F is not positive"
    require {$coupling >= 0 && $coupling < 1} "Vpn coupling $coupling is not a share"
    set r_settle [dict get $figures r_settle_ohm]
    require {$r_settle > 0 && $r_settle < $r_vpn} "the settle switch does not lower R ($r_settle ohm)"
    set out_low [dict get $figures out_low_v]
    set out_high [dict get $figures out_high_v]
    require {$out_high > $out_low} "output swing $out_low to $out_high V is empty"

    return [dict create \
        gain_ratio   $gain_ratio \
        r_vpn_ohm    $r_vpn \
        vb_ref_v     [dict get $figures vb_1hz] \
        vb_efold_v   $efold \
        r_settle_ohm $r_settle \
        c_vpn_f      $c_vpn \
        coupling     $coupling \
        offset_mid_v $offset_mid \
        gm_a_s       $gm_a \
        out_low_v    $out_low \
        out_high_v   $out_high]
}

# one "name value" line each, the six DAC steps on one line
proc extract::write_parameters {path corner parameters} {
    set file [open $path w]
    puts $file "# biavel model parameters, written by model/run_model.tcl from block runs"
    puts $file [format "%-14s %s" corner $corner]
    dict for {name value} $parameters {
        set text {}
        foreach number $value {
            lappend text [format %.9e $number]
        }
        puts $file [format "%-14s %s" $name [join $text " "]]
    }
    close $file
}

# ------------------------------------------------------------------------
# records
# ------------------------------------------------------------------------
# output offsets over the gain of the same word, in uV
proc extract::input_offsets_uv {offsets gain} {
    require {$gain > 0} "gain $gain is not positive"
    set result {}
    foreach offset $offsets {
        lappend result [expr {$offset / $gain * 1e6}]
    }
    return $result
}

# worst |a - b| over two lists of the same length
proc extract::worst_difference {first second} {
    require {[llength $first] == [llength $second] && [llength $first] > 0} \
        "the records have [llength $first] and [llength $second] entries"
    set worst 0.0
    foreach a $first b $second {
        set difference [expr {abs($a - $b)}]
        if {$difference > $worst} {
            set worst $difference
        }
    }
    return $worst
}

# First-order low-pass corner from the gains at a probe and at a tenth of
# it or any lower reference: m^2 (1 + (f1/fh)^2) = 1 + (f2/fh)^2.
proc extract::lowpass_corner {probe_hz probe_gain reference_hz reference_gain} {
    require {$reference_gain > 0 && $probe_gain > 0 && $reference_hz < $probe_hz} \
        "low-pass probe needs positive gains and a lower reference"
    set ratio [expr {($probe_gain / $reference_gain) ** 2}]
    set numerator [expr {$ratio * $probe_hz ** 2 - $reference_hz ** 2}]
    require {$ratio < 1 && $numerator > 0} \
        "gain ratio [expr {sqrt($ratio)}] at $probe_hz Hz is no first-order low-pass"
    return [expr {sqrt($numerator / (1 - $ratio))}]
}

# First-order high-pass corner from the gains at a probe and at a higher
# reference: |H|^2 = f^2 / (f^2 + fc^2).
proc extract::highpass_corner {probe_hz probe_gain reference_hz reference_gain} {
    require {$reference_gain > 0 && $probe_gain > 0 && $reference_hz > $probe_hz} \
        "high-pass probe needs positive gains and a higher reference"
    set ratio [expr {($probe_gain / $reference_gain) ** 2}]
    set denominator [expr {$ratio * $reference_hz ** 2 - $probe_hz ** 2}]
    require {$ratio < 1 && $denominator > 0} \
        "gain ratio [expr {sqrt($ratio)}] at $probe_hz Hz is no first-order high-pass"
    return [expr {sqrt($probe_hz ** 2 * $reference_hz ** 2 * (1 - $ratio) / $denominator)}]
}

proc extract::decibels {ratio} {
    require {$ratio > 0} "gain $ratio is not positive"
    return [expr {20 * log10($ratio)}]
}
