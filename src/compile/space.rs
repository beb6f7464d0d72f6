//! The filter's state space (A, B in units of w0; C and D as numbers), checked and scaled so
//! that every state's DC current equals the input bias.

use anyhow::{anyhow, bail, Result};

/// A state space x' = w0 (A x + B u), y = C x + D u.
#[derive(Debug, Clone, PartialEq)]
pub struct StateSpace {
    pub a: Vec<Vec<f64>>,
    pub b: Vec<f64>,
    pub c: Vec<f64>,
    pub d: f64,
}

/// A named Butterworth lowpass of unit cut-off: the thesis's cascade of section 4.3.7 for
/// order 2 (x1' = -x2 + u, x2' = x1 - sqrt(2) x2, y = x2).
pub fn butterworth(order: u32) -> Result<StateSpace> {
    match order {
        1 => Ok(StateSpace { a: vec![vec![-1.0]], b: vec![1.0], c: vec![1.0], d: 0.0 }),
        2 => Ok(StateSpace { a: vec![vec![0.0, -1.0], vec![1.0, -std::f64::consts::SQRT_2]], b: vec![1.0, 0.0], c: vec![0.0, 1.0], d: 0.0 }),
        n => bail!("[filter] butterworth = {n}: a named Butterworth of order 1 or 2 is built; give a, b, c and d for another"),
    }
}

impl StateSpace {
    pub fn order(&self) -> usize { self.b.len() }

    /// Shape, numbers, stability and a DC point; each failure names the entry.
    pub fn check(&self) -> Result<()> {
        let n = self.a.len();
        if n == 0 {
            bail!("[filter] a is empty: the state space has no state");
        }
        for (i, row) in self.a.iter().enumerate() {
            if row.len() != n {
                bail!("[filter] a is not square: row {} has {} entries, where a has {n} rows", i + 1, row.len());
            }
            for (j, v) in row.iter().enumerate() {
                if !v.is_finite() {
                    bail!("[filter] a[{}][{}] = {v} is not a number", i + 1, j + 1);
                }
            }
        }
        for (name, v) in [("b", &self.b), ("c", &self.c)] {
            if v.len() != n {
                bail!("[filter] {name} has {} entries, where a is {n} by {n}", v.len());
            }
            for (i, x) in v.iter().enumerate() {
                if !x.is_finite() {
                    bail!("[filter] {name}[{}] = {x} is not a number", i + 1);
                }
            }
        }
        if !self.d.is_finite() {
            bail!("[filter] d = {} is not a number", self.d);
        }
        if self.b.iter().all(|&x| x == 0.0) {
            bail!("[filter] b is zero: the input reaches no state");
        }
        if self.c.iter().all(|&x| x == 0.0) {
            bail!("[filter] c is zero: no state reaches the output");
        }
        for root in eigenvalues(&self.a) {
            if root.0 >= -1e-9 {
                bail!("[filter] a has the eigenvalue {:.4}{:+.4}i, not in the left half plane: the filter would not settle", root.0, root.1);
            }
        }
        Ok(())
    }

    /// The DC states at u = 1: x = -A^-1 B.
    pub fn dc(&self) -> Result<Vec<f64>> {
        let x = solve(&self.a, &self.b).ok_or_else(|| anyhow!("[filter] a is singular: the state space has no DC point"))?;
        Ok(x.into_iter().map(|v| -v).collect())
    }

    /// The similar state space whose DC states are all 1 at u = 1 (x_i scaled by 1/X_i), so
    /// that every loop device carries the input bias at the design point.
    pub fn scaled(&self) -> Result<StateSpace> {
        let x = self.dc()?;
        for (i, v) in x.iter().enumerate() {
            if v.abs() < 1e-9 {
                bail!("[filter] state x{} has no DC current at the design point: a log-domain state must carry one", i + 1);
            }
        }
        let n = self.order();
        let t: Vec<f64> = x.iter().map(|v| 1.0 / v).collect();
        let a = (0..n).map(|i| (0..n).map(|j| t[i] * self.a[i][j] / t[j]).collect()).collect();
        let b = (0..n).map(|i| t[i] * self.b[i]).collect();
        let c = (0..n).map(|j| self.c[j] / t[j]).collect();
        Ok(StateSpace { a, b, c, d: self.d })
    }

    /// DC gain -C A^-1 B + D.
    pub fn dc_gain(&self) -> Result<f64> {
        Ok(self.c.iter().zip(self.dc()?).map(|(c, x)| c * x).sum::<f64>() + self.d)
    }
}

/// x with A x = b, by Gaussian elimination with partial pivoting; None for a singular A.
pub fn solve(a: &[Vec<f64>], b: &[f64]) -> Option<Vec<f64>> {
    let n = b.len();
    let mut m: Vec<Vec<f64>> = a.iter().zip(b).map(|(row, &v)| row.iter().copied().chain([v]).collect()).collect();
    let scale = a.iter().flatten().fold(0.0f64, |s, v| s.max(v.abs())).max(1e-300);
    for k in 0..n {
        let p = (k..n).max_by(|&i, &j| m[i][k].abs().total_cmp(&m[j][k].abs()))?;
        if m[p][k].abs() < 1e-12 * scale {
            return None;
        }
        m.swap(k, p);
        for i in k + 1..n {
            let f = m[i][k] / m[k][k];
            for j in k..=n {
                m[i][j] -= f * m[k][j];
            }
        }
    }
    let mut x = vec![0.0; n];
    for k in (0..n).rev() {
        let s: f64 = (k + 1..n).map(|j| m[k][j] * x[j]).sum();
        x[k] = (m[k][n] - s) / m[k][k];
    }
    Some(x)
}

/// det(sI - M) = sum c_k s^k, lowest power first, and the adjugate's matrices B_k with
/// adj(sI - M) = sum B_k s^(n-1-k) (Faddeev and LeVerrier).
pub fn characteristic(m: &[Vec<f64>]) -> (Vec<f64>, Vec<Vec<Vec<f64>>>) {
    let n = m.len();
    let eye: Vec<Vec<f64>> = (0..n).map(|i| (0..n).map(|j| if i == j { 1.0 } else { 0.0 }).collect()).collect();
    let mut c = vec![0.0; n + 1];
    c[n] = 1.0;
    let mut adj = vec![eye.clone()];
    for k in 1..=n {
        let prev = &adj[k - 1];
        let mk: Vec<Vec<f64>> = (0..n).map(|i| (0..n).map(|j| (0..n).map(|l| m[i][l] * prev[l][j]).sum()).collect()).collect();
        let trace: f64 = (0..n).map(|i| mk[i][i]).sum();
        c[n - k] = -trace / k as f64;
        if k < n {
            adj.push((0..n).map(|i| (0..n).map(|j| mk[i][j] + c[n - k] * eye[i][j]).collect()).collect());
        }
    }
    (c, adj)
}

/// The roots of a polynomial (lowest power first, leading coefficient non-zero), by
/// Durand and Kerner, as (re, im).
pub fn roots(p: &[f64]) -> Vec<(f64, f64)> {
    let n = p.len() - 1;
    let lead = p[n];
    let monic: Vec<f64> = p.iter().map(|v| v / lead).collect();
    let eval = |z: (f64, f64)| -> (f64, f64) {
        let mut acc = (0.0, 0.0);
        for &a in monic.iter().rev() {
            acc = (acc.0 * z.0 - acc.1 * z.1 + a, acc.0 * z.1 + acc.1 * z.0);
        }
        acc
    };
    let radius = 1.0 + monic[..n].iter().fold(0.0f64, |s, v| s.max(v.abs()));
    let mut z: Vec<(f64, f64)> = (0..n).map(|k| {
        let a = 0.4 + 2.0 * std::f64::consts::PI * k as f64 / n as f64;
        (radius * a.cos(), radius * a.sin())
    }).collect();
    for _ in 0..500 {
        let mut moved = 0.0f64;
        for i in 0..n {
            let mut den = (1.0, 0.0);
            for j in 0..n {
                if i != j {
                    let d = (z[i].0 - z[j].0, z[i].1 - z[j].1);
                    den = (den.0 * d.0 - den.1 * d.1, den.0 * d.1 + den.1 * d.0);
                }
            }
            let num = eval(z[i]);
            let mag = den.0 * den.0 + den.1 * den.1;
            let step = ((num.0 * den.0 + num.1 * den.1) / mag, (num.1 * den.0 - num.0 * den.1) / mag);
            z[i] = (z[i].0 - step.0, z[i].1 - step.1);
            moved = moved.max(step.0.abs() + step.1.abs());
        }
        if moved < 1e-14 * radius {
            break;
        }
    }
    z
}

/// The eigenvalues of a square matrix, from its characteristic polynomial.
pub fn eigenvalues(a: &[Vec<f64>]) -> Vec<(f64, f64)> { roots(&characteristic(a).0) }

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_scaled_butterworth_has_unit_states_and_the_thesis_cascade() {
        let s = butterworth(2).unwrap().scaled().unwrap();
        let r2 = std::f64::consts::SQRT_2;
        let near = |a: f64, b: f64| (a - b).abs() < 1e-12;
        assert!(near(s.a[0][1], -1.0 / r2) && near(s.a[1][0], r2) && near(s.a[1][1], -r2) && near(s.b[0], 1.0 / r2) && near(s.c[1], 1.0));
        assert!(s.dc().unwrap().iter().all(|x| near(*x, 1.0)));
    }

    #[test]
    fn a_second_order_polynomial_has_its_two_roots() {
        let mut r = roots(&[2.0, 2.0, 1.0]);
        r.sort_by(|a, b| a.1.total_cmp(&b.1));
        assert!((r[0].0 + 1.0).abs() < 1e-10 && (r[0].1 + 1.0).abs() < 1e-10 && (r[1].1 - 1.0).abs() < 1e-10);
    }
}
