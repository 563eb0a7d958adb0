.subckt vref_buffer VDD VSS VREF VREFBUF sense bufen_level restart pbias
* enable once bufen is high and the core is biased
XE1 bufenb bufen_level VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area
XE2 bufenb bufen_level VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area
XE3 en bufenb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; nor of bufenb and restart
XE4 en restart VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; nor of bufenb and restart
XE5 en bufenb ne5 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; series pair, twice the width
XE6 ne5 restart VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; series pair, twice the width
XE7 enb en VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area
XE8 enb en VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; static logic

* pbias leg into the local nmos master
XB1 nleg pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7 L=8 nf=1 ; one core mirror unit, 7 nA low-power
XB2 nleg pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7 L=8 nf=1 ; second unit, 14 nA in all, four times in the fast range
XB3 nb enb nleg VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; opens the leg while the buffer is off
XB4 nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; local mirror master, unit of every nmos source here
XB5 nb enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; holds every local source off

* input pair, native 3.3 V devices in weak inversion
XM1 n1 VREF tail VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ; 3.3 V oxide, no gate current, native threshold leaves the tail room under VREF, longest L modelled, 4.5 um2 keeps the drift of its charge and nodes under 0.1 % of VREF
XM2 n2 sense tail VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ; matches XM1
XMT1 tail nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; tail, one unit
XMT2 tail nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; tail, second unit, a third of it feeds the cascode bias
XMT3 tail enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; parks the tail at VSS while off, so the input gate sees a quiet node

* cascodes keep the input drains off VDD
XMC1 pm vc n1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ; wide, so its source sits about 0.1 V under vc
XMC2 g vc n2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ; matches XMC1, same drain voltage on both inputs
XB6 nvc pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7 L=8 nf=1 ; third unit of the pbias leg feeds the cascode bias diode
XB7 vc enb nvc VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; opens that branch while off
XMV vc vc tail VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ; narrow diode on the tail, vc follows the tail
XMV2 vc enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; turns the cascodes off while off
XCV VSS vc VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=15 nf=1 ; 1.9 pF holds vc against the overlap of XMC1 to pm, so the input drain stays off VDD

* pmos mirror
XM3 pm pm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=20 nf=1 ; longest L modelled holds the offset from the VSD step to XM4, the small gate keeps the mirror pole, lvt for headroom at ss_cold
XM4 g pm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=20 nf=1 ; matches XM3
XM5 pm en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ; holds the mirror off while off, long so its leakage at ff_hot stays far under the 10 nA of the pair

* dominant pole on the follower gate
XCG1 g VSS sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1 ; 4.6 pF in four squares, loop crossover well under the follower pole with 100 pF
XCG2 g VSS sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1 ; one of four squares
XCG3 g VSS sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1 ; one of four squares
XCG4 g VSS sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1 ; one of four squares
XMG g enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ; parks the follower gate at VSS while off, long for the same leakage as XM5

* output follower from vdd and its pull-down
XMH nh enb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ; header cuts the follower's leakage while off
XMF nh g VREFBUF VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ; sources the load, weak inversion at the quiescent current, standard threshold lifts g so XMC2 stays saturated at ff_hot
XMQ VREFBUF nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; quiescent pull-down, one unit
XMQ2 VREFBUF nb VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=8 nf=10 ; twenty units more, 0.3 uA low-power sets the follower's gm for the kick
XMO VREFBUF enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; pulls VREFBUF to VSS while off
.ends
