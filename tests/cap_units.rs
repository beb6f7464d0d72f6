//! cap_cmim drawn as equal units.

use std::path::Path;

use ilogsizer::design::Design;
use ilogsizer::kit::layers;
use ilogsizer::kit::rules::*;
use ilogsizer::layout::geom::{Cell, Rect};
use ilogsizer::layout::{block, devices, gds};
use ilogsizer::netlist;

fn text() -> String { std::fs::read_to_string("tests/cases/designs/cap_units.toml").unwrap() }

/// The test design with C1 as `units` units of `side` um square.
fn with_units(units: &str, side: &str) -> String {
    let t = text();
    assert!(t.contains("units = 2\nw = 20.0\nl = 20.0\n"));
    t.replace("units = 2\nw = 20.0\nl = 20.0\n", &format!("units = {units}\nw = {side}\nl = {side}\n"))
}

fn err(text: &str) -> String { format!("{:#}", Design::parse(text).expect_err("the design must be refused")) }

fn cap_cell(d: &Design) -> Cell { block::draw_device(d.devices.iter().find(|x| x.name == "C1").unwrap()).unwrap() }

/// The TopMetal1 plate: the largest TopMetal1 shape.
fn plate(c: &Cell) -> Rect { *c.on(layers::TOPMETAL1).max_by_key(|r| r.area_nm2()).unwrap() }

/// Connected pieces of a set of rectangles (touching counts).
fn pieces(rs: &[Rect]) -> usize {
    let mut seen = vec![false; rs.len()];
    let mut count = 0;
    for start in 0..rs.len() {
        if seen[start] {
            continue;
        }
        count += 1;
        seen[start] = true;
        let mut todo = vec![start];
        while let Some(i) = todo.pop() {
            for j in 0..rs.len() {
                let (a, b) = (&rs[i], &rs[j]);
                if !seen[j] && a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1 {
                    seen[j] = true;
                    todo.push(j);
                }
            }
        }
    }
    count
}

#[test]
fn units_netlist_as_instances_in_parallel() {
    let d = Design::load(Path::new("tests/cases"), "cap_units").unwrap();
    let spice = netlist::subckt(&d, "test").unwrap();
    let lines: Vec<&str> = spice.lines().collect();
    let want = [
        "* C1: load capacitor, two units",
        "XC1_1 OUT VDD cap_cmim w=20u l=20u",
        "XC1_2 OUT VDD cap_cmim w=20u l=20u",
        ".ends cap_units",
    ];
    assert_eq!(&lines[lines.len() - 4..], &want[..], "{spice}");
    assert_eq!(spice.matches("load capacitor").count(), 1);

    let three = netlist::subckt(&Design::parse(&with_units("3", "30.0")).unwrap(), "test").unwrap();
    for k in 1..=3 {
        assert!(three.contains(&format!("\nXC1_{k} OUT VDD cap_cmim w=30u l=30u\n")), "{three}");
    }
    assert!(!three.contains("XC1_4") && !three.contains("XC1 "), "{three}");

    // One unit, given or not, is the single device.
    let one = netlist::subckt(&Design::parse(&with_units("1", "20.0")).unwrap(), "test").unwrap();
    let plain = netlist::subckt(&Design::parse(&text().replace("units = 2\n", "")).unwrap(), "test").unwrap();
    assert_eq!(one, plain);
    assert!(one.contains("\nXC1 OUT VDD cap_cmim w=20u l=20u\n"), "{one}");
}

#[test]
fn an_array_stands_at_the_least_pitch_its_rules_allow() {
    // Side, units, the plate's inset from every MIM edge, the expected MIM gap, the grid.
    // 20 um: 15 Vmim a side span 18.06 um, so the plate stands 0.55 um inside the MIM and
    // TM1.b needs 1.64 - 2 x 0.55 = 0.54 um, under MIM.b.
    // 30 um: 23 Vmim span 28.14 um, plate 0.51 um inside, TM1.b needs 0.62 um.
    // 20.04 um: 16 Vmim fill it with MIM.d to spare, and the plate stands 60 nm past the
    // MIM; TM1.b needs 1.76 um, which leaves 0.56 um between the Metal5 plates.
    for (side, units, inset, gap, grid) in [
        ("20.0", 2u32, 550, MIM_B, (2, 1)),
        ("30.0", 4, 510, TM1_B - 2 * 510, (2, 2)),
        ("20.04", 3, -60, TM1_B + 2 * 60, (2, 2)),
    ] {
        let d = Design::parse(&with_units(&units.to_string(), side)).unwrap();
        let w = (side.parse::<f64>().unwrap() * 1000.0).round() as i64;
        let single = devices::cap_cmim("C1", w, w).unwrap();
        let single_mim = *single.on(layers::MIM).next().unwrap();
        let p = plate(&single);
        assert_eq!(
            [p.x0 - single_mim.x0, p.y0 - single_mim.y0, single_mim.x1 - p.x1, single_mim.y1 - p.y1],
            [inset; 4],
            "{side} um: plate inset"
        );
        assert_eq!(devices::cmim_grid(units), grid);
        assert_eq!(devices::cmim_pitch(w, w), (w + gap, w + gap), "{side} um");

        let c = cap_cell(&d);
        let mims: Vec<Rect> = c.on(layers::MIM).copied().collect();
        assert_eq!(mims.len(), units as usize, "{side} um: MIM shapes");
        for m in &mims {
            assert_eq!((m.width(), m.height()), (w, w));
            assert!(m.area_nm2() <= MIM_G_NM2);
        }
        let mut xs: Vec<i64> = mims.iter().map(|m| m.x0).collect();
        let mut ys: Vec<i64> = mims.iter().map(|m| m.y0).collect();
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        assert_eq!((xs.len() as u32, ys.len() as u32), grid);
        assert!(xs.windows(2).chain(ys.windows(2)).all(|p| p[1] - p[0] == w + gap), "{side} um: {xs:?} {ys:?}");
        assert!(gap >= MIM_B && gap + 2 * inset >= TM1_B && gap + inset >= MIM_E);

        // The bounding box: one unit's cell, one pitch wider for each further column and
        // one pitch taller for each further row.
        let (cols, rows) = grid;
        let (sb, cb) = (single.bbox().unwrap(), c.bbox().unwrap());
        assert_eq!(cb.width(), sb.width() + (cols as i64 - 1) * (w + gap), "{side} um: width");
        assert_eq!(cb.height(), sb.height() + (rows as i64 - 1) * (w + gap), "{side} um: height");

        // Two terminals, as one unit has.
        let mut names: Vec<&str> = c.terminals.iter().map(|t| t.name.as_str()).collect();
        names.sort_unstable();
        assert_eq!(names, ["minus", "plus"]);

        // Each unit drawn as the single device draws its MIM, Vmim and plates.
        let vmims: Vec<Rect> = single.on(layers::VMIM).copied().collect();
        assert_eq!(c.on(layers::VMIM).count(), vmims.len() * units as usize);
        for m in &mims {
            let (dx, dy) = (m.x0 - single_mim.x0, m.y0 - single_mim.y0);
            for v in &vmims {
                assert!(c.on(layers::VMIM).any(|x| *x == v.shift(dx, dy)), "{side} um: Vmim off its place");
            }
            assert!(c.on(layers::TOPMETAL1).any(|x| *x == p.shift(dx, dy)));
            assert!(c.on(layers::METAL5).any(|x| *x == single_mim.grow(MIM_C).shift(dx, dy)));
        }

        // Top plates in one piece; bottom plates in one piece beside the plus island.
        let tm: Vec<Rect> = c.on(layers::TOPMETAL1).copied().collect();
        let m5: Vec<Rect> = c.on(layers::METAL5).copied().collect();
        assert_eq!((pieces(&tm), pieces(&m5)), (1, 2), "{side} um: plates not joined");
    }
}

#[test]
fn one_unit_is_the_single_device() {
    for (w, l) in [(20_000, 20_000), (2400, 5005), (75_000, 75_000)] {
        let a = devices::cap_cmim("c", w, l).unwrap();
        let b = devices::cap_cmim_array("c", w, l, 1).unwrap();
        assert_eq!(a.shapes, b.shapes);
        assert_eq!(a.terminals, b.terminals);
    }
    assert!(devices::cap_cmim_array("c", 20_000, 20_000, 0).is_err());
    assert!(devices::cap_cmim_array("c", 20_000, 20_000, 65).is_err());
}

#[test]
fn a_block_with_an_array_builds_pins_its_ports_and_reads_back() {
    let d = Design::load(Path::new("tests/cases"), "cap_units").unwrap();
    let b = block::build(&d).unwrap();
    for p in &d.ports {
        assert_eq!(b.pins.iter().filter(|(n, _, _)| n == p).count(), 1, "port {p}");
    }
    assert_eq!(b.cell.on(layers::MIM).count(), 2);
    let dir = std::env::temp_dir().join(format!("ilogsizer-cap-units-{}", std::process::id()));
    let path = dir.join("cap_units.gds");
    gds::write(&b.cell, &path).unwrap();
    let back = gds::read(&path, "cap_units").unwrap();
    assert_eq!(back.shapes.len(), b.cell.shapes.len());
    assert_eq!(back.bbox(), b.cell.bbox());
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn units_on_a_mos_device_fail() {
    let t = text().replacen("type = \"nmos\"\n", "type = \"nmos\"\nunits = 2\n", 1);
    assert!(err(&t).contains("device MREF: only a cap_cmim is drawn as units"), "{}", err(&t));
}

#[test]
fn a_garbled_unit_count_fails() {
    for bad in ["0", "65", "2.5", "-1", "true"] {
        let e = err(&text().replace("units = 2", &format!("units = {bad}")));
        assert!(e.contains(&format!("device C1: units = {bad} is not a whole number from 1 to 64")), "{bad}: {e}");
    }
    assert_eq!(ilogsizer::design::MAX_UNITS, 64);
    assert!(Design::parse(&with_units("64", "20.0")).is_ok());
    // A count given by name is a sizer variable, which must be set and whole.
    let named = text().replace("units = 2", "units = \"n_units\"");
    assert!(err(&named).contains("device C1: units is the sizer variable 'n_units', which has no value"), "{}", err(&named));
    let vars = |v: f64| std::collections::BTreeMap::from([("n_units".to_string(), v)]);
    let e = format!("{:#}", Design::parse_with(&named, &vars(2.5)).expect_err("2.5"));
    assert!(e.contains("'n_units' = 2.5, not a whole number"), "{e}");
    let d = Design::parse_with(&named, &vars(3.0)).unwrap();
    assert_eq!(d.devices.iter().find(|x| x.name == "C1").unwrap().units(), 3);
}

#[test]
fn a_unit_over_mim_g_fails() {
    // 75 um x 75 um is exactly MIM.g (5625 um^2); 5 nm longer is over it.
    assert_eq!(CMIM_MAX_SIDE * CMIM_MAX_SIDE, MIM_G_NM2 as i64);
    let d = Design::parse(&text().replace("w = 20.0\nl = 20.0", "w = 75.0\nl = 75.0")).unwrap();
    assert_eq!(cap_cell(&d).on(layers::MIM).count(), 2);
    let e = err(&text().replace("w = 20.0\nl = 20.0", "w = 75.0\nl = 75.005"));
    assert!(e.contains("device C1: one cap_cmim of 75 um x 75.005 um exceeds MIM.g (5625 um^2 per device); draw it as units"), "{e}");
}

#[test]
fn an_instance_name_that_clashes_with_a_unit_fails() {
    let t = text().replace("name = \"MOUT\"", "name = \"c1_2\"");
    let e = err(&t);
    assert!(e.contains("device C1: its instance XC1_2 has the name of an instance of device c1_2"), "{e}");
}
