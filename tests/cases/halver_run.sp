* made-up run deck around the core, as signoff writes it
.include cells.spice
.subckt bight_vref VDD VSS VREF
xcore VDD VSS VREF nbias bight_vref_core
.ends
xvref_load 0 VREF 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdut VDD 0 VREF bight_vref
vvdd VDD 0 1.98
.control
op
.endc
.end
