# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/blocks/vref_cgbc.tcl
# run from an empty folder, where the generated device cells are written; the GDS goes to build/layout/blocks

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout draw.tcl]

draw::open_cell $root vref_cgbc
set draw::guard_quiet 1

proc units_of {names} {
    set result {}
    foreach name $names {
        lappend result {*}[draw::units $name]
    }
    return $result
}

# nmos mirrors
# each row holds two segments of each mirror as 1 2 4 4 2 1, so the three share a centroid;
# every segment is drawn as three units of twice the finger's width
proc mirror_row {a b} {
    set result {}
    foreach name [list XMN1S$a XMN2S$a XMN4S$a XMN4S$b XMN2S$b XMN1S$b] {
        lappend result {*}[draw::units $name 3]
    }
    return $result
}
set mirror_down [draw::with_dummies [concat [mirror_row 1 2] [mirror_row 3 4]]]
set mirror_up [draw::with_dummies [mirror_row 5 6]]
set nmos_rest [units_of {XMN0 XMN4C XMS7 XMS1 XMS4 XMI1}]

# v-to-i pair and gate regulation, 2 x 8
# the MP2 units on vptat and the VDD units need wells of their own, so each column is one bulk,
# as v D v D D v D v; MP1 and MP0 take the middle pair with the odd third copies, the low-power MP2
# units the columns either side, and every other copy is mirrored about the middle. The end dummies
# are short, because two more 20 um columns would set the cell's width
set columns {
    {XMP2B1 XMP2C1} {XMP1A XMP0B} {XMP2U1 XMP2A1} {XMP1 XMP0C}
    {XMP1C XMP0} {XMP2A2 XMP2U2} {XMP0A XMP1B} {XMP2C2 XMP2B2}
}
set array {}
set last [expr {[llength $columns] - 1}]
set index 0
foreach column $columns {
    lassign $column lower upper
    set down [draw::units $lower]
    set up [draw::units $upper]
    if {$index == 0} {
        set down [concat [list [draw::dummy [lindex $down 0] 1]] $down]
        set up [concat [list [draw::dummy [lindex $up 0] 1]] $up]
    }
    if {$index == $last} {
        lappend down [draw::dummy [lindex $down end] 1]
        lappend up [draw::dummy [lindex $up end] 1]
    }
    lappend array [draw::group $down $up]
    incr index
}

# output mirror, MP4 around MP7 in both rows
set mp4 [draw::units XMP4]
set mp7 [draw::units XMP7]
set output_down [draw::with_dummies [concat [lrange $mp4 0 5] [lrange $mp7 0 6] [lrange $mp4 6 11]]]
set output_up [draw::with_dummies [concat [lrange $mp4 12 17] [lrange $mp7 7 13] [lrange $mp4 18 23]]]

# range switches on VDD
set switches [units_of {XMI2 XMS8 XMS2 XMS3 XMS5 XMS6 XMS10}]
set switches_lvt [units_of {XMS9 XMP4L}]

set bands [list \
    [list [draw::group $mirror_down [concat $mirror_up $nmos_rest]]] \
    $array \
    [list [draw::group $output_down $output_up] [draw::group $switches $switches_lvt]] \
]

# capacitors: node2's four squares as one array, and the fast-range pair as another
set slow {}
set pair {}
foreach record $draw::capacitors {
    if {[dict get $record name] in {XCVA XCVB}} { lappend pair $record } else { lappend slow $record }
}
if {[llength $slow] != 4 || [llength $pair] != 2} { error "capacitors are not four squares and XCVA, XCVB" }
foreach group [list $slow $pair] {
    foreach record $group {
        if {[dict remove $record name] ne [dict remove [lindex $group 0] name]} { error "the squares of one array differ" }
    }
}
set capacitor [lindex $slow 0]
set fast [lindex $pair 0]
lassign [dict get $capacitor nets] slow_top supply
lassign [dict get $fast nets] fast_top fast_bottom
if {$fast_bottom ne $supply} { error "the capacitors have different bottom plates" }

set always [list VDD VSS $slow_top $fast_top]
lassign [draw::split_ports $bands 0.5 $always] top_ports left_ports
set quiet {node2 VR}
lassign [draw::stack $bands 0.5 0.5 $always $left_ports $quiet] tracks spined extent
lassign $extent x1 y1 x2 y2

# spines: node2 and VR each beside VSS, the supply last
set spans [draw::spine_spans $tracks $spined]
foreach net [concat $top_ports [list $slow_top $fast_top]] {
    set spans [draw::reach $spans $net $y2]
}
set widths {VDD 0.5 VSS 0.5}
set fixed [list node2 VSS VR]
lassign [draw::spine_slots $spans $fixed [expr {$x2 + 0.6}] {VDD} $widths] slots right

# capacitors over the devices, the fast pair at the top right corner and the slow array left of it;
# the slow array's top bar passes over the fast pair to its spine, so the pair sits lower.
# the spines' via2 pads stay clear of the capacitors, so the arrays end left of the spines
set size [list [dict get $capacitor w] [dict get $capacitor l] 2 2]
lassign [draw::mim_size {*}$size] width height
set fast_size [list [dict get $fast w] [dict get $fast l] 2 1]
lassign [draw::mim_size {*}$fast_size] fast_width fast_height
set fast_array [draw::mim_array XCVA {*}$fast_size [expr {$x2 - $fast_width - 1.0}] [expr {$y2 - $fast_height - 1.5}]]
set slow_array [draw::mim_array XCV {*}$size [expr {$x2 - $fast_width - $width - 2.7}] [expr {$y2 - $height - 0.3}]]
foreach {array net} [list $slow_array $slow_top $fast_array $fast_top] {
    set y [draw::mim_top_to $array [lindex [draw::spine_places $slots $net] 0]]
    set spans [draw::reach $spans $net $y]
}
set supply_x [lindex [draw::spine_places $slots $supply] 0]
foreach array [list $slow_array $fast_array] {
    set spans [draw::reach $spans $supply [draw::mim_bottom_to $array $supply_x]]
}

draw::draw_spines $tracks $slots $spans $widths 0 $left_ports
draw::label_ports $top_ports $left_ports $slots $tracks $y2

draw::write_cell [file join $root build layout blocks vref_cgbc.gds]
