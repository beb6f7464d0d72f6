//! A block drawn from its design file: devices in four rows around one routing channel,
//! the capacitors over the devices. A terminal of the two rows beside the channel goes in
//! a Metal2 column from its Via1 landing to its net's Metal3 track; one of the outer rows or
//! a capacitor goes in a Metal4 line over the inner rows. One track per net; ports are
//! labelled on their tracks.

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
        Kind::Rppd => devices::rppd(&d.name, w, l, d.segments()),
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

/// Rows of devices from the bottom. Rows 1 and 2 face the channel and reach it by Metal2
/// columns; rows 0 and 3 lie beyond them and reach it by Metal4 lines drawn over rows 1
/// and 2, which hold no Metal4.
const ROWS: usize = 4;

/// A Metal4 line from a landing beyond the channel's rows to its net's track.
#[derive(Clone)]
struct Line {
    net: String,
    x: i64,
    y: i64,
    /// A device's landing is lifted to Metal4 by a via stack; a capacitor's lands on Metal4.
    stack: bool,
}

/// Track order constraints of two facing sets of risers (columns or lines): where one from
/// below (net A) and one from above (net B) stand closer than the pitch, A's track must lie
/// under B's. False where two such risers of one net stand apart yet closer than the pitch.
fn facing(below: &[(String, i64)], above: &[(String, i64)], index: &dyn Fn(&str) -> usize, before: &mut [Vec<usize>]) -> bool {
    for (an, ax) in below {
        for (bn, bx) in above {
            let dx = (ax - bx).abs();
            if dx >= COLUMN_PITCH || (an == bn && dx == 0) {
                continue;
            }
            if an == bn {
                return false;
            }
            before[index(bn)].push(index(an));
        }
    }
    true
}

/// Cut points 0 = c0 <= c1 <= c2 <= c3 <= c4 = n of a sequence of cells into ROWS rows,
/// each cut where `cuttable` allows, that give the least box: the widest row times the sum
/// of the rows' heights and `fixed`. A cell's `shared` width is taken off its row unless it
/// starts the row. Of equal boxes, the first found.
fn best_cuts(widths: &[i64], shared: &[i64], heights: &[i64], cuttable: &[bool], fixed: i64) -> Vec<usize> {
    let n = widths.len();
    let row = |a: usize, b: usize| -> (i64, i64) {
        let w = widths[a..b].iter().sum::<i64>() - shared.get(a + 1..b).map_or(0, |s| s.iter().sum());
        (w, heights[a..b].iter().copied().max().unwrap_or(0))
    };
    let mut best: Option<(i128, Vec<usize>)> = None;
    let ok: Vec<usize> = (0..=n).filter(|&k| cuttable[k]).collect();
    for &c1 in &ok {
        for &c2 in ok.iter().filter(|&&c| c >= c1) {
            for &c3 in ok.iter().filter(|&&c| c >= c2) {
                let cuts = vec![0, c1, c2, c3, n];
                let parts: Vec<(i64, i64)> = cuts.windows(2).map(|p| row(p[0], p[1])).collect();
                let w = parts.iter().map(|p| p.0).max().unwrap_or(0);
                let h: i64 = parts.iter().map(|p| p.1).sum::<i64>() + fixed;
                let area = w as i128 * h as i128;
                if best.as_ref().map_or(true, |(a, _)| area < *a) {
                    best = Some((area, cuts));
                }
            }
        }
    }
    best.map(|b| b.1).unwrap_or_else(|| vec![0, n, n, n, n])
}

/// Two risers of one side closer than the pitch, named; None when all keep it.
fn crowded_xs(xs: &[(String, i64)]) -> Option<String> {
    let cols: Vec<Column> = xs.iter().map(|(n, x)| Column { net: n.clone(), x: *x, y: 0, owner: 0 }).collect();
    crowded(&cols)
}

/// Draws the block: the devices in four rows around one routing channel, the capacitors
/// over them.
pub fn build(design: &Design) -> Result<Block> {
    // Terminal name -> net, per device, with the well ring on the supply.
    let mut placed: Vec<Cell> = Vec::new();
    let mut nets_of: Vec<BTreeMap<String, String>> = Vec::new();
    let mut mos: Vec<usize> = Vec::new();
    let mut caps: Vec<usize> = Vec::new();
    for dev in &design.devices {
        let cell = draw_device(dev)?;
        let mut map: BTreeMap<String, String> = design.pins(dev)?.names.into_iter().map(|(t, n)| (t.to_string(), n)).collect();
        map.insert("ring".into(), design.supply.clone());
        for t in &cell.terminals {
            if !map.contains_key(&t.name) {
                bail!("device {}: its cell has a terminal {} that the design does not wire", dev.name, t.name);
            }
        }
        if cell.bbox().is_none() {
            bail!("device {} drew nothing", dev.name);
        }
        if dev.kind == Kind::CapCmim {
            caps.push(placed.len());
        } else {
            mos.push(placed.len());
        }
        placed.push(cell);
        nets_of.push(map);
    }

    let iso = |i: usize| design.devices[i].kind == Kind::NmosIso;
    // Rows in the design's order, cut where the box (widest row by the rows' heights and
    // the channel) comes out least. A cut never falls between two devices of one kind and
    // size, so that matched devices stand side by side. Rows 2 and 3 are mirrored to face
    // the channel.
    let width = |c: &Cell| c.bbox().map(|b| b.width() + rules::CELL_GAP).unwrap_or(0);
    let same_size = |x: &Device, y: &Device| x.kind == y.kind && x.w == y.w && x.l == y.l && x.segments() == y.segments();
    // Runs of matched devices, tallest first (a stable sort keeps the design's order
    // among equals), so that the tall cells share rows.
    let mut groups: Vec<Vec<usize>> = Vec::new();
    for &i in &mos {
        match groups.last_mut() {
            Some(g) if same_size(&design.devices[g[0]], &design.devices[i]) => g.push(i),
            _ => groups.push(vec![i]),
        }
    }
    let tallest = |g: &Vec<usize>| g.iter().map(|&i| placed[i].bbox().unwrap().height()).max().unwrap_or(0);
    groups.sort_by_key(|g| std::cmp::Reverse(tallest(g)));
    let mos: Vec<usize> = groups.concat();
    let widths: Vec<i64> = mos.iter().map(|&i| width(&placed[i])).collect();
    let heights: Vec<i64> = mos.iter().map(|&i| placed[i].bbox().unwrap().height()).collect();
    let same = |a: usize, b: usize| same_size(&design.devices[mos[a]], &design.devices[mos[b]]);
    let cuttable: Vec<bool> = (0..=mos.len()).map(|k| k == 0 || k == mos.len() || !same(k - 1, k)).collect();
    let fixed = (design.nets()?.len() as i64 - 1) * TRACK_PITCH + TRACK_W + 2 * CHANNEL_GAP + 2 * rules::CELL_GAP;
    // A cell's width less what it shares with an isolated well before it in the row.
    let shared: Vec<i64> = (0..mos.len()).map(|k| if k > 0 && iso(mos[k - 1]) && iso(mos[k]) { rules::CELL_GAP + rules::ISO_WALL_OVERLAP } else { 0 }).collect();
    let cuts = best_cuts(&widths, &shared, &heights, &cuttable, fixed);
    let mut rows: Vec<Vec<usize>> = vec![Vec::new(); ROWS];
    let fill = [1usize, 0, 2, 3];
    for (r, pair) in cuts.windows(2).enumerate() {
        rows[fill[r]] = mos[pair[0]..pair[1]].to_vec();
    }
    for &i in rows[2].iter().chain(&rows[3]) {
        placed[i] = placed[i].mirrored_y();
    }
    // A row's cells side by side from x = 0, bottoms at `y`; returns the row's height. Two
    // isolated wells next to each other share one ring wall.
    let lay_row = |placed: &mut Vec<Cell>, row: &[usize], y: i64| -> i64 {
        let mut x = 0;
        let mut h = 0;
        let mut last: Option<usize> = None;
        for &i in row {
            let bb = placed[i].bbox().unwrap();
            if last.is_some_and(|j| iso(j) && iso(i)) {
                x -= rules::CELL_GAP + rules::ISO_WALL_OVERLAP;
            }
            placed[i] = placed[i].shifted(x - bb.x0, y - bb.y0);
            x += bb.width() + rules::CELL_GAP;
            h = h.max(bb.height());
            last = Some(i);
        }
        h
    };
    let h0 = lay_row(&mut placed, &rows[0], 0);
    let y1 = if rows[0].is_empty() { 0 } else { h0 + rules::CELL_GAP };
    let h1 = lay_row(&mut placed, &rows[1], y1);
    let nets = design.nets()?;
    let n_tracks = nets.len() as i64;
    let ch0 = y1 + h1 + CHANNEL_GAP;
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
    let lines_of = |cells: &[usize], placed: &[Cell], stack: bool| -> Vec<Line> {
        columns_of(cells, placed).into_iter().map(|c| Line { net: c.net, x: c.x, y: c.y, stack }).collect()
    };
    let lower_cols = columns_of(&rows[1], &placed);
    let below_lines = lines_of(&rows[0], &placed, true);
    // Within one row every riser reaches into the channel, so any two must keep the pitch.
    for set in [&lower_cols, &columns_of(&rows[0], &placed)] {
        if let Some(e) = crowded(set) {
            bail!("{e}");
        }
    }
    // The upper rows, moved right together in steps of UPPER_STEP until the tracks can be
    // ordered; then the capacitors, moved right in the same steps over the whole block.
    let y2 = ch1 + CHANNEL_GAP;
    let base: Vec<(usize, Cell)> = {
        let mut p = placed.clone();
        let h2 = lay_row(&mut p, &rows[2], y2);
        lay_row(&mut p, &rows[3], y2 + h2 + rules::CELL_GAP);
        rows[2].iter().chain(&rows[3]).map(|&i| (i, p[i].clone())).collect()
    };
    let index = |n: &str| nets.iter().position(|m| m == n).unwrap();
    let xs = |v: &[Column]| -> Vec<(String, i64)> { v.iter().map(|c| (c.net.clone(), c.x)).collect() };
    let lxs = |v: &[Line]| -> Vec<(String, i64)> { v.iter().map(|c| (c.net.clone(), c.x)).collect() };
    let order_of = |upper: &[Column], above: &[Line], below: &[Line]| -> Option<Vec<usize>> {
        let mut before: Vec<Vec<usize>> = vec![Vec::new(); nets.len()];
        if !facing(&xs(&lower_cols), &xs(upper), &index, &mut before) || !facing(&lxs(below), &lxs(above), &index, &mut before) {
            return None;
        }
        track_order(&before)
    };
    let mut found: Option<(Vec<Column>, Vec<Line>)> = None;
    for k in 0..UPPER_TRIES {
        for (i, c) in &base {
            placed[*i] = c.shifted(k * UPPER_STEP, 0);
        }
        let upper = columns_of(&rows[2], &placed);
        let above = lines_of(&rows[3], &placed, true);
        if crowded(&upper).is_some() || crowded_xs(&lxs(&above)).is_some() {
            continue;
        }
        if order_of(&upper, &above, &below_lines).is_some() {
            found = Some((upper, above));
            break;
        }
    }
    let Some((upper_cols, above_rows)) = found else {
        bail!("no offset of the upper rows within {} steps lets the tracks be ordered", UPPER_TRIES);
    };
    // The capacitors over the devices, from the lower-left corner: a capacitor's terminal
    // over the channel's top joins the lines from above, one under it those from below.
    let mut block_box = mos.iter().map(|&i| placed[i].bbox().unwrap()).reduce(|a, b| a.union(&b)).unwrap();
    let mut above = above_rows.clone();
    let mut below = below_lines.clone();
    let mut x_cap = block_box.x0;
    for &i in &caps {
        let bb = placed[i].bbox().unwrap();
        // Bottom-aligned, else top-aligned, else with its terminals just over the channel.
        let clear = |dy: i64| placed[i].terminals.iter().all(|t| t.landing.1 + dy < ch0 - VIA_PAD || t.landing.1 + dy > ch1 + VIA_PAD);
        let lowest = placed[i].terminals.iter().map(|t| t.landing.1).min().unwrap_or(bb.y0);
        let dy = [block_box.y0 - bb.y0, block_box.y1 - bb.y1].into_iter().find(|&dy| clear(dy)).unwrap_or(ch1 + CHANNEL_GAP - lowest);
        let base_cap = placed[i].shifted(x_cap - bb.x0, dy);
        let mut ok = false;
        for k in 0..UPPER_TRIES {
            let c = base_cap.shifted(k * UPPER_STEP, 0);
            let mut a = above.clone();
            let mut b = below.clone();
            for t in &c.terminals {
                let l = Line { net: nets_of[i][&t.name].clone(), x: t.landing.0, y: t.landing.1, stack: false };
                if l.y > ch1 { a.push(l) } else if l.y < ch0 { b.push(l) } else { bail!("capacitor {}: its terminal lands in the channel", design.devices[i].name) }
            }
            if crowded_xs(&lxs(&a)).is_some() || crowded_xs(&lxs(&b)).is_some() || order_of(&upper_cols, &a, &b).is_none() {
                continue;
            }
            placed[i] = c;
            above = a;
            below = b;
            ok = true;
            break;
        }
        if !ok {
            bail!("capacitor {}: no offset within {} steps keeps its Metal4 lines clear", design.devices[i].name, UPPER_TRIES);
        }
        let cb = placed[i].bbox().unwrap();
        x_cap = cb.x1 + rules::MIM_B;
        block_box = block_box.union(&cb);
    }
    let order = order_of(&upper_cols, &above, &below).expect("the order was found above");
    let mut columns = lower_cols.clone();
    columns.extend(upper_cols);
    let mut lines = below;
    lines.extend(above);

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
    // Metal4 lines: a device's landing lifted by Via1 to Via3, the line, Via3 onto the track.
    for l in &lines {
        let ty = ty_of(&l.net);
        if l.stack {
            // The pads reach toward the channel, long enough for Mn.d.
            let half = VIA_PAD / 2;
            let pad = if ty > l.y { Rect::new(l.x - half, l.y - half, l.x + half, l.y - half + STACK_PAD_LEN) } else { Rect::new(l.x - half, l.y + half - STACK_PAD_LEN, l.x + half, l.y + half) };
            top.add(layers::VIA1, Rect::centred(l.x, l.y, VIA, VIA));
            for (via, metal) in [(layers::VIA2, layers::METAL2), (layers::VIA3, layers::METAL3)] {
                top.add(metal, pad);
                top.add(via, Rect::centred(l.x, l.y, VIA, VIA));
            }
        }
        let ext = VIA_PAD / 2;
        top.add(layers::METAL4, Rect::new(l.x - COLUMN_W / 2, l.y.min(ty) - ext, l.x + COLUMN_W / 2, l.y.max(ty) + ext));
        top.add(layers::VIA3, Rect::centred(l.x, ty, VIA, VIA));
        top.add(layers::METAL3, Rect::centred(l.x, ty, VIA_PAD, VIA_PAD));
    }
    // Tracks: each from its leftmost to its rightmost riser.
    let mut pins = Vec::new();
    for (n, net) in nets.iter().enumerate() {
        let k = track_of[n];
        let xs: Vec<i64> = columns.iter().filter(|c| &c.net == net).map(|c| c.x).chain(lines.iter().filter(|l| &l.net == net).map(|l| l.x)).collect();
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
    use super::{best_cuts, crowded, facing, track_order, Column};
    use crate::kit::layers;
    use crate::kit::route::{COLUMN_PITCH, STACK_PAD_LEN, VIA_PAD};
    use crate::kit::rules::{GRID, ISO_NBL_PAST_HOLE, ISO_RING_W, ISO_WALL_OVERLAP, MN_D_NM2};
    use crate::layout::devices;

    #[test]
    fn the_least_box_is_cut_in_either_order() {
        // Two tall cells and six short ones: the tall pair shares a row.
        let w = [10, 10, 10, 10, 10, 10, 10, 10];
        let h = [30, 30, 5, 5, 5, 5, 5, 5];
        let cut = best_cuts(&w, &[0; 8], &h, &[true; 9], 0);
        assert_eq!(cut, vec![0, 2, 4, 6, 8]);
        let (rw, rh): (Vec<i64>, Vec<i64>) = (w.iter().rev().copied().collect(), h.iter().rev().copied().collect());
        assert_eq!(best_cuts(&rw, &[0; 8], &rh, &[true; 9], 0), vec![0, 2, 4, 6, 8]);
        // A cut that may not fall between the tall cells moves the pair into one row.
        let mut ok = [true; 9];
        ok[2] = false;
        let cut = best_cuts(&w, &[0; 8], &h, &ok, 0);
        assert!(!cut.contains(&2), "{cut:?}");
        // Width shared with the cell before it comes off its row.
        let shared = [0, 5, 0, 0, 0, 0, 0, 0];
        assert_eq!(best_cuts(&w, &shared, &h, &[true; 9], 0), vec![0, 2, 4, 6, 8]);
    }

    #[test]
    fn facing_risers_one_nm_inside_the_pitch_order_their_tracks() {
        let index = |n: &str| ["A", "B"].iter().position(|m| *m == n).unwrap();
        let r = |n: &str, x: i64| (n.to_string(), x);
        let mut before = vec![Vec::new(); 2];
        assert!(facing(&[r("A", 0)], &[r("B", COLUMN_PITCH)], &index, &mut before));
        assert!(before.iter().all(|b| b.is_empty()));
        assert!(facing(&[r("A", 0)], &[r("B", COLUMN_PITCH - 1)], &index, &mut before));
        assert_eq!(before[1], vec![0]);
        // One net: the same x joins, a near miss cannot be drawn.
        assert!(facing(&[r("A", 0)], &[r("A", 0)], &index, &mut vec![Vec::new(); 2]));
        assert!(!facing(&[r("A", 0)], &[r("A", 1)], &index, &mut vec![Vec::new(); 2]));
    }

    #[test]
    fn a_stack_pad_holds_mn_d_and_five_nm_less_does_not() {
        assert!(VIA_PAD * STACK_PAD_LEN >= MN_D_NM2);
        assert!(VIA_PAD * (STACK_PAD_LEN - GRID) < MN_D_NM2);
    }

    #[test]
    fn two_isolated_wells_share_one_wall_and_one_grid_step_less_leaves_a_gap() {
        let a = devices::nmos_iso("a", 2000, 3000, 1).unwrap();
        let b = devices::nmos_iso("b", 2000, 3000, 1).unwrap();
        let (ba, bb) = (a.bbox().unwrap(), b.bbox().unwrap());
        assert_eq!(2 * ISO_NBL_PAST_HOLE, ISO_RING_W);
        let nbl = |c: &crate::layout::geom::Cell| *c.on(layers::NBULAY).next().unwrap();
        let wall = |c: &crate::layout::geom::Cell| c.on(layers::NWELL).map(|r| (r.x0, r.x1)).fold((i64::MAX, i64::MIN), |m, r| (m.0.min(r.0), m.1.max(r.1)));
        for (overlap, touch) in [(ISO_WALL_OVERLAP, true), (ISO_WALL_OVERLAP - GRID, false)] {
            let b2 = b.shifted(ba.x1 - overlap - bb.x0, 0);
            let (wa, wb) = (wall(&a), wall(&b2));
            assert_eq!(wb.0 == wa.1 - ISO_RING_W, touch, "walls at overlap {overlap}");
            assert_eq!(nbl(&b2).x0 == nbl(&a).x1, touch, "nBuLays at overlap {overlap}");
            if !touch {
                assert_eq!(nbl(&b2).x0 - nbl(&a).x1, GRID);
            }
        }
    }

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
