* made-up extraction of another cell
.subckt vref_buffer VDD VSS VREF pbias
X0 vr pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=8
X1 xhalf_n1 vh vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=20
Cw0 VSS vr 1p
Cw1 VREF vh 1f
.ends vref_buffer
