* pin drives and next stages
.param b4=1 b3=0 b2=0 b1=0 b0=0

* static pins follow the supply through 1 kohm
erange range_drive 0 VDD 0 {fast}
rrange range_drive RANGE 1k
etrim4 trim4_drive 0 VDD 0 {b4}
rtrim4 trim4_drive TRIM4 1k
etrim3 trim3_drive 0 VDD 0 {b3}
rtrim3 trim3_drive TRIM3 1k
etrim2 trim2_drive 0 VDD 0 {b2}
rtrim2 trim2_drive TRIM2 1k
etrim1 trim1_drive 0 VDD 0 {b1}
rtrim1 trim1_drive TRIM1 1k
etrim0 trim0_drive 0 VDD 0 {b0}
rtrim0 trim0_drive TRIM0 1k
* the buffer stays off unless a bench raises this gain to 1
ebufen bufen_drive 0 VDD 0 0
rbufen bufen_drive BUFEN 1k

* loads
xvref_load 0 VREF 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vibias IBIAS ibias_load 0
cvrefbuf VREFBUF 0 100p
xibias_load ibias_load ibias_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
