# v-to-i pair, gate regulation and their fast-range copies, 16 units of W = 1 and L = 20
# 4 x 4: the centre 2 x 2 holds the low-power set (MP2 units on one diagonal, MP1 and MP0 on the other),
# and the copies sit point-symmetric around it, except that the odd third copies of MP1 and MP0 share a corner pair
set p1 {node1 node1 VDD VDD}
set p2 {node2 node1 vptat vptat}
set p0 {nbias node2 VDD VDD}
set c1 {node1 gate1 VDD VDD}
set c2 {node2 gate1 vptat vptat}
set c0 {nbias gate2 VDD VDD}
proc hvt {name nets} {
    return [list $name pfet_01v8_hvt 1 20 1 $nets]
}
row [concat [dummy pfet_01v8_hvt 1 20 1 VDD] [hvt XMP2B1 $c2] [hvt XMP1A $c1] [hvt XMP2A1 $c2] [hvt XMP0A $c0] [dummy pfet_01v8_hvt 1 20 1 VDD]]
row [concat [dummy pfet_01v8_hvt 1 20 1 VDD] [hvt XMP0B $c0] [hvt XMP2U1 $p2] [hvt XMP1 $p1] [hvt XMP2B2 $c2] [dummy pfet_01v8_hvt 1 20 1 VDD]]
row [concat [dummy pfet_01v8_hvt 1 20 1 VDD] [hvt XMP2C1 $c2] [hvt XMP0 $p0] [hvt XMP2U2 $p2] [hvt XMP0C $c0] [dummy pfet_01v8_hvt 1 20 1 VDD]]
row [concat [dummy pfet_01v8_hvt 1 20 1 VDD] [hvt XMP1B $c1] [hvt XMP2A2 $c2] [hvt XMP1C $c1] [hvt XMP2C2 $c2] [dummy pfet_01v8_hvt 1 20 1 VDD]]

# mirror master, cascode and range decode
row [list \
    XMN0 nfet_01v8 2 4 1 {nbias nbias VSS VSS} \
    XMN4C nfet_01v8 4 1 1 {pbias VR mn4_drain VSS} \
    XMI1 nfet_01v8 0.42 0.5 1 {rangeb RANGE VSS VSS} \
    XMI2 pfet_01v8 0.42 0.5 1 {rangeb RANGE VDD VDD} \
    XMS7 nfet_01v8 1 0.5 1 {cfast RANGE node2 VSS} \
    XMS8 pfet_01v8 0.42 1 1 {cfast RANGE VDD VDD} \
    XMS1 nfet_01v8_lvt 0.42 1 1 {gate1 RANGE node1 VSS} \
    XMS2 pfet_01v8 0.42 1 1 {gate1 rangeb node1 VDD} \
    XMS3 pfet_01v8 0.42 1 1 {gate1 RANGE VDD VDD} \
    XMS4 nfet_01v8_lvt 0.42 1 1 {gate2 RANGE node2 VSS} \
    XMS5 pfet_01v8 0.42 1 1 {gate2 rangeb node2 VDD} \
    XMS6 pfet_01v8 0.42 1 1 {gate2 RANGE VDD VDD} \
    XMS9 pfet_01v8_lvt 0.42 1 1 {gdiode RANGE pbias VDD} \
    XMS10 pfet_01v8 0.42 1 1 {gdiode rangeb VDD VDD} \
    XMP4L pfet_01v8_lvt 0.8 8 1 {pbias gdiode VDD VDD} \
]

# output mirror, MP4 and MP7 interdigitated in blocks of a few units
row [list \
    {*}[dummy pfet_01v8_lvt 7 8 1 VDD] \
    XMP4A pfet_01v8_lvt 42 8 6 {pbias pbias VDD VDD} \
    XMP7A pfet_01v8_lvt 49 8 7 {IBIAS pbias VDD VDD} \
    XMP4B pfet_01v8_lvt 42 8 6 {pbias pbias VDD VDD} \
    {*}[dummy pfet_01v8_lvt 7 8 1 VDD] \
]
row [list \
    {*}[dummy pfet_01v8_lvt 7 8 1 VDD] \
    XMP4C pfet_01v8_lvt 42 8 6 {pbias pbias VDD VDD} \
    XMP7B pfet_01v8_lvt 49 8 7 {IBIAS pbias VDD VDD} \
    XMP4D pfet_01v8_lvt 42 8 6 {pbias pbias VDD VDD} \
    {*}[dummy pfet_01v8_lvt 7 8 1 VDD] \
]

# nmos mirrors, two segments of each a row mirrored about its centre (1 2 4 4 2 1), between dummies
proc mirror_row {a b} {
    set n1 [list node1 mn1s1 mn1s2 mn1s3 mn1s4 mn1s5 VSS]
    set n2 [list node2 mn2s1 mn2s2 mn2s3 mn2s4 mn2s5 VSS]
    set n4 [list mn4_drain mn4s1 mn4s2 mn4s3 mn4s4 mn4s5 VSS]
    set devices [dummy nfet_01v8 12 4 6 VSS]
    foreach {mirror nodes segment} [list 1 $n1 $a 2 $n2 $a 4 $n4 $a 4 $n4 $b 2 $n2 $b 1 $n1 $b] {
        set drain [lindex $nodes [expr {$segment - 1}]]
        set source [lindex $nodes $segment]
        lappend devices XMN${mirror}S$segment nfet_01v8 12 4 6 [list $drain ngate $source VSS]
    }
    return [concat $devices [dummy nfet_01v8 12 4 6 VSS]]
}
row [mirror_row 1 2]
row [mirror_row 3 4]
row [mirror_row 5 6]

capacitor XCV1 17 17 node2 VDD
capacitor XCV2 17 17 node2 VDD
capacitor XCV3 17 17 node2 VDD
capacitor XCV4 17 17 node2 VDD
capacitor XCVA 24 24 cfast VDD
capacitor XCVB 24 24 cfast VDD
