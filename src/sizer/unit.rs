//! The mirror arrays' unit, from the gm/ID tables and the kit's mismatch parameters.

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Result};

use crate::array::Unit;

/// The units chosen for the arrays that leave theirs to the sizer, and the report.
#[derive(Debug, Clone, Default)]
pub struct UnitReport {
    pub units: BTreeMap<String, Unit>,
    pub markdown: String,
}

/// Sizes every array of the description `text` whose unit is "sized".
pub fn size(_root: &Path, _models: &Path, text: &str) -> Result<UnitReport> {
    if text.contains("\"sized\"") {
        bail!("the unit sizer is not built yet");
    }
    Ok(UnitReport::default())
}
