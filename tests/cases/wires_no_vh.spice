* made-up extraction that lost the net VH
.subckt bight_vref_core VDD VSS VREF pbias
X0 vr pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=8
Cw0 VSS vr 1p
Cw1 VREF VSS 100f
.ends bight_vref_core
