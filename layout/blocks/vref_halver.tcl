# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/blocks/vref_halver.tcl
# run from an empty folder, where the generated device cells are written; the GDS goes to build/layout/blocks

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout draw.tcl]

draw::read_subckt [file join $root build netlist vref_halver.spice] vref_halver

load vref_halver -force
tech unlock *
drc off

# a gate contact along the whole 20 um gate puts VH's poly and local interconnect over VR's well,
# so the contacts cover a tenth of the gate
proc short_contacts {units} {
    return [lmap unit $units {dict set unit polycov 10}]
}

# two stacks of 20 series units
# the upper stack sits on VR and the lower on VH, so each column is one stack in a well of its own,
# alternating U L U L across the band; a row holds five consecutive segments of each stack, so
# a stack only leaves its channel twice; the end dummies are short, because two more 20 um units
# would add a sixth to the cell's width
proc stack_columns {first second} {
    set columns {}
    for {set step 0} {$step < 5} {incr step} {
        foreach stack {U L} {
            set down [short_contacts [draw::units XM$stack[expr {$first + $step}]]]
            set up [short_contacts [draw::units XM$stack[expr {$second + $step}]]]
            lappend columns [list $down $up]
        }
    }
    set groups {}
    set last [expr {[llength $columns] - 1}]
    set index 0
    foreach column $columns {
        lassign $column down up
        if {$index == 0} {
            set down [concat [list [draw::dummy [lindex $down 0] 1]] $down]
            set up [concat [list [draw::dummy [lindex $up 0] 1]] $up]
        }
        if {$index == $last} {
            lappend down [draw::dummy [lindex $down end] 1]
            lappend up [draw::dummy [lindex $up end] 1]
        }
        lappend groups [draw::group $down $up]
        incr index
    }
    return $groups
}

set bands [list [stack_columns 1 6] [stack_columns 11 16]]

set always {VR VH VSS}
set quiet {VR VH}
lassign [draw::split_ports $bands 0.5 $always] top_ports left_ports
lassign [draw::stack $bands 0.5 0.5 $always $left_ports $quiet] tracks spined extent
lassign $extent x1 y1 x2 y2

# spines: VSS between VR and VH
set spans [draw::spine_spans $tracks $spined]
foreach net $top_ports {
    set spans [draw::reach $spans $net $y2]
}
set widths {VSS 0.5}
lassign [draw::spine_slots $spans {VR VSS VH} [expr {$x2 + 0.6}] {} $widths] slots right

draw::draw_spines $tracks $slots $spans $widths 0 $left_ports
draw::label_ports $top_ports $left_ports $slots $tracks $y2

select top cell
puts "extent [lmap value [box values] {expr {$value * 0.005}}]"
writeall force
gds write [file join $root build layout blocks vref_halver.gds]
quit -noprompt
