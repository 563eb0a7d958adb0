bight-vref startup: 10 us supply ramp from 0 V, VR to 1 % and idle current
.include $ROOT/spice/bight_vref.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/benches/harness.spice
vvdd VDD 0 pwl(0 0 10u {vdd})
.option gmin=1e-15
.save v(xdut.VR) i(vvdd) i(vibias)

.control
let fast_range = @erange[gain]
let stop = 400e-6 - 300e-6 * fast_range
tran 50n $&stop 0 200n
let vr_final = v(xdut.VR)[length(v(xdut.VR)) - 1]
let ibias = i(vibias)
let ibias_final = ibias[length(ibias) - 1]
let ibias_na = ibias_final * 1e9
echo "ibias_na = $&ibias_na"
if ibias_final < 20e-9
  echo "core ends at zero current, no figure"
  quit 1
end

let error = abs(v(xdut.VR) / vr_final - 1)
meas tran t_settle when error=0.01 cross=last
let t_start = (t_settle - 10e-6) * 1e6
let idd = -i(vvdd)
meas tran idd_end avg idd from=$&stop-20e-6 to=$&stop
let idd_ua = idd_end * 1e6
echo "t_start_us = $&t_start"
echo "idd_ua = $&idd_ua"
.endc
.end
