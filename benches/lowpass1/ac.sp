* lowpass1 ac: pole frequency and DC gain, raw, at three bias settings and at both ends of the IOUT range
* IIN carries 100 nA DC plus a unit AC current. IOUT is held by VOUT and its current is read.
* IF1 and IF2 push their current into the pins; IF3 pulls its current out of the pin (see the subckt).
* Settings (IIN, I01, I02), as a user keeps every translinear device at IC <= 0.05 (IOUT = IIN I02 / I01):
*   nominal: 100 nA, 100 nA, 100 nA.
*   fc_low: 100 nA, 25 nA, 25 nA. The pole bias at a quarter; I02 follows it so that IOUT stays at 100 nA.
*   x2: 50 nA, 50 nA, 100 nA. I02 = 2 I01; the input bias is halved so that IOUT stays at 100 nA
*   (IOUT = 200 nA would put the output device at IC 0.1), and I02 is not doubled because 200 nA
*   lifts node T2 past the IF3 source's headroom at ss -40 C.
* The allowed IOUT range is 0.5 V to 1.1 V; gain_iout_lo_db and gain_iout_hi_db are the nominal DC gain there.
.param vdd=1.2
.param iin0=100n i01=100n i02=100n vout=0.6
VDD VDD 0 {vdd}
VSS VSS 0 0
IIN VDD IIN DC {iin0} AC 1
VOUT IOUT 0 {vout}
IB1 VDD IF1 DC {i01}
IB2 VDD IF2 DC {i02}
IB3 IF3 0 DC {i02}
xdut VDD VSS IIN IOUT IF1 IF2 IF3 lowpass1
.control
* nominal
ac dec 100 100 100meg
let g = db(i(vout))
meas ac gain_db find g at=100
let gcut = gain_db - 3
meas ac fc_hz when g=gcut
let fc_khz = fc_hz/1000
print fc_khz
* pole bias I01 at one quarter, I02 with it
alterparam i01=25n
alterparam i02=25n
reset
ac dec 100 100 100meg
let g = db(i(vout))
meas ac gain_low_db find g at=100
let gcut = gain_low_db - 3
meas ac fc_low_hz when g=gcut
let fc_low_khz = fc_low_hz/1000
print fc_low_khz
* I02 = 2 I01 at half the input bias
alterparam iin0=50n
alterparam i01=50n
alterparam i02=100n
reset
ac dec 100 100 100meg
let g = db(i(vout))
meas ac gain_x2_db find g at=100
let gcut = gain_x2_db - 3
meas ac fc_x2_hz when g=gcut
let fc_x2_khz = fc_x2_hz/1000
print fc_x2_khz
* nominal bias, IOUT at the low and the high end of its range
alterparam iin0=100n
alterparam i01=100n
alterparam i02=100n
alterparam vout=0.5
reset
ac dec 10 100 1k
let g = db(i(vout))
meas ac gain_iout_lo_db find g at=100
set glo = "$&gain_iout_lo_db"
alterparam vout=1.1
reset
ac dec 10 100 1k
let g = db(i(vout))
meas ac gain_iout_hi_db find g at=100
let gain_iout_span_db = gain_iout_hi_db - $glo
print gain_iout_span_db
.endc
.end
