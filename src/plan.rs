// Arc planner

use crate::liberty::{self, Cell, Header, function};
use crate::profile::{Corner, Profile};
use crate::simulate::{self, CellBench, Measured, Mode, Point};
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub type Levels = BTreeMap<String, bool>;

// a free side state may lie this far from the slowest and still share its table
pub const SAME_STATE_SHARE: f64 = 0.01;

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Plan {
    pub profile: Profile,
    pub header: Header,
    pub corners: Vec<Corner>,
    pub checked: Vec<String>,
    pub cells: Vec<CellPlan>,
    pub slew_reach: Vec<SlewReach>,
}

// the slowest output slew that any arc gives at its largest load, at one supply, which the slew index of that
// supply would have to reach for no table to be read beyond its end
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct SlewReach {
    pub vdd: f64,
    pub slew: f64,
    pub cell: String,
    pub arc: String,
    pub temp: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellPlan {
    pub name: String,
    pub full_name: String,
    pub structure: Cell,
    pub ports: Vec<String>,
    // relative to the project's root
    pub netlist: PathBuf,
    pub arcs: Vec<Arc>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Arc {
    pub id: String,
    pub related: String,
    pub pin: String,
    pub timing_type: String,
    pub sense: String,
    pub when: String,
    pub sdf_cond: String,
    pub states: Vec<Levels>,
    pub rise_state: Levels,
    pub fall_state: Levels,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub probe: Probe,
}

// how the free side states compared at the grid's corner points
#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct Probe {
    pub states: usize,
    pub widest_spread_percent: Option<f64>,
    pub split: bool,
    pub note: String,
    pub windows: Vec<ProbeWindow>,
}

// the settling time seen at one probe, which sizes the windows of the grid
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ProbeWindow {
    pub state: Levels,
    pub vdd: f64,
    pub temp: f64,
    pub slew: f64,
    pub load: f64,
    pub settle: Option<f64>,
    pub output_slew: Option<f64>,
}

impl Arc {
    pub fn positive(&self) -> bool {
        self.sense == "positive_unate"
    }

    // the side states simulated on the grid, each with the output edges it serves
    pub fn simulated(&self) -> Vec<(Levels, bool, bool)> {
        if self.rise_state == self.fall_state {
            vec![(self.rise_state.clone(), true, true)]
        } else {
            vec![(self.rise_state.clone(), true, false), (self.fall_state.clone(), false, true)]
        }
    }
}

impl Plan {
    pub fn read(root: &Path) -> Result<Plan> {
        crate::files::read_json(&root.join("build/plan.json")).context("run the plan stage first")
    }

    pub fn cell(&self, name: &str) -> Result<&CellPlan> {
        self.cells.iter().find(|cell| cell.name == name).with_context(|| format!("the plan has no cell {name}"))
    }
}

// one sensitizing group: the related pin, the sense, and the full side states
#[derive(Clone, Debug, PartialEq)]
pub struct Sensitized {
    pub related: String,
    pub positive: bool,
    pub others: Vec<String>,
    pub states: Vec<Levels>,
}

// every input that can toggle the output, each sense, and the side states under which it does
pub fn sensitized(function_text: &str, inputs: &[String]) -> Result<Vec<Sensitized>> {
    let expression = function::parse(function_text)?;
    let names = expression.names();
    if let Some(stranger) = names.iter().find(|name| !inputs.contains(name)) {
        bail!("the function {function_text:?} names {stranger}, which is not an input of the cell");
    }
    let used: Vec<String> = inputs.iter().filter(|input| names.contains(*input)).cloned().collect();
    let mut found = Vec::new();
    for related in &used {
        let others: Vec<String> = used.iter().filter(|other| *other != related).cloned().collect();
        let mut by_sense: [Vec<Levels>; 2] = [Vec::new(), Vec::new()];
        for code in 0..(1u32 << others.len()) {
            let mut levels: Levels = others.iter().enumerate().map(|(bit, name)| (name.clone(), code >> (others.len() - 1 - bit) & 1 == 1)).collect();
            levels.insert(related.clone(), false);
            let low = expression.eval(&levels)?;
            levels.insert(related.clone(), true);
            let high = expression.eval(&levels)?;
            levels.remove(related);
            if low != high {
                by_sense[usize::from(high)].push(levels);
            }
        }
        for (sense, states) in by_sense.into_iter().enumerate().rev() {
            if !states.is_empty() {
                found.push(Sensitized { related: related.clone(), positive: sense == 1, others: others.clone(), states });
            }
        }
    }
    Ok(found)
}

pub fn when_of(states: &[Levels], others: &[String]) -> Result<(String, String)> {
    let when = function::sop(states, others)?;
    let sdf = function::sdf_cond(&when)?;
    Ok((when, sdf))
}

// The slowest state is the one whose delays, each over the slowest delay at that probe, add up to most. A state that
// failed at a probe counts as twice the slowest there, so that a failure is never read as a fast state.
pub fn slowest(delays: &[Vec<Option<f64>>]) -> Result<usize> {
    let probes = delays.first().map_or(0, Vec::len);
    if delays.is_empty() || probes == 0 || delays.iter().any(|row| row.len() != probes) {
        bail!("the side states were probed unequally: {delays:?}");
    }
    let mut scores = vec![0.0; delays.len()];
    for probe in 0..probes {
        let known: Vec<f64> = delays.iter().filter_map(|row| row[probe]).collect();
        let Some(top) = known.iter().copied().max_by(f64::total_cmp) else { continue };
        for (state, row) in delays.iter().enumerate() {
            scores[state] += match row[probe] {
                Some(delay) if top.abs() > 0.0 => delay / top.abs(),
                Some(_) => 0.0,
                None => 2.0,
            };
        }
    }
    let mut best = 0;
    for state in 1..scores.len() {
        if scores[state] > scores[best] {
            best = state;
        }
    }
    Ok(best)
}

// whether free side states this far apart, in percent of the slowest, keep one table
pub fn shares_a_table(widest_percent: f64) -> bool {
    widest_percent <= 100.0 * SAME_STATE_SHARE
}

// the widest spread, in percent of the slowest, over probes and edges; None where a probe failed
pub fn spread(delays: &[Vec<Option<f64>>]) -> Option<f64> {
    let probes = delays.first()?.len();
    let mut widest: f64 = 0.0;
    for probe in 0..probes {
        let column: Option<Vec<f64>> = delays.iter().map(|row| row[probe]).collect();
        let column = column?;
        let top = column.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        for delay in column {
            let share = if top == delay { 0.0 } else if top.abs() > 0.0 { (top - delay) / top.abs() } else { f64::INFINITY };
            widest = widest.max(share);
        }
    }
    Some(100.0 * widest)
}

pub fn run(root: &Path, profile: &Profile) -> Result<Plan> {
    let shipped = profile.shipped_liberty("tt_025C_1v80")?;
    let library = liberty::parse::parse(&crate::files::read(&shipped)?).with_context(|| format!("cannot read {}", shipped.display()))?;
    let header = liberty::read::header(&library)?;
    let corners = profile.corners();
    let checked = profile.checked_corners().into_iter().map(|corner| corner.name).collect();

    // arcs from the functions
    let mut cells = Vec::new();
    for name in &profile.cells {
        let full_name = profile.full_name(name);
        let structure = liberty::read::cell(&library, &header, &full_name)?;
        let netlist = crate::extract::netlist_path(Path::new(""), &full_name);
        let text = crate::files::read(&root.join(&netlist)).with_context(|| format!("run the extract stage first for {name}"))?;
        let ports = crate::extract::ports(&text, &full_name).with_context(|| format!("{} has no subcircuit {full_name}", netlist.display()))?;
        let arcs = arcs_of(&structure)?;
        cells.push(CellPlan { name: name.clone(), full_name, structure, ports, netlist, arcs });
    }
    let mut plan = Plan { profile: profile.clone(), header, corners, checked, cells, slew_reach: Vec::new() };

    // probe the free side states, and find how far the slew indices must reach
    probe(root, &mut plan)?;
    plan.slew_reach = slew_reach(root, &plan)?;
    crate::files::write_json(&root.join("build/plan.json"), &plan)?;
    let count: usize = plan.cells.iter().map(|cell| cell.arcs.len()).sum();
    println!("plan: {count} arcs over {} cells, {} corners", plan.cells.len(), plan.corners.len());
    for reach in &plan.slew_reach {
        println!("  output slews at {} V reach {:.3} ns ({} {} at {} C, largest load)", reach.vdd, reach.slew * 1e9, reach.cell, reach.arc, reach.temp);
    }
    for cell in &plan.cells {
        for arc in cell.arcs.iter().filter(|arc| arc.probe.states > 1) {
            println!("  {} {}: {}", cell.name, arc.id, arc.probe.note);
        }
    }
    Ok(plan)
}

// candidate arcs: one per sensitizing group, to be split or kept after probing
fn arcs_of(structure: &Cell) -> Result<Vec<Arc>> {
    let inputs: Vec<String> = structure.pins.iter().filter(|pin| pin.direction == "input").map(|pin| pin.name.clone()).collect();
    let mut arcs = Vec::new();
    for pin in structure.pins.iter().filter(|pin| pin.direction == "output") {
        let Some(function_text) = &pin.function else { bail!("{}: output {} has no function", structure.name, pin.name) };
        if pin.three_state.is_some() {
            bail!("{}: the three-state output {} is not characterised yet", structure.name, pin.name);
        }
        for group in sensitized(function_text, &inputs)? {
            let kit = pin
                .timing
                .iter()
                .find(|timing| timing.related_pin == group.related)
                .with_context(|| format!("{}: the kit has no timing of {} to {} for its index", structure.name, group.related, pin.name))?;
            let (when, sdf_cond) = when_of(&group.states, &group.others)?;
            let sense = if group.positive { "positive_unate" } else { "negative_unate" };
            arcs.push(Arc {
                id: format!("{}_{}_{}", group.related, pin.name, if group.positive { "pos" } else { "neg" }),
                related: group.related.clone(),
                pin: pin.name.clone(),
                timing_type: "combinational".into(),
                sense: sense.into(),
                when,
                sdf_cond,
                rise_state: group.states[0].clone(),
                fall_state: group.states[0].clone(),
                states: group.states,
                slews: kit.slews.clone(),
                loads: kit.loads.clone(),
                probe: Probe::default(),
            });
        }
    }
    Ok(arcs)
}

// The slowest output slew at the largest load of each supply: first from the probes at the kit's last slew, then
// again with that slew as the input, since a slower input slows the output further.
pub fn slew_reach(root: &Path, plan: &Plan) -> Result<Vec<SlewReach>> {
    let mut candidates: BTreeMap<String, Vec<(SlewReach, Option<f64>)>> = BTreeMap::new();
    let label = |vdd: f64| format!("{vdd:.3}");
    for cell in &plan.cells {
        for arc in &cell.arcs {
            let (last_slew, last_load) = (arc.slews[arc.slews.len() - 1], arc.loads[arc.loads.len() - 1]);
            for probe in arc.probe.windows.iter().filter(|probe| probe.slew == last_slew && probe.load == last_load) {
                let reach = SlewReach { vdd: probe.vdd, slew: f64::NAN, cell: cell.name.clone(), arc: arc.id.clone(), temp: probe.temp };
                candidates.entry(label(probe.vdd)).or_default().push((reach, probe.output_slew));
            }
        }
    }
    let mut first = BTreeMap::new();
    for vdd in &plan.profile.supplies {
        let found = candidates.get(&label(*vdd)).cloned().with_context(|| format!("no probe at {vdd} V"))?;
        first.insert(label(*vdd), slowest_slew(found).with_context(|| format!("no slew reach at {vdd} V"))?);
    }

    // probe each simulated state at that slew and the largest load
    let mut requests = Vec::new();
    let mut labels = Vec::new();
    for (cell_index, cell) in plan.cells.iter().enumerate() {
        for arc in &cell.arcs {
            for (state, _, _) in arc.simulated() {
                for corner in &plan.corners {
                    let slew = first[&label(corner.vdd)].slew;
                    requests.push((cell_index, Point::of(arc, &state, corner, slew, arc.loads[arc.loads.len() - 1], simulate::FIRST_WINDOW)));
                    labels.push(SlewReach { vdd: corner.vdd, slew: f64::NAN, cell: cell.name.clone(), arc: arc.id.clone(), temp: corner.temp });
                }
            }
        }
    }
    let benches: Vec<CellBench> = plan.cells.iter().map(|cell| CellBench::new(root, plan, cell)).collect::<Result<_>>()?;
    let results = simulate::measure(root, &benches, &requests, Mode::Simulate, "reach")?;
    for (reach, measured) in labels.into_iter().zip(results) {
        let slew = measured.slew_rise.zip(measured.slew_fall).map(|(rise, fall)| rise.max(fall));
        candidates.entry(label(reach.vdd)).or_default().push((reach, slew));
    }
    let mut found = Vec::new();
    for vdd in &plan.profile.supplies {
        found.push(slowest_slew(candidates.remove(&label(*vdd)).context("no reach candidates")?)?);
    }
    Ok(found)
}

// the candidate with the slowest output slew; a failed probe leaves the reach unknown
pub fn slowest_slew(candidates: Vec<(SlewReach, Option<f64>)>) -> Result<SlewReach> {
    let mut slowest: Option<SlewReach> = None;
    for (candidate, slew) in candidates {
        let slew = slew.with_context(|| format!("{} {}: the probe at {} C, largest slew and load, failed", candidate.cell, candidate.arc, candidate.temp))?;
        if slowest.as_ref().is_none_or(|known| slew > known.slew) {
            slowest = Some(SlewReach { slew, ..candidate });
        }
    }
    slowest.context("no probe at the largest slew and load")
}

// the four corner points of the grid
pub fn probe_points(arc: &Arc, state: &Levels, corners: &[Corner]) -> Vec<Point> {
    let mut points = Vec::new();
    for corner in corners {
        for slew in [arc.slews[0], arc.slews[arc.slews.len() - 1]] {
            for load in [arc.loads[0], arc.loads[arc.loads.len() - 1]] {
                points.push(Point::of(arc, state, corner, slew, load, simulate::FIRST_WINDOW));
            }
        }
    }
    points
}

fn probe(root: &Path, plan: &mut Plan) -> Result<()> {
    let mut requests = Vec::new();
    for (cell_index, cell) in plan.cells.iter().enumerate() {
        for arc in &cell.arcs {
            for state in &arc.states {
                for point in probe_points(arc, state, &plan.corners) {
                    requests.push((cell_index, point));
                }
            }
        }
    }
    let benches: Vec<CellBench> = plan.cells.iter().map(|cell| CellBench::new(root, plan, cell)).collect::<Result<_>>()?;
    let results = simulate::measure(root, &benches, &requests, Mode::Simulate, "probe")?;
    let mut found: BTreeMap<(usize, String, Levels), Vec<(Point, Measured)>> = BTreeMap::new();
    for ((cell_index, point), measured) in requests.into_iter().zip(results) {
        found.entry((cell_index, format!("{}>{}", point.related, point.pin), point.levels.clone())).or_default().push((point, measured));
    }

    // keep or split each arc
    for (cell_index, cell) in plan.cells.iter_mut().enumerate() {
        let mut arcs = Vec::new();
        for arc in std::mem::take(&mut cell.arcs) {
            let key = |state: &Levels| (cell_index, format!("{}>{}", arc.related, arc.pin), state.clone());
            let mut rises = Vec::new();
            let mut falls = Vec::new();
            let mut windows = Vec::new();
            for state in &arc.states {
                let rows = found.get(&key(state)).with_context(|| format!("{}: no probe of {}", cell.name, arc.id))?;
                rises.push(rows.iter().map(|(_, measured)| measured.delay_rise).collect::<Vec<_>>());
                falls.push(rows.iter().map(|(_, measured)| measured.delay_fall).collect::<Vec<_>>());
                for (point, measured) in rows {
                    windows.push(ProbeWindow {
                        state: state.clone(),
                        vdd: point.vdd,
                        temp: point.temp,
                        slew: point.slew,
                        load: point.load,
                        settle: measured.settle(),
                        output_slew: measured.slew_rise.zip(measured.slew_fall).map(|(rise, fall)| rise.max(fall)),
                    });
                }
            }
            let both: Vec<Vec<Option<f64>>> = rises.iter().zip(&falls).map(|(rise, fall)| rise.iter().chain(fall).copied().collect()).collect();
            let widest = if arc.states.len() > 1 { spread(&both) } else { Some(0.0) };
            let failed = windows.iter().filter(|window| window.settle.is_none()).count();
            let keep = arc.states.len() == 1 || widest.is_some_and(shares_a_table);
            let note = match widest {
                _ if arc.states.len() == 1 => "one side state".to_string(),
                Some(widest) if keep => format!("{} side states within {widest:.2}% of the slowest: one table, slowest state", arc.states.len()),
                Some(widest) => format!("{} side states differ by up to {widest:.1}%: split into one arc a state", arc.states.len()),
                None => format!("{} side states, {failed} probes failed: split into one arc a state", arc.states.len()),
            };
            let probe = Probe { states: arc.states.len(), widest_spread_percent: widest, split: !keep, note, windows };
            if keep {
                let rise_state = arc.states[slowest(&rises)?].clone();
                let fall_state = arc.states[slowest(&falls)?].clone();
                arcs.push(Arc { rise_state, fall_state, probe, ..arc });
            } else {
                let others: Vec<String> = arc.states[0].keys().cloned().collect();
                for state in &arc.states {
                    let (when, sdf_cond) = when_of(std::slice::from_ref(state), &others)?;
                    let label: String = state.values().map(|level| if *level { '1' } else { '0' }).collect();
                    arcs.push(Arc {
                        id: format!("{}_{label}", arc.id),
                        when,
                        sdf_cond,
                        states: vec![state.clone()],
                        rise_state: state.clone(),
                        fall_state: state.clone(),
                        probe: probe.clone(),
                        ..arc.clone()
                    });
                }
            }
        }
        cell.arcs = arcs;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn a2bb2oi_has_four_positive_and_negative_groups() {
        let found = sensitized("(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)", &names(&["A1_N", "A2_N", "B1", "B2"])).unwrap();
        let summary: Vec<(String, bool, usize)> = found.iter().map(|group| (group.related.clone(), group.positive, group.states.len())).collect();
        assert_eq!(summary, [("A1_N".into(), true, 3), ("A2_N".into(), true, 3), ("B1".into(), false, 3), ("B2".into(), false, 3)]);
        let (when, sdf) = when_of(&found[0].states, &found[0].others).unwrap();
        assert_eq!(when, "!A2_N&!B1 | !A2_N&!B2");
        assert!(sdf.contains("A2_N == 1'b0"), "{sdf}");
    }

    #[test]
    fn an_inverter_has_one_state_and_when_one() {
        let found = sensitized("(!A)", &names(&["A"])).unwrap();
        assert_eq!(found.len(), 1);
        assert!(!found[0].positive);
        assert_eq!(when_of(&found[0].states, &found[0].others).unwrap().0, "1");
    }

    #[test]
    fn xor_gives_both_senses() {
        let found = sensitized("A^B", &names(&["A", "B"])).unwrap();
        assert_eq!(found.len(), 4);
        assert!(found.iter().any(|group| group.related == "A" && group.positive && group.states[0]["B"] == false));
        assert!(found.iter().any(|group| group.related == "A" && !group.positive && group.states[0]["B"] == true));
    }

    #[test]
    fn a_function_naming_a_stranger_fails() {
        assert!(sensitized("A&C", &names(&["A", "B"])).is_err());
    }

    #[test]
    fn the_slowest_state_is_found_first_or_last() {
        let slow = vec![Some(120e-12), Some(80e-12), Some(300e-12), Some(-5e-12)];
        let fast = vec![Some(100e-12), Some(79e-12), Some(290e-12), Some(-6e-12)];
        assert_eq!(slowest(&[slow.clone(), fast.clone()]).unwrap(), 0);
        assert_eq!(slowest(&[fast.clone(), slow.clone()]).unwrap(), 1);
        assert_eq!(slowest(&[fast.clone(), fast.clone(), slow]).unwrap(), 2);
    }

    #[test]
    fn a_failed_probe_is_never_the_fast_state() {
        let failed = vec![None, Some(80e-12)];
        let known = vec![Some(100e-12), Some(80e-12)];
        assert_eq!(slowest(&[known, failed]).unwrap(), 1);
    }

    #[test]
    fn unequal_probes_fail() {
        assert!(slowest(&[vec![Some(1.0)], vec![]]).is_err());
        assert!(slowest(&[]).is_err());
    }

    fn reach(cell: &str, slew: Option<f64>) -> (SlewReach, Option<f64>) {
        (SlewReach { vdd: 1.2, slew: f64::NAN, cell: cell.into(), arc: "A_Y_neg".into(), temp: -40.0 }, slew)
    }

    #[test]
    fn the_slew_reach_is_the_slowest_first_or_last() {
        assert_eq!(slowest_slew(vec![reach("slow", Some(12e-9)), reach("fast", Some(2e-9))]).unwrap().cell, "slow");
        assert_eq!(slowest_slew(vec![reach("fast", Some(2e-9)), reach("slow", Some(12e-9))]).unwrap().cell, "slow");
        assert_eq!(slowest_slew(vec![reach("fast", Some(2e-9)), reach("slow", Some(12e-9))]).unwrap().slew, 12e-9);
    }

    #[test]
    fn a_failed_or_missing_reach_probe_fails() {
        assert!(slowest_slew(vec![reach("slow", Some(12e-9)), reach("failed", None)]).is_err());
        assert!(slowest_slew(vec![]).is_err());
    }

    #[test]
    fn side_states_just_past_one_percent_are_split() {
        assert!(shares_a_table(1.0));
        assert!(shares_a_table(0.99));
        assert!(!shares_a_table(1.01));
    }

    #[test]
    fn spread_is_against_the_slowest_first_or_last() {
        let first = spread(&[vec![Some(100.0), Some(10.0)], vec![Some(98.0), Some(10.0)]]).unwrap();
        let last = spread(&[vec![Some(98.0), Some(10.0)], vec![Some(100.0), Some(10.0)]]).unwrap();
        assert!((first - 2.0).abs() < 1e-9 && (last - 2.0).abs() < 1e-9, "{first} {last}");
    }

    #[test]
    fn spread_is_against_the_slowest() {
        let widest = spread(&[vec![Some(100.0), Some(10.0)], vec![Some(99.5), Some(10.0)]]).unwrap();
        assert!((widest - 0.5).abs() < 1e-9, "{widest}");
        let widest = spread(&[vec![Some(100.0), Some(10.0)], vec![Some(100.0), Some(9.8)]]).unwrap();
        assert!((widest - 2.0).abs() < 1e-9, "{widest}");
        assert_eq!(spread(&[vec![Some(1.0)], vec![None]]), None);
    }
}
