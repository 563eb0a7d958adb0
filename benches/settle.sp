bight-vref settle: filtered VREF to 0.1 % of its dc value after power-up, with the precharge
.include $ROOT/spice/bight_vref.spice
.include $ROOT/benches/harness.spice
xdut VDD 0 RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS BUFEN VREFBUF bight_vref
vvdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
cload VREF 0 1p

.control
option gmin=1e-15
op
let vref_dc = v(VREF)
let supply_level = v(VDD)
if i(vibias) < 20e-9
  echo "operating point at zero current, no figure"
  quit 1
end
set vref_dc_text = "$&vref_dc"
set supply_text = "$&supply_level"
save v(VREF) i(vibias)

* klu runs the transient about three times faster on the extracted core; the operating point
* above keeps the default solver, because klu does not find it at ss_cold
option klu

* 10 us ramp at gmin 1e-15, the same at 1e-12, then a 10 ms ramp timed from its start
set case = 0
set ramp_text = 10e-6
foreach figure t_vref_ms t_vref_gmin12_ms t_vref_slow_ramp_ms
  if $case = 1
    option gmin=1e-12
  end
  if $case = 2
    option gmin=1e-15
    alter @vvdd[pwl] = [ 0 0 10m $supply_text ]
    set ramp_text = 0
  end
  tran 1u 110m 0 2u
  let last = length(v(VREF)) - 1
  if i(vibias)[last] < 20e-9
    echo "core ends at zero current, no figure"
    quit 1
  end
  let end_error_pct = abs(v(VREF)[last] / $vref_dc_text - 1) * 100
  echo "vref_end_error_pct = $&end_error_pct"
  if end_error_pct < 0.1
    let error = abs(v(VREF) / $vref_dc_text - 1)
    meas tran t_outside when error=1e-3 cross=last
    let settle_ms = (t_outside - $ramp_text) * 1e3
    echo "$figure = $&settle_ms"
  end
  let next_case = $case + 1
  set case = "$&next_case"
end
.endc
.end
