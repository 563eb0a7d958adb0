#!/usr/bin/env tclsh
# usage: tclsh scripts/coupling.tcl build/extracted/bight_vref_core.spice
# sums the extracted capacitance from VDD to the quiet nets of the core

# the direct path to VREF must stay under Cb/256, with Cb the 2 pF of MN6
set budget_ff(VREF) [expr {2000.0 / 256}]
set quiet {VREF VH VR node2}

proc fail {message} {
    puts stderr "coupling: $message"
    exit 1
}

source [file join [file dirname [info script]] farads.tcl]

if {[llength $argv] != 1} { fail "give the extracted netlist" }
set path [lindex $argv 0]
if {![file isfile $path]} { fail "$path does not exist" }
set file [open $path]
set lines [split [read $file] \n]
close $file

set nets {}
foreach net $quiet { dict set total $net 0.0 }
set capacitors 0
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[string match {\**} $line]} { continue }
    foreach field [lrange $fields 1 end] { dict set nets [string tolower $field] 1 }
    if {![regexp -nocase {^c} $line]} { continue }
    if {[llength $fields] < 4} { fail "short capacitor line: $line" }
    lassign $fields name first second value
    set value [farads $value]
    incr capacitors
    set pair [lsort [list [string tolower $first] [string tolower $second]]]
    foreach net $quiet {
        if {$pair eq [lsort [list vdd [string tolower $net]]]} {
            dict set total $net [expr {[dict get $total $net] + $value}]
        }
    }
}
if {$capacitors == 0} { fail "$path holds no capacitor" }
foreach net [concat VDD $quiet] {
    if {![dict exists $nets [string tolower $net]]} { fail "$path has no net $net" }
}

set over 0
foreach net $quiet {
    set femtofarads [expr {[dict get $total $net] * 1e15}]
    if {[info exists budget_ff($net)]} {
        set verdict [expr {$femtofarads <= $budget_ff($net) ? "within" : "over"}]
        puts [format "vdd_to_%s_ff = %.3f (%s the budget of %.2f fF)" [string tolower $net] $femtofarads $verdict $budget_ff($net)]
        if {$verdict eq "over"} { set over 1 }
    } else {
        puts [format "vdd_to_%s_ff = %.3f" [string tolower $net] $femtofarads]
    }
}
exit $over
