bight-vref ripple: VREF's and VH's mean under 50 mV of triangle ripple on the supply at 100 kHz and at 1 MHz, after power-up and release
.include $ROOT/spice/bight_vref.spice
.include $ROOT/benches/harness.spice
xdut VDD 0 RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS BUFEN VREFBUF bight_vref

* timeline: 10 us ramp from 0 V, release at most 96 ms after power-up, 5 ms at 100 kHz from
* 110 ms, 1 ms at 1 MHz from 117 ms, end of the transient with the second burst
.param t_low=110m burst_low=5m period_low=10u
.param t_high=117m burst_high=1m period_high=1u
.param amplitude=50m

* supply ramp and two bursts of triangle ripple
* a sin source sets no breakpoints, so at the 2 us maximum step a 1 MHz sine is sampled at one
* phase and reaches the core as a dc step. each burst is a pwl repeated from its first peak, which
* puts a breakpoint on every vertex, and a negative copy one burst later returns it to zero. the
* pair keeps its breakpoints after it cancels, and a millisecond at 1 MHz costs as many time points
* as 35 ms of the power-up, so the 1 MHz burst comes last and lasts 1 ms
vvdd vsupply 0 dc {vdd} pwl(0 0 10u {vdd})
vlow_on vlow1 vsupply dc 0
+ pwl(0 0 {period_low/4} {amplitude} {3*period_low/4} {-amplitude} {5*period_low/4} {amplitude})
+ r={period_low/4} td={t_low}
vlow_off vlow2 vlow1 dc 0
+ pwl(0 0 {period_low/4} {-amplitude} {3*period_low/4} {amplitude} {5*period_low/4} {-amplitude})
+ r={period_low/4} td={t_low + burst_low}
vhigh_on vhigh1 vlow2 dc 0
+ pwl(0 0 {period_high/4} {amplitude} {3*period_high/4} {-amplitude} {5*period_high/4} {amplitude})
+ r={period_high/4} td={t_high}
vhigh_off VDD vhigh1 dc 0
+ pwl(0 0 {period_high/4} {-amplitude} {3*period_high/4} {amplitude} {5*period_high/4} {-amplitude})
+ r={period_high/4} td={t_high + burst_high}

.control
option gmin=1e-15
let fast_range = @erange[gain]
let bias_floor = 40e-9 * (1 + 3 * fast_range)

op
if i(vibias) < bias_floor
  echo "operating point at zero current, no figure"
  quit 1
end
let supply_level = v(VDD)
set supply_text = "$&supply_level"

save v(VREF) v(xdut.xcore.VH) v(xdut.xcore.hold) i(vibias)
* klu runs the transient about three times faster on the extracted core; the operating point
* above keeps the default solver, because klu does not find it at ss_cold
option klu
* the shift of VH's mean is about 0.1 mV, below the 0.5 mV to which the default reltol lets each
* newton solve stop on VH, and with it the 1 MHz figure read 0.009 % high (tt, low-power)
option reltol=1e-4
tran 1u 118m 0 2u

let last = length(v(VREF)) - 1
let bias_na = i(vibias)[last] * 1e9
echo "ibias_na = $&bias_na"
if i(vibias)[last] < bias_floor
  echo "core ends below its bias, no figure"
  quit 1
end

* the switch must have opened before the first burst: hold low over the millisecond before it
let hold = v(xdut.xcore.hold)
meas tran hold_before max hold from=109m to=110m
if hold_before > 0.5 * $supply_text
  echo "precharge switch still closed before the ripple, no figure"
  quit 1
end
let half_supply = 0.5 * $supply_text
meas tran t_release when hold=$&half_supply fall=last to=110m
let release_ms = t_release * 1e3
echo "release_ms = $&release_ms"

* time the switch spends closed during the bursts, and the millisecond after the first
let closed = hold gt 0.5 * $supply_text
meas tran closed_low integ closed from=110m to=116m
meas tran closed_high integ closed from=117m to=118m
let closed_us = (closed_low + closed_high) * 1e6
echo "precharge_closed_us = $&closed_us"

* VREF before each burst, and at the end of it: the last millisecond of the first burst and the
* one after it, the last half of the second
let vref = v(VREF)
meas tran vref_before_low avg vref from=109m to=110m
meas tran vref_low avg vref from=114m to=116m
meas tran vref_before_high avg vref from=116m to=117m
meas tran vref_high avg vref from=117.5m to=118m
meas tran vref_drift_start avg vref from=104m to=105m
let shift_low = (vref_low / vref_before_low - 1) * 100
let shift_high = (vref_high / vref_before_high - 1) * 100
let shift_total = (vref_high / vref_before_low - 1) * 100
let drift = (vref_before_low / vref_drift_start - 1) * 100
echo "vref_shift_100k_pct = $&shift_low"
echo "vref_shift_1m_pct = $&shift_high"
echo "vref_shift_total_pct = $&shift_total"
echo "vref_drift_5ms_pct = $&drift"
let worst = abs(shift_low)
if abs(shift_high) > worst
  let worst = abs(shift_high)
end
echo "vref_ripple_shift_pct = $&worst"

* VH at the end of each burst (the last millisecond at 100 kHz, the last half at 1 MHz) against
* the millisecond before it. VH takes most of its shift within 0.1 ms, while VREF follows through
* the filter over seconds to hours. at ss_cold a slow part of the shift is still growing when the
* 1 MHz burst ends, so that figure reads low there (design notes, Supply ripple on VH)
let vh = v(xdut.xcore.VH)
meas tran vh_before_low avg vh from=109m to=110m
meas tran vh_low avg vh from=114m to=115m
meas tran vh_before_high avg vh from=116m to=117m
meas tran vh_high avg vh from=117.5m to=118m
let vh_shift_low = (vh_low / vh_before_low - 1) * 100
let vh_shift_high = (vh_high / vh_before_high - 1) * 100
echo "vh_shift_100k_pct = $&vh_shift_low"
echo "vh_shift_1m_pct = $&vh_shift_high"
let vh_worst = abs(vh_shift_low)
if abs(vh_shift_high) > vh_worst
  let vh_worst = abs(vh_shift_high)
end
echo "vh_ripple_shift_pct = $&vh_worst"
.endc
.end
