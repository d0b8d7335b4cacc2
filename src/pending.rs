// The list of unmet figures

use anyhow::{Context, Result, bail};
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
}

// Accuracy gates never stand on the list: signoff's reference and arcs checks, under any configuration, and the
// project's own kit median, unseen points and timed paths, as CHECK or CHECK:ITEM under the names that the list uses.
// A part not built yet is keyed by the part (valley:paths:chain, valley:judge:stage), never by its gate.
pub const GATE_CHECKS: [&str; 5] = ["reference", "arcs", "kit_median", "unseen", "timed_paths"];
pub const GATE_ITEMS: [(&str, &str); 6] =
    [("paths", "timed"), ("paths", "timed_paths"), ("judge", "bound"), ("judge", "unseen"), ("tables", "kit_median"), ("liberty", "kit_median")];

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

// whether a reason gives the figure as a number of its own, so that 112.3 ps does not pass for 12.3 ps
pub fn states(reason: &str, figure: &str) -> bool {
    reason.match_indices(figure).any(|(at, _)| !reason[..at].ends_with(|c: char| c.is_ascii_digit() || c == '.' || c == '-'))
}

pub fn is_gate(row: &Row) -> bool {
    let mut fields = row.key.split(':').skip(1);
    let check = fields.next().unwrap_or("");
    let item = fields.next().unwrap_or("").split('/').next().unwrap_or("");
    GATE_CHECKS.contains(&check) || GATE_ITEMS.contains(&(check, item))
}

// fail where the rows hold an accuracy gate
pub fn no_gates(rows: &[Row]) -> Result<()> {
    let gates: Vec<&str> = rows.iter().filter(|row| is_gate(row)).map(|row| row.key.as_str()).collect();
    if !gates.is_empty() {
        bail!("signoff/pending lists accuracy gates, which must pass instead: {}", gates.join(", "));
    }
    Ok(())
}

// print the list, and fail where it holds an accuracy gate
pub fn check(root: &Path) -> Result<()> {
    let rows = read(root)?;
    println!("signoff/pending holds {} rows:", rows.len());
    for row in &rows {
        println!("  {}  {}", row.key, row.reason);
    }
    no_gates(&rows)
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
                          sample:liberty:a/tt/present left out for now\nvalley:study:sign not built yet\n\
                          valley:paths:timed no timed path yet\nvalley:paths:chain not built yet\n").unwrap();
        let gates: Vec<bool> = rows.iter().map(is_gate).collect();
        assert_eq!(gates, [true, true, false, false, true, false]);
    }

    const LIST: &str = include_str!("../signoff/pending");

    // the project's own list, in a root of its own
    fn checked(extra: &str) -> Result<()> {
        let folder = tempfile::tempdir().unwrap();
        std::fs::create_dir_all(folder.path().join("signoff")).unwrap();
        std::fs::write(folder.path().join("signoff/pending"), format!("{LIST}{extra}")).unwrap();
        check(folder.path())
    }

    #[test]
    fn the_list_passes_and_fails_with_one_gate_row_added() {
        checked("").unwrap();
        for row in [
            "valley:paths:timed the chain's delay is 6% off ngspice",
            "valley:judge:bound method B misses at 45 C",
            "valley:judge:unseen method B misses at 45 C",
            "valley:tables:kit_median a cell lies above ten percent",
            "sample:reference:tt_025C_1v80 kit median above the bound",
            "sample:arcs:sky130_fd_sc_hd__nand2_1/tt_025C_1v80 one arc misses ngspice",
            "sample-method-b:arcs:sky130_fd_sc_hd__nand2_1/tt_045C_1v80 one arc misses ngspice",
        ] {
            let error = checked(&format!("{row}\n")).unwrap_err().to_string();
            let key = row.split_whitespace().next().unwrap();
            assert!(error.contains(key), "{error}");
        }
    }

    #[test]
    fn a_missing_list_fails() {
        let folder = tempfile::tempdir().unwrap();
        assert!(check(folder.path()).is_err());
    }
}
