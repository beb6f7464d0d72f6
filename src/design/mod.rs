//! The design database: one per block, which the compiler writes (build/NAME/design.toml
//! from a source with a [filter] table) or the designer draws (designs/NAME.toml), the sizer
//! fills and both the netlister and the tiler read, so schematic and layout are two
//! renderings of one intent.

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

use crate::kit;

/// Device kinds the tool draws and netlists.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Kind {
    /// sg13_lv_nmos, bulk on the substrate (the ground net).
    Nmos,
    /// sg13_lv_nmos in its own isolated p-well, bulk tied to its source.
    NmosIso,
    /// sg13_lv_pmos, bulk on the supply net.
    Pmos,
    /// cap_cmim, top plate `plus`, bottom plate `minus`.
    CapCmim,
    /// rppd, straight segments in series from `plus` to `minus`, on the substrate, so its
    /// bulk is the ground net.
    Rppd,
}

impl Kind {
    pub fn model(&self) -> &'static str {
        match self {
            Kind::Nmos | Kind::NmosIso => "sg13_lv_nmos",
            Kind::Pmos => "sg13_lv_pmos",
            Kind::CapCmim => "cap_cmim",
            Kind::Rppd => "rppd",
        }
    }
    pub fn is_mos(&self) -> bool { matches!(self, Kind::Nmos | Kind::NmosIso | Kind::Pmos) }
}

/// Most segments in one stack. A larger count is more likely a slip in the design file
/// (a length typed as a count, say) than a design. The tiler also holds the stack's strip
/// within 20 um of its tap (LU.a, LU.b), which at l = 1 um already stops at 15 segments.
pub const MAX_SEGMENTS: u32 = 16;

/// Most segments of one rppd. lowpass2's reference needs about 63 of 20 um at 0.5 um, and
/// twice that is more likely a slip than a design.
pub const MAX_RPPD_SEGMENTS: u32 = 128;

/// Most units of one capacitor array. Each unit may hold up to MIM.g (5625 um^2), so 64 units
/// are far more than the area budget allows; a larger count is a slip.
pub const MAX_UNITS: u32 = 64;

/// One device as the design file gives it. Sizes in um.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub name: String,
    #[serde(rename = "type")]
    pub kind: Kind,
    pub w: f64,
    pub l: f64,
    /// MOS and rppd: segments in series, each w by l (one when not given).
    #[serde(default)]
    pub segments: Option<u32>,
    /// cap_cmim only: equal units in parallel, each w by l (one when not given).
    #[serde(default)]
    pub units: Option<u32>,
    /// What the device does, in words (kept in the netlist as a comment).
    #[serde(default)]
    pub role: String,
    pub d: Option<String>,
    pub g: Option<String>,
    pub s: Option<String>,
    pub plus: Option<String>,
    pub minus: Option<String>,
    /// DC current at the design point over the bias unit, where the compiler fixes it.
    #[serde(default)]
    pub current: Option<f64>,
    /// A gate-source junction of a translinear loop (set by the compiler).
    #[serde(default)]
    pub junction: bool,
}

/// A bias the block takes or gives at a pin, as a ratio of the unit.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Bias {
    pub pin: String,
    /// The state-space entry it realizes (b1, a21, ...), or u for the input bias.
    pub entry: String,
    pub ratio: f64,
    pub flow: String,
    pub what: String,
}

/// A translinear loop the compiler built and checked.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct LoopRecord {
    pub clockwise: Vec<String>,
    pub counter: Vec<String>,
}

/// The head of build/NAME/sizing.json: what the database needs of a sizing (the sizer
/// writes the whole of it).
#[derive(Debug, Clone, Deserialize)]
pub struct SizingHead {
    /// Fingerprint of the database as sized.
    pub design: String,
    pub tables: Vec<(String, String)>,
    pub vars: BTreeMap<String, f64>,
    pub i_unit: f64,
}

impl SizingHead {
    pub fn path(root: &Path, block: &str) -> PathBuf { root.join("build").join(block).join("sizing.json") }

    /// The sizing of `block`, which must have been made from `design_text` and from the
    /// tables as they are now.
    pub fn load_for(root: &Path, block: &str, design_text: &str) -> Result<SizingHead> {
        let p = SizingHead::path(root, block);
        if !p.exists() {
            bail!("{} is missing: run `ilogsizer size {block}` first", p.display());
        }
        let text = std::fs::read_to_string(&p).with_context(|| format!("reading {}", p.display()))?;
        let s: SizingHead = serde_json::from_str(&text).map_err(|e| anyhow!("{}: garbled sizing: {e}", p.display()))?;
        if s.design != crate::fingerprint(design_text.as_bytes()) {
            bail!("{} is stale: designs/{block}.toml changed since it was sized; run `ilogsizer size {block}`", p.display());
        }
        for (file, fp) in &s.tables {
            let bytes = std::fs::read(root.join(file)).with_context(|| format!("reading {file}, which the sizing used"))?;
            if &crate::fingerprint(&bytes) != fp {
                bail!("{} is stale: {file} changed since it was sized; run `ilogsizer size {block}`", p.display());
            }
        }
        Ok(s)
    }
}

impl Device {
    pub fn segments(&self) -> u32 { self.segments.unwrap_or(1) }
    pub fn units(&self) -> u32 { self.units.unwrap_or(1) }

    /// The nets between the segments of a stack, from the drain side: NAME_s1 to
    /// NAME_s(N-1). Empty for a single device.
    pub fn inner_nets(&self) -> Vec<String> {
        (1..self.segments()).map(|k| format!("{}_s{k}", self.name)).collect()
    }
}

/// A size given by name: "w_in" (the variable's value) or "12*k_i" (a size in um times the
/// variable, for a device drawn at one unit current and scaled with it).
fn scaled(given: &str) -> Result<(Option<f64>, &str)> {
    let Some((a, name)) = given.split_once('*') else { return Ok((None, given.trim())) };
    let a: f64 = a.trim().parse().map_err(|_| anyhow!("'{given}' is neither a sizer variable nor NUMBER*variable"))?;
    if !(a.is_finite() && a > 0.0) || name.trim().is_empty() {
        bail!("'{given}' is neither a sizer variable nor NUMBER*variable");
    }
    Ok((Some(a), name.trim()))
}

/// A scaled size on the kit's grid, rounded up; a MOS width is held at the least width the
/// device generators draw (MOS_W_MIN), and parse_with then lengthens the device.
pub fn scaled_size(v: f64, mos_width: bool) -> f64 {
    let step = kit::rules::GRID as f64;
    let nm = ((v * 1000.0 / step) - 1e-6).ceil() * step;
    let nm = if mos_width { nm.max(kit::rules::MOS_W_MIN as f64) } else { nm };
    nm / 1000.0
}

/// An rppd's width and segment length on the grid and within Rppd.a and Rppd.e (both
/// 0.5 um), and at most the kit's 1 mm.
fn check_rppd(dev: &Device) -> Result<()> {
    use kit::rules::{GRID, RPPD_A, RPPD_E, RPPD_MAX};
    for (k, v, least, rule) in [("w", dev.w, RPPD_A, "Rppd.a, min GatPoly width"), ("l", dev.l, RPPD_E, "Rppd.e, min SalBlock length")] {
        let nm = (v * 1000.0).round();
        if (v * 1000.0 - nm).abs() > 1e-6 || nm as i64 % GRID != 0 {
            bail!("device {}: rppd {k} = {v} um is off the kit's {GRID} nm grid", dev.name);
        }
        if (nm as i64) < least {
            bail!("device {}: rppd {k} = {v} um is below {} um ({rule})", dev.name, least as f64 / 1000.0);
        }
        if nm as i64 > RPPD_MAX {
            bail!("device {}: rppd {k} = {v} um is above {} um (the kit's rppd limit)", dev.name, RPPD_MAX / 1000);
        }
    }
    Ok(())
}

/// A block's design file.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub name: String,
    pub kit: String,
    /// Ports in the subcircuit's order.
    pub ports: Vec<String>,
    pub supply: String,
    pub ground: String,
    /// Lines of text written at the head of the netlist.
    #[serde(default)]
    pub about: Vec<String>,
    #[serde(rename = "device")]
    pub devices: Vec<Device>,
    /// The sizer's specification and search space (read by `ilogsizer size`).
    #[serde(default)]
    pub sizing: Option<toml::Value>,
    /// What the compiler records: its source's fingerprint, the scaled state space, H(s).
    #[serde(default)]
    pub compiled: Option<toml::Value>,
    /// Sizes given by the database itself (taken from another block's sizing), in place of
    /// build/NAME/sizing.json.
    #[serde(default)]
    pub sizes: Option<BTreeMap<String, f64>>,
    #[serde(default, rename = "bias")]
    pub biases: Vec<Bias>,
    #[serde(default, rename = "loop")]
    pub loops: Vec<LoopRecord>,
    #[serde(default, rename = "prediction")]
    pub predictions: Vec<toml::Value>,
}

/// A device's terminals and nets after validation, bulk included.
#[derive(Debug, Clone)]
pub struct Pins {
    pub names: Vec<(&'static str, String)>,
}

impl Design {
    /// designs/BLOCK.toml under `root`, its path and text. An unknown block is an error.
    pub fn source(root: &Path, block: &str) -> Result<(PathBuf, String)> {
        if block.is_empty() || !block.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("'{block}' is not a block name (letters, digits and _ only)");
        }
        let path: PathBuf = root.join("designs").join(format!("{block}.toml"));
        if !path.exists() {
            bail!("unknown block '{block}': no design file {}", path.display());
        }
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        Ok((path, text))
    }

    /// The database of BLOCK under `root`, its path and text: designs/BLOCK.toml itself, or
    /// for a compiler's source build/BLOCK/design.toml, which must have been compiled from
    /// the source as it is now.
    pub fn text(root: &Path, block: &str) -> Result<(PathBuf, String)> {
        let (path, text) = Design::source(root, block)?;
        if !Design::is_source(&text) {
            return Ok((path, text));
        }
        let db = Design::database_path(root, block);
        if !db.exists() {
            bail!("{} is missing: run `ilogsizer compile {block}` first", db.display());
        }
        let db_text = std::fs::read_to_string(&db).with_context(|| format!("reading {}", db.display()))?;
        let v: toml::Value = toml::from_str(&db_text).map_err(|e| anyhow!("{}: garbled database: {e}", db.display()))?;
        let recorded = v.get("compiled").and_then(|c| c.get("fingerprint")).and_then(|f| f.as_str()).unwrap_or("");
        if recorded != crate::fingerprint(text.as_bytes()) {
            bail!("{} is stale: designs/{block}.toml changed since it was compiled; run `ilogsizer compile {block}`", db.display());
        }
        Ok((db, db_text))
    }

    /// True where a design file is the compiler's source (it has a [filter] table).
    pub fn is_source(text: &str) -> bool { toml::from_str::<toml::Value>(text).ok().is_some_and(|v| v.get("filter").is_some()) }

    pub fn database_path(root: &Path, block: &str) -> PathBuf { root.join("build").join(block).join("design.toml") }

    /// The database of BLOCK under `root`, read and validated. Sizes given as the names of
    /// sizer variables take their values from the database's own [sizes], or else from
    /// build/BLOCK/sizing.json, which must have been written from this very database.
    pub fn load(root: &Path, block: &str) -> Result<Design> {
        let (path, text) = Design::text(root, block)?;
        let own: Option<BTreeMap<String, f64>> = toml::from_str::<toml::Value>(&text)
            .ok()
            .and_then(|v| v.get("sizes").cloned())
            .map(|s| s.try_into())
            .transpose()
            .map_err(|e| anyhow!("{}: garbled [sizes]: {e}", path.display()))?;
        let vars = if let Some(v) = own {
            v
        } else if Design::variables(&text)?.is_empty() {
            BTreeMap::new()
        } else {
            SizingHead::load_for(root, block, &text)?.vars
        };
        let d = Design::parse_with(&text, &vars).with_context(|| format!("in {}", path.display()))?;
        if d.name != block {
            bail!("{} names the block '{}', not '{block}'", path.display(), d.name);
        }
        Ok(d)
    }

    pub fn parse(text: &str) -> Result<Design> { Design::parse_with(text, &BTreeMap::new()) }

    /// The names of the sizer variables that the design's devices use for w, l, segments
    /// or units.
    pub fn variables(text: &str) -> Result<BTreeSet<String>> {
        let v: toml::Value = toml::from_str(text).map_err(|e| anyhow!("garbled design file: {e}"))?;
        let mut out = BTreeSet::new();
        if let Some(devs) = v.get("device").and_then(|d| d.as_array()) {
            for d in devs {
                for k in ["w", "l", "segments", "units"] {
                    if let Some(name) = d.get(k).and_then(|x| x.as_str()) {
                        out.insert(scaled(name)?.1.to_string());
                    }
                }
            }
        }
        Ok(out)
    }

    /// Parses a design, putting the values of `vars` in place of sizes given by name.
    pub fn parse_with(text: &str, vars: &BTreeMap<String, f64>) -> Result<Design> {
        let mut v: toml::Value = toml::from_str(text).map_err(|e| anyhow!("garbled design file: {e}"))?;
        if let Some(devs) = v.get_mut("device").and_then(|d| d.as_array_mut()) {
            for d in devs {
                let dev = d.get("name").and_then(|n| n.as_str()).unwrap_or("?").to_string();
                // Counts given by name take the variable's value, which must be whole.
                for k in ["segments", "units"] {
                    let Some(name) = d.get(k).and_then(|x| x.as_str()).map(str::to_string) else { continue };
                    let val = *vars.get(&name).ok_or_else(|| {
                        anyhow!("device {dev}: {k} is the sizer variable '{name}', which has no value (run `ilogsizer size`)")
                    })?;
                    if val.fract() != 0.0 || !val.is_finite() {
                        bail!("device {dev}: {k} is the sizer variable '{name}' = {val}, not a whole number");
                    }
                    d.as_table_mut().unwrap().insert(k.to_string(), toml::Value::Integer(val as i64));
                }
                // Checked here, so that 0, 2.5 or "3" is named as such and not as a type.
                let kind = d.get("type").and_then(|t| t.as_str()).unwrap_or("");
                let most_segments = if kind == "rppd" { MAX_RPPD_SEGMENTS } else { MAX_SEGMENTS };
                for (k, max) in [("segments", most_segments), ("units", MAX_UNITS)] {
                    if let Some(n) = d.get(k) {
                        if !n.as_integer().is_some_and(|c| (1..=max as i64).contains(&c)) {
                            bail!("device {dev}: {k} = {n} is not a whole number from 1 to {max}");
                        }
                    }
                }
                let mos = ["nmos", "nmos_iso", "pmos"].contains(&kind);
                for k in ["w", "l"] {
                    let Some(given) = d.get(k).and_then(|x| x.as_str()).map(str::to_string) else { continue };
                    let (factor, name) = scaled(&given).with_context(|| format!("device {dev}: {k}"))?;
                    let val = vars.get(name).ok_or_else(|| {
                        anyhow!("device {dev}: {k} is the sizer variable '{name}', which has no value (run `ilogsizer size`)")
                    })?;
                    let val = match factor {
                        None => *val,
                        Some(f) => scaled_size(f * val, k == "w" && mos),
                    };
                    // A scaled width held at the least width: the length grows instead, so
                    // that the device keeps its W/L, as far as the generators draw it (10 um
                    // for one device; about 18 um of gate in a stack, whose Activ must end
                    // within LU.b of its tap).
                    if let (Some(f), true) = (factor, k == "w" && mos) {
                        let least = kit::rules::MOS_W_MIN as f64 / 1000.0;
                        if let Some(l) = d.get("l").and_then(|x| x.as_float()).filter(|_| f * vars[name] < least - 1e-9) {
                            let n = d.get("segments").and_then(|x| x.as_integer()).unwrap_or(1).max(1) as f64;
                            let most = if n > 1.0 { 18.0 / n } else { kit::rules::MOS_L_MAX as f64 / 1000.0 };
                            let longer = scaled_size(l * val / (f * vars[name]), false).min(most.max(l));
                            d.as_table_mut().unwrap().insert("l".to_string(), toml::Value::Float(longer));
                        }
                    }
                    d.as_table_mut().unwrap().insert(k.to_string(), toml::Value::Float(val));
                }
            }
        }
        let d: Design = v.try_into().map_err(|e| anyhow!("garbled design file: {e}"))?;
        d.validate()?;
        Ok(d)
    }

    /// Every terminal's net, bulk included, in the kit's order (d g s b; plus minus; plus
    /// minus b for rppd).
    pub fn pins(&self, dev: &Device) -> Result<Pins> {
        let need = |t: &'static str, v: &Option<String>| -> Result<(&'static str, String)> {
            match v {
                Some(n) if !n.trim().is_empty() => Ok((t, n.clone())),
                _ => Err(anyhow!("device {}: terminal {t} has no net", dev.name)),
            }
        };
        let forbid = |t: &str, v: &Option<String>| -> Result<()> {
            if v.is_some() {
                bail!("device {}: a {:?} has no terminal {t}", dev.name, dev.kind);
            }
            Ok(())
        };
        let names = match dev.kind {
            Kind::CapCmim | Kind::Rppd => {
                forbid("d", &dev.d)?;
                forbid("g", &dev.g)?;
                forbid("s", &dev.s)?;
                let mut two = vec![need("plus", &dev.plus)?, need("minus", &dev.minus)?];
                if dev.kind == Kind::Rppd {
                    two.push(("b", self.ground.clone()));
                }
                two
            }
            _ => {
                forbid("plus", &dev.plus)?;
                forbid("minus", &dev.minus)?;
                let d = need("d", &dev.d)?;
                let g = need("g", &dev.g)?;
                let s = need("s", &dev.s)?;
                let b = match dev.kind {
                    Kind::Nmos => self.ground.clone(),
                    Kind::NmosIso => s.1.clone(),
                    _ => self.supply.clone(),
                };
                vec![d, g, s, ("b", b)]
            }
        };
        Ok(Pins { names })
    }

    fn validate(&self) -> Result<()> {
        kit::check_kit(&self.kit)?;
        // The block's subcircuit would stand in for the kit's own and call itself.
        let models = [Kind::Nmos, Kind::Pmos, Kind::CapCmim, Kind::Rppd].map(|k| k.model());
        if models.iter().any(|m| m.eq_ignore_ascii_case(&self.name)) {
            bail!("block {} has the name of the kit's device {}", self.name, self.name.to_ascii_lowercase());
        }
        if self.devices.is_empty() {
            bail!("block {} has no device", self.name);
        }
        let mut seen = BTreeSet::new();
        for p in &self.ports {
            if !seen.insert(p.as_str()) {
                bail!("port {p} is listed twice");
            }
        }
        for n in [&self.supply, &self.ground] {
            if !seen.contains(n.as_str()) {
                bail!("supply or ground net {n} is not a port");
            }
        }
        let mut names = BTreeSet::new();
        for dev in &self.devices {
            if dev.name.is_empty() || !dev.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                bail!("device name '{}' is not a name (letters, digits and _ only)", dev.name);
            }
            if !names.insert(dev.name.to_ascii_lowercase()) {
                bail!("device name {} is used twice", dev.name);
            }
            if !(dev.w.is_finite() && dev.l.is_finite() && dev.w > 0.0 && dev.l > 0.0) {
                bail!("device {}: w and l must be positive numbers of um", dev.name);
            }
            if dev.kind == Kind::Rppd {
                check_rppd(dev)?;
            }
            if dev.kind == Kind::CapCmim && dev.segments.is_some() {
                bail!("device {}: a cap_cmim has no segments", dev.name);
            }
            if dev.kind != Kind::CapCmim && dev.units.is_some() {
                bail!("device {}: only a cap_cmim is drawn as units", dev.name);
            }
            if dev.kind == Kind::CapCmim && (dev.w * dev.l * 1e6).round() as i128 > crate::kit::rules::MIM_G_NM2 {
                bail!(
                    "device {}: one cap_cmim of {} um x {} um exceeds MIM.g ({} um^2 per device); draw it as units",
                    dev.name, dev.w, dev.l, crate::kit::rules::MIM_G_NM2 / 1_000_000
                );
            }
            let pins = self.pins(dev)?;
            if dev.kind == Kind::NmosIso && pins.names[2].1 == self.ground {
                bail!("device {}: an isolated-well nMOS with its source on {} needs no isolated well; make it nmos", dev.name, self.ground);
            }
        }
        // A stack or an array is netlisted as X{NAME}_1 to X{NAME}_N, and SPICE does not
        // tell case, so these names must not meet another device's.
        let mut instances: BTreeMap<String, &str> = BTreeMap::new();
        for dev in &self.devices {
            let count = dev.segments().max(dev.units());
            let names: Vec<String> = if count == 1 {
                vec![dev.name.clone()]
            } else {
                (1..=count).map(|k| format!("{}_{k}", dev.name)).collect()
            };
            for n in names {
                if let Some(other) = instances.insert(n.to_ascii_lowercase(), &dev.name) {
                    bail!("device {}: its instance X{n} has the name of an instance of device {other}", dev.name);
                }
            }
        }
        // Every net reaches at least two terminals, or one terminal and a port.
        let mut count: BTreeMap<String, usize> = BTreeMap::new();
        for dev in &self.devices {
            for (_, n) in self.pins(dev)?.names {
                *count.entry(n).or_default() += 1;
            }
        }
        for p in &self.ports {
            *count.entry(p.clone()).or_default() += 1;
        }
        for (n, c) in &count {
            if *c < 2 {
                if seen.contains(n.as_str()) {
                    bail!("port {n} reaches no device");
                }
                bail!("net {n} reaches only one terminal: a missing net");
            }
        }
        // Inner nets of stacks, against the design's nets and each other. SPICE does
        // not tell case, so neither do we.
        let mut taken: BTreeMap<String, String> = count.keys().map(|n| (n.to_ascii_lowercase(), n.clone())).collect();
        for dev in &self.devices {
            for inner in dev.inner_nets() {
                if let Some(net) = taken.insert(inner.to_ascii_lowercase(), inner.clone()) {
                    bail!("device {}: the inner net {inner} of its stack clashes with the net {net}", dev.name);
                }
            }
        }
        Ok(())
    }

    /// Nets in a fixed order: ports first, then inner nets by name.
    pub fn nets(&self) -> Result<Vec<String>> {
        let mut inner = BTreeSet::new();
        for dev in &self.devices {
            for (_, n) in self.pins(dev)?.names {
                if !self.ports.contains(&n) {
                    inner.insert(n);
                }
            }
        }
        Ok(self.ports.iter().cloned().chain(inner).collect())
    }
}
