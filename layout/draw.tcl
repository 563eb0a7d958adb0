# drawing procedures for the blocks, sourced by each block's floorplan; lengths in um

namespace eval draw {
    variable grid 0.005
    variable unit_gap 0.34
    variable row_gap 0.4
    variable ring_margin 0.3
    variable thick_margin 0.4
    variable ring_width 0.17
    variable well_margin 0.18
    variable track_pitch 0.5
    variable track_width 0.26
    variable riser_width 0.14
    variable channel_margin 0.45
    variable spine_width 0.3
    variable spine_space 0.3
    variable well_space 1.63
    variable tapped_gap 1.0
    variable guard_quiet 0
    variable noisy {VDD}
    variable guard_net VSS
    variable geometry
    array set geometry {}
    variable generated
    array set generated {}
    variable devices {}
    variable capacitors {}
    variable ports {}
    variable terminals {}
    variable back_gates {}
    variable rings {}
    variable dummy_count 0
    variable dry 0
}

# cell frame
# a leaf cell drawn from its netlist in build/netlist, and its GDS written once it is drawn

proc draw::open_cell {root cell} {
    read_subckt [file join $root build netlist $cell.spice] $cell
    load $cell -force
    tech unlock *
    drc off
}

proc draw::write_cell {gds} {
    select top cell
    puts "extent [lmap value [box values] {expr {$value * 0.005}}]"
    writeall force
    file mkdir [file dirname $gds]
    gds write $gds
    quit -noprompt
}

# netlist

proc draw::join_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+" && $lines ne {}} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# devices of one subcircuit: MOS with {drain gate source bulk}, MIMs with {top bottom}
proc draw::read_subckt {file cell} {
    variable devices
    variable capacitors
    variable ports
    set handle [open $file]
    set text [read $handle]
    close $handle
    set devices {}
    set capacitors {}
    set ports {}
    set inside 0
    foreach line [join_lines $text] {
        # quoted values hold spaces
        set words [regexp -all -inline {[^\s=]+='[^']*'|\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq [string tolower $cell]}]
            if {$inside} { set ports [lrange $words 2 end] }
            continue
        }
        if {!$inside} { continue }
        if {[string match .ends* $first]} { break }
        if {[string index $first 0] ne "x"} { continue }
        set values {}
        set plain {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set values [string tolower $key] [string trim $value ']
            } else {
                lappend plain $word
            }
        }
        set model [lindex $plain end]
        regsub {^sky130_fd_pr__} $model {} model
        set nets [lrange $plain 0 end-1]
        set name [lindex $words 0]
        if {[string match cap_mim* $model]} {
            lappend capacitors [dict create name $name model $model w [dict get $values w] \
                l [dict get $values l] nets $nets]
            continue
        }
        if {[llength $nets] != 4} { error "$name: [llength $nets] nets" }
        set fingers [expr {[dict exists $values nf] ? [dict get $values nf] : 1}]
        lappend devices $name [dict create name $name model $model w [dict get $values w] \
            l [dict get $values l] nf $fingers nets $nets]
    }
    if {$ports eq {}} { error "no subcircuit $cell in $file" }
    return [dict size $devices]
}

proc draw::device {name} {
    variable devices
    if {![dict exists $devices $name]} { error "no device $name in the netlist" }
    return [dict get $devices $name]
}

proc draw::kind {model} {
    if {[string match pfet* $model]} { return p }
    if {[regexp {03v3|05v0|g5v0} $model]} { return mv }
    return n
}

# units
# a unit is one finger {name model w l nets}; a device's units add up to its W

proc draw::units {name {count {}}} {
    set record [device $name]
    if {$count eq {}} { set count [dict get $record nf] }
    set width [expr {[dict get $record w] / double($count)}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [dict create name ${name}_$index model [dict get $record model] \
            w $width l [dict get $record l] nets [dict get $record nets]]
    }
    return $result
}

# pieces of a device drawn with shared diffusion, each {name model w l nets fingers}, w a finger's;
# the device's W is shared among count times fingers fingers, by default its own
proc draw::pieces {name count {fingers {}}} {
    set record [device $name]
    if {$fingers eq {}} {
        set fingers [expr {[dict get $record nf] / $count}]
        if {[dict get $record nf] % $count} { error "$name: [dict get $record nf] fingers in $count pieces" }
    }
    set width [expr {[dict get $record w] / double($count * $fingers)}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [dict create name ${name}_$index model [dict get $record model] \
            w $width l [dict get $record l] nets [dict get $record nets] fingers $fingers]
    }
    return $result
}

# a dummy has every terminal on the bulk of the unit it flanks, so LVS drops it; its length
# may be shorter than that unit's, to keep long arrays short
proc draw::dummy {like {length {}}} {
    variable dummy_count
    incr dummy_count
    if {$length eq {}} { set length [dict get $like l] }
    set bulk [lindex [dict get $like nets] 3]
    return [dict create name DUMMY$dummy_count model [dict get $like model] w [dict get $like w] \
        l $length nets [list $bulk $bulk $bulk $bulk]]
}

proc draw::with_dummies {units {length {}}} {
    return [concat [list [dummy [lindex $units 0] $length]] $units [list [dummy [lindex $units end] $length]]]
}

# units of several devices in a row
proc draw::units_of {names} {
    set result {}
    foreach name $names {
        lappend result {*}[units $name]
    }
    return $result
}

# units with the gate contact at their back, away from the channel that their row faces
proc draw::gates_at_back {units} {
    return [lmap unit $units {dict set unit gate back}]
}

# units with the vias at the channel end of their stripes, so the risers do not run beside the gates
proc draw::vias_at_end {units} {
    return [lmap unit $units {dict set unit vias end}]
}

proc draw::gate_at_back {record} {
    return [expr {[dict exists $record gate] && [dict get $record gate] eq "back"}]
}

# common centroid, a b b a
proc draw::abba {a b} {
    set order {}
    foreach {a1 a2} $a {b1 b2} $b {
        lappend order $a1 $b1 $b2 $a2
    }
    return [lmap unit $order {expr {$unit eq {} ? [continue] : $unit}}]
}

# magic helpers

proc draw::um {value} {
    return [format %.3fum $value]
}

proc draw::on_grid {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    variable dry
    if {$dry} { return }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um [on_grid $x1]] [um [on_grid $y1]] [um [on_grid $x2]] [um [on_grid $y2]]
    paint $layer
}

proc draw::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with the extra metal that the rules ask for on two opposite sides
proc draw::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc draw::via2 {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    square via2 $x $y 0.32
}

proc draw::via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    square via3 $x $y 0.4
}

# tap up to metal2
proc draw::tap_via {x y} {
    square viali $x $y 0.17
    via1 $x $y
}

# straps
proc draw::strap_x {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc draw::strap_y {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# port labels
proc draw::port_label {net index x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.3}]] [um [expr {$x + 0.1}]] [um $y]
    label $net c metal2
    port $net make $index
}

proc draw::left_port {net index x y} {
    via1 [expr {$x + 0.13}] $y
    box [um $x] [um [expr {$y - 0.1}]] [um [expr {$x + 0.26}]] [um [expr {$y + 0.1}]]
    label $net c metal2
    port $net make $index
}

# every port numbered in the netlist's order, on its spine at the top edge or at the left end of its track
proc draw::edge_ports {ports top_ports slots tracks top} {
    set index 0
    foreach net $ports {
        incr index
        if {$net in $top_ports} {
            port_label $net $index [lindex [spine_places $slots $net] 0] $top
        } else {
            left_port $net $index 0 [lindex [lsearch -inline -index 0 $tracks $net] 1]
        }
    }
}

# generated cells

# contacts and extents of a generated cell, about its origin
proc draw::read_geometry {cell} {
    variable geometry
    if {[info exists geometry($cell)]} { return $geometry($cell) }
    writeall force $cell
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set layer ""
    set stripes {}
    set gates {}
    set body {1e9 1e9 -1e9 -1e9}
    set extent {1e9 1e9 -1e9 -1e9}
    set fixed {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set fixed [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * 0.005}}]
            continue
        }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} { continue }
        lassign [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * 0.005}}] x1 y1 x2 y2
        if {$layer eq "checkpaint"} { continue }
        set extent [grow $extent $x1 $y1 $x2 $y2]
        if {$layer ni {nwell pwell dnwell}} { set body [grow $body $x1 $y1 $x2 $y2] }
        switch -- $layer {
            ndiffc - pdiffc - mvndiffc - mvpdiffc {
                lappend stripes [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
            }
            polycont {
                lappend gates [list $x1 $y1 $x2 $y2]
            }
        }
    }
    if {$fixed eq {}} { set fixed $extent }
    set result [dict create stripes [lsort -real -index 0 $stripes] gates [lsort -real -index 0 $gates] \
        body $body extent $extent fixed $fixed]
    set geometry($cell) $result
    return $result
}

proc draw::grow {box x1 y1 x2 y2} {
    lassign $box bx1 by1 bx2 by2
    return [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
}

# gate contacts toward the unit's channel, or toward its back
# a unit may carry polycov, the share of its gate's length that the gate contact covers
proc draw::unit_parameters {record facing} {
    if {[gate_at_back $record]} { set facing [expr {$facing eq "up" ? "down" : "up"}] }
    set contacts [expr {$facing eq "up" ? {topc 1 botc 0 viagt 100 viagb 0} : {topc 0 botc 1 viagt 0 viagb 100}}]
    if {[dict exists $record polycov]} { lappend contacts polycov [dict get $record polycov] }
    set fingers [expr {[dict exists $record fingers] ? [dict get $record fingers] : 1}]
    return [list w [dict get $record w] l [dict get $record l] nf $fingers guard 0 {*}$contacts]
}

proc draw::device_cell {model parameters} {
    variable generated
    set key [list $model $parameters]
    if {![info exists generated($key)]} {
        box [um 0] [um 0] [um 0] [um 0]
        magic::gencell sky130::sky130_fd_pr__$model probe {*}$parameters
        set cell [instance list celldef probe]
        select cell probe
        delete
        set generated($key) $cell
    }
    return $generated($key)
}

proc draw::unit_shape {record facing} {
    set parameters [unit_parameters $record $facing]
    return [read_geometry [device_cell [dict get $record model] $parameters]]
}

proc draw::unit_size {record facing} {
    lassign [dict get [unit_shape $record $facing] body] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# a unit with its gate at the back is moved so its channel lines up with that of a unit with the
# gate in front, and its gate contact stands out past the row's back
proc draw::back_shift {record facing} {
    if {![gate_at_back $record]} { return 0 }
    set centres {}
    foreach unit [list [dict remove $record gate] $record] {
        set shape [unit_shape $unit $facing]
        lassign [lindex [dict get $shape stripes] 0] sx sy1 sy2
        lappend centres [expr {($sy1 + $sy2) / 2.0 - [lindex [dict get $shape body] 1]}]
    }
    return [on_grid [expr {[lindex $centres 0] - [lindex $centres 1]}]]
}

# placed by its body's lower left corner
proc draw::generate {name model parameters x y} {
    set shape [read_geometry [device_cell $model $parameters]]
    lassign [dict get $shape body] bx1 by1
    lassign [dict get $shape extent] ex1 ey1
    lassign [dict get $shape fixed] fx1 fy1
    set origin_x [on_grid [expr {$x - $bx1}]]
    set origin_y [on_grid [expr {$y - $by1}]]
    variable dry
    if {$dry} { return [list $shape $origin_x $origin_y] }
    box [um [expr {$origin_x + $fx1}]] [um [expr {$origin_y + $fy1}]] [um [expr {$origin_x + $fx1}]] [um [expr {$origin_y + $fy1}]]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$parameters
    select cell $name
    lassign [lmap value [box values] {expr {$value * 0.005}}] sx1 sy1
    select clear
    if {abs($sx1 - $origin_x - $ex1) > 0.003 || abs($sy1 - $origin_y - $ey1) > 0.003} {
        error "$name placed at $sx1 $sy1, not at [expr {$origin_x + $ex1}] [expr {$origin_y + $ey1}]"
    }
    return [list $shape $origin_x $origin_y]
}

# terminals
# {net x y facing}, a via1 that a metal2 riser joins to its track

proc draw::add_terminal {net x y facing} {
    variable terminals
    lappend terminals [list $net $x $y $facing]
}

# one unit; the left stripe is the source unless flipped
proc draw::place_unit {record facing x y {flip 0}} {
    variable dry
    set parameters [unit_parameters $record $facing]
    lassign [generate [dict get $record name] [dict get $record model] $parameters $x $y] shape ox oy
    lassign [dict get $record nets] drain gate source
    set stripes [dict get $shape stripes]
    set gates [dict get $shape gates]
    set fingers [expr {[dict exists $record fingers] ? [dict get $record fingers] : 1}]
    if {[llength $stripes] != $fingers + 1 || [llength $gates] != $fingers} {
        error "[dict get $record name]: [llength $stripes] stripes and [llength $gates] gate contacts"
    }
    if {$fingers > 1} {
        return [place_fingers $record $shape $ox $oy $facing $flip]
    }
    set nets [expr {$flip ? [list $drain $source] : [list $source $drain]}]
    lassign [lindex $gates 0] gx1 gy1 gx2 gy2
    set gate_x [expr {$ox + ($gx1 + $gx2) / 2.0}]
    foreach stripe $stripes net $nets {
        lassign $stripe sx sy1 sy2
        set px [expr {$ox + $sx}]
        set py [expr {$oy + ($sy1 + $sy2) / 2.0}]
        if {[dict exists $record vias] && [dict get $record vias] eq "end"} {
            set py [expr {$oy + ($facing eq "down" ? $sy1 + 0.16 : $sy2 - 0.16)}]
        }
        # on the shortest gates (0.35 um) the stripe's riser moves out on a metal1 jog, clear of
        # the gate's via
        if {abs($px - $gate_x) < 0.34} {
            set moved [expr {$gate_x + ($px < $gate_x ? -0.34 : 0.34)}]
            strap_x metal1 [expr {min($px, $moved) - 0.13}] [expr {max($px, $moved) + 0.13}] $py 0.32
            set px $moved
        }
        via1 $px $py
        add_terminal $net $px $py $facing
    }
    set py [expr {$oy + ($gy1 + $gy2) / 2.0}]
    via1 $gate_x $py
    lassign [dict get $shape body] bx1 by1 bx2 by2
    if {![gate_at_back $record]} {
        add_terminal $gate $gate_x $py $facing
    } elseif {!$dry} {
        variable back_gates
        set back [expr {$facing eq "down" ? $oy + $by2 : $oy + $by1}]
        lappend back_gates [list $gate $gate_x $py $back]
    }
    return [list [expr {$ox + $bx1}] [expr {$oy + $by1}] [expr {$ox + $bx2}] [expr {$oy + $by2}]]
}

# stripes of a piece alternate between source and drain; every finger's gate contact is a terminal,
# on the piece's gate or, where the record lists gates, on that finger's own
proc draw::place_fingers {record shape ox oy facing flip} {
    lassign [dict get $record nets] drain gate source
    set nets [expr {$flip ? [list $drain $source] : [list $source $drain]}]
    set index 0
    foreach stripe [dict get $shape stripes] {
        lassign $stripe sx sy1 sy2
        set px [expr {$ox + $sx}]
        set py [expr {$oy + ($sy1 + $sy2) / 2.0}]
        via1 $px $py
        add_terminal [lindex $nets [expr {$index % 2}]] $px $py $facing
        incr index
    }
    set index 0
    foreach contact [dict get $shape gates] {
        lassign $contact gx1 gy1 gx2 gy2
        set px [expr {$ox + ($gx1 + $gx2) / 2.0}]
        set py [expr {$oy + ($gy1 + $gy2) / 2.0}]
        via1 $px $py
        if {[dict exists $record gates]} { set gate [lindex [dict get $record gates] $index] }
        add_terminal $gate $px $py $facing
        incr index
    }
    lassign [dict get $shape body] bx1 by1 bx2 by2
    return [list [expr {$ox + $bx1}] [expr {$oy + $by1}] [expr {$ox + $bx2}] [expr {$oy + $by2}]]
}

proc draw::row_width {records facing} {
    variable unit_gap
    set total 0
    foreach record $records {
        set total [expr {$total + [lindex [unit_size $record $facing] 0] + $unit_gap}]
    }
    return [expr {max(0, $total - $unit_gap)}]
}

proc draw::row_height {records facing} {
    set height 0
    foreach record $records {
        set height [expr {max($height, [lindex [unit_size $record $facing] 1])}]
    }
    return $height
}

# a row with the units' backs on one line; a unit flips to meet its neighbour's stripe on one net
proc draw::place_row {records facing x back} {
    variable unit_gap
    set box {1e9 1e9 -1e9 -1e9}
    set previous {}
    foreach record $records {
        lassign [unit_size $record $facing] width height
        set y [expr {($facing eq "up" ? $back : $back - $height) + [back_shift $record $facing]}]
        lassign [dict get $record nets] drain gate source
        set flip [expr {$previous ne {} && $previous eq $drain && $drain ne $source}]
        lassign [place_unit $record $facing $x $y $flip] x1 y1 x2 y2
        set previous [expr {$flip ? $source : $drain}]
        set box [grow $box $x1 $y1 $x2 $y2]
        set x [expr {$x2 + $unit_gap}]
    }
    return $box
}

# tap rings
# the corners facing the channels carry the taps

proc draw::tap_ring {kind bulk x1 y1 x2 y2} {
    variable ring_width
    variable well_margin
    set contact [dict get {n psubdiffcont mv mvpsubdiffcont p nsubdiffcont} $kind]
    set diffusion [dict get {n psubdiff mv mvpsubdiff p nsubdiff} $kind]
    set w $ring_width
    rect $contact [expr {$x1 + 0.40}] $y1 [expr {$x2 - 0.40}] [expr {$y1 + $w}]
    rect $contact [expr {$x1 + 0.40}] [expr {$y2 - $w}] [expr {$x2 - 0.40}] $y2
    rect $contact $x1 [expr {$y1 + 0.40}] [expr {$x1 + $w}] [expr {$y2 - 0.40}]
    rect $contact [expr {$x2 - $w}] [expr {$y1 + 0.40}] $x2 [expr {$y2 - 0.40}]
    foreach {cx cy} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        set sx [expr {$cx == $x1 ? 1 : -1}]
        set sy [expr {$cy == $y1 ? 1 : -1}]
        foreach layer [list $diffusion locali] {
            rect $layer $cx $cy [expr {$cx + $sx * 0.40}] [expr {$cy + $sy * $w}]
            rect $layer $cx $cy [expr {$cx + $sx * $w}] [expr {$cy + $sy * 0.40}]
        }
    }
    if {$kind eq "p"} {
        rect nwell [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]
    }
    set tx [expr {$x2 - $w / 2.0}]
    foreach {ty facing} [list [expr {$y1 + $w / 2.0}] down [expr {$y2 - $w / 2.0}] up] {
        tap_via $tx $ty
        add_terminal $bulk $tx $ty $facing
    }
}

# groups and bands
# a group is a row facing down under a row facing up, of one kind in one tap ring;
# a band is groups side by side between two channels

proc draw::group_kind {group} {
    set kinds [lsort -unique [lmap record [concat [dict get $group down] [dict get $group up]] {kind [dict get $record model]}]]
    if {[llength $kinds] != 1} { error "a group of more than one kind: $kinds" }
    return [lindex $kinds 0]
}

# a group apart keeps its n-well to itself, even beside a group on the same bulk; a row with
# gates at its back needs the other row empty, for the strap
proc draw::group {down up {apart 0}} {
    foreach row [list $down $up] other [list $up $down] {
        foreach record $row {
            if {[gate_at_back $record] && $other ne {}} { error "[dict get $record name]: no room for a gate strap" }
        }
    }
    return [dict create down $down up $up apart $apart]
}

proc draw::group_apart {group} {
    return [expr {[dict exists $group apart] && [dict get $group apart]}]
}

# a group with a tap strip between its rows, for units too wide to reach the ring within the
# latch-up distance
proc draw::tapped_group {down up} {
    return [dict create down $down up $up apart 0 tapped 1]
}

proc draw::group_row_gap {group} {
    variable row_gap
    variable tapped_gap
    return [expr {[dict exists $group tapped] && [dict get $group tapped] ? $tapped_gap : $row_gap}]
}

# net tapped by the ring
proc draw::group_bulk {group} {
    set bulks [lsort -unique [lmap record [concat [dict get $group down] [dict get $group up]] {lindex [dict get $record nets] 3}]]
    if {[llength $bulks] != 1} { error "a group on more than one bulk: $bulks" }
    return [lindex $bulks 0]
}

proc draw::group_margin {kind} {
    variable ring_margin
    variable thick_margin
    return [expr {$kind eq "mv" ? $thick_margin : $ring_margin}]
}

# ring extent about the backs' line
proc draw::group_size {group} {
    variable ring_width
    set row_gap [group_row_gap $group]
    set kind [group_kind $group]
    set edge [expr {[group_margin $kind] + $ring_width}]
    set width [expr {max([row_width [dict get $group down] down], [row_width [dict get $group up] up]) + 2 * $edge}]
    set below [expr {[row_height [dict get $group down] down] + $row_gap / 2.0 + $edge}]
    set above [expr {[row_height [dict get $group up] up] + $row_gap / 2.0 + $edge}]
    return [list $width $below $above]
}

# n-wells of two nets keep their spacing, and those of one net overlap
proc draw::group_gap {left right} {
    variable well_space
    variable well_margin
    set gap [band_gap [group_kind $left] [group_kind $right]]
    if {[group_kind $left] eq "p" && [group_kind $right] eq "p"} {
        if {[group_bulk $left] ne [group_bulk $right] || [group_apart $left] || [group_apart $right]} {
            set gap [expr {max($gap, $well_space)}]
        } else {
            set gap [expr {min($gap, 2 * $well_margin - 0.06)}]
        }
    }
    return $gap
}

proc draw::band_gap {left right} {
    set kinds [lsort [list $left $right]]
    if {"mv" in $kinds && $left ne $right} { return 2.0 }
    if {"p" in $kinds && $left ne $right} { return 1.2 }
    return 0.4
}

# band extent about y = 0
proc draw::band_size {groups} {
    set width 0
    set below 0
    set above 0
    set previous {}
    foreach group $groups {
        lassign [group_size $group] gw gb ga
        if {$previous ne {}} { set width [expr {$width + [group_gap $previous $group]}] }
        set width [expr {$width + $gw}]
        set below [expr {max($below, $gb)}]
        set above [expr {max($above, $ga)}]
        set previous $group
    }
    return [list $width $below $above]
}

proc draw::place_band {groups x middle} {
    variable row_gap
    variable ring_width
    variable rings
    variable dry
    set previous {}
    set bottom 1e9
    set top -1e9
    foreach group $groups {
        set kind [group_kind $group]
        if {$previous ne {}} { set x [expr {$x + [group_gap $previous $group]}] }
        lassign [group_size $group] gw gb ga
        set edge [expr {[group_margin $kind] + $ring_width}]
        set inner [expr {$x + $edge}]
        set between [group_row_gap $group]
        place_row [dict get $group down] down $inner [expr {$middle - $between / 2.0}]
        place_row [dict get $group up] up $inner [expr {$middle + $between / 2.0}]
        tap_ring $kind [group_bulk $group] $x [expr {$middle - $gb}] [expr {$x + $gw}] [expr {$middle + $ga}]
        if {$between != $row_gap} {
            set contact [dict get {n psubdiffcont mv mvpsubdiffcont p nsubdiffcont} $kind]
            rect $contact $x [expr {$middle - $ring_width / 2.0}] [expr {$x + $gw}] [expr {$middle + $ring_width / 2.0}]
        }
        if {!$dry} { lappend rings [list $x [expr {$middle - $gb}] [expr {$x + $gw}] [expr {$middle + $ga}]] }
        set bottom [expr {min($bottom, $middle - $gb)}]
        set top [expr {max($top, $middle + $ga)}]
        set x [expr {$x + $gw}]
        set previous $group
    }
    return [list $x $bottom $top]
}

# channels
# one set of tracks for the terminals under and over a channel: a riser from below and one from
# above that would meet put the lower net's track under the upper one's, and nets whose spans do
# not overlap share a track; a net in more than one channel, or at a top port, runs out to a
# metal2 spine right of the bands

# terminals facing into a channel
proc draw::channel_terminals {below above} {
    set result {}
    foreach terminal $below {
        if {[lindex $terminal 3] eq "up"} { lappend result $terminal }
    }
    foreach terminal $above {
        if {[lindex $terminal 3] eq "down"} { lappend result $terminal }
    }
    return $result
}

# track of each net, track count and shields {net index x1 x2 via}
proc draw::route_channel {terminals spined lefted {quiet {}} {shield VSS} {guarded {}}} {
    set spans {}
    foreach terminal $terminals {
        lassign $terminal net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net span} $spans {
        lassign $span low high
        if {$net in $spined} { set high 1e6 }
        if {$net in $lefted} { set low -1e6 }
        dict set spans $net [list $low $high]
    }

    # a riser from below must end under a riser from above at nearly the same x
    set below {}
    dict for {net span} $spans { dict set below $net {} }
    foreach lower $terminals {
        lassign $lower lnet lx ly lside
        if {$lside ne "up"} { continue }
        foreach upper $terminals {
            lassign $upper unet ux uy uside
            if {$uside ne "down" || $unet eq $lnet || abs($ux - $lx) >= 0.45} { continue }
            if {$lnet ni [dict get $below $unet]} { dict lappend below $unet $lnet }
        }
    }

    # a quiet net that only the band above reaches takes the top track, next to that band's ring
    set last {}
    foreach net $quiet {
        if {![dict exists $spans $net]} { continue }
        if {[lsearch -index 0 -exact [lsearch -all -inline -index 3 -exact $terminals up] $net] < 0} {
            lappend last $net
            dict unset spans $net
        }
    }

    # left edge
    set alone [concat $quiet $guarded]
    set track {}
    set index 0
    while {[dict size $track] < [dict size $spans]} {
        set ready {}
        dict for {net span} $spans {
            if {[dict exists $track $net]} { continue }
            set free 1
            foreach other [dict get $below $net] {
                if {![dict exists $track $other] || [dict get $track $other] >= $index} { set free 0 }
            }
            if {$free} { lappend ready [list $net {*}$span] }
        }
        if {$ready eq {}} { error "channel with a cycle of risers: [dict keys $spans]" }
        set reach -1e9
        set members {}
        foreach candidate [lsort -real -index 1 $ready] {
            lassign $candidate net low high
            if {$low <= $reach + 0.7} { continue }
            if {$members ne {} && ($net in $alone || [lindex $members 0] in $alone)} { continue }
            dict set track $net $index
            lappend members $net
            set reach $high
        }
        incr index
    }
    # a guarded net gets a track of the shield net on each side, led to the shield's spine, so the
    # shield net must be spined
    set shields {}
    foreach net $guarded {
        if {![dict exists $track $net]} { continue }
        set place [dict get $track $net]
        dict for {other at} $track {
            if {$at > $place} { dict set track $other [expr {$at + 2}] }
        }
        set shields [lmap entry $shields {
            if {[lindex $entry 1] > $place} { lset entry 1 [expr {[lindex $entry 1] + 2}] }
            set entry
        }]
        dict set track $net [expr {$place + 1}]
        set xs [lmap terminal [lsearch -all -inline -index 0 -exact $terminals $net] {lindex $terminal 1}]
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        lappend shields [list $shield $place $low $high {}] [list $shield [expr {$place + 2}] $low $high {}]
        incr index 2
    }

    # under it, a piece of a track on the shield net, joined where the shield's riser from above
    # passes nearest to the quiet net's terminals
    set ground [lsearch -all -inline -index 3 -exact [lsearch -all -inline -index 0 -exact $terminals $shield] down]
    foreach net $last {
        set xs [lmap terminal [lsearch -all -inline -index 0 -exact $terminals $net] {lindex $terminal 1}]
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {$ground ne {}} {
            set nearest [lindex [lsort -real -index 0 [lmap terminal $ground {
                set x [lindex $terminal 1]
                list [expr {max($low - $x, $x - $high, 0)}] $x
            }]] 0 1]
            lappend shields [list $shield $index [expr {min($low, $nearest)}] [expr {max($high, $nearest)}] $nearest]
            incr index
        }
        dict set track $net $index
        incr index
    }
    lassign [guard_tracks $terminals $spans $track $shields $quiet] track shields guards added
    return [list $track [expr {$index + $added}] $shields $guards]
}

# with guard_quiet set, a quiet net and a noisy one on neighbouring tracks get a track of guard_net
# between them, {index x1 x2}, which the spines join like any other track
proc draw::guard_tracks {terminals spans track shields quiet} {
    variable guard_quiet
    variable noisy
    set guards {}
    if {!$guard_quiet} { return [list $track $shields $guards 0] }
    set raw {}
    foreach terminal $terminals {
        lassign $terminal net x
        set raw [reach $raw $net $x]
    }
    foreach net $quiet {
        if {![dict exists $spans $net] || ![dict exists $track $net]} { continue }
        foreach other $noisy {
            if {![dict exists $spans $other] || ![dict exists $track $other]} { continue }
            set lower [dict get $track $net]
            set upper [dict get $track $other]
            if {abs($lower - $upper) != 1} { continue }
            lassign [dict get $spans $net] low_a high_a
            lassign [dict get $spans $other] low_b high_b
            set x1 [expr {max($low_a, $low_b)}]
            set x2 [expr {min($high_a, $high_b)}]
            if {$x1 > $x2} { continue }
            set both [concat [dict get $raw $net] [dict get $raw $other]]
            if {$x1 < -1e5} { set x1 [tcl::mathfunc::min {*}$both] }
            if {$x2 > 1e5} { set x2 [tcl::mathfunc::max {*}$both] }
            set at [expr {max($lower, $upper)}]
            dict for {name index} $track {
                if {$index >= $at} { dict set track $name [expr {$index + 1}] }
            }
            set shields [lmap shield $shields {
                if {[lindex $shield 1] >= $at} { lset shield 1 [expr {[lindex $shield 1] + 1}] }
                set shield
            }]
            set guards [lmap guard $guards {
                if {[lindex $guard 0] >= $at} { lset guard 0 [expr {[lindex $guard 0] + 1}] }
                set guard
            }]
            lappend guards [list $at $x1 $x2]
        }
    }
    return [list $track $shields $guards [llength $guards]]
}

proc draw::channel_height {count} {
    variable track_pitch
    variable channel_margin
    return [expr {2 * $channel_margin + max(0, $count - 1) * $track_pitch}]
}

# risers, shields and tracks {net y x1 x2}
proc draw::draw_channel {terminals track shields bottom} {
    variable track_pitch
    variable track_width
    variable channel_margin
    variable riser_width
    set reached {}
    foreach terminal $terminals {
        lassign $terminal net x y
        set ty [expr {$bottom + $channel_margin + [dict get $track $net] * $track_pitch}]
        strap_y metal2 $x $y $ty $riser_width
        dict lappend reached $net $x
    }
    set tracks {}
    dict for {net xs} $reached {
        set ty [expr {$bottom + $channel_margin + [dict get $track $net] * $track_pitch}]
        set xs [lsort -real $xs]
        # risers closer than a via pitch share one via
        set last -1e9
        foreach x $xs {
            if {$x - $last >= 0.45} {
                via1 $x $ty
                set last $x
            }
        }
        foreach left [lrange $xs 0 end-1] next [lrange $xs 1 end] {
            if {$next - $left < 0.7} { rect metal2 [expr {$left - 0.13}] [expr {$ty - 0.16}] [expr {$next + 0.13}] [expr {$ty + 0.16}] }
        }
        lappend tracks [list $net $ty [lindex $xs 0] [lindex $xs end]]
    }
    foreach shield $shields {
        lassign $shield net index x1 x2 via
        set ty [expr {$bottom + $channel_margin + $index * $track_pitch}]
        if {$via eq {}} {
            lappend tracks [list $net $ty $x1 $x2]
            continue
        }
        strap_x metal1 [expr {$x1 - 0.13}] [expr {$x2 + 0.13}] $ty $track_width
        via1 $via $ty
    }
    return $tracks
}

# gate straps
# the back gates of a net joined on a metal2 strap beyond the units' backs, from x to the last gate;
# a metal1 sheet under the strap and a metal2 guard along the ring's far side lie on the ring's
# net, which they reach through the ring's corner tap; returns the strap's y

proc draw::back_gate_strap {net x {offset 0.3} {width 0.26}} {
    variable back_gates
    variable rings
    set gates [lsearch -all -inline -index 0 -exact $back_gates $net]
    if {$gates eq {}} { error "no back gates on $net" }
    set backs [lsort -unique -real [lmap gate $gates {lindex $gate 3}]]
    if {[llength $backs] != 1} { error "back gates of $net on more than one line" }
    set back [lindex $backs 0]
    lassign [lindex $gates 0] -> gx gy
    set sign [expr {$back > $gy ? 1 : -1}]
    set ring {}
    foreach candidate $rings {
        lassign $candidate rx1 ry1 rx2 ry2
        if {$gx > $rx1 && $gx < $rx2 && $gy > $ry1 && $gy < $ry2} { set ring $candidate }
    }
    if {$ring eq {}} { error "back gates of $net outside every ring" }
    lassign $ring rx1 ry1 rx2 ry2
    set edge [expr {$sign > 0 ? $ry2 : $ry1}]

    # strap
    set y [on_grid [expr {$back + $sign * $offset}]]
    set right $x
    foreach gate $gates {
        lassign $gate -> gx gy
        strap_y metal2 $gx $gy $y 0.26
        set right [expr {max($right, $gx + 0.13)}]
    }
    strap_x metal2 $x $right $y $width

    # sheet and guard
    rect metal1 $rx1 [expr {$back + $sign * 0.14}] $rx2 $edge
    set guard [expr {$y + $sign * ($width / 2.0 + 0.14)}]
    set outer [expr {$edge + $sign * 0.1}]
    if {$sign * ($outer - $guard) < 0.14} { error "no room for a guard beside the $net strap" }
    rect metal2 $rx1 $guard $rx2 $outer
    return $y
}

# spines
# slots left to right; a net in fixed gets its slots in that order, the others share slots where
# their spans do not overlap

proc draw::spine_width {widths net} {
    variable spine_width
    return [expr {[dict exists $widths $net] ? [dict get $widths $net] : $spine_width}]
}

proc draw::spine_slots {spans fixed x0 {trailing {}} {widths {}}} {
    variable spine_space
    set lanes {}
    foreach net $fixed {
        lappend lanes [list 0 [list $net]]
    }
    set free {}
    foreach net [lsort [dict keys $spans]] {
        if {$net in $fixed || $net in $trailing} { continue }
        lappend free [list $net {*}[dict get $spans $net]]
    }
    set shared {}
    foreach span [lsort -real -index 1 $free] {
        lassign $span net low high
        set placed 0
        for {set index 0} {$index < [llength $shared]} {incr index} {
            lassign [lindex $shared $index] reach names
            if {$low > $reach + 1.0} {
                lset shared $index [list $high [concat $names [list $net]]]
                set placed 1
                break
            }
        }
        if {!$placed} { lappend shared [list $high [list $net]] }
    }
    lappend lanes {*}$shared
    foreach net $trailing {
        lappend lanes [list 0 [list $net]]
    }
    set slots {}
    set x $x0
    set previous 0
    foreach lane $lanes {
        set names [lindex $lane 1]
        set width [tcl::mathfunc::max {*}[lmap net $names {spine_width $widths $net}]]
        if {$slots ne {}} { set x [expr {$x + $previous / 2.0 + $spine_space + $width / 2.0}] }
        lappend slots [list $x $names]
        set previous $width
    }
    return [list $slots [expr {$x + $previous / 2.0}]]
}

# x of a net's spines
proc draw::spine_places {slots net} {
    set places {}
    foreach slot $slots {
        if {$net in [lindex $slot 1]} { lappend places [lindex $slot 0] }
    }
    return $places
}

# stack of bands
# bands from the bottom up, each a list of groups, with a channel under the first band, between
# every two and over the last; the bands are laid out once without drawing to size the channels

proc draw::band_terminals {groups x} {
    variable terminals
    variable dry
    set terminals {}
    set dry 1
    place_band $groups $x 0
    set dry 0
    set result $terminals
    set terminals {}
    return $result
}

# nets that leave their channel
proc draw::spined_nets {channels always} {
    set count {}
    foreach channel $channels {
        foreach net [lsort -unique [lmap terminal $channel {lindex $terminal 0}]] {
            dict incr count $net
        }
    }
    set result $always
    dict for {net number} $count {
        if {$number > 1 && $net ni $result} { lappend result $net }
    }
    return $result
}

# nets that a stack of bands would lead to spines, found without drawing
# terminals of each channel of a stack of bands, laid out without drawing
proc draw::dry_channels {bands x} {
    set count [llength $bands]
    set dry_bands [lmap band $bands {band_terminals $band $x}]
    set channels {}
    for {set index 0} {$index <= $count} {incr index} {
        set below [expr {$index > 0 ? [lindex $dry_bands $index-1] : {}}]
        set above [expr {$index < $count ? [lindex $dry_bands $index] : {}}]
        lappend channels [channel_terminals $below $above]
    }
    return $channels
}

proc draw::stack_spined {bands x always} {
    return [spined_nets [dry_channels $bands $x] $always]
}

# tracks, spined nets and extent {x1 y1 x2 y2}
proc draw::stack {bands x y always lefted {quiet {}} {guarded {}}} {
    variable terminals
    variable channel_margin
    variable track_pitch
    variable guard_net
    set count [llength $bands]

    # layout without drawing, for the channels' heights
    set dry_channels [dry_channels $bands $x]
    set spined [spined_nets $dry_channels $always]
    set heights [lmap channel $dry_channels {
        channel_height [lindex [route_channel $channel $spined $lefted $quiet VSS $guarded] 1]
    }]

    # bands, each over its channel
    set bottom $y
    set right $x
    set placed {}
    set channel_bottoms {}
    for {set index 0} {$index < $count} {incr index} {
        lappend channel_bottoms $y
        set channel_top [expr {$y + [lindex $heights $index]}]
        lassign [band_size [lindex $bands $index]] width below above
        set terminals {}
        lassign [place_band [lindex $bands $index] $x [expr {$channel_top + $below}]] band_right band_bottom band_top
        lappend placed $terminals
        set right [expr {max($right, $band_right)}]
        set y $band_top
    }
    lappend channel_bottoms $y
    set top [expr {$y + [lindex $heights end]}]
    set terminals {}

    # risers and tracks
    set tracks {}
    for {set index 0} {$index <= $count} {incr index} {
        set below [expr {$index > 0 ? [lindex $placed $index-1] : {}}]
        set above [expr {$index < $count ? [lindex $placed $index] : {}}]
        set channel [channel_terminals $below $above]
        lassign [route_channel $channel $spined $lefted $quiet VSS $guarded] track tracks_used shields guards
        lappend tracks {*}[draw_channel $channel $track $shields [lindex $channel_bottoms $index]]
        foreach guard $guards {
            lassign $guard at gx1 gx2
            set gy [expr {[lindex $channel_bottoms $index] + $channel_margin + $at * $track_pitch}]
            lappend tracks [list $guard_net $gy $gx1 $gx2]
        }
    }
    return [list $tracks $spined [list $x $bottom $right $top]]
}

# spans of spined nets
proc draw::spine_spans {tracks spined} {
    set spans {}
    foreach track $tracks {
        lassign $track net ty
        if {$net ni $spined} { continue }
        set spans [reach $spans $net $ty]
    }
    return $spans
}

# extend a net's span
proc draw::reach {spans net y} {
    if {![dict exists $spans $net]} { return [dict set spans $net [list $y $y]] }
    lassign [dict get $spans $net] low high
    return [dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]]
}

# tracks and spines
proc draw::draw_spines {tracks slots spans {widths {}} {left_edge 0} {lefted {}}} {
    variable track_width
    foreach track $tracks {
        lassign $track net ty x1 x2
        set places [spine_places $slots $net]
        if {$places ne {}} { set x2 [tcl::mathfunc::max {*}$places] }
        if {$net in $lefted} { set x1 [expr {$left_edge + 0.13}] }
        if {$x1 == $x2 && $places eq {}} { error "net $net has one terminal" }
        strap_x metal1 [expr {$x1 - 0.13}] [expr {$x2 + 0.13}] $ty $track_width
        foreach place $places { via1 $place $ty }
    }
    foreach slot $slots {
        lassign $slot x nets
        foreach net $nets {
            if {![dict exists $spans $net]} { continue }
            lassign [dict get $spans $net] low high
            strap_y metal2 $x [expr {$low - 0.16}] [expr {$high + 0.16}] [spine_width $widths $net]
        }
    }
}

# MIM arrays
# one generated array of equal capacitors; the bottom plates are merged on metal3 and the top
# plates joined on a metal4 bar over the array, clear of the bottom plates' metal4 stubs

proc draw::mim_parameters {width length columns rows} {
    return [list w $width l $length nx $columns ny $rows]
}

# size with the bar
proc draw::mim_size {width length columns rows} {
    set cell [device_cell cap_mim_m3_1 [mim_parameters $width $length $columns $rows]]
    lassign [dict get [read_geometry $cell] body] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1 + 1.5}]]
}

proc draw::mim_array {name width length columns rows x y} {
    set parameters [mim_parameters $width $length $columns $rows]
    set cell [device_cell cap_mim_m3_1 $parameters]
    read_geometry $cell
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    lassign [generate $name cap_mim_m3_1 $parameters $x $y] shape ox oy
    set layer ""
    set sheet {1e9 1e9 -1e9 -1e9}
    set plates {}
    set stub_top -1e9
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} { continue }
        lassign [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * 0.005}}] x1 y1 x2 y2
        set x1 [expr {$ox + $x1}]; set x2 [expr {$ox + $x2}]
        set y1 [expr {$oy + $y1}]; set y2 [expr {$oy + $y2}]
        switch -- $layer {
            metal3 { set sheet [grow $sheet $x1 $y1 $x2 $y2] }
            mimcapcontact { lappend plates [list $x1 $y1 $x2 $y2] }
            metal4 { set stub_top [expr {max($stub_top, $y2)}] }
        }
    }
    lassign $sheet sx1 sy1 sx2 sy2
    rect metal3 $sx1 $sy1 $sx2 $sy2
    # the top plates' via3 and via2 go on this bar, so it keeps the capacitors' distance to metal3
    set bar_low [expr {$stub_top + 1.0}]
    set bar_high [expr {$bar_low + 0.5}]
    set plate_top [tcl::mathfunc::max {*}[lmap plate $plates {lindex $plate 3}]]
    set bar_left 1e9
    set bar_right -1e9
    foreach plate $plates {
        lassign $plate x1 y1 x2 y2
        if {$y2 < $plate_top - 0.01} { continue }
        set cx [expr {($x1 + $x2) / 2.0}]
        rect metal4 [expr {$cx - 0.5}] [expr {$y2 - 1.0}] [expr {$cx + 0.5}] $bar_high
        set bar_left [expr {min($bar_left, $cx - 0.5)}]
        set bar_right [expr {max($bar_right, $cx + 0.5)}]
    }
    rect metal4 $bar_left $bar_low $bar_right $bar_high
    return [dict create sheet $sheet bar [list $bar_left $bar_low $bar_right $bar_high]]
}

# top plates to a spine
proc draw::mim_top_to {array x} {
    lassign [dict get $array bar] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal4 [expr {min($x1, $x - 0.25)}] $y1 [expr {max($x2, $x + 0.25)}] $y2
    via3 $x $y
    via2 $x $y
    return $y
}

# bottom plates to a spine, under the array
proc draw::mim_bottom_to {array x} {
    lassign [dict get $array sheet] x1 y1 x2 y2
    set y [expr {$y1 - 0.7}]
    set join [expr {min(max($x, $x1 + 0.3), $x2 - 0.3)}]
    rect metal3 [expr {$join - 0.3}] [expr {$y - 0.3}] [expr {$join + 0.3}] $y1
    rect metal3 [expr {min($x, $join) - 0.3}] [expr {$y - 0.3}] [expr {max($x, $join) + 0.3}] [expr {$y + 0.3}]
    via2 $x $y
    return $y
}

# port edges
# a port that reaches one channel and needs no spine leaves at the left edge of its track, the
# others at the top of their spines; returns {top left}

proc draw::split_ports {bands x always} {
    variable ports
    set spined [stack_spined $bands $x $always]
    set top {}
    set left {}
    foreach net $ports {
        if {$net in $spined} { lappend top $net } else { lappend left $net }
    }
    return [list $top $left]
}

# labels in the netlist's port order
proc draw::label_ports {top left slots tracks y2} {
    variable ports
    set index 0
    foreach net $ports {
        incr index
        if {$net in $top} {
            port_label $net $index [lindex [spine_places $slots $net] 0] $y2
        } else {
            set track [lsearch -inline -index 0 $tracks $net]
            if {$track eq {}} { error "port $net has no track" }
            left_port $net $index 0 [lindex $track 1]
        }
    }
}

# placed cells
# a level of the design places drawn cells as instances; their ports are read from each cell's .mag

# instances of a subcircuit, {name cell nets}; sets ports to the subcircuit's own
proc draw::read_instances {file cell} {
    variable ports
    set handle [open $file]
    set text [read $handle]
    close $handle
    set ports {}
    set result {}
    set inside 0
    foreach line [join_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq [string tolower $cell]}]
            if {$inside} { set ports [lrange $words 2 end] }
            continue
        }
        if {!$inside} { continue }
        if {[string match .ends* $first]} { break }
        if {[string index $first 0] ne "x"} { continue }
        lappend result [list [lindex $words 0] [lindex $words end] [lrange $words 1 end-1]]
    }
    if {$ports eq {}} { error "no subcircuit $cell in $file" }
    return $result
}

# port labels of a cell's .mag, {net index x1 y1 x2 y2} in um
proc draw::mag_ports {file} {
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set result {}
    foreach line $lines next [lrange $lines 1 end] {
        if {![regexp {^[rf]label \S+ (\S+) (\S+) (\S+) (\S+) \S+ (\S+)} $line -> x1 y1 x2 y2 net]} { continue }
        if {![regexp {^port (\d+)} $next -> index]} { continue }
        lappend result [list $net $index {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * 0.005}}]]
    }
    return [lsort -integer -index 1 $result]
}

# a port on metal3 that ends at y
proc draw::metal3_port {net index x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] $y
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.4}]] [um [expr {$x + 0.2}]] [um $y]
    label $net c metal3
    port $net make $index
}

# guarded nets gathered over the others of a channel, each between two tracks of the shield net
# that it shares with its neighbours; a channel that route_channel gave is returned as it was when
# a riser forbids the new order
proc draw::gather_guarded {terminals routed guarded {shield VSS}} {
    lassign $routed track count shields guards
    set members [lmap net $guarded {expr {[dict exists $track $net] ? $net : [continue]}}]
    if {[llength $members] < 2 || $guards ne {}} { return $routed }

    # the others keep their order, closed up
    set used [lsort -integer -unique [lmap {net index} $track {expr {$net in $members ? [continue] : $index}}]]
    set gathered {}
    dict for {net index} $track {
        if {$net ni $members} { dict set gathered $net [lsearch -exact $used $index] }
    }
    set next [llength $used]
    set xs [lmap terminal $terminals {expr {[lindex $terminal 0] in $members ? [lindex $terminal 1] : [continue]}}]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    set walls {}
    foreach net $members {
        lappend walls [list $shield $next $low $high {}]
        dict set gathered $net [expr {$next + 1}]
        incr next 2
    }
    lappend walls [list $shield $next $low $high {}]
    incr next

    # a riser from below still ends under a riser from above at nearly the same x
    foreach lower $terminals {
        lassign $lower lnet lx ly lside
        if {$lside ne "up"} { continue }
        foreach upper $terminals {
            lassign $upper unet ux uy uside
            if {$uside ne "down" || $unet eq $lnet || abs($ux - $lx) >= 0.45} { continue }
            if {[dict get $gathered $lnet] >= [dict get $gathered $unet]} { return $routed }
        }
    }
    return [list $gathered $next $walls {}]
}
