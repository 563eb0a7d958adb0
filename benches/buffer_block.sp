bight-vref buffer block: loop margin of vref_buffer alone, fed by the core's stand-ins
xbuffer VDD 0 vref_in VREFBUF sense bufen_level restart pbias vref_buffer
vvdd VDD 0 dc {vdd}

* VREF behind the filter's teraohms and MN6's 2 pF, at the least headroom of the input stage
vvref vref_source 0 dc 0.5
rvref vref_source vref_in 1t
cvref vref_in 0 2p

* one unit of the core's pbias mirror at its typical current (7.2 nA low-power, 29 nA fast)
xpbias pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7 L=8 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
ipbias pbias 0 dc {7.2e-9 * (1 + 3 * fast)}

* enable from the BUFEN pin cell, start-up done
rbufen VDD bufen_level 1k
rrestart restart 0 1k

* the loop broken between VREFBUF and the sense input, as the top cell straps them
vprobe sense VREFBUF dc 0 ac 0
iprobe 0 VREFBUF dc 0 ac 0
iload VREFBUF 0 dc 0
cvrefbuf VREFBUF 0 100p
.option gmin=1e-15 itl1=1000

.control
op
if abs(v(VREFBUF) - v(vref_in)) > 0.05
  echo "VREFBUF does not follow VREF, no figure"
  quit 1
end
let supply_ua = -i(vvdd) * 1e6
echo "buffer_supply_ua = $&supply_ua"
let offset_mv = (v(VREFBUF) - v(vref_in)) * 1e3
echo "block_offset_mv = $&offset_mv"

* loop gain by tian's double injection, for each load current and capacitance
set worst_margin = 180
foreach load 0 10u
  alter iload dc = $load
  foreach capacitance 10p 100p
    alter cvrefbuf = $capacitance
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
echo "block_pm_deg = $worst_margin"
.endc
.end
