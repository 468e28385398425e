Power-up calibration of the Verilog-A model with the logic in the loop, then a tone
.param cpar=1.0 pa=1 sound=0 gain_scale=1.0
.param level={max(pa, abs(sound))}
.param vm_peak={sound < 0 ? -0.01*level : 0.01*level}
.param tone_start={sound != 0 ? 0 : 600u} ftone=1k phase=0

* Logic supply and reset release at the instants of the transistor calibration
* avdd is a parameter of the model, so only dvdd ramps. The tone then meets the search and the last
* autozero at the same phase as in the transistor calibration.
Vdvdd dvdd 0 pwl(0 0 150u 0 200u {dvdd})
Vrst rst_src 0 pwl(0 0 250u 0 250.01u {dvdd})
Rrst rst_src rst_n 1k

* Sensor signal and the model
* The model holds the sensor, so V_M is driven from an ideal source against ground.
Vm vm 0 dc 0 sin(0 {vm_peak} {ftone} {tone_start} 0 {phase})
Nfront vm outp outn cmp preset az inj strobe code4 code3 code2 code1 code0 dvdd 0 cal_done micpreamp
+ cpar={cpar} gain_scale={gain_scale}
.include $MODEL_CARD

* Modulator sampling load, 2 pF a side
Cloadp outp 0 2p
Cloadn outn 0 2p

* Calibration logic through the co-simulation bridges
abridge_in [cmp rst_n] [cmp_d rst_d] logic_in
Vclock_control clock_control 0 1
aclock clock_control clk_d clock_source
.model clock_source d_osc(cntl_array=[0 2] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0
+ rise_delay=5n fall_delay=5n)
adut [cmp_d rst_d clk_d] [done_d code4_d code3_d code2_d code1_d code0_d preset_d az_d inj_d strobe_d] mic_cal
abridge_out [done_d code4_d code3_d code2_d code1_d code0_d preset_d az_d inj_d strobe_d]
+ [cal_done code4 code3 code2 code1 code0 preset az inj strobe] logic_out
.model logic_in adc_bridge(in_low={0.3*dvdd} in_high={0.7*dvdd})
.model logic_out dac_bridge(out_low=0 out_high={dvdd} t_rise=5n t_fall=5n)
.model mic_cal d_cosim simulation="$ROOT/build/cosim/mic_cal_cosim.so"

* Land on every output edge of the search
* d_cosim cannot step back, so the solver is given each edge at which the logic's outputs change,
* as in the transistor calibration. The 128th rising clock edge after the release starts the search.
.param search_from=377.5u
Vedges0 edges0 0 pulse(0 1 {search_from} 1n 1n 1n 32u 6)
Vedges8 edges8 edges0 pulse(0 1 {search_from + 8u} 1n 1n 1n 32u 5)
Vedges9 edges9 edges8 pulse(0 1 {search_from + 9u} 1n 1n 1n 32u 5)
Vedges11 edges11 edges9 pulse(0 1 {search_from + 11u} 1n 1n 1n 32u 5)
Vedges13 edges13 edges11 pulse(0 1 {search_from + 13u} 1n 1n 1n 32u 5)
Vedges30 edges30 edges13 pulse(0 1 {search_from + 30u} 1n 1n 1n 32u 5)
Redges edges30 0 1k

* Constants for the measurement
Vpa pa_level 0 {level}
Vcpara cpara_level 0 {cap_cpara}
Vdvdd_level dvdd_level 0 {dvdd}

.save v(outp) v(outn) v(cal_done) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(pa_level) v(cpara_level) v(dvdd_level)

.control
pre_osdi $MODEL_OSDI
tran 1u 32.1m

* Read the code that the search kept
let high = v(dvdd_level)[0]
meas tran done_at when v(cal_done)=0.6 rise=1
meas tran code4_level find v(code4) at=32.1m
meas tran code3_level find v(code3) at=32.1m
meas tran code2_level find v(code2) at=32.1m
meas tran code1_level find v(code1) at=32.1m
meas tran code0_level find v(code0) at=32.1m
let code = 16 * (code4_level gt high / 2) + 8 * (code3_level gt high / 2) + 4 * (code2_level gt high / 2) + 2 * (code1_level gt high / 2) + (code0_level gt high / 2)

* Tone amplitude over the last whole millisecond
* cal_done rises near 0.54 ms, and the settle mode's high-pass is still fast in the milliseconds
* after it, so the tone and the offset are measured 30 ms later.
let vdiff = v(outp) - v(outn)
meas tran vdiff_max max vdiff from=31.1m to=32.1m
meas tran vdiff_min min vdiff from=31.1m to=32.1m
let vout_mvp = (vdiff_max - vdiff_min) / 2 * 1000
let offset_mv = (vdiff_max + vdiff_min) / 2 * 1000
let target_mvp = v(pa_level)[0] * 100 / v(cpara_level)[0]
let gain_error_db = 20 * log10(vout_mvp / target_mvp)
let done_us = done_at * 1e6
echo "done_us = $&done_us"
echo "code = $&code"
echo "vout_mvp = $&vout_mvp"
echo "offset_mv = $&offset_mv"
echo "gain_error_db = $&gain_error_db"
.endc
.end
