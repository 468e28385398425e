Calibration logic in the loop with the Verilog-A model of the front end
.param gain_scale=1.0 cpar=1.0 vdd=3.3 dvdd=1.2
.param release=10.2u pulse_at=0 pulse_width=4u stop=0.72m
* The logic bench script sets these for each case, puts the compiled model beside the deck and
* fills in $ROOT, so the deck runs in a folder of its own.

* Supply and a silent sensor
Vdvdd dvdd 0 {dvdd}
Vvm vm 0 0

* Release reset in the low phase of the clock, and pulse it once more if asked
.if (pulse_at == 0)
Vrst rst_n 0 pwl(0 0 {release} 0 {release + 10n} {dvdd})
.else
Vrst rst_n 0 pwl(0 0 {release} 0 {release + 10n} {dvdd} {pulse_at} {dvdd} {pulse_at + 10n} 0
+ {pulse_at + pulse_width} 0 {pulse_at + pulse_width + 10n} {dvdd})
.endif

* Front end
Nfront vm outp outn cmp preset az inj strobe c4 c3 c2 c1 c0 dvdd 0 cal_done front_end
.model front_end micpreamp_model cpar={cpar} gain_scale={gain_scale} avdd={vdd}

* Calibration logic through the co-simulation bridges
* The clock is bridged back as well, because the checks sample every output against its edges.
abridge_in [cmp rst_n] [cmp_d rst_d] logic_in
Vclock_control clock_control 0 1
aclock clock_control clk_d clock_source
.model clock_source d_osc(cntl_array=[0 2] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0
+ rise_delay=5n fall_delay=5n)
adut [cmp_d rst_d clk_d] [done_d c4_d c3_d c2_d c1_d c0_d preset_d az_d inj_d strobe_d] mic_cal
abridge_out [clk_d done_d c4_d c3_d c2_d c1_d c0_d preset_d az_d inj_d strobe_d]
+ [clk cal_done c4 c3 c2 c1 c0 preset az inj strobe] logic_out
.model logic_in adc_bridge(in_low={0.3*dvdd} in_high={0.7*dvdd})
.model logic_out dac_bridge(out_low=0 out_high={dvdd} t_rise=5n t_fall=5n)
.model mic_cal d_cosim simulation="$ROOT/build/cosim/mic_cal_cosim.so"

.csparam stop_time={stop}
.save v(clk) v(cmp) v(preset) v(az) v(inj) v(strobe) v(cal_done)
+ v(c4) v(c3) v(c2) v(c1) v(c0) v(nfront#settle)

.control
pre_osdi micpreamp.osdi
set num_threads=1
optran 1 1 1 0 0 0

* Step at most 100 ns
tran 20n $&stop_time 0 100n
write logic.raw
.endc
.end
