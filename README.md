# bight-vref

bight-vref is an all-MOSFET, resistorless voltage reference for SKY130 (sky130A), built as hard IP for an industrial sensor interface. A composite-transistor PTAT generator biases a constant-gm bias circuit, whose current is proportional to mobility and to the square of absolute temperature. That current biases a diode-connected pfet_01v8_lvt (MP6) whose source voltage VR has zero temperature coefficient near 1.06 V at tt once trimmed. A matched PMOS halver divides VR by two, and a compact MOSFET low-pass filter turns the halver's output into VREF. The bias loop's gain cancels supply injection at low frequency, and the filter removes it at high frequency. A 5-bit current DAC trims the MP6 current and with it the temperature coefficient. RANGE selects a low-power range or a fast range with four times the bias. The design follows the all-MOSFET voltage reference with wide-bandwidth PSR of the IEEE brief on 0.18 um CMOS (Section II).

```
 VDD ─┬────────────┬───────────────┬──────────────┬───────────┐
      │            │               │              │           │
  vref_startup   vref_ptat ─vptat─► vref_cgbc ─pbias─► vref_refgen ◄── vref_trimdac ◄── vref_pin ◄── TRIM4..TRIM0
  (kick, timer,  (composite        (MN0/MP0 loop,  (MP5 load,
   VREF           PTAT pair)        CV)             MP6 diode) ──VR──► vref_halver ──VH──► vref_lpf ──► VREF
   precharge) ◄── timer reset ◄─────────────────────────────────────── vref_pin ◄── RANGE   (VR/2)   (MP7, MN6)
       │    ▲                       └──► IBIAS                                                           │
       │    └── timer reset ◄── vref_pin ◄── BUFEN                                                       ▼
       └── restart, pbias ─────────────────────────────────────────────────────────────────────► vref_buffer ──► VREFBUF
```

Each of RANGE, TRIM4 to TRIM0 and BUFEN enters through a pin cell (`vref_pin`): a Schmitt trigger gives the decoders a clean level, and every edge of that level empties the release timer of `vref_startup`, which closes the VREF precharge again. A loss of bias during a supply dip does the same. With BUFEN high, `vref_buffer` follows VREF onto VREFBUF, which can drive 0 to 10 uA into 10 to 100 pF. It takes its bias from one pbias leg and turns on only once the start-up cell reports the core biased. With BUFEN low it draws 1 nA or less and pulls VREFBUF to VSS.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the reference manual for integrating the core: pins, electrical characteristics over the corners on the schematic and the extraction, the trim sequence for a tester, behaviour after events, loads, layout and the Verilog-A model.

The IP has no synthesised logic. RANGE, TRIM4 to TRIM0 and BUFEN are static levels decoded by transistor switches, and the pin-edge and bias-loss detectors are transistor-level, so no logic bench, synthesis flow or logic fault applies.

The leaf cells of the core are xschem schematics in `xschem/`, typed out by `scripts/draw_schematic.tcl` from the device lists in `cells/`, where each device carries the reason for its size. The core that joins them (`spice/bight_vref_core.spice`) and the top cell (`spice/bight_vref.spice`), which straps nbias to the mirror gates, are hand-written SPICE. The output buffer is drawn by hand, and its sheet `xschem/vref_buffer.sch` is the source of the cell, with the reason for each size written beside the device. `doc/vref_buffer_schematic.png` is rendered from that sheet by `make doc/vref_buffer_schematic.png`. The core is drawn by the Magic Tcl scripts in `layout/`, one a block and `bight_vref_core.tcl` for the floorplan, and every bench runs on its extraction. The buffer is drawn by `layout/vref_buffer.tcl` with the procedures of `layout/draw.tcl`. The trim procedure is `scripts/trim.py`.

## Results at tt

The benches at tt (1.8 V, 27 C, code 10000), as low-power / fast. The extracted column comes from `signoff run signoff/vref.toml` in CI (the model row from `signoff sim signoff/vref.toml model`), which simulates Magic's extraction of the drawn core. The schematic column comes from `make schematic` (`signoff sim --schematic` for every bench at tt, ss_cold and ff_hot, outside CI), which simulates the same core from its schematic. `make schematic` now gives the core's schematic the estimated wire loads of its extraction, but the schematic column still comes from its last run, which had no wire loads, and stands until that run is repeated. Each run leaves the full table over the corners in `build/signoff/vref/spec/table.md`. The start-up, phase-margin, events and model rows of the extracted column come from `signoff sim` of those benches (startup and loop at tt, ss_cold and ff_hot, events at tt, model at the three corners) on the extraction after the last change to the start-up (a larger fast-range copy of CV, kick capacitor and kick sense), which the schematic column predates.

| Figure | Bench | Schematic | Extracted | Limit |
|---|---|---|---|---|
| VREF, untrimmed | dc | 0.5241 / 0.5241 V | 0.5241 / 0.5241 V | 0.45 to 0.60 V |
| VR | dc | 1.0482 / 1.0483 V | 1.0482 / 1.0482 V | |
| VPTAT | dc | 101.09 / 101.10 mV | 101.08 / 101.09 mV | |
| VREF step between the ranges | dc | 0.003 % | 0.003 % | 0.2 % or less |
| Line regulation (largest minus smallest VREF) | dc | 0.92 / 0.83 %/V | 0.92 / 0.83 %/V | 6 %/V or less |
| Least PSR, 10 Hz to 80 MHz | psr | 79.9 / 81.5 dB | 62.1 / 62.4 dB | 30 dB or more |
| PSR at 10 MHz | psr | 104.6 / 104.7 dB | 65.4 / 65.5 dB | 45 dB (stretch) |
| Least PSR of VH, 100 kHz to 80 MHz | psr | 37.3 / 37.0 dB | 32.3 / 27.4 dB | 30 dB (stretch) |
| Supply current | startup | 1.27 / 5.12 uA | 1.27 / 5.12 uA | 2 uA and 8 uA or less |
| Start-up of VR to 1 % | startup | 37.2 / 13.8 us | 40.4 / 11.5 us | 100 us and 20 us or less |
| VREF to 0.1 % after power-up | settle | 1.84 / 1.90 ms | 2.28 / 2.34 ms | reported |
| Bias-loop phase margin | loop | 70.1 / 57.2 deg | 65.1 / 60.3 deg | 45 deg or more |
| VREF 120 ms after an event, worst of six | events | 0.006 / 0.006 % | 0.014 / 0.017 % | 0.1 % or less |
| Shift of VREF's mean under 50 mV of ripple (triangle bursts in the extracted run) | ripple | 0.0001 / 0.0001 % | 0.0001 / 0.0001 % | 0.05 % or less |
| VREF noise, 0.1 to 10 Hz | noise | 13.8 / 9.3 uV | 13.2 / 8.9 uV | 50 uV (stretch) |
| TC after trim, -40 to 85 C | trim | 29.5 / 29.9 ppm/C | 29.0 / 29.8 ppm/C | 120 ppm/C or less |
| Trim code found | trim | 18 / 18 | 18 / 18 | |
| Verilog-A model against the transistors, PSR at 1 MHz | model | | 0.21 / 0.03 dB | 3 dB or less |


The buffered output (BUFEN high) at tt, low-power / fast, from the CI run of commit c516380 (`signoff run signoff/vref.toml` in `.ci/run`) on the extracted core and the extracted buffer, except the start-up, the events rows and the change of VREF's PSR, which come from `signoff sim` of the startup, events and buffer benches at tt after the start-up change. `make schematic` has not been run with the buffer. The events run powers up with BUFEN high, so its supply current is taken 110 ms after power-up, once VREFBUF is up. Then the kick switches 1 pF at 0 V onto VREFBUF with its 100 pF, BUFEN falls before the six events, and BUFEN rises last, after the RANGE toggle, so in the other range.

| Figure | Bench | Extracted core and buffer | Limit |
|---|---|---|---|
| Offset VREFBUF - VREF, worst of 0 and 10 uA | buffer | 0.46 / 0.09 mV | 2 mV or less |
| Offset over 30 mismatch samples, sigma and worst (low-power) | buffer | 5.3 mV and 12.5 mV | 3 mV or less, out of reach |
| Load regulation, 0 to 10 uA | buffer | 0.29 / 0.16 mV | 0.5 mV or less |
| Least PSR of VREFBUF, 10 Hz to 80 MHz, 10 pF and 100 pF | buffer | 38.3 / 39.5 dB | 30 dB or more |
| Largest change of VREF's PSR, BUFEN high against low | buffer | 2.63 / 2.90 dB | 3 dB or less |
| Buffer phase margin, least of 0 and 10 uA, 10 pF and 100 pF | buffer | 61.7 / 59.7 deg | 45 deg or more |
| VREF shift from the drift of the input stack, -40 to 85 C | buffer | 0.073 / 0.074 % | 0.1 % or less |
| Supply current with BUFEN high | events | 1.87 / 7.54 uA | 2 uA and 8 uA or less |
| Buffer supply current with BUFEN low | buffer | 0.007 nA | 1 nA or less |
| VREFBUF back within 0.05 % after the 1 pF kick, 100 pF | events | 36.1 / 10.3 us | 50 us and 12 us or less |
| VREF and VREFBUF 120 ms after a BUFEN edge, worst | events | 0.056 / 0.015 % | 0.1 % or less |
| Start-up of VR to 1 % with BUFEN high | startup | 40.4 / 11.5 us | 100 us and 20 us or less |
| VREF to 0.1 % after power-up with BUFEN high | events | 2.28 / 2.33 ms | reported |
| TC of VREFBUF after its own trim | trim | 30.6 / 33.1 ppm/C | 120 ppm/C or less |
| VREFBUF noise, 0.1 to 10 Hz, 100 pF | buffer | 22.1 / 20.9 uV | 50 uV (stretch) |

Every dc, ac and start-up run also prints ibias_na, the IBIAS output current, which mirrors the bias-circuit current, and prints no figure when the core sits at zero current.

Every row of the specification is met on the extracted core at tt, ss_cold and ff_hot in both ranges, and the start-up in the fast range and the bias-loop phase margin in both ranges are also met there at 1.62 and 1.98 V and at -40 and 85 C with tt, ss and ff devices (rows startup_fast_ends and phase_margin_ends). The other ends of the supply and temperature ranges (the crossings) were run on the schematic before the layout, not on the extraction. The Verilog-A model agrees with the extracted core within 0.40 dB on PSR at 1 MHz (ff_hot, low-power), within 1.52 dB at 10 Hz, 100 kHz and 10 MHz, and within 0.071 % on VREF at -40, 27 and 85 C, but its start-up time differs by up to 57 % (ff_hot, fast), a missed stretch row (model bench, `signoff sim` after the start-up change). The worst extracted figures, from `.ci/run` on a clean clone at commit 82e739e, are a least PSR of 46.4 dB and 64.7 dB at 10 MHz (ff_hot, low-power), a phase margin of 58.4 degrees (ff_hot, fast) and 54.8 degrees at the ends (ff, 1.98 V, -40 C, fast), start-up in 48.3 us (ss_cold, low-power) and 17.1 us (ff_hot, fast), and 17.7 us at the ends (ff, 1.62 V, -40 C, fast), VREF 0.035 % off 120 ms after an event (ss_cold, TRIM MSB change, low-power, events bench with the buffer), a ripple shift of 0.0089 % on VREF and 0.0266 % on VH (ripple bench with triangle bursts, ff_hot, low-power, and ss_cold, fast), a range step of 0.017 % (ff_hot) and 0.14 % with code 11111 (ff_hot), a TC after trim of 33.5 ppm/C at the corners and 37.9 ppm/C over the mismatch samples, and 41.6 uV of noise (ff_hot, low-power). The switch is never closed during the ripple bursts. The stretch row for VH above 100 kHz is missed on the extraction, with 26.4 dB (ff_hot, fast), where the extraction adds 0.15 pF from VR to VH. The design notes compare every row on the schematic and the extraction, and keep the crossings of the corners, which were run on the schematic before the layout. The change of VREF's PSR with the buffer on is 2.94 dB at worst (ss_cold, fast, buffer bench, `signoff sim`). `signoff/pending` lists the buffer's offset over mismatch, out of reach, the core's area and the compact leaf cells' areas.

## Layout

![layout](doc/layout.png)

The core is one drawn cell, `bight_vref_core`, built by `make layout` from the Magic Tcl scripts in `layout/` into `build/layout/bight_vref_core.gds`. Its devices come from the kit's generators, its pins are labelled on metal3 at the top edge, and a substrate ring on VSS surrounds it. The pins nbias and ngate are the two ends of the bias loop, which the level above joins with a short strap, as `spice/bight_vref.spice` does. `signoff run signoff/vref_layout.toml` checks the drawn core with the kit's KLayout deck and Magic's full rules, matches it against the schematic with Netgen and runs its least PSR on the extraction. `signoff run signoff/vref.toml` runs every bench on Magic's extraction of the core, with its parallel fingers merged by `scripts/merge_fingers.tcl`. `make coupling` prints the extracted capacitance from VDD to the quiet nets, and `make wires` types the extracted wiring between the blocks into `spice/bight_vref_core_wires.spice`, the estimated wire loads of the schematic runs. The buffer (`vref_buffer`) is drawn as a cell of its own by `layout/vref_buffer.tcl`, with the procedures of `layout/draw.tcl`, into `build/layout/vref_buffer.gds`, and `signoff run signoff/vref_buffer.toml` checks its DRC, LVS and area. Every bench of `signoff/vref.toml` runs its extraction, and `make wires` types its estimated wire loads for the schematic runs from it (`spice/vref_buffer_wires.spice`). Its own configuration also holds the buffer's phase margin alone, fed by stand-ins for the core (`benches/buffer_block.sp`). `make lef` writes a LEF abstract of each drawn cell into `build/lef/`, which signoff checks. The floorplan, the arrangement of each matched group and the coupling figures are in the design notes.

| Figure | Value | Run |
|---|---|---|
| Area of the core | 135,298 um2 (bounding box) against its share of 25,900 um2, open | `signoff run signoff/vref_layout.toml`, bight_vref_core.area_um2 |
| Area of the buffer | 4,029 um2 against its share of 4,100 um2 | `signoff run signoff/vref_buffer.toml`, vref_buffer.area_um2 |
| VDD to VREF, extracted | 0.53 fF, budget 7.8 fF (Cb/256) | `make coupling` |
| VDD to VH, VR and node 2, extracted | 0.26 fF, 133 fF and 116 fF | `make coupling` |

`doc/layout.png` is generated by `scripts/plot_layout.py` from the built GDS.

The core is being redrawn compactly, one leaf cell a block, with the procedures of `layout/draw.tcl`. `make blocks` draws each cell from `layout/blocks/<cell>.tcl` into `build/layout/blocks/<cell>.gds`, and `make check-blocks` runs `signoff run runs/vref_blocks.toml` on them (DRC, LVS, extraction and area, outside CI). A port leaves at the left edge on its channel's track where it reaches one channel only, and otherwise at the top edge on its spine. Every port is labelled on metal2 and numbered in the netlist's order. The sign-off and every bench still use the flat drawing of the core. The areas below are from `make check-blocks`, and every cell is DRC and LVS clean there.

| Cell | Area (um2) | Share (um2) |
| --- | --- | --- |
| vref_pin, placed seven times | 541 | 600 |
| vref_ptat | 6,375 | 2,000 |
| vref_cgbc | 11,955 | 5,500 |
| vref_refgen | 4,556 | 3,500 |
| vref_trimdac | 4,649 | 2,500 |
| vref_halver | 5,042 | 2,000 |
| vref_lpf | 1,443 | 1,500 |
| vref_startup | 3,443 | 3,500 |

A first floorplan of the compact core, `layout/compact_core.tcl`, places these cells as instances and is built by `make compact` into `build/layout/compact/bight_vref_core.gds`. Trimdac, refgen, ptat, startup and lpf form the lower row and face up into a middle channel, which cgbc and halver face from above, placed upside down. The seven pins stand upside down in one row at the top, facing a pin channel of their own, and a short channel over them carries the timer net. Nets that reach more than one channel and the core's ports run to metal2 spines right of the upper row. The ports are labelled on metal3 at the top edge and numbered in the netlist's order. VREF, VH, VR, node2 and timer each run between two VSS tracks, and the spines of VREF and timer stand between VSS spines. `signoff run runs/compact_core.toml --only drc,lvs,pex` finds it DRC and LVS clean, outside CI. Nothing has been simulated on its extraction yet. Its goal of 25,900 um2, the core's share of the area, is not met, because the leaf cells alone take 41,250 um2.

| Compact core | Value |
| --- | --- |
| Extent | 338.6 x 151.5 um, 51,284 um2 |
| Leaf cells | 41,250 um2 |
| Channels (middle, pins, timer) | 8.9, 4.3 and 1.5 um high |

## Ports

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | |
| VSS | ground | 0 V | |
| RANGE | input | 0 or VDD | 0 low-power, VDD fast (four times the bias) |
| TRIM4 to TRIM0 | input | 0 or VDD | TRIM4 is the MSB; a higher code gives more MP6 current; 10000 is untrimmed |
| VREF | output | 0.45 to 0.60 V | up to 1 pF, no dc load |
| IBIAS | output, sourcing | 100 nA low-power, 400 nA fast | compliance 0.2 V to VDD - 0.4 V |
| BUFEN | input | 0 or VDD | VDD turns the output buffer on; each edge closes the precharge again |
| VREFBUF | output | VREF | buffered VREF, 0 to 10 uA sourced into 10 to 100 pF; pulled to VSS while BUFEN is low |

After power-up, VREF is valid once the precharge switch opens, 53.7 to 95.3 ms after power-up at the three corners of the specification, latest at ff_hot in the fast range (ripple bench, release_ms, extracted). An edge of RANGE, BUFEN or of any TRIM bit, in either direction and at edge rates from 10 ns to 1 ms, and a supply dip that takes the core out of bias close the switch again for the whole release delay (50 to 95 ms over the corners, events bench, extracted core with the buffer), so VREF then follows the new state. After every such event, as after power-up, VREF is valid only once the switch opens again, which a reading 120 ms after the event covers. Until then VREF follows VH without the filter, with VH's supply rejection. Pins are judged by level: a runt that does not cross the trigger's levels (0.61 to 0.63 VDD rising, 0.28 to 0.31 VDD falling) changes nothing. Temperature moves VH with no edge, and the filter then carries the change to VREF slowly, within VH's own box over temperature.

## Trim on a tester

The trim is a successive-approximation search in the low-power range that compares VREF at -40 and 85 C. At each temperature the tester writes the code, toggles TRIM0 twice so that the precharge closes again, waits 120 ms and reads VREF. The simulated search in `scripts/trim.py` reads operating points instead.

## Set-up

On a machine with the tools below, from the project root:

```
make tt      # builds the netlists, the layout and its extraction, runs every bench at tt and prints their table
make test    # checks the schematics, runs the unit tests, prints the supply coupling, checks the wire loads against the extraction and runs signoff on every configuration
```

CI runs `.ci/run`, which installs the Debian packages it needs and then calls `make test`.

## Tools

- `signoff`, the project's sign-off command. `signoff run signoff/vref.toml` runs the benches at the corners of the specification and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has open items, all of them listed in `signoff/pending`.
- ngspice 45, xschem 3.4, Magic 8.3, Netgen 1.5, KLayout 0.30 (which `signoff` runs for DRC), Tcl 8.6, Python 3 (standard library, and libngspice for the trim procedure), GNU make.
- OpenVAF, which compiles `model/bight_vref.va` for ngspice (`make model`).
- KLayout's Python module (`$PYTHON_EXE`) for `scripts/plot_layout.py`, which drew `doc/layout.png` from the built GDS.
- matplotlib (from PyPI) for `scripts/plot_datasheet.py`, which drew the datasheet's plots from `signoff sim` output (`make plots`, outside CI).
- The sky130A PDK under `$PDK_ROOT`.
- Xvfb (`xvfb-run`) for the picture of the buffer's sheet, outside CI.
