//! ilogsizer: sizes current-mode log-domain filters and their bias, and draws them.

pub mod design;
pub mod kit;
pub mod layout;
pub mod netlist;
