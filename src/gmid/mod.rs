//! gm/ID tables: ngspice sweeps of the kit's devices, bulk tied to source, written as CSV
//! and read back with an interpolator.

pub mod interp;
pub mod isolbox;
pub mod stack;
pub mod sweep;
pub mod table;
