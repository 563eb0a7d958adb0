bight-vref psr: supply to VREF, 10 Hz to 80 MHz
.include $ROOT/spice/bight_vref.spice
.include $ROOT/benches/harness.spice
xdut VDD 0 RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS BUFEN VREFBUF bight_vref
vvdd VDD 0 dc {vdd} ac 1
.option gmin=1e-15

.control
op
let ibias = i(vibias)
let ibias_na = ibias * 1e9
echo "ibias_na = $&ibias_na"
if ibias < 20e-9
  echo "core at zero current, no figure"
  quit 1
end

ac dec 40 10 80e6
let psr = -db(v(VREF))
let psr_vr = -db(v(xdut.xcore.VR))
let psr_vh = -db(v(xdut.xcore.VH))
meas ac psr_1m find psr at=1e6
meas ac psr_10m find psr at=10e6
let psr_min = vecmin(psr)
let psr_vr_min = vecmin(psr_vr)
meas ac vh_psr_hf min psr_vh from=100e3 to=80e6
echo "psr_min_db = $&psr_min"
echo "psr_1m_db = $&psr_1m"
echo "psr_10m_db = $&psr_10m"
echo "psr_vr_min_db = $&psr_vr_min"
echo "vh_psr_hf_db = $&vh_psr_hf"
.endc
.end
