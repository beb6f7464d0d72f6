//! The tracking figures of a first-order block: what its ac bench measured over what the
//! sizer predicted at the same process and temperature. Run as the bench's post step.

use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use super::fingerprint;
use super::sizing::Prediction;

pub use crate::compile::track::printed;

/// The prediction file's line at a process and temperature. The file must come from the
/// design file as it is now.
pub fn prediction(path: &Path, design_text: &str, process: &str, temp_c: i32) -> Result<Prediction> {
    let text = std::fs::read_to_string(path).with_context(|| format!("the prediction file {} is missing: run `ilogsizer size`", path.display()))?;
    let fp = fingerprint(design_text.as_bytes());
    let head = text.lines().next().unwrap_or("");
    let recorded = head.rsplit_once("design ").map(|(_, f)| f.trim()).unwrap_or("");
    if recorded != fp {
        bail!("{} is stale: it was made from another design file (design {recorded}, now {fp}); run `ilogsizer size`", path.display());
    }
    let mut lines = text.lines().filter(|l| !l.starts_with('#'));
    let cols: Vec<&str> = lines.next().unwrap_or("").split(',').collect();
    if cols != ["process", "temp_c", "fc_khz", "fc_low_khz", "gain_db", "gain_x2_db"] {
        bail!("{}: the columns are not process,temp_c,fc_khz,fc_low_khz,gain_db,gain_x2_db", path.display());
    }
    for l in lines {
        let f: Vec<&str> = l.split(',').collect();
        if f.len() != 6 {
            bail!("{}: garbled line '{l}'", path.display());
        }
        let num = |k: usize| f[k].trim().parse::<f64>().ok().filter(|x| x.is_finite()).ok_or_else(|| anyhow!("{}: garbled line '{l}'", path.display()));
        let t = f[1].trim().parse::<i32>().map_err(|_| anyhow!("{}: garbled line '{l}'", path.display()))?;
        if f[0] == process && t == temp_c {
            return Ok(Prediction { process: process.into(), temp_c, fc_khz: num(2)?, fc_low_khz: num(3)?, gain_db: num(4)?, gain_x2_db: num(5)? });
        }
    }
    bail!("{}: no prediction at {process} {temp_c} degC", path.display())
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
