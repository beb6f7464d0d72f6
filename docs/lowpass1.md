# lowpass1: hand sizing

The first-order log-domain lowpass of "Design and Implementation of Current Mode Filters Using Log
Domain Techniques", section 4.3.1 (figure 4.2, equations 4.13 to 4.18), on sg13_lv_nmos in weak
inversion at 1.2 V. This page is the hand calculation that the sizer will replace. All simulated
figures here are schematic level (ngspice 45, kit models, cap_cmim typical), not extracted.

## Circuit

Thesis node 1 is pin IIN, node 3 is G3 (gate of XM2 and XM3), node 5 is N5 (the cap node).

- XMIN (thesis Q1) and XMOUT (Q4) have their sources on VSS (design review R2).
- Their gates are driven through matched level shifts: XMSH1 (IIN to G1) and XMSHO (N5 to G4), each the
  follower of a flipped voltage follower (FVF) with its shunt (XMPD1, XMPDO), its bias from IF3
  (XMPB1, XMPBO) and a 2 um x 2 um pMOS gate capacitor (XMCC1, XMCCO) for stability.
  XMIN is thus a level-shifted diode; IIN and N5 sit one shift above the gates.
- XM2 (Q2) is a level-shifted diode: IF3 (XMF3) feeds T2, XMSH2 drives G3 from T2, XMB2 biases XMSH2.
- XM3 (Q3) has its source on N5. XMF1 sinks I01 from N5; XMF2 sinks I02 from IIN (thesis IF2).
- Drain shifts: XMCI (diode, gate IIN) on XMIN, XMCO (gate N5) on XMOUT, XMC2 (diode, gate T2) on XM2,
  XMC3 (gate T2) on XM3. XMCO is the output cascode.
- Nine isolated p-wells: XMCI, XMSH1, XM2, XMC2, XMSH2, XM3, XMC3, XMSHO, XMCO.

Pins at nominal: IIN takes 100 nA DC into the pin plus the signal. IF1 and IF2 take 100 nA into the pin
(nMOS diodes). IF3 gives 100 nA out of the pin (pMOS diode from VDD). IOUT sinks the output current,
100 nA at nominal; its allowed voltage is 0.5 V to 1.1 V.

## Equations

Weak inversion, saturated, bulk on source: ID = IS (W/L) exp(VGS / (n UT)).

Translinear loop, with the two matched shifts Vsh = VGS(XMSH1) = VGS(XMSHO):

    VGS(XMIN) + Vsh + VGS(XM2) = VGS(XM3) + Vsh + VGS(XMOUT)
    Iout = Iin * I02 / I01 * (A3 A4) / (A1 A2),   A3 = A2 and A4 = A1, so Iout = Iin * I02 / I01

Cap node (thesis equation 4.15): C dV5/dt = I(XM3) - I01. So

    w0 = I01 / (C n UT),   fc = I01 / (2 pi C n UT),   a1 = I02 / I01 (DC gain)

Inversion coefficient: IC = ID / (Ispec W/L), Ispec about 0.9 to 1.2 uA per square.
Check by gm/ID: gm/ID = (gm/ID)plateau * 2 / (1 + sqrt(1 + 4 IC)).

Saturation: VDS >= 4 UT + 30 mV, UT = k T / q:

| corner | UT | 4 UT + 30 mV |
|---|---|---|
| tt 27 C | 25.85 mV | 133.4 mV |
| ss -40 C | 20.09 mV | 110.4 mV |
| ff 85 C | 30.86 mV | 153.4 mV |

Loop VDS. Each loop device sits at its own VGS plus one shift, less its cascode's VGS:

    VDS(XMIN) = VGS(XMIN) + VGS(XMSH1) - VGS(XMCI)
    VDS(XMOUT) = VGS(XMOUT) + VGS(XMSHO) - VGS(XMCO)
    VDS(XM2) = VGS(XM2) + VGS(XMSH2) - VGS(XMC2)
    VDS(XM3) = VGS(XM3) + VGS(XMSH2) - VGS(XMC3)

Each cascode matches its loop device in size and current, so the pairs (XMIN, XMOUT) and (XM2, XM3)
sit at equal VDS at any a1, and each VDS is about one shift.

Headroom. The tallest node is T2:

    V(T2) = VGS(XMIN) + VGS(XMSH1) + VGS(XM2) + VGS(XMSH2) <= VDD - (4 UT + 30 mV) of XMF3

Input clipping (second review, case 1). With the source on VSS, the lowest input current that the
input device can follow is the current at VGS = 0:

    Imin = Iin * exp(-VGS(XMIN) / (n UT))

## Numbers

Unit current I01 = I02 = Iin = 100 nA.

Capacitor. For fc = 100 kHz at tt 27 C with n UT = 31.6 mV (gm/ID of XM3 at its operating point):
C = 100 nA / (2 pi 100 kHz 31.6 mV) = 5.0 pF. Drawn: cap_cmim 60 um x 60 um, 3600 um^2 x 1.5 fF/um^2
plus 240 um x 0.04 fF/um = 5.41 pF. Predicted fc with I01 = 100 nA and n UT from XM3's gm/ID:

| corner | n UT (XM3) | fc predicted |
|---|---|---|
| tt 27 C | 31.64 mV | 93.0 kHz |
| ss -40 C | 24.63 mV | 119.4 kHz |
| ff 85 C | 37.92 mV | 77.6 kHz |

fc moves with n UT because the pin currents are fixed; the PTAT bias of lowpass2 removes that.

Inversion. XMIN and XMOUT: W/L = 9/3 = 3, IC = 100 nA / (0.9 to 1.2 uA x 3) = 0.028 to 0.037.
XMOUT carries 109.3 nA at ff 85 C: IC = 0.030 to 0.040. XM2 and XM3: W/L = 20/3, IC = 0.013 to 0.017.
gm/ID check on XMOUT (run opfinal): 30.78 /V at tt 27 C, 39.58 /V at ss -40 C, 25.62 /V at ff 85 C,
against plateaus (1 nA, same L) of 31.66, 40.87 and 26.19 /V: IC = 0.029, 0.034 and 0.023.
L = 3 um keeps VGS(XMIN) at 100 nA at +20 mV at ff 85 C; at L = 5 um it is -9 mV at W/L = 3, below VSS.

Shifts. XMSH1 and XMSHO (1 um / 10 um, 100 nA) give Vsh = 178 mV at ff 85 C, 256 mV at tt 27 C,
330 mV at ss -40 C. At ff 85 C: VDS(XMIN) = 20 + 178 - 38 = 161 mV, above 153.4 mV.

Headroom at ss -40 C (run opfinal): V(T2) = 211 + 330 + 171 + 367 = 1079 mV, XMF3 keeps VSD = 121 mV
against 110.4 mV. This sets the design: the shifts are CTAT, so the ff 85 C floor on each shift
returns as the ss -40 C ceiling on T2.

Input clipping at ff 85 C: VGS(XMIN) = 20 mV, n UT = 37.9 mV, so Imin = 100 nA x exp(-20/37.9) = 59 nA.
A sine of IB/2 goes down to 50 nA: the input device clips at ff 85 C.

No width or bias mends this while the source is on VSS. With I0 the current per square at
VGS = 0, Imin = I0 W/L, and IC = IB / (Ispec W/L) at the DC input bias IB, so

    Imin / IB = I0 / (Ispec IC)

which the process fixes at a corner, whatever W/L and IB are. At ff 85 C, I0 is about 20 nA
per square (59 nA over W/L = 3 here; 24 nA in the architecture's probe, section 1) and Ispec
is 0.9 to 1.2 uA per square, so I0 / Ispec = 0.017 to 0.027. At the IC limit of 0.05,
Imin / IB = 0.33 to 0.54: a sine of IB/2 needs 0.5, so even a device at the limit clips at
the weak end of Ispec, and this design (IC 0.03) clips at any. The gate must go below the
source: the input and output sources must sit on their own held nodes above VSS (the second
review's fix), and the ss -40 C headroom above (T2 at 1079 mV) has no room for that lift in
this topology.

Output range. XMCO needs IOUT >= V(YO) + 4 UT + 30 mV: 185 + 153 = 338 mV at ff 85 C,
258 + 133 = 391 mV at tt 27 C, 328 + 110 = 439 mV at ss -40 C. Stated range: 0.5 V to 1.1 V.

## Simulated figures (schematic level)

Benches: benches/lowpass1/ac.sp, op.sp, tran.sp, run in wrapper decks with the kit's models and the
reference subcircuit, runs ac_tt, ac_ss, ac_ff, op_tt, op_ss, op_ff, tran_tt, tran_ss, tran_ff (ngspice 45,
one thread, cap_typ). The same three decks were also run through `signoff sim ... --schematic` on a scratch
copy of the project with the reference as schematic; every figure agreed with the wrapper runs.

Settings of the ac bench: nominal I01 = I02 = 100 nA; fc_low: I01 = 25 nA, I02 = 100 nA; x2: I01 = 50 nA,
I02 = 100 nA. Iin = 100 nA DC, IOUT at 0.6 V unless stated.

| figure | tt 27 C | ss -40 C | ff 85 C | run |
|---|---|---|---|---|
| fc_khz | 94.83 | 123.59 | 83.91 | ac_* |
| fc measured / predicted | 1.020 | 1.035 | 1.082 | ac_*, opfinal |
| gain_db (expected 0) | -0.07 | -0.57 | +0.38 | ac_* |
| fc_low_khz | 24.28 | 31.75 | 20.27 | ac_* |
| gain_low_db (expected 12.04) | 9.82 | 9.37 | 11.07 | ac_* |
| fc_x2_khz | 47.80 | 62.43 | 40.93 | ac_* |
| gain_x2_db (expected 6.02) | 5.11 | 4.62 | 6.25 | ac_* |
| gain_iout_lo_db (IOUT 0.5 V) | -0.086 | -0.588 | +0.361 | ac_* |
| gain_iout_hi_db (IOUT 1.1 V) | -0.006 | -0.510 | +0.438 | ac_* |
| gain_iout_span_db | 0.080 | 0.078 | 0.077 | ac_* |
| attenuation at 1 MHz | 20.3 dB | 18.2 dB | 25.8 dB | ac_* (extra measure) |
| vds_margin_mv | 87.7 | 40.2 | 37.4 | op_* |
| loop_dvds_mv | 40.8 | 38.9 | 57.6 | op_* |
| VDS XMIN / XM2 / XM3 / XMOUT (mV) | 252 / 281 / 293 / 258 | 327 / 363 / 366 / 328 | 161 / 163 / 218 / 185 | op_* |
| Iout DC (nA) | 100.0 | 91.4 | 109.3 | op_* |
| thd_db (10 kHz, IB/2) | -64.5 | -54.8 | -24.9 | tran_* |
| lowest V(G1) (mV) | 90.6 | 193.0 | 3.7 | tran_* |

The gain has no peak above its DC value from 100 Hz to 100 MHz at the three corners (ac_*, extra measure).
The worst VDS margin is XMIN at ff 85 C and XMF3 at ss -40 C.

Where the gain errors come from (run opfinal, device currents):
- ss -40 C, -0.57 dB: XMF1 and XMF2 sit at VDS 540 mV against 402 mV on their diodes and carry 2.5 % more;
  XMF3 sits at VSD 121 mV against 468 mV and carries 2.2 % less. XMF2 minus XMF3 is an input offset.
- ff 85 C, +0.38 dB: XMC2 is a diode at 14 mV, so XM2 sits at 163 mV against 218 mV on XM3.
- fc_low and x2: XMOUT carries 312 to 340 nA (fc_low) and 172 to 190 nA (x2) at the three corners
  (runs opfinal_low, opfinal_x2), IC 0.06 to 0.13 with Ispec 0.9 uA; the small-signal gain reads low by
  the factor 1/(1 + q) of the architecture's section 1, and the DC mirror errors above add to it.

Stability. Without XMCC1 and XMCCO the input loop (IIN, G1, XMIN, XMCI) oscillated near 360 kHz at tt 27 C
(thd_db -17.6). A 1 um x 1 um gate capacitor still oscillated at ss -40 C (thd_db -8.5); 4 um x 4 um
slowed the FVFs at ff 85 C enough to move fc_x2 to 52.7 kHz. 2 um x 2 um is the middle. A 10 % input
step (run step) settles cleanly at tt 27 C and ss -40 C; at ff 85 C G1 overshoots by about 23 % of its step.

## Misses and what was not run

- Input clipping at ff 85 C: thd_db = -24.9 dB, G1 falls to 3.7 mV. The second review's case 1 holds
  for this design; it stays open.
- x2 with I02 doubled (I01 = 100 nA, I02 = 200 nA) fails at ss -40 C: T2 rises and XMF3 falls to VSD 53 mV,
  gain -4.0 dB (run opfinal_i02x2; tt +5.15 dB, ff +7.01 dB). The ac bench halves I01 instead.
- Nominal DC gain is -0.57 dB at ss -40 C (mirror VDS, above).
- Loop VDS spread is 57.6 mV at ff 85 C (XMC2 diode).
- IOUT's IC exceeds 0.05 at the fc_low and x2 settings.
- Not run: Monte Carlo, RC corners (cap_typ only), extraction, the isolated wells' junction capacitance
  (design review R11; XM3's well sits on N5, XM2's on IIN), a loop-gain (stb) analysis, supply sweeps,
  noise, PSRR, temperatures other than the corner's own. The four locked ratio rows need the sizer's
  prediction and were not computed.

## Changes since this hand design

- The pin mirrors (gain study, docs/sizer.md): each 1:1 nMOS mirror is now a copy of the
  input or output side, cascoded by a copy of its shift, so the mirror's lower device sits
  at its diode's VDS at every corner: MF1D and MF1 copy MOUT, MF1CD and MF1C (1 um / 10 um,
  isolated wells) copy MSHO, and V(IF1) copies V(N5); MF2D, MF2, MF2CD, MF2C do the same
  for IIN; MB2 hangs on MF2D's gate. The pMOS mirror is 6 um / 10 um, MC3 14 um / 3 um.
- M2 and M3 are 8.5 um / 3 um, the least width that keeps IC <= 0.05 at ss -40 degC.
- `ilogsizer size lowpass1` sets the input/output group and its copies (8.5 um / 3 um),
  MSH2's width (2 um) and C1 (56.25 um square); report: docs/lowpass1-sizing.md.

The sized block after extraction, with the wells' junctions (signoff run of 2026-12-22):
fc_track 1.016 / 1.011 / 1.092, gain_track -0.02 / -0.30 / +0.25 dB, fc_track_low
1.006 / 0.998 / 1.085 at tt 27, ss -40 and ff 85 degC: held. gain_track_x2 -0.69 / -0.94 /
-0.10 dB and thd_half_bias -56.0 / -57.6 / -31.8 dB stay open (signoff/pending).
vds_margin 67.8 / 56.7 / 40.5 mV, gain_iout_span 0.081 / 0.079 / 0.077 dB.

## The drawn block

This section and the next two describe the hand-sized drawing (9 um / 3 um, C1 60 um, the
plain pin mirrors), from the signoff run before the sizer.

designs/lowpass1.toml holds the circuit above with one change: the seven 0.3 um wide devices
are drawn 0.4 um wide, the least width of the tool's nMOS generator (one source/drain contact
clear of the gate pad). They are XMPD1 and XMPDO (0.4/6), and XMB2, XMF1, XMF1D, XMF2, XMF2D
(0.4/10). The pin mirrors stay 1:1. The schematic-level table above was run at 0.3 um; the
table below is the drawn block.

`make` draws it: 24 MOSFETs and one cap_cmim. `ilogsizer layout lowpass1` prints its
bounding box, 181.020 um x 105.170 um = 19,037.9 um^2; signoff's lvs figure
lowpass1.area_um2 reads 19,038 um^2 from the GDS (one point, two counts, equal to rounding). signoff run signoff/lowpass1.toml of 2026-12-22 (signoff 1.6c):
drc, lvs, pex, lef, lock and rebuilt pass; spec is OPEN on the rows of signoff/pending.

## Figures after extraction

Same benches, on Magic's extracted netlist (capacitance only, cap_cmim typical), from that
signoff run (build/signoff/lowpass1/spec/*/CORNER/run.log):

| figure | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| fc_khz | 95.14 | 124.46 | 87.92 |
| gain_db (expected 0) | -0.135 | -0.674 | +0.385 |
| fc_low_khz | 24.47 | 32.14 | 20.56 |
| gain_low_db (expected 12.04) | 9.58 | 9.22 | 10.78 |
| fc_x2_khz | 48.03 | 63.00 | 42.03 |
| gain_x2_db (expected 6.02) | 5.00 | 4.49 | 6.13 |
| gain_iout_span_db | 0.080 | 0.078 | 0.077 |
| vds_margin_mv | 72.0 | 39.2 | 38.6 |
| loop_dvds_mv | 41.0 | 39.4 | 57.1 |
| thd_db (10 kHz, IB/2) | -60.7 | -54.3 | -26.2 |
| lowest V(G1) (mV) | 90.3 | 192.4 | 2.7 |

## Isolated wells and what the extraction leaves out

Magic extracts each nMOS in an isolated p-well with its bulk on its source net, as drawn, but
gives the p-well's junction to the NWell ring and the nBuLay no capacitance (design review
R11). The kit's isolbox model (its junction part dincaparea: cj = 0.967 fF/um^2,
cjsw = 0.436 fF/um) gives at zero bias

    Cj = cj * A + cjsw * P

with A and P the p-well's area and perimeter, the hole of the NWell ring. Hole sizes were read
from build/gds/lowpass1.gds with a one-off KLayout query (not kept in the project); C to VDD is
the sum of the extracted netlist's capacitors between the well's net and VDD, all of it wiring.

| well of | net | A (um^2) | P (um) | Cj, isolbox, 0 V (fF) | extracted C to VDD (fF) |
|---|---|---|---|---|---|
| XMSH2 | G3 | 19.7 | 28.1 | 31.3 | 1.74 |
| XMSH1 | G1 | 22.2 | 28.5 | 33.9 | 1.01 |
| XMSHO | G4 | 22.2 | 28.5 | 33.9 | 1.49 |
| XMCI | YI | 53.4 | 30.5 | 64.9 | 1.30 |
| XMCO | YO | 53.4 | 30.5 | 64.9 | 2.09 |
| XM2 | IIN | 113.5 | 52.5 | 132.7 | 11.73 |
| XM3 | N5 | 113.5 | 52.5 | 132.7 | 3.25 |
| XMC2 | Y2 | 113.5 | 52.5 | 132.7 | 2.70 |
| XMC3 | Y3 | 113.5 | 52.5 | 132.7 | 3.24 |

At the 1 V or so of reverse bias that the wells see, the junction falls to about three
quarters of its zero-bias value (grading coefficients 0.34 and 0.32, built-in 0.73 V and
0.70 V). On the cap node N5 the 133 fF at 0 V is 2.5 % of C1's 5.41 pF: fc reads about
2 % high without it. The stand-in that puts the junction back into the post-layout figures
comes with the sizer; until then the pending row lowpass1:pex:well_junction stands.

## Held sources: a study, not taken

The two open rows, thd_half_bias at ff 85 C and gain_track_x2 at tt and ss -40 C, both come
from the input and output devices' sources on VSS (section Numbers). A schematic-level study
of 2026-12-22 (ngspice 45, kit models, cap_typ; its runs are not in the repository) held
each source on its own node above VSS:

    SI = VGS(MRD) - VGS(MFS)       (a long diode against a short follower: the lift follows the process)

each node held by its own flipped-voltage-follower regulator (800 nA, 0.6 pF compensation),
both regulators' gates on one reference, MIN and MOUT widened to 25.5 um / 3 um with their
bulks on VSS, the shifts narrowed to 0.7 um / 10 um, the pMOS mirror 24 um / 10 um. Lift:
51.0 mV at tt 27 C, 12.9 mV at ss -40 C, 76.2 mV at ff 85 C.

| figure (schematic) | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| thd_db, today / held | -66.1 / -60.6 | -65.1 / -64.3 | -31.9 / -46.6 |
| gain at I02 = 2 I01 minus 6.02 dB, today / held | -0.69 / -0.36 | -0.94 / -0.48 | -0.09 / -0.38 |
| supply current, today / held | 0.94 to 0.96 uA / 2.75 to 2.84 uA | | |

Every other row held in the study. It is not taken here, for these reasons:
- The supply current triples, and the area grows by about 6,300 um^2 (estimated, not drawn).
- The reference node is shared by the two regulators; it carries 82 to 243 uV of signal
  through the followers' gates, against design review R2's rule (one reference per side is
  five more devices; not run).
- The input loop's step overshoot at G1 grows three to four times (35 to 50 %).
- With MIN's and MOUT's bulks on VSS and their sources lifted, the gm/ID tables (bulk on
  source) no longer describe them, so the sizer could not check their limits.
- gain_track_x2 at ss -40 C reads -0.48 dB, 0.02 dB inside the row at schematic level:
  the regulators' output impedance (about 1.5 kohm needed) limits it.

The next step for both rows is a held source that the sizer can model: the devices in their
own wells (bulk on the held node) and a lift that is small at ss -40 C.
