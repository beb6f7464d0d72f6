//! The tiler: device generators, placement, routing, GDS and LEF.

pub mod array;
pub mod block;
pub mod devices;
pub mod gds;
pub mod geom;
pub mod lef;
pub mod wells;
