bight-vref startup: 10 us supply ramp from 0 V, VR to 1 % and idle current
.include $ROOT/spice/bight_vref.spice
.include $ROOT/benches/harness.spice
xdut VDD 0 RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS BUFEN VREFBUF bight_vref
vvdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
.option gmin=1e-15

.control
let fast_range = @erange[gain]
let bias_floor = 40e-9 * (1 + 3 * fast_range)
let stop = 400e-6 - 250e-6 * fast_range

* final values from the operating point
op
let vr_dc = v(xdut.xcore.VR)
let bias_dc = i(vibias)
if bias_dc < bias_floor
  echo "operating point at zero current, no figure"
  quit 1
end
set vr_dc_text = "$&vr_dc"

* the same with BUFEN high
alter @ebufen[gain] = 1
op
let vr_dc_bufen = v(xdut.xcore.VR)
let bias_dc_bufen = i(vibias)
alter @ebufen[gain] = 0
set bufen_biased = 1
if bias_dc_bufen < bias_floor
  echo "operating point with BUFEN high at zero current, no BUFEN figure"
  set bufen_biased = 0
end
set vr_dc_bufen_text = "$&vr_dc_bufen"

save v(xdut.xcore.VR) v(VREF) v(VDD) i(vvdd) i(vibias)
* klu runs the transient about three times faster on the extracted core; the operating point
* above keeps the default solver, because klu does not find it at ss_cold
option klu
tran 50n $&stop 0 200n
let bias_current = i(vibias)
let bias_end = bias_current[length(bias_current) - 1]
let bias_na = bias_end * 1e9
echo "ibias_na = $&bias_na"
let vr_end = v(xdut.xcore.VR)[length(v(xdut.xcore.VR)) - 1]
if bias_end < bias_floor
  echo "core ends below its bias, no figure"
  quit 1
end
if abs(vr_end / $vr_dc_text - 1) > 0.01
  echo "VR ends away from its operating point, no figure"
  quit 1
end

let error = abs(v(xdut.xcore.VR) / $vr_dc_text - 1)
meas tran t_settle when error=0.01 cross=last
let t_start = (t_settle - 10e-6) * 1e6
let idd = -i(vvdd)
let idle_from = stop - 20e-6
meas tran idd_end avg idd from=$&idle_from to=$&stop
let idd_ua = idd_end * 1e6
echo "t_start_us = $&t_start"
echo "idd_ua = $&idd_ua"

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(VDD) v(xdut.xcore.VR) v(VREF)

* start-up with BUFEN high
if $bufen_biased > 0
  alter @ebufen[gain] = 1
  tran 50n $&stop 0 200n
  let bias_current = i(vibias)
  let bias_end = bias_current[length(bias_current) - 1]
  let bias_bufen_na = bias_end * 1e9
  echo "ibias_bufen_na = $&bias_bufen_na"
  let vr_end = v(xdut.xcore.VR)[length(v(xdut.xcore.VR)) - 1]
  if bias_end < bias_floor
    echo "core ends below its bias with BUFEN high, no BUFEN figure"
  else
    if abs(vr_end / $vr_dc_bufen_text - 1) > 0.01
      echo "VR ends away from its operating point with BUFEN high, no BUFEN figure"
    else
      let error = abs(v(xdut.xcore.VR) / $vr_dc_bufen_text - 1)
      meas tran t_settle_bufen when error=0.01 cross=last
      let t_start_bufen = (t_settle_bufen - 10e-6) * 1e6
      echo "t_start_bufen_us = $&t_start_bufen"
    end
  end
end
.endc
.end
