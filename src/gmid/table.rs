//! gm/ID tables: one CSV file per device, corner and temperature, and their reader.
//!
//! Per point the PSP operating-point values (ID, gm, gds, Cgg, Cgs, Cgd) and the derived
//! gm/ID and ID/W; per length the slope factor n, from the weak-inversion plateau of
//! gm/ID, and the specific current per square Ispec, where gm/ID has fallen to
//! 2/(1 + sqrt 5) of its plateau (IC = 1 in gm/ID = 1/(n UT) * 2/(1 + sqrt(1 + 4 IC)));
//! so the inversion coefficient of every point, IC = ID / (Ispec W/L).

use std::borrow::Cow;
use std::path::Path;
use std::sync::OnceLock;

use anyhow::{anyhow, bail, Context, Result};

/// Boltzmann's constant over the elementary charge, V/K.
pub const K_OVER_Q: f64 = 8.617333262e-5;

/// Thermal voltage at a temperature in degC.
pub fn ut(temp_c: f64) -> f64 { K_OVER_Q * (temp_c + 273.15) }

/// The columns of a table, in order.
pub const COLUMNS: [&str; 15] = [
    "l_um", "w_um", "vds_v", "vgs_v", "id_a", "gm_s", "gds_s", "cgg_f", "cgs_f", "cgd_f", "gm_id", "id_w", "n", "ispec_a", "ic",
];

/// One operating point. Magnitudes: a pMOS point holds |VGS|, |VDS|, |ID|.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Row {
    pub l_um: f64,
    pub w_um: f64,
    pub vds_v: f64,
    pub vgs_v: f64,
    pub id_a: f64,
    pub gm_s: f64,
    pub gds_s: f64,
    pub cgg_f: f64,
    pub cgs_f: f64,
    pub cgd_f: f64,
    pub gm_id: f64,
    pub id_w: f64,
    pub n: f64,
    pub ispec_a: f64,
    pub ic: f64,
}

impl Row {
    fn values(&self) -> [f64; 15] {
        [
            self.l_um, self.w_um, self.vds_v, self.vgs_v, self.id_a, self.gm_s, self.gds_s, self.cgg_f, self.cgs_f, self.cgd_f,
            self.gm_id, self.id_w, self.n, self.ispec_a, self.ic,
        ]
    }
    fn from_values(v: &[f64]) -> Row {
        Row {
            l_um: v[0], w_um: v[1], vds_v: v[2], vgs_v: v[3], id_a: v[4], gm_s: v[5], gds_s: v[6], cgg_f: v[7], cgs_f: v[8],
            cgd_f: v[9], gm_id: v[10], id_w: v[11], n: v[12], ispec_a: v[13], ic: v[14],
        }
    }
}

/// A point as the sweep gives it, before the per-length figures are known.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Raw {
    pub l_um: f64,
    pub w_um: f64,
    pub vds_v: f64,
    pub vgs_v: f64,
    pub id_a: f64,
    pub gm_s: f64,
    pub gds_s: f64,
    pub cgg_f: f64,
    pub cgs_f: f64,
    pub cgd_f: f64,
}

/// One table: a device at a corner and temperature.
#[derive(Debug, Clone)]
pub struct Table {
    pub device: String,
    pub corner: String,
    pub temp_c: f64,
    /// Header lines, without their leading '#'.
    pub header: Vec<String>,
    pub rows: Vec<Row>,
    index: OnceLock<Index>,
}

/// The grids and curves of a table, built on its first lookup.
#[derive(Debug, Clone)]
pub(super) struct Index {
    rows: usize,
    temp_c: f64,
    pub(super) lengths: Vec<f64>,
    pub(super) vds: Vec<f64>,
    /// Row numbers of each (length, VDS) by VGS, at length * vds.len() + vds
    curves: Vec<Vec<usize>>,
    /// Start of the part of each curve that lookups may use
    valid_from: Vec<usize>,
    /// First row of each length
    pub(super) first: Vec<usize>,
}

impl Index {
    fn new(table: &Table) -> Index {
        let lengths = sorted_unique(table.rows.iter().map(|r| r.l_um));
        let vds = sorted_unique(table.rows.iter().map(|r| r.vds_v));
        let mut curves = vec![Vec::new(); lengths.len() * vds.len()];
        let mut first = vec![usize::MAX; lengths.len()];
        for (k, r) in table.rows.iter().enumerate() {
            let i = position(&lengths, r.l_um).unwrap();
            let j = position(&vds, r.vds_v).unwrap();
            curves[i * vds.len() + j].push(k);
            first[i] = first[i].min(k);
        }
        for c in &mut curves {
            c.sort_by(|&a, &b| table.rows[a].vgs_v.partial_cmp(&table.rows[b].vgs_v).unwrap());
        }
        let valid_from = curves
            .iter()
            .map(|c| {
                let rows: Vec<&Row> = c.iter().map(|&k| &table.rows[k]).collect();
                super::interp::valid_start(&rows, table.temp_c)
            })
            .collect();
        Index { rows: table.rows.len(), temp_c: table.temp_c, lengths, vds, curves, valid_from, first }
    }

    /// The grid numbers of a length and a drain voltage that the table holds.
    fn at(&self, l_um: f64, vds_v: f64) -> Option<(usize, usize)> { Some((position(&self.lengths, l_um)?, position(&self.vds, vds_v)?)) }

    fn curve(&self, i: usize, j: usize) -> &[usize] { &self.curves[i * self.vds.len() + j] }

    pub(super) fn valid_curve(&self, i: usize, j: usize) -> &[usize] {
        let k = i * self.vds.len() + j;
        &self.curves[k][self.valid_from[k]..]
    }
}

/// Where `x` stands in a grid, by exact equality.
fn position(grid: &[f64], x: f64) -> Option<usize> { grid.iter().position(|&g| g == x) }

/// The file name of a table: tables/DEVICE_CORNER_TEMP.csv, -40 written m40.
pub fn file_name(device: &str, corner: &str, temp_c: i32) -> String {
    let t = if temp_c < 0 { format!("m{}", -temp_c) } else { temp_c.to_string() };
    format!("{device}_{corner}_{t}.csv")
}

/// The per-length figures from the raw sweep: n from the largest gm/ID at `plateau_vds`,
/// Ispec where gm/ID falls to 2/(1 + sqrt 5) of it. Fails when a length has no point at
/// that VDS, when gm/ID never falls that far, or when the sweep stops above `ic_floor`.
pub fn derive(raw: &[Raw], temp_c: f64, plateau_vds: f64, ic_floor: f64) -> Result<Vec<Row>> {
    derive_stack(raw, 1, f64::NEG_INFINITY, temp_c, plateau_vds, ic_floor)
}

/// As `derive`, for a stack of `segments` in series whose l_um is the segment length: a
/// square is W over the total length. The plateau is looked for above `split_vgs` only,
/// where every segment still carries the same current.
pub fn derive_stack(raw: &[Raw], segments: usize, split_vgs: f64, temp_c: f64, plateau_vds: f64, ic_floor: f64) -> Result<Vec<Row>> {
    let count = segments as f64;
    let mut lengths: Vec<f64> = raw.iter().map(|r| r.l_um).collect();
    lengths.sort_by(|a, b| a.partial_cmp(b).unwrap());
    lengths.dedup();
    let u = ut(temp_c);
    let mut out = Vec::with_capacity(raw.len());
    for &l in &lengths {
        let mut curve: Vec<&Raw> = raw.iter().filter(|r| r.l_um == l && (r.vds_v - plateau_vds).abs() < 1e-9).collect();
        if curve.is_empty() {
            bail!("L = {l} um has no point at the plateau VDS {plateau_vds} V");
        }
        curve.sort_by(|a, b| a.vgs_v.partial_cmp(&b.vgs_v).unwrap());
        let gmid: Vec<f64> = curve.iter().map(|r| r.gm_s / r.id_a).collect();
        let start = curve.iter().position(|r| r.vgs_v > split_vgs).unwrap_or(curve.len());
        let (ipk, peak, valid_from) = plateau(&gmid[start..], u)
            .map(|(i, g, low)| (i + start, g, low + start))
            .ok_or_else(|| anyhow!("L = {l} um: gm/ID has no plateau"))?;
        let n = 1.0 / (u * peak);
        let target = peak * 2.0 / (1.0 + 5f64.sqrt());
        // First fall through the target above the plateau, interpolated in VGS.
        let mut ispec = None;
        for i in ipk..gmid.len() - 1 {
            if gmid[i] >= target && gmid[i + 1] < target {
                let t = (gmid[i] - target) / (gmid[i] - gmid[i + 1]);
                let id = (curve[i].id_a.ln() + t * (curve[i + 1].id_a.ln() - curve[i].id_a.ln())).exp();
                ispec = Some(id / (curve[i].w_um / (count * l)));
                break;
            }
        }
        let ispec = ispec.ok_or_else(|| anyhow!("L = {l} um: gm/ID never falls to IC = 1 within the sweep"))?;
        // The lowest IC of the weak-inversion side that still stands on the plateau.
        let lowest = curve[valid_from].id_a / (ispec * curve[valid_from].w_um / (count * l));
        for r in raw.iter().filter(|r| r.l_um == l) {
            let ic = r.id_a / (ispec * r.w_um / (count * r.l_um));
            out.push(Row {
                l_um: r.l_um, w_um: r.w_um, vds_v: r.vds_v, vgs_v: r.vgs_v, id_a: r.id_a, gm_s: r.gm_s, gds_s: r.gds_s,
                cgg_f: r.cgg_f, cgs_f: r.cgs_f, cgd_f: r.cgd_f, gm_id: r.gm_s / r.id_a, id_w: r.id_a / r.w_um, n, ispec_a: ispec, ic,
            });
        }
        if lowest > ic_floor {
            bail!("L = {l} um: the sweep's lowest IC on the gm/ID plateau is {lowest:.4}, above the floor {ic_floor}");
        }
    }
    Ok(out)
}

/// The plateau of gm/ID along a curve sorted by VGS: walking down from the highest VGS,
/// gm/ID rises to its plateau; the walk stops where gm is not positive, where gm/ID passes
/// 1/UT (n < 1: leakage, not channel current) or where it falls 3 % under the highest value
/// seen. Returns the index of the highest value, that value, and the lowest index walked
/// (the low end of the curve that the tables vouch for).
pub fn plateau(gmid: &[f64], ut: f64) -> Option<(usize, f64, usize)> {
    let mut best: Option<(usize, f64)> = None;
    let mut low = gmid.len();
    for i in (0..gmid.len()).rev() {
        let g = gmid[i];
        if !(g.is_finite() && g > 0.0 && g <= 1.0 / ut) {
            break;
        }
        if let Some((_, b)) = best {
            if g < 0.97 * b {
                break;
            }
        }
        if best.map_or(true, |(_, b)| g > b) {
            best = Some((i, g));
        }
        low = i;
    }
    best.map(|(i, g)| (i, g, low))
}

/// A number in a table: five significant digits, so that tables built on two runs of one
/// ngspice compare equal as text.
fn fmt(v: f64) -> String { format!("{v:.4e}") }

impl Table {
    pub fn to_csv(&self) -> String {
        let mut s = String::new();
        for h in &self.header {
            s.push_str(&format!("# {h}\n"));
        }
        s.push_str(&COLUMNS.join(","));
        s.push('\n');
        for r in &self.rows {
            let v: Vec<String> = r.values().iter().map(|x| fmt(*x)).collect();
            s.push_str(&v.join(","));
            s.push('\n');
        }
        s
    }

    /// Reads a table. A missing file, a missing or unknown column, a line with the wrong
    /// count of fields or a field that is not a finite number is an error.
    pub fn read(path: &Path) -> Result<Table> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading gm/ID table {}", path.display()))?;
        let stem = path.file_stem().and_then(|s| s.to_str()).ok_or_else(|| anyhow!("{}: no file name", path.display()))?;
        let parts: Vec<&str> = stem.rsplitn(3, '_').collect();
        if parts.len() != 3 {
            bail!("{}: the name is not DEVICE_CORNER_TEMP.csv", path.display());
        }
        let temp_c: f64 = match parts[0].strip_prefix('m') {
            Some(t) => -t.parse::<f64>().map_err(|_| anyhow!("{}: bad temperature in the name", path.display()))?,
            None => parts[0].parse().map_err(|_| anyhow!("{}: bad temperature in the name", path.display()))?,
        };
        let mut header = Vec::new();
        let mut rows = Vec::new();
        let mut seen_columns = false;
        for (i, line) in text.lines().enumerate() {
            let at = || format!("{}:{}", path.display(), i + 1);
            if let Some(h) = line.strip_prefix('#') {
                header.push(h.trim_start().to_string());
                continue;
            }
            if !seen_columns {
                let cols: Vec<&str> = line.split(',').map(str::trim).collect();
                if cols != COLUMNS {
                    let missing: Vec<&str> = COLUMNS.iter().copied().filter(|c| !cols.contains(c)).collect();
                    bail!("{}: the columns are not {}{}", at(), COLUMNS.join(","),
                        if missing.is_empty() { String::new() } else { format!(" (missing: {})", missing.join(", ")) });
                }
                seen_columns = true;
                continue;
            }
            let fields: Vec<&str> = line.split(',').collect();
            if fields.len() != COLUMNS.len() {
                bail!("{}: {} fields where {} are expected", at(), fields.len(), COLUMNS.len());
            }
            let mut v = [0f64; 15];
            for (k, f) in fields.iter().enumerate() {
                v[k] = f.trim().parse::<f64>().ok().filter(|x| x.is_finite())
                    .ok_or_else(|| anyhow!("{}: column {} holds '{}', not a number", at(), COLUMNS[k], f.trim()))?;
            }
            rows.push(Row::from_values(&v));
        }
        if !seen_columns {
            bail!("{}: no column line", path.display());
        }
        if rows.is_empty() {
            bail!("{}: no data", path.display());
        }
        Ok(Table::new(parts[2].to_string(), parts[1].to_string(), temp_c, header, rows))
    }

    pub fn new(device: String, corner: String, temp_c: f64, header: Vec<String>, rows: Vec<Row>) -> Table {
        Table { device, corner, temp_c, header, rows, index: OnceLock::new() }
    }

    /// The table's index. Rows and temp_c are public and can change after the first lookup
    /// (a test adds a leakage row), so we check them against the index and build a new
    /// one per call when they differ. Rows edited in place are not seen.
    pub(super) fn index(&self) -> Cow<'_, Index> {
        let index = self.index.get_or_init(|| Index::new(self));
        if index.rows == self.rows.len() && index.temp_c == self.temp_c {
            Cow::Borrowed(index)
        } else {
            Cow::Owned(Index::new(self))
        }
    }

    /// The lengths of the table, ascending.
    pub fn lengths(&self) -> Vec<f64> { self.index().lengths.clone() }

    /// The drain voltages of the table, ascending.
    pub fn vds_values(&self) -> Vec<f64> { self.index().vds.clone() }

    /// The points at one length and drain voltage, by VGS.
    pub fn curve(&self, l_um: f64, vds_v: f64) -> Vec<&Row> {
        let index = self.index();
        match index.at(l_um, vds_v) {
            Some((i, j)) => index.curve(i, j).iter().map(|&k| &self.rows[k]).collect(),
            None => Vec::new(),
        }
    }

    /// The part of a curve that lookups may use: from the highest VGS down, while the
    /// current keeps falling, gm stays positive and gm/ID stays under 1/UT (n >= 1). Below
    /// that, leakage, not the channel, sets the current.
    pub fn valid_curve(&self, l_um: f64, vds_v: f64) -> Vec<&Row> {
        let index = self.index();
        match index.at(l_um, vds_v) {
            Some((i, j)) => index.valid_curve(i, j).iter().map(|&k| &self.rows[k]).collect(),
            None => Vec::new(),
        }
    }
}

fn sorted_unique(it: impl Iterator<Item = f64>) -> Vec<f64> {
    let mut v: Vec<f64> = it.collect();
    v.sort_by(|a, b| a.partial_cmp(b).unwrap());
    v.dedup();
    v
}

/// The file name of a width table: tables/widths/DEVICE_CORNER_TEMP.csv.
pub fn width_file_name(device: &str, corner: &str, temp_c: i32) -> String { format!("widths/{}", file_name(device, corner, temp_c)) }

/// One point of a width table.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct WidthRow {
    pub l_um: f64,
    pub w_um: f64,
    pub vgs_v: f64,
    /// ID/W at this width over ID/W at the reference width, same L, VGS and VDS.
    pub ratio: f64,
}

/// How the current density of a device changes with its width: the kit's devices do not
/// scale with W in weak inversion (docs/sizer.md), so the gm/ID table, drawn at one width,
/// is read through this factor.
#[derive(Debug, Clone)]
pub struct WidthTable {
    pub header: Vec<String>,
    pub rows: Vec<WidthRow>,
    index: OnceLock<WidthIndex>,
}

/// The grids of a width table and its ratio at every grid point, built on its first lookup.
#[derive(Debug, Clone)]
struct WidthIndex {
    rows: usize,
    lengths: Vec<f64>,
    widths: Vec<f64>,
    vgs: Vec<f64>,
    /// The first row's ratio, at (length * widths.len() + width) * vgs.len() + vgs
    ratios: Vec<Option<f64>>,
}

impl WidthIndex {
    fn new(table: &WidthTable) -> WidthIndex {
        let lengths = sorted_unique(table.rows.iter().map(|r| r.l_um));
        let widths = sorted_unique(table.rows.iter().map(|r| r.w_um));
        let vgs = sorted_unique(table.rows.iter().map(|r| r.vgs_v));
        let mut ratios = vec![None; lengths.len() * widths.len() * vgs.len()];
        for r in &table.rows {
            let i = position(&lengths, r.l_um).unwrap();
            let j = position(&widths, r.w_um).unwrap();
            let k = position(&vgs, r.vgs_v).unwrap();
            let slot = &mut ratios[(i * widths.len() + j) * vgs.len() + k];
            if slot.is_none() {
                *slot = Some(r.ratio);
            }
        }
        WidthIndex { rows: table.rows.len(), lengths, widths, vgs, ratios }
    }
}

impl WidthTable {
    pub fn to_csv(&self) -> String {
        let mut s = String::new();
        for h in &self.header {
            s.push_str(&format!("# {h}\n"));
        }
        s.push_str("l_um,w_um,vgs_v,ratio\n");
        for r in &self.rows {
            s.push_str(&format!("{},{},{},{}\n", fmt(r.l_um), fmt(r.w_um), fmt(r.vgs_v), fmt(r.ratio)));
        }
        s
    }

    pub fn read(path: &Path) -> Result<WidthTable> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading width table {}", path.display()))?;
        let mut header = Vec::new();
        let mut rows = Vec::new();
        let mut seen = false;
        for (i, line) in text.lines().enumerate() {
            if let Some(h) = line.strip_prefix('#') {
                header.push(h.trim_start().to_string());
                continue;
            }
            if !seen {
                if line.trim() != "l_um,w_um,vgs_v,ratio" {
                    bail!("{}:{}: the columns are not l_um,w_um,vgs_v,ratio", path.display(), i + 1);
                }
                seen = true;
                continue;
            }
            let f: Vec<f64> = line.split(',').map(|x| x.trim().parse::<f64>().ok().filter(|v| v.is_finite())).collect::<Option<Vec<_>>>()
                .filter(|v| v.len() == 4)
                .ok_or_else(|| anyhow!("{}:{}: garbled line '{line}'", path.display(), i + 1))?;
            rows.push(WidthRow { l_um: f[0], w_um: f[1], vgs_v: f[2], ratio: f[3] });
        }
        if rows.is_empty() {
            bail!("{}: no data", path.display());
        }
        Ok(WidthTable::new(header, rows))
    }

    pub fn new(header: Vec<String>, rows: Vec<WidthRow>) -> WidthTable { WidthTable { header, rows, index: OnceLock::new() } }

    /// The table's index, rebuilt per call when the rows have changed since the first
    /// lookup, as `Table::index`.
    fn index(&self) -> Cow<'_, WidthIndex> {
        let index = self.index.get_or_init(|| WidthIndex::new(self));
        if index.rows == self.rows.len() {
            Cow::Borrowed(index)
        } else {
            Cow::Owned(WidthIndex::new(self))
        }
    }

    /// The lowest and highest VGS of the table.
    pub fn vgs_range(&self) -> (f64, f64) {
        let vs = &self.index().vgs;
        (vs[0], vs[vs.len() - 1])
    }

    /// The VGS grid step.
    pub fn vgs_step(&self) -> f64 {
        let vs = &self.index().vgs;
        vs[1] - vs[0]
    }

    /// The factor at a length, width and VGS: linear in ln L and ln W between grid values,
    /// linear in VGS. Outside the table is an error.
    pub fn ratio(&self, l_um: f64, w_um: f64, vgs_v: f64) -> Result<f64> {
        let index = self.index();
        let (ls, ws, vs) = (&index.lengths, &index.widths, &index.vgs);
        let br = super::interp::bracket;
        let (l0, l1, tl) = br(ls, l_um, "L (um)", true)?;
        let (w0, w1, tw) = br(ws, w_um, "W (um)", true)?;
        let (v0, v1, tv) = br(vs, vgs_v, "VGS (V)", false)?;
        let at = |l: usize, w: usize, v: usize| -> Result<f64> {
            index.ratios[(l * ws.len() + w) * vs.len() + v]
                .ok_or_else(|| anyhow!("the width table has no point at L = {}, W = {}, VGS = {}", ls[l], ws[w], vs[v]))
        };
        let lin = |a: f64, b: f64, t: f64| if t == 0.0 { a } else { a + t * (b - a) };
        let at_lw = |l: usize, w: usize| -> Result<f64> { Ok(lin(at(l, w, v0)?, if tv == 0.0 { 0.0 } else { at(l, w, v1)? }, tv)) };
        let at_l = |l: usize| -> Result<f64> { Ok(lin(at_lw(l, w0)?, if tw == 0.0 { 0.0 } else { at_lw(l, w1)? }, tw)) };
        Ok(lin(at_l(l0)?, if tl == 0.0 { 0.0 } else { at_l(l1)? }, tl))
    }
}
