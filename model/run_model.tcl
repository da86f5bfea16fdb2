#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# run_model.tcl   model against transistors at one corner
# ------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model extract.tcl]

# A failure ends the block runs still going, so none outlives the bench.
set running {}

proc fail {message} {
    global running
    foreach pipe $running {
        catch {exec kill {*}[pid $pipe]}
    }
    puts stderr "run_model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VREF} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set (run under signoff)"
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file isfile $env($name)]} {
        fail "$name file $env($name) does not exist"
    }
}
foreach tool {ngspice iverilog vvp verilator} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]
file mkdir $folder
set vdd  $env(SIGNOFF_VDD)
set vref $env(SIGNOFF_VREF)

# ------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------
# A program that exits non-zero, or prints no figure asked for, stops the
# bench. Each run keeps its own log in the folder.
proc run_program {name command} {
    global folder
    set log [file join $folder $name.log]
    if {[catch {exec {*}$command >& $log} message options]} {
        set code [dict get $options -errorcode]
        fail "$name: [lindex $command 0] failed ($code); see $log"
    }
    set file [open $log]
    set text [read $file]
    close $file
    return $text
}

# The deck of one block run, written into the run folder.
proc block_deck {name includes parameters} {
    global env folder root vdd vref
    set deck [file join $folder $name.spice]
    set file [open $deck w]
    puts $file "* biavel model: $name block at $env(SIGNOFF_CORNER)"
    puts $file ".include $env(SIGNOFF_HEADER)"
    puts $file ".include $env(SIGNOFF_NETLIST)"
    foreach include $includes {
        puts $file ".include [file join $root $include]"
    }
    puts $file ".param vdd=$vdd vref=$vref $parameters"
    puts $file ".include [file join $root benches model $name.spice]"
    puts $file ".end"
    close $file
    return $deck
}

# the figures asked for, or a failure that names the run
proc run_figures {name text names} {
    if {[catch {extract::figures $text $names} found]} {
        fail "$name: $found"
    }
    return $found
}

proc block_run {name includes parameters names} {
    set deck [block_deck $name $includes $parameters]
    return [run_figures $name [run_program $name [list ngspice -b $deck]] $names]
}

# Blocks that need no other block's figures start at once and are read when
# their figures are needed.
proc block_start {name includes parameters} {
    global running
    set deck [block_deck $name $includes $parameters]
    set pipe [open [list | ngspice -b $deck 2>@1] r]
    lappend running $pipe
    return $pipe
}

proc block_finish {name pipe names} {
    global folder running
    set log [file join $folder $name.log]
    set text [read $pipe]
    set running [lsearch -all -inline -not -exact $running $pipe]
    set file [open $log w]
    puts -nonewline $file $text
    close $file
    if {[catch {close $pipe} message options]} {
        fail "$name: ngspice failed ([dict get $options -errorcode]); see $log"
    }
    return [run_figures $name $text $names]
}

proc numbered {stem count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names ${stem}_$index
    }
    return $names
}

# ------------------------------------------------------------------------
# block simulations
# ------------------------------------------------------------------------
set channel_names [concat {vb_1hz corner_hz trim_a_v trim_b_v r_vpn_ohm c_vpn_f r_vpn_low_ohm
                           r_settle_ohm coupling out_high_v out_low_v gm_a_s gm_b_s} \
                          [numbered gain 4] [numbered fhigh 4] [numbered offset_out 64]]
set ladder_pipe [block_start ladder {} ""]
set loop_pipe   [block_start loop {benches/loop_fixture.spice} ""]
set channel [block_run channel {spice/biavel_chan.spice benches/channel_fixture.spice} "" $channel_names]
set dac     [block_run dac {} \
    "trim_a_v=[dict get $channel trim_a_v] trim_b_v=[dict get $channel trim_b_v]" \
    [concat dac_zero_a [numbered dac_bit 6]]]
set ladder  [block_finish ladder $ladder_pipe [numbered beta 4]]
set loop    [block_finish loop $loop_pipe [concat [numbered crossover 4] [numbered margin 4]]]

if {[catch {
    set parameters [dict merge [extract::ladder $ladder] [extract::loop $loop] \
                        [extract::channel $channel $ladder] [extract::dac $dac]]
} message]} {
    fail "parameters: $message"
}
set parameter_file [file join $folder model.params]
extract::write_parameters $parameter_file $env(SIGNOFF_CORNER) $parameters

# ------------------------------------------------------------------------
# the model in both simulators
# ------------------------------------------------------------------------
set sources [list [file join $root model biavel_model_tb.sv] [file join $root model biavel_model.sv]]
run_program icarus_build [concat iverilog -g2012 -o [file join $folder model_tb.vvp] $sources]
run_program verilator_build [concat verilator --binary --timing --no-sched-zero-delay --build-jobs 1 \
    --top-module biavel_model_tb -Mdir [file join $folder verilator] -o model_tb $sources]
set programs [dict create \
    icarus    [list vvp -n [file join $folder model_tb.vvp]] \
    verilator [list [file join $folder verilator model_tb]]]

set fast_names [concat record_done [numbered offset_out 64] [numbered upper_reference_hz 4] \
                    [numbered upper_reference_gain 4] [numbered upper_probe_hz 4] [numbered upper_probe_gain 4]]
set slow_names [concat record_done [numbered gain_hz 4] [numbered gain 4] lower_probe_hz lower_probe_gain]

# the fast and slow records of one simulator on one parameter set
proc model_records {tag program parameter_file} {
    global channel fast_names slow_names
    set common [list +biavel_parameters=$parameter_file +vb=[dict get $channel vb_1hz]]
    set arguments(fast) [concat $common +record=fast +biavel_step_ns=200]
    foreach word {0 1 2 3} {
        lappend arguments(fast) +upper_probe_hz_$word=[dict get $channel fhigh_$word]
    }
    set arguments(slow) [concat $common +record=slow +biavel_step_ns=100000 \
        +lower_probe_hz=[dict get $channel corner_hz]]
    set records [dict create]
    foreach record {fast slow} {
        set text [run_program ${tag}_$record [concat $program $arguments($record)]]
        dict set records $record \
            [run_figures "$tag $record record" $text [set ${record}_names]]
    }
    return $records
}

# the model's input offset at every code, over its own 35.5 dB gain
proc model_offsets {records} {
    set out {}
    foreach name [numbered offset_out 64] {
        lappend out [dict get $records fast $name]
    }
    return [extract::input_offsets_uv $out [dict get $records slow gain_0]]
}

# transistors: offsets over the 35.5 dB gain of the same run
set offsets_out {}
foreach name [numbered offset_out 64] {
    lappend offsets_out [dict get $channel $name]
}
set transistor_offsets [extract::input_offsets_uv $offsets_out [dict get $channel gain_0]]

dict for {simulator program} $programs {
    dict set model $simulator [model_records $simulator $program $parameter_file]
    set fast [dict get $model $simulator fast]
    set slow [dict get $model $simulator slow]
    if {[catch {
        dict set offsets $simulator [model_offsets [dict get $model $simulator]]
        dict set error $simulator [extract::worst_difference [dict get $offsets $simulator] $transistor_offsets]
        foreach word {0 1 2 3} {
            dict set upper $simulator $word [extract::lowpass_corner \
                [dict get $fast upper_probe_hz_$word] [dict get $fast upper_probe_gain_$word] \
                [dict get $fast upper_reference_hz_$word] [dict get $fast upper_reference_gain_$word]]
        }
        dict set lower $simulator [extract::highpass_corner \
            [dict get $slow lower_probe_hz] [dict get $slow lower_probe_gain] \
            [dict get $slow gain_hz_0] [dict get $slow gain_0]]
    } message]} {
        fail "$simulator record: $message"
    }
}

# ------------------------------------------------------------------------
# the offset table
# ------------------------------------------------------------------------
set table [open [file join $folder model_offsets.txt] w]
puts $table "# code  transistors_uv  icarus_uv  verilator_uv, at $env(SIGNOFF_CORNER)"
for {set code 0} {$code < 64} {incr code} {
    puts $table [format "%2d  %12.4f  %12.4f  %12.4f" $code [lindex $transistor_offsets $code] \
        [lindex [dict get $offsets icarus] $code] [lindex [dict get $offsets verilator] $code]]
}
close $table

# ------------------------------------------------------------------------
# the committed typical set
# ------------------------------------------------------------------------
# The control logic's bench runs the model on tests/cases/model_tt.params,
# which make model-params copies from this bench. At that set's own corner
# Icarus runs it too, against the same transistor offsets.
set committed_file [file join $root tests cases model_tt.params]
set committed_corner tt
if {$env(SIGNOFF_CORNER) eq $committed_corner} {
    if {[catch {open $committed_file} file]} {
        fail "committed parameters: $file"
    }
    set text [read $file]
    close $file
    if {![regexp -line {^corner\s+(\S+)\s*$} $text -> corner] || $corner ne $committed_corner} {
        fail "committed parameters: $committed_file is not the $committed_corner set"
    }
    set records [model_records icarus_committed [dict get $programs icarus] $committed_file]
    if {[catch {
        set committed_error [extract::worst_difference [model_offsets $records] $transistor_offsets]
    } message]} {
        fail "icarus committed record: $message"
    }
}

# ------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------
set gap [extract::worst_difference [dict get $offsets icarus] [dict get $offsets verilator]]
puts [format "trim_err_uv = %.4f" [expr {max([dict get $error icarus], [dict get $error verilator])}]]
puts [format "trim_err_icarus_uv = %.4f" [dict get $error icarus]]
puts [format "trim_err_verilator_uv = %.4f" [dict get $error verilator]]
puts [format "simulators_gap_uv = %.6f" $gap]
if {[info exists committed_error]} {
    puts [format "committed_trim_err_uv = %.4f" $committed_error]
}
foreach word {0 1 2 3} tag $extract::words {
    puts [format "model_gain_%s_db = %.4f" $tag \
        [extract::decibels [dict get $model icarus slow gain_$word]]]
    puts [format "transistor_gain_%s_db = %.4f" $tag [extract::decibels [dict get $channel gain_$word]]]
    puts [format "model_fhigh_%s_hz = %.1f" $tag [dict get $upper icarus $word]]
    puts [format "transistor_fhigh_%s_hz = %.1f" $tag [dict get $channel fhigh_$word]]
}
puts [format "model_fc_low_hz = %.4f" [dict get $lower icarus]]
puts [format "transistor_fc_low_hz = %.4f" [dict get $channel corner_hz]]
