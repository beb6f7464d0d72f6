* Two-point check of the 2 x 1 um stack: two sg13_lv_nmos segments of W/L = 5u/1u in
* series, gates common, the bulk of every segment on the stack's source (0), VDS = 0.6 V,
* mos_tt, 27 degC. VGS is solved at two drain currents a decade apart, I1 = 4 nA and
* I2 = 40 nA (IC about 0.003 and 0.03 with Ispec about 0.9 uA per square of W/(2 l)).
* In weak inversion ID = I0 exp(VGS / (n UT)), so
*   n = (VGS2 - VGS1) / (UT ln 10),   UT = k T / q = 8.617333262e-5 V/K * 300.15 K.
* VGS is swept in 0.1 mV steps and found where ln(ID / I) crosses zero.
* Run: the kit's .spiceinit beside this deck, PDK_ROOT set, PDK=ihp-sg13g2; ngspice -b stack2x1_two_point.sp
* Prints vgs1 = ..., vgs2 = ..., n = ... (volts; n dimensionless).
.lib cornerMOSlv.lib mos_tt
.temp 27
vg g 0 0
vd d 0 0.6
xm1 d g m1 0 sg13_lv_nmos w=5u l=1u ng=1 m=1
xm2 m1 g 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=1
.control
set num_threads=1
option numdgt=8
dc vg 0 0.3 0.1m
let id = -i(vd)
let r1 = ln(id / 4e-9)
let r2 = ln(id / 40e-9)
meas dc vgs1 find v(g) when r1=0
meas dc vgs2 find v(g) when r2=0
let ut = 8.617333262e-5 * 300.15
let n = (vgs2 - vgs1) / (ut * ln(10))
print vgs1 vgs2 n
.endc
.end
