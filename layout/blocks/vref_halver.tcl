# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/blocks/vref_halver.tcl
# run from an empty folder, where the generated device cells are written; the GDS goes to build/layout/blocks

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout draw.tcl]

draw::open_cell $root vref_halver

# VH's rejection needs little coupling from VR, so VR's tracks keep a VSS track between them and VH's
set draw::guard_quiet 1
set draw::noisy {VH}

# a gate contact along the whole 20 um gate puts VH's poly and local interconnect over VR's well,
# so the contacts cover a tenth of the gate
proc short_contacts {units} {
    return [lmap unit $units {dict set unit polycov 10}]
}

# two stacks of 20 series units
# the upper stack sits on VR and the lower on VH, so each column is one stack in a well of its own;
# the bands alternate U L L U and L U U L, four consecutive segments of each stack a band, and the
# end dummies are short, because 20 um ones would widen the cell by two fifths
proc stack_band {index} {
    set first [expr {4 * $index + 1}]
    set pattern [expr {$index % 2 ? {L U U L} : {U L L U}}]
    set columns {}
    set seen {U 0 L 0}
    foreach stack $pattern {
        set place [dict get $seen $stack]
        dict incr seen $stack
        lappend columns [list $stack [expr {$first + $place}] [expr {$first + 3 - $place}]]
    }
    # a longer first dummy in every other band keeps the stripes of two bands apart, which would
    # otherwise face each other across the channel on different nets
    set lead [expr {$index % 2 ? 5 : 1}]
    set groups {}
    set last [expr {[llength $pattern] - 1}]
    set position 0
    foreach column $columns {
        lassign $column stack lower upper
        set down [short_contacts [draw::units XM$stack$lower]]
        set up [short_contacts [draw::units XM$stack$upper]]
        if {$position == 0} {
            set down [concat [list [draw::dummy [lindex $down 0] $lead]] $down]
            set up [concat [list [draw::dummy [lindex $up 0] $lead]] $up]
        }
        if {$position == $last} {
            lappend down [draw::dummy [lindex $down end] 1]
            lappend up [draw::dummy [lindex $up end] 1]
        }
        lappend groups [draw::group $down $up]
        incr position
    }
    return $groups
}

set bands {}
for {set index 0} {$index < 5} {incr index} {
    lappend bands [stack_band $index]
}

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

draw::write_cell [file join $root build layout blocks vref_halver.gds]
