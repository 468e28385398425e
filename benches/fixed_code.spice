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

* Drive each code bit from a logic buffer
Vbit4 bit4 0 {dvdd*(floor(code/16)-2*floor(code/32))}
Vbit3 bit3 0 {dvdd*(floor(code/8)-2*floor(code/16))}
Vbit2 bit2 0 {dvdd*(floor(code/4)-2*floor(code/8))}
Vbit1 bit1 0 {dvdd*(floor(code/2)-2*floor(code/4))}
Vbit0 bit0 0 {dvdd*(code-2*floor(code/2))}
XBbit4 code4 bit4 dvdd 0 sg13g2_buf_1
XBbit3 code3 bit3 dvdd 0 sg13g2_buf_1
XBbit2 code2 bit2 dvdd 0 sg13g2_buf_1
XBbit1 code1 bit1 dvdd 0 sg13g2_buf_1
XBbit0 code0 bit0 dvdd 0 sg13g2_buf_1
