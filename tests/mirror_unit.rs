//! The mirror arrays' unit sizer: each bound fails just past its limit and holds just inside
//! it; of two units the smaller drawn area wins in either order; a missing or garbled
//! [sizing] table fails by name; the prediction at the nMOS unit agrees with the hand
//! calculation (mirrors, section The unit) and with a Monte Carlo. Needs the committed tables and PDK_ROOT (the kit's
//! mismatch parameters).

mod common;

use std::path::{Path, PathBuf};

use ilogsizer::array::{Description, Polarity, Unit};
use ilogsizer::sizer::unit::{
    constructions, figures, least_area, misses, nearest_miss, pair_sigma, size, size_array, Candidate, DeviceTables, Figures, Sizing,
};

fn models() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set: the check needs the kit")).join("ihp-sg13g2/libs.tech/ngspice/models")
}

fn text() -> String { std::fs::read_to_string("designs/mirrors.toml").unwrap() }

fn sizing_of(t: &str) -> anyhow::Result<Sizing> {
    let v: toml::Value = toml::from_str(t)?;
    Sizing::from_value(v.get("sizing"))?.with_currents(Path::new("tables"), &models())
}

fn sizing() -> Sizing { sizing_of(&text()).unwrap() }

fn nmos_kit(s: &Sizing) -> DeviceTables {
    let (_, stacks) = constructions(Path::new("."), s, Polarity::Nmos).unwrap();
    DeviceTables::load(Path::new("tables"), &models(), Polarity::Nmos, s, &stacks).unwrap()
}

/// The nMOS unit of the hand calculation.
const MIRN: Unit = Unit { w: 21.2, l: 8.0, segments: 1 };

#[test]
fn the_prediction_at_the_nmos_unit_is_the_hand_calculation() {
    let s = sizing();
    let f = figures(&nmos_kit(&s), &s, MIRN).unwrap();
    // mirrors, section The unit
    let near = |a: f64, b: f64| (a / b - 1.0).abs() < 0.01;
    assert!(near(f.gm_id, 30.72), "gm/ID {}", f.gm_id);
    assert!(near(f.sigma_pct, 1.302), "sigma {}", f.sigma_pct);
    let tt85 = f.ic.iter().find(|(p, t, _)| p == "tt" && *t == 85).unwrap().2;
    assert!(near(tt85, 0.0396), "IC at tt 85 degC {tt85}");
    // The parts, from the kit's numbers at the sizer's own gm/ID
    let m = nmos_kit(&s).mismatch;
    assert_eq!((m.delvto, m.factuo), (0.0039, 0.005));
    let (total, vt, beta) = pair_sigma(&m, &MIRN, 30.0);
    let a = (21.2f64 * 8.0).sqrt();
    assert!((vt - 2f64.sqrt() * 30.0 * 0.0039 / a).abs() < 1e-12 && (beta - 2f64.sqrt() * 0.005 / a).abs() < 1e-12);
    assert!((total - vt.hypot(beta)).abs() < 1e-12);
}

#[test]
fn sigma_just_past_its_limit_fails_and_just_inside_holds() {
    let mut s = sizing();
    let f = figures(&nmos_kit(&s), &s, MIRN).unwrap();
    s.sigma_max_pct = f.sigma_pct * (1.0 - 1e-4);
    let m = misses(&f, &s);
    assert!(m.len() == 1 && m[0].bound.starts_with("sigma of a 1:1 output"), "{m:?}");
    s.sigma_max_pct = f.sigma_pct * (1.0 + 1e-4);
    assert!(misses(&f, &s).is_empty());
}

#[test]
fn ic_just_past_its_limit_fails_and_just_inside_holds() {
    let mut s = sizing();
    let f = figures(&nmos_kit(&s), &s, MIRN).unwrap();
    let (worst, at) = f.worst_ic();
    assert_eq!(at, "ss 85 degC");
    s.ic_max = worst * (1.0 - 1e-4);
    let m = misses(&f, &s);
    assert!(m.len() == 1 && m[0].bound == "IC at 131.6 nA, ss 85 degC", "{m:?}");
    s.ic_max = worst * (1.0 + 1e-4);
    assert!(misses(&f, &s).is_empty());
}

#[test]
fn the_search_stops_at_the_first_width_that_meets_both_bounds() {
    // At L = 8 um sigma holds the width: 21.2 um passes, one finger step less does not.
    let mut s = sizing();
    s.lengths_um = Some(vec![8.0]);
    let kit = nmos_kit(&s);
    let d = Description::parse_with(&text(), &|_| Ok(MIRN)).unwrap();
    let a = d.arrays.iter().find(|a| a.name == "mirn").unwrap();
    let z = size_array(a, &kit, &s, &[ilogsizer::sizer::unit::Construction { segments: 1, l: 8.0 }]).unwrap();
    assert_eq!(z.chosen.unit, MIRN);
    assert!(z.rows[0].held_by.starts_with("sigma"), "{}", z.rows[0].held_by);
    let narrower = figures(&kit, &s, Unit { w: 21.0, ..MIRN }).unwrap();
    assert!(misses(&narrower, &s).iter().any(|m| m.bound.starts_with("sigma")));
}

fn unit_of(area: f64, w: f64) -> Figures {
    Figures {
        unit: Unit { w, l: 1.0, segments: 1 },
        area_um2: area,
        gm_id: 30.0,
        ic_typ: 0.01,
        sigma_pct: 1.0,
        vt_pct: 1.0,
        beta_pct: 0.05,
        ic: vec![("tt".into(), 27, 0.01)],
    }
}

#[test]
fn the_least_area_wins_in_either_order() {
    let (a, b) = (unit_of(300.0, 30.0), unit_of(200.0, 20.0));
    assert_eq!(least_area(&[&a, &b]).unwrap().unit.w, 20.0);
    assert_eq!(least_area(&[&b, &a]).unwrap().unit.w, 20.0);
    let nan = unit_of(f64::NAN, 5.0);
    assert_eq!(least_area(&[&nan, &a]).unwrap().unit.w, 30.0);
    assert!(least_area(&[]).is_none());
}

#[test]
fn the_nearest_miss_is_the_least_excess_in_either_order() {
    let s = sizing();
    let mut far = unit_of(100.0, 10.0);
    far.sigma_pct = 2.6;
    let mut close = unit_of(200.0, 20.0);
    close.sigma_pct = 1.4;
    let c = |f: &Figures| Candidate { unit: f.unit, figures: Ok(f.clone()) };
    let one = nearest_miss(&[c(&far), c(&close)], &s);
    let two = nearest_miss(&[c(&close), c(&far)], &s);
    assert_eq!(one, two);
    assert!(one.starts_with("sigma of a 1:1 output at tt 27 degC (%): 1.4000 against 1.3 (W = 20 um"), "{one}");
    let unread = Candidate { unit: far.unit, figures: Err("L = 30 um is outside the table's range".into()) };
    assert!(nearest_miss(&[unread], &s).contains("could be read"));
    assert_eq!(nearest_miss(&[], &s), "no candidate was tried");
}

#[test]
fn a_missing_or_garbled_sizing_table_fails() {
    let t = text();
    for (from, to, why) in [
        ("vds = 0.3\n", "", "missing field `vds`"),
        ("i_unit = 100e-9", "i_unit = -100e-9", "not a positive current"),
        ("sigma_max_pct = 1.3", "sigma_max_pct = 0.0", "must be a positive percentage"),
        ("ic_max = 0.05", "ic_max = 1.5", "between 0 and 1"),
        ("ref_l_um = 5.0", "ref_l_um = -5.0", "positive length"),
        ("ref_l_um = 5.0", "ref_l_um = 12.0", "at most 10 um"),
        ("corners = [\"tt\", \"ss\", \"ff\"]", "corners = [\"tt\", \"sf\"]", "corner sf"),
        ("temps = [-40, 27, 85]", "temps = []", "at least one value"),
        ("finger_w_step_um = 0.1", "finger_w_step_um = 0.102", "5 nm grid"),
        ("finger_w_steps = 200", "finger_w_steps = 0", "1 to"),
        ("lengths_um = [1.0,", "lengths_um = [12.0,", "at most 10 um"),
        ("vds = 0.3", "vds = 0.3\nvgs = 0.2", "unknown field `vgs`"),
        ("i_unit = 100e-9", "i_unit = \"100 nA\"", "garbled [sizing]"),
    ] {
        assert!(t.contains(from), "{from}");
        let e = common::err(sizing_of(&t.replacen(from, to, 1)));
        assert!(e.contains(why), "{from} -> {to}: {e}");
    }
    let bare = &t[..t.find("[sizing]").unwrap()];
    assert!(common::err(size(Path::new("."), &models(), bare)).contains("no [sizing] table"));
}

#[test]
fn missing_tables_fail() {
    let e = common::err(size(Path::new("tests/cases"), &models(), &text()));
    assert!(e.contains("tests/cases/tables/sg13_lv_nmos_tt_27.csv"), "{e}");
    let s = sizing();
    let e = common::err(DeviceTables::load(Path::new("tests/cases"), &models(), Polarity::Nmos, &s, &[]).map(|_| ()));
    assert!(e.contains("sg13_lv_nmos_tt_m40.csv"), "{e}");
}

#[test]
fn no_unit_meets_the_bounds_and_the_nearest_bound_is_named() {
    let t = text().replace("sigma_max_pct = 1.3", "sigma_max_pct = 0.2");
    let e = common::err(size(Path::new("."), &models(), &t));
    assert!(e.contains("array mirn: no unit meets the bounds up to a finger of 20 um; the nearest misses sigma of a 1:1 output"), "{e}");
}

#[test]
fn the_predicted_sigma_agrees_with_a_monte_carlo() {
    // tests/cases/mirrors/unit_mc.sp: 200 fixed-seed samples of a 1:1 output of the unit
    // with the kit's mismatch models at tt 27 degC. Ran 2026-12-23: 1.281 % from the deck,
    // 1.300 % predicted. A 200-sample sigma scatters by about 5 %; 15 % holds them, and a
    // sqrt(2) or a factor of 2 falls outside.
    let log = common::ngspice("tests/cases/mirrors/unit_mc.sp");
    let printed = |k: &str| ilogsizer::sizer::track::printed(&log, k).unwrap();
    assert_eq!(printed("samples"), 200.0);
    let s = sizing();
    let predicted = figures(&nmos_kit(&s), &s, MIRN).unwrap().sigma_pct;
    let (mc, mean) = (printed("sigma"), printed("mean"));
    eprintln!("1:1 output of the mirn unit: Monte Carlo sigma {mc:.3} %, mean {mean:.3} %; predicted {predicted:.3} %");
    assert!((mc / predicted - 1.0).abs() <= 0.15, "Monte Carlo {mc} %, predicted {predicted} %");
    assert!(mean.abs() < 0.3, "mean {mean} %");
}

/// Both arrays of designs/mirrors.toml have a unit. Under the hot current at every corner
/// (the first rule) the pMOS array had none: IC at ss -40 degC asked a W/L near 40.
#[test]
fn the_committed_description_sizes_both_arrays() {
    let r = size(Path::new("."), &models(), &text()).unwrap();
    assert_eq!(r.units.len(), 2);
}
