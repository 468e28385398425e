PGA loop stability with probes at the OTA outputs
.param cpar=1.0 code=16 pa=1
.param vm_peak=0 vm_ac=0 ftone=1k tone_start=0

* Supplies through their source resistance and decoupling
Vavdd avdd_src 0 {vdd}
Vdvdd dvdd_src 0 {dvdd}
Ravdd avdd_src avdd 1
Rdvdd dvdd_src dvdd 1
Cavdd avdd 0 1n
Cdvdd dvdd 0 1n
Iref avdd iref 1u

* Sensor, silent
.include $ROOT/benches/sensor.spice
Xsensor bp vmem mic_in sensor_sub sensor_guard sensor
Rsensor_sub sensor_sub mic_sub 1m
Rsensor_guard sensor_guard mic_guard 1m
Vm vmem bp 0

* Front end with the OTA outputs opened for the probes
* Every block, wire load and the comparator stay on outp and outn as in the product.
.include $ROOT/circuit/micpreamp.spice
Xdut avdd dvdd 0 iref mic_in mic_sub mic_guard outp outn drvp drvn
+ preset az inj strobe code4 code3 code2 code1 code0 cmp cal_done micpreamp_core
.include $ROOT/benches/fixed_code.spice
Vdvdd_level dvdd_level 0 {dvdd}

* Probes between the OTA outputs and everything they drive
* Each side has a series source for voltage injection and a shunt source for current injection (Middlebrook's double injection).
Vprobep outp drvp dc 0 ac 0
Vproben outn drvn dc 0 ac 0
Iprobep 0 drvp dc 0 ac 0
Iproben 0 drvn dc 0 ac 0

* Modulator sampling load, 2 pF a side
XCloadp outp 0 cap_cmim w=36.5u l=36.5u
XCloadn outn 0 cap_cmim w=36.5u l=36.5u

.option gmin=1e-15

.control
* Start each operating point with gmin stepping
* From ngspice's own starting point Newton does not converge on the TOhm nodes of this bench, and
* its 1000 direct iterations took longer than the stepping that then finds the solution.
optran 0 1 1 0 0 0

* Open autozero from its operating point
* Preset stays held, so the sensing nodes sit at their preset level. The PGA loops do not depend on it.
op
alter @vaz_drive[pwl] = [ 0 0 1 0 ]
set opname = $curplot
setplot const
let high = {$opname}.v(dvdd_level)

* Measure each loop in two runs, voltage then current injection
* Loop 1 drives the sides in antiphase, loop 2 in phase, and loop 3 repeats loop 1 with the autozero switches closed.
foreach mode 1 2 3
  echo "measuring loop $mode"
  if $mode = 3
    alter @vaz_drive[pwl] = [ 0 $&high 1 $&high ]
  end
  if $mode = 2
    let sign = 1
  else
    let sign = -1
  end
  let phase_n = 90 - 90 * sign

  * Inject a voltage
  alter @vprobep[acmag] = 1
  alter @vproben[acmag] = 1
  alter @vproben[acphase] = $&phase_n
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
  ac dec 40 10 1g
  set vplot = $curplot
  let tv = -(v(drvp) + sign * v(drvn)) / (v(outp) + sign * v(outn))

  * Inject a current
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 1
  alter @iproben[acmag] = 1
  alter @iproben[acphase] = $&phase_n
  ac dec 40 10 1g
  let ib = -(i(vprobep) + sign * i(vproben)) / 2
  let ti = (1 - ib) / ib

  * Combine into the loop gain
  let ratio = (1 + {$vplot}.tv) / (ti + 1)
  let loop_gain = ({$vplot}.tv - ratio) / (1 + ratio)
  let loop_mag = mag(loop_gain)
  let loop_phase = cph(loop_gain) * 180 / pi
  let loop_phase = loop_phase - 360 * floor((loop_phase[0] + 180) / 360)
  let dc_gain_db = db(loop_mag[0])
  echo "loop $mode gain at 10 Hz $&dc_gain_db dB"
  meas ac crossover_$mode when loop_mag=1 fall=1
  meas ac phase_$mode find loop_phase at=crossover_$mode
  let margin_$mode = 180 + phase_$mode
  set margin_plot_$mode = $curplot
end

* Report the margins
let pm_deg = {$margin_plot_1}.margin_1
let cmfb_pm_deg = {$margin_plot_2}.margin_2
let az_pm_deg = {$margin_plot_3}.margin_3
echo "pm_deg = $&pm_deg"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "az_pm_deg = $&az_pm_deg"
.endc
.end
