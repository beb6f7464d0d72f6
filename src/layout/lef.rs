//! The block's LEF abstract, through lef21: size, each port's pin on its metal, and every
//! other metal shape as an obstruction.

use std::path::Path;
use std::str::FromStr;

use anyhow::{anyhow, Context, Result};
use lef21::{
    LefBlockClassType, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};
use rust_decimal::Decimal;

use super::block::Block;
use crate::kit::layers::{self, Layer};

/// Metal layers and their LEF names (the kit's technology LEF).
const METALS: &[(Layer, &str)] = &[
    (layers::METAL1, "Metal1"),
    (layers::METAL2, "Metal2"),
    (layers::METAL3, "Metal3"),
    (layers::METAL4, "Metal4"),
    (layers::METAL5, "Metal5"),
    (layers::TOPMETAL1, "TopMetal1"),
];

fn um(v: i64) -> Decimal {
    Decimal::from_str(&format!("{}.{:03}", v / 1000, (v % 1000).abs())).map(|d| if v < 0 { -d } else { d }).unwrap()
}

fn rect(r: &lef21::LefPoint, s: &lef21::LefPoint) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(r.clone(), s.clone()))
}

fn pt(x: i64, y: i64) -> LefPoint { LefPoint::new(um(x), um(y)) }

/// The LEF library holding the block's macro.
pub fn library(b: &Block, supply: &str, ground: &str) -> Result<LefLibrary> {
    let bb = b.bbox();
    let mut m = LefMacro::new(b.cell.name.clone());
    m.class = Some(LefMacroClass::Block { tp: None::<LefBlockClassType> });
    m.origin = Some(pt(0, 0));
    m.size = Some((um(bb.width()), um(bb.height())));
    for (name, layer, r) in &b.pins {
        let lname = METALS.iter().find(|(l, _)| l == layer).map(|(_, n)| *n).ok_or_else(|| anyhow!("pin {name} on no metal"))?;
        let mut p = LefPin::default();
        p.name = name.clone();
        p.direction = Some(LefPinDirection::Inout);
        p.use_ = Some(if name == supply { LefPinUse::Power } else if name == ground { LefPinUse::Ground } else { LefPinUse::Signal });
        let mut g = LefLayerGeometries::default();
        g.layer_name = lname.to_string();
        g.geometries.push(rect(&pt(r.x0, r.y0), &pt(r.x1, r.y1)));
        let mut port = LefPort::default();
        port.layers.push(g);
        p.ports.push(port);
        m.pins.push(p);
    }
    // Every metal shape that is not a pin is an obstruction, in drawing order.
    for (layer, lname) in METALS {
        let mut g = LefLayerGeometries::default();
        g.layer_name = lname.to_string();
        for r in b.cell.on(*layer) {
            if b.pins.iter().any(|(_, l, p)| l == layer && p == r) {
                continue;
            }
            g.geometries.push(rect(&pt(r.x0, r.y0), &pt(r.x1, r.y1)));
        }
        if !g.geometries.is_empty() {
            m.obs.push(g);
        }
    }
    let mut lib = LefLibrary::new();
    lib.version = Some(Decimal::from_str("5.8").unwrap());
    lib.macros.push(m);
    Ok(lib)
}

/// Writes the LEF to `path` through a temporary file.
pub fn write(b: &Block, supply: &str, ground: &str, path: &Path) -> Result<()> {
    let lib = library(b, supply, ground)?;
    let text = lib.to_string().map_err(|e| anyhow!("LEF of {}: {e:?}", b.cell.name))?;
    crate::write_atomic(path, |tmp| std::fs::write(tmp, &text).with_context(|| format!("writing {}", tmp.display())))
}
