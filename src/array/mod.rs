//! Ratioed mirror arrays: the description, the common-centroid placement and the netlist.

pub mod netlist;
pub mod place;

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

/// Most units of one array. Each unit is two fingers, so 64 units fill a grid of 128 fingers;
/// more is more likely a slip than a design.
pub const MAX_UNITS: u32 = 64;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
pub enum Polarity {
    #[serde(rename = "sg13_lv_nmos")]
    Nmos,
    #[serde(rename = "sg13_lv_pmos")]
    Pmos,
}

impl Polarity {
    pub fn model(&self) -> &'static str {
        match self {
            Polarity::Nmos => "sg13_lv_nmos",
            Polarity::Pmos => "sg13_lv_pmos",
        }
    }
}

/// A whole unit in um. It is drawn and netlisted as two fingers of w/2, placed point
/// symmetric about the array's centre.
#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Unit {
    pub w: f64,
    pub l: f64,
    #[serde(default = "one")]
    pub segments: u32,
}

fn one() -> u32 { 1 }

impl Unit {
    /// The width of one finger, um, on the kit's 5 nm grid.
    pub fn finger_w(&self) -> f64 { (self.w * 1000.0 / 2.0).round() / 1000.0 }
}

/// The unit as the description gives it: sizes, or "sized" to have it chosen from the tables.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(untagged)]
pub enum UnitGiven {
    Sizes(Unit),
    Named(String),
}

/// One array of a description, as written.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct ArrayText {
    name: String,
    device: Polarity,
    /// The input's units first, then each output's: "1 : 1 : 2 : 4".
    ratio: String,
    /// The port of the input (its diode) and of each output, in the ratio's order.
    ports: Vec<String>,
    unit: UnitGiven,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct Text {
    name: String,
    kit: String,
    supply: String,
    ground: String,
    #[serde(default)]
    about: Vec<String>,
    #[serde(rename = "array")]
    arrays: Vec<ArrayText>,
    #[serde(default)]
    sizing: Option<toml::Value>,
}

/// A group of units on one drain net: the input (a diode) or an output.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub port: String,
    pub units: u32,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Array {
    pub name: String,
    pub polarity: Polarity,
    /// groups[0] is the input.
    pub groups: Vec<Group>,
    pub unit: Unit,
    /// The unit was chosen from the tables, not given.
    pub sized: bool,
}

impl Array {
    /// The rail that holds the sources, bulks and every dummy terminal.
    pub fn rail<'a>(&self, supply: &'a str, ground: &'a str) -> &'a str {
        match self.polarity {
            Polarity::Nmos => ground,
            Polarity::Pmos => supply,
        }
    }
    pub fn gate(&self) -> &str { &self.groups[0].port }
    pub fn units(&self) -> u32 { self.groups.iter().map(|g| g.units).sum() }
}

/// A description file: one or more arrays in one block.
#[derive(Debug, Clone, PartialEq)]
pub struct Description {
    pub name: String,
    pub supply: String,
    pub ground: String,
    pub about: Vec<String>,
    pub arrays: Vec<Array>,
    pub sizing: Option<toml::Value>,
}

/// The unit counts of a ratio "1 : 1 : 2 : 4". Each count must be a whole number of
/// units from 1 up.
pub fn parse_ratio(text: &str) -> Result<Vec<u32>> {
    let parts: Vec<&str> = text.split(':').map(str::trim).collect();
    if parts.len() < 2 {
        bail!("ratio '{text}': give the input's units and at least one output's, as '1 : 2'");
    }
    parts
        .iter()
        .map(|p| {
            let v: f64 = p.parse().map_err(|_| anyhow!("ratio '{text}': '{p}' is not a unit count"))?;
            if !v.is_finite() {
                bail!("ratio '{text}': '{p}' is not a unit count");
            }
            if v < 0.0 {
                bail!("ratio '{text}': {p} units is negative");
            }
            if v == 0.0 {
                bail!("ratio '{text}': a group of zero units has no device");
            }
            if v.fract() != 0.0 {
                bail!("ratio '{text}': the array cannot place {p} units, because it places whole units only");
            }
            if v > MAX_UNITS as f64 {
                bail!("ratio '{text}': {p} units is more than the {MAX_UNITS} of one array");
            }
            Ok(v as u32)
        })
        .collect()
}

fn is_name(s: &str) -> bool {
    !s.is_empty() && s.chars().next().is_some_and(|c| c.is_ascii_alphabetic()) && s.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

impl Description {
    /// Reads a description. Each unit given as "sized" comes from `sized` (array name), and
    /// an error there stops the read.
    pub fn parse_with(text: &str, sized: &dyn Fn(&str) -> Result<Unit>) -> Result<Description> {
        let t: Text = toml::from_str(text).map_err(|e| anyhow!("the array description does not parse: {e}"))?;
        crate::kit::check_kit(&t.kit)?;
        if !is_name(&t.name) || !is_name(&t.supply) || !is_name(&t.ground) || t.supply == t.ground {
            bail!("name, supply and ground must be distinct names (letters, digits, _)");
        }
        if t.arrays.is_empty() {
            bail!("{}: no [[array]]", t.name);
        }
        let mut seen: BTreeSet<String> = [t.supply.clone(), t.ground.clone()].into_iter().collect();
        let mut names = BTreeSet::new();
        let mut arrays = Vec::new();
        for a in &t.arrays {
            if !is_name(&a.name) || !names.insert(a.name.clone()) {
                bail!("array '{}': a name of letters, digits and _, used once", a.name);
            }
            let counts = parse_ratio(&a.ratio).with_context(|| format!("array {}", a.name))?;
            if counts.len() != a.ports.len() {
                bail!("array {}: the ratio has {} counts and ports has {} names", a.name, counts.len(), a.ports.len());
            }
            let total: u32 = counts.iter().sum();
            if total > MAX_UNITS {
                bail!("array {}: {total} units, more than the {MAX_UNITS} that one array places", a.name);
            }
            for p in &a.ports {
                if !is_name(p) || !seen.insert(p.clone()) {
                    bail!("array {}: port '{p}' is not a name, or is used twice (the rails included)", a.name);
                }
            }
            let (unit, is_sized) = match &a.unit {
                UnitGiven::Sizes(u) => (*u, false),
                UnitGiven::Named(s) if s == "sized" => (sized(&a.name)?, true),
                UnitGiven::Named(s) => bail!("array {}: unit = '{s}', where sizes {{ w, l, segments }} or \"sized\" are taken", a.name),
            };
            check_unit(&a.name, &unit)?;
            let groups = counts.iter().zip(&a.ports).map(|(&units, port)| Group { port: port.clone(), units }).collect();
            arrays.push(Array { name: a.name.clone(), polarity: a.device, groups, unit, sized: is_sized });
        }
        Ok(Description { name: t.name, supply: t.supply, ground: t.ground, about: t.about, arrays, sizing: t.sizing })
    }

    pub fn parse(text: &str) -> Result<Description> {
        Description::parse_with(text, &|a| Err(anyhow!("array {a}: the unit is left to be sized, and no sizing is given")))
    }

    /// Every port in the netlist's order: supply, ground, then each array's.
    pub fn ports(&self) -> Vec<String> {
        [self.supply.clone(), self.ground.clone()].into_iter().chain(self.arrays.iter().flat_map(|a| a.groups.iter().map(|g| g.port.clone()))).collect()
    }

    pub fn path(root: &Path, name: &str) -> Result<PathBuf> {
        if !is_name(name) {
            bail!("'{name}' is not a block name (letters, digits and _ only)");
        }
        let path = root.join("designs").join(format!("{name}.toml"));
        if !path.exists() {
            bail!("unknown array block '{name}': no description {}", path.display());
        }
        Ok(path)
    }
}

fn check_unit(name: &str, u: &Unit) -> Result<()> {
    use crate::kit::rules::{GRID, MOS_W_MAX, MOS_W_MIN};
    let nm = |v: f64| (v * 1000.0).round() as i64;
    if !(u.w.is_finite() && u.l.is_finite() && u.w > 0.0 && u.l > 0.0) {
        bail!("array {name}: unit w = {} um, l = {} um: sizes must be positive", u.w, u.l);
    }
    let fw = nm(u.w) / 2;
    if nm(u.w) % (2 * GRID) != 0 || (u.w * 1000.0 - nm(u.w) as f64).abs() > 1e-6 {
        bail!("array {name}: unit w = {} um does not split into two fingers on the {GRID} nm grid", u.w);
    }
    if fw < MOS_W_MIN || fw > MOS_W_MAX {
        bail!("array {name}: a finger of {} um is outside the drawn {} to {} um", fw as f64 / 1000.0, MOS_W_MIN as f64 / 1000.0, MOS_W_MAX as f64 / 1000.0);
    }
    if !(1..=crate::design::MAX_SEGMENTS).contains(&u.segments) {
        bail!("array {name}: {} segments, where 1 to {} are drawn", u.segments, crate::design::MAX_SEGMENTS);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_ratio_reads_as_whole_unit_counts() {
        assert_eq!(parse_ratio("1 : 1 : 2 : 4").unwrap(), vec![1, 1, 2, 4]);
        assert_eq!(parse_ratio("3:1").unwrap(), vec![3, 1]);
    }

    #[test]
    fn a_ratio_the_array_cannot_place_fails() {
        for (r, why) in [
            ("1 : 1.5", "cannot place 1.5 units"),
            ("1 : 0 : 2", "zero units"),
            ("1 : -2", "negative"),
            ("1 : two", "not a unit count"),
            ("4", "at least one output"),
            ("1 : 65", "more than the 64"),
            ("1 : : 2", "not a unit count"),
        ] {
            let e = parse_ratio(r).unwrap_err().to_string();
            assert!(e.contains(why), "{r}: {e}");
        }
    }
}
