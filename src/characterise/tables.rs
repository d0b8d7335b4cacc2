// Tables, centre checks, grid refinement and the kit median

use super::bench::{self, CellBench, Measured, Mode, Point};
use super::grid::{self, Grid, Grids, Place};
use super::kit_median::{KIT_MEDIAN_PERCENT, OwnTable, gate_median, kit_errors, kit_median_misses, median};
use super::planned::Plan;
use crate::liberty;
use crate::limits::{self, LoadLimit};
use crate::table::{Form, Table};
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

// half of the 5% or 2 ps bound
pub const CENTRE_SHARE: f64 = 0.025;
pub const CENTRE_FLOOR: f64 = 1e-12;
pub const MOST_ROUNDS: u32 = 3;
pub const MOST_VALUES: usize = 16;
// the accuracy bound: the larger of 5% and 2 ps
pub const BOUND_SHARE: f64 = 0.05;
pub const BOUND_FLOOR: f64 = 2e-12;
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct LeftOut {
    pub cell: String,
    pub corner: String,
    pub reason: String,
    // the measured figure that the cell's row in signoff/pending must state
    pub figure: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct KitMedian {
    pub cell: String,
    pub corner: String,
    pub median_percent: f64,
    pub entries: usize,
    // the median over the entries at the kit's own index points only, reported beside the gate
    #[serde(default)]
    pub kit_points_percent: Option<f64>,
    #[serde(default)]
    pub kit_points: usize,
    // own tables that the kit has no table for
    pub not_compared: Vec<String>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CentreSummary {
    pub corner: String,
    pub tables: usize,
    pub centres: usize,
    pub misses: usize,
    pub worst_share_of_limit: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Status {
    pub sources: Sources,
    pub round: u32,
    pub complete: bool,
    pub left_out: Vec<LeftOut>,
    pub kit_medians: Vec<KitMedian>,
    pub centres: Vec<CentreSummary>,
    pub load_limits: Vec<LoadLimit>,
    pub capacitances: Vec<super::capacitance::PinCapacitance>,
    // the widest move of each enable table with a recent hold
    #[serde(default)]
    pub histories: Vec<History>,
}

impl Status {
    pub fn path(out: &Path) -> std::path::PathBuf {
        out.join("tables/status.json")
    }

    pub fn read(out: &Path) -> Result<Status> {
        crate::files::read_json(&Status::path(out)).context("run the tables stage first")
    }

    // the fresh status of tables that need no more refinement, as every stage after the tables reads it
    pub fn read_complete(root: &Path, plan: &Plan) -> Result<Status> {
        let status = Status::read_fresh(root, plan)?;
        if !status.complete {
            bail!("the tables stage asked for refinement round {}; run simulate and tables again", status.round);
        }
        Ok(status)
    }

    // the status, where its tables were built from the plan and netlists there are now
    pub fn read_fresh(root: &Path, plan: &Plan) -> Result<Status> {
        let status = Status::read(&plan.folder(root))?;
        let netlists: Vec<PathBuf> = plan.cells.iter().map(|cell| cell.netlist.clone()).collect();
        status.sources.agrees(&Sources::of(root, &plan.profile.name, &netlists)?)?;
        Ok(status)
    }
}

// SHA-256 of the plan and of every netlist, as the tables stage read them; paths relative to the root
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Sources {
    pub plan: String,
    pub netlists: BTreeMap<String, String>,
}

impl Sources {
    pub fn of(root: &Path, profile: &str, netlists: &[PathBuf]) -> Result<Sources> {
        let hash = |path: &Path| crate::files::read(&root.join(path)).map(|text| crate::files::sha256(&text));
        let mut found = BTreeMap::new();
        for netlist in netlists {
            found.insert(netlist.display().to_string(), hash(netlist)?);
        }
        Ok(Sources { plan: hash(&Path::new("build").join(profile).join("plan.json"))?, netlists: found })
    }

    // tables are stale when the plan or a netlist changed since the tables stage ran
    pub fn agrees(&self, now: &Sources) -> Result<()> {
        let again = "run simulate and tables again";
        if self.plan != now.plan {
            bail!("the tables were built from another plan; {again}");
        }
        for (path, hash) in &now.netlists {
            match self.netlists.get(path) {
                Some(known) if known == hash => {}
                Some(_) => bail!("{path} changed after the tables were built; {again}"),
                None => bail!("the tables were built without {path}; {again}"),
            }
        }
        if let Some(path) = self.netlists.keys().find(|path| !now.netlists.contains_key(*path)) {
            bail!("the tables were built with {path}, which the plan no longer holds; {again}");
        }
        Ok(())
    }
}

pub fn limit(value: f64) -> f64 {
    (CENTRE_SHARE * value.abs()).max(CENTRE_FLOOR)
}

// the history that an enable point is simulated again after
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub enum After {
    // the output held at the other rail only 5 ns before the edge, after floating at the operating point
    #[default]
    Hold,
    // the cell itself drove the other rail until it was disabled 5 ns before the edge
    Drive,
}

impl After {
    pub fn describe(self) -> String {
        match self {
            After::Hold => format!("the output was held at the other rail only {:.0} ns before the edge instead of since the operating point", bench::RECENT_HOLD * 1e9),
            After::Drive => format!("the cell drove the other rail until it was disabled {:.0} ns before the edge, its data input then changing, instead of the output being held there since the operating point", bench::RECENT_HOLD * 1e9),
        }
    }
}

// The grid point of an enable table that moves most, against the bound, after another history than the operating
// point's. A point of that history that failed is the worst of all.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct History {
    #[serde(default)]
    pub after: After,
    pub cell: String,
    pub corner: String,
    pub arc: String,
    pub form: Form,
    pub slew: f64,
    pub load: f64,
    pub table: f64,
    pub recent: Option<f64>,
}

impl History {
    pub fn share_of_bound(&self) -> f64 {
        match self.recent {
            Some(recent) => (self.table - recent).abs() / (BOUND_SHARE * recent.abs()).max(BOUND_FLOOR),
            None => f64::INFINITY,
        }
    }
}

// the point of a table that moves most after a history, in either order
pub fn widest_history(table: &Table, recents: &[(usize, usize, Option<f64>)], name: (&str, &str, &str, Form), after: After) -> Option<History> {
    let (cell, corner, arc, form) = name;
    let mut widest: Option<History> = None;
    for (i, j, recent) in recents {
        let found = History {
            after,
            cell: cell.to_string(),
            corner: corner.to_string(),
            arc: arc.to_string(),
            form,
            slew: table.slews[*i],
            load: table.loads[*j],
            table: table.values[*i][*j],
            recent: *recent,
        };
        if widest.as_ref().is_none_or(|known| found.share_of_bound() > known.share_of_bound()) {
            widest = Some(found);
        }
    }
    widest
}

// one centre that the interpolated table misses
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Miss {
    pub i: usize,
    pub j: usize,
    pub error: f64,
    pub limit: f64,
}

// the centres whose simulated value lies further than the limit from the table's; a failed centre is a miss
pub fn centre_misses(table: &Table, centres: &[(usize, usize, Option<f64>)]) -> Vec<Miss> {
    let mut misses = Vec::new();
    for (i, j, simulated) in centres {
        let slew = (table.slews[*i] + table.slews[i + 1]) / 2.0;
        let load = (table.loads[*j] + table.loads[j + 1]) / 2.0;
        match simulated {
            Some(value) => {
                let error = (table.lookup(slew, load) - value).abs();
                if error > limit(*value) {
                    misses.push(Miss { i: *i, j: *j, error, limit: limit(*value) });
                }
            }
            None => misses.push(Miss { i: *i, j: *j, error: f64::INFINITY, limit: CENTRE_FLOOR }),
        }
    }
    misses
}

// the midpoint error that the bend of three neighbouring values predicts for interval at of an axis
fn bend(index: &[f64], values: &[f64], at: usize) -> Option<f64> {
    if index.len() < 3 {
        return None;
    }
    let start = at.saturating_sub(1).min(index.len() - 3);
    let (x, y) = (&index[start..start + 3], &values[start..start + 3]);
    let first = (y[1] - y[0]) / (x[1] - x[0]);
    let second = (y[2] - y[1]) / (x[2] - x[1]);
    let curvature = 2.0 * (second - first) / (x[2] - x[0]);
    let width = index[at + 1] - index[at];
    Some((curvature * width * width / 8.0).abs())
}

// The index values to insert into the grid for the misses of a table, worst misses first: the midpoint of the missed
// cell along each axis whose bend predicts at least half the error of the other (along both where that cannot be
// told, and along the other where an axis is full), up to the most values an axis.
pub fn refine(grid: &Grid, table: &Table, misses: &[Miss]) -> Grid {
    let mut ordered = misses.to_vec();
    ordered.sort_by(|a, b| (b.error / b.limit).total_cmp(&(a.error / a.limit)));
    let mut slews = grid.slews.clone();
    let mut loads = grid.loads.clone();
    for miss in ordered {
        let column: Vec<f64> = table.values.iter().map(|row| row[miss.j]).collect();
        let (mut along_slew, mut along_load) = match (bend(&table.slews, &column, miss.i), bend(&table.loads, &table.values[miss.i], miss.j)) {
            (Some(slew), Some(load)) => (slew >= 0.5 * load, load >= 0.5 * slew),
            _ => (true, true),
        };
        if along_slew && !along_load && slews.len() >= MOST_VALUES {
            along_load = true;
        }
        if along_load && !along_slew && loads.len() >= MOST_VALUES {
            along_slew = true;
        }
        if along_slew && slews.len() < MOST_VALUES {
            insert(&mut slews, (table.slews[miss.i] + table.slews[miss.i + 1]) / 2.0);
        }
        if along_load && loads.len() < MOST_VALUES {
            insert(&mut loads, (table.loads[miss.j] + table.loads[miss.j + 1]) / 2.0);
        }
    }
    Grid { slews, loads }
}

fn insert(index: &mut Vec<f64>, value: f64) {
    if !index.iter().any(|known| (known - value).abs() <= 1e-9 * value.abs()) {
        index.push(value);
        index.sort_by(f64::total_cmp);
    }
}

// whether another round of refinement is allowed after this many
pub fn may_refine(rounds_done: u32) -> bool {
    rounds_done < MOST_ROUNDS
}

// the four tables of each arc at one corner; None where a point failed
type ArcTables = BTreeMap<Form, Option<Table>>;

struct Assembled {
    tables: BTreeMap<(usize, usize, usize), ArcTables>,
    centres: BTreeMap<(usize, usize, usize, Form), Vec<(usize, usize, Option<f64>)>>,
    recents: BTreeMap<(usize, usize, usize, Form, After), Vec<(usize, usize, Option<f64>)>>,
}

fn assemble(plan: &Plan, grids: &Grids, requests: &[grid::Request], results: &[Measured]) -> Result<Assembled> {
    let mut values: BTreeMap<(usize, usize, usize, Form), BTreeMap<(usize, usize), Option<f64>>> = BTreeMap::new();
    let mut centres: BTreeMap<(usize, usize, usize, Form), Vec<(usize, usize, Option<f64>)>> = BTreeMap::new();
    let mut recents: BTreeMap<(usize, usize, usize, Form, After), Vec<(usize, usize, Option<f64>)>> = BTreeMap::new();
    for (request, measured) in requests.iter().zip(results) {
        for form in request.point.forms().iter().copied() {
            let serves = if form.rising() { request.rise } else { request.fall };
            if !serves {
                continue;
            }
            let key = (request.cell, request.arc, request.corner, form);
            match request.place {
                Place::Grid(i, j) => {
                    values.entry(key).or_default().insert((i, j), measured.get(form));
                }
                Place::Centre(i, j) => centres.entry(key).or_default().push((i, j, measured.get(form))),
                Place::Recent(i, j) => recents.entry((key.0, key.1, key.2, key.3, After::Hold)).or_default().push((i, j, measured.get(form))),
                Place::Driven(i, j) => recents.entry((key.0, key.1, key.2, key.3, After::Drive)).or_default().push((i, j, measured.get(form))),
            }
        }
    }
    let mut tables: BTreeMap<(usize, usize, usize), ArcTables> = BTreeMap::new();
    for ((cell, arc, corner, form), found) in values {
        let plan_cell = &plan.cells[cell];
        let grid = grids.get(&plan_cell.name, &plan_cell.arcs[arc].id, plan.corners[corner].vdd)?;
        let mut rows = Vec::new();
        let mut complete = true;
        for i in 0..grid.slews.len() {
            let mut row = Vec::new();
            for j in 0..grid.loads.len() {
                match found.get(&(i, j)).copied().flatten() {
                    Some(value) => row.push(value),
                    None => complete = false,
                }
            }
            rows.push(row);
        }
        let table = if complete { Some(Table::new(grid.slews.clone(), grid.loads.clone(), rows)?) } else { None };
        tables.entry((cell, arc, corner)).or_default().insert(form, table);
    }
    Ok(Assembled { tables, centres, recents })
}

pub enum Outcome {
    Refine(u32),
    Complete,
}

// centres that miss, by grid key, each with its corner, form and arc
type Misses = BTreeMap<String, Vec<(Miss, usize, Form, usize)>>;

pub fn run(root: &Path, plan: &Plan) -> Result<Outcome> {
    let netlists: Vec<PathBuf> = plan.cells.iter().map(|cell| cell.netlist.clone()).collect();
    let sources = Sources::of(root, &plan.profile.name, &netlists)?;
    let grids = Grids::load(root, plan)?;
    let assembled = read_results(root, plan, &grids)?;
    let (misses, summaries) = check_centres(plan, &assembled);
    if let Some(round) = refine_grids(root, plan, &grids, &assembled, &misses, &sources, &summaries)? {
        return Ok(Outcome::Refine(round));
    }

    // what is left out
    let mut left_out = failed_tables(plan, &assembled);
    left_out.extend(missed_centres(plan, &grids, &misses)?);
    let (histories, moved) = check_histories(plan, &assembled);
    left_out.extend(moved);
    let (kit_medians, above) = compare_with_kit(plan, &assembled)?;
    left_out.extend(above);
    let (load_limits, unloadable) = find_load_limits(plan, &assembled)?;
    left_out.extend(unloadable);

    let corners = write_tables(root, plan, &grids, &assembled)?;
    left_out.sort_by(|a, b| (&a.cell, &a.corner, &a.reason).cmp(&(&b.cell, &b.corner, &b.reason)));
    left_out.dedup();
    let capacitances = super::capacitance::measure(root, plan)?;
    let status = Status { sources, round: grids.round, complete: true, left_out, kit_medians, centres: summaries.into_values().collect(), load_limits, capacitances, histories };
    crate::files::write_json(&Status::path(&plan.folder(root)), &status)?;
    print_summary(&status, corners);
    Ok(Outcome::Complete)
}

// every point of the grids from the cache, assembled into tables
fn read_results(root: &Path, plan: &Plan, grids: &Grids) -> Result<Assembled> {
    let requests = grid::requests(plan, grids)?;
    let benches: Vec<CellBench> = plan.cells.iter().map(|cell| CellBench::new(root, plan, cell)).collect::<Result<_>>()?;
    let pairs: Vec<(usize, Point)> = requests.iter().map(|request| (request.cell, request.point.clone())).collect();
    let results = bench::measure(root, &benches, &pairs, Mode::CacheOnly, "tables")?;
    assemble(plan, grids, &requests, &results)
}

// centre checks, with a summary of each corner
fn check_centres(plan: &Plan, assembled: &Assembled) -> (Misses, BTreeMap<String, CentreSummary>) {
    let mut misses: Misses = BTreeMap::new();
    let mut summaries: BTreeMap<String, CentreSummary> = BTreeMap::new();
    for ((cell, arc, corner, form), centres) in &assembled.centres {
        let corner_name = &plan.corners[*corner].name;
        let summary = summaries.entry(corner_name.clone()).or_insert(CentreSummary {
            corner: corner_name.clone(),
            tables: 0,
            centres: 0,
            misses: 0,
            worst_share_of_limit: 0.0,
        });
        summary.tables += 1;
        summary.centres += centres.len();
        let Some(Some(table)) = assembled.tables.get(&(*cell, *arc, *corner)).and_then(|tables| tables.get(form)) else { continue };
        for miss in centre_misses(table, centres) {
            summary.misses += 1;
            summary.worst_share_of_limit = summary.worst_share_of_limit.max(miss.error / miss.limit);
            let key = grid::key(&plan.cells[*cell].name, &plan.cells[*cell].arcs[*arc].id, plan.corners[*corner].vdd);
            misses.entry(key).or_default().push((miss, *corner, *form, *arc));
        }
        for (i, j, value) in centres {
            if let Some(value) = value {
                let slew = (table.slews[*i] + table.slews[i + 1]) / 2.0;
                let load = (table.loads[*j] + table.loads[j + 1]) / 2.0;
                let share = (table.lookup(slew, load) - value).abs() / limit(*value);
                summary.worst_share_of_limit = summary.worst_share_of_limit.max(share);
            }
        }
    }
    (misses, summaries)
}

// Refine the grids where a table misses, within the rounds and values allowed. The next round's grids are written
// with a status that asks for them, and the round is returned, or None where no grid changes.
fn refine_grids(
    root: &Path,
    plan: &Plan,
    grids: &Grids,
    assembled: &Assembled,
    misses: &Misses,
    sources: &Sources,
    summaries: &BTreeMap<String, CentreSummary>,
) -> Result<Option<u32>> {
    if !may_refine(grids.round) || misses.is_empty() {
        return Ok(None);
    }
    let mut refined = grids.clone();
    for (key, found) in misses {
        let mut next = grids.entries.get(key).with_context(|| format!("no grid {key}"))?.clone();
        let mut found = found.clone();
        found.sort_by(|a, b| (b.0.error / b.0.limit).total_cmp(&(a.0.error / a.0.limit)));
        for (miss, corner, form, arc) in &found {
            let cell = plan.cells.iter().position(|cell| key.starts_with(&format!("{}/", cell.name))).context("a miss names no cell")?;
            let Some(Some(table)) = assembled.tables.get(&(cell, *arc, *corner)).and_then(|tables| tables.get(form)) else { continue };
            next = refine(&next, table, &[*miss]);
        }
        refined.entries.insert(key.clone(), next);
    }
    if refined.entries == grids.entries {
        return Ok(None);
    }
    refined.round += 1;
    crate::files::write_json(&Grids::path(&plan.folder(root)), &refined)?;
    let status = Status {
        sources: sources.clone(),
        round: refined.round,
        complete: false,
        left_out: vec![],
        kit_medians: vec![],
        centres: summaries.values().cloned().collect(),
        load_limits: vec![],
        capacitances: vec![],
        histories: vec![],
    };
    crate::files::write_json(&Status::path(&plan.folder(root)), &status)?;
    println!("tables: {} tables miss a centre; round {} adds index values", misses.len(), refined.round);
    Ok(Some(refined.round))
}

// tables with a failed point
fn failed_tables(plan: &Plan, assembled: &Assembled) -> Vec<LeftOut> {
    let mut left_out = Vec::new();
    for ((cell, arc, corner), forms) in &assembled.tables {
        let failed: Vec<&str> = forms.iter().filter(|(_, table)| table.is_none()).map(|(form, _)| form.liberty_name()).collect();
        if !failed.is_empty() {
            left_out.push(LeftOut {
                cell: plan.cells[*cell].name.clone(),
                corner: plan.corners[*corner].name.clone(),
                reason: format!("{}: a point of {} failed after {} window doublings", plan.cells[*cell].arcs[*arc].id, failed.join(", "), bench::DOUBLINGS),
                figure: None,
            });
        }
    }
    left_out
}

// tables that still miss a centre after the last round
fn missed_centres(plan: &Plan, grids: &Grids, misses: &Misses) -> Result<Vec<LeftOut>> {
    let mut left_out = Vec::new();
    for (key, found) in misses {
        for (miss, corner, form, arc) in found {
            let cell = plan.cells.iter().find(|cell| key.starts_with(&format!("{}/", cell.name))).context("a miss names no cell")?;
            let (what, figure) = if miss.error.is_finite() {
                (format!("a centre misses by {:.3} ps against {:.3} ps allowed", miss.error * 1e12, miss.limit * 1e12), Some(format!("{:.1} ps", miss.error * 1e12)))
            } else {
                (format!("a centre failed after {} window doublings", bench::DOUBLINGS), None)
            };
            left_out.push(LeftOut {
                cell: cell.name.clone(),
                corner: plan.corners[*corner].name.clone(),
                reason: format!("{} {}: {what} after {} refinement rounds", cell.arcs[*arc].id, form.liberty_name(), grids.round),
                figure,
            });
        }
    }
    Ok(left_out)
}

// enable tables that move past the bound after another history
fn check_histories(plan: &Plan, assembled: &Assembled) -> (Vec<History>, Vec<LeftOut>) {
    let mut histories = Vec::new();
    let mut left_out = Vec::new();
    for ((cell, arc, corner, form, after), recents) in &assembled.recents {
        let Some(Some(table)) = assembled.tables.get(&(*cell, *arc, *corner)).and_then(|tables| tables.get(form)) else { continue };
        let (cell_name, corner_name, arc_id) = (&plan.cells[*cell].name, &plan.corners[*corner].name, &plan.cells[*cell].arcs[*arc].id);
        let Some(widest) = widest_history(table, recents, (cell_name, corner_name, arc_id, *form), *after) else { continue };
        if widest.share_of_bound() > 1.0 {
            let (what, figure) = match widest.recent {
                Some(recent) => (
                    format!(
                        "moves by {:.3} ps, from {:.2} ps to {:.2} ps at {:.4} ns and {:.4} fF,",
                        (widest.table - recent).abs() * 1e12, widest.table * 1e12, recent * 1e12, widest.slew * 1e9, widest.load * 1e15
                    ),
                    Some(format!("{:.1} ps", (widest.table - recent).abs() * 1e12)),
                ),
                None => (format!("has no value at {:.4} ns and {:.4} fF", widest.slew * 1e9, widest.load * 1e15), None),
            };
            left_out.push(LeftOut {
                cell: cell_name.clone(),
                corner: corner_name.clone(),
                reason: format!(
                    "{arc_id} {}: the enable {} {what} when {}, past the {}% or {} ps bound",
                    form.liberty_name(), if form.is_delay() { "delay" } else { "slew" }, after.describe(), 100.0 * BOUND_SHARE, BOUND_FLOOR * 1e12
                ),
                figure,
            });
        }
        histories.push(widest);
    }
    (histories, left_out)
}

// kit median at each kit corner that the profile simulates
fn compare_with_kit(plan: &Plan, assembled: &Assembled) -> Result<(Vec<KitMedian>, Vec<LeftOut>)> {
    let mut kit_medians = Vec::new();
    let mut left_out = Vec::new();
    for kit_corner in &plan.profile.kit_corners {
        let Some(corner) = plan.corners.iter().position(|corner| corner.name == *kit_corner) else {
            bail!("kit corner {kit_corner} is not a corner of the profile, and other kit corners are not characterised yet");
        };
        let path = plan.profile.shipped_liberty(kit_corner)?;
        let library = liberty::parse::parse(&crate::files::read(&path)?).with_context(|| format!("cannot read {}", path.display()))?;
        let header = liberty::read::header(&library)?;
        for (cell_index, cell) in plan.cells.iter().enumerate() {
            let kit = liberty::read::kit_tables(&library, &header, &cell.full_name)?;
            let mut own = Vec::new();
            for (arc_index, arc) in cell.arcs.iter().enumerate() {
                for (form, table) in assembled.tables.get(&(cell_index, arc_index, corner)).into_iter().flatten() {
                    own.push(OwnTable {
                        arc: arc.id.clone(),
                        related: arc.related.clone(),
                        pin: arc.pin.clone(),
                        timing_type: arc.timing_type.clone(),
                        form: *form,
                        table: table.clone(),
                    });
                }
            }
            let comparison = kit_errors(&own, &kit).with_context(|| format!("{} at {kit_corner}", cell.name))?;
            let median_percent = gate_median(&comparison).with_context(|| format!("{}: no entry lies inside the kit's tables", cell.name))?;
            let kit_points_percent = median(&comparison.at_kit_points).ok().map(|value| 100.0 * value);
            if kit_median_misses(median_percent) {
                left_out.push(LeftOut {
                    cell: cell.name.clone(),
                    corner: kit_corner.clone(),
                    reason: format!("kit median {median_percent:.1}%, above {KIT_MEDIAN_PERCENT}%"),
                    figure: Some(format!("{median_percent:.1}%")),
                });
            }
            kit_medians.push(KitMedian {
                cell: cell.name.clone(),
                corner: kit_corner.clone(),
                median_percent,
                entries: comparison.errors.len(),
                kit_points_percent,
                kit_points: comparison.at_kit_points.len(),
                not_compared: comparison.not_compared,
            });
        }
    }
    Ok((kit_medians, left_out))
}

// load limits of every output pin whose tables are whole
fn find_load_limits(plan: &Plan, assembled: &Assembled) -> Result<(Vec<LoadLimit>, Vec<LeftOut>)> {
    let mut load_limits = Vec::new();
    let mut left_out = Vec::new();
    for (corner_index, corner) in plan.corners.iter().enumerate() {
        for (cell_index, cell) in plan.cells.iter().enumerate() {
            for pin in cell.structure.pins.iter().filter(|pin| pin.direction == "output") {
                let mut found = Vec::new();
                let mut whole = true;
                for (arc_index, arc) in cell.arcs.iter().enumerate().filter(|(_, arc)| arc.pin == pin.name && arc.forms().contains(&Form::RiseTransition)) {
                    for form in [Form::RiseTransition, Form::FallTransition] {
                        match assembled.tables.get(&(cell_index, arc_index, corner_index)).and_then(|tables| tables.get(&form)) {
                            Some(Some(table)) => found.push((arc.id.as_str(), form, table)),
                            _ => whole = false,
                        }
                    }
                }
                if !whole || found.is_empty() {
                    continue;
                }
                let slew_limit = limits::slew_limit(&found)?;
                let (farads, binding) = limits::load_limit(&found, slew_limit)?;
                if let (None, Some(binding)) = (farads, &binding) {
                    let first = found.iter().map(|(_, _, table)| table.loads[0]).fold(f64::INFINITY, f64::min);
                    left_out.push(LeftOut {
                        cell: cell.name.clone(),
                        corner: corner.name.clone(),
                        reason: format!(
                            "max_capacitance of {} lies below the first load index: {} {} gives {:.3} ns at {:.4} fF from a {:.3} ns input, past the last slew index {:.3} ns",
                            pin.name, binding.arc, binding.form.liberty_name(), binding.first_load_slew * 1e9, first * 1e15, binding.slew * 1e9, slew_limit * 1e9
                        ),
                        figure: Some(format!("{:.3} ns", binding.first_load_slew * 1e9)),
                    });
                }
                load_limits.push(LoadLimit { cell: cell.name.clone(), pin: pin.name.clone(), corner: corner.name.clone(), slew_limit, farads, binding });
            }
        }
    }
    Ok((load_limits, left_out))
}

// write the tables of every corner, and count the corners written
fn write_tables(root: &Path, plan: &Plan, grids: &Grids, assembled: &Assembled) -> Result<usize> {
    let mut written = BTreeSet::new();
    for (corner_index, corner) in plan.corners.iter().enumerate() {
        for (cell_index, cell) in plan.cells.iter().enumerate() {
            let mut text = String::from("arc,form,slew_index,load_index,slew_s,load_f,value_s\n");
            for (arc_index, arc) in cell.arcs.iter().enumerate() {
                for (form, table) in assembled.tables.get(&(cell_index, arc_index, corner_index)).into_iter().flatten() {
                    let Some(table) = table else { continue };
                    for (i, row) in table.values.iter().enumerate() {
                        for (j, value) in row.iter().enumerate() {
                            text += &format!("{},{},{i},{j},{:e},{:e},{value:e}\n", arc.id, form.liberty_name(), table.slews[i], table.loads[j]);
                        }
                    }
                }
            }
            crate::files::write(&plan.folder(root).join("tables").join(&corner.name).join(format!("{}.csv", cell.name)), &text)?;
            written.insert(corner.name.clone());

            // the simulated centres of a checked corner, for the judge
            if plan.checked.contains(&corner.name) {
                let mut text = String::from(CENTRES_HEADER);
                text.push('\n');
                for (arc_index, arc) in cell.arcs.iter().enumerate() {
                    let grid = grids.get(&cell.name, &arc.id, corner.vdd)?;
                    for form in arc.forms() {
                        for (i, j, value) in assembled.centres.get(&(cell_index, arc_index, corner_index, *form)).into_iter().flatten() {
                            let slew = (grid.slews[*i] + grid.slews[i + 1]) / 2.0;
                            let load = (grid.loads[*j] + grid.loads[j + 1]) / 2.0;
                            let value = value.map_or("failed".to_string(), |value| format!("{value:e}"));
                            text += &format!("{},{},{slew:e},{load:e},{value}\n", arc.id, form.liberty_name());
                        }
                    }
                }
                crate::files::write(&centres_path(&plan.folder(root), &corner.name, &cell.name), &text)?;
            }
        }
    }
    Ok(written.len())
}

// the stage's closing lines: kit medians, enable histories, load limits and what is left out
fn print_summary(status: &Status, corners: usize) {
    println!("tables: {corners} corners written after {} refinement rounds", status.round);
    for median in &status.kit_medians {
        let beside = median.kit_points_percent.map_or("no entry".to_string(), |value| format!("{value:.2}%"));
        println!(
            "  kit median {} at {}: {:.2}% over {} entries (the gate); {beside} over the {} entries at the kit's own points",
            median.cell, median.corner, median.median_percent, median.entries, median.kit_points
        );
        if !median.not_compared.is_empty() {
            println!("    not compared, the kit has no such table: {}", median.not_compared.join(", "));
        }
    }
    for history in &status.histories {
        let recent = history.recent.map_or("no value".to_string(), |recent| format!("{:.2} ps", recent * 1e12));
        println!(
            "  enable history {} {} {} at {}: {:.2} ps from the operating point, {recent} with a recent hold, {:.2} of the bound",
            history.cell, history.arc, history.form.liberty_name(), history.corner, history.table * 1e12, history.share_of_bound()
        );
    }
    for limit in &status.load_limits {
        if let (Some(farads), Some(binding)) = (limit.farads, &limit.binding) {
            println!("  max_capacitance {} {} at {}: {:.3} fF, set by {} {}", limit.cell, limit.pin, limit.corner, farads * 1e15, binding.arc, binding.form.liberty_name());
        }
    }
    for part in &status.left_out {
        println!("  left out: {} at {}: {}", part.cell, part.corner, part.reason);
    }
}

const CENTRES_HEADER: &str = "arc,form,slew_s,load_f,value_s";

pub fn centres_path(out: &Path, corner: &str, cell: &str) -> PathBuf {
    out.join("tables").join(corner).join(format!("{cell}.centres.csv"))
}

// one simulated centre of a table: slew, load and value, None where the point failed
pub type Centre = (f64, f64, Option<f64>);

// the centres of one cell at a checked corner, read back: (arc id, form) -> centres
pub fn read_centres(out: &Path, corner: &str, cell: &str) -> Result<BTreeMap<(String, Form), Vec<Centre>>> {
    let path = centres_path(out, corner, cell);
    let text = crate::files::read(&path)?;
    let mut lines = text.lines();
    if lines.next() != Some(CENTRES_HEADER) {
        bail!("{} has no header line", path.display());
    }
    let mut found: BTreeMap<(String, Form), Vec<Centre>> = BTreeMap::new();
    for line in lines {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 5 {
            bail!("{}: cannot read {line:?}", path.display());
        }
        let form = Form::from_liberty(fields[1]).with_context(|| format!("{}: unknown table {}", path.display(), fields[1]))?;
        let number = |text: &str| text.parse::<f64>().with_context(|| format!("{}: cannot read {line:?}", path.display()));
        let value = if fields[4] == "failed" { None } else { Some(number(fields[4])?) };
        found.entry((fields[0].to_string(), form)).or_default().push((number(fields[2])?, number(fields[3])?, value));
    }
    Ok(found)
}

// tables of one cell at one corner, read back: arc id -> form -> table
pub fn read(out: &Path, corner: &str, cell: &str) -> Result<BTreeMap<String, BTreeMap<Form, Table>>> {
    let path = out.join("tables").join(corner).join(format!("{cell}.csv"));
    let text = crate::files::read(&path)?;
    let mut lines = text.lines();
    if lines.next() != Some("arc,form,slew_index,load_index,slew_s,load_f,value_s") {
        bail!("{} has no header line", path.display());
    }
    let mut cells: BTreeMap<(String, Form), BTreeMap<(usize, usize), (f64, f64, f64)>> = BTreeMap::new();
    for line in lines {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 7 {
            bail!("{}: cannot read {line:?}", path.display());
        }
        let form = Form::from_liberty(fields[1]).with_context(|| format!("{}: unknown table {}", path.display(), fields[1]))?;
        let number = |text: &str| text.parse::<f64>().with_context(|| format!("{}: cannot read {line:?}", path.display()));
        let index = |text: &str| text.parse::<usize>().with_context(|| format!("{}: cannot read {line:?}", path.display()));
        cells.entry((fields[0].to_string(), form)).or_default().insert((index(fields[2])?, index(fields[3])?), (number(fields[4])?, number(fields[5])?, number(fields[6])?));
    }
    let mut found: BTreeMap<String, BTreeMap<Form, Table>> = BTreeMap::new();
    for ((arc, form), entries) in cells {
        let rows = entries.keys().map(|(i, _)| i + 1).max().context("an empty table")?;
        let columns = entries.keys().map(|(_, j)| j + 1).max().context("an empty table")?;
        let mut slews = vec![f64::NAN; rows];
        let mut loads = vec![f64::NAN; columns];
        let mut values = vec![vec![f64::NAN; columns]; rows];
        for ((i, j), (slew, load, value)) in entries {
            slews[i] = slew;
            loads[j] = load;
            values[i][j] = value;
        }
        let table = Table::new(slews, loads, values).with_context(|| format!("{}: table {arc} {}", path.display(), form.liberty_name()))?;
        found.entry(arc).or_default().insert(form, table);
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn linear() -> Table {
        // exact in bilinear lookup, so only the planted centre values move the result
        let slews = vec![10e-12, 20e-12, 40e-12];
        let loads = vec![1e-15, 2e-15, 4e-15];
        let values = slews.iter().map(|s| loads.iter().map(|l| 100e-12 + 2.0 * s + 10e-3 * l).collect()).collect();
        Table::new(slews, loads, values).unwrap()
    }

    #[test]
    fn a_centre_just_past_the_limit_misses() {
        let table = linear();
        let exact = table.lookup(15e-12, 1.5e-15);
        let past = exact / (1.0 - CENTRE_SHARE * 1.01);
        let inside = exact / (1.0 - CENTRE_SHARE * 0.99);
        assert_eq!(centre_misses(&table, &[(0, 0, Some(past))]).len(), 1);
        assert!(centre_misses(&table, &[(0, 0, Some(inside))]).is_empty());
    }

    #[test]
    fn near_zero_delay_the_floor_holds() {
        let slews = vec![1e-9, 1.5e-9];
        let loads = vec![0.5e-15, 1e-15];
        let table = Table::new(slews, loads, vec![vec![-2e-12, 0.0], vec![-1e-12, 0.5e-12]]).unwrap();
        let interpolated = table.lookup(1.25e-9, 0.75e-15);
        assert!(centre_misses(&table, &[(0, 0, Some(interpolated + 0.99e-12))]).is_empty());
        assert_eq!(centre_misses(&table, &[(0, 0, Some(interpolated + 1.01e-12))]).len(), 1);
    }

    #[test]
    fn a_failed_centre_is_a_miss() {
        assert_eq!(centre_misses(&linear(), &[(1, 1, None)]).len(), 1);
    }

    #[test]
    fn refinement_inserts_along_the_bending_axis() {
        let slews = vec![10e-12, 20e-12, 40e-12, 80e-12];
        let loads = vec![1e-15, 2e-15, 4e-15, 8e-15];
        let values: Vec<Vec<f64>> = slews.iter().map(|s| loads.iter().map(|l| 1e-10 + 1e9 * s * s + 1e-3 * l).collect()).collect();
        let table = Table::new(slews.clone(), loads.clone(), values).unwrap();
        let grid = Grid { slews, loads };
        let refined = refine(&grid, &table, &[Miss { i: 1, j: 1, error: 1e-11, limit: 1e-12 }]);
        assert_eq!(refined.slews.len(), 5);
        assert!((refined.slews[2] - 30e-12).abs() < 1e-21);
        assert_eq!(refined.loads, grid.loads);
    }

    #[test]
    fn refinement_inserts_both_midpoints_where_the_bend_cannot_be_told() {
        let table = Table::new(vec![10e-12, 20e-12], vec![1e-15, 2e-15], vec![vec![1e-11, 2e-11], vec![3e-11, 5e-11]]).unwrap();
        let grid = Grid { slews: table.slews.clone(), loads: table.loads.clone() };
        let refined = refine(&grid, &table, &[Miss { i: 0, j: 0, error: 1e-11, limit: 1e-12 }]);
        assert_eq!((refined.slews.len(), refined.loads.len()), (3, 3));
    }

    // a surface that bends along slew only, missed at the given intervals of the first load column
    fn bent_along_slew(count: usize, missed: &[usize]) -> (Grid, Table, Vec<Miss>) {
        let slews: Vec<f64> = (0..count).map(|k| 1e-12 * (1 << k) as f64).collect();
        let loads = vec![1e-15, 2e-15, 4e-15];
        let values = slews.iter().map(|s| loads.iter().map(|l| 1e-11 + 1e9 * s * s + 1e-3 * l).collect()).collect();
        let table = Table::new(slews.clone(), loads.clone(), values).unwrap();
        let misses = missed.iter().map(|i| Miss { i: *i, j: 0, error: (2 + i) as f64, limit: 1.0 }).collect();
        (Grid { slews, loads }, table, misses)
    }

    #[test]
    fn one_round_adds_a_value_for_every_missed_interval() {
        let (grid, table, misses) = bent_along_slew(7, &[0, 1, 2, 3, 4, 5]);
        let refined = refine(&grid, &table, &misses);
        assert_eq!((refined.slews.len(), refined.loads.len()), (13, 3));
    }

    #[test]
    fn one_round_stops_at_the_most_values_with_the_worst_misses() {
        let (grid, table, misses) = bent_along_slew(12, &[0, 2, 4, 6, 8, 10]);
        let refined = refine(&grid, &table, &misses);
        assert_eq!(refined.slews.len(), MOST_VALUES);
        let midpoint = |i: usize| (grid.slews[i] + grid.slews[i + 1]) / 2.0;
        let has = |value: f64| refined.slews.iter().any(|s| (s - value).abs() < 1e-9 * value);
        assert!([4, 6, 8, 10].iter().all(|i| has(midpoint(*i))), "{:?}", refined.slews);
        assert!(!has(midpoint(0)) && !has(midpoint(2)));

        // one value short of the most takes exactly one
        let (grid, table, misses) = bent_along_slew(MOST_VALUES - 1, &[3, 5]);
        assert_eq!(refine(&grid, &table, &misses).slews.len(), MOST_VALUES);
    }

    #[test]
    fn a_fourth_round_is_not_allowed() {
        assert!(may_refine(0));
        assert!(may_refine(MOST_ROUNDS - 1));
        assert!(!may_refine(MOST_ROUNDS));
    }

    #[test]
    fn the_worst_miss_comes_first_in_either_order() {
        let slews: Vec<f64> = (0..MOST_VALUES - 1).map(|k| 1e-12 * (1 << k) as f64).collect();
        let loads = vec![1e-15, 2e-15];
        let table = Table::new(slews.clone(), loads.clone(), slews.iter().map(|s| vec![*s, *s]).collect()).unwrap();
        let grid = Grid { slews, loads };
        let worst = Miss { i: 2, j: 0, error: 5.0, limit: 1.0 };
        let mild = Miss { i: 8, j: 0, error: 2.0, limit: 1.0 };
        for misses in [[worst, mild], [mild, worst]] {
            let refined = refine(&grid, &table, &misses);
            assert_eq!(refined.slews.len(), MOST_VALUES);
            assert!(refined.slews.iter().any(|s| (s - 6e-12).abs() < 1e-21), "{:?}", refined.slews);
        }
    }

    fn sources(root: &Path) -> Sources {
        Sources::of(root, "sample", &[PathBuf::from("build/extracted/nand2_1.spice")]).unwrap()
    }

    #[test]
    fn tables_of_a_changed_netlist_or_plan_are_refused() {
        let folder = tempfile::tempdir().unwrap();
        let root = folder.path();
        let netlist = root.join("build/extracted/nand2_1.spice");
        crate::files::write(&root.join("build/sample/plan.json"), "{}\n").unwrap();
        crate::files::write(&netlist, "C0 Y VGND 0.25f\n").unwrap();
        let built = sources(root);
        built.agrees(&sources(root)).unwrap();

        // a capacitor tripled
        crate::files::write(&netlist, "C0 Y VGND 0.75f\n").unwrap();
        let error = built.agrees(&sources(root)).unwrap_err().to_string();
        assert!(error.contains("nand2_1.spice changed"), "{error}");
        crate::files::write(&netlist, "C0 Y VGND 0.25f\n").unwrap();
        built.agrees(&sources(root)).unwrap();

        // the plan written again
        crate::files::write(&root.join("build/sample/plan.json"), "{ }\n").unwrap();
        assert!(built.agrees(&sources(root)).unwrap_err().to_string().contains("another plan"));

        // a netlist more or less
        let fewer = Sources { netlists: BTreeMap::new(), ..built.clone() };
        assert!(fewer.agrees(&built).is_err());
        assert!(built.agrees(&fewer).is_err());

        // a netlist that is gone
        std::fs::remove_file(&netlist).unwrap();
        assert!(Sources::of(root, "sample", &[PathBuf::from("build/extracted/nand2_1.spice")]).is_err());
    }

    #[test]
    fn centres_are_read_back_and_a_missing_or_garbled_file_fails() {
        let folder = tempfile::tempdir().unwrap();
        let root = folder.path();
        assert!(read_centres(root, "tt_045C_1v80", "nand2_1").is_err());
        let path = centres_path(root, "tt_045C_1v80", "nand2_1");
        crate::files::write(&path, &format!("{CENTRES_HEADER}\nA_Y_neg,cell_rise,1.5e-11,1.5e-15,1.2e-10\nA_Y_neg,cell_rise,3e-11,3e-15,failed\n")).unwrap();
        let found = read_centres(root, "tt_045C_1v80", "nand2_1").unwrap();
        assert_eq!(found[&("A_Y_neg".to_string(), Form::CellRise)], [(1.5e-11, 1.5e-15, Some(1.2e-10)), (3e-11, 3e-15, None)]);
        for garbled in ["A_Y_neg,cell_rise,1.5e-11,1.5e-15", "A_Y_neg,cell_rose,1.5e-11,1.5e-15,1e-10", "A_Y_neg,cell_rise,1.5e-11,1.5e-15,1e-1O"] {
            crate::files::write(&path, &format!("{CENTRES_HEADER}\n{garbled}\n")).unwrap();
            assert!(read_centres(root, "tt_045C_1v80", "nand2_1").is_err(), "{garbled}");
        }
        crate::files::write(&path, "arc,form\n").unwrap();
        assert!(read_centres(root, "tt_045C_1v80", "nand2_1").is_err());
    }

    fn enable_table() -> Table {
        Table::new(vec![10e-12, 50e-12], vec![1e-15, 5e-15], vec![vec![100e-12, 200e-12], vec![300e-12, 40e-12]]).unwrap()
    }

    #[test]
    fn the_widest_history_is_found_first_or_last() {
        let table = enable_table();
        let name = ("ebufn_2", "tt_125C_1v20", "TE_B_Z_enable", Form::CellRise);
        let mild = (0, 1, Some(199e-12));
        let wide = (1, 0, Some(280e-12));
        for recents in [vec![mild, wide], vec![wide, mild]] {
            let widest = widest_history(&table, &recents, name, After::Hold).unwrap();
            assert_eq!((widest.slew, widest.load, widest.table), (50e-12, 1e-15, 300e-12));
            assert!((widest.share_of_bound() - 20.0 / 14.0).abs() < 1e-9, "{}", widest.share_of_bound());
        }
        assert!(widest_history(&table, &[], name, After::Hold).is_none());
    }

    #[test]
    fn a_history_just_past_the_bound_or_the_floor_misses() {
        let table = enable_table();
        let name = ("ebufn_2", "tt", "TE_B_Z_enable", Form::CellFall);
        let share = |recent: f64, i: usize, j: usize| widest_history(&table, &[(i, j, Some(recent))], name, After::Hold).unwrap().share_of_bound();
        assert!(share(100e-12 / 1.049, 0, 0) < 1.0 && share(100e-12 / 1.051, 0, 0) > 1.0);
        assert!(share(100e-12 / 0.951, 0, 0) < 1.0 && share(100e-12 / 0.949, 0, 0) > 1.0);

        // near 40 ps the 2 ps floor holds
        assert!(share(38.01e-12, 1, 1) < 1.0 && share(37.99e-12, 1, 1) > 1.0);

        // a recent point that failed is no pass
        assert_eq!(widest_history(&table, &[(1, 1, Some(40e-12)), (0, 0, None)], name, After::Drive).unwrap().share_of_bound(), f64::INFINITY);
    }
}
