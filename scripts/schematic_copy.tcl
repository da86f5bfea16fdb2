#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# schematic_copy.tcl   writes a leaf schematic under renamed subcircuits
# ------------------------------------------------------------------------
# Usage: tclsh scripts/schematic_copy.tcl input.spice output.spice
#
# Every subcircuit that the file defines gets the suffix _schematic, in its
# definition and in every instance line, so a bench can hold the schematic
# beside the extracted leaf of the same name.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/schematic_copy.tcl input.spice output.spice"
    exit 1
}
lassign $argv input output

set file [open $input]
set lines [split [read $file] \n]
close $file

# defined names
set names {}
foreach line $lines {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
        lappend names [string tolower $name]
    }
}
if {![llength $names]} {
    puts stderr "schematic_copy: $input defines no subcircuit"
    exit 1
}

# A subcircuit name stands after .subckt or .ends, or as the last word
# without an equals sign on an instance line, before any comment.
proc rename {word} {
    global names
    if {[string tolower $word] in $names} {
        return ${word}_schematic
    }
    return $word
}

set result {}
foreach line $lines {
    if {[regexp -nocase {^(\s*\.(?:subckt|ends)\s+)(\S+)(.*)$} $line -> head name tail]} {
        set line "$head[rename $name]$tail"
    } elseif {[regexp -nocase {^\s*x} $line]} {
        set comment [string first \$ $line]
        if {$comment < 0} {set comment [string length $line]}
        set body [string range $line 0 [expr {$comment - 1}]]
        set words [regexp -all -inline -indices {[^\s=]+(?:=\S*)?} $body]
        for {set index [expr {[llength $words] - 1}]} {$index > 0} {incr index -1} {
            lassign [lindex $words $index] first last
            set word [string range $body $first $last]
            if {[string first = $word] < 0} {
                set line [string replace $line $first $last [rename $word]]
                break
            }
        }
    }
    lappend result $line
}

set file [open $output w]
puts -nonewline $file "* written by scripts/schematic_copy.tcl from $input\n"
puts -nonewline $file [join $result \n]
close $file
