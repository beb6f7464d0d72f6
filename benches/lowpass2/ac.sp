* lowpass2 ac: -3 dB frequency, DC gain, attenuation at 1 MHz and the Butterworth shape, raw
* IIN carries the unit DC (100 nA) plus a unit AC current; every bias pin takes or gives the
* unit (IF1_X2 and the IF2 pins into the pin, the IF3 pins out of it). IOUT is
* held by VOUT and its current is read.
* bw_dev_db is the largest distance from 1 kHz to 1 MHz between the response and a
* second-order Butterworth of the same DC gain and -3 dB frequency.
.param vdd=1.2
.param iin0=100n ib=100n vout=0.6
VDD VDD 0 {vdd}
VSS VSS 0 0
IIN VDD IIN DC {iin0} AC 1
VOUT IOUT 0 {vout}
IB1 VDD IF1_X2 DC {ib}
IB2 VDD IF2_A12 DC {ib}
IB3 VDD IF2_A21 DC {ib}
IB4 VDD IF2_B1 DC {ib}
IB5 IF3_A12 0 DC {ib}
IB6 IF3_A21 0 DC {ib}
IB7 IF3_B1 0 DC {ib}
xdut VDD VSS IIN IOUT IF1_X2 IF2_A12 IF2_A21 IF2_B1 IF3_A12 IF3_A21 IF3_B1 lowpass2
.control
ac dec 400 100 100meg
let g = db(i(vout))
meas ac gain_dc_db find g at=100
let gcut = gain_dc_db - 3
meas ac f3db_hz when g=gcut
let f3db_khz = f3db_hz/1000
meas ac gain_1mhz_db find g at=1meg
let att_1mhz_db = gain_dc_db - gain_1mhz_db
let fr = real(frequency)
* the Butterworth's own corner, where it is 3.01 dB down, so that it too is 3 dB down at f3db
let fbw = f3db_hz/((10^0.3 - 1)^0.25)
let dev = abs(g - gain_dc_db + 10*log10(1 + (fr/fbw)^4))
meas ac bw_dev_db max dev from=1k to=1meg
print f3db_khz
print gain_dc_db
print att_1mhz_db
print bw_dev_db
.endc
.end
