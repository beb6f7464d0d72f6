//! Layout rules of SG13G2 used by the device generators, in nm.
//! Source: SG13G2 Layout Rules Rev. 0.4 (the kit's layout-rules document); each constant
//! names its rule. Areas are in nm^2. The last group holds the generators' own choices
//! (pitches, margins, maxima), each with the rules it is made from.

/// Grid rule (section 3.1): every coordinate is a multiple of 5 nm.
pub const GRID: i64 = 5;

// ---- 5.1 NWell ----
/// NW.a: min NWell width.
pub const NW_A: i64 = 620;
/// NW.b1: min PWell width between NWell regions on different nets.
pub const NW_B1: i64 = 1800;
/// NW.c: min NWell enclosure of P+Activ (not in ThickGateOx).
pub const NW_C: i64 = 310;
/// NW.d: min NWell space to external N+Activ (not in ThickGateOx).
pub const NW_D: i64 = 310;
/// NW.e: min NWell enclosure of an NWell tie in N+Activ (not in ThickGateOx).
pub const NW_E: i64 = 240;
/// NW.f: min NWell space to a substrate tie in P+Activ (not in ThickGateOx).
pub const NW_F: i64 = 240;

// ---- 5.3 nBuLay ----
/// NBL.a: min nBuLay width.
pub const NBL_A: i64 = 1000;
/// NBL.c: min PWell width between nBuLay regions on different nets.
pub const NBL_C: i64 = 3200;
/// NBL.d: min PWell width between nBuLay and NWell on different nets.
pub const NBL_D: i64 = 2200;
/// NBL.e: min nBuLay space to unrelated N+Activ.
pub const NBL_E: i64 = 1000;
/// NBL.f: min nBuLay space to unrelated P+Activ.
pub const NBL_F: i64 = 500;

// ---- 5.5 Activ ----
/// Act.a: min Activ width.
pub const ACT_A: i64 = 150;
/// Act.b: min Activ space or notch.
pub const ACT_B: i64 = 210;
/// Act.d: min Activ area (0.122 um^2).
pub const ACT_D_NM2: i64 = 122_000;

// ---- 5.8 GatPoly ----
/// Gat.a1: min GatPoly width for the channel length of a 1.2 V NFET (and Gat.a2, PFET).
pub const GAT_A1: i64 = 130;
/// Gat.b: min GatPoly space or notch.
pub const GAT_B: i64 = 180;
/// Gat.c: min GatPoly extension over Activ (end cap).
pub const GAT_C: i64 = 180;
/// Gat.d: min GatPoly space to Activ.
pub const GAT_D: i64 = 70;

// ---- 5.10 pSD ----
/// pSD.a: min pSD width.
pub const PSD_A: i64 = 310;
/// pSD.c: min pSD enclosure of P+Activ in NWell.
pub const PSD_C: i64 = 180;
/// pSD.c1: min pSD enclosure of P+Activ in PWell.
pub const PSD_C1: i64 = 30;
/// pSD.d: min pSD space to unrelated N+Activ in PWell.
pub const PSD_D: i64 = 180;
/// pSD.d1: min pSD space to N+Activ in NWell.
pub const PSD_D1: i64 = 30;
/// pSD.i: min pSD enclosure of a PFET gate (not in ThickGateOx).
pub const PSD_I: i64 = 300;
/// pSD.j: min pSD space to an NFET gate (not in ThickGateOx).
pub const PSD_J: i64 = 300;
/// pSD.k: min pSD area (0.25 um^2).
pub const PSD_K_NM2: i64 = 250_000;

// ---- 5.14 Cont ----
/// Cnt.a: min and max Cont width.
pub const CNT_A: i64 = 160;
/// Cnt.b: min Cont space.
pub const CNT_B: i64 = 180;
/// Cnt.c: min Activ enclosure of Cont.
pub const CNT_C: i64 = 70;
/// Cnt.d: min GatPoly enclosure of Cont.
pub const CNT_D: i64 = 70;
/// Cnt.e: min space of Cont on GatPoly to Activ.
pub const CNT_E: i64 = 140;
/// Cnt.f: min space of Cont on Activ to GatPoly.
pub const CNT_F: i64 = 110;
/// Cnt.g1: min pSD space to Cont on nSD-Activ.
pub const CNT_G1: i64 = 90;
/// Cnt.g2: min pSD overlap of Cont on pSD-Activ.
pub const CNT_G2: i64 = 90;

// ---- SalBlock, EXTBlock and the rppd resistor ----
/// Sal.c: min SalBlock extension over Activ or GatPoly.
pub const SAL_C: i64 = 200;
/// EXTB.c: min EXTBlock space to pSD.
pub const EXTB_C: i64 = 310;
/// Rppd.a: min GatPoly width of an rppd.
pub const RPPD_A: i64 = 500;
/// Rppd.b (and pSD.n): min pSD enclosure of the rppd's GatPoly.
pub const RPPD_B: i64 = 180;
/// Rppd.c: min and max SalBlock space to the head's Cont.
pub const RPPD_C: i64 = 200;
/// Rppd.d: min EXTBlock enclosure of the rppd's GatPoly.
pub const RPPD_D: i64 = 180;
/// Rppd.e: min SalBlock length, so the least rppd length.
pub const RPPD_E: i64 = 500;

// ---- 5.16 Metal1 ----
/// M1.a: min Metal1 width.
pub const M1_A: i64 = 160;
/// M1.b: min Metal1 space or notch.
pub const M1_B: i64 = 180;
/// M1.c1: min Metal1 endcap enclosure of Cont.
pub const M1_C1: i64 = 50;
/// M1.d: min Metal1 area (0.09 um^2).
pub const M1_D_NM2: i64 = 90_000;
/// M1.e: min Metal1 space when one line is wider than 0.3 um over a run of more than 1 um.
pub const M1_E: i64 = 220;

// ---- 5.17 Metal(n), n = 2 to 5 ----
/// Mn.a: min Metal(n) width.
pub const MN_A: i64 = 200;
/// Mn.b: min Metal(n) space or notch.
pub const MN_B: i64 = 210;
/// Mn.c1: min Metal(n) endcap enclosure of Via(n-1).
pub const MN_C1: i64 = 50;
/// Mn.d: min Metal(n) area (0.144 um^2).
pub const MN_D_NM2: i64 = 144_000;
/// Mn.e: min Metal(n) space when one line is wider than 0.39 um over a run of more than 1 um.
pub const MN_E: i64 = 240;

// ---- 5.19 Via1 and 5.20 Via(n) ----
/// V1.a: min and max Via1 width (Vn.a: the same for Via2 to Via4).
pub const V1_A: i64 = 190;
/// V1.c: min Metal1 enclosure of Via1.
pub const V1_C: i64 = 10;
/// V1.c1: min Metal1 endcap enclosure of Via1.
pub const V1_C1: i64 = 50;

// ---- 5.21 TopVia1 and 5.22 TopMetal1 ----
/// TV1.a: min and max TopVia1 width (the kit's cmim PCell draws Vmim the same size).
pub const TV1_A: i64 = 420;
/// TV1.b: min TopVia1 space.
pub const TV1_B: i64 = 420;
/// TV1.c: min Metal5 enclosure of TopVia1.
pub const TV1_C: i64 = 100;
/// TV1.d: min TopMetal1 enclosure of TopVia1.
pub const TV1_D: i64 = 420;
/// TM1.a: min TopMetal1 width.
pub const TM1_A: i64 = 1640;
/// TM1.b: min TopMetal1 space or notch.
pub const TM1_B: i64 = 1640;

// ---- 6.5 nmosi (nMOS in an isolated PWell) ----
/// nmosi.b: min nBuLay enclosure of Iso-PWell-Activ.
pub const NMOSI_B: i64 = 1240;
/// nmosi.c: min NWell space to Iso-PWell-Activ.
pub const NMOSI_C: i64 = 390;
/// nmosi.d: min width of NWell AND nBuLay forming an unbroken ring.
pub const NMOSI_D: i64 = 620;

// ---- 6.11 MIM ----
/// MIM.a: min MIM width.
pub const MIM_A: i64 = 1140;
/// MIM.b: min MIM space.
pub const MIM_B: i64 = 600;
/// MIM.c: min Metal5 enclosure of MIM.
pub const MIM_C: i64 = 600;
/// MIM.d: min MIM enclosure of TopVia1 (Vmim in the kit's cmim PCell).
pub const MIM_D: i64 = 360;
/// MIM.e: min TopMetal1 space to MIM.
pub const MIM_E: i64 = 600;
/// MIM.f: min MIM area per device (1.30 um^2).
pub const MIM_F_NM2: i128 = 1_300_000;
/// MIM.g: max MIM area per device (5625 um^2).
pub const MIM_G_NM2: i128 = 5_625_000_000;
/// Vmim space inside the MIM: the kit's cmim PCell spacing (0.84 um), wider than TV1.b.
pub const VMIM_SPACE: i64 = 840;

// ---- 7.2 Latch-up ----
/// LU.a: max space from P+Activ in NWell to an nSD-NWell tie.
pub const LU_A: i64 = 20_000;
/// LU.b: max space from N+Activ in PWell to a pSD-PWell tie.
pub const LU_B: i64 = 20_000;

// ---- The generators' own choices ----

/// Activ source/drain extension past the gate: Cnt.c + Cnt.a + Cnt.f (one Cont column).
pub const SD_EXT: i64 = CNT_C + CNT_A + CNT_F;
/// Tap Activ width: one Cont column, Cnt.a + 2 Cnt.c.
pub const TAP_W: i64 = CNT_A + 2 * CNT_C;
/// Min tap Activ length: pSD.k with the pSD.c1 border (0.36 um x 0.75 um > 0.25 um^2).
pub const TAP_MIN_LEN: i64 = 800;
/// Side of a terminal's Metal1 pad (and of each via-stack pad): holds a Via1 (V1.a) with
/// 0.105 um on every side, more than V1.c1 and Mn.c1; area 0.16 um^2 > Mn.d.
pub const TERM_PAD: i64 = 400;
/// Min x distance between two landings of one cell: a Metal2 column (Mn.a 0.2 um wire, a
/// 0.4 um Via1/Via2 pad) on each, with Mn.e 0.24 um between pads and room to spare.
pub const ROUTE_PITCH: i64 = 1000;
/// Empty border inside each cell's prBoundary, around every drawn shape.
pub const CELL_MARGIN: i64 = 500;
/// Gap the placer leaves between the prBoundaries of two cells. Two cells then stand
/// 2 CELL_MARGIN + CELL_GAP = 1.8 um apart, which is NW.b1 (PWell between NWells on
/// different nets: an isolated well's ring next to a pMOS well or another ring). The
/// nBuLay of an isolated well sits 1 um inside its ring, so NBL.c (3.2 um), NBL.d
/// (2.2 um), NBL.e and NBL.f hold too; every other spacing rule is smaller.
pub const CELL_GAP: i64 = NW_B1 - 2 * CELL_MARGIN;
/// Width of the NWell ring of an isolated PWell (drawn as the design review's test cell).
pub const ISO_RING_W: i64 = 2000;
/// nBuLay extension past the ring's hole, under the ring: more than nmosi.d, and with
/// nmosi.c it gives 1.39 um > nmosi.b around the Activ.
pub const ISO_NBL_PAST_HOLE: i64 = 1000;

/// Two isolated wells side by side share one ring wall: the second cell's prBoundary starts
/// this far inside the first's, so that the walls coincide and the two nBuLays, each
/// ISO_NBL_PAST_HOLE under the wall, meet at its middle. Every ring is on the supply, so
/// the rules between NWells or nBuLays on different nets (NW.b1, NBL.c) do not apply, and
/// the joined wall keeps NW.a and the joined nBuLay NBL.a.
pub const ISO_WALL_OVERLAP: i64 = ISO_RING_W + 2 * CELL_MARGIN;

/// Space between neighbouring gates of a stack over their shared Activ: Gat.b. Gat.b1
/// (0.25 um) is for unrelated 3.3 V gates, and the gates of a stack are one net.
pub const STACK_GATE_SPACE: i64 = GAT_B;

/// Min MOS width: one S/D Cont (Cnt.c below, Cnt.a) under the gate pad's Metal1 with
/// M1.b; the generators draw the gate pad over Activ's top edge.
pub const MOS_W_MIN: i64 = 400;
/// Max MOS width of one finger drawn by the generators (one straight Cont column).
pub const MOS_W_MAX: i64 = 50_000;
/// Min MOS length: Gat.a1 (NFET) and Gat.a2 (PFET).
pub const MOS_L_MIN: i64 = GAT_A1;
/// Max MOS length: 10 um, the model's valid range reported by the design review
/// (architecture, section 1); longer devices are stacked segments.
pub const MOS_L_MAX: i64 = 10_000;
/// Min side of a cap_cmim: two Vmim columns (MIM.d, TV1.a, VMIM_SPACE), so that the
/// TopMetal1 plate (TV1.d around them) meets TM1.a.
pub const CMIM_MIN_SIDE: i64 = 2 * MIM_D + 2 * TV1_A + VMIM_SPACE;
/// Max side of a cap_cmim: MIM.g (75 um x 75 um = 5625 um^2).
pub const CMIM_MAX_SIDE: i64 = 75_000;
/// GatPoly space between two neighbouring rppd segments: Gat.b. Each segment's head
/// Metal1 is at most w - 0.04 um wide, so the heads keep 0.22 um, more than M1.b.
pub const RPPD_SPACE: i64 = GAT_B;
/// GatPoly of an rppd head past the SalBlock edge: Rppd.c to the Cont, Cnt.a, and Cnt.d
/// beyond it. Both heads together are the model's lhead (0.86 um).
pub const RPPD_HEAD: i64 = RPPD_C + CNT_A + CNT_D;
/// Largest rppd width and segment length: the kit's own PCell limit (rppd_maxW and
/// rppd_maxL, 1 mm). No layout rule bounds them.
pub const RPPD_MAX: i64 = 1_000_000;
/// Width of a mirror array's guard ring (its Activ and Metal1, and the rail bus over its
/// bottom side): a Cont row keeps Cnt.c with 0.12 um to spare, and a Via1 has 0.105 um of
/// Metal1 and Metal2 on each side (V1.c1, Mn.c1).
pub const RING_W: i64 = 400;
/// Space between the bounding boxes of two arrays side by side. The pMOS array's NWell then
/// stands 1.03 um from an nMOS array's ptap ring (NW.f 0.24 um, NW.d 0.31 um to its N+
/// fingers further in), and every metal keeps Mn.e.
pub const ARRAY_SPACE: i64 = 1000;
