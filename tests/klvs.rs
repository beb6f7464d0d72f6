//! The kit's KLayout LVS step (scripts/klvs.py, `make klvs`) on mirrors. Needs KLayout and PDK_ROOT.

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

fn python() -> String {
    std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".into())
}

fn pdk_root() -> PathBuf { PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set: the step needs the kit's deck")) }

fn deck() -> PathBuf { pdk_root().join("ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py") }

fn script(args: &[&str]) -> (bool, String) {
    script_with_path(args, None)
}

fn script_with_path(args: &[&str], path: Option<&str>) -> (bool, String) {
    let mut command = Command::new(python());
    command.arg("scripts/klvs.py").args(args);
    if let Some(p) = path {
        command.env("PATH", p);
    }
    let out = command.output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    (out.status.success(), text)
}

fn scratch(tag: &str) -> PathBuf {
    // under target/, and written over by the next run
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("klvs-{tag}"));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn s(p: &Path) -> &str {
    p.to_str().unwrap()
}

// mirrors drawn and netlisted from the committed description, once for every test
fn views() -> &'static PathBuf {
    static VIEWS: OnceLock<PathBuf> = OnceLock::new();
    VIEWS.get_or_init(|| {
        let root = scratch("views");
        std::fs::create_dir_all(root.join("designs")).unwrap();
        for f in ["mirrors.toml", "gmid.toml"] {
            std::fs::copy(Path::new("designs").join(f), root.join("designs").join(f)).unwrap();
        }
        let copied = Command::new("cp").arg("-r").arg("tables").arg(&root).status().unwrap();
        assert!(copied.success());
        let out = Command::new(env!("CARGO_BIN_EXE_ilogsizer"))
            .arg("--root")
            .arg(&root)
            .args(["array", "mirrors", "--out"])
            .arg(root.join("build/views"))
            .output()
            .unwrap();
        assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
        root
    })
}

fn gds() -> PathBuf {
    views().join("build/gds/mirrors.gds")
}

fn good_spice() -> String {
    std::fs::read_to_string(views().join("build/views/netlist/mirrors.spice")).unwrap()
}

/// Converts SPICE text and runs the step on the good GDS in its own folder.
fn check(tag: &str, spice: &str) -> (bool, String, PathBuf) {
    let dir = scratch(tag);
    let (spice_path, cdl) = (dir.join("mirrors.spice"), dir.join("mirrors.cdl"));
    std::fs::write(&spice_path, spice).unwrap();
    let (ok, out) = script(&["cdl", s(&spice_path), s(&cdl)]);
    assert!(ok, "{tag}: {out}");
    let run_dir = dir.join("run");
    let (ok, out) = script(&["run", "--deck", s(&deck()), s(&gds()), s(&cdl), s(&run_dir)]);
    (ok, out, run_dir)
}

fn without(spice: &str, instances: &[&str]) -> String {
    let kept: Vec<&str> = spice.lines().filter(|l| !instances.iter().any(|i| l.starts_with(&format!("{i} ")))).collect();
    assert_eq!(kept.len() + instances.len(), spice.lines().count(), "{instances:?} not all in the netlist");
    kept.join("\n") + "\n"
}

// one good and one failing run, read again by the verdict cases
fn runs() -> &'static (PathBuf, PathBuf) {
    static RUNS: OnceLock<(PathBuf, PathBuf)> = OnceLock::new();
    RUNS.get_or_init(|| {
        let (ok, out, good) = check("good", &good_spice());
        assert!(ok, "{out}");
        let (ok, out, bad) = check("unit", &without(&good_spice(), &["XPI03_1a", "XPI03_1b"]));
        assert!(!ok, "{out}");
        (good, bad)
    })
}

#[test]
fn the_good_pair_matches() {
    let (good, _) = runs();
    let (ok, out) = script(&["verdict", s(good), "mirrors"]);
    assert!(ok, "{out}");
    assert!(out.contains("netlists match (12 devices, 14 nets, 14 pins matched)"), "{out}");
}

#[test]
fn a_netlist_with_one_unit_missing_fails() {
    let (_, bad) = runs();
    let (ok, out) = script(&["verdict", s(bad), "mirrors"]);
    assert!(!ok);
    assert!(out.contains("MISMATCH") && out.contains("net PI03 / -: Mismatch"), "{out}");
    // the layout's PI03 unit has no schematic device
    assert!(out.lines().any(|l| l.starts_with("  device ") && l.ends_with(" / -: Mismatch")), "{out}");
}

#[test]
fn a_netlist_with_one_finger_missing_fails() {
    for (tag, finger, net) in [("pfinger", "XPI03_1b", "PI03"), ("nfinger", "XNC4_4a", "NC4")] {
        let (ok, out, _) = check(tag, &without(&good_spice(), &[finger]));
        assert!(!ok, "{finger}: {out}");
        assert!(out.contains("MISMATCH") && out.contains(&format!("net {net} / {net}: Mismatch")), "{finger}: {out}");
    }
}

#[test]
fn a_layout_without_a_port_label_fails() {
    let dir = scratch("label");
    let (spice, cdl, layout) = (dir.join("mirrors.spice"), dir.join("mirrors.cdl"), dir.join("mirrors.gds"));
    std::fs::write(&spice, good_spice()).unwrap();
    assert!(script(&["cdl", s(&spice), s(&cdl)]).0);
    let strip = format!(
        "import klayout.db as db\n\
         ly = db.Layout(); ly.read({from:?}); top = ly.top_cell(); n = 0\n\
         for li in ly.layer_indexes():\n\
         \x20   for t in [t for t in top.shapes(li).each() if t.is_text() and t.text_string == 'PI03']:\n\
         \x20       top.shapes(li).erase(t); n += 1\n\
         assert n > 0\n\
         ly.write({to:?})\n",
        from = s(&gds()),
        to = s(&layout)
    );
    let stripped = Command::new(python()).args(["-c", &strip]).output().unwrap();
    assert!(stripped.status.success(), "{}", String::from_utf8_lossy(&stripped.stderr));
    let (ok, out) = script(&["run", "--deck", s(&deck()), s(&layout), s(&cdl), s(&dir.join("run"))]);
    assert!(!ok, "{out}");
    assert!(out.contains("MISMATCH") && out.contains("deck: Port mismatch") && out.contains("PI03"), "{out}");
}

#[test]
fn a_missing_deck_tool_or_input_fails() {
    let dir = scratch("inputs");
    let cdl = dir.join("mirrors.cdl");
    let spice = dir.join("mirrors.spice");
    std::fs::write(&spice, good_spice()).unwrap();
    assert!(script(&["cdl", s(&spice), s(&cdl)]).0);

    let nokit = pdk_root().join("nokit/libs.tech/klayout/tech/lvs/run_lvs.py");
    let cases: [(&str, &Path, PathBuf, PathBuf, &str); 3] = [
        ("nokit", &nokit, gds(), cdl.clone(), "missing"),
        ("no gds", &deck(), dir.join("absent.gds"), cdl.clone(), "missing"),
        ("no cdl", &deck(), gds(), dir.join("absent.cdl"), "missing"),
    ];
    for (tag, deck, layout, netlist, why) in cases {
        let (ok, out) = script(&["run", "--deck", s(deck), s(&layout), s(&netlist), s(&dir.join("run"))]);
        assert!(!ok, "{tag} passed: {out}");
        assert!(out.contains(why), "{tag}: {out}");
    }

    // KLayout not on PATH: run_lvs.py stops before the deck
    let (ok, out) = script_with_path(&["run", "--deck", s(&deck()), s(&gds()), s(&cdl), s(&dir.join("run"))], Some("/nonexistent"));
    assert!(!ok, "{out}");
    assert!(out.contains("run_lvs.py exited with 1"), "{out}");
}

#[test]
fn a_run_past_its_time_limit_fails() {
    let dir = scratch("slow");
    let (spice, cdl) = (dir.join("mirrors.spice"), dir.join("mirrors.cdl"));
    std::fs::write(&spice, good_spice()).unwrap();
    assert!(script(&["cdl", s(&spice), s(&cdl)]).0);
    let (ok, out) = script(&["run", "--deck", s(&deck()), "--timeout", "1", s(&gds()), s(&cdl), s(&dir.join("run"))]);
    assert!(!ok, "{out}");
    assert!(out.contains("ran past 1.0 s"), "{out}");
}

fn copy_run(from: &Path, tag: &str) -> PathBuf {
    let dir = scratch(tag).join("run");
    std::fs::create_dir_all(&dir).unwrap();
    for f in ["mirrors.log", "mirrors.lvsdb"] {
        std::fs::copy(from.join(f), dir.join(f)).unwrap();
    }
    dir
}

#[test]
fn a_report_that_does_not_read_fails() {
    let (good, bad) = runs();
    let log = std::fs::read_to_string(good.join("mirrors.log")).unwrap();
    let match_line = log.lines().find(|l| l.contains("Congratulations! Netlists match.")).unwrap();
    let mismatch_line = "2026-12-23 00:00:00 +0000: Memory Usage (0K) : ERROR : Netlists don't match";
    let lvsdb = std::fs::read_to_string(good.join("mirrors.lvsdb")).unwrap();

    type Edit = Box<dyn Fn(&Path)>;
    let write_log = |text: String| -> Edit { Box::new(move |d: &Path| std::fs::write(d.join("mirrors.log"), &text).unwrap()) };
    let cases: Vec<(&str, Edit, &str)> = vec![
        ("no verdict", write_log(log.replace(match_line, "")), "0 match and 0 mismatch"),
        ("twice", write_log(log.replace(match_line, &format!("{match_line}\n{match_line}"))), "2 match and 0 mismatch"),
        ("both", write_log(log.replace(match_line, &format!("{match_line}\n{mismatch_line}"))), "1 match and 1 mismatch"),
        ("unfinished", write_log(log.lines().filter(|l| !l.contains("LVS Total Run time")).collect::<Vec<_>>().join("\n")), "did not finish"),
        ("no log", Box::new(|d: &Path| std::fs::remove_file(d.join("mirrors.log")).unwrap()), "no log"),
        ("no database", Box::new(|d: &Path| std::fs::remove_file(d.join("mirrors.lvsdb")).unwrap()), "no database"),
        ("cut database", {
            let half = lvsdb[..lvsdb.len() / 2].to_string();
            Box::new(move |d: &Path| std::fs::write(d.join("mirrors.lvsdb"), &half).unwrap())
        }, "does not read"),
        ("garbled database", Box::new(|d: &Path| std::fs::write(d.join("mirrors.lvsdb"), "#%lvsdb-klayout\nnot a database\n").unwrap()), "no comparison"),
        ("failed database", {
            let failed = bad.join("mirrors.lvsdb");
            Box::new(move |d: &Path| { std::fs::copy(&failed, d.join("mirrors.lvsdb")).unwrap(); })
        }, "says match"),
        ("an error in the database", {
            let planted = lvsdb.replacen("\nZ(\n X(mirrors MIRRORS 1\n", "\nZ(\n X(mirrors MIRRORS 1\n  L(\n   M(E B('Port mismatch'))\n  )\n", 1);
            assert_ne!(planted, lvsdb, "the database's cross-reference is not where the case expects it");
            Box::new(move |d: &Path| std::fs::write(d.join("mirrors.lvsdb"), &planted).unwrap())
        }, "holds errors"),
    ];
    for (tag, edit, why) in cases {
        let dir = copy_run(good, &tag.replace(' ', "-"));
        edit(&dir);
        let (ok, out) = script(&["verdict", s(&dir), "mirrors"]);
        assert!(!ok, "{tag} passed: {out}");
        assert!(out.contains(why), "{tag}: {out}");
    }

    // a failed run's log with the good database still fails
    let dir = copy_run(good, "failed-log");
    std::fs::copy(bad.join("mirrors.log"), dir.join("mirrors.log")).unwrap();
    assert!(!script(&["verdict", s(&dir), "mirrors"]).0);

    // another block's name finds no log
    let (ok, out) = script(&["verdict", s(good), "lowpass1"]);
    assert!(!ok && out.contains("no log"), "{out}");
}

fn cdl_of(tag: &str, spice: &str) -> (bool, String, String) {
    let dir = scratch(tag);
    let (from, to) = (dir.join("in.spice"), dir.join("out.cdl"));
    std::fs::write(&from, spice).unwrap();
    let (ok, out) = script(&["cdl", s(&from), s(&to)]);
    (ok, out, std::fs::read_to_string(&to).unwrap_or_default())
}

#[test]
fn the_cdl_view_drops_only_devices_on_one_net() {
    let spice = "* t\n.subckt t VDD VSS A B\n\
                 XM1 A B VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1\n\
                 XD1 VDD VDD VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1\n\
                 XD2 vss VSS Vss VSS sg13_lv_nmos w=1u l=1u ng=1 m=1\n\
                 XD3 VDD VDD VDD VSS sg13_lv_pmos w=1u l=1u ng=1 m=1\n\
                 XD4 VSS VSS VSS A sg13_lv_nmos w=1u l=1u ng=1 m=1\n\
                 XC1 A VSS cap_cmim w=5u l=5u\n\
                 .ends t\n";
    let (ok, out, cdl) = cdl_of("drop", spice);
    assert!(ok, "{out}");
    assert!(out.contains("4 devices, 2 dummies left out"), "{out}");
    for kept in [
        "MM1 A B VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1",
        "MD3 VDD VDD VDD VSS sg13_lv_pmos",
        "MD4 VSS VSS VSS A sg13_lv_nmos",
        "CC1 A VSS cap_cmim w=5u l=5u",
    ] {
        assert!(cdl.contains(kept), "{kept} missing:\n{cdl}");
    }
    assert!(!cdl.contains("MD1") && !cdl.contains("MD2") && !cdl.contains("\nX"), "{cdl}");
}

#[test]
fn a_netlist_the_cdl_view_cannot_take_fails() {
    let device = "XM1 A B VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1\n";
    let wrap = |body: &str| format!(".subckt t VDD VSS A B\n{body}.ends t\n");
    let cases = [
        ("nokit", wrap("XM1 A B VSS VSS nokit_lv_nmos w=1u l=1u\n"), "not a kit device"),
        ("three nets", wrap("XM1 A B VSS sg13_lv_nmos w=1u l=1u\n"), "takes 4 nets"),
        ("no l", wrap("XM1 A B VSS VSS sg13_lv_nmos w=1u\n"), "without w and l"),
        ("cap nets", wrap("XC1 A B VSS cap_cmim w=5u l=5u\n"), "takes 2 nets"),
        ("garbled", wrap("XM1 A B VSS VSS sg13_lv_nmos w= l=1u\n"), "not key=value"),
        ("continued", wrap(&format!("{device}+ as=1p\n")), "not a device instance"),
        ("m element", wrap("MM1 A B VSS VSS sg13_lv_nmos w=1u l=1u\n"), "not a device instance"),
        ("no ends", format!(".subckt t VDD VSS A B\n{device}"), "no complete"),
        ("two subckts", format!("{}{}", wrap(device), wrap(device)), "a line after .ends"),
        ("nested", wrap(&format!(".subckt u A\n{device}")), "a second .subckt"),
        ("outside", format!("{device}{}", wrap(device)), "outside .subckt"),
        ("empty", wrap("* nothing\n"), "no device"),
        ("include", wrap(&format!(".include models.lib\n{device}")), "not a device instance"),
    ];
    for (tag, spice, why) in cases {
        let (ok, out, _) = cdl_of(&tag.replace(' ', "-"), &spice);
        assert!(!ok, "{tag} passed: {out}");
        assert!(out.contains(why), "{tag}: {out}");
    }
    let never = std::env::temp_dir().join("ilogsizer-klvs-never.cdl");
    let (ok, out) = script(&["cdl", "/nonexistent/mirrors.spice", s(&never)]);
    assert!(!ok && out.contains("No such file"), "{out}");
}

#[test]
fn the_committed_cdl_view_is_the_generator_output() {
    let root = views();
    let out = Command::new(python())
        .arg(std::fs::canonicalize("scripts/klvs.py").unwrap())
        .args(["cdl", "build/views/netlist/mirrors.spice", "build/views/netlist/mirrors.cdl"])
        .current_dir(root)
        .output()
        .unwrap();
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let built = std::fs::read_to_string(root.join("build/views/netlist/mirrors.cdl")).unwrap();
    assert_eq!(built, std::fs::read_to_string("netlist/mirrors.cdl").unwrap(), "run `make views`");
}
