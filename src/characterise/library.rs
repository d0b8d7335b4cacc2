// Direct libraries of the liberty stage, one a corner

use super::bench::{self, CellBench, Mode, Point};
use super::planned::{Arc, CellPlan, Plan};
use super::tables::{self, Status};
use crate::liberty::write::{self, CellOut};
use crate::limits::{self, LoadLimit};
use crate::pending;
use crate::profile::Corner;
use crate::table::Form;
use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};

pub fn library_name(corner: &str) -> String {
    format!("valley_direct__{corner}")
}

pub fn path(out: &Path, corner: &str) -> PathBuf {
    out.join("lib/direct").join(corner).join(format!("{}.lib", library_name(corner)))
}

pub fn timing(arc: &Arc) -> write::Timing<'_> {
    write::Timing {
        id: &arc.id,
        related: &arc.related,
        pin: &arc.pin,
        timing_type: &arc.timing_type,
        sense: &arc.sense,
        when: &arc.when,
        sdf_cond: &arc.sdf_cond,
    }
}

pub fn present_key(profile: &str, full_name: &str, corner: &str) -> String {
    format!("{profile}:liberty:{full_name}/{corner}/present")
}

// Which cells a corner's library holds, and where signoff/pending disagrees: a left-out cell needs its row, which
// states the measured figure of each reason (kit median, centre miss, slew at the first load), and a written cell
// must have none.
pub fn decide(profile: &str, cells: &[(String, String)], corner: &str, status: &Status, rows: &[pending::Row]) -> (Vec<bool>, Vec<String>) {
    let mut written = Vec::new();
    let mut faults = Vec::new();
    for (name, full_name) in cells {
        let key = present_key(profile, full_name, corner);
        let row = rows.iter().find(|row| row.key == key);
        let parts: Vec<&tables::LeftOut> = status.left_out.iter().filter(|part| part.cell == *name && part.corner == corner).collect();
        let reasons: Vec<&str> = parts.iter().map(|part| part.reason.as_str()).collect();
        match (reasons.is_empty(), row) {
            (false, None) => faults.push(format!("{name} is left out at {corner} ({}), and signoff/pending has no row {key}", reasons.join("; "))),
            (false, Some(row)) => {
                for part in &parts {
                    if let Some(figure) = part.figure.as_ref().filter(|figure| !pending::states(&row.reason, figure)) {
                        faults.push(format!("the row {key} does not state the measured {figure} ({})", part.reason));
                    }
                }
            }
            (true, Some(_)) => faults.push(format!("{name} is written at {corner}, so the row {key} must go")),
            (true, None) => {}
        }
        written.push(reasons.is_empty());
    }
    (written, faults)
}

// rows under the profile's liberty check that name no cell and corner of the plan
pub fn stray_rows(profile: &str, cells: &[(String, String)], corners: &[String], rows: &[pending::Row]) -> Vec<String> {
    let prefix = format!("{profile}:liberty:");
    rows.iter()
        .filter(|row| row.key.starts_with(&prefix))
        .filter(|row| !cells.iter().any(|(_, full_name)| corners.iter().any(|corner| row.key == present_key(profile, full_name, corner))))
        .map(|row| format!("the row {} names no cell and corner of the {profile} plan", row.key))
        .collect()
}

// a library's file, its text and the number of cells it holds
pub type Written = (PathBuf, String, usize);

// The direct library of every corner, checked against signoff/pending and two second ngspice runs but not written
// yet, with the status, rows and run name that the method libraries read too.
pub struct Direct {
    pub status: Status,
    pub rows: Vec<pending::Row>,
    pub run: String,
    pub libraries: Vec<Written>,
}

pub fn direct(root: &Path, plan: &Plan) -> Result<Direct> {
    let status = Status::read_complete(root, plan)?;
    let rows = pending::read(root)?;
    let run = crate::files::run_name(root, &plan.profile.name)?;
    let names: Vec<(String, String)> = plan.cells.iter().map(|cell| (cell.name.clone(), cell.full_name.clone())).collect();
    let mut written = Vec::new();
    let corners: Vec<String> = plan.corners.iter().map(|corner| corner.name.clone()).collect();
    let mut faults = stray_rows(&plan.profile.name, &names, &corners, &rows);
    let mut kept_cells = Vec::new();
    for corner in &plan.corners {
        let (kept, found) = decide(&plan.profile.name, &names, &corner.name, &status, &rows);
        faults.extend(found);
        kept_cells.extend(plan.cells.iter().zip(&kept).filter(|(_, kept)| **kept).map(|(cell, _)| (cell.name.clone(), corner.name.clone())));
        let mut all_tables = Vec::new();
        for (cell, _) in plan.cells.iter().zip(&kept).filter(|(_, kept)| **kept) {
            all_tables.push((cell, tables::read(&plan.folder(root), &corner.name, &cell.name)?));
        }
        let mut cells = Vec::new();
        for (cell, found) in &all_tables {
            let mut arcs = Vec::new();
            for arc in &cell.arcs {
                let forms = found.get(&arc.id).with_context(|| format!("{}: no tables of {} at {}", cell.name, arc.id, corner.name))?;
                if arc.forms().iter().any(|form| !forms.contains_key(form)) {
                    bail!("{}: arc {} lacks a table at {}, and the cell is not left out", cell.name, arc.id, corner.name);
                }
                arcs.push((timing(arc), forms.clone()));
            }
            let (max_capacitance, capacitance) = pin_loads(&status, &cell.name, &corner.name);
            cells.push(CellOut { structure: &cell.structure, arcs, max_capacitance, capacitance });
        }
        let comment = format!("{}: written by valley-temp {} (liberty stage), run {run}, from ngspice tables", library_name(&corner.name), env!("CARGO_PKG_VERSION"));
        let text = write::library(&library_name(&corner.name), &comment, &plan.header, corner, &cells)?;
        written.push((path(&plan.folder(root), &corner.name), text, cells.len()));
    }

    // write nothing where the list disagrees
    if !faults.is_empty() {
        bail!("signoff/pending disagrees with what would be written:\n  {}", faults.join("\n  "));
    }
    // one written max_capacitance against a second ngspice run
    let limit = limit_to_check(&status.load_limits, &plan.corners, &|limit| kept_cells.contains(&(limit.cell.clone(), limit.corner.clone())))
        .context("no written max_capacitance is set by the last slew index, so none can be compared with ngspice")?;
    check_limit(root, plan, limit)?;
    check_disable(root, plan, &kept_cells)?;
    Ok(Direct { status, rows, run, libraries: written })
}

// write every library, and say how many of the plan's cells each holds
pub fn write_libraries(root: &Path, plan: &Plan, libraries: Vec<Written>) -> Result<Vec<PathBuf>> {
    let mut files = Vec::new();
    for (file, text, count) in libraries {
        crate::files::write(&file, &text)?;
        println!("liberty: {} with {count} of {} cells", file.strip_prefix(root).unwrap_or(&file).display(), plan.cells.len());
        files.push(file);
    }
    Ok(files)
}

// each output's max_capacitance and each pin's capacitances of a cell at a corner
pub type PinLoads = (std::collections::BTreeMap<String, f64>, std::collections::BTreeMap<String, write::PinLoad>);

pub fn pin_loads(status: &Status, cell: &str, corner: &str) -> PinLoads {
    let max_capacitance = status
        .load_limits
        .iter()
        .filter(|limit| limit.cell == cell && limit.corner == corner)
        .filter_map(|limit| limit.farads.map(|farads| (limit.pin.clone(), farads)))
        .collect();
    let capacitance = status
        .capacitances
        .iter()
        .filter(|found| found.cell == cell && found.corner == corner)
        .map(|found| (found.pin.clone(), write::PinLoad { rise: found.rise, fall: found.fall }))
        .collect();
    (max_capacitance, capacitance)
}

// The written limit that a second run checks: the first that a slew sets at the lowest supply's coldest corner, else
// the first that a slew sets at any corner, in the order of supplies and temperatures.
pub fn limit_to_check<'a>(limits: &'a [LoadLimit], corners: &[Corner], written: &dyn Fn(&LoadLimit) -> bool) -> Option<&'a LoadLimit> {
    let mut order: Vec<&Corner> = corners.iter().collect();
    order.sort_by(|a, b| (a.vdd, a.temp).partial_cmp(&(b.vdd, b.temp)).unwrap_or(std::cmp::Ordering::Equal));
    order.iter().find_map(|corner| {
        limits.iter().find(|limit| limit.corner == corner.name && limit.farads.is_some() && limit.binding.is_some() && written(limit))
    })
}

// simulate the binding row at the written load; its output slew must lie within 2% of the last slew index
fn check_limit(root: &Path, plan: &Plan, limit: &LoadLimit) -> Result<()> {
    let (Some(farads), Some(binding)) = (limit.farads, &limit.binding) else { bail!("the limit of {} {} has no binding row", limit.cell, limit.pin) };
    let cell_index = plan.cells.iter().position(|cell| cell.name == limit.cell).with_context(|| format!("the plan has no cell {}", limit.cell))?;
    let cell = &plan.cells[cell_index];
    let arc = cell.arcs.iter().find(|arc| arc.id == binding.arc).with_context(|| format!("{} has no arc {}", cell.name, binding.arc))?;
    let corner = plan.corners.iter().find(|corner| corner.name == limit.corner).with_context(|| format!("the plan has no corner {}", limit.corner))?;
    let state = if binding.form.rising() { &arc.rise_state } else { &arc.fall_state };
    let window = bench::window(arc, state, corner.vdd, corner.temp, binding.slew, farads);
    let point = Point::of(arc, state, corner, binding.slew, farads, window);
    let bench = CellBench::new(root, plan, cell)?;
    let measured = bench::measure(root, std::slice::from_ref(&bench), &[(0, point)], Mode::Simulate, "limit")?;
    let output_slew = measured[0].get(binding.form).with_context(|| format!("the second run of {} {} at {} failed", cell.name, binding.arc, corner.name))?;
    let verdict = if limits::check_agrees(output_slew, limit.slew_limit) { "within" } else { "outside" };
    println!(
        "liberty: max_capacitance {:.3} fF of {} {} at {}: ngspice gives {} {:.4} ns from {:.4} ns, {verdict} {}% of the last slew index {:.4} ns",
        farads * 1e15, cell.name, limit.pin, corner.name, binding.form.liberty_name(), output_slew * 1e9, binding.slew * 1e9,
        100.0 * limits::CHECK_SHARE, limit.slew_limit * 1e9
    );
    if !limits::check_agrees(output_slew, limit.slew_limit) {
        bail!("the written max_capacitance of {} {} at {} misses its second ngspice run", cell.name, limit.pin, corner.name);
    }
    Ok(())
}

// the second disable deck may lie this far from the table: the 5% or 2 ps bound
pub const DISABLE_CHECK_SHARE: f64 = 0.05;
pub const DISABLE_CHECK_FLOOR: f64 = 2e-12;
// the second deck's window, long enough for the driver to let go at any sample corner
const SECOND_WINDOW: f64 = 2e-9;

pub fn disable_tolerance(table: f64) -> f64 {
    (DISABLE_CHECK_SHARE * table.abs()).max(DISABLE_CHECK_FLOOR)
}

pub fn disable_agrees(second: f64, table: f64) -> bool {
    (second - table).abs() <= disable_tolerance(table)
}

// The check can tell a swapped rise and fall only where each edge's tolerance is under half their difference.
pub fn edges_apart(rise: f64, fall: f64) -> bool {
    disable_tolerance(rise).max(disable_tolerance(fall)) < 0.5 * (rise - fall).abs()
}

// Every written disable table, at its smallest load and the middle slew of the kit's index, against the second deck,
// for both edges.
fn check_disable(root: &Path, plan: &Plan, kept: &[(String, String)]) -> Result<()> {
    for cell in &plan.cells {
        for arc in cell.arcs.iter().filter(|arc| arc.timing_type == "three_state_disable") {
            let corners: Vec<&Corner> = plan.corners.iter().filter(|corner| kept.contains(&(cell.name.clone(), corner.name.clone()))).collect();
            if corners.is_empty() {
                println!("liberty: {} is written at no corner, so no disable table is compared with the second deck", cell.name);
            }
            let bench = CellBench::new(root, plan, cell)?;
            for corner in corners {
                check_disable_at(root, &plan.folder(root), &bench, cell, arc, corner)?;
            }
        }
    }
    Ok(())
}

fn check_disable_at(root: &Path, out: &Path, bench: &CellBench, cell: &CellPlan, arc: &Arc, corner: &Corner) -> Result<()> {
    let tables = tables::read(out, &corner.name, &cell.name)?;
    let forms = tables.get(&arc.id).with_context(|| format!("{}: no tables of {} at {}", cell.name, arc.id, corner.name))?;
    let (slew, load) = (arc.slews[arc.slews.len() / 2], arc.loads[0]);

    // both edges from the tables, each against its own second deck
    let mut values = Vec::new();
    for (form, state) in [(Form::CellRise, &arc.rise_state), (Form::CellFall, &arc.fall_state)] {
        let table = forms.get(&form).with_context(|| format!("{}: {} has no {} at {}", cell.name, arc.id, form.liberty_name(), corner.name))?;
        let value = table.lookup(slew, load);
        let point = Point::of(arc, state, corner, slew, load, SECOND_WINDOW);
        let second = bench::second(root, bench, &point)?.with_context(|| format!("the second disable deck of {} {} failed at {}", cell.name, form.liberty_name(), corner.name))?;
        let verdict = if disable_agrees(second, value) { "within" } else { "outside" };
        println!(
            "liberty: {} {} {} at {}, {:.4} ns and {:.4} fF: table {:.2} ps, second deck {:.2} ps, {verdict} {:.2} ps",
            cell.name, arc.id, form.liberty_name(), corner.name, slew * 1e9, load * 1e15, value * 1e12, second * 1e12, disable_tolerance(value) * 1e12
        );
        if !disable_agrees(second, value) {
            bail!("the written {} {} of {} at {} misses its second deck", arc.id, form.liberty_name(), cell.name, corner.name);
        }
        values.push(value);
    }
    if !edges_apart(values[0], values[1]) {
        bail!("{} {} at {}: rise {:.2} ps and fall {:.2} ps lie too close for the second deck to tell a swap", cell.name, arc.id, corner.name, values[0] * 1e12, values[1] * 1e12);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::tables::{KitMedian, LeftOut};

    #[test]
    fn a_second_disable_just_past_the_bound_misses() {
        assert!(disable_agrees(104.9e-12, 100e-12));
        assert!(!disable_agrees(105.1e-12, 100e-12));
        assert!(disable_agrees(95.1e-12, 100e-12));
        assert!(!disable_agrees(94.9e-12, 100e-12));
        assert!(disable_agrees(-11.9e-12, -10e-12) && !disable_agrees(-12.1e-12, -10e-12));
        assert!(!disable_agrees(10e-12, -10e-12));
    }

    #[test]
    fn edges_closer_than_twice_the_tolerance_cannot_tell_a_swap() {
        assert!(edges_apart(100e-12, 89e-12) && edges_apart(89e-12, 100e-12));
        assert!(!edges_apart(100e-12, 91e-12) && !edges_apart(91e-12, 100e-12));
        assert!(edges_apart(97e-12, -60e-12));
    }

    fn cells() -> Vec<(String, String)> {
        vec![("inv".into(), "lib__inv".into()), ("nand".into(), "lib__nand".into())]
    }

    fn status(median: f64) -> Status {
        Status {
            sources: tables::Sources { plan: String::new(), netlists: Default::default() },
            round: 0,
            complete: true,
            left_out: vec![LeftOut {
                cell: "nand".into(),
                corner: "tt".into(),
                reason: format!("kit median {median:.1}%, above 10%"),
                figure: Some(format!("{median:.1}%")),
            }],
            kit_medians: vec![KitMedian { cell: "nand".into(), corner: "tt".into(), median_percent: median, entries: 49, kit_points_percent: None, kit_points: 0, not_compared: vec![] }],
            centres: vec![],
            load_limits: vec![],
            capacitances: vec![],
            histories: vec![],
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

    #[test]
    fn a_centre_miss_row_must_state_the_measured_miss() {
        let mut found = status(18.64);
        found.left_out.push(LeftOut {
            cell: "nand".into(),
            corner: "tt".into(),
            reason: "A_Y_neg cell_fall: a centre misses by 12.345 ps against 9.900 ps allowed after 2 refinement rounds".into(),
            figure: Some("12.3 ps".into()),
        });
        let stating = [row("sample:liberty:lib__nand/tt/present", "kit median 18.6% over 49 entries, and a centre misses by 12.3 ps")];
        assert!(decide("sample", &cells(), "tt", &found, &stating).1.is_empty());
        for reason in ["a centre misses by 11.9 ps", "a centre misses by 112.3 ps", "a centre misses by -12.3 ps"] {
            let stale = [row("sample:liberty:lib__nand/tt/present", &format!("kit median 18.6% over 49 entries, and {reason}"))];
            let (_, faults) = decide("sample", &cells(), "tt", &found, &stale);
            assert_eq!(faults.len(), 1);
            assert!(faults[0].contains("12.3 ps"), "{faults:?}");
        }
    }

    #[test]
    fn a_liberty_row_outside_the_plan_fails() {
        let corners = ["tt".to_string(), "ss".to_string()];
        let rows = [
            row("sample:liberty:lib__nand/tt/present", "kit median 18.6% over 49 entries"),
            row("sample:liberty:lib__nand/ff/present", "left out for a reason"),
            row("sample:liberty:lib__mux4/tt/present", "left out for a reason"),
            row("sample:liberty:lib__nand/tt/max_capacitance", "left out for a reason"),
            row("valley:cells:mux4_1", "not characterised yet here"),
            row("other:liberty:lib__mux4/tt/present", "left out for a reason"),
        ];
        let faults = stray_rows("sample", &cells(), &corners, &rows);
        assert_eq!(faults.len(), 3, "{faults:?}");
        assert!(faults[0].contains("lib__nand/ff") && faults[1].contains("lib__mux4/tt") && faults[2].contains("max_capacitance"), "{faults:?}");
    }

    fn limit(cell: &str, corner: &str, farads: Option<f64>, bound: bool) -> LoadLimit {
        let binding = bound.then(|| limits::Binding { arc: "A_Y_neg".into(), form: crate::table::Form::RiseTransition, slew: 1.5e-9, first_load_slew: 0.2e-9 });
        LoadLimit { cell: cell.into(), pin: "Y".into(), corner: corner.into(), slew_limit: 1.5e-9, farads, binding }
    }

    #[test]
    fn the_checked_limit_is_set_by_a_slew_at_the_lowest_coldest_corner() {
        let corners = [Corner::new("tt", 1.8, -40.0), Corner::new("tt", 1.2, 25.0), Corner::new("tt", 1.2, -40.0)];
        let limits = [
            limit("inv", "tt_n40C_1v80", Some(3e-15), true),
            limit("inv", "tt_025C_1v20", Some(2e-15), true),
            limit("inv", "tt_n40C_1v20", Some(9e-15), false),
            limit("nand", "tt_n40C_1v20", Some(1e-15), true),
        ];
        let all = |_: &LoadLimit| true;
        let found = limit_to_check(&limits, &corners, &all).unwrap();
        assert_eq!((found.cell.as_str(), found.corner.as_str()), ("nand", "tt_n40C_1v20"));
        let no_nand = |limit: &LoadLimit| limit.cell != "nand";
        assert_eq!(limit_to_check(&limits, &corners, &no_nand).unwrap().corner, "tt_025C_1v20");
        let none = |_: &LoadLimit| false;
        assert!(limit_to_check(&limits, &corners, &none).is_none());
        assert!(limit_to_check(&[limit("inv", "tt_n40C_1v20", None, true)], &corners, &all).is_none());
    }
}
