# The state-space compiler

`ilogsizer compile NAME` turns a filter's state space into cells of lowpass1's proven
construction and writes the block's design database, build/NAME/design.toml. The sizer fills
the database's sizes, and the netlister and the tiler read it. The method is the exponential
state-space synthesis of "Design and Implementation of Current Mode Filters Using Log Domain
Techniques", sections 4.2 and 4.3, with the thesis's VT replaced by n UT (the plan, section 1).

## From (A, B, C, D) to cells

The source is a block's design file with a `[filter]` table:

    [filter]
    butterworth = 2          # or a = [[...]], b = [...], c = [...], d = 0.0
    caps = [2.0, 1.0]        # the states' capacitors, relative
    fc_hz = 93e3             # optional: the compiler sets the capacitors itself
    sizes_from = "lowpass1"  # with fc_hz: the block whose sizing gives sizes and unit
    corners = [["tt", 27], ...]

A and B are in units of w0, C and D are numbers: x' = w0 (A x + B u), y = C x + D u. A named
Butterworth of order 1 or 2 is the thesis's cascade (for order 2, x1' = -x2 + u and
x2' = x1 - sqrt(2) x2, y = x2). Each state x_i is a current, Is exp(V_i / (n UT)), on a grounded
capacitor C_i, so that the current into the capacitor is

    C_i n UT x_i' / x_i = sum_j C_i n UT w0 A_ij x_j / x_i + C_i n UT w0 B_i u / x_i

and each term of the sum is one cell.

**Scaling.** A similar state space realizes the same H(s) with other bias currents. The compiler
takes the one in which every state carries the input bias at DC (x_i scaled by 1 / X_i, with
X = -A^-1 B at u = 1). Every loop device then runs at the same current density at the design
point, so at the same IC, VGS and VDS, and each node's terms balance at DC. The output device's
ratio is C_j X_j. For the order-2 Butterworth this gives

| row | A | B | C |
|---|---|---|---|
| x1 | 0, -0.7071 | 0.7071 | 0 |
| x2 | 1.4142, -1.4142 | 0 | 1 |

**Bias.** A term's bias is C_i |entry| in units of the capacitors' ratio. The least is the unit
current I, so that every bias is a ratio of the unit. With C1 = 2 C2 all four biases of the
Butterworth come out equal, which is the thesis's Id = I01 = I02 = I03 with Q = 1 / sqrt(2).

**Cells.** Each term becomes one kind of cell.

| entry | cell | devices (lowpass1's names) | bias pins |
|---|---|---|---|
| input | input | MIN (loop), its diode cascode MCI, the FVF of MSH1, MPD1, MPB1 and MCC1 | IIN |
| B_i > 0, A_ij > 0 | coupling from the input or state j into state i | M2, a level-shifted diode (MC2, MSH2, MB2) on the far node at the bias, fed by MF3; M3 on the near node with M2's gate and its cascode MC3; the bias sunk again from the far node by MF2 and MF2C | IF2 (into the pin), IF3 (out of it) |
| A_ij < 0 | subtraction from state i in proportion to state j | a coupling from state j into the cell's own node GS; MSE, gated like an output device on state i's follower, holds that coupling's M3 at x_i through the diode cascode MSCE; MSHS (a follower matched to the states') takes GS down to GS2; MSD, gated there, sinks the result from state i through its diode cascode MSCD | those of its coupling |
| A_ii < 0 | constant loss of state i | MF1 with its cascode MF1C, mirrored from MF1D and MF1CD | IF1 (into the pin) |
| state | state i | the capacitor C_i; the follower MSHO, MPDO, MPBO, MCCO where the output or a subtraction reads the state | |
| C_j > 0 | output | MOUT (loop) on the state's follower output, its cascode MCO gated on the state node | IOUT |

Every loop device (MIN, MOUT, M2, M3, MSE, MSD) has the loop construction (w_in, l_in, n_in
segments), so that one loop never mixes constructions (design review R15). The followers all
have one size and carry 10/12 of the first coupling's bias, mirrored from its IF3 pin, so that
they cancel in every loop. A kind that appears more than once tags its devices and nets with
its entry (M2_B1, M2_A21, N5_X1); where it appears once the names are lowpass1's.

The subtraction is the one new construction. We need a current I x_j / x_i out of node i, and
an nMOS with its source on node i can only push current in. The cell therefore computes the
gate voltage of a grounded sink: a coupling from state j sets GS one VGS of (I x_j / x_i) above
a follower shift, because its M3 is held at x_i by MSE. The first cut copied x_i into the cell
through a 1:1 pMOS mirror of 12 um x 18 um devices instead. By hand that mirror's pole lies
near 200 kHz (about 2.5 uS over 2 pF of gate), inside the filter's band, and the schematic gave
f3db 58.1 kHz against 93 kHz and 8.1 dB from a Butterworth at tt 27 degC
(`signoff sim signoff/lowpass2.toml ac --corner tt`, first cut). The present cell keeps every
signal node at a follower's or a level-shifted diode's impedance.

Devices are placed by band (the loop's front, the couplings, the nMOS sinks, the pMOS sources,
the compensation, the capacitors) and then by slot, so that equal devices of several cells
stand side by side. For lowpass1 this order is exactly its hand-drawn order.

## Translinear loops

The compiler traces every loop of gate-source junctions among the loop devices and followers: a
spanning tree grown from VSS, and one loop for each junction that closes a cycle. Each loop must
hold the rule of the thesis's section 2.2: as many clockwise as counter-clockwise junctions of
each polarity, and equal products of I / (W/L) both ways at the design point. W/L is kept as a
number times the sizer's variables, so that a ratio that depends on a size not yet chosen is
refused too. A junction that closes no loop (a loop the cells left open) is refused as well. A
loop that breaks the rule stops the compile with its devices named.

| block | clockwise | counter-clockwise |
|---|---|---|
| lowpass1 | MIN MSH1 M2 | M3 MSHO MOUT |
| lowpass2 | MIN MSH1 M2_B1 | M3_B1 MSHO_X1 MSE |
| lowpass2 | MOUT MSHO_X2 M2_A12 | M3_A12 MSHS MSD |
| lowpass2 | MSE MSHO_X1 M2_A21 | M3_A21 MSHO_X2 MOUT |

## The transfer function

The compiler derives H(s) from the cells' own node equations, not from the thesis's formulas.
With x_i = X_i (1 + xi_i), a coupling from node j into node i with bias I adds
I (X_j / X_i)(xi_j - xi_i) to node i, a subtraction the same with the sign turned, a constant
loss nothing, and the capacitor takes C_i n UT s xi_i. The output device of ratio k gives
k X_j xi_j. The node equations stack into xi' = M xi + b xi_u, and H(s) = o^T (sI - M)^-1 b is
expanded by the method of Faddeev and LeVerrier. At unit currents and capacitors the result
must equal the scaled state space's own C adj(sI - A) B / det(sI - A), and the compile stops if
it does not.

In the thesis's terms (I01 the coupling a21, I02 the input coupling b1, I03 the subtraction a12,
Id the loss a22) the derived H(s) reads as equation 4.47, so w0 = sqrt(I01 I03) /
(sqrt(C1 C2) n UT), Q = sqrt(C2 / C1) sqrt(I01 I03) / Id and the DC gain is I02 / I03; a first
order state gives w0 = I01 / (C n UT) and a1 = I02 / I01 (section 4.3.1). tests/compiler.rs
holds the compiled figures to those equations at one point each within 0.1 %, the second-order
one with unequal currents. A first-order state scaled to the input bias always has I02 = I01,
so its gain goes into the output device's width (b = 2 draws MOUT at 2 w_in).

The thesis's example of section 4.3.8 (C1 = C2 = 30 pF, every current 50 uA) gives f0 =
10.26 MHz and Q = 1 by equations 4.48 and 4.49 with VT = 25.85 mV. The thesis prints 6 MHz as
the theoretical cut-off and 5.57 MHz simulated. The compiler is held to the equations, not to
the printed figure.

Where the source gives fc_hz, the compiler reads n UT of the loop construction from the gm/ID
tables at the unit current and 0.3 V of VDS at each corner, sets each state's capacitance for fc
at the first corner, draws it as MIM units of cap_cmim (typical), and writes the predicted f0,
Q, f3db, DC gain and attenuation at 1 MHz for every corner into the database,
build/NAME/predict.csv and docs/NAME-compiled.md. The prediction counts the MIM alone. The
node's parasitics are the next sizer's.

## The design database

The database is a design file in the format of designs/ptat.toml (ports, devices with roles and
nets, sizes as numbers or as the sizer's variables) with what the compiler adds: the scaled
state space and H(s) (`[compiled]`), every bias as a ratio of the unit (`[[bias]]`), each
device's design current where it is a fixed ratio, the loop junctions, the loops (`[[loop]]`),
the predictions (`[[prediction]]`) and, where the sizes come from another block, `[sizes]`. It
records its source's fingerprint, and every reader refuses a database older than its source.
A hand-drawn block (ptat) is its own database.

The database is the floor of the house. The compiler writes it, the sizer fills it, and the
netlister and the tiler read it. No room below the sizer imports it: the design reads a
sizing's variables through its own reader, cap_cmim's model is read by the kit's module, and
the array compiler no longer calls the unit sizer (the sizer's `unit::load` sizes the units
and then reads the description).

## lowpass1 from its state space

lowpass1's source is x' = w0 (-x + u), y = x with one capacitor: one input, one coupling (b1),
one state with its loss (a11) and its follower, and one output, 29 devices in one loop. Built
from it, lowpass1 is the same block.

| view | against the hand-drawn design file | run |
|---|---|---|
| GDS | byte for byte the same | `make all` on this commit and on 3697cc9, compared with cmp |
| LEF | the same | same runs |
| sizing (build/lowpass1/sizing.json, docs/lowpass1-sizing.md) | the same point and report | same runs |
| netlist | one comment differs | same runs |
| signoff | the same 12 spec items, every value equal | `signoff run signoff/lowpass1.toml` on both, report.json compared |

The comment is C1's role. The hand-drawn file said "state capacitor, 5.41 pF", a value from
before the sizer set C1 (its MIM is 4.65 pF and the state node 4.83 pF at tt 27 degC). The
compiled role gives the value only where the compiler sets the capacitor (lowpass2).

## lowpass2's core at schematic level

lowpass2's source is the order-2 Butterworth with C1 = 2 C2, fc 93 kHz at tt 27 degC, and
lowpass1's device sizes and unit current (100 nA). The compiler builds 66 devices in seven cells
and three loops, and sets C1 = 7.345 pF and C2 = 3.673 pF (one MIM square each, 69.925 um and
49.43 um). Its bias is fed at pins by the benches, as lowpass1's is: IF1_X2, IF2_A12, IF2_A21
and IF2_B1 take the unit into the pin, IF3_A12, IF3_A21 and IF3_B1 give it out.

| corner | n UT (mV) | predicted f3db (kHz) | measured f3db (kHz) | ratio | DC gain (dB) | att. at 1 MHz (dB) | from a Butterworth (dB) |
|---|---|---|---|---|---|---|---|
| tt 27 degC | 32.95 | 92.99 | 95.25 | 1.024 | -0.39 | 40.97 | 0.24 |
| ss -40 degC | 25.71 | 119.17 | 117.51 | 0.986 | -0.53 | 37.48 | 0.29 |
| ff 85 degC | 39.34 | 77.88 | 77.47 | 0.995 | -1.00 | 44.42 | 1.46 |

Measured: `signoff run signoff/lowpass2.toml` of 2026-12-23 on the schematic (benches/lowpass2/ac.sp
and op.sp). Over all 27 corner points of the specification:

| row | limit | schematic | state |
|---|---|---|---|
| idd | <= 2.5 uA | 1.766 to 1.817 uA, the pin currents included | met |
| f3db | 70 to 130 kHz | 70.7 to 134.2 kHz | missed at -40 degC with RC low (bias at pins) |
| gain_dc | -1 to +1 dB | -1.003 to -0.332 dB | missed at ff 85 degC |
| att_1mhz | >= 36 dB | 34.48 to 46.45 dB | missed at -40 degC with RC low |
| gain_sigma | <= 0.5 dB | 0.683 dB (40 samples, tt) | missed |
| f3db_track (own) | 0.95 to 1.05 | 0.986 to 1.024 at the three points | met |
| bw_shape (own) | <= 0.5 dB | 0.24, 0.29, 1.46 dB at the three points | missed at ff 85 degC |

With cap_cmim low at 85 degC (design review R19) the attenuation at 1 MHz reads 41.99 dB at tt
and 42.37 dB at ff. The op bench gives every loop device's IC at most 0.0485 (ss -40 degC) and
the least VDS margin of the saturated devices 30.8 mV (ff 85 degC).

The misses are listed on signoff/pending with their reasons. With the bias fixed at pins, fc
goes as 1 / (n UT): the PTAT bias that makes it flat comes with the bias distribution. The DC
gain at ff 85 degC and the shape there follow from lowpass1's sizes, whose loop drain voltages
spread at 85 degC (XMIN at 45.6 mV over 4 UT against XMOUT at 94.7 mV) and whose parasitic poles
lift the response from 400 kHz to 1 MHz. The sigma needs matching area. Both are the next
sizer's work.

## What was not run

The core was not laid out or extracted, its bias does not come from ptat and the arrays, and
its faults are not built. The compiler's predictions count no parasitic capacitance and no
node pole. The predictions at the RC corners are not written, so f3db_ratio is printed at
typical RC only.
