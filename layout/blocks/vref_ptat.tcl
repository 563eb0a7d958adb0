# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/blocks/vref_ptat.tcl
# run from an empty folder, where the generated device cells are written; the GDS goes to build/layout/blocks

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout draw.tcl]

draw::open_cell $root vref_ptat

proc units_of {names {count {}}} {
    set result {}
    foreach name $names {
        lappend result {*}[draw::units $name $count]
    }
    return $result
}

# composite pair
# one unit of W = 7 a well, MQ1 two units and MQ2 five; each range set is a row mirrored about its
# centre as 2 1 2 2 2 1 2 with MQ1 as 1, so MQ1 and MQ2 of every set share a centroid
proc composite_row {suffix} {
    set q1 [draw::units XMQ1$suffix]
    set q2 [draw::units XMQ2$suffix]
    set order [list [lindex $q2 0] [lindex $q1 0] [lindex $q2 1] [lindex $q2 2] [lindex $q2 3] [lindex $q1 1] [lindex $q2 4]]
    set groups {}
    set last [expr {[llength $order] - 1}]
    set index 0
    foreach unit $order {
        set row [list $unit]
        if {$index == 0} { set row [concat [list [draw::dummy $unit]] $row] }
        if {$index == $last} { lappend row [draw::dummy $unit] }
        lappend groups [draw::group $row {} 1]
        incr index
    }
    return $groups
}

# current sink, six series segments, and the range decode
set sink_down [draw::with_dummies [units_of {XMNQS1 XMNQS2 XMNQS3} 3]]
set sink_up [concat [draw::with_dummies [units_of {XMNQS4 XMNQS5 XMNQS6} 3]] [units_of {XMI1 XMS1}]]
set switches [units_of {XMI2 XMS2 XMS3}]

set bands [list \
    [list [draw::group $sink_down $sink_up] [draw::group $switches {}]] \
    [composite_row B] \
    [composite_row {}] \
    [composite_row A] \
    [composite_row C] \
]

set always {VDD VSS}
lassign [draw::split_ports $bands 0.5 $always] top_ports left_ports
lassign [draw::stack $bands 0.5 0.5 $always $left_ports] tracks spined extent
lassign $extent x1 y1 x2 y2

# spines, the supply last
set spans [draw::spine_spans $tracks $spined]
foreach net $top_ports {
    set spans [draw::reach $spans $net $y2]
}
set widths {VDD 0.5 VSS 0.5}
lassign [draw::spine_slots $spans {VSS} [expr {$x2 + 0.6}] {VDD} $widths] slots right

draw::draw_spines $tracks $slots $spans $widths 0 $left_ports
draw::label_ports $top_ports $left_ports $slots $tracks $y2

draw::write_cell [file join $root build layout blocks vref_ptat.gds]
