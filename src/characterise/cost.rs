// Cost of a transient: the worker time that one ngspice transient of each cell takes at each supply, at the
// decks' settings, measured in a cache of its own so that every point runs.

use super::bench::{self, CellBench, Mode, Point, PROGRESS};
use super::planned::Plan;
use crate::profile::{Corner, Profile};
use anyhow::{Context, Result, bail};
use std::path::Path;

// the temperature of every cost point
pub const COST_TEMP: f64 = 25.0;
// the kit's index values, counted from one, at which each arc is timed: the first, the fourth and the last
pub const INDEX_AT: [usize; 3] = [1, 4, 7];

// one cell at one supply
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub cell: String,
    pub vdd: f64,
    pub points: usize,
    pub transients: usize,
    pub transient_seconds: f64,
}

impl Row {
    // worker milliseconds a transient; a row that ran nothing has no cost
    pub fn milliseconds(&self) -> Result<f64> {
        if self.transients == 0 || !(self.transient_seconds > 0.0 && self.transient_seconds.is_finite()) {
            bail!("{} at {:.2} V: {} transients in {} s give no cost a transient", self.cell, self.vdd, self.transients, self.transient_seconds);
        }
        Ok(1e3 * self.transient_seconds / self.transients as f64)
    }
}

// the statistics that one measurement added
pub fn added(before: &bench::Stats, after: &bench::Stats) -> Result<(usize, f64)> {
    let points = after.points.checked_sub(before.points).context("the point count went down during a cost measurement")?;
    let seconds = after.transient_seconds - before.transient_seconds;
    Ok((points, seconds))
}

pub fn run(root: &Path, profile: &Profile) -> Result<()> {
    let mut plan = super::plan::outline(root, profile)?;
    let out = plan.folder(root).join("cost");
    let cache = out.join("cache");
    if cache.exists() {
        std::fs::remove_dir_all(&cache).with_context(|| format!("cannot empty {}", cache.display()))?;
    }
    let workers = rayon::current_num_threads();
    let mut rows = Vec::new();
    for cell_index in 0..plan.cells.len() {
        for vdd in plan.profile.supplies.clone() {
            let corner = Corner::new(&plan.profile.process, vdd, COST_TEMP);
            windows(root, &mut plan, cell_index, &corner, &cache)?;
            let benches: Vec<CellBench> = plan.cells.iter().map(|cell| CellBench::new(root, &plan, cell)).collect::<Result<_>>()?;
            let cell = &plan.cells[cell_index];
            let requests = grid_points(&plan, cell_index, &corner)?;
            let before = PROGRESS.stats.lock().map_err(|_| anyhow::anyhow!("the statistics lock is poisoned"))?.clone();
            bench::measure_in(&cache, &benches, &requests, Mode::Simulate, &format!("cost-{}", corner.name))?;
            let after = PROGRESS.stats.lock().map_err(|_| anyhow::anyhow!("the statistics lock is poisoned"))?.clone();
            let (points, transient_seconds) = added(&before, &after)?;
            let row = Row { cell: cell.name.clone(), vdd, points, transients: points * bench::TRANSIENTS_A_POINT, transient_seconds };
            println!("cost: {} at {:.2} V: {} points, {:.1} ms a transient", row.cell, vdd, row.points, row.milliseconds()?);
            rows.push(row);
        }
    }
    let csv = csv(&rows)?;
    let run = format!("cost-{}", crate::files::digest(&[&profile.name, &csv]));
    crate::files::write(&out.join("cost.csv"), &csv)?;
    crate::files::write(&out.join("cost.md"), &report(&run, profile, &rows, workers)?)?;
    println!("cost: wrote {} and cost.md, run {run}", out.join("cost.csv").display());
    Ok(())
}

// the four corner probes of every arc's simulated states at one corner, whose settling times size the windows
fn windows(root: &Path, plan: &mut Plan, cell_index: usize, corner: &Corner, cache: &Path) -> Result<()> {
    let benches: Vec<CellBench> = plan.cells.iter().map(|cell| CellBench::new(root, plan, cell)).collect::<Result<_>>()?;
    let cell = &plan.cells[cell_index];
    let mut requests = Vec::new();
    for arc in &cell.arcs {
        for (state, _, _) in arc.simulated() {
            for point in super::plan::probe_points(plan, arc, &state, std::slice::from_ref(corner)) {
                requests.push((cell_index, point));
            }
        }
    }
    let results = bench::measure_in(cache, &benches, &requests, Mode::Simulate, &format!("cost-probe-{}", corner.name))?;
    let cell = &mut plan.cells[cell_index];
    for arc in &mut cell.arcs {
        arc.probe.windows.retain(|window| !(window.vdd == corner.vdd && window.temp == corner.temp));
        let key = arc.key();
        let probes = requests.iter().zip(&results).filter(|((_, point), _)| point.arc_key() == key);
        arc.probe.windows.extend(probes.map(|((_, point), measured)| super::plan::probe_window(point, measured)));
    }
    Ok(())
}

// every arc's simulated states at the first, fourth and last slew and load of the kit's index, windows from the probes
pub fn grid_points(plan: &Plan, cell_index: usize, corner: &Corner) -> Result<Vec<(usize, Point)>> {
    let cell = &plan.cells[cell_index];
    let mut requests = Vec::new();
    for arc in &cell.arcs {
        for (state, _, _) in arc.simulated() {
            for slew_at in INDEX_AT {
                for load_at in INDEX_AT {
                    let slew = *arc.slews.get(slew_at - 1).with_context(|| format!("{} {}: the index has no slew {slew_at}", cell.name, arc.id))?;
                    let load = *arc.loads.get(load_at - 1).with_context(|| format!("{} {}: the index has no load {load_at}", cell.name, arc.id))?;
                    let window = bench::window(arc, &state, corner.vdd, corner.temp, slew, load);
                    requests.push((cell_index, Point::of(arc, &state, corner, slew, load, window)));
                }
            }
        }
    }
    Ok(requests)
}

pub fn csv(rows: &[Row]) -> Result<String> {
    let mut text = String::from("cell,vdd_v,points,transients,transient_s,ms_a_transient\n");
    for row in rows {
        text += &format!("{},{:.2},{},{},{:.3},{:.2}\n", row.cell, row.vdd, row.points, row.transients, row.transient_seconds, row.milliseconds()?);
    }
    Ok(text)
}

// the table of worker milliseconds a transient, a cell a row and a supply a column
pub fn report(run: &str, profile: &Profile, rows: &[Row], workers: usize) -> Result<String> {
    let mut supplies = profile.supplies.clone();
    supplies.sort_by(|a, b| b.total_cmp(a));
    let mut text = format!(
        "# Cost of a transient, profile {}\n\nGenerated by valley-temp cost, run {run}, on {workers} workers at {COST_TEMP} C. Each cell's arcs and \
         simulated side states are timed at the first, fourth and last slew and load of the kit's index, with windows from \
         their own corner probes, in a cache of their own.\n\n| Cell |",
        profile.name
    );
    for vdd in &supplies {
        text += &format!(" {vdd:.2} V (ms) |");
    }
    text += " Points a supply |\n|---|";
    text += &"---:|".repeat(supplies.len() + 1);
    text += "\n";
    for cell in &profile.cells {
        let mut found = Vec::new();
        for vdd in &supplies {
            found.push(rows.iter().find(|row| row.cell == *cell && row.vdd == *vdd).with_context(|| format!("no cost of {cell} at {vdd:.2} V"))?);
        }
        let costs: Vec<String> = found.iter().map(|row| row.milliseconds().map(|ms| format!(" {ms:.1} |"))).collect::<Result<_>>()?;
        let points = found.first().map(|row| row.points).with_context(|| format!("profile {} has no supply", profile.name))?;
        text += &format!("| {cell} |{} {points} |\n", costs.concat());
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(transients: usize, seconds: f64) -> Row {
        Row { cell: "nand2_1".into(), vdd: 1.8, points: transients / 2, transients, transient_seconds: seconds }
    }

    #[test]
    fn the_cost_a_transient_is_the_time_over_the_count() {
        // 36 transients in 0.81 s give 22.5 ms each
        assert!((row(36, 0.81).milliseconds().unwrap() - 22.5).abs() < 1e-9);
    }

    #[test]
    fn a_row_that_ran_nothing_or_took_no_time_fails() {
        assert!(row(0, 0.5).milliseconds().is_err());
        assert!(row(36, 0.0).milliseconds().is_err());
        assert!(row(36, f64::NAN).milliseconds().is_err());
    }

    #[test]
    fn the_added_statistics_are_after_less_before() {
        let before = bench::Stats { points: 10, sessions: 1, transient_seconds: 2.0, session_seconds: 3.0 };
        let after = bench::Stats { points: 28, sessions: 3, transient_seconds: 2.81, session_seconds: 5.0 };
        let (points, seconds) = added(&before, &after).unwrap();
        assert_eq!(points, 18);
        assert!((seconds - 0.81).abs() < 1e-12);
        assert!(added(&after, &before).is_err());
    }

    #[test]
    fn the_report_needs_every_cell_at_every_supply() {
        let profile: Profile = toml::from_str(include_str!("../../profiles/sample.toml")).unwrap();
        let mut rows: Vec<Row> = Vec::new();
        for cell in &profile.cells {
            for vdd in &profile.supplies {
                rows.push(Row { cell: cell.clone(), vdd: *vdd, points: 18, transients: 36, transient_seconds: 0.81 });
            }
        }
        let text = report("cost-1", &profile, &rows, 2).unwrap();
        assert!(text.contains("| nand2_1 | 22.5 | 22.5 | 18 |"), "{text}");
        rows.pop();
        assert!(report("cost-1", &profile, &rows, 2).is_err());
    }
}
