# The equation sizer (first order)

`ilogsizer size lowpass1` turns lowpass1's specification (the [sizing] table of its design
file) into a design point, checks every bound at every corner, and writes
build/lowpass1/sizing.json (the point, read by the netlister and the tiler),
build/lowpass1/predict.csv (the per-corner prediction that the ac bench's post step reads)
and docs/lowpass1-sizing.md (the report; generated). The circuit is the hand design of
docs/lowpass1.md with the pin mirrors of the gain study below. The sizer sets the
input/output group (MIN, MOUT, their cascodes MCI, MCO and the mirrors' lower devices MF1D,
MF1, MF2D, MF2, MB2, which copy them: w_in, l_in), the width of MSH2 (w_sh2) and the state
capacitor C1 (c_side). Every other device keeps the size the design file gives.

The point of the signoff run of 2026-12-22: w_in 8.5 um, l_in 3 um, w_sh2 2 um, C1 56.25 um
square; 21,983 um^2 drawn. After extraction, with the wells' junctions, it holds fc_track,
gain_track and fc_track_low at tt 27, ss -40 and ff 85 degC; gain_track_x2 and the own row
thd_half_bias stay open (signoff/pending).

## Equations

Thesis "Design and Implementation of Current Mode Filters Using Log Domain Techniques",
section 4.3.1, with VT replaced by n UT (architecture, section 1), UT = k T / q:

    w0 = I01 / (C n UT)        a1 = I02 / I01

n UT is that of M3 (the pole device, source on the state node N5) at its operating point:
n UT = ID / gm = 1 / (gm/ID), from the gm/ID table at this corner and temperature, at
ID = I01, M3's W and L, and its predicted VDS. C is the state node's capacitance:

    C = C1 + Cj(M3's well) + Cgg(MSHO) + Cgg(MCO)
    C1 = carea w l + cjsw 2 (w + l)                 (cap_cmim; carea from cornerCAP.lib, cjsw from cmim_core)
    Cj = cj A / (1 + VR/vj)^mj + cjsw P / (1 + VR/php)^mjsw,  VR = VDD - V(N5)   (tables/isolbox.csv)

with A and P the hole of the isolated well as the tiler draws it (the same generator, asked
for its NWell ring). The predictions of the four locked rows are fc = w0 / 2 pi at I01,
fc_low at I01/4 (n UT of M3 at I01/4), 20 log10(I02/I01) = 0 dB and 6.02 dB.

Device limits, at every corner of the specification (tt 27, ss -40, ff 85 degC):

    IC = ID / (Ispec W/L) <= ic_max        for MIN, M2, M3, MOUT  (Ispec per L from the table)
    VDS >= 4 UT + vds_margin               for MIN, M2, M3, MOUT, MC3, MCO, the pin mirrors'
                                           cascodes MF1C, MF2C and the pMOS source MF3

Node voltages, each VGS from the tables at the device's current, width and drain voltage
(five passes: VDS guessed at 0.3 V, then taken from the pass before). A diode-connected
device (MCI, MC2, MF1D, MF2D) sits at VDS = VGS; under 4 UT its weak-inversion current
falls by 1 - exp(-VDS/UT), so its VGS is solved with that factor (damped iteration). MB2,
on MF2D's gate but saturated, sinks i / (1 - exp(-V(F2M)/UT)), and MSH2 carries that:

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
report prints it per corner; it is not a bound.

Parasitic pole at IIN: gm of MIN over M2's well junction and the gates of MSH1 and MCI,
at least pole_ratio_min = 15 times fc (design review R3).

Area: the tiler draws the candidate; its bounding box is the area (no separate guess).

Search: for each L in l_in and each MSH2 width in w_sh2, the least W (rounded up to
w_step) with IC <= ic_max at every corner; C1 the least square whose C puts fc at fc_hz at
the first corner (three rounds, since the node's parasitics follow the sizes); the
candidate is drawn and kept if every bound holds. The least area wins; a specification no
point meets is an error that names the bounds the nearest candidate misses.

## Hand calculation at one point

The sized point, tt 27 degC: M3 is 8.5 um / 3 um at 100 nA, C1 is 56.25 um square.

- n UT of M3: by a separate Python reading of tables/sg13_lv_nmos_tt_27.csv and
  tables/widths/sg13_lv_nmos_tt_27.csv (the same interpolations written again: linear in
  ln L between L = 2 and 5 um, in ln ID/W along the curve, in ln W and VGS in the width
  table; three rounds of the width factor): gm/ID 30.81 /V at VDS = 0.2 V and 30.88 /V at
  0.3 V; at the sizer's VDS for M3 (0.245 V) n UT = 32.43 mV. The sizer: 32.44 mV.
- C1 = 1.5 fF/um^2 x 56.25^2 um^2 + 0.04 fF/um x 4 x 56.25 um = 4.7551 pF.
- M3's well: hole 5.46 um x 9.28 um, A = 50.67 um^2, P = 29.48 um; at VR = 0.831 V,
  Cj = 0.9672 x 50.67 / (1 + 0.831/0.7312)^0.3436 + 0.436 x 29.48 / (1 + 0.831/0.7036)^0.3234
  = 47.7 fF. The sizer: 47.6 fF.
- Cgg of MSHO (1 um / 10 um, 100 nA) 56.6 fF and of MCO (8.5 um / 3 um) 50.0 fF, from the
  tables' cgg at VDS = 0.2 V.
- C = 4.9094 pF (the sizer: 4.9071 pF); fc = 100 nA / (2 pi x 4.9094 pF x 32.43 mV)
  = 99.97 kHz (the sizer: 100.00 kHz). a1 = 1 at I02 = I01.

tests/sizer.rs holds the sizer's fc, C, n UT and junction at this point to these hand
figures within 1 %.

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

The pole with and without the junctions, tt 27 degC, runs of 2026-12-22 on the sized point
(ac bench on the extracted netlist; without: `signoff sim` on a copy of the configuration
without the `extracted` line), against the sizer's 99.99 kHz:

| netlist | fc at tt 27 degC | over the prediction |
|---|---|---|
| Magic's alone | 102.76 kHz | 1.028 |
| Magic's with the wells' junctions | 101.57 kHz | 1.016 |

## Against the AC bench (second simulation)

signoff run of 2026-12-22, with the junctions: the ac bench measures 101.57 kHz at tt 27 degC
against the predicted 99.99 kHz: 1.6 % high, inside the 3 % that the sizer issue asks. At
ss -40 degC 130.04 kHz against 128.67 kHz (+1.1 %), at ff 85 degC 90.96 kHz against
83.29 kHz (+9.2 %). At ff 85 degC the -3 dB frequency lies above the pole: on the hand-sized
drawing a schematic run put the -3 dB point 9 % above gm(M3) / (2 pi C) at ff 85 degC with
no peak in the gain; the prediction holds only the pole. fc_track (0.9 to 1.1) holds at
ff 85 degC with 1.092.

## Width tables

The gm/ID tables are drawn at one width per length (5 um), as the gm/ID issue asked. The
kit's nMOS does not scale with W in weak inversion: at ss -40 degC, L = 3 um, VGS = 0.18 V,
VDS = 0.3 V, ID/W is 0.53, 0.68, 0.93, 1.73, 3.28 and 6.66 nA/um at W = 0.5, 1, 2, 5, 10 and
20 um (one ngspice operating point, scratch run). A 20 um device then needs 33 mV less VGS
than the 5 um one at the same ID/W (172 mV simulated against 205 mV from the 5 um table at
100 nA), and the shifts MSH1 (1 um) and MSH2 (0.5 um) need about 30 mV more. That made the
sizer's headroom at ss -40 degC read 20 mV high (attempts 1 and 2 below).

`ilogsizer gmid` now also writes tables/widths/DEVICE_CORNER_TEMP.csv: at VDS = 0.3 V, per L,
W in {0.4, 1, 2, 5, 10, 20} um and VGS, the ratio of ID/W at W to ID/W at 5 um. The sizer
reads a device of width W carrying ID at the 5 um table's density ID/W / ratio(L, W, VGS),
three rounds. On the point before the gain study (w_in 8.5 um, C1 56.28 um, the hand
design's mirrors), node voltages against an ngspice operating point of the netlist
(schematic, IOUT at 0.5 V): T2 1080 mV against 1083 mV at ss -40 degC, 723 mV against 728 mV
at tt 27 degC, 382 mV against 383 mV at ff 85 degC; G1, IIN and G3 within 2 mV at each. The
width factor is taken at VDS = 0.3 V for every drain voltage.

## Mismatch

The kit's mismatch models (sg13g2_moslv_mismatch.lib, read by the sizer) give each device
sigma(VT) = delvto_mm / sqrt(W L) and sigma(beta)/beta = factuo_mm / sqrt(W L), with
delvto_mm = 3.9 mV um and factuo_mm = 0.005 um for sg13g2_lv_nmos, 2.2 mV um and 0.0033 um
for sg13g2_lv_pmos. A VT error of any of the six loop devices (MIN, MSH1, M2, M3, MSHO, MOUT)
moves VGS(MOUT) by the same amount, so

    sigma(dG/G)^2 = (gm/ID(MOUT))^2 sum sigma(VT_i)^2 + sum (gm/ID(MOUT) / gm/ID_i)^2 sigma(beta_i)^2
                    + 2 sigma_I(MF1)^2 + 2 sigma_I(MF3)^2,
    sigma_I = sqrt((gm/ID sigma(VT))^2 + sigma(beta)^2)

the last two for the 1:1 pin mirrors that set I01 (nMOS MF1/MF1D) and I02 (pMOS MF3/MF3D);
sigma(gain) = 8.686 dB x sigma(dG/G). The sizer predicts 0.694 dB at tt 27 degC at the sized
point (0.893 dB at ss -40 degC, 0.579 dB at ff 85 degC). The shifts MSH1 and MSHO, 1 um x
10 um, carry the most (1.23 mV each).

Second simulation: `signoff sim signoff/lowpass1.toml ac --corner tt --samples N` on the
extracted netlist with the wells' junctions, runs of 2026-12-22 at the sized point:
sigma(gain_db) = 0.595 dB over 40 fixed-seed samples and 0.641 dB over 200; the sizer's
0.694 dB lies 8 % over the 200-sample figure (which scatters by about 5 %). tests/sizer.rs
holds the prediction within 15 % of 0.641 dB. lowpass1 has no mismatch row; lowpass2's
gain_sigma (0.5 dB) would not hold with these shifts.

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

Node voltages of the sized point against an ngspice operating point of its netlist
(schematic, IOUT at 0.5 V), ff 85 degC: G1 23.5 / 23.5 mV, IIN 204.3 / 204.0 mV, G3 228.7 /
227.7 mV, T2 362.4 / 370.3 mV, N5 205.8 / 205.6 mV, F1M 39.3 / 39.8 mV (sizer / ngspice).

Not built: the input loop's stability (the flipped voltage followers), the response's shape
beyond its pole, the output resistance behind gain_iout_span, and the bias dependence of the
wells' junctions over the corners.
