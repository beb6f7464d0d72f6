//! The block router on a small design: every port is labelled on metal in the top cell
//! and has one LEF pin; the GDS reads back with the same shapes; the origin is the
//! lower-left corner; two builds give the same bytes.

use std::path::Path;

use ilogsizer::design::Design;
use ilogsizer::kit::layers;
use ilogsizer::layout::{block, gds, lef};

fn small() -> Design { Design::load(Path::new("tests/cases"), "small").unwrap() }

#[test]
fn every_port_is_labelled_on_metal_and_pinned_in_the_lef() {
    let d = small();
    let b = block::build(&d).unwrap();
    for p in &d.ports {
        let pins: Vec<_> = b.pins.iter().filter(|(n, _, _)| n == p).collect();
        assert_eq!(pins.len(), 1, "port {p}");
        let (_, layer, r) = pins[0];
        assert_eq!(*layer, layers::METAL3);
        assert!(b.cell.on(layers::METAL3).any(|m| m.contains(r)), "port {p} is not on drawn Metal3");
        let lab = b.cell.labels.iter().find(|l| &l.text == p && l.layer == layers::METAL3_PIN).expect("label");
        assert!(r.contains(&ilogsizer::layout::geom::Rect::new(lab.x, lab.y, lab.x + 1, lab.y + 1)), "label of {p} off its pin");
    }
    let text = lef::library(&b, &d.supply, &d.ground).unwrap().to_string().unwrap();
    for p in &d.ports {
        assert!(text.contains(&format!("PIN {p}")), "{text}");
    }
    let bb = b.bbox();
    assert_eq!((bb.x0, bb.y0), (0, 0));
}

#[test]
fn the_gds_reads_back_and_builds_are_repeatable() {
    let d = small();
    let b = block::build(&d).unwrap();
    let dir = std::env::temp_dir().join(format!("ilogsizer-block-{}", std::process::id()));
    let (p1, p2) = (dir.join("a.gds"), dir.join("b.gds"));
    gds::write(&b.cell, &p1).unwrap();
    gds::write(&block::build(&d).unwrap().cell, &p2).unwrap();
    assert_eq!(std::fs::read(&p1).unwrap(), std::fs::read(&p2).unwrap());
    let back = gds::read(&p1, "small").unwrap();
    assert_eq!(back.shapes.len(), b.cell.shapes.len());
    assert_eq!(back.bbox(), b.cell.bbox());
    assert!(gds::read(&p1, "other").is_err());
    assert!(gds::read(Path::new("tests/cases/no-such.gds"), "small").is_err());
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn an_off_grid_size_fails() {
    let text = std::fs::read_to_string("tests/cases/designs/small.toml").unwrap().replace("w = 2.5", "w = 2.502");
    let d = Design::parse(&text).unwrap();
    let e = format!("{:#}", block::build(&d).unwrap_err());
    assert!(e.contains("off the kit's 5 nm grid"), "{e}");
}

#[test]
fn a_block_with_stacks_builds_pins_its_ports_and_reads_back() {
    let d = Design::load(Path::new("tests/cases"), "stack").unwrap();
    let b = block::build(&d).unwrap();
    for p in &d.ports {
        assert_eq!(b.pins.iter().filter(|(n, _, _)| n == p).count(), 1, "port {p}");
    }
    // Ten gates in all: three stacks of three and the single device.
    let gates = b.cell.on(layers::ACTIV).map(|a| b.cell.on(layers::GATPOLY).filter(|g| a.overlaps(g)).count()).sum::<usize>();
    assert_eq!(gates, 10);
    let dir = std::env::temp_dir().join(format!("ilogsizer-stack-{}", std::process::id()));
    let path = dir.join("stack.gds");
    gds::write(&b.cell, &path).unwrap();
    let back = gds::read(&path, "stack").unwrap();
    assert_eq!(back.shapes.len(), b.cell.shapes.len());
    assert_eq!(back.bbox(), b.cell.bbox());
    std::fs::remove_dir_all(&dir).ok();
}
