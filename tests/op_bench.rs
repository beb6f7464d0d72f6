//! lowpass1's op bench (benches/lowpass1/op.sp) on a stand-in cell whose node voltages are set
//! here: the margin is the least VDS less 4 UT, and a negative VDS anywhere is the least.

use std::process::Command;

use ilogsizer::sizer::track::printed;

/// VDS of each counted device (the bench's d_* names, in its order), V.
const NAMES: [&str; 15] = ["min", "m2", "m3", "out", "c3", "co", "sh1", "sho", "sh2", "f1", "f2", "b2", "f3", "pb1", "pbo"];

/// A lowpass1 whose inner nodes are held by sources so that each d_* of the bench is `vds`.
/// Pins: IIN, IF1, IF2 sink to VSS through 1 Mohm (0.1 V at 100 nA), IF3 is fed from VDD.
fn stand_in(vds: [f64; 15]) -> String {
    let v = |n: &str| vds[NAMES.iter().position(|x| *x == n).unwrap()];
    let mut s = String::from(".subckt lowpass1 VDD VSS IIN IOUT IF1 IF2 IF3\nRIN IIN VSS 1Meg\nRF1 IF1 VSS 1Meg\nRF2 IF2 VSS 1Meg\nRF3 VDD IF3 1Meg\n");
    // N5 and G1, G4 anchor the rest
    s += "VN5 N5 VSS 0.5\nVG1 G1 VSS 0.2\nVG4 G4 VSS 0.2\n";
    s += &format!("VYI YI VSS {}\n", v("min"));
    s += &format!("VY2 Y2 IIN {}\n", v("m2"));
    s += &format!("VY3 Y3 N5 {}\n", v("m3"));
    s += &format!("VYO YO VSS {}\n", v("out"));
    // d_c3 = VDD - Y3 and d_co = IOUT - YO come from the pins; the test sets them through m3 and out
    s += &format!("VX1 X1 G1 {}\n", v("sh1"));
    s += &format!("VXO XO G4 {}\n", v("sho"));
    s += &format!("VG3 VDD G3 {}\n", v("sh2"));
    s += &format!("VF1E N5 F1E {}\n", v("f1"));
    s += &format!("VF2E IIN F2E {}\n", v("f2"));
    s += &format!("VT2 VDD T2 {}\n", v("f3"));
    s + ".ends\n"
}

fn margin(vds: [f64; 15], tag: &str) -> (f64, f64) {
    let deck = std::fs::read_to_string("benches/lowpass1/op.sp").unwrap();
    let dir = std::env::temp_dir().join(format!("ilogsizer-op-bench-{tag}-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("op.sp"), deck.replace(".control", &format!("{}.control", stand_in(vds)))).unwrap();
    let out = Command::new("ngspice").args(["-b", "op.sp"]).current_dir(&dir).output().expect("ngspice must run");
    std::fs::remove_dir_all(&dir).ok();
    let log = String::from_utf8_lossy(&out.stdout).into_owned();
    assert!(out.status.success(), "{log}{}", String::from_utf8_lossy(&out.stderr));
    (printed(&log, "vds_margin_mv").unwrap(), printed(&log, "loop_dvds_mv").unwrap())
}

#[test]
fn a_negative_vds_is_the_least_wherever_it_stands() {
    // d_sh1 at -50 mV after d_out at 300 mV: the margin is -50 mV - 4 UT (UT 25.85 mV at 27 degC)
    let mut vds = [0.3; 15];
    vds[NAMES.iter().position(|n| *n == "sh1").unwrap()] = -0.05;
    let (m, _) = margin(vds, "neg");
    let ut4 = 4.0 * 8.617333e-5 * 300.15 * 1000.0;
    assert!((m - (-50.0 - ut4)).abs() < 0.01, "{m}");
}

#[test]
fn the_loop_spread_is_greatest_less_least_in_either_order() {
    let mut vds = [0.3; 15];
    vds[0] = 0.25;
    vds[3] = 0.4;
    let (_, spread) = margin(vds, "a");
    assert!((spread - 150.0).abs() < 0.01, "{spread}");
    vds[0] = 0.4;
    vds[3] = 0.25;
    let (m, spread) = margin(vds, "b");
    assert!((spread - 150.0).abs() < 0.01, "{spread}");
    // 250 mV is also the least of all
    assert!((m - (250.0 - 4.0 * 8.617333e-5 * 300.15 * 1000.0)).abs() < 0.01, "{m}");
}
