* bight-vref top cell, hand-written; the loop bench breaks the strap from nbias to the mirror gates
.subckt bight_vref VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS
xcore VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS nbias nbias bight_vref_core
.ends
