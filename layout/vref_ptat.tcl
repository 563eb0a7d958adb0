# current sink, six series segments between dummies, next to the MN1, MN2 and MN4 array
row [list \
    {*}[dummy nfet_01v8 12 4 6 VSS] \
    XMNQS1 nfet_01v8 12 4 6 {vgate nbias mnqs1 VSS} \
    XMNQS2 nfet_01v8 12 4 6 {mnqs1 nbias mnqs2 VSS} \
    XMNQS3 nfet_01v8 12 4 6 {mnqs2 nbias mnqs3 VSS} \
    {*}[dummy nfet_01v8 12 4 6 VSS] \
]
row [list \
    {*}[dummy nfet_01v8 12 4 6 VSS] \
    XMNQS4 nfet_01v8 12 4 6 {mnqs3 nbias mnqs4 VSS} \
    XMNQS5 nfet_01v8 12 4 6 {mnqs4 nbias mnqs5 VSS} \
    XMNQS6 nfet_01v8 12 4 6 {mnqs5 nbias VSS VSS} \
    {*}[dummy nfet_01v8 12 4 6 VSS] \
]

# composite pair, one unit of W = 7 a well: MQ1 is two units and MQ2 five
# each range set is a row mirrored about its centre, 2 1 2 2 2 1 2 with MQ1 as 1, between dummies,
# so MQ1 and MQ2 of every set share a centroid
proc composite_row {suffix gate} {
    set q1 [list vptat $gate VDD VDD]
    set q2 [list vgate $gate vptat vptat]
    set units {}
    set index 0
    foreach kind {2 1 2 2 2 1 2} {
        incr index
        set nets [expr {$kind == 1 ? $q1 : $q2}]
        lappend units XMQ$kind$suffix$index pfet_01v8 7 8 1 $nets
    }
    return [concat [dummy pfet_01v8 7 8 1 VDD] $units [dummy pfet_01v8 7 8 1 VDD]]
}
row [composite_row B gfast]
row [composite_row L vgate]
row [composite_row A gfast]
row [composite_row C gfast]

# range decode and copy gate switch
row [list \
    XMI1 nfet_01v8 0.42 0.5 1 {rangeb RANGE VSS VSS} \
    XMI2 pfet_01v8 0.42 0.5 1 {rangeb RANGE VDD VDD} \
    XMS1 nfet_01v8_lvt 4 0.5 2 {gfast RANGE vgate VSS} \
    XMS2 pfet_01v8 4 0.5 2 {gfast rangeb vgate VDD} \
    XMS3 pfet_01v8 0.42 1 1 {gfast RANGE VDD VDD} \
]
