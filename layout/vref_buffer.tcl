# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vref_buffer.tcl
# run from an empty folder, where the generated device cells are written; the GDS goes to build/layout

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]

draw::open_cell $root vref_buffer

# nb mirror
# XMQ2's 17 fingers around the four small copies, in four rows between short dummies
set fingers [draw::units XMQ2]
proc nb_row {units} {
    return [draw::with_dummies $units 1]
}
set nb1 [nb_row [lrange $fingers 0 5]]
set nb2 [nb_row [concat [lrange $fingers 6 7] [draw::units XMT1] [draw::units XB4] [lrange $fingers 8 9]]]
set nb3 [nb_row [concat [lrange $fingers 10 11] [draw::units XMQ] [draw::units XMT2] [lrange $fingers 12 13]]]
set nb4 [nb_row [lrange $fingers 14 16]]

# enable switches and logic
set switches {}
foreach name {XMG XMV XMV2 XMT3 XMO XB5} {
    lappend switches {*}[draw::units $name]
}
set logic {}
foreach name {XE1 XE3 XE4 XE7} {
    lappend logic {*}[draw::units $name]
}

# pmos in one n-well, the enable logic facing the nmos logic
set mirror [draw::with_dummies [concat [draw::units XM3] [draw::units XM4]] 1]
set pmos_down $mirror
foreach name {XM5 XE2 XE6 XE5 XE8} {
    lappend pmos_down {*}[draw::units $name]
}

# pbias copies whole, because the core's pbias unit is one finger of W = 7 um and narrower fingers
# mirror about 30 % more current through the narrow-width shift of the threshold; the header
# shares their row, which is as tall anyway
set pmos_up [concat [draw::units XB1] [draw::units XB2] [draw::units XB6] [draw::units XB3] [draw::units XB7] [draw::units XMH]]

# cascodes, follower and the vc capacitor
set cascodes [draw::with_dummies [draw::abba [draw::units XMC1 2] [draw::units XMC2 2]]]
set tall [concat [draw::units XCV 2] [draw::units XMF 4]]

# input pair, thick oxide
# XM1's gates face the ring, so VREF runs on a strap along the row's back instead of on risers
# between those of n1 and tail, which held about 1.2 fF to each
set pair [draw::abba [draw::gates_at_back [draw::units XM1 2]] [draw::units XM2 2]]
set pair [draw::with_dummies [draw::vias_at_end $pair]]

# bands from the bottom up; the input pair sits at the left edge over the cascodes, so VREF is short
set bands [list \
    [list [draw::group $nb1 $nb2]] \
    [list [draw::group $nb3 [concat $nb4 $cascodes]]] \
    [list [draw::group $pair {}] [draw::group $tall [concat $logic $switches]]] \
    [list [draw::group $pmos_down $pmos_up]] \
]

# capacitors, all alike, as one 2 x 2 array
set capacitors $draw::capacitors
set capacitor [lindex $capacitors 0]
foreach record $capacitors {
    if {[dict remove $record name] ne [dict remove $capacitor name]} { error "the capacitors differ" }
}
if {[llength $capacitors] != 4} { error "[llength $capacitors] capacitors for a 2 x 2 array" }
lassign [dict get $capacitor nets] top_net bottom_net

# the supply, ground and output leave at the top, VREF at the end of its strap and the others at
# the left edge of their channel
set ports $draw::ports
set top_ports {VDD VSS VREFBUF}
set left_ports [lmap net $ports {expr {$net in $top_ports ? [continue] : $net}}]
lassign [draw::stack $bands 0.5 0.5 [concat $top_ports $top_net] $left_ports] tracks spined extent
lassign $extent x1 y1 x2 y2
foreach net $left_ports {
    if {$net in $spined} { error "port $net reaches more than one channel" }
}
set vref_y [draw::back_gate_strap VREF 0]

# spines: the supply last
set spans [draw::spine_spans $tracks $spined]
foreach net $top_ports {
    set spans [draw::reach $spans $net $y2]
}
set widths {VDD 0.5 VSS 0.5 VREFBUF 0.5}
lassign [draw::spine_slots $spans [list VSS VREFBUF $top_net] [expr {$x2 + 0.6}] {VDD} $widths] slots right

# capacitors over the devices at the top right corner
set size [list [dict get $capacitor w] [dict get $capacitor l] 2 2]
lassign [draw::mim_size {*}$size] width height
set array [draw::mim_array XCG {*}$size [expr {$right - $width - 0.3}] [expr {$y2 - $height - 0.3}]]
set top_y [draw::mim_top_to $array [lindex [draw::spine_places $slots $top_net] 0]]
set bottom_y [draw::mim_bottom_to $array [lindex [draw::spine_places $slots $bottom_net] 0]]
set spans [draw::reach $spans $top_net $top_y]
set spans [draw::reach $spans $bottom_net $bottom_y]

draw::draw_spines $tracks $slots $spans $widths 0 $left_ports

# ports at the top and left edges, numbered in the netlist's order
set index 0
foreach net $ports {
    incr index
    if {$net in $top_ports} {
        draw::port_label $net $index [lindex [draw::spine_places $slots $net] 0] $y2
    } elseif {$net eq "VREF"} {
        draw::left_port $net $index 0 $vref_y
    } else {
        draw::left_port $net $index 0 [lindex [lsearch -inline -index 0 $tracks $net] 1]
    }
}

draw::write_cell [file join $root build layout vref_buffer.gds]
