PGA loop stability with probes at the OTA outputs
.param cpar=1.0 code=16 pa=1

* Supplies
Vavdd avdd_src 0 {vdd}
Vdvdd dvdd_src 0 {dvdd}
Ravdd avdd_src avdd 1
Rdvdd dvdd_src dvdd 1
Iref avdd iref 1u

* PGA parts
* Read the pga file directly, because signoff supplies only the cells that a deck instantiates, and the pga cell is rebuilt here from its parts.
.include $ROOT/circuit/pga.spice

* Sensor, silent
.include $ROOT/benches/sensor.spice
Xsensor bp vmem mic_in sensor_sub sensor_guard sensor
Rsensor_sub sensor_sub mic_sub 1m
Rsensor_guard sensor_guard mic_guard 1m
Vm vmem bp 0

* Static logic
* Preset keeps the level that its drive has at the start, so the sensing nodes are held. The PGA loops do not depend on it.
* The shifters take autozero from a buffer of their own, because operating points with the switches closed from the start failed to converge.
.include $ROOT/benches/fixed_code.spice
Vaz_loop az_loop_bit 0 0
XBaz_loop az_loop az_loop_bit dvdd 0 sg13g2_buf_1
Vdvdd_level dvdd_level 0 {dvdd}

* Front end around the PGA
Xbias avdd 0 iref ib_fe ib_ota ib_cmp bias
Xladder avdd 0 vb_in vcm vth_p vth_n inj_lo inj_hi ladder
Xfe avdd 0 mic_in mic_sub mic_guard sf_d vb_in inj_lo inj_hi preset_h inj_h ib_fe fe_core
Xshift avdd dvdd 0 preset az_loop inj strobe code4 code3 code2 code1 code0
+ preset_h az_h inj_h strobe_h code_h4 code_h3 code_h2 code_h1 code_h0 cmp_h cmp shifters

* PGA rebuilt from its parts
XA avdd 0 vgp vgn drvp drvn outp outn vcm ib_ota pga_ota
XCinp mic_sub vgp cap_cmim w=73u l=73u
XCinn sf_d vgn cap_cmim w=73u l=73u
XMi4n code_l4 code_h4 0 0 sg13_hv_nmos w=0.5u l=0.45u
XMi4p code_l4 code_h4 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMi3n code_l3 code_h3 0 0 sg13_hv_nmos w=0.5u l=0.45u
XMi3p code_l3 code_h3 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMi2n code_l2 code_h2 0 0 sg13_hv_nmos w=0.5u l=0.45u
XMi2p code_l2 code_h2 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMi1n code_l1 code_h1 0 0 sg13_hv_nmos w=0.5u l=0.45u
XMi1p code_l1 code_h1 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMi0n code_l0 code_h0 0 0 sg13_hv_nmos w=0.5u l=0.45u
XMi0p code_l0 code_h0 avdd avdd sg13_hv_pmos w=1u l=0.45u
XFp vgp outn vcm code_h4 code_h3 code_h2 code_h1 code_h0 code_l4 code_l3 code_l2 code_l1 code_l0 az_h avdd 0 pga_feedback
XFn vgn outp vcm code_h4 code_h3 code_h2 code_h1 code_h0 code_l4 code_l3 code_l2 code_l1 code_l0 az_h avdd 0 pga_feedback

* Probes between the OTA outputs and everything they drive
* Each side has a series source for voltage injection and a shunt source for current injection (Middlebrook's double injection).
Vprobep outp drvp dc 0 ac 0
Vproben outn drvn dc 0 ac 0
Iprobep 0 drvp dc 0 ac 0
Iproben 0 drvn dc 0 ac 0

* Comparator input capacitors, 392 fF a side
* The comparator cell is left out, because its floating input nodes stop every slow_cold operating point. Its input capacitors go to ground instead of to its input devices, and its decision is held low.
XCcmpp1 outp 0 cap_cmim w=11.4u l=11.4u
XCcmpp2 outp 0 cap_cmim w=11.4u l=11.4u
XCcmpn1 outn 0 cap_cmim w=11.4u l=11.4u
XCcmpn2 outn 0 cap_cmim w=11.4u l=11.4u
Vcmp_hold cmp_h 0 0

* Modulator sampling load, 2 pF a side
XCloadp outp 0 cap_cmim w=36.5u l=36.5u
XCloadn outn 0 cap_cmim w=36.5u l=36.5u

* Estimated wire loads, as in the top level
XWsub mic_sub 0 cparasitic c=40f
XWsfd sf_d 0 cparasitic c=40f
XWoutp outp 0 cparasitic c=30f
XWoutn outn 0 cparasitic c=30f
XWvcm vcm 0 cparasitic c=30f
XWvb vb_in 0 cparasitic c=20f
XWvthp vth_p 0 cparasitic c=10f
XWvthn vth_n 0 cparasitic c=10f
XWinjlo inj_lo 0 cparasitic c=20f
XWinjhi inj_hi 0 cparasitic c=20f
XWpre preset_h 0 cparasitic c=15f
XWinj inj_h 0 cparasitic c=15f
XWaz az_h 0 cparasitic c=20f
XWstb strobe_h 0 cparasitic c=10f
XWc4 code_h4 0 cparasitic c=15f
XWc3 code_h3 0 cparasitic c=15f
XWc2 code_h2 0 cparasitic c=15f
XWc1 code_h1 0 cparasitic c=15f
XWc0 code_h0 0 cparasitic c=15f
XWcmph cmp_h 0 cparasitic c=10f
XWcmp cmp 0 cparasitic c=10f

.option gmin=1e-15

.control
op
set opname = $curplot
setplot const
let high = {$opname}.v(dvdd_level)

* Measure each loop in two runs, voltage then current injection
* Loop 1 drives the sides in antiphase, loop 2 in phase, and loop 3 repeats loop 1 with the autozero switches closed.
foreach mode 1 2 3
  echo "measuring loop $mode"
  if $mode = 3
    alter vaz_loop dc = $&high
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
