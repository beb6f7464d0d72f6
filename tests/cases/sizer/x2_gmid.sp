* Second simulation of the sizer's gm/ID part of the gain error at I02 = 2 I01: the loop device
* of lowpass1 (a stack of three sg13_lv_nmos segments of 8.5 um / 1 um, bulk on the source) at
* VDS = 0.366 V (the sizer's VDS of XMIN and XMOUT at ss -40 degC), mos_ss, -40 degC.
* gm/ID at 50 nA (XMIN at the x2 setting) and at 100 nA (XMOUT there), each from the VGS at 2 %
* either side of the current: gm/ID = ln(I2 / I1) / (VGS2 - VGS1).
* Run: the kit's .spiceinit beside this deck, PDK_ROOT set, PDK=ihp-sg13g2; ngspice -b x2_gmid.sp
* Prints gmid50 = ..., gmid100 = ..., err_db = 20 log10(gmid100 / gmid50).
.lib cornerMOSlv.lib mos_ss
.temp -40
vg g 0 0
vd d 0 0.366
x1 d g m1 0 sg13_lv_nmos w=8.5u l=1u ng=1 m=1
x2 m1 g m2 0 sg13_lv_nmos w=8.5u l=1u ng=1 m=1
x3 m2 g 0 0 sg13_lv_nmos w=8.5u l=1u ng=1 m=1
.control
set num_threads=1
option numdgt=8
save @n.x1.nsg13_lv_nmos[ids]
dc vg 0.1 0.4 0.05m
let i = @n.x1.nsg13_lv_nmos[ids]
meas dc va when i=49n
meas dc vb when i=51n
meas dc vc when i=98n
meas dc vd when i=102n
let gmid50 = ln(51/49)/(vb - va)
let gmid100 = ln(102/98)/(vd - vc)
let err_db = 20*log10(gmid100/gmid50)
print gmid50 gmid100 err_db
.endc
.end
