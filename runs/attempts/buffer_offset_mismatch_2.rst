Buffer offset over mismatch, attempt 2
======================================

Input pair: one nfet_05v0_nvt of W = 6 um, L = 20 um a side (120 um2 a side). The kit gives this device a threshold mismatch of 6 mV um, so the pair's offset sigma is about 0.8 mV.

Runs: buffer bench at tt (`signoff sim signoff/vref.toml buffer --corner tt --at offset_only=0 --samples 0`), extracted core with the buffer's schematic, and a single-device deck outside the project (gate at 0.5 V, 14 nA and 56 nA from the source, -40, 27 and 85 C).

Result: 32.5 fF from VREF to the tail and 3.3 fF to the drain at tt, so the node drift moves VREF by 0.34 % in the low-power range and 0.40 % in the fast range. In the single-device deck the gate charge itself changes by 10.3 fC from -40 to 85 C at 14 nA, 0.88 % of VREF on its 2.3 pF. Both miss the 0.1 % of row vref_coupling_drift.
