//! Series stacks of sg13_lv_nmos or sg13_lv_pmos as devices of their own: the sweep's deck,
//! the stack's small-signal values from its segments, and the tables the sizer reads.

use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use super::interp::Point;
use super::sweep::{fmt_num, Input, Job, DEVICES};
use super::table::{file_name, width_file_name, Raw, Table, WidthTable};
use crate::kit::rules::{MOS_L_MAX, MOS_L_MIN};

/// The largest difference between the segments' channel currents, relative to the top
/// segment's, that still counts as one current through the stack.
pub const CURRENT_SPREAD: f64 = 0.02;

/// The operating-point values read from PSP per segment.
pub const SEGMENT_VARS: [&str; 7] = ["ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd"];

/// N segments of one device of length l each, same width, gates common, drain to source in
/// series, the bulk of every segment on the stack's source.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Stack {
    #[serde(default = "default_device")]
    pub device: String,
    pub segments: usize,
    /// Length of one segment, um.
    pub l_um: f64,
}

fn default_device() -> String { NMOS.to_string() }

pub const NMOS: &str = "sg13_lv_nmos";
pub const PMOS: &str = "sg13_lv_pmos";

impl Stack {
    pub fn new(device: &str, segments: usize, l_um: f64) -> Stack { Stack { device: device.to_string(), segments, l_um } }

    pub fn check(&self) -> Result<()> {
        if !DEVICES.contains(&self.device.as_str()) {
            bail!("stack device {} is not one of {}", self.device, DEVICES.join(", "));
        }
        if self.segments < 2 {
            bail!("a stack needs at least 2 segments, not {}", self.segments);
        }
        let (lo, hi) = (MOS_L_MIN as f64 / 1000.0, MOS_L_MAX as f64 / 1000.0);
        if !(self.l_um >= lo && self.l_um <= hi) {
            bail!("stack segment length {} um is outside the kit's {lo} to {hi} um", self.l_um);
        }
        Ok(())
    }

    /// The stack's name in file names: sg13_lv_nmos_s3x1 for 3 segments of 1 um, a
    /// decimal point written p (s6x0p5).
    pub fn name(&self) -> String { format!("{}_s{}x{}", self.device, self.segments, fmt_num(self.l_um).replace('.', "p")) }

    /// -1 for a pMOS, swept below its source, else 1.
    pub fn sign(&self) -> f64 { if self.device == PMOS { -1.0 } else { 1.0 } }

    /// Total drawn length N l, um.
    pub fn total_length_um(&self) -> f64 { self.segments as f64 * self.l_um }

    /// The construction as the tables' headers give it.
    pub fn construction(&self) -> String {
        format!(
            "stack of {} {} segments of l = {} um ({} um in all), gates common, drain to source in series, bulk of every segment on the stack's source",
            self.segments, self.device, fmt_num(self.l_um), fmt_num(self.total_length_um())
        )
    }
}

/// The instance lines of one stack: segment 1 at the drain, segment N at the source (0 V,
/// the top of a pMOS stack).
fn instances(prefix: &str, stack: &Stack, w_um: f64) -> String {
    let mut s = String::new();
    for k in 1..=stack.segments {
        let top = if k == 1 { "d".to_string() } else { format!("{prefix}{}", k - 1) };
        let bottom = if k == stack.segments { "0".to_string() } else { format!("{prefix}{k}") };
        s.push_str(&format!(
            "x{prefix}{k} {top} g {bottom} 0 {} w={}u l={}u ng=1 m=1\n",
            stack.device, fmt_num(w_um), fmt_num(stack.l_um)
        ));
    }
    s
}

/// The ngspice deck of one stack at a corner and temperature: the stack at the reference
/// width (instances xs1..xsN), then one stack per other width (xw{j}s1..). A pMOS stack is
/// swept as the single pMOS is, with negative gate and drain voltages.
pub fn deck(i: &Input, stack: &Stack, job: &Job) -> String {
    let s = stack.sign();
    let mut d = String::new();
    d.push_str(&format!(
        "* gm/ID sweep of a stack of {} {} segments of {} um at mos_{}, {} degC, bulk of every segment on the stack's source (written by ilogsizer gmid)\n",
        stack.segments, stack.device, fmt_num(stack.l_um), job.corner, job.temp_c
    ));
    d.push_str(&format!(".lib cornerMOSlv.lib mos_{}\n", job.corner));
    d.push_str(&format!(".temp {}\n", job.temp_c));
    d.push_str("vg g 0 0\nvd d 0 0\n");
    d.push_str(&instances("s", stack, i.width_um));
    for (j, w) in i.widths_um.iter().enumerate().filter(|(_, w)| **w != i.width_um) {
        d.push_str(&instances(&format!("w{j}s"), stack, *w));
    }
    d.push_str(".control\nset num_threads=1\nset wr_singlescale\noption numdgt=8\n");
    let vecs = segment_vectors(stack);
    let wvecs = width_vectors(i, stack);
    d.push_str(&super::sweep::sweep_control(i, s, &vecs, &wvecs));
    d
}

fn segment_vectors(stack: &Stack) -> Vec<String> {
    let mut v = Vec::new();
    for k in 1..=stack.segments {
        for var in SEGMENT_VARS {
            v.push(format!("@n.xs{k}.n{}[{var}]", stack.device));
        }
    }
    v
}

/// The top segment's current of each width's stack, in the order of widths_um.
fn width_vectors(i: &Input, stack: &Stack) -> Vec<String> {
    i.widths_um
        .iter()
        .enumerate()
        .map(|(j, w)| {
            if *w == i.width_um {
                format!("@n.xs1.n{}[ids]", stack.device)
            } else {
                format!("@n.xw{j}s1.n{}[ids]", stack.device)
            }
        })
        .collect()
}

/// One segment's PSP values, as ngspice gives them. PSP reports a pMOS in its own sense
/// (ids the source-to-drain current, gm, gds and gmb against VSG, VSD and VSB), so both
/// kinds are positive in normal operation and chain the same way.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Segment {
    pub ids: f64,
    pub gm: f64,
    pub gds: f64,
    pub gmb: f64,
    pub cgg: f64,
    pub cgs: f64,
    pub cgd: f64,
}

/// gm and gds of the whole stack, segment 0 at the drain. Each segment carries
/// di = gm dvg + gds (dvd - dvs) - (gm + gds + gmb) dvs with its bulk at the stack's
/// source, and every segment carries the same di. Walking up from the grounded source,
/// each internal node is an affine function a di + c of di, so the top drain gives
/// dvd = a di + c: gds = 1/a (dvg = 0) and gm = -c/a (dvg = 1, dvd = 0).
pub fn small_signal(segments: &[Segment]) -> (f64, f64) {
    let (mut a, mut c) = (0.0, 0.0);
    for s in segments.iter().rev() {
        let g = s.gm + s.gds + s.gmb;
        a = (1.0 + g * a) / s.gds;
        c = (-s.gm + g * c) / s.gds;
    }
    (-c / a, 1.0 / a)
}

/// The stack's points from the sweep's wrdata files: ID of the top segment, gm and gds of
/// the whole stack, cgg summed over the segments, cgs of the bottom segment and cgd of the
/// top one (the internal nodes held, as PSP gives each segment's own). l_um holds the
/// segment length. Also returns the highest VGS at the plateau's VDS where the segments'
/// currents differ by more than CURRENT_SPREAD (minus infinity where they never do).
pub fn parse(i: &Input, stack: &Stack, dir: &Path) -> Result<(Vec<Raw>, f64)> {
    let nv = SEGMENT_VARS.len();
    let ncol = 1 + stack.segments * nv;
    let nvgs = ((i.vgs_stop - i.vgs_start) / i.vgs_step).round() as usize + 1;
    let mut out = Vec::with_capacity(i.vds.len() * nvgs);
    let mut split_vgs = f64::NEG_INFINITY;
    for (j, &vds) in i.vds.iter().enumerate() {
        let path = dir.join(format!("vds{j}.txt"));
        let lines = super::sweep::read_numbers(&path, ncol)?;
        let rows = lines.len();
        for (ln, v) in lines.iter().enumerate() {
            let seg: Vec<Segment> = (0..stack.segments)
                .map(|k| {
                    let o = 1 + k * nv;
                    Segment { ids: v[o], gm: v[o + 1], gds: v[o + 2], gmb: v[o + 3], cgg: v[o + 4], cgs: v[o + 5], cgd: v[o + 6] }
                })
                .collect();
            let (gm, gds) = small_signal(&seg);
            let vgs = (stack.sign() * v[0] * 1e6).round() / 1e6 + 0.0;
            if !(gm.is_finite() && gds.is_finite()) {
                bail!("{}:{}: the stack's gm or gds is not finite at VGS = {vgs} V", path.display(), ln + 1);
            }
            let spread = seg.iter().map(|s| (s.ids - seg[0].ids).abs()).fold(0.0, f64::max) / seg[0].ids.abs();
            if (vds - i.plateau_vds).abs() < 1e-12 && !(spread <= CURRENT_SPREAD) {
                split_vgs = split_vgs.max(vgs);
            }
            out.push(Raw {
                l_um: stack.l_um, w_um: i.width_um, vds_v: vds, vgs_v: vgs,
                id_a: seg[0].ids.abs(), gm_s: gm.abs(), gds_s: gds.abs(),
                cgg_f: seg.iter().map(|s| s.cgg.abs()).sum(),
                cgs_f: seg[stack.segments - 1].cgs.abs(), cgd_f: seg[0].cgd.abs(),
            });
        }
        if rows != nvgs {
            bail!("{}: {rows} points where the sweep has {nvgs}", path.display());
        }
    }
    Ok((out, split_vgs))
}

/// A stack's gm/ID table and width table at one corner and temperature, as the sizer reads
/// them. A square of a stack is W over its total length N l.
#[derive(Debug, Clone)]
pub struct StackTable {
    pub stack: Stack,
    pub table: Table,
    pub widths: WidthTable,
}

impl StackTable {
    /// The sg13_lv_nmos stack of `segments` of `l_um`, as `load_device`.
    pub fn load(tables: &Path, segments: usize, l_um: f64, process: &str, temp_c: i32) -> Result<StackTable> {
        StackTable::load_device(tables, NMOS, segments, l_um, process, temp_c)
    }

    /// Reads TABLES/NAME_CORNER_TEMP.csv and TABLES/widths/NAME_CORNER_TEMP.csv of the stack.
    /// A device other than the tables', a missing or garbled file, a table of another
    /// segment length or one whose header does not name the stack's construction is an error.
    pub fn load_device(tables: &Path, device: &str, segments: usize, l_um: f64, process: &str, temp_c: i32) -> Result<StackTable> {
        let stack = Stack::new(device, segments, l_um);
        stack.check()?;
        let path = tables.join(file_name(&stack.name(), process, temp_c));
        let table = Table::read(&path)?;
        let lengths = table.lengths();
        if lengths != [l_um] {
            bail!("{}: holds segment lengths {lengths:?} um, not {l_um} um alone", path.display());
        }
        if !table.header.iter().any(|h| h.contains(&stack.construction())) {
            bail!("{}: the header does not name the {}", path.display(), stack.construction());
        }
        let widths = WidthTable::read(&tables.join(width_file_name(&stack.name(), process, temp_c)))?;
        Ok(StackTable { stack, table, widths })
    }

    /// The stack at width `w_um` carrying `id` (A) at drain voltage `vds_v`: VGS, gm/ID, n,
    /// IC and the whole stack's Cgg per um of width.
    pub fn at_device(&self, w_um: f64, vds_v: f64, id: f64) -> Result<Point> {
        self.table.at_device(&self.widths, self.stack.l_um, w_um, vds_v, id).with_context(|| self.stack.name())
    }

    /// The slope factor from the plateau of gm/ID.
    pub fn n(&self) -> f64 { self.table.rows[0].n }

    /// The specific current per square W/(N l), A.
    pub fn ispec(&self) -> f64 { self.table.rows[0].ispec_a }

    /// The stack's squares at width `w_um`.
    pub fn squares(&self, w_um: f64) -> f64 { w_um / self.stack.total_length_um() }
}
