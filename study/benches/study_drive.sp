* Output current of stl_lsup_x1 and the kit buffers, output held at the opposite rail
* The shifter's input is at 0 for a high output and at VIN for a low one; a buffer's at VDD and 0.
VDD vdd 0 {vdd}
VLO alo 0 0
VHI ahi 0 {vin}
VBHI bhi 0 {vdd}
XLSUP_UP alo lsup_up vdd 0 stl_lsup_x1
XLSUP_DOWN ahi lsup_down vdd 0 stl_lsup_x1
VLSUP_UP lsup_up 0 0
VLSUP_DOWN lsup_down 0 {vdd}
XBUF1_UP buf1_up bhi vdd 0 sg13g2_buf_1
XBUF1_DOWN buf1_down alo vdd 0 sg13g2_buf_1
VBUF1_UP buf1_up 0 0
VBUF1_DOWN buf1_down 0 {vdd}
XBUF2_UP buf2_up bhi vdd 0 sg13g2_buf_2
XBUF2_DOWN buf2_down alo vdd 0 sg13g2_buf_2
VBUF2_UP buf2_up 0 0
VBUF2_DOWN buf2_down 0 {vdd}
XBUF4_UP buf4_up bhi vdd 0 sg13g2_buf_4
XBUF4_DOWN buf4_down alo vdd 0 sg13g2_buf_4
VBUF4_UP buf4_up 0 0
VBUF4_DOWN buf4_down 0 {vdd}
.control
op
let lsup_up_ua = 1e6 * i(vlsup_up)
let lsup_down_ua = -1e6 * i(vlsup_down)
let buf1_up_ua = 1e6 * i(vbuf1_up)
let buf1_down_ua = -1e6 * i(vbuf1_down)
let buf2_up_ua = 1e6 * i(vbuf2_up)
let buf2_down_ua = -1e6 * i(vbuf2_down)
let buf4_up_ua = 1e6 * i(vbuf4_up)
let buf4_down_ua = -1e6 * i(vbuf4_down)
print lsup_up_ua lsup_down_ua buf1_up_ua buf1_down_ua buf2_up_ua buf2_down_ua buf4_up_ua buf4_down_ua
.endc
.end
