Pseudo-resistor of the sensing node
.param settle=0

* Supplies
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 1
Iref avdd iref 1u

* Follower block with its bias and ladder, sensing node driven
* The mirror outputs of the other blocks end in resistors, because only their DC level matters here.
Xbias avdd 0 iref ib_fe ib_ota ib_cmp bias
Xladder avdd 0 vb_in vcm vth_p vth_n inj_lo inj_hi ladder
Xfe avdd 0 mic_in mic_sub mic_guard sf_d vb_in inj_lo inj_hi preset_h inj_h ib_fe settle_n run_h run_l fe_core
Rota avdd ib_ota 100k
Rcmp avdd ib_cmp 100k
Csub mic_sub 0 1p
Vtest mic_in 0 1

* Preset held, then released, through the shifter's output resistance
Vpreset_drive preset_drive 0 {vdd}
Rpreset preset_drive preset_h 1k
Vinj_drive inj_drive 0 0
Rinj inj_drive inj_h 1k

* Settle element off, its sinks off
Vrun_h run_h 0 0
Vrun_l run_l 0 {vdd}
Vsettle settle_n 0 0

* PGA feedback elements alone, 0.75 V either way and 10 mV for the small-signal value
* The small-signal value is taken between +5 mV and -5 mV, so the shunts on its inner nodes cancel.
* The file is included because no pga instance makes the tool supply it.
.include $ROOT/circuit/pga.spice
Vfeedback_low feedback_low 0 {0.5*vdd}
Vfeedback_up feedback_up 0 {0.5*vdd+0.75}
Vfeedback_down feedback_down 0 {0.5*vdd-0.75}
Vfeedback_small feedback_small 0 {0.5*vdd+0.005}
Vfeedback_small_low feedback_small_low 0 {0.5*vdd-0.005}
Xfeedback_up feedback_low feedback_up pga_pseudo_r
Xfeedback_down feedback_low feedback_down pga_pseudo_r
Xfeedback_small feedback_low feedback_small pga_pseudo_r
Xfeedback_small_low feedback_low feedback_small_low pga_pseudo_r

* Settle elements beside them in the state after the mode, switches open and sinks near 0.1 pA
.csparam settle_state={settle}
.if (settle == 1)
Vsettle_run_h settle_run_h 0 0
Vsettle_run_l settle_run_l 0 {vdd}
Isettle_end 0 settle_end 0.5p
XMsettle_end settle_end settle_end 0 0 sg13_hv_nmos w=7.5u l=50u ; copy of the timer diode of the sinks
Xsettle_up feedback_low feedback_up settle_end settle_run_h settle_run_l feedback_low avdd 0 settle_element
Xsettle_down feedback_low feedback_down settle_end settle_run_h settle_run_l feedback_low avdd 0 settle_element
Xsettle_small feedback_low feedback_small settle_end settle_run_h settle_run_l feedback_low avdd 0 settle_element
Xsettle_small_low feedback_low feedback_small_low settle_end settle_run_h settle_run_l feedback_low avdd 0 settle_element
.endif

.option gmin=1e-15

.control
* Open preset from its operating point
op
alter vpreset_drive dc = 0
op
set opname = $curplot
setplot const
let vbias = {$opname}.v(vb_in)
let vhigh = vbias + 0.005
let vlow = vbias - 0.005

* Step 10 mV across the element, at two gmin settings
* The lower gmin shows that the shunt does not set the value.
foreach gmin_value 1e-15 1e-18
  option gmin=$gmin_value
  alter vtest dc = vhigh
  op
  set opname = $curplot
  setplot const
  let ihigh = {$opname}.i(vtest)
  alter vtest dc = vlow
  op
  set opname = $curplot
  setplot const
  let ilow = {$opname}.i(vtest)
  let resistance = 0.01 / abs(ihigh - ilow) / 1e9
  if $gmin_value = 1e-15
    echo "r_gohm = $&resistance"
  else
    echo "r_low_gmin_gohm = $&resistance"
  end
end

* Measure the feedback elements
option gmin=1e-15
op
set opname = $curplot
setplot const
let up_pa = abs({$opname}.i(vfeedback_up)) * 1e12
let down_pa = abs({$opname}.i(vfeedback_down)) * 1e12
let feedback_pa = up_pa
if down_pa > up_pa
  let feedback_pa = down_pa
end
let feedback_r_gohm = 0.01 / abs({$opname}.i(vfeedback_small) - {$opname}.i(vfeedback_small_low)) / 1e9
echo "feedback_pa = $&feedback_pa"
echo "feedback_r_gohm = $&feedback_r_gohm"
.endc
.end
