//! Nets of a flat cell, traced from its rectangles.
//!
//! Conductors are Activ, GatPoly and Metal1 up to TopMetal1. Two shapes of one conductor
//! join where they overlap or share a stretch of edge; a bare corner joins nothing. A cut
//! (Cont, Via1 to Via4, TopVia1) joins every shape of the layers below and above it that it
//! overlaps. An Activ rectangle is split along x by each GatPoly that crosses it from edge
//! to edge in y, so the source and drain of a device are pieces of their own and the
//! channel conducts nothing.

use std::collections::{BTreeSet, HashMap};

use crate::kit::layers::{self, Layer};
use crate::layout::geom::{Cell, Label, Rect};

const CONDUCTORS: [Layer; 8] = [
    layers::ACTIV,
    layers::GATPOLY,
    layers::METAL1,
    layers::METAL2,
    layers::METAL3,
    layers::METAL4,
    layers::METAL5,
    layers::TOPMETAL1,
];

/// Each cut with the conductors it joins below and above.
const CUTS: [(Layer, &[Layer], Layer); 6] = [
    (layers::CONT, &[layers::ACTIV, layers::GATPOLY], layers::METAL1),
    (layers::VIA1, &[layers::METAL1], layers::METAL2),
    (layers::VIA2, &[layers::METAL2], layers::METAL3),
    (layers::VIA3, &[layers::METAL3], layers::METAL4),
    (layers::VIA4, &[layers::METAL4], layers::METAL5),
    (layers::TOPVIA1, &[layers::METAL5], layers::TOPMETAL1),
];

/// Whether two shapes of one layer form one piece: they overlap or share an edge of
/// some length.
pub fn joins(a: &Rect, b: &Rect) -> bool {
    let dx = a.x1.min(b.x1) - a.x0.max(b.x0);
    let dy = a.y1.min(b.y1) - a.y0.max(b.y0);
    dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
}

/// The metal under a label's pin or text layer.
pub fn metal_of(label: Layer) -> Option<Layer> {
    match label {
        l if l == layers::METAL1_PIN || l == layers::METAL1_TEXT => Some(layers::METAL1),
        l if l == layers::METAL2_PIN || l == layers::METAL2_TEXT => Some(layers::METAL2),
        l if l == layers::METAL3_PIN || l == layers::METAL3_TEXT => Some(layers::METAL3),
        _ => None,
    }
}

/// Shapes binned on a coarse grid, for the neighbours of a rectangle.
#[derive(Default)]
struct Bins {
    map: HashMap<(i64, i64), Vec<usize>>,
}

const BIN: i64 = 4000;

impl Bins {
    fn keys(r: &Rect) -> impl Iterator<Item = (i64, i64)> {
        let (i0, i1) = (r.x0.div_euclid(BIN), r.x1.div_euclid(BIN));
        let (j0, j1) = (r.y0.div_euclid(BIN), r.y1.div_euclid(BIN));
        (i0..=i1).flat_map(move |i| (j0..=j1).map(move |j| (i, j)))
    }
    fn insert(&mut self, r: &Rect, k: usize) {
        for key in Self::keys(r) {
            self.map.entry(key).or_default().push(k);
        }
    }
    fn near(&self, r: &Rect) -> BTreeSet<usize> {
        Self::keys(r).filter_map(|key| self.map.get(&key)).flatten().copied().collect()
    }
}

/// A device read off the cell: an Activ rectangle with gates, and the nets of its
/// leftmost piece (source), its rightmost piece (drain) and its gate poly.
#[derive(Debug, Clone)]
pub struct Device {
    pub activ: Rect,
    pub gates: Vec<Rect>,
    pub source: Option<usize>,
    pub drain: Option<usize>,
    pub gate: Option<usize>,
}

pub struct Nets {
    shapes: Vec<(Layer, Rect)>,
    parent: Vec<usize>,
    bins: HashMap<Layer, Bins>,
    /// Each label's net, in the cell's label order.
    labels: Vec<(Label, Option<usize>)>,
    /// Cuts without a conductor both below and above.
    loose: Vec<(Layer, Rect)>,
}

/// The GatPoly rectangles that cross `a` from its bottom edge to its top edge, as x spans
/// inside `a`, sorted and merged.
fn crossings(a: &Rect, poly: &[Rect]) -> Vec<(i64, i64)> {
    let mut spans: Vec<(i64, i64)> = poly
        .iter()
        .filter(|p| p.y0 <= a.y0 && p.y1 >= a.y1 && p.x1 > a.x0 && p.x0 < a.x1)
        .map(|p| (p.x0.max(a.x0), p.x1.min(a.x1)))
        .collect();
    spans.sort_unstable();
    let mut merged: Vec<(i64, i64)> = Vec::new();
    for (x0, x1) in spans {
        match merged.last_mut() {
            Some(last) if x0 <= last.1 => last.1 = last.1.max(x1),
            _ => merged.push((x0, x1)),
        }
    }
    merged
}

/// The pieces of an Activ rectangle between its crossing gates.
fn pieces(a: &Rect, poly: &[Rect]) -> Vec<Rect> {
    let mut out = Vec::new();
    let mut x = a.x0;
    for (x0, x1) in crossings(a, poly) {
        if x0 > x {
            out.push(Rect::new(x, a.y0, x0, a.y1));
        }
        x = x1;
    }
    if a.x1 > x {
        out.push(Rect::new(x, a.y0, a.x1, a.y1));
    }
    out
}

impl Nets {
    pub fn of(cell: &Cell) -> Nets {
        let poly: Vec<Rect> = cell.on(layers::GATPOLY).copied().collect();
        let mut shapes = Vec::new();
        for a in cell.on(layers::ACTIV) {
            shapes.extend(pieces(a, &poly).into_iter().map(|p| (layers::ACTIV, p)));
        }
        for &l in &CONDUCTORS[1..] {
            shapes.extend(cell.on(l).map(|r| (l, *r)));
        }
        let mut bins: HashMap<Layer, Bins> = HashMap::new();
        for (k, (l, r)) in shapes.iter().enumerate() {
            bins.entry(*l).or_default().insert(r, k);
        }
        let mut n = Nets { parent: (0..shapes.len()).collect(), shapes, bins, labels: Vec::new(), loose: Vec::new() };

        // One layer
        for i in 0..n.shapes.len() {
            let (l, r) = n.shapes[i];
            for j in n.bins[&l].near(&r) {
                if j > i && joins(&r, &n.shapes[j].1) {
                    n.join(i, j);
                }
            }
        }

        // Through cuts
        for (cut, below, above) in CUTS {
            for c in cell.on(cut) {
                let mut ends = Vec::new();
                for l in below.iter().chain(std::iter::once(&above)) {
                    if let Some(b) = n.bins.get(l) {
                        ends.extend(b.near(c).into_iter().filter(|&k| n.shapes[k].1.overlaps(c)));
                    }
                }
                if !ends.iter().any(|&k| n.shapes[k].0 == above) || ends.iter().all(|&k| n.shapes[k].0 == above) {
                    n.loose.push((cut, *c));
                }
                for w in ends.windows(2) {
                    n.join(w[0], w[1]);
                }
            }
        }

        let labels: Vec<Label> = cell.labels.clone();
        for l in labels {
            let net = metal_of(l.layer).and_then(|m| n.net(m, &Rect::new(l.x, l.y, l.x, l.y)));
            n.labels.push((l, net));
        }
        n
    }

    fn root(&mut self, i: usize) -> usize {
        let mut i = i;
        while self.parent[i] != i {
            self.parent[i] = self.parent[self.parent[i]];
            i = self.parent[i];
        }
        i
    }

    fn join(&mut self, a: usize, b: usize) {
        let (ra, rb) = (self.root(a), self.root(b));
        self.parent[ra] = rb;
    }

    /// The net of a conductor on `layer` that contains `probe` (edges included).
    pub fn net(&mut self, layer: Layer, probe: &Rect) -> Option<usize> {
        let k = self.bins.get(&layer)?.near(probe).into_iter().find(|&k| self.shapes[k].0 == layer && self.shapes[k].1.contains(probe))?;
        Some(self.root(k))
    }

    /// Every label with its net (None for a label on no metal or on a layer that is no
    /// metal's pin or text layer).
    pub fn labels(&self) -> &[(Label, Option<usize>)] { &self.labels }

    /// Cuts that miss the conductor below or above them.
    pub fn loose_cuts(&self) -> &[(Layer, Rect)] { &self.loose }

    /// The names labelled on a net, sorted.
    pub fn names(&self, net: usize) -> Vec<String> {
        let set: BTreeSet<&str> = self.labels.iter().filter(|(_, n)| *n == Some(net)).map(|(l, _)| l.text.as_str()).collect();
        set.into_iter().map(str::to_string).collect()
    }

    /// The net of the port labelled `name`, where every label of that name lies on one net.
    pub fn port(&self, name: &str) -> Option<usize> {
        let nets: BTreeSet<Option<usize>> = self.labels.iter().filter(|(l, _)| l.text == name && metal_of(l.layer).is_some()).map(|(_, n)| *n).collect();
        match nets.into_iter().collect::<Vec<_>>()[..] {
            [Some(n)] => Some(n),
            _ => None,
        }
    }

    /// Every device of the cell: each Activ rectangle that a GatPoly overlaps.
    pub fn devices(&mut self, cell: &Cell) -> Vec<Device> {
        let poly: Vec<Rect> = cell.on(layers::GATPOLY).copied().collect();
        let mut out = Vec::new();
        for a in cell.on(layers::ACTIV) {
            let gates: Vec<Rect> = poly
                .iter()
                .filter(|p| p.overlaps(a))
                .map(|p| Rect::new(a.x0.max(p.x0), a.y0.max(p.y0), a.x1.min(p.x1), a.y1.min(p.y1)))
                .collect();
            if gates.is_empty() {
                continue;
            }
            let spans = crossings(a, &poly);
            let (first, last) = match (spans.first(), spans.last()) {
                (Some(f), Some(l)) => (f.0, l.1),
                // A gate that does not cross leaves one piece.
                _ => (a.x1, a.x0),
            };
            let source = if first > a.x0 { self.net(layers::ACTIV, &Rect::new(a.x0, a.y0, first.min(a.x1), a.y1)) } else { None };
            let drain = if last < a.x1 { self.net(layers::ACTIV, &Rect::new(last.max(a.x0), a.y0, a.x1, a.y1)) } else { None };
            let gate = self.net(layers::GATPOLY, &gates[0]);
            out.push(Device { activ: *a, gates, source, drain, gate });
        }
        out
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell(shapes: &[(Layer, Rect)]) -> Cell {
        let mut c = Cell::new("t");
        for (l, r) in shapes {
            c.add(*l, *r);
        }
        c
    }

    #[test]
    fn shapes_join_on_an_edge_but_not_on_a_corner_or_across_a_gap() {
        let a = Rect::new(0, 0, 100, 100);
        assert!(joins(&a, &Rect::new(100, 50, 200, 150)));
        assert!(joins(&a, &Rect::new(50, 50, 150, 150)));
        assert!(!joins(&a, &Rect::new(100, 100, 200, 200)));
        assert!(!joins(&a, &Rect::new(105, 0, 200, 100)));
        assert!(!joins(&Rect::new(105, 0, 200, 100), &a));
    }

    #[test]
    fn a_via_joins_two_metals_only_where_it_overlaps_both() {
        let m1 = Rect::new(0, 0, 1000, 400);
        let m2 = Rect::new(800, 0, 5000, 400);
        let via = Rect::new(805, 105, 995, 295);
        let mut joined = Nets::of(&cell(&[(layers::METAL1, m1), (layers::METAL2, m2), (layers::VIA1, via)]));
        assert_eq!(joined.net(layers::METAL1, &m1), joined.net(layers::METAL2, &m2));
        // The via moved off Metal2 by its own width: nothing joins.
        let off = via.shift(-800, 0);
        let mut apart = Nets::of(&cell(&[(layers::METAL1, m1), (layers::METAL2, m2), (layers::VIA1, off)]));
        assert_ne!(apart.net(layers::METAL1, &m1), apart.net(layers::METAL2, &m2));
        assert_eq!(apart.loose_cuts(), &[(layers::VIA1, off)]);
        assert!(joined.loose_cuts().is_empty());
        // A Via2 joins Metal2 and Metal3, not Metal1.
        let mut wrong = Nets::of(&cell(&[(layers::METAL1, m1), (layers::METAL2, m2), (layers::VIA2, via)]));
        assert_ne!(wrong.net(layers::METAL1, &m1), wrong.net(layers::METAL2, &m2));
    }

    #[test]
    fn a_crossing_gate_splits_source_from_drain() {
        let activ = Rect::new(0, 0, 2000, 1000);
        let poly = Rect::new(800, -200, 1200, 1400);
        let s = Rect::new(100, 100, 300, 300);
        let d = Rect::new(1700, 100, 1900, 300);
        let mut c = cell(&[(layers::ACTIV, activ), (layers::GATPOLY, poly), (layers::CONT, s), (layers::CONT, d)]);
        c.add(layers::METAL1, s.grow(50));
        c.add(layers::METAL1, d.grow(50));
        let mut n = Nets::of(&c);
        let dev = n.devices(&c);
        assert_eq!(dev.len(), 1);
        assert!(dev[0].source.is_some() && dev[0].drain.is_some());
        assert_ne!(dev[0].source, dev[0].drain);
        assert_eq!(dev[0].source, n.net(layers::METAL1, &s));
        assert_eq!(dev[0].drain, n.net(layers::METAL1, &d));
        assert_ne!(dev[0].gate, dev[0].source);
        // Poly 5 nm short of the Activ's top edge crosses nothing: source and drain are one.
        c.shapes[1].rect = Rect::new(800, -200, 1200, 995);
        let mut n = Nets::of(&c);
        let dev = n.devices(&c);
        assert_eq!(n.net(layers::METAL1, &s), n.net(layers::METAL1, &d));
        assert!(dev[0].source.is_some());
        assert_eq!(dev[0].source, dev[0].drain);
    }

    #[test]
    fn a_label_names_the_net_it_lies_on() {
        let m2 = Rect::new(0, 0, 1000, 400);
        let mut c = cell(&[(layers::METAL2, m2)]);
        c.labels.push(Label { layer: layers::METAL2_PIN, text: "VSS".into(), x: 500, y: 200 });
        c.labels.push(Label { layer: layers::METAL2_PIN, text: "VDD".into(), x: 1500, y: 200 });
        let mut n = Nets::of(&c);
        let net = n.net(layers::METAL2, &m2).unwrap();
        assert_eq!(n.port("VSS"), Some(net));
        assert_eq!(n.names(net), vec!["VSS".to_string()]);
        // VDD lies on no metal.
        assert_eq!(n.port("VDD"), None);
        assert_eq!(n.port("NIN"), None);
    }
}
