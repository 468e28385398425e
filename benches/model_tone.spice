Verilog-A model at a fixed code with a 1 kHz tone and optional input noise
.param cpar=1.0 gain_scale=1.0 pa=1

* Logic levels at a fixed code, preset and autozero open after the start
Vdvdd dvdd 0 {dvdd}
Vpreset preset 0 pwl(0 {dvdd} 5u {dvdd} 5.01u 0)
Vaz az 0 pwl(0 {dvdd} 10u {dvdd} 10.01u 0)
Vinj inj 0 0
Vstrobe strobe 0 0
Vdone cal_done 0 0
Vbit4 code4 0 {dvdd*(floor(code/16)-2*floor(code/32))}
Vbit3 code3 0 {dvdd*(floor(code/8)-2*floor(code/16))}
Vbit2 code2 0 {dvdd*(floor(code/4)-2*floor(code/8))}
Vbit1 code1 0 {dvdd*(floor(code/2)-2*floor(code/4))}
Vbit0 code0 0 {dvdd*(code-2*floor(code/2))}

* Tone on top of the noise waveform, both as V_M
* The noise file is a seeded waveform sized from the fitted noise densities, because ngspice
* devices are silent in transient.
Vm vm noise_in dc 0 sin(0 {0.01*pa} 1k 20u)
anoise %v([noise_in]) noise_source
.model noise_source filesource(file="$NOISE_FILE" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
Nfront vm outp outn cmp preset az inj strobe code4 code3 code2 code1 code0 dvdd 0 cal_done micpreamp
+ cpar={cpar} gain_scale={gain_scale}
.include $MODEL_CARD
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
pre_osdi $MODEL_OSDI
tran $STEP $STOP 0 $STEP
wrdata tone.txt v(outp) v(outn)
.endc
.end
