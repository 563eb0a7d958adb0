#!/usr/bin/env tclsh
# usage: tclsh scripts/halver_share.tcl, run by signoff after each dc run with SIGNOFF_DIR set

# the extraction renumbers the devices but keeps the core's net names, so the halver and MP6
# are found by their nets in the run's own netlist, and their currents in the operating point
# that the dc deck writes at code 11111
set core bight_vref_core
set mp6_copies 3

proc fail {message} {
    puts stderr "halver_share: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} { fail "$path does not exist" }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# joins continuation lines and drops comments
proc cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+" && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    set bare {}
    foreach card $cards { lappend bare [regsub {\s[;$]\s.*$} $card {}] }
    return $bare
}

# subcircuits as ports and instances, and the instances at the top
proc read_netlists {texts} {
    global subcircuits top
    set subcircuits {}
    set top {}
    foreach text $texts {
        set current ""
        foreach card [cards $text] {
            set fields [regexp -all -inline {\S+} $card]
            set keyword [string tolower [lindex $fields 0]]
            if {$keyword eq ".subckt"} {
                set ports {}
                foreach field [lrange $fields 2 end] {
                    if {[string first = $field] < 0} { lappend ports [string tolower $field] }
                }
                set current [string tolower [lindex $fields 1]]
                dict set subcircuits $current [list $ports {}]
            } elseif {$keyword eq ".ends"} {
                set current ""
            } elseif {$keyword eq ".control"} {
                break
            } elseif {[string match x* $keyword]} {
                if {$current eq ""} {
                    lappend top $card
                } else {
                    lassign [dict get $subcircuits $current] ports body
                    dict set subcircuits $current [list $ports [concat $body [list $card]]]
                }
            }
        }
    }
}

# every instance of a subcircuit that the netlists do not define, with its full name and nets
proc expand {instances prefix nets} {
    global subcircuits devices cores core
    set parameter {\s+[\w.]+\s*=\s*(?:'[^']*'|"[^"]*"|\{[^\}]*\}|\S+)}
    foreach card $instances {
        set fields [regexp -all -inline {\S+} [regsub -all $parameter " $card" {}]]
        set name [string tolower [lindex $fields 0]]
        set cell [string tolower [lindex $fields end]]
        set path $prefix$name
        set mapped {}
        foreach node [lrange $fields 1 end-1] {
            set node [string tolower $node]
            if {[dict exists $nets $node]} {
                lappend mapped [dict get $nets $node]
            } elseif {$prefix eq ""} {
                lappend mapped $node
            } else {
                lappend mapped $prefix$node
            }
        }
        if {![dict exists $subcircuits $cell]} {
            lappend devices [list $path $cell $mapped]
            continue
        }
        lassign [dict get $subcircuits $cell] ports body
        if {[llength $ports] != [llength $mapped]} {
            fail "$path gives [llength $mapped] nets to $cell, which has [llength $ports] ports"
        }
        if {$cell eq $core} { lappend cores $path }
        set inner {}
        foreach port $ports net $mapped { dict set inner $port $net }
        dict set inner 0 0
        expand $body $path. $inner
    }
}

proc flat {net} {
    return [string map {. _} $net]
}

# the halver's top device, and MP6 with its fast-range copies
proc find_devices {core_path} {
    global devices mp6_copies
    set base [flat $core_path]_
    foreach {variable net} {vr vr nu1 xhalver_nu1 mid xrefgen_mid gfast xrefgen_gfast} {
        set $variable $base$net
    }
    set halver {}
    set mp6 {}
    set copies {}
    foreach device $devices {
        lassign $device path cell nodes
        if {[llength $nodes] != 4 || ![string match sky130_fd_pr__pfet* $cell]} { continue }
        lassign [lmap node $nodes { flat $node }] drain gate source
        if {$drain eq $source || $vr ni [list $drain $source]} { continue }
        set other [expr {$drain eq $vr ? $source : $drain}]
        if {$other eq $nu1} {
            lappend halver $path
        } elseif {$other eq $mid} {
            lappend mp6 $path
        } elseif {$gate eq $gfast} {
            lappend copies $path
        }
    }
    if {[llength $halver] != 1} { fail "[llength $halver] devices from VR to the halver's nu1, not one" }
    if {[llength $mp6] != 1} { fail "[llength $mp6] devices from VR to refgen's mid, not one" }
    if {[llength $copies] != $mp6_copies} {
        fail "[llength $copies] fast-range copies of MP6 gated by refgen's gfast, not $mp6_copies"
    }
    return [list [lindex $halver 0] [concat $mp6 $copies]]
}

# drain currents of an ngspice ascii raw file of one point, by device name
proc read_currents {path} {
    if {![file isfile $path]} { fail "$path does not exist; the deck writes it at code 11111" }
    set lines [lmap line [split [read_text $path] \n] { string trimright $line }]
    set count ""
    foreach line $lines {
        if {[string match "No. Variables:*" $line]} {
            set count [string trim [lindex [split $line :] 1]]
            break
        }
    }
    set start [lsearch -exact $lines Variables:]
    set values_start [lsearch -exact $lines Values:]
    if {![string is integer -strict $count] || $start < 0 || $values_start < 0} { fail "$path is no ASCII raw file" }

    set names {}
    foreach line [lrange $lines $start+1 $start+$count] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2} { fail "$path is no ASCII raw file" }
        lappend names [string tolower [lindex $fields 1]]
    }
    set numbers [lrange [regexp -all -inline {\S+} [join [lrange $lines $values_start+1 end] " "]] 1 end]
    if {[llength $numbers] < $count} { fail "$path holds [llength $numbers] values for $count vectors" }

    set currents {}
    foreach name $names number $numbers {
        if {$name eq ""} { break }
        if {![regexp {^i\(@m\.(.+)\.m[^.]+\[id\]\)$} $name -> device]} { continue }
        set value [lindex [split $number ,] 0]
        if {![string is double -strict $value]} { fail "$path gives '$number' for $name" }
        dict set currents $device [expr {abs($value)}]
    }
    return $currents
}

if {![info exists env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
set folder $env(SIGNOFF_DIR)
set netlist [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : [file join $folder cells.spice]}]
set run [file join $folder run.sp]
foreach path [list $run $netlist] {
    if {![file isfile $path]} { fail "$path does not exist" }
}

read_netlists [list [read_text $netlist] [read_text $run]]
set devices {}
set cores {}
expand $top "" {0 0}
if {[llength $cores] != 1} { fail "[llength $cores] instances of $core in the run, not one" }
lassign [find_devices [lindex $cores 0]] halver mp6

set currents [read_currents [file join $folder code31_op.raw]]
foreach device [concat [list $halver] $mp6] {
    if {![dict exists $currents $device]} { fail "no drain current of $device in the operating point" }
}
set halver_current [dict get $currents $halver]
set mp6_current 0.0
foreach device $mp6 { set mp6_current [expr {$mp6_current + [dict get $currents $device]}] }
if {$mp6_current <= 0} { fail "MP6 carries no current" }

puts [format "halver_na = %.5g" [expr {$halver_current * 1e9}]]
puts [format "mp6_na = %.5g" [expr {$mp6_current * 1e9}]]
puts [format "halver_pct = %.5g" [expr {$halver_current / $mp6_current * 100}]]
