* bight-vref top cell, hand-written; the loop bench breaks the strap from nbias to the mirror gates,
* and the buffer bench breaks the one from VREFBUF to the buffer's sense input
.subckt bight_vref VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS BUFEN VREFBUF
xcore VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS nbias nbias BUFEN bufen_level pbias restart bight_vref_core
xbuffer VDD VSS VREF VREFBUF VREFBUF bufen_level restart pbias vref_buffer
.ends
