.subckt vref_cgbc VDD VSS RANGE vptat nbias ngate node2 pbias IBIAS
* range decode
XMI1 rangeb RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area
XMI2 rangeb RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area

* v-to-i pair
XMP1 node1 node1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; overdrive near 3.4 vptat, hvt moves the zero-TC point of VR down to 1.07 V
XMP2U1 node2 node1 vptat vptat sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; MP2 is two MP1 units, ratio 2 leaves no weak-inversion equilibrium
XMP2U2 node2 node1 vptat vptat sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; MP2 unit, separate instance keeps the bin of MP1

* gate regulation
XMP0 nbias node2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; copy of MP1, holds node2 at node1
XMN0 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ; mirror master, diode on node3
XCC node2 nbias sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 ; miller capacitor, kept small against CV
XCV node2 VDD sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 ; dominant pole at node2, holds MP0 gate to VDD above the loop bandwidth

* fast range compensation
XCVA cfast VDD sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=1 ; 1.4 pF, fast-range crossover near 38 kHz settles start-up in 10 us and leaves 63 degrees
XMS7 cfast RANGE node2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ; node2 sits near 0.3 V at ss_cold, so an nmos pass
XMS8 cfast RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; parks the copies at VDD in the low-power range

* fast range copies
XMP1A node1 gate1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; copy of MP1
XMP1B node1 gate1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; copy of MP1
XMP1C node1 gate1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; copy of MP1
XMP2A1 node2 gate1 vptat vptat sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; copy of an MP2 unit
XMP2A2 node2 gate1 vptat vptat sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; copy of an MP2 unit
XMP2B1 node2 gate1 vptat vptat sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; copy of an MP2 unit
XMP2B2 node2 gate1 vptat vptat sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; copy of an MP2 unit
XMP2C1 node2 gate1 vptat vptat sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; copy of an MP2 unit
XMP2C2 node2 gate1 vptat vptat sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; copy of an MP2 unit
XMP0A nbias gate2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; copy of MP0
XMP0B nbias gate2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; copy of MP0
XMP0C nbias gate2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; copy of MP0

* copy gate switches
XMS1 gate1 RANGE node1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ; lvt passes the low gate level at ss_cold
XMS2 gate1 rangeb node1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; passes the high gate level at ff_hot
XMS3 gate1 RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; parks the copies off in the low-power range
XMS4 gate2 RANGE node2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ; lvt passes the low gate level at ss_cold
XMS5 gate2 rangeb node2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; passes the high gate level at ff_hot
XMS6 gate2 RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; parks the copies off in the low-power range

* nmos mirrors
XMN1 node1 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ; mirror unit, long L for rds
XMN2 node2 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ; mirror unit, matches MN1
XMN4 pbias ngate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ; mirror unit, feeds the pbias diode

* output mirror diode
XMP4 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=168 L=8 nf=24 ; 24 units, 7 nA each, weak inversion keeps vdsat low

* bias output
XMP7 IBIAS pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=84 L=8 nf=12 ; 12 units, 100 nA with the drain near 0.7 V
.ends
