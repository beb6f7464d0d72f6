//! The cell kinds and their devices, each built as lowpass1's proven construction: loop
//! devices of one construction (w_in, l_in, n_in), level-shifted diodes, cascodes that hold
//! every loop device at matched VDS, and followers held by flipped voltage followers (FVF).
//!
//! Devices are placed by (band, slot, cell): band 0 the loop's front (input, output and
//! follower devices), 1 the couplings' cores, 2 the nMOS sinks and their pin diodes, 3 the
//! pMOS sources, 4 the compensation, 5 the capacitors. Equal slots of several cells stand
//! side by side, so that matched devices are neighbours.

use toml::Value;

/// A device as the compiler writes it into the design database.
#[derive(Debug, Clone)]
pub struct Dev {
    pub name: String,
    pub kind: &'static str,
    pub segments: Option<Value>,
    pub units: Option<Value>,
    pub w: Value,
    pub l: Value,
    pub role: String,
    /// d, g, s (MOS) or plus, minus (capacitor).
    pub pins: Vec<(&'static str, String)>,
    pub band: u8,
    pub slot: u8,
    pub cell: usize,
    /// DC current at the design point in units of the bias unit, where it is a fixed ratio.
    pub current: Option<f64>,
    /// A gate-source junction of a translinear loop.
    pub junction: bool,
}

fn float(v: f64) -> Value { Value::Float(v) }
fn name(v: &str) -> Value { Value::String(v.to_string()) }

/// A width that scales with the unit current, "W*k_i".
fn scaled(w: f64) -> Value { Value::String(format!("{w:.1}*k_i")) }

impl Dev {
    fn mos(name: String, kind: &'static str, w: Value, l: Value, role: String, d: &str, g: &str, s: &str) -> Dev {
        Dev {
            name,
            kind,
            segments: None,
            units: None,
            w,
            l,
            role,
            pins: vec![("d", d.to_string()), ("g", g.to_string()), ("s", s.to_string())],
            band: 0,
            slot: 0,
            cell: 0,
            current: None,
            junction: false,
        }
    }

    fn segments(mut self, n: Value) -> Dev {
        self.segments = Some(n);
        self
    }

    fn at(mut self, band: u8, slot: u8) -> Dev {
        self.band = band;
        self.slot = slot;
        self
    }

    fn carries(mut self, ratio: f64) -> Dev {
        self.current = Some(ratio);
        self
    }

    fn junction(mut self) -> Dev {
        self.junction = true;
        self
    }

    /// A loop device: the loop construction, stacked as the sizer chooses.
    fn looped(name: String, kind: &'static str, role: String, d: &str, g: &str, s: &str, ratio: f64) -> Dev {
        Dev::mos(name, kind, self::name("w_in"), self::name("l_in"), role, d, g, s).segments(self::name("n_in")).carries(ratio).junction()
    }
}

/// A cell's names: its devices' and nets' base names with the cell's tag ("" where the kind
/// appears once in the block, so that lowpass1 keeps its names).
#[derive(Debug, Clone)]
pub struct Tag(pub String);

impl Tag {
    pub fn of(&self, base: &str) -> String { if self.0.is_empty() { base.to_string() } else { format!("{base}_{}", self.0) } }
}

/// What every cell shares: the pMOS rail that biases the followers (the first coupling's
/// IF3 pin), the nMOS gate that biases the subtractions' shifts (its IF2 diode), the input
/// device's name, and the followers' current in units of the bias unit.
#[derive(Debug, Clone)]
pub struct Shared {
    pub p_rail: String,
    pub n_rail: String,
    pub input: String,
    pub follower_ratio: f64,
}

/// The nets a state exposes: its capacitor node N5 and its follower's output G4.
#[derive(Debug, Clone)]
pub struct StateNets {
    pub node: String,
    pub gate: String,
    pub follower: String,
}

impl StateNets {
    pub fn of(tag: &Tag) -> StateNets { StateNets { node: tag.of("N5"), gate: tag.of("G4"), follower: tag.of("MSHO") } }
}

/// The input: IIN compressed into the gate voltage G1 by MIN, a level-shifted diode held by
/// the FVF of MSH1 and MPD1.
pub fn input(sh: &Shared, out_follower: &str) -> Vec<Dev> {
    let f = sh.follower_ratio;
    vec![
        Dev::looped("MIN".into(), "nmos", "input device (thesis Q1), loop, stack of three segments".into(), "YI", "G1", "VSS", 1.0).at(0, 0),
        Dev::mos("MCI".into(), "nmos_iso", scaled(20.0), float(3.0), "diode cascode on XMIN (drain shift), single device: its lower VGS gives XMIN its VDS".into(), "IIN", "IIN", "YI")
            .at(0, 1).carries(1.0),
        Dev::mos("MSH1".into(), "nmos_iso", name("w_sh"), float(10.0), format!("level shift of XMIN's diode, follower of a flipped voltage follower (FVF); in the loop, matched to X{out_follower}"), "X1", "IIN", "G1")
            .at(0, 2).carries(f).junction(),
        Dev::mos("MPD1".into(), "nmos", scaled(0.4), float(6.0), "FVF shunt holding G1 (triode at ff 85 degC by design), two 6 um segments: X1 must stay 4 UT + 30 mV above G1 at ff -40 degC".into(), "G1", "X1", "VSS")
            .segments(Value::Integer(2)).at(0, 3).carries(f),
        Dev::mos("MPB1".into(), "pmos", scaled(10.0), float(9.0), format!("FVF bias, mirror of {} (10:12)", sh.p_rail), "X1", &sh.p_rail, "VDD").segments(Value::Integer(2)).at(3, 0).carries(f),
        Dev::mos("MCC1".into(), "pmos", scaled(1.5), float(2.0), "FVF compensation, gate capacitor on X1".into(), "VDD", "X1", "VDD").at(4, 0),
    ]
}

/// A coupling from `from` (IIN or a state's node) into state node `to` with bias `ratio`:
/// M2 a level-shifted diode on the far node at the bias, M3 on the near node with M2's gate,
/// so that M3 carries the bias times x_from / x_to. The bias is sunk again from the far node.
pub fn coupling(t: &Tag, sh: &Shared, from: &str, to: &str, ratio: f64) -> Vec<Dev> { coupling_into(t, sh, from, to, ratio, true) }

/// A coupling into `to`, a state's capacitor node or (`state` false) a subtraction's node.
/// Into a state, M3 carries the bias times x_from / x_to, which is the bias at DC; into a
/// subtraction's node it carries whatever MSE gives it, the near state's DC current (the
/// unit, since the states are scaled to it).
fn coupling_into(t: &Tag, sh: &Shared, from: &str, to: &str, ratio: f64, state: bool) -> Vec<Dev> {
    let near = if state { ratio } else { 1.0 };
    let (m2, m3, mc2, mc3, msh2) = (t.of("M2"), t.of("M3"), t.of("MC2"), t.of("MC3"), t.of("MSH2"));
    let (y2, y3, g3, t2) = (t.of("Y2"), t.of("Y3"), t.of("G3"), t.of("T2"));
    let (mf2, mf2c, mf2d, mf2cd, mf3, mf3d) = (t.of("MF2"), t.of("MF2C"), t.of("MF2D"), t.of("MF2CD"), t.of("MF3"), t.of("MF3D"));
    let (f2e, f2m, if2, if3) = (t.of("F2E"), t.of("F2M"), t.of("IF2"), t.of("IF3"));
    let input = &sh.input;
    vec![
        Dev::looped(m2.clone(), "nmos_iso", format!("thesis Q2, level-shifted diode, loop, stack as X{input}"), &y2, &g3, from, ratio).at(1, 0),
        Dev::looped(m3.clone(), "nmos_iso", if state { format!("thesis Q3, pole device on the cap node, loop, stack as X{input}") } else { format!("as thesis Q3, on the subtraction's node {to} at the copy of the near state, loop, stack as X{input}") }, &y3, &g3, to, ratio)
            .at(1, 1)
            .carries(near),
        Dev::mos(mc2.clone(), "nmos_iso", scaled(20.0), float(3.0), format!("diode cascode on X{m2} (drain shift)"), &t2, &t2, &y2).at(1, 2).carries(ratio),
        Dev::mos(mc3.clone(), "nmos_iso", scaled(17.0), float(3.0), format!("cascode on X{m3}, gate on {t2} (matches X{mc2})"), "VDD", &t2, &y3).at(1, 3).carries(near),
        Dev::mos(msh2.clone(), "nmos_iso", name("w_sh2"), float(10.0), format!("level shift of X{m2}'s diode ({t2} to {g3}), not in the loop"), "VDD", &t2, &g3).at(1, 4),
        Dev::mos(t.of("MB2"), "nmos", name("w_b2"), float(3.0), format!("bias sink of {msh2} from the {if2} diode, a quarter of its width: {msh2} needs little current"), &g3, &f2m, "VSS").at(1, 5),
        Dev::mos(mf2.clone(), "nmos", scaled(12.0), float(3.0), format!("I02 sink from {from} (thesis IF2), lower device; cascode {mf2c}"), &f2e, &f2m, "VSS").at(2, 4).carries(ratio),
        Dev::mos(mf2c.clone(), "nmos_iso", scaled(2.0), float(10.0), format!("cascode of {mf2}"), from, &if2, &f2e).at(2, 5).carries(ratio),
        Dev::mos(mf2d, "nmos", scaled(12.0), float(3.0), format!("{if2} lower diode"), &f2m, &f2m, "VSS").at(2, 6).carries(ratio),
        Dev::mos(mf2cd, "nmos_iso", scaled(2.0), float(10.0), format!("{if2} upper diode, a copy of {mf2c}: holds {mf2} at its diode's VDS"), &if2, &if2, &f2m).at(2, 7).carries(ratio),
        Dev::mos(mf3.clone(), "pmos", scaled(12.0), float(9.0), format!("source I02 into node 3 side (thesis IF3), mirror of {if3} (1:1), two 9 um segments: an 18 um pMOS keeps its current at the 160 mV left to it at ss -40 degC (a segment stays under the 10 um bound and its Activ within LU.a of its tap)"), &t2, &if3, "VDD")
            .segments(Value::Integer(2)).at(3, 1).carries(ratio),
        Dev::mos(mf3d, "pmos", scaled(12.0), float(9.0), format!("{if3} pin diode (current leaves the pin), as X{mf3}"), &if3, &if3, "VDD").segments(Value::Integer(2)).at(3, 2).carries(ratio),
    ]
}

/// A subtraction: sinks the bias times x_from / x_to from state node `to`. A coupling from
/// the far state into the subtraction's own node GS sets GS so that its M3, held at x_to by
/// MSE (gated like an output device from the near state's follower), carries exactly that:
/// GS sits at the VGS of the bias times x_from / x_to, plus one follower shift. MSHS, a
/// follower matched to the states' own, takes GS down to GS2, and MSD, gated there, sinks
/// the difference from the near node through its diode cascode MSCD.
pub fn subtraction(t: &Tag, coupling_tag: &Tag, sh: &Shared, from: &StateNets, to: &StateNets, ratio: f64) -> Vec<Dev> {
    let (mse, mshs, msd) = (t.of("MSE"), t.of("MSHS"), t.of("MSD"));
    let (gs, gs2, xs, yse, ysd) = (t.of("GS"), t.of("GS2"), t.of("XS"), t.of("YSE"), t.of("YSD"));
    let input = &sh.input;
    let f = sh.follower_ratio;
    let mut out = coupling_into(coupling_tag, sh, &from.node, &gs, ratio, false);
    out.extend([
        Dev::looped(mse.clone(), "nmos", format!("copy of the near state from its follower output {} (as an output device), holds the subtraction's M3 at it, loop, stack as X{input}", to.gate), &yse, &to.gate, "VSS", 1.0).at(0, 0),
        Dev::mos(t.of("MSCE"), "nmos_iso", scaled(20.0), float(3.0), format!("diode cascode on X{mse} from {gs} (drain shift, as XMCI)"), &gs, &gs, &yse).at(0, 1).carries(1.0),
        Dev::mos(mshs, "nmos_iso", name("w_sh"), float(10.0), format!("level shift ({gs} to {gs2}), FVF follower, in the loop, matched to X{}", from.follower), &xs, &gs, &gs2).at(0, 2).carries(f).junction(),
        Dev::mos(t.of("MSPD"), "nmos", scaled(0.4), float(6.0), format!("FVF shunt holding {gs2}"), &gs2, &xs, "VSS").segments(Value::Integer(2)).at(0, 3).carries(f),
        Dev::looped(msd.clone(), "nmos", format!("subtraction sink from {}: the bias times the far state over the near one, loop, stack as X{input}", to.node), &ysd, &gs2, "VSS", ratio).at(0, 4),
        Dev::mos(t.of("MSCD"), "nmos_iso", scaled(20.0), float(3.0), format!("diode cascode on X{msd} from {} (drain shift, as XMCI)", to.node), &to.node, &to.node, &ysd).at(0, 5).carries(ratio),
        Dev::mos(t.of("MSPB"), "pmos", scaled(10.0), float(9.0), format!("FVF bias, mirror of {} (10:12)", sh.p_rail), &xs, &sh.p_rail, "VDD").segments(Value::Integer(2)).at(3, 0).carries(f),
        Dev::mos(t.of("MSCC"), "pmos", scaled(1.5), float(2.0), format!("FVF compensation, gate capacitor on {xs}"), "VDD", &xs, "VDD").at(4, 0),
    ]);
    out
}

/// A state: its capacitor, its constant loss when A_ii < 0 (a cascoded sink mirrored from
/// the IF1 pin), and its follower when an output or a subtraction reads the state.
pub fn state(t: &Tag, sh: &Shared, index: usize, loss: Option<f64>, follower: bool, cap: (Value, Value), input_follower: &str, value_pf: Option<f64>) -> Vec<Dev> {
    let nets = StateNets::of(t);
    let (n5, g4, xo) = (nets.node.clone(), nets.gate.clone(), t.of("XO"));
    let f = sh.follower_ratio;
    let mut out = Vec::new();
    if follower {
        let msho = nets.follower.clone();
        out.push(Dev::mos(msho, "nmos_iso", name("w_sh"), float(10.0), format!("output level shift ({n5} to {g4}), FVF follower, in the loop, matched to X{input_follower}"), &xo, &n5, &g4).at(0, 2).carries(f).junction());
        out.push(Dev::mos(t.of("MPDO"), "nmos", scaled(0.4), float(6.0), format!("FVF shunt holding {g4}"), &g4, &xo, "VSS").segments(Value::Integer(2)).at(0, 3).carries(f));
        out.push(Dev::mos(t.of("MPBO"), "pmos", scaled(10.0), float(9.0), format!("FVF bias, mirror of {} (10:12)", sh.p_rail), &xo, &sh.p_rail, "VDD").segments(Value::Integer(2)).at(3, 0).carries(f));
        out.push(Dev::mos(t.of("MCCO"), "pmos", scaled(1.5), float(2.0), format!("FVF compensation, gate capacitor on {xo}"), "VDD", &xo, "VDD").at(4, 0));
    }
    if let Some(r) = loss {
        let (mf1, mf1c, mf1cd) = (t.of("MF1"), t.of("MF1C"), t.of("MF1CD"));
        let (f1e, f1m, if1) = (t.of("F1E"), t.of("F1M"), t.of("IF1"));
        out.push(Dev::mos(mf1.clone(), "nmos", scaled(12.0), float(3.0), format!("I01 sink from the cap node, lower device; its cascode {mf1c} holds it at its diode's VDS"), &f1e, &f1m, "VSS").at(2, 0).carries(r));
        out.push(Dev::mos(mf1c.clone(), "nmos_iso", scaled(0.5), float(10.0), format!("cascode of {mf1}: holds it at its diode's VDS; narrow, so that {mf1cd} stays out of triode at I01 = 25 nA at ff 85 degC"), &n5, &if1, &f1e).at(2, 1).carries(r));
        out.push(Dev::mos(t.of("MF1D"), "nmos", scaled(12.0), float(3.0), format!("{if1} lower diode"), &f1m, &f1m, "VSS").at(2, 2).carries(r));
        out.push(Dev::mos(mf1cd, "nmos_iso", scaled(0.5), float(10.0), format!("{if1} upper diode, a copy of {mf1c}: holds {mf1} at its diode's VDS"), &if1, &if1, &f1m).at(2, 3).carries(r));
    }
    let value = value_pf.map_or(String::new(), |c| format!(", {c:.2} pF"));
    out.push(Dev {
        name: format!("C{}", index + 1),
        kind: "cap_cmim",
        segments: None,
        units: Some(cap.1),
        w: cap.0.clone(),
        l: cap.0,
        role: format!("state capacitor{value}; top plate {n5} (filter node), bottom plate VSS"),
        pins: vec![("plus", n5), ("minus", "VSS".into())],
        band: 5,
        slot: 0,
        cell: 0,
        current: None,
        junction: false,
    });
    out
}

/// The output: MOUT copies the state from its follower output, and its cascode MCO, gated
/// on the state node, holds it at the input device's VDS. `ratio` scales both widths.
pub fn output(nets: &StateNets, ratio: f64) -> Vec<Dev> {
    let (w_out, w_co) = if ratio == 1.0 { (name("w_in"), scaled(20.0)) } else { (Value::String(format!("{ratio}*w_in")), Value::String(format!("{:.1}*k_i", 20.0 * ratio))) };
    let mut out = Dev::looped("MOUT".into(), "nmos", "output device (thesis Q4), loop, stack as XMIN".into(), "YO", &nets.gate, "VSS", ratio).at(0, 0);
    out.w = w_out;
    vec![
        out,
        Dev::mos("MCO".into(), "nmos_iso", w_co, float(3.0), format!("output cascode, gate on {} (matches XMCI)", nets.node), "IOUT", &nets.node, "YO").at(0, 1).carries(ratio),
    ]
}
