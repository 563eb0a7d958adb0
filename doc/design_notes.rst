Design notes
============

These notes keep every design failure met while the schematic was built, with its cause and fix, and the places where the circuit moved away from the plan. Figures come from schematic simulations in ngspice 45 on sky130A. Where a figure comes from a bench of the project, the bench and corner are named; the rest come from single-block decks that are not part of the project.

Departures from the plan
------------------------

V-to-I pair in pfet_01v8_hvt
   The plan put MP1 and MP2 in pfet_01v8_lvt. In this kit the subthreshold voltage difference of the PTAT pair grows only as about T^0.3 to T^0.8, not as T, so the bias current is less than proportional to mu T^2. With an lvt pair the zero-TC point of VR sat at 1.14 to 1.17 V, above the 1.03 to 1.07 V window. An hvt pair (W = 1 um, L = 20 um) moves it to 1.07 V at tt. VR at code 10000 is 1.069 V at tt, 1.127 V at ss_cold and 1.010 V at ff_hot (dc bench, low-power range).

Second compensation capacitor
   The Miller capacitor CC alone, from node 2 to the ground-referenced node 3, let supply ripple above the loop bandwidth reach node 2, and VR showed -4 dB of rejection at 100 kHz. CV, a MIM capacitor from node 2 to VDD, sets the dominant pole and holds the gate of MP0 to VDD above the loop bandwidth. A switched copy of CV keeps the crossover in the fast range, where the first fast-range cut, with CV alone, had only 45 degrees of margin.

Loop topology
   Node 2 drives the gate of MP0, MP0 feeds MN0, and MN0 is the diode master of every NMOS mirror (node 3, nbias). MP1 is diode-connected, and the loop holds node 2 at node 1 so MN1 and MN2 see equal drain voltages. MP2 is two MP1 units. pbias is made by the diode MP4 from MN4, and every PMOS mirror (MP5, the trim legs, the IBIAS leg) hangs on it.

Halver
   Each half of the halver is 20 series pfet_01v8_lvt segments of W = 1 um and L = 20 um with a common gate, one device of W/L = 1/400. A regular pfet_01v8 carries only 10 to 60 fA at ss_cold, too little to charge VREF. An lvt device of W/L = 1/20 takes 14 % of the MP6 current at ff_hot. At 1/400 the halver takes 0.71 % of MP6 at ff_hot with code 11111 (dc bench, ff_hot, low-power range) and 0.27 % at tt. At tt it carries about 0.86 nA, above the plan's 0.7 nA, because VR sits at 1.07 V rather than lower in the window.

Release of the VREF precharge
   The plan released the precharge a fixed short delay after the core biased. The start-up cell instead holds the switch closed until a bias-derived current has charged a 2 pF MIM capacitor, 36 to 68 ms after the core biases. The halver needs about 20 ms at ss_cold to bring VREF within 0.1 % through the switch, and a 10 ms supply ramp must be over before release. The settle bench shows VREF within 0.1 % of its dc value 0.94 to 17.6 ms after a 10 us ramp, at every corner and in both ranges, with the same result at gmin of 1e-12 and 1e-15 (signoff run). After a 10 ms ramp it takes 9.5 to 26.3 ms from the start of the ramp, still before release.

Trim step
   A sweep of every code at tt in the low-power range (single deck outside CI, five temperatures from -40 to 85 C) moves the box TC by 29 ppm/C per code at code 00000 and by 13 ppm/C at code 11111, inside the plan's 30 ppm/C. The TC is least between codes 16 and 17 (27.9 ppm/C at 17), where the curvature of VR sets the floor. The search picks code 16 (35 ppm/C) because the cold reading at 17 is 0.08 mV below the hot one.

Spread of VREF
   The untrimmed VREF spreads by 4.2 % (low-power) and 3.0 % (fast) sigma/mean over 30 mismatch samples at tt (trim bench, signoff run), above the plan's 2 %. The specification asks only that it be reported. The trim still finds codes 15 to 20 for every sample, inside the 0 to 31 range.

Power cycle after a code change
   The pseudo-resistor MP7 conducts about 3 pS at tt and far less at ss_cold, so VREF follows a change of TRIM or RANGE only after a power cycle, which repeats the precharge. A transient at ss_cold (outside CI) changed the code from 10000 to 11000 after the switch had opened: VH rose by 18.4 mV and VREF stayed within 4 uV of its old value for the 30 ms simulated. The trim procedure therefore needs a power cycle before every reading. In simulation it takes every reading as a fresh operating point, which stands for that power cycle. At ss_cold a power-up leaves VREF up to 0.074 % from its dc value (settle bench), less than the change of one code step.

Design failures
---------------

Latch through MP0 on pbias
   The first core loaded MN0, a high-gain common-source stage, with MP0 on pbias. That closed a positive loop through pbias, and the core latched at the rail. The loop topology above replaced it.

Second equilibrium at 2 nA
   With MP2 made of four MP1 units, the subthreshold slopes of the PTAT pair and of the V-to-I pair were nearly equal in this kit, and the core had a stable state near 2 nA. MP2 is now two MP1 units.

Model bins
   Several sizes have no model in the kit's continuous cards, and ngspice stops with "could not find a valid modelname". pfet_01v8_lvt has no bin above L = 20.2 um or below L = 0.35 um, and nfet_03v3_nvt none above L = 0.908 um. Long devices are series segments with a common gate, and MN6 is built by width and fingers. The hvt bin of W 5 to 7 um and L 8 to 20 um gives a negative mobility, so MP2 is two separate instances and the mirror unit is W = 7 um. Devices of W = 0.42 um with L of 16 um or more fail the card's parameter check at ss, so the long start-up devices use W = 0.5 um, and a pfet_01v8 of 2 um fingers at L = 4 um fails its saturation-velocity check, so the timer mirror input is W = 8 um, L = 1 um in four fingers. In one deck ngspice named vref_lpf's MN6 for an L = 0.15 um switch in vref_startup, so an error of this kind is checked against every device's L.

Filter at ss_cold
   At ss_cold MP7 conducts about 1e-16 S, less than the simulator's gmin across its junctions, so the pole of the filter and the offset of VREF from VH there (30 to 70 uV in single-block decks) are set by gmin and leakage, not by MP7. The settle bench therefore runs at gmin of 1e-15 and 1e-12, and the results agree. The schematic has no well diodes, so the leakage of the VH and VR wells to the substrate is not yet in these figures.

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

Start-up time
-------------

The limits are VR within 1 % in 100 us (low-power) and 20 us (fast) after a 10 us supply ramp. The start-up cell pulls node 2 (the gate of MP0, with CV on it) to VSS with about 100 uA and pbias down with about 6 uA while its kick node is high. A 50 fF capacitor from the kick node to VDD makes the kick follow the supply ramp. The kick ends once nbias and VR are both up, and its pull-up then leaks about 6 nA at ff_hot.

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
   * - final sizes (node 2 pull-down W = 1 um, L = 1 um, CV copy 26 x 26 um)
     - 28.6 / 30.3 / 25.3
     - 6.5 / 9.5 / 4.2

"None" means the core ended at zero current. The last row is the signoff run. At ss, 1.62 V and 85 C with code 11111 (a single run outside CI), the final cell gave 34.6 us and 10.0 us. A core held in its zero-current state for 50 us restarts within about 19 us once released.
