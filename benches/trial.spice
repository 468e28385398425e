Output step of one search trial at a fixed code
.param cpar=1.0 code=16 pa=1
.param vm_peak=0 vm_ac=0 ftone=1k tone_start=0

* Supplies
Vavdd avdd_src 0 {vdd}
Vdvdd dvdd_src 0 {dvdd}

* Front end and sensor
.include $ROOT/circuit/micpreamp.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice

* Release preset, then autozero, then inject one step
Vpreset_drive preset_drive 0 pwl(0 {dvdd} 20u {dvdd} 20.005u 0)
Vaz_drive az_drive 0 pwl(0 {dvdd} 30u {dvdd} 30.005u 0)
Vinj_drive inj_drive 0 pwl(0 0 31u 0 31.005u {dvdd})
XBpreset preset preset_drive dvdd 0 sg13g2_buf_1
XBaz az az_drive dvdd 0 sg13g2_buf_1
XBinj inj inj_drive dvdd 0 sg13g2_buf_1
XTstrobe strobe dvdd 0 sg13g2_tielo

.include $ROOT/benches/code_bits.spice

.option gmin=1e-15
.save v(outp) v(outn)

.control
* Step at most 50 ns
* A 10 ns limit took three times as long and moved the settling error by 0.001 %.
tran 10n 50u 0 50n

* Compare the step at the strobe, 2 us after injection, with its settled value
let vdiff = v(outp) - v(outn)
meas tran before find vdiff at=30.9u
meas tran at_strobe find vdiff at=33u
meas tran settled find vdiff at=49u
let step_v = settled - before
let settling_error_pct = ((at_strobe - before) / step_v - 1) * 100
echo "step_v = $&step_v"
echo "settling_error_pct = $&settling_error_pct"
.endc
.end
