#!/usr/bin/env tclsh
# usage: tclsh scripts/merge_fingers.tcl EXTRACTED MERGED [SCHEMATIC]
# Magic extracts every finger of a transistor as a device of its own, which makes the transient
# benches several times slower. Fingers in parallel (same model, width, length, gate, bulk and
# channel nets) become one instance of one finger with m and mult set to their count: the kit's
# corner shift of the threshold depends on the width given, so the width must stay that of one
# finger, and mult scales the mismatch of the one draw to that of the whole group.
# Every other line, the capacitors among them, is copied unchanged. Given the cell's flat schematic,
# a merged device takes the name of the one schematic device with its model, length, gate, bulk and
# channel nets, so that benches can probe it on either view.

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

proc value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> number unit]} {
        fail "'$text' is no number"
    }
    if {$unit eq ""} { return $number }
    return [expr {$number * [dict get $scale [string tolower $unit]]}]
}

if {[llength $argv] ni {2 3}} { fail "give the extracted netlist, the file to write and the schematic" }
lassign $argv source target schematic
if {![file isfile $source]} { fail "$source does not exist" }
set file [open $source]
set lines [split [read $file] \n]
close $file

set kept {}
set order {}
set devices 0
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {![regexp -nocase {^x} $line] || ![string match -nocase sky130_fd_pr__?fet* [lindex $fields 5]]} {
        lappend kept $line
        continue
    }
    lassign $fields name drain gate source bulk model
    set parameters {}
    foreach pair [lrange $fields 6 end] {
        if {![regexp {^([a-zA-Z]+)=(\S+)$} $pair -> key text]} { fail "$name: parameter '$pair' is not key=value" }
        dict set parameters [string tolower $key] [value $text]
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} { fail "$name has no $key" }
    }
    incr devices
    if {[dict exists $parameters nf] && [dict get $parameters nf] != 1} { fail "$name has nf=[dict get $parameters nf]" }
    if {[dict exists $parameters m] && [dict get $parameters m] != 1} { fail "$name has m=[dict get $parameters m]" }
    set group [list $model [dict get $parameters w] [dict get $parameters l] $gate $bulk [lsort [list $drain $source]]]
    if {![info exists merged($group)]} {
        lappend order $group
        set merged($group) [dict create drain $drain source $source count 0 ad 0 as 0 pd 0 ps 0]
    }
    dict incr merged($group) count
    foreach key {ad as pd ps} {
        if {[dict exists $parameters $key]} {
            dict set merged($group) $key [expr {[dict get $merged($group) $key] + [dict get $parameters $key]}]
        }
    }
}
if {$devices == 0} { fail "$source holds no transistor" }

# schematic devices by model, length, gate, bulk and channel nets
set named {}
if {$schematic ne ""} {
    if {![file isfile $schematic]} { fail "$schematic does not exist" }
    set file [open $schematic]
    set text [read $file]
    close $file
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        regsub -all {'[^']*'} $line {} line
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} $line] || ![string match -nocase sky130_fd_pr__?fet* [lindex $fields 5]]} { continue }
        lassign $fields name drain gate source bulk model
        set length ""
        foreach pair [lrange $fields 6 end] {
            if {[regexp -nocase {^l=(\S+)$} $pair -> text]} { set length [value $text] }
        }
        if {$length eq ""} { fail "$name in $schematic has no L" }
        dict lappend named [list [string tolower $model] [format %.6g $length] $gate $bulk [lsort [list $drain $source]]] $name
    }
    if {[dict size $named] == 0} { fail "$schematic holds no transistor" }
}

# a name is given where one merged device and one schematic device share the key
set keyed {}
foreach group [array names merged] {
    lassign $group model width length gate bulk channel
    dict lappend keyed [list [string tolower $model] [format %.6g $length] $gate $bulk $channel] $group
}
set names {}
set taken {}
dict for {key groups} $keyed {
    if {[llength $groups] == 1 && [dict exists $named $key] && [llength [dict get $named $key]] == 1} {
        dict set names [lindex $groups 0] [dict get $named $key]
        lappend taken [string tolower [dict get $named $key]]
    }
}

set out {}
set index 0
set number 0
foreach line $kept {
    if {[regexp -nocase {^\.ends} $line]} {
        foreach group $order {
            lassign $group model width length gate bulk
            set device $merged($group)
            set count [dict get $device count]
            if {[dict exists $names $group]} {
                set name [dict get $names $group]
            } else {
                while {"xm$number" in $taken} { incr number }
                set name XM$number
                incr number
            }
            set text [format "%s %s %s %s %s %s w=%.6g l=%.6g" $name [dict get $device drain] $gate \
                [dict get $device source] $bulk $model $width $length]
            foreach key {ad as pd ps} {
                append text [format " %s=%.6g" $key [expr {[dict get $device $key] / $count}]]
            }
            append text " mult=$count m=$count"
            lappend out $text
            incr index
        }
        set order {}
    }
    lappend out $line
}
if {$order ne {}} { fail "$source has no .ends after its transistors" }

set file [open $target w]
puts -nonewline $file [join $out \n]
close $file
puts "merge_fingers: $devices transistors into $index"
