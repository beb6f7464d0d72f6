//! The isolated p-well's junction, read from the kit's own models: the junction part of
//! the isolbox device (model dincaparea_mod of subcircuit dpwdnw), at each corner of
//! cornerDIO.lib. Nothing here is retyped from a document.

use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

/// The junction's capacitance parameters at one corner. The kit's model takes area in
/// um^2 and perimeter in um (scaling 1e-6), so cj is F/um^2 and cjsw F/um.
#[derive(Debug, Clone, PartialEq)]
pub struct Junction {
    pub corner: String,
    pub cj_f_um2: f64,
    pub cjsw_f_um: f64,
    pub mj: f64,
    pub mjsw: f64,
    pub vj_v: f64,
    pub php_v: f64,
}

impl Junction {
    /// Capacitance of a well of area `a_um2` and perimeter `p_um` at reverse bias `vr` (V).
    pub fn capacitance(&self, a_um2: f64, p_um: f64, vr: f64) -> f64 {
        self.cj_f_um2 * a_um2 / (1.0 + vr / self.vj_v).powf(self.mj) + self.cjsw_f_um * p_um / (1.0 + vr / self.php_v).powf(self.mjsw)
    }
}

/// The model's parameters from `.model NAME ...` and its continuation lines.
fn model_params(text: &str, name: &str) -> Option<Vec<(String, String)>> {
    let lines: Vec<&str> = text.lines().collect();
    let start = lines.iter().position(|l| {
        let t: Vec<&str> = l.split_whitespace().collect();
        t.len() >= 2 && t[0].eq_ignore_ascii_case(".model") && t[1].eq_ignore_ascii_case(name)
    })?;
    let mut body = lines[start].split_whitespace().skip(3).collect::<Vec<_>>().join(" ");
    for l in &lines[start + 1..] {
        match l.trim_start().strip_prefix('+') {
            Some(rest) => {
                body.push(' ');
                body.push_str(rest);
            }
            None if l.trim_start().starts_with('*') => continue,
            None => break,
        }
    }
    Some(
        body.split_whitespace()
            .filter_map(|kv| kv.split_once('='))
            .map(|(k, v)| (k.trim().to_ascii_lowercase(), v.trim().to_string()))
            .collect(),
    )
}

/// The files that a section `.LIB NAME` ... `.ENDL` of a corner library includes.
fn section_includes(text: &str, section: &str) -> Result<Vec<String>> {
    let mut inside = false;
    let mut found = false;
    let mut out = Vec::new();
    for l in text.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.len() >= 2 && t[0].eq_ignore_ascii_case(".lib") && t[1].eq_ignore_ascii_case(section) {
            inside = true;
            found = true;
            continue;
        }
        if inside && !t.is_empty() && t[0].eq_ignore_ascii_case(".endl") {
            inside = false;
            continue;
        }
        if inside && t.len() >= 2 && t[0].eq_ignore_ascii_case(".include") {
            out.push(t[1].trim_matches('"').trim_matches('\'').to_string());
        }
    }
    if !found {
        bail!("no section {section}");
    }
    Ok(out)
}

/// The junction at each of `corners` (tt, ss, ff: sections dio_tt, dio_ss, dio_ff), read
/// from `models` (the kit's libs.tech/ngspice/models).
pub fn read(models: &Path, corners: &[String]) -> Result<Vec<Junction>> {
    let lib = models.join("cornerDIO.lib");
    let text = std::fs::read_to_string(&lib).with_context(|| format!("reading {}", lib.display()))?;
    let mut out = Vec::new();
    for c in corners {
        let section = format!("dio_{c}");
        let files = section_includes(&text, &section).with_context(|| format!("in {}", lib.display()))?;
        let mut params = None;
        for f in &files {
            let path = models.join(f);
            let t = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
            if let Some(p) = model_params(&t, "dincaparea_mod") {
                params = Some(p);
                break;
            }
        }
        let p = params.ok_or_else(|| anyhow!("{}: section {section} includes no model dincaparea_mod", lib.display()))?;
        let get = |k: &str| -> Result<f64> {
            let v = p.iter().find(|(n, _)| n == k).map(|(_, v)| v).ok_or_else(|| anyhow!("dincaparea_mod at {c}: no {k}"))?;
            v.parse::<f64>().ok().filter(|x| x.is_finite()).ok_or_else(|| anyhow!("dincaparea_mod at {c}: {k} = {v} is not a number"))
        };
        out.push(Junction {
            corner: c.clone(),
            cj_f_um2: get("cj")?,
            cjsw_f_um: get("cjsw")?,
            mj: get("mj")?,
            mjsw: get("mjsw")?,
            vj_v: get("vj")?,
            php_v: get("php")?,
        });
    }
    Ok(out)
}

/// The junction table as CSV, with its header.
pub fn to_csv(js: &[Junction], header: &[String]) -> String {
    let mut s = String::new();
    for h in header {
        s.push_str(&format!("# {h}\n"));
    }
    s.push_str("corner,cj_f_um2,cjsw_f_um,mj,mjsw,vj_v,php_v\n");
    for j in js {
        s.push_str(&format!("{},{:.4e},{:.4e},{:.4e},{:.4e},{:.4e},{:.4e}\n", j.corner, j.cj_f_um2, j.cjsw_f_um, j.mj, j.mjsw, j.vj_v, j.php_v));
    }
    s
}

/// The junction table written by `ilogsizer gmid` (tables/isolbox.csv). A missing file, a
/// wrong column line or a garbled line is an error.
pub fn read_csv(path: &Path) -> Result<Vec<Junction>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let mut lines = text.lines().filter(|l| !l.starts_with('#'));
    if lines.next() != Some("corner,cj_f_um2,cjsw_f_um,mj,mjsw,vj_v,php_v") {
        bail!("{}: the columns are not corner,cj_f_um2,cjsw_f_um,mj,mjsw,vj_v,php_v", path.display());
    }
    let mut out = Vec::new();
    for line in lines {
        let f: Vec<&str> = line.split(',').collect();
        let num = |k: usize| -> Result<f64> {
            f.get(k).and_then(|x| x.trim().parse::<f64>().ok()).filter(|x| x.is_finite())
                .ok_or_else(|| anyhow!("{}: garbled line '{line}'", path.display()))
        };
        if f.len() != 7 {
            bail!("{}: garbled line '{line}'", path.display());
        }
        out.push(Junction { corner: f[0].to_string(), cj_f_um2: num(1)?, cjsw_f_um: num(2)?, mj: num(3)?, mjsw: num(4)?, vj_v: num(5)?, php_v: num(6)? });
    }
    if out.is_empty() {
        bail!("{}: no corner", path.display());
    }
    Ok(out)
}
