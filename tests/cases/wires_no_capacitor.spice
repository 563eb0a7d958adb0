* made-up extraction without capacitance
.subckt bight_vref_core VDD VSS VREF pbias
X0 vr pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=8
X1 xhalf_n1 vh vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=20
X2 VREF vh VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends bight_vref_core
