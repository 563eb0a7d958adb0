* made-up extraction with a transistor of two fingers in one instance
.subckt core VSS out in
X0 out in VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2
.ends core
