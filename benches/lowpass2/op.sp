* lowpass2 op: supply current, each loop device's VDS margin and current, and the least margin
* Margin of a device = VDS - 4 UT (VSD for pMOS), UT = k T / q at the run's temperature.
* Loop devices (their currents are printed for the post step's inversion coefficient): XMIN XMOUT
* XMSE XMSD and each coupling's XM2 and XM3 (B1, A21, A12); the followers XMSH1 XMSHO_X1 XMSHO_X2
* XMSHS. vds_margin_mv is the least margin of those and of the other saturated devices: the
* cascodes XMC3_* XMCO, the shifts XMSH2_*, the pin mirrors' cascodes XMF1C_X2 XMF2C_*, the
* sinks XMB2_* and the pMOS sources XMF3_* XMPB1 XMPBO_* XMSPB. Diodes, diode cascodes, the
* mirrors' lower devices and the FVF shunts (triode by design) are not counted.
* idd_ua is all the current that VDD gives, the bench's pin currents included.
.param vdd=1.2
.param iin0=100n ib=100n vout=0.6
VDD VDD 0 {vdd}
VSS VSS 0 0
IIN VDD IIN DC {iin0}
VOUT IOUT 0 {vout}
IB1 VDD IF1_X2 DC {ib}
IB2 VDD IF2_A12 DC {ib}
IB3 VDD IF2_A21 DC {ib}
IB4 VDD IF2_B1 DC {ib}
IB5 IF3_A12 0 DC {ib}
IB6 IF3_A21 0 DC {ib}
IB7 IF3_B1 0 DC {ib}
xdut VDD VSS IIN IOUT IF1_X2 IF2_A12 IF2_A21 IF2_B1 IF3_A12 IF3_A21 IF3_B1 lowpass2
BUT UT 0 V=8.617333e-5*(temper+273.15)
.control
op
let ut4 = 4*v(ut)
let idd_ua = -1e6*i(vdd)
print idd_ua
let d_min = v(xdut.yi)
let vds_margin_min_mv = 1000*(d_min - ut4)
print vds_margin_min_mv
let d_mout = v(xdut.yo)
let vds_margin_mout_mv = 1000*(d_mout - ut4)
print vds_margin_mout_mv
let d_mse = v(xdut.yse)
let vds_margin_mse_mv = 1000*(d_mse - ut4)
print vds_margin_mse_mv
let d_msd = v(xdut.ysd)
let vds_margin_msd_mv = 1000*(d_msd - ut4)
print vds_margin_msd_mv
let d_m2_b1 = v(xdut.y2_b1) - v(iin)
let vds_margin_m2_b1_mv = 1000*(d_m2_b1 - ut4)
print vds_margin_m2_b1_mv
let d_m3_b1 = v(xdut.y3_b1) - v(xdut.n5_x1)
let vds_margin_m3_b1_mv = 1000*(d_m3_b1 - ut4)
print vds_margin_m3_b1_mv
let d_m2_a21 = v(xdut.y2_a21) - v(xdut.n5_x1)
let vds_margin_m2_a21_mv = 1000*(d_m2_a21 - ut4)
print vds_margin_m2_a21_mv
let d_m3_a21 = v(xdut.y3_a21) - v(xdut.n5_x2)
let vds_margin_m3_a21_mv = 1000*(d_m3_a21 - ut4)
print vds_margin_m3_a21_mv
let d_m2_a12 = v(xdut.y2_a12) - v(xdut.n5_x2)
let vds_margin_m2_a12_mv = 1000*(d_m2_a12 - ut4)
print vds_margin_m2_a12_mv
let d_m3_a12 = v(xdut.y3_a12) - v(xdut.gs)
let vds_margin_m3_a12_mv = 1000*(d_m3_a12 - ut4)
print vds_margin_m3_a12_mv
let d_msh1 = v(xdut.x1) - v(xdut.g1)
let vds_margin_msh1_mv = 1000*(d_msh1 - ut4)
print vds_margin_msh1_mv
let d_msho_x1 = v(xdut.xo_x1) - v(xdut.g4_x1)
let vds_margin_msho_x1_mv = 1000*(d_msho_x1 - ut4)
print vds_margin_msho_x1_mv
let d_msho_x2 = v(xdut.xo_x2) - v(xdut.g4_x2)
let vds_margin_msho_x2_mv = 1000*(d_msho_x2 - ut4)
print vds_margin_msho_x2_mv
let d_mshs = v(xdut.xs) - v(xdut.gs2)
let vds_margin_mshs_mv = 1000*(d_mshs - ut4)
print vds_margin_mshs_mv
let ids_min = @n.xdut.xmin_1.nsg13_lv_nmos[ids]
print ids_min
let ids_mout = @n.xdut.xmout_1.nsg13_lv_nmos[ids]
print ids_mout
let ids_mse = @n.xdut.xmse_1.nsg13_lv_nmos[ids]
print ids_mse
let ids_msd = @n.xdut.xmsd_1.nsg13_lv_nmos[ids]
print ids_msd
let ids_m2_b1 = @n.xdut.xm2_b1_1.nsg13_lv_nmos[ids]
print ids_m2_b1
let ids_m3_b1 = @n.xdut.xm3_b1_1.nsg13_lv_nmos[ids]
print ids_m3_b1
let ids_m2_a21 = @n.xdut.xm2_a21_1.nsg13_lv_nmos[ids]
print ids_m2_a21
let ids_m3_a21 = @n.xdut.xm3_a21_1.nsg13_lv_nmos[ids]
print ids_m3_a21
let ids_m2_a12 = @n.xdut.xm2_a12_1.nsg13_lv_nmos[ids]
print ids_m2_a12
let ids_m3_a12 = @n.xdut.xm3_a12_1.nsg13_lv_nmos[ids]
print ids_m3_a12
let d_mc3_b1 = v(vdd) - v(xdut.y3_b1)
let d_mc3_a21 = v(vdd) - v(xdut.y3_a21)
let d_mc3_a12 = v(vdd) - v(xdut.y3_a12)
let d_mco = v(iout) - v(xdut.yo)
let d_msh2_b1 = v(vdd) - v(xdut.g3_b1)
let d_msh2_a21 = v(vdd) - v(xdut.g3_a21)
let d_msh2_a12 = v(vdd) - v(xdut.g3_a12)
let d_mf1c_x2 = v(xdut.n5_x2) - v(xdut.f1e_x2)
let d_mf2c_b1 = v(iin) - v(xdut.f2e_b1)
let d_mf2c_a21 = v(xdut.n5_x1) - v(xdut.f2e_a21)
let d_mf2c_a12 = v(xdut.n5_x2) - v(xdut.f2e_a12)
let d_mb2_b1 = v(xdut.g3_b1)
let d_mb2_a21 = v(xdut.g3_a21)
let d_mb2_a12 = v(xdut.g3_a12)
let d_mf3_b1 = v(vdd) - v(xdut.t2_b1)
let d_mf3_a21 = v(vdd) - v(xdut.t2_a21)
let d_mf3_a12 = v(vdd) - v(xdut.t2_a12)
let d_mpb1 = v(vdd) - v(xdut.x1)
let d_mpbo_x1 = v(vdd) - v(xdut.xo_x1)
let d_mpbo_x2 = v(vdd) - v(xdut.xo_x2)
let d_mspb = v(vdd) - v(xdut.xs)
* least by name: compose reads "0.3 -0.05" as one difference, which would hide a negative VDS
let vmin = d_min
foreach d d_mout d_mse d_msd d_m2_b1 d_m3_b1 d_m2_a21 d_m3_a21 d_m2_a12 d_m3_a12 d_msh1 d_msho_x1 d_msho_x2 d_mshs d_mc3_b1 d_mc3_a21 d_mc3_a12 d_mco d_msh2_b1 d_msh2_a21 d_msh2_a12 d_mf1c_x2 d_mf2c_b1 d_mf2c_a21 d_mf2c_a12 d_mb2_b1 d_mb2_a21 d_mb2_a12 d_mf3_b1 d_mf3_a21 d_mf3_a12 d_mpb1 d_mpbo_x1 d_mpbo_x2 d_mspb
  if $d < vmin
    let vmin = $d
  end
end
let vds_margin_mv = 1000*(vmin - ut4)
print vds_margin_mv
.endc
.end
