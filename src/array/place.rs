//! Common-centroid placement. Every unit is two fingers at positions that are point
//! symmetric about the grid's centre, so each group's centroid is the centre and a linear
//! gradient in x or y moves no ratio to first order. Pairs are dealt from the centre
//! outwards, each to the group furthest behind its share, which interdigitates the groups
//! and keeps the input and the small outputs near the middle. A ring of dummies closes
//! the grid.

use std::fmt::Write as _;

use anyhow::{bail, Result};

use super::Array;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Slot {
    Dummy,
    /// Group number (0 is the input), unit from 1, finger 0 or 1 of the unit.
    Finger { group: usize, unit: u32, finger: u8 },
}

/// The grid, dummy ring included, row 0 at the bottom.
#[derive(Debug, Clone, PartialEq)]
pub struct Placement {
    pub rows: usize,
    pub cols: usize,
    pub slots: Vec<Slot>,
}

impl Placement {
    pub fn at(&self, row: usize, col: usize) -> Slot { self.slots[row * self.cols + col] }

    /// The grid's centre, in slot steps (col, row).
    pub fn centre(&self) -> (f64, f64) { ((self.cols - 1) as f64 / 2.0, (self.rows - 1) as f64 / 2.0) }

    /// The centroid of a group's fingers, in slot steps (col, row).
    pub fn centroid(&self, group: usize) -> Option<(f64, f64)> {
        let (mut x, mut y, mut n) = (0.0, 0.0, 0.0);
        for r in 0..self.rows {
            for c in 0..self.cols {
                if let Slot::Finger { group: g, .. } = self.at(r, c) {
                    if g == group {
                        x += c as f64;
                        y += r as f64;
                        n += 1.0;
                    }
                }
            }
        }
        (n > 0.0).then(|| (x / n, y / n))
    }

    pub fn fingers(&self, group: usize) -> usize { self.slots.iter().filter(|s| matches!(s, Slot::Finger { group: g, .. } if *g == group)).count() }

    pub fn dummies(&self) -> usize { self.slots.iter().filter(|s| **s == Slot::Dummy).count() }
}

/// The active grid (rows, cols) for `fingers`: the least box with the dummy ring, then the
/// box nearest square for fingers `cell_w` by `cell_h` (any length unit).
pub fn grid(fingers: usize, cell_w: f64, cell_h: f64) -> (usize, usize) {
    let mut best: Option<(usize, f64, usize, usize)> = None;
    for r in 1..=fingers {
        let c = fingers.div_ceil(r);
        // a row or column left empty is no shape of its own
        if r * c - fingers >= c.min(r) {
            continue;
        }
        let slots = (r + 2) * (c + 2);
        let aspect = (((c + 2) as f64 * cell_w) / ((r + 2) as f64 * cell_h)).ln().abs();
        let better = match best {
            None => true,
            Some((s, a, _, _)) => slots < s || (slots == s && aspect < a - 1e-12),
        };
        if better {
            best = Some((slots, aspect, r, c));
        }
    }
    let (_, _, r, c) = best.expect("at least one finger");
    (r, c)
}

/// Places `array`'s units for fingers `cell_w` by `cell_h`.
pub fn place(array: &Array, cell_w: f64, cell_h: f64) -> Result<Placement> {
    let needs: Vec<u32> = array.groups.iter().map(|g| g.units).collect();
    if needs.iter().any(|&n| n == 0) {
        bail!("array {}: a group of zero units", array.name);
    }
    let fingers = 2 * needs.iter().sum::<u32>() as usize;
    let (r, c) = grid(fingers, cell_w, cell_h);

    // Pairs of active positions through the centre, nearest the centre first.
    let partner = |k: usize| (r - 1 - k / c) * c + (c - 1 - k % c);
    let (rc, cc) = ((r - 1) as f64 / 2.0, (c - 1) as f64 / 2.0);
    let dist = |k: usize| ((k % c) as f64 - cc).powi(2) * cell_w * cell_w + ((k / c) as f64 - rc).powi(2) * cell_h * cell_h;
    let mut pairs: Vec<usize> = (0..r * c).filter(|&k| k < partner(k)).collect();
    pairs.sort_by(|&a, &b| dist(a).partial_cmp(&dist(b)).unwrap().then(a.cmp(&b)));
    if pairs.len() * 2 < fingers {
        bail!("array {}: {} pairs of places for {} fingers", array.name, pairs.len(), fingers);
    }

    // Deal each pair to the group furthest behind its share.
    let mut active = vec![Slot::Dummy; r * c];
    let mut given = vec![0u32; needs.len()];
    for &k in &pairs {
        let pick = (0..needs.len())
            .filter(|&g| given[g] < needs[g])
            .max_by(|&a, &b| {
                let share = |g: usize| (needs[g] - given[g]) as f64 / needs[g] as f64;
                share(a).partial_cmp(&share(b)).unwrap().then(b.cmp(&a))
            });
        let Some(g) = pick else { break };
        given[g] += 1;
        active[k] = Slot::Finger { group: g, unit: given[g], finger: 0 };
        active[partner(k)] = Slot::Finger { group: g, unit: given[g], finger: 1 };
    }

    // The ring of dummies.
    let (rows, cols) = (r + 2, c + 2);
    let mut slots = vec![Slot::Dummy; rows * cols];
    for i in 0..r {
        for j in 0..c {
            slots[(i + 1) * cols + j + 1] = active[i * c + j];
        }
    }
    Ok(Placement { rows, cols, slots })
}

/// The letter of a group in the placement view: A for the input, then B, C, ...
pub fn letter(group: usize) -> char { (b'A' + group as u8) as char }

/// The placement view: a legend, then the grid with the top row first, `.` for a dummy.
pub fn view(array: &Array, p: &Placement) -> String {
    let mut out = String::new();
    let u = &array.unit;
    let _ = writeln!(
        out,
        "{}: {}, {} rows x {} columns with the dummy ring; unit {} um / {} um{}, drawn as two fingers of {} um",
        array.name,
        array.polarity.model(),
        p.rows,
        p.cols,
        u.w,
        u.l,
        if u.segments > 1 { format!(" in {} segments", u.segments) } else { String::new() },
        u.finger_w()
    );
    for (g, grp) in array.groups.iter().enumerate() {
        let (x, y) = p.centroid(g).unwrap_or((f64::NAN, f64::NAN));
        let _ = writeln!(out, "  {} {:<8} {:>2} units{}  centroid ({x:.2}, {y:.2})", letter(g), grp.port, grp.units, if g == 0 { " (input, diode)" } else { "" });
    }
    let (cx, cy) = p.centre();
    let _ = writeln!(out, "  . dummy: {}  centre ({cx:.2}, {cy:.2})", p.dummies());
    for r in (0..p.rows).rev() {
        let line: Vec<String> = (0..p.cols)
            .map(|c| match p.at(r, c) {
                Slot::Dummy => ".".to_string(),
                Slot::Finger { group, .. } => letter(group).to_string(),
            })
            .collect();
        let _ = writeln!(out, "  {}", line.join(" "));
    }
    out
}

#[cfg(test)]
mod tests {
    use super::super::{Array, Group, Polarity, Unit};
    use super::*;

    fn array(counts: &[u32]) -> Array {
        Array {
            name: "t".into(),
            polarity: Polarity::Nmos,
            groups: counts.iter().enumerate().map(|(k, &units)| Group { port: format!("P{k}"), units }).collect(),
            unit: Unit { w: 4.0, l: 2.0, segments: 1 },
            sized: false,
        }
    }

    fn centred(counts: &[u32], w: f64, h: f64) {
        let a = array(counts);
        let p = place(&a, w, h).unwrap();
        let (cx, cy) = p.centre();
        for (g, grp) in a.groups.iter().enumerate() {
            assert_eq!(p.fingers(g), 2 * grp.units as usize, "{counts:?}");
            let (x, y) = p.centroid(g).unwrap();
            assert!((x - cx).abs() < 1e-12 && (y - cy).abs() < 1e-12, "{counts:?} group {g} at ({x}, {y}), centre ({cx}, {cy})");
        }
        // the ring holds dummies only
        for r in 0..p.rows {
            for c in 0..p.cols {
                if r == 0 || c == 0 || r == p.rows - 1 || c == p.cols - 1 {
                    assert_eq!(p.at(r, c), Slot::Dummy);
                }
            }
        }
    }

    #[test]
    fn every_group_sits_on_the_centre_for_unequal_ratios_in_either_order() {
        for counts in [[1u32, 1, 2, 4], [4, 2, 1, 1], [1, 3, 5, 2], [2, 5, 3, 1]] {
            centred(&counts, 3.0, 5.0);
            centred(&counts, 7.0, 2.0);
        }
        centred(&[1, 1, 1, 1, 1, 1, 1], 6.0, 8.0);
        centred(&[7, 1], 6.0, 8.0);
        centred(&[1, 7], 6.0, 8.0);
    }

    #[test]
    fn an_odd_grid_keeps_its_centre_for_a_dummy() {
        // 14 fingers: 3 x 5 with the centre left empty
        let p = place(&array(&[1, 1, 1, 1, 1, 1, 1]), 1.0, 1.0).unwrap();
        assert_eq!((p.rows, p.cols), (5, 7));
        assert_eq!(p.at(2, 3), Slot::Dummy);
        assert_eq!(p.dummies(), 5 * 7 - 14);
    }

    #[test]
    fn the_input_and_the_first_output_take_the_middle() {
        let p = place(&array(&[1, 1, 2, 4]), 1.0, 1.0).unwrap();
        assert_eq!((p.rows, p.cols), (6, 6));
        let mid: Vec<Slot> = [(2, 2), (2, 3), (3, 2), (3, 3)].iter().map(|&(r, c)| p.at(r, c)).collect();
        for g in [0, 1] {
            assert!(mid.iter().any(|s| matches!(s, Slot::Finger { group, .. } if *group == g)), "{}", view(&array(&[1, 1, 2, 4]), &p));
        }
    }

    #[test]
    fn the_grid_is_the_least_box_then_the_squarest() {
        assert_eq!(grid(16, 1.0, 1.0), (4, 4));
        assert_eq!(grid(16, 1.0, 4.0), (4, 4));
        // 8 fingers: 2 x 4 and 4 x 2 give the same box; tall fingers lie in fewer rows
        assert_eq!(grid(8, 1.0, 4.0), (2, 4));
        assert_eq!(grid(8, 4.0, 1.0), (4, 2));
    }
}
