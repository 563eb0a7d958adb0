# 20 series units a stack; each row holds four of each stack as U L U L L U L U between dummies,
# so both stacks see the same surroundings
proc halver_unit {stack segment} {
    if {$stack eq "U"} {
        set source [expr {$segment == 1 ? "VR" : "nu[expr {$segment - 1}]"}]
        set drain [expr {$segment == 20 ? "VH" : "nu$segment"}]
        return [list XMU$segment pfet_01v8_lvt 1 20 1 [list $drain VH $source VR]]
    }
    set source [expr {$segment == 1 ? "VH" : "nl[expr {$segment - 1}]"}]
    set drain [expr {$segment == 20 ? "VSS" : "nl$segment"}]
    return [list XML$segment pfet_01v8_lvt 1 20 1 [list $drain VSS $source VH]]
}
for {set first 1} {$first <= 20} {incr first 4} {
    set devices [dummy pfet_01v8_lvt 1 20 1 VSS]
    foreach {stack step} {U 0 L 0 U 1 L 1 L 2 U 2 L 3 U 3} {
        lappend devices {*}[halver_unit $stack [expr {$first + $step}]]
    }
    row [concat $devices [dummy pfet_01v8_lvt 1 20 1 VSS]] {shields {VSS VH VSS VR VSS}}
}
