//! Lookups in a gm/ID table: a device's figures at a current density ID/W, a length and a
//! drain voltage. Along a curve the interpolation runs in ln(ID/W); between drain voltages
//! it is linear; between lengths it is linear in ln L. A lookup outside the table's range is
//! an error, never an extrapolation. A lookup on a stored point returns the stored values.

use anyhow::{bail, Result};

use super::table::{Row, Table, WidthTable};

/// A device's figures at one operating point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub vgs_v: f64,
    pub gm_id: f64,
    pub id_w: f64,
    /// Gate capacitance per um of width, F/um.
    pub cgg_w: f64,
    /// Gate-source capacitance per um of width, F/um.
    pub cgs_w: f64,
    /// Output conductance over drain current, 1/V.
    pub gds_id: f64,
    pub ic: f64,
    pub n: f64,
}

impl Point {
    fn from_row(r: &Row) -> Point {
        Point { vgs_v: r.vgs_v, gm_id: r.gm_id, id_w: r.id_w, cgg_w: r.cgg_f / r.w_um, cgs_w: r.cgs_f / r.w_um, gds_id: r.gds_s / r.id_a, ic: r.ic, n: r.n }
    }
    fn mix(a: &Point, b: &Point, t: f64) -> Point {
        if t == 0.0 {
            return *a;
        }
        if t == 1.0 {
            return *b;
        }
        let m = |x: f64, y: f64| x + t * (y - x);
        Point {
            vgs_v: m(a.vgs_v, b.vgs_v),
            gm_id: m(a.gm_id, b.gm_id),
            id_w: m(a.id_w, b.id_w),
            cgg_w: m(a.cgg_w, b.cgg_w),
            cgs_w: m(a.cgs_w, b.cgs_w),
            gds_id: m(a.gds_id, b.gds_id),
            ic: m(a.ic, b.ic),
            n: m(a.n, b.n),
        }
    }
}

/// The two grid values around `x` and the weight of the upper one; `x` on a grid value
/// gives that value with weight 0. Outside the grid is an error naming `what`.
pub(crate) fn bracket(grid: &[f64], x: f64, what: &str, log: bool) -> Result<(f64, f64, f64)> {
    let (lo, hi) = (grid[0], grid[grid.len() - 1]);
    if grid.len() == 1 && x != lo {
        bail!("{what} = {x}: the table holds {what} = {lo} only");
    }
    if !(x >= lo && x <= hi) {
        bail!("{what} = {x} is outside the table's range {lo} to {hi}");
    }
    if let Some(&g) = grid.iter().find(|&&g| g == x) {
        return Ok((g, g, 0.0));
    }
    let k = grid.iter().position(|&g| g > x).unwrap();
    let (a, b) = (grid[k - 1], grid[k]);
    let t = if log { (x.ln() - a.ln()) / (b.ln() - a.ln()) } else { (x - a) / (b - a) };
    Ok((a, b, t))
}

impl Table {
    /// The part of a curve that lookups may use: from the highest VGS down, while the
    /// current keeps falling, gm stays positive and gm/ID stays under 1/UT (n >= 1). Below
    /// that, leakage, not the channel, sets the current.
    pub fn valid_curve(&self, l_um: f64, vds_v: f64) -> Vec<&Row> {
        let c = self.curve(l_um, vds_v);
        let limit = 1.0 / super::table::ut(self.temp_c);
        let mut k = c.len();
        while k > 0 {
            let r = c[k - 1];
            let falls = k == c.len() || r.id_w < c[k].id_w;
            if !(falls && r.gm_s > 0.0 && r.id_w > 0.0 && r.gm_id <= limit) {
                break;
            }
            k -= 1;
        }
        c[k..].to_vec()
    }

    /// The point of one curve (a length and a drain voltage of the grid) at a current density.
    fn on_curve(&self, l_um: f64, vds_v: f64, id_w: f64) -> Result<Point> {
        let c = self.valid_curve(l_um, vds_v);
        if c.len() < 2 {
            bail!("the table has no curve at L = {l_um} um, VDS = {vds_v} V");
        }
        if let Some(r) = c.iter().find(|r| r.id_w == id_w) {
            return Ok(Point::from_row(r));
        }
        for w in c.windows(2) {
            let (a, b) = (w[0], w[1]);
            if a.id_w < id_w && id_w < b.id_w {
                let t = (id_w.ln() - a.id_w.ln()) / (b.id_w.ln() - a.id_w.ln());
                let mut p = Point::mix(&Point::from_row(a), &Point::from_row(b), t);
                p.id_w = id_w;
                return Ok(p);
            }
        }
        let lo = c.iter().map(|r| r.id_w).fold(f64::MAX, f64::min);
        let hi = c.iter().map(|r| r.id_w).fold(f64::MIN, f64::max);
        bail!("ID/W = {id_w:e} A/um is outside the curve at L = {l_um} um, VDS = {vds_v} V ({lo:e} to {hi:e} A/um)")
    }

    /// The device at current density `id_w` (A/um), length `l_um` and drain voltage `vds_v`.
    pub fn at_density(&self, l_um: f64, vds_v: f64, id_w: f64) -> Result<Point> {
        let (l0, l1, tl) = bracket(&self.lengths(), l_um, "L (um)", true)?;
        let (v0, v1, tv) = bracket(&self.vds_values(), vds_v, "VDS (V)", false)?;
        let at_l = |l: f64| -> Result<Point> {
            let a = self.on_curve(l, v0, id_w)?;
            if tv == 0.0 {
                return Ok(a);
            }
            Ok(Point::mix(&a, &self.on_curve(l, v1, id_w)?, tv))
        };
        let a = at_l(l0)?;
        if tl == 0.0 {
            return Ok(a);
        }
        Ok(Point::mix(&a, &at_l(l1)?, tl))
    }

    /// The slope factor n at a length, from the plateau of gm/ID.
    pub fn n(&self, l_um: f64) -> Result<f64> { self.per_length(l_um, |r| r.n) }

    /// The specific current per square at a length, A.
    pub fn ispec(&self, l_um: f64) -> Result<f64> { self.per_length(l_um, |r| r.ispec_a) }

    fn per_length(&self, l_um: f64, f: impl Fn(&Row) -> f64) -> Result<f64> {
        let (l0, l1, t) = bracket(&self.lengths(), l_um, "L (um)", true)?;
        let at = |l: f64| self.rows.iter().find(|r| r.l_um == l).map(&f).unwrap();
        Ok(if t == 0.0 { at(l0) } else { at(l0) + t * (at(l1) - at(l0)) })
    }
}

impl Table {
    /// A device of width `w_um` carrying `id` (A): the table's curve read at the current
    /// density that the reference width would carry at the same VGS, ID/W over the width
    /// table's ratio at that VGS (three rounds, as the ratio follows VGS). The point's
    /// id_w is the device's own ID/W; its IC is taken on the reference width's density.
    /// Its gm/ID adds the slope of the ratio: ID = W ratio(VGS) (ID/W)ref(VGS), so
    /// d ln ID / dVGS = gm/ID of the reference plus d ln ratio / dVGS (central difference
    /// over one VGS step of the width table, one-sided at its ends).
    pub fn at_device(&self, widths: &WidthTable, l_um: f64, w_um: f64, vds_v: f64, id: f64) -> Result<Point> {
        let mut p = self.at_density(l_um, vds_v, id / w_um)?;
        for _ in 0..3 {
            let r = widths.ratio(l_um, w_um, p.vgs_v)?;
            p = self.at_density(l_um, vds_v, id / w_um / r)?;
        }
        p.id_w = id / w_um;
        let (lo, hi) = widths.vgs_range();
        let h = widths.vgs_step() / 2.0;
        let (a, b) = ((p.vgs_v - h).max(lo), (p.vgs_v + h).min(hi));
        p.gm_id += (widths.ratio(l_um, w_um, b)?.ln() - widths.ratio(l_um, w_um, a)?.ln()) / (b - a);
        Ok(p)
    }
}
