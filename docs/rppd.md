# rppd

## The rppd resistor

The PTAT reference's resistor is an rppd drawn as straight segments in series, joined in
Metal1. A bent rppd that no PCell drew extracts up to 2 w long per bend, which on a serpentine
of 137 bends is +10 % of R (design review, R6). Each straight segment extracts as exactly
its drawn length, so R follows the kit's formula segment by segment. A design file gives the
device as:

    [[device]]
    name = "R1"
    type = "rppd"
    segments = 63
    w = 0.5
    l = 20.0
    plus = "NR"
    minus = "VSS"

`w` and `l` are each segment's width and length in um, and `segments` (1 to 128) is the
count in series. The netlist holds one kit rppd a segment, from plus to minus on the inner
nets R1_s1 to R1_s62, each with no bend:

    XR1_1 NR R1_s1 VSS rppd w=0.5u l=20u b=0
    XR1_2 R1_s1 R1_s2 VSS rppd w=0.5u l=20u b=0
    ...
    XR1_63 R1_s62 VSS VSS rppd w=0.5u l=20u b=0

The third terminal (bn) is the body, which is always the design's ground net. The resistor
is drawn on the substrate with no well, as the kit's PCell draws it, and Magic takes the
terminal from the well under the body, which is the substrate. A design file therefore gives
no bulk net. Note that `b=0` is the kit's bend count, not the bulk. A single segment is one
instance named XR1. A design net named like an inner net (in any case) is refused, as for
stacks, and so is a block named like a kit device (a block named rppd would call itself).

### How it is drawn

Each segment is a vertical GatPoly bar, w wide. Its body is l long and carries PolyRes
(128/0), the rppd marker of the kit's LVS deck. A head of 0.43 um at each end holds one row
of 0.16 um Conts exactly 0.2 um past the body, with 0.07 um of GatPoly beyond them. The two
heads together are the model's lhead of 0.86 um. One SalBlock rectangle covers exactly the
bodies, from y = 0 to l, and reaches 0.2 um past the outer bars. pSD and EXTBlock are one
equal rectangle around all the GatPoly, reaching 0.2 um past the outer bars and 0.18 um past
the heads.
The tool draws EXTBlock itself, which Magic would leave out if it wrote the GDS. No contact
bar is drawn, and at w = 0.5 um each head has one Cont.

Neighbouring bars are joined in Metal1, alternately over the top and the bottom heads, so the
bends of the meander are Metal1 and the current runs through the whole of every body. The
bottom head of the first bar is plus. The free head of the last bar is minus, at the top for an
odd count and at the bottom for an even one. Each terminal's pad is centred half a route pitch
(0.5 um) outside the centre of its bar, so that plus and minus keep a full route pitch even for
one segment. The cell has its own ptap to the left, which ties the substrate under the resistor
to ground wherever the tiler places it. Its pSD stands at least 0.31 um from the EXTBlock. As
with the other generators, every shape keeps 0.5 um from the prBoundary.

| rule | value | what it sets |
|---|---|---|
| Rppd.a | 0.5 um | least w |
| Rppd.e | 0.5 um | least l (the SalBlock length) |
| Rppd.c | 0.2 um, min and max | Cont to SalBlock edge |
| Sal.c | 0.2 um | SalBlock past the outer bars |
| Rppd.b, pSD.n | 0.18 um | pSD around the GatPoly |
| Rppd.d | 0.18 um | EXTBlock around the GatPoly |
| EXTB.c | 0.31 um | ptap's pSD to EXTBlock |
| Gat.b | 0.18 um | space between bars, so the pitch is w + 0.18 um |
| M1.b | 0.18 um | space between head Metal1 of bars not joined (0.22 um is left) |

Gat.b sets the pitch, 0.68 um at w = 0.5 um. The head Metal1 is at most w - 0.04 um wide, so
Metal1 and the Conts have room to spare. The tool bounds w and l at the kit PCell's limit of
1 mm.

The block tiler places the cell in a row like a MOS device and routes its three terminals
(b, plus and minus) as it routes a MOS device's. A row is as tall as its tallest cell, and
the tiler sorts the tallest devices first so that they share rows, so a 22 um resistor beside
short devices usually gets a row of its own.

The size that lowpass2's budget counts, 63 segments of 20 um at 0.5 um:

| part | width | height | area |
|---|---|---|---|
| resistor (pSD and EXTBlock) | 43.06 um | 21.22 um | 913.7 um^2 |
| cell with its ptap and margin (prBoundary) | 45.56 um | 22.32 um | 1,016.9 um^2 |
| block rppd63 with its routing channel | 46.715 um | 26.12 um | 1,220.2 um^2 |

The budget ("The equation sizer (first order)", section "Budget of lowpass2") counts 1,095 um^2
for the same resistor at a pitch of 0.8 um and 0.86 um of head at each end. The drawn one is a
pitch of 0.68 um and 0.61 um past each end of the body (head and implant).

### The R formula

The subckt rppd passes weff = w + 0.006 um to res_rppd, and res_rppd's r3_cmc model widens
it once more by its own xw = 0.006 um. Each end then adds rzspec / w, with rzspec =
35 ohm um. With no bend, one segment at sheet resistance rsh is

    R = rsh l / (w + 0.012 um) + 2 x 35 ohm um / w

At tt (rsh = 260 ohm/sq), w = 0.5 um and l = 20 um this is 10,156.25 + 140 = 10,296.25 ohm. The
head length enters only the model's capacitance. The sizer reads every number from the kit's
resistor model files and computes R with `Rppd::segment_ohm`. Note that the formula with weff
alone gives 10,416.7 ohm, 1.17 % high, which is more than the check allows, so both width
offsets must be kept.

### The check

The R read from the extracted netlist must be the formula's within 1 % at tt 27 degC. We ran
signoff's extraction (`signoff extract`) on scratch configurations of three test designs
from tests/cases/designs, then an ngspice operating point of each extracted netlist with the
kit's typical resistor models at 27 degC and a test current into one end of the resistor.
Magic wrote every segment as `rppd l=20u w=0.5u` (or `l=10u`), with no bend.

| design | segments | formula | extracted, ngspice at 1 nA | at 100 nA | difference |
|---|---|---|---|---|---|
| rppd4 | 4 of 20 um | 41,185.0 ohm | 41,185.0 ohm | 41,185.0 ohm | 0.000 % |
| rppd63 | 63 of 20 um | 648,663.8 ohm | 648,663.8 ohm | 648,663.8 ohm | 0.000 % |
| rppd_mos | 3 of 10 um | 15,654.4 ohm | 15,652.0 ohm | 15,652.1 ohm | -0.015 % |

In rppd_mos the nMOS diode and the pMOS sit on the resistor's nets, switched off, and their
leakage accounts for the small difference. The cargo test
`the_models_r_is_the_formulas_within_one_percent` runs the netlister's rppd4 through ngspice
in the same way and holds it to the formula within 1 %. It does not extract the layout, which
only signoff does. The generator's read-back test holds every drawn body to exactly l between
its heads, under a SalBlock of exactly l.

For lowpass2's reference, the budget's 2,514 squares (653.6 kohm at 260 ohm/sq) give 63
segments. By the formula those are 648.7 kohm, 0.76 % less, because the budget counts
squares at rsh alone. The reference's sizer should choose the count with the formula.

The same scratch configurations ran signoff's drc, lvs, pex and lef checks (`signoff run
--only drc,lvs,pex,lef`):

| design | drc | lvs | pex | lef |
|---|---|---|---|---|
| rppd4 | no violation | 4 devices and 3 ports match | 16.0 fF of wiring | 3 pins, 6.595 um x 26.12 um |
| rppd63 | no violation | 63 devices and 3 ports match | 187.4 fF of wiring | 3 pins, 46.715 um x 26.12 um |
| rppd_mos | no violation | 5 devices and 4 ports match | 13.0 fF of wiring | 4 pins, 5.23 um x 26.99 um |

A fourth scratch design with three segments at w = 2 um, one at the least l of 0.5 um and two
at w = 0.505 um passed the same four checks, and Magic wrote each segment at its drawn w and
l. The drc check ran the kit's KLayout decks, including the one that holds the Rppd, Sal and
EXTB rules. Netgen merges the series segments on both sides before it compares them. Magic's
netlist gives each body a capacitance node of its own (a floating net tied to ground by
1e15 ohm). The wiring figure includes the capacitance on those nodes, such as about 1.5 fF
between two neighbouring bodies of 20 um, but it reaches no terminal. The model carries the
body's own capacitance to bn.
