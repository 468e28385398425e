Noise at 1 Pa with the clock stopped
.param cpar=1.0 code=16 pa=1
.param vm_peak=0 vm_ac=1 ftone=1k tone_start=0 settle=0

* Supplies
Vavdd avdd_src 0 {vdd}
Vdvdd dvdd_src 0 {dvdd}

* Front end, sensor and static logic
.include $ROOT/circuit/micpreamp.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/fixed_code.spice
.include $ROOT/benches/sensing_dc.spice

* End state of the settle mode
* cal_done is high and the timer current is drawn down to 0.2 pA, well past the current at which
* the end detector switches the elements off (about 0.5 pA at typical).
.csparam settle_state={settle}
.if (settle == 1)
Vdone_force done_drive 0 {dvdd}
Isettle xdut.xcore.xpga.xsettle.vc 0 0.2p
.endif

* ngspice has no periodic noise analysis, so the clocked parts are taken as idle and the result is an estimate.
.option gmin=1e-15

.control
* Start each operating point with gmin stepping
* From ngspice's own starting point Newton does not converge on the TOhm nodes of this bench, and
* its 1000 direct iterations took longer than the stepping that then finds the solution.
optran 0 1 1 0 0 0

* Open preset and autozero from their operating point
op
alter @vpreset_drive[pwl] = [ 0 0 1 0 ]
alter @vaz_drive[pwl] = [ 0 0 1 0 ]

noise v(outp, outn) vm dec 20 10 100k 1
setplot noise1
write noise.raw all

* Report the follower bias at the operating point of the noise run, preset and autozero open
op
let degeneration_v = v(avdd) - v(xdut.xcore.xfe.sdeg)
let source_vsd_v = v(xdut.xcore.xfe.sdeg) - v(mic_sub)
let filter_offset_mv = (v(xdut.xcore.xfe.pbias) - v(xdut.xcore.xfe.bd)) * 1000
let mm_offset_mv = (v(mic_in) - v(xdut.xcore.vb_in)) * 1000
let mm_d_offset_mv = (v(xdut.xcore.xfe.mm_d) - v(xdut.xcore.vb_in)) * 1000
echo "degeneration_v = $&degeneration_v"
echo "source_vsd_v = $&source_vsd_v"
echo "filter_offset_mv = $&filter_offset_mv"
echo "mm_offset_mv = $&mm_offset_mv"
echo "mm_d_offset_mv = $&mm_d_offset_mv"
.endc
.end
