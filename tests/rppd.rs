//! The rppd resistor in a design file: its netlist form, the sizes and nets it refuses, the
//! block that places it, and its R from the kit's model against the formula the sizer uses.

use std::path::{Path, PathBuf};
use std::process::Command;

use ilogsizer::design::Design;
use ilogsizer::kit::layers;
use ilogsizer::layout::block;
use ilogsizer::netlist;
use ilogsizer::sizer::budget::read_rppd;
use ilogsizer::sizer::track::printed;

fn root() -> &'static Path { Path::new("tests/cases") }

fn text(block: &str) -> String { std::fs::read_to_string(format!("tests/cases/designs/{block}.toml")).unwrap() }

fn refused(text: &str) -> String { format!("{:#}", Design::parse(text).expect_err("the design must be refused")) }

#[test]
fn three_segments_netlist_in_series_with_the_bulk_on_ground() {
    let d = Design::load(root(), "rppd_mos").unwrap();
    let out = netlist::subckt(&d, "test").unwrap();
    let lines: Vec<&str> = out.lines().filter(|l| l.contains(" rppd ")).collect();
    assert_eq!(
        lines,
        [
            "XR1_1 S R1_s1 VSS rppd w=0.5u l=10u b=0",
            "XR1_2 R1_s1 R1_s2 VSS rppd w=0.5u l=10u b=0",
            "XR1_3 R1_s2 VSS VSS rppd w=0.5u l=10u b=0",
        ],
        "{out}"
    );
    // One segment is one instance under the device's own name.
    let one = text("rppd4").replace("segments = 4\n", "");
    let out = netlist::subckt(&Design::parse(&one).unwrap(), "test").unwrap();
    assert!(out.contains("XR1 VDD A VSS rppd w=0.5u l=20u b=0\n"), "{out}");
}

#[test]
fn sizes_just_past_the_rules_fail() {
    let t = text("rppd4");
    for (from, to, says) in [
        ("w = 0.5", "w = 0.495", "rppd w = 0.495 um is below 0.5 um (Rppd.a"),
        ("l = 20.0", "l = 0.495", "rppd l = 0.495 um is below 0.5 um (Rppd.e"),
        ("w = 0.5", "w = 0.502", "rppd w = 0.502 um is off the kit's 5 nm grid"),
        ("l = 20.0", "l = 1000.005", "above 1000 um"),
        ("segments = 4", "segments = 129", "segments = 129 is not a whole number from 1 to 128"),
        ("segments = 4", "segments = 0", "segments = 0 is not a whole number from 1 to 128"),
    ] {
        let e = refused(&t.replacen(from, to, 1));
        assert!(e.contains(says), "{to}: {e}");
    }
    for (from, to) in [("w = 0.5", "w = 0.5"), ("l = 20.0", "l = 0.5"), ("segments = 4", "segments = 128")] {
        assert!(Design::parse(&t.replacen(from, to, 1)).is_ok(), "{to}");
    }
}

#[test]
fn a_net_named_like_an_inner_net_fails() {
    let t = text("rppd4").replace("\"A\"", "\"r1_S3\"");
    assert!(refused(&t).contains("device R1: the inner net R1_s3 of its stack clashes with the net r1_S3"), "{}", refused(&t));
}

#[test]
fn a_garbled_rppd_entry_fails() {
    let t = text("rppd4");
    for (from, to, says) in [
        ("minus = \"A\"\n", "minus = \"A\"\nd = \"A\"\n", "device R1: a Rppd has no terminal d"),
        ("minus = \"A\"\n", "", "device R1: terminal minus has no net"),
        ("segments = 4\n", "segments = 4\nunits = 2\n", "only a cap_cmim is drawn as units"),
        ("w = 0.5", "w = true", "garbled design file"),
        ("type = \"rppd\"", "type = \"rppd2\"", "unknown variant `rppd2`"),
    ] {
        let e = refused(&t.replacen(from, to, 1));
        assert!(e.contains(says), "{to}: {e}");
    }
    // A block named like the kit's device would be called by its own instances.
    assert!(refused(&t.replace("name = \"rppd4\"", "name = \"rppd\"")).contains("the name of the kit's device rppd"));
}

#[test]
fn the_tiler_places_an_rppd_beside_mos_devices() {
    for name in ["rppd4", "rppd_mos"] {
        let d = Design::load(root(), name).unwrap();
        let b = block::build(&d).unwrap();
        for p in &d.ports {
            assert_eq!(b.pins.iter().filter(|(n, _, _)| n == p).count(), 1, "{name}: port {p}");
        }
        let bars = d.devices.iter().filter(|x| x.kind == ilogsizer::design::Kind::Rppd).map(|x| x.segments() as usize).sum::<usize>();
        assert_eq!(b.cell.on(layers::POLYRES).count(), bars, "{name}");
        assert_eq!(b.cell.on(layers::SALBLOCK).count(), 1, "{name}");
    }
}

fn models() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set: the check needs the kit")).join("ihp-sg13g2/libs.tech/ngspice/models")
}

/// R of a block from VDD to A with a test current, by ngspice on the kit's typical
/// resistor models at 27 degC.
fn simulated_ohm(block: &str) -> f64 {
    let d = Design::load(root(), block).unwrap();
    let sub = netlist::subckt(&d, "test").unwrap();
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("rppd-r-{block}"));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::copy(models().join("../.spiceinit"), dir.join(".spiceinit")).unwrap();
    let deck = format!(
        "rppd R at tt 27 degC\n.lib cornerRES.lib res_typ\n.temp 27\n{sub}X1 VDD 0 0 {block}\nI1 0 VDD 100n\n.control\nset num_threads=1\nop\nlet r_ohm = v(vdd) / 100n\nprint r_ohm\n.endc\n.end\n"
    );
    std::fs::write(dir.join("r.sp"), deck).unwrap();
    let pdk = std::env::var("PDK_ROOT").unwrap();
    let out = Command::new("ngspice").args(["-b", "r.sp"]).current_dir(&dir).env("PDK_ROOT", pdk).env("PDK", "ihp-sg13g2").output().expect("ngspice must run");
    let log = String::from_utf8_lossy(&out.stdout).into_owned() + &String::from_utf8_lossy(&out.stderr);
    assert!(out.status.success(), "{log}");
    printed(&log, "r_ohm").unwrap_or_else(|e| panic!("{e}\n{log}"))
}

#[test]
fn the_models_r_is_the_formulas_within_one_percent() {
    let r = read_rppd(&models()).unwrap();
    assert!((r.dw_m - 0.006e-6).abs() < 1e-15 && (r.xw_m - 0.006e-6).abs() < 1e-15 && (r.rzspec - 35e-6).abs() < 1e-15, "{r:?}");
    let hand = 4.0 * r.segment_ohm(r.rsh_typ, 0.5e-6, 20e-6);
    assert!((hand - 41_185.0).abs() < 0.1, "{hand}");
    let sim = simulated_ohm("rppd4");
    assert!((sim / hand - 1.0).abs() < 0.01, "ngspice {sim} ohm, formula {hand} ohm");
    // Without the model's xw the formula reads 1.2 % high, which the 1 % bound catches.
    let weff_only = 4.0 * (r.rsh_typ * 20e-6 / (0.5e-6 + r.dw_m) + 2.0 * r.rzspec / 0.5e-6);
    assert!((weff_only / sim - 1.0) > 0.01, "{weff_only} {sim}");
}

#[test]
fn a_model_file_without_the_width_offsets_fails() {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("rppd-no-xw");
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::copy(models().join("cornerRES.lib"), dir.join("cornerRES.lib")).unwrap();
    let lib = std::fs::read_to_string(models().join("resistors_mod.lib")).unwrap();
    std::fs::write(dir.join("resistors_mod.lib"), lib.replace("+xw=0.006\n", "")).unwrap();
    assert!(format!("{:#}", read_rppd(&dir).unwrap_err()).contains("rppd has no xw"));
    std::fs::write(dir.join("resistors_mod.lib"), lib.replace("+weff=w+0.006e-6", "+weff=w")).unwrap();
    assert!(format!("{:#}", read_rppd(&dir).unwrap_err()).contains("no weff = w + number"));
}
