Verilog-A model at a fixed code, response over the audio band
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
ac dec 20 10 100k
let gain_db = db(v(outp) - v(outn))
meas ac gain_20_db find gain_db at=20
meas ac gain_1k_db find gain_db at=1k
meas ac gain_20k_db find gain_db at=20k
meas ac band_high max gain_db from=20 to=20k
meas ac band_low min gain_db from=20 to=20k
let ripple_db = band_high - band_low
echo "gain_20_db = $&gain_20_db"
echo "gain_1k_db = $&gain_1k_db"
echo "gain_20k_db = $&gain_20k_db"
echo "ripple_db = $&ripple_db"
.endc
.end
