//! The equation sizer: a filter's specification in, a design point out (bias, capacitor,
//! device sizes), with its predicted figures at every corner.

pub mod budget;
pub mod first_order;
pub mod mismatch;
pub mod sizing;
pub mod track;
pub mod unit;

pub use crate::fingerprint;
pub use crate::kit::cap as kitcap;
