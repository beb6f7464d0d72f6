//! cap_cmim's capacitance, read from the kit's own model files: C = carea w l +
//! cjsw 2 (w + l), with carea from the cornerCAP.lib section (cap_typ, cap_bcs, cap_wcs)
//! and cjsw from the model cmim_core in capacitors_mod.lib. w and l in um.

use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Cmim {
    /// F/um^2.
    pub carea: f64,
    /// F/um.
    pub cjsw: f64,
}

impl Cmim {
    pub fn capacitance(&self, w_um: f64, l_um: f64) -> f64 { self.carea * w_um * l_um + self.cjsw * 2.0 * (w_um + l_um) }

    /// Units and side (um) of the least array of equal squares, each within MIM.g, that holds
    /// `c` (F); None past the most units of one array.
    pub fn units_for(&self, c: f64) -> Option<(u32, f64)> {
        let most = crate::kit::rules::MIM_G_NM2 as f64 * 1e-6;
        (1..=crate::design::MAX_UNITS).map(|n| (n, self.side_for(c / n as f64))).find(|(_, s)| s * s <= most + 1e-9)
    }

    /// The square side (um, on a 5 nm grid, rounded up) whose capacitance is at least `c`.
    pub fn side_for(&self, c: f64) -> f64 {
        // carea s^2 + 4 cjsw s - c = 0
        let s = (-4.0 * self.cjsw + (16.0 * self.cjsw * self.cjsw + 4.0 * self.carea * c).sqrt()) / (2.0 * self.carea);
        (s * 200.0).ceil() / 200.0
    }
}

/// A number or a product of numbers ("0.9*1.5E-15").
fn product(expr: &str) -> Result<f64> {
    let mut v = 1.0;
    for f in expr.split('*') {
        v *= f.trim().parse::<f64>().map_err(|_| anyhow!("'{expr}' is not a number or a product of numbers"))?;
    }
    Ok(v)
}

/// cap_cmim at the corner section `section` (e.g. cap_typ) of `models`.
pub fn read(models: &Path, section: &str) -> Result<Cmim> {
    let lib = models.join("cornerCAP.lib");
    let text = std::fs::read_to_string(&lib).with_context(|| format!("reading {}", lib.display()))?;
    let mut inside = false;
    let mut carea = None;
    for l in text.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.len() >= 2 && t[0].eq_ignore_ascii_case(".lib") && t[1].eq_ignore_ascii_case(section) {
            inside = true;
            continue;
        }
        if inside && !t.is_empty() && t[0].eq_ignore_ascii_case(".endl") {
            break;
        }
        if inside && t.first().is_some_and(|w| w.eq_ignore_ascii_case(".param")) {
            let rest = t[1..].join(" ");
            if let Some((k, v)) = rest.split_once('=') {
                if k.trim() == "cap_carea" {
                    carea = Some(product(v.trim())?);
                }
            }
        }
    }
    let carea = carea.ok_or_else(|| anyhow!("{}: section {section} sets no cap_carea", lib.display()))?;
    let modf = models.join("capacitors_mod.lib");
    let mtext = std::fs::read_to_string(&modf).with_context(|| format!("reading {}", modf.display()))?;
    let line = mtext
        .lines()
        .find(|l| l.to_ascii_lowercase().starts_with(".model cmim_core"))
        .ok_or_else(|| anyhow!("{}: no model cmim_core", modf.display()))?;
    let cjsw = line
        .split(|c: char| c.is_whitespace() || c == '(' || c == ')')
        .filter_map(|kv| kv.split_once('='))
        .find(|(k, _)| k.eq_ignore_ascii_case("cjsw"))
        .map(|(_, v)| product(v))
        .ok_or_else(|| anyhow!("{}: cmim_core has no CJSW", modf.display()))??;
    if !(carea > 0.0 && cjsw >= 0.0) {
        bail!("cap_cmim at {section}: carea {carea} and cjsw {cjsw} are not a capacitor");
    }
    // The model takes w and l in um (sf = 1e-6, scale = 1): carea is already F/um^2.
    Ok(Cmim { carea, cjsw })
}
