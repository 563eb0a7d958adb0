* made-up hand-written core: the core nets are VDD, VSS, VREF, pbias and the inner VR and VH
.subckt bight_vref_core VDD VSS VREF
+ pbias
xref VDD VSS pbias VR ref_cell
xhalf VR VH VSS half_cell
xfilter VH VREF VSS filter_cell
.ends
