.subckt vref_refgen VDD VSS RANGE pbias VR
* active load
XMP5 VR pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=189 L=8 nf=27 ; 27 trim units, weak inversion for headroom

* reference diode
XMP6 mid VSS VR VR sky130_fd_pr__pfet_01v8_lvt W=1 L=13.8 nf=1 ; upper half of a W/L = 1/27.6 stack, L of 8 or more keeps the kt1 bin
XMP6L VSS VSS mid VR sky130_fd_pr__pfet_01v8_lvt W=1 L=13.8 nf=1 ; lower half of the stack, common gate

* ripple shunt
XCVR1 VR VSS sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 ; 6 pF in four squares against about 0.09 pF that MP5, the trim legs and the kick couple from VDD, 1.5 us with the fast-range gm of MP6 (about 4 uS)
XCVR2 VR VSS sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 ; one of four squares, the kit draws MIM plates up to 30 um
XCVR3 VR VSS sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 ; one of four squares
XCVR4 VR VSS sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 ; one of four squares

* fast range copies
XMP6A midA gfast VR VR sky130_fd_pr__pfet_01v8_lvt W=1 L=13.8 nf=1 ; copy of MP6, upper half
XMP6AL VSS gfast midA VR sky130_fd_pr__pfet_01v8_lvt W=1 L=13.8 nf=1 ; copy of MP6, lower half
XMP6B midB gfast VR VR sky130_fd_pr__pfet_01v8_lvt W=1 L=13.8 nf=1 ; copy of MP6, upper half
XMP6BL VSS gfast midB VR sky130_fd_pr__pfet_01v8_lvt W=1 L=13.8 nf=1 ; copy of MP6, lower half
XMP6C midC gfast VR VR sky130_fd_pr__pfet_01v8_lvt W=1 L=13.8 nf=1 ; copy of MP6, upper half
XMP6CL VSS gfast midC VR sky130_fd_pr__pfet_01v8_lvt W=1 L=13.8 nf=1 ; copy of MP6, lower half

* copy gate switch
XMS1 gfast RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; grounds the copy gates in the fast range
XMS2 gfast RANGE VR VR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ; lvt, turns on from VR alone at ss_cold
.ends
