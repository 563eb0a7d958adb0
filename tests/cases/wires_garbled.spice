* made-up extraction with a capacitor value that is no number
.subckt bight_vref_core VDD VSS VREF pbias
X0 vr pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=8
X1 xhalf_n1 vh vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=20
Cw0 VSS vr one_pF
Cw1 vh VREF 9f
.ends bight_vref_core
