* made-up schematic for the extraction in merge_known.spice: MA alone has its model, length, gate
* and nets at L = 4, where the extraction has two widths, and MC and MD share theirs at L = 8
.subckt core VDD VSS out in
XMA out in VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XMC out in VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 mult=1 m=1
XMD VSS in out VSS sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 mult=1 m=1
XC1 out VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
