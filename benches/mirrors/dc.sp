* mirrors dc: each output's current over its drawn ratio times the input's, every drain at its input's voltage
* pMOS array: 100 nA out of PIN; its outputs P* are held at v(PIN) and their currents read.
* nMOS array: 100 nA into NIN; its outputs N* are held at v(NIN).
* ratio_err_pct is the output furthest from its ratio, with its sign, over both arrays.
* unit_err_pct is PI01 (one unit against the one-unit input); unit_err_n_pct is NF3A, the same on
* the nMOS array.
.param vdd=1.2
.param iref=100n
VDD VDD 0 {vdd}
VSS VSS 0 0
IPIN PIN 0 DC {iref}
ININ VDD NIN DC {iref}
* outputs held at the input's voltage, each through a 0 V source that reads its current
EPI01 PI01x 0 PIN 0 1
VPI01 PI01 PI01x 0
EPI03 PI03x 0 PIN 0 1
VPI03 PI03 PI03x 0
EPID PIDx 0 PIN 0 1
VPID PID PIDx 0
EPIG PIGx 0 PIN 0 1
VPIG PIG PIGx 0
EPIB PIBx 0 PIN 0 1
VPIB PIB PIBx 0
EPNREF PNREFx 0 PIN 0 1
VPNREF PNREF PNREFx 0
ENF3A NF3Ax 0 NIN 0 1
VNF3A NF3Ax NF3A 0
ENF3B NF3Bx 0 NIN 0 1
VNF3B NF3Bx NF3B 0
ENC2 NC2x 0 NIN 0 1
VNC2 NC2x NC2 0
ENC4 NC4x 0 NIN 0 1
VNC4 NC4x NC4 0
xdut VDD VSS PIN PI01 PI03 PID PIG PIB PNREF NIN NF3A NF3B NC2 NC4 mirrors
.control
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
let ratio_err_pct = e_pi01
foreach e e_pi03 e_pid e_pig e_pib e_pnref e_nf3a e_nf3b e_nc2 e_nc4
  if abs($e) > abs(ratio_err_pct)
    let ratio_err_pct = $e
  end
end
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
.endc
.end
