# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/lef.tcl
# with CELL, GDS, NETLIST and LEF in the environment; the abstract keeps the pins on their own
# metal and turns every other shape into an obstruction

set cell $::env(CELL)

# directions from the subcircuit's pin list; a pin with none given is inout
set directions {}
set file [open $::env(NETLIST)]
set inside 0
set header 0
foreach line [split [read $file] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $words 0]] eq ".subckt"} {
        set inside [expr {[lindex $words 1] eq $cell}]
        set header $inside
        if {$inside} {
            foreach pin [lrange $words 2 end] { dict set directions $pin inout }
        }
        continue
    }
    if {$header && [lindex $words 0] eq "+"} {
        foreach pin [lrange $words 1 end] { dict set directions $pin inout }
        continue
    }
    set header 0
    if {$inside && [lindex $words 0] eq "*.PININFO"} {
        foreach entry [lrange $words 1 end] {
            lassign [split $entry :] pin kind
            dict set directions $pin [dict get {I input O output B inout} $kind]
        }
    }
    if {$inside && [string match -nocase .ends* [lindex $words 0]]} { break }
}
close $file
if {[dict size $directions] == 0} {
    puts "lef: no subcircuit $cell in $::env(NETLIST)"
    quit -noprompt
}

gds read $::env(GDS)
load $cell
select top cell
port makeall

set found {}
for {set index [port first]} {$index >= 0 && $index <= [port last]} {set index [port $index next]} {
    set pin [port $index name]
    if {![dict exists $directions $pin]} {
        puts "lef: label $pin is no pin of $cell"
        quit -noprompt
    }
    port $pin class [dict get $directions $pin]
    port $pin use [expr {$pin eq "VDD" ? "power" : $pin eq "VSS" ? "ground" : "signal"}]
    lappend found $pin
    if {$index == [port last]} { break }
}
foreach pin [dict keys $directions] {
    if {$pin ni $found} {
        puts "lef: pin $pin of $cell has no label"
        quit -noprompt
    }
}

lef write $::env(LEF) -hide
puts "pins [llength $found]"
quit -noprompt
