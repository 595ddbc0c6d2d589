* Code drivers: kit buffers on the rail into the array's bottom-plate switches
.subckt code_drivers code4 code3 code2 code1 code0 b4 b3 b2 b1 b0 vdd vss
xbuffer4 b4 code4 vdd vss sg13g2_buf_2
xbuffer3 b3 code3 vdd vss sg13g2_buf_1
xbuffer2 b2 code2 vdd vss sg13g2_buf_1
xbuffer1 b1 code1 vdd vss sg13g2_buf_1
xbuffer0 b0 code0 vdd vss sg13g2_buf_1
.ends code_drivers
