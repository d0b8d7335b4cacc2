// Characterisation: extraction, plan, benches, simulation and tables

pub mod access;
pub mod bench;
pub mod capacitance;
pub mod convergence;
pub mod extract;
pub mod grid;
pub mod kit_median;
pub mod library;
pub mod plan;
pub mod planned;
pub mod simulate;
pub mod tables;

use anyhow::Result;
use planned::Plan;
use std::path::Path;

// the run that made a file: the profile and a digest of the plan and the tables' status
pub fn run_name(root: &Path, plan: &Plan) -> Result<String> {
    let texts = ["build/plan.json", "build/tables/status.json"].map(|file| crate::files::read(&root.join(file)));
    let [plan_text, status_text] = texts;
    Ok(format!("{}-{}", plan.profile.name, crate::files::digest(&[&plan_text?, &status_text?])))
}
