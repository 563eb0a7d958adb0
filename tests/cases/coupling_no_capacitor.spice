* made-up extracted core with no capacitor at all
X0 VREF VH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X1 VR node2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
