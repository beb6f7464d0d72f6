//! The sizer over its input range: the grid of fc and unit current, the ends of the range,
//! C1 as MIM units, a free unit current, and lowpass2's budget against the hand calculation
//! in docs/sizer.md. Needs the committed tables and PDK_ROOT.

mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use ilogsizer::design::Design;
use ilogsizer::sizer::first_order::{check, mim_units, size, Kit, Spec};

fn models() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set")).join("ihp-sg13g2/libs.tech/ngspice/models")
}

fn text() -> String { common::lowpass1_database() }

/// A scratch root holding `design` as designs/lowpass1.toml, with the committed tables.
fn root_with(tag: &str, design: &str) -> PathBuf {
    let root = std::env::temp_dir().join(format!("ilogsizer-range-{tag}-{}", std::process::id()));
    std::fs::create_dir_all(root.join("designs")).unwrap();
    let _ = std::os::unix::fs::symlink(std::fs::canonicalize("tables").unwrap(), root.join("tables"));
    std::fs::copy("designs/gmid.toml", root.join("designs/gmid.toml")).unwrap();
    std::fs::write(root.join("designs/lowpass1.toml"), design).unwrap();
    root
}

/// lowpass1's design file with one [sizing] line replaced; the old line must be there.
fn with(design: &str, old: &str, new: &str) -> String {
    assert!(design.contains(old), "no '{old}' in the design file");
    design.replacen(old, new, 1)
}

/// lowpass1's design file without its candidate lists: the sizer's own search.
fn searched() -> String {
    text().lines().filter(|l| !["loops = ", "w_sh = ", "w_sh2 = ", "w_b2 = "].iter().any(|k| l.starts_with(k))).collect::<Vec<_>>().join("\n") + "\n"
}

#[derive(serde::Deserialize)]
struct Grid {
    point: Vec<GridPoint>,
}

#[derive(serde::Deserialize)]
struct GridPoint {
    fc_hz: f64,
    i_unit: f64,
    expect: String,
    reason: String,
}

fn grid_row(fc_hz: f64) {
    let grid: Grid = toml::from_str(&std::fs::read_to_string("tests/cases/sizer/grid.toml").unwrap()).unwrap();
    let base = searched();
    let rows: Vec<&GridPoint> = grid.point.iter().filter(|p| p.fc_hz == fc_hz).collect();
    assert_eq!(rows.len(), 3, "the grid holds three currents at {fc_hz} Hz");
    for p in rows {
        assert!(!p.reason.is_empty());
        let d = with(&with(&base, "fc_hz = 100e3", &format!("fc_hz = {:e}", p.fc_hz)), "i_unit = 100e-9", &format!("i_unit = {:e}", p.i_unit));
        let root = root_with(&format!("grid-{}-{}", p.fc_hz, p.i_unit), &d);
        let got = size(&root, "lowpass1", &models());
        std::fs::remove_dir_all(&root).ok();
        let what = format!("fc {} kHz, {} nA", p.fc_hz / 1e3, p.i_unit * 1e9);
        match (&got, p.expect.as_str()) {
            (Ok((s, c)), "sized") => {
                assert!(c.failed().is_empty(), "{what}");
                assert!((s.i_unit - p.i_unit).abs() < 1e-15, "{what}");
            }
            (Ok((s, _)), e) => panic!("{what}: sized at {:?} where the grid lists the miss '{e}'", s.vars),
            (Err(e), "sized") => panic!("{what}: listed as sized, but {e:#}"),
            (Err(e), bound) => {
                let e = format!("{e:#}");
                let first = e.split("nearest misses ").nth(1).unwrap_or("");
                assert!(first.starts_with(bound), "{what}: the grid lists '{bound}', the sizer says {e}");
            }
        }
    }
}

#[test]
fn the_grid_at_25_khz_is_sized_or_names_its_bound() { grid_row(25e3) }

#[test]
fn the_grid_at_100_khz_is_sized_or_names_its_bound() { grid_row(100e3) }

#[test]
fn the_grid_at_400_khz_is_sized_or_names_its_bound() { grid_row(400e3) }

fn spec_of(t: &str) -> anyhow::Result<Spec> {
    let vars: BTreeMap<String, f64> = ilogsizer::sizer::first_order::placeholder();
    Spec::from_design(&Design::parse_with(t, &vars)?)
}

#[test]
fn a_specification_just_past_each_end_of_the_range_fails() {
    let t = text();
    let cases = [
        ("fc_hz = 100e3", "fc_hz = 24.9e3", false, "is outside the sizer's range of 25 to 400 kHz"),
        ("fc_hz = 100e3", "fc_hz = 25e3", true, ""),
        ("fc_hz = 100e3", "fc_hz = 400e3", true, ""),
        ("fc_hz = 100e3", "fc_hz = 400.1e3", false, "is outside the sizer's range of 25 to 400 kHz"),
        ("i_unit = 100e-9", "i_unit = 24.9e-9", false, "is outside the sizer's range of 25 to 200 nA"),
        ("i_unit = 100e-9", "i_unit = 25e-9", true, ""),
        ("i_unit = 100e-9", "i_unit = 200e-9", true, ""),
        ("i_unit = 100e-9", "i_unit = 200.1e-9", false, "is outside the sizer's range of 25 to 200 nA"),
    ];
    for (old, new, ok, message) in cases {
        let r = spec_of(&with(&t, old, new));
        if ok {
            assert!(r.is_ok(), "{new}: {:?}", r.err());
        } else {
            assert!(common::err(r).contains(message), "{new}");
        }
    }
    assert!(spec_of(&with(&t, "i_unit = 100e-9", "i_unit = \"free\"")).unwrap().is_free());
}

fn point(n_c: f64, side: f64) -> BTreeMap<String, f64> { common::lowpass1_point(n_c, side) }

#[test]
fn one_mim_unit_holds_up_to_mim_g_and_an_array_beyond() {
    let t = text();
    let spec = spec_of(&t).unwrap();
    let kit = Kit::load(Path::new("."), &t, &spec, &models()).unwrap();
    // 75 um x 75 um is exactly MIM.g (5625 um^2): one unit; a part in 10^4 more takes two.
    let most = kit.cmim.capacitance(75.0, 75.0);
    assert_eq!(mim_units(&kit, most), Some((1, 75.0)));
    let (n, side) = mim_units(&kit, most * 1.0001).unwrap();
    assert_eq!(n, 2);
    assert!(side * side <= 5625.0 && 2.0 * kit.cmim.capacitance(side, side) >= most * 1.0001, "{side}");
    assert_eq!(mim_units(&kit, 64.0 * most * 1.0001), None);
    // The state node counts every unit with its edge: two units of 40 um against one.
    let one = check(&t, &spec, &kit, &point(1.0, 40.0)).unwrap();
    let two = check(&t, &spec, &kit, &point(2.0, 40.0)).unwrap();
    let c = |x: &ilogsizer::sizer::first_order::Checked| x.corners.iter().find(|f| f.process == "tt").unwrap().c_node;
    let unit = kit.cmim.capacitance(40.0, 40.0);
    assert!((c(&two) - c(&one) - unit).abs() < 1e-3 * unit, "{} {} {unit}", c(&two), c(&one));
    // and the tiler draws the second unit. The capacitor lies over the devices, so two
    // units of 40 um still fit inside the devices' box.
    assert!(two.area_um2 >= one.area_um2, "{} {}", two.area_um2, one.area_um2);
    let mims = |n_c: f64| {
        let d = Design::parse_with(&t, &point(n_c, 40.0)).unwrap();
        ilogsizer::layout::block::build(&d).unwrap().cell.on(ilogsizer::kit::layers::MIM).count()
    };
    assert_eq!((mims(1.0), mims(2.0)), (1, 2));
}

/// lowpass1 with a free unit current, one construction, sigma 0.8 dB and supply 3 uA.
fn free_case() -> String {
    let mut d = with(&text(), "i_unit = 100e-9", "i_unit = \"free\"");
    for (old, new) in [
        ("loops = [[3, 1.0], [4, 1.0]]", "loops = [[3, 1.0]]"),
        ("w_sh = [1.0, 2.0, 4.0]", "w_sh = [2.0]"),
        ("w_sh2 = [0.5, 0.75, 1.0]", "w_sh2 = [0.5]"),
        ("w_b2 = [3.0, 6.0]", "w_b2 = [3.0]"),
        ("sigma_max_db = 0.5", "sigma_max_db = 0.8"),
        ("supply_max = 2.5e-6", "supply_max = 3.0e-6"),
    ] {
        d = with(&d, old, new);
    }
    d
}

#[test]
fn a_free_unit_current_is_chosen_where_sigma_first_holds() {
    // docs/sizer.md, "Budget of lowpass2, by hand": every width scales with the unit current,
    // so the gain sigma goes as 1 / sqrt(I): 0.819 dB at 100 nA gives 0.8 dB at
    // 100 nA (0.819 / 0.8)^2 = 104.8 nA, so 105 nA on the 5 nA grid.
    let root = root_with("free", &free_case());
    let (s, c) = size(&root, "lowpass1", &models()).unwrap();
    std::fs::remove_dir_all(&root).ok();
    assert!((s.i_unit - 105e-9).abs() < 1e-12, "chose {} nA", s.i_unit * 1e9);
    assert!(c.failed().is_empty());
    let sigma = s.budget.as_ref().unwrap().sigma_db;
    assert!(sigma <= 0.8 && sigma > 0.78, "sigma {sigma}");
    // The window opens at the same current and closes where the supply reaches 3 uA.
    let inside: Vec<f64> = s.window.iter().filter(|w| w.inside()).map(|w| w.i_unit * 1e9).collect();
    assert_eq!(inside.first().copied().map(f64::round), Some(105.0), "{inside:?}");
    assert!(inside.last().unwrap() < &125.0, "{inside:?}");
}

#[test]
fn a_free_unit_current_that_no_point_meets_names_the_budget_bound() {
    // lowpass1's own budget: sigma 0.5 dB needs far more current than 2.5 uA allows.
    let d = with(&text(), "i_unit = 100e-9", "i_unit = \"free\"");
    let root = root_with("free-none", &d);
    let e = common::err(size(&root, "lowpass1", &models()));
    std::fs::remove_dir_all(&root).ok();
    assert!(e.contains("no unit current from 25 to 200 nA meets every bound") && e.contains("lowpass2 gain sigma"), "{e}");
}

#[test]
fn the_budget_agrees_with_the_hand_calculation() {
    // docs/sizer.md, "Budget of lowpass2, by hand", at lowpass1's point (100 nA).
    let t = text();
    let spec = spec_of(&t).unwrap();
    let kit = Kit::load(Path::new("."), &t, &spec, &models()).unwrap();
    let c = check(&t, &spec, &kit, &point(1.0, 55.615)).unwrap();
    let b = c.budget.unwrap();
    let near = |a: f64, h: f64, what: &str| assert!((a - h).abs() <= 0.01 * h.abs(), "{what}: sizer {a}, hand {h}");
    near(b.hot_factor, 1.3189, "PTAT current at 85 degC, rppd low, over 27 degC typical");
    near(b.r_ohm, 653.6e3, "R");
    near(b.squares, 2513.8, "squares");
    near(b.supply_a, 2.494e-6, "supply");
    near(b.sigma_db, 0.8192, "sigma");
    let rppd = b.area_parts.iter().find(|p| p.0.starts_with("rppd")).unwrap().1;
    near(rppd, 1094.7, "rppd area");
}

#[test]
fn a_budget_without_its_hot_corner_or_with_a_garbled_entry_fails() {
    let t = text();
    let e = common::err(spec_of(&with(&t, "unit_segments = 2", "unit_segments = 2\nunit_pitch = 3.0")));
    assert!(e.contains("garbled [sizing] table"), "{e}");
    // The cell's corners without 85 degC: the budget's supply has no corner to read.
    let cold = with(&t, "corners = [[\"tt\", 27], [\"ss\", -40], [\"ff\", 85]]", "corners = [[\"tt\", 27], [\"ss\", -40]]");
    let spec = spec_of(&cold).unwrap();
    let kit = Kit::load(Path::new("."), &cold, &spec, &models()).unwrap();
    let e = common::err(check(&cold, &spec, &kit, &point(1.0, 55.615)));
    assert!(e.contains("needs the cell's figures at 85 degC"), "{e}");
}

#[test]
fn the_rppd_model_is_read_and_a_missing_one_fails() {
    let r = ilogsizer::sizer::budget::read_rppd(&models()).unwrap();
    assert_eq!((r.rsh_typ, r.rsh_bcs, r.tc1, r.tc2), (260.0, 234.0, 170e-6, 0.4e-6));
    assert!((r.lhead_m - 0.86e-6).abs() < 1e-12);
    // 85 degC, rppd low: 234 / 260 (1 + 170e-6 58 + 0.4e-6 58^2) = 0.9101.
    assert!((r.low_hot_ratio(85) - 0.910085).abs() < 1e-5);
    assert!(ilogsizer::sizer::budget::read_rppd(Path::new("tests/cases/nokit")).is_err());
    let dir = std::env::temp_dir().join(format!("ilogsizer-rppd-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("cornerRES.lib"), ".lib res_typ\n.param rsh_rppd = 260.0\n.endl\n").unwrap();
    std::fs::copy(models().join("resistors_mod.lib"), dir.join("resistors_mod.lib")).unwrap();
    assert!(format!("{:#}", ilogsizer::sizer::budget::read_rppd(&dir).unwrap_err()).contains("res_bcs sets no rsh_rppd"));
    std::fs::remove_dir_all(&dir).ok();
}
