* made-up schematic of the core, in blocks
.subckt vref_halver VR VH VSS
XMU1 nu1 VH VR VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XMU2 VH VH nu1 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 mult=1 m=1
XML1 nl1 VSS VH VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 mult=1 m=1
XML2 VSS VSS nl1 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 mult=1 m=1
.ends
.subckt vref_refgen VDD VSS RANGE pbias VR
XMP5 VR pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=189 L=8 nf=27 mult=1 m=1
XMP6 mid VSS VR VR sky130_fd_pr__pfet_01v8_lvt W=1 L=13.8 nf=1 mult=1 m=1
XMP6L VSS VSS mid VR sky130_fd_pr__pfet_01v8_lvt W=1 L=13.8 nf=1 mult=1 m=1
XMP6A midA gfast VR VR sky130_fd_pr__pfet_01v8_lvt W=1 L=13.8 nf=1 mult=1 m=1
XMP6AL VSS gfast midA VR sky130_fd_pr__pfet_01v8_lvt W=1 L=13.8 nf=1 mult=1 m=1
XMP6B midB gfast VR VR sky130_fd_pr__pfet_01v8_lvt W=1 L=13.8 nf=1 mult=1 m=1
XMP6C midC gfast VR VR sky130_fd_pr__pfet_01v8_lvt W=1 L=13.8 nf=1 mult=1 m=1
XMS1 gfast RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 mult=1 m=1
XMS2 gfast RANGE VR VR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 mult=1 m=1
.ends
.subckt bight_vref_core VDD VSS VREF
+ nbias
xrefgen VDD VSS range_level pbias VR vref_refgen
xhalver VR VH VSS vref_halver
.ends
