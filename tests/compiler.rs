//! The state-space compiler against the thesis's equations, its refusals and its post step.

mod common;

use std::collections::BTreeMap;
use std::f64::consts::{PI, SQRT_2};
use std::path::{Path, PathBuf};
use std::process::Command;

use common::err;
use ilogsizer::compile::space::StateSpace;
use ilogsizer::compile::{self, loops, track, Compiled};
use ilogsizer::design::Design;

/// A source of one [filter] table, compiled without sizes.
fn compiled(filter: &str) -> Compiled {
    let text = format!("name = \"t\"\nkit = \"ihp-sg13g2\"\n\n[filter]\n{filter}");
    compile::compile(&text, Path::new("."), None).unwrap()
}

/// The bias of the term from `entry` (b1, a21, ...), A.
fn current(c: &Compiled, entry: &str, unit: f64) -> f64 {
    c.terms.iter().find(|t| t.entry() == entry).unwrap_or_else(|| panic!("no term {entry}")).ratio * unit
}

fn within(got: f64, want: f64, tol: f64) -> bool { ((got - want) / want).abs() <= tol }

fn assert_within(what: &str, got: f64, want: f64) {
    assert!(within(got, want, 1e-3), "{what}: compiled {got:e}, by the equations {want:e}");
}

/// A swapped hand formula must land more than 0.1 % off the compiled figure.
fn assert_caught(what: &str, swapped: f64, compiled: f64) {
    assert!(!within(swapped, compiled, 1e-3), "{what}: a swap gives {swapped:e}, as the compiled {compiled:e}");
}

fn scratch(tag: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("ilogsizer-compiler-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(dir.join("designs")).unwrap();
    dir
}

fn run(root: &Path, args: &[&str]) -> (bool, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_ilogsizer")).arg("--root").arg(root).args(args).output().unwrap();
    (out.status.success(), String::from_utf8_lossy(&out.stderr).into_owned())
}

/// The outputs of `ilogsizer compile NAME` under `root`.
fn outputs(root: &Path, name: &str) -> [PathBuf; 3] {
    [
        root.join("build").join(name).join("design.toml"),
        root.join("docs").join(format!("{name}-compiled.md")),
        root.join("build").join(name).join("predict.csv"),
    ]
}

/// Compiles tests/cases/compiler/NAME.toml alone in a scratch root: it must fail with every
/// one of `want` in its message and leave no output behind.
fn refused(name: &str, want: &[&str]) {
    let root = scratch(name);
    std::fs::copy(format!("tests/cases/compiler/{name}.toml"), root.join("designs").join(format!("{name}.toml"))).unwrap();
    let (ok, e) = run(&root, &["compile", name]);
    assert!(!ok, "{name} compiled");
    assert!(e.contains(&format!("designs/{name}.toml")), "{name}: {e}");
    for w in want {
        assert!(e.contains(w), "{name}: no '{w}' in: {e}");
    }
    for p in outputs(&root, name) {
        assert!(!p.exists(), "{name}: {} was written", p.display());
    }
    std::fs::remove_dir_all(&root).ok();
}

fn lowpass1() -> Compiled {
    let text = std::fs::read_to_string("designs/lowpass1.toml").unwrap();
    compile::compile(&text, Path::new("."), None).unwrap()
}

/// lowpass1's database at the sized point of docs/sizer.md.
fn lowpass1_design() -> Design { Design::parse_with(&common::lowpass1_database(), &common::lowpass1_point(1.0, 55.615)).unwrap() }

// the thesis's equations

#[test]
fn the_first_order_pole_and_gain_follow_equations_4_17_and_4_18() {
    let c = compiled("a = [[-1.0]]\nb = [2.0]\nc = [1.0]\nd = 0.0\ncaps = [1.0]\n");
    let (unit, cap, nut) = (100e-9, 10e-12, 0.030);
    let i01 = current(&c, "a11", unit);
    let i02 = current(&c, "b1", unit);

    // Scaling the state to one input bias at DC moves b's 2 out of I02 and into the output
    // device, so the currents come out equal and MOUT is drawn twice as wide as MIN.
    assert_eq!(i01, i02);
    let mout = c.devices.iter().find(|d| d.name == "MOUT").unwrap();
    assert_eq!(mout.w, toml::Value::String("2*w_in".into()));
    let k = 2.0;

    let h = compile::point(&c.terms, &c.outputs, &[cap], unit, nut).transfer();
    assert_within("w0", 2.0 * PI * h.f0_hz(), i01 / (cap * nut));
    // 4.18 with the output y = k x of a device k times as wide.
    assert_within("DC gain", h.dc_gain(), k * i02 / i01);
    assert_within("DC gain of the source", h.dc_gain(), 2.0);
}

#[test]
fn the_second_order_point_follows_equations_4_47_to_4_49_with_unequal_currents() {
    let c = compiled("butterworth = 2\ncaps = [1.0, 3.0]\n");
    let (unit, nut) = (100e-9, 0.030);
    let (c1, c2) = (4e-12, 12e-12);
    let i02 = current(&c, "b1", unit);
    let i01 = current(&c, "a21", unit);
    let i03 = current(&c, "a12", unit);
    let id = current(&c, "a22", unit);

    // The caps' 1:3 ratio puts x2's terms at six times x1's.
    assert!(within(i01, 6.0 * i03, 1e-9) && within(id, i01, 1e-9) && within(i02, i03, 1e-9), "{i01} {i02} {i03} {id}");

    let h = compile::point(&c.terms, &c.outputs, &[c1, c2], unit, nut).transfer();
    assert_eq!(h.den.len(), 3);
    assert_eq!(h.den[2], 1.0);
    let vt = nut;
    let w0 = (i01 * i03).sqrt() / ((c1 * c2).sqrt() * vt);
    let q = (c2 / c1).sqrt() * (i01 * i03).sqrt() / id;
    let gain = i02 / i03;
    let s1 = id / (c2 * vt);
    let num = i01 * i02 / (c1 * c2 * vt * vt);
    assert_within("w0", 2.0 * PI * h.f0_hz(), w0);
    assert_within("w0^2", h.den[0], i01 * i03 / (c1 * c2 * vt * vt));
    assert_within("Q", h.q().unwrap(), q);
    assert_within("DC gain", h.dc_gain(), gain);
    assert_within("s coefficient", h.den[1], s1);
    assert_within("numerator", h.num[0], num);
    assert_within("Butterworth Q", h.q().unwrap(), 1.0 / SQRT_2);

    // I01 and I03 enter 4.48 and 4.49 only as their product, so a swap of the two shows in
    // the DC gain and the numerator alone.
    assert_eq!((i03 * i01).sqrt(), (i01 * i03).sqrt());
    assert_caught("I01 for I03 in the DC gain", i02 / i01, h.dc_gain());
    assert_caught("I01 for I03 in the numerator", i03 * i02 / (c1 * c2 * vt * vt), h.num[0]);

    // swaps the s coefficient and Q see
    assert_caught("I03 for Id in the s coefficient", i03 / (c2 * vt), h.den[1]);
    assert_caught("Id and I03 swapped in Q", (c2 / c1).sqrt() * (i01 * id).sqrt() / i03, h.q().unwrap());
    assert_caught("C1 for C2 in the s coefficient", id / (c1 * vt), h.den[1]);
    assert_caught("C1 and C2 swapped in Q", (c1 / c2).sqrt() * (i01 * i03).sqrt() / id, h.q().unwrap());
    assert_caught("I02 for I01 in w0", (i02 * i03).sqrt() / ((c1 * c2).sqrt() * vt), 2.0 * PI * h.f0_hz());
}

#[test]
fn the_thesis_example_of_section_4_3_8_gives_10_26_mhz_and_q_of_one() {
    let c = compiled("a = [[0.0, -1.0], [1.0, -1.0]]\nb = [1.0, 0.0]\nc = [0.0, 1.0]\nd = 0.0\ncaps = [1.0, 1.0]\n");
    assert!(c.terms.iter().all(|t| t.ratio == 1.0), "{:?}", c.terms);
    let (cap, i, vt): (f64, f64, f64) = (30e-12, 50e-6, 25.85e-3);
    let (i01, i03, id) = (i, i, i);

    // 4.48 and 4.49 at C1 = C2 = 30 pF and 50 uA each. The thesis prints 6 MHz for this point.
    let f0 = (i01 * i03).sqrt() / ((cap * cap).sqrt() * vt) / (2.0 * PI);
    let q = (cap / cap).sqrt() * (i01 * i03).sqrt() / id;
    assert!((f0 - 10.26e6).abs() < 0.005e6, "{f0}");

    let h = compile::point(&c.terms, &c.outputs, &[cap, cap], i, vt).transfer();
    assert_within("f0", h.f0_hz(), f0);
    assert_within("Q", h.q().unwrap(), q);
    assert_within("DC gain", h.dc_gain(), 1.0);
}

// translinear loops

#[test]
fn an_output_drawn_twice_as_wide_breaks_lowpass1s_loop_naming_mout_and_min() {
    let mut devices = lowpass1().devices;
    let held = loops::find(&compile::junctions(&devices).unwrap(), "VSS");
    assert_eq!(held.len(), 1);
    held[0].check().unwrap();

    let mout = devices.iter_mut().find(|d| d.name == "MOUT").unwrap();
    mout.w = toml::Value::String("2*w_in".into());
    let found = loops::find(&compile::junctions(&devices).unwrap(), "VSS");
    assert_eq!(found.len(), 1);
    let e = err(found[0].check());
    assert!(e.contains("MOUT") && e.contains("MIN") && e.contains("section 2.2"), "{e}");
}

#[test]
fn a_loop_short_of_one_junction_is_refused() {
    // With MSHO no longer a junction the rest is a tree: no loop forms, and every junction
    // left hangs.
    let mut devices = lowpass1().devices;
    devices.iter_mut().find(|d| d.name == "MSHO").unwrap().junction = false;
    let junctions = compile::junctions(&devices).unwrap();
    assert!(loops::find(&junctions, "VSS").is_empty());
    let e = err(loops::check_all(&junctions, "VSS"));
    assert!(e.contains("close no translinear loop") && e.contains("MIN") && e.contains("MOUT"), "{e}");
    loops::check_all(&compile::junctions(&lowpass1().devices).unwrap(), "VSS").unwrap();

    // MOUT's gate moved to N5, past MSHO, leaves two junctions up against three down.
    let mut devices = lowpass1().devices;
    let mout = devices.iter_mut().find(|d| d.name == "MOUT").unwrap();
    mout.pins.iter_mut().find(|p| p.0 == "g").unwrap().1 = "N5".into();
    let found = loops::find(&compile::junctions(&devices).unwrap(), "VSS");
    assert_eq!(found.len(), 1);
    let e = err(found[0].check());
    assert!(e.contains("2 clockwise against 3 counter-clockwise nMOS") && e.contains("MOUT") && e.contains("MIN"), "{e}");
    assert!(!e.contains("MSHO"), "{e}");
}

// bad sources through the command line

#[test]
fn a_good_source_compiles_in_a_scratch_root() {
    let root = scratch("good");
    std::fs::copy("tests/cases/compiler/good.toml", root.join("designs/good.toml")).unwrap();
    let (ok, e) = run(&root, &["compile", "good"]);
    assert!(ok, "{e}");
    let [db, report, predict] = outputs(&root, "good");
    assert!(db.exists() && report.exists());
    // No fc_hz, so no predictions.
    assert!(!predict.exists());
    // The same block broken: the earlier database is gone, so no later step reads it.
    let bad = std::fs::read_to_string("tests/cases/compiler/rhp.toml").unwrap().replace("name = \"rhp\"", "name = \"good\"");
    std::fs::write(root.join("designs/good.toml"), bad).unwrap();
    let (ok, e) = run(&root, &["compile", "good"]);
    assert!(!ok && e.contains("left half plane"), "{e}");
    assert!(!db.exists());
    std::fs::remove_dir_all(&root).ok();
}

#[test]
fn a_right_half_plane_eigenvalue_is_refused_and_writes_nothing() { refused("rhp", &["[filter] a has the eigenvalue 0.5000", "left half plane"]); }

#[test]
fn a_zero_b_is_refused_and_writes_nothing() { refused("zerob", &["[filter] b is zero"]); }

#[test]
fn a_non_square_a_is_refused_and_writes_nothing() { refused("nonsquare", &["[filter] a is not square", "row 1 has 2 entries"]); }

#[test]
fn a_c_of_the_wrong_length_is_refused_and_writes_nothing() { refused("clength", &["[filter] c has 2 entries", "a is 1 by 1"]); }

#[test]
fn a_nan_in_a_is_refused_and_writes_nothing() { refused("nan", &["[filter] a[1][1] = NaN is not a number"]); }

#[test]
fn a_filter_with_caps_only_is_refused_and_writes_nothing() { refused("nospace", &["[filter] has no state space"]); }

#[test]
fn a_positive_diagonal_entry_is_refused_and_writes_nothing() { refused("posdiag", &["[filter] a11 is positive"]); }

#[test]
fn a_nonzero_d_is_refused_and_writes_nothing() { refused("dnonzero", &["[filter] d = 0.5"]); }

#[test]
fn caps_of_the_wrong_length_are_refused_and_write_nothing() { refused("capslength", &["[filter] caps has 2 entries", "a is 1 by 1"]); }

#[test]
fn a_garbled_source_is_refused_at_its_line_and_writes_nothing() { refused("garbled", &["garbled design file", "line 6", "a = [[-1.0]]]"]); }

#[test]
fn the_kit_nokit_is_refused_and_writes_nothing() { refused("nokit", &["unknown kit 'nokit'"]); }

#[test]
fn a_third_order_butterworth_is_refused_and_writes_nothing() { refused("butterworth3", &["[filter] butterworth = 3"]); }

#[test]
fn a_butterworth_beside_a_given_a_is_refused_and_writes_nothing() { refused("both", &["[filter] gives both butterworth and a"]); }

// greatest and least in either order

#[test]
fn ic_max_is_the_larger_ic_whichever_device_is_printed_first() {
    let d = lowpass1_design();
    for log in ["ids_min = 1.0e-07\nids_mout = 2.0e-07\n", "ids_min = 2.0e-07\nids_mout = 1.0e-07\n"] {
        let ic: BTreeMap<String, f64> = track::inversion(log, &d, Path::new("tables"), "tt", 27).unwrap().into_iter().collect();
        let larger = ic["ic_min"].max(ic["ic_mout"]);
        assert!(within(ic["ic_min"].min(ic["ic_mout"]) * 2.0, larger, 1e-12), "{ic:?}");
        assert_eq!(ic["ic_max"], larger, "{log}");
    }
}

#[test]
fn the_unit_is_the_least_weight_in_either_order_of_the_caps() {
    // The thesis example: C1 weighs b1 and a12, C2 weighs a21 and a22, so the least weight
    // comes first in one order and last in the other.
    let space = StateSpace { a: vec![vec![0.0, -1.0], vec![1.0, -1.0]], b: vec![1.0, 0.0], c: vec![0.0, 1.0], d: 0.0 }.scaled().unwrap();
    for (caps, least) in [([2.0, 1.0], ["a21", "a22"]), ([1.0, 2.0], ["b1", "a12"])] {
        let (terms, _) = compile::terms(&space, &caps).unwrap();
        let ratio = |e: &str| terms.iter().find(|t| t.entry() == e).unwrap().ratio;
        let smallest = terms.iter().map(|t| t.ratio).fold(f64::MAX, f64::min);
        let largest = terms.iter().map(|t| t.ratio).fold(f64::MIN, f64::max);
        assert_eq!(smallest, 1.0, "caps {caps:?}");
        assert_eq!(largest, 2.0, "caps {caps:?}");
        for e in least {
            assert_eq!(ratio(e), 1.0, "caps {caps:?}: {e}");
        }
    }
}

#[test]
fn a_subtraction_above_the_unit_compiles_with_its_node_balanced() {
    // The thesis example with C1 = 2 C2: b1 and a12 at twice the unit.
    let c = compiled("a = [[0.0, -1.0], [1.0, -1.0]]\nb = [1.0, 0.0]\nc = [0.0, 1.0]\nd = 0.0\ncaps = [2.0, 1.0]\n");
    let booked = |n: &str| c.devices.iter().find(|d| d.name == n).unwrap().current.unwrap();
    // GS passes M3_A12's current on to MSCE and MSE alone.
    assert_eq!(booked("M3_A12"), booked("MSE"));
}

// the post step

#[test]
fn the_prediction_file_is_refused_missing_stale_garbled_misheaded_or_without_the_corner() {
    let dir = scratch("predict");
    let db = "name = \"lowpass2\"\n";
    let fp = ilogsizer::fingerprint(db.as_bytes());
    let head = "process,temp_c,f3db_khz,gain_db,att_1mhz_db";
    let good = format!("# generated by `ilogsizer compile lowpass2`; design {fp}\n{head}\ntt,27,92.987,0.0,41.26\nss,-40,119.165,0.0,36.96\n");
    let p = dir.join("predict.csv");
    std::fs::write(&p, &good).unwrap();
    assert_eq!(track::predicted_f3db(&p, db, "ss", -40).unwrap(), 119.165);

    assert!(err(track::predicted_f3db(&dir.join("none.csv"), db, "tt", 27)).contains("is missing"));
    assert!(err(track::predicted_f3db(&p, "name = \"other\"\n", "tt", 27)).contains("is stale"));
    assert!(err(track::predicted_f3db(&p, db, "ff", 85)).contains("no prediction at ff 85 degC"));
    std::fs::write(&p, good.replace("tt,27,92.987", "tt,27,fast")).unwrap();
    assert!(err(track::predicted_f3db(&p, db, "tt", 27)).contains("garbled line 'tt,27,fast"));
    std::fs::write(&p, good.replace(head, "process,temp_c,f3db_khz")).unwrap();
    assert!(err(track::predicted_f3db(&p, db, "tt", 27)).contains("the columns are not"));
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn typical_rc_holds_for_typ_or_unnamed_rc_and_refuses_an_unknown_corner() {
    let spec = r#"
[[corner]]
name = "tt"
res = "typ"
cap = "typ"

[[corner]]
name = "plain"

[[corner]]
name = "tt_rclow"
res = "bcs"
cap = "bcs"

[[corner]]
name = "capslow"
res = "typ"
cap = "bcs"
"#;
    assert!(track::typical_rc(spec, "tt").unwrap());
    assert!(track::typical_rc(spec, "plain").unwrap());
    assert!(!track::typical_rc(spec, "tt_rclow").unwrap());
    assert!(!track::typical_rc(spec, "capslow").unwrap());
    assert!(err(track::typical_rc(spec, "ss_hot")).contains("no corner 'ss_hot'"));
    assert!(err(track::typical_rc("[[corner]\nname = \"tt\"\n", "tt")).contains("garbled specification"));
}

#[test]
fn inversion_refuses_a_log_without_currents_or_with_a_device_the_database_lacks() {
    let d = lowpass1_design();
    let e = err(track::inversion("f3db_khz = 93.0\n", &d, Path::new("tables"), "tt", 27));
    assert!(e.contains("printed no ids_NAME"), "{e}");
    let e = err(track::inversion("ids_min = 1.0e-07\nids_mnope = 1.0e-07\n", &d, Path::new("tables"), "tt", 27));
    assert!(e.contains("ids_mnope") && e.contains("lowpass1 has no device mnope"), "{e}");
}

#[test]
fn inversion_agrees_with_a_hand_ic_from_the_tables_ispec() {
    let text = std::fs::read_to_string("tables/sg13_lv_nmos_s3x1_tt_27.csv").unwrap();
    let mut rows = text.lines().filter(|l| !l.starts_with('#'));
    let header: Vec<&str> = rows.next().unwrap().split(',').collect();
    let column = header.iter().position(|h| *h == "ispec_a").unwrap();
    let ispec: f64 = rows.next().unwrap().split(',').nth(column).unwrap().parse().unwrap();

    let d = lowpass1_design();
    let min = d.devices.iter().find(|x| x.name == "MIN").unwrap();
    assert_eq!((min.w, min.l, min.segments()), (8.5, 1.0, 3));
    let id = 1.0e-7;
    let want = id / (ispec * min.w / (min.l * min.segments() as f64));
    let ic: BTreeMap<String, f64> = track::inversion("ids_min = 1.0e-07\n", &d, Path::new("tables"), "tt", 27).unwrap().into_iter().collect();
    assert_within("IC of MIN", ic["ic_min"], want);
}

// lowpass2's capacitors

#[test]
fn lowpass2s_capacitors_meet_fc_by_equation_4_48() {
    let root = scratch("lowpass2");
    for f in ["lowpass1", "lowpass2", "gmid"] {
        std::fs::copy(format!("designs/{f}.toml"), root.join("designs").join(format!("{f}.toml"))).unwrap();
    }
    std::os::unix::fs::symlink(std::fs::canonicalize("tables").unwrap(), root.join("tables")).unwrap();
    assert!(std::env::var("PDK_ROOT").is_ok(), "PDK_ROOT must be set: the sizer and cap_cmim need the kit");
    for args in [["compile", "lowpass1"], ["size", "lowpass1"], ["compile", "lowpass2"]] {
        let (ok, e) = run(&root, &args);
        assert!(ok, "{args:?}: {e}");
    }

    let sizing: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(root.join("build/lowpass1/sizing.json")).unwrap()).unwrap();
    let var = |k: &str| sizing["vars"][k].as_f64().unwrap();
    let unit = sizing["i_unit"].as_f64().unwrap();
    // [filter] reads n UT at its default VDS of 0.3 V.
    let nut = compile::nut_at(&root, var("n_in") as u32, var("l_in"), var("w_in"), unit, 0.3, "tt", 27).unwrap();
    let source: toml::Value = toml::from_str(&std::fs::read_to_string("designs/lowpass2.toml").unwrap()).unwrap();
    let fc = source["filter"]["fc_hz"].as_float().unwrap();

    // 4.48 with C1 = 2 C2 and every current at the unit, and f3db = f0 for a Butterworth.
    let c2 = unit / (SQRT_2 * 2.0 * PI * fc * nut);
    let db: toml::Value = toml::from_str(&std::fs::read_to_string(root.join("build/lowpass2/design.toml")).unwrap()).unwrap();
    let caps: Vec<f64> = db["compiled"]["caps_f"].as_array().unwrap().iter().map(|v| v.as_float().unwrap()).collect();
    assert!(caps[1] >= c2 && within(caps[1], c2, 0.01), "C2 {:e} F for {c2:e} F", caps[1]);
    assert!(within(caps[0], 2.0 * c2, 0.01), "C1 {:e} F for {:e} F", caps[0], 2.0 * c2);
    std::fs::remove_dir_all(&root).ok();
}

#[test]
fn every_pin_of_lowpass2s_core_names_its_entry_and_one_biases_the_followers() {
    let c = compiled("butterworth = 2\ncaps = [2.0, 1.0]\n");
    let pins: Vec<&String> = c.ports.iter().filter(|p| *p != "VDD" && *p != "VSS").collect();
    assert_eq!(pins.len(), c.biases.len());
    for p in pins {
        let b = c.biases.iter().find(|b| &b.pin == p).unwrap_or_else(|| panic!("no bias for {p}"));
        assert!(!b.entry.is_empty() && (b.ratio - 1.0).abs() < 1e-12, "{b:?}");
    }
    let entry = |p: &str| c.biases.iter().find(|b| b.pin == p).unwrap().entry.clone();
    assert_eq!([entry("IF2_A12"), entry("IF3_A21"), entry("IF1_X2"), entry("IF2_B1")], ["a12", "a21", "a22", "b1"]);
    let followers: Vec<&str> = c.biases.iter().filter(|b| b.what.contains("followers")).map(|b| b.pin.as_str()).collect();
    assert_eq!(followers, ["IF3_B1"]);
}
