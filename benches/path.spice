Path at a fixed code, 1 Pa at 1 kHz
.param cpar=1.0 code=16 pa=1
.param vm_peak={0.01*pa} vm_ac=0 ftone=1k tone_start=50u

* Supplies
Vavdd avdd_src 0 {vdd}
Vdvdd dvdd_src 0 {dvdd}

* Front end, sensor and static logic
.include $ROOT/circuit/micpreamp.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/fixed_code.spice

* Constants for the measurement
Vpa pa_level 0 {pa}
Vcpara cpara_level 0 {cap_cpara}

.option gmin=1e-15
.save v(outp) v(outn) v(pa_level) v(cpara_level)

.control
tran 2u 1.5m

* Measure over the last whole millisecond
let vdiff = v(outp) - v(outn)
meas tran vdiff_max max vdiff from=0.5m to=1.5m
meas tran vdiff_min min vdiff from=0.5m to=1.5m
let vout_mvp = (vdiff_max - vdiff_min) / 2 * 1000
let target_mvp = v(pa_level)[0] * 100 / v(cpara_level)[0]
let gain_error_db = 20 * log10(vout_mvp / target_mvp)
echo "vout_mvp = $&vout_mvp"
echo "gain_error_db = $&gain_error_db"
.endc
.end
