//! The project's own layout checks.

pub mod array;
pub mod nets;
