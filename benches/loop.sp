bight-vref loop: bias-loop phase margin by Tian's double injection at the gate of MN1
.include $ROOT/spice/wire_loads.spice
vvdd VDD 0 {vdd}
.option gmin=1e-15

* the top cell's wiring, with the loop broken between nbias and ngate
xptat VDD 0 RANGE ngate vptat vref_ptat
xcgbc VDD 0 RANGE vptat nbias ngate node2 pbias IBIAS vref_cgbc
xrefgen VDD 0 RANGE pbias VR vref_refgen
xtrimdac VDD 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pbias VR vref_trimdac
xhalver VR VH 0 vref_halver
xlpf VH VREF 0 vref_lpf
xstartup VDD 0 RANGE nbias node2 pbias VR VH VREF vref_startup
xwires VDD 0 vptat node2 pbias nbias VR VH VREF bight_vref_wires

* the ptat sink sits on the mn1 side so every loop path crosses the break
vprobe ngate nbias dc 0 ac 0
iprobe 0 nbias dc 0 ac 0

* static pins and loads
erange range_drive 0 VDD 0 {fast}
rrange range_drive RANGE 1k
etrim4 trim4_drive 0 VDD 0 1
rtrim4 trim4_drive TRIM4 1k
rtrim3 0 TRIM3 1k
rtrim2 0 TRIM2 1k
rtrim1 0 TRIM1 1k
rtrim0 0 TRIM0 1k
xvref_load 0 VREF 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vibias IBIAS ibias_load 0
xibias_load ibias_load ibias_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
op
let bias_current = i(vibias)
let bias_na = bias_current * 1e9
echo "ibias_na = $&bias_na"
if bias_current < 20e-9
  echo "core at zero current, no figure"
  quit 1
end

* voltage injection
alter @vprobe[acmag] = 1
ac dec 40 1 1e9

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1e9

* return ratios combined, positive at dc for negative feedback
let voltage_ratio = -ac1.v(nbias) / ac1.v(ngate)
let loop_current = -ac2.i(vprobe)
let current_ratio = (1 - loop_current) / loop_current
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * unwrap(cph(loop_gain))
meas ac loop_dc_db find gain_db at=1
meas ac crossover_hz when gain_db=0 fall=1
meas ac crossover_phase find phase_deg when gain_db=0 fall=1
let pm = 180 + crossover_phase
echo "pm_deg = $&pm"
.endc
.end
