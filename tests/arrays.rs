//! The mirror arrays' tiler, judged on the GDS as read back.

use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::Result;
use ilogsizer::array::netlist::{count_mos, subckt};
use ilogsizer::array::place::{place, Placement, Slot};
use ilogsizer::array::Description;
use ilogsizer::kit::layers;
use ilogsizer::checks::array::check;
use ilogsizer::checks::nets::Nets;
use ilogsizer::layout::array::{build, draw, finger_cell, gates};
use ilogsizer::layout::block::Block;
use ilogsizer::layout::geom::{Cell, Rect};
use ilogsizer::layout::{gds, lef};

fn case(name: &str) -> Description {
    let text = std::fs::read_to_string(format!("tests/cases/arrays/designs/{name}.toml")).unwrap();
    Description::parse(&text).unwrap()
}

/// A one-array description of `device` with the given ratio and unit.
fn one(device: &str, ratio: &str, unit: &str) -> Description {
    let n = ratio.split(':').count();
    let ports: Vec<String> = (0..n).map(|k| format!("\"P{k}\"")).collect();
    let text = format!(
        "name = \"t\"\nkit = \"ihp-sg13g2\"\nsupply = \"VDD\"\nground = \"VSS\"\n[[array]]\nname = \"t\"\ndevice = \"{device}\"\nratio = \"{ratio}\"\nports = [{}]\nunit = {{ {unit} }}\n",
        ports.join(", ")
    );
    Description::parse(&text).unwrap()
}

/// Placed as `ilogsizer array` places them: at the finger cell's pitch.
fn placed(d: &Description) -> Result<Vec<Placement>> {
    d.arrays
        .iter()
        .map(|a| {
            let bb = finger_cell(a)?.bbox().unwrap();
            place(a, bb.width() as f64, bb.height() as f64)
        })
        .collect()
}

/// Numbers the scratch GDS files of tests that run at once.
static RUN: AtomicUsize = AtomicUsize::new(0);

/// The block written to GDS and read back.
fn drawn(d: &Description, tag: &str) -> (Vec<Placement>, Block, Cell) {
    let p = placed(d).unwrap();
    let b = build(d, &p).unwrap();
    let k = RUN.fetch_add(1, Ordering::Relaxed);
    let path: PathBuf = std::env::temp_dir().join(format!("ilogsizer-arrays-{}-{tag}-{k}.gds", std::process::id()));
    gds::write(&b.cell, &path).unwrap();
    let back = gds::read(&path, &d.name).unwrap();
    std::fs::remove_file(&path).ok();
    (p, b, back)
}

#[test]
fn the_gds_holds_the_netlists_devices() {
    for name in ["mirp", "mirn", "mirfixed", "mirstack"] {
        let d = case(name);
        let (p, _, back) = drawn(&d, name);
        let net = subckt(&d, &p, "test").unwrap();
        assert_eq!(gates(&back).len(), count_mos(&net), "{name}");
    }
}

/// Where the GDS breaks common centroid or the ties: each group's gates (traced from its
/// port to the fingers' drains) centred on the middle of all gates, every source on the
/// rail, every active gate on the input, every dummy's drain and gate on the rail.
fn centroid_misses(d: &Description, p: &[Placement]) -> Vec<String> {
    let b = build(d, p).unwrap();
    let path: PathBuf = std::env::temp_dir().join(format!("ilogsizer-arrays-{}-{}.gds", std::process::id(), RUN.fetch_add(1, Ordering::Relaxed)));
    gds::write(&b.cell, &path).unwrap();
    let back = gds::read(&path, &d.name).unwrap();
    std::fs::remove_file(&path).ok();
    let a = &d.arrays[0];
    let mut nets = Nets::of(&back);
    if let Some((layer, r)) = nets.loose_cuts().first() {
        return vec![format!("a {} at {r:?} joins nothing", layer.name)];
    }
    let rail = nets.port(a.rail(&d.supply, &d.ground)).expect("the rail's net");
    let groups: Vec<usize> = a.groups.iter().map(|g| nets.port(&g.port).expect(&g.port)).collect();
    // The centre: the middle of every gate, the dummies' included, in half nm.
    let all = gates(&back);
    let bb = all.iter().skip(1).fold(all[0], |acc, r| acc.union(r));
    let centre = (bb.x0 + bb.x1, bb.y0 + bb.y1);
    let mut misses = Vec::new();
    let mut sums = vec![(0i64, 0i64, 0i64); groups.len()];
    let mut dummies = 0;
    for f in nets.devices(&back) {
        let (Some(source), Some(drain), Some(gate)) = (f.source, f.drain, f.gate) else {
            misses.push(format!("a device at {:?} with a terminal missing", f.gates[0]));
            continue;
        };
        if source != rail {
            misses.push(format!("a source at {:?} off the rail", f.gates[0]));
        }
        if drain == rail {
            if gate != rail {
                misses.push(format!("a dummy's gate at {:?} off the rail", f.gates[0]));
            }
            dummies += 1;
            continue;
        }
        let Some(g) = groups.iter().position(|&n| n == drain) else {
            misses.push(format!("a drain at {:?} on no port", f.gates[0]));
            continue;
        };
        if gate != groups[0] {
            misses.push(format!("a gate at {:?} off the input", f.gates[0]));
        }
        for r in &f.gates {
            sums[g].0 += r.x0 + r.x1;
            sums[g].1 += r.y0 + r.y1;
            sums[g].2 += 1;
        }
    }
    if dummies != p[0].dummies() {
        misses.push(format!("{dummies} dummies, where the placement has {}", p[0].dummies()));
    }
    for (g, (x, y, n)) in sums.iter().enumerate() {
        if *n != 2 * a.groups[g].units as i64 * a.unit.segments as i64 {
            misses.push(format!("group {g} has {n} gates"));
        } else if x % n != 0 || y % n != 0 || (x / n, y / n) != centre {
            misses.push(format!("group {g}'s centroid ({}, {}) is not the centre {centre:?} (half nm)", *x as f64 / *n as f64, *y as f64 / *n as f64));
        }
    }
    misses
}

#[test]
fn every_group_sits_on_the_centre_and_every_dummy_on_the_rail() {
    for (device, ratio, unit) in [
        ("sg13_lv_nmos", "1 : 1 : 2 : 4", "w = 4.0, l = 1.0"),
        ("sg13_lv_nmos", "4 : 2 : 1 : 1", "w = 4.0, l = 1.0"),
        ("sg13_lv_pmos", "1 : 1 : 2 : 4", "w = 4.0, l = 1.0, segments = 2"),
        ("sg13_lv_pmos", "4 : 2 : 1 : 1", "w = 3.0, l = 0.5"),
    ] {
        let d = one(device, ratio, unit);
        let p = placed(&d).unwrap();
        let misses = centroid_misses(&d, &p);
        assert!(misses.is_empty(), "{device} {ratio}: {misses:?}");
    }
}

#[test]
fn a_finger_swapped_off_the_centroid_is_caught() {
    // The input's first finger trades places with an output's, so neither pair is point
    // symmetric any more.
    let d = one("sg13_lv_nmos", "1 : 1 : 2 : 4", "w = 4.0, l = 1.0");
    let mut p = placed(&d).unwrap();
    let find = |p: &Placement, g: usize| p.slots.iter().position(|s| matches!(s, Slot::Finger { group, .. } if *group == g)).unwrap();
    let (i, j) = (find(&p[0], 0), find(&p[0], 3));
    p[0].slots.swap(i, j);
    let misses = centroid_misses(&d, &p);
    assert!(misses.iter().any(|m| m.contains("group 0's centroid")) && misses.iter().any(|m| m.contains("group 3's centroid")), "{misses:?}");
}

/// Whether the array check finds fault with the guard ring.
fn closed_ring(d: &Description, c: &Cell) -> bool {
    let p = placed(d).unwrap();
    let frames = draw(d, &p).unwrap().frames;
    let out = check(c, d, &p, &frames).unwrap();
    out.iter().all(|o| !o.failures.iter().any(|f| f.contains("guard ring")))
}

#[test]
fn the_ring_is_one_closed_loop_and_a_cut_one_is_not() {
    for name in ["mirp", "mirn", "mirstack"] {
        let d = case(name);
        let (_, _, back) = drawn(&d, name);
        assert!(closed_ring(&d, &back), "{name}");
        // The ring's right side cut 5 nm short of its top band: the loop is open.
        let right = back.on(layers::ACTIV).map(|r| r.x1).max().unwrap();
        let mut cut = back.clone();
        let side = cut.shapes.iter_mut().find(|s| s.layer == layers::ACTIV && s.rect.x1 == right && s.rect.x0 > 0).unwrap();
        side.rect.y1 -= 5;
        assert!(!closed_ring(&d, &cut), "{name}: a cut ring passes");
        let mut gone = back.clone();
        gone.shapes.retain(|s| !(s.layer == layers::ACTIV && s.rect.x1 == right));
        assert!(!closed_ring(&d, &gone), "{name}: a ring without its right side passes");
    }
}

#[test]
fn every_port_is_labelled_once_on_its_pin() {
    for name in ["mirfixed", "mirn", "mirp"] {
        let d = case(name);
        let (_, b, back) = drawn(&d, name);
        let text = lef::library(&b, &d.supply, &d.ground).unwrap().to_string().unwrap();
        for port in d.ports() {
            let pins: Vec<_> = b.pins.iter().filter(|(n, _, _)| *n == port).collect();
            assert_eq!(pins.len(), 1, "{name}: port {port}");
            let (_, metal, r) = pins[0];
            let pin_layer = if *metal == layers::METAL2 { layers::METAL2_PIN } else { layers::METAL3_PIN };
            let labels: Vec<_> = back.labels.iter().filter(|l| l.text == port && l.layer == pin_layer).collect();
            assert_eq!(labels.len(), 1, "{name}: labels of {port}");
            assert!(r.contains(&Rect::new(labels[0].x, labels[0].y, labels[0].x, labels[0].y)), "{name}: {port}'s label off its pin");
            assert!(back.on(*metal).any(|m| m == r), "{name}: {port}'s pin is no drawn shape");
            assert!(text.contains(&format!("PIN {port}")), "{name}: no LEF pin {port}");
        }
        let bb = b.bbox();
        assert_eq!((bb.x0, bb.y0), (0, 0));
    }
}

#[test]
fn a_row_with_more_groups_than_tracks_fails() {
    // A 0.4 um finger leaves room for two tracks. Twelve fingers lie in rows of three:
    // two groups a row build, three do not.
    let two = one("sg13_lv_nmos", "3 : 3", "w = 0.8, l = 0.13");
    assert!(build(&two, &placed(&two).unwrap()).is_ok());
    let six = one("sg13_lv_nmos", "1 : 1 : 1 : 1 : 1 : 1", "w = 0.8, l = 0.13");
    let e = build(&six, &placed(&six).unwrap()).err().map(|e| e.to_string()).unwrap_or_default();
    assert!(e.contains("holds 3 groups") && e.contains("room for 2 Metal3 tracks"), "{e}");
    // A placement that is not the description's.
    let e = build(&six, &placed(&two).unwrap()).err().map(|e| e.to_string()).unwrap_or_default();
    assert!(e.contains("P2 has no finger"), "{e}");
}
