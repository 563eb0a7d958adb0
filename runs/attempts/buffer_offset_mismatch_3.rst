Buffer offset over mismatch, attempt 3
======================================

Input pair: one nfet_03v3_nvt of W = 5 um, L = 0.9 um a side (4.5 um2 a side), the design that stands.

Runs: buffer bench at tt with 30 mismatch samples (`signoff sim signoff/vref.toml buffer --corner tt --at offset_only=1 --at fast=0`), and at tt, ss_cold and ff_hot for the other rows, extracted core with the buffer's schematic.

Result: row vref_coupling_drift is met with 0.066 % at most. Over the 30 samples the offset sigma is 7.6 mV and the worst sample 14.0 mV, against 3 mV. The kit's card scales the native device's 6 mV um of threshold mismatch by 1.37, which gives the pair about 5.6 mV, and the pfet_01v8_lvt mirror adds about 2.4 mV, referred to the input through the ratio of the two transconductances. Meeting 3 mV would need about 100 um2 a side, twenty times the gate charge on VREF that the drift row allows.
