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
.include $ROOT/benches/sensing_dc.spice

* Unbootstrapped reference: sensor guard and substrate to ground
Rground_sub sensor_sub 0 1e15
Rground_guard sensor_guard 0 1e15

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
ac lin 1 1k 1k
set boot = $curplot

* Rewire the sensor for the reference
alter rsensor_sub r = 1e15
alter rsensor_guard r = 1e15
alter rground_sub r = 1m
alter rground_guard r = 1m
ac lin 1 1k 1k
set reference = $curplot

setplot const
let boost_db = db({$boot}.v(mic_sub)) - db({$reference}.v(mic_sub))
let follower_gain = mag({$boot}.v(mic_sub) / {$boot}.v(mic_in))
let frontend_gain = mag({$boot}.v(mic_sub))
echo "boost_db = $&boost_db"
echo "follower_gain = $&follower_gain"
echo "frontend_gain = $&frontend_gain"
.endc
.end
