//! The command line: bad input gives a clear error, a non-zero exit, and leaves no GDS
//! where a later step would read it; for blocks and for array descriptions.

use std::path::{Path, PathBuf};
use std::process::Command;

fn scratch(tag: &str) -> PathBuf { scratch_of(tag, "tests/cases/cli/designs") }

/// A root whose designs/ holds a copy of the design files in `from`.
fn scratch_of(tag: &str, from: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("ilogsizer-cli-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(dir.join("designs")).unwrap();
    for f in std::fs::read_dir(from).unwrap() {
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
fn a_good_block_builds_and_a_bad_one_leaves_no_gds() {
    let root = scratch("good");
    let (ok, err) = run(&root, &["layout", "small"]);
    assert!(ok, "{err}");
    assert!(root.join("build/gds/small.gds").exists() && root.join("lef/small.lef").exists());
    // The same name with a size off the grid: the earlier GDS is gone.
    let text = std::fs::read_to_string(root.join("designs/offgrid.toml")).unwrap().replace("name = \"offgrid\"", "name = \"small\"");
    std::fs::write(root.join("designs/small.toml"), text).unwrap();
    let (ok, err) = run(&root, &["layout", "small"]);
    assert!(!ok);
    assert!(err.contains("off the kit's 5 nm grid"), "{err}");
    assert!(!root.join("build/gds/small.gds").exists());
    std::fs::remove_dir_all(&root).ok();
}

#[test]
fn an_unknown_block_a_size_no_rule_allows_and_nokit_fail() {
    let root = scratch("bad");
    let (ok, err) = run(&root, &["netlist", "nosuch"]);
    assert!(!ok && err.contains("unknown block 'nosuch'"), "{err}");
    let (ok, err) = run(&root, &["layout", "narrow"]);
    assert!(!ok && err.contains("MISO"), "{err}");
    assert!(!root.join("build/gds/narrow.gds").exists());
    let (ok, err) = run(&root, &["kit", "nokit"]);
    assert!(!ok && err.contains("unknown kit 'nokit'"), "{err}");
    assert!(!root.join("netlist").exists());
    std::fs::remove_dir_all(&root).ok();
}

// ilogsizer array on descriptions it must refuse
#[test]
fn a_description_the_array_cannot_take_fails_and_leaves_no_gds() {
    let root = scratch_of("arrays-bad", "tests/cases/arrays/bad/designs");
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

// a unit left to the sizer, in either TOML quote
#[test]
fn a_unit_written_sized_in_single_quotes_is_sized() {
    let root = std::env::temp_dir().join(format!("ilogsizer-cli-single-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(root.join("designs")).unwrap();
    std::os::unix::fs::symlink(std::fs::canonicalize("tables").unwrap(), root.join("tables")).unwrap();
    std::fs::copy("designs/gmid.toml", root.join("designs/gmid.toml")).unwrap();
    let text = std::fs::read_to_string("designs/mirrors.toml").unwrap();
    assert!(text.contains("unit = \"sized\""));
    std::fs::write(root.join("designs/mirrors.toml"), text.replace("unit = \"sized\"", "unit = 'sized'")).unwrap();
    let (ok, err) = run(&root, &["array", "mirrors", "--out", root.join("views").to_str().unwrap()]);
    assert!(ok, "{err}");
    assert!(root.join("views/docs/mirrors-sizing.md").exists());
    std::fs::remove_dir_all(&root).ok();
}
