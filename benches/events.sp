bight-vref events: power-up, one pin change or supply dip, VREF against the dc value of the new state
.include $ROOT/spice/bight_vref.spice
xdut VDD 0 RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS BUFEN VREFBUF bight_vref
* at ss_cold the operating point needs more than the default 100 iterations, and the fallback lands
* on the zero-current state
.option gmin=1e-15 itl1=1000

* 1 range toggle, 2 trim msb with 10 ns edges, 3 trim lsb with a 1 ms edge,
* 4 runt on the msb, 5 dip to 0 V for 20 us, 6 dip to 1.0 V for 1 us
* the runt falls to a fifth of the supply, past the trigger's falling level of 0.28 to 0.31 VDD
* the event waits for the release, which comes about 90 ms after power-up with ff devices and high capacitors
.param t_event=100m
.param range_end={event == 1 ? 1 - fast : fast}
.param msb_end={event == 2 ? 0 : 1}
.param msb_low={event == 2 ? 0 : event == 4 ? 0.2 : 1}
.param lsb_end={event == 3 ? 1 : 0}
.param dip_level={event == 5 ? 0 : event == 6 ? 1.0 : vdd}
.param dip_edge={event == 5 ? 1u : 100n}
.param dip_width={event == 5 ? 20u : 1u}

* supply, 10 us ramp from 0 V, then the dip
vvdd VDD 0 dc {vdd} pwl(0 0 10u {vdd} {t_event} {vdd} {t_event + dip_edge} {dip_level}
+ {t_event + dip_edge + dip_width} {dip_level} {t_event + 2 * dip_edge + dip_width} {vdd})

* pin shapes as a share of the supply; the dc value is the state after the event
vrange_shape range_shape 0 dc {range_end} pwl(0 {fast} {t_event} {fast} {t_event + 10n} {range_end})
vmsb_shape msb_shape 0 dc {msb_end} pwl(0 1 {t_event} 1 {t_event + 10n} {msb_low}
+ {t_event + 2u} {msb_low} {t_event + 2u + 10n} {msb_end})
vlsb_shape lsb_shape 0 dc {lsb_end} pwl(0 0 {t_event} 0 {t_event + 1m} {lsb_end})

* pins from a supply of their own through 1 kohm, so a dip leaves them where they are
brange range_drive 0 v = {vdd} * v(range_shape)
rrange range_drive RANGE 1k
btrim4 trim4_drive 0 v = {vdd} * v(msb_shape)
rtrim4 trim4_drive TRIM4 1k
rtrim3 0 TRIM3 1k
rtrim2 0 TRIM2 1k
rtrim1 0 TRIM1 1k
btrim0 trim0_drive 0 v = {vdd} * v(lsb_shape)
rtrim0 trim0_drive TRIM0 1k
rbufen 0 BUFEN 1k

* loads
xvref_load 0 VREF 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vibias IBIAS ibias_load 0
xibias_load ibias_load ibias_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cload VREF 0 1p
cvrefbuf VREFBUF 0 100p

.control
let t_event = 100e-3
let t_read = t_event + 120e-3

* dc value of the state after the event
op
let vref_dc = v(VREF)
let bias_dc = i(vibias)
if bias_dc < 20e-9
  echo "operating point at zero current, no figure"
  quit 1
end
set vref_dc_text = "$&vref_dc"
echo "vref_dc_v = $&vref_dc"

* power-up and event in one transient
save v(VREF) v(xdut.xcore.VH) v(xdut.xcore.hold) v(VDD) i(vibias)
* klu runs the transient about three times faster on the extracted core; the operating point
* above keeps the default solver, because klu does not find it at ss_cold
option klu
tran 1u $&t_read 0 2u
let last = length(v(VREF)) - 1
let bias_end = i(vibias)[last]
let bias_na = bias_end * 1e9
echo "ibias_na = $&bias_na"
if bias_end < 20e-9
  echo "core ends at zero current, no figure"
  quit 1
end

* the switch must have opened before the event, or the run shows nothing
let hold = v(xdut.xcore.hold)
let before = t_event - 100e-6
meas tran hold_before find hold at=$&before
meas tran supply_before find v(VDD) at=$&before
if hold_before > supply_before / 2
  echo "precharge still closed at the event, no figure"
  quit 1
end

* did the event close the switch again, and when did it open
let hold_high = hold gt v(VDD) / 2
let after = hold_high * (time gt t_event)
let reclosed = vecmax(after)
echo "precharge_reclosed = $&reclosed"
if reclosed > 0
  let hold_end = v(xdut.xcore.hold)[last]
  if hold_end > v(VDD)[last] / 2
    echo "precharge still closed at the reading"
  else
    let half_supply = v(VDD)[last] / 2
    meas tran t_open when hold=$&half_supply fall=last
    let release_ms = (t_open - t_event) * 1e3
    echo "release_after_event_ms = $&release_ms"
  end
end

let error_pct = abs(v(VREF)[last] / $vref_dc_text - 1) * 100
echo "vref_event_error_pct = $&error_pct"

* waveforms for the datasheet: every 50 us over the run, every 1 us around the event and the last opening
* of the switch; the transient's own 110k points would make files of 10 MB
let t_release = vecmax(time * hold_high)
if t_release > t_read - 1.1e-3
  let t_release = t_read - 1.1e-3
end
set wr_singlescale
set wr_vecnames
let lin-tstart = 0
let lin-tstop = t_read
let lin-tstep = 50e-6
linearize v(VDD) v(VREF) v(xdut.xcore.VH) v(xdut.xcore.hold)
wrdata events_run.dat v(VDD) v(VREF) v(xdut.xcore.VH) v(xdut.xcore.hold)
setplot tran1
let lin-tstart = t_event - 100e-6
let lin-tstop = t_event + 1e-3
let lin-tstep = 1e-6
linearize v(VDD) v(VREF) v(xdut.xcore.VH) v(xdut.xcore.hold)
wrdata events_event.dat v(VDD) v(VREF) v(xdut.xcore.VH) v(xdut.xcore.hold)
setplot tran1
let lin-tstart = t_release - 100e-6
let lin-tstop = t_release + 1e-3
linearize v(VDD) v(VREF) v(xdut.xcore.VH) v(xdut.xcore.hold)
wrdata events_release.dat v(VDD) v(VREF) v(xdut.xcore.VH) v(xdut.xcore.hold)
.endc
.end
