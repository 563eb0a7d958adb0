* bight-vref top cell, hand-written; wire loads stay in their own subcircuit so the drawn version can drop them
.subckt bight_vref VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS
xcore VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS nbias nbias bight_vref_core
.ends

* nbias drives the mirror gates of the bias loop through ngate, which the loop bench breaks open
.subckt bight_vref_core VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS nbias ngate
xptat VDD VSS RANGE ngate vptat vref_ptat
xcgbc VDD VSS RANGE vptat nbias ngate node2 pbias IBIAS vref_cgbc
xrefgen VDD VSS RANGE pbias VR vref_refgen
xtrimdac VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pbias VR vref_trimdac
xhalver VR VH VSS vref_halver
xlpf VH VREF VSS vref_lpf
xstartup VDD VSS RANGE nbias node2 pbias VR VH VREF vref_startup
xwires VDD VSS vptat node2 pbias nbias VR VH VREF bight_vref_wires
.ends
