#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# datasheet_curves.tcl   datasheet plots from a typical model run
# ------------------------------------------------------------------------
# Usage: tclsh scripts/datasheet_curves.tcl run_folder output_folder

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "datasheet_curves: $message"
    exit 1
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/datasheet_curves.tcl run_folder output_folder"
    exit 2
}
lassign [lmap folder $argv {file normalize $folder}] run_folder output

foreach name {header.spice cells.spice model_offsets.txt} {
    if {![file isfile [file join $run_folder $name]]} {
        fail "no $name in $run_folder"
    }
}
foreach tool {ngspice gnuplot} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

# The plots are labelled tt, so a run at any other corner is refused.
set file [open [file join $run_folder header.spice]]
set first_line [gets $file]
close $file
if {![regexp {^\*\s*tt\s*$} $first_line]} {
    fail "[file join $run_folder header.spice] is not a tt header (first line '$first_line')"
}

set work [file join $root build curves]
file mkdir $work $output
cd $work

# one thread a run
set file [open .spiceinit w]
puts $file "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue"
close $file

# ------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------
set curves {
    gain_curve  {gain_1hz_word0.txt gain_1hz_word1.txt gain_1hz_word2.txt
                 gain_1hz_word3.txt gain_0p1hz_word0.txt}
    noise_curve {noise_density.txt}
    step_curve  {step_up.txt step_down.txt}
}

proc write_deck {name} {
    global root run_folder
    set deck [file join [pwd] $name.spice]
    set file [open $deck w]
    puts $file "* biavel curves: $name at tt"
    puts $file ".include [file join $run_folder header.spice]"
    puts $file ".include [file join $run_folder cells.spice]"
    puts $file ".include [file join $root spice biavel_chan.spice]"
    puts $file ".include [file join $root benches channel_fixture.spice]"
    puts $file ".param vdd=1.8 vref=0.65"
    puts $file ".include [file join $root benches curves $name.spice]"
    puts $file ".end"
    close $file
    return $deck
}

# Columns of a wrdata file, its first line holding the names. A file
# that is missing, empty, ragged or holds a value that is not a number
# stops the script.
proc read_curve {path} {
    if {![file isfile $path]} {
        fail "no curve file $path"
    }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    set width [llength [lindex $lines 0]]
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $width} {
            fail "$path: row '$line' does not have $width columns"
        }
        foreach value $line {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                fail "$path: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        fail "$path holds no curve"
    }
    return $rows
}

# ------------------------------------------------------------------------
# runs, one at a time
# ------------------------------------------------------------------------
# Every deck runs and every curve is read before the first plot is drawn.
foreach {name files} $curves {
    foreach curve $files {
        file delete $curve
    }
    set deck [write_deck $name]
    set log [file join $work $name.log]
    if {[catch {exec ngspice -b $deck >& $log} message options]} {
        fail "$name: ngspice failed ([dict get $options -errorcode]); see $log"
    }
    set file [open $log]
    set text [read $file]
    close $file
    set errors [regexp -all -line -nocase \
        {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|\yfailed!|measure '.*'\s+failed} $text]
    if {$errors} {
        fail "$name: $errors error lines; see $log"
    }
    foreach curve $files {
        dict set data $curve [read_curve $curve]
    }
}

set offsets {}
set file [open [file join $run_folder model_offsets.txt]]
foreach line [split [read $file] \n] {
    if {[regexp {^\s*#} $line] || [string trim $line] eq ""} {
        continue
    }
    if {[llength $line] != 4 || ![string is double -strict [lindex $line 1]]
            || ![string is double -strict [lindex $line 2]]} {
        fail "model_offsets.txt: row '$line' is not code, transistors, icarus, verilator"
    }
    lappend offsets $line
}
close $file
if {[llength $offsets] != 64} {
    fail "model_offsets.txt holds [llength $offsets] codes, not 64"
}

# level before each step, averaged from 3 ms to 5 ms
proc prior_level {rows} {
    set area 0.0
    set span 0.0
    foreach row [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        lassign $row time level
        lassign $next next_time next_level
        if {$time < 3e-3 || $next_time > 5e-3} {
            continue
        }
        set step [expr {$next_time - $time}]
        set area [expr {$area + 0.5 * ($level + $next_level) * $step}]
        set span [expr {$span + $step}]
    }
    if {$span <= 0} {
        fail "no samples between 3 ms and 5 ms before the step"
    }
    return [expr {$area / $span}]
}
set prior_up   [prior_level [dict get $data step_up.txt]]
set prior_down [prior_level [dict get $data step_down.txt]]

# ------------------------------------------------------------------------
# plots
# ------------------------------------------------------------------------
set terminal "set terminal pngcairo size 640,400 font 'DejaVu Sans,9'"
set style {
set encoding utf8
set grid
set key box opaque
set border lw 1
}

proc draw {name text} {
    global output terminal style work
    set picture [file join $output $name.png]
    file delete $picture
    set script [file join $work $name.gp]
    set file [open $script w]
    puts $file $terminal
    puts $file "set output '$picture'"
    puts $file $style
    puts $file $text
    puts $file "unset output"
    close $file
    if {[catch {exec gnuplot $script >& [file join $work $name.gp.log]} message]} {
        fail "$name: gnuplot failed; see [file join $work $name.gp.log]"
    }
    if {![file isfile $picture] || [file size $picture] == 0} {
        fail "$name: gnuplot wrote no picture"
    }
    puts "wrote $picture ([file size $picture] bytes)"
}

set file [open offsets.dat w]
foreach row $offsets {
    puts $file [lrange $row 0 2]
}
close $file

draw gain_frequency {
set title 'Closed-loop gain, tt, extracted leaves'
set logscale x
set format x '10^{%L}'
set xrange [0.01:1e6]
set yrange [-20:60]
set xlabel 'Frequency (Hz)'
set ylabel 'Gain (dB)'
set key bottom center maxrows 3 font ',8'
plot 'gain_1hz_word3.txt' using 1:2 skip 1 with lines lw 1.5 lc 1 title '53.6 dB, 1 Hz corner', \
     'gain_1hz_word2.txt' using 1:2 skip 1 with lines lw 1.5 lc 2 title '47.6 dB, 1 Hz corner', \
     'gain_1hz_word1.txt' using 1:2 skip 1 with lines lw 1.5 lc 3 title '41.5 dB, 1 Hz corner', \
     'gain_1hz_word0.txt' using 1:2 skip 1 with lines lw 1.5 lc 4 title '35.5 dB, 1 Hz corner', \
     'gain_0p1hz_word0.txt' using 1:2 skip 1 with lines lw 1.5 dt 2 lc 7 title '35.5 dB, 0.1 Hz corner'
}

draw noise_density {
set title 'Input-referred noise at 35.5 dB, 0.1 Hz corner, tt, extracted leaves'
set logscale xy
set format x '10^{%L}'
set xrange [0.1:1e4]
set xlabel 'Frequency (Hz)'
set ylabel 'Noise density (nV/sqrt(Hz))'
set key top right
plot 'noise_density.txt' using 1:4 skip 1 with lines lw 2 lc 7 title 'total', \
     'noise_density.txt' using 1:2 skip 1 with lines lw 1.5 lc 1 title 'transistors (.noise)', \
     'noise_density.txt' using 1:3 skip 1 with lines lw 1.5 dt 2 lc 3 title 'pseudo-resistors, 4kTR'
}

draw dc_step [string map [list @up_low [expr {$prior_up - 0.06}] @up_high [expr {$prior_up + 0.06}] \
                              @down_low [expr {$prior_down - 0.06}] @down_high [expr {$prior_down + 0.06}]] {
set title 'Output after a 300 mV electrode step at 5 ms, 35.5 dB, tt, extracted leaves'
set xrange [0:150]
set offsets 0, 0, 0.02, 0.02
set xlabel 'Time (ms)'
set ylabel 'out (V)'
set key top right
set style fill transparent solid 0.25 noborder
plot '+' using 1:(@up_low):(@up_high) with filledcurves lc rgb '#7f7f7f' title 'prior level ±60 mV', \
     '+' using 1:(@down_low):(@down_high) with filledcurves lc rgb '#7f7f7f' notitle, \
     'step_up.txt' using ($1*1e3):2 skip 1 with lines lw 1.5 lc 1 title '+300 mV step', \
     'step_down.txt' using ($1*1e3):2 skip 1 with lines lw 1.5 dt (8,4) lc 3 title '-300 mV step'
}]

draw trim_offset {
set title 'Input offset against trim code, tt, model and transistors'
set xrange [-1:64]
set xtics 0,8,64
set xlabel 'Trim code'
set ylabel 'Input offset (µV)'
set key top left
plot 'offsets.dat' using 1:2 with points pt 6 ps 1 lc 1 title 'transistors', \
     'offsets.dat' using 1:3 with lines lw 1.5 lc 7 title 'model in Icarus'
}
