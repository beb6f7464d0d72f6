# mirrors

## The unit

Each array is built from one unit: two fingers of W/2 in parallel, placed point-symmetric
about the array's centre, so the unit's gate area is W L times its segments. An array whose
unit reads `unit = "sized"` gets it from `ilogsizer array mirrors`, which sizes it from the
gm/ID tables and the kit's mismatch parameters. The unit must meet two bounds:

| bound | limit | condition |
|---|---|---|
| predicted sigma of a 1:1 output (one unit against one unit) | 1.3 % | tt 27 degC, 100 nA |
| IC of the unit | 0.05 | the reference's current with rppd low, every process (tt, ss, ff) at -40, 27 and 85 degC |

The 1.3 % leaves room under ratio_sigma's 2 % for the scatter of a 40-sample sigma. The IC
bound follows the reference. Its current is I = n UT ln K / R, so at each corner it is the
unit current times UT(T)/UT(27 degC), times the pair's n there over n at tt 27 degC (read from
the nMOS tables at the pair's 5 um), over rppd's sheet resistance at its low corner and T
against the typical one at 27 degC (the kit's 234 and 260 ohm/sq, tc1 and tc2). With rppd low
that is the highest current at every temperature: 87.4, 111.1 and 131.8 nA at -40, 27 and 85
degC at tt, within 0.3 nA at ss and ff. Among the units
that meet both, the sizer takes the least drawn area, measured as the device generator's box
of the two fingers. It tries single devices from 1 to 10 um in 1 um steps (the tables are
interpolated in ln L between their swept lengths) and every stack the tables hold for the
device, each at finger widths from 0.4 to 20 um in 0.1 um steps. The generated report
(mirrors: the arrays' units) gives the chosen unit and the narrowest passing width of every
construction.

### Sigma

In weak inversion a VT error moves the drain current by gm/ID times that error, and a beta
error moves it one for one. With the kit's coefficients (delvto 3.9 mV um and factuo 0.5 % um
for sg13_lv_nmos, 2.2 mV um and 0.33 % um for sg13_lv_pmos) one unit gives

    sigma(ID)/ID = sqrt((gm/ID delvto)^2 + factuo^2) / sqrt(W L segments)

and a 1:1 output, the ratio of two units, carries sqrt(2) of that. The kit draws both per
instance with a sigma over the square root of that instance's own area, so two fingers of W/2
average to the same figure as one device of W. gm/ID is read at tt 27 degC, at the unit's own
current and width.

### IC

IC is ID / (Ispec W/L). The width matters here. The kit's nMOS carries more current per width
in weak inversion the wider it is, so a finger is read on the 5 um table at its own density
divided by the width table's ratio at its VGS. For the unit below that ratio is 1.5 to 1.7,
and without it the unit would read IC 0.061 at tt 85 degC and fail.

### The nMOS unit by hand

For mirn the sizer picks W = 21.2 um (two fingers of 10.6 um), L = 8 um and one segment. That
is 169.6 um^2 of gate and 264.5 um^2 drawn. Sigma holds the width, as 21.0 um would give
1.305 %.

At tt 27 degC a finger carries 50 nA on 10.6 um, which is 4.717 nA/um. The width table at VGS
near 90 mV gives a ratio of 1.678 (interpolated in ln W between 8 and 12 um with weight 0.694,
and in ln L between 5 and 10 um with weight 0.678). So the 5 um table sees 2.812 nA/um. At VDS
= 0.3 V that density sits at VGS = 86.5 mV with gm/ID = 31.38 1/V for L = 5 um, and at 96.8 mV
with 30.92 1/V for L = 10 um, which gives 31.07 1/V at 8 um. The ratio falls with VGS (its log
by 0.34 per volt), and that slope comes off gm/ID, so the finger has gm/ID = 30.72 1/V. The
area is 169.6 um^2, whose square root is 13.02 um.

| figure | hand | sizer |
|---|---|---|
| gm/ID of a finger (1/V) | 30.72 | 30.66 |
| sigma(VT) of a unit, 3.9 mV um / 13.02 um (mV) | 0.2995 | |
| VT part of a 1:1 output, sqrt(2) x 30.72 x 0.2995 mV (%) | 1.301 | 1.299 |
| beta part of a 1:1 output, sqrt(2) x 0.5 % um / 13.02 um (%) | 0.054 | 0.054 |
| sigma of a 1:1 output (%) | 1.302 | 1.300 |

For IC at tt 85 degC the reference gives 131.8 nA, so a finger carries 65.9 nA, or 6.217
nA/um. The width ratio at VGS between 35 and 48 mV is 1.548, so the 5 um table sees 4.016
nA/um. Ispec per square is 0.8065 uA at 5 um and 0.8153 uA at 10 um, and 0.8124 uA at 8 um.

| figure | hand | sizer |
|---|---|---|
| IC at 131.8 nA, tt 85 degC (4.016 nA/um x 8 um / 0.8124 uA) | 0.0395 | 0.0397 |
| highest IC over the nine corners | | 0.0402 (ss 85 degC) |

The kit also spreads each instance's W and L (4 nm and 2 nm). On fingers of 10.6 um by 8 um
that adds 0.05 % to a 1:1 output, under 0.001 % of the total, and is left out.

### Monte Carlo at the nMOS unit

The deck tests/cases/mirrors/unit_mc.sp simulates a 1:1 mirror of two such units in
ngspice-45 with mos_tt_mismatch at 27 degC. The input diode carries 100 nA. The output's drain
is held at 98.1 mV, the diode's voltage without mismatch. Each sample sets its seed (1 to N)
and re-reads the circuit with mc_source. The committed deck runs 200 samples, and the other
counts below come from the same deck with its count changed.

| samples | sigma of the 1:1 output (%) | mean (%) |
|---|---|---|
| 40 | 1.003 | 0.170 |
| 100 | 1.113 | 0.128 |
| 200 | 1.281 | 0.043 |
| 1000 | 1.273 | 0.059 |

The prediction of 1.300 % is 2 % above the 1000-sample figure, about one standard error of that
figure. The first 40 seeds read 23 % low, twice the scatter of a 40-sample sigma, which shows
how far ratio_sigma's own 40 samples can land from the prediction.

### The pMOS unit

For mirp the sizer picks W = 27.6 um (two fingers of 13.8 um), L = 2 um and one segment: 55.2
um^2 of gate, 163.2 um^2 drawn, 1.299 % predicted, and its highest IC 0.0468 at ss -40 degC,
where the pMOS's Ispec is lowest (about 150 nA per square) while the reference still gives
87 nA. Longer units fail IC there, and L = 1 um would need fingers over 20 um for sigma.

The first rule held the current of 85 degC (131.9 nA) at -40 and 27 degC too. Under it no pMOS
unit met both bounds: IC at ss -40 degC asked a W/L near 40, and sigma about 55 um^2, so
fingers wider than 20 um. The nearest was W = 40 um, L = 1 um at 1.54 %.

The search stops at fingers of 20 um, because the kit's pMOS loses its current in weak
inversion beyond that. An ngspice operating point at L = 2 um, VSG = 0.2 V and VSD = 0.3 V
gives 0.58, 0.55, 0.40, 0.067 and 0.0074 nA/um at W = 5, 10, 20, 30 and 50 um. The width
table steps from 20 to 50 um and cannot follow that drop.
