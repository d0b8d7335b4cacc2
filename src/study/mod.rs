// The study stage: delay and slew against temperature

pub mod crossover;
pub mod curve;
pub mod interpolate;
pub mod threshold;
mod report;
pub mod window;

use crate::characterise::bench::{self, CellBench, Measured, Mode, Point};
use crate::characterise::planned::{Arc, Levels, Plan};
use crate::profile::{Corner, Profile};
use crate::table::{Form, Table};
use crate::characterise::tables::{After, History, LeftOut, Status};
use anyhow::{Context, Result, bail};
use crossover::{Bracket, Checked, Crossing, Pair, REFERENCE_TEMPERATURE};
use curve::{Class, Worst};
use interpolate::{COLDEST, Estimate, HOTTEST};
use std::collections::BTreeMap;
use std::path::Path;
pub use report::reported_crossing;
use window::Tally;

// the reference point is the kit index's fourth slew and fourth load
pub const REFERENCE_INDEX: usize = 3;

// 25 C and every fine step either side of it within the model range, the range's ends and every simulated temperature
pub fn fine_temperatures(profile: &Profile) -> Vec<f64> {
    let step = profile.temperatures.fine_step;
    let mut found = vec![COLDEST, HOTTEST];
    for direction in [-1.0, 1.0] {
        let mut count = 0.0;
        loop {
            let t = REFERENCE_TEMPERATURE + direction * step * count;
            if !(COLDEST..=HOTTEST).contains(&t) {
                break;
            }
            found.push(t);
            count += 1.0;
        }
    }
    found.extend(profile.temperatures());
    found.sort_by(f64::total_cmp);
    found.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
    found
}

pub fn extrapolated_temperature(t: f64) -> bool {
    !(COLDEST..=HOTTEST).contains(&t)
}

// one table's values along temperature at one supply and point: the simulated temperatures at a grid point, or
// the fine temperatures at the reference point
#[derive(Clone, Debug)]
pub struct Curve {
    pub cell: String,
    pub arc: String,
    pub form: Form,
    pub vdd: f64,
    pub slew: f64,
    pub load: f64,
    // None where that corner has no such table or the point failed
    pub values: Vec<Option<f64>>,
}

// what the study finds on one curve; class None where a value is missing
#[derive(Clone, Debug)]
pub struct Finding {
    pub class: Option<Class>,
    pub turns: Vec<f64>,
    pub worst: Option<Worst>,
    pub coefficient: Result<f64, String>,
    pub missing: Vec<f64>,
}

pub struct CrossoverRow {
    pub cell: String,
    pub arc: String,
    pub form: Form,
    pub coefficients: Vec<(f64, Result<f64, String>)>,
    pub outcome: Result<Vec<Result<Crossing, String>>, String>,
}

pub struct RequestRow {
    pub temperature: f64,
    pub vdd: f64,
    pub cell: String,
    pub arc: String,
    pub form: Form,
    pub slew: f64,
    pub load: f64,
    pub estimate: Result<Estimate, String>,
}

// the share of arcs that a method admits, by class of the arc's delay at one supply
pub struct MethodRow {
    pub method: crate::admission::Method,
    pub vdd: f64,
    pub class: Option<Class>,
    pub delays: usize,
    pub admitted: usize,
    // the largest worst share over the arcs that the method fits, and the count it does not
    pub worst_share: Option<f64>,
    pub unfitted: usize,
    // judged points of those arcs' tables of the same output edge, and those within the bound
    pub points: usize,
    pub within: usize,
}

// one network of a cell: method A's fitted device beside the threshold that ngspice gives its output device
pub struct FittedRow {
    pub cell: String,
    pub network: crate::methods::Network,
    pub device: Option<crate::methods::Device>,
    pub size: crate::characterise::devices::Size,
    // volts by supply, at 25 C
    pub thresholds: Vec<(f64, f64)>,
}

// one cell with an enable arc at one corner: each enable table's widest move with a recent hold, and why the
// corner's library leaves the cell out
#[derive(Clone, Debug)]
pub struct EnableCorner {
    pub cell: String,
    pub corner: Corner,
    // arc, table and history with the 5 ns hold; None where the status holds no history of that table
    pub tables: Vec<(String, Form, Option<History>)>,
    // the same after the cell drove the other rail
    pub driven: Vec<(String, Form, Option<History>)>,
    // the tables stage's reasons, none where the cell is written
    pub left_out: Vec<LeftOut>,
}

impl EnableCorner {
    // the table furthest past its bound, undecided while a table has no history
    pub fn worst(&self) -> Result<&History, String> {
        let missing: Vec<String> = self.tables.iter().filter(|(_, _, history)| history.is_none()).map(|(arc, form, _)| format!("{arc} {}", form.liberty_name())).collect();
        if !missing.is_empty() {
            return Err(format!("no history of {}", missing.join(", ")));
        }
        worst_history(self.tables.iter().filter_map(|(_, _, history)| history.as_ref())).ok_or_else(|| "no enable table".to_string())
    }
}

// The history furthest past its bound, the first of equals. A history without a recent value counts as infinitely
// far past, as in the tables stage's gate.
pub fn worst_history<'a>(histories: impl IntoIterator<Item = &'a History>) -> Option<&'a History> {
    let mut worst: Option<&History> = None;
    for history in histories {
        if worst.is_none_or(|known| history.share_of_bound() > known.share_of_bound()) {
            worst = Some(history);
        }
    }
    worst
}

// each enable table of each cell at every corner, with the reasons that leave the cell out there
pub fn enable_corners(corners: &[Corner], cells: &[(String, Vec<(String, Form)>)], histories: &[History], left_out: &[LeftOut]) -> Vec<EnableCorner> {
    let mut found = Vec::new();
    for (cell, tables) in cells {
        for corner in corners {
            let of = |after: After| -> Vec<(String, Form, Option<History>)> {
                tables
                    .iter()
                    .map(|(arc, form)| {
                        let own = histories.iter().filter(|history| history.after == after && history.cell == *cell && history.corner == corner.name && history.arc == *arc && history.form == *form);
                        (arc.clone(), *form, worst_history(own).cloned())
                    })
                    .collect()
            };
            let reasons = left_out.iter().filter(|part| part.cell == *cell && part.corner == corner.name).cloned().collect();
            found.push(EnableCorner { cell: cell.clone(), corner: corner.clone(), tables: of(After::Hold), driven: of(After::Drive), left_out: reasons });
        }
    }
    found
}

pub struct Study {
    pub profile: String,
    pub run: String,
    pub supplies: Vec<f64>,
    pub temperatures: Vec<f64>,
    pub fine: Vec<f64>,
    pub grid: Vec<Curve>,
    pub sweeps: Vec<(Curve, Finding)>,
    pub crossovers: Vec<CrossoverRow>,
    pub requests: Vec<RequestRow>,
    pub asked: Asked,
    // the windows of the fine sweep and of the bisection's middle supplies
    pub sweep_windows: Tally,
    pub middle_windows: Tally,
    // the judge's admission by class, or why it is missing
    pub methods: Result<Vec<MethodRow>, String>,
    // method A's devices beside the output devices' thresholds, or why the fit is missing
    pub fitted: Result<Vec<FittedRow>, String>,
    // method C's law of each cell and network
    pub cards: Result<Vec<(String, crate::methods::CardNetwork)>, String>,
    // every cell with an enable arc at every corner, from the tables stage's status
    pub histories: Vec<EnableCorner>,
}

// transients that the study asks for, of which the cache may answer some
#[derive(Clone, Copy, Debug, Default)]
pub struct Asked {
    pub sweep: usize,
    pub tight_sweep: usize,
    pub bisection: usize,
}

impl Asked {
    pub fn total(&self) -> usize {
        self.sweep + self.tight_sweep + self.bisection
    }
}

// the tightened settings of the coefficient's own convergence check
pub fn check_settings() -> crate::spice::Settings {
    crate::spice::SETTINGS.tightened(2.0, 4.0)
}

// the class of a curve whose values are all there
pub fn classify(values: &[Option<f64>]) -> Option<curve::Shape> {
    let known: Option<Vec<f64>> = values.iter().copied().collect();
    known.map(|values| curve::shape(&values))
}

pub fn run(root: &Path, plan: &Plan) -> Result<()> {
    plan.profile.must_be_studied("study")?;
    let status = Status::read_complete(root, plan)?;
    let profile = &plan.profile;
    let folder = plan.folder(root).join("study");
    let temperatures = profile.temperatures();
    let fine = fine_temperatures(profile);

    // tables of every cell at every supply and temperature
    let mut tables: BTreeMap<(String, String), BTreeMap<String, BTreeMap<Form, Table>>> = BTreeMap::new();
    for corner in &plan.corners {
        for cell in &plan.cells {
            tables.insert((cell.name.clone(), corner.name.clone()), crate::characterise::tables::read(&plan.folder(root), &corner.name, &cell.name)?);
        }
    }
    let table_at = |cell: &str, arc: &str, form: Form, vdd: f64, temp: f64| -> Option<&Table> {
        let corner = Corner::new(&profile.process, vdd, temp);
        tables.get(&(cell.to_string(), corner.name))?.get(arc)?.get(&form)
    };

    // every grid point along the simulated temperatures
    let mut grid = Vec::new();
    for cell in &plan.cells {
        for arc in &cell.arcs {
            for form in arc.forms() {
                for vdd in &profile.supplies {
                    let found: Vec<Option<&Table>> = temperatures.iter().map(|temp| table_at(&cell.name, &arc.id, *form, *vdd, *temp)).collect();
                    let Some(first) = found.iter().flatten().next() else { continue };
                    for table in found.iter().flatten() {
                        if table.slews != first.slews || table.loads != first.loads {
                            bail!("{} {} {} at {vdd:.2} V: the tables of one supply have different indices", cell.name, arc.id, form.liberty_name());
                        }
                    }
                    for (i, slew) in first.slews.iter().enumerate() {
                        for (j, load) in first.loads.iter().enumerate() {
                            let values = found.iter().map(|table| table.map(|table| table.values[i][j])).collect();
                            grid.push(Curve { cell: cell.name.clone(), arc: arc.id.clone(), form: *form, vdd: *vdd, slew: *slew, load: *load, values });
                        }
                    }
                }
            }
        }
    }

    // Fine sweep at each arc's reference point. Each transient's window comes from the arc's own tables at the
    // simulated temperatures around it, and the unprobed window stands in where a table is missing.
    // The three transients of the temperature coefficient share the longest of their windows, so that their time
    // steps alike and the step's own error falls out of the difference: a window of 1.88 ns at 10 C beside 1.12 ns at
    // 25 and 40 C moved clkinv_8's fall coefficient at 1.50 V by up to 42 ppm/K.
    let step = profile.temperatures.fine_step;
    let coefficient_temperatures = [REFERENCE_TEMPERATURE - step, REFERENCE_TEMPERATURE, REFERENCE_TEMPERATURE + step];
    let one_window = |cell: &str, arc: &str, point: &Point| -> Option<f64> {
        window::of_point(point, &temperatures, |form, temp| table_at(cell, arc, form, point.vdd, temp).map(|table| table.lookup(point.slew, point.load)))
    };
    let own_window = |cell: &str, arc: &str, point: &Point| -> Option<f64> {
        window::shared(point.temp, &coefficient_temperatures, |temp| one_window(cell, arc, &Point { temp, ..point.clone() }))
    };
    let benches: Vec<CellBench> = plan.cells.iter().map(|cell| CellBench::new(root, plan, cell)).collect::<Result<_>>()?;
    let before = bench::PROGRESS.stats.lock().map_err(|_| anyhow::anyhow!("the statistics lock is poisoned"))?.clone();
    let mut sweep_windows = Tally::default();
    let mut requests: Vec<(usize, Point)> = Vec::new();
    let mut places: Vec<Place> = Vec::new();
    for (cell_index, cell) in plan.cells.iter().enumerate() {
        for (arc_index, arc) in cell.arcs.iter().enumerate() {
            let (slew, load) = reference(arc).with_context(|| format!("{} {}", cell.name, arc.id))?;
            for (state, rise, fall) in arc.simulated() {
                for vdd in &profile.supplies {
                    for temp in &fine {
                        let corner = Corner::new(&profile.process, *vdd, *temp);
                        let mut point = Point::of(arc, &state, &corner, slew, load, 0.0);
                        point.window = sweep_windows.take(own_window(&cell.name, &arc.id, &point));
                        requests.push((cell_index, point));
                        places.push(Place { cell: cell_index, arc: arc_index, rise, fall, temp: *temp });
                    }
                }
            }
        }
    }
    println!("study: fine sweep of {} arcs at {} temperatures ({}), {} points; {}", plan.cells.iter().map(|cell| cell.arcs.len()).sum::<usize>(), fine.len(),
             fine.iter().map(|t| format!("{t}")).collect::<Vec<_>>().join(" "), requests.len(), sweep_windows.describe());
    let measured = bench::measure(root, &benches, &requests, Mode::Simulate, "study")?;
    let mut asked = Asked { sweep: requests.len() * bench::TRANSIENTS_A_POINT, ..Asked::default() };
    let sweeps = gather(&fine, &places, &requests, &measured)?;

    // class, worst temperature and coefficient of every sweep
    let mut findings = Vec::new();
    for ((cell_index, arc_index, form, vdd_bits), values) in &sweeps {
        let cell = &plan.cells[*cell_index];
        let arc = &cell.arcs[*arc_index];
        let (slew, load) = reference(arc)?;
        let sweep = Curve { cell: cell.name.clone(), arc: arc.id.clone(), form: *form, vdd: f64::from_bits(*vdd_bits), slew, load, values: values.clone() };
        let finding = find(&fine, &sweep.values, step);
        findings.push((sweep, finding));
    }

    // crossover supply of every delay; every figure is written before one supply stops the stage
    let crossing = crossover::two_supplies(&profile.name, &profile.supplies);
    let mut crossovers = Vec::new();
    let mut middle_windows = Tally::default();
    if crossing.is_ok() {
        let sweeps = Sweeps { benches: &benches, fine: &fine, findings: &findings, own_window: &own_window };
        crossovers = crossovers_of(root, plan, &sweeps, &mut asked, &mut middle_windows)?;
    }

    // requested points, interpolated in temperature and supply at the reference point
    let mut request_rows = Vec::new();
    for request in &profile.study.requests {
        for cell in &plan.cells {
            for arc in &cell.arcs {
                let (slew, load) = reference(arc)?;
                for form in arc.forms() {
                    let estimate = estimate_at(&temperatures, &profile.supplies, request.temperature, request.supply, slew, load, |vdd, temp| {
                        table_at(&cell.name, &arc.id, *form, vdd, temp)
                    });
                    request_rows.push(RequestRow {
                        temperature: request.temperature,
                        vdd: request.supply,
                        cell: cell.name.clone(),
                        arc: arc.id.clone(),
                        form: *form,
                        slew,
                        load,
                        estimate: estimate.map_err(|error| format!("{error:#}")),
                    });
                }
            }
        }
    }

    let run = crate::files::run_name(root, &plan.profile.name)?;
    let methods = crate::admission::Admission::read(&plan.folder(root), &run).map(|admission| by_class(&admission, &findings, &profile.temperatures.held_out)).map_err(|error| format!("{error:#}"));

    let devices = threshold::of_cells(root, plan)?;
    let fitted = crate::methods::Fit::read(&plan.folder(root), crate::admission::Method::A, &run).map(|fit| fitted_rows(&fit, &devices, &profile.supplies)).map_err(|error| format!("{error:#}"));
    let cards = crate::methods::Fit::read(&plan.folder(root), crate::admission::Method::C, &run)
        .map(|fit| fit.cells.iter().flat_map(|cell| cell.cards.iter().map(|law| (cell.cell.clone(), law.clone()))).collect())
        .map_err(|error| format!("{error:#}"));

    // enable histories and left-out corners, as the tables stage found them
    let mut enable_tables = Vec::new();
    for cell in &plan.cells {
        let tables: Vec<(String, Form)> =
            cell.arcs.iter().filter(|arc| arc.timing_type == "three_state_enable").flat_map(|arc| arc.forms().iter().map(|form| (arc.id.clone(), *form))).collect();
        if !tables.is_empty() {
            enable_tables.push((cell.name.clone(), tables));
        }
    }
    let histories = enable_corners(&plan.corners, &enable_tables, &status.histories, &status.left_out);

    let study = Study {
        profile: profile.name.clone(),
        run,
        supplies: profile.supplies.clone(),
        temperatures,
        fine,
        grid,
        sweeps: findings,
        crossovers,
        requests: request_rows,
        asked,
        sweep_windows,
        middle_windows,
        methods,
        fitted,
        cards,
        histories,
    };
    report::write(&folder, &study)?;
    report::print(&study, &folder);
    let after = bench::PROGRESS.stats.lock().map_err(|_| anyhow::anyhow!("the statistics lock is poisoned"))?.clone();
    println!(
        "study: {} of the {} transients asked for were simulated, in {} sessions, {:.0} s inside transients",
        (after.points - before.points) * bench::TRANSIENTS_A_POINT, asked.total(), after.sessions - before.sessions, after.transient_seconds - before.transient_seconds
    );
    crossing
}

// where a fine sweep point belongs, and which output edges its side state serves
#[derive(Clone, Debug)]
pub struct Place {
    pub cell: usize,
    pub arc: usize,
    pub rise: bool,
    pub fall: bool,
    pub temp: f64,
}

// each table's values along the fine temperatures, by cell, arc, table and supply
pub fn gather(fine: &[f64], places: &[Place], requests: &[(usize, Point)], measured: &[Measured]) -> Result<BTreeMap<(usize, usize, Form, u64), Vec<Option<f64>>>> {
    if places.len() != requests.len() || requests.len() != measured.len() {
        bail!("{} places, {} points and {} results", places.len(), requests.len(), measured.len());
    }
    let mut sweeps: BTreeMap<(usize, usize, Form, u64), Vec<Option<f64>>> = BTreeMap::new();
    for ((place, (_, point)), result) in places.iter().zip(requests).zip(measured) {
        let at = fine.iter().position(|known| *known == place.temp).with_context(|| format!("{} C is no fine temperature", place.temp))?;
        for form in point.forms() {
            if (form.rising() && place.rise) || (!form.rising() && place.fall) {
                let values = sweeps.entry((place.cell, place.arc, *form, point.vdd.to_bits())).or_insert_with(|| vec![None; fine.len()]);
                values[at] = result.get(*form);
            }
        }
    }
    Ok(sweeps)
}

// Each delay table of each arc at each supply, by the class of its fine sweep, against whether the method admits the
// arc at every held-out corner of that supply; the worst share is the largest of those arcs' worst points.
pub fn by_class(admission: &crate::admission::Admission, findings: &[(Curve, Finding)], held_out: &[f64]) -> Vec<MethodRow> {
    let mut rows: BTreeMap<(crate::admission::Method, u64, Option<Class>), MethodRow> = BTreeMap::new();
    for (sweep, finding) in findings.iter().filter(|(sweep, _)| sweep.form.is_delay()) {
        for method in crate::admission::Method::ALL {
            let verdicts: Vec<&crate::admission::Verdict> = admission
                .verdicts
                .iter()
                .filter(|verdict| verdict.method == method && verdict.cell == sweep.cell && verdict.arc == sweep.arc && verdict.vdd == sweep.vdd)
                .collect();
            if verdicts.is_empty() || verdicts.len() != held_out.len() {
                continue;
            }
            let row = rows.entry((method, sweep.vdd.to_bits(), finding.class)).or_insert(MethodRow {
                method,
                vdd: sweep.vdd,
                class: finding.class,
                delays: 0,
                admitted: 0,
                worst_share: None,
                unfitted: 0,
                points: 0,
                within: 0,
            });
            row.delays += 1;
            row.admitted += usize::from(verdicts.iter().all(|verdict| verdict.admitted()));
            for verdict in verdicts {
                for (form, (points, within)) in &verdict.counts {
                    if form.rising() == sweep.form.rising() {
                        row.points += points;
                        row.within += within;
                    }
                }
                match verdict.worst_share {
                    Some(share) => row.worst_share = Some(row.worst_share.map_or(share, |known| known.max(share))),
                    None => row.unfitted += 1,
                }
            }
        }
    }
    rows.into_values().collect()
}

// each cell's pull-up beside its hvt pfet and its pull-down beside its nfet
pub fn fitted_rows(fit: &crate::methods::Fit, devices: &[threshold::CellDevices], supplies: &[f64]) -> Vec<FittedRow> {
    let mut rows = Vec::new();
    for cell in devices {
        for network in crate::methods::Network::ALL {
            let model = match network {
                crate::methods::Network::PullUp => crate::characterise::devices::PFET,
                crate::methods::Network::PullDown => crate::characterise::devices::NFET,
            };
            let Some(size) = cell.sizes.iter().find(|size| size.model == model) else { continue };
            let thresholds = supplies.iter().filter_map(|vdd| cell.thresholds.get(&(model.to_string(), vdd.to_bits())).map(|value| (*vdd, *value))).collect();
            let device = fit.cell(&cell.cell).and_then(|found| found.device(network)).copied();
            rows.push(FittedRow { cell: cell.cell.clone(), network, device, size: size.clone(), thresholds });
        }
    }
    rows
}

// the kit index's fourth slew and load of an arc
pub fn reference(arc: &Arc) -> Result<(f64, f64)> {
    match (arc.slews.get(REFERENCE_INDEX), arc.loads.get(REFERENCE_INDEX)) {
        (Some(slew), Some(load)) => Ok((*slew, *load)),
        _ => bail!("the index has {} slews and {} loads, too few for a reference point at the fourth of each", arc.slews.len(), arc.loads.len()),
    }
}

pub fn find(fine: &[f64], values: &[Option<f64>], step: f64) -> Finding {
    let missing: Vec<f64> = fine.iter().zip(values).filter(|(_, value)| value.is_none()).map(|(t, _)| *t).collect();
    let shape = classify(values);
    let known: Option<Vec<f64>> = values.iter().copied().collect();
    let worst = known.as_ref().and_then(|known| curve::worst(fine, known).ok());
    let value_at = |t: f64| fine.iter().position(|known| (known - t).abs() < 1e-9).and_then(|at| values[at]);
    let coefficient = match (value_at(REFERENCE_TEMPERATURE - step), value_at(REFERENCE_TEMPERATURE), value_at(REFERENCE_TEMPERATURE + step)) {
        (Some(below), Some(at), Some(above)) => crossover::coefficient(below, at, above, step).map_err(|error| format!("{error:#}")),
        _ => Err(format!("the sweep has no value at {} C, {} C or {} C", REFERENCE_TEMPERATURE - step, REFERENCE_TEMPERATURE, REFERENCE_TEMPERATURE + step)),
    };
    Finding {
        class: shape.as_ref().map(|shape| shape.class),
        turns: shape.map(|shape| shape.turns.iter().map(|at| fine[*at]).collect()).unwrap_or_default(),
        worst,
        coefficient,
        missing,
    }
}

// Interpolate each supply's tables in temperature entry by entry, then the supplies at the point.
pub fn estimate_at<'a>(
    temperatures: &[f64],
    supplies: &[f64],
    temp: f64,
    vdd: f64,
    slew: f64,
    load: f64,
    table: impl Fn(f64, f64) -> Option<&'a Table>,
) -> Result<Estimate> {
    let mut by_supply = Vec::new();
    let mut hot_or_cold = false;
    for supply in supplies {
        let found: Vec<&Table> = temperatures
            .iter()
            .map(|t| table(*supply, *t).with_context(|| format!("no table at {supply:.2} V and {t} C")))
            .collect::<Result<_>>()?;
        let first = found[0];
        if found.iter().any(|table| table.slews != first.slews || table.loads != first.loads) {
            bail!("the tables at {supply:.2} V have different indices");
        }
        let mut values = first.values.clone();
        for (i, row) in values.iter_mut().enumerate() {
            for (j, value) in row.iter_mut().enumerate() {
                let along: Vec<f64> = found.iter().map(|table| table.values[i][j]).collect();
                let estimate = interpolate::in_temperature(temperatures, &along, temp)?;
                hot_or_cold |= estimate.extrapolated;
                *value = estimate.value;
            }
        }
        by_supply.push(Table::new(first.slews.clone(), first.loads.clone(), values)?);
    }
    let references: Vec<&Table> = by_supply.iter().collect();
    let estimate = interpolate::in_supply(supplies, &references, vdd, slew, load)?;
    Ok(Estimate { value: estimate.value, extrapolated: estimate.extrapolated || hot_or_cold })
}

// what the crossover search reads from the fine sweep
struct Sweeps<'a> {
    benches: &'a [CellBench],
    fine: &'a [f64],
    findings: &'a [(Curve, Finding)],
    own_window: &'a dyn Fn(&str, &str, &Point) -> Option<f64>,
}

// one bracket's arc, as the sessions need it
struct Searched<'a> {
    row: usize,
    bracket: Bracket,
    cell: usize,
    arc: &'a Arc,
    form: Form,
    slew: f64,
    load: f64,
}

impl Searched<'_> {
    fn state(&self) -> &Levels {
        if self.form.rising() { &self.arc.rise_state } else { &self.arc.fall_state }
    }
}

// Coefficients at every supply from the fine sweeps. At the grid supplies around each sign change the fine sweep is
// run again with the tightened settings, and bisection takes the middle supply a fine step either side of 25 C under
// both settings, until the bracket lies inside the band that the coefficient's move gives.
fn crossovers_of(root: &Path, plan: &Plan, sweeps: &Sweeps, asked: &mut Asked, middle_windows: &mut Tally) -> Result<Vec<CrossoverRow>> {
    let profile = &plan.profile;
    let step = profile.temperatures.fine_step;
    let mut rows = Vec::new();
    let mut searched: Vec<Searched> = Vec::new();
    for (cell_index, cell) in plan.cells.iter().enumerate() {
        for arc in &cell.arcs {
            for form in arc.forms().iter().filter(|form| form.is_delay()) {
                let coefficients: Vec<(f64, Result<f64, String>)> = profile
                    .supplies
                    .iter()
                    .map(|vdd| {
                        let found = sweeps.findings.iter().find(|(sweep, _)| sweep.cell == cell.name && sweep.arc == arc.id && sweep.form == *form && sweep.vdd == *vdd);
                        (*vdd, found.map_or(Err("no sweep".to_string()), |(_, finding)| finding.coefficient.clone()))
                    })
                    .collect();
                let known: Result<Vec<f64>, String> = coefficients.iter().map(|(_, coefficient)| coefficient.clone()).collect();
                let outcome = known.and_then(|known| crossover::brackets(&profile.name, &profile.supplies, &known).map_err(|error| format!("{error:#}")));
                if let Ok(found) = &outcome {
                    let (slew, load) = reference(arc)?;
                    for bracket in found {
                        searched.push(Searched { row: rows.len(), bracket: *bracket, cell: cell_index, arc, form: *form, slew, load });
                    }
                }
                rows.push((CrossoverRow { cell: cell.name.clone(), arc: arc.id.clone(), form: *form, coefficients, outcome: Ok(vec![]) }, outcome.map(|_| ())));
            }
        }
    }
    let tight: Vec<CellBench> = if searched.is_empty() {
        Vec::new()
    } else {
        plan.cells.iter().map(|cell| CellBench::with_settings(root, plan, cell, check_settings())).collect::<Result<_>>()?
    };
    let point_at = |search: &Searched, vdd: f64, temp: f64| Point::of(search.arc, search.state(), &Corner::new(&profile.process, vdd, temp), search.slew, search.load, 0.0);
    let own_window = |search: &Searched, point: &Point| (sweeps.own_window)(&plan.cells[search.cell].name, &search.arc.id, point);

    // the fine sweep again with the tightened settings at both grid supplies of each bracket, with the same windows
    let mut requests = Vec::new();
    for search in &searched {
        for vdd in [search.bracket.low, search.bracket.high] {
            for temp in sweeps.fine {
                let mut point = point_at(search, vdd, *temp);
                point.window = own_window(search, &point).unwrap_or(bench::UNPROBED_WINDOW);
                requests.push((search.cell, point));
            }
        }
    }
    asked.tight_sweep += requests.len() * bench::TRANSIENTS_A_POINT;
    let measured = bench::measure(root, &tight, &requests, Mode::Simulate, "study-tight")?;
    let mut starts = Vec::new();
    for (index, search) in searched.iter().enumerate() {
        let count = sweeps.fine.len();
        let end = |side: usize| -> Result<f64> {
            let first = (2 * index + side) * count;
            let values: Vec<Option<f64>> = measured[first..first + count].iter().map(|result| result.get(search.form)).collect();
            let vdd = if side == 0 { search.bracket.low } else { search.bracket.high };
            find(sweeps.fine, &values, step).coefficient.map_err(|reason| anyhow::anyhow!("the tight fine sweep at {vdd:.2} V gives no coefficient: {reason}"))
        };
        starts.push(end(0).and_then(|low| Ok((low, end(1)?))).and_then(|(low, high)| Checked::new(search.bracket, low, high)));
    }

    // bisect every bracket together
    let mut round = 0;
    let crossings = crossover::bisect(starts, |middles| {
        round += 1;
        let mut requests = Vec::new();
        for (index, middle) in middles {
            let search = &searched[*index];
            for temp in [REFERENCE_TEMPERATURE - step, REFERENCE_TEMPERATURE, REFERENCE_TEMPERATURE + step] {
                // the longer of the windows at the grid supplies around the middle
                let around: Option<Vec<f64>> = [search.bracket.low, search.bracket.high].iter().map(|vdd| own_window(search, &point_at(search, *vdd, temp))).collect();
                let mut point = point_at(search, *middle, temp);
                point.window = middle_windows.take(around.map(|windows| windows.into_iter().fold(bench::LEAST_WINDOW, f64::max)));
                requests.push((search.cell, point));
            }
        }
        asked.bisection += 2 * requests.len() * bench::TRANSIENTS_A_POINT;
        let normal = bench::measure(root, sweeps.benches, &requests, Mode::Simulate, &format!("cross{round}"))?;
        let tightened = bench::measure(root, &tight, &requests, Mode::Simulate, &format!("cross{round}-tight"))?;
        let coefficient_of = |measured: &[Measured], number: usize, form: Form, settings: &str| -> Result<f64> {
            match measured[3 * number..3 * number + 3].iter().map(|result| result.get(form)).collect::<Vec<_>>().as_slice() {
                [Some(below), Some(at), Some(above)] => crossover::coefficient(*below, *at, *above, step),
                _ => bail!("a delay a step around 25 C failed under the {settings} settings"),
            }
        };
        let mut found = Vec::new();
        for (number, (index, _)) in middles.iter().enumerate() {
            let form = searched[*index].form;
            found.push(coefficient_of(&normal, number, form, "project's").and_then(|at| Pair::new(at, coefficient_of(&tightened, number, form, "tight")?)));
        }
        Ok(found)
    })?;

    // hand each crossing back to its row
    let mut done: Vec<CrossoverRow> = Vec::new();
    for (index, (mut row, outcome)) in rows.into_iter().enumerate() {
        row.outcome = outcome.map(|_| {
            searched.iter().zip(&crossings).filter(|(search, _)| search.row == index).map(|(_, crossing)| crossing.as_ref().map(Clone::clone).map_err(|error| format!("{error:#}"))).collect()
        });
        done.push(row);
    }
    Ok(done)
}

// a curve's signs as one string, '?' where a value is missing
pub fn sign_text(values: &[Option<f64>]) -> String {
    values
        .windows(2)
        .map(|pair| match (pair[0], pair[1]) {
            (Some(a), Some(b)) => curve::signs(&[a, b])[0].symbol(),
            _ => '?',
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::bench::Kind;

    fn profile(step: f64, held_out: Vec<f64>) -> Profile {
        let mut profile: Profile = toml::from_str(include_str!("../../profiles/sample.toml")).unwrap();
        profile.temperatures.fine_step = step;
        profile.temperatures.held_out = held_out;
        profile
    }

    #[test]
    fn the_fine_sweep_holds_25_c_a_step_either_side_and_every_simulated_temperature() {
        let found = fine_temperatures(&profile(15.0, vec![45.0]));
        assert_eq!(found, [-40.0, -35.0, -20.0, -5.0, 10.0, 25.0, 40.0, 45.0, 55.0, 70.0, 85.0, 100.0, 115.0, 125.0]);
        let five = fine_temperatures(&profile(5.0, vec![0.0, 45.0, 85.0, 105.0]));
        assert_eq!(five.len(), 34);
        assert_eq!((five[0], five[33]), (-40.0, 125.0));
        assert!(five.windows(2).all(|pair| pair[1] - pair[0] == 5.0));
        let hot = fine_temperatures(&profile(15.0, vec![150.0]));
        assert_eq!(hot.last(), Some(&150.0));
        assert!(extrapolated_temperature(150.0) && !extrapolated_temperature(125.0) && extrapolated_temperature(-40.5));
    }

    fn point(kind: Kind, vdd: f64) -> Point {
        Point { related: "A".into(), pin: "Y".into(), positive: false, levels: Levels::new(), vdd, temp: 25.0, slew: 1e-10, load: 5e-15, window: 1e-9, kind }
    }

    fn measured(rise: f64, fall: f64) -> Measured {
        Measured { delay_rise: Some(rise), delay_fall: Some(fall), slew_rise: Some(3.0 * rise), slew_fall: Some(3.0 * fall), window: 1e-9 }
    }

    #[test]
    fn each_edge_goes_to_its_own_table() {
        let fine = [10.0, 25.0];
        let places = [
            Place { cell: 0, arc: 0, rise: true, fall: true, temp: 10.0 },
            Place { cell: 0, arc: 0, rise: true, fall: true, temp: 25.0 },
            Place { cell: 0, arc: 1, rise: true, fall: false, temp: 25.0 },
            Place { cell: 0, arc: 1, rise: false, fall: true, temp: 25.0 },
        ];
        let requests = [
            (0, point(Kind::Combinational, 1.8)),
            (0, point(Kind::Combinational, 1.8)),
            (0, point(Kind::Enable { rising: true }, 1.8)),
            (0, point(Kind::Enable { rising: false }, 1.8)),
        ];
        let results = [measured(10.0, 20.0), measured(11.0, 21.0), measured(30.0, 99.0), measured(99.0, 40.0)];
        let found = gather(&fine, &places, &requests, &results).unwrap();
        let bits = 1.8f64.to_bits();
        assert_eq!(found[&(0, 0, Form::CellRise, bits)], [Some(10.0), Some(11.0)]);
        assert_eq!(found[&(0, 0, Form::CellFall, bits)], [Some(20.0), Some(21.0)]);
        assert_eq!(found[&(0, 0, Form::FallTransition, bits)], [Some(60.0), Some(63.0)]);
        assert_eq!(found[&(0, 1, Form::CellRise, bits)], [None, Some(30.0)]);
        assert_eq!(found[&(0, 1, Form::CellFall, bits)], [None, Some(40.0)]);
        assert!(gather(&fine, &places[..3], &requests, &results).is_err());
        let stray = [Place { temp: 11.0, ..places[0].clone() }];
        assert!(gather(&fine, &stray, &requests[..1], &results[..1]).is_err());
    }

    #[test]
    fn the_reported_coefficient_is_the_hand_calculation_from_two_delays() {
        // a sweep with a valley at 20 C; the coefficient takes 10 C and 40 C over the delay at 25 C
        let fine = fine_temperatures(&profile(15.0, vec![45.0]));
        let values: Vec<Option<f64>> = fine.iter().map(|t| Some((80.0 + 2e-3 * (t - 20.0).powi(2)) * 1e-12)).collect();
        let finding = find(&fine, &values, 15.0);
        let at = |t: f64| values[fine.iter().position(|known| *known == t).unwrap()].unwrap();
        let by_hand = (at(40.0) - at(10.0)) / 30.0 / at(25.0);
        assert!((by_hand - (80.8e-12 - 80.2e-12) / 30.0 / 80.05e-12).abs() < 1e-15);
        assert!((finding.coefficient.clone().unwrap() - by_hand).abs() < 1e-15, "{:?}", finding.coefficient);
        assert_eq!(finding.class, Some(Class::NonMonotonic));
        assert_eq!(finding.turns, [25.0]);
        assert!(finding.worst.is_some_and(|worst| worst.temperature == 125.0 && !worst.interior));
    }

    #[test]
    fn a_missing_point_leaves_the_sweep_undecided() {
        let fine = [-40.0, 10.0, 25.0, 40.0, 125.0];
        let values = [Some(1e-10), Some(1.1e-10), None, Some(1.2e-10), Some(1.3e-10)];
        let finding = find(&fine, &values, 15.0);
        assert_eq!(finding.class, None);
        assert!(finding.worst.is_none());
        assert!(finding.coefficient.is_err());
        assert_eq!(finding.missing, [25.0]);
    }

    fn table(scale: f64) -> Table {
        let slews = vec![1.0, 2.0, 4.0];
        let loads = vec![1.0, 3.0];
        let values = slews.iter().map(|s| loads.iter().map(|l| scale * (1.0 + s * s + 2.0 * l + s * l)).collect()).collect();
        Table::new(slews, loads, values).unwrap()
    }

    #[test]
    fn a_request_is_interpolated_in_temperature_then_supply() {
        // tables scale with temperature and supply, so each step of the interpolation shows
        let temperatures: [f64; 3] = [-40.0, 25.0, 125.0];
        let supplies: [f64; 2] = [1.8, 1.2];
        let scale = |vdd: f64, t: f64| (if vdd > 1.5 { 1.0 } else { 2.0 }) * (1.0 + 0.01 * t);
        let tables: Vec<((u64, u64), Table)> =
            supplies.iter().flat_map(|vdd| temperatures.iter().map(move |t| ((vdd.to_bits(), t.to_bits()), table(scale(*vdd, *t))))).collect();
        let find_table = |vdd: f64, t: f64| tables.iter().find(|(key, _)| *key == (vdd.to_bits(), t.to_bits())).map(|(_, table)| table);

        // 85 C is in the last temperature interval, 1.5 V half way, and the point lies off the grid in both axes
        let found = estimate_at(&temperatures, &supplies, 85.0, 1.5, 3.0, 2.0, find_table).unwrap();
        let at = |vdd: f64| {
            let share = (85.0 - 25.0) / 100.0;
            let low = table(scale(vdd, 25.0)).lookup(3.0, 2.0);
            low + share * (table(scale(vdd, 125.0)).lookup(3.0, 2.0) - low)
        };
        assert!((found.value - 0.5 * (at(1.8) + at(1.2))).abs() < 1e-9, "{found:?}");
        assert!(!found.extrapolated);
        assert!(estimate_at(&temperatures, &supplies, 150.0, 1.5, 3.0, 2.0, find_table).unwrap().extrapolated);
        assert!(estimate_at(&temperatures, &supplies, 25.0, 1.0, 3.0, 2.0, find_table).unwrap().extrapolated);
        assert!(estimate_at(&temperatures, &supplies, 25.0, 1.5, 5.0, 2.0, find_table).unwrap().extrapolated);
        let missing = |vdd: f64, t: f64| if t == 125.0 { None } else { find_table(vdd, t) };
        assert!(estimate_at(&temperatures, &supplies, 25.0, 1.5, 3.0, 2.0, missing).is_err());
    }

    #[test]
    fn a_profile_with_one_supply_fails_the_crossover_clearly() {
        let mut one = profile(15.0, vec![45.0]);
        one.name = "single".into();
        one.supplies = vec![1.8];
        one.check().unwrap();
        let error = crossover::two_supplies(&one.name, &one.supplies).unwrap_err().to_string();
        assert!(error.contains("profile single") && error.contains("at least two supplies") && error.contains("1.80 V"), "{error}");
        assert!(crossover::two_supplies("sample", &profile(15.0, vec![45.0]).supplies).is_ok());
    }

    fn judged(arc: &str, vdd: f64, corner: &str, share: Option<f64>) -> crate::admission::Verdict {
        crate::admission::Verdict {
            method: crate::admission::Method::B,
            corner: corner.into(),
            vdd,
            cell: "nand2_1".into(),
            full_name: "sky130_fd_sc_hd__nand2_1".into(),
            arc: arc.into(),
            points: 14,
            within: share.map_or(0, |share| if share > 1.0 { 7 } else { 10 }),
            counts: [(Form::CellRise, (10, share.map_or(0, |share| if share > 1.0 { 7 } else { 10 }))), (Form::CellFall, (4, 0))].into(),
            worst_share: share,
            worst_percent: share.map(|share| 5.0 * share),
            worst: String::new(),
        }
    }

    fn swept(arc: &str, vdd: f64, class: Class) -> (Curve, Finding) {
        let curve = Curve { cell: "nand2_1".into(), arc: arc.into(), form: Form::CellRise, vdd, slew: 1e-10, load: 1e-15, values: vec![] };
        (curve, Finding { class: Some(class), turns: vec![], worst: None, coefficient: Ok(0.0), missing: vec![] })
    }

    #[test]
    fn the_method_table_takes_the_worst_arc_of_a_class_in_either_order() {
        for order in [[0.5, 1.7], [1.7, 0.5]] {
            let admission = crate::admission::Admission {
                run: "r".into(),
                verdicts: vec![
                    judged("A_Y", 1.8, "tt_045C_1v80", Some(order[0])),
                    judged("B_Y", 1.8, "tt_045C_1v80", Some(order[1])),
                    judged("C_Y", 1.8, "tt_045C_1v80", None),
                ],
            };
            let findings = [swept("A_Y", 1.8, Class::Inverted), swept("B_Y", 1.8, Class::Inverted), swept("C_Y", 1.8, Class::Normal)];
            let rows = by_class(&admission, &findings, &[45.0]);
            let inverted = rows.iter().find(|row| row.class == Some(Class::Inverted)).unwrap();
            assert_eq!((inverted.delays, inverted.admitted, inverted.worst_share, inverted.unfitted), (2, 1, Some(1.7), 0));
            assert_eq!((inverted.points, inverted.within), (20, 17));
            let normal = rows.iter().find(|row| row.class == Some(Class::Normal)).unwrap();
            assert_eq!((normal.delays, normal.admitted, normal.worst_share, normal.unfitted), (1, 0, None, 1));
            assert!(by_class(&admission, &findings, &[]).is_empty());
        }
    }

    fn history(corner: &str, form: Form, table: f64, recent: Option<f64>) -> History {
        History { after: crate::characterise::tables::After::Hold, cell: "ebufn_2".into(), corner: corner.into(), arc: "TE_B_Z_enable".into(), form, slew: 1.5e-9, load: 3.2537e-15, table, recent }
    }

    #[test]
    fn the_worst_history_is_found_in_either_order() {
        // 4 ps over the 2.5 ps of 5% is further past than 15 ps over the 15 ps of 5%
        let small = history("tt_025C_1v80", Form::CellFall, 54e-12, Some(50e-12));
        let large = history("tt_025C_1v80", Form::RiseTransition, 315e-12, Some(300e-12));
        for pair in [[&small, &large], [&large, &small]] {
            assert_eq!(worst_history(pair).map(|found| found.form), Some(Form::CellFall));
        }
        let failed = history("tt_025C_1v80", Form::CellRise, 90e-12, None);
        for pair in [[&small, &failed], [&failed, &small]] {
            assert_eq!(worst_history(pair).map(|found| found.form), Some(Form::CellRise));
        }
        assert!(worst_history([]).is_none());
    }

    #[test]
    fn a_corner_without_history_is_missing_and_reasons_stay_with_their_corner() {
        let corners = [Corner::new("tt", 1.8, 25.0), Corner::new("tt", 1.2, 25.0), Corner::new("tt", 1.2, 125.0)];
        let arc = "TE_B_Z_enable".to_string();
        let cells = vec![("ebufn_2".to_string(), vec![(arc.clone(), Form::CellRise), (arc.clone(), Form::RiseTransition)])];
        let histories = [
            history("tt_025C_1v80", Form::CellRise, 88e-12, Some(84e-12)),
            history("tt_025C_1v80", Form::RiseTransition, 231e-12, Some(246e-12)),
            history("tt_125C_1v20", Form::CellRise, 189e-12, Some(178e-12)),
        ];
        let left_out = [LeftOut { cell: "ebufn_2".into(), corner: "tt_025C_1v20".into(), reason: "kit median 13.7%, above 10%".into(), figure: Some("13.7%".into()) }];
        let found = enable_corners(&corners, &cells, &histories, &left_out);
        assert_eq!(found.iter().map(|corner| corner.corner.name.as_str()).collect::<Vec<_>>(), ["tt_025C_1v80", "tt_025C_1v20", "tt_125C_1v20"]);
        assert!(found[0].tables.iter().all(|(_, _, history)| history.is_some()) && found[0].left_out.is_empty());
        assert_eq!(found[0].worst().map(|worst| worst.form), Ok(Form::RiseTransition));
        assert!(found[1].tables.iter().all(|(_, _, history)| history.is_none()));
        assert_eq!(found[1].worst().unwrap_err(), "no history of TE_B_Z_enable cell_rise, TE_B_Z_enable rise_transition");
        assert_eq!(found[1].left_out, left_out);
        assert_eq!(found[2].worst().unwrap_err(), "no history of TE_B_Z_enable rise_transition");
    }

    #[test]
    fn a_grid_curve_gives_signs_and_a_mark_where_a_value_is_missing() {
        assert_eq!(sign_text(&[Some(100e-12), Some(99e-12), Some(99.01e-12), None, Some(1.0)]), "-0??");
        assert_eq!(classify(&[Some(1.0), None]), None);
    }
}
