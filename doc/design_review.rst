Design review
=============

The plan was reviewed before any circuit was drawn. Reviewers who had no part in it read the requirements and the plan and worked concrete cases through by hand: headroom, range, stability and start-up at the worst corner, and the budgets. A second reading of the plan later added three cases on the VREF precharge (R8 to R10). Each case that held is kept below with its severity, the fix, and the run that covers it. The state column gives the last run of each case. Runs named "signoff run" are `signoff run signoff/vref.toml` in CI over tt, ss_cold and ff_hot in both ranges, which since the layout simulates the extracted core. A figure from the schematic says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - VR window too wide. A zero-TC VR of 1.15 V at typical becomes 1.26 V at ss_cold, so VREF reaches 0.63 V. The short and narrow bins of pfet_01v8_lvt make it worse.
     - high
     - VR at zero TC between 1.03 and 1.07 V at typical. MP6 and the halver use W of 1 um or more and L of 8 um or more.
     - dc bench prints vr_v beside vref_v; rows vref_nominal and vref_every_corner. Run: signoff run, met. VR is 1.048 V at tt and VREF spans 0.492 to 0.555 V over the corners (extracted).
   * - R2
     - Supply rejection from 1 to 80 MHz summed to 30.3 dB, because the core path and the direct coupling to VREF are capacitive and in phase there.
     - high
     - Cb/Ca of 64 or more, and VDD-to-VREF coupling of Cb/256 or less.
     - psr bench, row psr, and `make coupling`. Run: signoff run, met (least 46.4 dB, ff_hot, low-power, extracted, as on the schematic with estimated wire loads). The extracted capacitance from VDD to VREF is 0.53 fF against the budget of 7.8 fF.
   * - R3
     - Trim step larger than planned at low codes, because ILSB is a fixed current and MP6 carries only 63 % of its current at code 00000.
     - medium
     - ILSB is 2.3 % of the MP6 current at code 10000, and the range covers every corner and sample with codes to spare.
     - trim bench, rows tc_trimmed and tc_mismatch. Run: signoff run, met (at most 33.5 ppm/C at the corners and 36.6 ppm/C over the mismatch samples, extracted). The search ends at codes 17 to 19 at the corners and over the samples. A code sweep of the first design at typical outside CI (low-power, -40 to 85 C) moves the TC by 13 to 29 ppm/C per code, and the zero-TC crossing lies between codes 16 and 17, with 16 codes below and 14 above.
   * - R4
     - The halver current grows about six times from 27 to 85 C, to 7 % of MP6 at ff_hot with code 11111, which bends VR at the hot end.
     - medium
     - The halver carries 1 % or less of MP6 at ff_hot with code 11111. Benches set gmin to 1e-15.
     - dc bench, row halver_share at every corner in both ranges. The extraction numbers the devices anew, so scripts/halver_share.tcl finds the halver and MP6 by their nets in each run's own netlist. Run: `signoff sim signoff/vref.toml dc --corner tt,ss_cold,ff_hot`, met on the extracted core. At ff_hot the halver carries 0.71 % of the MP6 current in the low-power range and 0.18 % in the fast range (halver_pct), at tt 0.26 % and 0.066 %, and at ss_cold 0.018 % and 0.0046 %. Before the layout the schematic with estimated wire loads gave 0.71 % at ff_hot in the low-power range (signoff run).
   * - R5
     - RANGE changes the inversion level of the PTAT pair, moving VPTAT by 3.7 % and the TC by about 69 ppm/C between the ranges.
     - high
     - Three gate-switched copies of each PTAT device, so every current density is the same in both ranges.
     - dc bench prints vptat_match_pct; the trim bench applies the low-power code in the fast range. Run: signoff run, 0.002 to 0.016 % (extracted), and tc_trimmed met in both ranges.
   * - R6
     - VREF takes seconds at typical and days at ss_cold to settle after power-up, because MP7 at VSG = 0 conducts almost nothing.
     - high
     - A precharge switch from VH to VREF, closed while the core comes up, with its junctions in a well tied to VH.
     - settle bench, t_vref_ms at gmin of 1e-15 and 1e-12, and row vref_precharged. Run: signoff run, 1.14 to 23.7 ms (extracted), and the two gmin values agree within 0.24 ms.
   * - R7
     - Refgen headroom checked at the wrong corner. At ss, 1.62 V and 85 C with code 11111, VR reaches about 1.30 V, and MP5 can leave saturation.
     - high
     - MP5 and the trim legs keep a saturation voltage of 0.15 V or less at 85 C.
     - dc, psr, startup and loop benches once at ss, 1.62 V, 85 C, code 11111, outside CI. Run on the first design, not repeated since: VR 1.220 V (low-power), least PSR 62.7 dB, start-up 34.6 us and 10.0 us, phase margin 84.3 and 70.0 degrees, all limits of those rows met. A single-block deck of the core showed MP5 keeping 0.40 V against a saturation voltage of 0.05 V.
   * - R8
     - The halver cannot charge VREF before the switch opens. At ss_cold it carries picoamperes, so 1 pF alone has a time constant of milliseconds, and an early release leaves VREF low for days.
     - high
     - The halver carries 50 pA at ss_cold, and the switch opens after VREF has settled (release delay under R10). The settle bench compares VREF with its dc value under a 1 pF load.
     - settle bench, row vref_precharged (VREF within 0.1 % of its dc value 110 ms after power-up). Run: signoff run, met; at ss_cold VREF is within 0.1 % at 23.5 ms (low-power) and 23.7 ms (fast), and ends 0.022 % from its dc value (extracted).
   * - R9
     - VREF does not follow a trim code change at -40 C, because the precharge switch stays open. A real trim then misreads the cold value.
     - high
     - Every edge of a TRIM or RANGE pin closes the precharge again for the whole release delay (see 9 and 11 below). In simulation every reading of the trim search is a fresh operating point.
     - trim bench, and events bench cases 2 and 3 (TRIM MSB change with 10 ns edges, TRIM LSB change with a 1 ms edge), rows vref_after_msb_step and vref_after_lsb_ramp. Before the pin cells, a code step from 10000 to 11000 at ss_cold (a transient outside CI) raised VH by 18.4 mV while VREF moved by 4 uV in 30 ms.
   * - R10
     - With a slow supply ramp the precharge ends before VR reaches its final value.
     - high
     - The release timer opens the switch well after a 10 ms ramp has ended.
     - settle bench, t_vref_slow_ramp_ms with a 10 ms ramp, and row vref_precharged. Run: signoff run, VREF within 0.1 % 9.4 to 32.4 ms after the ramp starts at every corner, before the switch opens (extracted). The switch opens 53.7 to 95.4 ms after power-up, latest at ff_hot in the fast range, where the reset devices of the seven pin cells leak on the timer node (ripple bench, release_ms, `signoff sim signoff/vref.toml ripple --corner tt,ss_cold,ff_hot`, extracted). On the schematic, before the BUFEN pin, it opened 46 to 72 ms after an event.

Review of the events change
---------------------------

The plan's Events section and the cells as first built were reviewed again, by hand from the netlists and the kit's model behaviour, looking for failures at events, limits and mode changes and against the budgets. The five findings that held follow, numbered as in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - 8
     - VH misses 30 dB at 100 kHz in the fast range. Node 2 sat 9 to 14 % off VDD above the loop bandwidth, and MP0 turned that into current. A VR capacitor large enough to fix it alone would break startup_fast at ss_cold.
     - high
     - CC merged into CV, so node 2 follows VDD above the loop bandwidth and MP0 injects nothing. 6 pF from VR to VSS against the junction coupling, sized with the fast-range gm of MP6 (about 1.5 us).
     - ripple bench, rows vref_ripple, vh_ripple and ripple_no_precharge at every corner and in both ranges. psr bench prints vh_psr_hf_db (stretch row vh_psr_hf). startup bench, row startup_fast at ss_cold. Run: signoff run, met, and startup_fast is 15.8 us at ss_cold (extracted). The bursts are triangle ripple of 50 mV peak, 5 ms at 100 kHz and 1 ms at 1 MHz, after the slowest release. The mean of VREF moves by 0.0089 % or less (ff_hot, low-power) and that of VH by 0.0265 % or less (tt, low-power, at 1 MHz), and the switch stays open, at every corner and in both ranges (`signoff sim signoff/vref.toml ripple --corner tt,ss_cold,ff_hot`, extracted). Until this run the bench sampled a 1 MHz sine at its 2 us step, which applied a supply step instead of ripple (design notes, Design failures). At ss_cold the 1 MHz figure reads low, because part of VH's shift builds up over several milliseconds (design notes, Supply ripple on VH). VH kept 33.1 dB or more from 100 kHz to 80 MHz on the schematic (`make schematic`), but only 26.4 dB on the extracted core (ff_hot, fast), so the stretch row vh_psr_hf is missed there. The extraction adds 0.15 pF from VH to VR against 0.68 pF from VH to VSS, most of it in the wells of the halver. VREF keeps 64.7 dB or more at 10 MHz.
   * - 9
     - A temperature change moves VH with no edge, and MP7 takes tens of minutes at -40 C to carry it to VREF, so a tester's cold reading is stale.
     - high
     - At each temperature the tester writes the code, toggles TRIM0 twice, waits 120 ms and reads VREF, with no power cycle. The datasheet states the filter's time constant at -40 C.
     - The tester sequence is in the trim script's description and in the README. events bench case 3 (TRIM LSB change with a 1 ms edge), row vref_after_lsb_ramp. The datasheet (Trim) states the time constant at -40 C: 397 s at tt, 1045 s with ss devices and 17.8 s with ff devices, from the filter run of the model bench on the extracted core.
   * - 10
     - A dip detector set by a VDD level fires on ripple at the 1.62 V floor and keeps the filter shorted.
     - high
     - A dip is the loss of bias: the kick node of the start-up cell rises only when nbias or VR has collapsed, with a capacitor and a weak pull-up as width filter and a restoring stage with a low trip point.
     - events bench cases 5 (0 V for 20 us) and 6 (1.0 V for 1 us), rows vref_after_dip_0v and vref_after_dip_1v. ripple bench at ss_cold (1.62 V), row ripple_no_precharge. Run: signoff run, met. On the extracted core VREF is within 0.013 % after the dip to 0 V and within 0.018 % after the 1 us dip to 1.0 V, which leaves the core biased and fires at no corner (on the schematic it fired at tt and ff_hot). The switch never closes during the ripple at ss_cold.
   * - 11
     - Capacitive edge detectors miss slow pin edges, so a slow MSB change leaves VH 18.4 mV from a VREF that holds the old code.
     - medium
     - Each pin goes through a static CMOS Schmitt trigger, and an XOR of its level with a delayed copy empties the timer on every edge.
     - events bench cases 1 to 4 (RANGE toggle, MSB with 10 ns edges, LSB with a 1 ms edge, runt to 0.2 VDD on the MSB), rows vref_after_range_toggle, vref_after_msb_step, vref_after_lsb_ramp and vref_after_runt. Run: signoff run, met, with VREF within 0.042 % of its new dc value 120 ms after each event (ss_cold, MSB change, low-power, extracted).
   * - 12
     - The halver has no range copies, so its share of MP6 falls from 0.71 % to 0.18 % at ff_hot with code 11111, nearly all of the 0.2 % range budget.
     - medium
     - The step was traced to MN4 against MN1 (drain-induced barrier lowering) and MP4 against MP5, which the halver share partly offsets. MN4 has a cascode from VR, and a small share of the pbias diode is switched in for the low-power range. The halver has no range copies.
     - dc bench prints range_step_pct (row vref_range_step) and range_step_code31_pct at every corner. Run: signoff run, met, 0.017 % or less at code 10000 (ff_hot), and 0.14 % with code 11111 at ff_hot (extracted).
   * - 13
     - Temperature drift reaches VREF through the buffer's input gate. A thin-oxide PMOS pair sized for 3 mV of offset puts 0.3 to 0.45 pF between VREF and a tail that moves about 0.13 V over temperature, and a tail parked at VDD while off carries the supply ripple into VREF.
     - high
     - The input gate's capacitance sits on a quiet node, and no node coupled to VREF follows VDD while BUFEN is low.
     - buffer bench prints the capacitance from VREF to each buffer node, the VREF shift that each node's drift from -40 to 85 C implies, their sum and the change of the input gate's charge, row vref_coupling_drift. Run: signoff run in CI at commit c516380, met, 0.074 % or less (extracted core and buffer, each coupling measured by AC with its wiring; 0.066 % on the buffer's schematic before). The native pair of 4.5 um2 a side that this allows leaves the offset over mismatch at 7.6 mV sigma, so row buffer_offset_mismatch is out of reach and listed (design notes, Buffered output).
   * - 14
     - The buffer's rows need about 27 CPU-minutes when each BUFEN edge and the kick start from their own power-up.
     - high
     - BUFEN edges and the kick are appended to an events run that has already settled.
     - events bench, one run a corner and range: power-up with BUFEN high, the kick, BUFEN falling, the six events and BUFEN rising, each read 120 ms after it. Rows vref_bufen_fall, vrefbuf_bufen_fall, vref_bufen_rise, vrefbuf_bufen_rise, kick_low_power and kick_fast. Run: signoff run in CI at commit c516380, met, 0.075 % or less after the BUFEN edges (tt, low-power) and the kick back in 40.1 us (low-power) and 11.6 us (fast) at worst (extracted core and buffer). The events bench still takes 126 to 139 CPU-minutes, and CI took 43 minutes, then 39 and 40 minutes after the trim and dc benches were made faster, against the aim of 30 (design notes, Verification time).
   * - 15
     - Power-up with BUFEN high loads the start-up path, and no bench ran start-up with BUFEN high.
     - high
     - The buffer takes its bias from one pbias leg into a local mirror, turned on once the start-up cell no longer asserts restart. The startup and settle benches also run with BUFEN high.
     - startup bench with BUFEN high, rows startup_bufen_low_power and startup_bufen_fast. The events run powers up with BUFEN high and reads VREF and VREFBUF 110 ms later, rows vref_precharged_bufen and vrefbuf_precharged_bufen, and the supply current, rows idd_bufen_low_power and idd_bufen_fast. Run: signoff run in CI at commit c516380, met: start-up in 52.0 us (ss_cold, low-power) and 18.7 us (tt, fast), and after the start-up change (row 18) in 48.3 us and 17.1 us (ss_cold and ff_hot, `signoff sim`), VREF and VREFBUF within 0.024 % at 110 ms, 1.87 / 7.54 uA at tt (extracted core and buffer). The settle bench runs with BUFEN low only, to keep its CPU time.
   * - 16
     - The trim sets the slope only, so a constant offset of the buffer stays in VREFBUF.
     - medium
     - The spread of VREFBUF is that of VREF plus the offset rows. VREFBUF gets a trim search of its own, so only the offset's drift enters its TC.
     - buffer bench, rows buffer_offset and buffer_offset_mismatch. trim bench with BUFEN high reads VREFBUF, rows vrefbuf_tc and vrefbuf_tc_stretch. Run: signoff run in CI at commit c516380, met, 39.6 ppm/C at worst (ff_hot, fast) and 30.6 / 33.1 ppm/C at tt (extracted core and buffer).
   * - 17
     - A 3 dB rule on VREF's least PSR cannot see the band above 1 kHz, where the buffer could cost 16 to 22 dB unseen.
     - medium
     - VREF's PSR with BUFEN high and low is compared at every frequency point, within 3 dB.
     - buffer bench, row vref_psr_buffered. Run: signoff run in CI at commit c516380, missed on the drawn buffer with 3.25 dB at ff_hot in the low-power range. After the start-up change (row 18) met, 2.94 dB at worst (ss_cold, fast, `signoff sim` of the buffer bench, extracted core and buffer). On the buffer's schematic it was 1.72 dB at worst (design notes, Split pbias copies in the first buffer drawing).
   * - 18
     - Fast-range start-up checked only at three corners: 21.7 us at ff, 1.98 V, -40 C.
     - medium
     - 2.4 pF fast CV copy, 160 fF kick capacitor, wider kick sense.
     - rows startup_fast_ends, phase_margin_ends. Run: signoff sim, met, 17.7 us, 54.8 degrees.
