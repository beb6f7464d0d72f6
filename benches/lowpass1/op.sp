* lowpass1 op: VDS margins of the saturated devices and VDS spread of the translinear loop
* Margin of a device = VDS - 4 UT (VSD for pMOS), UT = k T / q at the run's temperature.
* Saturated devices: loop XMIN XM2 XM3 XMOUT; cascodes XMC3 XMCO; followers XMSH1 XMSHO XMSH2;
* the pin mirrors' cascodes XMF1C XMF2C; the sink XMB2; pMOS sources XMF3 XMPB1 XMPBO. Diodes
* (XMCI XMC2 XMF1D XMF1CD XMF2D XMF2CD XMF3D), the mirrors' lower devices XMF1 XMF2 (held at
* their diodes' VDS by the cascodes, as the diodes are) and the follower shunts (XMPD1 XMPDO,
* triode by design) are not counted.
* Loop VDS: XMIN and XMOUT from VSS, XM2 from IIN, XM3 from the cap node N5.
* Supply: idd_total_ua is all the current that VDD gives, the bench's pin currents IIN, IF1 and
* IF2 (fed from VDD) included; idd_block_ua is that less the three pin currents.
* The figures are taken at the nominal bias; vds_margin_fc_low_mv and vds_margin_x2_mv repeat the
* margin at the ac bench's other two settings (IIN, I01, I02 = 100, 25, 25 nA and 50, 50, 100 nA).
.param vdd=1.2
.param iin0=100n i01=100n i02=100n vout=0.6
VDD VDD 0 {vdd}
VSS VSS 0 0
IIN VDD IIN DC {iin0}
VOUT IOUT 0 {vout}
IB1 VDD IF1 DC {i01}
IB2 VDD IF2 DC {i02}
IB3 IF3 0 DC {i02}
xdut VDD VSS IIN IOUT IF1 IF2 IF3 lowpass1
BUT UT 0 V=8.617333e-5*(temper+273.15)
.control
foreach setting 1 2 3
  if $setting = 2
    alterparam iin0=100n
    alterparam i01=25n
    alterparam i02=25n
    reset
  end
  if $setting = 3
    alterparam iin0=50n
    alterparam i01=50n
    alterparam i02=100n
    reset
  end
  op
  let ut4 = 4*v(ut)
  let d_min = v(xdut.yi)
  let d_m2 = v(xdut.y2) - v(iin)
  let d_m3 = v(xdut.y3) - v(xdut.n5)
  let d_out = v(xdut.yo)
  let d_c3 = v(vdd) - v(xdut.y3)
  let d_co = v(iout) - v(xdut.yo)
  let d_sh1 = v(xdut.x1) - v(xdut.g1)
  let d_sho = v(xdut.xo) - v(xdut.g4)
  let d_sh2 = v(vdd) - v(xdut.g3)
  let d_f1 = v(xdut.n5) - v(xdut.f1e)
  let d_f2 = v(iin) - v(xdut.f2e)
  let d_b2 = v(xdut.g3)
  let d_f3 = v(vdd) - v(xdut.t2)
  let d_pb1 = v(vdd) - v(xdut.x1)
  let d_pbo = v(vdd) - v(xdut.xo)
* least and greatest by name: compose reads "0.3 -0.05" as one difference, which would hide a
* negative VDS behind the value before it
  let vmin = d_min
  foreach d d_m2 d_m3 d_out d_c3 d_co d_sh1 d_sho d_sh2 d_f1 d_f2 d_b2 d_f3 d_pb1 d_pbo
    if $d < vmin
      let vmin = $d
    end
  end
  let margin = 1000*(vmin - ut4)
  if $setting = 1
    let lo = d_min
    let hi = d_min
    foreach d d_m2 d_m3 d_out
      if $d < lo
        let lo = $d
      end
      if $d > hi
        let hi = $d
      end
    end
    let vds_margin_mv = margin
    let loop_dvds_mv = 1000*(hi - lo)
    let vds_in_mv = 1000*d_min
    let vds_m2_mv = 1000*d_m2
    let vds_m3_mv = 1000*d_m3
    let vds_out_mv = 1000*d_out
    let iout_na = -1e9*i(vout)
    let idd_total_ua = -1e6*i(vdd)
    let idd_block_ua = idd_total_ua - 1e6*(@iin[dc] + @ib1[dc] + @ib2[dc])
    print vds_margin_mv
    print loop_dvds_mv
    print vds_in_mv
    print vds_m2_mv
    print vds_m3_mv
    print vds_out_mv
    print iout_na
    print idd_total_ua
    print idd_block_ua
  end
  if $setting = 2
    let vds_margin_fc_low_mv = margin
    print vds_margin_fc_low_mv
  end
  if $setting = 3
    let vds_margin_x2_mv = margin
    print vds_margin_x2_mv
  end
end
.endc
.end
