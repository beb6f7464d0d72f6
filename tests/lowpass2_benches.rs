//! lowpass2's benches on stand-in cells: the ac bench's figures against the hand response of an
//! RLC lowpass, and the op bench's least margin wherever the least VDS stands.

use std::process::Command;

use ilogsizer::sizer::track::printed;

const PINS: &str = "VDD VSS IIN IOUT IF1_X2 IF2_A12 IF2_A21 IF2_B1 IF3_A12 IF3_A21 IF3_B1";

/// Every bias pin to a rail through 1 Mohm, so that the bench's sources have a DC path.
fn pin_loads() -> String {
    let mut s = String::new();
    for p in ["IF1_X2", "IF2_A12", "IF2_A21", "IF2_B1"] {
        s += &format!("R{p} {p} VSS 1Meg\n");
    }
    for p in ["IF3_A12", "IF3_A21", "IF3_B1"] {
        s += &format!("R{p} VDD {p} 1Meg\n");
    }
    s
}

/// Runs `deck` with `stand_in` put before its control section, and returns what it printed.
fn run(deck: &str, stand_in: &str, tag: &str) -> String {
    let dir = std::env::temp_dir().join(format!("ilogsizer-lowpass2-bench-{tag}-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("deck.sp"), deck.replace(".control", &format!("{stand_in}.control"))).unwrap();
    let out = Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&dir).output().expect("ngspice must run");
    std::fs::remove_dir_all(&dir).ok();
    let log = String::from_utf8_lossy(&out.stdout).into_owned();
    assert!(out.status.success(), "{log}{}", String::from_utf8_lossy(&out.stderr));
    log
}

/// IOUT sinks V(M) amperes, where M is IIN's voltage across 1 ohm, buffered, through a series
/// R, L = 2.533 mH and C = 1 nF to ground: f0 = 100 kHz, Q = sqrt(L/C) / R.
fn rlc(q: f64) -> String {
    let (l, c): (f64, f64) = (2.533029591e-3, 1e-9);
    let r = (l / c).sqrt() / q;
    format!(".subckt lowpass2 {PINS}\n{}RIN IIN VSS 1\nEIN B VSS IIN VSS 1\nRS B A {r}\nLS A M {l}\nCS M VSS {c}\nGOUT IOUT VSS M VSS 1\n.ends\n", pin_loads())
}

/// |H(f)| of that lowpass, f0 = 100 kHz.
fn hand(f: f64, q: f64) -> f64 {
    let x = f / 1e5;
    1.0 / ((1.0 - x * x).powi(2) + (x / q).powi(2)).sqrt()
}

/// Where |H| falls 3 dB (not 3.01) below DC, by bisection between 10 kHz and 1 MHz.
fn hand_f3db(q: f64) -> f64 {
    let (mut lo, mut hi): (f64, f64) = (1e4, 1e6);
    for _ in 0..100 {
        let mid = (lo * hi).sqrt();
        if 20.0 * hand(mid, q).log10() > -3.0 { lo = mid } else { hi = mid }
    }
    lo
}

#[test]
fn the_ac_figures_agree_with_the_hand_response() {
    let deck = std::fs::read_to_string("benches/lowpass2/ac.sp").unwrap();

    // A Butterworth: f3db near f0, and no distance from one.
    let q = std::f64::consts::FRAC_1_SQRT_2;
    let log = run(&deck, &rlc(q), "bw");
    let f3 = printed(&log, "f3db_khz").unwrap() * 1e3;
    assert!((f3 / hand_f3db(q) - 1.0).abs() < 1e-4, "{f3}");
    assert!(printed(&log, "bw_dev_db").unwrap() < 0.01);
    assert!(printed(&log, "gain_dc_db").unwrap().abs() < 1e-3);

    // Q = 1: f3db about 1.27 f0, 39.96 dB at 1 MHz, and the largest distance from a
    // Butterworth of that f3db over the bench's points from 1 kHz to 1 MHz.
    let q = 1.0;
    let log = run(&deck, &rlc(q), "q1");
    let f3_hand = hand_f3db(q);
    let f3 = printed(&log, "f3db_khz").unwrap() * 1e3;
    assert!((f3 / f3_hand - 1.0).abs() < 1e-4, "{f3} against {f3_hand}");
    let att = printed(&log, "att_1mhz_db").unwrap();
    assert!((att + 20.0 * hand(1e6, q).log10()).abs() < 0.01, "{att}");
    let corner = f3_hand / (10f64.powf(0.3) - 1.0).powf(0.25);
    let mut worst: f64 = 0.0;
    for k in 1200..=2400 {
        let f = 10f64.powf(k as f64 / 400.0);
        let bw = -10.0 * (1.0 + (f / corner).powi(4)).log10();
        worst = worst.max((20.0 * hand(f, q).log10() - bw).abs());
    }
    let dev = printed(&log, "bw_dev_db").unwrap();
    assert!((dev - worst).abs() < 0.01 && worst > 1.0, "bench {dev} dB, hand {worst} dB");
}

/// The devices the op bench counts, each with the node the stand-in sets and the node it is
/// taken from (VSS for the devices on the rail).
const SET: [(&str, &str, &str); 22] = [
    ("min", "YI", "VSS"),
    ("mout", "YO", "VSS"),
    ("mse", "YSE", "VSS"),
    ("msd", "YSD", "VSS"),
    ("m2_b1", "Y2_B1", "IIN"),
    ("m3_b1", "Y3_B1", "N5_X1"),
    ("m2_a21", "Y2_A21", "N5_X1"),
    ("m3_a21", "Y3_A21", "N5_X2"),
    ("m2_a12", "Y2_A12", "N5_X2"),
    ("m3_a12", "Y3_A12", "GS"),
    ("msh1", "X1", "G1"),
    ("msho_x1", "XO_X1", "G4_X1"),
    ("msho_x2", "XO_X2", "G4_X2"),
    ("mshs", "XS", "GS2"),
    ("mf1c_x2", "N5_X2", "F1E_X2"),
    ("mf2c_b1", "IIN", "F2E_B1"),
    ("mf2c_a21", "N5_X1", "F2E_A21"),
    ("mf2c_a12", "N5_X2", "F2E_A12"),
    ("msh2_b1", "VDD", "G3_B1"),
    ("msh2_a12", "VDD", "G3_A12"),
    ("mf3_b1", "VDD", "T2_B1"),
    ("mf3_a12", "VDD", "T2_A12"),
];

/// A lowpass2 whose nodes are held so that each device of SET sits at its VDS: one source from
/// the node it is taken from, which is anchored at 0.5 V (states, GS), 0.2 V (follower
/// outputs), by VDD or by IIN's load. The devices the bench counts beside SET sit at 0.3 V or
/// more.
fn held(vds: &[f64]) -> String {
    let mut s = format!(".subckt lowpass2 {PINS}\n{}RIN IIN VSS 1Meg\n", pin_loads());
    s += "VN1 N5_X1 VSS 0.5\nVN2 N5_X2 VSS 0.5\nVGS GS VSS 0.5\nVG1 G1 VSS 0.2\nVG41 G4_X1 VSS 0.2\nVG42 G4_X2 VSS 0.2\nVGS2 GS2 VSS 0.2\n";
    s += "VT2A21 VDD T2_A21 0.3\nVG3A21 VDD G3_A21 0.3\n";
    for ((name, set, from), v) in SET.iter().zip(vds) {
        s += &format!("V{name} {set} {from} {v}\n");
    }
    s + ".ends\n"
}

fn margins(vds: &[f64], tag: &str) -> String {
    // The stand-in has no transistors: the currents for the post step's IC are left out.
    let deck: String = std::fs::read_to_string("benches/lowpass2/op.sp").unwrap().lines().filter(|l| !l.contains("ids_")).map(|l| format!("{l}\n")).collect();
    run(&deck, &held(vds), tag)
}

fn ut4_mv() -> f64 { 4.0 * 8.617333e-5 * 300.15 * 1000.0 }

#[test]
fn the_least_margin_is_found_in_either_order_and_a_negative_vds_anywhere_is_it() {
    let at = |n: &str| SET.iter().position(|s| s.0 == n).unwrap();

    // 250 mV on the first device and 400 mV on the last, then the other way round.
    let mut vds = vec![0.3; SET.len()];
    vds[at("min")] = 0.25;
    vds[at("mf3_a12")] = 0.4;
    let m = printed(&margins(&vds, "a"), "vds_margin_mv").unwrap();
    assert!((m - (250.0 - ut4_mv())).abs() < 0.01, "{m}");
    vds[at("min")] = 0.4;
    vds[at("mf3_a12")] = 0.25;
    let log = margins(&vds, "b");
    let m = printed(&log, "vds_margin_mv").unwrap();
    assert!((m - (250.0 - ut4_mv())).abs() < 0.01, "{m}");
    let own = printed(&log, "vds_margin_min_mv").unwrap();
    assert!((own - (400.0 - ut4_mv())).abs() < 0.01, "{own}");

    // -50 mV on a follower, after every loop device.
    let mut vds = vec![0.3; SET.len()];
    vds[at("mshs")] = -0.05;
    let m = printed(&margins(&vds, "neg"), "vds_margin_mv").unwrap();
    assert!((m - (-50.0 - ut4_mv())).abs() < 0.01, "{m}");
}
