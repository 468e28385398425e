Noise at 1 Pa with the clock stopped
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

* ngspice has no periodic noise analysis, so the clocked parts are taken as idle and the result is an estimate.
.option gmin=1e-15

.control
* Open preset and autozero from their operating point
op
alter @vpreset_drive[pwl] = [ 0 0 1 0 ]
alter @vaz_drive[pwl] = [ 0 0 1 0 ]

noise v(outp, outn) vm dec 20 10 100k 1
setplot noise1
write noise.raw all

* Report the follower bias at the operating point of the noise run, preset and autozero open
* These names are those of the schematic, so an extracted core leaves the figures out.
op
let follower_ua = @n.xdut.xfe.xmsf.nsg13_hv_pmos[ids] * 1e6
let dummy_ua = @n.xdut.xfe.xmsfd.nsg13_hv_pmos[ids] * 1e6
let source_vsd_v = v(xdut.xfe.sdeg) - v(mic_sub)
let source_vdsat_v = @n.xdut.xfe.xmsrc.nsg13_hv_pmos[vdss]
let filter_offset_mv = (v(xdut.xfe.pbias) - v(xdut.xfe.bd)) * 1000
let filter_gohm = 1e-9 / @n.xdut.xfe.xmbf.nsg13_hv_pmos[gds]
echo "follower_ua = $&follower_ua"
echo "dummy_ua = $&dummy_ua"
echo "source_vsd_v = $&source_vsd_v"
echo "source_vdsat_v = $&source_vdsat_v"
echo "filter_offset_mv = $&filter_offset_mv"
echo "filter_gohm = $&filter_gohm"
.endc
.end
