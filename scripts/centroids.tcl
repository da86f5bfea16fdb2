#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# centroids.tcl   centroid offsets of the matched groups in a leaf
# ------------------------------------------------------------------------
# Usage: SIGNOFF_DIR=run_folder tclsh scripts/centroids.tcl leaf layout.gds
#
# Magic flattens and extracts the drawn leaf, and every device's gate or
# resistor body is found at the point that the extraction gives for it.
# The groups are told apart by their nets alone, so a device drawn into
# the wrong place or wired to the wrong group moves the figures. Offsets
# are in um and printed as "name = value" lines.

source [file join [file dirname [file normalize [info script]]] centroid_groups.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: SIGNOFF_DIR=run_folder tclsh scripts/centroids.tcl leaf layout.gds"
    exit 2
}
lassign $argv leaf layout
foreach name {SIGNOFF_DIR SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "centroids: $name is not set"
        exit 2
    }
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "centroids: PDK_ROOT is not set"
    exit 2
}
if {![file readable $layout]} {
    puts stderr "centroids: no layout $layout"
    exit 1
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set output [file join [file normalize $env(SIGNOFF_DIR)] centroids]

# ------------------------------------------------------------------------
# device table from Magic
# ------------------------------------------------------------------------
# One line a device: model, its body rectangle in um, the quoted node
# names of its extraction line (substrate, gate or body, then terminals)
# and its l and w in the extraction's units.
set dump {
    gds read LAYOUT
    load CELL
    select top cell
    flatten CELL_flat
    load CELL_flat
    select top cell
    extract no all
    extract do local
    extract all
    snap internal
    set source [open CELL_flat.ext]
    set table [open devices.txt w]
    while {[gets $source line] >= 0} {
        if {![regexp {^device \S+ (\S+) (-?\d+) (-?\d+) } $line -> model x y]} continue
        if {[string match *cap_mim* $model]} continue
        box values $x $y [expr {$x + 1}] [expr {$y + 1}]
        select clear
        select chunk nmos,pmos,nmoslvt,pmoslvt,xhrpoly
        set corners [lmap value [select bbox] {magic::i2u $value}]
        set point [list [magic::i2u $x] [magic::i2u $y]]
        set nodes [lmap name [regexp -all -inline {"[^"]*"} $line] {string trim $name \"}]
        set l [expr {[regexp { l=(\d+)} $line -> value] ? [magic::i2u $value] : 0}]
        set w [expr {[regexp { w=(\d+)} $line -> value] ? [magic::i2u $value] : 0}]
        puts $table [list $model $point $corners $nodes $l $w]
    }
    close $table
    close $source
    puts "device table written"
    quit -noprompt
}
file delete -force $output
file mkdir $output
set handle [open [file join $output dump.tcl] w]
puts $handle [string map [list LAYOUT [file normalize $layout] CELL $leaf] $dump]
close $handle
set here [pwd]
cd $output
set status [catch {exec magic -dnull -noconsole -rcfile $magicrc dump.tcl < /dev/null > dump.log 2>@1} message]
cd $here
set log [file join $output dump.log]
set table [file join $output devices.txt]
if {$status || ![file readable $table]} {
    puts stderr "centroids: magic wrote no device table; see $log"
    exit 1
}

if {[catch {
    set records [read_table $table]
    check_counts $records $env(SIGNOFF_NETLIST)
    set devices [matched_devices $records]
} problem]} {
    puts stderr "centroids: $problem; see $log"
    exit 1
}

# ------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------
set groups [string map {biavel_ ""} $leaf]_figures
if {[info procs $groups] eq ""} {
    puts stderr "centroids: no matched groups are listed for $leaf"
    exit 1
}
if {[catch {
    set figures [$groups $devices]
    set worst [worst_offset $figures]
} problem]} {
    puts stderr "centroids: $problem"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
puts [format "worst_offset_um = %.4f" $worst]
