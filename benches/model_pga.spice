PGA gain against the code, feedback pseudo-resistor and capacitor units for the model fit

* Supply
Vavdd avdd 0 {vdd}

* Bias and ladder of the PGA
Iref avdd iref 1u
Xbias avdd 0 iref ib_fe ib_ota ib_cmp bias
Rfe avdd ib_fe 100k
Rcmp avdd ib_cmp 100k
Xladder avdd 0 vb_in vcm vth_p vth_n inj_lo inj_hi ladder

* Input on one side, as the follower drives it
Vinp inp 0 dc {0.6*vdd} ac 1
Vinn inn 0 dc {0.6*vdd} ac 0

* PGA with the outputs tied to the sense inputs
Xpga avdd 0 inp inn outp outn outp outn vcm code_h4 code_h3 code_h2 code_h1 code_h0 az_h ib_ota
+ preset_h done_h settle_n run_h run_l pga

* Settle mode off, cal_done low and preset open
Vpreset preset_h 0 0
Vdone done_h 0 0

* Loads: modulator, comparator input and wires
XCloadp outp 0 cap_cmim w=36.5u l=36.5u
XCloadn outn 0 cap_cmim w=36.5u l=36.5u
XCcmpp outp 0 cap_cmim w=11.4u l=11.4u
XCcmpn outn 0 cap_cmim w=11.4u l=11.4u
XWoutp outp 0 cparasitic c=30f
XWoutn outn 0 cparasitic c=30f

* Code and autozero at avdd levels
Vcode4 code_h4 0 {vdd}
Vcode3 code_h3 0 0
Vcode2 code_h2 0 0
Vcode1 code_h1 0 0
Vcode0 code_h0 0 0
Vaz_drive az_drive 0 pwl(0 {vdd} 1 {vdd})
Raz az_drive az_h 1k
.nodeset v(xpga.vgp)={0.5*vdd} v(xpga.vgn)={0.5*vdd}

* Feedback elements alone, 0.75 V and 10 mV across them about vcm
Vfeedback_low feedback_low 0 {0.5*vdd}
Vfeedback_up feedback_up 0 {0.5*vdd+0.75}
Vfeedback_small feedback_small 0 {0.5*vdd+0.005}
Vfeedback_small_low feedback_small_low 0 {0.5*vdd-0.005}
Xfeedback_up feedback_low feedback_up pga_pseudo_r
Xfeedback_small feedback_low feedback_small pga_pseudo_r
Xfeedback_small_low feedback_low feedback_small_low pga_pseudo_r

* Capacitor units as drawn, each on its own probe
Vunit unit_top 0 dc 0 ac 1
XCunit unit_top 0 cap_cmim w=3.18u l=3.18u
Vinput_cap input_top 0 dc 0 ac 1
XCinput input_top 0 cap_cmim w=73u l=73u
Vinj_cap inj_top 0 dc 0 ac 1
XCinj inj_top 0 cap_cmim w=7.07u l=7.07u

.option gmin=1e-15

.control
optran 0 1 1 0 0 0

* Open autozero from its operating point
op
let feedback_up_pa = abs(i(vfeedback_up)) * 1e12
let feedback_r_gohm = 0.01 / abs(i(vfeedback_small) - i(vfeedback_small_low)) / 1e9
echo "feedback_up_pa = $&feedback_up_pa"
echo "feedback_r_gohm = $&feedback_r_gohm"
set opname = $curplot
setplot const
let high = {$opname}.v(avdd)
let low = 0
alter @vaz_drive[pwl] = [ 0 0 1 0 ]

* Gain and bandwidth at code 16, capacitors at 1 kHz
ac dec 20 1k 100meg
let gain = mag(v(outp) - v(outn))
let unit_im = abs(imag(i(vunit)))
let input_im = abs(imag(i(vinput_cap)))
let inj_im = abs(imag(i(vinj_cap)))
meas ac gain_code_16 find gain at=1k
let corner_gain = gain_code_16 / sqrt(2)
meas ac f_closed_hz when gain=corner_gain fall=1
meas ac unit_i find unit_im at=1k
meas ac input_i find input_im at=1k
meas ac inj_i find inj_im at=1k
let c_unit_ff = unit_i / (2 * pi * 1k) * 1e15
let c_in_ff = input_i / (2 * pi * 1k) * 1e15
let c_inj_ff = inj_i / (2 * pi * 1k) * 1e15
echo "gain_code_16 = $&gain_code_16"
echo "f_closed_hz = $&f_closed_hz"
echo "c_unit_ff = $&c_unit_ff"
echo "c_in_ff = $&c_in_ff"
echo "c_inj_ff = $&c_inj_ff"

* Gain at the code extremes
alter vcode4 dc = low
ac lin 1 1k 1k
let gain_code_0 = mag(v(outp) - v(outn))
echo "gain_code_0 = $&gain_code_0"
alter vcode4 dc = high
alter vcode3 dc = high
alter vcode2 dc = high
alter vcode1 dc = high
alter vcode0 dc = high
ac lin 1 1k 1k
let gain_code_31 = mag(v(outp) - v(outn))
echo "gain_code_31 = $&gain_code_31"
.endc
.end
