* ptat gmr: gm R / ln K of a copy of lowpass1's pole device XM3, biased from IREF
.param vdd=1.2
VDD VDD 0 {vdd}
VSS VSS 0 0
xdut VDD VSS IREF RB ptat
* the resistor's lower end to ground through a 0 V source that reads the current in R
VRB RB 0 0

* IREF into a pMOS mirror like the array's (mirrors, mirp unit) and its 1:1 output
VM PIN IREF 0
XPIN PIN PIN VDD VDD sg13_lv_pmos w=27.6u l=2u ng=1 m=1
CPIN PIN 0 1p
XPOUT PO PIN VDD VDD sg13_lv_pmos w=27.6u l=2u ng=1 m=1
* ideal cascode: the output's drain held at the diode's voltage
BCAS PO RD V=v(pin)-v(rd)

* XM3 of lowpass1: three segments of 8.5 um / 1 um, bulk on its source; its drain 0.12 V
* above its gate, near the 0.21 to 0.35 V that XM3 sees in lowpass1
XR3_1 RD RG XR3_s1 0 sg13_lv_nmos w=8.5u l=1u ng=1 m=1
XR3_2 XR3_s1 RG XR3_s2 0 sg13_lv_nmos w=8.5u l=1u ng=1 m=1
XR3_3 XR3_s2 RG 0 0 sg13_lv_nmos w=8.5u l=1u ng=1 m=1
ER3 RX 0 RD 0 1
VR3 RX RG 0.12

* lowpass1's state capacitor C1 (55.615 um square), read at 1 kHz
XC1 CT 0 cap_cmim w=55.615e-6 l=55.615e-6
VC CT 0 DC 0 AC 1

* a start near the running point: from all zeros the operating point needs source stepping,
* which can fail at -40 degC (the start itself is the startup bench's)
.nodeset v(xdut.g)=0.15 v(xdut.n1)=0.45 v(xdut.d1)=0.35 v(xdut.d2)=0.4 v(xdut.rtop)=0.066
+ v(xdut.p)=0.8 v(xdut.x)=0

.control
op
* gm of the stack, bottom segment first
let gm_a = @n.xr3_3.nsg13_lv_nmos[gm]
let gds_a = @n.xr3_3.nsg13_lv_nmos[gds]
let gm_b = @n.xr3_2.nsg13_lv_nmos[gm]
let gds_b = @n.xr3_2.nsg13_lv_nmos[gds]
let sum_b = gm_b + gds_b + @n.xr3_2.nsg13_lv_nmos[gmb]
let gm_c = @n.xr3_1.nsg13_lv_nmos[gm]
let sum_c = gm_c + @n.xr3_1.nsg13_lv_nmos[gds] + @n.xr3_1.nsg13_lv_nmos[gmb]
let gm_3 = (gm_b + sum_b*gm_a/gds_a + gds_b*gm_c/sum_c)/(1 + sum_b/gds_a + gds_b/sum_c)
let i_3 = @n.xr3_1.nsg13_lv_nmos[ids]
let r_ohm = v(xdut.rtop)/i(vrb)
let gm_r_lnk = gm_3*r_ohm/ln(8)
let i3_over_iref = i_3/i(vm)
let vds_rep_mv = 1000*v(rd)
let i3_na = 1e9*i_3

ac lin 1 1k 1k
let c1_pf = 1e12*abs(i(vc))/(2*pi*1k)
let fc_khz = op1.gm_3/(2*pi*c1_pf*1e-12)/1000
let gm_r_lnk = op1.gm_r_lnk
let i3_over_iref = op1.i3_over_iref
let vds_rep_mv = op1.vds_rep_mv
let i3_na = op1.i3_na
print gm_r_lnk i3_na i3_over_iref vds_rep_mv c1_pf fc_khz
.endc
.end
