* estimated wire loads of the schematic: about 0.1 fF per um of minimum metal 1 to 2 to the substrate,
* with the routes placed from the floorplan of the plan (core 120 x 100 um)
.subckt bight_vref_wires VDD VSS vptat pbias nbias VR VH VREF
cvptat vptat VSS 10f
cpbias pbias VSS 15f
cnbias nbias VSS 10f
cvr VR VSS 8f
cvh VH VSS 4f
cvref VREF VSS 6f
* vref runs shielded; what reaches it from vdd is a fringe estimate
cvdd_vref VDD VREF 0.05f
cvdd_vr VDD VR 0.5f
.ends
