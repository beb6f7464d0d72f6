//! GDS in and out through gds21. A cell is written flat, one boundary per rectangle,
//! with fixed dates so that two builds of one design give the same bytes.

use std::path::Path;

use anyhow::{anyhow, bail, Result};
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};

use super::geom::{Cell, Label, Rect, Shape};
use crate::kit::layers::{self, Layer};

fn fixed_dates() -> GdsDateTimes {
    let t = chrono::NaiveDate::from_ymd_opt(2026, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: t, accessed: t }
}

fn to_i32(v: i64) -> Result<i32> {
    i32::try_from(v).map_err(|_| anyhow!("coordinate {v} nm does not fit GDS's 32 bits"))
}

/// The GDS library of one flat cell.
pub fn library(cell: &Cell) -> Result<GdsLibrary> {
    let mut lib = GdsLibrary::new(format!("{}_lib", cell.name));
    lib.dates = fixed_dates();
    let mut st = GdsStruct::new(cell.name.clone());
    st.dates = fixed_dates();
    for s in &cell.shapes {
        let r = s.rect;
        if r.width() <= 0 || r.height() <= 0 {
            bail!("{}: empty rectangle on {}", cell.name, s.layer.name);
        }
        let pts = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
        let mut xy = Vec::with_capacity(5);
        for (x, y) in pts {
            xy.push(GdsPoint::new(to_i32(x)?, to_i32(y)?));
        }
        st.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: s.layer.layer,
            datatype: s.layer.datatype,
            xy,
            ..Default::default()
        }));
    }
    for l in &cell.labels {
        st.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: l.text.clone(),
            layer: l.layer.layer,
            texttype: l.layer.datatype,
            xy: GdsPoint::new(to_i32(l.x)?, to_i32(l.y)?),
            ..Default::default()
        }));
    }
    lib.structs.push(st);
    Ok(lib)
}

/// Writes the cell to `path` through a temporary file, so that a failed run leaves no
/// half-written GDS where a later step would read it.
pub fn write(cell: &Cell, path: &Path) -> Result<()> {
    let lib = library(cell)?;
    crate::write_atomic(path, |tmp| lib.save(tmp).map_err(|e| anyhow!("writing {}: {e:?}", tmp.display())))
}

/// Every rectangle and label of the named structure of a GDS file, for tests and
/// the array check. A boundary that is not an axis-aligned rectangle is an error.
pub fn read(path: &Path, cell: &str) -> Result<Cell> {
    let lib = GdsLibrary::load(path).map_err(|e| anyhow!("reading {}: not a GDS library that gds21 reads ({e:?})", path.display()))?;
    let unit = lib.units.db_unit();
    if (unit - 1e-9).abs() > 1e-15 {
        bail!("{}: a database unit of {unit:e} m, where 1 nm is read", path.display());
    }
    let st = lib
        .structs
        .iter()
        .find(|s| s.name == cell)
        .ok_or_else(|| anyhow!("{}: no structure named {cell}", path.display()))?;
    let mut out = Cell::new(cell);
    for e in &st.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
                let (x0, x1) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
                let (y0, y1) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
                let rect = b.xy.len() == 5
                    && b.xy.iter().all(|p| (p.x as i64 == x0 || p.x as i64 == x1) && (p.y as i64 == y0 || p.y as i64 == y1));
                if !rect {
                    bail!("{}: a boundary on {}/{} is not a rectangle", path.display(), b.layer, b.datatype);
                }
                out.shapes.push(Shape { layer: layer_of(b.layer, b.datatype), rect: Rect::new(x0, y0, x1, y1) });
            }
            GdsElement::GdsTextElem(t) => out.labels.push(Label {
                layer: layer_of(t.layer, t.texttype),
                text: t.string.clone(),
                x: t.xy.x as i64,
                y: t.xy.y as i64,
            }),
            _ => bail!("{}: {cell} holds an element other than a boundary or a text", path.display()),
        }
    }
    Ok(out)
}

/// The kit layer with this number and datatype, or an unnamed one.
pub fn layer_of(layer: i16, datatype: i16) -> Layer {
    layers::ALL
        .iter()
        .copied()
        .find(|l| l.layer == layer && l.datatype == datatype)
        .unwrap_or(Layer { layer, datatype, name: "unnamed" })
}
