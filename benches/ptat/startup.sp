* ptat startup: the reference 200 us after a supply ramp of 10 us and of 10 ms, over its DC value
.param vdd=1.2 tramp=10u
VDD VDD 0 DC {vdd} PWL(0 0 {tramp} {vdd})
VSS VSS 0 0
xdut VDD VSS IREF RB ptat
* the resistor's lower end to ground through a 0 V source that reads the current in R
VRB RB 0 0

* IREF into a pMOS diode like the mirror array's input (mirrors, mirp unit)
VM PIN IREF 0
XPIN PIN PIN VDD VDD sg13_lv_pmos w=27.6u l=2u ng=1 m=1
CPIN PIN 0 1p

* a start near the running point for the DC value: from all zeros that operating point needs
* source stepping, which can fail at -40 degC; the ramps start from zero all the same
.nodeset v(xdut.g)=0.15 v(xdut.n1)=0.45 v(xdut.d1)=0.35 v(xdut.d2)=0.4 v(xdut.rtop)=0.066
+ v(xdut.p)=0.8 v(xdut.x)=0

* Gear, with a 0.05 us step limit through the fast ramp: the trapezoidal rule, or longer steps,
* stop on a too small step during the kick at -40 degC (the pair's drains on the schematic, the
* start-up stack's inner nets on the extracted netlist at 0.2 us)
.option method=gear itl4=100

.control
op
let dc_iref = i(vm)

tran 0.05u 210u 0 0.05u
meas tran i_fast find i(vm) at=210u
let start_fast = i_fast/op1.dc_iref

alterparam tramp=10m
reset
tran 1u 10.2m 0 2u
meas tran i_slow find i(vm) at=10.2m
let start_slow = i_slow/op1.dc_iref
let start_fast = tran1.start_fast
print start_fast start_slow
.endc
.end
