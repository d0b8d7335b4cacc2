// Result cache keyed by deck, netlist, models and simulator

use anyhow::{Context, Result, bail};
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub type Figures = BTreeMap<String, Option<f64>>;

#[derive(Clone, Debug)]
pub struct Cache {
    folder: PathBuf,
}

// each part is hashed with its length, so that no two lists of parts share a key
pub fn key(parts: &[&str]) -> String {
    let mut hasher = Sha256::new();
    for part in parts {
        hasher.update((part.len() as u64).to_le_bytes());
        hasher.update(part.as_bytes());
    }
    hasher.finalize().iter().map(|byte| format!("{byte:02x}")).collect()
}

impl Cache {
    pub fn new(folder: &Path) -> Result<Cache> {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make the cache folder {}", folder.display()))?;
        Ok(Cache { folder: folder.to_path_buf() })
    }

    fn path(&self, key: &str) -> PathBuf {
        self.folder.join(format!("{key}.csv"))
    }

    pub fn get(&self, key: &str) -> Result<Option<Figures>> {
        let path = self.path(key);
        if !path.exists() {
            return Ok(None);
        }
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        let mut lines = text.lines();
        if lines.next() != Some("name,value") {
            bail!("{} has no header line", path.display());
        }
        let mut figures = Figures::new();
        for line in lines {
            let Some((name, value)) = line.split_once(',') else { bail!("{}: cannot read {line:?}", path.display()) };
            let value = match value {
                "failed" => None,
                text => Some(text.parse::<f64>().with_context(|| format!("{}: cannot read {line:?}", path.display()))?),
            };
            figures.insert(name.to_string(), value);
        }
        if figures.is_empty() {
            bail!("{} holds no figure", path.display());
        }
        Ok(Some(figures))
    }

    // written under a temporary name and renamed, so a killed run leaves no half file
    pub fn put(&self, key: &str, figures: &Figures) -> Result<()> {
        let mut text = String::from("name,value\n");
        for (name, value) in figures {
            match value {
                Some(value) => text += &format!("{name},{value:e}\n"),
                None => text += &format!("{name},failed\n"),
            }
        }
        crate::files::write(&self.path(key), &text)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_stored_result_comes_back() {
        let folder = tempfile::tempdir().unwrap();
        let cache = Cache::new(folder.path()).unwrap();
        let figures: Figures = [("delay_rise".to_string(), Some(1.25e-10)), ("slew_rise".to_string(), None)].into();
        let key = key(&["deck", "netlist", "ngspice-45"]);
        cache.put(&key, &figures).unwrap();
        assert_eq!(cache.get(&key).unwrap(), Some(figures));
    }

    #[test]
    fn one_character_changes_the_key() {
        let base = key(&["tran 1p 2n", "netlist", "ngspice-45"]);
        assert_ne!(base, key(&["tran 1p 3n", "netlist", "ngspice-45"]));
        assert_ne!(base, key(&["tran 1p 2n", "netlist ", "ngspice-45"]));
        assert_ne!(base, key(&["tran 1p 2n", "netlist", "ngspice-44"]));
        assert_ne!(key(&["ab", "c", "v"]), key(&["a", "bc", "v"]));
        assert_ne!(base, key(&["tran 1p 2n", "netlist", "ngspice-45", ""]));
    }

    #[test]
    fn a_garbled_entry_fails() {
        let folder = tempfile::tempdir().unwrap();
        let cache = Cache::new(folder.path()).unwrap();
        std::fs::write(folder.path().join("bad.csv"), "name,value\ndelay_rise,12ps\n").unwrap();
        assert!(cache.get("bad").is_err());
        std::fs::write(folder.path().join("empty.csv"), "").unwrap();
        assert!(cache.get("empty").is_err());
    }
}
