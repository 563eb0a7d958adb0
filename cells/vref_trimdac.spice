.subckt vref_trimdac VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pbias VR

* bit 4
XMI4N trimb4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area
XMI4P trimb4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area
XMS4N gate4 TRIM4 pbias VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ; passes pbias at ff_hot
XMS4P gate4 trimb4 pbias VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ; lvt passes pbias at ss_cold
XMS4U gate4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; parks the leg off when the bit is low
XML4 VR gate4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=112 L=8 nf=16 ; 16 units of the MP5 device

* bit 3
XMI3N trimb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area
XMI3P trimb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area
XMS3N gate3 TRIM3 pbias VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ; passes pbias at ff_hot
XMS3P gate3 trimb3 pbias VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ; lvt passes pbias at ss_cold
XMS3U gate3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; parks the leg off when the bit is low
XML3 VR gate3 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=56 L=8 nf=8 ; 8 units of the MP5 device

* bit 2
XMI2N trimb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area
XMI2P trimb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area
XMS2N gate2 TRIM2 pbias VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ; passes pbias at ff_hot
XMS2P gate2 trimb2 pbias VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ; lvt passes pbias at ss_cold
XMS2U gate2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; parks the leg off when the bit is low
XML2 VR gate2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=8 nf=4 ; 4 units of the MP5 device

* bit 1
XMI1N trimb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area
XMI1P trimb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area
XMS1N gate1 TRIM1 pbias VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ; passes pbias at ff_hot
XMS1P gate1 trimb1 pbias VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ; lvt passes pbias at ss_cold
XMS1U gate1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; parks the leg off when the bit is low
XML1 VR gate1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=8 nf=2 ; 2 units of the MP5 device

* bit 0
XMI0N trimb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area
XMI0P trimb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area
XMS0N gate0 TRIM0 pbias VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ; passes pbias at ff_hot
XMS0P gate0 trimb0 pbias VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ; lvt passes pbias at ss_cold
XMS0U gate0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; parks the leg off when the bit is low
XML0 VR gate0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7 L=8 nf=1 ; 1 unit of the MP5 device
.ends
