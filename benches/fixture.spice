* Front-end bench fixture

* Supplies through their source resistance and decoupling
Ravdd avdd_src avdd 1
Rdvdd dvdd_src dvdd 1
Cavdd avdd 0 1n
Cdvdd dvdd 0 1n

* Reference current, swept for the datasheet's iref range
.param iref_current=1u
Iref avdd iref {iref_current}

* Sensor and its signal
* V_M carries the tone in transient and unit magnitude in .ac and .noise.
Xsensor bp vmem mic_in sensor_sub sensor_guard sensor
* Join the sensor through 1 kOhm of noiseless wiring
* With preset open the guard's only DC path is its pseudo-resistor pair, near 1e-13 S. A link of
* 1 mOhm put 1e3 S on the same node, where rounding lost the pair's conductance, so the operating
* point failed or the guard settled where the rounding put it.
Rsensor_sub sensor_sub mic_sub 1k noisy=0
Rsensor_guard sensor_guard mic_guard 1k noisy=0
Vm vmem bp dc 0 ac {vm_ac} sin(0 {vm_peak} {ftone} {tone_start})

* Front end
Xdut avdd dvdd 0 iref mic_in mic_sub mic_guard outp outn
+ preset az inj strobe code4 code3 code2 code1 code0 cmp cal_done micpreamp

* Modulator sampling load, 2 pF a side
XCloadp outp 0 cap_cmim w=36.5u l=36.5u
XCloadn outn 0 cap_cmim w=36.5u l=36.5u
