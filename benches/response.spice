Frequency response at a fixed code
.param cpar=1.0 code=16 pa=1
.param vm_peak=0 vm_ac=1 ftone=1k tone_start=0 settle=0

* Supplies
Vavdd avdd_src 0 {vdd}
Vdvdd dvdd_src 0 {dvdd}

* Front end, sensor and static logic
.include $ROOT/circuit/micpreamp.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/fixed_code.spice
.include $ROOT/benches/sensing_dc.spice

* End state of the settle mode
* cal_done is high and the timer current is drawn down to 0.2 pA, well past the current at which
* the end detector switches the elements off (about 0.5 pA at typical).
.csparam settle_state={settle}
.if (settle == 1)
Vdone_force done_drive 0 {dvdd}
Isettle xdut.xcore.xpga.xsettle.vc 0 0.2p
.endif

.option gmin=1e-15

.control
* Start each operating point with gmin stepping
* From ngspice's own starting point Newton does not converge on the TOhm nodes of this bench, and
* its 1000 direct iterations took longer than the stepping that then finds the solution.
optran 0 1 1 0 0 0

* Open preset and autozero from their operating point
op
alter @vpreset_drive[pwl] = [ 0 0 1 0 ]
alter @vaz_drive[pwl] = [ 0 0 1 0 ]
ac dec 10 1m 100k
write response.raw v(outp) v(outn)

* Find the low -3 dB point below the 1 kHz gain
let gain_db = vdb(outp, outn)
meas ac band_db find gain_db at=1k
let corner_db = band_db - 3
meas ac f_low_hz when gain_db=corner_db rise=1
echo "band_db = $&band_db"
.endc
.end
