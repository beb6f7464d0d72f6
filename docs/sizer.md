# The equation sizer (first order)

`ilogsizer size lowpass1` turns lowpass1's specification (the [sizing] table of its design
file) into a design point, checks every bound at every corner, and writes
build/lowpass1/sizing.json (the point, read by the netlister and the tiler),
build/lowpass1/predict.csv (the per-corner prediction that the ac bench's post step reads)
and docs/lowpass1-sizing.md (the report, with lowpass2's budget and the window of unit
current; generated). The circuit is the stacked cell of docs/lowpass1.md. The sizer sets the
translinear loop's four devices (MIN, MOUT, M2, M3: n_in segments of l_in, w_in wide), the
followers MSH1 and MSHO (w_sh), the shift MSH2 and its bias sink MB2 (w_sh2, w_b2), and the
state capacitor C1 (c_side, as n_c equal MIM units). Every other device keeps the size the
design file gives at the drawn unit current, scaled with the unit current (k_i).

The sizer takes fc from 25 to 400 kHz and the unit current from 25 to 200 nA, or chooses the
unit current itself (`i_unit = "free"`). A specification outside the range is refused with
the range named.

The point of the signoff run of 2026-12-23 (this issue's last run): three 1 um segments 8.5 um
wide, w_sh 2 um, w_sh2 0.5 um, w_b2 3 um, C1 one unit of 55.615 um; 7,319 um^2 drawn with the
floorplan of docs/lowpass1.md (23,284 um^2 in the two rows before it). After
extraction, with the wells' junctions, every locked row of lowpass1 holds at tt 27, ss -40 and
ff 85 degC (docs/lowpass1.md).

## Equations

Thesis "Design and Implementation of Current Mode Filters Using Log Domain Techniques",
section 4.3.1, with VT replaced by n UT (architecture, section 1), UT = k T / q:

    w0 = I01 / (C n UT)        a1 = I02 / I01

n UT is that of M3 (the pole device, source on the state node N5) at its operating point:
n UT = ID / gm = 1 / (gm/ID), from the gm/ID table at this corner and temperature, at
ID = I01, M3's W and construction, and its predicted VDS. A stacked device reads its own table
(docs/gmid.md, section Stacks), a single device the table of its length. C is the state node's
capacitance:

    C = C1 + Cj(M3's well) + Cin(MSHO) + Cgg(MCO) + 2 Cov W(MCO)
    C1 = n_c (carea w l + cjsw 2 (w + l))           (cap_cmim; carea from cornerCAP.lib, cjsw from cmim_core)
    Cj = cj A / (1 + VR/vj)^mj + cjsw P / (1 + VR/php)^mjsw,  VR = VDD - V(N5)   (tables/isolbox.csv)

with A and P the hole of the isolated well as the tiler draws it (the same generator, asked
for its NWell ring). Each MIM unit counts with its own edge. MSHO is a follower (design review
R13), and its input capacitance is

    Cin = W [ (Cgd + Cov) + (Cgg - Cgd + Cov) gds / (gm + gds) ]

Its drain XO is held by the FVF, so Cgd and the drain overlap count whole. Its source and bulk
(the isolated well) follow the gate but for the share gds / (gm + gds) that the follower's
output resistance leaves. The tables hold PSP's intrinsic capacitances, so the overlap Cov =
0.61 fF per um of width at source and drain is added (PSP's Cgdol of the 2 um follower in the
admittance run below). gds and gm are read at the follower's own VDS (X1 - G1, X1 from the
shunt MPD1 at the followers' bias) but not under the table's 0.2 V, since between 0.1 and 0.2 V
the linear interpolation carries the triode tail of gds and Cgd. MCO's source does not follow N5
(its VGS moves with IOUT), so all of its Cgg and both overlaps count. The predictions of the four
locked rows are fc = w0 / 2 pi at I01, fc_low at I01/4 (n UT of M3 at I01/4), 20 log10(I02/I01) =
0 dB and 6.02 dB.

A device of width W is read on the 5 um table through the width table's ratio r(W, VGS): ID =
W r (ID/W)ref, so its gm/ID is that of the reference curve plus d ln r / dVGS (a central
difference over one VGS step of the width table). At the sized point this moves M3's gm/ID at
tt 27 degC from 30.60 to 30.33 /V; ngspice gives 30.40 /V for the stack at 100 nA, VDS = 0.3 V.

Device limits, at every corner of the specification (tt 27, ss -40, ff 85 degC):

    IC = ID / (Ispec W/L) <= ic_max        for MIN, M2, M3, MOUT, at every bias setting
                                           (Ispec per square; a stack's square is W/(N l))
    VDS >= 4 UT + vds_margin               for MIN, M2, M3, MOUT, MC3, MCO, the pin mirrors'
                                           cascodes MF1C, MF2C, the followers MSH1, MSHO and
                                           the pMOS source MF3
    V(G1) >= gate_min (20 mV)              MIN's gate at the least IIN of any setting

The bias settings are the design file's [[sizing.setting]] entries besides the nominal one
(IIN = I01 = I02 = i_unit): fc_low (100, 25, 25 nA) and x2 (50, 50, 100 nA) for (IIN, I01, I02).
At each, MIN carries IIN, M2 I02, M3 I01 and MOUT IIN I02 / I01. The settings are given at the
drawn unit current (i_drawn, 100 nA) and scale with the unit current. The width w_in is the least,
in steps of w_step (also scaled), that keeps IC <= ic_max for the largest of these currents at every corner. A
test holds the ac bench's alterparam lines to these settings, so the sizer checks the currents
that the bench runs.

Node voltages, each VGS from the tables at the device's current, width and drain voltage
(five passes: VDS guessed at 0.3 V, then taken from the pass before). A diode-connected
device (MCI, MC2, MF1D, MF2D) sits at VDS = VGS; under 4 UT its weak-inversion current
falls by 1 - exp(-VDS/UT), so its VGS is solved with that factor (damped iteration). MB2,
on MF2D's gate but saturated and a quarter of its width, sinks the current that its own width
draws at that gate voltage and VDS = G3 (found by bisection in ln ID, 60 steps), and MSH2 carries
that (12 to 26 nA). The followers MSH1 and MSHO carry the bias that MPB1 mirrors from the IF3
diode MF3D at its own width (84 nA; MPB1 read at VSD = 0.6 V):

    G1 = VGS(MIN)              IIN = G1 + VGS(MSH1)      YI = IIN - VGS(MCI)
    G3 = IIN + VGS(M2)         T2 = G3 + VGS(MSH2)       Y2 = T2 - VGS(MC2)
    F1M = F1E = VGS(MF1D)      F2M = F2E = VGS(MF2D)     (the mirrors' cascodes hold the lower devices there)
    N5 = G3 - VGS(M3)          Y3 = T2 - VGS(MC3)        YO = N5 - VGS(MCO)
    VDS(MIN) = YI, VDS(M2) = Y2 - IIN, VDS(M3) = Y3 - N5, VDS(MOUT) = YO,
    VDS(MC3) = VDD - Y3, VDS(MCO) = IOUT_min - YO, VSD(MF3) = VDD - T2,
    VDS(MF1C) = N5 - F1E, VDS(MF2C) = IIN - F2E
    X1 = VGS(MPD1), XO = VGS(MPDO)          VDS(MSH1) = X1 - G1, VDS(MSHO) = XO - G4

The shunts MPD1 and MPDO (two 6 um segments) are read as single devices of their whole length,
since the tables hold no stack of their construction. The gate bound stands in for the input
range at ff 85 degC, which the sizer does not simulate: XMPD1 holds G1 with G1 as its own VDS,
and with G1 at a few mV the input loop no longer follows a sine of half the bias (THD -17 dB at
1.5 mV, -47.9 dB at 25 mV after extraction, docs/lowpass1.md). At IIN = 50 nA the sizer puts G1 at
24.1 mV at ff 85 degC for three 1 um segments, two segments at 33 mV, four at 19.7 mV.

Gain error from the loop's drain voltages (design review R12): with ID = Is exp(VGS/(n UT))
f(VDS), the loop gives IOUT = IIN I02/I01 f(M3) f(MOUT) / (f(MIN) f(M2)); each f is read from
the table as exp(gm/ID (VGS at 0.3 V - VGS at the device's VDS)) at the same current. The
report prints it per corner; it is not a bound. At ff 85 degC it reads +0.53 dB where the ac bench
measures +0.07 dB: MIN's and M2's VDS there (170 and 158 mV) fall between the stack table's 0.1 and
0.2 V, where the interpolation does not follow the stack's VDS dependence. This figure is not used
for any decision.

Gain error at each setting from gm/ID: at the DC currents of a setting the small-signal gain is
gm(MOUT) / gm(MIN) = (IOUT / IIN) (gm/ID of MOUT) / (gm/ID of MIN), so the sizer reports
20 log10 of the gm/ID ratio. It is 0 at the nominal and fc_low settings, where MOUT and MIN carry
the same current, and -0.17, -0.20 and -0.14 dB at x2 at tt 27, ss -40 and ff 85 degC, the part
of gain_track_x2's error that the IC limit leaves (docs/lowpass1.md, The gain of two).

Parasitic pole at IIN: gm of MIN over M2's well junction, MSH1's Cin (a follower, as MSHO)
and MCI's Cgg with its source overlap (a diode: its drain overlap is shorted), at least
pole_ratio_min = 15 times fc (design review R3). At the sized point it is 28.8 times fc at
tt 27 degC.

The follower's Cin is held to an AC input-admittance run (design review R13):
tests/cases/sizer/shift_admittance.sp drives the gate of XMSH1 in its FVF (XMPD1, XMPB1 on the
IF3 diode, XMCC1, XMIN's stack on G1) at tt 27 degC and the sizer's IIN. Run of 2026-12-23:

| figure | AC run | sizer |
|---|---|---|
| Cin at 10 kHz / 100 kHz / 1 MHz | 3.40 / 3.33 / -3.42 fF | 3.15 fF |
| Cgg, Cgs, Cgd, Cgb of XMSH1 (PSP, intrinsic) | 82.5, 61.4, 0.03, 21.1 fF | |
| overlap Cgdol, Cgsol | 1.22, 1.23 fF | 0.61 fF/um x 2 um |
| Cgg - Cgs (the sizer's first model) | | 19.4 fF |

tests/shift.rs runs the deck and holds the sizer's Cin within 30 % of the run, the run under half
of Cgg, and the overlap per um within 10 %. At 1 MHz the follower's gain peaks a little over 1
and Cin turns negative; the pole at IIN (2.9 MHz) lies above that, and the sizer does not model
it.

Area: the tiler draws the candidate; its bounding box is the area (no separate guess).

## Search over the input range

The candidates are every loop construction of `loops` ([segments, segment length]; when not
given, every single length up to 10 um and every nMOS stack that designs/gmid.toml sweeps),
crossed with the follower widths `w_sh`, the MSH2 widths `w_sh2` and the MB2 widths `w_b2`
(defaults [1, 2, 4], [0.5, 0.75, 1, 1.5] and [3, 6, 12] um), each given at i_drawn. For each,
w_in is the least width with IC <= ic_max at every corner and setting, and C1 the least capacitor
that puts fc at fc_hz at the first corner (three rounds, since the node's parasitics follow the
sizes). The candidate is drawn by the tiler and kept if every bound holds; the least area wins.
A specification no candidate meets is an error naming the bounds of the candidate that fails
the fewest (a candidate that could not be drawn or predicted comes last).

At another unit current every size the design file gives as "W*k_i" scales with k_i = i_unit /
i_drawn, rounded up to the 5 nm grid, so each device keeps its current density. A width that
would fall under the least width the generators draw (0.4 um) is held there and the device is
lengthened instead, as far as the generators allow (10 um for one device, about 18 um of gate in
a stack). Beyond that the device runs denser than drawn; the kit's devices also carry less
current per width when narrow, so a cell scaled far down does not keep its node voltages. The
sizer reads every device as drawn and finds this in its bounds.

C1 larger than one cap_cmim can be (MIM.g, 5625 um^2) is n_c equal square units, the fewest whose
sides stay within 75 um; the netlister writes one instance per unit and the tiler draws them as
one near-square array with joined plates (docs/lowpass1.md).

A free unit current is scanned from 25 nA upwards in steps of i_step (5 nA); the first current
at which a candidate meets every bound and lowpass2's supply and sigma is taken. The cell's area
grows with the unit current (C1 and every width scale with it), so this is the least area. The
scan does not stop at the first current that meets sigma alone, since the supply bound closes
the window from above.

## The grid

tests/cases/sizer/grid.toml holds fc 25, 100 and 400 kHz against 25, 100 and 200 nA, each sized
from lowpass1's design file without its candidate lists, so the sizer searches all nine
constructions. tests/sizer_range.rs holds each point to its listed outcome. Runs of 2026-12-23:

| fc \ unit current | 25 nA | 100 nA | 200 nA |
|---|---|---|---|
| 25 kHz | miss: vds margin (M2) at ff 85 degC | sized: 3 x 1 um, C1 three units, 17,967 um^2 | miss: area (32,066 um^2, C1 39 pF) |
| 100 kHz | miss: vds margin (MSHO) at tt 27 degC | sized: 3 x 1 um, 6,931 um^2 | sized: single 1 um devices, C1 two units, 12,528 um^2 |
| 400 kHz | miss: pole at IIN 2.6 fc | miss: pole at IIN 8.2 fc | miss: pole at IIN 9.4 fc |

Three points of nine are sized, with the floorplan of docs/lowpass1.md (the capacitor over the
devices). With the two rows and the capacitor beside them that came before it, only 100 kHz at
100 nA was sized, and 25 kHz at 100 nA and 100 kHz at 200 nA missed the area. The misses have
three causes:

- At 25 nA the cell drawn for 100 nA does not scale down: the FVF shunts, the cascode MF1C and
  MSH2 sit at or near the least width, so they run denser than drawn, X1 and XO fall and the
  followers (or M2 at ff 85 degC) leave saturation. A cell for low currents needs its own shunt
  bias, not a scaled copy.
- At 25 kHz and 200 nA the capacitor alone, 39 pF in four MIM units, passes the area bound with
  the devices under it.
- At 400 kHz the pole at IIN stays under 15 fc: gm of MIN over M2's well junction and MCI's gate
  gives 2.9 MHz at 100 nA, where 6 MHz is asked. Shorter loop devices help (8.2 fc with single
  1 um devices) but not enough.

## Hand calculation at one point

The sized point, tt 27 degC: M3 is a stack of three 8.5 um / 1 um segments at 100 nA, C1 is
55.615 um square. By a separate Python reading of the committed tables (the interpolations written
again, not the sizer's code; scratch script, not in the repository):

- n UT of M3: tables/sg13_lv_nmos_s3x1_tt_27.csv at M3's VDS from the sizer's nodes
  (Y3 - N5 = 629.2 - 358.8 mV), linear in VDS between 0.2 and 0.3 V, in ln ID/W along the curve,
  the width ratio of tables/widths/sg13_lv_nmos_s3x1_tt_27.csv in ln W between 8 and 12 um and
  linear in VGS (three rounds): VGS 151.39 mV, gm/ID 30.597 /V, plus the ratio's slope
  -0.267 /V: 30.330 /V, n UT = 32.970 mV. The sizer: 32.970 mV.
- C1 = 1.5 fF/um^2 x 55.615^2 um^2 + 0.04 fF/um x 4 x 55.615 um = 4.6484 pF.
- M3's well: the hole read from build/gds/lowpass1.gds with a KLayout query, 5.82 um x 9.28 um,
  A = 54.01 um^2, P = 30.20 um; at VR = 1.2 - 0.3588 V,
  Cj = 0.9672 x 54.01 / (1 + 0.8412/0.7312)^0.3436 + 0.436 x 30.20 / (1 + 0.8412/0.7036)^0.3234
  = 50.36 fF. The sizer: 50.36 fF.
- MSHO (2 um / 10 um at 84.1 nA, MPBO's current in an ngspice operating point of the netlist):
  Cin = 3.3 fF, taken from the admittance run of its twin XMSH1 (section Equations); MCO
  (20 um / 3 um at 100 nA): Cgg = 100.96 fF from the single-device table at VDS = 0.3 V, and
  2 x 0.61 fF/um x 20 um = 24.4 fF of overlap.
- C = 4648.4 + 50.4 + 3.3 + 101.0 + 24.4 fF = 4.8275 pF (the sizer: 4.8276 pF);
  fc = 100 nA / (2 pi x 4.8275 pF x 32.970 mV) = 99.99 kHz (the sizer: 99.99 kHz). a1 = 1 at
  I02 = I01.

tests/sizer.rs holds the sizer's fc, C, n UT and junction at this point to these hand
figures within 1 %.

## Budget of lowpass2

The sizer reports lowpass2 as two of the chosen cells would set it, with the PTAT reference and
the mirror arrays beside them, against lowpass2's rows (the design file's [sizing.budget]):

- Supply at 85 degC with rppd low, where the PTAT current I = n UT ln K / R is highest: each
  section draws XMF3, XMF3D and XMC3 (I02, I02, I01), the followers' bias twice and MSH2's
  current from VDD; mirror outputs feed IIN's bias, IF1 and IF2 of each section; the reference
  has three branches at the unit current (its pair and the branch that turns the pMOS
  reference into the nMOS array's diode). The ratios to the unit current are taken at the
  specification's 85 degC corner (ff). The start-up branch carries no current once started
  and is not counted.
- Area: two sections at the tiler's box (capacitors included), the rppd resistor as straight
  segments (rppd_w_um wide, rppd_segment_um long with the model's head of 0.86 um at each end, at
  rppd_pitch_um), the reference pair (1 + K units at IC <= ic_max, ref_l_um long) and the two
  mirror arrays (pMOS: three outputs per section and the reference's three; nMOS: IF3 of each
  section and one diode), each as the tiler draws its unit, near square with a ring of dummy
  units. The arrays are not drawn yet, so this is the tiler's packing of their units.
- DC gain sigma: the two sections' loops (the sizer's sigma at tt 27 degC, section Mismatch)
  and the gain mirror, one pMOS unit pair, added in power.

### By hand, at lowpass1's point (100 nA)

rppd from the kit (cornerRES.lib: 260 ohm/sq typical, 234 low; model res_rppd: tc1 = 170 ppm/K,
tc2 = 0.4 ppm/K^2). n of the reference device (5 um, the tables' plateau at VDS 0.6 V): 1.2152 at
tt 27 degC; at 85 degC 1.2218 (tt), 1.2195 (ss) and 1.2224 (ff), of which the highest is taken.

    I(85, low) / I(27, typ) = (358.15 / 300.15) x (1.2224 / 1.2152)
                              / (0.9 x (1 + 170e-6 x 58 + 0.4e-6 x 58^2))
                            = 1.19324 x 1.00592 / 0.91009 = 1.3189            (sizer: 1.3189)
    R = n UT ln K / I = 1.2152 x 25.865 mV x ln 8 / 100 nA = 653.6 kohm = 2,514 squares
    rppd: 2,514 x 0.5 um / 20 um = 63 segments; 63 x 0.8 um x (20 + 2 x 0.86) um = 1,095 um^2
    per section at ff 85 degC: 3 + 2 x 84.29 / 100 + 26.81 / 100 = 4.954 units
    supply = 131.89 nA x (2 x 4.954 + 2 x 3 + 3) = 2.494 uA                  (sizer: 2.494 uA)
    sigma = sqrt(2 x 0.578^2 + 0.052^2) = 0.819 dB                            (sizer: 0.819 dB)

tests/sizer_range.rs holds the sizer's figures to these within 1 %. Against the rows:

| row | predicted | limit | margin |
|---|---|---|---|
| supply at 85 degC, rppd low | 2.494 uA | 2.5 uA | 0.006 uA |
| area | 25,563 um^2 | 30,000 um^2 | 4,437 um^2 |
| DC gain sigma | 0.819 dB | 0.5 dB | -0.319 dB |

Two lowpass1 cells take 14,638 um^2 with the floorplan of docs/lowpass1.md (46,568 um^2 in the
two rows before it), the reference pair 5,694 um^2, the arrays 4,135 um^2 and the resistor
1,095 um^2. The loops' sigma alone is 0.82 dB. The supply is met with 0.2 % to spare.

### The window of unit current

The report re-sizes the chosen construction at every unit current of the range and marks where
supply, sigma and the pole rule hold together (design review R13). For lowpass1 the window is
empty: the supply closes it at 100 nA, and sigma (1 / sqrt(I), as every gate area scales with
the current) would need 0.819^2 / 0.5^2 x 100 nA = 268 nA. The pole rule holds everywhere (23
to 31 fc): with the followers bootstrapped, the pole at IIN is set by M2's well junction and
MCI's gate, which scale with the current as gm does. Below about 80 nA the re-sized cell also
misses its own bounds (the report's last column).

With a free unit current the sizer takes the least current in the window that also meets the
cell's bounds. By hand, for lowpass1 with one construction (three 1 um segments, w_sh 2, w_sh2
0.5, w_b2 3 um), sigma at most 0.8 dB and supply at most 3 uA: 100 nA x (0.819 / 0.8)^2 =
104.8 nA, so 105 nA on the 5 nA grid; the sizer chooses 105 nA (sigma 0.799 dB), and the
window runs from 105 to 120 nA. tests/sizer_range.rs holds the choice at 105 nA, and with
lowpass1's own budget (0.5 dB, 2.5 uA) a free unit current fails naming the sigma.

The gm/ID part of the gain error at x2 is held to a second simulation: the deck
tests/cases/sizer/x2_gmid.sp finds the loop device's gm/ID at 50 and 100 nA in ngspice at
ss -40 degC and VDS = 0.366 V (the sizer's VDS of MIN and MOUT there): -0.194 dB, against the
sizer's -0.204 dB. tests/sizer.rs runs it and holds the two within 15 %.

## The wells' junctions in the post-layout figures

Magic's extraction leaves out each isolated well's junction (design review R11).
`ilogsizer wells lowpass1` puts it back: it draws each isolated device with the tiler's
generator, takes the hole of its NWell ring (A, P), and adds to Magic's netlist
(`signoff extract`) one capacitor per well, from the well's net to VDD, of Cj above at
VR = VDD - V(net), V(net) from the sizer's tt 27 degC point. `make` writes
build/extracted/lowpass1_wells.spice; signoff/lowpass1.toml names it as the cell's
`extracted` netlist, so signoff's spec check simulates it at every corner. The stand-in
holds the bias of tt 27 degC at every corner; the junction's change with bias over the
corners is not in it.

The pole with and without the junctions, tt 27 degC, runs of 2026-12-22 on the earlier cell's
sized point (single 8.5 um / 3 um devices; ac bench on the extracted netlist; without: `signoff
sim` on a copy of the configuration without the `extracted` line), against the sizer's 99.99 kHz:

| netlist | fc at tt 27 degC | over the prediction |
|---|---|---|
| Magic's alone | 102.76 kHz | 1.028 |
| Magic's with the wells' junctions | 101.57 kHz | 1.016 |

## Against the AC bench (second simulation)

signoff run of 2026-12-23 on the point of the sizer over its range, with the junctions (the ac
bench's -3 dB points are the ratios times the predictions):

| corner | predicted pole | ac bench, -3 dB | ratio | fc_low predicted | ac bench | ratio |
|---|---|---|---|---|---|---|
| tt 27 degC | 99.99 kHz | 103.64 kHz | 1.036 | 25.73 kHz | 26.20 kHz | 1.018 |
| ss -40 degC | 128.43 kHz | 133.60 kHz | 1.040 | 33.26 kHz | 33.84 kHz | 1.017 |
| ff 85 degC | 83.54 kHz | 86.74 kHz | 1.038 | 21.42 kHz | 22.19 kHz | 1.036 |

The pole itself is predicted closer than this: in a schematic run of the cell with wide XMC2 and
XMC3, the N5-over-G3 response (the pole alone) lay within 1 % of the prediction at tt 27 and
ff 85 degC, and the -3 dB point of IOUT above it because G3 led IIN near fc (docs/lowpass1.md,
attempt 8). The sizer predicts the pole, not the response's shape.

## Width tables

The gm/ID tables are drawn at one width per length (5 um), as the gm/ID issue asked. The
kit's nMOS does not scale with W in weak inversion: at ss -40 degC, L = 3 um, VGS = 0.18 V,
VDS = 0.3 V, ID/W is 0.53, 0.68, 0.93, 1.73, 3.28 and 6.66 nA/um at W = 0.5, 1, 2, 5, 10 and
20 um (one ngspice operating point, scratch run). A 20 um device then needs 33 mV less VGS
than the 5 um one at the same ID/W (172 mV simulated against 205 mV from the 5 um table at
100 nA), and the shifts MSH1 (1 um) and MSH2 (0.5 um) need about 30 mV more. That made the
sizer's headroom at ss -40 degC read 20 mV high (attempts 1 and 2 below).

`ilogsizer gmid` now also writes tables/widths/DEVICE_CORNER_TEMP.csv: at VDS = 0.3 V, per L,
W in {0.4, 1, 2, 5, 8, 12, 20, 50} um and VGS, the ratio of ID/W at W to ID/W at 5 um (8 and
12 um were added for the stacks at 8.5 um, 50 um for the wide cascodes). The sizer
reads a device of width W carrying ID at the 5 um table's density ID/W / ratio(L, W, VGS),
three rounds. On the point before the gain study (w_in 8.5 um, C1 56.28 um, the hand
design's mirrors), node voltages against an ngspice operating point of the netlist
(schematic, IOUT at 0.5 V): T2 1080 mV against 1083 mV at ss -40 degC, 723 mV against 728 mV
at tt 27 degC, 382 mV against 383 mV at ff 85 degC; G1, IIN and G3 within 2 mV at each. The
width factor is taken at VDS = 0.3 V for every drain voltage.

On the stacked cell's sized point, against an ngspice operating point of netlist/lowpass1.spice
(schematic, IOUT at 0.5 V, scratch decks of 2026-12-23 after the followers' VDS and the pins'
upper diodes went into the sizer), every node of the sizer lies within 3.3 mV, the pins IF1 and
IF2 within 2.0 mV:

| node | tt 27 degC | ss -40 degC | ff 85 degC |
|---|---|---|---|
| G1 | 151.2 / 151.3 mV | 257.9 / 257.8 mV | 51.2 / 50.9 mV |
| IIN | 361.9 / 361.5 mV | 546.9 / 546.2 mV | 185.2 / 183.0 mV |
| G3 | 513.4 / 513.1 mV | 804.8 / 804.0 mV | 236.7 / 234.2 mV |
| T2 | 702.8 / 700.9 mV | 1084.2 / 1081.0 mV | 357.6 / 358.1 mV |
| N5 | 362.0 / 361.5 mV | 546.8 / 545.8 mV | 186.4 / 184.6 mV |
| YI | 286.8 / 287.6 mV | 370.1 / 370.9 mV | 171.5 / 169.1 mV |
| Y2 | 627.7 / 627.0 mV | 907.5 / 905.7 mV | 344.0 / 344.1 mV |
| YO | 292.1 / 292.5 mV | 369.0 / 369.8 mV | 219.2 / 216.1 mV |
| G4 | 151.2 / 151.4 mV | 257.9 / 257.4 mV | 52.4 / 52.3 mV |
| Y3 | 632.4 / 630.5 mV | 903.0 / 900.0 mV | 391.2 / 392.1 mV |
| F1E | 102.9 / 100.6 mV | 201.8 / 200.5 mV | 26.9 / 26.3 mV |
| IF1 | 395.3 / 394.4 mV | 568.4 / 567.2 mV | 246.9 / 248.9 mV |
| IF2 | 319.8 / 317.9 mV | 493.7 / 492.3 mV | 173.2 / 171.7 mV |

(sizer / ngspice). The followers' drains in ngspice: X1 at 320.7, 396.7 and 330.1 mV, so XMSH1's
VDS is 169.4, 138.9 and 279.2 mV. Before this change the sizer set IF1 and IF2 to N5 and IIN,
up to 62 mV off; no bound read them.

## Mismatch

The kit's mismatch models (sg13g2_moslv_mismatch.lib, read by the sizer) give each device
sigma(VT) = delvto_mm / sqrt(W L) and sigma(beta)/beta = factuo_mm / sqrt(W L), with
delvto_mm = 3.9 mV um and factuo_mm = 0.005 um for sg13g2_lv_nmos, 2.2 mV um and 0.0033 um
for sg13g2_lv_pmos. A stack's VT error is the mean of its segments', so it takes the whole gate
area W N l (a 200-sample run gave 0.752 mV for the 3 x 1 um stack at 8.5 um against 0.781 mV
for a single 8.5 um / 3 um device, docs/gmid.md). A VT error of any of the six loop devices
(MIN, MSH1, M2, M3, MSHO, MOUT) moves VGS(MOUT) by the same amount, so

    sigma(dG/G)^2 = (gm/ID(MOUT))^2 sum sigma(VT_i)^2 + sum (gm/ID(MOUT) / gm/ID_i)^2 sigma(beta_i)^2
                    + 2 sigma_I(MF1)^2 + 2 sigma_I(MF3)^2,
    sigma_I = sqrt((gm/ID sigma(VT))^2 + sigma(beta)^2)

the last two for the 1:1 pin mirrors that set I01 (nMOS MF1/MF1D) and I02 (pMOS MF3/MF3D);
sigma(gain) = 8.686 dB x sigma(dG/G). The sizer predicts 0.578 dB at tt 27 degC at the sized
point (0.741 dB at ss -40 degC, 0.484 dB at ff 85 degC). The shifts MSH1 and MSHO, 2 um x
10 um, carry the most (0.87 mV each).

Second simulation: `signoff sim signoff/lowpass1.toml ac --corner tt --samples N` on the
extracted netlist with the wells' junctions, runs of 2026-12-23 at the sized point:
sigma(gain_db) = 0.505 dB over 40 fixed-seed samples and 0.555 dB over 200; the sizer's
0.578 dB lies 4 % over the 200-sample figure (which scatters by about 5 %). tests/sizer.rs
holds the prediction within 15 % of 0.555 dB. The earlier cell read 0.595 and 0.641 dB against
a predicted 0.694 dB. lowpass1 has no mismatch row; lowpass2's gain_sigma (0.5 dB) would still
not hold with these shifts.

## Attempts of the search, the gain study, and what the sizer does not model

All runs of 2026-12-22; figures after extraction unless marked.

1. Translinear pair sized too (W from ic_max: M2, M3 8.5 um / 3 um, IC 0.050 at ss -40 degC),
   input group 11.5 um / 4 um, the tables at one width: the sizer predicted 3.2 mV of headroom
   on MF3 at ss -40 degC; the op bench measured VSD - 4 UT = 9.8 mV (-20.2 mV against the
   30 mV bound); fc_track read 1.43 at ff 85 degC. Cause of the headroom error: the tables'
   single width (section Width tables), since mended.
2. l_in from 2, 3, 4, 5 um: the least area was L = 2 um, W = 6 um: gain_iout_span 0.105 dB
   (bound 0.1 dB) and, with the pin mirrors below, vds_margin 25 mV at ff 85 degC. The sizer
   models neither the output's resistance nor that device.
3. Gain study (a schematic-level study in ngspice; its runs are not in the repository, and
   only its proposal was taken): the DC gain errors came from the 1:1 pin mirrors (XMF1 at 540 mV
   against 381 mV on its diode at ss -40 degC: +3.55 %; XMF3 at 120 mV VSD: -2.21 %) and
   from the loop's VDS at ff 85 degC (XMC2's diode at 14 mV). Its change, taken here: the
   pin mirrors' lower devices become copies of MIN/MOUT cascoded by copies of the shifts
   (MF1C/MF1CD, MF2C/MF2CD), the pMOS mirror 6 um / 10 um, MC3 14 um / 3 um, MSH2 wider.
   It proposed M2/M3 at 7.5 um / 3 um; the sizer refused that at IC 0.056 (ss -40 degC), so
   they are 8.5 um / 3 um, the least width under 0.05.
4. With the new mirrors, l_in = 4 um (11.5 um wide, the least area then) put the input
   device's gate at 1.5 mV at ff 85 degC: fc_track 1.84, THD -17 dB. The sizer does not model
   the input follower's loop. The design file now offers l_in = 3 um only, and w_sh2 from
   0.5 to 2.5 um; the sizer chose 2 um (M2's VDS at ff 85 degC against T2's headroom at
   ss -40 degC).

5. The stacked cell (2026-12-23): the sizer now reads stacked devices through their own
   tables, checks IC at every bench setting, and carries the followers' own bias, MB2's current
   at its gate voltage, the width ratio's slope in gm/ID and the followers' bootstrapped Cgs.
   The first sized point put C1 at 55.5 um with wide XMC2 and XMC3 (50 / 3 and 42.5 / 3):
   fc_track 1.106 and fc_track_low 1.147 at ff 85 degC after extraction, the -3 dB point above
   the pole; the study's changes are in docs/lowpass1.md. Before the followers' bias and the
   ratio's slope were in, the sizer's M2 VDS at ff 85 degC read 17 mV low and it offered only
   w_sh2 = 0.5 um; the schematic study had found 0.75 um 0.03 dB better for the gain of two at
   ss -40 degC. With both in, the nodes lie within 4.3 mV; 0.75 um misses M2's VDS bound at
   ff 85 degC by 7.8 mV in the sizer's model, so it takes 0.5 um.

6. The sizer over its range (2026-12-23): with loops 2, 3 and 4 segments of 1 um, w_sh, w_sh2
   and w_b2 as candidates, the sizer chose two 1 um segments, 5.5 um wide (w_sh2 0.75 um;
   22,809 um^2). After extraction every locked row held, but gain_track_x2 read -0.493 dB at
   ss -40 degC, 0.007 dB from its bound (three segments: -0.471 dB), and the sizer predicts only
   the gm/ID part of that error. lowpass1's design file therefore offers three and four segments;
   the sizer takes three (four misses MF2C's VDS and the gate bound at ff 85 degC).

Not built: the input loop's stability (the flipped voltage followers), the response's shape
beyond its pole, the output resistance behind gain_iout_span, the pin mirrors' error (XMF3 at
low VSD), the followers' VDS mismatch at the x2 setting, and the bias dependence of the wells'
junctions over the corners.
