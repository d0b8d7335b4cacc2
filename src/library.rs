// The liberty stage: one direct library a corner

use crate::liberty::write::{self, CellOut};
use crate::pending;
use crate::plan::Plan;
use crate::tables::{self, Status};
use crate::table::Form;
use anyhow::{Context, Result, bail};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

pub fn library_name(corner: &str) -> String {
    format!("valley_direct__{corner}")
}

pub fn path(root: &Path, corner: &str) -> PathBuf {
    root.join("build/lib/direct").join(corner).join(format!("{}.lib", library_name(corner)))
}

// the run that made a file: the profile and a digest of the plan and the tables' status
pub fn run_name(root: &Path, plan: &Plan) -> Result<String> {
    let mut hasher = Sha256::new();
    for file in ["build/plan.json", "build/tables/status.json"] {
        hasher.update(crate::files::read(&root.join(file))?.as_bytes());
    }
    let digest: String = hasher.finalize().iter().take(6).map(|byte| format!("{byte:02x}")).collect();
    Ok(format!("{}-{digest}", plan.profile.name))
}

pub fn present_key(profile: &str, full_name: &str, corner: &str) -> String {
    format!("{profile}:liberty:{full_name}/{corner}/present")
}

// which cells a corner's library holds, and where signoff/pending disagrees: a left-out cell needs its row, which
// states the measured kit median where that is the reason, and a written cell must have none
pub fn decide(profile: &str, cells: &[(String, String)], corner: &str, status: &Status, rows: &[pending::Row]) -> (Vec<bool>, Vec<String>) {
    let mut written = Vec::new();
    let mut faults = Vec::new();
    for (name, full_name) in cells {
        let key = present_key(profile, full_name, corner);
        let row = rows.iter().find(|row| row.key == key);
        let reasons: Vec<&str> = status.left_out.iter().filter(|part| part.cell == *name && part.corner == corner).map(|part| part.reason.as_str()).collect();
        let median = status.kit_medians.iter().find(|median| median.cell == *name && median.corner == corner && tables::kit_median_misses(median.median_percent));
        match (reasons.is_empty(), row) {
            (false, None) => faults.push(format!("{name} is left out at {corner} ({}), and signoff/pending has no row {key}", reasons.join("; "))),
            (false, Some(row)) => {
                if let Some(median) = median.filter(|median| !row.reason.contains(&format!("{:.1}%", median.median_percent))) {
                    faults.push(format!("the row {key} does not state the measured kit median {:.1}%", median.median_percent));
                }
            }
            (true, Some(_)) => faults.push(format!("{name} is written at {corner}, so the row {key} must go")),
            (true, None) => {}
        }
        written.push(reasons.is_empty());
    }
    (written, faults)
}

pub fn run(root: &Path, plan: &Plan) -> Result<Vec<PathBuf>> {
    let status = Status::read(root)?;
    if !status.complete {
        bail!("the tables stage asked for refinement round {}; run simulate and tables again", status.round);
    }
    let rows = pending::read(root)?;
    let run = run_name(root, plan)?;
    let names: Vec<(String, String)> = plan.cells.iter().map(|cell| (cell.name.clone(), cell.full_name.clone())).collect();
    let mut written = Vec::new();
    let mut faults = Vec::new();
    for corner in &plan.corners {
        let (kept, found) = decide(&plan.profile.name, &names, &corner.name, &status, &rows);
        faults.extend(found);
        let mut all_tables = Vec::new();
        for (cell, _) in plan.cells.iter().zip(&kept).filter(|(_, kept)| **kept) {
            all_tables.push((cell, tables::read(root, &corner.name, &cell.name)?));
        }
        let mut cells = Vec::new();
        for (cell, found) in &all_tables {
            let mut arcs = Vec::new();
            for arc in &cell.arcs {
                let forms = found.get(&arc.id).with_context(|| format!("{}: no tables of {} at {}", cell.name, arc.id, corner.name))?;
                if Form::ALL.iter().any(|form| !forms.contains_key(form)) {
                    bail!("{}: arc {} lacks a table at {}, and the cell is not left out", cell.name, arc.id, corner.name);
                }
                arcs.push((arc, forms.clone()));
            }
            cells.push(CellOut { structure: &cell.structure, arcs });
        }
        let comment = format!("{}: written by valley-temp {} (liberty stage), run {run}, from ngspice tables", library_name(&corner.name), env!("CARGO_PKG_VERSION"));
        let text = write::library(&library_name(&corner.name), &comment, &plan.header, corner, &cells)?;
        written.push((path(root, &corner.name), text, cells.len()));
    }

    // write nothing where the list disagrees
    if !faults.is_empty() {
        bail!("signoff/pending disagrees with what would be written:\n  {}", faults.join("\n  "));
    }
    let mut files = Vec::new();
    for (file, text, count) in written {
        crate::files::write(&file, &text)?;
        println!("liberty: {} with {count} of {} cells", file.strip_prefix(root).unwrap_or(&file).display(), plan.cells.len());
        files.push(file);
    }
    Ok(files)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tables::{KitMedian, LeftOut};

    fn cells() -> Vec<(String, String)> {
        vec![("inv".into(), "lib__inv".into()), ("nand".into(), "lib__nand".into())]
    }

    fn status(median: f64) -> Status {
        Status {
            round: 0,
            complete: true,
            left_out: vec![LeftOut { cell: "nand".into(), corner: "tt".into(), reason: format!("kit median {median:.1}%, above 10%") }],
            kit_medians: vec![KitMedian { cell: "nand".into(), corner: "tt".into(), median_percent: median, entries: 49 }],
            centres: vec![],
        }
    }

    fn row(key: &str, reason: &str) -> pending::Row {
        pending::Row { key: key.into(), reason: reason.into() }
    }

    #[test]
    fn a_listed_cell_is_left_out_whole() {
        let rows = [row("sample:liberty:lib__nand/tt/present", "kit median 18.6% over 49 entries")];
        let (written, faults) = decide("sample", &cells(), "tt", &status(18.64), &rows);
        assert_eq!(written, [true, false]);
        assert!(faults.is_empty(), "{faults:?}");
    }

    #[test]
    fn a_left_out_cell_without_its_row_fails() {
        let (written, faults) = decide("sample", &cells(), "tt", &status(18.64), &[]);
        assert_eq!(written, [true, false]);
        assert_eq!(faults.len(), 1);
    }

    #[test]
    fn a_row_with_another_median_fails() {
        let rows = [row("sample:liberty:lib__nand/tt/present", "kit median 12.0% over 49 entries")];
        let (_, faults) = decide("sample", &cells(), "tt", &status(18.64), &rows);
        assert!(faults[0].contains("18.6%"), "{faults:?}");
    }

    #[test]
    fn a_row_for_a_written_cell_fails() {
        let rows = [row("sample:liberty:lib__nand/tt/present", "kit median 18.6% over 49 entries"), row("sample:liberty:lib__inv/tt/present", "left out for a reason")];
        let (_, faults) = decide("sample", &cells(), "tt", &status(18.64), &rows);
        assert_eq!(faults.len(), 1);
        assert!(faults[0].contains("inv is written"), "{faults:?}");
    }
}
