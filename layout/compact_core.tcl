# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/compact_core.tcl
# run from an empty folder after make blocks; the GDS goes to build/layout/compact

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]

set cell bight_vref_core
set blocks [file join $root build layout blocks]
set instances [draw::read_instances [file join $root build netlist $cell.spice] $cell]
set ports $draw::ports

# block cells
# each cell's extent in its own coordinates and its ports, from the .mag that make blocks left
array set extent {}
array set labels {}
foreach name [lsort -unique [lmap instance $instances {lindex $instance 1}]] {
    addpath [file join $blocks $name]
    load $name
    select top cell
    set extent($name) [lmap value [box values] {expr {$value * 0.005}}]
    set labels($name) [draw::mag_ports [file join $blocks $name $name.mag]]
}

load $cell -force
tech unlock *
drc off

# rows
# row A faces up into the middle channel and row B, upside down, faces down into it; the pins,
# also upside down, face the pin channel over row B, with their PIN ports at the top edge. Row B
# is the shorter, so the spines stand right of it, over the end of row A
set row_a {xtrimdac xrefgen xptat xstartup xlpf}
set row_b {xcgbc xhalver}
set pins {xpin_range xpin_trim4 xpin_trim3 xpin_trim2 xpin_trim1 xpin_trim0 xpin_bufen}
# the left margin holds the six risers of trimdac's left ports
set left_margin 3.4
set bottom_margin 0.5
set block_gap 0.4
set riser_gap 0.75
set riser_pitch 0.5

# left ports, the way their risers run and the channel of each net; the trim levels rise past the
# middle channel and row B to the pin channel, on the risers farthest from the blocks of row B
set left_way {xcgbc down xstartup up xtrimdac up}
set left_channel {xcgbc {VR middle} xstartup {pbias middle} xtrimdac {pbias middle * pins}}
set quiet {VREF VH VR node2 timer}

# channels closer than in the blocks: the via pads of neighbouring tracks and of the first track
# and a block's edge keep the metal1 and metal2 spacing of 0.14 um
set draw::track_pitch 0.46
set draw::channel_margin 0.3

proc instance_cell {name} {
    global instances
    return [lindex [lsearch -inline -index 0 -exact $instances $name] 1]
}

proc instance_net {name index} {
    global instances
    return [lindex [lsearch -inline -index 0 -exact $instances $name] 2 [expr {$index - 1}]]
}

proc size_of {name} {
    global extent
    lassign $extent([instance_cell $name]) x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# a point of a block placed by its extent's lower left corner at x y
proc to_core {name flip x0 y0 x y} {
    global extent
    lassign $extent([instance_cell $name]) x1 y1 x2 y2
    set cx [expr {$x0 + $x - $x1}]
    set cy [expr {$flip ? $y0 + $y2 - $y : $y0 + $y - $y1}]
    return [list $cx $cy]
}

# x of each block in a row, left to right, with room for the risers of its left ports
proc row_places {names x} {
    global block_gap riser_gap riser_pitch labels extent
    set places {}
    foreach name $names {
        set cell [instance_cell $name]
        set risers [llength [lmap label $labels($cell) {
            expr {[lindex $label 2] == [lindex $extent($cell) 0] ? $label : [continue]}
        }]]
        if {$places ne {}} {
            set x [expr {$x + ($risers ? $riser_gap + ($risers - 1) * $riser_pitch : $block_gap)}]
        }
        lappend places $name $x
        set x [expr {$x + [lindex [size_of $name] 0]}]
    }
    return [list $places $x]
}

# a block's ports as terminals {net x y facing channel}; a left port becomes a jog to a riser in
# the gap left of the block, the ports nearest the riser's channel on the risers nearest the block
proc block_terminals {name x0 y0 flip facing channel {draw 0}} {
    global labels extent left_channel left_way riser_pitch
    set cell [instance_cell $name]
    set result {}
    set lefts {}
    foreach label $labels($cell) {
        lassign $label port index x1 y1 x2 y2
        set net [instance_net $name $index]
        if {$x1 == [lindex $extent($cell) 0] && $x2 - $x1 < 0.3} {
            lassign [to_core $name $flip $x0 $y0 0 [expr {($y1 + $y2) / 2.0}]] -> y
            lappend lefts [list $net $y]
            continue
        }
        lassign [to_core $name $flip $x0 $y0 [expr {($x1 + $x2) / 2.0}] $y1] x y
        lappend result [list $net $x $y $facing $channel]
    }
    if {$lefts eq {}} { return $result }
    set going [dict get $left_way $name]
    set order [expr {$going eq "up" ? "-decreasing" : "-increasing"}]
    set step 0
    foreach left [lsort -real $order -index 1 $lefts] {
        lassign $left net y
        set x [expr {$x0 - 0.45 - $step * $riser_pitch}]
        if {$x < 0.3} { error "no room for the riser of $net left of $name" }
        if {$draw} { draw::strap_x metal2 [expr {$x - 0.07}] [expr {$x0 + 0.13}] $y 0.2 }
        set target [lindex [lmap {pattern channel} [dict get $left_channel $name] {
            expr {[string match $pattern $net] ? $channel : [continue]}
        }] 0]
        lappend result [list $net $x $y $going $target]
        incr step
    }
    return $result
}

proc place_block {name x0 y0 flip} {
    box [draw::um $x0] [draw::um $y0] [draw::um $x0] [draw::um $y0]
    if {$flip} { getcell [instance_cell $name] v } else { getcell [instance_cell $name] }
    identify $name
}

# pins: TIMER and PIN rise from their jogs in the gap left of the pin, TIMER to the top channel
# over the pins, clear of the VDD spine at the right edge of the pin beside it, and PIN past that
# channel to the top edge
proc pin_terminals {name x0 y0 {draw 0}} {
    global labels
    set result {}
    foreach label $labels(vref_pin) {
        lassign $label port index x1 y1 x2 y2
        set net [instance_net $name $index]
        if {$x1 > 0.1} {
            lassign [to_core $name 1 $x0 $y0 [expr {($x1 + $x2) / 2.0}] $y1] x y
            lappend result [list $net $x $y down pins]
            continue
        }
        lassign [to_core $name 1 $x0 $y0 0 [expr {($y1 + $y2) / 2.0}]] -> y
        set x [expr {$x0 - ($port eq "TIMER" ? 0.95 : 0.45)}]
        if {$draw} { draw::strap_x metal2 [expr {$x - 0.07}] [expr {$x0 + 0.13}] $y 0.2 }
        if {$port eq "TIMER"} {
            lappend result [list $net $x $y up top]
        } else {
            lappend result [list $net $x $y pin pin]
        }
    }
    return $result
}

# x placement
lassign [row_places $row_a $left_margin] places_a right_a
lassign [row_places $row_b [expr {$left_margin + $riser_pitch}]] places_b right_b
lassign [row_places $pins $left_margin] places_pins right_pins
set rows_right [expr {max($right_b, $right_pins)}]
set row_a_height [tcl::mathfunc::max {*}[lmap name $row_a {lindex [size_of $name] 1}]]
set row_b_height [tcl::mathfunc::max {*}[lmap name $row_b {lindex [size_of $name] 1}]]
set pin_height [lindex [size_of xpin_range] 1]

# every terminal for rows whose channels start at the given heights
proc all_terminals {middle_bottom middle_top pins_bottom pins_top {draw 0}} {
    global places_a places_b places_pins ports
    set result {}
    foreach {name x} $places_a {
        set y [expr {$middle_bottom - [lindex [size_of $name] 1]}]
        if {$draw} { place_block $name $x $y 0 }
        lappend result {*}[block_terminals $name $x $y 0 up middle $draw]
    }
    foreach {name x} $places_b {
        if {$draw} { place_block $name $x $middle_top 1 }
        lappend result {*}[block_terminals $name $x $middle_top 1 down middle $draw]
    }
    foreach {name x} $places_pins {
        if {$draw} { place_block $name $x $pins_top 1 }
        lappend result {*}[pin_terminals $name $x $pins_top $draw]
    }
    # nets that one terminal alone reaches stay inside their block
    set count {}
    foreach terminal $result { dict incr count [lindex $terminal 0] }
    return [lmap terminal $result {
        set net [lindex $terminal 0]
        expr {[dict get $count $net] > 1 || $net in $ports ? $terminal : [continue]}
    }]
}

proc channel_of {terminals channel} {
    return [lmap terminal $terminals {expr {[lindex $terminal 4] eq $channel ? [lrange $terminal 0 3] : [continue]}}]
}

# channel heights, from a layout at any height
set dry [all_terminals 0 0 0 0]
set middle_terminals [channel_of $dry middle]
set pin_channel_terminals [channel_of $dry pins]
set top_terminals [channel_of $dry top]
set top_ports [lmap net $ports {expr {$net in [lmap terminal $dry {lindex $terminal 0}] ? $net : [continue]}}]
set spined [draw::spined_nets [list $middle_terminals $pin_channel_terminals $top_terminals] [lmap net $top_ports {
    expr {[lsearch -index 0 -exact [lsearch -all -inline -index 4 -exact $dry pin] $net] < 0 ? $net : [continue]}
}]]
if {"VSS" ni $spined} { lappend spined VSS }

proc route {terminals} {
    global spined quiet
    return [draw::gather_guarded $terminals [draw::route_channel $terminals $spined {} {} VSS $quiet] $quiet]
}
set middle_count [lindex [route $middle_terminals] 1]
set pin_count [lindex [route $pin_channel_terminals] 1]
set top_count [lindex [route $top_terminals] 1]
set middle_height [draw::channel_height $middle_count]
set pin_channel_height [draw::channel_height $pin_count]
set top_height [draw::channel_height $top_count]

# y placement
set middle_bottom [expr {$bottom_margin + $row_a_height}]
set middle_top [expr {$middle_bottom + $middle_height}]
set pins_bottom [expr {$middle_top + $row_b_height}]
set pins_top [expr {$pins_bottom + $pin_channel_height}]
set rows_top [expr {$pins_top + $pin_height}]
set top [expr {$rows_top + $top_height + 0.6}]

# blocks, risers and tracks
set terminals [all_terminals $middle_bottom $middle_top $pins_bottom $pins_top 1]
set tracks {}
foreach channel {middle pins top} bottom [list $middle_bottom $pins_bottom $rows_top] {
    set members [channel_of $terminals $channel]
    lassign [route $members] track count shields
    lappend tracks {*}[draw::draw_channel $members $track $shields $bottom]
}

# spines
# right of the rows, each quiet one between two ground spines and the supply last
set spans [draw::spine_spans $tracks $spined]
set port_spines [lmap net $top_ports {expr {$net in $spined ? $net : [continue]}}]
foreach net $port_spines {
    set spans [draw::reach $spans $net [expr {$top - 0.6}]]
}
set widths {VDD 1.0 VSS 0.6}
foreach net $port_spines {
    if {![dict exists $widths $net]} { dict set widths $net 0.4 }
}
set fixed {VSS VREF VSS timer VSS}
set fixed [lmap net $fixed {expr {$net in $spined ? $net : [continue]}}]
lassign [draw::spine_slots $spans $fixed [expr {$rows_right + 1.0}] {VDD} $widths] slots spines_right
draw::draw_spines $tracks $slots $spans $widths

# row A's ports right of the spines
# draw_spines ends every track of a spined net at its last spine, so the tracks are carried on to
# the ports past it; no riser may rise among the spines
foreach terminal $terminals {
    lassign $terminal net x y facing channel
    if {$x > $rows_right && $x < $spines_right + 0.5} { error "$net rises at $x, among the spines" }
}
foreach track $tracks {
    lassign $track net ty x1 x2
    set places [draw::spine_places $slots $net]
    if {$places eq {} || $x2 <= [tcl::mathfunc::max {*}$places]} { continue }
    draw::strap_x metal1 [expr {[tcl::mathfunc::max {*}$places] - 0.13}] [expr {$x2 + 0.13}] $ty $draw::track_width
}

# core ports
# a spined port leaves its first spine on metal3; a PIN port goes up from its jog
set right [expr {max($spines_right, $right_a) + 0.5}]
set index 0
foreach net $ports {
    incr index
    set pin [lsearch -inline -index 0 -exact [lsearch -all -inline -index 4 -exact $terminals pin] $net]
    if {$pin ne {}} {
        lassign $pin -> x y
        set via [expr {$top - 0.6}]
        draw::strap_y metal2 $x [expr {$y - 0.1}] $via 0.2
        draw::via2 $x $via
        draw::metal3_port $net $index $x $top
        continue
    }
    if {$net ni $spined} { error "port $net reaches no spine" }
    set x [lindex [draw::spine_places $slots $net] 0]
    draw::via2 $x [expr {$top - 0.6}]
    draw::metal3_port $net $index $x $top
}

# substrate ring
# on VSS around the core, tied to the middle ground spine under its top side
proc guard_ring {x1 y1 x2 y2} {
    set w 0.17
    draw::rect psubdiffcont [expr {$x1 + 0.40}] $y1 [expr {$x2 - 0.40}] [expr {$y1 + $w}]
    draw::rect psubdiffcont [expr {$x1 + 0.40}] [expr {$y2 - $w}] [expr {$x2 - 0.40}] $y2
    draw::rect psubdiffcont $x1 [expr {$y1 + 0.40}] [expr {$x1 + $w}] [expr {$y2 - 0.40}]
    draw::rect psubdiffcont [expr {$x2 - $w}] [expr {$y1 + 0.40}] $x2 [expr {$y2 - 0.40}]
    foreach {cx cy} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        set sx [expr {$cx == $x1 ? 1 : -1}]
        set sy [expr {$cy == $y1 ? 1 : -1}]
        foreach layer {psubdiff locali} {
            draw::rect $layer $cx $cy [expr {$cx + $sx * 0.40}] [expr {$cy + $sy * $w}]
            draw::rect $layer $cx $cy [expr {$cx + $sx * $w}] [expr {$cy + $sy * 0.40}]
        }
    }
}
guard_ring 0 0 $right $top
set ground [lindex [draw::spine_places $slots VSS] 1]
draw::rect locali [expr {$ground - 0.1}] [expr {$top - 0.45}] [expr {$ground + 0.1}] [expr {$top - 0.1}]
draw::tap_via $ground [expr {$top - 0.35}]

select top cell
set size [lmap value [box values] {expr {$value * 0.005}}]
puts "extent $size"
puts "area [format %.0f [expr {([lindex $size 2] - [lindex $size 0]) * ([lindex $size 3] - [lindex $size 1])}]]"
puts "channels [format {middle %.2f pins %.2f top %.2f} $middle_height $pin_channel_height $top_height]"
writeall force $cell
file mkdir [file join $root build layout compact]
gds write [file join $root build layout compact $cell.gds]
quit -noprompt
