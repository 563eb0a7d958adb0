.subckt vref_startup VDD VSS RANGE nbias node2 pbias VR VH VREF timer hold restart
* range decode
XMI1 rangeb RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area
XMI2 rangeb RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, minimum area

* core kick
XMK1 kup1 VR VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ; one of four series segments, L = 80 keeps the pull-up near 6 nA at ff_hot with VR up and 4 nA at ss_cold with VR down
XMK2 kup2 VR kup1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ; one of four series segments
XMK3 kup3 VR kup2 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ; one of four series segments
XMK4 kick VR kup3 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ; one of four series segments
XMK5 kick nbias ksense VSS sky130_fd_pr__nfet_01v8 W=1.68 L=8 nf=1 ; under half a core unit, ends the kick within about 1 us once the core is biased
XMK6 ksense VR VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=8 nf=1 ; in series, so a high nbias alone cannot end the kick
XCK kick VDD sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 ; 160 fF, the kick follows the supply ramp and fires before its end at 1.62 V

* kick drivers
XMK7 node2 kick VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ; about 100 uA pulls the mp0 gate and its 3.7 pF down within 0.1 us, leaks 2 pA at ff_hot
XMK8 pbias kick VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ; about 6 uA slews the pbias gate area in a few us, weak so that pbias does not undershoot far

* timer current
XMT1 tref hold tn1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; cuts the timer current once released
XMT2 tn1 nbias tn2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ; a few nA, W of 0.5 because W = 0.42 at L = 20 fails the ss model check
XMT3 tn2 nbias tn3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ; series copy, quarters the current in the fast range
XMT4 tn3 nbias tn4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ; series copy
XMT5 tn4 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ; series copy
XMT6 tn2 rangeb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; shorts the three copies in the low-power range
XMT7 tref tref VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=4 ; mirror input
XMT8 tn5 tref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ; one of 8 series segments, 1/2560 of the input gives about 9 pA
XMT9 tn6 tref tn5 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ; one of 8 series segments
XMT10 tn7 tref tn6 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ; one of 8 series segments
XMT11 tn8 tref tn7 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ; one of 8 series segments
XMT12 tn9 tref tn8 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ; one of 8 series segments
XMT13 tn10 tref tn9 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ; one of 8 series segments
XMT14 tn11 tref tn10 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ; one of 8 series segments
XMT15 timer tref tn11 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ; one of 8 series segments

* timing capacitor
XC1A timer VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 ; 2 pF in four squares, release about 40 ms after bias at ss_cold
XC1B timer VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 ; one of four squares, the kit draws MIM plates up to 30 um
XC1C timer VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 ; one of four squares
XC1D timer VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 ; one of four squares

* timer reset while the core is out of bias
XMR1 restartb kick VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ; lvt, trips on the 0.8 V that the kick reaches at ss_cold
XMR2 restartb kick VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ; weak pull-up puts the trip point well below VDD/2
XMR3 restart restartb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, full swing for the reset
XMR4 restart restartb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; static logic
XMRS timer restart VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; driven to VDD, beats the latch pull-up at recovery from a dip, L = 4 keeps its ff_hot leak far below the timer current

* trip latch
XML1 hold timer VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; trip inverter
XML2 hold timer VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; trip inverter
XML3 timer hold VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ; regenerative pull-up, weak so that the reset wins

* switch driver
XMD1 swg hold VR VR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ; parks the open switch gate on VR, a quiet level
XMD2 swg hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; closes the switch until release

* precharge switch
XMS VREF swg VH VH sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ; shortest lvt gate keeps the release step small, well on VH
.ends
