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

pub fn run(root: &Path, plan: &Plan) -> Result<Vec<PathBuf>> {
    let status = Status::read(root)?;
    if !status.complete {
        bail!("the tables stage asked for refinement round {}; run simulate and tables again", status.round);
    }
    let rows = pending::read(root)?;
    let run = run_name(root, plan)?;
    let mut written = Vec::new();
    let mut faults = Vec::new();
    for corner in &plan.corners {
        let mut cells = Vec::new();
        let mut all_tables = Vec::new();
        for cell in &plan.cells {
            let key = present_key(&plan.profile.name, &cell.full_name, &corner.name);
            let row = rows.iter().find(|row| row.key == key);
            let reasons: Vec<&tables::LeftOut> = status.left_out.iter().filter(|part| part.cell == cell.name && part.corner == corner.name).collect();
            if !reasons.is_empty() {
                let median = status.kit_medians.iter().find(|median| median.cell == cell.name && median.corner == corner.name);
                match (row, median) {
                    (None, _) => faults.push(format!("{} is left out at {} ({}), and signoff/pending has no row {key}", cell.name, corner.name,
                                                     reasons.iter().map(|part| part.reason.as_str()).collect::<Vec<_>>().join("; "))),
                    (Some(row), Some(median)) if tables::kit_median_misses(median.median_percent)
                        && !row.reason.contains(&format!("{:.1}%", median.median_percent)) => {
                        faults.push(format!("the row {key} does not state the measured kit median {:.1}%", median.median_percent))
                    }
                    _ => {}
                }
                continue;
            }
            if row.is_some() {
                faults.push(format!("{} is written at {}, so the row {key} must go", cell.name, corner.name));
            }
            all_tables.push((cell, tables::read(root, &corner.name, &cell.name)?));
        }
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
        let file = path(root, &corner.name);
        crate::files::write(&file, &text)?;
        println!("liberty: {} with {} of {} cells", file.strip_prefix(root).unwrap_or(&file).display(), cells.len(), plan.cells.len());
        written.push(file);
    }
    if !faults.is_empty() {
        bail!("signoff/pending disagrees with what was written:\n  {}", faults.join("\n  "));
    }
    Ok(written)
}
