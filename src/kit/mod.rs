//! Facts of the one kit that ilogsizer knows: IHP SG13G2. Every number the tiler uses
//! lives here, each with the name of the rule it comes from.

pub mod cap;
pub mod layers;
pub mod route;
pub mod rules;

use anyhow::{bail, Result};

/// The only kit name the tool accepts.
pub const KIT: &str = "ihp-sg13g2";

/// Checks a kit name taken from a design file or the command line.
pub fn check_kit(name: &str) -> Result<()> {
    if name != KIT {
        bail!("unknown kit '{name}': ilogsizer knows only {KIT}");
    }
    Ok(())
}
