# The equation sizer (first order)

`ilogsizer size lowpass1` turns lowpass1's specification (the [sizing] table of its design
file) into a design point, checks every bound at every corner, and writes
build/lowpass1/sizing.json (the point, read by the netlister and the tiler),
build/lowpass1/predict.csv (the per-corner prediction that the ac bench's post step reads)
and docs/lowpass1-sizing.md (the report; generated). The circuit is the stacked cell of
docs/lowpass1.md. The sizer sets the translinear loop's four devices (MIN, MOUT, M2, M3: stacks
of three segments of l_in, w_in wide), the width of MSH2 (w_sh2) and the state capacitor C1
(c_side). Every other device keeps the size the design file gives.

The point of the signoff run of 2026-12-23 (commit 6f8b8d8): w_in 8.5 um, l_in 1 um (three
segments), w_sh2 0.5 um, C1 55.665 um square; 23,296 um^2 drawn. After extraction, with the wells'
junctions, every row of lowpass1 holds at tt 27, ss -40 and ff 85 degC (docs/lowpass1.md).

## Equations

Thesis "Design and Implementation of Current Mode Filters Using Log Domain Techniques",
section 4.3.1, with VT replaced by n UT (architecture, section 1), UT = k T / q:

    w0 = I01 / (C n UT)        a1 = I02 / I01

n UT is that of M3 (the pole device, source on the state node N5) at its operating point:
n UT = ID / gm = 1 / (gm/ID), from the gm/ID table at this corner and temperature, at
ID = I01, M3's W and construction, and its predicted VDS. A stacked device reads its own table
(docs/gmid.md, section Stacks), a single device the table of its length. C is the state node's
capacitance:

    C = C1 + Cj(M3's well) + (Cgg - Cgs)(MSHO) + Cgg(MCO)
    C1 = carea w l + cjsw 2 (w + l)                 (cap_cmim; carea from cornerCAP.lib, cjsw from cmim_core)
    Cj = cj A / (1 + VR/vj)^mj + cjsw P / (1 + VR/php)^mjsw,  VR = VDD - V(N5)   (tables/isolbox.csv)

with A and P the hole of the isolated well as the tiler draws it (the same generator, asked
for its NWell ring). MSHO is a follower: its source G4 follows its gate N5, so its gate-source
capacitance carries no current and only Cgg - Cgs loads N5 (design review R13). MCO's source does
not follow N5 (its VGS moves with IOUT), so all of its Cgg counts. The predictions of the four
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
                                           cascodes MF1C, MF2C and the pMOS source MF3

The bias settings are the design file's [[sizing.setting]] entries besides the nominal one
(IIN = I01 = I02 = i_unit): fc_low (100, 25, 25 nA) and x2 (50, 50, 100 nA) for (IIN, I01, I02).
At each, MIN carries IIN, M2 I02, M3 I01 and MOUT IIN I02 / I01. The width w_in is the least, in
steps of w_step, that keeps IC <= ic_max for the largest of these currents at every corner. A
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

Parasitic pole at IIN: gm of MIN over M2's well junction, MSH1's Cgg - Cgs (a follower, as MSHO)
and MCI's Cgg, at least pole_ratio_min = 15 times fc (design review R3). At the sized point it is
28 times fc at tt 27 degC. The bootstrapped Cgs has not been checked against an AC
input-admittance run, which design review R13 asks for; that check is open.

Area: the tiler draws the candidate; its bounding box is the area (no separate guess).

Search: for each segment length in l_in and each MSH2 width in w_sh2, the least W (rounded up to
w_step) with IC <= ic_max at every corner and setting; C1 the least square whose C puts fc at fc_hz at
the first corner (three rounds, since the node's parasitics follow the sizes); the
candidate is drawn and kept if every bound holds. The least area wins; a specification no
point meets is an error that names the bounds the nearest candidate misses.

## Hand calculation at one point

The sized point, tt 27 degC: M3 is a stack of three 8.5 um / 1 um segments at 100 nA, C1 is
55.665 um square. By a separate Python reading of the committed tables (the interpolations written
again, not the sizer's code; scratch script, not in the repository):

- n UT of M3: tables/sg13_lv_nmos_s3x1_tt_27.csv at M3's VDS from the sizer's nodes
  (Y3 - N5 = 629.2 - 358.8 mV), linear in VDS between 0.2 and 0.3 V, in ln ID/W along the curve,
  the width ratio of tables/widths/sg13_lv_nmos_s3x1_tt_27.csv in ln W between 8 and 12 um and
  linear in VGS (three rounds): VGS 151.39 mV, gm/ID 30.597 /V, plus the ratio's slope
  -0.267 /V: 30.330 /V, n UT = 32.970 mV. The sizer: 32.970 mV.
- C1 = 1.5 fF/um^2 x 55.665^2 um^2 + 0.04 fF/um x 4 x 55.665 um = 4.6568 pF.
- M3's well: the hole read from build/gds/lowpass1.gds with a KLayout query, 5.82 um x 9.28 um,
  A = 54.01 um^2, P = 30.20 um; at VR = 1.2 - 0.3588 V,
  Cj = 0.9672 x 54.01 / (1 + 0.8412/0.7312)^0.3436 + 0.436 x 30.20 / (1 + 0.8412/0.7036)^0.3234
  = 50.36 fF. The sizer: 50.36 fF.
- MSHO (2 um / 10 um at 84.1 nA, MPBO's current in an ngspice operating point of the netlist):
  Cgg - Cgs = 19.40 fF; MCO (20 um / 3 um at 100 nA): Cgg = 100.96 fF; from the single-device
  tables at VDS = 0.3 V.
- C = 4.8275 pF (the sizer: 4.8278 pF); fc = 100 nA / (2 pi x 4.8275 pF x 32.970 mV)
  = 99.99 kHz (the sizer: 99.99 kHz). a1 = 1 at I02 = I01.

tests/sizer.rs holds the sizer's fc, C, n UT and junction at this point to these hand
figures within 1 %.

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

signoff run of 2026-12-23 (commit 6f8b8d8), with the junctions:

| corner | predicted pole | ac bench, -3 dB | ratio | fc_low predicted | ac bench | ratio |
|---|---|---|---|---|---|---|
| tt 27 degC | 99.99 kHz | 103.45 kHz | 1.035 | 25.73 kHz | 26.15 kHz | 1.016 |
| ss -40 degC | 128.47 kHz | 133.35 kHz | 1.038 | 33.27 kHz | 33.78 kHz | 1.015 |
| ff 85 degC | 83.51 kHz | 86.58 kHz | 1.037 | 21.41 kHz | 22.15 kHz | 1.034 |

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
(schematic, IOUT at 0.5 V, 2026-12-23), every node of the sizer lies within 4.3 mV:

| node | tt 27 degC | ss -40 degC | ff 85 degC |
|---|---|---|---|
| G1 | 151.2 / 151.3 mV | 257.9 / 257.8 mV | 51.2 / 50.9 mV |
| IIN | 358.7 / 361.5 mV | 543.4 / 546.2 mV | 183.1 / 183.0 mV |
| G3 | 510.2 / 513.1 mV | 801.3 / 804.0 mV | 234.7 / 234.2 mV |
| T2 | 699.5 / 700.9 mV | 1080.6 / 1081.0 mV | 355.5 / 358.1 mV |
| N5 | 358.8 / 361.5 mV | 543.3 / 545.8 mV | 184.4 / 184.6 mV |
| YI | 283.7 / 287.6 mV | 366.6 / 370.9 mV | 169.5 / 169.1 mV |
| Y2 | 624.4 / 627.0 mV | 903.9 / 905.7 mV | 341.9 / 344.1 mV |
| YO | 289.0 / 292.5 mV | 365.6 / 369.8 mV | 217.2 / 216.1 mV |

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

Not built: the input loop's stability (the flipped voltage followers), the response's shape
beyond its pole, the output resistance behind gain_iout_span, the pin mirrors' error (XMF3 at
low VSD), the followers' VDS mismatch at the x2 setting, and the bias dependence of the wells'
junctions over the corners.
