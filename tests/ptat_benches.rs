//! The ptat benches on stand-in cells, and on the schematic against a second simulation and the
//! hand prediction, at tt, typical R and C, 27 degC. Needs ngspice, python3 and PDK_ROOT.

use std::path::{Path, PathBuf};
use std::process::Command;

use ilogsizer::sizer::track::printed;

/// 4 UT at 27 degC, mV, as the op bench reads it.
const UT4_MV: f64 = 4.0 * 8.617333e-5 * 300.15 * 1000.0;

fn kit() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set: the benches need the kit"))
}

/// Runs `deck` on the subcircuit `cell` in its own scratch folder and returns all it printed.
fn run(deck: &str, cell: &str, tag: &str) -> String {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("ptat-{tag}"));
    std::fs::remove_dir_all(&dir).ok();
    std::fs::create_dir_all(&dir).unwrap();
    let init = std::fs::read_to_string(kit().join("ihp-sg13g2/libs.tech/ngspice/.spiceinit")).expect("the kit's .spiceinit");
    std::fs::write(dir.join(".spiceinit"), init + "set num_threads=1\n").unwrap();
    std::fs::write(dir.join("cell.sp"), cell).unwrap();
    let text = std::fs::read_to_string(deck).unwrap();
    let (title, body) = text.split_once('\n').unwrap();
    let models = ".lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n.temp 27\n.include cell.sp";
    std::fs::write(dir.join("run.sp"), format!("{title}\n{models}\n{body}")).unwrap();
    let out = Command::new("ngspice").args(["-b", "run.sp"]).current_dir(&dir).env("PDK", "ihp-sg13g2").output().expect("ngspice must run");
    format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr))
}

fn figure(log: &str, name: &str) -> f64 {
    printed(log, name).unwrap_or_else(|e| panic!("{e}\n{log}"))
}

fn failed(log: &str) -> bool {
    log.lines().any(|l| l.trim_start().starts_with("Error"))
}

/// The op bench's stand-in with its nets at these voltages (V).
fn op_cell(d1: f64, d2: f64, rtop: f64, p: f64, dout: f64, n1: f64, g: f64) -> String {
    let mut s = std::fs::read_to_string("tests/cases/ptat/op_fixture.sp").unwrap();
    for (k, v) in [("D1", d1), ("D2", d2), ("RTOP", rtop), ("P", p), ("DO", dout), ("N1", n1), ("G", g)] {
        s = s.replace(&format!("{{{k}}}"), &v.to_string());
    }
    s
}

fn schematic() -> String {
    std::fs::read_to_string("netlist/ptat.spice").unwrap()
}

#[test]
fn the_least_vds_is_found_first_in_the_list() {
    // XM1 at 180 mV, every other device at 300 mV or more (XMCO about 0.6 V, under the bench's diode)
    let log = run("benches/ptat/op.sp", &op_cell(0.18, 0.42, 0.07, 0.8, 0.35, 0.5, 0.15), "vds-first");
    let m = figure(&log, "vds_margin_mv");
    assert!((m - (180.0 - UT4_MV)).abs() < 0.01, "{m}");
}

#[test]
fn the_least_vds_is_found_last_in_the_list() {
    // XMS, the last one, at 230 mV (G at 0.97 V), XM1 at 350 mV
    let log = run("benches/ptat/op.sp", &op_cell(0.35, 0.42, 0.07, 0.8, 0.35, 0.5, 0.97), "vds-last");
    let m = figure(&log, "vds_margin_mv");
    assert!((m - (230.0 - UT4_MV)).abs() < 0.01, "{m}");
}

#[test]
fn a_negative_vds_is_the_least() {
    // P under D2: XMC2A to XMC2H at -120 mV
    let log = run("benches/ptat/op.sp", &op_cell(0.35, 0.42, 0.07, 0.3, 0.35, 0.5, 0.15), "vds-negative");
    let m = figure(&log, "vds_margin_mv");
    assert!((m - (-120.0 - UT4_MV)).abs() < 0.01, "{m}");
}

#[test]
fn the_margin_reads_either_side_of_30_mv() {
    for (margin, tag) in [(30.1, "vds-above"), (29.9, "vds-below")] {
        let d1 = (UT4_MV + margin) / 1000.0;
        let log = run("benches/ptat/op.sp", &op_cell(d1, 0.42, 0.07, 0.8, 0.35, 0.5, 0.15), tag);
        let m = figure(&log, "vds_margin_mv");
        assert!((m - margin).abs() < 0.005, "{m} for {margin}");
    }
}

#[test]
fn the_pair_difference_keeps_its_sign_in_either_order() {
    // VDS of the K device less VDS of the unit: +10 mV, then -10 mV
    let log = run("benches/ptat/op.sp", &op_cell(0.35, 0.43, 0.07, 0.8, 0.35, 0.5, 0.15), "dvds-plus");
    assert!((figure(&log, "pair_dvds_mv") - 10.0).abs() < 0.001);
    let log = run("benches/ptat/op.sp", &op_cell(0.36, 0.42, 0.07, 0.8, 0.35, 0.5, 0.15), "dvds-minus");
    assert!((figure(&log, "pair_dvds_mv") + 10.0).abs() < 0.001);
}

#[test]
fn a_cell_without_its_resistor_fails_the_op_bench() {
    let cell = op_cell(0.35, 0.42, 0.07, 0.8, 0.35, 0.5, 0.15).replace("XR1_1 RTOP RB VSS rppd w=0.5u l=20u b=0\n", "");
    let log = run("benches/ptat/op.sp", &cell, "no-resistor");
    assert!(failed(&log), "ngspice reported no error:\n{log}");
    assert!(printed(&log, "r_kohm").is_err() && printed(&log, "iref_ratio").is_err(), "{log}");
}

#[test]
fn gm_r_agrees_with_a_central_difference() {
    let op = run("benches/ptat/op.sp", &schematic(), "sch-op");
    let gmr = run("benches/ptat/gmr.sp", &schematic(), "sch-gmr");
    let (r_ohm, i3) = (figure(&op, "r_kohm") * 1e3, figure(&gmr, "i3_na") * 1e-9);

    // the replica at the same current and shift, gm from two points 1 mV apart
    let deck = std::fs::read_to_string("tests/cases/ptat/replica_gm.sp").unwrap().replace("{ID}", &format!("{i3:e}")).replace("{SHIFT}", "0.12");
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("ptat-replica");
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("replica_gm.sp"), deck).unwrap();
    let fd = run(dir.join("replica_gm.sp").to_str().unwrap(), "", "replica-run");
    let expected = figure(&fd, "gm_fd") * r_ohm / 8f64.ln();
    let got = figure(&gmr, "gm_r_lnk");
    assert!((got / expected - 1.0).abs() < 0.002, "gm R / ln K: bench {got}, central difference {expected}");
}

/// The hand prediction's figures at one corner: r_kohm, c_pf and the rest by name.
fn predicted(pdk: &Path, mos: &str, rc: &str, temp: i32) -> Result<Vec<(String, f64)>, String> {
    let out = Command::new("python3").arg("docs/ptat/predict.py").env("PDK_ROOT", pdk).output().expect("python3 must run");
    if !out.status.success() {
        return Err(String::from_utf8_lossy(&out.stderr).into_owned());
    }
    let text = String::from_utf8_lossy(&out.stdout).into_owned();
    let mut lines = text.lines();
    let head: Vec<&str> = lines.next().unwrap().split_whitespace().collect();
    let line = lines.find(|l| l.split_whitespace().take(3).eq([mos, rc, &temp.to_string()].iter().map(|s| s as &str))).ok_or(text.clone())?;
    Ok(head.iter().zip(line.split_whitespace()).skip(3).map(|(k, v)| (k.to_string(), v.parse().unwrap())).collect())
}

#[test]
fn the_prediction_reads_r_and_c_as_the_benches_do() {
    let p = predicted(&kit(), "tt", "typ", 27).unwrap();
    let get = |k: &str| p.iter().find(|(n, _)| n == k).unwrap().1;
    let op = run("benches/ptat/op.sp", &schematic(), "pred-op");
    let gmr = run("benches/ptat/gmr.sp", &schematic(), "pred-gmr");
    let (r, c) = (figure(&op, "r_kohm"), figure(&gmr, "c1_pf"));
    assert!((get("r_kohm") / r - 1.0).abs() < 5e-4, "R: hand {} kohm, bench {r} kohm", get("r_kohm"));
    assert!((get("c_pf") / c - 1.0).abs() < 5e-4, "C1: hand {} pF, bench {c} pF", get("c_pf"));
}

#[test]
fn the_prediction_fails_without_the_kit() {
    let nokit = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("nokit");
    assert!(predicted(&nokit, "tt", "typ", 27).is_err());
}

/// A first-order lag of `tau` s after a ramp of `ramp` s, at `t` s, over its final value.
fn lag(tau: f64, ramp: f64, t: f64) -> f64 {
    1.0 - tau / ramp * ((-(t - ramp) / tau).exp() - (-t / tau).exp())
}

fn startup(tau: f64, tag: &str) -> (f64, f64) {
    let cell = std::fs::read_to_string("tests/cases/ptat/startup_fixture.sp").unwrap().replace("{C}", &format!("{:e}", tau / 1e6));
    let log = run("benches/ptat/startup.sp", &cell, tag);
    (figure(&log, "start_fast"), figure(&log, "start_slow"))
}

#[test]
fn the_start_is_read_200_us_after_each_ramp() {
    // 50 us puts the fast ramp's figure under 0.99, 40 us over it
    for (tau, tag) in [(50e-6, "lag-50u"), (40e-6, "lag-40u")] {
        let (fast, slow) = startup(tau, tag);
        let (want_fast, want_slow) = (lag(tau, 10e-6, 210e-6), lag(tau, 10e-3, 10.2e-3));
        assert!((fast - want_fast).abs() < 5e-4, "tau {tau}: fast {fast}, want {want_fast}");
        assert!((slow - want_slow).abs() < 5e-4, "tau {tau}: slow {slow}, want {want_slow}");
    }
    assert!(lag(50e-6, 10e-6, 210e-6) < 0.99 && lag(40e-6, 10e-6, 210e-6) > 0.99);
}

#[test]
fn a_cell_that_does_not_start_reads_near_zero() {
    let (fast, slow) = startup(1.0, "lag-1s");
    assert!(fast < 1e-3 && slow < 0.02, "fast {fast}, slow {slow}");
}
