# schmitt trigger, level buffer, starved delay and xor in one row
row [list \
    XMN1 nfet_01v8 0.42 0.5 1 {sn PIN VSS VSS} \
    XMN2 nfet_01v8 0.42 0.5 1 {pinb PIN sn VSS} \
    XMN3 nfet_01v8 0.42 0.5 1 {VDD pinb sn VSS} \
    XMP1 pfet_01v8 0.84 0.5 1 {sp PIN VDD VDD} \
    XMP2 pfet_01v8 0.84 0.5 1 {pinb PIN sp VDD} \
    XMP3 pfet_01v8 0.84 0.5 1 {VSS pinb sp VDD} \
    XMN4 nfet_01v8 0.42 0.5 1 {LEVEL pinb VSS VSS} \
    XMP4 pfet_01v8 0.84 0.5 1 {LEVEL pinb VDD VDD} \
    XMP5 pfet_01v8 0.42 0.5 1 {early LEVEL VDD VDD} \
    XMN5 nfet_01v8 0.42 0.5 1 {early LEVEL starve1 VSS} \
    XMN6 nfet_01v8 0.42 8 1 {starve1 nbias VSS VSS} \
    XMP7 pfet_01v8 0.42 0.5 1 {delayed early VDD VDD} \
    XMN7 nfet_01v8 0.42 0.5 1 {delayed early starve2 VSS} \
    XMN8 nfet_01v8 0.42 8 1 {starve2 nbias VSS VSS} \
    XMN9 nfet_01v8 0.42 0.5 1 {lateb delayed VSS VSS} \
    XMP9 pfet_01v8 0.42 0.5 1 {lateb delayed VDD VDD} \
    XMN10 nfet_01v8 0.42 0.5 1 {late lateb VSS VSS} \
    XMP10 pfet_01v8 0.84 0.5 1 {late lateb VDD VDD} \
    XMN11 nfet_01v8 0.42 0.5 1 {pulse lateb LEVEL VSS} \
    XMP11 pfet_01v8 0.42 0.5 1 {pulse late LEVEL VDD} \
    XMN12 nfet_01v8 0.42 0.5 1 {pulse late pinb VSS} \
    XMP12 pfet_01v8 0.42 0.5 1 {pulse lateb pinb VDD} \
    XMN13 nfet_01v8 0.42 4 1 {TIMER pulse VSS VSS} \
]

capacitor XC1 5 5 early VSS
capacitor XC2 5 5 delayed VSS
