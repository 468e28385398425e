Comparator threshold of the Verilog-A model under a slow input ramp
.param gain_scale=1.0 cpar=1.0 vdd=3.3 dvdd=1.2
.param preset_end=128u ramp=0.15

* Supply
Vdvdd dvdd 0 {dvdd}

* Ramp the sensor through the threshold while the comparator decides every 40 ns
* The comparator samples at each rising edge of strobe, so a fast strobe lets the decision follow
* the output step and flip where the step meets the threshold.
Vvm vm 0 pwl(0 0 {preset_end + 10u} 0 {preset_end + 11u} {-ramp} {preset_end + 39u} {ramp})
Vpreset preset 0 pwl(0 {dvdd} {preset_end} {dvdd} {preset_end + 5n} 0)
Vaz az 0 pwl(0 {dvdd} {preset_end + 8u} {dvdd} {preset_end + 8u + 5n} 0)
Vinj inj 0 pwl(0 0 {preset_end + 9u} 0 {preset_end + 9u + 5n} {dvdd})
Vstrobe strobe 0 pulse(0 {dvdd} {preset_end + 11u} 5n 5n 15n 40n)
Vdone cal_done 0 0
Vc4 c4 0 {dvdd}
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0

* Front end
Nfront vm outp outn cmp preset az inj strobe c4 c3 c2 c1 c0 dvdd 0 cal_done front_end
.model front_end micpreamp_model cpar={cpar} gain_scale={gain_scale} avdd={vdd}

.csparam preset_end={preset_end}
.csparam dvdd={dvdd}
.save v(outp) v(outn) v(cmp)

.control
pre_osdi micpreamp.osdi
set num_threads=1
optran 1 1 1 0 0 0

* Step at most 20 ns
let stop = preset_end + 40u
tran 5n $&stop 0 20n

* Take the step where the decision crosses half of dvdd
let vdiff = v(outp) - v(outn)
let half = dvdd / 2
let before_at = preset_end + 7.9u
let ramp_from = preset_end + 12u
let low_at = preset_end + 12u
let high_at = preset_end + 39u
meas tran before find vdiff at=$&before_at
meas tran cmp_start find v(cmp) at=$&low_at
meas tran cmp_end find v(cmp) at=$&high_at
meas tran flip_at when v(cmp)=$&half cross=1 from=$&ramp_from
meas tran flip_vdiff find vdiff at=$&flip_at
let threshold = flip_vdiff - before
let start_ratio = cmp_start / dvdd
let end_ratio = cmp_end / dvdd
echo "threshold $&threshold cmp from $&start_ratio to $&end_ratio"
.endc
.end
