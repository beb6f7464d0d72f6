# gm/ID tables

The sizer reads gm/ID, ID/W, n, Cgg/W and VGS of sg13_lv_nmos and sg13_lv_pmos from tables that
`ilogsizer gmid` writes from ngspice sweeps of the kit's own models. Bulk is tied to source in every
sweep, as in the filter. These are the tables of a log-domain design, not of a device with its bulk on a rail.

## What the tables hold

One file per device, corner and temperature: tables/DEVICE_CORNER_TEMP.csv. DEVICE is sg13_lv_nmos
or sg13_lv_pmos, CORNER is tt, ss or ff (the kit's mos_tt, mos_ss, mos_ff), and TEMP is m40, 27 or 85 (m40 is
-40 degC). That gives 18 files, and the series stacks add their own (section Stacks). The lines starting with '#' are the header: the generating command, the
ngspice and kit versions, and the sweep's settings. Then come one CSV header row and the data rows:

    l_um,w_um,vds_v,vgs_v,id_a,gm_s,gds_s,cgg_f,cgs_f,cgd_f,gm_id,id_w,n,ispec_a,ic

- All values are magnitudes: a pMOS row holds VSG, VSD and |ID|.
- W = 5 um at every L; L in {0.5, 1, 2, 5, 10, 20} um; VDS in {0.1, 0.2, 0.3, 0.6, 1.0} V; VGS
  from -0.2 V to 1.2 V in 20 mV steps (71 points). That makes 2130 points per file and 38340 in all.
- id_a, gm_s, gds_s, cgg_f, cgs_f and cgd_f are the PSP operating-point values (ids, gm, gds, cgg, cgs, cgd).
- gm_id = gm/ID in 1/V. id_w = ID/W in A/um.
- n, ispec_a and ic are derived per L (below).

VDS is a dimension of the table, not a fixed condition. In weak inversion this kit's current at L = 5 um
rises 1.5x from VDS = 0.2 V to 1.1 V (Design review of the architecture, R12).

tables/widths/DEVICE_CORNER_TEMP.csv holds, per L, W in {0.4, 1, 2, 5, 8, 12, 20, 50} um and VGS, at
VDS = 0.3 V, the ratio of ID/W at that width to ID/W at the table's 5 um: columns
l_um,w_um,vgs_v,ratio. The kit's devices do not scale with W in weak inversion (about 30 mV of
VGS between 5 and 20 um at the same ID/W); the sizer reads a device of another width through
this factor (docs/sizer.md, section Width tables). Interpolation: linear in ln L and ln W
between grid values, linear in VGS; outside the table is an error.

tables/isolbox.csv holds the isolated p-well's junction capacitance per area and per perimeter at the three
corners. It is read from the kit's diode models, not simulated.

## How they are made

    PDK_ROOT=... target/release/ilogsizer gmid [--input designs/gmid.toml] [--out DIR] [--workers N]

designs/gmid.toml lists the devices, corners, temperatures, W, the L list, the VGS range and step, and the VDS
list. It also sets the VDS of the plateau (0.6 V), the lowest IC that every sweep must reach (0.005) and the
number of ngspice runs at once. The tool runs one ngspice process per (device, corner, temperature). Each run
is single-threaded, in its own folder under build/gmid/, with the kit's .spiceinit and
`.lib cornerMOSlv.lib mos_CORNER`. The runs go in parallel with a bounded worker count. The number of points
is set by the input, never by time. CI regenerates the tables and fails if they differ from the committed ones.

## Equations

Thermal voltage: UT = k T / q (25.865 mV at 27 degC, 20.091 mV at -40 degC, 30.863 mV at 85 degC).

EKV, saturated, bulk on source, with the inversion coefficient IC = ID / (Ispec W/L):

    gm/ID = (1 / (n UT)) * 2 / (1 + sqrt(1 + 4 IC))

In weak inversion (IC << 1), gm/ID reaches its plateau 1/(n UT):

    n = 1 / (UT * max gm/ID),  taken per L at VDS = 0.6 V

At IC = 1, gm/ID has fallen to 2/(1 + sqrt 5) = 0.618 of the plateau. The specific current per square is
read there, interpolated in VGS between the two grid points that straddle it:

    Ispec = ID / (W/L)  where gm/ID = 0.618 / (n UT)
    ic    = id_a / (ispec_a * W/L)

The textbook form of the specific current, for the hand calculation:

    Ispec = 2 n mu Cox UT^2,   Cox = eps_ox / tox

The plateau is read only on the channel-current side of the curve. Walking down from the highest VGS,
the search stops where gm/ID passes 1/UT or falls 3 % below its highest value. Below that point, at a few
fA to pA, the current is leakage: gm/ID there falls, or rises past 1/UT where |ID| passes through zero.
Those rows stay in the tables; the plots leave them out, and the reader refuses a lookup there: a curve
is used only from its highest VGS down while the current keeps falling, gm stays positive and gm/ID stays
under 1/UT (tests/gmid.rs, a_leakage_row_under_the_plateau_is_out_of_range).

n and Ispec at L = 5 um, VDS = 0.6 V (tables as committed, ngspice-45, kit ihp-sg13g2 of 2024-10-14):

| device | corner | n | Ispec per square |
|---|---|---|---|
| sg13_lv_nmos | tt 27 degC | 1.2152 | 0.804 uA |
| sg13_lv_nmos | ss -40 degC | 1.2167 | 0.719 uA |
| sg13_lv_nmos | ff 85 degC | 1.2224 | 0.845 uA |
| sg13_lv_pmos | tt 27 degC | 1.2095 | 0.204 uA |
| sg13_lv_pmos | ss -40 degC | 1.1902 | 0.150 uA |
| sg13_lv_pmos | ff 85 degC | 1.2331 | 0.263 uA |

## Second simulation: n and VGS from two points

The deck tests/cases/gmid/two_point.sp is independent of the table's sweep. It sets sg13_lv_nmos at
W/L = 5u/5u, bulk = source = 0, VDS = 0.6 V, mos_tt, 27 degC. It sweeps VGS from 0 to 0.3 V in 0.1 mV
steps and finds VGS at two drain currents a decade apart: I1 = 2.5 nA and I2 = 25 nA. VDS is held at
0.6 V; a diode-connected device would put VDS = VGS. With the table's Ispec = 0.804 uA per square,
these currents are IC 0.0031 and 0.031 (geometric mean 0.0098). In weak inversion ID = I0 exp(VGS / (n UT)), so

    n = (VGS2 - VGS1) / (UT ln 10)

Run: the kit's .spiceinit copied beside the deck, PDK=ihp-sg13g2, `ngspice -b two_point.sp`, one thread,
in a scratch folder; 0.25 s wall. It prints:

| figure | deck | table (tt 27 degC, L = 5 um, VDS = 0.6 V) | difference |
|---|---|---|---|
| VGS1 at 2.5 nA | 26.453 mV | 26.458 mV (log-ID interpolation between VGS = 20 and 40 mV) | -0.005 mV |
| VGS2 at 25 nA | 99.245 mV | 99.251 mV (between 80 and 100 mV) | -0.006 mV |
| n | 1.2222 | 1.2152 (plateau) | +0.58 % |

The two agree within 2 %. The test tests/gmid_second.rs runs the same deck in ngspice in every `cargo test`
and holds VGS at both currents and the two-point n (the table's, from its own lookups: 1.2222) to the deck's
within 2 %; it fails if ngspice or the kit is missing. The 2 % bound is tight enough to catch a factor of 2, or UT in place of n UT
(n = 1 would be 18 % off). The two-point n sits above the plateau n because the decade reaches IC 0.031,
where gm/ID is already 2 % below its plateau. Over the same two ICs, EKV gives a two-point n 1.2 % above
the plateau. Taken from the table's own grid, the two-point n is 1.2223, the deck's figure to four digits.

## Stacks

The filter's translinear devices are drawn as series stacks: N segments of sg13_lv_nmos of length l each,
same width, gates common, drain to source in series, and the bulk of every segment on the stack's source.
A stack keeps the area of one long device but not its low threshold, because every short segment has the
higher threshold of the kit's short channels. Its n, VDS dependence and mismatch differ from a single device
of the same total length too, so `ilogsizer gmid` sweeps each stack as a device of its own.
The pMOS current mirrors are stacks too, of two 9 um segments of sg13_lv_pmos, because they need
about 20 um for accuracy at low VSD, the models hold only up to 10 um per device, and the drawn strip
must end within 20 um of its tap (LU.a) (section pMOS stacks).

designs/gmid.toml lists the stacks:

    stacks = [
        { segments = 2, l_um = 1.0 },
        { segments = 3, l_um = 1.0 },
        { segments = 4, l_um = 1.0 },
        { segments = 2, l_um = 2.0 },
        { device = "sg13_lv_pmos", segments = 2, l_um = 9.0 },
    ]

The nMOS stacks besides 3 x 1 um are the loop's other candidates in the sizer's search
(docs/sizer.md, section Search over the input range).

device is sg13_lv_nmos when it is left out, and any name other than sg13_lv_nmos and sg13_lv_pmos
fails the input. segments must be at least 2, and l_um must lie within the kit's 0.13 to 10 um. Any other
key fails the input.
Each stack is swept at every corner and temperature of the input, at width_um, with the single devices'
VDS list and VGS grid, and it gets a width table at widths_um and width_vds. The files are named after
the stack, with a decimal point written p (6 segments of 0.5 um would be sg13_lv_nmos_s6x0p5):

    tables/sg13_lv_nmos_s3x1_CORNER_TEMP.csv
    tables/widths/sg13_lv_nmos_s3x1_CORNER_TEMP.csv
    tables/sg13_lv_pmos_s2x9_CORNER_TEMP.csv
    tables/widths/sg13_lv_pmos_s2x9_CORNER_TEMP.csv

The columns are those of the single devices. The header names the construction, and l_um holds the
segment length, so a stack table has exactly one length and a lookup at any other (the total length
included) fails. A square of a stack is W over its total length N l, so ispec_a is per W/(N l) and
ic = id_a / (ispec_a W/(N l)).

The operating-point columns describe the whole stack:

- id_a is the top segment's channel current.
- gm_s and gds_s are dID/dVG and dID/dVD of the whole stack, solved from every segment's PSP gm, gds and
  gmb along the chain. Every segment carries the same change of current, and the upper segments see
  their bulk below their source, so gmb counts. In a scratch run (W = 5 um, VDS = 0.6 V, tt 27 degC)
  they agree with central differences of the top segment's ids (1 mV either side of VG or VD) within
  0.05 % (gm) and 0.15 % (gds) at VGS = 0.1, 0.2 and 0.4 V.
- cgg_f is the sum of the segments' cgg, cgs_f is the bottom segment's cgs and cgd_f the top segment's cgd,
  as PSP gives them with the internal nodes held. Like the single devices' values they leave out the
  overlap capacitances. With the internal nodes free, the gate current of an AC run at 100 Hz in the same
  scratch run gives the sum of cgg and the overlaps within 0.2 % at VGS = 0.1 V and 2 % at 0.2 V (IC 0.13).
  In strong inversion the internal nodes follow the gate, and at 0.4 V the AC figure is 14 % lower. So
  cgg_f holds in weak and moderate inversion and overstates the gate capacitance in strong inversion.

The sizer reads a stack through src/gmid/stack.rs:

    StackTable::load(tables: &Path, segments: usize, l_um: f64, process: &str, temp_c: i32) -> Result<StackTable>   // sg13_lv_nmos
    StackTable::load_device(tables: &Path, device: &str, segments: usize, l_um: f64, process: &str, temp_c: i32) -> Result<StackTable>
    StackTable::at_device(&self, w_um: f64, vds_v: f64, id: f64) -> Result<Point>   // vgs_v, gm_id, n, ic, cgg_w
    StackTable::n(&self) -> f64
    StackTable::ispec(&self) -> f64                                                 // per W/(N l)
    StackTable::squares(&self, w_um: f64) -> f64

n and Ispec at VDS = 0.6 V of the 3 x 1 um stack (tables as committed, ngspice-45, kit ihp-sg13g2 of
2024-10-14) and of a single 3 um device from a scratch run of `ilogsizer gmid` with lengths_um = [3.0]
(same build, not committed; the committed tables give 1.2170 and 0.799 uA at tt 27 degC by interpolation
in ln L):

| device | corner | n | Ispec per square |
|---|---|---|---|
| 3 x 1 um stack | tt 27 degC | 1.2349 | 0.892 uA |
| single 3 um | tt 27 degC | 1.2165 | 0.800 uA |
| 3 x 1 um stack | ss -40 degC | 1.2266 | 0.736 uA |
| single 3 um | ss -40 degC | 1.2165 | 0.712 uA |
| 3 x 1 um stack | ff 85 degC | 1.2433 | 0.964 uA |
| single 3 um | ff 85 degC | 1.2233 | 0.841 uA |

The stack's n is 0.8 to 1.6 % above the single device's, and its Ispec per square 3 to 15 % above.
Its VGS is about 40 mV higher. At W = 9 um, VDS = 0.6 V and 100 nA, ngspice gives 145.6 mV for the
stack against 105.5 mV for the single device at tt 27 degC.

The stack's current density depends strongly on W (at 100 nA, VGS is 178.0 mV at 5 um and 139.6 mV at
10 um). With the width grid of 0.4, 1, 2, 5, 10 and 20 um the stack's lookup at W = 9 um was 0.6 mV under
ngspice and at 8.5 um 0.9 mV under; the grid now holds 8 and 12 um as well (and 50 um for the wide
cascodes), and at the grid widths the lookups agree within 0.05 mV.

The second simulation covers one point of each nMOS stack. The deck tests/cases/gmid/stack_two_point.sp sets the
3 x 1 um stack at W = 5 um, VDS = 0.6 V, mos_tt, 27 degC, and finds VGS at I1 = 4 nA and I2 = 40 nA
(IC 0.0028 and 0.028) as two_point.sp does. tests/gmid_second.rs holds it to the committed table within
2 %:

| figure | deck | stack table | difference |
|---|---|---|---|
| VGS1 at 4 nA | 73.801 mV | 73.803 mV | +0.002 mV |
| VGS2 at 40 nA | 147.709 mV | 147.745 mV | +0.036 mV |
| n | 1.2410 | 1.2416 (plateau 1.2349) | +0.05 % |

stack2x1_two_point.sp, stack4x1_two_point.sp and stack2x2_two_point.sp do the same for the 2 x 1,
4 x 1 and 2 x 2 um stacks, at the same currents, and the same test holds each within 2 %
(run of 2026-12-23):

| stack | VGS1 deck / table | VGS2 deck / table | n deck / table (plateau) |
|---|---|---|---|
| 2 x 1 um | 58.11 / 58.11 mV | 131.73 / 131.75 mV | 1.2361 / 1.2364 (1.2333) |
| 4 x 1 um | 84.28 / 84.29 mV | 158.46 / 158.47 mV | 1.2455 / 1.2456 (1.2357) |
| 2 x 2 um | 59.73 / 59.73 mV | 133.18 / 133.22 mV | 1.2332 / 1.2339 (1.2242) |

Mismatch was measured outside the tables with the kit's mos_tt_mismatch section, which draws w, l,
delvto and factuo of every instance by agauss (sg13g2_moslv_mismatch.lib). One deck held the 3 x 1 um
stack and a single 8.5 um / 3 um device, both at W = 8.5 um, and found VGS at 100 nA with VDS = 0.6 V,
tt 27 degC. It ran 200 times, with `.option seed=K` for K = 1 to 200 and one ngspice thread per run, on
four workers that each had their own scratch folder. A second pass gave the same samples.

| device | nominal VGS | mean | sigma of VGS |
|---|---|---|---|
| 3 x 1 um stack, W = 8.5 um | 148.83 mV | 148.81 mV | 0.752 mV |
| single 8.5 um / 3 um | 108.60 mV | 108.55 mV | 0.781 mV |

With 200 samples a sigma is known to about 5 %, so the two do not differ. The kit's delvto sigma of
3.9 mV um / sqrt(W L) gives 0.77 mV for the single device, and 1.34 mV per segment over sqrt 3 for the
stack, the same figure.

### pMOS stacks

A pMOS stack is swept as the single pMOS is. Its source, the top terminal on the supply, is at 0 V with
the bulk of every segment, because the drawn stack sits in one n-well on the supply. The gate and drain
are driven below it, and the table holds magnitudes (VSG in vgs_v, VSD in vds_v, |ID| in id_a). PSP
reports a pMOS in its own sense: ids is the source-to-drain current, and gm, gds and gmb are taken
against VSG, VSD and VSB, all positive in normal operation. The segments therefore chain exactly as
the nMOS segments do.

We checked this in a scratch run of a 2 x 10 um stack (W = 5 um, VSD = 0.6 V, tt 27 degC) against
central differences of the top segment's ids, 1 mV either side of VG or VD:

| VSG | IC | gm, chain against difference | gds, chain against difference |
|---|---|---|---|
| 0.2 V | 0.0065 | -0.02 % | 1.63 pS against 0.57 pS (2.9 times) |
| 0.4 V | 1.5 | -0.001 % | +0.12 % |
| 0.6 V | 14 | 0.000 % | +0.01 % |

gm agrees everywhere, and so does gds once the channel dominates (+3.6 % at 0.3 V, IC 0.14). At low
current, PSP's gds is the derivative of the whole drain current, which includes the gate, GIDL and
junction currents (ids_i in PSP103_module.include), while ids is the channel alone. The top segment's
drain sees about 2.6 pS of this leakage conductance, and the chain passes it through the lower segment
as if it were channel conductance. So the stack's gds_s under IC 0.1 lies between the channel's figure
and that of the drain terminal (2.67 pS at 0.2 V). The single devices' gds_s carries the same leakage
(2.7 pS against 0.08 pS from the channel for a single 10 um pMOS at VSG = 0.1 V). The same check on
the 3 x 1 um nMOS stack gives 0.02 % for gm and gds at VGS = 0.1 V.

Under a few tens of pA, gate leakage at the inner node takes part of the current, and the top segment
no longer carries the same current as the bottom one (the bottom one carries 5.5 % more at ff -40 degC
and VSG = 0.16 V). The top segment's gm/ID then climbs past its plateau towards 1/UT, and at -40 degC
the plateau search took that climb for the plateau (n = 1.04 to 1.05). For a stack the search therefore
starts above the highest VGS at which the segments' currents differ by more than 2 % (CURRENT_SPREAD in
src/gmid/stack.rs). At ff -40 degC, the worst case, n then comes out 0.6 % under the single 20 um
device's (1.1825 against 1.1896). The bound leaves the sweep's lowest IC on the plateau at 0.0035 for
ff -40 degC, under the floor of 0.005. A 1 % bound would give 0.0079 and fail the sweep. The bound lies
between 3 and 70 pA at W = 5 um over the nine corners. The nMOS stacks never reach it above their
plateau, so their tables did not change. The rows under it stay in the table, and the reader still
takes them while gm/ID stays under 1/UT.

n and Ispec at VSD = 0.6 V of the 2 x 9 um pMOS stack against a single 20 um pMOS, both from the
committed tables (the single device's L = 20 um rows of sg13_lv_pmos_CORNER_TEMP.csv), tables as
committed with lowpass1's stacked cell, ngspice-45, kit ihp-sg13g2 of 2024-10-14:

| device | corner | n | Ispec per square |
|---|---|---|---|
| 2 x 9 um pMOS stack | tt 27 degC | 1.2064 | 0.2011 uA |
| single 20 um pMOS | tt 27 degC | 1.2087 | 0.1979 uA |
| 2 x 9 um pMOS stack | ss -40 degC | 1.1832 | 0.1447 uA |
| single 20 um pMOS | ss -40 degC | 1.1892 | 0.1444 uA |
| 2 x 9 um pMOS stack | ff 85 degC | 1.2342 | 0.2637 uA |
| single 20 um pMOS | ff 85 degC | 1.2336 | 0.2568 uA |

Unlike the 3 x 1 um nMOS stack, the long segments keep the threshold of a long device: the stack's n
is within 0.5 % of the single device's and its Ispec 0.2 to 2.7 % higher. (On the first pass the pMOS
stack was 2 x 10 um and a 2 x 10 um nMOS stack was swept as well; neither is drawn now, so neither is
in the tables. A 2 x 10 um nMOS stack read n = 1.2185 and 0.863 uA per square at tt 27 degC against
1.2161 and 0.815 uA for a single 20 um nMOS, on that pass.)

The second simulation has one pMOS stack point as well. The deck tests/cases/gmid/pstack_two_point.sp
sets the 2 x 9 um pMOS stack at W = 5 um, VSD = 0.6 V, mos_tt, 27 degC, with both bulks on the source,
sweeps VG from 0 to -0.4 V in 0.1 mV steps and finds VSG at I1 = 0.2 nA and I2 = 2 nA (IC about 0.004
and 0.04). tests/gmid_second.rs holds it to the committed table within 2 % (cargo test, run with the
stacked cell's tables):

| figure | deck | pMOS stack table | difference |
|---|---|---|---|
| VSG1 at 0.2 nA | 181.31 mV | 181.43 mV | +0.12 mV |
| VSG2 at 2 nA | 253.89 mV | 253.94 mV | +0.05 mV |
| n | 1.2186 | 1.2174 (plateau 1.2064) | -0.10 % |

## Hand calculation of IC at one point

The point: sg13_lv_nmos, W/L = 5u/5u, VDS = 0.6 V, ID = 100 nA, mos_tt, 27 degC.

The kit's model card, sg13g2_lv_nmos_psp (PSP 103.6, TR = 27 degC):

- toxo = 2.2404 nm (times the corner factor sg13g2_lv_nmos_toxo, 1 at mos_tt), epsroxo = 3.9.
- uo = 0.045582 m^2/(V s) = 455.8 cm^2/(V s). This is the low-field mobility at TR.

Then:

    Cox   = 3.9 * 8.854e-12 F/m / 2.2404e-9 m = 15.41 fF/um^2
    UT    = 25.865 mV
    n     = 1.2152 (table, L = 5 um, VDS = 0.6 V)
    Ispec = 2 * 1.2152 * 0.045582 m^2/(V s) * 15.41e-3 F/m^2 * (25.865 mV)^2 = 1.142 uA per square
    IC    = 100 nA / (1.142 uA * 1) = 0.088

The table gives Ispec = 0.804 uA per square there, so IC = 100 nA / 0.804 uA = 0.124. The nearest table row
is VGS = 0.14 V, 86.2 nA, ic 0.107. The hand IC is 30 % below the table's: the hand Ispec is 1.42 times the
table's.

Why they differ: the hand calculation uses the low-field mobility uo, and the current in the device flows at
an effective mobility that PSP reduces. PSP's mobility factor is roughly Gmob = 1 + (MUE Eeff)^THEMU + CS
(Qb/(Qb + Qi))^(THECS/2); the last term is Coulomb scattering. In weak and moderate inversion Qi << Qb, so
the Coulomb term tends to CS. The instance's local parameters at this point are printed by ngspice `show`
after `.op` in a one-point deck (VGS = 0.22 V, a scratch run outside the repository): lp_betn = 0.04628
m^2/(V s), which is uo with the length scaling at W/L = 1; lp_cs = 0.3496; lp_mue = 0.783; lp_themu = 1.80;
lp_neff = 2.1e23 m^-3. The effective field from the depletion charge is roughly 0.15 to 0.21 MV/cm (a rough
estimate, surface potential near 0.7 V), so the MUE term is 0.02 to 0.04. Then Gmob = 1.37 to 1.39, and the
effective mobility is 0.04628 / 1.38 = 333 to 338 cm^2/(V s). With that mobility, Ispec = 0.835 to 0.846 uA
per square and IC = 0.118 to 0.120: 4 to 5 % from the table. Part of the rest is the extraction: Ispec is
read where gm/ID = 0.618 of the plateau, at IC = 1. There Cox is lower than eps_ox/tox (quantum-mechanical
and poly-depletion corrections) and the inversion charge adds to the field, so the MUE term is larger than
at the plateau. So the hand calculation with uo alone overestimates Ispec and underestimates IC.

Against the architecture: "ilogsizer: architecture", section 1, gives Ispec about 0.9 to 1.2 uA per square
with toxo = 2.24 nm. That range is the low-field figure (1.14 uA above). The tables give 0.80 uA at tt 27
degC and 0.72 to 0.85 uA over the nine corner and temperature pairs (nMOS, L = 5 um). The same section calls
n = 1.235 (gm/ID = 31.3 /V at 20 nA per square) the weak-inversion plateau. The table gives 31.30 /V at 20
nA per square, the same reading, but the plateau is 31.82 /V (n = 1.2152): 20 nA per square is IC 0.025,
1.6 % down the curve. The same section says Ispec falls about 7 % at 85 degC. The tables give a rise of 0.2 %
from 27 to 85 degC at mos_tt (0.804 to 0.806 uA, nMOS, L = 5 um), so the worst-corner IC at 85 degC comes
from the rise of the bias current, not from a fall of Ispec.

## Plots

The PNGs are generated by docs/gmid_plots.py from tables/*.csv; rerun it after the tables change. All
curves are at VDS = 0.6 V, W = 5 um, bulk = source, channel-current side only (see Equations).

gm/ID against ID/W, one curve per L, mos_tt 27 degC:

![sg13_lv_nmos gm/ID against ID/W per L, tt 27 degC](gmid/gmid_nmos_tt27.png)

![sg13_lv_pmos gm/ID against ID/W per L, tt 27 degC](gmid/gmid_pmos_tt27.png)

gm/ID against ID/W at L = 5 um, the three corners at -40, 27 and 85 degC. The plateau is set by temperature
(1/(n UT)); at one temperature the three corners nearly overlap on this scale:

![sg13_lv_nmos gm/ID at L = 5 um, corners](gmid/gmid_nmos_corners_l5.png)

![sg13_lv_pmos gm/ID at L = 5 um, corners](gmid/gmid_pmos_corners_l5.png)

Slope factor. Left: the local 1/(UT gm/ID) against ID/W at L = 5 um, from IC 0.001 to 10, per corner. It equals
n on the plateau and rises as the device leaves weak inversion. Right: the table's n against L, per corner.
n is highest at L = 0.5 um and flattens above L = 2 um:

![sg13_lv_nmos slope factor](gmid/n_nmos.png)

![sg13_lv_pmos slope factor](gmid/n_pmos.png)

## Wall time

`ilogsizer gmid` on this machine (8 cores), 18 sweeps of 2,130 points, 38,340 points in all, run of
2026-12-22 after the tables landed: 3.65 s with 1 worker, 1.08 s with 4 (the input's count), 0.60 s with 8;
1.87 s with 4 workers under `taskset -c 0-1`. Each sweep takes 0.2 s in ngspice. With the width
table's 30 more devices per sweep (same run day): 1.8 s with 4 workers on 8 cores. With the 3 x 1 um
stack's 9 sweeps (27 in all, run of 2026-12-23 while other jobs loaded the machine to a load average of
8 to 14): 2.6 to 3.8 s with 4 workers, against 2.2 to 2.5 s for the same build without stacks; 9.6 s with
1 worker and 2.5 s with 8. With the two 2 x 10 um stacks' 18 more sweeps (45 in all, run of 2026-12-23
at a load average of 1.2 to 1.6): 3.1 and 4.3 s in two runs with 4 workers. With the three more nMOS
stacks (63 tables, 45 of them stacks, 2026-12-23): 5.6 s with 4 workers on 8 cores, 10.0 s under
`taskset -c 0-1` in the CI run of docs/ci-budget.md.
