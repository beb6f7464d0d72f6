//! The small-signal transfer function IOUT/IIN from the cells' own node equations.
//!
//! With x_i = X_i (1 + xi_i) on each state node, a coupling cell from node j into node i
//! with bias I carries I X_j / X_i, so its small-signal current into node i is
//! +-I (X_j / X_i) (xi_j - xi_i); a constant loss adds nothing; the capacitor takes
//! C_i n UT s xi_i; and an output device of ratio k on state j gives k X_j xi_j. Stacking the
//! node equations gives xi' = M xi + b xi_u, and H(s) = o^T (sI - M)^-1 b.

use std::f64::consts::PI;

use super::space::characteristic;

/// What a node hears from the other nodes: the current per unit of the far node's relative
/// change and the same off its own.
#[derive(Debug, Clone, PartialEq)]
pub struct Term {
    /// The node whose capacitor takes the current.
    pub node: usize,
    /// The far node: Some(state) or None for the input.
    pub from: Option<usize>,
    /// +1 into the node (coupling), -1 out of it (subtraction).
    pub sign: f64,
    /// The term's DC current at the design point, A.
    pub current: f64,
}

/// A design point: the terms, each state's capacitance (F) and DC current (A), the input's
/// DC current (A), the output devices (state, ratio) and n UT (V).
#[derive(Debug, Clone)]
pub struct Point {
    pub terms: Vec<Term>,
    pub caps: Vec<f64>,
    pub states: Vec<f64>,
    pub input: f64,
    pub outputs: Vec<(usize, f64)>,
    pub nut: f64,
}

/// H(s) = num(s) / den(s), lowest power first, den monic.
#[derive(Debug, Clone, PartialEq)]
pub struct Transfer {
    pub num: Vec<f64>,
    pub den: Vec<f64>,
}

impl Point {
    /// The node equations' matrix M (1/s), the input's column and the output row.
    pub fn equations(&self) -> (Vec<Vec<f64>>, Vec<f64>, Vec<f64>) {
        let n = self.caps.len();
        let mut m = vec![vec![0.0; n]; n];
        let mut b = vec![0.0; n];
        for t in &self.terms {
            let k = t.sign * t.current / (self.caps[t.node] * self.nut);
            m[t.node][t.node] -= k;
            match t.from {
                Some(j) => m[t.node][j] += k,
                None => b[t.node] += k,
            }
        }
        let mut o = vec![0.0; n];
        for &(j, ratio) in &self.outputs {
            o[j] += ratio * self.states[j] / self.input;
        }
        (m, b, o)
    }

    pub fn transfer(&self) -> Transfer {
        let (m, b, o) = self.equations();
        let n = m.len();
        let (den, adj) = characteristic(&m);
        let mut num = vec![0.0; n];
        for (k, bk) in adj.iter().enumerate() {
            let v: f64 = (0..n).map(|i| o[i] * (0..n).map(|j| bk[i][j] * b[j]).sum::<f64>()).sum();
            num[n - 1 - k] = v;
        }
        Transfer { num, den }
    }
}

impl Transfer {
    pub fn order(&self) -> usize { self.den.len() - 1 }

    /// |H(j 2 pi f)|.
    pub fn magnitude(&self, f_hz: f64) -> f64 {
        let w = 2.0 * PI * f_hz;
        let at = |p: &[f64]| -> (f64, f64) {
            let mut acc = (0.0, 0.0);
            for &c in p.iter().rev() {
                acc = (-acc.1 * w + c, acc.0 * w);
            }
            acc
        };
        let (nr, ni) = at(&self.num);
        let (dr, di) = at(&self.den);
        ((nr * nr + ni * ni) / (dr * dr + di * di)).sqrt()
    }

    pub fn dc_gain(&self) -> f64 { self.num[0] / self.den[0] }

    /// The natural frequency sqrt(den[0]) for order 2, den[0] for order 1, Hz.
    pub fn f0_hz(&self) -> f64 {
        let n = self.order() as f64;
        self.den[0].abs().powf(1.0 / n) / (2.0 * PI)
    }

    /// Q of a second-order denominator s^2 + (w0/Q) s + w0^2; None for another order.
    pub fn q(&self) -> Option<f64> { (self.order() == 2).then(|| self.den[0].sqrt() / self.den[1]) }

    /// The first frequency where |H| falls to |H(0)| / sqrt(2), Hz: a scan in 1 % steps from
    /// f0 / 1000, then bisection. None when it never falls there within 1000 f0.
    pub fn f3db_hz(&self) -> Option<f64> {
        let target = self.dc_gain().abs() / 2f64.sqrt();
        let f0 = self.f0_hz();
        let mut lo = f0 / 1000.0;
        if self.magnitude(lo) <= target {
            return None;
        }
        while lo < f0 * 1000.0 {
            let hi = lo * 1.01;
            if self.magnitude(hi) <= target {
                let (mut a, mut b) = (lo, hi);
                for _ in 0..60 {
                    let mid = (a * b).sqrt();
                    if self.magnitude(mid) > target { a = mid } else { b = mid }
                }
                return Some((a * b).sqrt());
            }
            lo = hi;
        }
        None
    }

    /// 20 log10 |H(0)| - 20 log10 |H(f)|, dB.
    pub fn attenuation_db(&self, f_hz: f64) -> f64 { 20.0 * (self.dc_gain().abs() / self.magnitude(f_hz)).log10() }
}
