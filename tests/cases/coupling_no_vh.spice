* made-up extracted core with no VH net
X1 VR node2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
C0 VDD VREF 1f
