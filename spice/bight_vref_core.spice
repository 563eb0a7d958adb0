* bight-vref core, hand-written; the drawn cell of layout/bight_vref_core.tcl
* nbias drives the mirror gates of the bias loop through ngate, which the loop bench breaks open
.subckt bight_vref_core VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS nbias ngate
+ BUFEN bufen_level pbias restart
* pins, each judged by level, and every edge empties the release timer
xpin_range VDD VSS nbias RANGE range_level timer vref_pin
xpin_trim4 VDD VSS nbias TRIM4 trim4_level timer vref_pin
xpin_trim3 VDD VSS nbias TRIM3 trim3_level timer vref_pin
xpin_trim2 VDD VSS nbias TRIM2 trim2_level timer vref_pin
xpin_trim1 VDD VSS nbias TRIM1 trim1_level timer vref_pin
xpin_trim0 VDD VSS nbias TRIM0 trim0_level timer vref_pin
xpin_bufen VDD VSS nbias BUFEN bufen_level timer vref_pin

xptat VDD VSS range_level ngate vptat vref_ptat
xcgbc VDD VSS range_level vptat nbias ngate node2 pbias IBIAS VR vref_cgbc
xrefgen VDD VSS range_level pbias VR vref_refgen
xtrimdac VDD VSS trim4_level trim3_level trim2_level trim1_level trim0_level pbias VR vref_trimdac
xhalver VR VH VSS vref_halver
xlpf VH VREF VSS vref_lpf
xstartup VDD VSS range_level nbias node2 pbias VR VH VREF timer hold restart vref_startup
.ends
