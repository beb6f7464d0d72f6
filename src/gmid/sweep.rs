//! The sweeps behind the gm/ID tables: one ngspice deck per device, corner and temperature,
//! with the kit's own set-up (its .spiceinit and cornerMOSlv.lib), bulk tied to source, run
//! single-threaded in its own folder, several at once.

use std::collections::VecDeque;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{Arc, Mutex};
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

use super::stack::{self, Stack};
use super::table::{derive_stack, file_name, width_file_name, Raw, Table, WidthRow, WidthTable};
use crate::kit;

/// The operating-point values read from PSP, in the order of the table's columns.
pub const OP_VARS: [&str; 6] = ["ids", "gm", "gds", "cgg", "cgs", "cgd"];

/// The devices the tables cover.
pub const DEVICES: [&str; 2] = ["sg13_lv_nmos", "sg13_lv_pmos"];

/// The sweep's input (designs/gmid.toml).
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Input {
    pub kit: String,
    pub devices: Vec<String>,
    pub corners: Vec<String>,
    pub temps: Vec<i32>,
    pub width_um: f64,
    /// Widths of the width table (its reference is width_um), um.
    pub widths_um: Vec<f64>,
    /// The drain voltage of the width table, V.
    pub width_vds: f64,
    pub lengths_um: Vec<f64>,
    pub vgs_start: f64,
    pub vgs_stop: f64,
    pub vgs_step: f64,
    pub vds: Vec<f64>,
    pub plateau_vds: f64,
    pub ic_floor: f64,
    pub workers: usize,
    /// Series stacks of sg13_lv_nmos or sg13_lv_pmos, each swept as a device of its own.
    #[serde(default)]
    pub stacks: Vec<Stack>,
}

impl Input {
    pub fn load(path: &Path) -> Result<Input> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        Input::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Input> {
        let i: Input = toml::from_str(text).map_err(|e| anyhow!("garbled gm/ID input: {e}"))?;
        kit::check_kit(&i.kit)?;
        for d in &i.devices {
            if !DEVICES.contains(&d.as_str()) {
                bail!("device {d} is not one of {}", DEVICES.join(", "));
            }
        }
        for c in &i.corners {
            if !["tt", "ss", "ff"].contains(&c.as_str()) {
                bail!("corner {c} is not one of tt, ss, ff");
            }
        }
        if i.devices.is_empty() || i.corners.is_empty() || i.temps.is_empty() || i.lengths_um.is_empty() || i.vds.is_empty() {
            bail!("devices, corners, temps, lengths_um and vds must each name at least one value");
        }
        let positive = |v: f64| v.is_finite() && v > 0.0;
        if !positive(i.width_um) || !i.lengths_um.iter().all(|&l| positive(l)) || !i.vds.iter().all(|&v| positive(v)) {
            bail!("width, lengths and drain voltages must be positive");
        }
        if !i.vds.windows(2).all(|w| w[0] < w[1]) || !i.lengths_um.windows(2).all(|w| w[0] < w[1]) {
            bail!("lengths_um and vds must rise");
        }
        if !i.vds.iter().any(|&v| (v - i.plateau_vds).abs() < 1e-12) {
            bail!("plateau_vds {} is not one of the swept drain voltages", i.plateau_vds);
        }
        if !i.widths_um.iter().all(|&w| positive(w)) || !i.widths_um.windows(2).all(|w| w[0] < w[1]) || !i.widths_um.contains(&i.width_um) {
            bail!("widths_um must rise and hold width_um ({} um)", i.width_um);
        }
        if !i.vds.iter().any(|&v| (v - i.width_vds).abs() < 1e-12) {
            bail!("width_vds {} is not one of the swept drain voltages", i.width_vds);
        }
        if !(positive(i.vgs_step) && i.vgs_stop > i.vgs_start) {
            bail!("the VGS sweep must rise in positive steps");
        }
        let steps = (i.vgs_stop - i.vgs_start) / i.vgs_step;
        if (steps - steps.round()).abs() > 1e-6 {
            bail!("vgs_step {} does not divide the range {} to {} V", i.vgs_step, i.vgs_start, i.vgs_stop);
        }
        if i.workers == 0 {
            bail!("workers must be at least 1");
        }
        if !positive(i.ic_floor) {
            bail!("ic_floor must be positive");
        }
        for (k, s) in i.stacks.iter().enumerate() {
            s.check()?;
            if i.stacks[..k].contains(s) {
                bail!("stack {} is listed twice", s.name());
            }
        }
        Ok(i)
    }

    /// Points in one table: lengths x drain voltages x gate voltages.
    pub fn points_per_table(&self) -> usize {
        let vgs = ((self.vgs_stop - self.vgs_start) / self.vgs_step).round() as usize + 1;
        self.lengths_um.len() * self.vds.len() * vgs
    }
}

/// One sweep: a device, or a stack of it, at a corner and temperature.
#[derive(Debug, Clone)]
pub struct Job {
    pub device: String,
    pub corner: String,
    pub temp_c: i32,
    pub stack: Option<Stack>,
}

impl Job {
    /// The device's name in file names.
    pub fn name(&self) -> String { self.stack.as_ref().map_or_else(|| self.device.clone(), |s| s.name()) }

    pub fn tag(&self) -> String { file_name(&self.name(), &self.corner, self.temp_c).trim_end_matches(".csv").to_string() }
}

pub fn fmt_num(v: f64) -> String {
    let s = format!("{v:.6}");
    let s = s.trim_end_matches('0').trim_end_matches('.');
    if s.is_empty() || s == "-" { "0".into() } else { s.to_string() }
}

/// The ngspice deck of one sweep. A pMOS is swept with negative gate and drain voltages
/// (source and bulk at 0 V); the table stores magnitudes.
pub fn deck(i: &Input, job: &Job) -> String {
    let p = job.device == "sg13_lv_pmos";
    let s = if p { -1.0 } else { 1.0 };
    let prefix = "n";
    let mut d = String::new();
    d.push_str(&format!("* gm/ID sweep of {} at mos_{}, {} degC, bulk tied to source (written by ilogsizer gmid)\n", job.device, job.corner, job.temp_c));
    d.push_str(&format!(".lib cornerMOSlv.lib mos_{}\n", job.corner));
    d.push_str(&format!(".temp {}\n", job.temp_c));
    d.push_str("vg g 0 0\nvd d 0 0\n");
    for (k, l) in i.lengths_um.iter().enumerate() {
        d.push_str(&format!("xm{k} d g 0 0 {} w={}u l={}u ng=1 m=1\n", job.device, fmt_num(i.width_um), fmt_num(*l)));
        for (j, w) in i.widths_um.iter().enumerate().filter(|(_, w)| **w != i.width_um) {
            d.push_str(&format!("xw{k}_{j} d g 0 0 {} w={}u l={}u ng=1 m=1\n", job.device, fmt_num(*w), fmt_num(*l)));
        }
    }
    d.push_str(".control\nset num_threads=1\nset wr_singlescale\noption numdgt=8\n");
    let mut vecs = Vec::new();
    for k in 0..i.lengths_um.len() {
        for v in OP_VARS {
            vecs.push(format!("@{prefix}.xm{k}.n{}[{v}]", job.device));
        }
    }
    let wvecs = width_vectors(i, &job.device);
    d.push_str(&sweep_control(i, s, &vecs, &wvecs));
    d
}

/// The deck's sweep, from the save line to .end: the gate swept at every drain voltage
/// (signs `s`), `vecs` written to vdsJ.txt, and `wvecs` to width.txt at width_vds.
pub fn sweep_control(i: &Input, s: f64, vecs: &[String], wvecs: &[String]) -> String {
    let mut d = format!("save {} {}\n", vecs.join(" "), wvecs.join(" "));
    for (j, vds) in i.vds.iter().enumerate() {
        d.push_str(&format!("alter vd dc = {}\n", fmt_num(s * vds)));
        d.push_str(&format!("dc vg {} {} {}\n", fmt_num(s * i.vgs_start), fmt_num(s * i.vgs_stop), fmt_num(s * i.vgs_step)));
        d.push_str(&format!("wrdata vds{j}.txt {}\n", vecs.join(" ")));
        if (vds - i.width_vds).abs() < 1e-12 {
            d.push_str(&format!("wrdata width.txt {}\n", wvecs.join(" ")));
        }
    }
    d.push_str(".endc\n.end\n");
    d
}

/// The drain currents of the width table's devices, per length: the reference width's
/// device, then each other width's, in the order of widths_um.
fn width_vectors(i: &Input, device: &str) -> Vec<String> {
    let mut v = Vec::new();
    for k in 0..i.lengths_um.len() {
        for (j, w) in i.widths_um.iter().enumerate() {
            if *w == i.width_um {
                v.push(format!("@n.xm{k}.n{device}[ids]"));
            } else {
                v.push(format!("@n.xw{k}_{j}.n{device}[ids]"));
            }
        }
    }
    v
}

/// The width table from width.txt: per length, width and VGS, the ratio of ID/W at that
/// width to ID/W at the reference width.
pub fn parse_widths(i: &Input, job: &Job, dir: &Path) -> Result<Vec<WidthRow>> {
    match &job.stack {
        Some(st) => read_widths(i, &[st.l_um], st.sign(), dir),
        None => read_widths(i, &i.lengths_um, if job.device == "sg13_lv_pmos" { -1.0 } else { 1.0 }, dir),
    }
}

fn read_widths(i: &Input, lengths: &[f64], s: f64, dir: &Path) -> Result<Vec<WidthRow>> {
    let nw = i.widths_um.len();
    let ncol = 1 + lengths.len() * nw;
    let path = dir.join("width.txt");
    let text = std::fs::read_to_string(&path).with_context(|| format!("ngspice wrote no {}", path.display()))?;
    let r = i.widths_um.iter().position(|w| *w == i.width_um).unwrap();
    let mut out = Vec::new();
    for (ln, line) in text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty()) {
        let v: Vec<f64> = line.split_whitespace().map(|f| f.parse::<f64>()).collect::<std::result::Result<_, _>>()
            .map_err(|_| anyhow!("{}:{}: not a line of numbers", path.display(), ln + 1))?;
        if v.len() != ncol {
            bail!("{}:{}: {} columns where {ncol} are expected", path.display(), ln + 1, v.len());
        }
        let vgs = (s * v[0] * 1e6).round() / 1e6 + 0.0;
        for (k, &l) in lengths.iter().enumerate() {
            let idw_ref = v[1 + k * nw + r].abs() / i.width_um;
            for (j, &w) in i.widths_um.iter().enumerate() {
                let idw = v[1 + k * nw + j].abs() / w;
                out.push(WidthRow { l_um: l, w_um: w, vgs_v: vgs, ratio: idw / idw_ref });
            }
        }
    }
    Ok(out)
}

/// The non-empty lines of a wrdata file, each `ncol` numbers. A missing file, a word that is
/// not a number or a line of another length is an error naming the line.
pub fn read_numbers(path: &Path, ncol: usize) -> Result<Vec<Vec<f64>>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("ngspice wrote no {}", path.display()))?;
    let mut out = Vec::new();
    for (ln, line) in text.lines().enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let v: Vec<f64> = line.split_whitespace().map(|f| f.parse::<f64>()).collect::<std::result::Result<_, _>>()
            .map_err(|_| anyhow!("{}:{}: not a line of numbers", path.display(), ln + 1))?;
        if v.len() != ncol {
            bail!("{}:{}: {} columns where {ncol} are expected", path.display(), ln + 1, v.len());
        }
        out.push(v);
    }
    Ok(out)
}

/// Reads the sweep's wrdata files back into raw points: VGS with its sign for an nMOS and
/// as VSG for a pMOS (so -0.2 V means 0.2 V below the source either way); currents,
/// conductances and capacitances as magnitudes.
pub fn parse(i: &Input, job: &Job, dir: &Path) -> Result<Vec<Raw>> {
    let s = if job.device == "sg13_lv_pmos" { -1.0 } else { 1.0 };
    let nl = i.lengths_um.len();
    let ncol = 1 + nl * OP_VARS.len();
    let nvgs = ((i.vgs_stop - i.vgs_start) / i.vgs_step).round() as usize + 1;
    let mut out = Vec::with_capacity(i.points_per_table());
    for (j, &vds) in i.vds.iter().enumerate() {
        let path = dir.join(format!("vds{j}.txt"));
        let lines = read_numbers(&path, ncol)?;
        let rows = lines.len();
        for v in &lines {
            for (k, &l) in i.lengths_um.iter().enumerate() {
                let o = 1 + k * OP_VARS.len();
                let a = |x: f64| x.abs();
                out.push(Raw {
                    l_um: l, w_um: i.width_um, vds_v: vds, vgs_v: (s * v[0] * 1e6).round() / 1e6 + 0.0,
                    id_a: a(v[o]), gm_s: a(v[o + 1]), gds_s: a(v[o + 2]), cgg_f: a(v[o + 3]), cgs_f: a(v[o + 4]), cgd_f: a(v[o + 5]),
                });
            }
        }
        if rows != nvgs {
            bail!("{}: {rows} points where the sweep has {nvgs}", path.display());
        }
    }
    Ok(out)
}

/// Where the kit's ngspice set-up lies.
fn kit_ngspice(pdk_root: &Path) -> PathBuf { pdk_root.join("ihp-sg13g2").join("libs.tech").join("ngspice") }

/// The ngspice version line ("ngspice-45").
pub fn ngspice_version() -> Result<String> {
    let out = Command::new("ngspice").arg("-v").output().map_err(|e| anyhow!("cannot run ngspice: {e}"))?;
    let text = String::from_utf8_lossy(&out.stdout);
    text.split_whitespace()
        .find(|w| w.starts_with("ngspice-"))
        .map(str::to_string)
        .ok_or_else(|| anyhow!("ngspice -v printed no version"))
}

/// The kit's version as its change log names it (the first release heading).
pub fn kit_version(pdk_root: &Path) -> Result<String> {
    let path = pdk_root.join("ihp-sg13g2").join("CHANGELOG.md");
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    text.lines()
        .find_map(|l| l.strip_prefix("## "))
        .map(|h| format!("ihp-sg13g2 {}", h.trim()))
        .ok_or_else(|| anyhow!("{}: no release heading", path.display()))
}

/// The header's lines on the sweep and the columns.
fn sweep_lines(i: &Input, job: &Job) -> Vec<String> {
    let grid = format!(
        "VDS = {:?} V, VGS {} to {} V in {} V steps; n at VDS = {} V",
        i.vds, fmt_num(i.vgs_start), fmt_num(i.vgs_stop), fmt_num(i.vgs_step), fmt_num(i.plateau_vds)
    );
    match &job.stack {
        None => vec![
            format!("sweep: L = {:?} um, {grid}", i.lengths_um),
            "columns: magnitudes (pMOS: VSG, VSD, |ID|); n = 1/(UT max gm/ID); ispec_a per square where gm/ID = 0.618 of its plateau; ic = id_a/(ispec_a W/L)".to_string(),
        ],
        Some(s) => vec![
            format!("sweep: l = {} um per segment, {grid}", fmt_num(s.l_um)),
            format!(
                "columns: {}l_um is the segment length l; a square is W/({} l); n = 1/(UT max gm/ID); ispec_a per square where gm/ID = 0.618 of its plateau; ic = id_a/(ispec_a W/({} l)); \
                 id_a of the top segment; gm_s and gds_s of the whole stack, solved from the segments' PSP gm, gds and gmb; cgg_f summed over the segments, cgs_f of the bottom one, cgd_f of the top one",
                if s.sign() < 0.0 { "magnitudes (VSG, VSD, |ID|); " } else { "" }, s.segments, s.segments
            ),
        ],
    }
}

/// Runs one sweep in `dir` and returns its table and its width table.
pub fn run_one(i: &Input, job: &Job, dir: &Path, pdk_root: &Path, header: &[String]) -> Result<(Table, WidthTable)> {
    if dir.exists() {
        std::fs::remove_dir_all(dir).with_context(|| format!("emptying {}", dir.display()))?;
    }
    std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    let init = kit_ngspice(pdk_root).join(".spiceinit");
    std::fs::copy(&init, dir.join(".spiceinit")).with_context(|| format!("copying the kit's {}", init.display()))?;
    let text = match &job.stack {
        Some(s) => stack::deck(i, s, job),
        None => deck(i, job),
    };
    std::fs::write(dir.join("deck.sp"), text)?;
    let out = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(dir)
        .env("PDK_ROOT", pdk_root)
        .env("PDK", "ihp-sg13g2")
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| anyhow!("cannot run ngspice: {e}"))?;
    std::fs::write(dir.join("ngspice.log"), [&out.stdout[..], &out.stderr[..]].concat())?;
    if !out.status.success() {
        bail!("{}: ngspice failed ({}); see {}", job.tag(), out.status, dir.join("ngspice.log").display());
    }
    let log = String::from_utf8_lossy(&out.stdout).to_lowercase() + &String::from_utf8_lossy(&out.stderr).to_lowercase();
    for bad in ["error", "could not find", "unknown", "singular"] {
        if let Some(line) = log.lines().find(|l| l.contains(bad)) {
            bail!("{}: ngspice said '{}'; see {}", job.tag(), line.trim(), dir.join("ngspice.log").display());
        }
    }
    let (raw, segments, split_vgs) = match &job.stack {
        Some(s) => {
            let (raw, split_vgs) = stack::parse(i, s, dir)?;
            (raw, s.segments, split_vgs)
        }
        None => (parse(i, job, dir)?, 1, f64::NEG_INFINITY),
    };
    let rows = derive_stack(&raw, segments, split_vgs, job.temp_c as f64, i.plateau_vds, i.ic_floor).with_context(|| job.tag())?;
    let mut h = header.to_vec();
    h.extend(sweep_lines(i, job));
    let mut hw = h.clone();
    match &job.stack {
        Some(s) => {
            h.push(format!("device: {}, W = {} um, corner mos_{}, {} degC", s.construction(), fmt_num(i.width_um), job.corner, job.temp_c));
            hw.push(format!(
                "width table of the {}, corner mos_{}, {} degC, VDS = {} V: ratio = (ID/W at w_um) / (ID/W at {} um), same l and VGS, ID of the top segment",
                s.construction(), job.corner, job.temp_c, fmt_num(i.width_vds), fmt_num(i.width_um)
            ));
        }
        None => {
            h.push(format!("device {}, corner mos_{}, {} degC, W = {} um, bulk tied to source", job.device, job.corner, job.temp_c, fmt_num(i.width_um)));
            hw.push(format!(
                "width table of device {}, corner mos_{}, {} degC, VDS = {} V: ratio = (ID/W at w_um) / (ID/W at {} um), same L and VGS",
                job.device, job.corner, job.temp_c, fmt_num(i.width_vds), fmt_num(i.width_um)
            ));
        }
    }
    let wrows = parse_widths(i, job, dir)?;
    Ok((
        Table::new(job.name(), job.corner.clone(), job.temp_c as f64, h, rows),
        WidthTable::new(hw, wrows),
    ))
}

/// Every sweep of the input, `workers` at a time, each in its own folder under `runs`;
/// a progress line per finished sweep; the tables written to `out`. Any failed sweep
/// fails the whole and writes no table of its own.
pub fn run_all(i: &Input, pdk_root: &Path, runs: &Path, out: &Path, command: &str) -> Result<Vec<PathBuf>> {
    let header = vec![
        format!("generated by `{command}` from designs/gmid.toml; do not edit by hand"),
        format!("simulator {}, kit {}", ngspice_version()?, kit_version(pdk_root)?),
    ];
    let mut jobs = VecDeque::new();
    for d in &i.devices {
        for c in &i.corners {
            for &t in &i.temps {
                jobs.push_back(Job { device: d.clone(), corner: c.clone(), temp_c: t, stack: None });
            }
        }
    }
    for s in &i.stacks {
        for c in &i.corners {
            for &t in &i.temps {
                jobs.push_back(Job { device: s.device.clone(), corner: c.clone(), temp_c: t, stack: Some(s.clone()) });
            }
        }
    }
    let total = jobs.len();
    let queue = Arc::new(Mutex::new(jobs));
    let done = Arc::new(Mutex::new(Vec::<(String, Result<PathBuf>)>::new()));
    let start = Instant::now();
    std::thread::scope(|scope| {
        for _ in 0..i.workers.min(total) {
            let (queue, done, header) = (Arc::clone(&queue), Arc::clone(&done), header.clone());
            scope.spawn(move || loop {
                let job = match queue.lock().unwrap().pop_front() {
                    Some(j) => j,
                    None => break,
                };
                let t0 = Instant::now();
                let res = run_one(i, &job, &runs.join(job.tag()), pdk_root, &header).and_then(|(t, w)| {
                    let path = out.join(file_name(&job.name(), &job.corner, job.temp_c));
                    let text = t.to_csv();
                    crate::write_atomic(&path, |tmp| std::fs::write(tmp, &text).with_context(|| format!("writing {}", tmp.display())))?;
                    let wpath = out.join(width_file_name(&job.name(), &job.corner, job.temp_c));
                    let text = w.to_csv();
                    crate::write_atomic(&wpath, |tmp| std::fs::write(tmp, &text).with_context(|| format!("writing {}", tmp.display())))?;
                    Ok(path)
                });
                let mut d = done.lock().unwrap();
                let state = if res.is_ok() { "done" } else { "FAILED" };
                eprintln!("gmid: {} {} ({} of {total}, {:.1} s)", job.tag(), state, d.len() + 1, t0.elapsed().as_secs_f64());
                d.push((job.tag(), res));
            });
        }
    });
    let mut paths = Vec::new();
    let mut errors = Vec::new();
    for (tag, r) in Arc::try_unwrap(done).unwrap().into_inner().unwrap() {
        match r {
            Ok(p) => paths.push(p),
            Err(e) => errors.push(format!("{tag}: {e:#}")),
        }
    }
    if !errors.is_empty() {
        bail!("{} of {total} sweeps failed:\n{}", errors.len(), errors.join("\n"));
    }
    paths.sort();
    eprintln!(
        "gmid: {total} tables ({} of stacks), {} points per device table, {:.1} s on {} workers",
        i.stacks.len() * i.corners.len() * i.temps.len(), i.points_per_table(), start.elapsed().as_secs_f64(), i.workers.min(total)
    );
    Ok(paths)
}
