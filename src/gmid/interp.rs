//! Lookups in a gm/ID table: a device's figures at a current density ID/W, a length and a
//! drain voltage. Along a curve the interpolation runs in ln(ID/W); between drain voltages
//! it is linear; between lengths it is linear in ln L. A lookup outside the table's range is
//! an error, never an extrapolation. A lookup on a stored point returns the stored values.

use anyhow::{bail, Result};

use super::table::{Index, Row, Table, WidthTable};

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
    /// Gate-drain capacitance per um of width, F/um.
    pub cgd_w: f64,
    /// Output conductance over drain current, 1/V.
    pub gds_id: f64,
    pub ic: f64,
    pub n: f64,
}

impl Point {
    fn from_row(r: &Row) -> Point {
        Point { vgs_v: r.vgs_v, gm_id: r.gm_id, id_w: r.id_w, cgg_w: r.cgg_f / r.w_um, cgs_w: r.cgs_f / r.w_um, cgd_w: r.cgd_f / r.w_um, gds_id: r.gds_s / r.id_a, ic: r.ic, n: r.n }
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
            cgd_w: m(a.cgd_w, b.cgd_w),
            gds_id: m(a.gds_id, b.gds_id),
            ic: m(a.ic, b.ic),
            n: m(a.n, b.n),
        }
    }
}

/// The grid numbers of the two grid values around `x` and the weight of the upper one;
/// `x` on a grid value gives that value with weight 0. Outside the grid is an error naming
/// `what`. The grid must ascend strictly, as the tables' sorted grids do.
pub(crate) fn bracket(grid: &[f64], x: f64, what: &str, log: bool) -> Result<(usize, usize, f64)> {
    let (lo, hi) = (grid[0], grid[grid.len() - 1]);
    if grid.len() == 1 && x != lo {
        bail!("{what} = {x}: the table holds {what} = {lo} only");
    }
    if !(x >= lo && x <= hi) {
        bail!("{what} = {x} is outside the table's range {lo} to {hi}");
    }
    let k = grid.partition_point(|&g| g < x);
    if grid[k] == x {
        return Ok((k, k, 0.0));
    }
    let (a, b) = (grid[k - 1], grid[k]);
    let t = if log { (x.ln() - a.ln()) / (b.ln() - a.ln()) } else { (x - a) / (b - a) };
    Ok((k - 1, k, t))
}

/// Where the part of a curve (by VGS) that lookups may use begins. See `Table::valid_curve`.
pub(super) fn valid_start(c: &[&Row], temp_c: f64) -> usize {
    let limit = 1.0 / super::table::ut(temp_c);
    let mut k = c.len();
    while k > 0 {
        let r = c[k - 1];
        let falls = k == c.len() || r.id_w < c[k].id_w;
        if !(falls && r.gm_s > 0.0 && r.id_w > 0.0 && r.gm_id <= limit) {
            break;
        }
        k -= 1;
    }
    k
}

impl Table {
    /// The point of one curve (grid numbers of a length and a drain voltage) at a current
    /// density.
    fn on_curve(&self, index: &Index, i: usize, j: usize, id_w: f64) -> Result<Point> {
        let (l_um, vds_v) = (index.lengths[i], index.vds[j]);
        let c = index.valid_curve(i, j);
        if c.len() < 2 {
            bail!("the table has no curve at L = {l_um} um, VDS = {vds_v} V");
        }
        let row = |k: usize| &self.rows[c[k]];

        // ID/W rises strictly along the valid part, so the first point at or above id_w is
        // the stored point itself or the upper end of the pair around it.
        let k = c.partition_point(|&r| self.rows[r].id_w < id_w);
        if k < c.len() && row(k).id_w == id_w {
            return Ok(Point::from_row(row(k)));
        }
        if k > 0 && k < c.len() {
            let (a, b) = (row(k - 1), row(k));
            let t = (id_w.ln() - a.id_w.ln()) / (b.id_w.ln() - a.id_w.ln());
            let mut p = Point::mix(&Point::from_row(a), &Point::from_row(b), t);
            p.id_w = id_w;
            return Ok(p);
        }
        let lo = c.iter().map(|&r| self.rows[r].id_w).fold(f64::MAX, f64::min);
        let hi = c.iter().map(|&r| self.rows[r].id_w).fold(f64::MIN, f64::max);
        bail!("ID/W = {id_w:e} A/um is outside the curve at L = {l_um} um, VDS = {vds_v} V ({lo:e} to {hi:e} A/um)")
    }

    /// The device at current density `id_w` (A/um), length `l_um` and drain voltage `vds_v`.
    pub fn at_density(&self, l_um: f64, vds_v: f64, id_w: f64) -> Result<Point> {
        let index = self.index();
        let (l0, l1, tl) = bracket(&index.lengths, l_um, "L (um)", true)?;
        let (v0, v1, tv) = bracket(&index.vds, vds_v, "VDS (V)", false)?;
        let at_l = |l: usize| -> Result<Point> {
            let a = self.on_curve(&index, l, v0, id_w)?;
            if tv == 0.0 {
                return Ok(a);
            }
            Ok(Point::mix(&a, &self.on_curve(&index, l, v1, id_w)?, tv))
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
        let index = self.index();
        let (l0, l1, t) = bracket(&index.lengths, l_um, "L (um)", true)?;
        let at = |l: usize| f(&self.rows[index.first[l]]);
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

#[cfg(test)]
mod tests {
    use std::path::Path;

    use super::{Point, Row, Table};

    // One grid curve by filtering and sorting the rows, as the lookups once did
    fn scanned(t: &Table, l_um: f64, vds_v: f64, id_w: f64) -> Point {
        let mut c: Vec<&Row> = t.rows.iter().filter(|r| r.l_um == l_um && r.vds_v == vds_v).collect();
        c.sort_by(|a, b| a.vgs_v.partial_cmp(&b.vgs_v).unwrap());
        let k = c.iter().position(|r| r.id_w > id_w).unwrap();
        let (a, b) = (c[k - 1], c[k]);
        let mut p = Point::mix(&Point::from_row(a), &Point::from_row(b), (id_w.ln() - a.id_w.ln()) / (b.id_w.ln() - a.id_w.ln()));
        p.id_w = id_w;
        p
    }

    #[test]
    fn a_lookup_off_the_grid_equals_a_plain_scan() {
        let t = Table::read(Path::new("tests/cases/gmid/good/sg13_lv_nmos_tt_27.csv")).unwrap();
        let (l_um, vds_v, id_w) = (2.0f64, 0.4, 1e-8);
        let tl = (l_um.ln() - 1f64.ln()) / (5f64.ln() - 1f64.ln());
        let tv = (vds_v - 0.2) / (0.6 - 0.2);
        let at_l = |l: f64| Point::mix(&scanned(&t, l, 0.2, id_w), &scanned(&t, l, 0.6, id_w), tv);
        let expected = Point::mix(&at_l(1.0), &at_l(5.0), tl);
        assert_eq!(t.at_density(l_um, vds_v, id_w).unwrap(), expected);
    }
}
