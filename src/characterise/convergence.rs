// Convergence study of the transient settings

use super::bench::{self, CellBench, Measured, Mode, Point};
use super::planned::{Levels, Plan};
use crate::spice::Settings;
use crate::table::Form;
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

// a tenth of the accuracy bound: 0.5% or 0.2 ps, whichever is larger
pub const SHARE: f64 = 0.005;
pub const FLOOR: f64 = 0.2e-12;

pub fn limit(value: f64) -> f64 {
    (SHARE * value.abs()).max(FLOOR)
}

// one tolerance of the settings, tightened twofold
pub struct Knob {
    pub name: &'static str,
    pub tighten: fn(Settings) -> Settings,
}

pub const KNOBS: [Knob; 6] = [
    Knob { name: "reltol", tighten: |s| Settings { reltol: s.reltol / 2.0, ..s } },
    Knob { name: "abstol", tighten: |s| Settings { abstol: s.abstol / 2.0, ..s } },
    Knob { name: "vntol", tighten: |s| Settings { vntol: s.vntol / 2.0, ..s } },
    Knob { name: "chgtol", tighten: |s| Settings { chgtol: s.chgtol / 2.0, ..s } },
    Knob { name: "trtol", tighten: |s| Settings { trtol: s.trtol / 2.0, ..s } },
    Knob { name: "largest step", tighten: |s| Settings { steps: s.steps * 2.0, ..s } },
];

// candidate settings of the study, loosest first; the decks use spice::SETTINGS, which must be one of them
pub const LADDER: [Settings; 7] = [
    Settings { method: "trap", reltol: 1e-3, abstol: 1e-12, vntol: 1e-6, chgtol: 1e-14, trtol: 7.0, steps: 20.0 },
    Settings { method: "gear", reltol: 1e-3, abstol: 1e-12, vntol: 1e-6, chgtol: 1e-16, trtol: 7.0, steps: 20.0 },
    Settings { method: "gear", reltol: 1e-3, abstol: 1e-12, vntol: 1e-6, chgtol: 1e-16, trtol: 1.0, steps: 50.0 },
    Settings { method: "gear", reltol: 1e-3, abstol: 1e-12, vntol: 1e-6, chgtol: 1e-16, trtol: 0.5, steps: 100.0 },
    Settings { method: "trap", reltol: 5e-4, abstol: 1e-12, vntol: 1e-6, chgtol: 1e-16, trtol: 0.5, steps: 100.0 },
    Settings { method: "gear", reltol: 5e-4, abstol: 1e-12, vntol: 1e-6, chgtol: 1e-16, trtol: 0.5, steps: 100.0 },
    Settings { method: "gear", reltol: 2.5e-4, abstol: 1e-12, vntol: 1e-6, chgtol: 1e-16, trtol: 0.5, steps: 200.0 },
];

// one point of the study, with the cell it belongs to
#[derive(Clone, Debug)]
pub struct StudyPoint {
    pub label: String,
    pub cell: usize,
    pub point: Point,
}

// the cell whose slowest states carry the mid-grid points; without it, the first cell with the most arcs
pub const MID_CELL: &str = "a2bb2oi_1";

// Every arc's slowest states at the smallest slew and load at the highest supply and 25 C, and at the largest slew
// and load at the lowest supply's coldest corner; and the mid-grid cell's arcs at the middle index values at the
// lowest supply's hottest corner.
pub fn points(plan: &Plan) -> Result<Vec<StudyPoint>> {
    let supplies = &plan.profile.supplies;
    let high = supplies.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let low = supplies.iter().copied().fold(f64::INFINITY, f64::min);
    let corner = |vdd: f64, temp: f64| {
        plan.corners
            .iter()
            .find(|corner| corner.vdd == vdd && corner.temp == temp)
            .with_context(|| format!("the plan has no corner at {vdd} V and {temp} C for the convergence study"))
    };
    let temps: Vec<f64> = plan.corners.iter().filter(|corner| corner.vdd == low).map(|corner| corner.temp).collect();
    let coldest = temps.iter().copied().fold(f64::INFINITY, f64::min);
    let hottest = temps.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let light = corner(high, 25.0)?;
    let heavy = corner(low, coldest)?;
    let hot = corner(low, hottest)?;
    let most_arcs = (0..plan.cells.len()).max_by_key(|index| (plan.cells[*index].arcs.len(), std::cmp::Reverse(*index))).context("the plan has no cell")?;
    let mid_cell = plan.cells.iter().position(|cell| cell.name == MID_CELL).unwrap_or(most_arcs);

    let mut found = Vec::new();
    for (index, cell) in plan.cells.iter().enumerate() {
        for arc in &cell.arcs {
            let mut states: Vec<&Levels> = vec![&arc.rise_state];
            if arc.fall_state != arc.rise_state {
                states.push(&arc.fall_state);
            }
            let slews = plan.slews(arc, heavy.vdd);
            let (first, last) = (0, slews.len() - 1);
            let (nearest, farthest) = (0, arc.loads.len() - 1);
            let mut places = vec![("light", light, first, nearest), ("heavy", heavy, last, farthest)];
            if index == mid_cell {
                places.push(("mid", hot, arc.slews.len() / 2, arc.loads.len() / 2));
            }
            for (kind, corner, i, j) in places {
                for state in &states {
                    let (slew, load) = (if kind == "heavy" { slews[i] } else { arc.slews[i] }, arc.loads[j]);
                    let window = bench::window(arc, state, corner.vdd, corner.temp, slew, load);
                    let levels: Vec<String> = state.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect();
                    found.push(StudyPoint {
                        label: format!("{kind} {} {} {} {}", cell.name, arc.id, levels.join(" "), corner.name),
                        cell: index,
                        point: Point::of(arc, state, corner, slew, load, window),
                    });
                }
            }
        }
    }
    Ok(found)
}

// the largest move of any figure of any point, against its limit
#[derive(Clone, Debug, PartialEq)]
pub struct Move {
    pub label: String,
    pub cell: String,
    pub form: Form,
    pub base: f64,
    pub moved: f64,
}

impl Move {
    // the move as a share of its limit: above 1 misses
    pub fn ratio(&self) -> f64 {
        (self.moved - self.base).abs() / limit(self.base)
    }
}

// every figure of two runs of the same points; a figure missing from either fails
pub fn moves(cells: &[String], points: &[StudyPoint], base: &[Measured], other: &[Measured]) -> Result<Vec<Move>> {
    if base.len() != points.len() || other.len() != points.len() {
        bail!("the study has {} points and {} and {} results", points.len(), base.len(), other.len());
    }
    let mut found = Vec::new();
    for ((point, a), b) in points.iter().zip(base).zip(other) {
        for form in point.point.forms().iter().copied() {
            let (Some(x), Some(y)) = (a.get(form), b.get(form)) else {
                bail!("{}: {form:?} failed in one of the runs", point.label);
            };
            let cell = cells.get(point.cell).cloned().with_context(|| format!("{}: no cell {}", point.label, point.cell))?;
            found.push(Move { label: point.label.clone(), cell, form, base: x, moved: y });
        }
    }
    Ok(found)
}

// the move that comes nearest its limit, or passes it furthest
pub fn worst(moves: &[Move]) -> Option<&Move> {
    moves.iter().fold(None, |worst: Option<&Move>, next| match worst {
        Some(known) if known.ratio() >= next.ratio() => Some(known),
        _ => Some(next),
    })
}

// one setting studied: its worst move under each knob and the cost of a transient
#[derive(Clone, Debug)]
pub struct Outcome {
    pub settings: Settings,
    pub knobs: Vec<(&'static str, Move)>,
    // each cell's worst move under any knob
    pub cells: BTreeMap<String, (&'static str, Move)>,
    pub seconds_a_transient: Option<f64>,
    pub transients: usize,
}

impl Outcome {
    pub fn holds(&self) -> bool {
        self.knobs.iter().all(|(_, found)| found.ratio() <= 1.0)
    }
}

// results of the points under one setting; a fresh cache folder makes every transient run, for its cost
fn measure(root: &Path, plan: &Plan, points: &[StudyPoint], settings: Settings, stage: &str, fresh: bool) -> Result<(Vec<Measured>, usize, f64)> {
    let benches: Vec<CellBench> = plan.cells.iter().map(|cell| CellBench::with_settings(root, plan, cell, settings)).collect::<Result<_>>()?;
    let requests: Vec<(usize, Point)> = points.iter().map(|study| (study.cell, study.point.clone())).collect();
    let cache = if fresh { plan.folder(root).join("convergence").join(stage) } else { root.join("build/cache") };
    if fresh && cache.exists() {
        std::fs::remove_dir_all(&cache).with_context(|| format!("cannot clear {}", cache.display()))?;
    }
    let before = bench::PROGRESS.stats.lock().map_err(|_| anyhow::anyhow!("the statistics lock is poisoned"))?.clone();
    let results = bench::measure_in(&cache, &benches, &requests, Mode::Simulate, stage)?;
    let after = bench::PROGRESS.stats.lock().map_err(|_| anyhow::anyhow!("the statistics lock is poisoned"))?.clone();
    let transients = (after.points - before.points) * bench::TRANSIENTS_A_POINT;
    Ok((results, transients, after.transient_seconds - before.transient_seconds))
}

// the study of one setting: its own run and one run with each knob tightened
pub fn study(root: &Path, plan: &Plan, points: &[StudyPoint], settings: Settings, name: &str, fresh: bool) -> Result<Outcome> {
    let (base, transients, seconds) = measure(root, plan, points, settings, &format!("{name}-base"), fresh)?;
    let mut knobs = Vec::new();
    let mut cells: BTreeMap<String, (&'static str, Move)> = BTreeMap::new();
    for knob in &KNOBS {
        let (other, _, _) = measure(root, plan, points, (knob.tighten)(settings), &format!("{name}-{}", knob.name.replace(' ', "_")), false)?;
        let names: Vec<String> = plan.cells.iter().map(|cell| cell.name.clone()).collect();
        let found = moves(&names, points, &base, &other)?;
        let worst = worst(&found).context("the study has no figure")?.clone();
        knobs.push((knob.name, worst));
        for cell in &plan.cells {
            let of_cell: Vec<Move> = found.iter().filter(|found| found.cell == cell.name).cloned().collect();
            if let Some(found) = self::worst(&of_cell) {
                if cells.get(&cell.name).is_none_or(|(_, known)| found.ratio() > known.ratio()) {
                    cells.insert(cell.name.clone(), (knob.name, found.clone()));
                }
            }
        }
    }
    let seconds_a_transient = (transients > 0).then(|| seconds / transients as f64);
    Ok(Outcome { settings, knobs, cells, seconds_a_transient, transients })
}

fn describe(found: &Move) -> String {
    format!(
        "{} {:?}: {:.4} ps to {:.4} ps ({:.2} of the limit)",
        found.label, found.form, found.base * 1e12, found.moved * 1e12, found.ratio()
    )
}

// The convergence stage: the decks' settings must hold at every study point. A cell whose figures move past the
// limit stands in signoff/pending as valley:convergence:CELL with its worst move as a share of the limit, and the
// run goes on; an unlisted miss fails the stage.
pub fn run(root: &Path, plan: &Plan) -> Result<Outcome> {
    let points = points(plan)?;
    let outcome = study(root, plan, &points, crate::spice::SETTINGS, "convergence", false)?;
    println!("convergence: {} points, settings {}", points.len(), outcome.settings.options());
    for (knob, found) in &outcome.knobs {
        println!("  {knob} halved: worst {}", describe(found));
    }
    for (cell, (knob, found)) in &outcome.cells {
        println!("  {cell}: worst {:.2} of the limit, with {knob} halved", found.ratio());
    }
    let names: Vec<String> = plan.cells.iter().map(|cell| cell.name.clone()).collect();
    let misses: BTreeMap<String, (&'static str, Move)> = outcome.cells.iter().filter(|(_, (_, found))| found.ratio() > 1.0).map(|(cell, worst)| (cell.clone(), worst.clone())).collect();
    let rows = crate::pending::read(root)?;
    listed(&misses, &names, &rows)?;
    for (cell, (knob, found)) in &misses {
        println!("  listed: {cell} with {knob} halved, {}", describe(found));
    }
    Ok(outcome)
}

pub fn pending_key(cell: &str) -> String {
    format!("valley:convergence:{cell}")
}

// Every cell that misses has its row, and the row states its worst share of the limit; a cell of the plan that
// holds has none. Rows of cells outside the plan belong to other profiles.
pub fn listed(misses: &BTreeMap<String, (&'static str, Move)>, cells: &[String], rows: &[crate::pending::Row]) -> Result<()> {
    let mut faults = Vec::new();
    for (cell, (knob, found)) in misses {
        let figure = format!("{:.2}", found.ratio());
        match rows.iter().find(|row| row.key == pending_key(cell)) {
            None => faults.push(format!("{cell} has not converged and signoff/pending has no {} row: {knob} halved, {}", pending_key(cell), describe(found))),
            Some(row) if !crate::pending::states(&row.reason, &figure) => faults.push(format!("the {} row does not state the measured {figure} of the limit", row.key)),
            Some(_) => {}
        }
    }
    for cell in cells.iter().filter(|cell| !misses.contains_key(*cell)) {
        if rows.iter().any(|row| row.key == pending_key(cell)) {
            faults.push(format!("{cell} holds its settings now, so its {} row must go", pending_key(cell)));
        }
    }
    if !faults.is_empty() {
        bail!("the decks' settings have not converged: {}", faults.join("; "));
    }
    Ok(())
}

// the study of every candidate of the ladder, written to reports/convergence.md
pub fn report(root: &Path, plan: &Plan) -> Result<()> {
    if !LADDER.contains(&crate::spice::SETTINGS) {
        bail!("the decks' settings are not on the study's ladder");
    }
    let points = points(plan)?;
    let run = format!("convergence-{}", crate::files::digest(&[&crate::files::read(&plan.folder(root).join("plan.json"))?, &format!("{LADDER:?}")]));
    let mut text = String::new();
    writeln!(text, "# Convergence study of the transient settings\n")?;
    writeln!(text, "Written by `valley-temp convergence --report` (src/convergence.rs), run {run}, ngspice {}, profile {}.", crate::spice::version()?, plan.profile.name)?;
    writeln!(text, "{} points: every arc's slowest states at the smallest slew and load at the highest supply and 25 C, at the largest slew and load at the lowest supply and the coldest temperature, and a2bb2oi_1 mid-grid at the lowest supply and the hottest temperature. Each knob is tightened twofold alone; a move past the larger of 0.5% and 0.2 ps misses. The cost a transient is the time inside the base run's transients (from a fresh cache, on the run's workers side by side) over their count, two a point, one an edge. {} workers ran side by side.\n", points.len(), rayon::current_num_threads())?;
    writeln!(text, "| # | options | steps | {} | holds | ms a transient |", KNOBS.map(|knob| knob.name).join(" | "))?;
    writeln!(text, "|---|---|---|{}---|---|", "---|".repeat(KNOBS.len()))?;
    let mut outcomes = Vec::new();
    for (index, settings) in LADDER.iter().enumerate() {
        let outcome = study(root, plan, &points, *settings, &format!("ladder{index}"), true)?;
        let cells: Vec<String> = outcome.knobs.iter().map(|(_, found)| format!("{:.2}", found.ratio())).collect();
        let cost = format!("{:.1}", outcome.seconds_a_transient.context("a fresh run gave no transient")? * 1e3);
        let chosen = if *settings == crate::spice::SETTINGS { " (the decks')" } else { "" };
        writeln!(text, "| {index}{chosen} | `{}` | {} | {} | {} | {cost} |", settings.options(), settings.steps, cells.join(" | "), if outcome.holds() { "yes" } else { "no" })?;
        println!("convergence: candidate {index}: holds {}, cost {cost} ms", outcome.holds());
        outcomes.push(outcome);
    }
    writeln!(text, "\nEach knob column gives the worst move over all points and figures as a share of its limit. The worst moves:\n")?;
    for (index, outcome) in outcomes.iter().enumerate() {
        if let Some((knob, found)) = outcome.knobs.iter().max_by(|a, b| a.1.ratio().total_cmp(&b.1.ratio())) {
            writeln!(text, "- {index}: {knob} halved, {}", describe(found))?;
        }
    }
    crate::files::write(&root.join("reports/convergence.md"), &text)?;
    let chosen = outcomes.iter().find(|outcome| outcome.settings == crate::spice::SETTINGS).context("the decks' settings were not studied")?;
    if !chosen.holds() {
        bail!("the decks' settings have not converged; see reports/convergence.md");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn found(base: f64, moved: f64) -> Move {
        Move { label: "x".into(), cell: "mux4_1".into(), form: Form::CellRise, base, moved }
    }

    fn row(key: &str, reason: &str) -> crate::pending::Row {
        crate::pending::Row { key: key.into(), reason: reason.into() }
    }

    #[test]
    fn a_cell_that_misses_passes_only_when_listed_with_its_figure() {
        let cells = vec!["mux4_1".to_string(), "fa_2".to_string()];
        let misses: BTreeMap<String, (&'static str, Move)> = [("mux4_1".to_string(), ("reltol", found(406.41e-12, 402.713e-12)))].into();
        let figure = format!("{:.2}", misses["mux4_1"].1.ratio());
        assert_eq!(figure, "1.82");
        let good = row("valley:convergence:mux4_1", "fall_transition moves by 1.82 of the limit with reltol halved");
        listed(&misses, &cells, std::slice::from_ref(&good)).unwrap();
        assert!(listed(&misses, &cells, &[]).unwrap_err().to_string().contains("no valley:convergence:mux4_1 row"));
        let wrong = row("valley:convergence:mux4_1", "fall_transition moves by 11.82 of the limit");
        assert!(listed(&misses, &cells, &[wrong]).is_err());
        let stale = row("valley:convergence:fa_2", "moved by 1.20 of the limit before");
        assert!(listed(&misses, &cells, &[good.clone(), stale]).unwrap_err().to_string().contains("fa_2 holds"));
        let other_profile = row("valley:convergence:sdfrtp_4", "moves by 1.50 of the limit elsewhere");
        listed(&misses, &cells, &[good, other_profile]).unwrap();
        listed(&BTreeMap::new(), &cells, &[]).unwrap();
    }

    #[test]
    fn a_move_just_past_the_limit_misses() {
        // 0.5% of 100 ps, and 0.2 ps below 40 ps
        assert!(found(100e-12, 100.499e-12).ratio() <= 1.0);
        assert!(found(100e-12, 100.501e-12).ratio() > 1.0);
        assert!(found(100e-12, 99.499e-12).ratio() > 1.0);
        assert!(found(10e-12, 10.199e-12).ratio() <= 1.0);
        assert!(found(10e-12, 10.201e-12).ratio() > 1.0);
        assert!(found(-10e-12, -10.201e-12).ratio() > 1.0);
    }

    #[test]
    fn the_worst_move_is_found_in_either_order() {
        let small = found(100e-12, 100.1e-12);
        let large = found(100e-12, 100.4e-12);
        assert_eq!(worst(&[small.clone(), large.clone()]), Some(&large));
        assert_eq!(worst(&[large.clone(), small]), Some(&large));
        assert_eq!(worst(&[]), None);
    }

    #[test]
    fn a_figure_missing_from_either_run_fails() {
        let point = StudyPoint {
            label: "p".into(),
            cell: 0,
            point: Point { related: "A".into(), pin: "Y".into(), positive: false, levels: Default::default(), vdd: 1.8, temp: 25.0, slew: 1e-11, load: 1e-15, window: 1e-9, kind: Default::default() },
        };
        let full = Measured { delay_rise: Some(1e-11), delay_fall: Some(1e-11), slew_rise: Some(1e-11), slew_fall: Some(1e-11), window: 1e-9 };
        let lacking = Measured { slew_fall: None, ..full.clone() };
        assert!(moves(&["nand2_1".to_string()], std::slice::from_ref(&point), std::slice::from_ref(&full), std::slice::from_ref(&full)).is_ok());
        assert!(moves(&["nand2_1".to_string()], std::slice::from_ref(&point), std::slice::from_ref(&full), std::slice::from_ref(&lacking)).is_err());
        assert!(moves(&["nand2_1".to_string()], std::slice::from_ref(&point), std::slice::from_ref(&lacking), std::slice::from_ref(&full)).is_err());
        assert!(moves(&["nand2_1".to_string()], std::slice::from_ref(&point), &[], &[]).is_err());
    }

    #[test]
    fn every_knob_tightens_twofold() {
        let base = crate::spice::SETTINGS;
        for knob in &KNOBS {
            let tight = (knob.tighten)(base);
            assert_ne!(tight, base, "{}", knob.name);
        }
        assert_eq!((KNOBS[5].tighten)(base).steps, 2.0 * base.steps);
        assert_eq!((KNOBS[4].tighten)(base).trtol, base.trtol / 2.0);
    }
}
