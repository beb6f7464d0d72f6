//! The post step of a compiled block's benches: the ac bench's -3 dB frequency over the
//! compiler's prediction at the run's process and temperature (typical RC only), and the op
//! bench's loop devices' inversion coefficients from their printed currents.

use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use crate::design::Design;

/// The last value printed as `name = number` in a bench's log.
pub fn printed(log: &str, name: &str) -> Result<f64> {
    log.lines()
        .filter_map(|l| l.split_once('='))
        .filter(|(k, _)| k.trim() == name)
        .last()
        .ok_or_else(|| anyhow!("the bench printed no '{name} = number'"))
        .and_then(|(_, v)| {
            v.split_whitespace().next().and_then(|x| x.parse::<f64>().ok()).filter(|x| x.is_finite())
                .ok_or_else(|| anyhow!("the bench printed '{name} ={v}', not a number"))
        })
}

/// The numbers after process and temperature on a prediction file's line at `process` and
/// `temp_c`. The file must carry `columns` and come from the database `db_text` as it is now;
/// `command` is the one that writes it, named in the errors.
pub fn prediction_row(path: &Path, db_text: &str, columns: &[&str], command: &str, process: &str, temp_c: i32) -> Result<Vec<f64>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("the prediction file {} is missing: run `{command}`", path.display()))?;
    let fp = crate::fingerprint(db_text.as_bytes());
    let recorded = text.lines().next().unwrap_or("").rsplit_once("design ").map(|(_, f)| f.trim()).unwrap_or("");
    if recorded != fp {
        bail!("{} is stale: it was made from another design file (design {recorded}, now {fp}); run `{command}`", path.display());
    }
    let mut lines = text.lines().filter(|l| !l.starts_with('#'));
    if lines.next().unwrap_or("").split(',').collect::<Vec<_>>() != columns {
        bail!("{}: the columns are not {}", path.display(), columns.join(","));
    }
    for l in lines {
        let f: Vec<&str> = l.split(',').collect();
        let garbled = || anyhow!("{}: garbled line '{l}'", path.display());
        if f.len() != columns.len() {
            return Err(garbled());
        }
        let t: i32 = f[1].trim().parse().map_err(|_| garbled())?;
        let v: Vec<f64> = f[2..].iter().map(|x| x.trim().parse::<f64>().ok().filter(|x| x.is_finite()).ok_or_else(garbled)).collect::<Result<_>>()?;
        if f[0] == process && t == temp_c {
            return Ok(v);
        }
    }
    bail!("{}: no prediction at {process} {temp_c} degC", path.display())
}

/// The prediction file's f3db at a process and temperature, kHz.
pub fn predicted_f3db(path: &Path, db_text: &str, process: &str, temp_c: i32) -> Result<f64> {
    let row = prediction_row(path, db_text, &["process", "temp_c", "f3db_khz", "gain_db", "att_1mhz_db"], "ilogsizer compile", process, temp_c)?;
    if !(row[0] > 0.0) {
        bail!("{}: f3db {} kHz at {process} {temp_c} degC is not a frequency", path.display(), row[0]);
    }
    Ok(row[0])
}

/// Whether the corner named `corner` in a specification's text has typical resistors and
/// capacitors (or names none). An unknown corner is an error.
pub fn typical_rc(limits: &str, corner: &str) -> Result<bool> {
    let v: toml::Value = toml::from_str(limits).map_err(|e| anyhow!("garbled specification: {e}"))?;
    let corners = v.get("corner").and_then(|c| c.as_array()).ok_or_else(|| anyhow!("the specification has no [[corner]]"))?;
    let c = corners.iter().find(|c| c.get("name").and_then(|n| n.as_str()) == Some(corner)).ok_or_else(|| anyhow!("the specification has no corner '{corner}'"))?;
    let typ = |k: &str| c.get(k).and_then(|x| x.as_str()).map_or(true, |x| x == "typ");
    Ok(typ("res") && typ("cap"))
}

/// ic_NAME for each device whose current the op bench prints as ids_NAME, and ic_max: the
/// current over the specific current of the device's construction at the corner, from the
/// tables. A printed device the database does not hold, or no current at all, is an error.
pub fn inversion(log: &str, d: &Design, tables: &Path, process: &str, temp_c: i32) -> Result<Vec<(String, f64)>> {
    let mut names: Vec<String> = Vec::new();
    for l in log.lines() {
        if let Some((k, _)) = l.split_once('=') {
            if let Some(n) = k.trim().strip_prefix("ids_") {
                if !names.iter().any(|x| x == n) {
                    names.push(n.to_string());
                }
            }
        }
    }
    if names.is_empty() {
        bail!("the bench printed no ids_NAME = number");
    }
    let mut out = Vec::new();
    for n in names {
        let id = printed(log, &format!("ids_{n}"))?;
        let x = d.devices.iter().find(|x| x.name.eq_ignore_ascii_case(&n)).ok_or_else(|| anyhow!("the bench printed ids_{n}, and {} has no device {n}", d.name))?;
        let per_square = if x.segments() > 1 {
            crate::gmid::stack::StackTable::load_device(tables, crate::gmid::stack::NMOS, x.segments() as usize, x.l, process, temp_c)?.ispec()
        } else {
            crate::gmid::table::Table::read(&tables.join(crate::gmid::table::file_name("sg13_lv_nmos", process, temp_c)))?.ispec(x.l)?
        };
        let squares = x.w / (x.l * x.segments() as f64);
        out.push((format!("ic_{n}"), id.abs() / (per_square * squares)));
    }
    let most = out.iter().map(|x| x.1).fold(f64::MIN, f64::max);
    out.push(("ic_max".into(), most));
    Ok(out)
}
