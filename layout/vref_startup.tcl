# kick and its drivers
row [list \
    XMI1 nfet_01v8 0.42 0.5 1 {rangeb RANGE VSS VSS} \
    XMI2 pfet_01v8 0.42 0.5 1 {rangeb RANGE VDD VDD} \
    XMK1 pfet_01v8 0.5 20 1 {kup1 VR VDD VDD} \
    XMK2 pfet_01v8 0.5 20 1 {kup2 VR kup1 VDD} \
    XMK3 pfet_01v8 0.5 20 1 {kup3 VR kup2 VDD} \
    XMK4 pfet_01v8 0.5 20 1 {kick VR kup3 VDD} \
    XMK5 nfet_01v8 1.68 8 1 {kick nbias ksense VSS} \
    XMK6 nfet_01v8 1.68 8 1 {ksense VR VSS VSS} \
    XMK7 nfet_01v8 1 1 1 {node2 kick VSS VSS} \
    XMK8 nfet_01v8 0.42 8 1 {pbias kick VSS VSS} \
]

# timer current
row [list \
    XMT1 nfet_01v8 0.42 1 1 {tref hold tn1 VSS} \
    XMT2 nfet_01v8 0.5 20 1 {tn1 nbias tn2 VSS} \
    XMT3 nfet_01v8 0.5 20 1 {tn2 nbias tn3 VSS} \
    XMT4 nfet_01v8 0.5 20 1 {tn3 nbias tn4 VSS} \
    XMT5 nfet_01v8 0.5 20 1 {tn4 nbias VSS VSS} \
    XMT6 nfet_01v8 0.42 0.5 1 {tn2 rangeb VSS VSS} \
    XMT7 pfet_01v8 8 1 4 {tref tref VDD VDD} \
]
row [list \
    XMT8 pfet_01v8 0.5 20 1 {tn5 tref VDD VDD} \
    XMT9 pfet_01v8 0.5 20 1 {tn6 tref tn5 VDD} \
    XMT10 pfet_01v8 0.5 20 1 {tn7 tref tn6 VDD} \
    XMT11 pfet_01v8 0.5 20 1 {tn8 tref tn7 VDD} \
]
row [list \
    XMT12 pfet_01v8 0.5 20 1 {tn9 tref tn8 VDD} \
    XMT13 pfet_01v8 0.5 20 1 {tn10 tref tn9 VDD} \
    XMT14 pfet_01v8 0.5 20 1 {tn11 tref tn10 VDD} \
    XMT15 pfet_01v8 0.5 20 1 {timer tref tn11 VDD} \
]

# timer reset, trip latch, switch driver and the precharge switch
row [list \
    XMR1 nfet_01v8_lvt 1 0.5 1 {restartb kick VSS VSS} \
    XMR2 pfet_01v8 0.42 4 1 {restartb kick VDD VDD} \
    XMR3 nfet_01v8 0.42 0.5 1 {restart restartb VSS VSS} \
    XMR4 pfet_01v8 0.84 0.5 1 {restart restartb VDD VDD} \
    XMRS nfet_01v8 0.42 4 1 {timer restart VSS VSS} \
    XML1 pfet_01v8 0.42 1 1 {hold timer VDD VDD} \
    XML2 nfet_01v8 0.42 1 1 {hold timer VSS VSS} \
    XML3 pfet_01v8 0.42 4 1 {timer hold VDD VDD} \
    XMD1 pfet_01v8_lvt 0.42 0.5 1 {swg hold VR VR} \
    XMD2 nfet_01v8 0.42 0.5 1 {swg hold VSS VSS} \
    XMS pfet_01v8_lvt 0.42 0.35 1 {VREF swg VH VH} \
] {shields {VSS VREF VSS}}

capacitor XCK 9 9 kick VDD
capacitor XC1A 16 16 timer VSS
capacitor XC1B 16 16 timer VSS
capacitor XC1C 16 16 timer VSS
capacitor XC1D 16 16 timer VSS
