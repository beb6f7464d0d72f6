//! The mirror arrays' unit, from the gm/ID tables and the kit's mismatch parameters.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

use super::mismatch::{self, Mismatch};
use crate::array::{Array, Description, Polarity, Unit};
use crate::gmid::interp::Point;
use crate::gmid::stack::StackTable;
use crate::gmid::table::{file_name, ut, width_file_name, Table, WidthTable};
use crate::kit::rules::{GRID, MOS_L_MAX, MOS_W_MAX, MOS_W_MIN};
use crate::layout::devices;

/// The units chosen for the arrays that leave theirs to the sizer, and the report.
#[derive(Debug, Clone, Default)]
pub struct UnitReport {
    pub units: BTreeMap<String, Unit>,
    pub markdown: String,
}

/// The [sizing] table of an array description.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sizing {
    /// Unit current at 27 degC typical, A.
    pub i_unit: f64,
    /// Length of the reference pair's devices, um: the slope factor n of the PTAT current is
    /// read there.
    pub ref_l_um: f64,
    pub ic_max: f64,
    /// Bound on the predicted sigma of a 1:1 output at tt 27 degC, %.
    pub sigma_max_pct: f64,
    /// Processes and temperatures (degC) at which the IC bound holds.
    pub corners: Vec<String>,
    pub temps: Vec<i32>,
    /// Drain voltage of the table lookups, V.
    pub vds: f64,
    /// Candidate lengths of a single device, um; every swept length up to 10 um if absent.
    #[serde(default)]
    pub lengths_um: Option<Vec<f64>>,
    /// Finger width step, um, and the most steps tried.
    pub finger_w_step_um: f64,
    pub finger_w_steps: u32,
    /// The unit current per (process, temperature), from `with_currents`.
    #[serde(skip)]
    pub currents: BTreeMap<(String, i32), f64>,
}

/// Most finger width steps: far past any unit the generator draws.
const MAX_STEPS: u32 = 10_000;

fn nm(um: f64) -> i64 { (um * 1000.0).round() as i64 }

fn on_grid(um: f64) -> bool { (um * 1000.0 - nm(um) as f64).abs() < 1e-6 && nm(um) % GRID == 0 }

impl Sizing {
    /// The description's [sizing] table, checked.
    pub fn from_value(v: Option<&toml::Value>) -> Result<Sizing> {
        let v = v.ok_or_else(|| anyhow!("a unit is left to the sizer, and the description has no [sizing] table"))?;
        let s: Sizing = v.clone().try_into().map_err(|e| anyhow!("garbled [sizing] table: {e}"))?;
        let pos = |x: f64| x.is_finite() && x > 0.0;
        if !pos(s.i_unit) {
            bail!("[sizing]: i_unit = {} A is not a positive current", s.i_unit);
        }
        if !(pos(s.ref_l_um) && nm(s.ref_l_um) <= MOS_L_MAX) {
            bail!("[sizing]: ref_l_um = {} um must be a positive length of at most {} um", s.ref_l_um, MOS_L_MAX as f64 / 1000.0);
        }
        if !(pos(s.ic_max) && s.ic_max < 1.0) {
            bail!("[sizing]: ic_max = {} must lie between 0 and 1 (weak inversion)", s.ic_max);
        }
        if !pos(s.sigma_max_pct) {
            bail!("[sizing]: sigma_max_pct = {} must be a positive percentage", s.sigma_max_pct);
        }
        if !pos(s.vds) {
            bail!("[sizing]: vds = {} V must be positive", s.vds);
        }
        if s.corners.is_empty() || s.temps.is_empty() {
            bail!("[sizing]: corners and temps must each name at least one value");
        }
        for c in &s.corners {
            if !["tt", "ss", "ff"].contains(&c.as_str()) {
                bail!("[sizing]: corner {c} is not one of tt, ss, ff");
            }
        }
        if let Some(ls) = &s.lengths_um {
            if ls.is_empty() {
                bail!("[sizing]: lengths_um is empty; leave it out to try every swept length");
            }
            for &l in ls {
                if !(pos(l) && nm(l) <= MOS_L_MAX && on_grid(l)) {
                    bail!("[sizing]: length {l} um must be positive, on the {GRID} nm grid and at most {} um", MOS_L_MAX as f64 / 1000.0);
                }
            }
        }
        if !(pos(s.finger_w_step_um) && on_grid(s.finger_w_step_um)) {
            bail!("[sizing]: finger_w_step_um = {} must be a positive width on the {GRID} nm grid", s.finger_w_step_um);
        }
        if !(1..=MAX_STEPS).contains(&s.finger_w_steps) {
            bail!("[sizing]: finger_w_steps = {} must be 1 to {MAX_STEPS}", s.finger_w_steps);
        }
        Ok(s)
    }

    /// The reference's current at each corner of the IC bound, with rppd at its low corner
    /// (the highest current at every temperature): I = n UT ln K / R, so I over i_unit is
    /// UT(T)/UT(27) times n(T)/n(tt, 27) over R(T)/R(typ, 27). n is the nMOS tables' plateau
    /// at ref_l_um; rppd's sheet resistance and its tc1, tc2 come from the kit's models.
    pub fn with_currents(mut self, tables: &Path, models: &Path) -> Result<Sizing> {
        let rppd = crate::sizer::budget::read_rppd(models)?;
        let n_at = |p: &str, t: i32| -> Result<f64> { Table::read(&tables.join(file_name("sg13_lv_nmos", p, t)))?.n(self.ref_l_um) };
        let n27 = n_at(TYPICAL.0, TYPICAL.1)?;
        for (p, t) in self.corner_list() {
            let factor = (ut(t as f64) / ut(27.0)) * (n_at(&p, t)? / n27) / rppd.low_hot_ratio(t);
            if !(factor.is_finite() && factor > 0.0) {
                bail!("the reference's current at {p} {t} degC reads {factor} of i_unit");
            }
            self.currents.insert((p, t), self.i_unit * factor);
        }
        Ok(self)
    }

    /// The unit current at a corner of the IC bound.
    pub fn current(&self, process: &str, temp_c: i32) -> Result<f64> {
        self.currents
            .get(&(process.to_string(), temp_c))
            .copied()
            .ok_or_else(|| anyhow!("no reference current at {process} {temp_c} degC: the sizing was read without with_currents"))
    }

    /// Every (process, temperature) of the IC bound.
    pub fn corner_list(&self) -> Vec<(String, i32)> {
        self.corners.iter().flat_map(|p| self.temps.iter().map(move |t| (p.clone(), *t))).collect()
    }
}

/// A unit's construction: segments in series, each of length l (um).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Construction {
    pub segments: u32,
    pub l: f64,
}

impl std::fmt::Display for Construction {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        if self.segments == 1 {
            write!(f, "single, L = {} um", self.l)
        } else {
            write!(f, "stack of {} x {} um", self.segments, self.l)
        }
    }
}

/// The tables of one device: single devices and stacks per corner, and the kit's mismatch.
pub struct DeviceTables {
    pub polarity: Polarity,
    pub mismatch: Mismatch,
    singles: BTreeMap<(String, i32), (Table, WidthTable)>,
    stacks: BTreeMap<(u32, i64, String, i32), StackTable>,
}

/// tt 27 degC: where sigma is predicted.
pub const TYPICAL: (&str, i32) = ("tt", 27);

impl DeviceTables {
    /// The tables under `tables` for the corners of `s` and tt 27 degC, with the stacks
    /// given, and the kit's mismatch parameters from `models`.
    pub fn load(tables: &Path, models: &Path, polarity: Polarity, s: &Sizing, stacks: &[Construction]) -> Result<DeviceTables> {
        let device = polarity.model();
        let mut corners = s.corner_list();
        if !corners.iter().any(|(p, t)| p == TYPICAL.0 && *t == TYPICAL.1) {
            corners.push((TYPICAL.0.to_string(), TYPICAL.1));
        }
        let mut singles = BTreeMap::new();
        let mut stack_tables = BTreeMap::new();
        for (p, t) in &corners {
            let table = Table::read(&tables.join(file_name(device, p, *t)))?;
            let widths = WidthTable::read(&tables.join(width_file_name(device, p, *t)))?;
            singles.insert((p.clone(), *t), (table, widths));
            for c in stacks {
                let st = StackTable::load_device(tables, device, c.segments as usize, c.l, p, *t)?;
                stack_tables.insert((c.segments, nm(c.l), p.clone(), *t), st);
            }
        }
        let kit_name = match polarity {
            Polarity::Nmos => "sg13g2_lv_nmos",
            Polarity::Pmos => "sg13g2_lv_pmos",
        };
        Ok(DeviceTables { polarity, mismatch: mismatch::read(models, kit_name)?, singles, stacks: stack_tables })
    }

    /// One finger of `unit` (half its width) carrying half of `id` at `vds`, and its IC.
    /// The IC is the finger's density on the 5 um table (its own over the width ratio at
    /// its VGS) over Ispec per square. We do not take the point's interpolated IC, because
    /// between swept lengths it is interpolated in ln L while IC goes as L: at 8 um between
    /// 5 and 10 um it would read 5 % high.
    pub fn finger(&self, unit: &Unit, process: &str, temp_c: i32, vds: f64, id: f64) -> Result<(Point, f64)> {
        let fw = unit.finger_w();
        let at = format!("{} at {process} {temp_c} degC", self.polarity.model());
        let id = id / 2.0;
        let (p, ratio, ispec) = if unit.segments == 1 {
            let (t, w) = self.singles.get(&(process.to_string(), temp_c)).ok_or_else(|| anyhow!("no table of {at}"))?;
            let p = t.at_device(w, unit.l, fw, vds, id).with_context(|| format!("{at}, finger {fw} um / {} um", unit.l))?;
            (p, w.ratio(unit.l, fw, p.vgs_v)?, t.ispec(unit.l)?)
        } else {
            let st = self
                .stacks
                .get(&(unit.segments, nm(unit.l), process.to_string(), temp_c))
                .ok_or_else(|| anyhow!("no table of a stack of {} x {} um of {at}", unit.segments, unit.l))?;
            let p = st.at_device(fw, vds, id)?;
            (p, st.widths.ratio(unit.l, fw, p.vgs_v)?, st.ispec())
        };
        let ic = id / (fw * ratio) * (unit.l * unit.segments as f64) / ispec;
        Ok((p, ic))
    }
}

/// A unit's predicted figures.
#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub unit: Unit,
    /// The device generator's box of both fingers, um^2.
    pub area_um2: f64,
    /// gm/ID (1/V) and IC of a finger at i_unit, tt 27 degC.
    pub gm_id: f64,
    pub ic_typ: f64,
    /// Sigma of a 1:1 output, %, and its VT and beta parts.
    pub sigma_pct: f64,
    pub vt_pct: f64,
    pub beta_pct: f64,
    /// IC at the hot current per (process, temperature).
    pub ic: Vec<(String, i32, f64)>,
}

impl Figures {
    /// The highest IC over the corners, with its corner.
    pub fn worst_ic(&self) -> (f64, String) {
        let mut worst = (f64::NEG_INFINITY, String::new());
        for (p, t, ic) in &self.ic {
            if !(*ic <= worst.0) {
                worst = (*ic, format!("{p} {t} degC"));
            }
        }
        worst
    }
}

/// Sigma of a 1:1 output, relative: sqrt(2) times one unit's, over its whole gate area,
/// as (total, VT part, beta part).
pub fn pair_sigma(m: &Mismatch, unit: &Unit, gm_id: f64) -> (f64, f64, f64) {
    let a = (unit.w * unit.l * unit.segments as f64).sqrt();
    let vt = 2f64.sqrt() * gm_id * m.delvto / a;
    let beta = 2f64.sqrt() * m.factuo / a;
    ((vt * vt + beta * beta).sqrt(), vt, beta)
}

/// The box of a unit's two fingers as the device generator draws them, um^2.
pub fn drawn_area(polarity: Polarity, unit: &Unit) -> Result<f64> {
    let fw = nm(unit.finger_w());
    let cell = match polarity {
        Polarity::Nmos => devices::nmos("unit", fw, nm(unit.l), unit.segments)?,
        Polarity::Pmos => devices::pmos("unit", fw, nm(unit.l), unit.segments)?,
    };
    let bb = cell.bbox().ok_or_else(|| anyhow!("the generator drew an empty unit"))?;
    Ok(2.0 * bb.area_nm2() as f64 * 1e-6)
}

/// The figures of `unit` from the tables.
pub fn figures(kit: &DeviceTables, s: &Sizing, unit: Unit) -> Result<Figures> {
    let area_um2 = drawn_area(kit.polarity, &unit)?;
    let (typ, ic_typ) = kit.finger(&unit, TYPICAL.0, TYPICAL.1, s.vds, s.i_unit)?;
    let (sigma, vt, beta) = pair_sigma(&kit.mismatch, &unit, typ.gm_id);
    let mut ic = Vec::new();
    for (p, t) in s.corner_list() {
        ic.push((p.clone(), t, kit.finger(&unit, &p, t, s.vds, s.current(&p, t)?)?.1));
    }
    Ok(Figures { unit, area_um2, gm_id: typ.gm_id, ic_typ, sigma_pct: 100.0 * sigma, vt_pct: 100.0 * vt, beta_pct: 100.0 * beta, ic })
}

/// A bound that a unit misses: value against an upper limit.
#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub bound: String,
    pub value: f64,
    pub limit: f64,
}

impl Miss {
    /// How far past the limit, relative; a value that is not a number is infinitely far.
    pub fn excess(&self) -> f64 {
        let e = self.value / self.limit - 1.0;
        if e.is_finite() { e } else { f64::INFINITY }
    }
}

impl std::fmt::Display for Miss {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result { write!(f, "{}: {:.4} against {}", self.bound, self.value, self.limit) }
}

/// The bounds that `f` misses; a figure that is not a number misses.
pub fn misses(f: &Figures, s: &Sizing) -> Vec<Miss> {
    let mut out = Vec::new();
    if !(f.sigma_pct <= s.sigma_max_pct) {
        out.push(Miss { bound: "sigma of a 1:1 output at tt 27 degC (%)".into(), value: f.sigma_pct, limit: s.sigma_max_pct });
    }
    for (p, t, ic) in &f.ic {
        if !(*ic <= s.ic_max) {
            let at = s.current(p, *t).map_or(String::new(), |i| format!(" at {:.1} nA", i * 1e9));
            out.push(Miss { bound: format!("IC{at}, {p} {t} degC"), value: *ic, limit: s.ic_max });
        }
    }
    out
}

/// A unit tried: its figures, or why it could not be drawn or read from the tables.
#[derive(Debug, Clone)]
pub struct Candidate {
    pub unit: Unit,
    pub figures: std::result::Result<Figures, String>,
}

/// Of units that meet every bound, the least drawn area; of equal areas, the first.
pub fn least_area<'a>(passing: &[&'a Figures]) -> Option<&'a Figures> {
    let mut best: Option<&Figures> = None;
    for f in passing {
        if !f.area_um2.is_finite() {
            continue;
        }
        if best.map_or(true, |b| f.area_um2 < b.area_um2) {
            best = Some(f);
        }
    }
    best
}

/// The bound furthest past its limit, and how many others are missed.
fn worst_bound(ms: &[Miss]) -> String {
    match ms.iter().max_by(|a, b| a.excess().total_cmp(&b.excess())) {
        Some(m) if ms.len() > 1 => format!("{} (and {} more)", m.bound, ms.len() - 1),
        Some(m) => m.bound.clone(),
        None => String::new(),
    }
}

fn describe(u: &Unit) -> String {
    let seg = if u.segments == 1 { String::new() } else { format!(" x {} segments", u.segments) };
    format!("W = {} um, L = {} um{seg}", u.w, u.l)
}

/// The candidate nearest to meeting every bound and the bound furthest past its limit:
/// the least such excess over the candidates that were read. Unread candidates come last.
pub fn nearest_miss(cands: &[Candidate], s: &Sizing) -> String {
    let mut best: Option<(f64, String)> = None;
    for c in cands {
        if let Ok(f) = &c.figures {
            let ms = misses(f, s);
            let Some(worst) = ms.iter().max_by(|a, b| a.excess().total_cmp(&b.excess())) else { continue };
            if best.as_ref().map_or(true, |(e, _)| worst.excess() < *e) {
                best = Some((worst.excess(), format!("{} ({})", worst, describe(&c.unit))));
            }
        }
    }
    match (best, cands.iter().find_map(|c| c.figures.as_ref().err().map(|e| (c, e)))) {
        (Some((_, m)), _) => m,
        (None, Some((c, e))) => format!("no candidate could be read ({}: {e})", describe(&c.unit)),
        (None, None) => "no candidate was tried".into(),
    }
}

/// One construction's outcome: its least passing unit and the bound that held it there
/// (the one the next narrower width missed), or its widest unit's misses.
#[derive(Debug, Clone)]
pub struct Row {
    pub construction: Construction,
    pub chosen: Option<Figures>,
    pub held_by: String,
    pub widest: Option<Candidate>,
}

/// One array sized: the chosen unit, each construction's row and the count of candidates.
#[derive(Debug, Clone)]
pub struct Sized {
    pub name: String,
    pub polarity: Polarity,
    pub ratio: String,
    pub chosen: Figures,
    pub rows: Vec<Row>,
    pub tried: usize,
}

/// The candidate constructions of a device: single devices at `s`'s lengths (or every
/// swept length up to 10 um) and the stacks that designs/gmid.toml sweeps for it.
pub fn constructions(root: &Path, s: &Sizing, polarity: Polarity) -> Result<(Vec<Construction>, Vec<Construction>)> {
    let input = crate::gmid::sweep::Input::load(&root.join("designs/gmid.toml"))?;
    let lengths = s.lengths_um.clone().unwrap_or_else(|| input.lengths_um.iter().copied().filter(|&l| nm(l) <= MOS_L_MAX).collect());
    let singles = lengths.iter().map(|&l| Construction { segments: 1, l }).collect();
    let stacks = input
        .stacks
        .iter()
        .filter(|st| st.device == polarity.model())
        .map(|st| Construction { segments: st.segments as u32, l: st.l_um })
        .collect();
    Ok((singles, stacks))
}

/// Sizes one array's unit over `cons`: each construction is widened by finger steps until
/// both bounds hold, and the least drawn area over the constructions wins. The area grows
/// with the width, so the first width that passes is the least of its construction.
pub fn size_array(a: &Array, kit: &DeviceTables, s: &Sizing, cons: &[Construction]) -> Result<Sized> {
    let step = nm(s.finger_w_step_um);
    let first = (MOS_W_MIN + step - 1) / step;
    let mut rows = Vec::new();
    let mut tried = Vec::new();
    for &c in cons {
        let mut row = Row { construction: c, chosen: None, held_by: "the least finger width".into(), widest: None };
        for k in first..=s.finger_w_steps as i64 {
            let fw = k * step;
            if fw > MOS_W_MAX {
                break;
            }
            let unit = Unit { w: 2.0 * fw as f64 / 1000.0, l: c.l, segments: c.segments };
            let cand = Candidate { unit, figures: figures(kit, s, unit).map_err(|e| format!("{e:#}")) };
            let passed = cand.figures.as_ref().ok().filter(|f| misses(f, s).is_empty()).cloned();
            tried.push(cand.clone());
            if let Some(f) = passed {
                row.chosen = Some(f);
                break;
            }
            row.held_by = match &cand.figures {
                Ok(f) => worst_bound(&misses(f, s)),
                Err(e) => format!("not read: {e}"),
            };
            row.widest = Some(cand);
        }
        rows.push(row);
    }
    let passing: Vec<&Figures> = rows.iter().filter_map(|r| r.chosen.as_ref()).collect();
    let chosen = least_area(&passing).cloned().ok_or_else(|| {
        anyhow!(
            "array {}: no unit meets the bounds up to a finger of {} um; the nearest misses {}",
            a.name,
            (s.finger_w_steps as i64 * step).min(MOS_W_MAX) as f64 / 1000.0,
            nearest_miss(&tried, s)
        )
    })?;
    let ratio = a.groups.iter().map(|g| g.units.to_string()).collect::<Vec<_>>().join(" : ");
    Ok(Sized { name: a.name.clone(), polarity: a.polarity, ratio, chosen, rows, tried: tried.len() })
}

/// Sizes every array of the description `text` whose unit is "sized", from the tables
/// under root/tables and the kit's models folder.
pub fn size(root: &Path, models: &Path, text: &str) -> Result<UnitReport> {
    let placeholder = Unit { w: 1.0, l: 1.0, segments: 1 };
    let d = Description::parse_with(text, &|_| Ok(placeholder))?;
    let sized: Vec<&Array> = d.arrays.iter().filter(|a| a.sized).collect();
    if sized.is_empty() {
        return Ok(UnitReport::default());
    }
    let s = Sizing::from_value(d.sizing.as_ref())?.with_currents(&root.join("tables"), models)?;
    let mut kits: BTreeMap<&str, (DeviceTables, Vec<Construction>)> = BTreeMap::new();
    let mut out = Vec::new();
    let mut failed = Vec::new();
    for a in sized {
        let device = a.polarity.model();
        if !kits.contains_key(device) {
            let (singles, stacks) = constructions(root, &s, a.polarity)?;
            let kit = DeviceTables::load(&root.join("tables"), models, a.polarity, &s, &stacks)?;
            kits.insert(device, (kit, [singles, stacks].concat()));
        }
        let (kit, cons) = &kits[device];
        match size_array(a, kit, &s, cons) {
            Ok(z) => out.push(z),
            Err(e) => failed.push(format!("{e:#}")),
        }
    }
    if !failed.is_empty() {
        bail!("{}", failed.join("\n"));
    }
    let units = out.iter().map(|z| (z.name.clone(), z.chosen.unit)).collect();
    Ok(UnitReport { units, markdown: report(&d.name, &s, &kits.values().map(|(k, _)| (k.polarity, k.mismatch)).collect::<Vec<_>>(), &out) })
}

/// Reads designs/NAME.toml under `root`, with the units left to the sizer sized from the
/// committed tables and the kit's models under $PDK_ROOT.
pub fn load(root: &Path, name: &str) -> Result<(Description, UnitReport)> {
    let path = Description::path(root, name)?;
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    let wants_sizing = toml::from_str::<toml::Value>(&text).ok().and_then(|v| v.get("array").and_then(|a| a.as_array()).cloned()).is_some_and(|arrays| {
        arrays.iter().any(|a| a.get("unit").and_then(|u| u.as_str()) == Some("sized"))
    });
    let report = if wants_sizing {
        let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").map_err(|_| anyhow!("PDK_ROOT is not set"))?);
        size(root, &pdk_root.join("ihp-sg13g2/libs.tech/ngspice/models"), &text)?
    } else {
        UnitReport::default()
    };
    let sized = |a: &str| report.units.get(a).copied().ok_or_else(|| anyhow!("array {a}: the unit is left to the sizer, and no sizing is given"));
    let d = Description::parse_with(&text, &sized).with_context(|| format!("in {}", path.display()))?;
    if d.name != name {
        bail!("{} names the block '{}', not '{name}'", path.display(), d.name);
    }
    Ok((d, report))
}

/// docs/NAME-sizing.md. Generated; its first line says so.
pub fn report(block: &str, s: &Sizing, kits: &[(Polarity, Mismatch)], arrays: &[Sized]) -> String {
    let mut r = format!("# {block}: the arrays' units, generated by `ilogsizer array {block}`; do not edit by hand\n\n");
    r.push_str(&format!(
        "Sized from designs/{block}.toml, the gm/ID tables and the kit's mismatch parameters. \
        The figures are the sizer's predictions, not simulations. The hand calculation is in the document mirrors, section The unit.\n\n"
    ));
    r.push_str(&format!(
        "Each unit is two fingers of W/2 in parallel. A unit must keep the predicted sigma of a 1:1 output (one unit against one unit) \
        at or under {} % at tt 27 degC and {:.0} nA, and its IC at or under {} at every corner ({} at {} degC), \
        each at the current that the reference gives there with rppd at its low corner (the table below; n read at L = {} um). The tables are read at VDS = {} V, each finger at its own width and half the unit's current. \
        Of the units that meet both, the least drawn area wins (the device generator's box of both fingers). \
        Single devices at lengths between the swept ones are interpolated in the tables.\n\n",
        s.sigma_max_pct,
        s.i_unit * 1e9,
        s.ic_max,
        s.corners.join(", "),
        s.temps.iter().map(|t| t.to_string()).collect::<Vec<_>>().join(", "),
        s.ref_l_um,
        s.vds
    ));
    r.push_str("| device | delvto (mV um) | factuo (% um) |\n|---|---|---|\n");
    for (p, m) in kits {
        r.push_str(&format!("| {} | {:.2} | {:.2} |\n", p.model(), m.delvto * 1e3, m.factuo * 100.0));
    }
    r.push_str("\nsigma of one unit's ID = sqrt((gm/ID delvto)^2 + factuo^2) / sqrt(W L segments); a 1:1 output carries sqrt(2) of it.\n");
    for z in arrays {
        let f = &z.chosen;
        let u = &f.unit;
        r.push_str(&format!("\n## {} ({}, {})\n\n", z.name, z.polarity.model(), z.ratio));
        r.push_str("| W (um) | finger W (um) | L (um) | segments | gate area (um^2) | drawn area (um^2) |\n|---|---|---|---|---|---|\n");
        r.push_str(&format!(
            "| {} | {} | {} | {} | {:.1} | {:.1} |\n\n",
            u.w,
            u.finger_w(),
            u.l,
            u.segments,
            u.w * u.l * u.segments as f64,
            f.area_um2
        ));
        r.push_str("| figure at tt 27 degC, i_unit | value | limit |\n|---|---|---|\n");
        r.push_str(&format!("| gm/ID of a finger (1/V) | {:.2} | |\n", f.gm_id));
        r.push_str(&format!("| IC of a finger | {:.4} | |\n", f.ic_typ));
        r.push_str(&format!("| sigma of a 1:1 output, VT part (%) | {:.4} | |\n", f.vt_pct));
        r.push_str(&format!("| sigma of a 1:1 output, beta part (%) | {:.4} | |\n", f.beta_pct));
        r.push_str(&format!("| sigma of a 1:1 output (%) | {:.4} | {} |\n\n", f.sigma_pct, s.sigma_max_pct));
        r.push_str(&format!("| corner | current (nA) | IC | margin to {} |\n|---|---|---|---|\n", s.ic_max));
        for (p, t, ic) in &f.ic {
            let i = s.current(p, *t).map_or(f64::NAN, |i| i * 1e9);
            r.push_str(&format!("| {p} {t} degC | {i:.1} | {ic:.4} | {:.4} |\n", s.ic_max - ic));
        }
        let (w, at) = f.worst_ic();
        r.push_str(&format!("\nThe highest IC is {w:.4}, at {at}. {} candidates were checked.\n\n", z.tried));
        r.push_str("Per construction, the narrowest unit that meets both bounds and the bound that the next narrower width misses:\n\n");
        r.push_str("| construction | W (um) | drawn area (um^2) | sigma (%) | highest IC | held by |\n|---|---|---|---|---|---|\n");
        for row in &z.rows {
            match (&row.chosen, &row.widest) {
                (Some(c), _) => r.push_str(&format!(
                    "| {} | {} | {:.1} | {:.3} | {:.4} | {} |\n",
                    row.construction,
                    c.unit.w,
                    c.area_um2,
                    c.sigma_pct,
                    c.worst_ic().0,
                    row.held_by
                )),
                (None, Some(c)) => r.push_str(&format!("| {} | none up to {} | | | | {} |\n", row.construction, c.unit.w, row.held_by)),
                (None, None) => r.push_str(&format!("| {} | none tried | | | | |\n", row.construction)),
            }
        }
    }
    r
}
