//! The tiler: device generators, placement, routing, GDS and LEF.

pub mod devices;
pub mod gds;
pub mod geom;
