# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bight_vref_core.tcl
# run from build/layout; the generated device cells and the GDS are written there

set root [file normalize [file join [pwd] .. ..]]

# drawing rules in um, all above the kit's minimum
set grid 0.005
set well_gap 1.4
set device_gap 0.6
set thick_gap 2.0
set row_width 236.0
set track_pitch 0.5
set track_width 0.32
set riser_width 0.14
set spine_pitch 0.8
set spine_width 0.5
set run_width 0.5

proc um {value} {
    return [format %.3fum $value]
}

proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um [on_grid $x1]] [um [on_grid $y1]] [um [on_grid $x2]] [um [on_grid $y2]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with the extra metal that the rules ask for on two opposite sides
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

# a track or tie meets a metal3 spine through via1 beside via2
proc via_stack {place y} {
    via1 [expr {$place - 0.36}] $y
    rect metal2 [expr {$place - 0.52}] [expr {$y - 0.14}] [expr {$place + 0.185}] [expr {$y + 0.14}]
    square via2 $place $y 0.28
}

# block files
# a block file lists rows of devices and its capacitors in its own net names;
# the prefix and port map of the instance turn them into the names of the core

set rows {}
set capacitors {}

proc net_of {local} {
    global prefix port_map
    if {[dict exists $port_map $local]} { return [dict get $port_map $local] }
    return ${prefix}_$local
}

# devices: name model W L nf {drain gate source bulk}, W being the whole width as in the schematic
proc row {devices {options {}}} {
    global rows prefix
    set placed {}
    foreach {name model width length fingers nets} $devices {
        lappend placed [list ${prefix}_$name $model $width $length $fingers [lmap net $nets {net_of $net}]]
    }
    set shields [lmap net [dict get [dict merge {shields {}} $options] shields] {net_of $net}]
    lappend rows [dict create devices $placed shields $shields]
}

# a dummy has every terminal on one net, so LVS drops it
proc dummy {model width length fingers net} {
    global dummy_count
    incr dummy_count
    return [list DUMMY$dummy_count $model $width $length $fingers [list $net $net $net $net]]
}
set dummy_count 0

proc capacitor {name width length top bottom} {
    global capacitors prefix
    lappend capacitors [list ${prefix}_$name $width $length [net_of $top] [net_of $bottom]]
}

proc draw_block {file instance map} {
    global prefix port_map root
    set prefix $instance
    set port_map $map
    source [file join $root layout $file]
}

# device geometry

array set geometry {}

# contacts of a generated cell in um about its origin: diffusion stripes, top gate contacts,
# the tap ring's sides and the extent of all its shapes
proc read_geometry {cell} {
    global geometry
    if {[info exists geometry($cell)]} { return $geometry($cell) }
    writeall force $cell
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set layer ""
    set stripes {}
    set gates {}
    set ring {}
    set top_contacts {}
    set bottom_contacts {}
    set extent {1e9 1e9 -1e9 -1e9}
    set fixed {0 0 0 0}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set fixed [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * 0.005}}]
            continue
        }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} { continue }
        lassign [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * 0.005}}] x1 y1 x2 y2
        if {$layer ne "checkpaint"} {
            lassign $extent ex1 ey1 ex2 ey2
            set extent [list [expr {min($ex1, $x1)}] [expr {min($ey1, $y1)}] [expr {max($ex2, $x2)}] [expr {max($ey2, $y2)}]]
        }
        switch -- $layer {
            ndiffc - pdiffc - mvndiffc - mvpdiffc {
                lappend stripes [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
            }
            polycont {
                if {$y1 > 0} { lappend gates [list $x1 $y1 $x2 $y2] }
            }
            psubdiffcont - nsubdiffcont - mvpsubdiffcont - mvnsubdiffcont {
                lappend ring [list $x1 $y1 $x2 $y2]
            }
            mimcapcontact {
                lappend top_contacts [list $x1 $y1 $x2 $y2]
            }
            via3 {
                lappend bottom_contacts [list $x1 $y1 $x2 $y2]
            }
        }
    }
    set result [dict create stripes [lsort -real -index 0 $stripes] gates [lsort -real -index 0 $gates] \
        ring $ring top $top_contacts bottom $bottom_contacts extent $extent fixed $fixed]
    set geometry($cell) $result
    return $result
}

# the generated cell of a device, made once for each set of parameters
array set generated {}
proc device_cell {device parameters} {
    global generated
    set key [list $device $parameters]
    if {![info exists generated($key)]} {
        box [um 0] [um 0] [um 0] [um 0]
        magic::gencell sky130::$device probe {*}$parameters
        set cell [instance list celldef probe]
        select cell probe
        delete
        set generated($key) $cell
    }
    return $generated($key)
}

proc mos_parameters {width length fingers} {
    return [list w [expr {$width / double($fingers)}] l $length nf $fingers botc 0 viagt 100]
}

# place a cell's extent with its lower left corner at x y, and return its cell, shapes and origin
proc generate {name device x y parameters} {
    set cell [device_cell $device $parameters]
    set shape [read_geometry $cell]
    lassign [dict get $shape extent] ex1 ey1
    lassign [dict get $shape fixed] fx1 fy1
    set origin_x [on_grid [expr {$x - $ex1}]]
    set origin_y [on_grid [expr {$y - $ey1}]]
    box [um [expr {$origin_x + $fx1}]] [um [expr {$origin_y + $fy1}]] [um [expr {$origin_x + $fx1}]] [um [expr {$origin_y + $fy1}]]
    magic::gencell sky130::$device $name {*}$parameters
    return [list $cell $shape $origin_x $origin_y]
}

# device wiring
# diffusion stripes alternate between source (even) and drain (odd); every terminal leaves the device
# upwards on a metal2 riser, which never crosses the rest of the device's metal1
proc draw_device {name model width length fingers nets x y} {
    global riser_width
    lassign $nets drain gate source bulk
    set parameters [mos_parameters $width $length $fingers]
    lassign [generate $name sky130_fd_pr__$model $x $y $parameters] cell shape ox oy
    set stripes [dict get $shape stripes]
    set gates [dict get $shape gates]
    if {[llength $stripes] != $fingers + 1 || [llength $gates] != $fingers} {
        error "$name: [llength $stripes] stripes and [llength $gates] gate contacts for $fingers fingers"
    }
    set risers {}

    # source and drain
    set index 0
    foreach stripe $stripes {
        lassign $stripe sx sy1 sy2
        set net [expr {$index % 2 == 0 ? $source : $drain}]
        set px [expr {$ox + $sx}]
        set py [expr {$oy + ($sy1 + $sy2) / 2.0}]
        via1 $px $py
        lappend risers [list $net $px $py]
        incr index
    }

    # gate bar on the top contacts, tapped left of the first stripe
    set first [lindex $stripes 0 0]
    set last [lindex $stripes end 0]
    lassign [lindex $gates 0] gx1 gy1 gx2 gy2
    set bar_bottom [expr {$oy + $gy1 - 0.03}]
    set bar_top [expr {$oy + $gy2 + 0.03}]
    rect metal1 [expr {$ox + $first - 0.58}] $bar_bottom [expr {$ox + [lindex $gates end 2] + 0.06}] $bar_top
    set px [expr {$ox + $first - 0.40}]
    set py [expr {($bar_bottom + $bar_top) / 2.0 + 0.02}]
    via1 $px $py
    lappend risers [list $gate $px $py]

    # tap ring, top side, tapped right of the last stripe
    set ring_top [lindex [lsort -real -index 3 [dict get $shape ring]] end]
    set ring_right [lindex [lsort -real -index 2 [dict get $shape ring]] end]
    set ring_x [expr {([lindex $ring_right 0] + [lindex $ring_right 2]) / 2.0}]
    set px [expr {$ox + $ring_x - 0.20}]
    set py [expr {$oy + ([lindex $ring_top 1] + [lindex $ring_top 3]) / 2.0}]
    via1 $px $py
    lappend risers [list $bulk $px $py]

    lassign [dict get $shape extent] ex1 ey1 ex2 ey2
    return [list [expr {$ox + $ex2}] [expr {$oy + $ey2}] $risers]
}

# rows
# each row has a channel above it with one metal1 track a net; risers end on their track
set drawn_rows {}

# two PMOS wells keep the well spacing even on one net, thick-oxide devices their own margin
proc gap {previous device} {
    global well_gap device_gap thick_gap
    if {$previous eq {}} { return 0 }
    set models [list [lindex $previous 1] [lindex $device 1]]
    if {[lsearch -glob $models *03v3*] >= 0} { return $thick_gap }
    if {[llength [lsearch -all -glob $models pfet*]] == 2} { return $well_gap }
    return $device_gap
}

proc device_width {device} {
    lassign $device name model width length fingers
    set cell [device_cell sky130_fd_pr__$model [mos_parameters $width $length $fingers]]
    lassign [dict get [read_geometry $cell] extent] ex1 ey1 ex2
    return [expr {$ex2 - $ex1}]
}

proc row_width {record} {
    set total 0
    set previous {}
    foreach device [dict get $record devices] {
        set total [expr {$total + [gap $previous $device] + [device_width $device]}]
        set previous $device
    }
    return $total
}

# consecutive rows share a line while they fit the floorplan's width; a point-symmetric
# array stays point-symmetric when its rows are joined in pairs
proc join_rows {records width} {
    global well_gap
    set joined {}
    set line {}
    foreach record $records {
        if {$line ne {} && [row_width $line] + $well_gap + [row_width $record] <= $width} {
            dict set line devices [concat [dict get $line devices] [dict get $record devices]]
            set first [dict get $line shields]
            set second [dict get $record shields]
            if {$first ne {} && [lindex $first end] eq [lindex $second 0]} { set second [lrange $second 1 end] }
            dict set line shields [concat $first $second]
            continue
        }
        if {$line ne {}} { lappend joined $line }
        set line $record
    }
    if {$line ne {}} { lappend joined $line }
    return $joined
}

proc draw_row {record x0 y0} {
    global track_pitch track_width riser_width drawn_rows
    set x $x0
    set top $y0
    set risers {}
    set previous {}
    foreach device [dict get $record devices] {
        lassign $device name model width length fingers nets
        set x [expr {$x + [gap $previous $device]}]
        lassign [draw_device $name $model $width $length $fingers $nets $x $y0] x device_top device_risers
        set top [expr {max($top, $device_top)}]
        lappend risers {*}$device_risers
        set previous $device
    }
    set right $x

    # track order: shields first, then nets as they appear from the left
    set order [dict get $record shields]
    foreach riser [lsort -real -index 1 $risers] {
        set net [lindex $riser 0]
        if {$net ni $order} { lappend order $net }
    }
    set reached {}
    foreach riser $risers {
        dict lappend reached [lindex $riser 0] [lindex $riser 1]
    }
    set tracks {}
    set first {}
    set index 0
    foreach net $order {
        set ty [expr {$top + 0.8 + $index * $track_pitch}]
        if {[dict exists $first $net] || ![dict exists $reached $net]} {
            # a shield, or a second track of a net
            set xs [list $x0 $right]
        } else {
            set xs [dict get $reached $net]
            dict set first $net $ty
        }
        lappend tracks [list $net $ty [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
        incr index
    }

    # risers up to the first track of their net; close neighbours on one net share their metal2
    foreach riser $risers {
        lassign $riser net rx ry
        set ty [dict get $first $net]
        rect metal2 [expr {$rx - $riser_width / 2}] [expr {$ry - 0.16}] [expr {$rx + $riser_width / 2}] [expr {$ty + 0.16}]
        via1 $rx $ty
    }
    dict for {net xs} $reached {
        set xs [lsort -real $xs]
        set ty [dict get $first $net]
        foreach left [lrange $xs 0 end-1] next [lrange $xs 1 end] {
            if {$next - $left < 0.6} {
                rect metal2 $left [expr {$ty - 0.16}] $next [expr {$ty + 0.16}]
            }
        }
    }
    set channel_top [expr {$top + 0.8 + [llength $order] * $track_pitch}]
    lappend drawn_rows [dict create tracks $tracks right $right top $channel_top]
    return [list $right $channel_top]
}

# capacitors
# both plates come out on metal4 runs to the right: the top plate over the capacitor's upper edge,
# the bottom plate from its contact strip
set drawn_capacitors {}

proc draw_capacitor {record x y} {
    global drawn_capacitors run_width
    lassign $record name width length top bottom
    lassign [generate $name sky130_fd_pr__cap_mim_m3_1 $x $y [list w $width l $length]] cell shape ox oy
    lassign [dict get $shape extent] ex1 ey1 ex2 ey2
    set cap_top [expr {$oy + $ey2}]
    set top_x [expr {$ox + [tcl::mathfunc::max {*}[lmap contact [dict get $shape top] {lindex $contact 2}]] - 0.4}]
    set top_y [expr {$cap_top + 0.6}]
    rect metal4 [expr {$top_x - 0.2}] [expr {$oy}] [expr {$top_x + 0.2}] [expr {$top_y + 0.2}]
    set strip [lindex [dict get $shape bottom] 0]
    set bottom_x [expr {$ox + [lindex $strip 0]}]
    set bottom_y [expr {$oy + ([lindex $strip 1] + [lindex $strip 3]) / 2.0}]
    lappend drawn_capacitors [list $top [expr {$top_x - 0.2}] $top_y] [list $bottom $bottom_x $bottom_y]
    return [expr {$top_y + 1.2}]
}

# spines
# a net that reaches more than one row, a capacitor or a pin has a metal3 spine right of the rows;
# tracks run on to it and drop through via1 and via2 stacks
proc draw_spines {spines x0 y_top pins} {
    global drawn_rows drawn_capacitors spine_pitch spine_width track_width run_width
    set x $x0
    set places {}
    foreach net $spines {
        lappend places $net $x
        set x [expr {$x + $spine_pitch}]
    }
    array set low {}
    foreach row $drawn_rows {
        foreach track [dict get $row tracks] {
            lassign $track net ty tx1 tx2
            set mine [lmap {name place} $places {expr {$name eq $net ? $place : [continue]}}]
            # the track ends beside its via1, short of via2
            if {$mine ne {}} { set tx2 [expr {[tcl::mathfunc::max {*}$mine] - 0.20}] }
            rect metal1 $tx1 [expr {$ty - $track_width / 2}] $tx2 [expr {$ty + $track_width / 2}]
            foreach place $mine {
                via_stack $place $ty
                lappend low($place) $ty
            }
        }
    }
    foreach run $drawn_capacitors {
        lassign $run net rx ry
        set mine [lmap {name place} $places {expr {$name eq $net ? $place : [continue]}}]
        if {$mine eq {}} { error "capacitor net $net has no spine" }
        set place [lindex $mine 0]
        rect metal4 $rx [expr {$ry - $run_width / 2}] [expr {$place + 0.25}] [expr {$ry + $run_width / 2}]
        square via3 $place $ry 0.4
        lappend low($place) $ry
    }
    foreach {net place} $places {
        if {![info exists low($place)]} { error "spine $net at $place joins nothing" }
        set ys $low($place)
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        if {$net in $pins} { set y2 $y_top }
        rect metal3 [expr {$place - $spine_width / 2}] $y1 [expr {$place + $spine_width / 2}] $y2
    }
    return [list $x $places]
}

# substrate ring on VSS around the whole core, tied to the first ground spine over its top side
proc guard_ring {x1 y1 x2 y2 ground} {
    rect psubdiffcont [expr {$x1 + 0.40}] $y1 [expr {$x2 - 0.40}] [expr {$y1 + 0.17}]
    rect psubdiffcont [expr {$x1 + 0.40}] [expr {$y2 - 0.17}] [expr {$x2 - 0.40}] $y2
    rect psubdiffcont $x1 [expr {$y1 + 0.40}] [expr {$x1 + 0.17}] [expr {$y2 - 0.40}]
    rect psubdiffcont [expr {$x2 - 0.17}] [expr {$y1 + 0.40}] $x2 [expr {$y2 - 0.40}]
    foreach {cx cy} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        set sx [expr {$cx == $x1 ? 1 : -1}]
        set sy [expr {$cy == $y1 ? 1 : -1}]
        foreach layer {psubdiff locali} {
            rect $layer $cx $cy [expr {$cx + $sx * 0.40}] [expr {$cy + $sy * 0.17}]
            rect $layer $cx $cy [expr {$cx + $sx * 0.17}] [expr {$cy + $sy * 0.40}]
        }
    }
    set y [expr {$y2 + 0.5}]
    rect locali [expr {$ground - 1.05}] [expr {$y2 - 0.17}] [expr {$ground - 0.55}] [expr {$y + 0.25}]
    rect metal1 [expr {$ground - 1.05}] [expr {$y - 0.2}] [expr {$ground - 0.2}] [expr {$y + 0.2}]
    square viali [expr {$ground - 0.8}] $y 0.17
    via_stack $ground $y
    return $y
}

proc label_pins {places pins y_top} {
    foreach net $pins {
        set index [lsearch -exact $places $net]
        if {$index < 0} { error "pin $net has no spine" }
        set place [lindex $places [expr {$index + 1}]]
        box [um [expr {$place - 0.2}]] [um [expr {$y_top - 0.4}]] [um [expr {$place + 0.2}]] [um $y_top]
        label $net c metal3
    }
}

# floorplan

load bight_vref_core -force
tech unlock *
drc off

if {![info exists pins]} {
    set pins {VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS nbias ngate BUFEN bufen_level pbias restart}
}
# blocks from the bottom up: pins and trim far from the output, the filter at the top so VREF stays short
if {![info exists blocks]} {
    set blocks {}
    foreach {pin level} {RANGE range_level TRIM4 trim4_level TRIM3 trim3_level TRIM2 trim2_level TRIM1 trim1_level TRIM0 trim0_level BUFEN bufen_level} {
        lappend blocks vref_pin.tcl xpin_[string tolower $pin] [list VDD VDD VSS VSS nbias nbias PIN $pin LEVEL $level TIMER timer]
    }
    lappend blocks \
        vref_trimdac.tcl xtrimdac {VDD VDD VSS VSS TRIM4 trim4_level TRIM3 trim3_level TRIM2 trim2_level TRIM1 trim1_level TRIM0 trim0_level pbias pbias VR VR} \
        vref_cgbc.tcl xcgbc {VDD VDD VSS VSS RANGE range_level vptat vptat nbias nbias ngate ngate node2 node2 pbias pbias IBIAS IBIAS VR VR} \
        vref_ptat.tcl xptat {VDD VDD VSS VSS RANGE range_level nbias ngate vptat vptat} \
        vref_refgen.tcl xrefgen {VDD VDD VSS VSS RANGE range_level pbias pbias VR VR} \
        vref_halver.tcl xhalver {VR VR VH VH VSS VSS} \
        vref_startup.tcl xstartup {VDD VDD VSS VSS RANGE range_level nbias nbias node2 node2 pbias pbias VR VR VH VH VREF VREF timer timer hold hold restart restart} \
        vref_lpf.tcl xlpf {VH VH VREF VREF VSS VSS}
}

foreach {file instance map} $blocks {
    draw_block $file $instance $map
}

set x0 2.0
set y 2.0
set right 0
foreach record [join_rows $rows $row_width] {
    lassign [draw_row $record $x0 $y] row_right channel_top
    set right [expr {max($right, $row_right)}]
    set y [expr {$channel_top + 1.2}]
}
set rows_top $y

# capacitors in a column over the right end of the rows
set cap_x [expr {$right - 32.0}]
set cap_y 2.0
# plates on the supply low down, plates on ground under the quiet nets above them
set capacitors [concat [lmap record $capacitors {expr {[lindex $record 4] eq "VDD" ? $record : [continue]}}] \
    [lmap record $capacitors {expr {[lindex $record 4] ne "VDD" ? $record : [continue]}}]]
foreach record $capacitors {
    set cap_y [draw_capacitor $record $cap_x $cap_y]
}
set y_top [expr {max($rows_top, $cap_y) + 1.0}]

# spine order: the quiet nets sit between ground spines, away from the supply
array set reach {}
foreach row $drawn_rows {
    foreach net [lsort -unique [lmap track [dict get $row tracks] {lindex $track 0}]] {
        incr reach($net)
    }
}
set plated [lmap run $drawn_capacitors {lindex $run 0}]
set spines {VSS VREF VSS VH VSS VR VSS node2 VSS nbias pbias}
foreach net [lsort -unique [concat [array names reach] $plated]] {
    if {([info exists reach($net)] && $reach($net) > 1 || $net in $pins || $net in $plated) && $net ni $spines} {
        lappend spines $net
    }
}
foreach net $pins {
    if {$net ni $spines} { lappend spines $net }
}
lassign [draw_spines $spines [expr {$right + 2.0}] $y_top $pins] spine_right places
label_pins $places $pins $y_top

set ground [lindex $places [expr {[lsearch -exact $places VSS] + 1}]]
set tie [guard_ring 0.0 0.0 [expr {$spine_right + 1.0}] [expr {$y_top + 1.5}] $ground]
rect metal3 [expr {$ground - $spine_width / 2}] $y_top [expr {$ground + $spine_width / 2}] [expr {$tie + 0.3}]

select top cell
puts "extent [lmap value [box values] {expr {$value * 0.005}}]"
writeall force
gds write bight_vref_core.gds
quit -noprompt
