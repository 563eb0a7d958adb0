.subckt vref_lpf VH VREF VSS
* pseudo-resistor
XMP7 VREF VH VH VH sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ; off at VSG = 0, 1 nS at ff_hot puts the pole near 80 Hz
* mos capacitor
XMN6 VSS VREF VSS VSS sky130_fd_pr__nfet_03v3_nvt W=720 L=0.9 nf=24 ; native device stays inverted at 0.45 V, 2 pF in 650 um2
.ends
