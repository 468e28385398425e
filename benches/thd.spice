Harmonic distortion at code 16 and at code 0
.param cpar=1.0 code=16 pa=10
.param vm_peak={0.01*pa} vm_ac=0 ftone=1k tone_start=50u

* Supplies
Vavdd avdd_src 0 {vdd}
Vdvdd dvdd_src 0 {dvdd}

* Front end, sensor and static logic
.include $ROOT/circuit/micpreamp.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/fixed_code.spice

* Tone amplitude at code 0 for the code-16 output level
* Cf is 18 units at code 0 and 34 at code 16.
Vpeak0 peak0_level 0 {0.01*pa*18/34}
Vstart start_level 0 {tone_start}

.option gmin=1e-15
.save v(outp) v(outn) v(peak0_level) v(start_level)

.control
* Start each operating point with gmin stepping
* From ngspice's own starting point Newton does not converge on the TOhm nodes of this bench, and
* its 1000 direct iterations took longer than the stepping that then finds the solution.
optran 0 1 1 0 0 0

tran 1u 3m
write thd_code16.raw v(outp) v(outn)

* Repeat at code 0 with the scaled tone
let peak0 = v(peak0_level)[0]
let start0 = v(start_level)[0]
alter vbit4 dc = 0
alter vbit3 dc = 0
alter vbit2 dc = 0
alter vbit1 dc = 0
alter vbit0 dc = 0
* Give every coefficient again, because alter replaces the whole list and a delay left out
* would start the tone before autozero opens.
alter @vm[sin] = [ 0 $&peak0 1k $&start0 ]
tran 1u 3m
write thd_code0.raw v(outp) v(outn)
.endc
.end
