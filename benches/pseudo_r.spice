Pseudo-resistor of the sensing node
.param cpar=1.0 code=16 pa=1
.param vm_peak=0 vm_ac=0 ftone=1k tone_start=0

* Supplies
Vavdd avdd_src 0 {vdd}
Vdvdd dvdd_src 0 {dvdd}
Ravdd avdd_src avdd 1
Rdvdd dvdd_src dvdd 1
Iref avdd iref 1u

* Front end with the sensing node driven
.include $ROOT/circuit/micpreamp.spice
.include $ROOT/benches/fixed_code.spice
Vtest mic_in 0 1
Xdut avdd dvdd 0 iref mic_in mic_sub mic_guard outp outn
+ preset az inj strobe code4 code3 code2 code1 code0 cmp micpreamp
Csub mic_sub 0 1p

* PGA feedback elements alone: 0.75 V either way, and 10 mV for the small-signal value
Vfeedback_low feedback_low 0 {0.5*vdd}
Vfeedback_up feedback_up 0 {0.5*vdd+0.75}
Vfeedback_down feedback_down 0 {0.5*vdd-0.75}
Vfeedback_small feedback_small 0 {0.5*vdd+0.01}
Xfeedback_up feedback_low feedback_up pga_pseudo_r
Xfeedback_down feedback_low feedback_down pga_pseudo_r
Xfeedback_small feedback_low feedback_small pga_pseudo_r

.option gmin=1e-15

.control
* Open preset and autozero from their operating point
op
alter @vpreset_drive[pwl] = [ 0 0 1 0 ]
alter @vaz_drive[pwl] = [ 0 0 1 0 ]
op
set opname = $curplot
setplot const
let vbias = {$opname}.v(xdut.vb_in)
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
let feedback_r_gohm = 0.01 / abs({$opname}.i(vfeedback_small)) / 1e9
echo "feedback_pa = $&feedback_pa"
echo "feedback_r_gohm = $&feedback_r_gohm"
.endc
.end
