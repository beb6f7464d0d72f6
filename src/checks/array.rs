//! The array check: each dummy of every array's placement in its slot and tied to the
//! array's rail, and a closed guard ring of tap Activ with its implant, on that rail.

use std::collections::BTreeSet;

use anyhow::{bail, Result};

use super::nets::{joins, metal_of, Nets};
use crate::array::place::{Placement, Slot};
use crate::array::{Description, Polarity};
use crate::kit::layers;
use crate::layout::array::Frame;
use crate::layout::geom::{Cell, Rect};

/// What the check found on one array.
#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub array: String,
    pub rail: String,
    pub dummies: usize,
    pub failures: Vec<String>,
}

impl Outcome {
    pub fn passed(&self) -> bool { self.failures.is_empty() }

    /// The pass line, or one line a failure.
    pub fn lines(&self) -> Vec<String> {
        if self.passed() {
            vec![format!("{}: {} dummies tied to {}, ring closed on {}", self.array, self.dummies, self.rail, self.rail)]
        } else {
            self.failures.iter().map(|f| format!("{}: {f}", self.array)).collect()
        }
    }
}

fn um(v: i64) -> String { format!("{:.3}", v as f64 / 1000.0) }

fn point(x: i64, y: i64) -> String { format!("({}, {}) um", um(x), um(y)) }

fn span(r: &Rect) -> String { format!("from ({}, {}) to ({}, {}) um", um(r.x0), um(r.y0), um(r.x1), um(r.y1)) }

/// A slot in words: row and column from the lower left, and where it lies on the grid.
pub fn place(row: usize, col: usize, rows: usize, cols: usize) -> String {
    let (bottom, top, left, right) = (row == 0, row + 1 == rows, col == 0, col + 1 == cols);
    let at = match (bottom, top, left, right) {
        (true, _, true, _) => "lower-left corner".to_string(),
        (true, _, _, true) => "lower-right corner".to_string(),
        (_, true, true, _) => "upper-left corner".to_string(),
        (_, true, _, true) => "upper-right corner".to_string(),
        (_, _, true, _) => format!("left end of row {row}"),
        (_, _, _, true) => format!("right end of row {row}"),
        (true, _, _, _) => format!("bottom of column {col}"),
        (_, true, _, _) => format!("top of column {col}"),
        _ => "inside the grid".to_string(),
    };
    format!("row {row}, column {col} ({at})")
}

/// The parts of `r` that no rectangle of `covers` covers.
pub fn uncovered(r: &Rect, covers: &[Rect]) -> Vec<Rect> {
    let mut left = vec![*r];
    for c in covers.iter().filter(|c| c.overlaps(r)) {
        let mut next = Vec::new();
        for p in left {
            if !p.overlaps(c) {
                next.push(p);
                continue;
            }
            let (y0, y1) = (p.y0.max(c.y0), p.y1.min(c.y1));
            if c.y0 > p.y0 {
                next.push(Rect::new(p.x0, p.y0, p.x1, c.y0));
            }
            if c.y1 < p.y1 {
                next.push(Rect::new(p.x0, c.y1, p.x1, p.y1));
            }
            if c.x0 > p.x0 {
                next.push(Rect::new(p.x0, y0, c.x0, y1));
            }
            if c.x1 < p.x1 {
                next.push(Rect::new(c.x1, y0, p.x1, y1));
            }
        }
        left = next;
    }
    left
}

/// Whether the union of `rects` closes around `inner`: the outside, flooded across the
/// cells between the rectangles' edges, reaches no part of it. The flood passes
/// diagonally, so two rectangles that meet at a corner only leave the loop open.
pub fn encloses(rects: &[Rect], inner: &Rect) -> bool {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).chain([inner.x0, inner.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).chain([inner.y0, inner.y1]).collect();
    for v in [&mut xs, &mut ys] {
        v.sort_unstable();
        v.dedup();
        let (lo, hi) = (v[0] - 1, v[v.len() - 1] + 1);
        v.insert(0, lo);
        v.push(hi);
    }
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);
    let cell = |i: usize, j: usize| Rect::new(xs[i], ys[j], xs[i + 1], ys[j + 1]);
    let filled: Vec<bool> = (0..nx * ny).map(|k| rects.iter().any(|r| r.contains(&cell(k % nx, k / nx)))).collect();
    let mut seen = vec![false; nx * ny];
    let mut todo = vec![0usize];
    seen[0] = true;
    while let Some(k) = todo.pop() {
        let (i, j) = ((k % nx) as i64, (k / nx) as i64);
        if cell(i as usize, j as usize).overlaps(inner) {
            return false;
        }
        for (di, dj) in [(-1, -1), (-1, 0), (-1, 1), (0, -1), (0, 1), (1, -1), (1, 0), (1, 1)] {
            let (a, b) = (i + di, j + dj);
            if a < 0 || b < 0 || a >= nx as i64 || b >= ny as i64 {
                continue;
            }
            let n = b as usize * nx + a as usize;
            if !seen[n] && !filled[n] {
                seen[n] = true;
                todo.push(n);
            }
        }
    }
    true
}

/// Tap Activ (Activ that no GatPoly overlaps) in pieces that touch.
fn tap_pieces(cell: &Cell) -> Vec<Vec<Rect>> {
    let taps: Vec<Rect> = cell.on(layers::ACTIV).filter(|a| !cell.on(layers::GATPOLY).any(|p| p.overlaps(a))).copied().collect();
    let mut piece: Vec<usize> = (0..taps.len()).collect();
    fn root(piece: &mut [usize], mut i: usize) -> usize {
        while piece[i] != i {
            piece[i] = piece[piece[i]];
            i = piece[i];
        }
        i
    }
    for i in 0..taps.len() {
        for j in i + 1..taps.len() {
            if joins(&taps[i], &taps[j]) {
                let (a, b) = (root(&mut piece, i), root(&mut piece, j));
                piece[a] = b;
            }
        }
    }
    let mut out: std::collections::BTreeMap<usize, Vec<Rect>> = Default::default();
    for (i, t) in taps.iter().enumerate() {
        out.entry(root(&mut piece, i)).or_default().push(*t);
    }
    out.into_values().collect()
}

/// The net of the rail's labels, or why there is none to judge the ties against.
fn rail_net(nets: &Nets, name: &str) -> Result<usize, String> {
    let mine: Vec<_> = nets.labels().iter().filter(|(l, _)| l.text == name && metal_of(l.layer).is_some()).collect();
    if mine.is_empty() {
        return Err(format!("no label {name} on a metal's pin or text layer, so no tie is judged"));
    }
    if let Some((l, _)) = mine.iter().find(|(_, n)| n.is_none()) {
        return Err(format!("the label {name} at {} lies on no metal, so no tie is judged", point(l.x, l.y)));
    }
    let set: BTreeSet<usize> = mine.iter().filter_map(|(_, n)| *n).collect();
    if set.len() > 1 {
        return Err(format!("{name} is labelled on {} nets that are not joined, so no tie is judged", set.len()));
    }
    Ok(*set.iter().next().unwrap())
}

fn describe(nets: &Nets, net: Option<usize>) -> String {
    match net {
        None => "missing".to_string(),
        Some(n) => {
            let names = nets.names(n);
            if names.is_empty() { "on a net with no label".to_string() } else { format!("on {}", names.join(" and ")) }
        }
    }
}

/// Checks every array of `d` in `cell`, each at its frame.
pub fn check(cell: &Cell, d: &Description, placements: &[Placement], frames: &[Frame]) -> Result<Vec<Outcome>> {
    if placements.len() != d.arrays.len() || frames.len() != d.arrays.len() {
        bail!("{}: {} placements and {} frames for {} arrays", d.name, placements.len(), frames.len(), d.arrays.len());
    }
    let mut nets = Nets::of(cell);
    let devices = nets.devices(cell);
    let gates: Vec<(Rect, usize)> = devices.iter().enumerate().flat_map(|(k, dv)| dv.gates.iter().map(move |g| (*g, k))).collect();
    let taps = tap_pieces(cell);
    let psd: Vec<Rect> = cell.on(layers::PSD).copied().collect();
    let nwell: Vec<Rect> = cell.on(layers::NWELL).copied().collect();
    let mut out = Vec::new();

    for ((a, p), f) in d.arrays.iter().zip(placements).zip(frames) {
        if (p.rows, p.cols) != (f.rows, f.cols) || f.gates.is_empty() {
            bail!("array {}: the frame does not match the placement", a.name);
        }
        let rail = a.rail(&d.supply, &d.ground).to_string();
        let mut failures = Vec::new();
        let judged = rail_net(&nets, &rail);
        if let Err(e) = &judged {
            failures.push(e.clone());
        }
        let on_rail = judged.ok();
        let size = |g: &Rect| format!("W {} um, L {} um", um(g.height()), um(g.width()));

        // Dummies
        let mut dummies = 0;
        for row in 0..p.rows {
            for col in 0..p.cols {
                if p.at(row, col) != Slot::Dummy {
                    continue;
                }
                dummies += 1;
                let want = f.gates_at(row, col);
                let slot = f.slot(row, col);
                let centre = want.iter().skip(1).fold(want[0], |acc, g| acc.union(g));
                let here = format!("dummy at {} at {}", place(row, col, p.rows, p.cols), point(centre.cx(), centre.cy()));
                let found: Vec<&(Rect, usize)> = gates.iter().filter(|(g, _)| g.overlaps(&slot)).collect();
                if found.is_empty() {
                    failures.push(format!("{here}: missing, no gate in its slot"));
                    continue;
                }
                let strays = found.iter().filter(|(g, _)| !want.contains(g)).count();
                let absent = want.iter().filter(|w| !found.iter().any(|(g, _)| g == *w)).count();
                if strays > 0 || absent > 0 {
                    let held: Vec<String> = found.iter().map(|(g, _)| size(g)).collect();
                    failures.push(format!(
                        "{here}: not the finger's gates, {} where the finger has {} of {}",
                        held.join(" and "),
                        want.len(),
                        size(&want[0])
                    ));
                    continue;
                }
                let Some(rail_net) = on_rail else { continue };
                let device_of = |g: &Rect| found.iter().find(|(x, _)| x == g).map(|(_, k)| &devices[*k]).unwrap();
                let first = want.iter().min_by_key(|g| g.x0).unwrap();
                let last = want.iter().max_by_key(|g| g.x1).unwrap();
                // A stack's gates are one net through its strap: the first one off the rail speaks for all.
                let gate = want.iter().map(|g| nets.net(layers::GATPOLY, g)).find(|n| *n != Some(rail_net)).unwrap_or(Some(rail_net));
                let terminals = [("gate", gate), ("source", device_of(first).source), ("drain", device_of(last).drain)];
                for (name, net) in terminals {
                    if net != Some(rail_net) {
                        failures.push(format!("{here}: its {name} is {}, not {rail}", describe(&nets, net)));
                    }
                }
            }
        }

        // Guard ring
        let grid = f.grid();
        let outer = f.ring();
        let ring: Vec<&Vec<Rect>> = taps.iter().filter(|piece| piece.iter().any(|r| r.overlaps(&outer) && !grid.contains(r))).collect();
        if ring.is_empty() {
            failures.push(format!("no guard ring, no tap Activ around the grid {}", span(&outer)));
        } else {
            let all: Vec<Rect> = ring.iter().flat_map(|piece| piece.iter().copied()).collect();
            if ring.len() > 1 {
                failures.push(format!("the guard ring is in {} pieces of tap Activ", ring.len()));
            }
            if !ring.iter().any(|piece| encloses(piece, &grid)) {
                let sides = [
                    ("bottom", Rect::new(outer.x0, outer.y0, outer.x1, grid.y0)),
                    ("top", Rect::new(outer.x0, grid.y1, outer.x1, outer.y1)),
                    ("left", Rect::new(outer.x0, grid.y0, grid.x0, grid.y1)),
                    ("right", Rect::new(grid.x1, grid.y0, outer.x1, grid.y1)),
                ];
                let gaps: Vec<String> = sides
                    .iter()
                    .flat_map(|(side, band)| uncovered(band, &all).into_iter().map(move |g| format!("its {side} side lacks tap Activ {}", span(&g))))
                    .collect();
                if gaps.is_empty() {
                    failures.push("the guard ring does not close around the grid".to_string());
                }
                for g in gaps {
                    failures.push(format!("the guard ring does not close around the grid, {g}"));
                }
            }
            for r in &all {
                let (wanted, unwanted, lacks, under) = match a.polarity {
                    Polarity::Nmos => (&psd, &nwell, "lacks pSD", "lies in NWell"),
                    Polarity::Pmos => (&nwell, &psd, "lies outside NWell", "lies under pSD"),
                };
                for u in uncovered(r, wanted) {
                    failures.push(format!("the guard ring's tap Activ {lacks} {}", span(&u)));
                }
                for w in unwanted.iter().filter(|w| w.overlaps(r)) {
                    let both = Rect::new(r.x0.max(w.x0), r.y0.max(w.y0), r.x1.min(w.x1), r.y1.min(w.y1));
                    failures.push(format!("the guard ring's tap Activ {under} {}", span(&both)));
                }
            }
            if let Some(rail_net) = on_rail {
                for piece in &ring {
                    let net = nets.net(layers::ACTIV, &piece[0]);
                    if net != Some(rail_net) {
                        let at = if ring.len() > 1 {
                            let bb = piece.iter().skip(1).fold(piece[0], |acc, r| acc.union(r));
                            format!(" piece {}", span(&bb))
                        } else {
                            String::new()
                        };
                        failures.push(format!("the guard ring{at} is {}, not {rail}", describe(&nets, net)));
                    }
                }
            }
        }
        out.push(Outcome { array: a.name.clone(), rail, dummies, failures });
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A ring 10 wide around (0, 0) to (100, 100) in four bands.
    fn bands() -> Vec<Rect> {
        vec![Rect::new(-10, -10, 110, 0), Rect::new(-10, 100, 110, 110), Rect::new(-10, 0, 0, 100), Rect::new(100, 0, 110, 100)]
    }

    #[test]
    fn four_bands_enclose_and_any_gap_opens_them() {
        let inner = Rect::new(0, 0, 100, 100);
        assert!(encloses(&bands(), &inner));
        for k in 0..4 {
            let mut cut = bands();
            cut.remove(k);
            assert!(!encloses(&cut, &inner), "band {k} removed");
        }
        // The right side 1 nm short of the top band.
        let mut short = bands();
        short[3].y1 -= 1;
        assert!(!encloses(&short, &inner));
        // The right side moved out by its width meets the top and bottom bands at corners only.
        let mut corners = bands();
        corners[3] = corners[3].shift(10, 0);
        assert!(!encloses(&corners, &inner));
        // A ring further out, drawn as two L shapes, still encloses.
        let wide = [Rect::new(-50, -50, 150, -40), Rect::new(-50, -40, -40, 150), Rect::new(-40, 140, 150, 150), Rect::new(140, -40, 150, 140)];
        assert!(encloses(&wide, &inner));
        assert!(!encloses(&[], &inner));
    }

    #[test]
    fn uncovered_parts_are_what_the_covers_leave() {
        let r = Rect::new(0, 0, 100, 10);
        assert!(uncovered(&r, &[r.grow(1)]).is_empty());
        assert!(uncovered(&r, &[r]).is_empty());
        assert_eq!(uncovered(&r, &[Rect::new(-5, -5, 40, 20), Rect::new(60, -5, 105, 20)]), vec![Rect::new(40, 0, 60, 10)]);
        // Cover in either order
        assert_eq!(uncovered(&r, &[Rect::new(60, -5, 105, 20), Rect::new(-5, -5, 40, 20)]), vec![Rect::new(40, 0, 60, 10)]);
        let left = uncovered(&r, &[Rect::new(-5, -5, 105, 9)]);
        assert_eq!(left, vec![Rect::new(0, 9, 100, 10)]);
        assert_eq!(uncovered(&r, &[]), vec![r]);
    }

    #[test]
    fn a_slot_is_named_by_where_it_lies() {
        assert_eq!(place(0, 0, 5, 8), "row 0, column 0 (lower-left corner)");
        assert_eq!(place(4, 7, 5, 8), "row 4, column 7 (upper-right corner)");
        assert_eq!(place(2, 0, 5, 8), "row 2, column 0 (left end of row 2)");
        assert_eq!(place(2, 7, 5, 8), "row 2, column 7 (right end of row 2)");
        assert_eq!(place(0, 3, 5, 8), "row 0, column 3 (bottom of column 3)");
        assert_eq!(place(4, 3, 5, 8), "row 4, column 3 (top of column 3)");
        assert_eq!(place(2, 3, 5, 8), "row 2, column 3 (inside the grid)");
    }
}
