# lowpass1

lowpass1 is the first-order log-domain lowpass of "Design and Implementation of Current Mode
Filters Using Log Domain Techniques", section 4.3.1 (figure 4.2, equations 4.13 to 4.18), on
sg13_lv_nmos in weak inversion at 1.2 V. Its translinear loop devices are stacks of three 1 um
segments, so that the input device can follow a sine of half its bias at ff 85 degC. The block
draws 0.78 to 0.79 uA from VDD, the bench's pin currents included, and its area is 23,296 um^2.

## Circuit

Thesis node 1 is pin IIN, node 3 is G3 (the gate of XM2 and XM3), and node 5 is N5 (the cap node).
The translinear loop is

    VGS(XMIN) + VGS(XMSH1) + VGS(XM2) = VGS(XM3) + VGS(XMSHO) + VGS(XMOUT)

so IOUT = IIN I02 / I01, w0 = I01 / (C n UT) and the DC gain is I02 / I01.

| device | size (um) | role |
|---|---|---|
| XMIN, XMOUT | 3 x (8.5 / 1) | input and output devices (thesis Q1, Q4), sources on VSS |
| XM2, XM3 | 3 x (8.5 / 1), isolated wells | Q2 (level-shifted diode, source on IIN) and Q3 (pole device, source on N5) |
| XMSH1, XMSHO | 2 / 10, isolated wells | matched level shifts, followers of flipped voltage followers (FVF) |
| XMPD1, XMPDO | 2 x (0.4 / 6) | FVF shunts holding G1 and G4 |
| XMPB1, XMPBO | pMOS 2 x (10 / 9) | FVF bias, 84 nA from the IF3 mirror |
| XMCC1, XMCCO | pMOS 1.5 / 2 | FVF compensation, gate capacitors on X1 and XO |
| XMCI, XMCO | 20 / 3, isolated wells | drain shifts of XMIN (diode) and XMOUT (output cascode, gate on N5) |
| XMC2, XMC3 | 20 / 3 and 17 / 3, isolated wells | drain shifts of XM2 (diode) and XM3 (gate on T2) |
| XMSH2, XMB2 | 0.5 / 10 (isolated well) and 3 / 3 | level shift of XM2's diode (T2 to G3) and its bias, 12 to 26 nA |
| XMF1, XMF1D; XMF1C, XMF1CD | 12 / 3; 0.5 / 10 | I01 sink from N5 and the IF1 pin diode, cascoded at the diode's VDS |
| XMF2, XMF2D; XMF2C, XMF2CD | 12 / 3; 2 / 10 | I02 sink from IIN and the IF2 pin diode, cascoded likewise |
| XMF3, XMF3D | pMOS 2 x (12 / 9) | I02 source into T2 and the IF3 pin diode |
| XC1 | cap_cmim 55.615 um square, 4.65 pF | the state capacitor |

The sizer sets XMIN, XMOUT, XM2 and XM3 (w_in, l_in and the segment count n_in), XMSH1 and XMSHO
(w_sh), XMSH2 and XMB2 (w_sh2, w_b2) and XC1 (c_side and its unit count n_c), see docs/sizer.md and
the report docs/lowpass1-sizing.md. The other sizes come from the schematic study below; the
design file gives them at 100 nA as "W*k_i", so they scale with the unit current. From the loop
constructions it is offered (three and four 1 um segments) the sizer takes three; two segments
were sized and signed off too, with gain_track_x2 at -0.493 dB at ss -40 degC, and are no longer
offered (docs/sizer.md, attempt 6). No device is longer than 10 um: the models' range (architecture, section 1) is met by stacking
segments, and the pMOS stacks stop at 2 x 9 um so that the strip ends within 20 um of its tap (LU.a).

Pins at the nominal setting: IIN takes 100 nA DC into the pin plus the signal; IF1 and IF2 take 100 nA
into the pin; IF3 gives 100 nA out of the pin; IOUT sinks the output current at 0.5 V to 1.1 V.

## Why the loop devices are stacks

With its source on VSS, the input device carries I0 W/L at VGS = 0, and the least input current it can
follow is Imin = I0 / (Ispec IC) of its bias, which the process fixes at a corner. The single 8.5 um /
3 um device of the earlier cell sat at 23 mV at 100 nA at ff 85 degC and clipped on a sine of half the
bias (THD -31.8 dB). A short channel has a higher threshold (reverse short-channel effect of the halo
implants), so a stack of short segments raises VGS at every corner without raising IC. Probe of
2026-12-23 (ngspice 45, W = 9 um, VDS = 0.6 V, bulk on source; VGS at 100 nA / at 50 nA, and ID at
VGS = 0):

| construction | tt 27 degC | ss -40 degC | ff 85 degC | ID at VGS = 0, ff 85 degC |
|---|---|---|---|---|
| 1 x 3 um | 105.5 / 83.3 mV | 207.5 / 190.2 mV | 8.8 / -17.7 mV | 79.5 nA |
| 2 x 1.5 um | 129.7 / 107.3 mV | 235.5 / 218.1 mV | 29.3 / 2.6 mV | 46.7 nA |
| 3 x 1 um | 145.6 / 123.1 mV | 253.8 / 236.4 mV | 43.0 / 16.1 mV | 32.9 nA |
| 4 x 0.75 um | 158.8 / 136.2 mV | 268.7 / 251.2 mV | 54.5 / 27.4 mV | 24.6 nA |
| 6 x 0.5 um | 181.9 / 159.0 mV | 294.2 / 276.5 mV | 75.1 / 47.7 mV | 14.7 nA |

Every extra mV at ss -40 degC is paid twice in the tallest node, T2 = VGS(XMIN) + VGS(XMSH1) + VGS(XM2)
+ VGS(XMSH2), under which the pMOS source XMF3 needs 4 UT + 30 mV. Three 1 um segments are the
fewest of those tried in the circuit that follow the sine (THD -47.9 dB at ff 85 degC after
extraction); two 1.5 um segments, not tried in the circuit, sit at 2.6 mV at half the bias at
ff 85 degC in the probe above. With four or six segments
T2 reached 1.165 V and 1.185 V at ss -40 degC in the schematic study and the gain fell by 8.6 dB and
20 dB there. Every device of the loop has the same construction (design review R15), and the sizer
refuses a loop that mixes stacks and single devices.

The level shifts are CTAT (a shift sized for 4 UT + 30 mV at ff 85 degC is about 150 mV larger at
ss -40 degC), so their margins at ff 85 degC were cut to about 35 mV to give the stacks their headroom:
XMSH1 and XMSHO went from 1 / 10 to 2 / 10, and XMSH2 runs at 12 to 26 nA.

## Bias settings of the benches

| setting | IIN | I01 | I02 | IOUT | why |
|---|---|---|---|---|---|
| nominal | 100 nA | 100 nA | 100 nA | 100 nA | |
| fc_low | 100 nA | 25 nA | 25 nA | 100 nA | the pole bias at a quarter; I02 follows so that IOUT stays at the input bias |
| x2 | 50 nA | 50 nA | 100 nA | 100 nA | I02 = 2 I01; IOUT = 200 nA would put XMOUT at IC 0.1, and I02 = 200 nA lifts T2 past XMF3's headroom at ss -40 degC |

A user sets them so that every translinear device keeps IC <= 0.05 (design review R16). The sizer
checks IC of XMIN, XM2, XM3 and XMOUT at each setting and corner, and a test holds the ac bench's
alterparam lines to the design file's settings. The earlier cell ran fc_low at IOUT = 400 nA and x2 at
IOUT = 200 nA, IC about 0.2 and 0.1.

## Results after extraction

signoff run signoff/lowpass1.toml of 2026-12-23, on the point of the sizer over its range (C1
55.615 um) drawn with the floorplan below (Magic's netlist with the wells' junctions, cap_cmim
typical): SIGNOFF OPEN, the two own rows at the ac bench's other settings open and on
signoff/pending (section Review of the stacked cell), every other row met. The same point in the
two rows before the floorplan read fc_track 1.036 / 1.040 / 1.038 and THD -53.4 / -52.4 / -47.9 dB,
and every other row within 0.002 of the table.

| row | limit | tt 27 degC | ss -40 degC | ff 85 degC |
|---|---|---|---|---|
| fc_track | 0.9 to 1.1 | 1.039 | 1.044 | 1.051 |
| gain_track | +-0.5 dB | +0.006 | -0.207 | +0.066 |
| fc_track_low | 0.9 to 1.1 | 1.017 | 1.017 | 1.036 |
| gain_track_x2 | +-0.5 dB | -0.315 | -0.471 | -0.091 |
| vds_margin | >= 30 mV | 65.9 | 38.6 | 32.3 |
| vds_margin_ff_cold (ff -40 degC) | >= 30 mV | | | 44.4 |
| vds_margin_fc_low | >= 30 mV | -17.9 | -10.0 | -33.2 |
| vds_margin_x2 | >= 30 mV | 66.5 | 57.2 | 3.4 |
| idd_total | <= 0.96 uA | 0.783 | 0.779 | 0.793 |
| gain_iout_span | +-0.1 dB | 0.031 | 0.027 | 0.034 |
| thd_half_bias | <= -40 dB | -52.9 | -52.2 | -47.9 |

The earlier cell (single 8.5 um / 3 um devices, signoff run of 2026-12-22) read THD -31.8 dB at
ff 85 degC and a gain of two -0.69 / -0.94 dB at tt / ss -40 degC, with 0.935 / 0.963 uA at tt / ff.

The supply current fell by 150 to 170 nA: the followers' bias is 84 nA (10 : 12 of the IF3 mirror), and XMB2 is
a quarter of its diode's width, so XMSH2 runs at 12 to 26 nA instead of 136 to 163 nA.

## The gain of two

gain_track_x2 has the least margin, 0.029 dB at ss -40 degC. Its parts, from schematic runs of the same
netlist (ngspice 45, 2026-12-23) with one element at a time made ideal:

| netlist | tt 27 degC | ss -40 degC | ff 85 degC |
|---|---|---|---|
| as drawn | -0.31 | -0.47 | -0.09 |
| XMF3 an ideal 100 nA source | -0.31 | -0.34 | -0.09 |
| followers ideal (voltage sources, 250 mV) | -0.20 | -0.30 | -0.37 |
| both | -0.19 | -0.21 | -0.35 |
| the sizer's gm/ID part, 20 log(gm/ID of XMOUT at 100 nA over XMIN at 50 nA) | -0.17 | -0.20 | -0.14 |

- gm/ID: at the x2 setting XMOUT runs at twice XMIN's density, and the small-signal gain falls by the
  ratio of their gm/ID. At IC 0.048 (ss -40 degC) that is -0.20 dB, the floor that the IC limit leaves.
- XMF3 at ss -40 degC: T2 sits 120 mV under VDD, and the pMOS source gives 1 % less than its diode at
  450 mV. XMIN's and XMOUT's operating currents move together, so only the ratio I(XM2) / I(XM3) counts.
  A 20 um pMOS (drawn as 2 x 9 um) halves the error of a 10 um one (-0.54 dB at ss with 6 / 10).
- Followers: at x2, G4 sits n UT ln 2 above G1, so XMSHO has 17 mV less VDS than XMSH1 and, through
  drain-induced barrier lowering (about 18 mV/V at 2 / 10), 0.3 mV more VGS: 1.2 % less IOUT.
- At ff 85 degC the followers' small-signal gains differ in the other direction (their shunts are
  deep in triode), which is why the drawn cell reads -0.09 dB there.

## Crossings

Each bench ran once outside CI on the extracted netlist at the crossings that the specification's
ranges allow (`signoff sim` with the corners added in a scratch copy of signoff/lowpass1.toml, the ac
bench without its post step; 2026-12-23, commit 6f8b8d8). fc ratios are over the sizer's prediction at
the same process and temperature (ss 85 degC and ff -40 degC from the tables; for sf and fs the
prediction of the nMOS's own process, ss or ff, because the pole is set by XM3 and C1 alone).

| corner | fc_track | gain_track (dB) | fc_track_low | gain_track_x2 (dB) | vds_margin (mV) | idd_total (uA) | gain_iout_span (dB) | thd_half_bias (dB) | lowest V(G1) (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 | 1.035 | +0.006 | 1.016 | -0.314 | 65.9 | 0.783 | 0.031 | -53.4 | 128.8 |
| ss -40 | 1.038 | -0.207 | 1.015 | -0.471 | 38.6 | 0.779 | 0.027 | -52.4 | 240.1 |
| ff 85 | 1.037 | +0.066 | 1.034 | -0.091 | 32.3 | 0.793 | 0.034 | -47.9 | 25.2 |
| ss 85 | 1.031 | +0.024 | 1.019 | -0.354 | 91.1 | 0.784 | 0.036 | -50.9 | 109.9 |
| ff -40 | 1.039 | -0.008 | 1.014 | -0.314 | 44.4 | 0.782 | 0.026 | -56.1 | 154.9 |
| sf -40 | 1.034 | -0.074 | 1.008 | -0.388 | 55.5 | 0.780 | 0.027 | -56.2 | 218.1 |
| sf 27 | 1.030 | -0.010 | 1.009 | -0.325 | 68.3 | 0.783 | 0.032 | -53.6 | 151.0 |
| sf 85 | 1.025 | +0.039 | 1.015 | -0.355 | 94.5 | 0.786 | 0.035 | -50.4 | 87.5 |
| fs -40 | 1.041 | -0.024 | 1.016 | -0.332 | 48.2 | 0.781 | 0.026 | -56.1 | 175.5 |
| fs 27 | 1.035 | +0.018 | 1.020 | -0.314 | 63.2 | 0.783 | 0.031 | -53.0 | 108.2 |
| fs 85 | 1.030 | +0.091 | 1.023 | -0.275 | 59.7 | 0.789 | 0.034 | -49.9 | 45.0 |

Every row holds. The first pass (commit 6c6e826, shunts XMPD1 and XMPDO single 0.4 / 10) missed
vds_margin at ff -40 degC (26.8 mV) and fs -40 degC (29.1 mV): XMSH1's VDS, X1 - G1, is least where
the nMOS is fast and cold. The shunts became two 6 um segments, which raise X1, and the own row
vds_margin_ff_cold now holds that case in CI (44.4 mV). fs -40 degC cannot be a row of its own: a corner
added to the configuration runs every row there, and the ac bench's tracking step needs the sizer's
prediction, which has no tables at fs.

## Monte Carlo

`signoff sim signoff/lowpass1.toml ac --corner tt --samples N` on the extracted netlist, 2026-12-23:
sigma of gain_db 0.505 dB over 40 samples and 0.555 dB over 200, against the sizer's 0.578 dB
(docs/sizer.md, section Mismatch). sigma of gain_x2_db 0.503 and 0.557 dB.

## The schematic study and its attempts

The sizes above came from a schematic study in ngspice (runs of 2026-12-23 in a scratch folder, not in
the repository): a netlist generator with every size as a parameter, the three benches at the three
corners, and a random and coordinate search scored on every row with margin. What did not work, in
the order tried:

1. The stacks in the earlier cell with its sizes: ss -40 degC loses its headroom (gain -4.0 dB with
   3 x 1 um, -8.6 dB with 4 x 0.75 um, -20 dB with 6 x 0.5 um; XMF3's margin -26 to -65 mV).
2. Wider shifts and cascodes to give the headroom back: T2 at 1.05 to 1.08 V, every VDS margin above
   30 mV, but the gain of two at ss -40 degC stayed at -0.45 to -0.50 dB.
3. A replica of the T2 column to set XMF2's current from XMF3's (the offset at IIN gone): the AC gain
   did not move, because XMIN's and XMOUT's currents shift together and their gm ratio is unchanged.
4. XMOUT and XM2 of twice XMIN's area (the loop's area ratio kept at 1), so that the x2 setting runs
   both at one density: x2 0.00 / -0.15 / -0.04 dB, but at the nominal setting XMOUT runs at half
   density, and on the sine of half the bias THD fell to -25 dB at ff 85 degC, the output device now
   as short of VGS as the earlier input device.
5. Cascoded followers (a cascode with its gate on IIN holds XMSH1's VDS): XMPD1 cannot hold X1 high
   enough at ss -40 degC (it needs 470 mV) and low enough at ff 85 degC (under 1.05 V) at once.
6. A level shift in the IF3 diode's drain (an nMOS diode) to bring its VSD towards XMF3's: x2 -0.21 /
   -0.37 / +0.05 dB at the three corners, but the nominal gain reached +0.91 dB at sf 85 degC, where
   the pMOS is fast and the nMOS slow.
7. Shifts of 40 um length, whose threshold moves less over the corners (117 to 132 mV from ss -40 degC to
   ff 85 degC against 159 to 170 mV at 10 um): their gate capacitance on IIN made the input loop ring
   (THD -17 to -30 dB at tt and ss), and the models stop at 10 um.
8. Wide XMC2 and XMC3 (50 / 3 and 42.5 / 3): the T2 node's capacitance made G3 lead IIN near fc,
   fc_track read 1.106 and fc_track_low 1.147 at ff 85 degC after extraction; 20 / 3 and 17 / 3 put
   them at 1.037 and 1.034.
9. fc_track_low at ff 85 degC also needed XMF1C and XMF1CD narrow (0.5 / 10): at 25 nA the IF1 mirror
   runs with 8 mV on its diode, and the 0.6 mV that the cascodes' VGS differed by gave I01 6 % too much.

## Review of the stacked cell

A reviewer who had no part in the change read the plan, the specification and the cell, and ran
its own ngspice sweeps on the extracted netlist at 15 corners (tt, ss, ff, sf, fs at -40, 27 and
85 degC). Its findings are S1 to S6 of the review table (docs/review.md). Two of them are
rules of the plan that no row had covered, and the op bench now prints the margin at the ac bench's
other settings, with a row for each (on signoff/pending):

| setting | tt 27 degC | ss -40 degC | ff 85 degC | least device |
|---|---|---|---|---|
| fc_low (100, 25, 25 nA) | -17.9 mV | -10.0 mV | -33.2 mV | XMSH1 (tt, ss), XM2 (ff) |
| x2 (50, 50, 100 nA) | 66.5 mV | 57.2 mV | 3.4 mV | XMF2C (ff) |

(`signoff sim signoff/lowpass1.toml op`, extracted, 2026-12-23; VDS - 4 UT, bound 30 mV.)

At fc_low the followers' bias, a mirror of IF3, falls with I02 to 21 nA, and at a quarter of the
bias XM2's VGS at ff 85 degC is near 0. A schematic study gave the followers and XMSH2 a bias pin of
their own (a pMOS diode fed by the bench, 100 nA more from VDD): XMSH1's margin at tt 27 degC went to
+66 mV, but XM2 stayed at -24 mV at ff 85 degC, and XMSH2's current is hard to set there (at its bias
diode's full current T2 reached 1.12 V at ss -40 degC and the gain -1.45 dB). Running fc_low at
(50, 25, 50 nA) instead mends tt and ss but not ff 85 degC (XMIN -6.8, XMF2C -14.8 mV). The shifts
are CTAT: margins at a quarter of the bias at ff 85 degC cost the headroom at ss -40 degC that the
stacks took. The sizer over its whole input range checks IC at fc_low but holds VDS only at the
nominal setting, so it does not mend this; lowpass2's codes (design review R8) are where it is
taken up.

## Floorplan

The block is drawn in 7,319 um^2 (98.10 um x 74.61 um), against 23,284 um^2 in the two device rows
with the capacitor beside them that came before it (21,983 um^2 for the first cell). Of the
7,319 um^2, 3,093 um^2 is MIM, lying over the devices.

![floorplan](lowpass1/floorplan.png)

docs/lowpass1/floorplan.png is generated from build/gds/lowpass1.gds by docs/floorplan_plot.py
(KLayout's Python module): nBuLay, NWell, Activ, GatPoly, the Metal3 tracks, the Metal4 lines and
the MIM's outline.

The devices stand in four rows around one routing channel of Metal3 tracks, one per net. The two
rows beside the channel reach it by Metal2 columns, as before. The two outer rows reach it by Metal4
lines: each terminal is lifted from its Via1 landing to Metal4 by a via stack (its Metal2 and Metal3
pads 0.5 um long for Mn.d), and the line runs over the inner row, which holds no Metal4, to a Via3 on
its track. Lines from below and from above that stand closer than the column pitch order their
tracks as the columns do. The capacitor lies over the devices and the channel: no rule of the kit's
deck keeps MIM off Activ or the lower metals, and its terminal stacks stop at Metal4, whose lines reach
the N5 and VSS tracks like any other. Isolated wells side by side share one NWell ring wall: the
second cell starts ISO_WALL_OVERLAP (3 um) inside the first, the walls coincide and the two nBuLays
meet in the wall's middle. Every ring is on VDD, so the rules between wells on different nets do not
apply.

The rows keep the design's order within runs of matched devices (a run is never cut), the runs
sorted tallest first, and the cuts between rows are those of the least box: the widest row times
the rows' heights and the channel. The sizer draws every candidate with the same tiler, so its area
is the drawn box (7,319 um^2 for lowpass1, 0 % apart), and lowpass2's budget takes its two sections
from it (docs/sizer.md).

| attempt | what changed | drawn box |
|---|---|---|
| before | two rows around the channel, the capacitor in the upper row | 23,284 um^2 (223.9 x 104.0 um) |
| 1 | four rows in the design's order, each a quarter of the width; capacitor over the devices | 10,346 um^2 |
| 2 | the cuts of the least box, matched runs kept whole | 10,253 um^2 |
| 3 | runs sorted tallest first, so that the four 25.8 um cells share a row | 8,349 um^2 |
| 4 | isolated wells share their ring walls | 7,319 um^2 |

Attempt 1 first failed drc on Mn.d: the stacks' Metal2 and Metal3 pads were 0.29 um squares
(0.084 um^2). With the pads mended, attempts 1, 3 and 4 passed signoff's drc and lvs; attempt 2 was
drawn and measured only. The rows of the table above are those of attempt 4.

What the floorplan changes on the nets, from Magic's netlist (wiring capacitance, every coupling
of the net summed): N5 107 fF (110 fF before), IIN 84 fF (77), G1 64 fF (54), G3 59 fF (47), VSS
257 fF (171). The MIM's bottom plate is VSS, so the devices and tracks under it couple to VSS, and
Magic's netlist holds that coupling. The -3 dB point rose by 1.3 % at ff 85 degC against the
prediction (fc_track 1.051); the sizer counts no wiring.

## Isolated wells and what the extraction leaves out

Magic extracts each nMOS in an isolated p-well with its bulk on its source net, as drawn, but gives
the p-well's junction to the NWell ring and the nBuLay no capacitance (design review R11). The kit's
isolbox model (dincaparea: cj = 0.967 fF/um^2, cjsw = 0.436 fF/um) gives Cj = cj A + cjsw P at zero
bias, with A and P the hole of the NWell ring. `ilogsizer wells` puts each junction back into Magic's
netlist at the sizer's tt 27 degC bias (docs/sizer.md); the 13 wells of the stacked cell, read from
build/gds/lowpass1.gds with a KLayout query (not kept in the project):

| well of | net | hole (um) | A (um^2) | P (um) | Cj at 0 V (fF) |
|---|---|---|---|---|---|
| XM2, XM3 | IIN, N5 | 5.82 x 9.28 | 54.01 | 30.20 | 65.4 |
| XMCI, XMCO, XMC2 | YI, YO, Y2 | 5.46 x 20.78 | 113.46 | 52.48 | 132.6 |
| XMC3 | Y3 | 5.46 x 17.78 | 97.08 | 46.48 | 114.2 |
| XMSH1, XMSHO, XMF2C, XMF2CD | G1, G4, F2E, IF2 | 12.46 x 2.78 | 34.64 | 30.48 | 46.8 |
| XMSH2, XMF1C, XMF1CD | G3, F1E, IF1 | 12.46 x 1.58 | 19.69 | 28.08 | 31.3 |

At the 0.8 V or so of reverse bias that the wells see, the junction falls to about three quarters of
its zero-bias value. The stand-in holds the tt 27 degC bias at every corner; its change with bias over
the corners is not modelled (pending row lowpass1:pex:well_junction).

## Held sources: a study, not taken

Before the stacks, a schematic study of 2026-12-22 held each of the input and output devices' sources
on its own node above VSS, each node held by a flipped-voltage-follower regulator of 800 nA. It reached
THD -46.6 dB at ff 85 degC and a gain of two of -0.36 / -0.48 / -0.38 dB, but tripled the supply
current (2.75 to 2.84 uA), shared one reference between the two sides (against design review R2), and
put the devices' bulks on VSS, which the gm/ID tables (bulk on source) do not describe. It was not taken.

## Not run

- RC corners (cap_cmim typical in every run), supply sweeps, noise and PSRR.
- The crossings on the sizer's side: the sizer checks its bounds at tt 27, ss -40 and ff 85 degC (and,
  in the scratch run above, at ss 85, ff -40, tt -40, tt 85, ss 27 and ff 27 degC, where every bound
  held at the same point); it has no tables at sf or fs.
- The bias dependence of the wells' junctions over the corners.
