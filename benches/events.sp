bight-vref events: power-up with BUFEN high and a kick, then BUFEN, pin and supply events one after another, each read 120 ms later against the dc value of its new state
.include $ROOT/spice/bight_vref.spice
xdut VDD 0 RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS BUFEN VREFBUF bight_vref
* at ss_cold the operating point needs more than the default 100 iterations, and the fallback lands
* on the zero-current state
.option gmin=1e-15 itl1=1000

* events in run order, numbered as in the design notes:
* BUFEN fall, 4 runt on the msb, 6 dip to 1.0 V for 1 us, 5 dip to 0 V for 20 us,
* 3 trim lsb with a 1 ms edge, 2 trim msb with 10 ns edges, 1 range toggle, BUFEN rise
* the kick and the first event wait for the release after power-up, which comes at 95.5 ms at the latest
* (ff_hot, fast range); every later event follows the reading of the one before
.param t_settled=110m t_wait=120m gap=20u
.param t_kick={t_settled + 10u}
.param t_bufen_fall={t_kick + 1m}
.param t_runt={t_bufen_fall + t_wait + gap}
.param t_dip_1v={t_runt + t_wait + gap}
.param t_dip_0v={t_dip_1v + t_wait + gap}
.param t_lsb={t_dip_0v + t_wait + gap}
.param t_msb={t_lsb + t_wait + gap}
.param t_range={t_msb + t_wait + gap}
.param t_bufen_rise={t_range + t_wait + gap}
.param t_stop={t_bufen_rise + t_wait}
.csparam t_settled={t_settled}
.csparam t_wait={t_wait}
.csparam t_kick={t_kick}
.csparam t_bufen_fall={t_bufen_fall}
.csparam t_runt={t_runt}
.csparam t_dip_1v={t_dip_1v}
.csparam t_dip_0v={t_dip_0v}
.csparam t_lsb={t_lsb}
.csparam t_msb={t_msb}
.csparam t_range={t_range}
.csparam t_bufen_rise={t_bufen_rise}
.csparam t_stop={t_stop}

* supply: 10 us ramp from 0 V, then the two dips
vvdd VDD 0 dc {vdd} pwl(0 0 10u {vdd}
+ {t_dip_1v} {vdd} {t_dip_1v + 100n} 1.0 {t_dip_1v + 1.1u} 1.0 {t_dip_1v + 1.2u} {vdd}
+ {t_dip_0v} {vdd} {t_dip_0v + 1u} 0 {t_dip_0v + 21u} 0 {t_dip_0v + 22u} {vdd})

* pin shapes as a share of the supply; the control section sets their dc values for each state
* the runt falls to a fifth of the supply, past the trigger's falling level of 0.28 to 0.31 VDD
vrange_shape range_shape 0 dc {fast} pwl(0 {fast} {t_range} {fast} {t_range + 10n} {1 - fast})
vmsb_shape msb_shape 0 dc 1 pwl(0 1 {t_runt} 1 {t_runt + 10n} 0.2 {t_runt + 2u} 0.2 {t_runt + 2u + 10n} 1
+ {t_msb} 1 {t_msb + 10n} 0)
vlsb_shape lsb_shape 0 dc 0 pwl(0 0 {t_lsb} 0 {t_lsb + 1m} 1)
vbufen_shape bufen_shape 0 dc 1 pwl(0 1 {t_bufen_fall} 1 {t_bufen_fall + 10n} 0
+ {t_bufen_rise} 0 {t_bufen_rise + 10n} 1)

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
bbufen bufen_drive 0 v = {vdd} * v(bufen_shape)
rbufen bufen_drive BUFEN 1k

* kick: 1 pF held at 0 V, then switched onto VREFBUF for the rest of the run
vkick_hold kick_hold 0 pwl(0 {vdd} {t_kick - 20n} {vdd} {t_kick - 10n} 0)
vkick_gate kick_gate 0 pwl(0 0 {t_kick} 0 {t_kick + 10n} {vdd})
xkick_hold kick_node kick_hold 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_switch VREFBUF kick_gate kick_node 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ckick kick_node 0 1p

* loads
xvref_load 0 VREF 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vibias IBIAS ibias_load 0
xibias_load ibias_load ibias_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cload VREF 0 1p
cvrefbuf VREFBUF 0 100p

.control
let start_range = @vrange_shape[dc]
let other_range = 1 - start_range

* dc value of each state: BUFEN high at power-up, BUFEN low, trim lsb set, trim msb cleared,
* the other range, and BUFEN high again in that range
* every op opens a new plot, so the counter and the values live in variables
set state_names = ( bufen_high start lsb msb range bufen_rise )
set vref_dc_list = ( )
set vrefbuf_dc_list = ( )
set state = 0
while $state < 6
  if $state = 1
    alter @vbufen_shape[dc] = 0
  end
  if $state = 2
    alter @vlsb_shape[dc] = 1
  end
  if $state = 3
    alter @vmsb_shape[dc] = 0
  end
  if $state = 4
    alter @vrange_shape[dc] = $&other_range
  end
  if $state = 5
    alter @vbufen_shape[dc] = 1
  end
  op
  let position = $state + 1
  if i(vibias) < 20e-9
    echo "operating point of state $state_names[$&position] at zero current, no figure"
    quit 1
  end
  let vref_value = v(VREF)
  let vrefbuf_value = v(VREFBUF)
  set vref_dc_list = ( $vref_dc_list $&vref_value )
  set vrefbuf_dc_list = ( $vrefbuf_dc_list $&vrefbuf_value )
  set state = "$&position"
end
alter @vbufen_shape[dc] = 1
alter @vlsb_shape[dc] = 0
alter @vmsb_shape[dc] = 1
alter @vrange_shape[dc] = $&start_range

* the whole run in one transient
save v(VREF) v(VREFBUF) v(VDD) v(xdut.xcore.VH) v(xdut.xcore.hold) i(vibias) i(vvdd)
* klu runs the transient about three times faster on the extracted core; the operating points
* above keep the default solver, because klu does not find them at ss_cold
option klu
tran 1u $&t_stop 0 2u
set tran_plot = $curplot
compose vref_dc values $vref_dc_list
compose vrefbuf_dc values $vrefbuf_dc_list

let bias_end = i(vibias)[length(time) - 1]
let bias_na = bias_end * 1e9
echo "ibias_na = $&bias_na"
let hold = v(xdut.xcore.hold)
let hold_high = hold gt v(VDD) / 2

* settling and supply current after power-up with BUFEN high
* the supply current is taken here rather than at the end of the startup bench's 400 us, where the
* buffer has not yet brought VREFBUF up
meas tran bias_settled find i(vibias) at=$&t_settled
let supply_current = -i(vvdd)
let idle_from = t_settled - 20e-6
meas tran idd_settled avg supply_current from=$&idle_from to=$&t_settled
let idd_bufen_ua = idd_settled * 1e6
echo "idd_bufen_ua = $&idd_bufen_ua"
meas tran vref_settled find v(VREF) at=$&t_settled
meas tran vrefbuf_settled find v(VREFBUF) at=$&t_settled
let settled_na = bias_settled * 1e9
echo "ibias_settled_na = $&settled_na"
if bias_settled < 20e-9
  echo "core at zero current after power-up, no settling figure"
else
  let end_error_pct = abs(vref_settled / vref_dc[0] - 1) * 100
  let buffer_end_error_pct = abs(vrefbuf_settled / vrefbuf_dc[0] - 1) * 100
  echo "vref_end_error_bufen_pct = $&end_error_pct"
  echo "vrefbuf_end_error_bufen_pct = $&buffer_end_error_pct"
  if end_error_pct < 0.1
    let error = abs(v(VREF) / vref_dc[0] - 1)
    meas tran t_outside when error=1e-3 cross=last to=$&t_settled
    let settle_ms = (t_outside - 10e-6) * 1e3
    echo "t_vref_bufen_ms = $&settle_ms"
  end
end

* kick: VREFBUF against its value just before
let before_kick = t_kick - 1e-6
meas tran vrefbuf_before_kick find v(VREFBUF) at=$&before_kick
let kick_error = abs(v(VREFBUF) / vrefbuf_before_kick - 1)
let kick_window = (time ge t_kick) * (time le t_bufen_fall)
let kick_peak_pct = vecmax(kick_error * kick_window) * 100
let kick_overshoot_pct = vecmax((v(VREFBUF) / vrefbuf_before_kick - 1) * kick_window) * 100
echo "kick_peak_pct = $&kick_peak_pct"
echo "kick_overshoot_pct = $&kick_overshoot_pct"
meas tran kick_end_error find kick_error at=$&t_bufen_fall
if vrefbuf_before_kick < 0.9 * vref_settled
  echo "VREFBUF is not up before the kick, no kick figure"
else
  if kick_peak_pct < 0.05
    echo "the kick never took VREFBUF outside 0.05 %, no kick figure"
  else
    if kick_end_error > 5e-4
      echo "VREFBUF not back within 0.05 % before BUFEN falls, no kick figure"
    else
      meas tran t_back when kick_error=5e-4 fall=last from=$&t_kick to=$&t_bufen_fall
      let kick_settle_us = (t_back - t_kick) * 1e6
      echo "kick_settle_us = $&kick_settle_us"
    end
  end
end

* every event: the switch open before it, closed again after it, VREF at the reading against the
* dc value of the new state; the BUFEN edges also read VREFBUF
set numbers = ( bufen_fall 4 6 5 3 2 1 bufen_rise )
compose event_times values $&t_bufen_fall $&t_runt $&t_dip_1v $&t_dip_0v $&t_lsb $&t_msb $&t_range $&t_bufen_rise
compose event_states values 1 1 1 1 2 3 4 5
let event = 0
while event < 8
  let position = event + 1
  set name = $numbers[$&position]
  let t_event = event_times[event]
  let t_read = t_event + t_wait
  let dc = vref_dc[event_states[event]]
  let buffer_dc = vrefbuf_dc[event_states[event]]

  let before = t_event - 100e-6
  meas tran hold_before find hold at=$&before
  meas tran supply_before find v(VDD) at=$&before
  meas tran bias_read find i(vibias) at=$&t_read
  meas tran supply_read find v(VDD) at=$&t_read
  meas tran hold_read find hold at=$&t_read
  meas tran vref_read find v(VREF) at=$&t_read
  meas tran vrefbuf_read find v(VREFBUF) at=$&t_read
  let window = (time gt t_event) * (time le t_read)
  let reclosed = vecmax(hold_high * window)
  let read_na = bias_read * 1e9
  let error_pct = abs(vref_read / dc - 1) * 100
  * VREFBUF sits at VSS with BUFEN low, so its error after the fall is taken as a share of VREF
  let buffer_error_pct = abs(vrefbuf_read / buffer_dc - 1) * 100
  if event = 0
    let buffer_error_pct = abs(vrefbuf_read - buffer_dc) / dc * 100
  end

  if event = 0
    echo "vref_dc_bufen_fall_v = $&dc"
    echo "ibias_bufen_fall_na = $&read_na"
    echo "bufen_fall_reclosed = $&reclosed"
  end
  if event = 7
    echo "vref_dc_bufen_rise_v = $&dc"
    echo "vrefbuf_dc_bufen_rise_v = $&buffer_dc"
    echo "ibias_bufen_rise_na = $&read_na"
    echo "bufen_rise_reclosed = $&reclosed"
  end
  if (event > 0) & (event < 7)
    echo "vref_dc_event$numbers[$&position]_v = $&dc"
    echo "ibias_event$numbers[$&position]_na = $&read_na"
    echo "precharge_reclosed_event$numbers[$&position] = $&reclosed"
  end

  set shown = 1
  if hold_before > supply_before / 2
    echo "precharge still closed before event $name, no figure"
    set shown = 0
  end
  if bias_read < 20e-9
    echo "core at zero current at the reading of event $name, no figure"
    set shown = 0
  end
  if reclosed > 0
    if hold_read > supply_read / 2
      echo "precharge still closed at the reading of event $name"
    else
      let half_supply = supply_read / 2
      meas tran t_open when hold=$&half_supply fall=last from=$&t_event to=$&t_read
      let release_ms = (t_open - t_event) * 1e3
      if event = 0
        echo "release_after_bufen_fall_ms = $&release_ms"
      end
      if event = 7
        echo "release_after_bufen_rise_ms = $&release_ms"
      end
      if (event > 0) & (event < 7)
        echo "release_after_event$numbers[$&position]_ms = $&release_ms"
      end
    end
  end

  if $shown > 0
    if event = 0
      echo "vref_bufen_fall_error_pct = $&error_pct"
      echo "vrefbuf_bufen_fall_error_pct = $&buffer_error_pct"
    end
    if event = 7
      echo "vref_bufen_rise_error_pct = $&error_pct"
      echo "vrefbuf_bufen_rise_error_pct = $&buffer_error_pct"
    end
    if (event > 0) & (event < 7)
      echo "vref_event$numbers[$&position]_error_pct = $&error_pct"
    end
  end
  let event = event + 1
end

* waveforms for the datasheet, for each pin and supply event: every 50 us from 5 ms before it to
* the reading, every 1 us around it and around the last opening of the switch; the transient's own
* points would make files of 10 MB
set wr_singlescale
set wr_vecnames
let event = 1
while event < 7
  let position = event + 1
  set run_file = events_run_$numbers[$&position].dat
  set event_file = events_event_$numbers[$&position].dat
  set release_file = events_release_$numbers[$&position].dat
  let t_event = event_times[event]
  let t_read = t_event + t_wait
  let t_release = vecmax(time * hold_high * (time gt t_event) * (time le t_read))
  if t_release > t_read - 1.1e-3
    let t_release = t_read - 1.1e-3
  end
  if t_release < t_event
    let t_release = t_event
  end
  let lin-tstart = t_event - 5e-3
  let lin-tstop = t_read
  let lin-tstep = 50e-6
  linearize v(VDD) v(VREF) v(xdut.xcore.VH) v(xdut.xcore.hold)
  wrdata $run_file v(VDD) v(VREF) v(xdut.xcore.VH) v(xdut.xcore.hold)
  setplot $tran_plot
  let lin-tstart = t_event - 100e-6
  let lin-tstop = t_event + 1e-3
  let lin-tstep = 1e-6
  linearize v(VDD) v(VREF) v(xdut.xcore.VH) v(xdut.xcore.hold)
  wrdata $event_file v(VDD) v(VREF) v(xdut.xcore.VH) v(xdut.xcore.hold)
  setplot $tran_plot
  let lin-tstart = t_release - 100e-6
  let lin-tstop = t_release + 1e-3
  linearize v(VDD) v(VREF) v(xdut.xcore.VH) v(xdut.xcore.hold)
  wrdata $release_file v(VDD) v(VREF) v(xdut.xcore.VH) v(xdut.xcore.hold)
  setplot $tran_plot
  let event = event + 1
end
.endc
.end
