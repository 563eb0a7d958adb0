Buffer offset over mismatch, attempt 1
======================================

Input pair: three nfet_03v3_nvt of W = 8 um, L = 0.9 um in series a side (21.6 um2 a side), the longest L that the kit models.

Run: buffer bench at tt, low-power (`signoff sim signoff/vref.toml buffer --corner tt --at offset_only=0 --samples 0`), extracted core with the buffer's schematic.

Result: the two inner nodes of each stack sit under a channel in triode and add 10.6 and 11.0 fF to VREF. Their drift from -40 to 85 C moves VREF by 0.32 % (vref_drift_total_pct), against the 0.1 % of row vref_coupling_drift. The offset over mismatch was not run, because the design misses the drift row.
