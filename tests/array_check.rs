//! The array check on good arrays and on copies with a dummy, a tie, the ring or its implant
//! taken away.

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

use ilogsizer::array::place::{Placement, Slot};
use ilogsizer::array::Description;
use ilogsizer::checks::array::{check, Outcome};
use ilogsizer::kit::layers::{self, Layer};
use ilogsizer::kit::rules::{NW_E, PSD_C1};
use ilogsizer::layout::array::{draw, finger_cell, place_all, Frame};
use ilogsizer::layout::gds;
use ilogsizer::layout::geom::{Cell, Label, Rect};

fn case(name: &str) -> Description {
    let text = std::fs::read_to_string(format!("tests/cases/arrays/designs/{name}.toml")).unwrap();
    Description::parse(&text).unwrap()
}

static RUN: AtomicUsize = AtomicUsize::new(0);

fn scratch(tag: &str) -> PathBuf {
    let k = RUN.fetch_add(1, Ordering::Relaxed);
    std::env::temp_dir().join(format!("ilogsizer-array-check-{}-{tag}-{k}", std::process::id()))
}

/// A drawn description as read back from its GDS.
struct Good {
    d: Description,
    p: Vec<Placement>,
    frames: Vec<Frame>,
    cell: Cell,
}

fn good(name: &str) -> Good {
    let d = case(name);
    let p = place_all(&d).unwrap();
    let drawing = draw(&d, &p).unwrap();
    let path = scratch(name).with_extension("gds");
    gds::write(&drawing.block.cell, &path).unwrap();
    let cell = gds::read(&path, &d.name).unwrap();
    std::fs::remove_file(&path).ok();
    Good { d, p, frames: drawing.frames, cell }
}

impl Good {
    fn run(&self, cell: &Cell) -> Vec<Outcome> { check(cell, &self.d, &self.p, &self.frames).unwrap() }

    fn lines(&self, cell: &Cell) -> Vec<String> { self.run(cell).iter().flat_map(|o| o.lines()).collect() }

    fn failures(&self, cell: &Cell) -> Vec<String> { self.run(cell).iter().filter(|o| !o.passed()).flat_map(|o| o.lines()).collect() }

    fn frame(&self, array: &str) -> &Frame { self.frames.iter().find(|f| f.name == array).unwrap() }

    /// A copy without the shapes that lie inside a slot.
    fn without_slot(&self, array: &str, row: usize, col: usize) -> Cell {
        let slot = self.frame(array).slot(row, col);
        let mut c = self.cell.clone();
        c.shapes.retain(|s| !slot.contains(&s.rect));
        c
    }

    /// The Metal1 a dummy at the slot has beyond the finger's own: its ties.
    fn ties(&self, array: &str, row: usize, col: usize) -> Vec<Rect> {
        let a = self.d.arrays.iter().find(|a| a.name == array).unwrap();
        let slot = self.frame(array).slot(row, col);
        let finger: Vec<Rect> = finger_cell(a).unwrap().on(layers::METAL1).map(|r| r.shift(slot.x0, slot.y0)).collect();
        self.cell.on(layers::METAL1).filter(|r| slot.contains(r) && !finger.contains(r)).copied().collect()
    }

    /// A terminal's pad or landing of the finger at a slot.
    fn pad(&self, array: &str, row: usize, col: usize, terminal: &str) -> (Rect, (i64, i64)) {
        let a = self.d.arrays.iter().find(|a| a.name == array).unwrap();
        let slot = self.frame(array).slot(row, col);
        let t = finger_cell(a).unwrap().terminal(terminal).unwrap().clone();
        (t.metal1.shift(slot.x0, slot.y0), (t.landing.0 + slot.x0, t.landing.1 + slot.y0))
    }

    /// The ring's tap Activ of an array: Activ outside its grid and inside its ring box.
    fn ring(&self, array: &str) -> Vec<Rect> {
        let f = self.frame(array);
        self.cell.on(layers::ACTIV).filter(|r| f.ring().contains(r) && !f.grid().overlaps(r)).copied().collect()
    }
}

fn replace(cell: &Cell, layer: Layer, from: &Rect, to: &[Rect]) -> Cell {
    let mut c = cell.clone();
    let k = c.shapes.iter().position(|s| s.layer == layer && s.rect == *from).unwrap();
    c.shapes.remove(k);
    for r in to {
        c.add(layer, *r);
    }
    c
}

fn um(v: i64) -> String { format!("{:.3}", v as f64 / 1000.0) }

#[test]
fn good_arrays_pass_with_every_dummy_counted() {
    for name in ["mirn", "mirp", "mirfixed", "mirstack"] {
        let g = good(name);
        let out = g.run(&g.cell);
        assert_eq!(out.len(), g.d.arrays.len());
        for (o, p) in out.iter().zip(&g.p) {
            assert!(o.passed(), "{name}: {:?}", o.failures);
            assert_eq!(o.dummies, p.dummies(), "{name}");
        }
    }
    let g = good("mirfixed");
    assert_eq!(g.lines(&g.cell), vec!["mirp: 21 dummies tied to VDD, ring closed on VDD", "mirn: 22 dummies tied to VSS, ring closed on VSS"]);
}

#[test]
fn the_shapes_order_changes_nothing() {
    let g = good("mirfixed");
    let mut reversed = g.cell.clone();
    reversed.shapes.reverse();
    reversed.labels.reverse();
    assert_eq!(g.run(&reversed), g.run(&g.cell));
    let cut = g.without_slot("mirn", 0, 3);
    let mut cut_reversed = cut.clone();
    cut_reversed.shapes.reverse();
    cut_reversed.labels.reverse();
    assert!(!g.failures(&cut).is_empty());
    assert_eq!(g.run(&cut_reversed), g.run(&cut));
}

#[test]
fn a_dummy_removed_at_either_end_of_a_row_or_column_fails_there() {
    // mirn is 5 rows by 8 columns, mirp 7 by 5 with a dummy at its centre, mirs 6 by 4.
    for (name, array, row, col, at) in [
        ("mirn", "mirn", 2, 0, "left end of row 2"),
        ("mirn", "mirn", 2, 7, "right end of row 2"),
        ("mirn", "mirn", 0, 3, "bottom of column 3"),
        ("mirn", "mirn", 4, 3, "top of column 3"),
        ("mirn", "mirn", 0, 0, "lower-left corner"),
        ("mirn", "mirn", 4, 7, "upper-right corner"),
        ("mirp", "mirp", 1, 4, "right end of row 1"),
        ("mirp", "mirp", 6, 0, "upper-left corner"),
        ("mirp", "mirp", 3, 2, "inside the grid"),
        ("mirstack", "mirs", 0, 2, "bottom of column 2"),
    ] {
        let g = good(name);
        assert_eq!(g.p[0].at(row, col), Slot::Dummy);
        let failures = g.failures(&g.without_slot(array, row, col));
        let gates = g.frame(array).gates_at(row, col);
        let centre = gates.iter().skip(1).fold(gates[0], |acc, r| acc.union(r));
        let want = format!(
            "{array}: dummy at row {row}, column {col} ({at}) at ({}, {}) um: missing, no gate in its slot",
            um(centre.cx()),
            um(centre.cy())
        );
        assert_eq!(failures, vec![want], "{name}");
    }
}

#[test]
fn every_missing_dummy_is_listed() {
    let g = good("mirn");
    let mut c = g.without_slot("mirn", 0, 0);
    let slot = g.frame("mirn").slot(4, 5);
    c.shapes.retain(|s| !slot.contains(&s.rect));
    let failures = g.failures(&c);
    assert_eq!(failures.len(), 2, "{failures:?}");
    assert!(failures[0].contains("row 0, column 0") && failures[1].contains("row 4, column 5"), "{failures:?}");
}

#[test]
fn a_dummy_with_a_tie_cut_fails() {
    for (name, array, rail) in [("mirn", "mirn", "VSS"), ("mirp", "mirp", "VDD")] {
        let g = good(name);
        let (row, col) = (0, 2);
        let (g_pad, _) = g.pad(array, row, col, "g");
        let ties = g.ties(array, row, col);
        assert!(ties.len() >= 3, "{name}: {ties:?}");
        let here = format!("{array}: dummy at row {row}, column {col} (bottom of column {col})");

        // Gate to source
        let mut c = g.cell.clone();
        c.shapes.retain(|s| !(s.layer == layers::METAL1 && ties.contains(&s.rect) && s.rect.y1 == g_pad.y1));
        let failures = g.failures(&c);
        assert_eq!(failures.len(), 1, "{name}: {failures:?}");
        assert!(failures[0].starts_with(&here) && failures[0].ends_with(&format!("its gate is on a net with no label, not {rail}")), "{failures:?}");

        // Drain to source
        let mut c = g.cell.clone();
        c.shapes.retain(|s| !(s.layer == layers::METAL1 && ties.contains(&s.rect) && s.rect.y1 != g_pad.y1));
        let failures = g.failures(&c);
        assert_eq!(failures.len(), 1, "{name}: {failures:?}");
        assert!(failures[0].starts_with(&here) && failures[0].ends_with(&format!("its drain is on a net with no label, not {rail}")), "{failures:?}");

        // The source's Via1 to its Metal2 line: all three float together.
        let (_, (x, y)) = g.pad(array, row, col, "s");
        let mut c = g.cell.clone();
        c.shapes.retain(|s| !(s.layer == layers::VIA1 && s.rect.contains(&Rect::new(x, y, x, y))));
        assert_eq!(c.shapes.len() + 1, g.cell.shapes.len());
        let failures = g.failures(&c);
        assert_eq!(failures.len(), 3, "{name}: {failures:?}");
        for (f, t) in failures.iter().zip(["gate", "source", "drain"]) {
            assert!(f.starts_with(&here) && f.ends_with(&format!("its {t} is on a net with no label, not {rail}")), "{f}");
        }
    }
}

#[test]
fn a_dummy_on_a_port_names_it() {
    // The dummy's drain bar removed and its drain taken up to NIN's track: a Via1 on the
    // drain landing, a Metal2 stub, the track drawn out over it and a Via2.
    let g = good("mirn");
    let (row, col) = (2, 7);
    let (g_pad, _) = g.pad("mirn", row, col, "g");
    let ties = g.ties("mirn", row, col);
    let (_, (x, y)) = g.pad("mirn", row, col, "d");
    let mut c = g.cell.clone();
    c.shapes.retain(|s| !(s.layer == layers::METAL1 && ties.contains(&s.rect) && s.rect.y1 != g_pad.y1));
    let nin = c.labels.iter().find(|l| l.text == "NIN" && l.layer == layers::METAL3_PIN).unwrap().clone();
    let track = *c.on(layers::METAL3).find(|r| r.contains(&Rect::new(nin.x, nin.y, nin.x, nin.y))).unwrap();
    c.add(layers::VIA1, Rect::centred(x, y, 190, 190));
    c.add(layers::METAL2, Rect::new(x - 150, y.min(track.cy()) - 150, x + 150, y.max(track.cy()) + 150));
    c.add(layers::METAL3, Rect::new(track.x0.min(x - 150), track.y0, track.x1.max(x + 150), track.y1));
    c.add(layers::VIA2, Rect::centred(x, track.cy(), 190, 190));
    let failures = g.failures(&c);
    assert_eq!(failures.len(), 1, "{failures:?}");
    assert!(failures[0].starts_with("mirn: dummy at row 2, column 7 (right end of row 2)") && failures[0].ends_with("its drain is on NIN, not VSS"), "{failures:?}");
}

#[test]
fn a_gate_just_short_of_the_finger_fails() {
    let g = good("mirn");
    let (row, col) = (4, 1);
    let gate = g.frame("mirn").gates_at(row, col)[0];
    let poly = *g.cell.on(layers::GATPOLY).find(|p| p.contains(&gate)).unwrap();
    let narrow = Rect::new(poly.x0, poly.y0, poly.x1 - 5, poly.y1);
    let failures = g.failures(&replace(&g.cell, layers::GATPOLY, &poly, &[narrow]));
    assert_eq!(failures.len(), 1, "{failures:?}");
    let want = format!(
        "dummy at row 4, column 1 (top of column 1) at ({}, {}) um: not the finger's gates, W {} um, L {} um where the finger has 1 of W {} um, L {} um",
        um(gate.cx()),
        um(gate.cy()),
        um(gate.height()),
        um(gate.width() - 5),
        um(gate.height()),
        um(gate.width())
    );
    assert!(failures[0].ends_with(&want), "{failures:?}");
}

#[test]
fn the_ring_removed_fails() {
    for (name, array) in [("mirn", "mirn"), ("mirp", "mirp")] {
        let g = good(name);
        let ring = g.ring(array);
        assert_eq!(ring.len(), 4, "{name}");
        let mut c = g.cell.clone();
        c.shapes.retain(|s| !(s.layer == layers::ACTIV && ring.contains(&s.rect)));
        let failures = g.failures(&c);
        assert_eq!(failures.len(), 1, "{name}: {failures:?}");
        assert!(failures[0].starts_with(&format!("{array}: no guard ring, no tap Activ around the grid from")), "{failures:?}");
    }
}

#[test]
fn a_gap_in_the_ring_fails_and_an_abutted_band_does_not() {
    let g = good("mirn");
    let f = g.frame("mirn");
    let (grid, outer) = (f.grid(), f.ring());
    let ring = g.ring("mirn");
    let side = |pick: &dyn Fn(&Rect) -> bool| *ring.iter().find(|r| pick(r)).unwrap();
    let right = side(&|r| r.x0 == grid.x1);
    let left = side(&|r| r.x1 == grid.x0);
    let bottom = side(&|r| r.y1 == grid.y0);
    let top = side(&|r| r.y0 == grid.y1);
    let mid = grid.cx();

    // One side 5 nm short, or a band cut 5 nm wide.
    let slit = |r: Rect| vec![Rect::new(r.x0, r.y0, mid, r.y1), Rect::new(mid + 5, r.y0, r.x1, r.y1)];
    for (what, from, to, gap) in [
        ("right", right, vec![Rect::new(right.x0, right.y0, right.x1, right.y1 - 5)], Rect::new(right.x0, right.y1 - 5, right.x1, right.y1)),
        ("left", left, vec![Rect::new(left.x0, left.y0 + 5, left.x1, left.y1)], Rect::new(left.x0, left.y0, left.x1, left.y0 + 5)),
        ("bottom", bottom, slit(bottom), Rect::new(mid, bottom.y0, mid + 5, bottom.y1)),
        ("top", top, slit(top), Rect::new(mid, top.y0, mid + 5, top.y1)),
    ] {
        let failures = g.failures(&replace(&g.cell, layers::ACTIV, &from, &to));
        let want = format!("mirn: the guard ring does not close around the grid, its {what} side lacks tap Activ from ({}, {}) to ({}, {}) um", um(gap.x0), um(gap.y0), um(gap.x1), um(gap.y1));
        assert_eq!(failures, vec![want], "{what}");
    }

    // Both bands slit: two pieces, two gaps.
    let both = replace(&replace(&g.cell, layers::ACTIV, &bottom, &slit(bottom)), layers::ACTIV, &top, &slit(top));
    let failures = g.failures(&both);
    assert_eq!(failures.len(), 3, "{failures:?}");
    assert_eq!(failures[0], "mirn: the guard ring is in 2 pieces of tap Activ");
    assert!(failures[1].contains("its bottom side lacks") && failures[2].contains("its top side lacks"), "{failures:?}");

    // The top band 5 nm short at its right end leaves a notch at the outer corner, and the
    // loop stays closed through the right side.
    assert_eq!(outer.x1, top.x1);
    let notch = Rect::new(top.x0, top.y0, top.x1 - 5, top.y1);
    assert!(g.failures(&replace(&g.cell, layers::ACTIV, &top, &[notch])).is_empty());

    // The bottom band in two pieces that abut still closes.
    let halves = [Rect::new(bottom.x0, bottom.y0, mid, bottom.y1), Rect::new(mid, bottom.y0, bottom.x1, bottom.y1)];
    assert!(g.failures(&replace(&g.cell, layers::ACTIV, &bottom, &halves)).is_empty());
}

#[test]
fn the_rings_tie_to_the_rail_cut_fails_and_one_via_holds_it() {
    for (name, array, rail) in [("mirn", "mirn", "VSS"), ("mirp", "mirp", "VDD")] {
        let g = good(name);
        let f = g.frame(array);
        let band = Rect::new(f.ring().x0, f.ring().y0, f.ring().x1, f.grid().y0);
        let ties: Vec<Rect> = g.cell.on(layers::VIA1).filter(|v| band.contains(v)).copied().collect();
        assert!(ties.len() > 2, "{name}");
        let mut cut = g.cell.clone();
        cut.shapes.retain(|s| !(s.layer == layers::VIA1 && ties[1..].contains(&s.rect)));
        assert!(g.failures(&cut).is_empty(), "{name}: one via");
        cut.shapes.retain(|s| !(s.layer == layers::VIA1 && s.rect == ties[0]));
        let failures = g.failures(&cut);
        assert_eq!(failures, vec![format!("{array}: the guard ring is on a net with no label, not {rail}")], "{name}");
    }
}

#[test]
fn the_rings_implant_must_be_its_own() {
    // nMOS: pSD over the ring, none of NWell
    let g = good("mirn");
    let ring = g.ring("mirn");
    let psd: Vec<Rect> = g.cell.on(layers::PSD).filter(|p| ring.iter().any(|r| p.overlaps(r))).copied().collect();
    assert_eq!(psd.len(), 4);
    let shrink = |c: &Cell, layer: Layer, from: &[Rect], by: i64| {
        let mut c = c.clone();
        for s in c.shapes.iter_mut().filter(|s| s.layer == layer && from.contains(&s.rect)) {
            s.rect = s.rect.grow(-by);
        }
        c
    };
    assert!(g.failures(&shrink(&g.cell, layers::PSD, &psd, PSD_C1)).is_empty());
    let failures = g.failures(&shrink(&g.cell, layers::PSD, &psd, PSD_C1 + 5));
    assert!(!failures.is_empty() && failures.iter().all(|f| f.starts_with("mirn: the guard ring's tap Activ lacks pSD from")), "{failures:?}");
    let mut no_psd = g.cell.clone();
    no_psd.shapes.retain(|s| !(s.layer == layers::PSD && s.rect == psd[0]));
    let failures = g.failures(&no_psd);
    assert!(!failures.is_empty() && failures.iter().all(|f| f.starts_with("mirn: the guard ring's tap Activ lacks pSD from")), "{failures:?}");
    let mut in_well = g.cell.clone();
    in_well.add(layers::NWELL, ring[0]);
    assert_eq!(g.failures(&in_well), vec![format!("mirn: the guard ring's tap Activ lies in NWell {}", span(&ring[0]))]);

    // pMOS: inside NWell, under no pSD
    let g = good("mirp");
    let f = g.frame("mirp");
    let well: Vec<Rect> = g.cell.on(layers::NWELL).filter(|w| w.contains(&f.ring())).copied().collect();
    assert_eq!(well.len(), 1);
    assert!(g.failures(&shrink(&g.cell, layers::NWELL, &well, NW_E)).is_empty());
    let failures = g.failures(&shrink(&g.cell, layers::NWELL, &well, NW_E + 5));
    assert!(!failures.is_empty() && failures.iter().all(|f| f.starts_with("mirp: the guard ring's tap Activ lies outside NWell from")), "{failures:?}");
    let ring = g.ring("mirp");
    let mut p_tap = g.cell.clone();
    p_tap.add(layers::PSD, ring[1]);
    assert_eq!(g.failures(&p_tap), vec![format!("mirp: the guard ring's tap Activ lies under pSD {}", span(&ring[1]))]);
}

fn span(r: &Rect) -> String { format!("from ({}, {}) to ({}, {}) um", um(r.x0), um(r.y0), um(r.x1), um(r.y1)) }

/// The rail labels' texts exchanged: VDD now names mirn's rail, VSS mirp's.
fn swapped(c: &Cell, from: &str, to: &str) -> Cell {
    let mut c = c.clone();
    for l in c.labels.iter_mut() {
        if l.text == from {
            l.text = to.to_string();
        } else if l.text == to {
            l.text = from.to_string();
        }
    }
    c
}

#[test]
fn each_array_is_judged_against_its_own_rail_in_either_order() {
    let g = good("mirfixed");
    let c = swapped(&g.cell, "VDD", "VSS");
    let out = g.run(&c);
    assert!(!out[0].passed() && !out[1].passed());
    assert!(out[0].failures.iter().any(|f| f.ends_with("its gate is on VSS, not VDD")), "{:?}", out[0].failures);
    assert!(out[0].failures.iter().any(|f| f == "the guard ring is on VSS, not VDD"), "{:?}", out[0].failures);
    assert!(out[1].failures.iter().any(|f| f.ends_with("its drain is on VDD, not VSS")), "{:?}", out[1].failures);
    assert!(out[1].failures.iter().any(|f| f == "the guard ring is on VDD, not VSS"), "{:?}", out[1].failures);
    assert_eq!(out[0].failures.len(), 3 * 21 + 1);
    assert_eq!(out[1].failures.len(), 3 * 22 + 1);
}

#[test]
fn a_rail_labelled_on_two_nets_fails_whichever_label_comes_first() {
    let g = good("mirn");
    let nin = g.cell.labels.iter().find(|l| l.text == "NIN").unwrap().clone();
    let stray = Label { layer: layers::METAL3_PIN, text: "VSS".into(), x: nin.x, y: nin.y };
    for first in [true, false] {
        let mut c = g.cell.clone();
        if first {
            c.labels.insert(0, stray.clone());
        } else {
            c.labels.push(stray.clone());
        }
        let failures = g.failures(&c);
        assert_eq!(failures, vec!["mirn: VSS is labelled on 2 nets that are not joined, so no tie is judged".to_string()], "first {first}");
    }
    // No rail label, or one off the metal
    let mut c = g.cell.clone();
    c.labels.retain(|l| l.text != "VSS");
    assert_eq!(g.failures(&c), vec!["mirn: no label VSS on a metal's pin or text layer, so no tie is judged".to_string()]);
    let mut c = g.cell.clone();
    c.labels.push(Label { layer: layers::METAL2_TEXT, text: "VSS".into(), x: -5000, y: -5000 });
    assert_eq!(g.failures(&c), vec!["mirn: the label VSS at (-5.000, -5.000) um lies on no metal, so no tie is judged".to_string()]);
    // The structure is still judged without a rail.
    let mut c = g.without_slot("mirn", 0, 4);
    c.labels.retain(|l| l.text != "VSS");
    assert_eq!(g.failures(&c).len(), 2);
}

// The command on files

fn root_with(name: &str) -> PathBuf {
    let root = scratch(&format!("root-{name}"));
    std::fs::create_dir_all(root.join("designs")).unwrap();
    std::fs::copy(format!("tests/cases/arrays/designs/{name}.toml"), root.join("designs").join(format!("{name}.toml"))).unwrap();
    root
}

fn ilogsizer(root: &Path, args: &[&str]) -> (bool, String, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_ilogsizer"))
        .arg("--root")
        .arg(root)
        .args(args)
        .output()
        .unwrap();
    (out.status.success(), String::from_utf8_lossy(&out.stdout).into_owned(), String::from_utf8_lossy(&out.stderr).into_owned())
}

#[test]
fn the_command_passes_a_good_gds_and_fails_a_patched_copy() {
    let root = root_with("mirfixed");
    let out = root.to_str().unwrap().to_string();
    let (ok, _, err) = ilogsizer(&root, &["array", "mirfixed", "--out", &out]);
    assert!(ok, "{err}");
    let (ok, stdout, err) = ilogsizer(&root, &["check-array", "mirfixed"]);
    assert!(ok, "{err}");
    assert_eq!(stdout, "mirp: 21 dummies tied to VDD, ring closed on VDD\nmirn: 22 dummies tied to VSS, ring closed on VSS\n");

    // A dummy and mirp's ring's tie to VDD removed, in a copy
    let g = good("mirfixed");
    let mut c = g.without_slot("mirn", 2, 0);
    let f = g.frame("mirp");
    let band = Rect::new(f.ring().x0, f.ring().y0, f.ring().x1, f.grid().y0);
    c.shapes.retain(|s| !(s.layer == layers::VIA1 && band.contains(&s.rect)));
    let patched = root.join("patched.gds");
    gds::write(&c, &patched).unwrap();
    let (ok, stdout, err) = ilogsizer(&root, &["check-array", "mirfixed", "--gds", patched.to_str().unwrap()]);
    assert!(!ok);
    let lines: Vec<&str> = stdout.lines().collect();
    assert_eq!(lines.len(), 2, "{stdout}");
    assert_eq!(lines[0], "mirp: the guard ring is on a net with no label, not VDD");
    assert!(lines[1].starts_with("mirn: dummy at row 2, column 0 (left end of row 2) at ("), "{stdout}");
    assert!(err.contains("the array check fails on mirp and mirn"), "{err}");
    std::fs::remove_dir_all(&root).ok();
}

#[test]
fn a_gds_that_cannot_be_read_fails() {
    let root = root_with("mirn");
    let gds_dir = root.join("build/gds");
    std::fs::create_dir_all(&gds_dir).unwrap();

    // None there
    let (ok, stdout, err) = ilogsizer(&root, &["check-array", "mirn"]);
    assert!(!ok && stdout.is_empty() && err.contains("no GDS at") && err.contains("mirn.gds"), "{err}");

    // Text, empty
    for (text, tag) in [("an array, honestly\n", "text"), ("", "empty")] {
        std::fs::write(gds_dir.join("mirn.gds"), text).unwrap();
        let (ok, stdout, err) = ilogsizer(&root, &["check-array", "mirn"]);
        assert!(!ok && stdout.is_empty() && err.contains("not a GDS library"), "{tag}: {err}");
    }

    // A GDS of another cell
    let other = good("mirp");
    gds::write(&other.cell, &gds_dir.join("mirn.gds")).unwrap();
    let (ok, _, err) = ilogsizer(&root, &["check-array", "mirn"]);
    assert!(!ok && err.contains("no structure named mirn"), "{err}");

    // A GDS in 10 nm units
    let g = good("mirn");
    let mut lib = gds::library(&g.cell).unwrap();
    lib.units = gds21::GdsUnits::new(1e-2, 1e-8);
    lib.save(gds_dir.join("mirn.gds")).unwrap();
    let (ok, _, err) = ilogsizer(&root, &["check-array", "mirn"]);
    assert!(!ok && err.contains("database unit"), "{err}");

    // A cell with nothing in it
    gds::write(&Cell::new("mirn"), &gds_dir.join("mirn.gds")).unwrap();
    let (ok, stdout, _) = ilogsizer(&root, &["check-array", "mirn"]);
    assert!(!ok && stdout.lines().count() == 22 + 2, "{stdout}");

    // A garbled description, and none
    std::fs::write(root.join("designs/mirn.toml"), "name = \"mirn\"\n[[array]\n").unwrap();
    let (ok, _, err) = ilogsizer(&root, &["check-array", "mirn"]);
    assert!(!ok && err.contains("does not parse"), "{err}");
    let (ok, _, err) = ilogsizer(&root, &["check-array", "mirq"]);
    assert!(!ok && err.contains("no description"), "{err}");
    std::fs::remove_dir_all(&root).ok();
}

#[test]
fn a_stale_gds_fails_against_its_description() {
    // The description's nMOS unit changed from 20 um to 20.4 um after the GDS was written.
    let root = root_with("mirn");
    let out = root.to_str().unwrap().to_string();
    assert!(ilogsizer(&root, &["array", "mirn", "--out", &out]).0);
    let path = root.join("designs/mirn.toml");
    let text = std::fs::read_to_string(&path).unwrap().replace("w = 20.0", "w = 20.4");
    std::fs::write(&path, text).unwrap();
    let (ok, stdout, _) = ilogsizer(&root, &["check-array", "mirn"]);
    assert!(!ok && stdout.lines().count() >= 22, "{stdout}");
    std::fs::remove_dir_all(&root).ok();
}
