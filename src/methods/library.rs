// The liberty stage: the direct libraries, then one library a method and held-out corner

use super::{Fit, predicted_table};
use crate::admission::{Admission, Method};
use crate::characterise::library::{self, Written};
use crate::characterise::planned::{Arc, Plan};
use crate::characterise::tables::{self, Status};
use crate::liberty::write::{self, CellOut};
use crate::pending;
use crate::profile::{Corner, supplies_for_a};
use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};

pub fn run(root: &Path, plan: &Plan) -> Result<Vec<PathBuf>> {
    let direct = library::direct(root, plan)?;
    let mut written = direct.libraries;

    // method libraries at the held-out corners, where the profile fits the methods
    if plan.profile.studied() {
        written.extend(method_libraries(root, plan, &direct.status, &direct.rows, &direct.run)?);
    }
    library::write_libraries(root, plan, written)
}

// the signoff configuration of a method's libraries, which names their rows in signoff/pending
pub fn method_configuration(profile: &str, method: Method) -> String {
    format!("{profile}-{}", method.name().replace('_', "-"))
}

pub fn method_path(out: &Path, method: Method, corner: &str) -> PathBuf {
    out.join("lib").join(method.name()).join(corner).join(format!("{}.lib", method.library_name(corner)))
}

// The arcs of a cell that a method library writes: the admitted ones, less every arc of a related pin, output and
// timing type where one side state is not admitted, so that OpenSTA never takes a faster state for the worst.
pub fn admitted_arcs<'a>(arcs: &'a [Arc], admitted: &dyn Fn(&Arc) -> bool) -> Vec<&'a Arc> {
    let refused: Vec<String> = arcs.iter().filter(|arc| !admitted(arc)).map(Arc::key).collect();
    arcs.iter().filter(|arc| !refused.contains(&arc.key())).collect()
}

// One library a method and held-out corner, holding the cells of that corner's direct library with their pins,
// functions and capacitances, and only the admitted arcs, predicted on the direct tables' index.
fn method_libraries(root: &Path, plan: &Plan, status: &Status, rows: &[pending::Row], run: &str) -> Result<Vec<Written>> {
    let profile = &plan.profile;
    let held_out: Vec<&Corner> = plan.corners.iter().filter(|corner| profile.temperatures.held_out.contains(&corner.temp)).collect();
    if held_out.is_empty() {
        return Ok(Vec::new());
    }
    let admission = Admission::read(&plan.folder(root), run)?;
    let names: Vec<(String, String)> = plan.cells.iter().map(|cell| (cell.name.clone(), cell.full_name.clone())).collect();
    let corner_names: Vec<String> = held_out.iter().map(|corner| corner.name.clone()).collect();
    let mut written = Vec::new();
    let mut faults = Vec::new();
    for method in Method::ALL {
        if matches!(method, Method::A | Method::C) && supplies_for_a(profile).is_err() {
            continue;
        }
        let fit = Fit::read(&plan.folder(root), method, run)?;
        let configuration = method_configuration(&profile.name, method);
        faults.extend(library::stray_rows(&configuration, &names, &corner_names, rows));
        for corner in &held_out {
            let (kept, found) = library::decide(&configuration, &names, &corner.name, status, rows);
            faults.extend(found);
            let mut tables_of = Vec::new();
            for (cell, _) in plan.cells.iter().zip(&kept).filter(|(_, kept)| **kept) {
                tables_of.push((cell, tables::read(&plan.folder(root), &corner.name, &cell.name)?));
            }
            let mut cells = Vec::new();
            for (cell, direct) in &tables_of {
                let cell_fit = fit.cell(&cell.name).with_context(|| format!("{} holds no fit of {}", method.name(), cell.name))?;
                let admitted = |arc: &Arc| {
                    admission.verdicts.iter().any(|verdict| {
                        verdict.method == method && verdict.corner == corner.name && verdict.cell == cell.name && verdict.arc == arc.id && verdict.admitted()
                    })
                };
                let mut arcs = Vec::new();
                for arc in admitted_arcs(&cell.arcs, &admitted) {
                    let mut forms = std::collections::BTreeMap::new();
                    for form in arc.forms() {
                        let table = direct.get(&arc.id).and_then(|found| found.get(form)).with_context(|| format!("{}: no {} table of {} at {}", cell.name, form.liberty_name(), arc.id, corner.name))?;
                        forms.insert(*form, predicted_table(cell_fit, &arc.id, *form, corner.vdd, corner.temp, table)?);
                    }
                    arcs.push((library::timing(arc), forms));
                }
                let (max_capacitance, capacitance) = library::pin_loads(status, &cell.name, &corner.name);
                cells.push(CellOut { structure: &cell.structure, arcs, max_capacitance, capacitance });
            }
            let name = method.library_name(&corner.name);
            let comment = format!("{name}: written by valley-temp {} (liberty stage), run {run}, from the fit of {}", env!("CARGO_PKG_VERSION"), method.title());
            let text = write::library(&name, &comment, &plan.header, corner, &cells)?;
            written.push((method_path(&plan.folder(root), method, &corner.name), text, cells.len()));
        }
    }
    if !faults.is_empty() {
        bail!("signoff/pending disagrees with the method libraries:\n  {}", faults.join("\n  "));
    }
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn arc(id: &str, related: &str) -> Arc {
        Arc {
            id: id.into(),
            related: related.into(),
            pin: "Y".into(),
            timing_type: "combinational".into(),
            sense: "positive_unate".into(),
            when: String::new(),
            sdf_cond: String::new(),
            states: vec![],
            rise_state: Default::default(),
            fall_state: Default::default(),
            slews: vec![],
            loads: vec![],
            probe: Default::default(),
        }
    }

    #[test]
    fn a_side_state_that_misses_takes_its_sibling_states_out_in_either_order() {
        // A1_N splits into two side states, B1 stands alone
        let arcs = [arc("A1_N_Y_pos_000", "A1_N"), arc("A1_N_Y_pos_001", "A1_N"), arc("B1_Y", "B1")];
        for missing in ["A1_N_Y_pos_000", "A1_N_Y_pos_001"] {
            let kept: Vec<&str> = admitted_arcs(&arcs, &|arc: &Arc| arc.id != missing).iter().map(|arc| arc.id.as_str()).collect();
            assert_eq!(kept, ["B1_Y"], "with {missing} missing");
        }
        let all: Vec<&str> = admitted_arcs(&arcs, &|_: &Arc| true).iter().map(|arc| arc.id.as_str()).collect();
        assert_eq!(all, ["A1_N_Y_pos_000", "A1_N_Y_pos_001", "B1_Y"]);
        assert!(admitted_arcs(&arcs, &|_: &Arc| false).is_empty());
        assert_eq!(method_configuration("sample", Method::B), "sample-method-b");
    }
}
