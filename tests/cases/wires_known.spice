* made-up extraction of the core above, with the answer in tests/test_wire_loads.py
.subckt bight_vref_core VDD VSS VREF pbias
X0 vr pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=8
X1 xhalf_n1 vh vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=20
Cw0 VSS vr 1.5p
Cw1 vr VSS 500f
Cw2 VDD vr 2e-15
Cw3 vh vr 0.15p
Cw4 VREF vh 9f
Cw5 xhalf_n1 vr 0.8f
Cw6 pbias VDD 400f
Cw7 pbias VSS 60f
Cw8 pbias vr 0.05f
Cw9 VREF VDD 0.5f
Cw10 VREF VSS 100f
Cw11 VDD VSS 3p
Cw12 vh xhalf_n1 2e-19
.ends bight_vref_core
