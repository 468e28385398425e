Power-up calibration with the logic in the loop, then a 1 Pa tone
.param cpar=1.0 code=16 pa=1 sound=0 avdd_delay=0 sound_phase=0 recal=0 settle_check=0

* Tone after calibration, or a louder tone present from power-up on
* A negative sound inverts the tone, so both slopes meet the decisions of the search.
.param level={max(pa, abs(sound))}
.param vm_peak={sound < 0 ? -0.01*level : 0.01*level} vm_ac=0 ftone=1k
.param tone_start={sound != 0 ? 0 : 600u + restart}

* Second calibration, started by a reset pulse 130 us after the first cal_done
* The pulse ends a whole number of clock periods after the first release, so the second search meets
* the clock as the first did, and every time of the measurement moves by that amount.
.param restart={recal != 0 ? 455u : 0}

* Settle check, run on to 35 ms after cal_done
.param window_start={1.1m + restart} window_end={2.1m + restart}
.param stop_time={settle_check != 0 ? 35.6m : window_end}

* Power-up order: avdd, then dvdd, then reset release
.if (avdd_delay == 0)
Vavdd avdd_src 0 pwl(0 0 10u 0 110u {vdd})
Vdvdd dvdd_src 0 pwl(0 0 150u 0 200u {dvdd})
.if (recal == 0)
Vrst rst_src 0 pwl(0 0 250u 0 250.01u {dvdd})
.else
Vrst rst_src 0 pwl(0 0 250u 0 250.01u {dvdd} 700u {dvdd} 700.01u 0 705u 0 705.01u {dvdd})
.endif
.else
* Reverse order: dvdd, then reset release, then avdd on its own ramp delayed by avdd_delay
* The search starts 128 us after the release whether avdd is there or not, so a delay above
* 100 us leaves the analog part less than 28 us of preset at full avdd.
Vdvdd dvdd_src 0 pwl(0 0 10u 0 60u {dvdd})
Vrst rst_src 0 pwl(0 0 110u 0 110.01u {dvdd})
Vavdd avdd_src 0 pwl(0 0 {10u + avdd_delay} 0 {110u + avdd_delay} {vdd})
.endif
Rrst rst_src rst_n 1k

* Front end and sensor, tone after calibration
.include $ROOT/circuit/micpreamp.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice

* Calibration logic through the co-simulation bridges
* The clock reaches only the logic, so it is generated on the digital side with 5 ns edges.
* An analog clock source cost eight times the run time and loads no analog block.
abridge_in [cmp rst_n] [cmp_d rst_d] logic_in
Vclock_control clock_control 0 1
aclock clock_control clk_d clock_source
.model clock_source d_osc(cntl_array=[0 2] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0
+ rise_delay=5n fall_delay=5n)
adut [cmp_d rst_d clk_d] [done_d code4_d code3_d code2_d code1_d code0_d preset_d az_d inj_d strobe_d] mic_cal
abridge_out [done_d code4_d code3_d code2_d code1_d code0_d preset_d az_d inj_d strobe_d]
+ [done_a code4_a code3_a code2_a code1_a code0_a preset_a az_a inj_a strobe_a] logic_out
.model logic_in adc_bridge(in_low={0.3*dvdd} in_high={0.7*dvdd})
.model logic_out dac_bridge(out_low=0 out_high={dvdd} t_rise=1n t_fall=1n)
.model mic_cal d_cosim simulation="$ROOT/build/cosim/mic_cal_cosim.so"

* Land on every output edge of the search
* d_cosim cannot step back, so no accepted step may cross an edge that the logic has already seen.
* The outputs change at cycles 0, 8, 9, 11, 13 and 30 of each 32-cycle bit and leave the bridge
* 1 ns after the rising clock edge, so each source has its corners at one of those edges and 1, 2
* and 3 ns after it. The search starts at the 128th rising edge after the release of reset.
* Breakpoints on the other edges cost a quarter of the run time and were not needed in the
* counted runs.
.param search_from={avdd_delay == 0 ? 377.5u : 237.5u}
Vedges0 edges0 0 pulse(0 1 {search_from} 1n 1n 1n 32u 6)
Vedges8 edges8 edges0 pulse(0 1 {search_from + 8u} 1n 1n 1n 32u 5)
Vedges9 edges9 edges8 pulse(0 1 {search_from + 9u} 1n 1n 1n 32u 5)
Vedges11 edges11 edges9 pulse(0 1 {search_from + 11u} 1n 1n 1n 32u 5)
Vedges13 edges13 edges11 pulse(0 1 {search_from + 13u} 1n 1n 1n 32u 5)
Vedges30 edges30 edges13 pulse(0 1 {search_from + 30u} 1n 1n 1n 32u 5)
Redges edges30 0 1k
.if (recal != 0)
Vrecal0 recal0 0 pulse(0 1 {search_from + restart} 1n 1n 1n 32u 6)
Vrecal8 recal8 recal0 pulse(0 1 {search_from + restart + 8u} 1n 1n 1n 32u 5)
Vrecal9 recal9 recal8 pulse(0 1 {search_from + restart + 9u} 1n 1n 1n 32u 5)
Vrecal11 recal11 recal9 pulse(0 1 {search_from + restart + 11u} 1n 1n 1n 32u 5)
Vrecal13 recal13 recal11 pulse(0 1 {search_from + restart + 13u} 1n 1n 1n 32u 5)
Vrecal30 recal30 recal13 pulse(0 1 {search_from + restart + 30u} 1n 1n 1n 32u 5)
Rrecal recal30 0 1k
.endif

* Drive the front end from logic buffers on dvdd
XBpreset preset preset_a dvdd 0 sg13g2_buf_1
XBaz az az_a dvdd 0 sg13g2_buf_1
XBinj inj inj_a dvdd 0 sg13g2_buf_1
XBstrobe strobe strobe_a dvdd 0 sg13g2_buf_1
XBcode4 code4 code4_a dvdd 0 sg13g2_buf_1
XBcode3 code3 code3_a dvdd 0 sg13g2_buf_1
XBcode2 code2 code2_a dvdd 0 sg13g2_buf_1
XBcode1 code1 code1_a dvdd 0 sg13g2_buf_1
XBcode0 code0 code0_a dvdd 0 sg13g2_buf_1
XBdone done_logic done_a dvdd 0 sg13g2_buf_1

* Arm the settle mode only where the run judges the mode
* The gain rows read the tone 0.6 to 1.6 ms after cal_done, where the running mode still costs about
* 0.5 dB, and the gain that the front end keeps is the one after the mode has ended, when its
* elements are off as they are before it is armed. A run that would take the tone after the mode's
* end needs over a second of transient, so these runs hold the analog cal_done low through a kit
* AND gate. The recalibration run arms the mode for its first calibration only, to show that the
* reset clears it, and the settle check arms it throughout.
.if (settle_check != 0)
Varm arm_drive 0 {dvdd}
.elseif (recal != 0)
Varm arm_drive 0 pwl(0 {dvdd} 700u {dvdd} 700.01u 0)
.else
Varm arm_drive 0 0
.endif
XBarm arm arm_drive dvdd 0 sg13g2_buf_1
XAarm cal_done done_logic arm dvdd 0 sg13g2_and2_1

* Constants for the measurement
Vpa pa_level 0 {level}
Vcpara cpara_level 0 {cap_cpara}
Vdvdd_level dvdd_level 0 {dvdd}

* Times and tone phase for the control section
.csparam window_start={window_start}
.csparam window_end={window_end}
.csparam stop_time={stop_time}
.csparam settle_check={settle_check}
.csparam sound_phase={sound_phase}
.csparam vm_peak={vm_peak}

.option gmin=1e-15
.save v(outp) v(outn) v(done_logic) v(cal_done) v(code4) v(code3) v(code2) v(code1) v(code0)
+ i(vavdd) i(vdvdd) v(pa_level) v(cpara_level) v(dvdd_level)

.control
* Shift the phase of a tone present from power-up on
* alter replaces every coefficient of the source, so the delay and damping are given again.
if sound_phase ne 0
  alter @vm[sin] = [ 0 $&vm_peak 1k 0 0 $&sound_phase ]
end
tran 0.5u $&stop_time

* Check that calibration finished before the tone
* The measured calibration is the last one, so after a reset pulse it is the second.
let high = v(dvdd_level)[0]
if window_start > 1.5e-3
  meas tran done_at when v(done_logic)=0.6 rise=2
else
  meas tran done_at when v(done_logic)=0.6 rise=1
end

* Read the code that the search kept
meas tran code4_level find v(code4) at=$&window_end
meas tran code3_level find v(code3) at=$&window_end
meas tran code2_level find v(code2) at=$&window_end
meas tran code1_level find v(code1) at=$&window_end
meas tran code0_level find v(code0) at=$&window_end
let code = 16 * (code4_level gt high / 2) + 8 * (code3_level gt high / 2) + 4 * (code2_level gt high / 2) + 2 * (code1_level gt high / 2) + (code0_level gt high / 2)

* Average supply current with the clock gated, before the tone
let supply = -(i(vavdd) + i(vdvdd))
meas tran supply_avg avg supply from=560u to=600u
let supply_ua = supply_avg * 1e6

* Fit the tone over the last whole millisecond with the drift of the output
* The settle mode clears the offset that the last autozero and the release of preset leave while the
* window runs, and bp still rises in the window when the polarisation ramps. A peak to peak reads
* either drift as gain, so the fit takes an offset, a slope, a curvature and the 1 kHz sine
* instead, because a slope alone left 1.5 mV rms of the drift's bend. linearize resamples at the
* 0.5 us step of tran, so the 2000 points from the window's start are exactly one period. Only the
* slope and the sine term, and the curvature and the cosine term, are then correlated, and each pair
* is solved on its own.
let vdiff = v(outp) - v(outn)
let fit_first = floor(window_start / 0.5e-6 + 0.5)
let fit_last = fit_first + 1999
set fit_from = $&fit_first
set fit_to = $&fit_last
set tran_plot = $curplot
linearize vdiff
set fit_plot = $curplot
let fit_time = time[$fit_from,$fit_to]
let fit_v = vdiff[$fit_from,$fit_to]
let fit_u = fit_time - mean(fit_time)
let fit_q = fit_u * fit_u - mean(fit_u * fit_u)
let fit_cos = cos(2 * pi * 1k * fit_u)
let fit_sin = sin(2 * pi * 1k * fit_u)

* Solve the odd pair
let s_uu = mean(fit_u * fit_u)
let s_us = mean(fit_u * fit_sin)
let s_ss = mean(fit_sin * fit_sin)
let s_vu = mean(fit_v * fit_u)
let s_vs = mean(fit_v * fit_sin)
let odd_determinant = s_uu * s_ss - s_us * s_us
let slope = (s_vu * s_ss - s_vs * s_us) / odd_determinant
let sin_amplitude = (s_uu * s_vs - s_us * s_vu) / odd_determinant

* Solve the even pair
let s_qq = mean(fit_q * fit_q)
let s_qc = mean(fit_q * fit_cos)
let s_cc = mean(fit_cos * fit_cos)
let s_vq = mean(fit_v * fit_q)
let s_vc = mean(fit_v * fit_cos)
let even_determinant = s_qq * s_cc - s_qc * s_qc
let cos_amplitude = (s_qq * s_vc - s_qc * s_vq) / even_determinant

let amplitude = sqrt(cos_amplitude * cos_amplitude + sin_amplitude * sin_amplitude)
let center = mean(fit_v)
setplot $tran_plot
let vout_mvp = {$fit_plot}.amplitude * 1000
let offset_mv = {$fit_plot}.center * 1000
let drift_mv_per_ms = {$fit_plot}.slope
echo "drift_mv_per_ms = $&drift_mv_per_ms"
let target_mvp = v(pa_level)[0] * 100 / v(cpara_level)[0]
let gain_error_db = 20 * log10(vout_mvp / target_mvp)
let done_us = done_at * 1e6
echo "done_us = $&done_us"
echo "code = $&code"
echo "supply_ua = $&supply_ua"
echo "vout_mvp = $&vout_mvp"
echo "offset_mv = $&offset_mv"
echo "gain_error_db = $&gain_error_db"

* Average the output over five periods from 30 ms after cal_done
if settle_check ne 0
  let settled_from = done_at + 30m
  let settled_to = done_at + 35m
  meas tran settled_avg avg vdiff from=$&settled_from to=$&settled_to
  meas tran settled_max max vdiff from=$&settled_from to=$&settled_to
  meas tran settled_min min vdiff from=$&settled_from to=$&settled_to
  let settled_offset_mv = settled_avg * 1000
  let settled_peak_mv = (settled_max - settled_min) / 2 * 1000
  echo "settled_offset_mv = $&settled_offset_mv"
  echo "settled_peak_mv = $&settled_peak_mv"
end
.endc
.end
