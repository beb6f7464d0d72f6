# ptat

ptat is lowpass2's current reference. A pair of weak-inversion nMOS stacks, one unit and K = 8
units, shares its gate, and the K device has a resistor R in its source. A pMOS mirror forces
equal currents into both, so the difference of their VGS falls across R:

    I R = n UT ln K

Its output IREF sinks the unit current, 100 nA at tt 27 degC, from the pMOS array's input PIN
(mirrors, the table of ports). Every filter current is a ratio m of it, so the pole comes out as
m ln K / (2 pi R C) with n and UT gone, and fc follows only R and C.

The cell is drawn from designs/ptat.toml by `ilogsizer netlist ptat` and `ilogsizer layout
ptat`, and `signoff run signoff/ptat.toml` signs it off after extraction (section Layout). The
resistor is drawn as straight rppd segments (the rppd document).

## Circuit

| port | direction | what |
|---|---|---|
| VDD, VSS | | supply (1.2 V) and ground |
| IREF | into the pin | the unit current, sunk by an nMOS output; the pin's voltage must leave XMCO 4 UT + 30 mV |
| RB | | the resistor's lower end, tied to VSS by the level above; a bench reads the current in R there |

| device | size (um) | role |
|---|---|---|
| XM1 | 3 x (10 / 1), nmos | unit device of the pair, source on VSS |
| XM2A to XM2H | 8 x 3 x (10 / 1), nmos_iso | the K = 8 units, one isolated well, sources on RTOP |
| XR1 | 65 x rppd 0.5 / 20 | R, straight segments from RTOP to RB |
| XMC1 | 10 / 3, nmos_iso | diode cascode on XM1 (gate and drain on N1) |
| XMC2A to XMC2H | 8 x 10 / 3, nmos_iso | cascodes of the K units, gates on N1 |
| XMS | 12 x (0.4 / 0.13), nmos_iso | follower from N1 to G: the level shift of XM1's diode |
| XMB | 3 x (0.4 / 1), nmos | XMS's sink, a diode at G |
| XMP1, XMP2 | 2 x (8 / 9) each, pmos | mirror; XMP2 is the diode on P, XMP1 feeds N1 |
| XMO, XMCO | as XM1 and XMC1 | output branch into IREF |
| XMSU | 16 x (0.4 / 0.3), nmos | start-up from P to G, gate on X |
| XMSD | 3 x (1.25 / 1), nmos | discharges X once G rises |
| XCSU | cap_cmim 10 x 10, 150 fF | couples X to VDD |

The pair is made of the same stacks as lowpass1's loop devices and its pole device XM3 (three
1 um segments). The 3 x 1 um stack's n is 1.6 % above that of a single 5 um device (gm/ID
tables), so a pair of 5 um devices, as the sizer's budget of lowpass2 assumed (The equation sizer, section Budget of lowpass2), would put 1.6 %
into fc. With the same construction n cancels between the reference and the pole.

### The level-shifted diode

At ff 85 degC the unit device carries 130 nA at VGS = 48 mV, about 1.5 UT, so a plain diode
would leave it out of saturation. XM1's gate is driven from the top of its cascode instead:
XMC1 is a diode from N1 down to D1, and the follower XMS copies N1 one VGS lower onto G. XM1
then sits at

    VDS(XM1) = G + VGS(XMS) - VGS(XMC1)

XMS is a stack of twelve 0.13 um segments, whose short-channel threshold gives 4 UT + 30 mV at
ff 85 degC. Its shift is CTAT, so the drain of XM2 rises at ss -40 degC, where XMC2's drain (P,
one pMOS VSG under VDD) bounds it. Twelve segments share out what is left between the two
corners (section Results). XMB, a diode at G, biases XMS with 1.5 to 3 nA.

### Matched VDS

XMC2A to XMC2H are K copies of XMC1 with the same gate and the same current, so

    D2 - D1 = VGS(XMC1) - VGS(XMC2) = n UT ln K (weak inversion)

which is the drop I R that lifts XM2's source. The pair then sees the same VDS. What is left
comes from XMC1 itself: as a diode it runs at VDS = VGS, 38 mV at ff 85 degC, where
1 - exp(-VDS/UT) cuts its current, while XMC2 sits at 0.55 V. The K devices' VDS is up to
27.3 mV higher than the unit's (ff 85 degC), 0.1 mV at ss -40 degC. Against an ideal cascode
that holds D2 at D1 + V(RTOP) (scratch run below) this raises I R by at most 0.44 %.

### The output

XMO and XMCO copy XM1 and XMC1, and IREF is XM1's current. Two errors are left, both measured
(scratch run below, tt/ss/ff with R and C typical): XMP1 sits at a higher VSD than its diode and
gives 0.08 to 0.46 % more than XMP2, and XMCO's drain sits higher than XMC1's, which lifts
XMO's drain by up to 30 mV and its current by up to 1.0 % (ff 85 degC). IREF is 0.10 to 1.47 %
above the current in R.

## The current

Each device of the pair has its bulk on its source. In the EKV form a saturated device has
VGS = VT0 + n UT (2q + ln q) with IC = q^2 + q, so the loop gives

    I R = n UT (ln K + delta),    delta = 2 (q1 - q2) - ln((1 + q1) / (1 + q2))

with IC1 = I / (Ispec W/L) for XM1 and IC2 = IC1 / K. In deep weak inversion delta vanishes.
R is the kit's formula per segment (model res_rppd and subckt rppd):

    R = 65 [rsh l / weff (1 + tc1 dT + tc2 dT^2) + 2 rzspec / w (1 + tc1rc dT)]

with weff = w + 0.012 um, tc1 = 170 ppm/K, tc2 = 0.4 ppm/K^2, the heads' 140 ohm at
tc1rc = -950 ppm/K, and rsh = 260, 234 and 286 ohm/sq at res_typ, res_bcs and res_wcs.

At tt 27 degC: n = 1.2349 and Ispec = 0.892 uA per square (3 x 1 um stack table), UT = 25.865 mV,
R = 65 x 10,296 ohm = 669.26 kohm. n UT ln K = 66.42 mV gives 99.2 nA in deep weak inversion.
At that current IC1 = 0.034, q1 = 0.0328, q2 = 0.0042 and delta = 0.029, so I R is 1.40 % higher
and I = 100.6 nA. The ngspice run reads 99.9 nA in R and 100.4 nA at IREF.

docs/ptat/predict.py repeats this at every corner from the committed tables and the kit's model
files. The hand figure reads Ispec at the tables' 5 um, where the 10 um device carries more
current per width; the gm/ID of XM1 in ngspice puts it at IC 0.027 at tt 27 degC against the
hand 0.034, so the hand delta is 0.3 % high. IC stays under 0.05 on both counts at 85 degC with
rppd low: 0.0415 to 0.0451 by hand, 0.0335 to 0.0354 from gm/ID.

## The filter's pole

In lowpass1 the pole is w0 = gm3 / C, with gm3 of the pole device XM3 at the current m I:

    gm3 = m I / (n UT (1 + q3))

so

    fc = m ln K / (2 pi R C) x (1 + delta / ln K) / (1 + q3)

The second factor is what gmr.sp measures as gm R / ln K. XM3 (8.5 um) runs at a slightly higher
IC than XM1 (10 um), and the two q terms nearly cancel: 0.9765 by hand at tt 27 degC, 0.9818 in
ngspice, mostly because IREF is 0.5 % above the current in R. It stays between 0.9748 and
0.9966 at every corner and temperature.

## What is left of fc's drift

From -40 to 85 degC, at one MOS and RC corner, fc moves by R, C and the factor above. At tt with
R and C typical:

| part | -40 degC | 85 degC | source |
|---|---|---|---|
| R: rppd's tc1, tc2 and the heads' tc1rc | +0.87 % | -1.02 % | kit formula; R read in ngspice agrees to 5 digits |
| C: cap_cmim's TC1 = 3.6 ppm/K, TC2 = 0.002 ppm/K^2 | +0.02 % | -0.02 % | model cmim_core |
| IC: (1 + delta / ln K) / (1 + q3) | +0.24 % | -0.32 % | hand, tables |
| pair VDS residual | -0.05 % | +0.13 % | ideal cascode run (at -40 degC with R low: the run with R typical did not converge) |
| pMOS mirror and output copy | -0.19 % | +0.38 % | dissection run |
| start-up leakage (ff 85 degC, 30 pA) | | +0.05 % | run without XMSU |
| by hand (first three rows) | +1.13 % | -1.36 % | predict.py |
| ngspice, gmr bench | +0.84 % | -0.82 % | signoff sim |

The mirror and copy errors and the VDS residual grow with temperature and offset part of R's
coefficient, so ngspice reads less drift than the hand figure. The largest drift of the
reference with its pole device is 1.07 % (ss, R and C low, 85 degC), against lowpass2's 5 %.

## Start-up

At power-up X rides up with VDD through XCSU. XMSU, from P to G, then pulls the pMOS gate down
and the pair's gate up, so both halves of the loop conduct at once. As soon as G rises, XMSD (a
copy of the unit device, an eighth as wide) discharges X and XMSU turns off. Once started
nothing pulls X up: XMSD holds it at VSS with no current, and XMSU's gate sits 43 to 245 mV
below its source on G. Its sixteen short segments keep its leakage to 30 pA at ff 85 degC
(0.03 % of the unit current), and IREF is 0.05 % higher with it than without it.

The state with no current is not held at any corner. In weak inversion, as long as the
channel currents exceed the leakage under them, the loop's gain is K: with no drop on R the K
device carries K times the unit's current at the same VGS, and the mirror returns it to the
unit's side. At ss -40 degC, the coldest case, the unit device carries 4.1 pA at VGS = 0, against
0.11 to 0.44 pA with its gate 0.1 to 0.5 V below its source (probe run below). So the loop
leaves a dead state by itself, and XMSU shortens the way out.

The rest of this section, and the table, hold without the isolated wells' junctions (section
Layout). There, after a 10 us ramp IREF reaches 99 % within 11 us of the ramp's start with XMSU
and within 156 us without it. On a 10 ms ramp IREF reaches 99 % when VDD passes 0.76 to 0.96 V,
the same with and without XMSU, so there the loop starts on its own.

| MOS, RC | 99 % after a 10 us ramp's start, -40/27/85 degC (us) | without XMSU (us) | VDD at 99 % on the 10 ms ramp (V) |
|---|---|---|---|
| tt, typ | 9.3 / 7.3 / 5.2 | 47.8 / 19.6 / 8.1 | 0.873 / 0.825 / 0.785 |
| tt, low | 9.3 / 7.4 / 5.3 | 46.7 / 19.2 / 8.1 | 0.881 / 0.835 / 0.793 |
| tt, high | 9.2 / 7.2 / 5.1 | 49.0 / 20.0 / 8.0 | 0.864 / 0.817 / 0.765 |
| ss, typ | 10.9 / 8.9 / 6.7 | 155.3 / 30.1 / 15.3 | 0.950 / 0.908 / 0.867 |
| ss, low | 11.0 / 8.9 / 6.8 | 154.1 / 29.4 / 15.0 | 0.958 / 0.917 / 0.877 |
| ss, high | 10.8 / 8.8 / 6.6 | 156.5 / 30.7 / 15.6 | 0.943 / 0.899 / 0.856 |
| ff, typ | 7.9 / 5.7 / 4.0 | 28.4 / 9.8 / 4.6 | 0.820 / 0.768 / 0.757 |
| ff, low | 8.0 / 5.8 / 4.2 | 27.6 / 9.8 / 4.8 | 0.824 / 0.775 / 0.757 |
| ff, high | 7.8 / 5.7 / 3.8 | 29.1 / 9.7 / 4.3 | 0.812 / 0.761 / 0.760 |

With the junctions, the start after a 10 us ramp was seen failing at ss -40 degC. The start-up
pulse does not start the loop, and IREF stays near zero until the loop starts on its own, far
later than the table.

## Benches

Each deck instantiates `xdut VDD VSS IREF RB ptat`, feeds it from {vdd} and leaves the models to
signoff. IREF goes into a pMOS diode like the array's input (27.6 um / 2 um) with 1 pF on PIN, and
RB goes to ground through a 0 V source that reads the current in R. An extracted netlist renames
the cell's devices, so the decks read no device of the cell: XM1's gm/ID and XMSU's current are
read on copies in the deck whose terminals E sources hold at the cell's node voltages.

| bench | figure | what |
|---|---|---|
| op | iref_na, idd_na | IREF, and the cell's own current from VDD |
| op | r_kohm, ir_mv | R as V(RTOP) over the current out of RB, and I R |
| op | n_plateau | n of a copy of XM1 swept from 1 to 100 nA, at its highest gm/ID (as the tables read n) |
| op | iref_ratio, ir_ratio | IREF R and I R over n UT ln K |
| op | ic_unit | IC of XM1 from its gm/ID (EKV, with n_plateau), on a copy at XM1's VGS and VDS |
| op | pair_dvds_mv | VDS of the K devices less VDS of XM1 |
| op | vds_margin_mv | least VDS - 4 UT over XM1, XM2, XMC2, XMO, XMCO, XMP1 and XMS |
| op | isu_pa | XMSU's current once started, on a copy at its node voltages |
| gmr | gm_r_lnk | gm R / ln K of a copy of lowpass1's XM3 fed from IREF through a 1:1 pMOS mirror, its gm from the segments' PSP gm, gds and gmb |
| gmr | fc_khz, c1_pf | gm over 2 pi C of lowpass1's C1 (55.615 um square), C read at 1 kHz |
| startup | start_fast, start_slow | IREF 200 us after a 10 us and a 10 ms ramp over its DC value |

The copy of XM3 has its drain 0.12 V above its gate (0.17 to 0.37 V over the corners, against
0.21 to 0.35 V for XM3 in lowpass1), and the mirror's output is held at its diode's voltage by
an ideal cascode, so that the bench's own mirror adds no error. A stack's gm is solved from its
segments: each carries the same current change, and the upper ones see their bulk below their
source. tests/ptat_benches.rs holds that to a central difference within 0.2 %. The difference
is taken between inner points of a nine-point sweep: a sweep of just two points read 1.5 %
under the model's gm.

The op and gmr decks set a nodeset near the running point. From all zeros their operating point
needs ngspice's source stepping at every corner (the kit's rppd model stops Newton's first
attempts on the 65 segments), and in one design run without the nodeset source stepping failed
at ss -40 degC and ngspice's transient fallback settled on a state that was not the cell's. The
startup deck uses Gear integration, limited to 0.05 us steps through the fast ramp: with the
trapezoidal rule, or longer steps, ngspice stops on a too small step during the kick at -40 degC,
at D1 on the schematic and, at 0.2 us, at the start-up stack's inner nets on the extracted
netlist (tt and ss with R high, ss typical). Gear with a tighter reltol, maxord 2 or gmin did not
help; a 0.05 us limit or a smaller chgtol and abstol did.

signoff/ptat.toml lists the nine corners of lowpass2 and the cell's own rows at -40, 27 and 85
degC. No limits of ptat are locked, so every row is the project's own.

| row | figure | limit | why |
|---|---|---|---|
| vds_margin | op.vds_margin_mv | at least 30 mV | the architecture, section 1 |
| ic_unit | op.ic_unit | at most 0.05 | the architecture, section 1 |
| iref_formula | op.iref_ratio | 1.00 to 1.05 | delta adds 1.1 to 1.9 % (hand), the mirror and copy up to 1.5 % |
| pair_vds | op.pair_dvds_mv | -40 to 40 mV | 40 mV moves I R by about 0.6 % |
| startup_leak | op.isu_pa | at most 100 pA | 0.1 % of the unit current |
| idd | op.idd_na | at most 280 nA | two branches and XMS at 133 nA |
| gm_r | gmr.gm_r_lnk | 0.9 to 1.1 | the fc formula's factor |
| start_fast, start_slow | startup.start_* | 0.99 to 1.01 | started 200 us after the ramp |

## Results

Runs of 2026-12-23 on the schematic, ngspice 45: `signoff sim signoff/ptat.toml op --schematic
--at temp=-40,27,85` and likewise gmr and startup, all nine corners. Every row is met.

| row | least | greatest | where the limit is closest |
|---|---|---|---|
| vds_margin (mV) | 102.1 | 279.7 | ff, R and C high, 85 degC (XM1) |
| ic_unit | 0.0227 | 0.0354 | ss, low, 85 degC |
| iref_formula | 1.0098 | 1.0306 | ss, high, -40 degC |
| pair_vds (mV) | -0.12 | 27.3 | ff, high, 85 degC |
| startup_leak (pA) | 0.00002 | 29.8 | ff, high, 85 degC |
| idd (nA) | 141.7 | 268.9 | ff, low, 85 degC |
| gm_r | 0.9748 | 0.9966 | ss, low, -40 degC |
| start_fast, start_slow | 0.9998 | 1.0007 | |

The current, by hand (predict.py) and in ngspice (op bench):

| MOS, RC | -40 degC: hand / I_R / IREF (nA) | 27 degC | 85 degC |
|---|---|---|---|
| tt, typ | 79.3 / 78.8 / 79.0 | 100.6 / 99.9 / 100.4 | 119.5 / 118.6 / 119.7 |
| tt, low | 88.1 / 87.5 / 87.8 | 111.8 / 111.0 / 111.5 | 132.8 / 131.8 / 132.9 |
| tt, high | 72.1 / 71.6 / 71.9 | 91.5 / 90.8 / 91.3 | 108.6 / 107.9 / 108.9 |
| ss, typ | 78.2 / 77.7 / 77.7 | 99.6 / 98.7 / 99.0 | 118.3 / 117.3 / 117.9 |
| ss, low | 86.9 / 86.3 / 86.3 | 110.6 / 109.7 / 110.0 | 131.5 / 130.3 / 131.0 |
| ss, high | 71.2 / 70.6 / 70.7 | 90.5 / 89.8 / 90.0 | 107.5 / 106.6 / 107.2 |
| ff, typ | 79.5 / 79.1 / 79.5 | 100.9 / 100.3 / 101.0 | 119.8 / 119.4 / 121.1 |
| ff, low | 88.3 / 87.9 / 88.3 | 112.1 / 111.4 / 112.2 | 133.2 / 132.6 / 134.4 |
| ff, high | 72.3 / 71.9 / 72.3 | 91.7 / 91.2 / 91.9 | 108.9 / 108.6 / 110.3 |

The hand current is 0.3 to 1.0 % above the current in R: the hand delta reads Ispec at 5 um, and
the tables' n is 0.4 % above the n that the op bench reads from a 10 um copy. From 27 degC typical
to 85 degC with rppd low IREF rises 1.324 times at tt (the sizer's budget: 1.3189).

fc of the copy of XM3 on lowpass1's C1, and its drift from 27 degC:

| MOS, RC | gm R / ln K, -40/27/85 degC | hand, 27 degC | fc at 27 degC, ngspice / hand (kHz) | drift -40, 85 degC, ngspice | by hand |
|---|---|---|---|---|---|
| tt, typ | 0.9813 / 0.9818 / 0.9839 | 0.9765 | 104.44 / 103.89 | +0.84 / -0.82 % | +1.12 / -1.36 % |
| tt, low | 0.9788 / 0.9790 / 0.9803 | 0.9742 | 128.35 / 127.72 | +0.86 / -0.90 % | +1.13 / -1.38 % |
| tt, high | 0.9833 / 0.9841 / 0.9870 | 0.9785 | 86.64 / 86.15 | +0.82 / -0.76 % | +1.11 / -1.34 % |
| ss, typ | 0.9774 / 0.9781 / 0.9782 | 0.9755 | 104.05 / 103.78 | +0.82 / -1.03 % | +1.13 / -1.37 % |
| ss, low | 0.9748 / 0.9752 / 0.9748 | 0.9731 | 127.86 / 127.58 | +0.84 / -1.07 % | +1.14 / -1.39 % |
| ss, high | 0.9796 / 0.9805 / 0.9811 | 0.9776 | 86.33 / 86.07 | +0.80 / -0.99 % | +1.12 / -1.35 % |
| ff, typ | 0.9846 / 0.9853 / 0.9928 | 0.9774 | 104.82 / 103.98 | +0.82 / -0.30 % | +1.12 / -1.35 % |
| ff, low | 0.9821 / 0.9825 / 0.9885 | 0.9751 | 128.81 / 127.84 | +0.84 / -0.43 % | +1.13 / -1.37 % |
| ff, high | 0.9866 / 0.9877 / 0.9966 | 0.9793 | 86.96 / 86.22 | +0.78 / -0.16 % | +1.11 / -1.33 % |

The cell draws 141.7 to 268.9 nA from its own VDD pin (op bench), which is XM1's and XM2's
branches and 1.5 to 3 nA in XMS. IREF comes on top of it through the pMOS array, so the
reference costs 3.0 times its current: 403 nA at ff 85 degC with rppd low, where the sizer's budget
counted three branches of 131.9 nA (396 nA).

## Runs

| run | what |
|---|---|
| signoff sim, 2026-12-23 | the three benches at nine corners and -40, 27, 85 degC, as above |
| predict.py | `python3 docs/ptat/predict.py` with the committed tables and the kit's model files |
| scratch runs, 2026-12-23 | the op deck on copies of the schematic: with XMC2's gates driven so that D2 = D1 + V(RTOP) (ideal cascode), and without XMSU; a dissection deck reading XMP1, XMP2, XM1, XMO and R's currents; the startup deck with two more measures (time and VDD at 99 %) on the schematic and on a copy without XMSU; a probe of XM1's stack at VGS = -0.5 to 0 V, VDS = 0.4 V, ss -40 and ff 85 degC |

The scratch runs wrap the decks with the kit's corner sections in their own folders; they are
not committed.

## Layout

The tiler draws the cell from designs/ptat.toml in 113.3 um x 59.9 um (its LEF; signoff reads
6,876.1 um^2 for the layout). The resistor's 65 segments and the start-up capacitor stand at
the lower left, and the 19 isolated wells fill the middle row and the lower right.

![ptat as drawn (Activ green, GatPoly red, NWell olive, Metal3 blue, Metal4 orange)](ptat/floorplan.png)

`signoff run signoff/ptat.toml`, run of 2026-12-23 on the extracted netlist (commit "ptat: built
from its design file"): `SIGNOFF PASS ptat: 7 passed; not applicable: goals, faults`. drc, lvs,
pex and lef pass, and every own row holds at the nine corners and -40, 27 and 85 degC:

| row | least | greatest | where the limit is closest |
|---|---|---|---|
| vds_margin (mV) | 102.1 | 279.7 | ff, R and C high, 85 degC |
| ic_unit | 0.0227 | 0.0354 | ss, low, 85 degC |
| iref_formula | 1.0098 | 1.0301 | ss, high, -40 degC |
| pair_vds (mV) | -0.12 | 27.3 | ff, high, 85 degC |
| startup_leak (pA) | 0.009 | 30.8 | ff, high, 85 degC |
| idd (nA) | 141.7 | 268.8 | ff, low, 85 degC |
| gm_r | 0.9748 | 0.9960 | ss, low, -40 degC |
| start_fast, start_slow | 0.9998 | 1.0007 | tt, high, 85 degC |

The extracted figures equal the schematic's within 0.3 % (the start-up leakage within 1 pA):
the wiring's capacitance does not move a DC point, and the ramps end long before the reading.
Magic leaves out the isolated wells' junctions (design review R11), so the extracted netlist
holds none of the 19 wells' capacitance. The DC rows do not see it. With the junctions, the
start_fast row fails at ss -40 degC (section Start-up).

## Not done

- No Monte Carlo. By hand, the kit's 3.9 mV um on the pair alone (30 um^2 for XM1, 240 um^2
  for the K devices) gives sigma(VGS1 - VGS2) = 0.75 mV, 1.1 % of I R and of fc; the pMOS
  mirror's mismatch comes on top of it.
- The hand model leaves out the mirror, copy and VDS errors; they are measured, up to +1.5 %
  at ff 85 degC.
- The wells' junctions (the design review, R11) are in neither the schematic nor the extracted
  netlist.
- The dead state's exit at full supply rests on the leakage figures of the kit's models (at
  ss -40 degC the floor under 4.1 pA includes ngspice's gmin). A transient from a forced dead
  state at 1.2 V (uic) was tried and is not reported: two of nine corners stopped on a too small
  step.
