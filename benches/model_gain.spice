Verilog-A model at a fixed code, 1 kHz gain and noise
.param cpar=1.0 gain_scale=1.0

* Logic levels at a fixed code, preset and autozero open
Vdvdd dvdd 0 {dvdd}
Vpreset preset 0 0
Vaz az 0 0
Vinj inj 0 0
Vstrobe strobe 0 0
Vdone cal_done 0 0
Vbit4 code4 0 {dvdd*(floor(code/16)-2*floor(code/32))}
Vbit3 code3 0 {dvdd*(floor(code/8)-2*floor(code/16))}
Vbit2 code2 0 {dvdd*(floor(code/4)-2*floor(code/8))}
Vbit1 code1 0 {dvdd*(floor(code/2)-2*floor(code/4))}
Vbit0 code0 0 {dvdd*(code-2*floor(code/2))}

* Model with its sensor, driven with unit V_M
Vm vm 0 dc 0 ac 1
Nfront vm outp outn cmp preset az inj strobe code4 code3 code2 code1 code0 dvdd 0 cal_done micpreamp
+ cpar={cpar} gain_scale={gain_scale}
.include $MODEL_CARD
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
pre_osdi $MODEL_OSDI
op
ac dec 10 1m 100k
let gain = mag(v(outp) - v(outn))
let gain_db = db(v(outp) - v(outn))
meas ac model_gain find gain at=1k
meas ac band_db find gain_db at=1k
let corner_db = band_db - 3
meas ac model_f_low_hz when gain_db=corner_db rise=1
echo "model_gain = $&model_gain"
echo "model_f_low_hz = $&model_f_low_hz"

noise v(outp, outn) vm dec 20 10 100k 1
setplot noise1
write model_noise.raw all
.endc
.end
