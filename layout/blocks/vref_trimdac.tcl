# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/blocks/vref_trimdac.tcl
# run from an empty folder, where the generated device cells are written; the GDS goes to build/layout/blocks

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout draw.tcl]

set cell vref_trimdac
draw::open_cell $root $cell

# dac units
# 31 units and a dummy in 4 x 8, point-symmetric by bit; bit 0 and the dummy share the centre pair
set map {
    {4 3 4 2 4 3 4 1}
    {3 4 4 0 4 2 3 4}
    {4 3 2 4 d 4 4 3}
    {1 4 3 4 2 4 3 4}
}

# each run of units between dummies is one piece of shared diffusion, a finger a unit, on the
# gate of its own bit
set like [lindex [draw::units XML0] 0]
foreach bit {4 3 2 1 0} {
    set unit [lindex [draw::units XML$bit] 0]
    if {[dict get $unit w] != [dict get $like w] || [dict get $unit l] != [dict get $like l]} {
        error "XML$bit has units of another size"
    }
    set left($bit) [dict get [draw::device XML$bit] nf]
}
proc piece {gates} {
    global like index
    incr index
    return [dict create name XMLR$index model [dict get $like model] w [dict get $like w] \
        l [dict get $like l] nets [dict get $like nets] fingers [llength $gates] gates $gates]
}
set rows {}
set index 0
foreach places $map {
    set row {}
    set run {}
    foreach place $places {
        if {$place eq "d"} {
            lappend row [piece $run] [draw::dummy $like]
            set run {}
        } else {
            lappend run gate$place
            incr left($place) -1
        }
    }
    lappend row [piece $run]
    # short dummies keep the array narrow; the upper pair of rows has them 2.2 um longer, so that
    # no riser from below meets one from above in the middle channel
    set length [expr {[llength $rows] < 2 ? 1 : 3.2}]
    lappend rows [draw::with_dummies $row $length]
}
foreach bit {4 3 2 1 0} {
    if {$left($bit)} { error "bit $bit: $left($bit) units left over" }
}

# bit switches in one group of each kind, under the array and facing its first row
set n_switches {}
set p_switches {}
foreach bit {4 3 2 1 0} {
    lappend n_switches {*}[draw::units_of [list XMI${bit}N XMS${bit}N]]
    lappend p_switches {*}[draw::units_of [list XMI${bit}P XMS${bit}P XMS${bit}U]]
}

set bands [list \
    [list [draw::group {} $n_switches] [draw::group {} $p_switches]] \
    [list [draw::group [lindex $rows 0] [lindex $rows 1]]] \
    [list [draw::group [lindex $rows 2] [lindex $rows 3]]] \
]

set ports $draw::ports
set always {VDD VSS}
set spined [draw::stack_spined $bands 0.5 $always]
set top_ports [lmap net $ports {expr {$net in $spined ? $net : [continue]}}]
set left_ports [lmap net $ports {expr {$net in $spined ? [continue] : $net}}]
lassign [draw::stack $bands 0.5 0.5 $always $left_ports {} {VR}] tracks spined extent
lassign $extent x1 y1 x2 y2

# VR's spine between VSS and the bit gates, the supply last
set spans [draw::spine_spans $tracks $spined]
foreach net $top_ports {
    set spans [draw::reach $spans $net $y2]
}
lassign [draw::spine_slots $spans {VSS VR} [expr {$x2 + 0.4}] {VDD}] slots right

draw::draw_spines $tracks $slots $spans {} 0 $left_ports
draw::edge_ports $ports $top_ports $slots $tracks $y2

draw::write_cell [file join $root build layout blocks vref_trimdac.gds]
