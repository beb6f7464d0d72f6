//! The equation sizer: a filter's specification in, a design point out (bias, capacitor,
//! device sizes), with its predicted figures at every corner.

pub mod budget;
pub mod first_order;
pub mod kitcap;
pub mod mismatch;
pub mod sizing;
pub mod track;
pub mod unit;

/// FNV-1a, 64 bits, as hex: a fingerprint of a design file or a table, so that a sizing
/// or a prediction built from other inputs is found stale.
pub fn fingerprint(bytes: &[u8]) -> String {
    let mut h: u64 = 0xcbf29ce484222325;
    for b in bytes {
        h ^= *b as u64;
        h = h.wrapping_mul(0x100000001b3);
    }
    format!("{h:016x}")
}
