Gain trim array at 1 kHz over all codes
.param cpar=1.0 code=16 pa=1
.param vm_peak=0 vm_ac=1 ftone=1k tone_start=0

* Supplies
Vavdd avdd_src 0 {vdd}
Vdvdd dvdd_src 0 {dvdd}

* Front end, sensor and static logic
.include $ROOT/circuit/micpreamp.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/fixed_code.spice

Vdvdd_level dvdd_level 0 {dvdd}
.option gmin=1e-15

.control
* Start each operating point with gmin stepping
* From ngspice's own starting point Newton does not converge on the TOhm nodes of this bench, and
* its 1000 direct iterations took longer than the stepping that then finds the solution.
optran 0 1 1 0 0 0

* Open autozero from its operating point
* Preset stays held, because the rows are ratios of the PGA's gain between codes. With preset and
* autozero both open, the operating point of the whole front end failed at random codes at fast_hot.
op
alter @vaz_drive[pwl] = [ 0 0 1 0 ]
set opname = $curplot
setplot const
let high = {$opname}.v(dvdd_level)
let gains = vector(32)

* Step the code through its buffers
let trial = 0
while trial < 32
  let bit4 = floor(trial / 16) - 2 * floor(trial / 32)
  let bit3 = floor(trial / 8) - 2 * floor(trial / 16)
  let bit2 = floor(trial / 4) - 2 * floor(trial / 8)
  let bit1 = floor(trial / 2) - 2 * floor(trial / 4)
  let bit0 = trial - 2 * floor(trial / 2)
  let level4 = bit4 * high
  let level3 = bit3 * high
  let level2 = bit2 * high
  let level1 = bit1 * high
  let level0 = bit0 * high
  alter vbit4 dc = level4
  alter vbit3 dc = level3
  alter vbit2 dc = level2
  alter vbit1 dc = level1
  alter vbit0 dc = level0
  ac lin 1 1k 1k
  set acname = $curplot
  setplot const
  let gains[trial] = db({$acname}.v(outp) - {$acname}.v(outn))
  let gain = gains[trial]
  echo "gain_code_$&trial = $&gain"
  let trial = trial + 1
end

* Compare range and steps
let range_up_db = gains[0] - gains[16]
let range_down_db = gains[16] - gains[31]
let step_max_db = 0
let index = 0
while index < 31
  let step = abs(gains[index] - gains[index + 1])
  if step > step_max_db
    let step_max_db = step
  end
  let index = index + 1
end
echo "range_up_db = $&range_up_db"
echo "range_down_db = $&range_down_db"
echo "step_max_db = $&step_max_db"
.endc
.end
