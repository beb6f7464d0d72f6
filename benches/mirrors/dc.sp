* mirrors dc: each output's current over its drawn ratio times the input's, every drain at its input's voltage
* pMOS array: 100 nA out of PIN; its outputs P* are held at v(PIN) and their currents read.
* nMOS array: 100 nA into NIN; its outputs N* are held at v(NIN).
* ratio_err_pct is the output furthest from its ratio, with its sign, over both arrays.
* unit_err_pct is PI01 (one unit against the one-unit input); unit_err_n_pct is NF3A, the same on
* the nMOS array.
* ratio_err_pins_pct repeats ratio_err_pct with each output at the pin it feeds in lowpass1 at
* tt 27 degC: pMOS outputs at 0.4 V (IF1, IF2, IIN at 0.32 to 0.40 V), nMOS outputs at 0.9 V
* (IF3, one pMOS diode under VDD).
.param vdd=1.2
.param iref=100n
.param pins=0 vp=0.4 vn=0.9
VDD VDD 0 {vdd}
VSS VSS 0 0
IPIN PIN 0 DC {iref}
ININ VDD NIN DC {iref}
* outputs held at the input's voltage (or at their pins'), each through a 0 V source that reads its current
BPI01 PI01x 0 V = {pins}*{vp} + (1-{pins})*v(PIN)
VPI01 PI01 PI01x 0
BPI03 PI03x 0 V = {pins}*{vp} + (1-{pins})*v(PIN)
VPI03 PI03 PI03x 0
BPID PIDx 0 V = {pins}*{vp} + (1-{pins})*v(PIN)
VPID PID PIDx 0
BPIG PIGx 0 V = {pins}*{vp} + (1-{pins})*v(PIN)
VPIG PIG PIGx 0
BPIB PIBx 0 V = {pins}*{vp} + (1-{pins})*v(PIN)
VPIB PIB PIBx 0
BPNREF PNREFx 0 V = {pins}*{vp} + (1-{pins})*v(PIN)
VPNREF PNREF PNREFx 0
BNF3A NF3Ax 0 V = {pins}*{vn} + (1-{pins})*v(NIN)
VNF3A NF3Ax NF3A 0
BNF3B NF3Bx 0 V = {pins}*{vn} + (1-{pins})*v(NIN)
VNF3B NF3Bx NF3B 0
BNC2 NC2x 0 V = {pins}*{vn} + (1-{pins})*v(NIN)
VNC2 NC2x NC2 0
BNC4 NC4x 0 V = {pins}*{vn} + (1-{pins})*v(NIN)
VNC4 NC4x NC4 0
xdut VDD VSS PIN PI01 PI03 PID PIG PIB PNREF NIN NF3A NF3B NC2 NC4 mirrors
.control
foreach setting 1 2
  if $setting = 2
    alterparam pins=1
    reset
  end
  op
  let e_pi01 = 100*(i(vpi01)/(1*@ipin[dc]) - 1)
  let e_pi03 = 100*(i(vpi03)/(1*@ipin[dc]) - 1)
  let e_pid = 100*(i(vpid)/(1*@ipin[dc]) - 1)
  let e_pig = 100*(i(vpig)/(1*@ipin[dc]) - 1)
  let e_pib = 100*(i(vpib)/(1*@ipin[dc]) - 1)
  let e_pnref = 100*(i(vpnref)/(1*@ipin[dc]) - 1)
  let e_nf3a = 100*(i(vnf3a)/(1*@inin[dc]) - 1)
  let e_nf3b = 100*(i(vnf3b)/(1*@inin[dc]) - 1)
  let e_nc2 = 100*(i(vnc2)/(2*@inin[dc]) - 1)
  let e_nc4 = 100*(i(vnc4)/(4*@inin[dc]) - 1)
* the worst by name: compose would read "0.5 -1.0" as one difference
  let worst = e_pi01
  foreach e e_pi03 e_pid e_pig e_pib e_pnref e_nf3a e_nf3b e_nc2 e_nc4
    if abs($e) > abs(worst)
      let worst = $e
    end
  end
  if $setting = 1
    let ratio_err_pct = worst
    let unit_err_pct = e_pi01
    let unit_err_n_pct = e_nf3a
    let vsg_in_mv = 1000*(v(vdd) - v(pin))
    let vgs_in_mv = 1000*v(nin)
    print ratio_err_pct
    print unit_err_pct
    print unit_err_n_pct
    print e_pi01 e_pi03 e_pid e_pig e_pib e_pnref e_nf3a e_nf3b e_nc2 e_nc4
    print vsg_in_mv
    print vgs_in_mv
  end
  if $setting = 2
    let ratio_err_pins_pct = worst
    let pins_pi01 = e_pi01
    let pins_nf3a = e_nf3a
    print ratio_err_pins_pct
    print pins_pi01 pins_nf3a
  end
end
.endc
.end
