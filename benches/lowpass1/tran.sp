* lowpass1 tran: THD of IOUT for a 10 kHz sine of half the DC input bias on IIN (design review, case 1 of the second review)
* IIN = 100 nA + 50 nA sin(2 pi 10 kHz t). 20 us settle (about 10 time constants at fc), then one period is analysed.
* thd_db from harmonics 2 to 9 of the IOUT current; vg_in_min_mv is the lowest gate voltage of the input device XMIN.
.param vdd=1.2
.param iin0=100n i01=100n i02=100n vout=0.6
VDD VDD 0 {vdd}
VSS VSS 0 0
IIN VDD IIN DC {iin0} SIN({iin0} {iin0/2} 10k)
VOUT IOUT 0 {vout}
IB1 VDD IF1 DC {i01}
IB2 VDD IF2 DC {i02}
IB3 IF3 0 DC {i02}
xdut VDD VSS IIN IOUT IF1 IF2 IF3 lowpass1
.control
tran 20n 120u 0 20n
meas tran vg_in_low min v(xdut.g1) from=20u to=120u
let vg_in_min_mv = 1000*vg_in_low
print vg_in_min_mv
linearize v(xdut.g1) i(vout)
let t = time
let x = -i(vout)
let w = t ge 20u
let nw = mean(w)
let p2 = 2*pi*10k
let c1 = mean(w*x*cos(p2*t))/nw
let s1 = mean(w*x*sin(p2*t))/nw
let c2 = mean(w*x*cos(2*p2*t))/nw
let s2 = mean(w*x*sin(2*p2*t))/nw
let c3 = mean(w*x*cos(3*p2*t))/nw
let s3 = mean(w*x*sin(3*p2*t))/nw
let c4 = mean(w*x*cos(4*p2*t))/nw
let s4 = mean(w*x*sin(4*p2*t))/nw
let c5 = mean(w*x*cos(5*p2*t))/nw
let s5 = mean(w*x*sin(5*p2*t))/nw
let c6 = mean(w*x*cos(6*p2*t))/nw
let s6 = mean(w*x*sin(6*p2*t))/nw
let c7 = mean(w*x*cos(7*p2*t))/nw
let s7 = mean(w*x*sin(7*p2*t))/nw
let c8 = mean(w*x*cos(8*p2*t))/nw
let s8 = mean(w*x*sin(8*p2*t))/nw
let c9 = mean(w*x*cos(9*p2*t))/nw
let s9 = mean(w*x*sin(9*p2*t))/nw
let h1 = c1^2 + s1^2
let hh = c2^2+s2^2+c3^2+s3^2+c4^2+s4^2+c5^2+s5^2+c6^2+s6^2+c7^2+s7^2+c8^2+s8^2+c9^2+s9^2
let thd_db = 10*log10(hh/h1)
let iout_amp_na = 2e9*sqrt(h1)
print thd_db
print iout_amp_na
.endc
.end
