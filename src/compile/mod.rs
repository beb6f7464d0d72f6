//! The state-space compiler. A block's [filter] table gives (A, B, C, D) or a named
//! Butterworth and the capacitors' ratio; the compiler scales the states so that each
//! carries the input bias at DC, turns every term into a cell (input, coupling,
//! subtraction, state, output), checks each translinear loop it built, derives H(s) from the
//! cells' own node equations, and writes the design database that the sizer, netlister and
//! tiler read (build/BLOCK/design.toml).

pub mod cells;
pub mod loops;
pub mod space;
pub mod track;
pub mod transfer;

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use toml::Value;

use crate::design::{Design, SizingHead};
use crate::gmid::stack::StackTable;
use crate::gmid::table::{file_name, width_file_name, Table, WidthTable};
use cells::{Dev, Shared, StateNets, Tag};
use loops::{Aspect, Junction, Loop};
use space::StateSpace;
use transfer::{Point, Term, Transfer};

/// The [filter] table of a block's source.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Filter {
    #[serde(default)]
    pub butterworth: Option<u32>,
    #[serde(default)]
    pub a: Option<Vec<Vec<f64>>>,
    #[serde(default)]
    pub b: Option<Vec<f64>>,
    #[serde(default)]
    pub c: Option<Vec<f64>>,
    #[serde(default)]
    pub d: Option<f64>,
    /// Each state's capacitance, relative.
    pub caps: Vec<f64>,
    /// The cut-off at the first corner, Hz: given, the compiler sets the capacitors itself.
    #[serde(default)]
    pub fc_hz: Option<f64>,
    /// The block whose sizing (build/BLOCK/sizing.json) gives the device sizes and the unit.
    #[serde(default)]
    pub sizes_from: Option<String>,
    /// (process, temperature) of the predictions; the first sets the capacitors.
    #[serde(default)]
    pub corners: Vec<(String, i32)>,
    /// Drain voltage at which n UT is read from the tables, V.
    #[serde(default = "default_vds")]
    pub vds: f64,
}

fn default_vds() -> f64 { 0.3 }

/// A block's source: designs/BLOCK.toml with a [filter] table.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Source {
    pub name: String,
    pub kit: String,
    #[serde(default)]
    pub about: Vec<String>,
    pub filter: Filter,
    #[serde(default)]
    pub sizing: Option<Value>,
}

impl Filter {
    /// The state space the table gives; a missing or doubled one is refused.
    pub fn state_space(&self) -> Result<StateSpace> {
        let given = self.a.is_some() || self.b.is_some() || self.c.is_some() || self.d.is_some();
        match (self.butterworth, given) {
            (Some(_), true) => bail!("[filter] gives both butterworth and a, b, c or d: give one state space"),
            (Some(n), false) => space::butterworth(n),
            (None, false) => bail!("[filter] has no state space: give a, b, c and d, or butterworth = ORDER"),
            (None, true) => {
                let need = |k: &str, v: &Option<Vec<f64>>| v.clone().ok_or_else(|| anyhow!("[filter] gives no {k}: a state space needs a, b, c and d"));
                let a = self.a.clone().ok_or_else(|| anyhow!("[filter] gives no a: a state space needs a, b, c and d"))?;
                Ok(StateSpace { a, b: need("b", &self.b)?, c: need("c", &self.c)?, d: self.d.unwrap_or(0.0) })
            }
        }
    }
}

/// One term of the scaled state space, as a cell.
#[derive(Debug, Clone, PartialEq)]
pub enum TermKind {
    /// B_i: from the input into state i.
    Input,
    /// A_ij > 0, j != i: from state j into state i.
    Coupling(usize),
    /// A_ij < 0, j != i: out of state i, in proportion to state j.
    Subtraction(usize),
    /// A_ii < 0: a constant loss of state i.
    Loss,
}

/// A term: the state whose node it feeds, its kind, and its bias over the unit.
#[derive(Debug, Clone, PartialEq)]
pub struct StateTerm {
    pub node: usize,
    pub kind: TermKind,
    /// C_i |entry| in units of the capacitors' ratio, before the unit is taken.
    pub weight: f64,
    pub ratio: f64,
}

impl StateTerm {
    /// The state-space entry it comes from: a12, b1, a22.
    pub fn entry(&self) -> String {
        let i = self.node + 1;
        match self.kind {
            TermKind::Input => format!("b{i}"),
            TermKind::Coupling(j) | TermKind::Subtraction(j) => format!("a{i}{}", j + 1),
            TermKind::Loss => format!("a{i}{i}"),
        }
    }
}

/// The scaled state space's terms and the output devices' ratios; a sign the cells cannot
/// build is refused, naming the entry.
pub fn terms(s: &StateSpace, caps: &[f64]) -> Result<(Vec<StateTerm>, Vec<(usize, f64)>)> {
    let n = s.order();
    if caps.len() != n {
        bail!("[filter] caps has {} entries, where a is {n} by {n}", caps.len());
    }
    for (i, c) in caps.iter().enumerate() {
        if !(c.is_finite() && *c > 0.0) {
            bail!("[filter] caps[{}] = {c} is not a positive number", i + 1);
        }
    }
    if s.d != 0.0 {
        bail!("[filter] d = {}: a direct path from the input to the output is not built", s.d);
    }
    let mut out = Vec::new();
    for i in 0..n {
        if s.b[i] < 0.0 {
            bail!("[filter] b{} is negative in the scaled state space ({:.4}): an input that subtracts from a state is not built", i + 1, s.b[i]);
        }
        if s.b[i] > 0.0 {
            out.push(StateTerm { node: i, kind: TermKind::Input, weight: caps[i] * s.b[i], ratio: 0.0 });
        }
        for j in 0..n {
            let a = s.a[i][j];
            if a == 0.0 {
                continue;
            }
            let kind = match (i == j, a > 0.0) {
                (true, true) => bail!("[filter] a{}{} is positive ({a:.4}): a constant source on a state is not built", i + 1, i + 1),
                (true, false) => TermKind::Loss,
                (false, true) => TermKind::Coupling(j),
                (false, false) => TermKind::Subtraction(j),
            };
            out.push(StateTerm { node: i, kind, weight: caps[i] * a.abs(), ratio: 0.0 });
        }
    }
    let least = out.iter().map(|t| t.weight).fold(f64::MAX, f64::min);
    for t in &mut out {
        t.ratio = t.weight / least;
    }
    let mut outputs = Vec::new();
    for (j, &c) in s.c.iter().enumerate() {
        if c < 0.0 {
            bail!("[filter] c{} is negative in the scaled state space ({c:.4}): an output that subtracts is not built", j + 1);
        }
        if c > 0.0 {
            outputs.push((j, c));
        }
    }
    if outputs.len() > 1 {
        bail!("[filter] c reads {} states: one output device on one state is built", outputs.len());
    }
    Ok((out, outputs))
}

/// One prediction: the compiled H(s) at a process and temperature.
#[derive(Debug, Clone, PartialEq)]
pub struct Prediction {
    pub process: String,
    pub temp_c: i32,
    pub nut: f64,
    pub f0_hz: f64,
    pub q: Option<f64>,
    pub f3db_hz: f64,
    pub gain_db: f64,
    pub att_1mhz_db: f64,
}

/// What the compiler makes of a source.
#[derive(Debug, Clone)]
pub struct Compiled {
    pub source: Source,
    pub fingerprint: String,
    pub scaled: StateSpace,
    pub terms: Vec<StateTerm>,
    pub outputs: Vec<(usize, f64)>,
    pub devices: Vec<Dev>,
    pub ports: Vec<String>,
    pub biases: Vec<crate::design::Bias>,
    pub loops: Vec<Loop>,
    /// H(s) with w0 = 1: the cells' equations at unit capacitors and currents.
    pub normalized: Transfer,
    /// Device sizes taken from another block's sizing, with the capacitors' own.
    pub sizes: Option<BTreeMap<String, f64>>,
    /// The unit current, A, where known.
    pub unit: Option<f64>,
    /// Each state's node capacitance, F, where the compiler sets it.
    pub caps_f: Option<Vec<f64>>,
    pub predictions: Vec<Prediction>,
    /// The source's [sizing] tables as written, comments and all.
    pub sizing_text: Option<String>,
}

/// The source's [sizing] tables, copied as written: they must close the file, so that the
/// copy is exactly them.
fn sizing_text(text: &str, sizing: &Option<Value>) -> Result<Option<String>> {
    let Some(want) = sizing else { return Ok(None) };
    let lines: Vec<&str> = text.lines().collect();
    let start = lines.iter().position(|l| {
        let t = l.trim_start();
        t.starts_with("[sizing]") || t.starts_with("[sizing.") || t.starts_with("[[sizing.")
    });
    let Some(mut k) = start else { bail!("[sizing] is given inline: write it as a table that closes the design file") };
    // Keep the comment block just above the table.
    while k > 0 && lines[k - 1].trim_start().starts_with('#') {
        k -= 1;
    }
    let tail = lines[k..].join("\n");
    let v: Value = toml::from_str(&tail).map_err(|e| anyhow!("the [sizing] tables must close the design file: {e}"))?;
    if v.as_table().map(|t| t.len()) != Some(1) || v.get("sizing") != Some(want) {
        bail!("the [sizing] tables must close the design file, with no other table after them");
    }
    Ok(Some(tail))
}

/// The followers' bias over the first coupling's: MPB1 is 10 units of the IF3 diode's 12.
const FOLLOWER_MIRROR: f64 = 10.0 / 12.0;

/// The cells of the terms, in the block's order: the input; for each state, its couplings
/// from the input and the other states, its subtractions and the state itself; the output.
fn build_cells(terms: &[StateTerm], outputs: &[(usize, f64)], n: usize) -> Result<(Vec<Dev>, Vec<crate::design::Bias>)> {
    use crate::design::Bias;
    let bias = |pin: String, t: &StateTerm, flow: &str, what: &str| Bias { pin, entry: t.entry(), ratio: t.ratio, flow: flow.into(), what: what.into() };
    let mut biases = vec![
        Bias { pin: "IIN".into(), entry: "u".into(), ratio: 1.0, flow: "into the pin".into(), what: "the DC input bias, with the signal on it".into() },
        Bias { pin: "IOUT".into(), entry: format!("c{}", outputs[0].0 + 1), ratio: outputs[0].1, flow: "sunk at the pin".into(), what: "the DC output current".into() },
    ];
    let couplings: Vec<&StateTerm> = terms.iter().filter(|t| matches!(t.kind, TermKind::Input | TermKind::Coupling(_))).collect();
    let subs: Vec<&StateTerm> = terms.iter().filter(|t| matches!(t.kind, TermKind::Subtraction(_))).collect();
    let tag = |t: &StateTerm, many: bool| Tag(if many { t.entry().to_ascii_uppercase() } else { String::new() });
    // Every subtraction holds a coupling of its own, so the couplings are tagged beside it.
    let coupled = couplings.len() + subs.len() > 1;
    let state_tag = |i: usize| Tag(if n > 1 { format!("X{}", i + 1) } else { String::new() });
    let first = couplings.iter().copied().find(|t| t.kind == TermKind::Input).ok_or_else(|| anyhow!("[filter] b is zero: the input reaches no state"))?;
    let first_tag = tag(first, coupled);
    let sh = Shared { p_rail: first_tag.of("IF3"), n_rail: first_tag.of("F2M"), input: "MIN".into(), follower_ratio: FOLLOWER_MIRROR * first.ratio };
    let (out_state, out_ratio) = outputs[0];
    let out_nets = StateNets::of(&state_tag(out_state));
    // A state needs its follower where the output or a subtraction reads it.
    let followed: Vec<bool> = (0..n)
        .map(|i| i == out_state || subs.iter().any(|t| t.node == i || t.kind == TermKind::Subtraction(i)))
        .collect();
    let mut devices: Vec<Dev> = Vec::new();
    let mut cell = 0;
    let mut push = |mut ds: Vec<Dev>, devices: &mut Vec<Dev>| {
        for d in &mut ds {
            d.cell = cell;
        }
        devices.extend(ds);
        cell += 1;
    };
    push(cells::input(&sh, &out_nets.follower), &mut devices);
    for i in 0..n {
        let near = StateNets::of(&state_tag(i));
        for t in couplings.iter().filter(|t| t.node == i) {
            let from = match t.kind {
                TermKind::Coupling(j) => StateNets::of(&state_tag(j)).node,
                _ => "IIN".to_string(),
            };
            let g = tag(t, coupled);
            push(cells::coupling(&g, &sh, &from, &near.node, t.ratio), &mut devices);
            biases.push(bias(g.of("IF2"), t, "into the pin", "the coupling's bias, sunk again from its far node"));
            biases.push(bias(g.of("IF3"), t, "out of the pin", "the coupling's bias, sourced into its level-shifted diode"));
        }
        for t in subs.iter().filter(|t| t.node == i) {
            let TermKind::Subtraction(j) = t.kind else { unreachable!() };
            let g = tag(t, true);
            push(cells::subtraction(&tag(t, subs.len() > 1), &g, &sh, &StateNets::of(&state_tag(j)), &near, t.ratio), &mut devices);
            biases.push(bias(g.of("IF2"), t, "into the pin", "the subtraction's bias, sunk again from the far state's node"));
            biases.push(bias(g.of("IF3"), t, "out of the pin", "the subtraction's bias, sourced into its level-shifted diode"));
        }
        let loss_term = terms.iter().find(|t| t.node == i && t.kind == TermKind::Loss);
        if let Some(t) = loss_term {
            biases.push(bias(state_tag(i).of("IF1"), t, "into the pin", "the state's constant loss"));
        }
        let loss = loss_term.map(|t| t.ratio);
        let st = state_tag(i);
        let cap = if n > 1 {
            let k = format!("x{}", i + 1);
            (Value::String(format!("c_side_{k}")), Value::String(format!("n_c_{k}")))
        } else {
            (Value::String("c_side".into()), Value::String("n_c".into()))
        };
        push(cells::state(&st, &sh, i, loss, followed[i], cap, "MSH1", None), &mut devices);
    }
    push(cells::output(&out_nets, out_ratio), &mut devices);
    devices.sort_by_key(|d| (d.band, d.slot, d.cell));
    // The first coupling's IF3 also biases the followers.
    if let Some(b) = biases.iter_mut().find(|b| b.pin == sh.p_rail) {
        b.what.push_str("; the followers mirror it at 10:12");
    }
    biases.sort_by(|a, b| a.pin.cmp(&b.pin));
    Ok((devices, biases))
}

/// The junctions of the loop devices: source, gate, current and W/L.
pub fn junctions(devices: &[Dev]) -> Result<Vec<Junction>> {
    let mut out = Vec::new();
    for d in devices.iter().filter(|d| d.junction) {
        let pin = |k: &str| d.pins.iter().find(|p| p.0 == k).map(|p| p.1.clone()).ok_or_else(|| anyhow!("{} has no terminal {k}", d.name));
        let segments = match &d.segments {
            Some(v) => Aspect::size(v)?,
            None => Aspect::number(1.0),
        };
        let aspect = Aspect::size(&d.w)?.times(&Aspect::size(&d.l)?, -1).times(&segments, -1);
        let polarity = if d.kind == "pmos" { 'p' } else { 'n' };
        let current = d.current.ok_or_else(|| anyhow!("loop device {} has no design current", d.name))?;
        out.push(Junction { device: d.name.clone(), polarity, source: pin("s")?, gate: pin("g")?, current, aspect });
    }
    Ok(out)
}

/// The normalized point: unit input and states, capacitors C_i / least weight, n UT 1, so
/// that each rate is the scaled state space's entry in units of w0.
fn normalized_point(terms: &[StateTerm], outputs: &[(usize, f64)], caps: &[f64]) -> Point {
    let least = terms.iter().map(|t| t.weight).fold(f64::MAX, f64::min);
    let caps_n: Vec<f64> = caps.iter().map(|c| c / least).collect();
    point(terms, outputs, &caps_n, 1.0, 1.0)
}

/// The cells' node equations at unit current `unit` (A), capacitances (F) and n UT (V).
pub fn point(terms: &[StateTerm], outputs: &[(usize, f64)], caps_f: &[f64], unit: f64, nut: f64) -> Point {
    let ts = terms
        .iter()
        .filter_map(|t| {
            let (from, sign) = match t.kind {
                TermKind::Input => (None, 1.0),
                TermKind::Coupling(j) => (Some(j), 1.0),
                TermKind::Subtraction(j) => (Some(j), -1.0),
                TermKind::Loss => return None,
            };
            Some(Term { node: t.node, from, sign, current: t.ratio * unit })
        })
        .collect();
    Point { terms: ts, caps: caps_f.to_vec(), states: vec![unit; caps_f.len()], input: unit, outputs: outputs.to_vec(), nut }
}

/// The state space's own H(s): det(sI - A) and C adj(sI - A) B, lowest power first.
pub fn reference(s: &StateSpace) -> Transfer {
    let (den, adj) = space::characteristic(&s.a);
    let n = s.order();
    let mut num = vec![0.0; n];
    for (k, bk) in adj.iter().enumerate() {
        num[n - 1 - k] = (0..n).map(|i| s.c[i] * (0..n).map(|j| bk[i][j] * s.b[j]).sum::<f64>()).sum();
    }
    Transfer { num, den }
}

/// n UT of the loop construction at `id` and `vds` from the tables under `root`.
pub fn nut_at(root: &Path, segments: u32, l: f64, w: f64, id: f64, vds: f64, process: &str, temp_c: i32) -> Result<f64> {
    let tables = root.join("tables");
    let p = if segments > 1 {
        StackTable::load_device(&tables, crate::gmid::stack::NMOS, segments as usize, l, process, temp_c)?.at_device(w, vds, id)?
    } else {
        let t = Table::read(&tables.join(file_name("sg13_lv_nmos", process, temp_c)))?;
        let tw = WidthTable::read(&tables.join(width_file_name("sg13_lv_nmos", process, temp_c)))?;
        t.at_device(&tw, l, w, vds, id)?
    };
    Ok(1.0 / p.gm_id)
}

/// Compiles a source. Capacitors and predictions are set where [filter] gives fc_hz, from
/// the sizing of `sizes_from` under `root`, the tables and cap_cmim in `models`.
pub fn compile(text: &str, root: &Path, models: Option<&Path>) -> Result<Compiled> {
    let source: Source = toml::from_str(text).map_err(|e| anyhow!("garbled design file: {e}"))?;
    crate::kit::check_kit(&source.kit)?;
    let f = &source.filter;
    let s = f.state_space()?;
    s.check()?;
    let scaled = s.scaled()?;
    let (terms, outputs) = terms(&scaled, &f.caps)?;
    let n = scaled.order();
    let (devices, biases) = build_cells(&terms, &outputs, n)?;
    let loops = loops::check_all(&junctions(&devices)?, "VSS")?;
    // The cells' own equations must give the state space's H(s) back.
    let normalized = normalized_point(&terms, &outputs, &f.caps).transfer();
    let want = reference(&scaled);
    let gain = s.dc_gain()?;
    for (got, own) in normalized.den.iter().chain(&normalized.num).zip(want.den.iter().chain(&want.num)) {
        if (got - own).abs() > 1e-9 * (1.0 + own.abs()) {
            bail!("the cells' node equations give den {:?} / num {:?}, where the state space gives {:?} / {:?}", normalized.den, normalized.num, want.den, want.num);
        }
    }
    if (normalized.dc_gain() - gain).abs() > 1e-9 * (1.0 + gain.abs()) {
        bail!("the cells give a DC gain of {}, where the state space gives {gain}", normalized.dc_gain());
    }
    let mut pins: Vec<String> = Vec::new();
    for d in &devices {
        for (k, net) in &d.pins {
            if *k == "d" && (net.starts_with("IF") || net.starts_with("IS")) && !pins.contains(net) {
                pins.push(net.clone());
            }
        }
    }
    pins.sort();
    let ports: Vec<String> = ["VDD", "VSS", "IIN", "IOUT"].iter().map(|p| p.to_string()).chain(pins).collect();
    let mut c = Compiled {
        fingerprint: crate::fingerprint(text.as_bytes()),
        source: source.clone(),
        scaled,
        terms,
        outputs,
        devices,
        ports,
        biases,
        loops,
        normalized,
        sizes: None,
        unit: None,
        caps_f: None,
        predictions: vec![],
        sizing_text: sizing_text(text, &source.sizing)?,
    };
    if let Some(fc) = f.fc_hz {
        let models = models.ok_or_else(|| anyhow!("[filter] fc_hz needs the kit's models (PDK_ROOT) for cap_cmim"))?;
        size_caps(&mut c, root, models, fc)?;
    } else if f.sizes_from.is_some() || !f.corners.is_empty() {
        bail!("[filter] sizes_from and corners serve fc_hz, which is not given");
    }
    Ok(c)
}

/// The capacitors from fc at the first corner and the predictions at every corner.
fn size_caps(c: &mut Compiled, root: &Path, models: &Path, fc: f64) -> Result<()> {
    let f = c.source.filter.clone();
    let from = f.sizes_from.clone().ok_or_else(|| anyhow!("[filter] fc_hz needs sizes_from, the block whose sizing gives the device sizes and the unit"))?;
    if f.corners.is_empty() {
        bail!("[filter] fc_hz needs corners, the (process, temperature) of the predictions");
    }
    if !(fc.is_finite() && fc > 0.0) {
        bail!("[filter] fc_hz = {fc} is not a positive frequency");
    }
    let (_, from_text) = Design::text(root, &from).with_context(|| format!("[filter] sizes_from = \"{from}\""))?;
    let head = SizingHead::load_for(root, &from, &from_text).with_context(|| format!("[filter] sizes_from = \"{from}\""))?;
    let mut vars = head.vars.clone();
    let unit = head.i_unit;
    let get = |k: &str| vars.get(k).copied().ok_or_else(|| anyhow!("the sizing of {from} has no {k}"));
    let (segments, l, w) = (get("n_in")? as u32, get("l_in")?, get("w_in")?);
    let nut = |p: &str, t: i32| nut_at(root, segments, l, w, unit, f.vds, p, t);
    let (p0, t0) = &f.corners[0];
    let nut0 = nut(p0, *t0)?;
    let least = c.terms.iter().map(|t| t.weight).fold(f64::MAX, f64::min);
    // H(s) = H_n(s / w0), so f3db = w0 times the normalized one.
    let w0 = fc / c.normalized.f3db_hz().ok_or_else(|| anyhow!("the compiled response has no -3 dB point"))?;
    let c_unit = unit / (least * nut0 * w0);
    let cmim = crate::kit::cap::read(models, "cap_typ")?;
    let mut caps = Vec::new();
    for (i, rel) in f.caps.iter().enumerate() {
        let want = rel * c_unit;
        let (units, side) = cmim.units_for(want).ok_or_else(|| anyhow!("C{} of {:.2} pF needs more than {} MIM units", i + 1, want * 1e12, crate::design::MAX_UNITS))?;
        vars.insert(format!("c_side_x{}", i + 1), side);
        vars.insert(format!("n_c_x{}", i + 1), units as f64);
        caps.push(cmim.capacitance(side, side) * units as f64);
    }
    for d in &mut c.devices {
        if d.kind == "cap_cmim" {
            let i: usize = d.name[1..].parse::<usize>().map_err(|_| anyhow!("capacitor {} has no state index", d.name))? - 1;
            let n5 = d.pins[0].1.clone();
            d.role = format!("state capacitor, {:.2} pF; top plate {n5} (filter node), bottom plate VSS", caps[i] * 1e12);
        }
    }
    let mut preds = Vec::new();
    for (p, t) in &f.corners {
        let v = nut(p, *t)?;
        let h = point(&c.terms, &c.outputs, &caps, unit, v).transfer();
        let f3 = h.f3db_hz().ok_or_else(|| anyhow!("the compiled response at {p} {t} degC has no -3 dB point"))?;
        preds.push(Prediction {
            process: p.clone(),
            temp_c: *t,
            nut: v,
            f0_hz: h.f0_hz(),
            q: h.q(),
            f3db_hz: f3,
            gain_db: 20.0 * h.dc_gain().abs().log10(),
            att_1mhz_db: h.attenuation_db(1e6),
        });
    }
    c.sizes = Some(vars);
    c.unit = Some(unit);
    c.caps_f = Some(caps);
    c.predictions = preds;
    Ok(())
}

fn val(v: &Value) -> String { v.to_string() }

fn list(v: &[String]) -> String { format!("[{}]", v.iter().map(|s| Value::String(s.clone()).to_string()).collect::<Vec<_>>().join(", ")) }

fn nums(v: &[f64]) -> String { format!("[{}]", v.iter().map(|x| Value::Float(*x).to_string()).collect::<Vec<_>>().join(", ")) }

impl Compiled {
    /// The design database's text.
    pub fn database(&self, block: &str) -> Result<String> {
        let s = &self.source;
        let mut t = String::new();
        writeln!(t, "# {block}: the design database, generated by `ilogsizer compile {block}` from designs/{block}.toml; do not edit by hand.")?;
        writeln!(t, "name = {}", Value::String(s.name.clone()))?;
        writeln!(t, "kit = {}", Value::String(s.kit.clone()))?;
        writeln!(t, "ports = {}", list(&self.ports))?;
        writeln!(t, "supply = \"VDD\"\nground = \"VSS\"")?;
        writeln!(t, "about = {}", list(&s.about))?;
        writeln!(t, "\n[compiled]\nsource = \"designs/{block}.toml\"\nfingerprint = \"{}\"", self.fingerprint)?;
        writeln!(t, "a = [{}]", self.scaled.a.iter().map(|r| nums(r)).collect::<Vec<_>>().join(", "))?;
        writeln!(t, "b = {}\nc = {}\nd = {}", nums(&self.scaled.b), nums(&self.scaled.c), Value::Float(self.scaled.d))?;
        writeln!(t, "caps = {}", nums(&s.filter.caps))?;
        writeln!(t, "den = {}\nnum = {}", nums(&self.normalized.den), nums(&self.normalized.num))?;
        if let Some(u) = self.unit {
            writeln!(t, "unit = {}", Value::Float(u))?;
        }
        if let Some(cs) = &self.caps_f {
            writeln!(t, "caps_f = {}", nums(cs))?;
        }
        if let Some(sz) = &self.sizes {
            writeln!(t, "\n[sizes]")?;
            for (k, v) in sz {
                writeln!(t, "{k} = {}", Value::Float(*v))?;
            }
        }
        for b in &self.biases {
            writeln!(t, "\n[[bias]]\npin = \"{}\"\nentry = \"{}\"\nratio = {}\nflow = \"{}\"\nwhat = {}", b.pin, b.entry, Value::Float(b.ratio), b.flow, Value::String(b.what.clone()))?;
        }
        for l in &self.loops {
            let own = |v: Vec<&str>| list(&v.into_iter().map(String::from).collect::<Vec<_>>());
            writeln!(t, "\n[[loop]]\nclockwise = {}\ncounter = {}", own(l.clockwise()), own(l.counter()))?;
        }
        for p in &self.predictions {
            writeln!(t, "\n[[prediction]]\nprocess = \"{}\"\ntemp_c = {}\nnut = {}\nf0_hz = {}\nf3db_hz = {}\ngain_db = {}\natt_1mhz_db = {}", p.process, p.temp_c, Value::Float(p.nut), Value::Float(p.f0_hz), Value::Float(p.f3db_hz), Value::Float(p.gain_db), Value::Float(p.att_1mhz_db))?;
            if let Some(q) = p.q {
                writeln!(t, "q = {}", Value::Float(q))?;
            }
        }
        for d in &self.devices {
            writeln!(t, "\n[[device]]\nname = \"{}\"\ntype = \"{}\"", d.name, d.kind)?;
            if let Some(v) = &d.segments {
                writeln!(t, "segments = {}", val(v))?;
            }
            writeln!(t, "w = {}\nl = {}", val(&d.w), val(&d.l))?;
            if let Some(v) = &d.units {
                writeln!(t, "units = {}", val(v))?;
            }
            writeln!(t, "role = {}", Value::String(d.role.clone()))?;
            for (k, net) in &d.pins {
                writeln!(t, "{k} = \"{net}\"")?;
            }
            if let Some(i) = d.current {
                writeln!(t, "current = {}", Value::Float(i))?;
            }
            if d.junction {
                writeln!(t, "junction = true")?;
            }
        }
        if let Some(tail) = &self.sizing_text {
            writeln!(t, "\n{tail}")?;
        }
        Ok(t)
    }

    /// The compiler's report (docs/BLOCK-compiled.md): terms, cells, pins, loops, H(s) and the
    /// predictions. Generated; it says so.
    pub fn report(&self, block: &str) -> String {
        let mut r = String::new();
        let n = self.scaled.order();
        let _ = writeln!(r, "# {block}: the compiled design\n");
        let _ = writeln!(r, "Generated by `ilogsizer compile {block}` from designs/{block}.toml; do not edit by hand. The route is in docs/compiler.md.\n");
        let _ = writeln!(r, "## The scaled state space\n\nx' = w0 (A x + B u), y = C x, scaled so that every state carries the input bias at DC. Capacitors in the ratio {}.\n", nums(&self.source.filter.caps));
        let _ = writeln!(r, "| row | A | B | C |\n|---|---|---|---|");
        for i in 0..n {
            let row: Vec<String> = self.scaled.a[i].iter().map(|v| format!("{v:.4}")).collect();
            let _ = writeln!(r, "| x{} | {} | {:.4} | {:.4} |", i + 1, row.join(" "), self.scaled.b[i], self.scaled.c[i]);
        }
        let _ = writeln!(r, "\n## Cells and their bias\n\nEach bias is a ratio of the unit, the DC input bias.\n\n| entry | cell | node | bias over the unit |\n|---|---|---|---|");
        for t in &self.terms {
            let cell = match t.kind {
                TermKind::Input => "coupling from the input".to_string(),
                TermKind::Coupling(j) => format!("coupling from x{}", j + 1),
                TermKind::Subtraction(j) => format!("subtraction in proportion to x{}", j + 1),
                TermKind::Loss => "constant loss".to_string(),
            };
            let _ = writeln!(r, "| {} | {cell} | x{} | {:.4} |", t.entry(), t.node + 1, t.ratio);
        }
        let _ = writeln!(r, "\n| pin | entry | ratio | flow | what |\n|---|---|---|---|---|");
        for b in &self.biases {
            let _ = writeln!(r, "| {} | {} | {:.4} | {} | {} |", b.pin, b.entry, b.ratio, b.flow, b.what);
        }
        let _ = writeln!(r, "\n{} devices in all.\n\n## Translinear loops\n\nEach holds the rule of the thesis's section 2.2 at the design point.\n\n| clockwise | counter-clockwise |\n|---|---|", self.devices.len());
        for l in &self.loops {
            let _ = writeln!(r, "| {} | {} |", l.clockwise().join(" "), l.counter().join(" "));
        }
        let poly = |p: &[f64]| {
            let t: Vec<String> = p.iter().enumerate().rev().filter(|(_, v)| v.abs() > 1e-12).map(|(k, v)| match k { 0 => format!("{v:.4}"), 1 => format!("{v:.4} s"), _ => format!("{v:.4} s^{k}") }).collect();
            t.join(" + ")
        };
        let _ = writeln!(r, "\n## The transfer function\n\nFrom the cells' node equations, in units of w0: H(s) = ({}) / ({}), DC gain {:.4}.", poly(&self.normalized.num), poly(&self.normalized.den), self.normalized.dc_gain());
        // The same in the thesis's form, with I the unit current and C_i the states' capacitors.
        let caps = &self.source.filter.caps;
        let least = self.terms.iter().map(|t| t.weight).fold(f64::MAX, f64::min);
        let den = &self.normalized.den;
        match n {
            1 => {
                let _ = writeln!(r, "In the form of the thesis's section 4.3.1: w0 = I01 / (C1 n UT) = {:.4} I / (C1 n UT), a1 = I02 / I01 = {:.4}.", den[0] * caps[0] / least, self.normalized.dc_gain());
            }
            2 => {
                let k = (den[0] * caps[0] * caps[1]).sqrt() / least;
                let _ = writeln!(
                    r,
                    "In the form of the thesis's section 4.3.7 (equations 4.47 to 4.49): w0 = sqrt(I01 I03) / (sqrt(C1 C2) n UT) = {k:.4} I / (sqrt(C1 C2) n UT), w0 / Q = Id / (C2 n UT) = {:.4} I / (C2 n UT), Q = {:.4}, DC gain I02 / I03 = {:.4}; f3db / f0 = {:.4}.",
                    den[1] * caps[1] / least,
                    self.normalized.q().unwrap_or(f64::NAN),
                    self.normalized.dc_gain(),
                    self.normalized.f3db_hz().unwrap_or(f64::NAN) / self.normalized.f0_hz()
                );
            }
            _ => {}
        }
        if let (Some(u), Some(cs)) = (self.unit, &self.caps_f) {
            let fs: Vec<String> = cs.iter().enumerate().map(|(i, c)| format!("C{} = {:.3} pF", i + 1, c * 1e12)).collect();
            let _ = writeln!(r, "\n## Predictions\n\nAt a unit of {:.1} nA with {} (cap_cmim typical, the MIM alone) and n UT of the loop construction from the gm/ID tables at {} V of VDS.\n", u * 1e9, fs.join(", "), self.source.filter.vds);
            let _ = writeln!(r, "| corner | n UT (mV) | f0 (kHz) | Q | f3db (kHz) | DC gain (dB) | attenuation at 1 MHz (dB) |\n|---|---|---|---|---|---|---|");
            for p in &self.predictions {
                let q = p.q.map_or("-".to_string(), |q| format!("{q:.4}"));
                let _ = writeln!(r, "| {} {} degC | {:.3} | {:.3} | {q} | {:.3} | {:.3} | {:.2} |", p.process, p.temp_c, p.nut * 1e3, p.f0_hz / 1e3, p.f3db_hz / 1e3, p.gain_db, p.att_1mhz_db);
            }
        }
        r
    }

    /// build/BLOCK/predict.csv for the ac bench's post step.
    pub fn predict_csv(&self, block: &str, db_fingerprint: &str) -> String {
        let mut t = format!("# generated by `ilogsizer compile {block}`; design {db_fingerprint}\nprocess,temp_c,f3db_khz,gain_db,att_1mhz_db\n");
        for p in &self.predictions {
            let _ = writeln!(t, "{},{},{:.6},{:.6},{:.6}", p.process, p.temp_c, p.f3db_hz / 1e3, p.gain_db, p.att_1mhz_db);
        }
        t
    }
}
