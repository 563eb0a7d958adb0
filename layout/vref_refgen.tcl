# reference diode and its fast-range copies, upper halves in one row and lower halves in the next,
# interdigitated C A 6 B with the low-power stack at the inner place, between dummies
row [list \
    {*}[dummy pfet_01v8_lvt 1 13.8 1 VR] \
    XMP6C pfet_01v8_lvt 1 13.8 1 {midC gfast VR VR} \
    XMP6A pfet_01v8_lvt 1 13.8 1 {midA gfast VR VR} \
    XMP6 pfet_01v8_lvt 1 13.8 1 {mid VSS VR VR} \
    XMP6B pfet_01v8_lvt 1 13.8 1 {midB gfast VR VR} \
    {*}[dummy pfet_01v8_lvt 1 13.8 1 VR] \
] {shields {VSS VR VSS}}
row [list \
    {*}[dummy pfet_01v8_lvt 1 13.8 1 VR] \
    XMP6CL pfet_01v8_lvt 1 13.8 1 {VSS gfast midC VR} \
    XMP6AL pfet_01v8_lvt 1 13.8 1 {VSS gfast midA VR} \
    XMP6L pfet_01v8_lvt 1 13.8 1 {VSS VSS mid VR} \
    XMP6BL pfet_01v8_lvt 1 13.8 1 {VSS gfast midB VR} \
    {*}[dummy pfet_01v8_lvt 1 13.8 1 VR] \
    XMS1 nfet_01v8 0.42 1 1 {gfast RANGE VSS VSS} \
    XMS2 pfet_01v8_lvt 0.42 1 1 {gfast RANGE VR VR} \
] {shields {VSS VR VSS}}

# ripple shunt, four 27.5 um squares
capacitor XCVR1 27.5 27.5 VR VSS
capacitor XCVR2 27.5 27.5 VR VSS
capacitor XCVR3 27.5 27.5 VR VSS
capacitor XCVR4 27.5 27.5 VR VSS
