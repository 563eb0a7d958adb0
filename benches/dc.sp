bight-vref dc: operating point, line regulation, range step and ptat match
.include $ROOT/spice/bight_vref.spice
.include $ROOT/benches/harness.spice
xdut VDD 0 RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS BUFEN VREFBUF bight_vref
vvdd VDD 0 {vdd}
* the sweep keeps the default itl2. newton does not converge from one supply point to the next even
* in 1000 iterations at ss_cold, so every point falls back to a fresh solution, and a higher limit
* only delays that
.option gmin=1e-15
* every device current is saved, because the extraction renumbers the halver and MP6 devices;
* scripts/halver_share.tcl finds them by their nets after the run
.option savecurrents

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
let line_pct = (vecmax(vref_sweep) - vecmin(vref_sweep)) / (0.36 * op1.vref_value) * 100
echo "line_pct_v = $&line_pct"

* both ranges at code 10000
alter @erange[gain] = 0
op
if i(vibias) < 20e-9
  echo "core at zero current in the low-power range, no figure"
  quit 1
end
let vptat_low = v(VDD) - v(xdut.xcore.vptat)
let vref_low = v(VREF)
echo "vptat_low_v = $&vptat_low"
set vptat_low_text = "$&vptat_low"
set vref_low_text = "$&vref_low"
alter @erange[gain] = 1
op
if i(vibias) < 20e-9
  echo "core at zero current in the fast range, no figure"
  quit 1
end
let vptat_fast = v(VDD) - v(xdut.xcore.vptat)
echo "vptat_fast_v = $&vptat_fast"
let vptat_match = abs(vptat_fast / $vptat_low_text - 1) * 100
echo "vptat_match_pct = $&vptat_match"
let range_step = abs(v(VREF) / $vref_low_text - 1) * 100
echo "range_step_pct = $&range_step"

* both ranges at code 11111, and the operating point of the run's range for the halver's share
alter @etrim3[gain] = 1
alter @etrim2[gain] = 1
alter @etrim1[gain] = 1
alter @etrim0[gain] = 1
foreach range 0 1
  alter @erange[gain] = $range
  op
  if i(vibias) < 20e-9
    echo "core at zero current at code 11111, no figure"
    quit 1
  end
  if $range = 0
    let vref_code31_low = v(VREF)
    set vref_code31_low_text = "$&vref_code31_low"
  else
    let range_step_code31 = abs(v(VREF) / $vref_code31_low_text - 1) * 100
    echo "range_step_code31_pct = $&range_step_code31"
  end
  if $range = $range_text
    let vr_top = v(xdut.xcore.VR)
    echo "vr_code31_v = $&vr_top"
    set filetype = ascii
    write code31_op.raw
  end
end
.endc
.end
