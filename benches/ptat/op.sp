* ptat op: the reference current against I R = n UT ln K, supply, VDS margins, IC and start-up leakage
.param vdd=1.2
VDD VDD 0 {vdd}
VSS VSS 0 0
xdut VDD VSS IREF RB ptat
* the resistor's lower end to ground through a 0 V source that reads the current in R
VRB RB 0 0

* IREF into a pMOS diode like the mirror array's input (mirrors, mirp unit), on its own supply
VDDB VDDB 0 {vdd}
VM PIN IREF 0
XPIN PIN PIN VDDB VDDB sg13_lv_pmos w=27.6u l=2u ng=1 m=1
CPIN PIN 0 1p

* n of the pair's construction: a copy of the unit device swept from 1 nA to 100 nA (IC about
* 3e-4 to 0.03), its drain 0.5 V above its gate; n at the highest gm/ID, as the gm/ID tables read it
INR VDDB ND 1n
XN_1 ND GN XN_s1 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
XN_2 XN_s1 GN XN_s2 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
XN_3 XN_s2 GN 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
EN GX 0 ND 0 1
VNS GX GN 0.5

* Copies of the unit device XM1 and of the start-up device XMSU at the cell's node voltages: an
* extracted netlist renames the cell's devices, so they are read on these copies
EU1D U1D 0 xdut.d1 0 1
EU1G U1G 0 xdut.g 0 1
XU1_1 U1D U1G XU1_s1 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
XU1_2 XU1_s1 U1G XU1_s2 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
XU1_3 XU1_s2 U1G 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
EUSD USDX 0 xdut.p 0 1
VUSD USDX USD 0
EUSG USG 0 xdut.x 0 1
EUSS USS 0 xdut.g 0 1
XUSU_1 USD USG XUSU_s1 0 sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XUSU_2 XUSU_s1 USG XUSU_s2 0 sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XUSU_3 XUSU_s2 USG XUSU_s3 0 sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XUSU_4 XUSU_s3 USG XUSU_s4 0 sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XUSU_5 XUSU_s4 USG XUSU_s5 0 sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XUSU_6 XUSU_s5 USG XUSU_s6 0 sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XUSU_7 XUSU_s6 USG XUSU_s7 0 sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XUSU_8 XUSU_s7 USG XUSU_s8 0 sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XUSU_9 XUSU_s8 USG XUSU_s9 0 sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XUSU_10 XUSU_s9 USG XUSU_s10 0 sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XUSU_11 XUSU_s10 USG XUSU_s11 0 sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XUSU_12 XUSU_s11 USG XUSU_s12 0 sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XUSU_13 XUSU_s12 USG XUSU_s13 0 sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XUSU_14 XUSU_s13 USG XUSU_s14 0 sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XUSU_15 XUSU_s14 USG XUSU_s15 0 sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XUSU_16 XUSU_s15 USG USS 0 sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1

BUT UT 0 V=8.617333e-5*(temper+273.15)
* a start near the running point: from all zeros the operating point needs source stepping,
* which can fail at -40 degC (the start itself is the startup bench's)
.nodeset v(xdut.g)=0.15 v(xdut.n1)=0.45 v(xdut.d1)=0.35 v(xdut.d2)=0.4 v(xdut.rtop)=0.066
+ v(xdut.p)=0.8 v(xdut.x)=0

.control
save all @n.xn_1.nsg13_lv_nmos[ids] @n.xn_1.nsg13_lv_nmos[gm] @n.xn_1.nsg13_lv_nmos[gds] @n.xn_1.nsg13_lv_nmos[gmb]
+ @n.xn_2.nsg13_lv_nmos[gm] @n.xn_2.nsg13_lv_nmos[gds] @n.xn_2.nsg13_lv_nmos[gmb]
+ @n.xn_3.nsg13_lv_nmos[gm] @n.xn_3.nsg13_lv_nmos[gds]
+ @n.xu1_1.nsg13_lv_nmos[ids] @n.xu1_1.nsg13_lv_nmos[gm] @n.xu1_1.nsg13_lv_nmos[gds] @n.xu1_1.nsg13_lv_nmos[gmb]
+ @n.xu1_2.nsg13_lv_nmos[gm] @n.xu1_2.nsg13_lv_nmos[gds] @n.xu1_2.nsg13_lv_nmos[gmb]
+ @n.xu1_3.nsg13_lv_nmos[gm] @n.xu1_3.nsg13_lv_nmos[gds]
dc INR 1n 100n 1n
* gm of a three-segment stack, bulk on its source: bottom segment first
let gm_a = @n.xn_3.nsg13_lv_nmos[gm]
let gds_a = @n.xn_3.nsg13_lv_nmos[gds]
let gm_b = @n.xn_2.nsg13_lv_nmos[gm]
let gds_b = @n.xn_2.nsg13_lv_nmos[gds]
let sum_b = gm_b + gds_b + @n.xn_2.nsg13_lv_nmos[gmb]
let gm_c = @n.xn_1.nsg13_lv_nmos[gm]
let sum_c = gm_c + @n.xn_1.nsg13_lv_nmos[gds] + @n.xn_1.nsg13_lv_nmos[gmb]
let gm_n = (gm_b + sum_b*gm_a/gds_a + gds_b*gm_c/sum_c)/(1 + sum_b/gds_a + gds_b/sum_c)
let n_sweep = 1/(v(ut)[0]*vecmax(gm_n/@n.xn_1.nsg13_lv_nmos[ids]))

op
let n_plateau = dc1.n_sweep
let ut_v = v(ut)
let lnk = ln(8)

* resistor: the voltage across it over the current out of RB
let i_r = i(vrb)
let v_r = v(xdut.rtop)
let r_kohm = v_r/i_r/1000
let i_ref = i(vm)
let iref_na = 1e9*i_ref
let ir_mv = 1000*v_r
let iref_ratio = i_ref*r_kohm*1000/(n_plateau*ut_v*lnk)
let ir_ratio = v_r/(n_plateau*ut_v*lnk)
let idd_na = -1e9*i(vdd)

* IC of the unit device XM1 from its gm/ID (EKV, n from the copy above), on its copy XU1
let gm_a = @n.xu1_3.nsg13_lv_nmos[gm]
let gds_a = @n.xu1_3.nsg13_lv_nmos[gds]
let gm_b = @n.xu1_2.nsg13_lv_nmos[gm]
let gds_b = @n.xu1_2.nsg13_lv_nmos[gds]
let sum_b = gm_b + gds_b + @n.xu1_2.nsg13_lv_nmos[gmb]
let gm_c = @n.xu1_1.nsg13_lv_nmos[gm]
let sum_c = gm_c + @n.xu1_1.nsg13_lv_nmos[gds] + @n.xu1_1.nsg13_lv_nmos[gmb]
let gm_1 = (gm_b + sum_b*gm_a/gds_a + gds_b*gm_c/sum_c)/(1 + sum_b/gds_a + gds_b/sum_c)
let ratio_1 = gm_1*n_plateau*ut_v/@n.xu1_1.nsg13_lv_nmos[ids]
let ic_unit = ((2/ratio_1 - 1)^2 - 1)/4

* VDS of the pair and of the saturated devices
let vds_m1 = v(xdut.d1)
let vds_m2 = v(xdut.d2) - v(xdut.rtop)
let pair_dvds_mv = 1000*(vds_m2 - vds_m1)
let vds_mc2 = v(xdut.p) - v(xdut.d2)
let vds_mo = v(xdut.do)
let vds_mco = v(iref) - v(xdut.do)
let vds_mp1 = v(vdd) - v(xdut.n1)
let vds_ms = v(vdd) - v(xdut.g)
* least by name: compose would read "0.3 -0.05" as one difference
let vmin = vds_m1
foreach d vds_m2 vds_mc2 vds_mo vds_mco vds_mp1 vds_ms
  if $d < vmin
    let vmin = $d
  end
end
let vds_margin_mv = 1000*(vmin - 4*ut_v)

* start-up device, P to G, once started, on its copy
let isu_pa = 1e12*i(vusd)

print iref_na idd_na ir_mv r_kohm n_plateau iref_ratio ir_ratio ic_unit pair_dvds_mv vds_margin_mv isu_pa
.endc
.end
