Bootstrapped follower gain and input capacitance at 1 kHz
.param cpar=1.0

* Supplies and bias
* The ladder's taps and the bias cell's 2 uA sink are bench fixtures here, at their nominal values.
Vavdd avdd 0 {vdd}
Vvb vb_in 0 {0.32*vdd}
Vinjlo inj_lo 0 {0.10*vdd}
Vinjhi inj_hi 0 {0.30*vdd}
Ibias ib_fe 0 2u
Vpreset preset_h 0 0
Vinj inj_h 0 0

* Sensor and its signal
.include $ROOT/benches/sensor.spice
Xsensor bp vmem mm_sensor sub guard sensor
Vm vmem bp dc 0 ac 1

* Core, with a probe on its sensing-node port
Vprobe mm_sensor mm dc 0
Xdut avdd 0 mm sub guard sf_d vb_in inj_lo inj_hi preset_h inj_h ib_fe fe_core

* PGA input capacitors on both follower outputs
XCsub sub 0 cap_cmim w=73u l=73u
XCsfd sf_d 0 cap_cmim w=73u l=73u

.option gmin=1e-15

.control
ac lin 1 1k 1k
let follower_gain = mag(v(sub) / v(mm))
let core_pf = imag(i(vprobe) / v(mm)) / (2 * pi * 1k) * 1e12
* The bench sensor puts 0.1 pF of pad on the node
let cp_in_pf = core_pf + 0.1
echo "follower_gain = $&follower_gain"
echo "cp_in_pf = $&cp_in_pf"
.endc
.end
