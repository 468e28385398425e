Power-up calibration of the Verilog-A model with a loud tone, then the settle mode and the offset
.param cpar=1.0 sound=10 gain_scale=1.0 ftone=1k phase=0
.param vm_peak={0.01*sound}
.param clock_stop=700u

* Logic supply and reset release at the instants of the transistor calibration
Vdvdd dvdd 0 pwl(0 0 150u 0 200u {dvdd})
Vrst rst_src 0 pwl(0 0 250u 0 250.01u {dvdd})
Rrst rst_src rst_n 1k

* Tone from t = 0 and the model
* The phase is taken against the clock, so the preset release and the last autozero meet the
* tone at a phase that follows it.
Vm vm 0 dc 0 sin(0 {vm_peak} {ftone} 0 0 {phase})
Nfront vm outp outn cmp preset az inj strobe code4 code3 code2 code1 code0 dvdd 0 cal_done micpreamp
+ cpar={cpar} gain_scale={gain_scale}
.include $MODEL_CARD

* Modulator sampling load, 2 pF a side
Cloadp outp 0 2p
Cloadn outn 0 2p

* Calibration logic through the co-simulation bridges
* The logic gates its own clock at cal_done, so the clock source slows to 10 Hz after it. Each
* clock edge costs the run time of a step, and seconds are simulated here.
abridge_in [cmp rst_n] [cmp_d rst_d] logic_in
Vclock_control clock_control 0 pwl(0 1 {clock_stop} 1 {clock_stop + 1u} 0)
aclock clock_control clk_d clock_source
.model clock_source d_osc(cntl_array=[0 0.5 1 2] freq_array=[10 10 1e6 1e6] duty_cycle=0.5
+ init_phase=0 rise_delay=5n fall_delay=5n)
adut [cmp_d rst_d clk_d] [done_d code4_d code3_d code2_d code1_d code0_d preset_d az_d inj_d strobe_d] mic_cal
abridge_out [done_d code4_d code3_d code2_d code1_d code0_d preset_d az_d inj_d strobe_d]
+ [cal_done code4 code3 code2 code1 code0 preset az inj strobe] logic_out
.model logic_in adc_bridge(in_low={0.3*dvdd} in_high={0.7*dvdd})
.model logic_out dac_bridge(out_low=0 out_high={dvdd} t_rise=5n t_fall=5n)
.model mic_cal d_cosim simulation="$ROOT/build/cosim/mic_cal_cosim.so"

* Land on every output edge of the search
.param search_from=377.5u
Vedges0 edges0 0 pulse(0 1 {search_from} 1n 1n 1n 32u 6)
Vedges8 edges8 edges0 pulse(0 1 {search_from + 8u} 1n 1n 1n 32u 5)
Vedges9 edges9 edges8 pulse(0 1 {search_from + 9u} 1n 1n 1n 32u 5)
Vedges11 edges11 edges9 pulse(0 1 {search_from + 11u} 1n 1n 1n 32u 5)
Vedges13 edges13 edges11 pulse(0 1 {search_from + 13u} 1n 1n 1n 32u 5)
Vedges30 edges30 edges13 pulse(0 1 {search_from + 30u} 1n 1n 1n 32u 5)
Redges edges30 0 1k

* Step at most 1 us until the clock slows, as the calibration deck does
* The search kept codes 6 to 21 at a 20 us step where it keeps 20 and 21 at 1 us, because steps
* that long pass over the settling of each trial. The pulse count reaches clock_stop.
Vfine fine 0 pulse(0 1 0 10n 10n 490n 1u 700)
Rfine fine 0 1k

* Integrals of the output and of cal_done, in volt-milliseconds, and the code as a number
* The mean of the output over each period of the tone is read from the first, and the instant
* of cal_done from the second, so a run of seconds stores five vectors. The output's integral
* is scaled by dvdd, which is 0 at the operating point, because the output there is set only to
* within the model's TOhm conductances and its noise kept Newton from converging on the integral.
Bout 0 out_integral I={1000*(v(outp)-v(outn))*v(dvdd)/dvdd}
Cout out_integral 0 1
Rout out_integral 0 1e9
Bdone 0 done_integral I={1000*v(cal_done)/dvdd}
Cdone done_integral 0 1
Rdone done_integral 0 1e9
Bcode code_value 0 V={(16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/dvdd}

.options interp
.csparam stop_time=$STOP
.save v(out_integral) v(done_integral) v(code_value) v(nfront#mm) v(nfront#settle)

.control
pre_osdi $MODEL_OSDI
set num_threads=1
tran $STEP $&stop_time 0 $STEP
write settle.raw v(out_integral) v(done_integral) v(code_value) v(nfront#mm) v(nfront#settle)
.endc
.end
