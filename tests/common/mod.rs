//! lowpass1's sized point, shared by the sizer's tests.

use std::collections::BTreeMap;

/// The point of docs/sizer.md with C1 as `n_c` units of `side` um.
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
