Front end at the model's calibrated code, 1 kHz gain and noise
.param cpar=1.0 pa=1
.param vm_peak=0 vm_ac=1 ftone=1k tone_start=0

* Supplies
Vavdd avdd_src 0 {vdd}
Vdvdd dvdd_src 0 {dvdd}

* Front end, sensor and static logic
.include $ROOT/circuit/micpreamp.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/fixed_code.spice
.include $ROOT/benches/sensing_dc.spice

.option gmin=1e-15

.control
optran 0 1 1 0 0 0

* Open preset and autozero from their operating point
op
alter @vpreset_drive[pwl] = [ 0 0 1 0 ]
alter @vaz_drive[pwl] = [ 0 0 1 0 ]
ac dec 10 1m 100k
let gain = mag(v(outp) - v(outn))
let gain_db = db(v(outp) - v(outn))
let follower = mag(v(mic_sub) / v(mic_in))
let sensing = mag(v(mic_in))
meas ac transistor_gain find gain at=1k
meas ac transistor_follower find follower at=1k
meas ac transistor_mm_per_vm find sensing at=1k
meas ac band_db find gain_db at=1k
let corner_db = band_db - 3
meas ac transistor_f_low_hz when gain_db=corner_db rise=1
echo "transistor_gain = $&transistor_gain"
echo "transistor_follower = $&transistor_follower"
echo "transistor_mm_per_vm = $&transistor_mm_per_vm"
echo "transistor_f_low_hz = $&transistor_f_low_hz"

* Noise of the groups, clock stopped
noise v(outp, outn) vm dec 20 10 100k 1
setplot noise1
write check_noise.raw all
.endc
.end
