## The array check

`ilogsizer check-array NAME` reads the GDS of an array block (build/gds/NAME.gds, or the
file given with `--gds`) and judges it against designs/NAME.toml. It sizes the units, places
them and runs the tiler in memory the same way `ilogsizer array` does, so it knows the slot
of every finger and dummy and the gates each slot must hold. The GDS is only read. The check
fails when a dummy of the placement is missing or not tied off, or when the guard ring is
missing, open, on the wrong implant or not tied to its rail. Each failure is printed on a
line of its own with the array's name and the place, and the command then exits non-zero.
An array that passes gets one line. On mirrors it prints:

    mirp: 21 dummies tied to VDD, ring closed on VDD
    mirn: 22 dummies tied to VSS, ring closed on VSS

`make check-array` runs it on every block in ARRAYS, and `make check` runs that target
after `test`. A missing or unreadable GDS, a GDS without the block's top cell or in a
database unit other than 1 nm, and a description that does not parse are errors, never a
pass.

### Nets

The check traces nets in the flat cell (src/checks/nets.rs). Activ, GatPoly and Metal1 to
TopMetal1 conduct. Two shapes of one layer are joined when they overlap or share a length
of edge, and shapes that meet at a corner only are not. A Cont joins the Activ and GatPoly
it overlaps to Metal1, and each via joins the metals below and above it in the same way.
Every Activ rectangle is split along x by each GatPoly that crosses it from bottom edge to
top edge, so a device's source and drain are separate pieces and its channel conducts
nothing. The substrate and the wells do not conduct, so a dummy or a ring that reaches its
rail only through the bulk is not tied.

The rail is VSS for an nMOS array and VDD for a pMOS array, as the description's `ground`
and `supply` name them. Its net is the net under its labels on the Metal1 to Metal3 pin or
text layers. When the rail has no label, when a label lies on no metal, or when its labels
lie on two nets that are not joined, that is a failure and no tie of the array is judged.
The dummies' gates and the ring are still checked.

### Dummies

Every dummy slot of the placement is checked, the dummy ring and any dummy inside the
grid (mirp's centre, for one). A gate is Activ AND GatPoly. The gates that overlap the slot
must be exactly the finger's gates at that slot, to the nanometre in place and size. A
slot with no gate is reported as missing, and a slot with other gates gives their sizes
against the finger's. For a dummy with the right gates, its gate poly, its source (the
Activ piece left of its first gate) and its drain (the piece right of its last gate) must
all be on the rail's net. A terminal on another net is named by that net's labels, or as
a net with no label.

The place is given as row and column from the lower left (as in placement/NAME.txt, whose
bottom row is row 0), where that slot lies on the grid, and the centre of its gates:

    mirn: dummy at row 0, column 0 (lower-left corner) at (45.210, 6.410) um: missing, no gate in its slot
    mirn: dummy at row 0, column 1 (bottom of column 1) at (55.990, 6.410) um: its source is on a net with no label, not VSS

### Guard ring

Tap Activ is Activ that no GatPoly overlaps, taken in pieces that touch. The guard ring is
every such piece that reaches into the ring's band, the 0.4 um (RING_W) around the array's
grid. When there is none, the ring is missing. When there are several, the ring is broken.
One piece must close around the whole grid. We flood the outside across the cells between
the piece's edges, diagonals included, and the ring is open when the flood reaches the
grid. An open ring is reported by the parts of each side of the band that hold no tap
Activ, for example:

    mirn: the guard ring does not close around the grid, its right side lacks tap Activ from (125.560, 0.430) to (125.960, 61.780) um

The ring of an nMOS array must lie under pSD and outside NWell (ptap), and the ring of a
pMOS array inside NWell and outside pSD (ntap). Coverage is all that is judged here, and
the enclosures are left to the design rules. Finally the ring's net must be the rail's.

### Result on mirrors

The check was run on build/gds/mirrors.gds as `make all` builds it on this branch, and on
two copies cut with KLayout.

| GDS | mirp | mirn |
|---|---|---|
| build/gds/mirrors.gds | 21 dummies tied to VDD, ring closed on VDD | 22 dummies tied to VSS, ring closed on VSS |
| mirn's ring Activ deleted | passes | no guard ring |
| mirn's ring Activ deleted on the right side only | passes | the right side lacks tap Activ from (125.560, 0.430) to (125.960, 61.780) um |
| every shape near mirn's lowest, leftmost gate deleted | passes | the dummy at row 0, column 0 is missing, and the next dummy's gate, source and drain are on a net with no label (its source Via1 was inside the cut) |

### Tests

tests/array_check.rs draws the cases of tests/cases/arrays/designs (mirn, mirp, mirfixed,
mirstack, with fixed units) in memory, writes them to GDS, reads them back and cuts the
copy. The good arrays pass. A dummy removed at the left and right end of a row, the bottom
and top of a column, two corners and mirp's centre each gives exactly one line that names
that slot. Cutting a dummy's gate tie, its drain tie, or its source Via1 fails on the
terminals that float, and a drain taken to NIN is named as on NIN. A gate 5 nm shorter than
the finger's fails. The ring removed, one side 5 nm short, a band slit 5 nm wide and two
slits (two pieces) fail, while a band drawn as two abutting halves, or 5 nm short at an
outer corner, passes. Removing every Via1 from the ring to the rail bus fails, and one left
in place passes. pSD or NWell shrunk to the ring's edge passes and 5 nm further fails, and
NWell over the nMOS ring or pSD over the pMOS ring fails. The rails' labels exchanged fail
both arrays of mirfixed, each against its own rail, and a second VSS label on NIN fails
whether it comes first or last. Reversing the order of the shapes and labels changes no
result. Through the command, the check is run on a good GDS, on a patched copy, on a
missing file, on text, on an empty file, on a GDS of another cell, on one in 10 nm units,
on an empty cell, on a garbled or missing description and on a GDS older than its
description. src/checks/nets.rs and src/checks/array.rs hold short tests of the tracer,
the enclosure and the coverage.

### Limits

The check follows the tiler. It takes the slots and the finger's gates from the same code
that drew the GDS, so a slot that the tiler itself puts in the wrong place is not seen. It
does not check the active fingers, the dummies' implants or wells, any spacing or
enclosure rule, or a short between a port and the rail (a dummy on a net that carries both
NIN and VSS is on the rail). Those are left to the sign-off's drc and lvs. An Activ is split
only by GatPoly that crosses it in y, which is how the generators draw every gate.
