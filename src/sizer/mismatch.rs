//! The kit's mismatch parameters, read from its model files (sg13g2_moslv_mismatch.lib):
//! sigma(VT) = delvto_mm / sqrt(W L) and sigma(beta)/beta = factuo_mm / sqrt(W L), W and L
//! in um, as the kit's mismatch models apply them (agauss with one sigma).

use std::path::Path;

use anyhow::{anyhow, Context, Result};

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Mismatch {
    /// V um.
    pub delvto: f64,
    /// um (relative).
    pub factuo: f64,
}

impl Mismatch {
    /// sigma of a device's drain current, relative, at gm/ID `gm_id` (1/V).
    pub fn sigma_id(&self, w_um: f64, l_um: f64, gm_id: f64) -> f64 {
        let a = (w_um * l_um).sqrt();
        ((gm_id * self.delvto / a).powi(2) + (self.factuo / a).powi(2)).sqrt()
    }
}

/// The parameters of `device` (sg13g2_lv_nmos or sg13g2_lv_pmos) from the kit's
/// models folder.
pub fn read(models: &Path, device: &str) -> Result<Mismatch> {
    let path = models.join("sg13g2_moslv_mismatch.lib");
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    let get = |name: &str| -> Result<f64> {
        text.lines()
            .filter_map(|l| l.trim().strip_prefix(".param"))
            .filter_map(|rest| rest.split_once('='))
            .find(|(k, _)| k.trim() == name)
            .ok_or_else(|| anyhow!("{}: no parameter {name}", path.display()))
            .and_then(|(_, v)| v.trim().parse::<f64>().map_err(|_| anyhow!("{}: {name} = {} is not a number", path.display(), v.trim())))
    };
    Ok(Mismatch { delvto: get(&format!("{device}_delvto_mm"))?, factuo: get(&format!("{device}_factuo_mm"))? })
}
