bight-vref dc: operating point, line regulation, ptat match and halver load
.include $ROOT/spice/bight_vref.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/benches/harness.spice
xdut VDD 0 RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS bight_vref
vvdd VDD 0 {vdd}
.option gmin=1e-15

.control
let fast_range = @erange[gain]
set range_text = "$&fast_range"

* operating point at code 10000
op
let bias_current = i(vibias)
let bias_na = bias_current * 1e9
echo "ibias_na = $&bias_na"
if bias_current < 20e-9
  echo "core at zero current, no figure"
  quit 1
end
let vref_value = v(VREF)
let vr_value = v(xdut.xcore.VR)
let vptat_value = v(VDD) - v(xdut.xcore.vptat)
echo "vref_v = $&vref_value"
echo "vr_v = $&vr_value"
echo "vptat_v = $&vptat_value"

* line regulation over the supply range
dc vvdd 1.62 1.98 0.01
let sweep_bias = i(vibias)
if vecmin(sweep_bias) < 20e-9
  echo "core leaves its bias during the supply sweep, no figure"
  quit 1
end
let vref_sweep = v(VREF)
let last = length(vref_sweep) - 1
let line_pct = abs(vref_sweep[last] - vref_sweep[0]) / (0.36 * op1.vref_value) * 100
echo "line_pct_v = $&line_pct"

* ptat voltage in both ranges
alter @erange[gain] = 0
op
let vptat_low = v(VDD) - v(xdut.xcore.vptat)
echo "vptat_low_v = $&vptat_low"
set vptat_low_text = "$&vptat_low"
alter @erange[gain] = 1
op
let vptat_fast = v(VDD) - v(xdut.xcore.vptat)
echo "vptat_fast_v = $&vptat_fast"
let vptat_match = abs(vptat_fast / $vptat_low_text - 1) * 100
echo "vptat_match_pct = $&vptat_match"

* halver load against mp6 at code 11111, in the run's range
alter @erange[gain] = $range_text
alter @etrim3[gain] = 1
alter @etrim2[gain] = 1
alter @etrim1[gain] = 1
alter @etrim0[gain] = 1
op
let halver = abs(@m.xdut.xcore.xhalver.xmu1.msky130_fd_pr__pfet_01v8_lvt[id])
let mp6 = abs(@m.xdut.xcore.xrefgen.xmp6.msky130_fd_pr__pfet_01v8_lvt[id])
let mp6 = mp6 + abs(@m.xdut.xcore.xrefgen.xmp6a.msky130_fd_pr__pfet_01v8_lvt[id])
let mp6 = mp6 + abs(@m.xdut.xcore.xrefgen.xmp6b.msky130_fd_pr__pfet_01v8_lvt[id])
let mp6 = mp6 + abs(@m.xdut.xcore.xrefgen.xmp6c.msky130_fd_pr__pfet_01v8_lvt[id])
let halver_pct = halver / mp6 * 100
let vr_top = v(xdut.xcore.VR)
echo "vr_code31_v = $&vr_top"
echo "halver_pct = $&halver_pct"
.endc
.end
