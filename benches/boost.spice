Bootstrapping boost at 1 kHz
.param cpar=1.0 code=16 pa=1
.param vm_peak=0 vm_ac=1 ftone=1k tone_start=0

* Supplies
Vavdd avdd_src 0 {vdd}
Vdvdd dvdd_src 0 {dvdd}

* Bootstrapped front end
.include $ROOT/circuit/micpreamp.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/fixed_code.spice

* Reference with guard and substrate of the sensor grounded
Iref_ref avdd iref_ref 1u
Xsensor_ref bp_ref vmem_ref mic_in_ref 0 0 sensor
Vm_ref vmem_ref bp_ref dc 0 ac 1
Xref avdd dvdd 0 iref_ref mic_in_ref mic_sub_ref mic_guard_ref outp_ref outn_ref
+ preset az inj strobe code4 code3 code2 code1 code0 cmp_ref micpreamp
XCloadp_ref outp_ref 0 cap_cmim w=36.5u l=36.5u
XCloadn_ref outn_ref 0 cap_cmim w=36.5u l=36.5u

.option gmin=1e-15

.control
ac lin 1 1k 1k
let boost_db = vdb(mic_sub)[0] - vdb(mic_sub_ref)[0]
let follower_gain = mag(v(mic_sub)[0] / v(mic_in)[0])
let frontend_gain = mag(v(mic_sub)[0])
echo "boost_db = $&boost_db"
echo "follower_gain = $&follower_gain"
echo "frontend_gain = $&frontend_gain"
.endc
.end
