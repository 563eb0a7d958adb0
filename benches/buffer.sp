bight-vref buffer: offset, load regulation, loop margin, supply rejection, noise and coupling to VREF
.include $ROOT/benches/harness.spice
xcore VDD 0 RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS nbias nbias BUFEN bufen_level pbias restart bight_vref_core
xbuffer buffer_supply 0 VREF VREFBUF sense bufen_level restart pbias vref_buffer
vvdd VDD 0 dc {vdd} ac 1
vbuffer_supply VDD buffer_supply 0

* the loop broken between VREFBUF and the sense input, as the top cell straps them
vprobe sense VREFBUF dc 0 ac 0
iprobe 0 VREFBUF dc 0 ac 0
iload VREFBUF 0 dc 0
ivref 0 VREF dc 0 ac 0

* the input stack's nodes, held through 1 F for the coupling measurement and free at 1e-30 F
cforce_n1 xbuffer.n1 force_n1 1e-30
vforce_n1 force_n1 0 dc 0 ac 0
cforce_tail xbuffer.tail force_tail 1e-30
vforce_tail force_tail 0 dc 0 ac 0

* mismatch samples need the offsets alone
vscope scope 0 dc {offset_only}
rscope scope 0 1g
.option gmin=1e-15 itl1=1000

.control
let bias_floor = 20e-9

* buffer off
op
let ibias_na = i(vibias) * 1e9
echo "ibias_na = $&ibias_na"
if i(vibias) < bias_floor
  echo "core at zero current, no figure"
  quit 1
end
let off_na = i(vbuffer_supply) * 1e9
echo "buffer_off_na = $&off_na"
let vrefbuf_off = v(VREFBUF)
echo "vrefbuf_off_v = $&vrefbuf_off"
ac dec 20 10 80e6
let psr_off = -db(v(VREF))
set off_plot = $curplot

* buffer on, no load
alter @ebufen[gain] = 1
op
if i(vibias) < bias_floor
  echo "core at zero current with the buffer on, no figure"
  quit 1
end
let on_ua = i(vbuffer_supply) * 1e6
echo "buffer_on_ua = $&on_ua"
if abs(v(VREFBUF) - v(VREF)) > 0.05
  echo "VREFBUF does not follow VREF, no figure"
  quit 1
end
let offset_none = (v(VREFBUF) - v(VREF)) * 1e3
set offset_none_text = "$&offset_none"
echo "offset_no_load_mv = $&offset_none"
let vref_now = v(VREF)
set vref_text = "$&vref_now"

* full load, the offsets and, for mismatch samples, nothing more
alter iload dc = 10u
op
if i(vibias) < bias_floor
  echo "core at zero current at full load, no figure"
  quit 1
end
let offset_full = (v(VREFBUF) - v(VREF)) * 1e3
echo "offset_full_load_mv = $&offset_full"
let regulation = abs(offset_full - $offset_none_text)
echo "load_regulation_mv = $&regulation"
let worst_offset = abs(offset_full)
if abs($offset_none_text) > worst_offset
  let worst_offset = abs($offset_none_text)
end
echo "buffer_offset_mv = $&worst_offset"
if v(scope) > 0.5
  quit 0
end
alter iload dc = 0

* whole capacitance on VREF, from a current into it at 100 Hz
alter vvdd acmag = 0
alter ivref acmag = 1
ac lin 1 100 100
let vref_cap = 1 / (2 * pi * 100 * mag(v(VREF)))
let vref_cap_pf = vref_cap * 1e12
echo "vref_cap_pf = $&vref_cap_pf"
set vref_cap_text = "$&vref_cap"
alter ivref acmag = 0

* share of each input-stack node in VREF's capacitance, wiring included: the node driven at
* 100 Hz through 1 F with the other held, and VREF free behind the filter's teraohms
alter cforce_n1 = 1
alter cforce_tail = 1
alter vforce_n1 acmag = 1
ac lin 1 100 100
let share_n1 = real(v(VREF) / v(xbuffer.n1))
set share_n1_text = "$&share_n1"
alter vforce_n1 acmag = 0
alter vforce_tail acmag = 1
ac lin 1 100 100
let share_tail = real(v(VREF) / v(xbuffer.tail))
set share_tail_text = "$&share_tail"
alter vforce_tail acmag = 0
alter cforce_n1 = 1e-30
alter cforce_tail = 1e-30
let cap_ff = $share_n1_text * $vref_cap_text * 1e15
echo "vref_cap_n1_ff = $&cap_ff"
let cap_ff = $share_tail_text * $vref_cap_text * 1e15
echo "vref_cap_tail_ff = $&cap_ff"
alter vvdd acmag = 1

ac dec 20 10 80e6
let psr_on = -db(v(VREF))
let psr_buffered = -db(v(VREFBUF))
let psr_change = abs(psr_on - {$off_plot}.psr_off)
let psr_change_max = vecmax(psr_change)
echo "vref_psr_change_db = $&psr_change_max"
let psr_min_large = vecmin(psr_buffered)
echo "vrefbuf_psr_100p_db = $&psr_min_large"
set psr_large_text = "$&psr_min_large"
alter cvrefbuf = 10p
ac dec 20 10 80e6
let psr_buffered = -db(v(VREFBUF))
let psr_min_small = vecmin(psr_buffered)
echo "vrefbuf_psr_10p_db = $&psr_min_small"
let psr_min = psr_min_small
if $psr_large_text < psr_min
  let psr_min = $psr_large_text
end
echo "vrefbuf_psr_min_db = $&psr_min"

* loop gain by tian's double injection, for each load current and capacitance
set worst_margin = 180
foreach load 0 10u
  alter iload dc = $load
  foreach capacitance 10p 100p
    alter cvrefbuf = $capacitance
    alter vvdd acmag = 0
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 20 1 1e9
    set voltage_plot = $curplot
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 20 1 1e9
    let voltage_ratio = -{$voltage_plot}.v(VREFBUF) / {$voltage_plot}.v(sense)
    let loop_current = -i(vprobe)
    let current_ratio = (1 - loop_current) / loop_current
    let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    let gain_db = db(loop_gain)
    let phase_deg = 180 / pi * unwrap(cph(loop_gain))
    meas ac crossover_hz when gain_db=0 fall=1
    meas ac crossover_phase find phase_deg when gain_db=0 fall=1
    let margin = 180 + crossover_phase
    echo "buffer loop at $load and $capacitance: crossover $&crossover_hz Hz, margin $&margin deg"
    if margin < $worst_margin
      set worst_margin = "$&margin"
    end
    alter @iprobe[acmag] = 0
  end
end
echo "buffer_pm_deg = $worst_margin"
alter iload dc = 0
alter vvdd acmag = 1

* vrefbuf noise with 100 pF
alter cvrefbuf = 100p
noise v(VREFBUF) vvdd dec 20 0.1 10
let noise_uv = onoise_total * 1e6
echo "vrefbuf_noise_lf_uv = $&noise_uv"

* drift of those nodes from -40 to 85 C, as a share of VREF through the capacitive divider
option temp = -40
op
if i(vibias) < bias_floor
  echo "core at zero current at -40 C, no drift figure"
  quit 1
end
let cold_n1 = v(xbuffer.n1)
set cold_n1_text = "$&cold_n1"
let cold_tail = v(xbuffer.tail)
set cold_tail_text = "$&cold_tail"
let cold_charge = @m.xbuffer.xm1.msky130_fd_pr__nfet_03v3_nvt[qg]
set cold_charge_text = "$&cold_charge"
option temp = 85
op
if i(vibias) < bias_floor
  echo "core at zero current at 85 C, no drift figure"
  quit 1
end
let shift_n1 = $share_n1_text * (v(xbuffer.n1) - $cold_n1_text) / $vref_text * 100
echo "vref_drift_n1_pct = $&shift_n1"
let shift_tail = $share_tail_text * (v(xbuffer.tail) - $cold_tail_text) / $vref_text * 100
echo "vref_drift_tail_pct = $&shift_tail"
let total_shift = shift_n1 + shift_tail

* the gate charge itself moves with temperature at fixed terminals, so its whole change is printed too
let charge_shift = (@m.xbuffer.xm1.msky130_fd_pr__nfet_03v3_nvt[qg] - $cold_charge_text) / $vref_cap_text / $vref_text * 100
echo "vref_drift_charge_pct = $&charge_shift"
let worst_shift = abs(total_shift)
if abs(shift_n1) > worst_shift
  let worst_shift = abs(shift_n1)
end
if abs(shift_tail) > worst_shift
  let worst_shift = abs(shift_tail)
end
if abs(charge_shift) > worst_shift
  let worst_shift = abs(charge_shift)
end
echo "vref_drift_total_pct = $&total_shift"
echo "vref_coupling_drift_pct = $&worst_shift"
.endc
.end
