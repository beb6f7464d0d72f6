# mirrors

mirrors is lowpass2's bias distribution: one pMOS array that feeds every bias current from
VDD and one nMOS array that sinks the states' IF3 currents and the fc code's. Each array is
a ratioed current mirror whose input is a diode, drawn by `ilogsizer array mirrors` from
designs/mirrors.toml. In lowpass2 the reference's current leaves PIN, and PNREF feeds NIN.

| port | array | units | direction | role in lowpass2 |
|---|---|---|---|---|
| VDD, VSS | | | | supply and ground |
| PIN | mirp | 1 | out of the pin (diode) | the reference's current |
| PI01 | mirp | 1 | into the block it feeds | I01, the first state's pole (the 1:1 output of ratio_sigma) |
| PI03 | mirp | 1 | into the block it feeds | I03, the second state's pole |
| PID | mirp | 1 | into the block it feeds | Id, the damping current (Id = I01 = I03 with C2 = C1 / 2) |
| PIG | mirp | 1 | into the block it feeds | I02, the gain current |
| PIB | mirp | 1 | into the block it feeds | IB, the DC input bias |
| PNREF | mirp | 1 | into NIN | the nMOS array's input |
| NIN | mirn | 1 | into the pin (diode) | from PNREF |
| NF3A, NF3B | mirn | 1 each | out of the block it sinks | IF3 of each state (NF3A is the nMOS 1:1 output) |
| NC2, NC4 | mirn | 2, 4 | out of the block it sinks | the fc code's currents (its top code runs the pole at four times the unit) |

## Placement

Every unit is two fingers of W/2, and the two fingers of a unit stand point symmetric about
the grid's centre. Each group's centroid is then the centre in both axes, whatever the
ratio, so a linear gradient of VT or beta in x or y moves no ratio to first order. The pairs
of places are dealt from the centre outwards, each to the group furthest behind its share,
which interdigitates the groups and keeps the input and the one-unit outputs in the middle.
The grid is the least box with its ring of dummies, and of equal boxes the one nearest
square. When the grid has an odd number of places its centre is left to a dummy.

placement/mirrors.txt is the committed view of where each finger stands (generated, one
letter a group, `.` a dummy). For mirn it reads:

    . . . . . . . .
    . E E C B E E .
    . D D A A D D .
    . E E B C E E .
    . . . . . . . .

with A the input NIN, B NF3A, C NF3B, D NC2 and E NC4. A count that is not a whole number, a
count of zero or less and more than 64 units in one array are refused.

## Layout

The tiler (src/layout/array.rs) puts the device generator's finger cell on the grid at its
own pitch, so every finger and dummy sees the same surroundings. A dummy is the same cell
with its drain and gate tied to its source in Metal1. A closed guard ring of tap Activ, 0.4
um wide, lies around each array: ptap on VSS for mirn, ntap on VDD for mirp, where one NWell
covers the fingers and the ring.

Each column has a Metal2 line for the sources, one for the taps and one for the gates, with
one Via1 on every finger (on the gate line, active fingers only). The source and tap lines
end on a Metal2 rail bus over the ring's lower side, and the gate lines on a gate bus over
its upper side, so every unit has the same wiring to its rail and to its gate. Each active
drain rises in Metal2 to its group's Metal3 track over its row, and Metal4 lines over the
right-hand dummy column join one group's tracks. The input's Metal4 line reaches the gate
bus, which makes the diode. Ports are labelled on their Metal3 tracks and the rails on
their buses.

![mirrors as drawn: mirp left, mirn right (Activ green, GatPoly red, NWell olive, Metal3 blue, Metal4 orange)](mirrors/floorplan.png)

| array | grid with dummies | unit | drawn, ring included |
|---|---|---|---|
| mirp | 5 x 7: 14 fingers, 21 dummies | 27.6 um / 2 um | 37.9 um x 79.3 um (its NWell) |
| mirn | 5 x 8: 18 fingers, 22 dummies | 21.2 um / 8 um | 87.0 um x 62.2 um (its ring) |
| mirrors | both, 1 um apart | | 126.0 um x 79.3 um, 9,988.5 um^2 |

The sizes are read from build/gds/mirrors.gds of the signoff run below. Dummies take 43 of the
75 fingers: the ring of dummies costs most in a small array, and lowpass2's area row will feel
it. The budget of docs/sizer.md (section Budget of lowpass2) counts 4,135 um^2 for the arrays,
with a smaller pMOS unit and three nMOS units. With this block's 9,988.5 um^2 in its place the
budget reads 31,416 um^2, over lowpass2's 30,000.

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

## Benches

benches/mirrors/dc.sp drives PIN with 100 nA out of the pin and NIN with 100 nA into it, and
holds every output at a voltage through a 0 V source that reads its current. Each output's
error is its current over its drawn ratio times the input's, minus one. The deck prints:

| figure | what |
|---|---|
| dc.ratio_err_pct | the output furthest from its ratio, with its sign, over both arrays, every output at its input's voltage |
| dc.unit_err_pct | PI01 against PIN (one unit against one unit) |
| dc.unit_err_n_pct | NF3A against NIN |
| dc.ratio_err_pins_pct | as ratio_err_pct with the pMOS outputs at 0.4 V and the nMOS outputs at 0.9 V, where they stand on lowpass1's pins (IF1, IF2 and IIN at 0.32 to 0.40 V and IF3 one pMOS diode under VDD, at tt 27 degC) |

The worst is picked by name in a loop. ngspice's `compose` reads a list such as "0.5 -1.0" as
one difference, and so it cannot be used on signed values. lowpass1's op bench used `compose`
for its least VDS, where a negative VDS would have been merged into the value before it. That
bench now picks its least by name as well. tests/mirrors_bench.rs runs the deck on stand-in
arrays of controlled sources and checks the worst in either order, the pins setting and a
missing port. tests/op_bench.rs does the same for lowpass1's least VDS.

## Results

`signoff run signoff/mirrors.toml` on the extracted netlist (run of 2026-12-23, commit f1bb35f):
drc, lvs, pex, lef and rebuilt pass, and the spec rows read:

| row | tt 27 degC | ss -40 degC | ff 85 degC | limit |
|---|---|---|---|---|
| ratio_err (%) | -0.017 | -0.005 | -0.053 | -1 to 1 |
| ratio_sigma, PI01, 40 samples (%) | 1.369 | | | at most 2 |
| ratio_sigma_n, NF3A, 40 samples (own row, %) | 1.220 | | | at most 2 |
| ratio_err_pins (own row, %) | +47.7 | +42.9 | +141.7 | -1 to 1, missed |

| figure | tt 27 degC | ss -40 degC | ff 85 degC |
|---|---|---|---|
| PIN's VSG (mV) | 260.1 | 363.7 | 151.7 |
| NIN's VGS (mV) | 98.1 | 189.7 | 29.6 |
| PI01 at 0.4 V (%) | +0.88 | +0.79 | +1.64 |
| NF3A at 0.9 V (%) | +47.7 | +42.9 | +141.7 |

The sizer predicted 1.299 % for the pMOS and 1.300 % for the nMOS 1:1 output. The 40 samples
read 1.369 % and 1.220 %, within the scatter of a 40-sample sigma (about 11 %).

## Checks beyond signoff

Two own steps run in `make check` on every array block. The array check (docs/array-check.md)
traces the GDS and fails when a dummy is missing or not on its rail, or when the guard ring
is missing, open or not tied. The kit's KLayout LVS deck (docs/klvs.md) compares the GDS with
the netlist, as the specification asks, because signoff's lvs is Magic and netgen. On
mirrors both pass:

    mirp: 21 dummies tied to VDD, ring closed on VDD
    mirn: 22 dummies tied to VSS, ring closed on VSS
    klvs mirrors: 12 devices, 14 nets and 14 pins matched (the fingers of a port merged)

## Faults

signoff/mirrors.toml plants three faults, each a patch of the tiler in tests/faults/ that
`signoff run` applies to a copy of the project before it rebuilds the GDS there.

| fault | what the patch draws | caught by | run of 2026-12-23 |
|---|---|---|---|
| spacing_cut | the columns from the middle of each array on, 0.95 um closer: two fingers of mirn 0.15 um apart in Activ | drc (Act.b, pSD.d, M1.b, M2.b) | caught |
| dummy_removed | no dummy at the left end of the middle row | the array check: "missing, no gate in its slot" | caught |
| ring_removed | no tap ring around either array | the array check: "no guard ring" | caught |

## Copying into other drain voltages

The locked rows hold every drain at the input's voltage. On lowpass2's pins the drains stand
elsewhere, and the nMOS array then copies badly: NF3A at 0.9 V carries 48 % more than its
input at tt 27 degC and 142 % more at ff 85 degC. Two effects add. In weak inversion the 8 um
nMOS carries much more current at a higher VDS (design review R12 measured 1.52 times from 0.2
to 1.1 V at L = 5 um). At ff 85 degC NIN's diode also sits at 30 mV, about one UT, so the input
device is far from saturation (4 UT is 124 mV there). The pMOS array copies within 1.7 %,
because its input sits at 152 to 364 mV and its short 2 um channel changes less with VSD.

The own row ratio_err_pins records this and stays on signoff/pending. lowpass2 needs its
nMOS outputs cascoded, or held at the diode's VDS, as lowpass1's pin mirrors are (XMF1 under
XMF1C with the stacked diodes XMF1D and XMF1CD). The same holds for any pMOS output that must
copy within 1 % at ff 85 degC.
