# bit switches
foreach bit {4 3 2 1 0} {
    row [list \
        XMI${bit}N nfet_01v8 0.42 0.5 1 [list trimb$bit TRIM$bit VSS VSS] \
        XMI${bit}P pfet_01v8 0.42 0.5 1 [list trimb$bit TRIM$bit VDD VDD] \
        XMS${bit}N nfet_01v8_lvt 0.42 1 1 [list gate$bit TRIM$bit pbias VSS] \
        XMS${bit}P pfet_01v8_lvt 0.42 1 1 [list gate$bit trimb$bit pbias VDD] \
        XMS${bit}U pfet_01v8 0.42 1 1 [list gate$bit TRIM$bit VDD VDD] \
    ]
}

# MP5 of the reference generator and the trim legs, one array of W = 7 units
# 6 x 10, point-symmetric by bit about the centre (M is MP5, d a dummy); MP5 and bit 0 are odd,
# so their lone units share the two centre places; a dummy closes each row
set array {
    {M 4 M 3 M 4 M 2 4 M}
    {4 M 3 M 4 1 M 4 M 3}
    {d M 4 M M 3 M 2 4 M}
    {M 4 2 M 3 0 M 4 M d}
    {3 M 4 M 1 4 M 3 M 4}
    {M 4 2 M 4 M 3 M 4 M}
}
set index 0
foreach places $array {
    set devices [dummy pfet_01v8_lvt 7 8 1 VDD]
    foreach place $places {
        incr index
        switch -- $place {
            M { lappend devices XMP5U$index pfet_01v8_lvt 7 8 1 {VR pbias VDD VDD} }
            d { lappend devices {*}[dummy pfet_01v8_lvt 7 8 1 VDD] }
            default { lappend devices XML${place}U$index pfet_01v8_lvt 7 8 1 [list VR gate$place VDD VDD] }
        }
    }
    row [concat $devices [dummy pfet_01v8_lvt 7 8 1 VDD]] {shields {VSS VR VSS}}
}
