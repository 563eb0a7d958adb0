.subckt vref_cgbc VDD VSS RANGE vptat nbias ngate node2 pbias IBIAS VR
* range decode
XMI1 rangeb RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area
XMI2 rangeb RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area

* v-to-i pair
XMP1 node1 node1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; overdrive near 3.4 vptat, hvt moves the zero-TC point of VR down to 1.07 V
XMP2U1 node2 node1 vptat vptat sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; MP2 is two MP1 units, ratio 2 leaves no weak-inversion equilibrium
XMP2U2 node2 node1 vptat vptat sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; MP2 unit, separate instance keeps the bin of MP1

* gate regulation
XMP0 nbias node2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 ; copy of MP1, holds node2 at node1
XMN0 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ; mirror master, diode on node3, one unit keeps its pole high and the loop hides its noise
XCV1 node2 VDD sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 ; dominant pole at node2, all to VDD so that node2 follows ripple above the loop bandwidth and MP0 injects no current
XCV2 node2 VDD sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 ; one of four squares, the kit draws MIM plates up to 30 um
XCV3 node2 VDD sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 ; one of four squares
XCV4 node2 VDD sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 ; one of four squares

* fast range compensation
XCVA cfast VDD sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1 ; 2.4 pF in two squares, fast-range crossover near 27 kHz keeps 54 degrees at the cold end, so start-up rings out within 20 us
XCVB cfast VDD sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1 ; second square of the fast-range copy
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
XMN1S1 node1 ngate mn1s1 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; 6 x 6 array of the 2/4 unit, 36 times its area for flicker noise at VREF
XMN1S2 mn1s1 ngate mn1s2 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MN1
XMN1S3 mn1s2 ngate mn1s3 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MN1
XMN1S4 mn1s3 ngate mn1s4 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MN1
XMN1S5 mn1s4 ngate mn1s5 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MN1
XMN1S6 mn1s5 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MN1
XMN2S1 node2 ngate mn2s1 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; matches MN1, same 6 x 6 array
XMN2S2 mn2s1 ngate mn2s2 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MN2
XMN2S3 mn2s2 ngate mn2s3 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MN2
XMN2S4 mn2s3 ngate mn2s4 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MN2
XMN2S5 mn2s4 ngate mn2s5 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MN2
XMN2S6 mn2s5 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MN2
XMN4S1 mn4_drain ngate mn4s1 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; matches MN1, feeds the pbias diode
XMN4S2 mn4s1 ngate mn4s2 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MN4
XMN4S3 mn4s2 ngate mn4s3 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MN4
XMN4S4 mn4s3 ngate mn4s4 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MN4
XMN4S5 mn4s4 ngate mn4s5 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MN4
XMN4S6 mn4s5 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ; one of six series segments of MN4
XMN4C pbias VR mn4_drain VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ; cascode from VR holds MN4 near the MN1 drain voltage, so pbias moving 70 mV with RANGE leaves the MN4 to MN1 ratio alone

* output mirror diode
XMP4 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=168 L=8 nf=24 ; 24 units, 7 nA each, weak inversion keeps vdsat low

* low-power share of the pbias diode
XMP4L pbias gdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.8 L=8 nf=1 ; low-power range only, MP4 runs at a lower vsd there and would give MP5 about 1 % more current, 1.8 % at ff_hot
XMS9 gdiode RANGE pbias VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ; joins the gate to pbias in the low-power range, lvt passes pbias at ss_cold
XMS10 gdiode rangeb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; parks it off in the fast range

* bias output
XMP7 IBIAS pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=98 L=8 nf=14 ; 14 units, 100 nA with the drain near 0.7 V once the MN4 cascode took the extra DIBL current out of pbias
.ends
