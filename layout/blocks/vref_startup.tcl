# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/blocks/vref_startup.tcl
# run from an empty folder, where the generated device cells are written; the GDS goes to build/layout/blocks

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout draw.tcl]

set cell vref_startup
draw::open_cell $root $cell

# timer current, nmos series
set timer_n [draw::group [draw::units_of {XMT2 XMT3}] [draw::units_of {XMT4 XMT5}]]

# kick sense, kick drivers, reset, latch and switch driver at the top, under the timing array's bar
# and next to the ports of the quiet nets; the switch and its driver sit in wells of their own, on
# VH and VR, with the nmos between them
set sense [draw::group [draw::units_of {XMK8 XMRS XML2 XMI1 XMT1 XMT6}] \
    [draw::units_of {XMK5 XMK6 XMK7 XMR1 XMR3 XMD2}]]
set driver [draw::group [draw::units XMD1] {}]
set switch [draw::group {} [draw::units XMS]]

# every device on the timer node faces the channel under the sense group, so the node stays short
set logic_p [draw::group [draw::units_of {XMT14 XMT7 XMI2 XMR4 XMR2}] [draw::units_of {XMT15 XML1 XML3}]]
set chain_p [draw::group [draw::units_of {XMT13 XMT12}] [draw::units_of {XMT11 XMT10}]]
set chain_k [draw::group [draw::units_of {XMT9 XMT8}] [draw::units_of {XMK1 XMK2}]]
set kick_p [draw::group [draw::units_of {XMK3 XMK4}] {}]

set bands [list \
    [list $timer_n] \
    [list $chain_k] \
    [list $kick_p] \
    [list $chain_p] \
    [list $logic_p] \
    [list $driver $sense $switch] \
]

# capacitors: the timing squares as one 2 x 2 array and the kick capacitor beside it
set timing [lmap record $draw::capacitors {expr {[string match XC1* [dict get $record name]] ? $record : [continue]}}]
set kick [lsearch -inline -index 1 $draw::capacitors XCK]
foreach record $timing {
    if {[dict remove $record name] ne [dict remove [lindex $timing 0] name]} { error "the timing capacitors differ" }
}
if {[llength $timing] != 4} { error "[llength $timing] timing capacitors for a 2 x 2 array" }
lassign [dict get [lindex $timing 0] nets] timer_net ground_net
lassign [dict get $kick nets] kick_net supply_net

set quiet {VR VH VREF node2 timer}
set ports $draw::ports
# quiet nets leave at the top, on spines beside ground, rather than on long tracks to the left edge
set always [concat VDD VSS $timer_net $kick_net $quiet]
set spined [draw::stack_spined $bands 0.5 $always]
set top_ports [lmap net $ports {expr {$net in $spined ? $net : [continue]}}]
set left_ports [lmap net $ports {expr {$net in $spined ? [continue] : $net}}]
lassign [draw::stack $bands 0.5 0.5 $always $left_ports {} $quiet] tracks spined extent
lassign $extent x1 y1 x2 y2

# spines: every quiet net next to a ground spine or another quiet net, the supply last
set spans [draw::spine_spans $tracks $spined]
foreach net $top_ports {
    set spans [draw::reach $spans $net $y2]
}
set fixed {}
foreach net {VREF VSS VH VR VSS node2 timer} {
    if {$net eq "VSS" || $net in $spined} { lappend fixed $net }
}
lassign [draw::spine_slots $spans $fixed [expr {$x2 + 0.4}] {VDD}] slots right

# timing array at the top left, kick capacitor under its right end, clear of the spines' via2 pads
set size [list [dict get [lindex $timing 0] w] [dict get [lindex $timing 0] l] 2 2]
lassign [draw::mim_size {*}$size] width height
set array [draw::mim_array XC1 {*}$size 0.8 [expr {$y2 - $height - 0.3}]]
set top_y [draw::mim_top_to $array [lindex [draw::spine_places $slots $timer_net] 0]]
set bottom_y [draw::mim_bottom_to $array [lindex [draw::spine_places $slots $ground_net] end]]
set spans [draw::reach $spans $timer_net $top_y]
set spans [draw::reach $spans $ground_net $bottom_y]

set kick_size [list [dict get $kick w] [dict get $kick l] 1 1]
lassign [draw::mim_size {*}$kick_size] kick_width kick_height
lassign [dict get $array sheet] sheet_x1 sheet_y1 sheet_x2 sheet_y2
set kick_array [draw::mim_array XCK {*}$kick_size [expr {$sheet_x2 - $kick_width}] [expr {$sheet_y1 - $kick_height - 2.5}]]
set top_y [draw::mim_top_to $kick_array [lindex [draw::spine_places $slots $kick_net] 0]]
set bottom_y [draw::mim_bottom_to $kick_array [lindex [draw::spine_places $slots $supply_net] 0]]
set spans [draw::reach $spans $kick_net $top_y]
set spans [draw::reach $spans $supply_net $bottom_y]

draw::draw_spines $tracks $slots $spans {} 0 $left_ports
draw::edge_ports $ports $top_ports $slots $tracks $y2

draw::write_cell [file join $root build layout blocks vref_startup.gds]
