Bootstrapped follower gain and input capacitance at 1 kHz
.param cpar=1.0

* Supplies and bias
* The ladder's taps and the bias cell's 2 uA sink are bench fixtures here, at their nominal values.
Vavdd avdd 0 {vdd}
Vvb vb_in 0 {0.32*vdd}
Vinjlo inj_lo 0 0
Vinjhi inj_hi 0 {0.40*vdd}
Ibias ib_fe 0 2u
Vpreset preset_h 0 0
Vinj inj_h 0 pwl(0 0 1u 0 1.005u {vdd})

* Settle element off, its sinks off
Vrun_h run_h 0 0
Vrun_l run_l 0 {vdd}
Vsettle settle_n 0 0

* Sensor and its signal
.include $ROOT/benches/sensor.spice
Xsensor bp vmem mm_sensor sub guard sensor
Vm vmem bp dc 0 ac 1

* Core, with a probe on its sensing-node port
Vprobe mm_sensor mm dc 0
Xdut avdd 0 mm sub guard sf_d vb_in inj_lo inj_hi preset_h inj_h ib_fe settle_n run_h run_l fe_core

* Hold the sensing nodes at vb_in without noise, as in the front-end benches
Rdc_mm mm vb_in 1e12 noisy=0
Rdc_mm_d xdut.mm_d vb_in 1e12 noisy=0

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

* Inject one step and compare the dummy output's kick with the active step
tran 1n 4u
meas tran sub_before find v(sub) at=0.9u
meas tran sub_after find v(sub) at=3u
meas tran dummy_before find v(sf_d) at=0.9u
meas tran dummy_after find v(sf_d) at=3u
let dummy_kick_pct = (dummy_after - dummy_before) / (sub_after - sub_before) * 100
echo "dummy_kick_pct = $&dummy_kick_pct"
.endc
.end
