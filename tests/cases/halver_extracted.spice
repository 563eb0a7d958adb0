* made-up extraction of the core: devices renumbered, nets named after the blocks
.subckt bight_vref_core VDD VSS VREF nbias
XM15 vr pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58 mult=27 m=27
XM63 net_85_42 xrefgen_gfast vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=13.8 mult=1 m=1
XM68 xrefgen_gfast range_level vr vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 mult=1 m=1
XM74 xhalver_nu1 vh vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=20 mult=1 m=1
XM99 net_51_1 xrefgen_gfast vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=13.8 mult=1 m=1
XM103 vr xrefgen_gfast net_33_94 vr sky130_fd_pr__pfet_01v8_lvt w=1 l=13.8 mult=1 m=1
XM145 vr vr vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=13.8 mult=4 m=4
XM226 xrefgen_mid VSS vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=13.8 mult=1 m=1
XM34 VSS VSS xrefgen_mid vr sky130_fd_pr__pfet_01v8_lvt w=1 l=13.8 mult=1 m=1
XM5 VSS VSS xhalver_nl19 vh sky130_fd_pr__pfet_01v8_lvt w=1 l=20 mult=1 m=1
Cw1 vr VSS 1p
.ends bight_vref_core
