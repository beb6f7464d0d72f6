//! The first-order sizer: lowpass1, the thesis's figure 4.2 in nMOS with matched level
//! shifts and cascodes (docs/sizer.md gives the equations; docs/lowpass1.md the circuit).
//!
//! Variables: the input/output group's W and L (MIN, MOUT, their cascodes MCI, MCO and the
//! pin mirrors' lower devices, which copy them), the width of MSH2 (the shift of M2's
//! diode, which sets M2's VDS and T2's headroom), and the side of the square state
//! capacitor C1. The other devices keep the sizes the design file gives. For each length
//! and MSH2 width of the specification's lists, the width is the least that keeps IC <=
//! ic_max at every corner, and C1 the least that puts the pole at fc at the first corner;
//! the point is drawn by the tiler and kept if every bound holds at every corner. The
//! smallest drawn area wins.

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

use super::fingerprint;
use super::kitcap::Cmim;
use super::mismatch::Mismatch;
use super::budget::BudgetFigures;
use super::sizing::{Margin, Prediction, Sizing};
use crate::design::Design;
use crate::gmid::isolbox::Junction;
use crate::gmid::stack::StackTable;
use crate::gmid::table::{file_name, ut, width_file_name, Table, WidthTable};
use crate::layout::block;

/// The range of pole frequency and unit current that the sizer takes (architecture, section 11).
pub const FC_RANGE_HZ: (f64, f64) = (25e3, 400e3);
pub const I_RANGE_A: (f64, f64) = (25e-9, 200e-9);

/// The unit current: a value, or "free" for the sizer to choose.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(untagged)]
pub enum UnitCurrent {
    Fixed(f64),
    Named(String),
}

/// The specification: the design file's [sizing] table.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Spec {
    /// Target pole at the first corner, Hz.
    pub fc_hz: f64,
    /// The unit current I01 = I02 = the DC input bias, A, or "free".
    pub i_unit: UnitCurrent,
    /// The unit current at which the design file's fixed sizes (given as "W*k_i") and the
    /// bias settings are stated, A. At another unit current both scale with it.
    pub i_drawn: f64,
    /// Step of the unit currents tried when it is free, A.
    #[serde(default = "default_i_step")]
    pub i_step: f64,
    /// Largest inversion coefficient of a translinear or output device.
    pub ic_max: f64,
    /// VDS - 4 UT that every saturated device keeps, V.
    pub vds_margin: f64,
    /// Least gate voltage of MIN at the least input current of any setting, V.
    pub gate_min: f64,
    /// Lowest IOUT voltage of the stated range, V.
    pub iout_min: f64,
    pub vdd: f64,
    /// Area budget of the block, um^2.
    pub area_max_um2: f64,
    /// Least ratio of a parasitic pole in the loop to fc.
    pub pole_ratio_min: f64,
    /// Candidate constructions of the loop devices, [segments, segment length in um]; when
    /// not given, every nMOS construction that designs/gmid.toml sweeps.
    #[serde(default)]
    pub loops: Option<Vec<(u32, f64)>>,
    /// Candidate widths of the followers MSH1 and MSHO at i_drawn, um.
    #[serde(default)]
    pub w_sh: Option<Vec<f64>>,
    /// Candidate widths of MSH2, the level shift of M2's diode, at i_drawn, um.
    #[serde(default)]
    pub w_sh2: Option<Vec<f64>>,
    /// Candidate widths of MB2, MSH2's bias sink (a mirror of the 12 um IF2 diode), at
    /// i_drawn, um.
    #[serde(default)]
    pub w_b2: Option<Vec<f64>>,
    /// Widths are rounded up to this, um.
    pub w_step: f64,
    /// (process, temperature) pairs; the first sets fc.
    pub corners: Vec<(String, i32)>,
    /// The benches' bias settings other than the nominal one, at i_drawn; every translinear
    /// and output device keeps IC <= ic_max at each (design review R16).
    #[serde(default, rename = "setting")]
    pub settings: Vec<Setting>,
    /// The second-order block's budget, reported for the chosen cell.
    #[serde(default)]
    pub budget: Option<super::budget::Budget>,
    /// The budget's supply and sigma are bounds: set where the unit current was free.
    #[serde(skip)]
    pub budget_binds: bool,
}

fn default_i_step() -> f64 { 5e-9 }

/// Follower widths tried when the design file gives none, um at i_drawn.
pub const W_SH_DEFAULT: [f64; 3] = [1.0, 2.0, 4.0];
/// MSH2 widths tried when the design file gives none, um at i_drawn.
pub const W_SH2_DEFAULT: [f64; 4] = [0.5, 0.75, 1.0, 1.5];
/// MB2 widths tried when the design file gives none, um at i_drawn: MSH2's current a
/// quarter, a half or the whole of I02.
pub const W_B2_DEFAULT: [f64; 3] = [3.0, 6.0, 12.0];

/// One bias setting of the benches: the input bias and the two bias currents, A.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Setting {
    pub name: String,
    pub iin: f64,
    pub i01: f64,
    pub i02: f64,
}

impl Setting {
    /// Currents of MIN, M2, M3 and MOUT: IIN, I02, I01 and IIN I02 / I01.
    pub fn loop_currents(&self) -> [f64; 4] { [self.iin, self.i02, self.i01, self.iin * self.i02 / self.i01] }
}

impl Spec {
    pub fn from_design(d: &Design) -> Result<Spec> {
        let v = d.sizing.clone().ok_or_else(|| anyhow!("block {} has no [sizing] table", d.name))?;
        let s: Spec = v.try_into().map_err(|e| anyhow!("garbled [sizing] table: {e}"))?;
        let pos = |x: f64| x.is_finite() && x > 0.0;
        if !(pos(s.fc_hz) && pos(s.i_drawn) && pos(s.i_step) && pos(s.ic_max) && pos(s.vdd) && pos(s.area_max_um2) && pos(s.pole_ratio_min) && pos(s.w_step)) {
            bail!("[sizing]: fc_hz, i_drawn, i_step, ic_max, vdd, area_max_um2, pole_ratio_min and w_step must be positive");
        }
        let (f0, f1) = FC_RANGE_HZ;
        if !(s.fc_hz >= f0 && s.fc_hz <= f1) {
            bail!("[sizing]: fc_hz = {} kHz is outside the sizer's range of {} to {} kHz", s.fc_hz / 1e3, f0 / 1e3, f1 / 1e3);
        }
        match &s.i_unit {
            UnitCurrent::Fixed(i) => {
                let (i0, i1) = I_RANGE_A;
                if !(*i >= i0 && *i <= i1) {
                    bail!("[sizing]: i_unit = {} nA is outside the sizer's range of {} to {} nA", i * 1e9, i0 * 1e9, i1 * 1e9);
                }
            }
            UnitCurrent::Named(n) if n == "free" => {}
            UnitCurrent::Named(n) => bail!("[sizing]: i_unit = '{n}' is neither a current in A nor \"free\""),
        }
        if s.ic_max >= 1.0 {
            bail!("[sizing]: ic_max = {} is not weak inversion; the log-domain equations need it well under 1", s.ic_max);
        }
        if s.iout_min >= s.vdd {
            bail!("[sizing]: iout_min = {} V is not under vdd = {} V", s.iout_min, s.vdd);
        }
        if s.corners.is_empty() {
            bail!("[sizing]: corners must name at least one (process, temperature)");
        }
        for (name, list) in [("w_sh", &s.w_sh), ("w_sh2", &s.w_sh2), ("w_b2", &s.w_b2)] {
            if let Some(l) = list {
                if l.is_empty() || !l.iter().all(|&w| pos(w)) {
                    bail!("[sizing]: {name} must list positive widths");
                }
            }
        }
        if let Some(l) = &s.loops {
            if l.is_empty() || !l.iter().all(|&(n, len)| (1..=crate::design::MAX_SEGMENTS).contains(&n) && pos(len)) {
                bail!("[sizing]: loops must list [segments, length] pairs, 1 to {} segments of a positive length", crate::design::MAX_SEGMENTS);
            }
        }
        for (k, st) in s.settings.iter().enumerate() {
            if st.name.is_empty() || st.name == "nominal" || s.settings[..k].iter().any(|o| o.name == st.name) {
                bail!("[sizing]: setting '{}' is empty, repeated or named nominal", st.name);
            }
            if !(pos(st.iin) && pos(st.i01) && pos(st.i02)) {
                bail!("[sizing]: setting {}: iin, i01 and i02 must be positive", st.name);
            }
        }
        if let Some(b) = &s.budget {
            b.validate()?;
        }
        Ok(s)
    }

    /// The unit current: the given one, or i_drawn for a free one (before it is chosen).
    pub fn i(&self) -> f64 {
        match self.i_unit {
            UnitCurrent::Fixed(i) => i,
            UnitCurrent::Named(_) => self.i_drawn,
        }
    }

    pub fn is_free(&self) -> bool { matches!(self.i_unit, UnitCurrent::Named(_)) }

    /// The unit currents tried: the given one, or the range in steps of i_step.
    pub fn currents(&self) -> Vec<f64> {
        match self.i_unit {
            UnitCurrent::Fixed(i) => vec![i],
            UnitCurrent::Named(_) => grid(I_RANGE_A.0, I_RANGE_A.1, self.i_step),
        }
    }

    /// The specification at unit current `i`: the settings scaled from i_drawn.
    pub fn at_unit(&self, i: f64) -> Spec {
        let k = i / self.i_drawn;
        let mut s = self.clone();
        s.budget_binds = self.budget_binds || self.is_free();
        s.i_unit = UnitCurrent::Fixed(i);
        for st in &mut s.settings {
            st.iin *= k;
            st.i01 *= k;
            st.i02 *= k;
        }
        s
    }

    /// The nominal setting (I01 = I02 = IIN = the unit current), then the others.
    pub fn all_settings(&self) -> Vec<Setting> {
        let i = self.i();
        let mut v = vec![Setting { name: "nominal".into(), iin: i, i01: i, i02: i }];
        v.extend(self.settings.iter().cloned());
        v
    }
}

/// lo, lo + step, ... up to hi (within a part in 10^6 of a step).
pub fn grid(lo: f64, hi: f64, step: f64) -> Vec<f64> {
    let n = ((hi - lo) / step + 1e-6).floor() as usize;
    (0..=n).map(|k| lo + k as f64 * step).collect()
}

/// The devices the equations name, with their sizes in um and currents in A.
#[derive(Debug, Clone, Copy)]
pub struct Dev {
    pub w: f64,
    pub l: f64,
    pub segments: u32,
}

/// What the sizer reads from the kit and the tables.
pub struct Kit {
    /// Table of sg13_lv_nmos and sg13_lv_pmos per (process, temperature).
    pub nmos: BTreeMap<(String, i32), Table>,
    pub pmos: BTreeMap<(String, i32), Table>,
    /// Width tables of sg13_lv_nmos and sg13_lv_pmos per (process, temperature).
    pub nmos_w: BTreeMap<(String, i32), WidthTable>,
    pub pmos_w: BTreeMap<(String, i32), WidthTable>,
    /// The kit's mismatch parameters.
    pub mm_n: Mismatch,
    pub mm_p: Mismatch,
    /// Table files read, with fingerprints.
    pub files: Vec<(String, String)>,
    pub junction: BTreeMap<String, Junction>,
    pub cmim: Cmim,
    /// Stack tables per (device, segments, segment length in nm, process, temperature).
    pub stacks: BTreeMap<(String, u32, i64, String, i32), StackTable>,
    /// For a specification with a budget: rppd, and the nMOS tables at tt, ss and ff at 27
    /// degC and the budget's hot temperature.
    pub rppd: Option<super::budget::Rppd>,
    pub budget_nmos: BTreeMap<(String, i32), Table>,
}

/// Gate overlap of sg13_lv_nmos per um of width at each of source and drain, F/um: PSP's
/// Cgdol of XMSH1 (1.22 fF at W = 2 um, tt 27 degC) in tests/cases/sizer/shift_admittance.sp.
/// The gm/ID tables hold the intrinsic capacitances only.
pub const OVERLAP_F_PER_UM: f64 = 0.61e-15;

/// The devices whose operating points the sizer reads.
pub const READ: [&str; 18] = ["MIN", "MCI", "MSH1", "M2", "MC2", "MSH2", "M3", "MC3", "MSHO", "MCO", "MOUT", "MF3", "MF3D", "MPB1", "MF1", "MF1D", "MF2D", "MB2"];

/// A stacked construction that the sizer reads: device, segments, segment length (um).
pub type StackKind = (String, u32, f64);

/// Placeholder values of the sizer's variables, for reading a design file before sizing.
pub fn placeholder() -> BTreeMap<String, f64> { VARS.iter().map(|v| (v.to_string(), 1.0)).collect() }

/// The loop constructions the search tries: the specification's list, or every nMOS
/// construction that designs/gmid.toml sweeps (single devices up to 10 um and each stack).
pub fn loop_candidates(root: &Path, spec: &Spec) -> Result<Vec<(u32, f64)>> {
    if let Some(l) = &spec.loops {
        return Ok(l.clone());
    }
    let input = crate::gmid::sweep::Input::load(&root.join("designs/gmid.toml"))?;
    let mut out: Vec<(u32, f64)> = input.lengths_um.iter().filter(|&&l| l <= 10.0).map(|&l| (1, l)).collect();
    out.extend(input.stacks.iter().filter(|s| s.device == crate::gmid::stack::NMOS).map(|s| (s.segments as u32, s.l_um)));
    Ok(out)
}

/// The stacked constructions among the devices the sizer reads: the fixed ones of the
/// design file `text` and the loop's candidates.
pub fn stack_kinds(text: &str, loops: &[(u32, f64)]) -> Result<Vec<StackKind>> {
    let mut out: Vec<StackKind> = Vec::new();
    for x in Design::parse_with(text, &placeholder())?.devices.iter().filter(|x| x.segments() > 1 && READ.contains(&x.name.as_str())) {
        let k = (x.kind.model().to_string(), x.segments(), x.l);
        if !out.contains(&k) {
            out.push(k);
        }
    }
    for &(n, l) in loops.iter().filter(|(n, _)| *n > 1) {
        let k = ("sg13_lv_nmos".to_string(), n, l);
        if !out.contains(&k) {
            out.push(k);
        }
    }
    Ok(out)
}

fn length_key(l_um: f64) -> i64 { (l_um * 1000.0).round() as i64 }

impl Kit {
    /// The table of a stacked device; None for a single device.
    pub fn stack(&self, x: Dev, device: &str, process: &str, temp_c: i32) -> Result<Option<&StackTable>> {
        if x.segments <= 1 {
            return Ok(None);
        }
        self.stacks
            .get(&(device.to_string(), x.segments, length_key(x.l), process.to_string(), temp_c))
            .map(Some)
            .ok_or_else(|| anyhow!("no table of a stack of {} {device} segments of {} um at {process} {temp_c} degC", x.segments, x.l))
    }
}

impl Kit {
    /// The tables under root/tables for the specification's corners (with those of each
    /// stacked construction of the design file `text`), tables/isolbox.csv, and cap_cmim at
    /// cap_typ from the kit's model files.
    pub fn load(root: &Path, text: &str, spec: &Spec, models: &Path) -> Result<Kit> {
        let kinds = stack_kinds(text, &loop_candidates(root, spec)?)?;
        let mut nmos = BTreeMap::new();
        let mut pmos = BTreeMap::new();
        let mut nmos_w = BTreeMap::new();
        let mut pmos_w = BTreeMap::new();
        let mut files = Vec::new();
        for (p, t) in &spec.corners {
            for (dev, map) in [("sg13_lv_nmos", &mut nmos), ("sg13_lv_pmos", &mut pmos)] {
                let rel = format!("tables/{}", file_name(dev, p, *t));
                let path = root.join(&rel);
                let table = Table::read(&path)?;
                files.push((rel, fingerprint(&std::fs::read(&path)?)));
                map.insert((p.clone(), *t), table);
            }
            for (dev, map) in [("sg13_lv_nmos", &mut nmos_w), ("sg13_lv_pmos", &mut pmos_w)] {
                let rel = format!("tables/{}", width_file_name(dev, p, *t));
                let path = root.join(&rel);
                map.insert((p.clone(), *t), WidthTable::read(&path)?);
                files.push((rel, fingerprint(&std::fs::read(&path)?)));
            }
        }
        let iso = root.join("tables/isolbox.csv");
        files.push(("tables/isolbox.csv".into(), fingerprint(&std::fs::read(&iso).with_context(|| format!("reading {}", iso.display()))?)));
        let junction = crate::gmid::isolbox::read_csv(&iso)?.into_iter().map(|j| (j.corner.clone(), j)).collect();
        let cmim = super::kitcap::read(models, "cap_typ")?;
        let mm_n = super::mismatch::read(models, "sg13g2_lv_nmos")?;
        let mm_p = super::mismatch::read(models, "sg13g2_lv_pmos")?;
        let mut stacks = BTreeMap::new();
        for (device, segments, l) in &kinds {
            for (p, t) in &spec.corners {
                let st = StackTable::load_device(&root.join("tables"), device, *segments as usize, *l, p, *t)?;
                for rel in [file_name(&st.stack.name(), p, *t), width_file_name(&st.stack.name(), p, *t)] {
                    let rel = format!("tables/{rel}");
                    files.push((rel.clone(), fingerprint(&std::fs::read(root.join(&rel))?)));
                }
                stacks.insert((device.clone(), *segments, length_key(*l), p.clone(), *t), st);
            }
        }
        let mut budget_nmos = BTreeMap::new();
        let mut rppd = None;
        if let Some(b) = &spec.budget {
            rppd = Some(super::budget::read_rppd(models)?);
            for p in ["tt", "ss", "ff"] {
                for t in [27, b.temp_hot] {
                    let rel = format!("tables/{}", file_name("sg13_lv_nmos", p, t));
                    let path = root.join(&rel);
                    budget_nmos.insert((p.to_string(), t), Table::read(&path)?);
                    if !files.iter().any(|(f, _)| *f == rel) {
                        files.push((rel, fingerprint(&std::fs::read(&path)?)));
                    }
                }
            }
        }
        Ok(Kit { nmos, pmos, nmos_w, pmos_w, mm_n, mm_p, files, junction, cmim, stacks, rppd, budget_nmos })
    }
}

/// Everything predicted at one corner for one candidate.
#[derive(Debug, Clone)]
pub struct CornerFigures {
    pub process: String,
    pub temp_c: i32,
    /// Inversion coefficient of MIN, M2, M3, MOUT at each setting, nominal first.
    pub ic: Vec<(String, [f64; 4])>,
    /// Predicted small-signal gain error at each setting from the gm/ID of MOUT and MIN at
    /// their own currents, dB: 20 log10 of (gm/ID of MOUT over gm/ID of MIN).
    pub gain_err_gmid_db: Vec<(String, f64)>,
    /// VDS of MIN, M2, M3, MOUT, V.
    pub vds_loop: [f64; 4],
    /// Smallest VDS - (4 UT + margin) over the saturated devices, V, and which.
    pub vds_margin: (f64, String),
    /// Predicted gain error from the loop's VDS differences, dB (design review R12).
    pub gain_err_vds_db: f64,
    /// Capacitance on the state node, F, and its parts.
    pub c_node: f64,
    pub c_junction: f64,
    /// n UT of M3 at its operating point, V.
    pub nut: f64,
    pub fc_hz: f64,
    pub fc_low_hz: f64,
    /// The parasitic pole at IIN, Hz.
    pub pole_iin_hz: f64,
    /// What MSH1's gate adds at IIN, bootstrapped, F (design review R13).
    pub c_in_msh1: f64,
    /// The followers' bias and MSH2's current, A.
    pub i_fvf: f64,
    pub i_sh2: f64,
    /// MIN's gate voltage at the least input current of any setting, V.
    pub gate_low: f64,
    /// Predicted node voltages, V.
    pub nodes: BTreeMap<&'static str, f64>,
    /// Predicted standard deviation of the DC gain from mismatch, dB.
    pub gain_sigma_db: f64,
}

/// The sizes of the named devices in a resolved design.
fn dev(d: &Design, name: &str) -> Result<Dev> {
    let x = d.devices.iter().find(|x| x.name == name).ok_or_else(|| anyhow!("lowpass1's sizer needs a device {name}"))?;
    Ok(Dev { w: x.w, l: x.l, segments: x.segments() })
}

/// The drain voltage used for a table lookup: the predicted one, held inside the table.
fn clamp_vds(t: &Table, v: f64) -> f64 {
    let vs = t.vds_values();
    v.clamp(vs[0], vs[vs.len() - 1])
}

/// The figures of a resolved design at one corner.
pub fn figures(d: &Design, spec: &Spec, kit: &Kit, process: &str, temp_c: i32) -> Result<CornerFigures> {
    let key = (process.to_string(), temp_c);
    let tn = kit.nmos.get(&key).ok_or_else(|| anyhow!("no nMOS table at {process} {temp_c} degC"))?;
    let tp = kit.pmos.get(&key).ok_or_else(|| anyhow!("no pMOS table at {process} {temp_c} degC"))?;
    let tw = kit.nmos_w.get(&key).ok_or_else(|| anyhow!("no nMOS width table at {process} {temp_c} degC"))?;
    let i = spec.i();
    let u = ut(temp_c as f64);
    let names = READ;
    let mut sz = BTreeMap::new();
    for n in names {
        sz.insert(n, dev(d, n)?);
    }
    // VGS of an nMOS carrying `id` at drain voltage `vds` (bulk on source: the tables).
    // The device at its width: the table's curve through the width table's factor.
    // A stack reads its own table.
    let stack_of = |x: Dev| -> Result<Option<&StackTable>> { kit.stack(x, "sg13_lv_nmos", process, temp_c) };
    let at = |n: &str, id: f64, vds: f64| -> Result<crate::gmid::interp::Point> {
        let x = sz[n];
        match stack_of(x)? {
            Some(st) => st.at_device(x.w, clamp_vds(&st.table, vds), id),
            None => tn.at_device(tw, x.l, x.w, clamp_vds(tn, vds), id),
        }
        .with_context(|| format!("{n} at {process} {temp_c} degC"))
    };
    let vgs = |n: &str, id: f64, vds: f64| -> Result<f64> { Ok(at(n, id, vds)?.vgs_v) };
    // A diode-connected device sits at VDS = VGS. Under a few UT it leaves saturation: in
    // weak inversion its current falls by 1 - exp(-VDS/UT), so it needs the density of id
    // over that factor (MC2 at ff 85 degC sits near 15 mV). Solved by damped iteration.
    let triode = |v: f64| 1.0 - (-(v.max(1e-3)) / u).exp();
    let diode = |n: &str, id: f64| -> Result<f64> {
        let mut v = vgs(n, id, 0.3)?;
        for _ in 0..30 {
            let t = if v < 4.0 * u { triode(v) } else { 1.0 };
            v = 0.5 * v + 0.5 * vgs(n, id / t, v)?;
        }
        Ok(v)
    };
    // The current of a saturated device at a gate voltage: bisection in ln ID, 60 steps.
    let current_at = |n: &str, v: f64, vds: f64| -> Result<f64> {
        let (mut lo, mut hi) = ((1e-12f64).ln(), (2e-6f64).ln());
        for _ in 0..60 {
            let mid = 0.5 * (lo + hi);
            if vgs(n, mid.exp(), vds)? < v { lo = mid } else { hi = mid }
        }
        Ok((0.5 * (lo + hi)).exp())
    };
    // The followers' bias: MPB1 mirrors the IF3 diode MF3D at its own width, at VSD 0.6 V.
    let pmos_vsg = |n: &str, id: f64, vsd: f64| -> Result<f64> {
        let x = sz[n];
        let tp_w = kit.pmos_w.get(&key).ok_or_else(|| anyhow!("no pMOS width table at {process} {temp_c} degC"))?;
        Ok(match kit.stack(x, "sg13_lv_pmos", process, temp_c)? {
            Some(st) => st.at_device(x.w, clamp_vds(&st.table, vsd), id)?.vgs_v,
            None => tp.at_device(tp_w, x.l, x.w, clamp_vds(tp, vsd), id)?.vgs_v,
        })
    };
    let vsg_f3d = pmos_vsg("MF3D", i, 0.3)?;
    let vsg_f3d = pmos_vsg("MF3D", i, vsg_f3d)?;
    let i_fvf = {
        let (mut lo, mut hi) = ((1e-12f64).ln(), (2e-6f64).ln());
        for _ in 0..60 {
            let mid = 0.5 * (lo + hi);
            if pmos_vsg("MPB1", mid.exp(), 0.6)? < vsg_f3d { lo = mid } else { hi = mid }
        }
        (0.5 * (lo + hi)).exp()
    };
    // A shunt's VGS: a stack read as one device of its whole length (the tables hold no
    // stack of its segments), at its drain voltage.
    let shunt_vgs = |n: &str, id: f64, vds: f64| -> Result<f64> {
        let x = d.devices.iter().find(|x| x.name == n).ok_or_else(|| anyhow!("lowpass1's sizer needs a device {n}"))?;
        let l = x.l * x.segments() as f64;
        Ok(tn.at_device(tw, l, x.w, clamp_vds(tn, vds), id).with_context(|| format!("{n} at {process} {temp_c} degC"))?.vgs_v)
    };
    // Five passes: drain voltages guessed at 0.3 V, then taken from the pass before.
    let mut vd: BTreeMap<&str, f64> = names.iter().map(|n| (*n, 0.3)).collect();
    let mut nodes = BTreeMap::new();
    let mut i_sh2 = 0.0;
    for _ in 0..5 {
        // The pin diodes MF1D and MF2D sit at VDS = VGS. MB2, on MF2D's gate but saturated
        // at VDS = G3, sinks what its own size draws there, and MSH2 carries that.
        let f1m = diode("MF1D", i)?;
        let f2m = diode("MF2D", i)?;
        i_sh2 = current_at("MB2", f2m, vd["MB2"])?;
        let g1 = vgs("MIN", i, vd["MIN"])?;
        let iin = g1 + vgs("MSH1", i_fvf, vd["MSH1"])?;
        let yi = iin - diode("MCI", i)?;
        let g3 = iin + vgs("M2", i, vd["M2"])?;
        let t2 = g3 + vgs("MSH2", i_sh2, vd["MSH2"])?;
        let y2 = t2 - diode("MC2", i)?;
        let n5 = g3 - vgs("M3", i, vd["M3"])?;
        let y3 = t2 - vgs("MC3", i, vd["MC3"])?;
        let g4 = n5 - vgs("MSHO", i_fvf, vd["MSHO"])?;
        let yo = n5 - vgs("MCO", i, vd["MCO"])?;
        vd.insert("MIN", yi);
        vd.insert("MCI", iin - yi);
        vd.insert("M2", y2 - iin);
        vd.insert("MC2", t2 - y2);
        vd.insert("M3", y3 - n5);
        vd.insert("MC3", spec.vdd - y3);
        vd.insert("MOUT", yo);
        vd.insert("MCO", spec.iout_min - yo);
        vd.insert("MSH2", spec.vdd - g3);
        vd.insert("MB2", g3);
        // The followers' drains: X1 and XO sit at the shunts' VGS at the followers' bias.
        let x1 = shunt_vgs("MPD1", i_fvf, g1)?;
        let xo = shunt_vgs("MPDO", i_fvf, g4)?;
        vd.insert("MSH1", x1 - g1);
        vd.insert("MSHO", xo - g4);
        // The pin mirrors' inner nodes: their diodes' VGS; the cascodes hold F1E and F2E
        // there. The pins sit one upper diode (MF1CD, MF2CD) over F1M and F2M.
        let upper = |n: &str, id: f64| -> Result<f64> { let v = shunt_vgs(n, id, 0.3)?; shunt_vgs(n, id, v) };
        let if1 = f1m + upper("MF1CD", i)?;
        let if2 = f2m + upper("MF2CD", i)?;
        nodes = BTreeMap::from([
            ("G1", g1), ("IIN", iin), ("YI", yi), ("G3", g3), ("T2", t2), ("Y2", y2), ("N5", n5), ("Y3", y3), ("G4", g4), ("YO", yo),
            ("F1M", f1m), ("F1E", f1m), ("IF1", if1), ("F2M", f2m), ("F2E", f2m), ("IF2", if2),
        ]);
    }
    let iin_least = spec.all_settings().iter().map(|st| st.iin).fold(f64::MAX, f64::min);
    let gate_low = vgs("MIN", iin_least, vd["MIN"])?;
    let ic = |n: &str, id: f64| -> Result<f64> {
        let x = sz[n];
        Ok(match stack_of(x)? {
            Some(st) => id / (st.ispec() * st.squares(x.w)),
            None => id / (tn.ispec(x.l)? * x.w / x.l),
        })
    };
    let mut ics = Vec::new();
    let mut gain_err_gmid_db = Vec::new();
    for st in spec.all_settings() {
        let c = st.loop_currents();
        ics.push((st.name.clone(), [ic("MIN", c[0])?, ic("M2", c[1])?, ic("M3", c[2])?, ic("MOUT", c[3])?]));
        // The small-signal gain is gm(MOUT) / gm(MIN) at their DC currents, IOUT / IIN times
        // the ratio of their gm/ID: under 1 where MOUT runs at the higher density.
        let g_out = at("MOUT", c[3], vd["MOUT"])?.gm_id;
        let g_in = at("MIN", c[0], vd["MIN"])?.gm_id;
        gain_err_gmid_db.push((st.name.clone(), 20.0 * (g_out / g_in).log10()));
    }
    // Saturation: VDS >= 4 UT + margin for the loop devices, the cascodes that are not
    // diodes, the followers, and the pMOS source XMF3 under T2.
    let need = 4.0 * u + spec.vds_margin;
    let mut worst = (f64::MAX, String::new());
    // The pin mirrors' cascodes: MF1C from N5 down to F1E, MF2C from IIN down to F2E.
    vd.insert("MF1C", nodes["N5"] - nodes["F1E"]);
    vd.insert("MF2C", nodes["IIN"] - nodes["F2E"]);
    for n in ["MIN", "M2", "M3", "MOUT", "MC3", "MCO", "MF1C", "MF2C", "MSH1", "MSHO"] {
        let m = vd[n] - need;
        if m < worst.0 {
            worst = (m, n.to_string());
        }
    }
    let m = (spec.vdd - nodes["T2"]) - need;
    if m < worst.0 {
        worst = (m, "MF3".to_string());
    }
    // Gain error from the loop's drain voltages: ID = Is exp(VGS/(n UT)) f(VDS), so
    // IOUT = IIN I02/I01 * f(M3) f(MOUT) / (f(MIN) f(M2)). f from the table at the
    // device's VGS, relative to VDS = 0.3 V.
    let f = |n: &str| -> Result<f64> {
        // Same current at two drain voltages: the VGS difference, as a current factor.
        let dv = vgs(n, i, 0.3)? - vgs(n, i, vd[n])?;
        Ok((at(n, i, vd[n])?.gm_id * dv).exp())
    };
    let gain_err_vds_db = 20.0 * ((f("M3")? * f("MOUT")?) / (f("MIN")? * f("M2")?)).log10();
    // The state node: C1, M3's well junction at VR = VDD - V(N5), and the gates on N5.
    let c1 = d.devices.iter().find(|x| x.name == "C1").ok_or_else(|| anyhow!("lowpass1's sizer needs the capacitor C1"))?;
    let c_mim = kit.cmim.capacitance(c1.w, c1.l) * c1.units() as f64;
    let j = kit.junction.get(process).ok_or_else(|| anyhow!("tables/isolbox.csv has no corner {process}"))?;
    let (a, p) = well_hole(sz["M3"])?;
    let c_junction = j.capacitance(a, p, spec.vdd - nodes["N5"]);
    let cgg = |n: &str, id: f64| -> Result<f64> { Ok(at(n, id, vd[n])?.cgg_w * sz[n].w) };
    // A follower in its FVF (design review R13): its drain X1 stays put, so Cgd and the
    // drain overlap count whole; its source and bulk follow the gate but for the share
    // gds / (gm + gds) that its finite output resistance leaves, and the rest of Cgg with the
    // source overlap counts by that share. The tables hold PSP's intrinsic capacitances, so
    // the overlaps are added here. MCO's source does not follow N5 (its VGS moves with IOUT),
    // so all of its Cgg and both overlaps count.
    // The follower is read at its VDS but not under the table's 0.2 V: between 0.1 and 0.2 V
    // the linear interpolation carries the triode tail of gds and Cgd, which at the
    // followers' 160 to 200 mV is long gone (exp(-VDS/UT) under 0.2 %).
    let c_follower = |n: &str, id: f64| -> Result<f64> {
        let p = at(n, id, vd[n].max(0.2))?;
        let lag = p.gds_id / (p.gm_id + p.gds_id);
        Ok(((p.cgd_w + OVERLAP_F_PER_UM) + (p.cgg_w - p.cgd_w + OVERLAP_F_PER_UM) * lag) * sz[n].w)
    };
    let c_node = c_mim + c_junction + c_follower("MSHO", i_fvf)? + cgg("MCO", i)? + 2.0 * OVERLAP_F_PER_UM * sz["MCO"].w;
    let gm_id_m3 = |id: f64| -> Result<f64> { Ok(at("M3", id, vd["M3"])?.gm_id) };
    let nut = 1.0 / gm_id_m3(i)?;
    let fc_hz = i / (2.0 * PI * c_node * nut);
    let fc_low_hz = (i / 4.0) / (2.0 * PI * c_node / gm_id_m3(i / 4.0)?);
    // The pole at IIN: 1/gm of the input side over M2's well junction and MSH1's gate.
    let (a2, p2) = well_hole(sz["M2"])?;
    let jin = j.capacitance(a2, p2, spec.vdd - nodes["IIN"]);
    let gm_in = i * at("MIN", i, vd["MIN"])?.gm_id;
    let c_in_msh1 = c_follower("MSH1", i_fvf)?;
    // MCI is a diode: its gate-drain overlap is shorted, its gate-source one counts.
    let pole_iin_hz = gm_in / (2.0 * PI * (jin + c_in_msh1 + cgg("MCI", i)? + OVERLAP_F_PER_UM * sz["MCI"].w));
    // Mismatch (design review R7): every loop device's VT error shifts VGS(MOUT), so the
    // relative error of IOUT is gm/ID(MOUT) times their root sum; each loop device's beta
    // error counts as its own relative current error scaled by gm/ID(MOUT) / gm/ID(device);
    // the gain's bias ratio I02/I01 adds the 1:1 pin mirrors MF1/MF1D (nMOS) and MF3/MF3D
    // (pMOS), each pair sqrt(2) times one device's current error.
    let loop_devs = ["MIN", "MSH1", "M2", "M3", "MSHO", "MOUT"];
    let g_out = at("MOUT", i, vd["MOUT"])?.gm_id;
    let mut var = 0.0;
    for n in loop_devs {
        let x = sz[n];
        // A stack's VT error is its segments' mean: sigma over the whole gate area.
        let a = (x.w * x.l * x.segments as f64).sqrt();
        let id = if n.starts_with("MSH") { i_fvf } else { i };
        let g = at(n, id, vd.get(n).copied().unwrap_or(0.3))?.gm_id;
        var += (g_out * kit.mm_n.delvto / a).powi(2) + (g_out / g * kit.mm_n.factuo / a).powi(2);
    }
    let mf1 = sz["MF1"];
    // MF1 sits at its diode's VDS (its cascode holds it there).
    let g_mf1 = at("MF1", i, nodes["F1E"])?.gm_id;
    var += 2.0 * kit.mm_n.sigma_id(mf1.w, mf1.l * mf1.segments as f64, g_mf1).powi(2);
    let twp = kit.pmos_w.get(&key).ok_or_else(|| anyhow!("no pMOS width table at {process} {temp_c} degC"))?;
    let mf3 = sz["MF3"];
    let g_mf3 = match kit.stack(mf3, "sg13_lv_pmos", process, temp_c)? {
        Some(st) => st.at_device(mf3.w, clamp_vds(&st.table, spec.vdd - nodes["T2"]), i)?.gm_id,
        None => tp.at_device(twp, mf3.l, mf3.w, clamp_vds(tp, spec.vdd - nodes["T2"]), i)?.gm_id,
    };
    var += 2.0 * kit.mm_p.sigma_id(mf3.w, mf3.l * mf3.segments as f64, g_mf3).powi(2);
    let gain_sigma_db = 20.0 / 10f64.ln() * var.sqrt();
    Ok(CornerFigures {
        process: process.into(),
        temp_c,
        ic: ics,
        gain_err_gmid_db,
        vds_loop: [vd["MIN"], vd["M2"], vd["M3"], vd["MOUT"]],
        vds_margin: worst,
        gain_err_vds_db,
        c_node,
        c_junction,
        nut,
        fc_hz,
        fc_low_hz,
        pole_iin_hz,
        c_in_msh1,
        i_fvf,
        i_sh2,
        gate_low,
        nodes,
        gain_sigma_db,
    })
}

/// Area and perimeter (um^2, um) of the isolated p-well that the tiler draws around an
/// nMOS of this size and segment count: the same generator, asked for its hole.
pub fn well_hole(x: Dev) -> Result<(f64, f64)> {
    let (w, l) = ((x.w * 1000.0).round() as i64, (x.l * 1000.0).round() as i64);
    let cell = crate::layout::devices::nmos_iso("probe", w, l, x.segments)?;
    let h = crate::layout::wells::iso_hole(&cell).ok_or_else(|| anyhow!("the isolated well of a {} um / {} um nMOS has no hole", x.w, x.l))?;
    Ok((h.area_nm2() as f64 * 1e-6, 2.0 * (h.width() + h.height()) as f64 * 1e-3))
}

/// The segment count of the translinear loop's devices, which must share one construction
/// (design review R15: a loop that mixes stacks and single devices loses its gain).
pub fn loop_segments(d: &Design) -> Result<u32> {
    let devs = ["MIN", "M2", "M3", "MOUT"].map(|n| dev(d, n));
    let first = devs[0].as_ref().map_err(|e| anyhow!("{e}"))?;
    for (n, x) in ["MIN", "M2", "M3", "MOUT"].iter().zip(&devs) {
        let x = x.as_ref().map_err(|e| anyhow!("{e}"))?;
        if x.segments != first.segments || x.l != first.l {
            bail!("{n} is {} segment(s) of {} um where MIN is {} of {} um: every device of the translinear loop has the same construction", x.segments, x.l, first.segments, first.l);
        }
    }
    Ok(first.segments)
}

/// A SPICE number with its scale suffix: 50n, 1.2u, 100e-9.
fn spice_number(v: &str) -> Result<f64> {
    let v = v.trim().to_ascii_lowercase();
    let (body, scale) = match v.char_indices().find(|(_, c)| c.is_ascii_alphabetic() && *c != 'e') {
        Some((k, _)) => {
            let scale = match &v[k..] {
                "f" => 1e-15,
                "p" => 1e-12,
                "n" => 1e-9,
                "u" => 1e-6,
                "m" => 1e-3,
                "k" => 1e3,
                s => bail!("'{v}': unknown scale '{s}'"),
            };
            (&v[..k], scale)
        }
        None => (v.as_str(), 1.0),
    };
    body.parse::<f64>().map(|x| x * scale).map_err(|_| anyhow!("'{v}' is not a number"))
}

/// The bias settings (IIN, I01, I02) that a bench deck runs: the .param values of iin0, i01
/// and i02, changed by each alterparam, taken at every analysis line (ac, op, tran).
pub fn bench_settings(deck: &str) -> Result<Vec<[f64; 3]>> {
    let names = ["iin0", "i01", "i02"];
    let mut now: [Option<f64>; 3] = [None; 3];
    let mut out: Vec<[f64; 3]> = Vec::new();
    for line in deck.lines().map(str::trim) {
        let assignments: Vec<&str> = if let Some(rest) = line.strip_prefix(".param") {
            rest.split_whitespace().collect()
        } else if let Some(rest) = line.strip_prefix("alterparam") {
            rest.split_whitespace().collect()
        } else {
            if ["ac ", "op", "tran "].iter().any(|a| line == "op" || line.starts_with(a)) {
                let set = now.map(|x| x.ok_or_else(|| anyhow!("an analysis runs before iin0, i01 and i02 are all set")));
                let [a, b, c] = set;
                let v = [a?, b?, c?];
                if !out.contains(&v) {
                    out.push(v);
                }
            }
            continue;
        };
        for a in assignments {
            let (k, v) = a.split_once('=').ok_or_else(|| anyhow!("'{line}': not name=value"))?;
            if let Some(i) = names.iter().position(|n| *n == k.trim()) {
                now[i] = Some(spice_number(v)?);
            }
        }
    }
    Ok(out)
}

/// The variables the first-order sizer sets: the loop's width, segment length and segment
/// count, the followers' and MSH2's widths, C1's side and unit count, and the unit current
/// over i_drawn (k_i), by which every size given as "W*k_i" scales.
pub const VARS: [&str; 9] = ["w_in", "l_in", "n_in", "w_sh", "w_sh2", "w_b2", "c_side", "n_c", "k_i"];

/// The candidate of least area; of equal areas, the first. None for no candidate.
pub fn pick_min<T>(cands: Vec<(f64, T)>) -> Option<(f64, T)> {
    let mut best: Option<(f64, T)> = None;
    for (a, t) in cands {
        if best.as_ref().map_or(true, |(b, _)| a < *b) {
            best = Some((a, t));
        }
    }
    best
}

/// Width (um) that keeps IC <= ic_max for the largest current that a translinear or
/// output device carries at any setting, at length `l` (a stack: `segments` of `l`) at
/// every corner, rounded up to the specification's step.
fn width_for(spec: &Spec, kit: &Kit, segments: u32, l: f64) -> Result<f64> {
    let id = spec.all_settings().iter().flat_map(|s| s.loop_currents()).fold(0.0, f64::max);
    let mut w: f64 = 0.0;
    for ((p, t), tn) in &kit.nmos {
        // Specific current per um of width.
        let per_um = if segments > 1 {
            let st = kit.stack(Dev { w: 1.0, l, segments }, "sg13_lv_nmos", p, *t)?.expect("a stack");
            st.ispec() * st.squares(1.0)
        } else {
            tn.ispec(l)? / l
        };
        w = w.max(id / (spec.ic_max * per_um));
    }
    // The step scales with the unit current, so that a narrow loop keeps its density.
    let step = crate::design::scaled_size(spec.w_step * spec.i() / spec.i_drawn, false);
    Ok((((w / step) - 1e-9).ceil() * step).max(crate::kit::rules::MOS_W_MIN as f64 / 1000.0))
}

/// A candidate checked: its variables, area, figures per corner and every margin.
#[derive(Debug, Clone)]
pub struct Checked {
    pub vars: BTreeMap<String, f64>,
    pub area_um2: f64,
    pub corners: Vec<CornerFigures>,
    pub margins: Vec<Margin>,
    /// The budget of the second-order block, when the specification has one.
    pub budget: Option<BudgetFigures>,
}

impl Checked {
    /// Bounds not met; a margin that is not a number (a figure that could not be
    /// predicted) counts as not met.
    pub fn failed(&self) -> Vec<&Margin> { self.margins.iter().filter(|m| !(m.margin >= 0.0)).collect() }

    /// A candidate that could not be drawn or predicted: one failed bound naming why.
    fn refused(vars: BTreeMap<String, f64>, why: String) -> Checked {
        Checked { vars, area_um2: f64::NAN, corners: vec![], margins: vec![margin(&why, "all", f64::NAN, f64::NAN, true, "")], budget: None }
    }
}

fn margin(bound: &str, corner: &str, value: f64, limit: f64, upper: bool, unit: &str) -> Margin {
    Margin {
        bound: bound.into(),
        corner: corner.into(),
        value,
        limit,
        margin: if upper { limit - value } else { value - limit },
        unit: unit.into(),
    }
}

/// Builds and checks one candidate: the block's own bounds, then the budget's figures. In a
/// specification with a free unit current the budget's supply and sigma are bounds too.
pub fn check(text: &str, spec: &Spec, kit: &Kit, vars: &BTreeMap<String, f64>) -> Result<Checked> {
    let d = Design::parse_with(text, vars)?;
    let area = block::build(&d)?.area_um2();
    let mut corners = Vec::new();
    let mut margins = vec![margin("area", "all", area, spec.area_max_um2, true, "um2")];
    for (p, t) in &spec.corners {
        let f = figures(&d, spec, kit, p, *t)?;
        let c = format!("{p} {t} degC");
        for (setting, ic) in &f.ic {
            for (k, n) in ["MIN", "M2", "M3", "MOUT"].iter().enumerate() {
                let bound = if setting == "nominal" { format!("ic {n}") } else { format!("ic {n} ({setting})") };
                margins.push(margin(&bound, &c, ic[k], spec.ic_max, true, ""));
            }
        }
        margins.push(margin(&format!("vds margin ({})", f.vds_margin.1), &c, f.vds_margin.0 * 1e3, 0.0, false, "mV"));
        margins.push(margin("gate of MIN at the least IIN", &c, f.gate_low * 1e3, spec.gate_min * 1e3, false, "mV"));
        margins.push(margin("pole at IIN / fc", &c, f.pole_iin_hz / f.fc_hz, spec.pole_ratio_min, false, ""));
        corners.push(f);
    }
    let budget = match &spec.budget {
        Some(b) => {
            let bf = super::budget::figures(b, spec, kit, area, &corners)?;
            if spec.is_free() || spec.budget_binds {
                margins.push(margin(&format!("{} supply", b.block), "hot", bf.supply_a * 1e6, b.supply_max * 1e6, true, "uA"));
                margins.push(margin(&format!("{} gain sigma", b.block), "tt", bf.sigma_db, b.sigma_max_db, true, "dB"));
            }
            Some(bf)
        }
        None => None,
    };
    Ok(Checked { vars: vars.clone(), area_um2: area, corners, margins, budget })
}

/// One point of the search: unit current, loop construction, and the shifts' widths at
/// i_drawn.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Choice {
    pub i_unit: f64,
    pub segments: u32,
    pub l_in: f64,
    pub w_sh: f64,
    pub w_sh2: f64,
    pub w_b2: f64,
}

/// The least cap_cmim the tiler draws, F.
fn c_least(kit: &Kit) -> f64 {
    let s = crate::kit::rules::CMIM_MIN_SIDE as f64 / 1000.0;
    kit.cmim.capacitance(s, s)
}

/// Units and side (um) of the least array of equal squares, each within MIM.g, that holds
/// `c` (F); None past MAX_UNITS.
pub fn mim_units(kit: &Kit, c: f64) -> Option<(u32, f64)> { kit.cmim.units_for(c) }

/// Completes a choice (w_in from IC; C1's side and units from the pole at the first corner,
/// three rounds as the node's parasitics follow the sizes) and checks it. A choice that can't
/// be drawn or predicted comes back refused, with the reason as its failed bound.
pub fn candidate(text: &str, spec: &Spec, kit: &Kit, ch: Choice) -> Checked {
    let s = spec.at_unit(ch.i_unit);
    let k = ch.i_unit / spec.i_drawn;
    let mut vars = BTreeMap::from([
        ("k_i".to_string(), k),
        ("n_in".to_string(), ch.segments as f64),
        ("l_in".to_string(), ch.l_in),
        ("w_sh".to_string(), crate::design::scaled_size(ch.w_sh * k, true)),
        ("w_sh2".to_string(), crate::design::scaled_size(ch.w_sh2 * k, true)),
        ("w_b2".to_string(), crate::design::scaled_size(ch.w_b2 * k, true)),
        ("c_side".to_string(), 10.0),
        ("n_c".to_string(), 1.0),
    ]);
    let run = |vars: &mut BTreeMap<String, f64>| -> Result<Option<Checked>> {
        vars.insert("w_in".into(), width_for(&s, kit, ch.segments, ch.l_in)?);
        let (p0, t0) = s.corners[0].clone();
        for _ in 0..3 {
            let d = Design::parse_with(text, vars)?;
            let f = figures(&d, &s, kit, &p0, t0)?;
            let c_need = s.i() / (2.0 * PI * s.fc_hz * f.nut);
            let c1 = d.devices.iter().find(|x| x.name == "C1").ok_or_else(|| anyhow!("the sizer needs the capacitor C1"))?;
            let c_mim = c_need - (f.c_node - kit.cmim.capacitance(c1.w, c1.l) * c1.units() as f64);
            if c_mim < c_least(kit) {
                let m = margin("C1 over the state node's parasitics (pF)", &format!("{p0} {t0} degC"), c_mim * 1e12, c_least(kit) * 1e12, false, "pF");
                return Ok(Some(Checked { vars: vars.clone(), area_um2: f64::NAN, corners: vec![], margins: vec![m], budget: None }));
            }
            let Some((n, side)) = mim_units(kit, c_mim) else {
                bail!("C1 of {:.1} pF needs more than {} units", c_mim * 1e12, crate::design::MAX_UNITS);
            };
            vars.insert("n_c".into(), n as f64);
            vars.insert("c_side".into(), side);
        }
        Ok(None)
    };
    match run(&mut vars) {
        Ok(Some(c)) => c,
        Ok(None) => check(text, &s, kit, &vars).unwrap_or_else(|e| Checked::refused(vars, format!("not drawn or predicted: {e:#}"))),
        Err(e) => Checked::refused(vars, format!("not drawn or predicted: {e:#}")),
    }
}

/// The candidates of the search at one unit current.
fn choices(spec: &Spec, loops: &[(u32, f64)], i: f64) -> Vec<Choice> {
    let w_sh = spec.w_sh.clone().unwrap_or_else(|| W_SH_DEFAULT.to_vec());
    let w_sh2 = spec.w_sh2.clone().unwrap_or_else(|| W_SH2_DEFAULT.to_vec());
    let w_b2 = spec.w_b2.clone().unwrap_or_else(|| W_B2_DEFAULT.to_vec());
    let mut out = Vec::new();
    for &(segments, l_in) in loops {
        for &a in &w_sh {
            for &b in &w_sh2 {
                for &c in &w_b2 {
                    out.push(Choice { i_unit: i, segments, l_in, w_sh: a, w_sh2: b, w_b2: c });
                }
            }
        }
    }
    out
}

/// The feasible candidate of least area among `checked`.
fn best_of(checked: &[Checked]) -> Option<Checked> {
    pick_min(checked.iter().filter(|c| c.failed().is_empty()).map(|c| (c.area_um2, c.clone())).collect()).map(|(_, c)| c)
}

/// The bounds that the candidate with the fewest failures misses; a candidate that was drawn
/// and predicted goes before one that could not be.
fn nearest_miss(checked: &[Checked]) -> String {
    let Some(c) = checked.iter().min_by_key(|c| (c.corners.is_empty(), c.failed().len())) else { return "no candidate was tried".into() };
    c.failed().iter().map(|m| format!("{} at {}: {:.4} against {}", m.bound, m.corner, m.value, m.limit)).collect::<Vec<_>>().join("; ")
}

/// One row of the window of unit current: the chosen construction re-sized at `i_unit`.
#[derive(Debug, Clone, serde::Serialize, serde::Deserialize, PartialEq)]
pub struct WindowRow {
    pub i_unit: f64,
    /// None where the point could not be drawn or predicted.
    pub supply_a: Option<f64>,
    pub sigma_db: Option<f64>,
    /// Least ratio of the pole at IIN to fc over the corners.
    pub pole_ratio: Option<f64>,
    pub area_um2: Option<f64>,
    /// The budget bounds missed (supply, sigma, pole), then the first of the cell's own
    /// bounds that the point misses; inside the window neither of the first three.
    pub misses: Vec<String>,
}

impl WindowRow {
    /// Supply, sigma and the pole rule hold here.
    pub fn inside(&self) -> bool { self.supply_a.is_some() && !self.misses.iter().any(|m| ["supply", "sigma", "pole"].contains(&m.as_str())) }
}

/// The window: at each unit current of the range, the chosen construction and shifts
/// re-sized, and which of supply, sigma and the pole rule it misses.
pub fn window(text: &str, spec: &Spec, kit: &Kit, ch: Choice) -> Vec<WindowRow> {
    let Some(b) = &spec.budget else { return vec![] };
    let mut rows = Vec::new();
    for i in grid(I_RANGE_A.0, I_RANGE_A.1, spec.i_step) {
        let c = candidate(text, spec, kit, Choice { i_unit: i, ..ch });
        let pole = c.corners.iter().map(|f| f.pole_iin_hz / f.fc_hz).fold(f64::NAN, f64::min);
        let (supply, sigma) = c.budget.as_ref().map_or((f64::NAN, f64::NAN), |bf| (bf.supply_a, bf.sigma_db));
        let mut misses = Vec::new();
        if !(supply <= b.supply_max) {
            misses.push("supply".to_string());
        }
        if !(sigma <= b.sigma_max_db) {
            misses.push("sigma".to_string());
        }
        if !(pole >= spec.pole_ratio_min) {
            misses.push("pole".to_string());
        }
        if c.corners.is_empty() {
            misses = c.failed().iter().map(|m| m.bound.clone()).collect();
        } else if let Some(m) = c.failed().iter().find(|m| !m.bound.starts_with("pole") && !m.bound.starts_with(&b.block)) {
            // The cell's own bounds are not the window's, but a row that misses one says so.
            misses.push(format!("cell: {} at {}", m.bound, m.corner));
        }
        let known = |x: f64| Some(x).filter(|x| x.is_finite());
        rows.push(WindowRow { i_unit: i, supply_a: known(supply), sigma_db: known(sigma), pole_ratio: known(pole), area_um2: known(c.area_um2), misses });
    }
    rows
}

/// Sizes the block: the least-area candidate that meets every bound. A free unit current is
/// the least of the range (in steps of i_step) at which some candidate meets every bound and
/// the budget's supply and sigma; the cell's area grows with the unit current (C1 and every
/// width scale with it), so that is the least area.
pub fn size(root: &Path, block: &str, models: &Path) -> Result<(Sizing, Checked)> {
    let (path, text) = Design::text(root, block)?;
    let used = Design::variables(&text)?;
    let want: std::collections::BTreeSet<String> = VARS.iter().map(|s| s.to_string()).collect();
    if used != want {
        bail!("{}: the first-order sizer sets {:?}; the design uses {:?}", path.display(), want, used);
    }
    let d0 = Design::parse_with(&text, &placeholder()).with_context(|| format!("in {}", path.display()))?;
    let spec = Spec::from_design(&d0)?;
    loop_segments(&d0)?;
    let loops = loop_candidates(root, &spec)?;
    let kit = Kit::load(root, &text, &spec, models)?;
    let at = |i: f64| -> Vec<Checked> { choices(&spec, &loops, i).into_iter().map(|ch| candidate(&text, &spec, &kit, ch)).collect() };
    let mut tried = 0;
    let best = if !spec.is_free() {
        let checked = at(spec.i());
        tried += checked.len();
        best_of(&checked).ok_or_else(|| anyhow!("no candidate meets every bound; the nearest misses {}", nearest_miss(&checked)))?
    } else {
        // Ascending in steps of i_step: the supply closes the window from above, so a
        // coarser scan could step over it.
        let mut found = None;
        let mut all = Vec::new();
        for i in spec.currents() {
            let checked = at(i);
            tried += checked.len();
            if let Some(b) = best_of(&checked) {
                found = Some(b);
                break;
            }
            all.extend(checked);
        }
        found.ok_or_else(|| anyhow!("no unit current from 25 to 200 nA meets every bound; the nearest misses {}", nearest_miss(&all)))?
    };
    let i_unit = best.vars["k_i"] * spec.i_drawn;
    let chosen = Choice {
        i_unit,
        segments: best.vars["n_in"] as u32,
        l_in: best.vars["l_in"],
        w_sh: best.vars["w_sh"] / best.vars["k_i"],
        w_sh2: best.vars["w_sh2"] / best.vars["k_i"],
        w_b2: best.vars["w_b2"] / best.vars["k_i"],
    };
    let window_rows = window(&text, &spec, &kit, chosen);
    let mut predictions = Vec::new();
    let mut figs = Vec::new();
    for f in &best.corners {
        predictions.push(Prediction {
            process: f.process.clone(),
            temp_c: f.temp_c,
            fc_khz: f.fc_hz / 1e3,
            fc_low_khz: f.fc_low_hz / 1e3,
            gain_db: 0.0,
            gain_x2_db: 20.0 * 2f64.log10(),
        });
        let c = format!("{} {}", f.process, f.temp_c);
        for (k, v) in [
            ("n UT of M3 (mV)", f.nut * 1e3),
            ("state node C (pF)", f.c_node * 1e12),
            ("M3 well junction (fF)", f.c_junction * 1e15),
            ("loop VDS spread (mV)", (f.vds_loop.iter().cloned().fold(f64::MIN, f64::max) - f.vds_loop.iter().cloned().fold(f64::MAX, f64::min)) * 1e3),
            ("gain error from loop VDS (dB)", f.gain_err_vds_db),
            ("pole at IIN (MHz)", f.pole_iin_hz / 1e6),
            ("MSH1's input capacitance, bootstrapped (fF)", f.c_in_msh1 * 1e15),
            ("the followers' bias (nA)", f.i_fvf * 1e9),
            ("MSH2's current (nA)", f.i_sh2 * 1e9),
            ("gate of MIN at the least IIN (mV)", f.gate_low * 1e3),
            ("sigma of the DC gain from mismatch (dB)", f.gain_sigma_db),
        ] {
            figs.push((c.clone(), k.to_string(), v));
        }
        for (setting, e) in &f.gain_err_gmid_db {
            figs.push((c.clone(), format!("gain error from gm/ID of MOUT over MIN, {setting} (dB)"), *e));
        }
    }
    let sizing = Sizing {
        block: block.into(),
        design: fingerprint(text.as_bytes()),
        tables: kit.files.clone(),
        vars: best.vars.clone(),
        area_um2: best.area_um2,
        margins: best.margins.clone(),
        predictions,
        figures: figs,
        nodes: best.corners.iter().flat_map(|f| f.nodes.iter().map(move |(k, v)| (f.process.clone(), f.temp_c, k.to_string(), *v))).collect(),
        i_unit,
        candidates: tried,
        budget: best.budget.clone(),
        window: window_rows,
    };
    Ok((sizing, best))
}

/// The sizing report (docs/BLOCK-sizing.md): the chosen point, each margin, the predicted
/// figures at each corner, the budget and the window of unit current. Generated; it says so.
pub fn report(s: &Sizing, spec: &Spec) -> String {
    let mut r = String::new();
    r.push_str(&format!("# {}: the sizer's design point\n\n", s.block));
    r.push_str(&format!("Generated by `ilogsizer size {}` from designs/{}.toml and the gm/ID tables; do not edit by hand.\n", s.block, s.block));
    r.push_str("The equations are in docs/sizer.md. Figures here are the sizer's predictions from the tables, not simulations.\n\n");
    let unit = if spec.is_free() { format!("unit current free, chosen {:.0} nA", s.i_unit * 1e9) } else { format!("unit current {:.0} nA", s.i_unit * 1e9) };
    r.push_str(&format!("Specification: fc = {:.1} kHz at {} {} degC, {unit}, IC <= {}, VDS >= 4 UT + {:.0} mV, \
        MIN's gate >= {:.0} mV at the least IIN, parasitic pole at IIN >= {} fc, area <= {:.0} um^2. {} candidates were checked.\n\n",
        spec.fc_hz / 1e3, spec.corners[0].0, spec.corners[0].1, spec.ic_max, spec.vds_margin * 1e3, spec.gate_min * 1e3, spec.pole_ratio_min, spec.area_max_um2, s.candidates));
    r.push_str("## The point\n\n| variable | value |\n|---|---|\n");
    for (k, v) in &s.vars {
        let unit = match k.as_str() {
            "n_in" | "n_c" | "k_i" => "",
            _ => " um",
        };
        r.push_str(&format!("| {k} | {v}{unit} |\n"));
    }
    r.push_str(&format!("\nArea of the drawn block (the tiler's bounding box): {:.0} um^2.\n\n", s.area_um2));
    r.push_str("## Margins\n\n| bound | corner | value | limit | margin | unit |\n|---|---|---|---|---|---|\n");
    for m in &s.margins {
        r.push_str(&format!("| {} | {} | {:.4} | {} | {:.4} | {} |\n", m.bound, m.corner, m.value, m.limit, m.margin, m.unit));
    }
    r.push_str("\n## Predictions\n\n| corner | fc (kHz) | fc at I01/4 (kHz) | gain (dB) | gain at I02 = 2 I01 (dB) |\n|---|---|---|---|---|\n");
    for p in &s.predictions {
        r.push_str(&format!("| {} {} degC | {:.2} | {:.2} | {:.2} | {:.2} |\n", p.process, p.temp_c, p.fc_khz, p.fc_low_khz, p.gain_db, p.gain_x2_db));
    }
    r.push_str("\n| corner | figure | value |\n|---|---|---|\n");
    for (c, k, v) in &s.figures {
        r.push_str(&format!("| {c} degC | {k} | {v:.4} |\n"));
    }
    if let (Some(b), Some(bs)) = (&s.budget, &spec.budget) {
        r.push_str(&format!("\n## Budget of {}\n\n", b.block));
        r.push_str(&format!(
            "{} as this cell would set it: {} sections, a PTAT reference (K = {}, R = {:.0} kohm, {:.0} squares of rppd at 27 degC typical) and the mirror arrays. \
            The PTAT current at {} degC with rppd low is {:.3} times its value at 27 degC typical.\n\n",
            b.block, bs.sections, bs.k_ratio, b.r_ohm / 1e3, b.squares, bs.temp_hot, b.hot_factor
        ));
        r.push_str("| row | predicted | limit | margin |\n|---|---|---|---|\n");
        r.push_str(&format!("| supply at {} degC, rppd low (uA) | {:.3} | {} | {:.3} |\n", bs.temp_hot, b.supply_a * 1e6, bs.supply_max * 1e6, (bs.supply_max - b.supply_a) * 1e6));
        r.push_str(&format!("| area (um^2) | {:.0} | {:.0} | {:.0} |\n", b.area_um2, bs.area_max_um2, bs.area_max_um2 - b.area_um2));
        r.push_str(&format!("| DC gain sigma (dB) | {:.3} | {} | {:.3} |\n", b.sigma_db, bs.sigma_max_db, bs.sigma_max_db - b.sigma_db));
        r.push_str("\n| part | value |\n|---|---|\n");
        for (k, v) in &b.supply_parts {
            r.push_str(&format!("| supply: {k} | {:.3} uA |\n", v * 1e6));
        }
        for (k, v) in &b.area_parts {
            r.push_str(&format!("| area: {k} | {v:.0} um^2 |\n"));
        }
        for (k, v) in &b.sigma_parts {
            r.push_str(&format!("| sigma: {k} | {v:.3} dB |\n"));
        }
        r.push_str("\n## Window of unit current\n\n");
        let inside: Vec<&WindowRow> = s.window.iter().filter(|w| w.inside()).collect();
        match (inside.first(), inside.last()) {
            (Some(a), Some(z)) => r.push_str(&format!(
                "Supply, sigma and the pole rule hold together from {:.0} to {:.0} nA ({} of {} steps) with the chosen construction re-sized at each current.\n\n",
                a.i_unit * 1e9, z.i_unit * 1e9, inside.len(), s.window.len()
            )),
            _ => r.push_str("No unit current of the range meets supply, sigma and the pole rule together with the chosen construction re-sized at each current.\n\n"),
        }
        r.push_str("| unit current (nA) | supply (uA) | sigma (dB) | pole at IIN / fc, least | area of the cell (um^2) | misses |\n|---|---|---|---|---|---|\n");
        let show = |x: Option<f64>, scale: f64, digits: usize| x.map_or("-".to_string(), |v| format!("{:.*}", digits, v * scale));
        for w in &s.window {
            r.push_str(&format!(
                "| {:.0} | {} | {} | {} | {} | {} |\n",
                w.i_unit * 1e9,
                show(w.supply_a, 1e6, 3),
                show(w.sigma_db, 1.0, 3),
                show(w.pole_ratio, 1.0, 1),
                show(w.area_um2, 1.0, 0),
                if w.misses.is_empty() { "none".to_string() } else { w.misses.join(", ") }
            ));
        }
    }
    r
}

/// build/BLOCK/predict.csv: one line per corner, for the benches.
pub fn predict_csv(s: &Sizing) -> String {
    let mut t = format!("# generated by `ilogsizer size {}`; design {}\nprocess,temp_c,fc_khz,fc_low_khz,gain_db,gain_x2_db\n", s.block, s.design);
    for p in &s.predictions {
        t.push_str(&format!("{},{},{:.6},{:.6},{:.6},{:.6}\n", p.process, p.temp_c, p.fc_khz, p.fc_low_khz, p.gain_db, p.gain_x2_db));
    }
    t
}

#[cfg(test)]
mod tests {
    fn checked(fails: usize) -> super::Checked {
        let margins = (0..fails).map(|k| super::margin(&format!("bound {k} of {fails}"), "c", -1.0, 0.0, false, "")).collect();
        super::Checked { vars: Default::default(), area_um2: 1.0, corners: vec![], margins, budget: None }
    }

    #[test]
    fn the_nearest_miss_is_the_candidate_with_the_fewest_failures_in_either_order() {
        let one = checked(1);
        let two = checked(2);
        let a = super::nearest_miss(&[one.clone(), two.clone()]);
        let b = super::nearest_miss(&[two, one]);
        assert_eq!(a, b);
        assert_eq!(a, "bound 0 of 1 at c: -1.0000 against 0");
        assert_eq!(super::nearest_miss(&[]), "no candidate was tried");
    }

    /// The hole of the tiler's isolated well, against the GDS of lowpass1 read with
    /// KLayout (docs/lowpass1.md): 5.46 um x 20.78 um for W/L = 20/3, 5.46 um x 9.78 um for
    /// W/L = 9/3.
    #[test]
    fn the_well_hole_is_the_drawn_one() {
        let (a, p) = super::well_hole(super::Dev { w: 20.0, l: 3.0, segments: 1 }).unwrap();
        assert!((a - 5.46 * 20.78).abs() < 0.05 && (p - 2.0 * (5.46 + 20.78)).abs() < 0.01, "{a} {p}");
        let (a, p) = super::well_hole(super::Dev { w: 9.0, l: 3.0, segments: 1 }).unwrap();
        assert!((a - 5.46 * 9.78).abs() < 0.05 && (p - 2.0 * (5.46 + 9.78)).abs() < 0.01, "{a} {p}");
    }
}
