Search trials of the Verilog-A model at every code in turn
.param gain_scale=1.0 cpar=1.0 vdd=3.3 dvdd=1.2
.param preset_end=128u trial=32u

* Supply and a silent sensor
Vdvdd dvdd 0 {dvdd}
Vvm vm 0 0

* Drive the trials as the logic does, with the code counting up from 0
* Autozero is high in the preset and in the first 8 us of every trial, so two sources add up.
Vpreset preset 0 pwl(0 {dvdd} {preset_end} {dvdd} {preset_end + 5n} 0)
Vaz_first az az_rest pwl(0 {dvdd} {preset_end + 8u} {dvdd} {preset_end + 8u + 5n} 0)
Vaz_rest az_rest 0 pulse(0 {dvdd} {preset_end + trial} 5n 5n {8u - 5n} {trial})
Vinj inj 0 pulse(0 {dvdd} {preset_end + 9u} 5n 5n {21u - 5n} {trial})
Vstrobe strobe 0 pulse(0 {dvdd} {preset_end + 11u} 5n 5n {2u - 5n} {trial})
Vc0 c0 0 pulse(0 {dvdd} {preset_end + trial} 5n 5n {trial - 5n} {2 * trial})
Vc1 c1 0 pulse(0 {dvdd} {preset_end + 2 * trial} 5n 5n {2 * trial - 5n} {4 * trial})
Vc2 c2 0 pulse(0 {dvdd} {preset_end + 4 * trial} 5n 5n {4 * trial - 5n} {8 * trial})
Vc3 c3 0 pulse(0 {dvdd} {preset_end + 8 * trial} 5n 5n {8 * trial - 5n} {16 * trial})
Vdone cal_done 0 0
Vc4 c4 0 pulse(0 {dvdd} {preset_end + 16 * trial} 5n 5n {16 * trial - 5n} {32 * trial})

* Front end
Nfront vm outp outn cmp preset az inj strobe c4 c3 c2 c1 c0 dvdd 0 cal_done front_end
.model front_end micpreamp_model cpar={cpar} gain_scale={gain_scale} avdd={vdd}

.csparam preset_end={preset_end}
.csparam trial={trial}
.csparam dvdd={dvdd}
.save v(outp) v(outn) v(cmp)

.control
pre_osdi micpreamp.osdi
set num_threads=1
optran 1 1 1 0 0 0

* Step at most 100 ns
let stop = preset_end + 32 * trial
tran 20n $&stop 0 100n

* Read each trial before autozero opens, at the strobe's rising edge and before the decision edge
* The output still rises after the edge, so the step is taken where the comparator samples it.
let vdiff = v(outp) - v(outn)
let code = 0
while code < 32
  let start = preset_end + code * trial
  let before_at = start + 7.9u
  let strobe_at = start + 11u + 2.5n
  let decide_at = start + 13.9u
  meas tran before find vdiff at=$&before_at
  meas tran after find vdiff at=$&strobe_at
  meas tran decision find v(cmp) at=$&decide_at
  let step = after - before
  let ratio = decision / dvdd
  echo "trial code $&code step $&step cmp $&ratio"
  let code = code + 1
end
.endc
.end
