// The list of unmet figures

use anyhow::{Context, Result, bail};
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
}

// Accuracy gates never stand on the list: signoff's reference and arcs checks, and the project's own gates.
pub const GATES: [&str; 5] = ["reference", "arcs", "kit_median", "unseen", "timed_paths"];

pub fn path(root: &Path) -> std::path::PathBuf {
    root.join("signoff/pending")
}

// rows of 'KEY reason', as signoff reads them; a repeated key or a short reason is an error
pub fn parse(text: &str) -> Result<Vec<Row>> {
    let mut rows: Vec<Row> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let reason = reason.trim().trim_matches(|c| c == '|' || c == '#').trim();
        if key.split(':').count() < 2 {
            bail!("line {}: {key} is not NAME:CHECK[:ITEM]", number + 1);
        }
        if reason.split_whitespace().count() < 3 {
            bail!("line {}: {key} needs its reason, in three words or more", number + 1);
        }
        if rows.iter().any(|row| row.key == key) {
            bail!("line {}: {key} is listed twice", number + 1);
        }
        rows.push(Row { key: key.to_string(), reason: reason.to_string() });
    }
    Ok(rows)
}

pub fn read(root: &Path) -> Result<Vec<Row>> {
    let path = path(root);
    parse(&crate::files::read(&path).with_context(|| format!("{} is missing", path.display()))?)
}

pub fn is_gate(row: &Row) -> bool {
    row.key.split(':').nth(1).is_some_and(|check| GATES.contains(&check))
}

// print the list, and fail where it holds an accuracy gate
pub fn check(root: &Path) -> Result<()> {
    let rows = read(root)?;
    println!("signoff/pending holds {} rows:", rows.len());
    for row in &rows {
        println!("  {}  {}", row.key, row.reason);
    }
    let gates: Vec<&str> = rows.iter().filter(|row| is_gate(row)).map(|row| row.key.as_str()).collect();
    if !gates.is_empty() {
        bail!("signoff/pending lists accuracy gates, which must pass instead: {}", gates.join(", "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rows_are_read_like_signoff() {
        let rows = parse("# comment\nvalley:cells:mux4_1  not characterised yet\n\nsample:liberty:x/tt/present kit median 12.0% here\n").unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[1].key, "sample:liberty:x/tt/present");
        assert_eq!(rows[1].reason, "kit median 12.0% here");
    }

    #[test]
    fn a_short_reason_or_repeated_key_fails() {
        assert!(parse("valley:cells:mux4_1 not yet\n").is_err());
        assert!(parse("valley:cells:a one two three\nvalley:cells:a four five six\n").is_err());
        assert!(parse("valley one two three\n").is_err());
    }

    #[test]
    fn gates_are_found() {
        let rows = parse("sample:reference:tt/extracted median too high here\nvalley:kit_median:a over ten percent\n\
                          sample:liberty:a/tt/present left out for now\nvalley:study:sign not built yet\n").unwrap();
        let gates: Vec<bool> = rows.iter().map(is_gate).collect();
        assert_eq!(gates, [true, true, false, false]);
    }
}
