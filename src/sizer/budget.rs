//! The second-order block's budget as the chosen first-order cell would set it: supply
//! current at the hottest corner with rppd low, area, and the DC gain's sigma.

use std::f64::consts::LN_10;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::first_order::{CornerFigures, Dev, Kit, Spec};
use crate::gmid::table::ut;
use crate::layout::block::nm;
use crate::layout::devices;

/// The budget table of a design file ([sizing.budget]).
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Budget {
    /// The block whose rows these are.
    pub block: String,
    /// First-order sections of the cell.
    pub sections: u32,
    /// Rows: supply current (A), area (um^2), DC gain sigma (dB).
    pub supply_max: f64,
    pub area_max_um2: f64,
    pub sigma_max_db: f64,
    /// Temperature of the highest PTAT current, degC (with rppd at its low corner).
    pub temp_hot: i32,
    /// The reference: area ratio K of its pair, the pair's length (um), and the branches
    /// that draw the unit current from VDD.
    pub k_ratio: f64,
    pub ref_l_um: f64,
    pub reference_branches: u32,
    /// Pin currents that mirror outputs feed into each section from VDD.
    pub fed_per_section: u32,
    /// Pin currents that each section gives out to nMOS mirror outputs.
    pub sunk_per_section: u32,
    /// rppd drawn as straight segments: width, length of a segment and the pitch of
    /// neighbouring segments, um.
    pub rppd_w_um: f64,
    pub rppd_segment_um: f64,
    pub rppd_pitch_um: f64,
    /// The mirror arrays' unit (pMOS), at i_drawn: width, segment length (um), segments.
    pub unit_w_um: f64,
    pub unit_l_um: f64,
    pub unit_segments: u32,
}

impl Budget {
    pub fn validate(&self) -> Result<()> {
        let pos = |x: f64| x.is_finite() && x > 0.0;
        if !(pos(self.supply_max) && pos(self.area_max_um2) && pos(self.sigma_max_db) && pos(self.k_ratio) && self.k_ratio > 1.0) {
            bail!("[sizing.budget]: supply_max, area_max_um2, sigma_max_db must be positive and k_ratio above 1");
        }
        if !(pos(self.ref_l_um) && pos(self.rppd_w_um) && pos(self.rppd_segment_um) && self.rppd_pitch_um > self.rppd_w_um && pos(self.unit_w_um) && pos(self.unit_l_um)) {
            bail!("[sizing.budget]: sizes must be positive and rppd_pitch_um wider than rppd_w_um");
        }
        if self.sections == 0 || self.unit_segments == 0 {
            bail!("[sizing.budget]: sections and unit_segments must be at least 1");
        }
        Ok(())
    }
}

/// rppd from the kit's model files: sheet resistance at the typical and low corners
/// (cornerRES.lib), temperature coefficients (model res_rppd), the head length, the width
/// offset of weff and the end resistance rzspec (subckt rppd), and the model's own width
/// offset xw, each in SI units.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Rppd {
    pub rsh_typ: f64,
    pub rsh_bcs: f64,
    pub tc1: f64,
    pub tc2: f64,
    pub lhead_m: f64,
    pub dw_m: f64,
    pub xw_m: f64,
    /// Ohm m: each of the two ends adds rzspec / w.
    pub rzspec: f64,
}

impl Rppd {
    /// One straight segment (no bend) of w by l in m at sheet resistance `rsh`, as the kit's
    /// model computes it: rsh l / (w + dw + xw) + 2 rzspec / w. The subckt passes weff =
    /// w + dw to res_rppd, and r3_cmc widens it by xw again (given in um), so the body
    /// sees w + 0.012 um. With weff alone R comes out 1.2 % high at w = 0.5 um.
    pub fn segment_ohm(&self, rsh: f64, w_m: f64, l_m: f64) -> f64 {
        rsh * l_m / (w_m + self.dw_m + self.xw_m) + 2.0 * self.rzspec / w_m
    }

    /// Sheet resistance at the low corner and `temp_c`, over the typical one at 27 degC.
    pub fn low_hot_ratio(&self, temp_c: i32) -> f64 {
        let dt = temp_c as f64 - 27.0;
        self.rsh_bcs * (1.0 + self.tc1 * dt + self.tc2 * dt * dt) / self.rsh_typ
    }
}

/// The number after `name =` in a model line (case ignored, spaces around = allowed).
fn param(line: &str, name: &str) -> Option<f64> {
    let low = line.to_ascii_lowercase();
    let name = name.to_ascii_lowercase();
    let mut from = 0;
    while let Some(k) = low[from..].find(&name) {
        let a = from + k;
        let joined = a > 0 && (low.as_bytes()[a - 1].is_ascii_alphanumeric() || low.as_bytes()[a - 1] == b'_');
        if !joined {
            if let Some(v) = low[a + name.len()..].trim_start().strip_prefix('=') {
                return v.split_whitespace().next()?.parse().ok();
            }
        }
        from = a + name.len();
    }
    None
}

pub fn read_rppd(models: &Path) -> Result<Rppd> {
    let corner = models.join("cornerRES.lib");
    let text = std::fs::read_to_string(&corner).with_context(|| format!("reading {}", corner.display()))?;
    let rsh = |section: &str| -> Result<f64> {
        let mut inside = false;
        for l in text.lines() {
            let t: Vec<&str> = l.split_whitespace().collect();
            if t.len() >= 2 && t[0].eq_ignore_ascii_case(".lib") {
                inside = t[1].eq_ignore_ascii_case(section);
                continue;
            }
            if inside && t.first().is_some_and(|w| w.eq_ignore_ascii_case(".endl")) {
                break;
            }
            if inside {
                if let Some(v) = l.trim().strip_prefix(".param").and_then(|r| param(r, "rsh_rppd")) {
                    return Ok(v);
                }
            }
        }
        bail!("{}: section {section} sets no rsh_rppd", corner.display())
    };
    let (rsh_typ, rsh_bcs) = (rsh("res_typ")?, rsh("res_bcs")?);
    let modf = models.join("resistors_mod.lib");
    let mtext = std::fs::read_to_string(&modf).with_context(|| format!("reading {}", modf.display()))?;
    let block = |start: &str, end: &str| -> Result<String> {
        let lower = mtext.to_ascii_lowercase();
        let a = lower.find(start).ok_or_else(|| anyhow!("{}: no '{start}'", modf.display()))?;
        let b = lower[a..].find(end).map(|k| a + k).unwrap_or(lower.len());
        Ok(mtext[a..b].to_string())
    };
    let subckt = block(".subckt rppd ", ".ends")?;
    let model = block(".model res_rppd ", "\n.")?;
    let get = |text: &str, name: &str| -> Result<f64> {
        text.lines().find_map(|l| param(l, name)).ok_or_else(|| anyhow!("{}: rppd has no {name}", modf.display()))
    };
    // weff = w + dw, an expression that `param` does not read
    let dw_m = subckt
        .lines()
        .find_map(|l| {
            let low = l.to_ascii_lowercase().replace(' ', "");
            let at = low.find("weff=w+")?;
            low[at + 7..].split(|c: char| c.is_whitespace()).next()?.parse::<f64>().ok()
        })
        .ok_or_else(|| anyhow!("{}: rppd has no weff = w + number", modf.display()))?;
    let r = Rppd {
        rsh_typ,
        rsh_bcs,
        tc1: get(&model, "tc1")?,
        tc2: get(&model, "tc2")?,
        lhead_m: get(&subckt, "lhead")?,
        dw_m,
        xw_m: get(&model, "xw")? * 1e-6,
        rzspec: get(&subckt, "rzspec")?,
    };
    if !(r.rsh_typ > 0.0 && r.rsh_bcs > 0.0 && r.lhead_m > 0.0 && r.dw_m >= 0.0 && r.xw_m >= 0.0 && r.rzspec >= 0.0) {
        bail!("rppd from {}: {r:?} is not a resistor", models.display());
    }
    Ok(r)
}

/// The budget's figures, each with its parts.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct BudgetFigures {
    pub block: String,
    pub i_unit: f64,
    /// PTAT current at temp_hot with rppd low, over its value at 27 degC typical.
    pub hot_factor: f64,
    pub supply_a: f64,
    pub area_um2: f64,
    pub sigma_db: f64,
    /// Resistor of the reference at 27 degC typical, ohm, and its squares.
    pub r_ohm: f64,
    pub squares: f64,
    /// (part, value) of each sum.
    pub supply_parts: Vec<(String, f64)>,
    pub area_parts: Vec<(String, f64)>,
    pub sigma_parts: Vec<(String, f64)>,
}

/// The greatest of `values`; a value that is not a number is an error, not a loser.
fn highest(values: &[f64]) -> Result<f64> {
    if values.is_empty() || values.iter().any(|v| !v.is_finite()) {
        bail!("no greatest of {values:?}");
    }
    Ok(values.iter().cloned().fold(f64::MIN, f64::max))
}

fn box_um2(cell: &crate::layout::geom::Cell) -> f64 { cell.bbox().map_or(0.0, |b| b.area_nm2() as f64 * 1e-6) }

/// An array of `units` cells of `unit_um2`, near square, with a ring of dummies.
fn array_um2(units: u32, unit_um2: f64) -> f64 {
    let c = (units as f64).sqrt().ceil();
    let r = (units as f64 / c).ceil();
    (c + 2.0) * (r + 2.0) * unit_um2
}

/// Rounds a width up to `step` and holds it at the generators' least width, um.
fn width(w: f64, step: f64) -> f64 { (((w / step) - 1e-9).ceil() * step).max(crate::kit::rules::MOS_W_MIN as f64 / 1000.0) }

/// The budget of a cell of area `cell_um2` with per-corner figures `corners`, at the
/// specification's unit current.
pub fn figures(b: &Budget, spec: &Spec, kit: &Kit, cell_um2: f64, corners: &[CornerFigures]) -> Result<BudgetFigures> {
    let i = spec.i();
    let k = i / spec.i_drawn;
    let rppd = kit.rppd.ok_or_else(|| anyhow!("the kit was loaded without rppd"))?;
    let n_at = |p: &str, t: i32| -> Result<f64> {
        kit.budget_nmos.get(&(p.to_string(), t)).ok_or_else(|| anyhow!("no nMOS table at {p} {t} degC for the budget"))?.n(b.ref_l_um)
    };

    // PTAT current: I = n UT ln K / R, highest at temp_hot with rppd low
    let n27 = n_at("tt", 27)?;
    let n_hot = highest(&[n_at("tt", b.temp_hot)?, n_at("ss", b.temp_hot)?, n_at("ff", b.temp_hot)?])?;
    let hot_factor = (ut(b.temp_hot as f64) / ut(27.0)) * (n_hot / n27) / rppd.low_hot_ratio(b.temp_hot);
    let r_ohm = n27 * ut(27.0) * b.k_ratio.ln() / i;
    let squares = r_ohm / rppd.rsh_typ;

    // Supply at the hottest corner of the cell's figures
    let hot = corners
        .iter()
        .find(|f| f.temp_c == b.temp_hot)
        .ok_or_else(|| anyhow!("the budget needs the cell's figures at {} degC: add a corner at that temperature", b.temp_hot))?;
    let s = b.sections as f64;
    let i_hot = i * hot_factor;
    let cell_units = 3.0 + 2.0 * hot.i_fvf / i + hot.i_sh2 / i;
    let supply_parts = vec![
        (format!("{} sections: XMF3, XMF3D, XMC3, the followers' bias, XMSH2", b.sections), s * cell_units * i_hot),
        (format!("mirror outputs feeding the sections ({} each)", b.fed_per_section), s * b.fed_per_section as f64 * i_hot),
        (format!("reference branches ({})", b.reference_branches), b.reference_branches as f64 * i_hot),
    ];
    let supply_a = supply_parts.iter().map(|p| p.1).sum();

    // Area at the tiler's packing
    let rppd_segments = (squares * b.rppd_w_um / b.rppd_segment_um).ceil();
    let rppd_um2 = rppd_segments * b.rppd_pitch_um * (b.rppd_segment_um + 2.0 * rppd.lhead_m * 1e6);
    let unit_w = width(b.unit_w_um * k, spec.w_step);
    let unit = box_um2(&devices::pmos("unit", nm(unit_w, "unit w")?, nm(b.unit_l_um, "unit l")?, b.unit_segments)?);
    let unit_n = box_um2(&devices::nmos("unit", nm(unit_w, "unit w")?, nm(b.unit_l_um.min(10.0), "unit l")?, b.unit_segments)?);
    let tt = kit.nmos.get(&("tt".to_string(), 27)).ok_or_else(|| anyhow!("the budget needs the tt 27 degC table"))?;
    let ref_w = width(i / (spec.ic_max * tt.ispec(b.ref_l_um)? / b.ref_l_um), spec.w_step);
    let ref_unit = box_um2(&devices::nmos_iso("ref", nm(ref_w, "reference w")?, nm(b.ref_l_um, "reference l")?, 1)?);
    let pmos_units = b.sections * b.fed_per_section + b.reference_branches;
    let nmos_units = b.sections * b.sunk_per_section + 1;
    let ref_units = 1 + b.k_ratio.round() as u32;
    let area_parts = vec![
        (format!("{} sections at the tiler's box, capacitors included", b.sections), s * cell_um2),
        (format!("rppd, {} segments of {} um", rppd_segments, b.rppd_segment_um), rppd_um2),
        (format!("reference pair, {ref_units} units of {ref_w} um / {} um, with dummies", b.ref_l_um), array_um2(ref_units, ref_unit)),
        (format!("pMOS mirror array, {pmos_units} units, with dummies"), array_um2(pmos_units, unit)),
        (format!("nMOS mirror array, {nmos_units} units, with dummies"), array_um2(nmos_units, unit_n)),
    ];
    let area_um2 = area_parts.iter().map(|p| p.1).sum();

    // DC gain sigma: the sections' loops and the gain mirror, a pMOS unit pair
    let typ = corners.iter().find(|f| f.process == "tt").ok_or_else(|| anyhow!("the budget's sigma needs the cell at tt"))?;
    let loop_rel = typ.gain_sigma_db * LN_10 / 20.0;
    let key = (typ.process.clone(), typ.temp_c);
    let g = match kit.stack(Dev { w: unit_w, l: b.unit_l_um, segments: b.unit_segments }, "sg13_lv_pmos", &typ.process, typ.temp_c)? {
        Some(st) => st.at_device(unit_w, 0.3, i)?.gm_id,
        None => {
            let tp = kit.pmos.get(&key).ok_or_else(|| anyhow!("no pMOS table at tt"))?;
            let tw = kit.pmos_w.get(&key).ok_or_else(|| anyhow!("no pMOS width table at tt"))?;
            tp.at_device(tw, b.unit_l_um, unit_w, 0.3, i)?.gm_id
        }
    };
    let mirror_rel = 2f64.sqrt() * kit.mm_p.sigma_id(unit_w, b.unit_l_um * b.unit_segments as f64, g);
    let db = |rel: f64| 20.0 / LN_10 * rel;
    let sigma_db = db((s * loop_rel * loop_rel + mirror_rel * mirror_rel).sqrt());
    let sigma_parts = vec![(format!("one section's loop (the sizer's sigma at {} {} degC)", typ.process, typ.temp_c), typ.gain_sigma_db), ("gain mirror, a pMOS unit pair".to_string(), db(mirror_rel))];

    Ok(BudgetFigures { block: b.block.clone(), i_unit: i, hot_factor, supply_a, area_um2, sigma_db, r_ohm, squares, supply_parts, area_parts, sigma_parts })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn an_array_keeps_a_ring_of_dummies() {
        // 7 units: 3 x 3 with the ring 5 x 5
        assert_eq!(array_um2(7, 1.0), 25.0);
        assert_eq!(array_um2(1, 2.0), 18.0);
    }

    #[test]
    fn the_highest_slope_factor_is_taken_in_either_order() {
        assert_eq!(highest(&[1.2218, 1.2195, 1.2224]).unwrap(), 1.2224);
        assert_eq!(highest(&[1.2224, 1.2195, 1.2218]).unwrap(), 1.2224);
        assert!(highest(&[1.2, f64::NAN]).is_err());
        assert!(highest(&[]).is_err());
    }

    #[test]
    fn a_model_parameter_is_read_by_name() {
        assert_eq!(param("+tc1=170e-6", "tc1"), Some(170e-6));
        assert_eq!(param("+ tc1rc=-950e-6", "tc1"), None);
        assert_eq!(param(" rsh_rppd  = 260.0", "rsh_rppd"), Some(260.0));
        assert_eq!(param("+tc1=fast", "tc1"), None);
    }
}
