.subckt vref_pin VDD VSS nbias PIN LEVEL TIMER
* schmitt trigger
XMN1 sn PIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; lower stack device, L = 0.5 cuts leakage at ff_hot
XMN2 pinb PIN sn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; upper stack device
XMN3 VDD pinb sn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; feedback, lifts the rising threshold near 0.6 VDD
XMP1 sp PIN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; upper stack device, twice the nmos width for mobility
XMP2 pinb PIN sp VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; lower stack device
XMP3 VSS pinb sp VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; feedback, lowers the falling threshold near 0.3 VDD

* clean level for the decoders
XMN4 LEVEL pinb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; static logic, drives the range or trim decoder
XMP4 LEVEL pinb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; static logic

* delay, falling edges starved by nbias
XMP5 early LEVEL VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; fast rise
XMN5 early LEVEL starve1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; switch above the starving device
XMN6 starve1 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ; a tenth of a core unit, about 5 us across 60 fF in the low-power range
XC1 early VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 ; 50 fF sets the delay
XMP7 delayed early VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; fast rise
XMN7 delayed early starve2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; switch above the starving device
XMN8 starve2 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ; same as XMN6, so both edges see the same delay
XC2 delayed VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 ; 50 fF sets the delay

* restore the delayed edge
XMN9 lateb delayed VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; static logic
XMP9 lateb delayed VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; static logic
XMN10 late lateb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; static logic
XMP10 late lateb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; static logic

* level and delayed level differ for one delay after every edge
XMN11 pulse lateb LEVEL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; passes LEVEL while late is low
XMP11 pulse late LEVEL VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; passes LEVEL while late is low
XMN12 pulse late pinb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; passes the inverted level while late is high
XMP12 pulse lateb pinb VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; passes the inverted level while late is high

* timer reset
XMN13 TIMER pulse VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; empties 2 pF in well under a microsecond, L = 4 keeps its ff_hot leak far below the timer current
.ends
