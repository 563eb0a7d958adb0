#!/usr/bin/env tclsh
# model bench: block runs give the card of model/bight_vref.va, then the model and the transistors run
# the same psr and start-up decks; signoff runs it at each corner with SIGNOFF_FAST set

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        fail "$name is not set"
    }
    return [string trim $::env($name)]
}

proc number {name} {
    set text [setting $name]
    if {![string is double -strict $text]} {
        fail "$name = '$text' is not a number"
    }
    return $text
}

# complex values as {re im}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cinv {a} {
    lassign $a ar ai
    set norm [expr {$ar * $ar + $ai * $ai}]
    if {$norm == 0} {
        fail "division by a zero response"
    }
    list [expr {$ar / $norm}] [expr {-$ai / $norm}]
}

proc cdb {a} {
    lassign $a ar ai
    expr {20 * log10(hypot($ar, $ai))}
}

set error_pattern {(?i)\merror\M|fatal|simulation\(s\) aborted|interrupted|timestep too small|no such (command|vector|function)|could not find|can't find|cannot open|unable to open|not a valid|undefined parameter|too (few|many) parameters|unknown subckt|singular matrix|no convergence}

proc simulate {name deck} {
    set path [file join $::folder $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel

    set log [file join $::folder $name.log]
    set status [catch {exec ngspice -b $path > $log 2>@1} result]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        fail "ngspice failed on $name.sp ($result); see $log"
    }
    foreach line [split $text \n] {
        if {[regexp $::error_pattern $line]} {
            fail "ngspice reported '[string trim $line]' in $name.log"
        }
    }
    return $text
}

# every "name = number" that a deck echoes
proc figures {text names} {
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            fail "no number for $name"
        }
    }
    return $values
}

# wrdata writes the scale, then each vector as one real value (width 2) or as real and imaginary part (width 3)
proc read_wrdata {name count width} {
    set path [file join $::folder $name]
    if {![file exists $path]} {
        fail "$name was not written"
    }
    set channel [open $path]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $width * $count} {
            fail "$name: expected [expr {$width * $count}] columns in '$line'"
        }
        set row [list [lindex $line 0]]
        for {set index 0} {$index < $count} {incr index} {
            set first [expr {$width * $index + 1}]
            lappend row [lrange $line $first [expr {$first + $width - 2}]]
        }
        lappend rows $row
    }
    close $channel
    if {[llength $rows] == 0} {
        fail "$name holds no data"
    }
    return $rows
}

proc read_ac {name count} {
    read_wrdata $name $count 3
}

proc read_real {name count} {
    read_wrdata $name $count 2
}

# an impedance run turned into admittance against frequency
proc admittance {name} {
    lmap row [read_ac $name 1] {list [lindex $row 0] [cinv [lindex $row 1]]}
}

# the sweep point nearest to a frequency, since a decade sweep drifts off the round values
proc at {rows frequency {column 1}} {
    set best ""
    foreach row $rows {
        set distance [expr {abs(log([lindex $row 0] / $frequency))}]
        if {$best eq "" || $distance < $best} {
            set best $distance
            set value [lindex $row $column]
        }
    }
    if {$best eq "" || $best > 0.05} {
        fail "no point near $frequency Hz"
    }
    return $value
}

proc omega {frequency} {
    expr {2 * acos(-1) * $frequency}
}

# the core with vr, vh, timer and hold as ports, so blocks can be driven and probed
proc port_netlist {source target} {
    set channel [open $source]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -regexp $lines {(?i)^\.subckt\s+bight_vref_core\s}]
    if {$start < 0} {
        fail "$source holds no bight_vref_core"
    }
    set end [lsearch -start $start -regexp $lines {(?i)^\.ends}]
    set body [string tolower [join [lrange $lines $start $end] " "]]
    foreach net {vr vh timer hold} {
        if {![regexp "\\s$net\\s" $body]} {
            fail "bight_vref_core has no net $net"
        }
    }
    set last $start
    while {[string match "+*" [lindex $lines [expr {$last + 1}]]]} {
        incr last
    }
    set lines [linsert $lines [expr {$last + 1}] "+ vr vh timer hold"]
    set channel [open $target w]
    puts $channel [join $lines \n]
    close $channel
}

proc deck_head {title fast code} {
    global vdd header ports
    set lines [list "* $title" ".include \"$header\"" ".include \"$ports\"" ".option num_threads=1 gmin=1e-15 itl1=1000" "" \
        "vvdd VDD 0 dc $vdd ac 0" "vrange range_drive 0 dc [expr {$fast * $vdd}]" "rrange range_drive RANGE 1k"]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "vtrim$bit trim${bit}_drive 0 dc [expr {($code >> $bit & 1) * $vdd}]" \
            "rtrim$bit trim${bit}_drive TRIM$bit 1k"
    }
    lappend lines "" "xcore VDD 0 RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS nbias nbias 0 bufen_level pbias restart vr vh timer hold bight_vref_core" \
        "vibias IBIAS ibias_load 0" \
        "xibias_load ibias_load ibias_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    return [join $lines \n]
}

set sweep "ac dec 10 1e-3 80e6"
set lowest 1e-3
set highest 1e7

# whole-circuit dc: operating points, temperature, trim and supply sweeps
proc dc_runs {} {
    global vdd temperature
    set deck [deck_head "model dc sweep" 0 16]

    # operating points in both ranges, suffixed _0 and _1
    set operating {}
    foreach range {0 1} {
        append operating [string map [list @RANGE $range @LEVEL [expr {$range * $vdd}]] {alter vrange dc = @LEVEL
op
let vr_dc = v(vr)
let vh_dc = v(vh)
let ibias_dc = i(vibias)
let idd_dc = -i(vvdd)
echo "vr_@RANGE = $&vr_dc"
echo "vh_@RANGE = $&vh_dc"
echo "ibias_@RANGE = $&ibias_dc"
echo "idd_@RANGE = $&idd_dc"
}]
    }
    append operating "alter vrange dc = 0"
    append deck \n [string map [list @OPERATING $operating @VDD $vdd @TEMP $temperature] {
.control
@OPERATING

dc temp -40 85 25
wrdata dc_code16.dat v(vr) v(vref)
alter vtrim3 dc = @VDD
dc temp -40 85 25
wrdata dc_code24.dat v(vr) v(vref)
alter vtrim3 dc = 0
option temp = @TEMP

dc vvdd @VDD 0.8 -0.2
wrdata dc_biasing.dat i(vibias)
.endc
.end}]
    set text [simulate dc $deck]
    return [figures $text {vr_0 vh_0 ibias_0 idd_0 vr_1 vh_1 ibias_1 idd_1}]
}

# core and filter with VH held: supply to VR and to VREF, the VR and VREF impedances, VH to VREF
proc core_filter_runs {fast vh} {
    global vdd temperature sweep lowest
    set deck [deck_head "model blocks, VH held" $fast 16]
    append deck \n [string map [list @VDD $vdd @VH $vh @TEMP $temperature @SWEEP $sweep @LOW $lowest \
        @TRIPLOW [expr {0.3 * $vdd}] @TRIPHIGH [expr {0.7 * $vdd}] @TRIPSTEP [expr {0.05 * $vdd}]] {
vhold vh 0 dc @VH ac 0
vtimer timer_drive 0 dc @VDD
rtimer timer_drive timer 1e-3
iinr 0 vr dc 0 ac 0
iinf 0 VREF dc 0 ac 0
iint 0 timer dc 0 ac 0
.control
op
let ibias_dc = i(vibias)
echo "ibias_held = $&ibias_dc"
alter vvdd ac = 1
@SWEEP
wrdata core_supply.dat v(vr) v(vref)
alter vvdd ac = 0
alter iinr ac = 1
@SWEEP
wrdata core_impedance.dat v(vr)
alter iinr ac = 0
alter vhold ac = 1
@SWEEP
wrdata filter.dat v(vref)
alter vhold ac = 0
alter iinf ac = 1
@SWEEP
wrdata filter_impedance.dat v(vref)
option temp = -40
op
ac lin 1 @LOW @LOW
wrdata filter_cold.dat v(vref)
option temp = 85
op
ac lin 1 @LOW @LOW
wrdata filter_hot.dat v(vref)
option temp = @TEMP

* precharge switch closed, and the timer current
alter vtimer dc = 0
op
let timer_current = i(vtimer)
echo "timer_current = $&timer_current"
ac lin 1 @LOW @LOW
wrdata filter_closed.dat v(vref)
dc vtimer @TRIPLOW @TRIPHIGH @TRIPSTEP
wrdata trip.dat v(hold)

* timer capacitance with the node let go
alter iinf ac = 0
alter rtimer = 1e18
alter vtimer dc = @VDD
op
alter iint ac = 1
ac lin 1 1e6 1e6
wrdata timer_impedance.dat v(timer)
.endc
.end}]
    set text [simulate core_filter_$fast $deck]
    return [figures $text {ibias_held timer_current}]
}

# halver with VR held: VR to VH, the VH impedance, supply to VH, and the MP6 current
proc halver_runs {fast vr} {
    global vdd sweep
    set deck [deck_head "model blocks, VR held" $fast 16]
    append deck \n [string map [list @VDD $vdd @VR $vr @BELOW [expr {$vr - 0.2}] @SWEEP $sweep] {
vhold vr 0 dc @VR ac 0
vtimer timer 0 dc @VDD
iinh 0 vh dc 0 ac 0
.control
op
alter vhold ac = 1
@SWEEP
wrdata halver.dat v(vh)
alter vhold ac = 0
alter iinh ac = 1
@SWEEP
wrdata halver_impedance.dat v(vh)
alter iinh ac = 0
alter vvdd ac = 1
@SWEEP
wrdata halver_supply.dat v(vh)

* current into VR held below its operating point: MP5 alone near it, the start-up kick far below
dc vhold @BELOW 0 -0.1
wrdata reference.dat i(vhold)
.endc
.end}]
    simulate halver_$fast $deck
}

# card parameters of one range from its block runs
proc range_card {fast dc} {
    global lowest highest vdd
    set vr [dict get $dc vr_$fast]
    set vh [dict get $dc vh_$fast]
    set held [core_filter_runs $fast $vh]
    if {[dict get $held ibias_held] < 20e-9} {
        fail "the core sits at zero current with VH held in the range fast=$fast"
    }
    halver_runs $fast $vr
    set high [omega $highest]

    # filter: MP7 and its overlap, MN6 and the direct path from VDD, all against the VREF impedance
    set filter_admittance [admittance filter_impedance.dat]
    set through [cmul [at [read_ac filter.dat 1] $highest] [at $filter_admittance $highest]]
    set direct [cmul [at [read_ac core_supply.dat 2] $highest 2] [at $filter_admittance $highest]]
    set card(ca) [expr {[lindex $through 1] / $high}]
    set card(cd) [expr {[lindex $direct 1] / $high}]
    set card(cb) [expr {[lindex [at $filter_admittance $highest] 1] / $high - $card(ca) - $card(cd)}]
    set g7 [lindex [at $filter_admittance $lowest] 0]
    set card(g7_cold) [lindex [cinv [at [read_ac filter_cold.dat 1] $lowest]] 0]
    set card(g7_hot) [lindex [cinv [at [read_ac filter_hot.dat 1] $lowest]] 0]
    set card(gsw) [expr {[lindex [cinv [at [read_ac filter_closed.dat 1] $lowest]] 0] - $g7}]
    set card(lpf_tau_cold) [expr {($card(ca) + $card(cb) + $card(cd)) / $card(g7_cold)}]

    # halver: upper half against the VH impedance, lower half from the dc ratio
    set halver_admittance [admittance halver_impedance.dat]
    set upper_low [cmul [at [read_ac halver.dat 1] $lowest] [at $halver_admittance $lowest]]
    set upper_high [cmul [at [read_ac halver.dat 1] $highest] [at $halver_admittance $highest]]
    set supply_high [cmul [at [read_ac halver_supply.dat 1] $highest] [at $halver_admittance $highest]]
    set card(gh) [lindex $upper_low 0]
    set card(chu) [expr {[lindex $upper_high 1] / $high}]
    set card(chd) [expr {[lindex $supply_high 1] / $high}]
    set filter_load [expr {$card(ca) * ($card(cb) + $card(cd)) / ($card(ca) + $card(cb) + $card(cd))}]
    set card(chl) [expr {[lindex [at $halver_admittance $highest] 1] / $high - $card(chu) - $card(chd) - $filter_load}]
    set card(halver_ratio) [expr {$vh / $vr}]

    # core: VR impedance less the halver's upper half, and the injection current from VDD
    set core_admittance [admittance core_impedance.dat]
    set injection {}
    foreach row [read_ac core_supply.dat 2] admittance $core_admittance {
        lappend injection [list [lindex $row 0] [cmul [lindex $row 1] [lindex $admittance 1]]]
    }
    set card(crd) [expr {[lindex [at $injection $highest] 1] / $high}]
    set card(gr) [expr {[lindex [at $core_admittance $lowest] 0] - $card(gh)}]
    set card(cr) [expr {[lindex [at $core_admittance $highest] 1] / $high - $card(crd) - $card(chu)}]

    # less the coupling, the injection rises from its residual to ginj above the loop's bandwidth,
    # and its quadrature part peaks at that bandwidth
    set peak 0
    set card(floop) 0
    foreach row $injection {
        lassign $row frequency value
        if {$frequency > $highest / 10} {
            break
        }
        set quadrature [expr {[lindex $value 1] - [omega $frequency] * $card(crd)}]
        if {abs($quadrature) > $peak} {
            set peak [expr {abs($quadrature)}]
            set card(floop) $frequency
        }
    }
    if {$card(floop) <= $lowest || $card(floop) >= $highest} {
        fail "no loop bandwidth inside the sweep (peak at $card(floop) Hz)"
    }
    set above [expr {100 * $card(floop)}]
    set card(ginj) [lindex [at $injection $above] 0]
    set card(residual) [expr {[lindex [at $injection $lowest] 0] / $card(ginj)}]

    # reference current, start-up threshold and timer
    # MP5 0.2 V below the operating point, and the kick from the lowest level to its half-way point
    set rows [read_real reference.dat 1]
    if {[llength $rows] < 3} {
        fail "the VR sweep gave [llength $rows] points"
    }
    set card(ir) [lindex $rows 0 1]
    set card(ikick) [lindex $rows end 1]
    set half [expr {($card(ir) + $card(ikick)) / 2}]
    set card(vkick) ""
    foreach row [lrange $rows 1 end] previous [lrange $rows 0 end-1] {
        lassign $previous upper upper_current
        lassign $row lower lower_current
        if {$lower_current >= $half} {
            set card(vkick) [expr {$lower + ($upper - $lower) * ($lower_current - $half) / ($lower_current - $upper_current)}]
            break
        }
    }
    if {$card(vkick) eq "" || !($card(ikick) > 2 * $card(ir))} {
        fail "no start-up kick in the VR sweep"
    }
    set card(it) [dict get $held timer_current]
    set card(ct) [expr {[lindex [cinv [at [read_ac timer_impedance.dat 1] 1e6]] 1] / [omega 1e6]}]
    set trip ""
    foreach row [read_real trip.dat 1] {
        lassign $row level hold
        if {$hold < $vdd / 2} {
            set trip [expr {$level / $vdd}]
            break
        }
    }
    if {$trip eq ""} {
        fail "hold never fell in the timer sweep"
    }
    set card(vtrip) $trip
    set card(ibias) [dict get $dc ibias_$fast]
    set card(idd) [expr {[dict get $dc idd_$fast] - $card(ir)}]

    foreach name {gr cr ir it ct gh chl} {
        if {!($card($name) > 0)} {
            fail "block runs gave $name = $card($name) in the range fast=$fast"
        }
    }
    return [array get card]
}

# least squares of values against powers of x up to the order
proc polyfit {xs ys order} {
    set size [expr {$order + 1}]
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + pow($x, $row + $column)}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * pow($x, $row)}]
        }
        lappend line $sum
        lappend matrix $line
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set divisor [lindex $matrix $pivot $pivot]
        if {$divisor == 0} {
            fail "singular fit"
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {[lindex $matrix $row $pivot] / $divisor}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set solution {}
    for {set row 0} {$row < $size} {incr row} {
        lappend solution [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $solution
}

# VR against temperature at code 16, and the step of one code, about 27 C
proc dc_card {dc} {
    global vdd
    set reference 27.0
    set temperatures {}
    set code16 {}
    set steps {}
    foreach row16 [read_real dc_code16.dat 2] row24 [read_real dc_code24.dat 2] {
        lappend temperatures [expr {[lindex $row16 0] - $reference}]
        lappend code16 [lindex $row16 1]
        lappend steps [expr {([lindex $row24 1] - [lindex $row16 1]) / 8.0}]
    }
    if {[llength $temperatures] != 6} {
        fail "the temperature sweep gave [llength $temperatures] points, expected 6"
    }
    lassign [polyfit $temperatures $code16 2] card(vr0) card(vr_tc1) card(vr_tc2)
    lassign [polyfit $temperatures $steps 1] card(code_step) card(code_step_tc)
    set card(tnom_c) $reference

    # the supply at which the bias falls to half, swept down from the biased state
    set rows [read_real dc_biasing.dat 1]
    set full [lindex $rows 0 1]
    set card(vdd_on) ""
    foreach row $rows {
        if {[lindex $row 1] < $full / 2} {
            set card(vdd_on) [lindex $row 0]
            break
        }
    }
    if {$card(vdd_on) eq ""} {
        fail "the bias never fell in the supply sweep"
    }
    return [array get card]
}

proc exponent {low fast name} {
    if {!($low > 0 && $fast > 0)} {
        fail "$name is $low in the low-power range and $fast in the fast range"
    }
    expr {log($fast / $low) / log(4.0)}
}

proc write_card {path card} {
    set lines [list ".model bight_vref_card bight_vref"]
    foreach name [lsort [dict keys $card]] {
        lappend lines [format "+ %s = %.6g" $name [dict get $card $name]]
    }
    lappend lines "" ".subckt bight_vref VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS BUFEN VREFBUF" \
        "nvref VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS vr bight_vref_card" \
        "* the card has no buffer yet; its pull-down holds VREFBUF at VSS as the buffer does while off" \
        "rbuffer_off VREFBUF VSS 1meg" ".ends"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# one psr deck and one start-up deck for both netlists; only the included top differs
proc psr_deck {top} {
    global fast root
    string map [list @TOP $top @FAST $fast @ROOT $root @HEADER $::header] {* model against transistors: psr
.param fast=@FAST
.include "@HEADER"
.include "@TOP"
.include "@ROOT/benches/harness.spice"
xdut VDD 0 RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS BUFEN VREFBUF bight_vref
vvdd VDD 0 dc {vdd} ac 1
.option gmin=1e-15 num_threads=1
.control
op
ac dec 40 10 80e6
let psr = -db(v(VREF))
meas ac psr_10 find psr at=10
meas ac psr_100k find psr at=100e3
meas ac psr_1m find psr at=1e6
meas ac psr_10m find psr at=10e6
echo "psr_10_db = $&psr_10"
echo "psr_100k_db = $&psr_100k"
echo "psr_1m_db = $&psr_1m"
echo "psr_10m_db = $&psr_10m"
wrdata psr.dat psr
option temp = -40
op
let vref_point = v(VREF)
echo "vref_cold = $&vref_point"
option temp = 27
op
let vref_point = v(VREF)
echo "vref_room = $&vref_point"
option temp = 85
op
let vref_point = v(VREF)
echo "vref_hot = $&vref_point"
.endc
.end}
}

proc startup_deck {top probe} {
    global fast root
    set stop [expr {$fast ? 150e-6 : 400e-6}]
    string map [list @TOP $top @FAST $fast @ROOT $root @HEADER $::header @PROBE $probe @STOP $stop] {* model against transistors: start-up
.param fast=@FAST
.include "@HEADER"
.include "@TOP"
.include "@ROOT/benches/harness.spice"
xdut VDD 0 RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS BUFEN VREFBUF bight_vref
vvdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
.option gmin=1e-15 num_threads=1
.control
op
let vr_dc = v(@PROBE)
set vr_text = "$&vr_dc"
save v(@PROBE)
option klu
tran 50n @STOP 0 200n
let error = abs(v(@PROBE) / $vr_text - 1)
meas tran t_settle when error=0.01 cross=last
let t_start = (t_settle - 10e-6) * 1e6
echo "t_start_us = $&t_start"
.endc
.end}
}

proc difference {name} {
    expr {abs([dict get $::result(model) $name] - [dict get $::result(transistors) $name])}
}

proc relative {name} {
    expr {100 * abs([dict get $::result(model) $name] / [dict get $::result(transistors) $name] - 1)}
}

# run as a bench, not when sourced by the tests
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [pwd]
    set header [file normalize [setting SIGNOFF_HEADER]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    set folder [file normalize [setting SIGNOFF_DIR]]
    set vdd [number SIGNOFF_VDD]
    set temperature [number SIGNOFF_TEMP]
    set fast_text [setting SIGNOFF_FAST]
    if {$fast_text ni {0 0.0 1 1.0}} {
        fail "SIGNOFF_FAST = '$fast_text', expected 0 or 1"
    }
    set fast [expr {int($fast_text)}]
    file mkdir $folder
    cd $folder

    set ports [file join $folder core_ports.spice]
    port_netlist $netlist $ports

    # block runs
    set dc [dc_runs]
    foreach range {0 1} {
        if {[dict get $dc ibias_$range] < 20e-9} {
            fail "the core sits at zero current in the range fast=$range"
        }
    }
    set card [dc_card $dc]
    set low [range_card 0 $dc]
    set high [range_card 1 $dc]

    dict set card vdd_nom $vdd
    foreach name {ir gr ginj floop gh it ibias idd ikick} {
        dict set card $name [dict get $low $name]
        dict set card ${name}_exp [exponent [dict get $low $name] [dict get $high $name] $name]
    }
    foreach name {cr crd residual chu chl chd} {
        dict set card $name [dict get $low $name]
        dict set card ${name}_fast [dict get $high $name]
    }
    foreach name {halver_ratio ca cb cd g7_cold g7_hot gsw ct vtrip vkick} {
        dict set card $name [dict get $low $name]
    }
    set model_top [file join $folder bight_vref_card.spice]
    write_card $model_top $card

    set transistor_top [file join $folder bight_vref_transistors.spice]
    set channel [open $transistor_top w]
    puts $channel ".include \"$netlist\"\n.include \"$root/spice/bight_vref.spice\""
    close $channel

    # the same decks on both
    set names {psr_10_db psr_100k_db psr_1m_db psr_10m_db vref_cold vref_room vref_hot}
    foreach {kind top probe} [list transistors $transistor_top xdut.xcore.vr model $model_top xdut.vr] {
        set base $folder
        set folder [file join $base $kind]
        file mkdir $folder
        cd $folder
        set result($kind) [figures [simulate psr [psr_deck $top]] $names]
        set result($kind) [dict merge $result($kind) [figures [simulate startup [startup_deck $top $probe]] t_start_us]]
        set folder $base
        cd $folder
        file copy -force [file join $kind psr.dat] psr_$kind.dat
    }

    puts [format "psr_1m_error_db = %.3f" [difference psr_1m_db]]
    puts [format "psr_10_error_db = %.3f" [difference psr_10_db]]
    puts [format "psr_100k_error_db = %.3f" [difference psr_100k_db]]
    puts [format "psr_10m_error_db = %.3f" [difference psr_10m_db]]
    puts [format "vref_cold_error_pct = %.4f" [relative vref_cold]]
    puts [format "vref_room_error_pct = %.4f" [relative vref_room]]
    puts [format "vref_hot_error_pct = %.4f" [relative vref_hot]]
    puts [format "startup_error_pct = %.2f" [relative t_start_us]]
    puts [format "psr_1m_transistors_db = %.3f" [dict get $result(transistors) psr_1m_db]]
    puts [format "psr_1m_model_db = %.3f" [dict get $result(model) psr_1m_db]]
    puts [format "lpf_tau_cold_s = %.4g" [dict get $low lpf_tau_cold]]
}
