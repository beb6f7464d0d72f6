//! lowpass1's sized point and an ngspice run, shared by the tests.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The error of a call that must fail, with its causes; a success fails the test.
#[allow(dead_code)]
pub fn err<T>(r: anyhow::Result<T>) -> String {
    match r {
        Ok(_) => panic!("must fail"),
        Err(e) => format!("{e:#}"),
    }
}

/// Runs the deck at `path` with ngspice in a scratch folder of its own beside the kit's
/// .spiceinit, and returns what it printed. A failed run fails the test.
#[allow(dead_code)]
pub fn ngspice(path: &str) -> String {
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set: the check needs the kit"));
    let deck = Path::new(path).file_name().unwrap().to_string_lossy().into_owned();
    let dir = std::env::temp_dir().join(format!("ilogsizer-{}-{}", deck.trim_end_matches(".sp"), std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::copy(pdk.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit"), dir.join(".spiceinit")).unwrap();
    std::fs::copy(path, dir.join(&deck)).unwrap();
    let out = std::process::Command::new("ngspice").args(["-b", &deck]).current_dir(&dir).env("PDK", "ihp-sg13g2").output().expect("ngspice must run");
    assert!(out.status.success(), "ngspice failed on {path}: {}", String::from_utf8_lossy(&out.stderr));
    std::fs::remove_dir_all(&dir).ok();
    String::from_utf8_lossy(&out.stdout).into_owned()
}

/// The point of docs/sizer.md with C1 as `n_c` units of `side` um.
#[allow(dead_code)]
pub fn lowpass1_point(n_c: f64, side: f64) -> BTreeMap<String, f64> {
    BTreeMap::from([
        ("w_in".into(), 8.5),
        ("l_in".into(), 1.0),
        ("n_in".into(), 3.0),
        ("w_sh".into(), 2.0),
        ("w_sh2".into(), 0.5),
        ("w_b2".into(), 3.0),
        ("c_side".into(), side),
        ("n_c".into(), n_c),
        ("k_i".into(), 1.0),
    ])
}

/// lowpass1's design database as `ilogsizer compile lowpass1` writes it, from
/// designs/lowpass1.toml.
#[allow(dead_code)]
pub fn lowpass1_database() -> String {
    let source = std::fs::read_to_string("designs/lowpass1.toml").unwrap();
    ilogsizer::compile::compile(&source, Path::new("."), None).unwrap().database("lowpass1").unwrap()
}
