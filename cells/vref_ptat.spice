.subckt vref_ptat VDD VSS RANGE nbias vptat
* range decode
XMI1 rangeb RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area
XMI2 rangeb RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area

* composite pair
XMQ1 vptat vgate VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=8 nf=2 ; two units, long L keeps vptat close to ptat in this kit
XMQ2 vgate vgate vptat vptat sky130_fd_pr__pfet_01v8 W=35 L=8 nf=5 ; five units, N = 2.5 with K = 2 gives about 100 mV

* fast range copies
XMQ1A vptat gfast VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=8 nf=2 ; copy of MQ1, same density in the fast range
XMQ1B vptat gfast VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=8 nf=2 ; copy of MQ1, same density in the fast range
XMQ1C vptat gfast VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=8 nf=2 ; copy of MQ1, same density in the fast range
XMQ2A vgate gfast vptat vptat sky130_fd_pr__pfet_01v8 W=35 L=8 nf=5 ; copy of MQ2, same density in the fast range
XMQ2B vgate gfast vptat vptat sky130_fd_pr__pfet_01v8 W=35 L=8 nf=5 ; copy of MQ2, same density in the fast range
XMQ2C vgate gfast vptat vptat sky130_fd_pr__pfet_01v8 W=35 L=8 nf=5 ; copy of MQ2, same density in the fast range

* copy gate switch
XMS1 gfast RANGE vgate VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=2 ; lvt passes the low gate level at ss_cold, wide so the copy gates add no loop pole
XMS2 gfast rangeb vgate VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=2 ; passes the high gate level at ff_hot, wide for the same reason
XMS3 gfast RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; parks the copies off in the low-power range

* current sink
XMNQS1 vgate nbias mnqs1 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; matches MN1, same current and the same 6 x 6 array
XMNQS2 mnqs1 nbias mnqs2 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MNQ
XMNQS3 mnqs2 nbias mnqs3 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MNQ
XMNQS4 mnqs3 nbias mnqs4 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MNQ
XMNQS5 mnqs4 nbias mnqs5 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MNQ
XMNQS6 mnqs5 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MNQ
.ends
