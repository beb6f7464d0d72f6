//! `ilogsizer array` on descriptions it must refuse: a clear error, a non-zero exit, and no GDS
//! of an earlier run left behind.

use std::path::{Path, PathBuf};
use std::process::Command;

fn scratch(tag: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("ilogsizer-array-cli-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(dir.join("designs")).unwrap();
    for f in std::fs::read_dir("tests/cases/arrays/bad/designs").unwrap() {
        let f = f.unwrap().path();
        std::fs::copy(&f, dir.join("designs").join(f.file_name().unwrap())).unwrap();
    }
    dir
}

fn run(root: &Path, args: &[&str]) -> (bool, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_ilogsizer")).arg("--root").arg(root).args(args).output().unwrap();
    (out.status.success(), String::from_utf8_lossy(&out.stderr).into_owned())
}

#[test]
fn a_description_the_array_cannot_take_fails_and_leaves_no_gds() {
    let root = scratch("bad");
    let cases = [
        ("zero", "zero units"),
        ("negative", "negative"),
        ("half", "cannot place 1.5 units"),
        ("toomany", "more than the 64"),
        ("counts", "3 counts and ports has 2"),
        ("railport", "used twice"),
        ("nokit", "unknown kit 'nokit'"),
        ("garbled", "does not parse"),
        ("oddw", "does not split into two fingers"),
        ("unsized", "sizing"),
        ("absent", "no description"),
    ];
    for (name, why) in cases {
        let gds = root.join("build/gds").join(format!("{name}.gds"));
        std::fs::create_dir_all(gds.parent().unwrap()).unwrap();
        std::fs::write(&gds, "an earlier run's").unwrap();
        let (ok, err) = run(&root, &["array", name]);
        assert!(!ok, "{name} passed");
        assert!(err.contains(why), "{name}: {err}");
        assert!(!gds.exists(), "{name}: an earlier GDS is left");
    }
    std::fs::remove_dir_all(&root).ok();
}
