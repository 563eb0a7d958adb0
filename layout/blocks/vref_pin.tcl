# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/blocks/vref_pin.tcl
# run from an empty folder, where the generated device cells are written; the GDS goes to build/layout/blocks

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout draw.tcl]

set cell vref_pin
draw::open_cell $root $cell

# schmitt trigger and level buffer face the bottom channel, delay and xor the top one
set n_down [draw::units_of {XMN1 XMN2 XMN3 XMN4 XMN13 XMN6}]
set n_up [draw::units_of {XMN5 XMN7 XMN8 XMN9 XMN10 XMN11 XMN12}]
set p_down [draw::units_of {XMP1 XMP2 XMP3 XMP4}]
set p_up [draw::units_of {XMP5 XMP7 XMP9 XMP10 XMP11 XMP12}]
set bands [list [list [draw::group $n_down $n_up] [draw::group $p_down $p_up]]]

# delay capacitors over the devices, each joined on a spine of its own
set capacitors $draw::capacitors
set top_nets [lmap record $capacitors {lindex [dict get $record nets] 0}]
set bottom_net [lindex [dict get [lindex $capacitors 0] nets] 1]

set ports $draw::ports
set always [concat VDD VSS $top_nets]
set spined [draw::stack_spined $bands 0.5 $always]
set top_ports [lmap net $ports {expr {$net in $spined ? $net : [continue]}}]
set left_ports [lmap net $ports {expr {$net in $spined ? [continue] : $net}}]
lassign [draw::stack $bands 0.5 0.5 $always $left_ports] tracks spined extent
lassign $extent x1 y1 x2 y2

set spans [draw::spine_spans $tracks $spined]
foreach net $top_ports {
    set spans [draw::reach $spans $net $y2]
}
lassign [draw::spine_slots $spans [concat $bottom_net $top_nets] [expr {$x2 + 0.4}] {VDD}] slots right

# the right capacitor sits 1 um lower, so that the left one's bar passes over it to the spines
set sheets {}
set bottoms {}
set x [expr {$x2 - 0.5}]
set y [expr {$y2 - 0.3}]
foreach record [lreverse $capacitors] {
    set size [list [dict get $record w] [dict get $record l] 1 1]
    lassign [draw::mim_size {*}$size] width height
    set x [expr {$x - $width}]
    set array [draw::mim_array [dict get $record name] {*}$size $x [expr {$y - $height - 1.0}]]
    lappend sheets [dict get $array sheet]
    set y [expr {$y + 1.0}]
    lassign [dict get $record nets] top_net
    set top_y [draw::mim_top_to $array [lindex [draw::spine_places $slots $top_net] 0]]
    set bottom_y [draw::mim_bottom_to $array [lindex [draw::spine_places $slots $bottom_net] 0]]
    lappend bottoms $bottom_y
    set spans [draw::reach $spans $top_net $top_y]
    set spans [draw::reach $spans $bottom_net $bottom_y]
}

# both bottom plates are on VSS, and the step between the sheets is filled
lassign [lindex $sheets 0] right_x1 right_y1 right_x2
lassign [lindex $sheets 1] left_x1 left_y1
set ground_x [lindex [draw::spine_places $slots $bottom_net] 0]
draw::rect metal3 $left_x1 [expr {$left_y1 - 1.0}] $right_x1 $left_y1
draw::rect metal3 [expr {$right_x2 - 0.6}] [expr {[lindex $bottoms 0] - 0.3}] [expr {$ground_x + 0.3}] $right_y1

draw::draw_spines $tracks $slots $spans {} 0 $left_ports
draw::edge_ports $ports $top_ports $slots $tracks $y2

draw::write_cell [file join $root build layout blocks vref_pin.gds]
