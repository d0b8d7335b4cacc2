// File helpers

use anyhow::{Context, Result};
use sha2::{Digest, Sha256};
use std::path::Path;

// write under a temporary name and rename, so a stopped stage leaves no half-written file
pub fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    }
    let name = path.file_name().with_context(|| format!("{} names no file", path.display()))?.to_string_lossy();
    let temporary = path.with_file_name(format!(".{name}.{}.part", std::process::id()));
    std::fs::write(&temporary, text).with_context(|| format!("cannot write {}", temporary.display()))?;
    std::fs::rename(&temporary, path).with_context(|| format!("cannot rename {} to {}", temporary.display(), path.display()))
}

// twelve hex digits of the SHA-256 of some texts, in order
pub fn digest(texts: &[&str]) -> String {
    sha256(&texts.concat())[..12].to_string()
}

// the whole SHA-256 of a text, in hex
pub fn sha256(text: &str) -> String {
    Sha256::digest(text.as_bytes()).iter().map(|byte| format!("{byte:02x}")).collect()
}

pub fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))
}

pub fn write_json<T: serde::Serialize>(path: &Path, value: &T) -> Result<()> {
    write(path, &(serde_json::to_string_pretty(value)? + "\n"))
}

pub fn read_json<T: serde::de::DeserializeOwned>(path: &Path) -> Result<T> {
    let text = read(path)?;
    serde_json::from_str(&text).with_context(|| format!("cannot read {}", path.display()))
}

// the build folder of one profile, under the root's build/
pub fn build(root: &Path, profile: &str) -> std::path::PathBuf {
    root.join("build").join(profile)
}

// the run that made a file: the profile and a digest of the plan and the tables' status
pub fn run_name(root: &Path, profile: &str) -> Result<String> {
    let out = build(root, profile);
    let texts = ["plan.json", "tables/status.json"].map(|file| read(&out.join(file)));
    let [plan_text, status_text] = texts;
    Ok(format!("{profile}-{}", digest(&[&plan_text?, &status_text?])))
}
