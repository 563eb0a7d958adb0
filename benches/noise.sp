bight-vref noise: VREF and VH from 0.1 Hz to 100 kHz
.include $ROOT/spice/bight_vref.spice
.include $ROOT/benches/harness.spice
xdut VDD 0 RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS BUFEN VREFBUF bight_vref
vvdd VDD 0 dc {vdd} ac 1

* the sparse solver, because klu gives wrong noise densities
.option gmin=1e-15 sparse

.control
op
let ibias = i(vibias)
let ibias_na = ibias * 1e9
echo "ibias_na = $&ibias_na"
if ibias < 20e-9
  echo "core at zero current, no figure"
  quit 1
end

* vref, 0.1 to 10 Hz
noise v(VREF) vvdd dec 20 0.1 10
setplot noise2
let vref_lf = onoise_total * 1e6
echo "vref_noise_lf_uv = $&vref_lf"

* vref, 10 Hz to 100 kHz
noise v(VREF) vvdd dec 20 10 100e3
setplot noise4
let vref_hf = onoise_total * 1e6
echo "vref_noise_hf_uv = $&vref_hf"

* vh, 0.1 to 10 Hz
noise v(xdut.xcore.VH) vvdd dec 20 0.1 10
setplot noise6
let vh_lf = onoise_total * 1e6
echo "vh_noise_lf_uv = $&vh_lf"

* vref spectra for the datasheet
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata vref_noise_lf.dat onoise_spectrum
setplot noise3
wrdata vref_noise_hf.dat onoise_spectrum
.endc
.end
