* Two-point check of the 2 x 9 um pMOS stack: two sg13_lv_pmos segments of W/L = 5u/9u in
* series, gates common, the bulk of both segments on the stack's source (0, the supply side),
* VSD = 0.6 V, mos_tt, 27 degC. Gate and drain are driven below the source, as in the table's
* sweep. VSG is solved at two drain currents a decade apart, I1 = 0.2 nA and I2 = 2 nA (IC
* about 0.004 and 0.04 with Ispec about 0.2 uA per square of W/(2 l)).
* In weak inversion ID = I0 exp(VSG / (n UT)), so
*   n = (VSG2 - VSG1) / (UT ln 10),   UT = k T / q = 8.617333262e-5 V/K * 300.15 K.
* VG is swept down in 0.1 mV steps and VSG found where ln(ID / I) crosses zero.
* Run: the kit's .spiceinit beside this deck, PDK_ROOT set, PDK=ihp-sg13g2; ngspice -b pstack_two_point.sp
* Prints vsg1 = ..., vsg2 = ..., n = ... (volts; n dimensionless).
.lib cornerMOSlv.lib mos_tt
.temp 27
vg g 0 0
vd d 0 -0.6
xm1 d g m1 0 sg13_lv_pmos w=5u l=9u ng=1 m=1
xm2 m1 g 0 0 sg13_lv_pmos w=5u l=9u ng=1 m=1
.control
set num_threads=1
option numdgt=8
dc vg 0 -0.4 -0.1m
let id = i(vd)
let r1 = ln(id / 0.2e-9)
let r2 = ln(id / 2e-9)
meas dc vg1 find v(g) when r1=0
meas dc vg2 find v(g) when r2=0
let vsg1 = -vg1
let vsg2 = -vg2
let ut = 8.617333262e-5 * 300.15
let n = (vsg2 - vsg1) / (ut * ln(10))
print vsg1 vsg2 n
.endc
.end
