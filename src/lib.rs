//! ilogsizer: sizes current-mode log-domain filters and their bias, and draws them.

pub mod array;
pub mod checks;
pub mod compile;
pub mod design;
pub mod gmid;
pub mod kit;
pub mod layout;
pub mod netlist;
pub mod sizer;

use std::path::Path;

use anyhow::{Context, Result};

/// FNV-1a, 64 bits, as hex: a fingerprint of a design file or a table, so that a sizing,
/// a database or a prediction built from other inputs is found stale.
pub fn fingerprint(bytes: &[u8]) -> String {
    let mut h: u64 = 0xcbf29ce484222325;
    for b in bytes {
        h ^= *b as u64;
        h = h.wrapping_mul(0x100000001b3);
    }
    format!("{h:016x}")
}

/// Writes a file through a temporary one beside it, moved into place only when the writer
/// succeeds: a failed run leaves nothing half-written where a later step would read it.
pub fn write_atomic(path: &Path, write: impl FnOnce(&Path) -> Result<()>) -> Result<()> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    }
    let mut tmp = path.as_os_str().to_owned();
    tmp.push(".part");
    let tmp = std::path::PathBuf::from(tmp);
    if let Err(e) = write(&tmp) {
        let _ = std::fs::remove_file(&tmp);
        return Err(e);
    }
    std::fs::rename(&tmp, path).with_context(|| format!("moving {} into place", tmp.display()))
}

#[cfg(test)]
mod tests {
    #[test]
    fn a_failed_write_leaves_neither_the_file_nor_its_part() {
        let dir = std::env::temp_dir().join(format!("ilogsizer-atomic-{}", std::process::id()));
        let path = dir.join("x.spice");
        let r = super::write_atomic(&path, |tmp| {
            std::fs::write(tmp, "half")?;
            anyhow::bail!("writer failed")
        });
        assert!(r.is_err());
        assert!(!path.exists() && !dir.join("x.spice.part").exists());
        super::write_atomic(&path, |tmp| Ok(std::fs::write(tmp, "whole")?)).unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "whole");
        std::fs::remove_dir_all(&dir).ok();
    }
}
