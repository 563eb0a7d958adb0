* made-up extraction that stops before its .ends
.subckt core VSS out in
X0 out in VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
