# The equation sizer (first order)

`ilogsizer size lowpass1` turns lowpass1's specification (the [sizing] table of its design
file) into a design point, checks every bound at every corner, and writes
build/lowpass1/sizing.json (the point, read by the netlister and the tiler),
build/lowpass1/predict.csv (the per-corner prediction that the ac bench's post step reads)
and docs/lowpass1-sizing.md (the report; generated). The circuit is the hand design of
docs/lowpass1.md; the sizer sets the input/output group (MIN, MOUT and their cascodes MCI,
MCO: w_in, l_in) and the state capacitor C1 (c_side). Every other device keeps the size
the design file gives.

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
    VDS >= 4 UT + vds_margin               for MIN, M2, M3, MOUT, MC3, MCO and the pMOS source MF3

Node voltages, each VGS from the table at the device's current and drain voltage (two
passes: VDS guessed at 0.3 V, then taken from the first pass):

    G1 = VGS(MIN)              IIN = G1 + VGS(MSH1)      YI = IIN - VGS(MCI)
    G3 = IIN + VGS(M2)         T2 = G3 + VGS(MSH2)       Y2 = T2 - VGS(MC2)
    N5 = G3 - VGS(M3)          Y3 = T2 - VGS(MC3)        YO = N5 - VGS(MCO)
    VDS(MIN) = YI, VDS(M2) = Y2 - IIN, VDS(M3) = Y3 - N5, VDS(MOUT) = YO,
    VDS(MC3) = VDD - Y3, VDS(MCO) = IOUT_min - YO, VSD(MF3) = VDD - T2

Gain error from the loop's drain voltages (design review R12): with ID = Is exp(VGS/(n UT))
f(VDS), the loop gives IOUT = IIN I02/I01 f(M3) f(MOUT) / (f(MIN) f(M2)); each f is read from
the table as exp(gm/ID (VGS at 0.3 V - VGS at the device's VDS)) at the same current. The
report prints it per corner; it is not a bound.

Parasitic pole at IIN: gm of MIN over M2's well junction and the gates of MSH1 and MCI,
at least pole_ratio_min = 15 times fc (design review R3).

Area: the tiler draws the candidate; its bounding box is the area (no separate guess).

Search: for each L in l_in, the least W (rounded up to w_step) with IC <= ic_max at every
corner; C1 the least square whose C puts fc at fc_hz at the first corner (three rounds,
since the node's parasitics follow the sizes); the candidate is drawn and kept if every
bound holds. The least area wins; a specification no point meets is an error that names
the bounds the nearest candidate misses.

## Hand calculation at one point

The sized point, tt 27 degC: M3 is 20 um / 3 um at 100 nA, C1 is 56.61 um square.

- n UT of M3: by a separate Python reading of tables/sg13_lv_nmos_tt_27.csv and
  tables/widths/sg13_lv_nmos_tt_27.csv (the same interpolations written again: linear in
  ln L between L = 2 and 5 um, in ln ID/W along the curve, in ln W and VGS in the width
  table; three rounds of the width factor, which is 2.9 at 20 um): gm/ID 31.52 /V at
  VDS = 0.2 V and 31.57 /V at 0.3 V, n UT = 31.72 to 31.68 mV. The sizer: 31.68 mV.
- C1 = 1.5 fF/um^2 x 56.61^2 um^2 + 0.04 fF/um x 4 x 56.61 um = 4.8161 pF.
- M3's well: hole 5.46 um x 20.78 um, A = 113.5 um^2, P = 52.5 um; at VR = 0.831 V,
  Cj = 0.9672 x 113.5 / (1 + 0.831/0.7312)^0.3436 + 0.436 x 52.5 / (1 + 0.831/0.7036)^0.3234
  = 102.3 fF. The sizer: 102.3 fF.
- Cgg of MSHO (1 um / 10 um, 100 nA) 56.6 fF and of MCO (8.5 um / 3 um) 50.0 fF, from the
  tables' cgg at VDS = 0.2 V.
- C = 5.0250 pF (the sizer: 5.0241 pF); fc = 100 nA / (2 pi x 5.0250 pF x 31.68 mV)
  = 99.99 kHz (the sizer: 100.00 kHz). a1 = 1 at I02 = I01.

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
corners is not in it. M3's well on N5: 102.3 fF.

The pole with and without the junctions, tt 27 degC, runs of 2026-12-22 on the sized point
(ac bench on the extracted netlist; without: `signoff sim` on a copy of the configuration
without the `extracted` line), against the sizer's 100.00 kHz:

| netlist | fc at tt 27 degC | over the prediction |
|---|---|---|
| Magic's alone | 107.26 kHz | 1.073 |
| Magic's with the wells' junctions | 104.97 kHz | 1.050 |

## Against the AC bench (second simulation)

signoff run of 2026-12-22 with the junctions: the ac bench measures 104.97 kHz at tt 27 degC
against the predicted 100.00 kHz: 5.0 % high, outside the 3 % that the sizer issue asks. At
ss -40 degC 137.14 kHz against 128.81 kHz (+6.5 %), at ff 85 degC 98.70 kHz against
83.23 kHz (+18.6 %). fc_track (0.9 to 1.1) holds at tt and ss -40 degC and misses at
ff 85 degC (pending). A schematic run at tt 27 degC (ngspice, the netlist with the kit's
models, no extraction, C1 56.28 um) splits the tt error: M3 carries 101.5 nA, not 100 nA
(+1.5 %: the 1:1 pin mirror XMF1 sits at another VDS than its diode); and the -3 dB frequency
lies 4 % above gm(M3) / (2 pi C) (108.8 kHz against 104.8 kHz): the response is not a single
pole, and the prediction holds only the pole. At ff 85 degC the response rises further
above the pole; not analysed.

## Width tables

The gm/ID tables are drawn at one width per length (5 um), as the gm/ID issue asked. The
kit's nMOS does not scale with W in weak inversion: at ss -40 degC, L = 3 um, VGS = 0.18 V,
VDS = 0.3 V, ID/W is 0.53, 0.68, 0.93, 1.73, 3.28 and 6.66 nA/um at W = 0.5, 1, 2, 5, 10 and
20 um (one ngspice operating point, scratch run). A 20 um device then needs 33 mV less VGS
than the 5 um one at the same ID/W (172 mV simulated against 205 mV from the 5 um table at
100 nA), and the shifts MSH1 (1 um) and MSH2 (0.5 um) need about 30 mV more. That made the
sizer's headroom at ss -40 degC read 20 mV high (first two attempts below).

`ilogsizer gmid` now also writes tables/widths/DEVICE_CORNER_TEMP.csv: at VDS = 0.3 V, per L,
W in {0.4, 1, 2, 5, 10, 20} um and VGS, the ratio of ID/W at W to ID/W at 5 um. The sizer
reads a device of width W carrying ID at the 5 um table's density ID/W / ratio(L, W, VGS),
three rounds. Node voltages of the sized point against an ngspice operating point of the
netlist (schematic, IOUT at 0.5 V): T2 1080 mV against 1083 mV at ss -40 degC, 723 mV against
728 mV at tt 27 degC, 382 mV against 383 mV at ff 85 degC; G1, IIN and G3 within 2 mV at
each. The width factor is taken at VDS = 0.3 V for every drain voltage.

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
sigma(gain) = 8.686 dB x sigma(dG/G). The sizer predicts 0.666 dB at tt 27 degC (0.829 dB at
ss -40 degC, 0.569 dB at ff 85 degC). The shifts MSH1 and MSHO, 1 um x 10 um, carry the most
(1.23 mV each).

Second simulation: `signoff sim signoff/lowpass1.toml ac --corner tt --samples 40` on the
extracted netlist with the wells' junctions, run of 2026-12-22: sigma(gain_db) = 0.719 dB over
40 fixed-seed samples, the sizer's 0.666 dB 7 % under it; a 40-sample sigma scatters by
about 11 % (architecture, section 2). lowpass1 has no mismatch row; lowpass2's gain_sigma
(0.5 dB) would not hold with these shifts.

## Attempts of the search, and what it does not model

- Run of 2026-12-22, translinear pair sized too (W from ic_max: M2 and M3 8.5 um / 3 um,
  IC 0.050 at ss -40 degC), input group 11.5 um / 4 um: the sizer predicted 3.2 mV of headroom
  on MF3 at ss -40 degC, signoff's op bench measured VSD - 4 UT = 9.8 mV (-20.2 mV against
  the 30 mV bound); fc_track read 1.43 at ff 85 degC. The translinear pair went back to the
  hand design's 20 um / 3 um.
- Same day, l_in from 2, 3, 4, 5 um: the least area was L = 2 um, W = 6 um. The op bench
  read 17.7 mV at ss -40 degC (bound 30 mV; the sizer had predicted +6.9 mV of margin), and
  gain_iout_span 0.105 dB (bound 0.1 dB). The design file now offers l_in = 3 um only.
- The sizer's headroom at ss -40 degC read about 20 mV high against ngspice in both runs:
  the tables' single width (section Width tables). With the width tables, the search over
  l_in = 2, 3, 4, 5 um rejects L = 2 um on MF3's headroom (predicted 9.5 mV at L = 3 um,
  measured 6.3 mV) and picks L = 3 um, W = 8.5 um; the design file offers all four lengths
  again. The translinear pair stays at the hand design's 20 um / 3 um: its 8.5 um attempt
  also read fc_track 1.43 at ff 85 degC, which the sizer, holding only the pole, cannot see.
- Not built: the mismatch prediction (sigma of the DC gain from the kit's mismatch files),
  the input loop's stability (the flipped voltage followers), the pin mirrors' VDS error,
  and the output resistance behind gain_iout_span.
