Strobe and code edges through the shifters and the comparator, with the logic in the loop
.param step=0.02

* Supplies and reset in the calibration's order
Vavdd avdd_src 0 pwl(0 0 10u 0 110u {vdd})
Vdvdd dvdd_src 0 pwl(0 0 150u 0 200u {dvdd})
Vrst rst_src 0 pwl(0 0 250u 0 250.01u {dvdd})
Rrst rst_src rst_n 1k
Ravdd avdd_src avdd 1
Rdvdd dvdd_src dvdd 1
Cavdd avdd 0 1n
Cdvdd dvdd 0 1n
Iref avdd iref 1u

* Blocks on the decision path
Xbias avdd 0 iref ib_fe ib_ota ib_cmp bias
Xladder avdd 0 vb_in vcm vth_p vth_n inj_lo inj_hi ladder
Xcmp avdd 0 outp outn vcm vth_p vth_n az_h strobe_h cmp_h ib_cmp comparator
Xshift avdd dvdd 0 preset az inj strobe code4 code3 code2 code1 code0
+ preset_h az_h inj_h strobe_h code_h4 code_h3 code_h2 code_h1 code_h0 cmp_h cmp cal_done done_h shifters

* Wire loads of the top level
XWoutp outp 0 cparasitic c=30f
XWoutn outn 0 cparasitic c=30f
XWpre preset_h 0 cparasitic c=15f
XWinj inj_h 0 cparasitic c=15f
XWaz az_h 0 cparasitic c=20f
XWstb strobe_h 0 cparasitic c=10f
XWc4 code_h4 0 cparasitic c=15f
XWc3 code_h3 0 cparasitic c=15f
XWc2 code_h2 0 cparasitic c=15f
XWc1 code_h1 0 cparasitic c=15f
XWc0 code_h0 0 cparasitic c=15f
XWcmph cmp_h 0 cparasitic c=10f
XWcmp cmp 0 cparasitic c=10f
XWdone done_h 0 cparasitic c=15f

* Stand in for the PGA with an output step that follows inj
* The step stays below the threshold, so every bit is set and cleared and each code line moves twice.
Eoutp outp_src vcm inj_h 0 {step}
Eoutn outn_src vcm inj_h 0 {-step}
Routp outp_src outp 10k
Routn outn_src outn 10k

* Calibration logic through the co-simulation bridges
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

* Kit buffers on dvdd
XBpreset preset preset_a dvdd 0 sg13g2_buf_1
XBaz az az_a dvdd 0 sg13g2_buf_1
XBinj inj inj_a dvdd 0 sg13g2_buf_1
XBstrobe strobe strobe_a dvdd 0 sg13g2_buf_1
XBcode4 code4 code4_a dvdd 0 sg13g2_buf_1
XBcode3 code3 code3_a dvdd 0 sg13g2_buf_1
XBcode2 code2 code2_a dvdd 0 sg13g2_buf_1
XBcode1 code1 code1_a dvdd 0 sg13g2_buf_1
XBcode0 code0 code0_a dvdd 0 sg13g2_buf_1
XBdone cal_done done_a dvdd 0 sg13g2_buf_1

* Constant for the measurement
Vdvdd_level dvdd_level 0 {dvdd}

.option gmin=1e-15
.save v(cal_done) v(code4) v(code3) v(code2) v(code1) v(code0) v(dvdd_level)

.control
tran 0.5u 560u

* Check that the search ran to its end
let high = v(dvdd_level)[0]
meas tran done_at when v(cal_done)=0.6 rise=1
let done_us = done_at * 1e6
meas tran code4_level find v(code4) at=560u
meas tran code3_level find v(code3) at=560u
meas tran code2_level find v(code2) at=560u
meas tran code1_level find v(code1) at=560u
meas tran code0_level find v(code0) at=560u
let code = 16 * (code4_level gt high / 2) + 8 * (code3_level gt high / 2) + 4 * (code2_level gt high / 2) + 2 * (code1_level gt high / 2) + (code0_level gt high / 2)
echo "done_us = $&done_us"
echo "code = $&code"
.endc
.end
