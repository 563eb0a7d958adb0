* made-up extraction: two fingers of one device, one with drain and source swapped,
* a finger of another width, a finger of another length, and a capacitor
.subckt core VDD VSS out in
X0 out in VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=2 l=4
X1 VSS in out VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=2 l=4
X2 out in VSS VSS sky130_fd_pr__nfet_01v8 ad=1.5k pd=2.58 as=0.29 ps=2.58 w=3 l=4
X3 out in VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=8
X4 out VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 out VDD 1.5f
.ends core
