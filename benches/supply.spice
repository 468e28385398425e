Supply rejection at a fixed code
.param cpar=1.0 code=16 pa=1
.param vm_peak=0 vm_ac=0 ftone=1k tone_start=0 settle=0

* Supplies, with the ripple on avdd
Vavdd avdd_src 0 dc {vdd} ac 1
Vdvdd dvdd_src 0 {dvdd}

* Front end, sensor and static logic
.include $ROOT/circuit/micpreamp.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/fixed_code.spice

* End state of the settle mode, as in the noise bench
.csparam settle_state={settle}
.if (settle == 1)
Vdone_force done_drive 0 {dvdd}
Isettle xdut.xcore.xpga.xsettle.vc 0 0.2p
.endif

* Hold mm and mm_d at a level that does not follow avdd
* A hold to the vb_in tap would carry its own ripple into both nodes, about 2 mV a volt at the
* output. This source has no ac part, and the 1 TOhm resistors make no noise.
Vhold hold 0 {0.32*vdd}
Rdc_mm mic_in hold 1e12 noisy=0
Rdc_mm_d xdut.xcore.xfe.mm_d hold 1e12 noisy=0

* Hold the comparator's sampled inputs near vcm in the same way
* With autozero open, the PMOS sampling switches leak about 90 fA into ip and in at fast_hot and
* little pulls back, so both nodes would settle near 3 V on a slope of about 2e-14 S, where the
* operating point failed in most mismatch samples. 1 TOhm keeps them within about 70 mV of vcm.
Vhold_cmp hold_cmp 0 {0.5*vdd}
Rdc_ip xdut.xcore.xcmp.ip hold_cmp 1e12 noisy=0
Rdc_in xdut.xcore.xcmp.in hold_cmp 1e12 noisy=0

* Start the operating point from the levels that preset and autozero leave
.nodeset v(mic_in)={0.32*vdd} v(xdut.xcore.xfe.mm_d)={0.32*vdd}
.nodeset v(xdut.xcore.xpga.vgp)={0.5*vdd} v(xdut.xcore.xpga.vgn)={0.5*vdd}
.nodeset v(xdut.xcore.xcmp.ip)={0.5*vdd} v(xdut.xcore.xcmp.in)={0.5*vdd}
.nodeset v(xdut.xcore.xcmp.la)={0.5*vdd} v(xdut.xcore.xcmp.lb)={0.5*vdd}

.option gmin=1e-15

.control
* Start each operating point with gmin stepping
* From ngspice's own starting point Newton does not converge on the TOhm nodes of this bench.
optran 0 1 1 0 0 0

* Open preset and autozero from their operating point
op
alter @vpreset_drive[pwl] = [ 0 0 1 0 ]
alter @vaz_drive[pwl] = [ 0 0 1 0 ]
ac dec 20 10 10k
write supply.raw v(outp) v(outn) v(avdd)

* Refer the differential output to the ripple on avdd
let ripple = v(avdd)
let out_db = db((v(outp) - v(outn)) / ripple)
meas ac rejection_217_db find out_db at=217
meas ac rejection_1k_db find out_db at=1k
let rejection_db = max(rejection_217_db, rejection_1k_db)
echo "rejection_db = $&rejection_db"

* Report the node sensitivities in mV a volt
let out_mv = mag(v(outp) - v(outn)) / mag(ripple) * 1000
let mm_mv = mag(v(mic_in)) / mag(ripple) * 1000
let sub_mv = mag(v(mic_sub)) / mag(ripple) * 1000
let mm_d_mv = mag(v(xdut.xcore.xfe.mm_d)) / mag(ripple) * 1000
let sf_d_mv = mag(v(xdut.xcore.sf_d)) / mag(ripple) * 1000
let track_mv = mag(v(mic_sub) - v(xdut.xcore.sf_d)) / mag(ripple) * 1000
let vb_in_mv = mag(v(xdut.xcore.vb_in)) / mag(ripple) * 1000
let vbf_mv = mag(v(xdut.xcore.xfe.vbf)) / mag(ripple) * 1000
let vcm_mv = mag(v(xdut.xcore.vcm)) / mag(ripple) * 1000
let pbias_mv = mag(v(avdd) - v(xdut.xcore.xfe.pbias)) / mag(ripple) * 1000
meas ac out_217_mv find out_mv at=217
meas ac out_1k_mv find out_mv at=1k
meas ac track_217_mv find track_mv at=217
meas ac track_1k_mv find track_mv at=1k
meas ac mm_1k_mv find mm_mv at=1k
meas ac sub_1k_mv find sub_mv at=1k
meas ac mm_d_1k_mv find mm_d_mv at=1k
meas ac sf_d_1k_mv find sf_d_mv at=1k
meas ac vb_in_1k_mv find vb_in_mv at=1k
meas ac vbf_1k_mv find vbf_mv at=1k
meas ac vcm_1k_mv find vcm_mv at=1k
meas ac pbias_1k_mv find pbias_mv at=1k

* Report the headroom of the active follower, its current source and the cascode
op
let degeneration_v = v(avdd) - v(xdut.xcore.xfe.sdeg)
let source_vsd_v = v(xdut.xcore.xfe.sdeg) - v(xdut.xcore.xfe.csrc)
let cascode_vsd_v = v(xdut.xcore.xfe.csrc) - v(mic_sub)
let follower_vsg_v = v(mic_sub) - v(mic_in)
let dummy_source_vsd_v = v(xdut.xcore.xfe.sdegd) - v(xdut.xcore.xfe.csrcd)
let dummy_cascode_vsd_v = v(xdut.xcore.xfe.csrcd) - v(xdut.xcore.sf_d)
let vbf_offset_mv = (v(xdut.xcore.xfe.vbf) - v(xdut.xcore.vb_in)) * 1000
echo "degeneration_v = $&degeneration_v"
echo "source_vsd_v = $&source_vsd_v"
echo "cascode_vsd_v = $&cascode_vsd_v"
echo "follower_vsg_v = $&follower_vsg_v"
echo "dummy_source_vsd_v = $&dummy_source_vsd_v"
echo "dummy_cascode_vsd_v = $&dummy_cascode_vsd_v"
echo "vbf_offset_mv = $&vbf_offset_mv"
.endc
.end
