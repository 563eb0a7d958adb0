* made-up extracted core: VDD to VREF 3 fF in two parts, to VH 0.5 fF, to VR 3 pF, to node2 4 fF
.subckt core VDD VSS VREF
X0 VREF vh VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X1 vr node2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
C0 VDD VREF 1f
C1 VREF VDD 2e-15
C2 vdd vh 0.5f
C3 vr node2 9f
C4 VDD vr 3p
C5 node2 VDD 4e-15
C6 VSS VREF 7f
.ends
