Follower core, ladder and pseudo-resistors for the model fit
.param cpar=1.0

* Supply
Vavdd avdd 0 {vdd}

* Bias and ladder of the core
* The other mirror outputs end in resistors, because only their DC level matters here.
Iref avdd iref 1u
Xbias avdd 0 iref ib_fe ib_ota ib_cmp bias
Rota avdd ib_ota 100k
Rcmp avdd ib_cmp 100k
Xladder avdd 0 vb_in vcm vth_p vth_n inj_lo inj_hi ladder

* Sensor with a probe on the sensing node
.include $ROOT/benches/sensor.spice
Xsensor bp vmem mm_sensor sub guard sensor
Vm vmem bp dc 0 ac 1
Vprobe mm_sensor mm dc 0

* Core, loaded by the PGA input capacitors and the wires
* The settle mode stays off, with its sinks and switches at vss.
Vrun_h run_h 0 0
Vrun_l run_l 0 {vdd}
Vsettle settle_n 0 0
Xfe avdd 0 mm sub guard sf_d vb_in inj_lo inj_hi preset_h inj_h ib_fe settle_n run_h run_l fe_core
XCsub sub 0 cap_cmim w=73u l=73u
XCsfd sf_d 0 cap_cmim w=73u l=73u
XWsub sub 0 cparasitic c=40f
XWsfd sf_d 0 cparasitic c=40f

* Preset and injection through the shifter's output resistance
Vpreset_drive preset_drive 0 pwl(0 {vdd} 1 {vdd})
Rpreset preset_drive preset_h 1k
Vinj_drive inj_drive 0 pwl(0 0 1u 0 1.005u {vdd})
Rinj inj_drive inj_h 1k

* Hold the sensing nodes at vb_in without noise, as in the front-end benches
Rdc_mm mm vb_in 1e12 noisy=0
Rdc_mm_d xfe.mm_d vb_in 1e12 noisy=0
.nodeset v(mm)={0.32*vdd} v(xfe.mm_d)={0.32*vdd}

* Second core with its sensing node driven, for the pseudo-resistor
* Its preset stays open and its sub carries the PGA capacitor, as in the first core.
Iref_r avdd iref_r 1u
Xbias_r avdd 0 iref_r ib_fe_r ib_ota_r ib_cmp_r bias
Rota_r avdd ib_ota_r 100k
Rcmp_r avdd ib_cmp_r 100k
Xladder_r avdd 0 vb_r vcm_r vth_p_r vth_n_r inj_lo_r inj_hi_r ladder
Xfe_r avdd 0 mm_r sub_r guard_r sf_d_r vb_r inj_lo_r inj_hi_r preset_r inj_r ib_fe_r settle_n run_h run_l fe_core
XCsub_r sub_r 0 cap_cmim w=73u l=73u
XCsfd_r sf_d_r 0 cap_cmim w=73u l=73u
Vtest mm_r 0 dc {0.32*vdd} ac 0
Vpreset_r preset_r 0 0
Vinj_r inj_r 0 0
Rdc_mm_d_r xfe_r.mm_d vb_r 1e12 noisy=0
.nodeset v(xfe_r.mm_d)={0.32*vdd}

.option gmin=1e-15

.control
optran 0 1 1 0 0 0

* Open preset from its operating point
op
alter @vpreset_drive[pwl] = [ 0 0 1 0 ]
op
set opname = $curplot
setplot const

* Ladder taps and follower levels
let high = {$opname}.v(avdd)
let vb_frac = {$opname}.v(vb_in) / high
let vcm_frac = {$opname}.v(vcm) / high
let vth_frac = ({$opname}.v(vth_p) - {$opname}.v(vth_n)) / high
let inj_lo_frac = {$opname}.v(inj_lo) / high
let inj_hi_frac = {$opname}.v(inj_hi) / high
let mm_dc = {$opname}.v(mm)
let sub_dc = {$opname}.v(sub)
let mm_d_dc = {$opname}.v(xfe.mm_d)
let sf_d_dc = {$opname}.v(sf_d)
echo "vb_frac = $&vb_frac"
echo "vcm_frac = $&vcm_frac"
echo "vth_frac = $&vth_frac"
echo "inj_lo_frac = $&inj_lo_frac"
echo "inj_hi_frac = $&inj_hi_frac"
echo "mm_dc = $&mm_dc"
echo "sub_dc = $&sub_dc"
echo "mm_d_dc = $&mm_d_dc"
echo "sf_d_dc = $&sf_d_dc"

* Follower gain and core capacitance at 1 kHz
ac lin 1 1k 1k
set acname = $curplot
setplot const
let follower_gain = mag({$acname}.v(sub) / {$acname}.v(mm))
let sub_per_vm = mag({$acname}.v(sub))
let mm_per_vm = mag({$acname}.v(mm))
let guard_ratio = mag({$acname}.v(guard) / {$acname}.v(mm))
let core_pf = imag({$acname}.i(vprobe) / {$acname}.v(mm)) / (2 * pi * 1k) * 1e12
echo "follower_gain = $&follower_gain"
echo "sub_per_vm = $&sub_per_vm"
echo "mm_per_vm = $&mm_per_vm"
echo "guard_ratio = $&guard_ratio"
echo "core_pf = $&core_pf"

* Inject one step
tran 1n 4u
set tranname = $curplot
meas tran sub_before find v(sub) at=0.9u
meas tran sub_after find v(sub) at=3u
meas tran dummy_before find v(sf_d) at=0.9u
meas tran dummy_after find v(sf_d) at=3u
let sub_step = sub_after - sub_before
let dummy_step = dummy_after - dummy_before
echo "sub_step = $&sub_step"
echo "dummy_step = $&dummy_step"

* Pseudo-resistor of the sensing node, 10 mV across it about vb_in
op
set opname = $curplot
setplot const
let vbias = {$opname}.v(vb_r)
let vhigh = vbias + 0.005
let vlow = vbias - 0.005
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
let r_mm_gohm = 0.01 / abs(ihigh - ilow) / 1e9
echo "r_mm_gohm = $&r_mm_gohm"

* Core capacitance 100 mV either side of vb_in, for its slope
alter vtest acmag = 1
let vhigh = vbias + 0.1
let vlow = vbias - 0.1
alter vtest dc = vhigh
ac lin 1 1k 1k
set acname = $curplot
setplot const
let c_high = -imag({$acname}.i(vtest)) / (2 * pi * 1k)
alter vtest dc = vlow
ac lin 1 1k 1k
set acname = $curplot
setplot const
let c_low = -imag({$acname}.i(vtest)) / (2 * pi * 1k)
let cp_slope_ff = (c_high - c_low) / 0.2 * 1e15
let cp_r_pf = (c_high + c_low) / 2 * 1e12
echo "cp_slope_ff = $&cp_slope_ff"
echo "cp_r_pf = $&cp_r_pf"
.endc
.end
