//! build/NAME/sizing.json: the sizer's design point, the one database that the netlister
//! and the tiler read for sizes given by name, and build/NAME/predict.csv, the per-corner
//! predictions that the benches compare with.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, Context, Result};
use serde::{Deserialize, Serialize};


/// One corner's predicted figures.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Prediction {
    pub process: String,
    pub temp_c: i32,
    /// Pole at the nominal bias, kHz.
    pub fc_khz: f64,
    /// Pole with the pole bias I01 at one quarter, kHz.
    pub fc_low_khz: f64,
    /// DC gain at I02 = I01, dB.
    pub gain_db: f64,
    /// DC gain at I02 = 2 I01, dB.
    pub gain_x2_db: f64,
}

/// The design point.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Sizing {
    pub block: String,
    /// Fingerprint of designs/BLOCK.toml as sized.
    pub design: String,
    /// Each table read, with its fingerprint.
    pub tables: Vec<(String, String)>,
    /// The sizer's variables: sizes in um.
    pub vars: BTreeMap<String, f64>,
    /// Area of the drawn block, um^2 (the tiler's bounding box).
    pub area_um2: f64,
    /// Each bound checked, with its margin (positive: met).
    pub margins: Vec<Margin>,
    pub predictions: Vec<Prediction>,
    /// Other predicted figures per corner, for the report.
    pub figures: Vec<(String, String, f64)>,
    /// Predicted node voltages per corner: (process, temperature, node, V).
    #[serde(default)]
    pub nodes: Vec<(String, i32, String, f64)>,
    /// The unit current of the point, A, and the candidates tried.
    pub i_unit: f64,
    pub candidates: usize,
    /// The second-order block's budget at the point, and the window of unit current.
    #[serde(default)]
    pub budget: Option<super::budget::BudgetFigures>,
    #[serde(default)]
    pub window: Vec<super::first_order::WindowRow>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Margin {
    pub bound: String,
    pub corner: String,
    pub value: f64,
    pub limit: f64,
    pub margin: f64,
    pub unit: String,
}

pub fn path(root: &Path, block: &str) -> PathBuf { root.join("build").join(block).join("sizing.json") }

impl Sizing {
    pub fn write(&self, root: &Path) -> Result<PathBuf> {
        let p = path(root, &self.block);
        let text = serde_json::to_string_pretty(self)? + "\n";
        crate::write_atomic(&p, |tmp| Ok(std::fs::write(tmp, &text)?))?;
        Ok(p)
    }

    pub fn read(p: &Path) -> Result<Sizing> {
        let text = std::fs::read_to_string(p).with_context(|| format!("reading {}", p.display()))?;
        serde_json::from_str(&text).map_err(|e| anyhow!("{}: garbled sizing: {e}", p.display()))
    }

    /// The sizing of `block`, which must have been made from `design_text` and from the
    /// tables as they are now.
    pub fn load_for(root: &Path, block: &str, design_text: &str) -> Result<Sizing> {
        crate::design::SizingHead::load_for(root, block, design_text)?;
        Sizing::read(&path(root, block))
    }

    /// The prediction at a process and temperature.
    pub fn prediction(&self, process: &str, temp_c: i32) -> Result<&Prediction> {
        self.predictions
            .iter()
            .find(|p| p.process == process && p.temp_c == temp_c)
            .ok_or_else(|| anyhow!("the sizing of {} holds no prediction at {process} {temp_c} degC", self.block))
    }
}
