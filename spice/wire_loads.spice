* estimated wire loads of the schematic, at about 0.1 fF per um of route to the substrate,
* with route lengths estimated for a core of about 0.03 mm2
.subckt bight_vref_wires VDD VSS vptat node2 pbias nbias VR VH VREF timer
cvptat vptat VSS 10f
cnode2 node2 VSS 5f
cpbias pbias VSS 15f
cnbias nbias VSS 10f
cvr VR VSS 8f
cvh VH VSS 4f
cvref VREF VSS 6f
ctimer timer VSS 20f
* vref runs shielded; what reaches it from vdd is a fringe estimate
cvdd_vref VDD VREF 0.05f
cvdd_vr VDD VR 0.5f
.ends
