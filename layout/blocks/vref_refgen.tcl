# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/blocks/vref_refgen.tcl
# run from an empty folder, where the generated device cells are written; the GDS goes to build/layout/blocks

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout draw.tcl]

draw::open_cell $root vref_refgen
set draw::guard_quiet 1

proc units_of {names} {
    set result {}
    foreach name $names {
        lappend result {*}[draw::units $name]
    }
    return $result
}

# reference source, nine units of three fingers' width, with a tap between its rows
set source [draw::units XMP5 9]
set source_down [concat [list [draw::dummy [lindex $source 0] 1]] [lrange $source 0 4]]
set source_up [concat [lrange $source 5 8] [list [draw::dummy [lindex $source end] 1]]]

# reference diode and its fast-range copies, upper halves in one row and lower halves in the other,
# interdigitated C A 6 B with the low-power stack at an inner place; the dummies are short, because
# full-length ones would add 25 um to the rows that set the cell's width
set diode_down [draw::with_dummies [units_of {XMP6C XMP6A XMP6 XMP6B}] 1]
set diode_up [concat [draw::with_dummies [units_of {XMP6CL XMP6AL XMP6L XMP6BL}] 1] [units_of {XMS2}]]
set switch [units_of {XMS1}]

set bands [list \
    [list [draw::tapped_group $source_down $source_up] [draw::group $switch {}]] \
    [list [draw::group $diode_down $diode_up]] \
]

# ripple shunt, four equal squares as one array
set capacitors $draw::capacitors
set capacitor [lindex $capacitors 0]
foreach record $capacitors {
    if {[dict remove $record name] ne [dict remove $capacitor name]} { error "the capacitors differ" }
}
if {[llength $capacitors] != 4} { error "[llength $capacitors] capacitors for a 2 x 2 array" }
lassign [dict get $capacitor nets] top_net bottom_net

set always [list VDD VSS $top_net $bottom_net]
set quiet {VR}
lassign [draw::split_ports $bands 0.5 $always] top_ports left_ports
lassign [draw::stack $bands 0.5 0.5 $always $left_ports $quiet] tracks spined extent
lassign $extent x1 y1 x2 y2

# the capacitors set the height where the devices are lower
set size [list [dict get $capacitor w] [dict get $capacitor l] 2 2]
lassign [draw::mim_size {*}$size] width height
set top [expr {max($y2, $y1 + $height + 2.0)}]

# spines: VR beside VSS, the supply last
set spans [draw::spine_spans $tracks $spined]
foreach net $top_ports {
    set spans [draw::reach $spans $net $top]
}
set widths {VDD 0.5 VSS 0.5}
lassign [draw::spine_slots $spans [list $top_net VSS] [expr {$x2 + 0.6}] {VDD} $widths] slots right

# the spines' via2 pads stay clear of the capacitors, so the array ends left of them
set array [draw::mim_array XCVR {*}$size [expr {$x2 - $width - 1.0}] [expr {$top - $height - 0.3}]]
set spans [draw::reach $spans $top_net [draw::mim_top_to $array [lindex [draw::spine_places $slots $top_net] 0]]]
set spans [draw::reach $spans $bottom_net [draw::mim_bottom_to $array [lindex [draw::spine_places $slots $bottom_net] 0]]]

draw::draw_spines $tracks $slots $spans $widths 0 $left_ports
draw::label_ports $top_ports $left_ports $slots $tracks $top

draw::write_cell [file join $root build layout blocks vref_refgen.gds]
