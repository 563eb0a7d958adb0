bight-vref datasheet
====================

bight-vref is an all-MOSFET, resistorless voltage reference on sky130A, delivered as one drawn cell, bight_vref_core, for an industrial sensor-interface chip. A composite-transistor PTAT generator sets the voltage across the V-to-I pair of a constant-gm bias circuit, so the bias current is proportional to mobility and to the square of absolute temperature. That current, mirrored by MP5, biases the diode-connected pfet_01v8_lvt MP6, whose source voltage VR has a zero temperature coefficient. A matched PMOS halver divides VR by two into VH, and a MOSFET low-pass filter turns VH into VREF. The bias loop (MN0 and MP0) cancels supply injection at low frequency, and the filter removes it at high frequency. A 5-bit current DAC adds current to MP6 and so trims the temperature coefficient. RANGE selects the low-power range or the fast range, which has four times the bias for a quicker start-up. The design follows the all-MOSFET voltage reference with wide-bandwidth PSR of the IEEE brief on 0.18 um CMOS (Section II).

The filter's resistor is MP7 at VSG = 0, so VREF sits behind teraohms and cannot follow a change of VH by itself. The start-up cell therefore closes a precharge switch from VH to VREF at power-up and opens it when a release timer expires. Every edge of RANGE or of a TRIM pin, and every loss of bias during a supply dip, empties the timer and closes the switch again for the whole release delay, so VREF follows the new state.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Cell
     - Contents
     - Function
   * - vref_ptat
     - composite pair MQ1 and MQ2 of subthreshold pfet_01v8, each in its own well, with three gate-switched copies of each for the fast range
     - VPTAT, 101 mV at tt (extracted)
   * - vref_cgbc
     - V-to-I pair MP1 and MP2 (pfet_01v8_hvt), feedback path MN0 and MP0, 6 x 6 arrays for the NMOS mirrors, CV from node 2 to VDD, pbias diode MP4 and the IBIAS leg
     - bias current, nbias and pbias, IBIAS
   * - vref_refgen
     - active load MP5 on pbias, diode MP6 (pfet_01v8_lvt, W/L = 1/27.6) with three range copies, 6 pF MIM capacitor from VR to VSS
     - VR
   * - vref_trimdac
     - legs of 1, 2, 4, 8 and 16 units of the MP5 device, switched at their gates
     - trim current into MP6, one LSB is 2.3 % of the MP6 current at code 10000
   * - vref_halver
     - two stacks of 20 series pfet_01v8_lvt (W = 1 um, L = 20 um) with a common gate, each in its own well
     - VH = VR/2
   * - vref_lpf
     - MP7 (pfet_01v8_lvt at VSG = 0, well on VH) and MN6 (nfet_03v3_nvt MOS capacitor, 2 pF)
     - VREF
   * - vref_startup
     - kick on node 2 and pbias, release timer on a 2 pF MIM capacitor with a latch, precharge switch from VH to VREF, timer reset on loss of bias
     - start-up, VREF precharge after power-up and after every event
   * - vref_pin (six)
     - static CMOS Schmitt trigger, level output, two nbias-starved delay stages, transmission-gate XOR of the level and its delayed copy
     - clean level for the decoders, timer reset on every edge

.. code-block:: text

    VDD ─┬────────────┬───────────────┬──────────────┬───────────┐
         │            │               │              │           │
     vref_startup   vref_ptat ─vptat─► vref_cgbc ─pbias─► vref_refgen ◄── vref_trimdac ◄── vref_pin ◄── TRIM4..TRIM0
     (kick, timer,  (composite        (MN0/MP0 loop,  (MP5 load,
      VREF           PTAT pair)        CV)             MP6 diode) ──VR──► vref_halver ──VH──► vref_lpf ──► VREF
      precharge) ◄── timer reset ◄─────────────────────────────────────── vref_pin ◄── RANGE   (VR/2)   (MP7, MN6)
                                       └──► IBIAS

Pins
----

The pins of bight_vref_core are labelled on metal3 at the top edge of the cell.

.. list-table::
   :header-rows: 1
   :widths: 16 16 24 44

   * - Pin
     - Direction
     - Range
     - Notes
   * - VDD
     - supply
     - 1.62 to 1.98 V
     -
   * - VSS
     - ground
     - 0 V
     - also the substrate ring around the cell
   * - RANGE
     - input
     - 0 or VDD
     - 0 selects the low-power range, VDD the fast range
   * - TRIM4 to TRIM0
     - input
     - 0 or VDD
     - TRIM4 is the MSB, a higher code gives more MP6 current, 10000 is untrimmed
   * - VREF
     - output
     - 0.45 to 0.60 V
     - capacitive load up to 1 pF, no dc load
   * - IBIAS
     - output, sourcing
     - 100 nA low-power, 400 nA fast
     - compliance 0.2 V to VDD - 0.4 V
   * - nbias, ngate
     - bias loop
     -
     - must be joined by a short strap at the level above, as the top cell bight_vref does

Each input enters through its own vref_pin cell. Its Schmitt trigger switches at 0.61 to 0.63 VDD rising and 0.28 to 0.31 VDD falling over the three corners (single-cell deck on the schematic, outside CI). The inputs are gates only and draw no static current.

Operating conditions
--------------------

The supply range is 1.62 to 1.98 V and the temperature range is -40 to 85 C. Every row below is simulated at the three corners of the table. The start-up in the fast range and the bias-loop phase margin are also simulated at 1.62 and 1.98 V and at -40 and 85 C with tt, ss and ff devices, each with its resistors and capacitors (see Start-up at the ends of the ranges).

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

Electrical characteristics
--------------------------

Every figure comes from ngspice on sky130A, from two runs of the same benches:

- Schematic: `make schematic`, outside CI, on the circuit and benches of commit 3bb6994. It runs every bench with `signoff sim --schematic` at tt, ss_cold and ff_hot on the schematic of the core. That run had no wire loads. `make schematic` now gives the core the estimated wire loads of its extraction, so the schematic figures will move when it is run again.
- Extracted: `signoff run signoff/vref.toml` in CI at commit 3bb6994. It runs every bench on Magic's extraction of the drawn core (capacitance only, parallel fingers merged by scripts/merge_fingers.tcl).
- Extracted after the start-up change (a fast-range copy of CV of 2.4 pF, a kick capacitor of 160 fF and a wider kick sense): the start-up, phase-margin and model rows, from `signoff sim` of the startup, loop and model benches at tt, ss_cold and ff_hot on the extraction of the changed core. The schematic column predates that change.

Typical is tt. Min and max are over the three corners in the range that the row names, or over both ranges where the row says both. The trim code is 10000 unless the row says otherwise. In every bench VREF drives the gate of an nfet_01v8 (W = 10 um, L = 2 um), with 1 pF more in the settle and events benches. IBIAS drives a diode-connected nfet_01v8 (W = 1 um, L = 4 um), and the pins are driven through 1 kOhm. A limit marked stretch is a target that gates nothing. Values are rounded from the printed figures.

.. list-table::
   :header-rows: 2
   :widths: 24 8 8 8 8 8 8 8 20

   * - Parameter
     - Range
     - Schematic
     -
     -
     - Extracted
     -
     -
     - Limit
   * -
     -
     - min
     - typ
     - max
     - min
     - typ
     - max
     -
   * - VREF, untrimmed (V)
     - low-power
     - 0.4921
     - 0.5241
     - 0.5557
     - 0.4925
     - 0.5241
     - 0.5553
     - 0.45 to 0.60
   * - VREF, untrimmed (V)
     - fast
     - 0.4921
     - 0.5241
     - 0.5556
     - 0.4924
     - 0.5241
     - 0.5553
     - 0.45 to 0.60
   * - VR (V)
     - low-power
     - 0.9842
     - 1.0482
     - 1.1114
     - 0.9850
     - 1.0482
     - 1.1106
     -
   * - VR (V)
     - fast
     - 0.9843
     - 1.0483
     - 1.1113
     - 0.9849
     - 1.0482
     - 1.1106
     -
   * - VREF in the fast range against the low-power range (%)
     - both
     - 0.0033
     - 0.0033
     - 0.015
     - 0.0002
     - 0.0032
     - 0.017
     - 0.2 or less
   * - The same with code 11111 (%)
     - both
     - 0.016
     - 0.032
     - 0.124
     - 0.015
     - 0.032
     - 0.138
     - reported
   * - Line regulation, 1.62 to 1.98 V (%/V)
     - low-power
     - 0.85
     - 0.92
     - 0.96
     - 0.91
     - 0.92
     - 0.94
     - 6 or less
   * - Line regulation, 1.62 to 1.98 V (%/V)
     - fast
     - 0.77
     - 0.83
     - 0.87
     - 0.81
     - 0.83
     - 0.84
     - 6 or less
   * - Supply current, tt only (uA)
     - low-power
     -
     - 1.27
     -
     -
     - 1.27
     -
     - 2 or less
   * - Supply current, tt only (uA)
     - fast
     -
     - 5.12
     -
     -
     - 5.12
     -
     - 8 or less
   * - IBIAS (nA)
     - low-power
     - 81.0
     - 103.2
     - 119.1
     - 80.5
     - 103.3
     - 119.8
     -
   * - IBIAS (nA)
     - fast
     - 320.4
     - 408.3
     - 475.7
     - 318.5
     - 408.5
     - 478.1
     -
   * - Least PSR, 10 Hz to 80 MHz (dB)
     - low-power
     - 46.4
     - 79.9
     - 105.8
     - 46.4
     - 62.3
     - 62.5
     - 30 or more
   * - Least PSR, 10 Hz to 80 MHz (dB)
     - fast
     - 48.5
     - 81.5
     - 105.3
     - 48.6
     - 62.3
     - 62.3
     - 30 or more
   * - PSR at 1 MHz (dB)
     - low-power
     - 87.7
     - 104.6
     - 108.4
     - 64.2
     - 65.1
     - 65.2
     - reported
   * - PSR at 1 MHz (dB)
     - fast
     - 88.0
     - 104.9
     - 108.8
     - 64.3
     - 65.2
     - 65.3
     - reported
   * - PSR at 10 MHz (dB)
     - low-power
     - 88.3
     - 104.6
     - 108.4
     - 64.7
     - 65.5
     - 65.5
     - 45 or more (stretch)
   * - PSR at 10 MHz (dB)
     - fast
     - 88.5
     - 104.7
     - 108.5
     - 64.8
     - 65.5
     - 65.5
     - 45 or more (stretch)
   * - Least PSR of VH, 100 kHz to 80 MHz (dB)
     - low-power
     - 33.1
     - 37.3
     - 37.6
     - 30.8
     - 32.4
     - 32.9
     - 30 or more (stretch)
   * - Least PSR of VH, 100 kHz to 80 MHz (dB)
     - fast
     - 34.3
     - 37.0
     - 37.0
     - 26.4
     - 27.3
     - 27.3
     - 30 or more (stretch), missed on the extraction
   * - Start-up of VR to 1 % after a 10 us ramp (us)
     - low-power
     - 33.6
     - 37.2
     - 43.8
     - 35.3
     - 40.4
     - 48.3
     - 100 or less
   * - Start-up of VR to 1 % after a 10 us ramp (us)
     - fast
     - 12.6
     - 13.8
     - 13.8
     - 11.5
     - 11.5
     - 17.1
     - 20 or less
   * - Bias-loop phase margin (deg)
     - low-power
     - 68.8
     - 70.1
     - 71.1
     - 63.1
     - 65.1
     - 66.9
     - 45 or more
   * - Bias-loop phase margin (deg)
     - fast
     - 55.2
     - 57.2
     - 59.4
     - 58.4
     - 60.3
     - 62.7
     - 45 or more
   * - VREF to 0.1 % after a 10 us ramp (ms)
     - low-power
     - 0.94
     - 1.84
     - 18.8
     - 1.14
     - 2.26
     - 23.5
     - reported
   * - VREF to 0.1 % after a 10 us ramp (ms)
     - fast
     - 0.99
     - 1.90
     - 18.7
     - 1.19
     - 2.33
     - 23.7
     - reported
   * - VREF to 0.1 % from the start of a 10 ms ramp (ms)
     - low-power
     - 9.5
     - 9.7
     - 26.8
     - 9.4
     - 9.8
     - 31.6
     -
   * - VREF to 0.1 % from the start of a 10 ms ramp (ms)
     - fast
     - 9.4
     - 9.8
     - 27.3
     - 9.4
     - 10.0
     - 32.4
     -
   * - VREF 110 ms after power-up against its dc value, worst of three cases (%)
     - low-power
     - 0.0022
     - 0.0065
     - 0.010
     - 0.0087
     - 0.013
     - 0.022
     - 0.1 or less
   * - VREF 110 ms after power-up against its dc value, worst of three cases (%)
     - fast
     - 0.0004
     - 0.0054
     - 0.0088
     - 0.0020
     - 0.015
     - 0.015
     - 0.1 or less
   * - Temperature coefficient after trim, box method, -40 to 85 C (ppm/C)
     - low-power
     - 27.35
     - 29.51
     - 30.53
     - 26.05
     - 29.04
     - 30.15
     - 120 or less, 50 or less at tt (stretch)
   * - Temperature coefficient after trim, box method, -40 to 85 C (ppm/C)
     - fast
     - 29.93
     - 29.93
     - 33.88
     - 29.82
     - 29.82
     - 33.48
     - 120 or less, 50 or less at tt (stretch)
   * - Trim code found
     - both
     - 17
     - 18
     - 19
     - 17
     - 18
     - 19
     -
   * - Temperature coefficient of 30 mismatch samples at tt after their own trim (ppm/C)
     - low-power
     - 26.58
     -
     - 37.00
     - 25.77
     -
     - 36.19
     - 120 or less
   * - Temperature coefficient of 30 mismatch samples at tt after their own trim (ppm/C)
     - fast
     - 27.35
     -
     - 40.08
     - 26.85
     -
     - 36.62
     - 120 or less
   * - Untrimmed VREF of the samples (V)
     - low-power
     - 0.5113
     -
     - 0.5332
     - 0.5135
     -
     - 0.5343
     -
   * - Untrimmed VREF of the samples (V)
     - fast
     - 0.5166
     -
     - 0.5295
     - 0.5151
     -
     - 0.5349
     -
   * - Untrimmed VREF sigma/mean of the samples (%)
     - low-power
     -
     - 1.13
     -
     -
     - 1.16
     -
     - reported
   * - Untrimmed VREF sigma/mean of the samples (%)
     - fast
     -
     - 0.64
     -
     -
     - 0.85
     -
     - reported
   * - VREF 120 ms after an event against the dc value of the new state, worst of six events (%)
     - low-power
     - 0.0001
     - 0.0059
     - 0.026
     - 0.0001
     - 0.013
     - 0.038
     - 0.1 or less
   * - VREF 120 ms after an event against the dc value of the new state, worst of six events (%)
     - fast
     - 0.0001
     - 0.0059
     - 0.012
     - 0.0001
     - 0.015
     - 0.026
     - 0.1 or less
   * - Release delay after a pin event or a dip to 0 V (ms)
     - both
     - 46.6
     - 66.4 to 72.2
     - 72.2
     - 50.4
     - 75.9 to 85.9
     - 95.2
     -
   * - Shift of VREF's mean under 50 mV of supply ripple (%)
     - low-power
     - 0.0000
     - 0.0001
     - 0.034
     - 0.0015
     - 0.0018
     - 0.014
     - 0.05 or less
   * - Shift of VREF's mean under 50 mV of supply ripple (%)
     - fast
     - 0.0000
     - 0.0001
     - 0.029
     - 0.0004
     - 0.0004
     - 0.023
     - 0.05 or less
   * - Time the precharge switch is closed during the ripple (us)
     - both
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - VREF noise, 0.1 to 10 Hz, rms (uV)
     - low-power
     - 0.017
     - 13.8
     - 41.6
     - 0.14
     - 13.2
     - 41.6
     - 50 or less (stretch)
   * - VREF noise, 0.1 to 10 Hz, rms (uV)
     - fast
     - 0.012
     - 9.3
     - 28.8
     - 0.099
     - 8.9
     - 28.8
     - 50 or less (stretch)
   * - VREF noise, 10 Hz to 100 kHz, rms (uV)
     - low-power
     - 0.039
     - 0.40
     - 51.7
     - 0.43
     - 0.66
     - 49.8
     - reported
   * - VREF noise, 10 Hz to 100 kHz, rms (uV)
     - fast
     - 0.035
     - 0.33
     - 43.7
     - 0.39
     - 0.57
     - 42.1
     - reported
   * - Verilog-A model against the transistors, PSR at 1 MHz (dB)
     - low-power
     -
     -
     -
     - 0.12
     - 0.21
     - 0.40
     - 3 or less
   * - Verilog-A model against the transistors, PSR at 1 MHz (dB)
     - fast
     -
     -
     -
     - 0.03
     - 0.03
     - 0.20
     - 3 or less

Every row of the specification is met on the extracted core at tt, ss_cold and ff_hot in both ranges, and the start-up in the fast range and the bias-loop phase margin in both ranges are also met on it at 1.62 and 1.98 V and at -40 and 85 C with tt, ss and ff devices. The other crossings of the supply and temperature ranges were run on the schematic only, before the layout (see the notes below). The model's agreement comes from the model bench (see Verilog-A model) and is compared with the extracted core only, so its schematic columns are empty.

The rows need the following notes.

- The supply current is specified at 1.8 V, 27 C and typical process. The startup bench also prints it at the other corners: 1.00 uA (ss_cold) and 1.49 uA (ff_hot) in the low-power range, 4.00 uA and 6.03 uA in the fast range (extracted), and the same within 0.01 uA on the schematic. It is taken at the end of the start-up transient and includes IBIAS into its load.
- The stretch row for VH above 100 kHz is missed on the extraction in the fast range at every corner, with 26.4 dB at worst (ff_hot). The extraction adds 0.15 pF from VR to VH beside 0.68 pF from VH to VSS, so VH follows VR more at high frequency. VREF keeps 64.7 dB or more at 10 MHz.
- The three cases after power-up are a 10 us ramp at gmin of 1e-15, the same at 1e-12, and a 10 ms ramp. The six events are listed under Behaviour after events.
- At ss_cold the filter's pole lies far below 0.1 Hz, so VREF carries little of the core's noise there. At ff_hot the pole lies near 80 Hz.
- The mismatch rows use 30 fixed-seed samples at tt. The schematic run also drew 30 samples at ss_cold and at ff_hot in each range, which the specification does not ask for. At ss_cold 3 of the 60 samples found no biased operating point at -40 C during the trim search, which stopped with an error, so `make schematic` ended with an error. At ff_hot the samples trimmed to codes 16 to 18 and 21.13 to 49.56 ppm/C. These samples were not run on the extraction.
- The corners that the three above leave out (ff at 1.62 V and 85 C, ss at 1.98 V and -40 C, sf, fs, and ff with high capacitors) were run once on the schematic with estimated wire loads before the layout, and are kept in the design notes (Crossings of the corners). They have not been repeated on the extraction.
- The extraction holds capacitance only. Wire resistance and the leakage of the wells to the substrate are in neither column.

Start-up at the ends of the ranges
----------------------------------

The fast range starts slowest at the cold end, where the bias loop has its least margin, so its start-up and the loop's margin are also run at both ends of the supply and the temperature range with each process (rows startup_fast_ends and phase_margin_ends). The figures come from `signoff sim signoff/vref.toml startup loop --corner tt,ss_cold,ff_hot` on the extracted core, with the resistors and capacitors of each process's corner.

.. list-table::
   :header-rows: 1

   * - Devices, VDD, temperature
     - Start-up of VR to 1 %, fast (us)
     - Phase margin, low-power (deg)
     - Phase margin, fast (deg)
   * - tt, 1.62 V, -40 C
     - 13.9
     - 64.5
     - 59.3
   * - tt, 1.62 V, 85 C
     - 13.8
     - 66.3
     - 62.9
   * - tt, 1.98 V, -40 C
     - 16.5
     - 63.8
     - 58.2
   * - tt, 1.98 V, 85 C
     - 10.8
     - 65.6
     - 61.5
   * - ss, 1.62 V, -40 C
     - 16.5
     - 66.9
     - 62.7
   * - ss, 1.62 V, 85 C
     - 16.3
     - 68.5
     - 66.1
   * - ss, 1.98 V, -40 C
     - 11.3
     - 66.0
     - 61.1
   * - ss, 1.98 V, 85 C
     - 14.3
     - 67.7
     - 64.2
   * - ff, 1.62 V, -40 C
     - 17.7
     - 61.9
     - 55.7
   * - ff, 1.62 V, 85 C
     - 16.3
     - 63.7
     - 59.5
   * - ff, 1.98 V, -40 C
     - 16.3
     - 61.2
     - 54.8
   * - ff, 1.98 V, 85 C
     - 17.1
     - 63.1
     - 58.4

The limits are 20 us and 45 degrees.

Trim
----

The trim code moves the MP6 current and sets the temperature coefficient of VR and so of VREF. The search is a successive approximation in the low-power range, with five steps, one a bit from TRIM4 down to TRIM0. It starts at code 10000 and compares VREF at -40 C and at 85 C at each step. A cold reading above the hot one means the MP6 current is too low, so the bit under test stays set. Otherwise it is cleared. The code found serves both ranges.

A temperature change moves VH with no pin edge, and the filter then carries it to VREF only with its own time constant, which is long at -40 C. The tester therefore forces an event before every reading. The sequence, with no power cycle, is:

1. Power up with RANGE at 0.
2. Set the bit under test, starting with TRIM4 (code 10000).
3. At -40 C, write the code, toggle TRIM0 twice, wait 120 ms and read VREF.
4. At 85 C, write the code, toggle TRIM0 twice, wait 120 ms and read VREF.
5. Keep the bit if the reading at -40 C is higher than the reading at 85 C, else clear it.
6. Repeat steps 2 to 5 for TRIM3 to TRIM0, then store the final code.

Each edge of TRIM0 empties the release timer, so the precharge closes again and VREF follows VH. Two toggles leave the written code in place. The wait of 120 ms covers the release delay, which is 95 ms at most (extracted), and VREF is then within 0.038 % of its new value (events bench, extracted).

The filter's time constant at -40 C, the capacitance of VREF over the conductance of MP7 at VSG = 0, is 397 s at tt, 1045 s with ss devices and 17.8 s with ff devices (filter alone with VH held, model bench, extracted, at each corner's process and supply). A reading of VREF taken on a tester at -40 C without the forced event would therefore lag a change of VH by many minutes.

scripts/trim.py runs the same search in the trim bench, with an operating point in place of each tester reading, and then sweeps 11 temperatures from -40 to 85 C with the code found to give the box temperature coefficient. The codes found, in both ranges and on both netlists, are 18 at tt, 19 at ss_cold and 17 at ff_hot. Over the 30 mismatch samples at tt the search finds codes 17 to 19 (both netlists). One LSB is one unit of the MP5 device against 43 units at code 10000.

Behaviour after events
----------------------

At power-up the precharge switch is closed, and VREF follows VH through it until the release timer expires. In every run of the ripple bench the switch was open 96 ms after power-up (extracted). VREF is within 0.022 % of its dc value 110 ms after a 10 us or a 10 ms supply ramp at every corner (settle bench, extracted). After a 10 ms ramp VREF reaches 0.1 % between 9.4 and 32.4 ms from the start of the ramp, before the switch opens. After every event below, as after power-up, VREF is valid only once the switch opens again, which a reading 120 ms after the event covers. Until then VREF follows VH without the filter, with VH's supply rejection.

Each event below closes the switch again and restarts the whole release delay, so VREF follows the new state. The events bench powers up, waits for the release and then applies the events of the table one after another in one run for each corner and range, in the order 4, 6, 5, 3, 2, 1. It reads VREF 120 ms after each event, just before the next, so the trim events go from code 10000 to 10001 and then to 00001. Pins are driven through 1 kOhm from a source of their own, so a supply dip leaves them where they are. Release and error are given over the three corners and both ranges.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 18 12 22

   * - Case
     - Event
     - Switch closes again
     - Release after the event, extracted (ms)
     - VREF after 120 ms, worst, extracted (%)
     - Schematic
   * - 1
     - RANGE toggle, 10 ns edge
     - yes
     - 52.1 to 93.9
     - 0.013
     - 47.8 to 71.9 ms, 0.010 %
   * - 2
     - TRIM4 from 1 to 0, 10 ns edges (code 10001 to 00001)
     - yes
     - 51.9 to 93.6
     - 0.038
     - 47.5 to 71.7 ms, 0.026 %
   * - 3
     - TRIM0 from 0 to 1 with a 1 ms edge (code 10000 to 10001)
     - yes
     - 52.2 to 93.9
     - 0.022
     - 48.2 to 72.2 ms, 0.015 %
   * - 4
     - runt on TRIM4 to 0.2 VDD for 2 us
     - yes
     - 50.4 to 93.6
     - 0.026
     - 47.5 to 71.9 ms, 0.010 %
   * - 5
     - supply dip to 0 V for 20 us
     - yes
     - 52.0 to 95.2
     - 0.035
     - 46.6 to 71.3 ms, 0.0087 %
   * - 6
     - supply dip to 1.0 V for 1 us
     - no, the core stays biased
     -
     - 0.026
     - fired at tt and ff_hot (16.7 to 65.4 ms) and not at ss_cold, 0.012 %

The extracted columns come from `signoff sim signoff/vref.toml events --corner tt,ss_cold,ff_hot`, on the extracted core with the buffer's schematic. The schematic column comes from the former bench, one event a run at 100 ms, before the buffer. An edge of BUFEN is an event as well. The same runs start with BUFEN high, let it fall before event 4 and raise it again after event 1, in the other range. 120 ms after either edge VREF is within 0.026 % of its dc value and VREFBUF within 0.011 % (or, with BUFEN low, within 3e-6 % of VREF from VSS), and the switch opens again 51.7 to 93.7 ms after the edge.

Pins are judged by level, at any edge rate from 10 ns to 1 ms, in either direction. A runt that does not cross the trigger's levels changes nothing, and a runt that crosses the falling level makes one event on the way down and one on the way back. A pin that keeps toggling holds the switch closed, and VREF then follows VH without the filter. A supply dip counts as an event only when it takes the core out of bias, and never by a VDD level. In case 6 on the schematic at tt in the fast range the dip emptied the timer only in part, and the switch opened again 16.7 ms later with VREF within 0.006 %.

Supply ripple is no event. With triangle ripple of 50 mV peak, 5 ms at 100 kHz and then 1 ms at 1 MHz, after release, the switch never closes at any corner, including ss_cold at 1.62 V. The mean of VREF moves by 0.0089 % at most (ff_hot, low-power range) and that of VH by 0.0265 % at most (tt, low-power range, 1 MHz), in the ripple bench on the extracted core (`signoff sim`).

Temperature is no event either. VH moves with no edge, and VREF follows it slowly through the filter, within VH's own box over temperature. A reading of VREF after a fast temperature change is stale until the filter has settled or an event has been forced, as in the trim sequence.

Loads
-----

.. list-table::
   :header-rows: 1
   :widths: 12 36 52

   * - Output
     - Allowed load
     - Notes
   * - VREF
     - capacitive, up to 1 pF, no dc load
     - VREF sits behind MP7 at cut-off, so any dc current pulls it away from VH. A resistive or switched load needs a buffer at the level above. The settle and events benches load VREF with 1 pF and an nfet_01v8 gate.
   * - IBIAS
     - sourcing 100 nA (low-power) or 400 nA (fast), compliance 0.2 V to VDD - 0.4 V
     - The current follows the bias current, from 80.5 to 119.8 nA and 318.5 to 478.1 nA over the corners (dc bench, extracted). Every bench loads IBIAS with a diode-connected nfet_01v8. No bench sweeps the output voltage, so the compliance range has not been simulated.

The budget for capacitance from VDD to VREF is 7.8 fF (1/256 of the 2 pF of MN6), and the drawn core takes 0.53 fF of it (`make coupling`, extracted). The route of VREF at the level above must stay shielded from VDD.

Logic
-----

The IP contains no synthesised or clocked logic. RANGE and TRIM4 to TRIM0 are static levels, each cleaned by the transistor-level Schmitt trigger of its vref_pin cell and decoded by transistor switches at the gates of the range copies and the trim legs. The pin edge detectors and the bias-loss detector are transistor-level too, and are simulated with the rest of the core in every bench. No Liberty view, logic bench or timing check applies, and the signoff run reports those checks as not applicable.

Layout
------

.. figure:: layout.png
   :width: 100%

   bight_vref_core, drawn by `make layout` from the Magic Tcl scripts in layout/ and rendered by scripts/plot_layout.py from the built GDS.

The core is one drawn cell, so its extraction holds the wiring between the blocks. Its devices come from the kit's generators, each with its own tap ring and every PMOS in its own well. The MIM capacitors stand in a column at the right end of the rows, partly over devices. A substrate ring on VSS surrounds the cell. The output buffer is a drawn cell of its own, vref_buffer (65.1 x 61.9 um), whose PMOS share one n-well and whose four MIM capacitors stand over the devices. Its input pair has its gate contacts and the VREF strap on the side away from its channel, over a VSS sheet, so the extraction holds 0.28 fF from VREF to n1, 0.31 fF to tail and none to VDD. The core is checked by `signoff run signoff/vref_layout.toml` and the buffer by `signoff run signoff/vref_buffer.toml`. Both give a LEF abstract (`make lef`) with the pins on their own metal and every other shape as an obstruction.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Area of the core (bounding box)
     - 135,298 um2 against its share of 25,900 um2, open until the compact core is drawn
   * - Area of the buffer (bounding box)
     - 4,029 um2 against its share of 4,100 um2
   * - Buffer phase margin alone, stand-ins for the core
     - 56.4 degrees or more at the three corners (45 or more), CI run of commit c516380
   * - DRC
     - clean with the kit's KLayout deck and Magic's full rules. Antenna and density rules are not run.
   * - LVS
     - Netgen match against the schematic
   * - Extraction
     - Magic, capacitance only
   * - Least PSR on the extraction
     - met (30 dB or more), the same psr bench as above
   * - Capacitance from VDD, extracted
     - 0.53 fF to VREF, 0.26 fF to VH, 133 fF to VR and 116 fF to node 2 (`make coupling`)

Plots
-----

The plots are drawn by scripts/plot_datasheet.py from `signoff sim` output on the extracted core (`make plots`, outside CI). Each caption names the run behind it.

.. figure:: plot_vref_temperature.png
   :width: 100%

   VREF against temperature in the low-power range, untrimmed (code 10000) and with the code the search finds, at tt, ss_cold and ff_hot. Extracted, `signoff sim signoff/vref.toml trim --corner tt,ss_cold,ff_hot --at fast=0 --samples 0`.

.. figure:: plot_psr.png
   :width: 100%

   PSR of VREF against frequency at tt in both ranges, the extracted core and the Verilog-A model in the same deck. `signoff sim signoff/vref.toml model --corner tt`.

.. figure:: plot_startup.png
   :width: 100%

   VR and VREF after a 10 us supply ramp from 0 V at tt and ss_cold, both ranges. VR overshoots to the rail while the kick acts. Extracted, `signoff sim signoff/vref.toml startup --corner tt,ss_cold`.

.. figure:: plot_noise.png
   :width: 100%

   Noise density of VREF at tt, ss_cold and ff_hot, both ranges. Extracted, `signoff sim signoff/vref.toml noise --corner tt,ss_cold,ff_hot`.

.. figure:: plot_recovery.png
   :width: 100%

   VREF after a RANGE toggle (event 1) and a 20 us supply dip to 0 V (event 5) at tt, both ranges, around the event and around the release. Extracted, `signoff sim signoff/vref.toml events --corner tt`.

Verilog-A model
---------------

model/bight_vref.va is a behavioural model of the whole reference for system simulation, compiled for ngspice by OpenVAF (`make model` writes build/bight_vref.osdi). It has the ports of bight_vref plus VR, which it drives so that a testbench can watch the start-up. The model is continuous-time, with every dynamic state written with ddt, and it contains no event, timer or delay construct.

The model is written in the design's own quantities:

- VR is the zero-TC point of MP6, vr0 + vr_tc1 (T - 27 C) + vr_tc2 (T - 27 C)^2, moved by code_step + code_step_tc (T - 27 C) for each code away from 16. The trim code is read from the levels of TRIM4 to TRIM0 against VDD.
- MP5 and the trim legs feed ir into VR, which MP6 (small-signal conductance gr) and the halver take. CVR and the junctions give cr to VSS and crd to VDD.
- The supply injects ginj into VR through the bias loop, which follows VDD below floop and leaves the fraction residual, so ginj (residual + s/wloop)/(1 + s/wloop) is the core's cancellation.
- The halver is gh and chu from VR to VH and a lower half set by halver_ratio, with chl to VSS and chd to VDD.
- The filter is MP7 (g7, from an activation law between its values at -40 and 85 C) with its overlap ca from VH to VREF, MN6 (cb) and the direct path cd from VDD to VREF. The precharge switch adds gsw until the release timer trips.
- RANGE is a continuous input x from 0 (low-power) to 1 (fast). Each bias-dependent value p follows p k^p_exp with k = 1 + 3x, and each switched capacitance moves linearly from its low-power value to its fast value.
- Start-up is a bias state that follows the supply once it passes vdd_on, at the loop's pace, and a kick current ikick into VR below vkick. The release timer charges ct with it and trips at vtrip VDD. A loss of bias empties it, and so does an edge on any pin, which the model sees through the slew of the pin's level against the supply, so ripple on a pin tied to VDD is no event.

The card is made at each corner by the model bench (`tclsh scripts/model_bench.tcl`, bench model of signoff/vref.toml) from runs of single blocks of the extracted core, with VR, VH, the timer and hold brought out as ports of a copy of the netlist. It never takes a value from the whole-circuit PSR that it is compared with.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameters
     - Block run
   * - vr0, vr_tc1, vr_tc2, code_step, code_step_tc
     - dc sweep of the whole core from -40 to 85 C at codes 16 and 24, quadratic and linear least squares
   * - gr, cr, crd, ginj, residual, floop
     - core alone with VH held: impedance of VR, and the current that VDD injects into VR (its quadrature part peaks at floop)
   * - gh, chu, chl, chd, halver_ratio
     - halver alone with VR held: impedance of VH, its response to VR and to VDD, and the dc ratio
   * - ca, cb, cd, g7_cold, g7_hot, gsw
     - filter alone with VH held: impedance of VREF at the corner, at -40 C and at 85 C, its response to VH and to VDD, and the impedance with the precharge switch closed
   * - ir, ikick, vkick
     - current into VR held 0.2 V below its operating point and down to 0 V
   * - it, ct, vtrip, vdd_on, ibias, idd
     - timer current and capacitance with the timer held and let go, a sweep of the timer against hold, a supply sweep down from the biased state, and the operating point

The block runs are made in both ranges, and the fast-range values set the exponents and the fast capacitances. The card is written to bight_vref_card.spice in each run folder, with a subcircuit bight_vref that wraps the model, so a testbench of the reference can take it in place of the transistors.

The model and the transistors then run one psr deck and one start-up deck, which differ only in the file that defines bight_vref. The agreement over the three corners and both ranges is as follows (`signoff sim signoff/vref.toml model` on the extracted core after the start-up change, the bench that `signoff run` runs in CI).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - Worst difference
     - Limit
     - Row
   * - PSR at 1 MHz
     - 0.40 dB (ff_hot, low-power)
     - 3 dB or less
     - model_psr
   * - PSR at 10 Hz
     - 1.52 dB (ss_cold, low-power)
     - 3 dB (stretch)
     - model_psr_10
   * - PSR at 100 kHz
     - 1.46 dB (ss_cold, fast)
     - 3 dB (stretch)
     - model_psr_100k
   * - PSR at 10 MHz
     - 0.07 dB (ff_hot, fast)
     - 3 dB (stretch)
     - model_psr_10m
   * - VREF at -40 C, code 10000
     - 0.071 % (tt, fast)
     - 0.1 % (stretch)
     - model_vref_cold
   * - VREF at 27 C, code 10000
     - 0.014 % (ff_hot, low-power)
     - 0.1 % (stretch)
     - model_vref_room
   * - VREF at 85 C, code 10000
     - 0.045 % (ss_cold, fast)
     - 0.1 % (stretch)
     - model_vref_hot
   * - VR within 1 % after a 10 us supply ramp
     - 57 % (ff_hot, fast)
     - 25 % (stretch), missed
     - model_startup

At tt the transistors give 65.17 dB (low-power) and 65.35 dB (fast) at 1 MHz and the model 65.39 dB and 65.38 dB. Above the filter pole the direct path from VDD to VREF sets the PSR of the drawn core, so the model follows the extracted coupling cd, which the filter run measures at 10 MHz. The start-up row is missed in the fast range at ff_hot (57 %), ss_cold (30 %) and tt (27 %), where the model reaches 1 % earlier than the transistors.

Limits of the model:

- The small-signal values are those of the corner's own temperature. Only VR and MP7 follow temperature.
- The halver and MP7 are linear, so the model does not show the nonlinear charging of VREF through the halver after the switch opens, nor the rectification of large ripple by MP7.
- The start-up is a first-order bias state plus a kick, without the overshoot of VR to the rail that the transistors show (see the start-up plot), so its time to 1 % differs by up to 57 % (fast range, ff_hot).
- Event detection follows the slew of each pin's level, taken against half the supply with no hysteresis, not the trigger levels of vref_pin. A runt that crosses half the supply empties the model's timer, and one that stays above it does not.
