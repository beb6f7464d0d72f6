//! SG13G2 layer map: (GDS layer, datatype) pairs from the kit's layout-rules document,
//! section "Layer table" (SG13G2 Layout Rules Rev. 0.4) and libs.tech/klayout/tech/sg13g2.map.

/// A drawn layer: GDS layer number and datatype.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub layer: i16,
    pub datatype: i16,
    pub name: &'static str,
}

const fn l(layer: i16, datatype: i16, name: &'static str) -> Layer {
    Layer { layer, datatype, name }
}

pub const ACTIV: Layer = l(1, 0, "Activ");
pub const GATPOLY: Layer = l(5, 0, "GatPoly");
pub const CONT: Layer = l(6, 0, "Cont");
pub const NSD: Layer = l(7, 0, "nSD");
pub const METAL1: Layer = l(8, 0, "Metal1");
pub const METAL1_PIN: Layer = l(8, 2, "Metal1.pin");
pub const METAL1_TEXT: Layer = l(8, 25, "Metal1.text");
pub const PSD: Layer = l(14, 0, "pSD");
pub const METAL2: Layer = l(10, 0, "Metal2");
pub const METAL2_PIN: Layer = l(10, 2, "Metal2.pin");
pub const METAL2_TEXT: Layer = l(10, 25, "Metal2.text");
pub const VIA1: Layer = l(19, 0, "Via1");
pub const SALBLOCK: Layer = l(28, 0, "SalBlock");
pub const VIA2: Layer = l(29, 0, "Via2");
pub const METAL3: Layer = l(30, 0, "Metal3");
pub const METAL3_PIN: Layer = l(30, 2, "Metal3.pin");
pub const METAL3_TEXT: Layer = l(30, 25, "Metal3.text");
pub const NWELL: Layer = l(31, 0, "NWell");
pub const NBULAY: Layer = l(32, 0, "nBuLay");
pub const MIM: Layer = l(36, 0, "MIM");
pub const VIA3: Layer = l(49, 0, "Via3");
pub const METAL4: Layer = l(50, 0, "Metal4");
pub const VIA4: Layer = l(66, 0, "Via4");
pub const METAL5: Layer = l(67, 0, "Metal5");
pub const TOPVIA1: Layer = l(125, 0, "TopVia1");
pub const TOPMETAL1: Layer = l(126, 0, "TopMetal1");
pub const VMIM: Layer = l(129, 0, "Vmim");
pub const EXTBLOCK: Layer = l(111, 0, "EXTBlock");
pub const POLYRES: Layer = l(128, 0, "PolyRes");
pub const TEXT: Layer = l(63, 0, "TEXT");
/// The cell outline each generator draws (prBoundary, 189/4).
pub const PR_BOUNDARY: Layer = l(189, 4, "prBoundary");

/// Every layer the tiler draws.
pub const ALL: &[Layer] = &[
    ACTIV, GATPOLY, CONT, NSD, METAL1, METAL1_PIN, METAL1_TEXT, PSD, METAL2, METAL2_PIN, METAL2_TEXT, VIA1,
    SALBLOCK, VIA2, METAL3, METAL3_PIN, METAL3_TEXT, NWELL, NBULAY, MIM, VIA3, METAL4, VIA4, METAL5, TOPVIA1,
    TOPMETAL1, VMIM, EXTBLOCK, POLYRES, TEXT, PR_BOUNDARY,
];
