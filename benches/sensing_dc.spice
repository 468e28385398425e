* DC of the floating nodes with preset and autozero open

* Hold mm and mm_d at vb_in through 1 TOhm without noise
* The pseudo-resistor pairs pass only femtoamps away from zero bias, so without these resistors the
* rshunt conductances of the sign-off options set both nodes, hundreds of mV below vb_in.
* 1 TOhm keeps them within 10 mV of vb_in, and its pole with the sensing node lies below 1 Hz.
Rdc_mm mic_in xdut.xcore.vb_in 1e12 noisy=0
Rdc_mm_d xdut.xcore.xfe.mm_d xdut.xcore.vb_in 1e12 noisy=0

* Hold the comparator's sampled inputs at vcm through 1 TOhm without noise
* With autozero open, the PMOS sampling switches leak about 90 fA into ip and in at fast_hot and
* little pulls back, so both nodes would settle near 3 V on a slope of about 2e-14 S, where the
* operating point failed in most mismatch samples. 1 TOhm keeps them within about 70 mV of vcm.
Rdc_ip xdut.xcore.xcmp.ip xdut.xcore.vcm 1e12 noisy=0
Rdc_in xdut.xcore.xcmp.in xdut.xcore.vcm 1e12 noisy=0

* Start the operating point from the levels that preset and autozero leave
* These nodes are defined only by TOhm elements or junction leakage, and from ngspice's own
* starting point gmin stepping stalled near 2e-14 S at random corners and codes.
* A nodeset is released before the solution converges, so it only chooses where Newton begins.
.nodeset v(mic_in)={0.32*vdd} v(xdut.xcore.xfe.mm_d)={0.32*vdd}
.nodeset v(xdut.xcore.xpga.vgp)={0.5*vdd} v(xdut.xcore.xpga.vgn)={0.5*vdd}
.nodeset v(xdut.xcore.xcmp.ip)={0.5*vdd} v(xdut.xcore.xcmp.in)={0.5*vdd}
.nodeset v(xdut.xcore.xcmp.la)={0.5*vdd} v(xdut.xcore.xcmp.lb)={0.5*vdd}
