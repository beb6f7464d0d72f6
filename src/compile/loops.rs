//! Translinear loops: the closed paths of gate-source junctions among the loop devices, and
//! the rule of the thesis's section 2.2 on each. Going up a junction (source to gate) is
//! clockwise, going down counter-clockwise. A loop holds when it has as many clockwise as
//! counter-clockwise junctions of each polarity and the product of I / (W/L) is the same
//! both ways at the design point.

use std::collections::{BTreeMap, VecDeque};

use anyhow::{bail, Result};

/// W/L as a number times a product of sizer variables, so that a ratio that depends on a
/// size not yet chosen is seen as such.
#[derive(Debug, Clone, PartialEq)]
pub struct Aspect {
    pub coef: f64,
    pub vars: BTreeMap<String, i32>,
}

impl Aspect {
    pub fn number(v: f64) -> Aspect { Aspect { coef: v, vars: BTreeMap::new() } }

    /// A size given as a number, "name" or "NUMBER*name".
    pub fn size(v: &toml::Value) -> Result<Aspect> {
        match v {
            toml::Value::Float(x) => Ok(Aspect::number(*x)),
            toml::Value::Integer(x) => Ok(Aspect::number(*x as f64)),
            toml::Value::String(s) => {
                let (coef, name) = match s.split_once('*') {
                    Some((a, n)) => (a.trim().parse::<f64>().map_err(|_| anyhow::anyhow!("size '{s}' is neither a number, a name nor NUMBER*name"))?, n.trim()),
                    None => (1.0, s.trim()),
                };
                Ok(Aspect { coef, vars: BTreeMap::from([(name.to_string(), 1)]) })
            }
            other => bail!("size {other} is neither a number, a name nor NUMBER*name"),
        }
    }

    pub fn times(&self, other: &Aspect, power: i32) -> Aspect {
        let mut vars = self.vars.clone();
        for (k, p) in &other.vars {
            *vars.entry(k.clone()).or_default() += p * power;
        }
        vars.retain(|_, p| *p != 0);
        Aspect { coef: self.coef * other.coef.powi(power), vars }
    }
}

/// One junction: a loop device between its source and gate nets.
#[derive(Debug, Clone)]
pub struct Junction {
    pub device: String,
    /// "n" or "p".
    pub polarity: char,
    pub source: String,
    pub gate: String,
    /// DC current at the design point, in units of the bias unit.
    pub current: f64,
    pub aspect: Aspect,
}

/// A loop as traced: each junction with true for clockwise.
#[derive(Debug, Clone)]
pub struct Loop {
    pub steps: Vec<(Junction, bool)>,
}

impl Loop {
    pub fn clockwise(&self) -> Vec<&str> { self.steps.iter().filter(|s| s.1).map(|s| s.0.device.as_str()).collect() }
    pub fn counter(&self) -> Vec<&str> { self.steps.iter().filter(|s| !s.1).map(|s| s.0.device.as_str()).collect() }

    fn named(&self) -> String { format!("clockwise {}, counter-clockwise {}", self.clockwise().join(" "), self.counter().join(" ")) }

    /// The rule of section 2.2; the error names the loop's devices.
    pub fn check(&self) -> Result<()> {
        for pol in ['n', 'p'] {
            let cw = self.steps.iter().filter(|s| s.1 && s.0.polarity == pol).count();
            let ccw = self.steps.iter().filter(|s| !s.1 && s.0.polarity == pol).count();
            if cw != ccw {
                bail!("translinear loop ({}) breaks the rule of the thesis's section 2.2: {cw} clockwise against {ccw} counter-clockwise {pol}MOS junctions", self.named());
            }
        }
        let mut ratio = Aspect::number(1.0);
        for (j, cw) in &self.steps {
            if !(j.current > 0.0 && j.current.is_finite()) {
                bail!("translinear loop ({}): {} carries no DC current ({})", self.named(), j.device, j.current);
            }
            let density = Aspect::number(j.current).times(&j.aspect, -1);
            ratio = ratio.times(&density, if *cw { 1 } else { -1 });
        }
        if !ratio.vars.is_empty() {
            let vars: Vec<String> = ratio.vars.iter().map(|(k, p)| format!("{k}^{p}")).collect();
            bail!("translinear loop ({}) breaks the rule of the thesis's section 2.2: its area ratio depends on {}", self.named(), vars.join(" "));
        }
        if (ratio.coef.ln()).abs() > 1e-9 {
            bail!("translinear loop ({}) breaks the rule of the thesis's section 2.2: the clockwise product of I/(W/L) is {:.6} times the counter-clockwise one", self.named(), ratio.coef);
        }
        Ok(())
    }
}

/// Every independent loop of the junctions: one for each junction that closes a cycle of a
/// spanning forest grown breadth first from `root` (VSS), then from any net left.
pub fn find(junctions: &[Junction], root: &str) -> Vec<Loop> {
    let mut nets: Vec<String> = vec![root.to_string()];
    for j in junctions {
        for n in [&j.source, &j.gate] {
            if !nets.contains(n) {
                nets.push(n.clone());
            }
        }
    }
    let index = |n: &str| nets.iter().position(|x| x == n).unwrap();
    // Tree edge into each net: (junction, net above it in the tree).
    let mut parent: Vec<Option<(usize, usize)>> = vec![None; nets.len()];
    let mut depth: Vec<Option<usize>> = vec![None; nets.len()];
    let mut tree = vec![false; junctions.len()];
    for start in 0..nets.len() {
        if depth[start].is_some() {
            continue;
        }
        depth[start] = Some(0);
        let mut queue = VecDeque::from([start]);
        while let Some(u) = queue.pop_front() {
            for (k, j) in junctions.iter().enumerate() {
                let (a, b) = (index(&j.source), index(&j.gate));
                let v = if a == u { b } else if b == u { a } else { continue };
                if depth[v].is_none() {
                    depth[v] = Some(depth[u].unwrap() + 1);
                    parent[v] = Some((k, u));
                    tree[k] = true;
                    queue.push_back(v);
                }
            }
        }
    }
    // A step from `from` over junction k, clockwise when it goes from source up to gate.
    let step = |k: usize, from: usize| (junctions[k].clone(), index(&junctions[k].source) == from);
    let mut loops = Vec::new();
    for (k, j) in junctions.iter().enumerate() {
        if tree[k] {
            continue;
        }
        // Over the closing junction from its gate down to its source, then back up the tree.
        let (s, g) = (index(&j.source), index(&j.gate));
        let mut up_from_s = vec![s];
        let mut up_from_g = vec![g];
        let (mut a, mut b) = (s, g);
        while a != b {
            if depth[a] >= depth[b] {
                a = parent[a].unwrap().1;
                up_from_s.push(a);
            } else {
                b = parent[b].unwrap().1;
                up_from_g.push(b);
            }
        }
        let mut steps = vec![step(k, g)];
        for w in up_from_s.windows(2) {
            steps.push(step(parent[w[0]].unwrap().0, w[0]));
        }
        let down: Vec<usize> = up_from_g.iter().rev().copied().collect();
        for w in down.windows(2) {
            steps.push(step(parent[w[1]].unwrap().0, w[0]));
        }
        loops.push(Loop { steps });
    }
    loops
}

/// Every loop of the junctions, each held to the rule; and every junction must close one, so
/// that a loop the cells broke (a junction left hanging) is refused too.
pub fn check_all(junctions: &[Junction], root: &str) -> Result<Vec<Loop>> {
    let loops = find(junctions, root);
    for l in &loops {
        l.check()?;
    }
    let hanging: Vec<&str> = junctions.iter().filter(|j| !loops.iter().any(|l| l.steps.iter().any(|s| s.0.device == j.device))).map(|j| j.device.as_str()).collect();
    if !hanging.is_empty() {
        bail!("the junctions of {} close no translinear loop: a loop of the cells is broken", hanging.join(", "));
    }
    Ok(loops)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn j(device: &str, source: &str, gate: &str, current: f64, w: f64) -> Junction {
        Junction { device: device.into(), polarity: 'n', source: source.into(), gate: gate.into(), current, aspect: Aspect::number(w) }
    }

    /// lowpass1's loop: MIN, MSH1, M2 up; M3, MSHO, MOUT down.
    fn lowpass1(out_current: f64, out_w: f64) -> Vec<Junction> {
        vec![
            j("MIN", "VSS", "G1", 1.0, 8.5),
            j("MSH1", "G1", "IIN", 0.8, 0.2),
            j("M2", "IIN", "G3", 1.0, 8.5),
            j("M3", "N5", "G3", 1.0, 8.5),
            j("MSHO", "G4", "N5", 0.8, 0.2),
            j("MOUT", "VSS", "G4", out_current, out_w),
        ]
    }

    #[test]
    fn a_balanced_loop_holds_and_names_its_sides() {
        let loops = find(&lowpass1(1.0, 8.5), "VSS");
        assert_eq!(loops.len(), 1);
        loops[0].check().unwrap();
        let mut cw = loops[0].clockwise();
        cw.sort();
        assert_eq!(cw, ["M2", "MIN", "MSH1"]);
    }

    #[test]
    fn an_output_drawn_twice_as_wide_at_the_same_current_breaks_the_loop() {
        let e = find(&lowpass1(1.0, 17.0), "VSS")[0].check().unwrap_err().to_string();
        assert!(e.contains("MOUT") && e.contains("MIN") && e.contains("2.000000 times"), "{e}");
        // Twice the current at twice the width is the same density: it holds.
        find(&lowpass1(2.0, 17.0), "VSS")[0].check().unwrap();
    }
}
