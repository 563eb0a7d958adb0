# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/blocks/vref_lpf.tcl
# run from an empty folder, where the generated device cells are written; the GDS goes to build/layout/blocks

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout draw.tcl]

set cell vref_lpf
draw::open_cell $root $cell

# pseudo-resistor in its own well on VH, under the mos capacitor's two halves; the capacitor's
# fingers are shortened to 16 a row, so that a row is as wide as the pseudo-resistor
set capacitor [draw::pieces XMN6 2 16]
set bands [list \
    [list [draw::group [draw::units XMP7] {}]] \
    [list [draw::group [lrange $capacitor 0 0] [lrange $capacitor 1 1]]] \
]

set ports $draw::ports
set always {VSS}
set spined [draw::stack_spined $bands 0.5 $always]
set top_ports [lmap net $ports {expr {$net in $spined ? $net : [continue]}}]
set left_ports [lmap net $ports {expr {$net in $spined ? [continue] : $net}}]
lassign [draw::stack $bands 0.5 0.5 $always $left_ports {} {VREF VH}] tracks spined extent
lassign $extent x1 y1 x2 y2

# VREF between the two ground spines
set spans [draw::spine_spans $tracks $spined]
foreach net $top_ports {
    set spans [draw::reach $spans $net $y2]
}
set fixed [lmap net {VSS VREF VSS VH} {expr {$net in $spined ? $net : [continue]}}]
lassign [draw::spine_slots $spans $fixed [expr {$x2 + 0.4}]] slots right

draw::draw_spines $tracks $slots $spans {} 0 $left_ports
draw::edge_ports $ports $top_ports $slots $tracks $y2

draw::write_cell [file join $root build layout blocks vref_lpf.gds]
