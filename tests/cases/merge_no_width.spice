* made-up extraction with a transistor that has no width
.subckt core VSS out in
X0 out in VSS VSS sky130_fd_pr__nfet_01v8 l=4
.ends core
