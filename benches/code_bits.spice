* Code bits from logic buffers at a fixed code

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
