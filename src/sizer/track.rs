//! The tracking figures of a first-order block: what its ac bench measured over what the
//! sizer predicted at the same process and temperature. Run as the bench's post step.

use std::path::Path;

use anyhow::Result;

use super::sizing::Prediction;

pub use crate::compile::track::printed;

/// The prediction file's line at a process and temperature. The file must come from the
/// design file as it is now.
pub fn prediction(path: &Path, design_text: &str, process: &str, temp_c: i32) -> Result<Prediction> {
    let columns = ["process", "temp_c", "fc_khz", "fc_low_khz", "gain_db", "gain_x2_db"];
    let v = crate::compile::track::prediction_row(path, design_text, &columns, "ilogsizer size", process, temp_c)?;
    Ok(Prediction { process: process.into(), temp_c, fc_khz: v[0], fc_low_khz: v[1], gain_db: v[2], gain_x2_db: v[3] })
}

/// The four figures of the locked rows, as lines `name = number`.
pub fn figures(log: &str, p: &Prediction) -> Result<Vec<(String, f64)>> {
    Ok(vec![
        ("fc_ratio".into(), printed(log, "fc_khz")? / p.fc_khz),
        ("gain_err_db".into(), printed(log, "gain_db")? - p.gain_db),
        ("fc_ratio_low".into(), printed(log, "fc_low_khz")? / p.fc_low_khz),
        ("gain_err_x2_db".into(), printed(log, "gain_x2_db")? - p.gain_x2_db),
    ])
}
