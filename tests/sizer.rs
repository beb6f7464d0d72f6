//! The first-order sizer: each bound fails just past its limit and holds just inside it;
//! of two points that differ only in area the smaller wins, in either order; a garbled or
//! contradictory specification and one that no point meets fail with the bound named; the
//! bench's tracking step reads its figures and refuses a missing or stale prediction.
//! Needs the committed tables and PDK_ROOT (cap_cmim's model).

mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use ilogsizer::design::Design;
use ilogsizer::sizer::first_order::{check, pick_min, size, Kit, Spec};
use ilogsizer::sizer::track;

fn models() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set")).join("ihp-sg13g2/libs.tech/ngspice/models")
}

fn text() -> String { common::lowpass1_database() }

fn point() -> BTreeMap<String, f64> { common::lowpass1_point(1.0, 55.615) }

fn spec_of(t: &str) -> anyhow::Result<Spec> { Spec::from_design(&Design::parse_with(t, &point())?) }

#[test]
fn the_smaller_of_two_areas_wins_in_either_order() {
    assert_eq!(pick_min(vec![(2.0, "a"), (1.0, "b")]).unwrap().1, "b");
    assert_eq!(pick_min(vec![(1.0, "b"), (2.0, "a")]).unwrap().1, "b");
    assert_eq!(pick_min(vec![(1.0, "first"), (1.0, "second")]).unwrap().1, "first");
    assert!(pick_min::<()>(vec![]).is_none());
}

#[test]
fn a_garbled_or_contradictory_specification_fails() {
    assert!(common::err(spec_of(&text().replace("iout_min = 0.5", "iout_min = 1.3"))).contains("not under vdd"));
    assert!(common::err(spec_of(&text().replace("ic_max = 0.05", "ic_max = 1.5"))).contains("not weak inversion"));
    assert!(common::err(spec_of(&text().replace("fc_hz = 100e3", "fc_hz = \"fast\""))).contains("garbled [sizing]"));
    assert!(common::err(spec_of(&text().replace("fc_hz = 100e3", "fc_hz = -1.0"))).contains("must be positive"));
    assert!(common::err(spec_of(&text().replace("loops = [[3, 1.0], [4, 1.0]]", "loops = []"))).contains("loops must list"));
    assert!(common::err(spec_of(&text().replace("loops = [[3, 1.0], [4, 1.0]]", "loops = [[0, 1.0]]"))).contains("loops must list"));
    assert!(common::err(spec_of(&text().replace("w_sh = [1.0, 2.0, 4.0]", "w_sh = [-1.0]"))).contains("w_sh must list positive widths"));
    assert!(common::err(spec_of(&text().replace("i_unit = 100e-9", "i_unit = \"loose\""))).contains("neither a current in A nor \"free\""));
    assert!(common::err(spec_of(&text().replace("k_ratio = 8.0", "k_ratio = 1.0"))).contains("k_ratio above 1"));
    // Bias settings: a repeated or reserved name, a current that is not positive, an unknown key.
    assert!(common::err(spec_of(&text().replace("name = \"x2\"", "name = \"fc_low\""))).contains("repeated"));
    assert!(common::err(spec_of(&text().replace("name = \"x2\"", "name = \"nominal\""))).contains("named nominal"));
    assert!(common::err(spec_of(&text().replace("i02 = 100e-9", "i02 = -100e-9"))).contains("must be positive"));
    assert!(common::err(spec_of(&text().replace("i02 = 100e-9", "i02 = 100e-9\nvout = 0.6"))).contains("garbled [sizing]"));
    // A design with no [sizing] table: nothing to size.
    let small = Design::load(Path::new("tests/cases"), "small").unwrap();
    assert!(common::err(Spec::from_design(&small)).contains("has no [sizing] table"));
}

#[test]
fn each_bound_fails_just_past_its_limit() {
    let t = text();
    let spec = spec_of(&t).unwrap();
    let kit = Kit::load(Path::new("."), &t, &spec, &models()).unwrap();
    let base = check(&t, &spec, &kit, &point()).unwrap();
    let value = |bound: &str, corner: &str| base.margins.iter().find(|m| m.bound.starts_with(bound) && m.corner.starts_with(corner)).unwrap().value;
    // Area: the budget 1 um^2 under and over the drawn area.
    let area = value("area", "all");
    for (budget, ok) in [(area - 1.0, false), (area + 1.0, true)] {
        let mut s = spec.clone();
        s.area_max_um2 = budget;
        assert_eq!(check(&t, &s, &kit, &point()).unwrap().failed().is_empty(), ok, "area budget {budget}");
    }
    // IC at the x2 setting alone: its currents 5 % over the least that breaks the limit
    // fail, 5 % under hold (MOUT carries IIN I02 / I01 there).
    let ic_x2 = base.margins.iter().filter(|m| m.bound.ends_with("(x2)")).map(|m| m.value).fold(0.0, f64::max);
    let ic_nom = base.margins.iter().filter(|m| m.bound.starts_with("ic ") && !m.bound.contains('(')).map(|m| m.value).fold(0.0, f64::max);
    assert!(ic_x2 > 0.0 && ic_nom > ic_x2 * 0.99, "x2 {ic_x2}, nominal {ic_nom}");
    let scale = ic_nom / ic_x2;
    for (k, ok) in [(1.05, false), (0.95, true)] {
        let mut s = spec.clone();
        let x2 = s.settings.iter_mut().find(|x| x.name == "x2").unwrap();
        x2.iin *= scale * k;
        x2.i02 *= scale * k;
        x2.i01 *= scale * k;
        let c = check(&t, &s, &kit, &point()).unwrap();
        let failed: Vec<String> = c.failed().iter().map(|m| m.bound.clone()).collect();
        assert_eq!(failed.iter().any(|b| b.ends_with("(x2)")), !ok, "x2 currents times {} : {failed:?}", scale * k);
    }
    // IC: the limit 0.1 % under and over the largest IC at any corner.
    let ic = base.margins.iter().filter(|m| m.bound.starts_with("ic ")).map(|m| m.value).fold(0.0, f64::max);
    for (limit, ok) in [(ic * 0.999, false), (ic * 1.001, true)] {
        let mut s = spec.clone();
        s.ic_max = limit;
        assert_eq!(check(&t, &s, &kit, &point()).unwrap().failed().is_empty(), ok, "ic_max {limit}");
    }
    // VDS: the required margin 0.1 mV over and under the least predicted one.
    let least = base.margins.iter().filter(|m| m.bound.starts_with("vds")).map(|m| m.value).fold(f64::MAX, f64::min) * 1e-3;
    for (extra, ok) in [(least + 1e-4, false), (least - 1e-4, true)] {
        let mut s = spec.clone();
        s.vds_margin += extra;
        assert_eq!(check(&t, &s, &kit, &point()).unwrap().failed().is_empty(), ok, "vds margin +{extra}");
    }
    // MIN's gate at the least IIN: the bound 0.1 mV over and under the least predicted one.
    let gate = base.margins.iter().filter(|m| m.bound.starts_with("gate")).map(|m| m.value).fold(f64::MAX, f64::min) * 1e-3;
    for (limit, ok) in [(gate + 1e-4, false), (gate - 1e-4, true)] {
        let mut s = spec.clone();
        s.gate_min = limit;
        assert_eq!(check(&t, &s, &kit, &point()).unwrap().failed().is_empty(), ok, "gate_min {limit}");
    }
    // The parasitic pole: the ratio 0.1 % over and under the least one.
    let r = base.margins.iter().filter(|m| m.bound.starts_with("pole")).map(|m| m.value).fold(f64::MAX, f64::min);
    for (limit, ok) in [(r * 1.001, false), (r * 0.999, true)] {
        let mut s = spec.clone();
        s.pole_ratio_min = limit;
        assert_eq!(check(&t, &s, &kit, &point()).unwrap().failed().is_empty(), ok, "pole ratio {limit}");
    }
}

#[test]
fn a_specification_no_point_meets_names_the_bound() {
    let root = std::env::temp_dir().join(format!("ilogsizer-sizer-{}", std::process::id()));
    std::fs::create_dir_all(root.join("designs")).unwrap();
    let _ = std::os::unix::fs::symlink(std::fs::canonicalize("tables").unwrap(), root.join("tables"));
    std::fs::write(root.join("designs/lowpass1.toml"), text().replace("area_max_um2 = 30000.0", "area_max_um2 = 1000.0")).unwrap();
    let e = common::err(size(&root, "lowpass1", &models()));
    assert!(e.contains("no candidate meets every bound") && e.contains("area at all"), "{e}");
    std::fs::remove_dir_all(&root).ok();
}

#[test]
fn the_tracking_step_reads_the_bench_and_refuses_a_stale_prediction() {
    let log = "fc_khz = 1.0e2\ngain_db             =  -1.0e-01\nfc_low_khz = 25\ngain_x2_db = 6.0\nfc_khz = 1.1e2\n";
    assert_eq!(track::printed(log, "fc_khz").unwrap(), 110.0);
    assert!(common::err(track::printed(log, "gain_low_db")).contains("printed no 'gain_low_db"));
    assert!(common::err(track::printed("fc_khz = nan\n", "fc_khz")).contains("not a number"));
    let dir = std::env::temp_dir().join(format!("ilogsizer-track-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let design = "name = \"x\"\n";
    let fp = ilogsizer::sizer::fingerprint(design.as_bytes());
    let good = format!("# generated; design {fp}\nprocess,temp_c,fc_khz,fc_low_khz,gain_db,gain_x2_db\ntt,27,100,25,0,6.0206\nss,-40,120,30,0,6.0206\n");
    let p = dir.join("predict.csv");
    std::fs::write(&p, &good).unwrap();
    let pr = track::prediction(&p, design, "ss", -40).unwrap();
    let f: BTreeMap<String, f64> = track::figures(log, &pr).unwrap().into_iter().collect();
    assert!((f["fc_ratio"] - 110.0 / 120.0).abs() < 1e-12);
    assert!((f["gain_err_db"] + 0.1).abs() < 1e-12);
    assert!((f["fc_ratio_low"] - 25.0 / 30.0).abs() < 1e-12);
    assert!((f["gain_err_x2_db"] - (6.0 - 6.0206)).abs() < 1e-12);
    assert!(common::err(track::prediction(&p, design, "ff", 85)).contains("no prediction at ff 85"));
    assert!(common::err(track::prediction(&p, "name = \"y\"\n", "tt", 27)).contains("is stale"));
    std::fs::write(&p, good.replace("tt,27,100", "tt,27,fast")).unwrap();
    assert!(common::err(track::prediction(&p, design, "tt", 27)).contains("garbled line"));
    assert!(common::err(track::prediction(&dir.join("none.csv"), design, "tt", 27)).contains("is missing"));
    std::fs::remove_dir_all(&dir).ok();
}

/// The sized point of the stacked cell, checked at every corner.
fn sized_point() -> (Kit, ilogsizer::sizer::first_order::Checked) {
    let t = text();
    let vars = point();
    let spec = Spec::from_design(&Design::parse_with(&t, &vars).unwrap()).unwrap();
    let kit = Kit::load(Path::new("."), &t, &spec, &models()).unwrap();
    let c = check(&t, &spec, &kit, &vars).unwrap();
    (kit, c)
}

#[test]
fn the_sized_point_agrees_with_the_hand_calculation() {
    // docs/sizer.md, "Hand calculation at one point": n UT = 32.970 mV, Cj = 50.36 fF,
    // C = 4.8272 pF, fc = 99.99 kHz at tt 27 degC for w_in 8.5 um, three 1 um segments,
    // w_sh2 0.5 um, C1 55.615 um.
    let (kit, c) = sized_point();
    let f = c.corners.iter().find(|f| f.process == "tt" && f.temp_c == 27).unwrap();
    let near = |a: f64, b: f64| (a - b).abs() <= 0.01 * b;
    assert!(near(f.c_node, 4.8272e-12), "C {}", f.c_node);
    assert!(near(f.nut, 32.970e-3), "n UT {}", f.nut);
    assert!(near(f.fc_hz, 99.99e3), "fc {}", f.fc_hz);
    assert!(near(kit.cmim.capacitance(55.615, 55.615), 4.6484e-12));
    assert!(near(f.c_junction, 50.36e-15), "junction {}", f.c_junction);
}

#[test]
fn the_predicted_gain_sigma_agrees_with_the_monte_carlo_run() {
    // docs/sizer.md, "Mismatch": 200 fixed-seed samples at tt 27 degC gave 0.555 dB on the
    // stacked cell; a 200-sample sigma scatters by about 5 %, so the prediction must lie
    // within 15 % of it (a factor of sqrt 2 or 2 falls outside).
    let (_, c) = sized_point();
    let f = c.corners.iter().find(|f| f.process == "tt").unwrap();
    assert!((f.gain_sigma_db - 0.555).abs() <= 0.15 * 0.555, "sigma {} dB", f.gain_sigma_db);
    let mm = ilogsizer::sizer::mismatch::read(&models(), "sg13g2_lv_nmos").unwrap();
    assert_eq!((mm.delvto, mm.factuo), (0.0039, 0.005));
    assert!(ilogsizer::sizer::mismatch::read(&models(), "nokit_nmos").is_err());
}

#[test]
fn the_gate_at_the_least_input_agrees_with_the_tran_bench() {
    // docs/lowpass1.md, Crossings: the lowest V(G1) over the sine of half the bias (IIN down to
    // 50 nA) was 25.2 mV at ff 85 degC on the extracted netlist (runs of 2026-12-23). The sizer
    // reads MIN at the least IIN of any setting, 50 nA; 15 % holds the two, a factor of 2 not.
    let (_, c) = sized_point();
    let f = c.corners.iter().find(|f| f.process == "ff" && f.temp_c == 85).unwrap();
    assert!((f.gate_low * 1e3 - 25.2).abs() <= 0.15 * 25.2, "gate {} mV", f.gate_low * 1e3);
}

#[test]
fn a_loop_of_mixed_construction_is_refused() {
    // Design review R15: stacked MIN and MOUT with single M2 and M3.
    let t = text();
    let mixed = t.replacen("name = \"M2\"\ntype = \"nmos_iso\"\nsegments = \"n_in\"\n", "name = \"M2\"\ntype = \"nmos_iso\"\n", 1);
    assert_ne!(mixed, t);
    let d = Design::parse_with(&mixed, &point()).unwrap();
    assert!(common::err(ilogsizer::sizer::first_order::loop_segments(&d)).contains("same construction"));
    assert_eq!(ilogsizer::sizer::first_order::loop_segments(&Design::parse_with(&t, &point()).unwrap()).unwrap(), 3);
}

#[test]
fn the_ac_bench_sets_the_currents_the_sizer_checks() {
    // benches/lowpass1/ac.sp must run each [[sizing.setting]] of the design file: the
    // alterparam lines of each block (iin0, i01, i02) against the setting's currents.
    let spec = spec_of(&text()).unwrap();
    let deck = std::fs::read_to_string("benches/lowpass1/ac.sp").unwrap();
    let blocks = ilogsizer::sizer::first_order::bench_settings(&deck).unwrap();
    for s in &spec.settings {
        assert!(blocks.iter().any(|b| (b[0] - s.iin).abs() < 1e-15 && (b[1] - s.i01).abs() < 1e-15 && (b[2] - s.i02).abs() < 1e-15),
            "setting {} ({}, {}, {}) is not run by the ac bench: {blocks:?}", s.name, s.iin, s.i01, s.i02);
    }
    // A bench that sets a current the design does not list, or a garbled value, fails.
    assert!(ilogsizer::sizer::first_order::bench_settings("alterparam i01=fast\nreset\n").is_err());
    let short = deck.replace("alterparam iin0=50n\n", "");
    let b = ilogsizer::sizer::first_order::bench_settings(&short).unwrap();
    let x2 = spec.settings.iter().find(|s| s.name == "x2").unwrap();
    assert!(!b.iter().any(|b| (b[0] - x2.iin).abs() < 1e-15 && (b[1] - x2.i01).abs() < 1e-15));
}

#[test]
fn a_figure_that_could_not_be_predicted_fails_its_bound() {
    use ilogsizer::sizer::sizing::Margin;
    let m = |margin: f64| Margin { bound: "b".into(), corner: "c".into(), value: 0.0, limit: 0.0, margin, unit: String::new() };
    let c = ilogsizer::sizer::first_order::Checked {
        vars: BTreeMap::new(),
        area_um2: 1.0,
        corners: vec![],
        margins: vec![m(0.0), m(f64::NAN), m(-1e-9), m(1.0)],
        budget: None,
    };
    assert_eq!(c.failed().len(), 2);
}

#[test]
fn the_x2_gm_id_error_agrees_with_a_second_simulation() {
    // tests/cases/sizer/x2_gmid.sp: the loop device's gm/ID at 50 and 100 nA from ngspice at
    // ss -40 degC and the sizer's VDS there, against the sizer's figure at the same corner.
    // Ran 2026-12-23: -0.194 dB from the deck, -0.204 dB from the sizer. 15 % holds them; a
    // factor of 2 or a swapped sign falls outside.
    let log = common::ngspice("tests/cases/sizer/x2_gmid.sp");
    let deck = track::printed(&log, "err_db").unwrap();
    let (_, c) = sized_point();
    let f = c.corners.iter().find(|f| f.process == "ss" && f.temp_c == -40).unwrap();
    let sizer = f.gain_err_gmid_db.iter().find(|(s, _)| s == "x2").unwrap().1;
    eprintln!("x2 gm/ID gain error at ss -40 degC: deck {deck:.4} dB, sizer {sizer:.4} dB");
    assert!(deck < 0.0 && sizer < 0.0 && (sizer - deck).abs() <= 0.15 * deck.abs(), "deck {deck}, sizer {sizer}");
}
