//! The second simulation of the gm/ID tables: separate two-point DC decks run in ngspice
//! against the committed tables (tests/cases/gmid/two_point.sp, sg13_lv_nmos W/L = 5u/5u at
//! 2.5 nA and 25 nA; tests/cases/gmid/stack_two_point.sp, the 3 x 1 um stack at W = 5 um,
//! 4 nA and 40 nA, and likewise stack2x1, stack4x1 and stack2x2_two_point.sp; tests/cases/gmid/pstack_two_point.sp, the 2 x 9 um pMOS stack at
//! W = 5 um, 0.2 nA and 2 nA; VDS = 0.6 V, tt 27 degC, about IC 0.003 to 0.04). VGS at each
//! current and the two-point n must agree within 2 %: tight enough to catch a factor of 2 in
//! a current or UT in place of n UT. Needs ngspice and PDK_ROOT; a missing tool or kit fails.

use std::path::{Path, PathBuf};
use std::process::Command;

use ilogsizer::gmid::stack::{StackTable, PMOS};
use ilogsizer::gmid::table::{ut, Table};

fn value(log: &str, name: &str) -> f64 {
    log.lines()
        .filter_map(|l| l.split_once('='))
        .find(|(k, _)| k.trim() == name)
        .and_then(|(_, v)| v.split_whitespace().next()?.parse().ok())
        .unwrap_or_else(|| panic!("the deck printed no '{name} = number':\n{log}"))
}

/// Runs a deck of tests/cases/gmid in its own scratch folder and returns what it printed.
fn run_deck(deck: &str) -> String {
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set: the check needs the kit"));
    let dir = std::env::temp_dir().join(format!("ilogsizer-{}-{}", deck.trim_end_matches(".sp"), std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::copy(pdk.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit"), dir.join(".spiceinit")).unwrap();
    std::fs::copy(Path::new("tests/cases/gmid").join(deck), dir.join(deck)).unwrap();
    let out = Command::new("ngspice")
        .args(["-b", deck])
        .current_dir(&dir)
        .env("PDK", "ihp-sg13g2")
        .output()
        .expect("ngspice must run");
    assert!(out.status.success(), "ngspice failed: {}", String::from_utf8_lossy(&out.stderr));
    std::fs::remove_dir_all(&dir).ok();
    String::from_utf8_lossy(&out.stdout).into_owned()
}

#[test]
fn the_two_point_deck_agrees_with_the_table() {
    let log = run_deck("two_point.sp");
    let (vgs1, vgs2, n) = (value(&log, "vgs1"), value(&log, "vgs2"), value(&log, "n"));

    let t = Table::read(Path::new("tables/sg13_lv_nmos_tt_27.csv")).unwrap();
    let w = 5.0;
    let p1 = t.at_density(5.0, 0.6, 2.5e-9 / w).unwrap();
    let p2 = t.at_density(5.0, 0.6, 25e-9 / w).unwrap();
    let n_table = (p2.vgs_v - p1.vgs_v) / (ut(27.0) * 10f64.ln());
    eprintln!("deck: VGS {vgs1:.5} V, {vgs2:.5} V, n {n:.4}; table: VGS {:.5} V, {:.5} V, n {n_table:.4}, plateau n {:.4}",
        p1.vgs_v, p2.vgs_v, t.n(5.0).unwrap());
    let close = |a: f64, b: f64| (a - b).abs() <= 0.02 * b.abs();
    assert!(close(p1.vgs_v, vgs1), "VGS at 2.5 nA: table {} V, deck {vgs1} V", p1.vgs_v);
    assert!(close(p2.vgs_v, vgs2), "VGS at 25 nA: table {} V, deck {vgs2} V", p2.vgs_v);
    assert!(close(n_table, n), "two-point n: table {n_table}, deck {n}");
    // The table's plateau n lies under the two-point n, which sees a little of moderate
    // inversion, and within 5 % of it.
    let n_plateau = t.n(5.0).unwrap();
    assert!(n_plateau <= n && n <= 1.05 * n_plateau, "plateau n {n_plateau}, two-point n {n}");
}

fn stack_check(deck: &str, segments: usize, l: f64) {
    let log = run_deck(deck);
    let (vgs1, vgs2, n) = (value(&log, "vgs1"), value(&log, "vgs2"), value(&log, "n"));

    let s = StackTable::load(Path::new("tables"), segments, l, "tt", 27).unwrap();
    let p1 = s.at_device(5.0, 0.6, 4e-9).unwrap();
    let p2 = s.at_device(5.0, 0.6, 40e-9).unwrap();
    let n_table = (p2.vgs_v - p1.vgs_v) / (ut(27.0) * 10f64.ln());
    eprintln!("{deck}: VGS {vgs1:.5} V, {vgs2:.5} V, n {n:.4}; stack table: VGS {:.5} V, {:.5} V, n {n_table:.4}, plateau n {:.4}",
        p1.vgs_v, p2.vgs_v, s.n());
    let close = |a: f64, b: f64| (a - b).abs() <= 0.02 * b.abs();
    assert!(close(p1.vgs_v, vgs1), "{deck}: VGS at 4 nA: table {} V, deck {vgs1} V", p1.vgs_v);
    assert!(close(p2.vgs_v, vgs2), "{deck}: VGS at 40 nA: table {} V, deck {vgs2} V", p2.vgs_v);
    assert!(close(n_table, n), "{deck}: two-point n: table {n_table}, deck {n}");
    assert!(s.n() <= n && n <= 1.05 * s.n(), "{deck}: plateau n {}, two-point n {n}", s.n());
}

#[test]
fn the_stack_two_point_deck_agrees_with_the_stack_table() { stack_check("stack_two_point.sp", 3, 1.0) }

#[test]
fn the_other_stacks_agree_with_their_tables() {
    // The loop's other candidates in designs/gmid.toml, each by its own deck.
    stack_check("stack2x1_two_point.sp", 2, 1.0);
    stack_check("stack4x1_two_point.sp", 4, 1.0);
    stack_check("stack2x2_two_point.sp", 2, 2.0);
}

#[test]
fn the_pmos_stack_two_point_deck_agrees_with_its_table() {
    let log = run_deck("pstack_two_point.sp");
    let (vsg1, vsg2, n) = (value(&log, "vsg1"), value(&log, "vsg2"), value(&log, "n"));

    let s = StackTable::load_device(Path::new("tables"), PMOS, 2, 9.0, "tt", 27).unwrap();
    let p1 = s.at_device(5.0, 0.6, 0.2e-9).unwrap();
    let p2 = s.at_device(5.0, 0.6, 2e-9).unwrap();
    let n_table = (p2.vgs_v - p1.vgs_v) / (ut(27.0) * 10f64.ln());
    eprintln!("deck: VSG {vsg1:.5} V, {vsg2:.5} V, n {n:.4}; pMOS stack table: VSG {:.5} V, {:.5} V, n {n_table:.4}, plateau n {:.4}",
        p1.vgs_v, p2.vgs_v, s.n());
    let close = |a: f64, b: f64| (a - b).abs() <= 0.02 * b.abs();
    assert!(close(p1.vgs_v, vsg1), "VSG at 0.2 nA: table {} V, deck {vsg1} V", p1.vgs_v);
    assert!(close(p2.vgs_v, vsg2), "VSG at 2 nA: table {} V, deck {vsg2} V", p2.vgs_v);
    assert!(close(n_table, n), "two-point n: table {n_table}, deck {n}");
    assert!(s.n() <= n && n <= 1.05 * s.n(), "plateau n {}, two-point n {n}", s.n());
}
