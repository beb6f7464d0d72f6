//! A block drawn from its design file: devices in a row under a routing channel, the
//! capacitors in a row over it. Each terminal goes in a Metal2 column from its Via1
//! landing to its net's Metal3 track, one track per net; ports are labelled on their
//! tracks.

use std::collections::BTreeMap;

use anyhow::{bail, Result};

use super::devices;
use super::geom::{Cell, Label, Rect};
use crate::design::{Design, Device, Kind};
use crate::kit::layers::{self, Layer};
use crate::kit::route::*;
use crate::kit::rules;

/// A drawn block: the flat cell and its port shapes (for the LEF).
#[derive(Debug, Clone)]
pub struct Block {
    pub cell: Cell,
    /// Port name, layer and the pin rectangle.
    pub pins: Vec<(String, Layer, Rect)>,
}

impl Block {
    pub fn bbox(&self) -> Rect { self.cell.bbox().expect("a block has shapes") }
    pub fn area_um2(&self) -> f64 { self.bbox().area_nm2() as f64 * 1e-6 }
}

/// um to nm, on the kit's 5 nm grid; off-grid sizes are an error.
pub fn nm(v: f64, what: &str) -> Result<i64> {
    let n = (v * 1000.0).round() as i64;
    if ((v * 1000.0) - n as f64).abs() > 1e-6 || n % rules::GRID != 0 {
        bail!("{what} = {v} um is off the kit's {} nm grid", rules::GRID);
    }
    Ok(n)
}

/// One device's cell, from its generator.
pub fn draw_device(d: &Device) -> Result<Cell> {
    let w = nm(d.w, &format!("{}: w", d.name))?;
    let l = nm(d.l, &format!("{}: l", d.name))?;
    match d.kind {
        Kind::Nmos => devices::nmos(&d.name, w, l, d.segments()),
        Kind::NmosIso => devices::nmos_iso(&d.name, w, l, d.segments()),
        Kind::Pmos => devices::pmos(&d.name, w, l, d.segments()),
        Kind::CapCmim => devices::cap_cmim_array(&d.name, w, l, d.units()),
    }
}

#[derive(Clone)]
struct Column {
    net: String,
    x: i64,
    y: i64,
    /// The cell the column starts in (its own Metal2 there is allowed).
    owner: usize,
}

/// Draws the block.
pub fn build(design: &Design) -> Result<Block> {
    // Terminal name -> net, per device, with the well ring on the supply.
    let mut placed: Vec<Cell> = Vec::new();
    let mut nets_of: Vec<BTreeMap<String, String>> = Vec::new();
    let mut lower: Vec<usize> = Vec::new();
    let mut upper: Vec<usize> = Vec::new();
    for dev in &design.devices {
        let cell = draw_device(dev)?;
        let mut map: BTreeMap<String, String> = design.pins(dev)?.names.into_iter().map(|(t, n)| (t.to_string(), n)).collect();
        map.insert("ring".into(), design.supply.clone());
        for t in &cell.terminals {
            if !map.contains_key(&t.name) {
                bail!("device {}: its cell has a terminal {} that the design does not wire", dev.name, t.name);
            }
        }
        if dev.kind == Kind::CapCmim { upper.push(placed.len()) } else { lower.push(placed.len()) }
        placed.push(cell);
        nets_of.push(map);
    }
    // Rows: the capacitors and the later devices over the channel (mirrored, so that
    // their landings look down at it), the first devices under it, split so that the
    // two rows are about as wide. Within a row, the design's order from left to right.
    let width = |i: usize| placed[i].bbox().map(|b| b.width() + rules::CELL_GAP).unwrap_or(0);
    let total: i64 = (0..placed.len()).map(width).sum();
    let mut lower_w = 0;
    let mut moved = Vec::new();
    for &i in &lower {
        if lower_w >= total / 2 {
            moved.push(i);
        } else {
            lower_w += width(i);
        }
    }
    lower.retain(|i| !moved.contains(i));
    upper.splice(0..0, moved);
    for &i in &upper {
        placed[i] = placed[i].mirrored_y();
    }
    for i in 0..placed.len() {
        if placed[i].bbox().is_none() {
            bail!("device {} drew nothing", design.devices[i].name);
        }
    }
    // Lower row, bottoms at y = 0.
    let mut x = 0;
    let mut row_top = 0;
    for &i in &lower {
        let bb = placed[i].bbox().unwrap();
        placed[i] = placed[i].shifted(x - bb.x0, -bb.y0);
        x += bb.width() + rules::CELL_GAP;
        row_top = row_top.max(bb.height());
    }
    let nets = design.nets()?;
    let n_tracks = nets.len() as i64;
    let ch0 = row_top + CHANNEL_GAP;
    let track_y = |k: usize| ch0 + TRACK_W / 2 + k as i64 * TRACK_PITCH;
    let ch1 = ch0 + (n_tracks - 1) * TRACK_PITCH + TRACK_W;
    let columns_of = |cells: &[usize], placed: &[Cell]| -> Vec<Column> {
        let mut out = Vec::new();
        for &i in cells {
            for t in &placed[i].terminals {
                out.push(Column { net: nets_of[i][&t.name].clone(), x: t.landing.0, y: t.landing.1, owner: i });
            }
        }
        out
    };
    let lower_cols = columns_of(&lower, &placed);
    // Within one row every column reaches into the channel, so any two must keep the pitch.
    if let Some(e) = crowded(&lower_cols) {
        bail!("{e}");
    }
    // Upper row, bottoms above the channel, moved right in steps of UPPER_STEP until the
    // tracks can be ordered: where a lower column (net A) and an upper column (net B)
    // stand closer than the pitch, A's track must lie under B's, so the two columns
    // never share a height. The first offset whose constraints have an order wins.
    let upper_base: Vec<Cell> = {
        let mut x = 0;
        upper.iter().map(|&i| {
            let bb = placed[i].bbox().unwrap();
            let c = placed[i].shifted(x - bb.x0, ch1 + CHANNEL_GAP - bb.y0);
            x += bb.width() + rules::CELL_GAP;
            c
        }).collect()
    };
    let index = |n: &str| nets.iter().position(|m| m == n).unwrap();
    let mut found: Option<(Vec<usize>, Vec<Column>)> = None;
    for k in 0..UPPER_TRIES {
        for (j, &i) in upper.iter().enumerate() {
            placed[i] = upper_base[j].shifted(k * UPPER_STEP, 0);
        }
        let upper_cols = columns_of(&upper, &placed);
        let mut before: Vec<Vec<usize>> = vec![Vec::new(); nets.len()];
        let mut ok = true;
        for a in &lower_cols {
            for b in &upper_cols {
                let dx = (a.x - b.x).abs();
                if dx >= COLUMN_PITCH || (a.net == b.net && dx == 0) {
                    continue;
                }
                if a.net == b.net {
                    ok = false;
                    break;
                }
                before[index(&b.net)].push(index(&a.net));
            }
        }
        if !ok {
            continue;
        }
        if let Some(order) = track_order(&before) {
            let mut cols = lower_cols.clone();
            cols.extend(upper_cols);
            found = Some((order, cols));
            break;
        }
    }
    let Some((order, columns)) = found else {
        if let Some(e) = crowded(&columns_of(&upper, &placed)) {
            bail!("{e}");
        }
        bail!("no offset of the upper row within {} steps lets the tracks be ordered", UPPER_TRIES);
    };
    // order[k] is the net on track k.
    let mut track_of = vec![0usize; nets.len()];
    for (k, &n) in order.iter().enumerate() {
        track_of[n] = k;
    }
    let ty_of = |net: &str| track_y(track_of[index(net)]);
    let mut top = Cell::new(&design.name);
    for cell in &placed {
        top.shapes.extend(cell.shapes.iter().cloned());
    }
    // Draw columns and check each against the cells' own Metal2.
    let keep = METAL_SPACE;
    for c in &columns {
        let ty = ty_of(&c.net);
        let half = COLUMN_W / 2;
        let ext = VIA_PAD / 2;
        let col = Rect::new(c.x - half, c.y.min(ty) - ext, c.x + half, c.y.max(ty) + ext);
        for (j, cell) in placed.iter().enumerate() {
            for m2 in cell.on(layers::METAL2) {
                let own = j == c.owner && m2.contains(&Rect::centred(c.x, c.y, VIA, VIA));
                if !own && m2.overlaps(&col.grow(keep)) {
                    bail!("the Metal2 column of net {} at x = {} nm runs into Metal2 of device {}", c.net, c.x, design.devices[j].name);
                }
            }
        }
        top.add(layers::VIA1, Rect::centred(c.x, c.y, VIA, VIA));
        top.add(layers::METAL2, col);
        top.add(layers::VIA2, Rect::centred(c.x, ty, VIA, VIA));
        top.add(layers::METAL3, Rect::centred(c.x, ty, VIA_PAD, VIA_PAD));
    }
    // Tracks: each from its leftmost to its rightmost column.
    let mut pins = Vec::new();
    for (n, net) in nets.iter().enumerate() {
        let k = track_of[n];
        let xs: Vec<i64> = columns.iter().filter(|c| &c.net == net).map(|c| c.x).collect();
        if xs.is_empty() {
            bail!("net {net} reaches no terminal that the cells draw");
        }
        let (x0, mut x1) = (*xs.iter().min().unwrap() - VIA_PAD / 2, *xs.iter().max().unwrap() + VIA_PAD / 2);
        if x1 - x0 < TRACK_MIN_LEN {
            x1 = x0 + TRACK_MIN_LEN;
        }
        let y = track_y(k);
        let r = Rect::new(x0, y - TRACK_W / 2, x1, y + TRACK_W / 2);
        top.add(layers::METAL3, r);
        if design.ports.contains(net) {
            top.add(layers::METAL3_PIN, r);
            for layer in [layers::METAL3_PIN, layers::METAL3_TEXT] {
                top.labels.push(Label { layer, text: net.clone(), x: (x0 + x1) / 2, y });
            }
            pins.push((net.clone(), layers::METAL3, r));
        }
    }
    // Origin at the lower-left corner of the bounding box.
    let bb = top.bbox().unwrap();
    let top = top.shifted(-bb.x0, -bb.y0);
    let pins = pins.into_iter().map(|(n, l, r)| (n, l, r.shift(-bb.x0, -bb.y0))).collect();
    Ok(Block { cell: top, pins })
}

/// Two columns of one row closer than the column pitch, named; None when all keep it.
fn crowded(cols: &[Column]) -> Option<String> {
    for (a, ca) in cols.iter().enumerate() {
        for cb in cols.iter().skip(a + 1) {
            if (ca.x - cb.x).abs() < COLUMN_PITCH {
                return Some(format!("terminals at x = {} nm and {} nm (nets {} and {}) are closer than the column pitch {} nm",
                    ca.x, cb.x, ca.net, cb.net, COLUMN_PITCH));
            }
        }
    }
    None
}

/// Tracks from the bottom up: `before[n]` lists the nets whose tracks must lie under net
/// n's. Kahn's order, taking the lowest index first, so the result is fixed; None when
/// the constraints form a cycle.
fn track_order(before: &[Vec<usize>]) -> Option<Vec<usize>> {
    let n = before.len();
    let mut indeg = vec![0usize; n];
    let mut after: Vec<Vec<usize>> = vec![Vec::new(); n];
    for (b, list) in before.iter().enumerate() {
        let mut l = list.clone();
        l.sort_unstable();
        l.dedup();
        for a in l {
            after[a].push(b);
            indeg[b] += 1;
        }
    }
    let mut ready: std::collections::BTreeSet<usize> = (0..n).filter(|&i| indeg[i] == 0).collect();
    let mut out = Vec::with_capacity(n);
    while let Some(&i) = ready.iter().next() {
        ready.remove(&i);
        out.push(i);
        for &b in &after[i] {
            indeg[b] -= 1;
            if indeg[b] == 0 {
                ready.insert(b);
            }
        }
    }
    (out.len() == n).then_some(out)
}

#[cfg(test)]
mod tests {
    use super::{crowded, track_order, Column};
    use crate::kit::route::COLUMN_PITCH;

    fn col(net: &str, x: i64) -> Column { Column { net: net.into(), x, y: 0, owner: 0 } }

    #[test]
    fn columns_one_nm_inside_the_pitch_are_crowded_in_either_order() {
        assert!(crowded(&[col("A", 0), col("B", COLUMN_PITCH)]).is_none());
        assert!(crowded(&[col("A", 0), col("B", COLUMN_PITCH - 1)]).is_some());
        assert!(crowded(&[col("B", COLUMN_PITCH - 1), col("A", 0)]).is_some());
        assert!(crowded(&[col("A", 5000), col("B", 0), col("C", 5000 + COLUMN_PITCH - 1)]).is_some());
    }

    #[test]
    fn tracks_follow_their_constraints_and_a_cycle_has_no_order() {
        // Net 0 must lie over net 2, net 2 over net 1.
        let before = vec![vec![2], vec![], vec![1]];
        assert_eq!(track_order(&before), Some(vec![1, 2, 0]));
        // No constraint: the nets' own order.
        assert_eq!(track_order(&[vec![], vec![], vec![]]), Some(vec![0, 1, 2]));
        // 0 over 1 and 1 over 0.
        assert_eq!(track_order(&[vec![1], vec![0]]), None);
    }
}
