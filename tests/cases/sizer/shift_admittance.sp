* Input admittance of lowpass1's input level shift: the FVF of XMSH1 at tt 27 degC
* XMSH1, XMPD1, XMPB1 and XMCC1 as netlist/lowpass1.spice has them, bulk of XMSH1 on its source
* (the isolated well). XMPB1 mirrors the diode XMF3D fed by an ideal 100 nA sink (IF3). XMIN's
* stack loads G1 with its drain held at 0.2837 V and IIN is driven at 0.3587 V, the sizer's YI
* and IIN at tt 27 degC. VIN drives only XMSH1's gate, so its current is that gate's alone and
* C_in = Im(Y) / (2 pi f) with Y = -i(vin) for an AC amplitude of 1 V.
* Run: the kit's .spiceinit beside this deck, PDK_ROOT set, PDK=ihp-sg13g2; ngspice -b shift_admittance.sp
* Prints cin_10k_ff, cin_100k_ff, cin_1meg_ff and XMSH1's op values (fF, nA, V).
.lib cornerMOSlv.lib mos_tt
.temp 27
vdd VDD 0 1.2
vss VSS 0 0
vin IIN 0 dc 0.35874574 ac 1
vyi YI 0 0.28365431
ib3 IF3 0 100n

* shift
XMSH1 X1 IIN G1 G1 sg13_lv_nmos w=2u l=10u ng=1 m=1
XMPD1_1 G1 X1 MPD1_s1 VSS sg13_lv_nmos w=0.4u l=6u ng=1 m=1
XMPD1_2 MPD1_s1 X1 VSS VSS sg13_lv_nmos w=0.4u l=6u ng=1 m=1
XMPB1_1 X1 IF3 MPB1_s1 VDD sg13_lv_pmos w=10u l=9u ng=1 m=1
XMPB1_2 MPB1_s1 IF3 VDD VDD sg13_lv_pmos w=10u l=9u ng=1 m=1
XMCC1 VDD X1 VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 m=1

* IF3 diode
XMF3D_1 IF3 IF3 MF3D_s1 VDD sg13_lv_pmos w=12u l=9u ng=1 m=1
XMF3D_2 MF3D_s1 IF3 VDD VDD sg13_lv_pmos w=12u l=9u ng=1 m=1

* input device
XMIN_1 YI G1 MIN_s1 VSS sg13_lv_nmos w=8.5u l=1u ng=1 m=1
XMIN_2 MIN_s1 G1 MIN_s2 VSS sg13_lv_nmos w=8.5u l=1u ng=1 m=1
XMIN_3 MIN_s2 G1 VSS VSS sg13_lv_nmos w=8.5u l=1u ng=1 m=1
.control
set num_threads=1
option numdgt=8

* op of XMSH1
save all @n.xmsh1.nsg13_lv_nmos[ids] @n.xmsh1.nsg13_lv_nmos[cgg] @n.xmsh1.nsg13_lv_nmos[cgs]
+ @n.xmsh1.nsg13_lv_nmos[cgd] @n.xmsh1.nsg13_lv_nmos[cgb] @n.xmsh1.nsg13_lv_nmos[cgsol]
+ @n.xmsh1.nsg13_lv_nmos[cgdol]
op
let id_msh1_na = @n.xmsh1.nsg13_lv_nmos[ids] * 1e9
let vgs_msh1 = v(IIN) - v(G1)
let vx1 = v(X1)
let cgg_ff = @n.xmsh1.nsg13_lv_nmos[cgg] * 1e15
let cgs_ff = @n.xmsh1.nsg13_lv_nmos[cgs] * 1e15
let cgd_ff = @n.xmsh1.nsg13_lv_nmos[cgd] * 1e15
let cgb_ff = @n.xmsh1.nsg13_lv_nmos[cgb] * 1e15
let cgsol_ff = @n.xmsh1.nsg13_lv_nmos[cgsol] * 1e15
let cgdol_ff = @n.xmsh1.nsg13_lv_nmos[cgdol] * 1e15
print id_msh1_na vgs_msh1 vx1 cgg_ff cgs_ff cgd_ff cgb_ff cgsol_ff cgdol_ff

* input admittance
ac dec 50 1k 10meg
let cin = imag(-i(vin)) / (2 * pi * frequency)
meas ac cin_10k find cin at=10k
meas ac cin_100k find cin at=100k
meas ac cin_1meg find cin at=1meg
let cin_10k_ff = cin_10k * 1e15
let cin_100k_ff = cin_100k * 1e15
let cin_1meg_ff = cin_1meg * 1e15
print cin_10k_ff cin_100k_ff cin_1meg_ff
.endc
.end
