* Static logic drive at a fixed code

* Release preset, then autozero, after power-up
* The high-impedance nodes start from their preset and autozero levels, as after a calibration.
Vpreset_drive preset_drive 0 pwl(0 {dvdd} 20u {dvdd} 20.1u 0)
Vaz_drive az_drive 0 pwl(0 {dvdd} 30u {dvdd} 30.1u 0)
XBpreset preset preset_drive dvdd 0 sg13g2_buf_1
XBaz az az_drive dvdd 0 sg13g2_buf_1

* Hold the other calibration controls low
XTinj inj dvdd 0 sg13g2_tielo
XTstrobe strobe dvdd 0 sg13g2_tielo

* Leave cal_done low, so the settle mode is held off with its timer at the start level
* A bench that drives done_drive to dvdd starts from the end of the mode instead.
Rdone_drive done_drive 0 1k
XBdone cal_done done_drive dvdd 0 sg13g2_buf_1

.include $ROOT/benches/code_bits.spice
