//! The mirror arrays' tiler: each array's fingers on its placement's grid, the dummies tied
//! to the rail, a guard ring around them, and the rails, gates and drains routed. The arrays
//! of one description stand side by side in one flat cell.

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{anyhow, bail, Result};

use super::block::{nm, Block};
use super::devices;
use super::geom::{Cell, Label, Rect};
use crate::array::place::{Placement, Slot};
use crate::array::{Array, Description, Polarity};
use crate::kit::layers::{self, Layer};
use crate::kit::route::*;
use crate::kit::rules::*;

/// One finger's cell, from the device generator.
pub fn finger_cell(a: &Array) -> Result<Cell> {
    let w = nm(a.unit.finger_w(), &format!("array {}: finger w", a.name))?;
    let l = nm(a.unit.l, &format!("array {}: l", a.name))?;
    let name = format!("{}_finger", a.name);
    match a.polarity {
        Polarity::Nmos => devices::nmos(&name, w, l, a.unit.segments),
        Polarity::Pmos => devices::pmos(&name, w, l, a.unit.segments),
    }
}

/// A finger as the tiler lays it: the generator's shapes without the prBoundary, the
/// same with the dummy's ties, the pitch and the landings.
struct Finger {
    active: Cell,
    dummy: Cell,
    pitch: (i64, i64),
    tap: (i64, i64),
    s: (i64, i64),
    g: (i64, i64),
    d: (i64, i64),
}


/// The gates of a cell: Activ AND GatPoly.
pub fn gates(c: &Cell) -> Vec<Rect> {
    let mut out = Vec::new();
    for a in c.on(layers::ACTIV) {
        for p in c.on(layers::GATPOLY) {
            let r = Rect { x0: a.x0.max(p.x0), y0: a.y0.max(p.y0), x1: a.x1.min(p.x1), y1: a.y1.min(p.y1) };
            if r.x0 < r.x1 && r.y0 < r.y1 {
                out.push(r);
            }
        }
    }
    out
}

fn finger(a: &Array) -> Result<Finger> {
    let cell = finger_cell(a)?;
    let bound = *cell.on(layers::PR_BOUNDARY).next().ok_or_else(|| anyhow!("array {}: the finger has no prBoundary", a.name))?;
    let landing = |t: &str| cell.terminal(t).map(|x| x.landing).ok_or_else(|| anyhow!("array {}: the finger has no terminal {t}", a.name));
    let (tap, s, g, d) = (landing("b")?, landing("s")?, landing("g")?, landing("d")?);
    let mut active = cell.clone();
    active.shapes.retain(|x| x.layer != layers::PR_BOUNDARY);
    let dummy = tie_off(&active)?;
    Ok(Finger { active, dummy, pitch: (bound.width(), bound.height()), tap, s, g, d })
}

/// A dummy: the finger with its drain joined to its source by a Metal1 bar under the
/// channel, and its gate pad joined to the source strip's top.
fn tie_off(f: &Cell) -> Result<Cell> {
    let pad = |n: &str| f.terminal(n).map(|t| t.metal1).ok_or_else(|| anyhow!("{}: no terminal {n}", f.name));
    let (s_pad, d_pad, g_pad) = (pad("s")?, pad("d")?, pad("g")?);
    let gs = gates(f);
    let first = gs.iter().map(|r| r.x0).min().ok_or_else(|| anyhow!("{}: no gate", f.name))?;
    let last = gs.iter().map(|r| r.x1).max().unwrap();
    let device = *f.on(layers::ACTIV).find(|a| a.contains(&gs[0])).unwrap();
    let strip = |left: bool| -> Result<Rect> {
        let conts: Vec<Rect> = f.on(layers::CONT).filter(|c| device.contains(c) && if left { c.x1 <= first } else { c.x0 >= last }).copied().collect();
        f.on(layers::METAL1)
            .filter(|m| !conts.is_empty() && conts.iter().all(|c| m.contains(c)))
            .min_by_key(|m| m.width())
            .copied()
            .ok_or_else(|| anyhow!("{}: no Metal1 strip over the {} Conts", f.name, if left { "source" } else { "drain" }))
    };
    let (s_strip, d_strip) = (strip(true)?, strip(false)?);
    let mut out = f.clone();

    // Source to drain under the channel. A pad that ends less than M1.b above the strips'
    // foot would leave a notch over the bar, so the bar then drops to M1.b under the pad.
    let foot = s_strip.y0.min(d_strip.y0);
    let rise = s_pad.y0.min(d_pad.y0) - foot;
    let top = if rise > 0 && rise < M1_B { foot + rise - M1_B } else { foot };
    out.add(layers::METAL1, Rect::new(s_strip.x0.min(s_pad.x0), top - M1_A, d_strip.x1.max(d_pad.x1), top));
    if top < foot {
        out.add(layers::METAL1, Rect::new(s_strip.x0, top - M1_A, s_strip.x1, foot + M1_A));
        out.add(layers::METAL1, Rect::new(d_strip.x0, top - M1_A, d_strip.x1, foot + M1_A));
    }

    // Source to gate pad
    out.add(layers::METAL1, Rect::new(s_strip.x0, s_strip.y0, s_strip.x1, g_pad.y1));
    out.add(layers::METAL1, Rect::new(s_strip.x0, g_pad.y0, g_pad.cx(), g_pad.y1));
    Ok(out)
}

fn via(cell: &mut Cell, layer: Layer, (x, y): (i64, i64)) { cell.add(layer, Rect::centred(x, y, VIA, VIA)); }

/// One array drawn on its own, grid origin at (0, 0).
struct Drawn {
    cell: Cell,
    pins: Vec<(String, Layer, Rect)>,
    rail: String,
    /// The rail bus over the ring's bottom side.
    bus: Rect,
    pitch: (i64, i64),
    /// A finger's gates, relative to its slot.
    gates: Vec<Rect>,
}

fn label(cell: &mut Cell, pins: &mut Vec<(String, Layer, Rect)>, net: &str, metal: Layer, r: Rect) {
    let (pin, text) = if metal == layers::METAL2 { (layers::METAL2_PIN, layers::METAL2_TEXT) } else { (layers::METAL3_PIN, layers::METAL3_TEXT) };
    cell.add(pin, r);
    for layer in [pin, text] {
        cell.labels.push(Label { layer, text: net.to_string(), x: r.cx(), y: r.cy() });
    }
    pins.push((net.to_string(), metal, r));
}

fn draw_array(d: &Description, a: &Array, p: &Placement) -> Result<Drawn> {
    let f = finger(a)?;
    let (pw, ph) = f.pitch;
    let (rows, cols) = (p.rows, p.cols);
    if rows < 3 || cols < 3 || p.slots.len() != rows * cols {
        bail!("array {}: a placement of {rows} x {cols} with {} slots has no dummy ring", a.name, p.slots.len());
    }
    let group_at = |r: usize, c: usize| match p.at(r, c) {
        Slot::Finger { group, .. } => Some(group),
        Slot::Dummy => None,
    };
    for r in 0..rows {
        for c in 0..cols {
            let edge = r == 0 || c == 0 || r == rows - 1 || c == cols - 1;
            match group_at(r, c) {
                Some(_) if edge => bail!("array {}: the placement puts a finger in the dummy ring at row {r}, column {c}", a.name),
                Some(g) if g >= a.groups.len() => bail!("array {}: the placement names group {g} of {}", a.name, a.groups.len()),
                _ => {}
            }
        }
    }
    let at = |r: usize, c: usize, (x, y): (i64, i64)| (c as i64 * pw + x, r as i64 * ph + y);
    let rail = a.rail(&d.supply, &d.ground).to_string();
    let mut top = Cell::new(&a.name);
    let mut pins = Vec::new();

    // Fingers and dummies
    for r in 0..rows {
        for c in 0..cols {
            let src = if group_at(r, c).is_some() { &f.active } else { &f.dummy };
            top.shapes.extend(src.shifted(c as i64 * pw, r as i64 * ph).shapes);
        }
    }

    // Guard ring: bottom, top, left, right
    let inner = Rect::new(0, 0, cols as i64 * pw, rows as i64 * ph);
    let outer = inner.grow(RING_W);
    let bands = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    for b in &bands {
        top.add(layers::ACTIV, *b);
        top.add(layers::METAL1, *b);
    }
    for b in &bands[..2] {
        devices::cont_line(&mut top, true, b.cy(), outer.x0 + CNT_C, outer.x1 - CNT_C);
    }
    for b in &bands[2..] {
        devices::cont_line(&mut top, false, b.cx(), inner.y0 + CNT_C, inner.y1 - CNT_C);
    }
    match a.polarity {
        Polarity::Nmos => {
            for b in &bands {
                top.add(layers::PSD, b.grow(PSD_C1));
            }
        }
        // One well over every finger and the ring; the fingers' own wells merge into it.
        Polarity::Pmos => top.add(layers::NWELL, outer.grow(NW_E)),
    }

    // Source and tap lines down to the rail bus
    let bus = bands[0];
    top.add(layers::METAL2, bus);
    for c in 0..cols {
        for t in [f.tap, f.s] {
            let (x, y_top) = at(rows - 1, c, t);
            top.add(layers::METAL2, Rect::new(x - COLUMN_W / 2, bus.y0, x + COLUMN_W / 2, y_top + VIA_PAD / 2));
            via(&mut top, layers::VIA1, (x, bus.cy()));
            for r in 0..rows {
                via(&mut top, layers::VIA1, at(r, c, t));
            }
        }
    }

    // Gate lines up to the gate bus over the ring's top side
    let y_gate = bands[1].cy();
    let line_x = |g: usize| at(rows - 1, cols - 1, (CELL_MARGIN + COLUMN_W / 2 + g as i64 * COLUMN_PITCH, 0)).0;
    let gate_cols: Vec<usize> = (0..cols).filter(|&c| (0..rows).any(|r| group_at(r, c).is_some())).collect();
    for &c in &gate_cols {
        let (x, y0) = at(0, c, f.g);
        top.add(layers::METAL2, Rect::new(x - COLUMN_W / 2, y0 - VIA_PAD / 2, x + COLUMN_W / 2, y_gate + COLUMN_W / 2));
        for r in (0..rows).filter(|&r| group_at(r, c).is_some()) {
            via(&mut top, layers::VIA1, at(r, c, f.g));
        }
    }
    let x_first = at(0, gate_cols[0], f.g).0;
    top.add(layers::METAL2, Rect::new(x_first - COLUMN_W / 2, y_gate - COLUMN_W / 2, line_x(0) + VIA_PAD / 2, y_gate + COLUMN_W / 2));

    // Tracks: each group of a row on its own slot of the row's band, the slots nearest
    // the drain landings first.
    let mut track_y: BTreeMap<(usize, usize), i64> = BTreeMap::new();
    for r in 0..rows {
        let groups: BTreeSet<usize> = (0..cols).filter_map(|c| group_at(r, c)).collect();
        if groups.is_empty() {
            continue;
        }
        let land = at(r, 0, f.d).1;
        let band = r as i64 * ph;
        let mut slots: Vec<i64> = (0..ph / ARRAY_TRACK_PITCH)
            .map(|k| band + ARRAY_TRACK_PITCH / 2 + k * ARRAY_TRACK_PITCH)
            .filter(|y| (y - land).abs() >= STUB_MIN_RISE)
            .collect();
        if groups.len() > slots.len() {
            bail!(
                "array {}: row {r} holds {} groups, and a finger {:.3} um tall has room for {} Metal3 tracks at {} um pitch; \
                 use fewer groups or a wider unit",
                a.name,
                groups.len(),
                ph as f64 / 1000.0,
                slots.len(),
                ARRAY_TRACK_PITCH as f64 / 1000.0
            );
        }
        slots.sort_by_key(|y| ((y - land).abs(), *y));
        let mut used = slots[..groups.len()].to_vec();
        used.sort_unstable();
        for (g, y) in groups.into_iter().zip(used) {
            track_y.insert((r, g), y);
        }
    }

    // Drains: a stub from each finger's landing to its group's track
    let mut track_x0: BTreeMap<(usize, usize), i64> = BTreeMap::new();
    for r in 0..rows {
        for c in 0..cols {
            let Some(g) = group_at(r, c) else { continue };
            let (x, y) = at(r, c, f.d);
            let ty = track_y[&(r, g)];
            via(&mut top, layers::VIA1, (x, y));
            top.add(layers::METAL2, Rect::new(x - COLUMN_W / 2, y.min(ty) - VIA_PAD / 2, x + COLUMN_W / 2, y.max(ty) + VIA_PAD / 2));
            via(&mut top, layers::VIA2, (x, ty));
            let x0 = track_x0.entry((r, g)).or_insert(x);
            *x0 = (*x0).min(x);
        }
    }
    let mut tracks: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
    for (&(r, g), &y) in &track_y {
        let t = Rect::new(track_x0[&(r, g)] - VIA_PAD / 2, y - ARRAY_TRACK_W / 2, line_x(g) + VIA_PAD / 2, y + ARRAY_TRACK_W / 2);
        top.add(layers::METAL3, t);
        tracks.entry(g).or_default().push(t);
    }

    // Metal4 lines at the side join a group's tracks; the input's also reaches the gate bus.
    for (g, grp) in a.groups.iter().enumerate() {
        let ts = tracks.get(&g).ok_or_else(|| anyhow!("array {}: group {} has no finger in the placement", a.name, grp.port))?;
        let x = line_x(g);
        let lo = ts.iter().map(|t| t.cy()).min().unwrap();
        let mut hi = ts.iter().map(|t| t.cy()).max().unwrap();
        if g == 0 {
            hi = y_gate;
            via(&mut top, layers::VIA2, (x, y_gate));
            top.add(layers::METAL3, Rect::centred(x, y_gate, VIA_PAD, STACK_PAD_LEN));
            via(&mut top, layers::VIA3, (x, y_gate));
        } else if ts.len() < 2 {
            label(&mut top, &mut pins, &grp.port, layers::METAL3, ts[0]);
            continue;
        }
        top.add(layers::METAL4, Rect::new(x - COLUMN_W / 2, lo - VIA_PAD / 2, x + COLUMN_W / 2, hi + VIA_PAD / 2));
        for t in ts {
            via(&mut top, layers::VIA3, (x, t.cy()));
        }
        label(&mut top, &mut pins, &grp.port, layers::METAL3, ts[0]);
    }
    Ok(Drawn { cell: top, pins, rail, bus, pitch: (pw, ph), gates: gates(&f.active) })
}

/// Where one array's grid lies in the drawn block: the slots at the finger's pitch from
/// `origin`, row 0 at the bottom, and the gates of one finger relative to its slot.
#[derive(Debug, Clone, PartialEq)]
pub struct Frame {
    pub name: String,
    pub rows: usize,
    pub cols: usize,
    pub pitch: (i64, i64),
    pub origin: (i64, i64),
    pub gates: Vec<Rect>,
}

impl Frame {
    pub fn slot(&self, row: usize, col: usize) -> Rect {
        let (x, y) = (self.origin.0 + col as i64 * self.pitch.0, self.origin.1 + row as i64 * self.pitch.1);
        Rect::new(x, y, x + self.pitch.0, y + self.pitch.1)
    }
    /// The gates a finger or dummy at this slot must have.
    pub fn gates_at(&self, row: usize, col: usize) -> Vec<Rect> {
        let s = self.slot(row, col);
        self.gates.iter().map(|g| g.shift(s.x0, s.y0)).collect()
    }
    /// Every slot, the dummy ring included.
    pub fn grid(&self) -> Rect { self.slot(0, 0).union(&self.slot(self.rows - 1, self.cols - 1)) }
    /// The outer edge of the guard ring.
    pub fn ring(&self) -> Rect { self.grid().grow(RING_W) }
}

/// The drawn block and where each array's grid lies in it.
pub struct Drawing {
    pub block: Block,
    pub frames: Vec<Frame>,
}

/// The description's arrays side by side in one cell, bottoms aligned, left to right in
/// the description's order.
pub fn build(d: &Description, placements: &[Placement]) -> Result<Block> { draw(d, placements).map(|x| x.block) }

/// Places every array of a description at its finger cell's pitch.
pub fn place_all(d: &Description) -> Result<Vec<Placement>> {
    d.arrays
        .iter()
        .map(|a| {
            let bb = finger_cell(a)?.bbox().ok_or_else(|| anyhow!("array {}: an empty finger", a.name))?;
            crate::array::place::place(a, bb.width() as f64, bb.height() as f64)
        })
        .collect()
}

/// As `build`, with the frames.
pub fn draw(d: &Description, placements: &[Placement]) -> Result<Drawing> {
    if placements.len() != d.arrays.len() {
        bail!("{}: {} placements for {} arrays", d.name, placements.len(), d.arrays.len());
    }
    let mut top = Cell::new(&d.name);
    let mut pins = Vec::new();
    let mut buses: Vec<(String, Rect)> = Vec::new();
    let mut frames = Vec::new();
    let mut x = 0;
    for (a, p) in d.arrays.iter().zip(placements) {
        let drawn = draw_array(d, a, p)?;
        let bb = drawn.cell.bbox().expect("an array has shapes");
        let (dx, dy) = (x - bb.x0, -bb.y0);
        frames.push(Frame { name: a.name.clone(), rows: p.rows, cols: p.cols, pitch: drawn.pitch, origin: (dx, dy), gates: drawn.gates });
        let moved = drawn.cell.shifted(dx, dy);
        top.shapes.extend(moved.shapes);
        top.labels.extend(moved.labels);
        pins.extend(drawn.pins.into_iter().map(|(n, l, r)| (n, l, r.shift(dx, dy))));
        buses.push((drawn.rail, drawn.bus.shift(dx, dy)));
        x += bb.width() + ARRAY_SPACE;
    }

    // Rails: labelled on the first array's bus; the buses of one rail joined by a Metal3
    // strap under the arrays.
    let mut straps = 0;
    let mut missing = Vec::new();
    for rail in [&d.supply, &d.ground] {
        let mine: Vec<Rect> = buses.iter().filter(|(n, _)| n == rail).map(|b| b.1).collect();
        let Some(first) = mine.first() else {
            missing.push(rail.clone());
            continue;
        };
        label(&mut top, &mut pins, rail, layers::METAL2, *first);
        if mine.len() > 1 {
            let y = -ARRAY_SPACE - TRACK_W / 2 - straps * TRACK_PITCH;
            straps += 1;
            for b in &mine {
                top.add(layers::METAL2, Rect::new(b.cx() - COLUMN_W / 2, y - VIA_PAD / 2, b.cx() + COLUMN_W / 2, b.y1));
                via(&mut top, layers::VIA2, (b.cx(), y));
            }
            let last = mine.last().unwrap();
            top.add(layers::METAL3, Rect::new(first.cx() - VIA_PAD / 2, y - TRACK_W / 2, last.cx() + VIA_PAD / 2, y + TRACK_W / 2));
        }
    }
    // A rail with no array of its own (VDD of an nMOS-only description) is still a port:
    // it gets a lone Metal2 pad under the arrays.
    for rail in missing {
        let y1 = top.bbox().unwrap().y0 - ARRAY_SPACE;
        let r = Rect::new(0, y1 - TRACK_W, TRACK_MIN_LEN, y1);
        top.add(layers::METAL2, r);
        label(&mut top, &mut pins, &rail, layers::METAL2, r);
    }

    let bb = top.bbox().unwrap();
    let mut top = top.shifted(-bb.x0, -bb.y0);
    let outline = top.bbox().unwrap();
    top.add(layers::PR_BOUNDARY, outline);
    let pins = pins.into_iter().map(|(n, l, r)| (n, l, r.shift(-bb.x0, -bb.y0))).collect();
    for f in &mut frames {
        f.origin = (f.origin.0 - bb.x0, f.origin.1 - bb.y0);
    }
    Ok(Drawing { block: Block { cell: top, pins }, frames })
}
