* bight_vref_core without the hold net
.subckt bight_vref_core VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS nbias ngate
X1 VR VH VSS halver
X2 VH VREF VSS lpf
X3 VDD VSS timer startup
.ends
