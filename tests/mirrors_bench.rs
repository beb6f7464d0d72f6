//! The mirrors dc bench (benches/mirrors/dc.sp) on stand-in arrays of controlled sources, whose
//! errors are set here: it must pick the output furthest from its ratio, with its sign.

use std::process::Command;

use ilogsizer::sizer::track::printed;

const PORTS: &str = "VDD VSS PIN PI01 PI03 PID PIG PIB PNREF NIN NF3A NF3B NC2 NC4";

/// A `mirrors` of current-controlled sources: each pMOS output copies the input's current
/// times its gain, each nMOS output likewise. `gains` in the deck's port order from PI01.
fn stand_in(gains: [f64; 10], ports: &str) -> String {
    let p = ["PI01", "PI03", "PID", "PIG", "PIB", "PNREF"];
    let n = ["NF3A", "NF3B", "NC2", "NC4"];
    let mut s = format!(".subckt mirrors {ports}\nVMEASP VDD PINd 0\nRPIN PINd PIN 3Meg\nRNIN NIN NINi 3Meg\nVMEASN NINi VSS 0\n");
    for (k, name) in p.iter().enumerate() {
        s += &format!("F{name} VDD {name} VMEASP {}\n", gains[k]);
    }
    for (k, name) in n.iter().enumerate() {
        s += &format!("F{name} {name} VSS VMEASN {}\n", gains[6 + k]);
    }
    s + ".ends\n"
}

/// Runs the deck with the stand-in; the log, or None when ngspice failed.
fn run(dut: &str, tag: &str) -> Option<String> {
    let deck = std::fs::read_to_string("benches/mirrors/dc.sp").unwrap();
    let dir = std::env::temp_dir().join(format!("ilogsizer-mirrors-bench-{tag}-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("dc.sp"), deck.replace(".control", &format!("{dut}.control"))).unwrap();
    let out = Command::new("ngspice").args(["-b", "dc.sp"]).current_dir(&dir).output().expect("ngspice must run");
    std::fs::remove_dir_all(&dir).ok();
    let log = String::from_utf8_lossy(&out.stdout).into_owned() + &String::from_utf8_lossy(&out.stderr);
    (out.status.success() && !log.to_lowercase().contains("error")).then_some(log)
}

#[test]
fn the_pins_setting_moves_the_drains_to_their_pins() {
    // 225 Mohm from NC4 to VSS: 1.33 nA at the input's 0.3 V (0.33 % of 400 nA), 4 nA at the
    // pin's 0.9 V (1 %); and 3 Gohm from VDD to PI03: 0.1 % at the stand-in's v(PIN) of 0.9 V,
    // 0.27 % at 0.4 V
    let dut = stand_in([1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 2.0, 4.0], PORTS).replace(".ends", "RNC4 NC4 VSS 225Meg\nRPI03 VDD PI03 3000Meg\n.ends");
    let log = run(&dut, "pins").expect("the bench runs on the stand-in");
    let matched = printed(&log, "ratio_err_pct").unwrap();
    let pins = printed(&log, "ratio_err_pins_pct").unwrap();
    assert!(near(matched, 100.0 / 300.0), "{matched}");
    assert!(near(pins, 1.0), "{pins}");
    assert!(near(printed(&log, "pins_pi01").unwrap(), 0.0));
    assert!(near(printed(&log, "e_pi03").unwrap(), 0.1));
}

fn figures(gains: [f64; 10], tag: &str) -> (f64, f64, f64) {
    let log = run(&stand_in(gains, PORTS), tag).expect("the bench runs on the stand-in");
    (printed(&log, "ratio_err_pct").unwrap(), printed(&log, "unit_err_pct").unwrap(), printed(&log, "unit_err_n_pct").unwrap())
}

fn near(a: f64, b: f64) -> bool { (a - b).abs() < 1e-6 }

#[test]
fn the_worst_output_is_picked_with_its_sign_in_either_order() {
    // PID 1 % low, NC4 0.75 % low; then the other way round
    let (worst, unit, unit_n) = figures([1.005, 1.0, 0.99, 1.0, 1.0, 1.0, 1.0, 1.0, 2.0, 3.97], "a");
    assert!(near(worst, -1.0) && near(unit, 0.5) && near(unit_n, 0.0), "{worst} {unit} {unit_n}");
    let (worst, _, _) = figures([1.0, 1.0, 0.9925, 1.0, 1.0, 1.0, 1.0, 1.0, 2.0, 3.96], "b");
    assert!(near(worst, -1.0), "{worst}");
    // a positive error larger than every negative one
    let (worst, _, unit_n) = figures([1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.012, 1.0, 1.982, 4.0], "c");
    assert!(near(worst, 1.2) && near(unit_n, 1.2), "{worst} {unit_n}");
    // each output is read over its own ratio: NC2 at 2.0202 is 1.01 % high, just past the row
    let (worst, _, _) = figures([1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 2.0202, 4.0], "d");
    assert!(near(worst, 1.01), "{worst}");
}

#[test]
fn an_array_without_one_of_its_outputs_gives_no_figure() {
    let ports = PORTS.replace(" NC4", "");
    let dut = stand_in([1.0; 10], &ports).replace("FNC4 NC4 VSS VMEASN 1\n", "");
    assert!(run(&dut, "missing").is_none());
}
