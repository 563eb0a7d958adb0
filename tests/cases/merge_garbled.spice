* made-up extraction whose width is no number
.subckt core VSS out in
X0 out in VSS VSS sky130_fd_pr__nfet_01v8 w=two l=4
.ends core
