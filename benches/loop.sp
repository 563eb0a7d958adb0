bight-vref loop: bias-loop phase margin by Tian's double injection at the gate of MN1
.include $ROOT/spice/bight_vref.spice
.include $ROOT/benches/harness.spice
vvdd VDD 0 {vdd}
* at ss_cold the operating point needs more than the default 100 iterations
.option gmin=1e-15 itl1=1000

* the loop broken between nbias and ngate; the ptat sink sits on the mn1 side so every loop path crosses it
xdut VDD 0 RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS nbias ngate BUFEN bufen_level pbias restart bight_vref_core
xbuffer VDD 0 VREF VREFBUF VREFBUF bufen_level restart pbias vref_buffer
vprobe ngate nbias dc 0 ac 0
iprobe 0 nbias dc 0 ac 0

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
