Design notes
============

These notes keep every design failure met while the schematic and the layout were built, with its cause and fix, and the places where the circuit moved away from the plan. Figures come from simulations in ngspice 45 on sky130A. Each names the netlist it comes from: the schematic, or the extracted layout of the core. Figures marked as a signoff run in the sections before Layout come from the schematic with estimated wire loads, in the last CI run before the layout; the Layout section gives the extracted ones. Where a figure comes from a bench of the project, the bench and corner are named; the rest come from single-block decks that are not part of the project.

Departures from the plan
------------------------

V-to-I pair in pfet_01v8_hvt
   The plan put MP1 and MP2 in pfet_01v8_lvt. In this kit the subthreshold voltage difference of the PTAT pair grows only as about T^0.3 to T^0.8, not as T, so the bias current is less than proportional to mu T^2. With an lvt pair the zero-TC point of VR sat at 1.14 to 1.17 V, above the 1.03 to 1.07 V window. An hvt pair (W = 1 um, L = 20 um) moves it to 1.07 V at tt. In that first design VR at code 10000 was 1.069 V at tt, 1.127 V at ss_cold and 1.010 V at ff_hot (dc bench, low-power range). The drawn core gives 1.048 V, 1.111 V and 0.985 V (dc bench, extracted, signoff run in CI).

Second compensation capacitor
   The Miller capacitor CC alone, from node 2 to the ground-referenced node 3, let supply ripple above the loop bandwidth reach node 2, and VR showed -4 dB of rejection at 100 kHz. CV, a MIM capacitor from node 2 to VDD, sets the dominant pole and holds the gate of MP0 to VDD above the loop bandwidth. A switched copy of CV keeps the crossover in the fast range, where the first fast-range cut, with CV alone, had only 45 degrees of margin. CC was later merged into CV (see Supply ripple on VH below), so node 2 now has capacitance to VDD alone.

Loop topology
   Node 2 drives the gate of MP0, MP0 feeds MN0, and MN0 is the diode master of every NMOS mirror (node 3, nbias). MP1 is diode-connected, and the loop holds node 2 at node 1 so MN1 and MN2 see equal drain voltages. MP2 is two MP1 units. pbias is made by the diode MP4 from MN4, and every PMOS mirror (MP5, the trim legs, the IBIAS leg) hangs on it.

Halver
   Each half of the halver is 20 series pfet_01v8_lvt segments of W = 1 um and L = 20 um with a common gate, one device of W/L = 1/400. A regular pfet_01v8 carries only 10 to 60 fA at ss_cold, too little to charge VREF. An lvt device of W/L = 1/20 takes 14 % of the MP6 current at ff_hot. At 1/400 the halver takes 0.71 % of MP6 at ff_hot with code 11111 (dc bench, ff_hot, low-power range) and 0.27 % at tt. At tt it carries about 0.86 nA, above the plan's 0.7 nA, because VR sat at 1.07 V in that design rather than lower in the window.

Release of the VREF precharge
   The plan released the precharge a fixed short delay after the core biased. The start-up cell instead holds the switch closed until a bias-derived current has charged a 2 pF MIM capacitor. The halver needs about 20 ms at ss_cold to bring VREF within 0.1 % through the switch, and a 10 ms supply ramp must be over before release. The switch opens 46 to 72 ms after an event (events bench, every corner and both ranges) and within 85 ms of power-up at the three corners, about 90 ms with ff devices and high capacitors. The events bench checks that the switch is open before its event at 100 ms. The settle bench shows VREF within 0.1 % of its dc value 0.94 to 18.9 ms after a 10 us ramp, at every corner and in both ranges, with the same result at gmin of 1e-12 and 1e-15 (settle bench at each corner). After a 10 ms ramp it takes 9.4 to 27.4 ms from the start of the ramp, still before release.

Trim step
   A sweep of every code at tt in the low-power range (single deck outside CI, five temperatures from -40 to 85 C) moves the box TC by 29 ppm/C per code at code 00000 and by 13 ppm/C at code 11111, inside the plan's 30 ppm/C. The TC is least between codes 16 and 17 (27.9 ppm/C at 17), where the curvature of VR sets the floor. The search picks code 16 (35 ppm/C) because the cold reading at 17 is 0.08 mV below the hot one. That sweep was run on the first design. With the MN4 cascode and the larger mirrors the search ends at code 18 at tt (29.5 ppm/C, signoff run), and the sweep has not been repeated.

Spread of VREF
   In the first design the untrimmed VREF spread by 4.2 % (low-power) and 3.0 % (fast) sigma/mean over 30 mismatch samples at tt (trim bench, signoff run), above the plan's 2 %, with codes 15 to 20. The 6 x 6 mirror arrays, sized for noise, also cut the mismatch: the spread is now 1.3 % (low-power) and 0.8 % (fast), and the trim finds codes 17 to 19 for every sample (trim bench, signoff run in CI). The specification asks only that the spread be reported.

Events
   MN6 holds VREF behind a filter of teraohms or more, so VREF follows a change of VH only while the precharge switch is closed. Every event therefore empties the release timer, which closes the switch again for the whole release delay. Each of RANGE and TRIM4 to TRIM0 goes through a pin cell (vref_pin): a static CMOS Schmitt trigger, a clean level for the decoders, two nbias-starved delay stages and a transmission-gate XOR of the level and its delayed copy. The XOR output is high for a few microseconds after every edge of the level, in either direction and at any edge rate, and drives an nfet that empties the timer capacitor. The trigger switches at 0.61 to 0.63 VDD rising and 0.28 to 0.31 VDD falling over the three corners (single-cell deck outside CI), so a runt that crosses the falling level makes one event on the way down and one on the way back. A supply dip is seen as loss of bias, not as a VDD level. The kick node of the start-up cell rises only when nbias or VR has collapsed and VDD - VR exceeds a PMOS threshold, and its 50 fF capacitor and weak pull-up filter the width. A restoring stage (an lvt inverter with a weak pull-up, then a static inverter) turns the kick into a full-swing reset of the timer. A dip to 1.0 V for 1 us sits at the edge of the width filter. At ss_cold it leaves the core biased and does not fire, and VREF ends within 0.01 % (events bench, event 6). At tt it fires, and in the fast range it empties the timer only in part, so the switch opens again 16 ms later, with VREF within 0.006 %. The same dip for 30 us, 200 us or 1 ms fired at tt, and for 1 ms at ss_cold (single runs outside CI, before the mirror and ripple changes). After every event VREF is within 0.027 % of its new dc value 120 ms later, at every corner and in both ranges (events bench, signoff run), and the switch opens again 46 to 72 ms after a full reset. None of the pin or dip detectors draws static current: the supply current at the end of the start-up transient is the same as before they were added, within 0.2 nA at ff_hot (startup bench, low-power range, at tt, ss_cold and ff_hot, before and after the detectors were added).

Events in one run
   The plan gave every event of the events bench a power-up of its own. A power-up to the release costs as much transient as an event, and an event needs only the timer state that the release before it leaves, so the bench now runs every event of a corner and range in one transient. The run powers up with BUFEN high, reads VREF and VREFBUF 110 ms later and then switches 1 pF at 0 V onto VREFBUF (the kick). BUFEN falls 1 ms after the kick, events 4, 6, 5, 3, 2 and 1 follow, and BUFEN rises last. Each event comes 20 us after the reading of the one before and is read 120 ms after it, at steps of 2 us or less from the power-up on. The RANGE toggle comes last but one, so every pin and supply event sees the range that the run started in, and BUFEN rises in the other range. The trim events set TRIM0 and then clear TRIM4 (codes 10001 and 00001). Every event has a row of its own.

Supply current with BUFEN high
   The row takes the supply current over the 20 us before the reading 110 ms after power-up in the events run, where VREFBUF has settled, rather than at the end of the startup bench's 400 us. With the first buffer (cascode bias from the mirror's own output) VREFBUF still sat at 1 uV at 400 us at tt, and the supply current there was 1.28 uA against 1.27 uA with BUFEN low. With the present buffer VREFBUF is up at 400 us (0.469 V), and the current there is 1.67 uA against 1.64 uA at 110 ms (tt, low-power; a copy of the startup run with VREFBUF saved, outside CI, and the events run of the table under Verification time). The reading at 110 ms does not depend on how fast the buffer starts.

Supply ripple on VH
   In the first design VH followed the supply at -17 to -18 dB from 10 kHz to 80 MHz (psr bench with VH added, tt and ff_hot). Two paths set it. Above about 1 MHz VR sits on a capacitive divider between about 0.09 pF of coupling to VDD (drain junctions of MP5 and the trim legs, their gate-drain overlap, and the gates of the kick pull-up) and its own capacitance to ground. Near 100 kHz in the fast range, node 2 sat 9 to 14 % off VDD because CC tied it to nbias, and MP0 turned that into a current. CC is now part of CV (W = L = 34 um, the same dominant pole, since drawn as four squares of 17 um), so node 2 follows VDD above the loop bandwidth, and a 6 pF MIM capacitor from VR to VSS shunts the junction coupling. With the fast-range gm of MP6 its time constant is about 1.5 us. The attempts are below, as vh_psr_hf_db from 100 kHz to 80 MHz (psr bench with VH, low-power / fast, schematic). The MN4 low-pass of the plan was tried and dropped because its resistor, a stack of nfets with their gates on VDD, coupled the supply into MN4's gate through its own channel.

   .. list-table::
      :header-rows: 1

      * - Change
        - tt
        - ss_cold
        - ff_hot
      * - first design
        - 17.2 / 18.4
        - not run
        - not run / 18.0
      * - 3 pF on VR
        - 25.4 / 19.5
        - 26.4 / 19.9
        - 24.5 / 19.0
      * - 6 pF on VR
        - 29.8 / 21.1
        - 30.9 / 21.8
        - 28.6 / 20.4
      * - 6 pF on VR, MN4 gate low-passed by 8 nfets of L = 20 um gated by VDD and 5 pF
        - 35.9 / 22.5
        - no operating point
        - 33.7 / 20.9
      * - CC merged into CV, 3 pF on VR
        - 32.4 / 32.6
        - 32.4 / 32.3
        - 29.2 / 30.9
      * - CC merged into CV, 6 pF on VR (kept)
        - 37.4 / 34.2
        - 37.6 / 34.0
        - 33.4 / 32.2

   The binding figure is the shift of VREF's mean under 50 mV of ripple (ripple bench), because MP7 rectifies the ripple on VH. In the first design it was 0.057 % at 100 kHz and 0.063 % at 1 MHz (ff_hot, low-power), against the 0.05 % limit, and 0.030 % and 0.036 % with 3 pF on VR alone. With both changes the shift is 0.036 % or less (ff_hot, low-power, ripple bench, signoff run). The 1 MHz figures of this paragraph come from the sine bench, which applied a supply step at that frequency (see Design failures, 1 MHz ripple sampled as a supply step). The switch never closes during the ripple at any corner, including ss_cold at 1.62 V. The start-up of VR slows by about 9 us in the low-power range and 2 to 3 us in the fast range.

   The filter's time constant at tt and ss_cold is seconds to hours, so within a burst VREF cannot show the shift that lasting ripple would give it, while rectification moves VH's mean at once. The ripple bench therefore also prints vh_ripple_shift_pct, held to 0.05 % by the row vh_ripple. After power-up and release the supply carries triangle ripple of 50 mV peak, 5 ms at 100 kHz from 110 ms and then 1 ms at 1 MHz from 117 ms. VH's mean over the last millisecond of the first burst and over the last half millisecond of the second is compared with its mean over the millisecond before each burst. The figures below are from `signoff sim signoff/vref.toml ripple --corner tt,ss_cold,ff_hot` on the extracted core, low-power / fast. VH falls in every case.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ff_hot
      * - Release of the switch after power-up (ms)
        - 81.0 / 87.1
        - 53.7 / 60.3
        - 88.3 / 95.4
      * - VREF shift, vref_ripple_shift_pct (%)
        - 0.0001 / 0.0001
        - 0.0003 / 0.0001
        - 0.0089 / 0.0084
      * - VH shift at 100 kHz, vh_shift_100k_pct (%)
        - -0.0088 / -0.0033
        - -0.0096 / -0.0164
        - -0.0087 / -0.0038
      * - VH shift at 1 MHz, vh_shift_1m_pct (%)
        - -0.0265 / -0.0157
        - -0.0257 / -0.0261
        - -0.0238 / -0.0148
      * - Time the switch is closed during the bursts (us)
        - 0 / 0
        - 0 / 0
        - 0 / 0

   Each burst is a PWL source that repeats from its first peak, with a negative copy one burst later that returns it to zero, so every vertex of the triangle is a breakpoint and the 2 us maximum step of the power-up cannot step over a period. In a scratch run of the bench at ss_cold the saved supply shows the 1 MHz triangle with its peaks of 1.67 and 1.57 V at 0.25 and 0.75 us into each period and straight lines between them. The transient runs at reltol 1e-4. At the default of 1e-3 each Newton solve may stop 0.5 mV from the answer on VH, about five times the shift that the bench measures. The table gives VH's shift in runs restarted from the state of the extracted core at 109 ms, one burst a run, with the bench's timing (scratch decks outside CI, low-power at tt and fast at ss_cold). The reference runs at reltol 1e-5 with a maximum step of 250 ns at 100 kHz and 25 ns at 1 MHz. It did not complete at 100 kHz at ss_cold, where the step fell below the simulator's minimum.

   .. list-table::
      :header-rows: 1

      * - Tolerance and maximum step
        - tt, 100 kHz
        - tt, 1 MHz
        - ss_cold, 100 kHz
        - ss_cold, 1 MHz
      * - reltol 1e-3, 2 us
        - -0.0090
        - -0.0335
        - -0.0175
        - -0.0304
      * - reltol 1e-3, 25 ns
        -
        - -0.0247
        -
        -
      * - reltol 1e-3, 10 ns
        -
        - -0.0297
        -
        -
      * - reltol 1e-4, 2 us (the bench)
        - -0.0088
        - -0.0266
        - -0.0164
        - -0.0273
      * - reltol 1e-4, 25 ns
        -
        - -0.0288
        -
        - -0.0369
      * - reltol 1e-5, 2 us
        -
        - -0.0249
        -
        -
      * - reltol 1e-5, 250 ns or 25 ns (reference)
        - -0.0085
        - -0.0244
        - no result
        - -0.0253
      * - reltol 1e-6, 2 us
        -
        - -0.0246
        -
        -

   The bench reads at most 0.0022 % above the reference, against 0.009 % at the default reltol. The agreement holds for the bench's own steps only. At reltol 1e-4 a maximum step of 25 ns, with five times as many Newton solves a period, read 0.0044 % and 0.012 % above the reference, and at the default reltol the runs at 25 and 10 ns disagree by 0.005 %. Only at reltol 1e-5 does the step stop mattering (0.0249 % at 2 us against 0.0244 % at 25 ns, tt). The bench cannot run at 1e-5, because both bursts in one run stopped with a time step too small at tt and at ss_cold. A bench figure within about 0.01 % of the limit therefore needs a restarted run at reltol 1e-5. The restarted runs reproduce the full bench within 0.0001 % at the same settings.

   The 1 MHz burst lasts 1 ms because each millisecond of it takes about 17,000 time points at reltol 1e-4, as many as 35 ms of the power-up, and the breakpoints of a burst go on after its copies cancel, so it comes last. The bench's six runs took 21.7 CPU-minutes in the run above, against about 17 with the sine bursts. At tt VH reaches its shift within about 0.3 ms. At ss_cold part of the shift follows the bias loop over several milliseconds, so the 1 MHz figure reads low there. Scratch runs of the bench at the default reltol with 5 ms at 1 MHz, VH taken over the last millisecond, gave 0.0331 / 0.0335 % at ss_cold against 0.0274 / 0.0279 % after 1 ms, and VH was still falling. At tt the two lengths agreed within 0.0003 %.

   A triangle holds 0.81 of the fundamental of a sine of the same peak, and so gives a smaller shift. At 100 kHz, where the sine bench was resolved, VH's shift at tt in the low-power range was 0.0146 % with the sine and 0.0089 % with the triangle, both at the default reltol. Earlier scratch decks with a 1 MHz sine of 50 mV peak, 1 ms from the operating point at a 25 ns step and the default reltol, gave -0.038 / -0.024 % at tt, -0.041 / -0.048 % at ss_cold and -0.030 / -0.023 % at ff_hot. Those runs carry the scatter of the default reltol shown above, so they bound the sine case only loosely.

Range step
   VR follows the current per unit of MP6, and that current moved by 0.5 to 1.2 % between the ranges in the first design. The step of VREF was 0.82 % at tt, 0.54 % at ss_cold and 1.04 % at ff_hot at code 10000, and 1.16 % at ff_hot with code 11111 (dc bench, both ranges in one run). The largest part was MN4 against MN1. With its drain on pbias near 1.4 V against 0.44 V on MN1, drain-induced barrier lowering gave MN4 8.3 % more current than MN1 in the low-power range and 5.1 % in the fast range. MN4 now has a cascode (W = 4 um, L = 1 um) with its gate on VR, which holds MN4's drain near node 1. The next part is MP4 against MP5. MP4 is a diode whose source-drain voltage rises 70 to 80 mV in the fast range, while MP5 sits at VDD - VR. A small share of the pbias diode (XMP4L, W = 0.8 um, L = 8 um) is switched in for the low-power range alone. The halver's share of MP6 falls in the fast range and partly offsets the MP4 part, so the halver has no range copies. Copies of the halver, with the first sizes of XMP4L, reached 0.05 to 0.18 %, but they cost 160 devices of W = 1 um and L = 20 um and would overcorrect once the mirrors grew for noise. Copies of MP4 alone gave a step of about 27 %, because pbias then stays put and MP5 loses its fourfold current. The attempts, as range_step_pct at code 10000 / 11111 (scratch op decks except the first two rows, which are the dc bench), were:

   .. list-table::
      :header-rows: 1

      * - Change
        - tt
        - ss_cold
        - ff_hot
      * - first design
        - 0.819 / 0.811
        - 0.540 / 0.564
        - 1.035 / 1.155
      * - halver range copies and XMP4L of W = 6.3 um
        - 0.104 / 0.137
        - 0.155 / 0.184
        - 0.050 / 0.153
      * - MN4 cascode alone
        - 0.176 / 0.186
        - 0.152 / 0.200
        - 0.130 / 0.299
      * - cascode and XMP4L of W = 2.0 um
        - 0.272 / 0.280
        - 0.154 / 0.143
        - 0.387 / 0.232
      * - cascode and XMP4L of W = 1.0 um
        - 0.122 / 0.123
        - 0.033 / 0.011
        - 0.224 / 0.064
      * - cascode and XMP4L of W = 0.8 um (kept)
        - 0.073 / 0.073
        - 0.014 / 0.039
        - 0.182 / 0.021

   With the larger mirrors of the next note and the ripple changes, the dc bench gives 0.003 / 0.032 % at tt, 0.015 / 0.016 % at ss_cold and 0.004 / 0.124 % at ff_hot. The cascode cuts the extra current that DIBL gave MN4, so VREF falls by about 2 % and the trim codes move up by one or two (18 at tt, 19 at ss_cold and 17 at ff_hot, and 17 to 19 over the mismatch samples). The IBIAS leg got two more units to stay near 100 nA.

Noise
   The flicker noise of the NMOS mirrors MN1, MN2, MN4 and MNQ set VREF's noise from 0.1 to 10 Hz: 77.7 uV rms at tt and 229.6 uV rms at ff_hot in the first design (noise bench, low-power), with MN1 and MN2 giving 95 % of it. The filter passes it at ff_hot, where its pole is near 80 Hz, and at ss_cold the pole lies far below 0.1 Hz. Each of the four mirrors is now a 6 x 6 array of the old unit (six series devices of W = 12 um, L = 4 um in 6 fingers), so W/L and the operating point stay and the area grows 36 times. MN0 stays one unit, because it sits inside the loop, where its noise is 0.7 uV, and a larger MN0 lowered its pole and cost 8 degrees of margin. The start-up time of the fast range grows with the mirror area and is the limit. The attempts, with noise in uV rms at ff_hot, low-power / fast (noise bench), and the worst phase margin and start-up over the three corners (loop and startup benches), were:

   .. list-table::
      :header-rows: 1

      * - Mirrors
        - Noise at ff_hot (uV)
        - Least margin (deg)
        - Start-up, low-power / fast (us)
      * - one 2/4 unit (first design)
        - 229.6 / not run
        - 59.3
        - 30.5 / 9.5
      * - 5 x 5 arrays, MN0 one unit
        - 48.0 / 33.1
        - 57.5
        - 33.7 / 11.0
      * - 5 x 5 arrays, MN0 also 5 x 5
        - 48.1 / 33.2
        - 49.4
        - not run
      * - 6 x 6 arrays, MN0 one unit (kept)
        - 41.7 / 28.7
        - 55.4
        - 34.4 / 13.3
      * - 7 x 7 arrays
        - 37.5 / 25.7
        - 53.0
        - 35.7 / 18.2
      * - 9 x 9 arrays
        - 32.3 / 21.9
        - 47.8
        - 60.9 / 26.0

   The signoff run gives 41.6 uV at ff_hot and 13.8 uV at tt in the low-power range. With 6 x 6 arrays MN1 and MN2 still give 69 % of the noise power at ff_hot, and MP1, MP7 and the PTAT pair about 22 uV of the rest.

Layout
------

One drawn cell
   The core is drawn as one Magic cell, bight_vref_core, so that its extraction holds the wires between the blocks that carry VREF, VH, VR, node 2, nbias and pbias. Drawn leaves under a drawn assembly would be extracted one leaf at a time, because the sign-off simulates the extraction of each listed cell and a listed parent hides the layouts of its children, and that leaves out the wiring that sets the direct supply path at high frequency. Each block still has its own Tcl file in layout/, which lists its devices row by row in the block's own net names, and layout/bight_vref_core.tcl places the rows of every block in one floorplan and draws all wires. The strap from nbias to the mirror gates stays in the hand-written top cell, so the loop bench can still break the loop at the core's two ports.

Floorplan
   Every device comes from the kit's generator in Magic with its own tap ring, and every PMOS sits in its own well. The devices stand in rows, and consecutive rows share a line while they fit 236 um. Each terminal leaves its device on a metal2 riser to a metal1 track in the channel above its row, one track a net. A net that reaches more than one row, a capacitor or a pin continues on a metal3 spine to the right of the rows. The MIM capacitors stand in a column at the right end of the rows, partly over devices, with both plates brought to the spines on metal4. Those with a plate on VDD stand lowest, and those with a plate on VSS stand higher, beside the quiet nets. The spines of the quiet nets lie between ground spines (VSS, VREF, VSS, VH, VSS, VR, VSS, node 2, VSS) and the supply spine lies beyond them. In the rows where VREF, VH and VR run, their tracks have ground tracks on both sides. The filter and the precharge switch share the top line, so VREF runs only from there to its pin at the top edge. A substrate ring on VSS surrounds the core. The layout is rendered in doc/layout.png.

Area
   The drawn core covers 0.135 mm2 (bight_vref_core.area_um2, signoff run of signoff/vref_layout.toml), against the 0.03 mm2 that the floorplan aims at and 0.018 mm2 for the core of the high-PSR paper in 0.18 um. The gates alone cover about 0.010 mm2 and the MIM capacitors 0.006 mm2, which stand over devices. A tap ring and a well for every device, a channel for every row and the field of 72 spines (58 um wide) take most of the rest. The core and the buffer share 30,000 um2, 25,900 of it for the core and 4,100 for the buffer, each with a stretch row at two thirds. The core's row (135,298 um2 by signoff's bounding box, 135,094 um2 before the start-up change widened the kick sense and added a CV square) stands open in signoff/pending until the compact core replaces this drawing.

Compact leaf cells
   The compact core is drawn block by block. Each block is a leaf cell of its own, drawn by layout/blocks/<cell>.tcl with the procedures of layout/draw.tcl from the block's netlist, as the buffer is, and routed inside itself, so that only the nets between blocks are left to the floorplan. Devices of one body net in one band share one well and one tap ring, and a matched group is an abutted array with dummies at its ends. The V-to-I array of vref_cgbc is now 2 x 8 instead of 4 x 4, with MP1 and MP0 in the middle columns and the other copies mirrored about them, because alternating wells in a 4 x 4 array form a loop that the channel router cannot resolve. The halver's columns are U L L U and L U U L over five bands. Beside units of L = 20 um, 13.8 um and 8 um the dummies are 1 um long, to save width. Every cell is DRC and LVS clean in `make check-blocks` (signoff run of runs/vref_blocks.toml, outside CI). A first floorplan, layout/compact_core.tcl (`make compact`), places them in two rows around a shared channel with the pins in a row above, and is DRC and LVS clean at 51,284 um2 (signoff run of runs/compact_core.toml with --only drc,lvs,pex, outside CI). Its extraction has not been simulated. There VDD couples 0.55 fF to VREF, within the budget of 7.8 fF, 0.83 fF to VH, 50.6 fF to VR, 125 fF to node2 and 2.8 fF to the timer net (scripts/coupling.tcl on that extraction), and VREF runs about 115 um between VSS tracks from vref_lpf to the top edge.

   .. list-table::
      :header-rows: 1

      * - Cell
        - Area (um2)
        - Share (um2)
        - What sets the area
      * - vref_pin (seven copies)
        - 541
        - 600
        -
      * - vref_ptat
        - 6,375
        - 2,000
        - 28 composite units of 7 x 8 um take about 2,100 um2, each in a well of its own at the well spacing
      * - vref_cgbc
        - 11,955
        - 5,500
        - the devices take about 5,300 um2, and the channels 44 % of the height
      * - vref_refgen
        - 4,556
        - 3,500
        - the reference diode's rows are 65 um wide against the capacitor array's 57 um
      * - vref_trimdac
        - 4,649
        - 2,500
        - 31 units of 7 x 8 um and the centre dummy fill about 72 x 33 um before any channel
      * - vref_halver
        - 5,042
        - 2,000
        - 40 units of 1 x 20 um in columns of their own wells, and channels half the height
      * - vref_lpf
        - 1,443
        - 1,500
        - MN6's gate alone is 648 um2
      * - vref_startup
        - 3,443
        - 3,500
        -

   The cells add up to about 41,250 um2 against the core's share of 25,900 um2, before the channels of the floorplan. The extraction of vref_halver alone puts 107 fF from VR to VH, most of it the upper stack's gates over their own VR well rather than wiring, and the flat drawing has 0.15 pF from VR to VH over the whole core. How far the compact core cuts that coupling is open until its floorplan is drawn and extracted.

Capacitors of the kit's generator
   The MIM generator draws plates of 30 um at most, so CV (34 um), CVR (55 um) and the timer capacitor (32 um) became four squares each, in the schematic too (17, 27.5 and 16 um). The added perimeter raises them by 1.1 %, 0.7 % and 0.6 %.

Buffer layout
   The buffer is drawn as a cell of its own, vref_buffer, by layout/vref_buffer.tcl with the procedures of layout/draw.tcl, which read every size and net from the buffer's netlist. Each device is split into units of one finger, drawn by the kit's generator without a tap ring of its own. The units stand in bands of two rows set back to back, the lower row with its gate contacts facing down and the upper row facing up, and the units of one kind in a band share one tap ring (all PMOS one n-well on VDD, the NMOS the substrate on VSS, the thick-oxide input pair a ring of its own 2 um from the others). Every terminal leaves on a metal2 riser to a metal1 track in the channel that its row faces, and one set of tracks serves both rows of a channel: a riser from below that would meet one from above puts its net's track lower, and nets whose spans do not overlap share a track. A net in more than one channel, or at a port at the top edge, continues on a metal2 spine right of the bands. VDD, VSS and VREFBUF leave at the top edge, VREF at the left edge beside the input pair, and the other ports at the left edge of their channel. The four MIM capacitors are one 2 x 2 array over the upper right of the devices, with the bottom plates merged on metal3 and the top plates joined on a metal4 bar, so only metal1 and metal2 run under them. VREF enters no channel. The gate contacts of XM1's units face the pair's ring, and a metal2 strap along that side of the row joins them and runs 9 um to the port. Under the strap a metal1 sheet on VSS fills the space from the units to the ring, and beside it a metal2 guard on VSS runs over the ring, both tied to the ring's corner tap. XM1's units are set higher than the others by the height of their gate contact, so all channels of the pair stand on one line. XM2 keeps its gate contacts (sense) toward the channel, and every unit of the pair has its source and drain vias at the channel end of its stripes, so the risers of n1 and tail do not run beside the gates. The extraction holds 0.28 fF from VREF to n1, 0.31 fF to tail and none to VDD, of which about 0.27 fF each is the generated device's own poly beside its contact stripes. With VREF on a track in the channel under the pair and risers between those of n1 and tail, the same couplings were 1.20 and 1.31 fF, and the buffer bench at tt missed vref_coupling_drift (0.1001 %) and vref_psr_buffered (3.43 dB). It now gives 0.074 % and 2.81 dB (`signoff sim`, fast range, the worse of the two). The cell covers 4,029 um2 (65.1 x 61.9 um, vref_buffer.area_um2) against its share of 4,100 um2, with the pbias copies drawn whole (see Split pbias copies in the first buffer drawing) (signoff run of signoff/vref_buffer.toml). Every bench of signoff/vref.toml runs this extraction, with the parallel units merged by scripts/merge_fingers.tcl. Given the buffer's schematic, that script names each merged device after the one schematic device with its model, length, gate, bulk and channel nets, so the buffer bench reads the input device XM1 on either view.

   .. list-table::
      :header-rows: 1

      * - Group
        - Arrangement
      * - XM1 and XM2, the input pair
        - halves of W = 2.5 um in the order A B B A between dummies, XM1's gate contacts on the ring's side
      * - XM3 and XM4, the mirror
        - side by side between dummies of L = 1 um
      * - XMC1 and XMC2, the cascodes
        - halves of W = 4 um in the order A B B A between dummies
      * - XB4, XMT1, XMT2, XMQ and the 17 fingers of XMQ2
        - 21 units of L = 8 um in four rows of 6, 6, 6 and 3 between dummies of L = 1 um, with the four copies of W = 2 um in the middle of the two inner rows

   The dummies beside the L = 8 um and L = 20 um units are 1 um long, which keeps the edge of each array alike for its units at a tenth of the area.

Probes on the extracted netlist
   Extraction renames the inner nets of the blocks and numbers the devices anew. The latch output hold became a port of vref_startup, so the events and ripple benches read it as a net of the core. The dc bench saves every device current and writes the operating point at code 11111 in its run's range. scripts/halver_share.tcl then finds the halver's top device (VR to nu1) and the four MP6 devices (VR to refgen's mid, and the three copies gated by gfast) by their nets in the netlist that the run simulated, so the schematic and the extraction give halver_pct alike. The script fails when it finds a device too many or too few. At ff_hot the halver carries 0.71 % of the MP6 current in the low-power range and 0.18 % in the fast range on the extracted core (`signoff sim`, dc bench), as the schematic with estimated wire loads gave before the layout (0.71 %, signoff run in CI).

Merged fingers and the solver
   Magic extracts each finger as a device of its own, 691 transistors against 319 once parallel fingers are joined, and the extraction adds about 2,400 coupling capacitors. With those, a 3 ms power-up at tt took 27 s of simulation against about 2 s on the schematic, and the transient benches could not have run in CI. scripts/merge_fingers.tcl joins fingers in parallel (same model, width, length, gate, bulk and channel nets) into one instance of one finger with m and mult set to their count, and copies every capacitor unchanged. signoff/vref.toml simulates that file, which the sign-off checks against the schematic like its own extraction. The width stays that of one finger because the kit's corner shift of the threshold is scaled by the width given, and mult scales the mismatch of the instance's one draw to that of the whole group. The transient benches (settle, events, ripple, startup) switch to the KLU solver after their operating point, which stays with the default solver because KLU does not find it at ss_cold. The same power-up then takes about 2 s on the merged extraction, against 5.2 s with the default solver (single runs in the build folder, outside CI).

Coupling from the supply
   `make coupling` sums the extracted capacitance from VDD to the quiet nets. The budget's direct-path column asks for Cb/256 or less from VDD to VREF, 7.8 fF with the 2 pF of MN6.

   .. list-table::
      :header-rows: 1

      * - Net
        - From VDD, extracted (fF)
        - Budget
      * - VREF
        - 0.53
        - 7.8 fF or less
      * - VH
        - 0.26
        - none of its own; it reaches VREF through the filter's 36 dB
      * - VR
        - 133
        - none of its own; VR has 6 pF to VSS
      * - node 2
        - 116
        - none; node 2 is meant to follow VDD through CV (2.3 pF)

   The coupling to VR has not been traced to its shapes. Ground tracks on both sides of VR's tracks left it nearly unchanged (129 fF before them, 133 fF after), so it does not come from the tracks beside VR, and the drains of MP5 and the trim legs lie in VDD wells along the whole array. The extraction also adds the capacitance of wiring and wells to the substrate, which the schematic does not hold: 1.32 pF from VR to VSS (0.78 pF before the ground tracks), 0.68 pF from VH to VSS, where the lower halver stack has its wells, and 0.15 pF from VH to VR.

Estimated wire loads
   `make schematic` simulates the core's schematic with the wiring between its blocks as the extraction has it. scripts/wire_loads.tcl reads Magic's extraction of the core and writes spice/bight_vref_core_wires.spice (`make wires`), which the Makefile copies into the core's subcircuit for that run only. LVS and the extracted runs take the bare schematic, and `make test` fails when the committed loads differ from those of a fresh extraction. Every net of the core level keeps its capacitance to VDD, and the quiet nets (VREF, VH, VR and node 2) keep each coupling of 0.1 fF or more to another net of the core level. The rest of a net's capacitance goes to VSS. The wiring inside the blocks is left out, because the core level has no name for those nets. The largest loads are 1.44 pF from VR to VSS, 0.71 pF from VH and from vptat to VSS, 0.41 pF from pbias to VDD and 0.15 pF from VR to VH. A first run with the loads, the dc bench at tt (`signoff sim --schematic` with core_schematic set as `make schematic` sets it), gave VREF 0.52412 / 0.52414 V, VR 1.0482 / 1.0483 V and a line regulation of 0.92 / 0.83 %/V (low-power / fast), as in the last run without them.

   The drawn buffer is a flat cell, so the same script types a load for every net of the buffer from its own extraction (spice/vref_buffer_wires.spice, `make wires`), with VREF as its quiet net. Before the buffer was drawn, hand-estimated loads stood in, from the route length of each net in a block of about 4000 um2 at 0.1 fF/um, from 0.5 fF on the nodes inside the input stacks to 6 fF on enb. The extraction gives far more on the nets under the MIM array and on the long mirror gates (178 fF on g, 124 fF on nb, 76 fF on VREFBUF), and 1.2 fF from VREF to n1 and 1.3 fF from VREF to tail, which the estimate left out (see Buffer layout).

Matching
   Each matched group's arrangement is written beside its placement in its block file.

   .. list-table::
      :header-rows: 1

      * - Group
        - Arrangement
      * - MQ1 and MQ2, the PTAT pair, and their three copies
        - units of W = 7 um, each in its own well; every range set is a row 2 1 2 2 2 1 2 (MQ1 as 1) between dummies, so MQ1 and MQ2 of each set share a centroid
      * - MP1, MP2 and MP0 with their copies
        - 4 x 4 of W = 1 um, L = 20 um units between dummies; the centre 2 x 2 holds the low-power set, the copies stand point-symmetric around it except one corner pair shared by the odd third copies of MP1 and MP0
      * - MN1, MN2 and MN4
        - three rows of 1 2 4 4 2 1 between dummies, two series segments of each a row
      * - MNQ
        - six segments in two rows between dummies, next to the MN1, MN2 and MN4 rows
      * - MP5 and the trim legs
        - one array of 6 x 10 units of W = 7 um, point-symmetric by bit, with a dummy at each row end; MP5 (27 units) and bit 0 (1 unit) are odd, so their lone units share the two centre places
      * - MP6 and its copies
        - upper halves in one row and lower halves in the next, C A MP6 B between dummies
      * - the halver stacks
        - five rows of U L U L L U L U between dummies
      * - MP4 and MP7
        - one line of blocks of six and seven fingers, dummy, MP4, MP7, MP4, dummy, twice, symmetric about its centre

Schematic against extracted
   The table gives every row at its worst corner, on the schematic without wire loads (the last `make schematic` before it added them, outside CI) and on the extracted core (`signoff run signoff/vref.toml` in CI), as worst value and place. Where the margin to the limit moved by more than a tenth, the last column gives the cause. The schematic column stands until `make schematic` is run again with the wire loads below. For startup_low_power, startup_fast and phase_margin the extracted column comes from `signoff sim` of the startup and loop benches after the start-up change (see Design failures, Start-up in the fast range at the cold end), which the schematic column predates.

   .. list-table::
      :header-rows: 1
      :widths: 18 12 20 20 30

      * - Row
        - Limit
        - Schematic
        - Extracted
        - Cause of a shift
      * - vref_nominal, vref_every_corner
        - 0.45 to 0.60 V
        - 0.4921 to 0.5557 V
        - 0.4924 to 0.5553 V
        -
      * - tc_trimmed
        - 120 ppm/C
        - 33.9 (ff_hot, fast)
        - 33.5 (ff_hot, fast)
        -
      * - tc_mismatch
        - 120 ppm/C
        - 40.1 (tt, fast, sample 20)
        - 36.6 (tt, fast, sample 29)
        -
      * - vref_sigma (reported)
        -
        - 1.13 % (low-power)
        - 1.16 % (low-power)
        -
      * - tc_stretch
        - 50 ppm/C
        - 29.9 (tt, fast)
        - 29.8 (tt, fast)
        -
      * - psr
        - 30 dB
        - 46.4 (ff_hot, low-power)
        - 46.4 (ff_hot, low-power)
        -
      * - psr_10mhz_stretch
        - 45 dB
        - 88.3 (ff_hot, low-power)
        - 64.7 (ff_hot, low-power)
        - VH carries more of the supply (see vh_psr_hf), and 0.53 fF couples VDD straight to VREF against the 2 pF of MN6
      * - line_regulation
        - 6 %/V
        - 0.96 (ff_hot, low-power)
        - 0.94 (ff_hot, low-power)
        -
      * - idd_low_power, idd_fast
        - 2 and 8 uA
        - 1.27 and 5.12 uA (tt)
        - 1.27 and 5.12 uA (tt)
        -
      * - startup_low_power
        - 100 us
        - 43.8 (ss_cold)
        - 48.3 (ss_cold), after the start-up change (51.9 before it)
        - the start-up currents charge the extracted wiring and well capacitance: 1.3 pF more on VR (against 6 pF), 0.9 pF on pbias and about 0.5 pF each on nbias and ngate
      * - startup_fast
        - 20 us
        - 13.8 (tt)
        - 17.1 (ff_hot), after the start-up change (18.5 at tt before it)
        - the same capacitance, which the fast-range loop settles through
      * - vref_settling (reported)
        -
        - 18.8 ms (ss_cold, low-power)
        - 23.7 ms (ss_cold, fast)
        - the halver, which carries about 50 pA at ss_cold, also charges the 0.7 pF that the extraction adds on VH
      * - phase_margin
        - 45 deg
        - 55.2 (ff_hot, fast)
        - 58.4 (ff_hot, fast), after the start-up change (51.6 before it)
        - the extraction adds about 0.5 pF to nbias and to ngate, whose wiring crosses the mirror arrays, and that pole lies inside the bias loop
      * - vref_precharged
        - 0.1 %
        - 0.010 (ss_cold, low-power)
        - 0.022 (ss_cold, low-power)
        - the slower approach of VREF through the switch at ss_cold, as for vref_settling
      * - vref_after_range_toggle to vref_after_dip_1v (six event rows)
        - 0.1 %
        - 0.026 (ss_cold, TRIM MSB change, low-power)
        - 0.042 (ss_cold, TRIM MSB change, low-power); 0.038 in the chained run with the buffer (Verification time)
        - the same slower approach before the switch opens again
      * - vref_ripple
        - 0.05 %
        - 0.034 (ff_hot, low-power)
        - 0.023 (ff_hot, fast)
        - the margin grew; the ripple on VH that MP7 rectifies changed with the capacitance that the extraction adds on VH (0.68 pF to VSS, 0.15 pF to VR), which was not traced further
      * - ripple_no_precharge
        - 0 us
        - 0
        - 0
        -
      * - vh_psr_hf (stretch)
        - 30 dB
        - 33.1 (ff_hot, low-power)
        - 26.4 (ff_hot, fast), missed
        - the extraction puts 0.15 pF from VR to VH beside 0.68 pF from VH to VSS, so VH follows VR more at high frequency
      * - vref_noise (stretch)
        - 50 uV
        - 41.6 (ff_hot, low-power)
        - 41.6 (ff_hot, low-power)
        -
      * - vref_range_step
        - 0.2 %
        - 0.015 (ss_cold, fast)
        - 0.017 (ff_hot)
        -
      * - model_psr
        - 3 dB
        - not built
        - not built
        - the Verilog-A model is an open item

   The 1 us dip to 1.0 V of the events bench (event 6) fires at no corner on the extracted core, and VREF stays within 0.018 % of its dc value. The crossings of the corners below were run on the schematic with estimated wire loads and have not been repeated on the extraction. The first `make schematic` run also drew 30 mismatch samples at ss_cold and ff_hot with the trim bench, beyond the specification's typical samples, because `signoff sim` draws them at every corner that it is given. It found no biased operating point at -40 C for 3 of the 60 samples at ss_cold, and the trim procedure stopped there with an error. At ff_hot the samples trimmed to 49.6 ppm/C or less. The target now draws samples at tt only, as CI does.

Buffered output
---------------

vref_buffer follows VREF onto VREFBUF with a native NMOS pair (XM1 on VREF, XM2 on VREFBUF), cascodes XMC1 and XMC2 whose gate vc sits one diode (XMV) above the tail, a PMOS mirror and an NMOS follower from VDD. The dominant pole is 2.9 pF of MIM capacitance on the follower's gate g, and a pull-down of about 0.5 uA (low-power) sets the follower's current at no load. Every local current comes from one leg of two pbias units into the NMOS master nb, and a third unit feeds vc, so the bias follows RANGE. The buffer turns on when BUFEN is high and the start-up cell no longer asserts restart. While it is off, the pbias leg is open, nb, vc, the tail and g are held at VSS, the follower's header is open and VREFBUF is pulled to VSS, so no node coupled to VREF follows VDD.

The figures below are from the last CI run (`signoff run signoff/vref.toml`), on the extracted core with the schematic of vref_buffer and its estimated wire loads, low-power / fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Offset, worst of 0 and 10 uA (mV)
     - 0.44 / 0.08
     - 0.99 / 1.07
     - 1.52 / 0.90
   * - Load regulation, 0 to 10 uA (mV)
     - 0.27 / 0.14
     - 0.33 / 0.23
     - 0.30 / 0.15
   * - Least PSR of VREFBUF, 10 pF and 100 pF (dB)
     - 40.5 / 38.2
     - 40.4 / 38.1
     - 39.8 / 37.0
   * - Largest change of VREF's PSR, on against off (dB)
     - 0.28 / 0.26
     - 0.22 / 0.27
     - 0.21 / 1.72
   * - Phase margin, least of four loads (degrees)
     - 61.2 / 59.3
     - 64.8 / 63.6
     - 57.5 / 55.2
   * - VREF shift from the gate on VREF, -40 to 85 C (%)
     - 0.064 / 0.066
     - 0.062 / 0.064
     - 0.055 / 0.056
   * - Buffer supply current, on, no load (uA)
     - 0.61 / 2.42
     - 0.49 / 1.94
     - 0.69 / 2.75
   * - Buffer supply current, off (nA)
     - 0.0068
     - 0.0004
     - 0.28
   * - VREFBUF noise, 0.1 to 10 Hz, 100 pF (uV rms)
     - 22.1 / 20.8
     - 16.2 / 17.6
     - 45.6 / 35.0

The kick (1 pF at 0 V switched onto VREFBUF with 100 pF) is back within 0.05 % after 33.6 to 38.2 us in the low-power range and 9.7 to 11.1 us in the fast range, and the supply current with BUFEN high at tt is 1.87 / 7.54 uA (events bench, same run). The first sizes, 4.6 pF on g and 21 pull-down units, took 53 to 61 us and 15 to 17 us. The recovery is set by the loop's crossover and the follower's transconductance, so g now carries 2.9 pF and the pull-down 35 units, which costs 0.23 / 0.9 uA of supply current and leaves 55 degrees of phase margin at ff_hot in the fast range.

Input devices
   The kit's models have no gate tunnelling, so a thin-oxide gate on VREF would look ideal in simulation and leak in silicon, where VREF sits behind teraohms. XM1 and XM2 are nfet_03v3_nvt, whose 3.3 V oxide (about 7.5 nm) passes no gate current of note, and whose native threshold near 0 V leaves the tail about 0.1 V under VREF at every corner. Each is one device of W = 5 um and L = 0.9 um (4.5 um2), because the kit models this device up to L = 0.908 um only and a series stack puts its inner nodes on VREF. In weak inversion most of the gate charge goes to the body at VSS.

Charge on VREF
   VREF holds its charge on MN6 and the buffer's gate (about 2.3 pF at 100 Hz). A node that moves with temperature under a capacitance to VREF shifts it until the filter, with its time constant of seconds to hours, brings it back. The buffer bench prints the capacitance from VREF to the drain (1.5 fF) and to the tail (3.5 to 4.4 fF), the shift that each node's drift from -40 to 85 C implies, their sum, and the change of XM1's gate charge over the same span, which the model gives with the temperature dependence of the charge at fixed terminals. The row takes the worst of them. The sum of the node terms (0.066 % at most) is the larger one at every corner, and the gate charge alone gives 0.016 to 0.020 %.

Offset over mismatch
   The kit gives nfet_03v3_nvt a threshold mismatch of 6 mV um, scaled by 1.37 in its card, so a pair of 4.5 um2 devices has about 5.6 mV of offset sigma, and the pfet_01v8_lvt mirror adds about 2.4 mV, referred to the input with the ratio of the two transconductances. Over 30 samples at tt the offset sigma is 7.6 mV and the worst sample 14.0 mV, against the 3 mV row. The gate area that the row needs, about 100 um2 a side, holds too much charge on VREF. Three sizes were tried:

   .. list-table::
      :header-rows: 1

      * - Input devices
        - Coupling to VREF (tt, low-power)
        - Offset over mismatch
      * - three nfet_03v3_nvt W 8 L 0.9 in series a side (21.6 um2)
        - 0.32 %, 11 fF from each inner node of the stack
        - not run
      * - nfet_05v0_nvt W 6 L 20 a side (120 um2)
        - 0.34 % by nodes, 0.88 % by gate charge (10.3 fC from -40 to 85 C at 14 nA in a single-device deck)
        - about 0.8 mV sigma for the pair from the kit's mismatch
      * - one nfet_03v3_nvt W 5 L 0.9 a side (4.5 um2)
        - 0.066 %
        - 7.6 mV sigma, 14.0 mV worst

   The drift row protects VREF in every use of the IP, and the offset row only the buffered output, so the last design stands and the offset row is listed as out of reach.

Verification time
-----------------

Every transient bench runs the extracted core at steps of 2 us or less, so each millisecond of transient is 500 time points, and each point takes two Newton iterations between events. One iteration costs about 1 ms of one core on an idle machine: the first 20 ms after power-up at tt took 20.8 s for 10,080 points and 22,615 iterations, 60 % of it in the device models and 23 % in the factorisation (scratch copy of the events deck, outside CI). With the other cores busy the same point costs up to 40 % more. An event read 120 ms after it is therefore at least 60,000 points, and the 36 events and 12 BUFEN edges of the events bench cost about 100 CPU-minutes on an idle machine however they are split into runs. The plan's budget (bight-vref architecture, Verification cost) assumed runs of 250 ms in under 90 s, three to four times faster than the extracted core runs.

The table gives the CPU time of each bench against that budget. The column before the buffer is the last `signoff run signoff/vref.toml` before the buffer (1947 s in all). The next column is the first CI run with the buffer (`.ci/run` on a clean clone with the shared folder beside it, 42 min 53 s in all, 2301 s of it in the spec check). The last column is the CI run after the changes listed below (`.ci/run` on a clean clone with nothing beside it, 39 min 19 s in all, 2080 s of it in the spec check and 202 s in its faults). Each figure comes from the run folders' times on 8 busy cores. Each ngspice process has one thread, so its time is its CPU time. The buffer's schematic stood in both CI runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs now
     - Plan's budget (CPU-min)
     - Before the buffer (CPU-min)
     - First with the buffer (CPU-min)
     - Now (CPU-min)
   * - events
     - 6 of 1.07 s (36 of 220 ms before)
     - 54, and 13 for the buffer's rows
     - 159
     - 126
     - 139
   * - trim
     - 12 corner runs (6 of them reading VREFBUF) and 60 mismatch samples
     - not budgeted apart
     - not recorded
     - 54
     - 43
   * - settle
     - 6, three transients of 110 ms each
     - 6
     - 36
     - 40
     - 38
   * - dc
     - 6
     - 6
     - 11
     - 16
     - 6
   * - buffer
     - 6, and 30 mismatch samples of the offset alone
     - in the 13 above
     - none
     - 10
     - 11
   * - ripple
     - 6 of 118 ms, with triangle bursts
     - 6
     - 12
     - 21
     - 23
   * - model
     - 6
     - not budgeted apart
     - not recorded
     - 6
     - 6
   * - startup, psr, loop, noise
     - 6 each
     - 6 each
     - not recorded
     - 2
     - 3

Three changes came between the two CI runs with the buffer. Every operating point of the trim search now gets 300 iterations of plain Newton (itl1) before ngspice falls back to gmin stepping. Newton reaches the low-power operating point in about 150 iterations, while the fallback takes about 1300, so a mismatch sample takes about 24 s instead of 40 s. The codes were the same, the TC after trim within 0.02 ppm/C and the untrimmed VREF within 0.05 mV (eight runs of the last CI run's decks, among them the corner runs at tt, ss_cold and ff_hot and two mismatch samples, scratch copies). The dc bench keeps the default itl2 for its supply sweep. With the kit's HSPICE compatibility mode, which signoff sets, Newton does not converge from one supply point to the next even in 1000 iterations, so each point falls back to a fresh solution, and the former itl2 of 500 only added 500 iterations to each point (ss_cold, 285 s against 87 s, the same figures). The events rows now come first among the project rows, because signoff starts the runs in the order of the rows, with the specification's rows first.

The whole still comes to about 270 CPU-minutes, so CI cannot finish in 30 minutes on 8 cores. The last CI run, with the buffer drawn and extracted (`.ci/run` on a clean clone with the shared folder beside it, commit c516380), took 40 min 12 s, 2064 s of it in the spec check and 262 s in its four faults. Most of it is set by the 2 us step: the events bench needs about 2.9 million time points at two Newton iterations each, and one iteration of the extracted core costs about 1 ms of one core, 0.6 ms of it in the device models. The runs of the specification's rows (dc, trim, psr, startup, settle, loop and model, about 90 CPU-minutes) start first, so the six events runs start 8 to 11 minutes into the spec check and end with it. A list schedule of the measured runs on 8 cores gives 33.5 minutes for the spec check as the runs stand, and 35.8, 36.4 and 38.7 minutes with each events run split into two, three or four runs, because each part repeats the power-up of 110 ms. Putting the ripple bursts after the first transient of the settle bench would save its own power-up (13 CPU-minutes), but it would lengthen the settle runs, which start ahead of the events runs, so it was not kept. By the same cost, appending the BUFEN edges and the kick to six of the former runs would have come to about 190 CPU-minutes, and a fourth transient of 110 ms with BUFEN high in the settle bench about 12 more. The following were measured and not kept (event 2 at ss_cold in the low-power range, one event a run of 220 ms, scratch copies of the former deck):

- Device bypass (option bypass=1) took 276 s against 295 s, but VREF read 0.977 % off against 0.053 %, and IBIAS 86.4 nA against 80.4 nA. With gear integration as well, 248 s and 0.504 %.
- Gear integration (option method=gear) took 298 s and read 0.057 %. Between events trapezoidal and gear integration both take 2.0 iterations a point, and gear saves iterations only around the power-up.
- An event timed by the release that the run sees. ngspice lands on a source's corners only when they were written before the transient. Corners moved at a stop were stepped over at 2 us in a scratch deck, so every event time must stand in the deck. The first event waits for the reading at 110 ms anyway, which the settling rows with BUFEN high need.
- Saving fewer vectors. The bench saves seven, and writing them is no measurable part of the time.
- Reading each event a few milliseconds after its release rather than 120 ms after it would cut the events bench to about 100 CPU-minutes by the cost above, but the rows and the tester's sequence read at 120 ms, so the reading stays there.

On the machine of the start-up change (8 cores of 2.0 GHz) every bench takes about 2.7 times as long as in the table. `.ci/run` on a clean clone with the shared folder beside it (commit 82e739e) took 108 min 32 s against the 120 minutes that CI allows, 5790 s of it in the spec check of signoff/vref.toml and 546 s in its faults. Each events run took 61 to 63 minutes, each settle run 22 minutes and each ripple run 10.5 minutes. The settle runs belong to a row of the specification, so they start ahead of the events, and the events runs at ss_cold and ff_hot started 35 minutes into the check. The ripple runs, queued behind the buffer, trim and start-up rows, started 66 minutes in and ended the check. The events bench's time-out is now 100 minutes. The rows startup_fast_ends and phase_margin_ends add 12 runs of the startup bench and 24 of the loop bench, about 25 CPU-minutes there. Since that run the ripple rows follow the events rows, the short rows at the ends of the ranges come last, and `make test` runs the drawn cells' configurations beside signoff/vref.toml at a lower priority. That order has not had a CI run yet.

Design failures
---------------

Fingers merged by width
   The first merge summed the widths of parallel fingers into one device with nf set to their count. At ss_cold and ff_hot that moved VREF by 1.1 % and the range step from 0.017 % to 0.58 % (dc bench, ff_hot, low-power, CI run), while tt was unchanged. The kit scales its corner shift of the threshold by the width given, so a device of 42 um got a smaller shift than its six fingers of 7 um, and the range copies, merged more widely than the low-power devices, no longer matched them. The merge now keeps the width of one finger and counts the fingers with m and mult, and the merged file gives the same VREF and range step as Magic's own extraction (0.49251 V and 0.017 %, dc bench, ff_hot).

KLU at the operating point
   With the KLU solver for the whole run, the operating point of the events bench at ss_cold failed in 4 of the 12 runs, and the fallback to a transient operating point landed at zero current (CI run). The benches now find their operating point with the default solver and switch to KLU for the transient.

Metal2 pads on adjacent tracks
   With tracks 0.5 um apart, the metal2 pads of two neighbouring spines' via stacks touched, which shorted the gates of two trim legs and joined VREF to VSS. LVS refused the layout, and the pads are now 0.28 um tall.

Latch through MP0 on pbias
   The first core loaded MN0, a high-gain common-source stage, with MP0 on pbias. That closed a positive loop through pbias, and the core latched at the rail. The loop topology above replaced it.

Second equilibrium at 2 nA
   With MP2 made of four MP1 units, the subthreshold slopes of the PTAT pair and of the V-to-I pair were nearly equal in this kit, and the core had a stable state near 2 nA. MP2 is now two MP1 units.

Model bins
   Several sizes have no model in the kit's continuous cards, and ngspice stops with "could not find a valid modelname". pfet_01v8_lvt has no bin above L = 20.2 um or below L = 0.35 um, and nfet_03v3_nvt none above L = 0.908 um. Long devices are series segments with a common gate, and MN6 is built by width and fingers. The hvt bin of W 5 to 7 um and L 8 to 20 um gives a negative mobility, so MP2 is two separate instances and the mirror unit is W = 7 um. Devices of W = 0.42 um with L of 16 um or more fail the card's parameter check at ss, so the long start-up devices use W = 0.5 um, and a pfet_01v8 of 2 um fingers at L = 4 um fails its saturation-velocity check, so the timer mirror input is W = 8 um, L = 1 um in four fingers. In one deck ngspice named vref_lpf's MN6 for an L = 0.15 um switch in vref_startup, so an error of this kind is checked against every device's L.

Filter at ss_cold
   At ss_cold MP7 conducts about 1e-16 S, less than the simulator's gmin across its junctions, so the pole of the filter and the offset of VREF from VH there (30 to 70 uV in single-block decks) are set by gmin and leakage, not by MP7. The settle bench therefore runs at gmin of 1e-15 and 1e-12, and the results agree. Neither the schematic nor the extraction, which gives capacitance only, holds well diodes, so the leakage of the VH and VR wells to the substrate is not in these figures.

Scratch decks and the kit's compatibility mode
   Decks run outside signoff need `set ngbehavior=hsa` in a .spiceinit beside them. Without it nfet_03v3_nvt finds no model.

Temperature sweep from the cold end
   A dc sweep of temperature that starts at -40 C can start the core in its zero-current state and follow it. Design sweeps run from hot to cold, and every bench prints the core current beside its figures and prints no figure at zero current.

Precharge released too early
   The first timer, one long device with a 1/40 mirror, released the switch 12.5 ms after bias at tt and 16.5 ms at ss_cold, before VREF settled at ss_cold (about 20 ms). The bias-derived timer runs faster at ss_cold than at tt, so the ss_cold margin sets its length, now eight series segments.

Start-up kick
   An nfet kick on pbias pushed VR to 1.7 V without restarting the loop, because MN0 clamps nbias, and the kick then oscillated. A source-follower kick into nbias was too weak because of body effect. A PMOS that injected current into nbias gave a false sign of bias instead: MN4 pulled pbias down, VR overshot and ended the kick while node 2 still sat near 0.8 V, and the fast range fell back to about 1 nA at ss_cold. An hvt pull-up on the kick node, gated by VR, was far weaker than the nbias sense at -40 C, so ss_cold never started. The kick now acts on node 2 and pbias only, its pull-up is a standard-threshold PMOS stack, and the kick ends only when both nbias and VR are up.

Slow settling in the fast range
   After the kick, the fast range was limited by the loop's own settling, a time constant of about 6 us with 8 pF on node 2. The fast range now switches in one copy of CV of about 1.4 pF instead of three of 2 pF. The crossover moves from 17 kHz to 39 kHz and VR settles in half the time, for a phase margin of 59.6 to 69.1 degrees instead of about 80 (loop bench, signoff run). The plan's 55 degrees still holds.

Start-up in the fast range at the cold end
   The fast range started in 21.7 us at ff, 1.98 V and -40 C and in 20.2 us at tt, 1.62 V and -40 C, against 20 us (startup bench on the extraction), where the three corners of the sign-off gave 18.5 us at worst. At ff, 1.98 V and -40 C the kick took VR to the rail, and the bias loop, with 47.1 degrees and a crossover of 38.7 kHz there, carried VR 10.7 % below its final value and rang. At 1.62 V the kick fired only after the ramp and held node 2 down for about 2 us after VR had reached the rail. The fast-range copy of CV is now two squares of 24 um (2.4 pF) instead of one of 26 um (1.4 pF), which gives 31.3 kHz and 54.8 degrees at that corner, the kick capacitor is 9 um square (160 fF) instead of 5 um (50 fF), and the kick sense is four times wider. The worst of the twelve ends is now 17.7 us. A larger CV copy alone left 19.0 to 19.3 us, and with the larger kick capacitor 18.3 us (scratch copies of the extraction). A kick sense of L = 2 um instead of the wider one gave 17.4 us, but the shorter row changed the packing of the flat drawing, which cut the supply's coupling to VREF from 0.53 to 0.02 fF, so that VREF's PSR with the buffer off rose by about 15 dB above 100 kHz and its change with the buffer on reached 13.7 dB against the 3 dB of vref_psr_buffered. The wider sense keeps every row of the drawing in place. In the compact leaf cell the larger kick capacitor stood too close to the spines (DRC, capm.2b), so it now sits under the timing array.

Timer held through a supply dip
   The first event circuit emptied the timer with an nfet driven by the kick node itself. After a 20 us dip to 0 V at ss_cold the kick node reached only 0.8 V, the nfet lost to the latch's pull-up, and the switch stayed open, leaving VREF 15.5 % low (events bench, event 5, ss_cold, low-power). The kick now drives a restoring stage, an lvt nfet against a weak pfet pull-up and then a static inverter, so the reset swings to VDD.

Events in the first design
   With the precharge closed only at power-up, the events bench at tt in the low-power range left VREF 0.77 % off after a RANGE toggle, 9.1 % after a TRIM MSB change and 2.2 % after a TRIM LSB change, 120 ms after the event. The supply dips left it within 0.005 %, because at tt the core kept its bias through them. The pin cells and the restoring stage above fixed every case.

Runt at the trigger's level
   The first runt of the events bench fell to 0.3 VDD, which at tt is 2 mV above the falling level of the trigger, so the pin never switched and the run tested nothing. The runt now falls to 0.2 VDD.

Benches before release
   The first ripple bench started its bursts at 80 ms, but in the fast range at ff_hot the switch opens about 82 ms after power-up, so the bench printed no figure. The bursts then moved to 92 ms. For the same reason the events bench printed no figure in the fast range with ff devices and high capacitors, where the switch opens about 90 ms after power-up, so its event moved from 85 ms to 100 ms.

False state in the trim search at ss_cold with BUFEN high
   After the start-up change the trim search with BUFEN high at ss_cold in the fast range gave no figure in CI (`.ci/run` on a clean clone, commit 82e739e). Its temperature sweep at code 16 lost the biased state at -2.5 C, and the fresh operating point that replaced that point landed on a false state with VREF at 0.203 V and VREFBUF at 0.3 mV. A point that the sweep loses is now swept to again from the hot end in steps of a quarter of the sweep's, and only then solved on its own. The same run then gives 34.1 ppm/C at code 18 (`signoff sim` of the trim bench at ss_cold, fast, BUFEN high).

Release delayed by the BUFEN pin
   The pin cell that brings BUFEN into the core added a seventh reset device on the timer node, beside those of the other six pins and the restart device of the start-up cell. Each is an nfet of W = 0.42 um and L = 4 um that is off in normal operation but leaks 1.1 to 1.2 pA at ff_hot, against about 28 pA from the timer mirror in the fast range. The eight leaks take a third of that current, and the new one lowers the net charging current at 0.6 V from 18.4 to 16.9 pA. At ff_hot in the fast range the switch therefore opened 95.5 ms after power-up instead of 88.3 ms, after the ripple bench's first burst at 92 ms, so the bench gave no figure there. With the BUFEN pin's reset device taken out of the extraction the release came at 88.7 ms, so the wiring added with the pin accounts for less than 0.5 ms. These figures come from the ripple deck without bursts, run to 100 ms at ff_hot in the fast range on the present extraction and on the extraction of the core before the BUFEN pin, and from operating points with the timer node held at 0.3 to 0.9 V (scratch decks outside CI). The design is unchanged. The ripple bench now starts its bursts at 110 ms, 14.5 ms after the slowest release, and prints release_ms, the time from power-up to the opening of the switch.

1 MHz ripple sampled as a supply step
   The ripple bench built each burst from a sine source and kept the 2 us maximum step of the power-up through it. A sine source sets no breakpoints, and the supply is an independent source that no truncation-error control sees, so the transient went on at 2 us, two whole periods of the 1 MHz burst, and sampled the sine at the same phase at every step. The core therefore saw a constant step of about +47 mV for 5 ms instead of ripple, and every 1 MHz figure of the bench until then measured that step. On the present core that step moved VH by 0.037 % at tt in the low-power range, where the 100 kHz burst moved it by 0.015 % (`signoff sim` of the sine bench at tt, extracted). The bursts are now triangles from PWL sources that set a breakpoint at every vertex. At the default reltol of 1e-3 the triangle still read 0.009 % high on VH at 1 MHz (tt, low-power), because each Newton solve may stop 0.5 mV from the answer on VH, and the bench now runs its transient at reltol 1e-4. Supply ripple on VH gives the references and the figures.

False points in the supply sweep
   At ss_cold in the fast range the supply sweep of the dc bench landed at two points on a false solution, with VH at 0.29 V and the latch closed, after the default iteration limit sent the solver to gmin stepping. The line figure read 119 %/V. The sweep now allows 500 iterations a point and gives 0.77 %/V.

Operating points at ss_cold
   With the larger mirrors the first operating point of the events bench at ss_cold needed more than 100 iterations, and ngspice fell back to a transient operating point at zero current in four of the twelve ss_cold runs. In the loop bench the same fallback in the fast range at ss_cold found an unsettled point with 328 nA of IBIAS instead of 274 nA and a phase margin of 60.4 degrees instead of 59.2. Both benches now allow 1000 iterations.

Cascode bias at zero current
   The first cascode gate vc came from a diode fed by the mirror's own output. At ss_cold that loop had a state at zero current, and the operating point landed in it. vc now takes one pbias unit (XB6) of its own.

Short pbias leg
   A pbias leg of W = 1.75 um, L = 2 um carried 2.5 times the current of the long units, because pbias is set for L = 8 um, and VREF's PSR with the buffer on moved by 5.8 dB. The leg is made of the core's own mirror units.

Large mirror
   A PMOS mirror of W = 10 um, L = 20 um put its pole near the loop's crossover. The phase margin fell to 51.8 degrees and VREF's PSR with the buffer on moved by 4.4 dB at ss_cold. The mirror is W = 2 um, L = 20 um.

Inner nodes on VREF
   The first input pair was three nfet_03v3_nvt segments of L = 0.9 um a side, for area. The two inner nodes of each stack sit under a channel in triode and add 11 fF each to VREF, and their drift from -40 to 85 C moved VREF by 0.32 % (buffer bench, tt). The pair is now one device a side.

Standard-threshold mirror at ss_cold
   A pfet_01v8 mirror, for its smaller mismatch, sat its diode 0.8 V under VDD at ss_cold. The cascode on the diode side left saturation, and the offset reached 21 mV in the low-power range and 48 mV in the fast range. The mirror stays lvt.

Cascode in triode at ff_hot
   With an lvt follower, g sat only 0.09 V above the cascode's source at ff_hot, so XMC2 ran in triode and the output resistance at g fell to about 0.4 Gohm. The offset reached 2.2 mV and the load regulation 0.76 mV in the low-power range. The follower is now a standard-threshold device, which lifts g by about 0.15 V, and the offset at ff_hot is 1.57 mV.

Slow recovery from the kick
   With 4.6 pF on g and 21 pull-down units, VREFBUF came back within 0.05 % of its value 53 to 61 us (low-power) and 15 to 17 us (fast) after 1 pF at 0 V was switched onto it, against 50 and 12 us (events bench, extracted core). The recovery is set by the loop's crossover and the follower's transconductance. g now carries 2.9 pF and the pull-down has 35 units, which gives 38.2 and 11.1 us at worst (CI run).

False states in the trim search with BUFEN high
   A fresh operating point at -27.5 C at tt landed on a state with 670 nA of IBIAS, six times its bias, with the buffer's master at 73 mV and VREFBUF at 0 V. The sweep that replaced the separate points then found a state of 2.1 uA at -15 C at ss_cold. The trim procedure now sweeps temperature from the hot end, each point from the one before, holds every solution to a window of IBIAS (20 to 300 nA low-power, 20 nA to 1.2 uA fast), and solves a point that fails it again on its own.

VREF beside the input stack in the first buffer drawing
   The first drawing of vref_buffer ran VREF on a track in the channel under the input pair, with its gate risers between those of n1 and tail. The extraction put 1.20 fF from VREF to n1 and 1.31 fF to tail, about as much as the pair's own overlap, and the buffer bench at tt on that extraction missed vref_coupling_drift (0.1001 %) and vref_psr_buffered (3.43 dB). The bench then measured each coupling by driving the node through 1 F at 100 Hz, so the wiring counts, where it had read the device's capacitances before. The pair's gate contacts now face away from the channel, a VREF strap joins them over a VSS sheet, and the source and drain vias sit at the channel end of the stripes. The couplings are 0.28 and 0.31 fF, and the rows read 0.074 % and 2.81 dB (`signoff sim signoff/vref.toml buffer --corner tt --samples 0`, extracted, the worse range).

Split pbias copies in the first buffer drawing
   The first drawing split each pbias copy of the buffer (XB1, XB2, XB6, W = 7 um and L = 8 um) into two units of 3.5 um to halve the height of the PMOS band. The core's pbias unit is one finger of 7 um, and the narrow-width shift of the threshold made the halves mirror about 30 % more current, so the buffer drew 0.81 / 3.10 uA instead of 0.61 / 2.42 uA (tt, low-power / fast, buffer bench on the extraction), and the CI run on that drawing missed idd_bufen_low_power (2.06 uA) and idd_bufen_fast (8.21 uA). The copies are drawn whole again, the header XMH shares their row, and the buffer's current is back at 0.61 / 2.42 uA. The cell grew to 4,029 um2, so the area rows share the 30,000 um2 as 25,900 for the core and 4,100 for the buffer. With the lower bias the input stack follows the supply more, and vref_psr_buffered read 3.25 dB at ff_hot in the low-power range against 3 dB (2.88 dB at tt). After the start-up change (see Start-up in the fast range at the cold end) it reads 2.94 dB at worst (ss_cold, fast) and 2.71 dB at ff_hot in the low-power range, where VREF's PSR with the buffer on rose by about 0.5 dB from 10 kHz up and with it off stayed within 0.2 dB (`signoff sim` of the buffer bench, extracted core and buffer). The cause of that shift was not traced.

Slow trim and dc sweeps in the kit's compatibility mode
   Scratch decks run without signoff's start-up file solved the dc bench at ss_cold in 33 s, and the same deck took 285 s under signoff. The difference is the kit's HSPICE compatibility mode (ngbehavior=hsa), which signoff sets and the kit needs, under which the operating points of the extracted core needed gmin stepping at the default itl1, and no point of the dc bench's supply sweep at ss_cold or of the trim's temperature sweep at tt converged from the one before. The trim search now gives plain Newton 300 iterations before the fallback, and the dc bench keeps the default itl2 (see Verification time).

Start-up time
-------------

The limits are VR within 1 % in 100 us (low-power) and 20 us (fast) after a 10 us supply ramp, at every corner, which takes in both ends of the supply and temperature ranges. The start-up cell pulls node 2 (the gate of MP0, with CV on it) to VSS with about 100 uA and pbias down with about 6 uA while its kick node is high. A 160 fF capacitor from the kick node to VDD makes the kick follow the supply ramp, so it fires before the ramp ends even at 1.62 V. The kick ends once nbias and VR are both up, through the sense MK5 and MK6 (W = 1.68 um, L = 8 um), and its pull-up then leaks about 6 nA at ff_hot. In the fast range the overshoot of VR that the kick leaves is settled by the bias loop, so the fast range needs the loop's margin at its cold end, which the fast-range copy of CV (2.4 pF) sets.

The attempts, as t_start_us at tt / ss_cold / ff_hot on the schematic (startup bench):

.. list-table::
   :header-rows: 1

   * - Change
     - Low-power (us)
     - Fast (us)
   * - VR-gated kick into nbias
     - 239 / none / 121
     - none / none / 113
   * - pull-down on node 2 added to that kick
     - 40 / none / 30
     - 84 / none / 24
   * - kick ended by VR and nbias in series
     - 30 / 54 / 29
     - 42 / none / 32
   * - injection into nbias removed, standard-threshold pull-up
     - 34 / 48.5 / 30
     - 25 / 29.5 / 23
   * - one switched CV copy instead of three
     - unchanged
     - 11.6 / 17.7 / 8.6
   * - kick capacitor to VDD and pbias pull-down
     - 28.7 / 30.5 / 25.7
     - 9.6 / 12.2 / 7.3
   * - node 2 pull-down W = 1 um, L = 1 um, CV copy 26 x 26 um
     - 28.6 / 30.3 / 25.3
     - 6.5 / 9.5 / 4.2
   * - 6 pF on VR, CC merged into CV
     - 37.4 / 39.8 / 34.7
     - 8.8 / 11.4 / 6.2
   * - 6 x 6 mirror arrays and the MN4 cascode
     - 37.0 / 43.4 / 33.6
     - 13.8 / 12.6 / 13.2
   * - the same, extracted from the layout
     - 42.4 / 51.9 / 36.5
     - 18.5 / 15.8 / 17.5
   * - CV copy 2.4 pF, kick capacitor 160 fF, kick sense W = 1.68 um, extracted
     - 40.4 / 48.3 / 35.3
     - 11.5 / 16.5 / 17.1

"None" means the core ended at zero current. The last row is this design on the extracted core (`signoff sim signoff/vref.toml startup --corner tt,ss_cold,ff_hot`), and the two rows before it the design before the last change, on the schematic with estimated wire loads and on the extracted core (signoff run in CI).

The specification's corners also take in 1.62 and 1.98 V and -40 and 85 C with each process, and the rows startup_fast_ends and phase_margin_ends hold the fast range's start-up and the loop's margin in both ranges there. On the extracted core the fast range starts within 17.7 us at the twelve ends (ff, 1.62 V, -40 C), and the least phase margin is 54.8 degrees (ff, 1.98 V, -40 C, fast range) and 61.2 degrees in the low-power range (ff, 1.98 V, -40 C), from the same `signoff sim` run with the loop bench. At ss, 1.62 V and 85 C with code 11111 (a single run outside CI, before the events changes), the cell gave 34.6 us and 10.0 us. A core held in its zero-current state for 50 us restarts within about 19 us once released.

Crossings of the corners
------------------------

The corners of the specification are tt, ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors). The crossings that they leave out were run once outside CI with `make crossings`, which uses the corners of `runs/crossings.toml`, at gmin of 1e-15 (the benches as they are) and again at 1e-12 (copies of the dc, psr, startup and events decks with only gmin changed). The settle bench runs both values itself. Where the two values disagree, the table gives the worse one. Figures are on the schematic, low-power / fast. The events cases are 1 (RANGE toggle) and 5 (dip to 0 V for 20 us), with the event at 85 ms, except the fast range with high capacitors, which was run again with the event at 100 ms (see Benches before release).

.. list-table::
   :header-rows: 1

   * - Crossing
     - VREF (V)
     - Line (%/V)
     - Range step (%)
     - Least PSR (dB)
     - VH PSR above 100 kHz (dB)
     - Start-up (us)
     - Supply current (uA)
     - VREF after precharge (%)
     - VREF after events 1 and 5 (%)
   * - ff, 1.62 V, 85 C
     - 0.490 / 0.491
     - 0.96 / 0.87
     - 0.037
     - 47.0 / 42.7
     - 36.2 / 35.2
     - 34.9 / 13.9
     - 1.47 / 5.94
     - 0.0013 / 0.0001
     - 0.0001 or less
   * - ss, 1.98 V, -40 C
     - 0.558 / 0.557
     - 0.88 / 0.79
     - 0.061
     - 81.7 / 83.3
     - 37.9 / 37.1
     - 38.5 / 13.7
     - 0.98 / 3.96
     - 0.0085 / 0.0113
     - 0.0086 or less
   * - sf, 1.8 V, 27 C
     - 0.580 / 0.580
     - 0.91 / 1.09
     - 0.010
     - 81.7 / 82.6
     - 36.5 / 36.1
     - 37.1 / 13.2
     - 1.26 / 5.09
     - 0.0022 / 0.0018
     - 0.0021 or less
   * - fs, 1.8 V, 27 C
     - 0.473 / 0.473
     - 1.00 / 0.80
     - 0.062
     - 47.8 / 50.0
     - 36.1 / 35.6
     - 37.8 / 14.2
     - 1.25 / 5.04
     - 0.0024 / 0.0022
     - 0.0008 or less
   * - ff, 1.98 V, 85 C, high capacitors and resistors
     - 0.492 / 0.492
     - 0.96 / 0.87
     - 0.004
     - 46.3 / 48.5
     - 34.5 / 35.0
     - 44.2 / 8.8
     - 1.48 / 5.96
     - 0.0022 / 0.0004
     - 0.0001 or less

Every row of the specification and every project row among these is met at the crossings. The largest gmin disagreement is in the least PSR at ss and sf, where gmin of 1e-12 gives 81.7 dB against 91 dB at 1e-15 and the table gives the former, and in the settling time of the settle bench at ff, 1.62 V and 85 C in the low-power range. There VREF came within 0.1 % at 0.97 ms, and at gmin of 1e-15 the step of the switch's release at 54.9 ms took it outside 0.1 % for a moment, so the settling time reads 54.9 ms while the reading at 110 ms is 0.0013 % off.

Verilog-A model
---------------

The model, its card and the bench that makes the card are described in the datasheet (Verilog-A model). The notes below keep what went wrong while they were built. Figures are from the model bench at tt on the extracted core unless another corner is named.

Injection without bias
   The first card put VR at -5.1 V at the start of the start-up transient. With the supply at 0 V the loop's state held its residual share of the nominal supply, and the injection current pulled VR below ground, where the exponential diode of MP6 could not return it. The injection now scales with the bias state, and the diode law passes through zero current at 0 V, so VR starts at 0 V.

Halver current in the diode law
   VREF of the model sat 0.35 % low, because the diode law of MP6 carried the whole reference current while the halver also took its share. MP6 now carries the reference current less the halver's, and VREF agrees within 0.01 %.

Offset of the diode law
   At ff_hot VR of the model sat 1.8 mV high at every temperature. MP6 works in moderate inversion, so its current divided by its conductance is about 0.2 V, and the term that makes the diode law pass through zero at 0 V took 0.9 % of its current at the operating point. The law is now normalised so that it carries exactly the MP6 current at the fitted VR.

Start-up without the kick
   Without the kick the model's VR took 67 us to reach 1 % at tt in the low-power range, against 42 us on the transistors, because the reference current alone slews 7.7 pF. A sweep of the current into VR held below its operating point shows the kick (12.8 uA below 0.59 V at tt), and the card now carries it. The model still reaches 1 % 10 to 61 % away from the transistors, which overshoot VR to the rail first (stretch row model_startup).

Coupling of the wrong sign
   On the schematic the filter and halver runs give a small negative coupling from VDD to VH (-0.004 fF), because VH also follows VDD through other nodes in opposite phase. The card's first bounds refused it and the model's psr deck stopped. The couplings crd, chd and cd may now take either sign.

Pin edges and ripple
   The first event detector of the model took the slew of each pin voltage, which a pin tied to VDD shares with any supply ripple, so 50 mV at 1 MHz would have emptied the timer. It now takes the slew of the pin's level against half the supply, which ripple does not move. A TRIM4 step from 1 to 0 at 100 ms (a scratch deck of the model card at tt) closes the switch, and VREF follows the new VH within 4 ms.

Slow dc sweeps
   Every point of the dc sweeps of the extracted core needed gmin stepping, about one second a point, and the first bench took four minutes a corner. The supply and timer sweeps now use 6 and 9 points, and a corner with both ranges takes about one minute of one core.

PSR at 1 MHz and the sign of a nanovolt
   At ff_hot in the low-power range the transistors' PSR at 1 MHz read 64.24 dB with the default iteration limit of the operating point and 64.92 dB with 1000 iterations, with the same psr deck otherwise. Every node agreed to 0.1 % or better. The only difference seen was the sign of the drain-source voltage of MP7, 0.1 nV either way, and the charge partition of the device follows which end is taken as the source. The model's psr deck now uses the options of the psr bench, so the transistor figure is the psr bench's own, and the agreement holds within 3 dB either way.

Planted fault
   tests/faults/cv_side_typo.patch types the four squares of CV as 7 um instead of 17 um in the schematic and the layout. On the patched extraction the bias loop keeps only 9.9 to 27.1 degrees of phase margin over the three corners and both ranges (loop bench, `signoff sim` in a patched copy), so the phase_margin row catches it, and the model's loop bandwidth moves from 20.0 kHz to 50.4 kHz (model bench at tt, low-power range).
