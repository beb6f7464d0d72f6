//! The arrays' tiler: fingers on the placement's grid, dummies tied off, the guard ring
//! and the rails.

use anyhow::{bail, Result};

use super::block::Block;
use super::geom::Cell;
use crate::array::place::Placement;
use crate::array::{Array, Description};

/// One finger's cell, from the device generator.
pub fn finger_cell(_a: &Array) -> Result<Cell> { bail!("the array tiler is not built yet") }

/// The description's arrays side by side in one cell.
pub fn build(_d: &Description, _placements: &[Placement]) -> Result<Block> { bail!("the array tiler is not built yet") }
