// Arc planner

use super::bench::{self, CellBench, Measured, Mode, Point};
use super::planned::{Arc, Axis, CellPlan, Levels, Plan, Probe, ProbeWindow, Reach, Storage, storage};
use crate::liberty::{self, Cell, function};
use crate::profile::{Corner, Profile};
use crate::table::Form;
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::path::Path;

// a free side state may lie this far from the slowest and still share its table
pub const SAME_STATE_SHARE: f64 = 0.01;
// values that the slew index may gain past the kit's last slew
pub const MOST_EXTENSIONS: usize = 4;
// the load of the index (counted from one) at which the output slew must fit the last slew, about a fan-out of four
pub const REACH_LOAD: usize = 4;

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

// one arc of a three-state output, before probing
#[derive(Clone, Debug, PartialEq)]
pub struct ThreeStateArc {
    pub related: String,
    pub timing_type: String,
    pub positive: bool,
    pub others: Vec<String>,
    pub states: Vec<Levels>,
    pub rise_state: Levels,
    pub fall_state: Levels,
}

// every level of the named inputs, in order
fn every_state(names: &[String]) -> Vec<Levels> {
    (0..(1u32 << names.len()))
        .map(|code| names.iter().enumerate().map(|(bit, name)| (name.clone(), code >> (names.len() - 1 - bit) & 1 == 1)).collect())
        .collect()
}

// The arcs of a three-state output. A data input drives the output where three_state is false (combinational, under
// those side states). An input of three_state enables and disables it: the enable arc's rise is the side state whose
// function is 1, and the disable arc's rise (0 to Z) the one whose function is 0, each by its own state. The sense
// is that of the edge that enables, or disables.
pub fn three_state_arcs(function_text: &str, three_state_text: &str, inputs: &[String]) -> Result<Vec<ThreeStateArc>> {
    let function = function::parse(function_text)?;
    let three_state = function::parse(three_state_text)?;
    let data = function.names();
    let control = three_state.names();
    if let Some(stranger) = data.iter().chain(&control).find(|name| !inputs.contains(name)) {
        bail!("{stranger} is not an input of the cell");
    }
    if let Some(both) = data.iter().find(|name| control.contains(*name)) {
        bail!("{both} appears in both the function and three_state, which the planner does not take");
    }
    let used: Vec<String> = inputs.iter().filter(|input| data.contains(*input) || control.contains(*input)).cloned().collect();
    let mut found = Vec::new();

    // data inputs, where the output is driven
    for related in used.iter().filter(|name| data.contains(*name)) {
        let others: Vec<String> = used.iter().filter(|other| *other != related).cloned().collect();
        let mut by_sense: [Vec<Levels>; 2] = [Vec::new(), Vec::new()];
        for mut levels in every_state(&others) {
            if three_state.eval(&levels)? {
                continue;
            }
            levels.insert(related.clone(), false);
            let low = function.eval(&levels)?;
            levels.insert(related.clone(), true);
            let high = function.eval(&levels)?;
            levels.remove(related);
            if low != high {
                by_sense[usize::from(high)].push(levels);
            }
        }
        for (sense, states) in by_sense.into_iter().enumerate().rev() {
            if let Some(first) = states.first().cloned() {
                let timing_type = "combinational".to_string();
                found.push(ThreeStateArc { related: related.clone(), timing_type, positive: sense == 1, others: others.clone(), rise_state: first.clone(), fall_state: first, states });
            }
        }
    }

    // control inputs
    for related in used.iter().filter(|name| control.contains(*name)) {
        let others: Vec<String> = used.iter().filter(|other| *other != related).cloned().collect();
        let mut high_states = Vec::new();
        let mut low_states = Vec::new();
        let mut off_when_high = None;
        for mut levels in every_state(&others) {
            levels.insert(related.clone(), false);
            let off_low = three_state.eval(&levels)?;
            levels.insert(related.clone(), true);
            let off_high = three_state.eval(&levels)?;
            levels.remove(related);
            if off_low == off_high {
                continue;
            }
            if off_when_high.is_some_and(|known| known != off_high) {
                bail!("{related} disables the output on both of its edges, under different side states");
            }
            off_when_high = Some(off_high);
            if function.eval(&levels)? { high_states.push(levels) } else { low_states.push(levels) }
        }
        let Some(off_when_high) = off_when_high else { continue };
        let ([high], [low]) = (high_states.as_slice(), low_states.as_slice()) else {
            bail!("{related} enables the output under {} states driving 1 and {} driving 0, and one of each is characterised", high_states.len(), low_states.len());
        };
        let states = vec![high.clone(), low.clone()];
        found.push(ThreeStateArc {
            related: related.clone(),
            timing_type: "three_state_enable".into(),
            positive: !off_when_high,
            others: others.clone(),
            states: states.clone(),
            rise_state: high.clone(),
            fall_state: low.clone(),
        });
        found.push(ThreeStateArc {
            related: related.clone(),
            timing_type: "three_state_disable".into(),
            positive: off_when_high,
            others: others.clone(),
            states,
            rise_state: low.clone(),
            fall_state: high.clone(),
        });
    }
    Ok(found)
}

// The clock-to-output arc of a flip-flop output: the side states are every level of the inputs other than the clock
// and the data under which the clear is off and the next state is the data.
pub fn clock_arc_states(storage: &Storage, inputs: &[String]) -> Result<(Vec<String>, Vec<Levels>)> {
    let next_state = function::parse(&storage.next_state)?;
    if let Some(stranger) = next_state.names().iter().find(|name| !inputs.contains(name)) {
        bail!("next_state names {stranger}, which is not an input of the cell");
    }
    let others: Vec<String> = inputs.iter().filter(|input| **input != storage.clock && **input != storage.data).cloned().collect();
    let mut states = Vec::new();
    for state in every_state(&others) {
        if storage.clear.as_ref().is_some_and(|(pin, level)| state.get(pin) == Some(level)) {
            continue;
        }
        let mut follows = true;
        for data in [false, true] {
            let mut levels = state.clone();
            levels.insert(storage.data.clone(), data);
            follows &= next_state.eval(&levels)? == data;
        }
        if follows {
            states.push(state);
        }
    }
    if states.is_empty() {
        bail!("no side state lets the output follow {}", storage.data);
    }
    Ok((others, states))
}

pub fn when_of(states: &[Levels], others: &[String]) -> Result<(String, String)> {
    let when = function::sop(states, others)?;
    let sdf = function::sdf_cond(&when)?;
    Ok((when, sdf))
}

// The slowest state is the one that is slowest at the most probes. A tie goes to the state whose delays, each over
// the slowest delay at that probe, add up to most.
pub fn slowest(delays: &[Vec<f64>]) -> Result<usize> {
    let probes = delays.first().map_or(0, Vec::len);
    if delays.is_empty() || probes == 0 || delays.iter().any(|row| row.len() != probes) {
        bail!("the side states were probed unequally: {delays:?}");
    }
    if delays.iter().flatten().any(|delay| !delay.is_finite()) {
        bail!("a side-state probe has no finite delay: {delays:?}");
    }
    let mut wins = vec![0usize; delays.len()];
    let mut scores = vec![0.0; delays.len()];
    for probe in 0..probes {
        let top = delays.iter().map(|row| row[probe]).fold(f64::NEG_INFINITY, f64::max);
        for (state, row) in delays.iter().enumerate() {
            if row[probe] == top {
                wins[state] += 1;
            }
            if top.abs() > 0.0 {
                scores[state] += row[probe] / top.abs();
            }
        }
    }
    let mut best = 0;
    for state in 1..delays.len() {
        if (wins[state], scores[state]) > (wins[best], scores[best]) {
            best = state;
        }
    }
    Ok(best)
}

// whether free side states this far apart, in percent of the slowest, keep one table
pub fn shares_a_table(widest_percent: f64) -> bool {
    widest_percent <= 100.0 * SAME_STATE_SHARE
}

// The widest spread, in percent of the slowest, over probes and edges. A spread from a slowest delay of exactly zero
// is written as the largest finite value, because the plan is stored as JSON.
pub fn spread(delays: &[Vec<f64>]) -> f64 {
    let probes = delays.first().map_or(0, Vec::len);
    let mut widest: f64 = 0.0;
    for probe in 0..probes {
        let top = delays.iter().map(|row| row[probe]).fold(f64::NEG_INFINITY, f64::max);
        for row in delays {
            let delay = row[probe];
            let share = if top == delay { 0.0 } else if top.abs() > 0.0 { (top - delay) / top.abs() } else { f64::INFINITY };
            widest = widest.max(share);
        }
    }
    (100.0 * widest).min(f64::MAX)
}

// the cells, arcs and index of a profile, before any probe
pub fn outline(root: &Path, profile: &Profile) -> Result<Plan> {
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
        let netlist = super::extract::netlist_path(Path::new(""), &full_name);
        let text = crate::files::read(&root.join(&netlist)).with_context(|| format!("run the extract stage first for {name}"))?;
        let ports = super::extract::ports(&text, &full_name).with_context(|| format!("{} has no subcircuit {full_name}", netlist.display()))?;
        let mut arcs = arcs_of(&structure)?;
        let (slews, loads) = one_index(name, &arcs)?;

        // every arc takes the cell's slew index and its output's first load index, to the digit
        let mut output_loads: BTreeMap<String, Vec<f64>> = BTreeMap::new();
        for arc in &arcs {
            output_loads.entry(arc.pin.clone()).or_insert_with(|| arc.loads.clone());
        }
        for arc in &mut arcs {
            arc.slews = slews.clone();
            arc.loads = output_loads[&arc.pin].clone();
        }
        let netlist_sha256 = crate::files::sha256(&text);
        cells.push(CellPlan { name: name.clone(), full_name, structure, ports, netlist, netlist_sha256, slews, loads, arcs });
    }
    Ok(Plan { profile: profile.clone(), header, corners, checked, cells, axes: Vec::new() })
}

pub fn run(root: &Path, profile: &Profile) -> Result<Plan> {
    let mut plan = outline(root, profile)?;

    // carry each supply's slew axis past the kit's, then probe the free side states
    plan.axes = extend(root, &plan)?;
    probe(root, &mut plan)?;
    crate::files::write_json(&plan.folder(root).join("plan.json"), &plan)?;
    let count: usize = plan.cells.iter().map(|cell| cell.arcs.len()).sum();
    println!("plan: {count} arcs over {} cells, {} corners", plan.cells.len(), plan.corners.len());
    for axis in &plan.axes {
        let steps: Vec<String> = axis.steps.iter().map(|step| format!("{:.3} ns from {:.3} ns ({} {})", step.output_slew * 1e9, step.slew * 1e9, step.cell, step.arc)).collect();
        let added: Vec<String> = axis.added.iter().map(|slew| format!("{:.3}", slew * 1e9)).collect();
        println!("  slew axis at {:.2} V, {} C: slowest output slew {}; added slews {} ns", axis.vdd, axis.temp, steps.join(", "), if added.is_empty() { "none".to_string() } else { added.join(", ") });
    }
    for cell in &plan.cells {
        for arc in cell.arcs.iter().filter(|arc| arc.probe.states > 1) {
            println!("  {} {}: {}", cell.name, arc.id, arc.probe.note);
        }
    }
    Ok(plan)
}

// The kit's slew index, which every arc of a cell shares, and the load index of its first output. Each output keeps
// its own load index (fa_2's SUM ends at 288.4 fF and COUT at 293.0 fF), which every arc of that output shares.
fn one_index(cell: &str, arcs: &[Arc]) -> Result<(Vec<f64>, Vec<f64>)> {
    let first = arcs.first().with_context(|| format!("{cell} has no arc"))?;
    if let Some(other) = arcs.iter().find(|arc| !same_index(&arc.slews, &first.slews)) {
        bail!("{cell}: the kit's slew indexes of {} and {} differ, and the planner keeps one slew index a cell", first.id, other.id);
    }
    for arc in arcs {
        let output = arcs.iter().find(|other| other.pin == arc.pin).unwrap_or(arc);
        if !same_index(&arc.loads, &output.loads) {
            bail!("{cell}: the kit's load indexes of {} and {} differ, and the planner keeps one load index an output", output.id, arc.id);
        }
    }
    if first.loads.len() < REACH_LOAD || first.slews.len() < 2 {
        bail!("{cell}: the kit's index of {} slews and {} loads is too short to extend", first.slews.len(), first.loads.len());
    }
    Ok((first.slews.clone(), first.loads.clone()))
}

// The kit writes one index to differing digits in its tables (fa_2's slews 0.1224745 and 0.122474 ns, 4.1e-6
// apart); values within a hundred-thousandth of each other are one index value.
pub const SAME_INDEX_SHARE: f64 = 1e-5;

pub fn same_index(a: &[f64], b: &[f64]) -> bool {
    a.len() == b.len() && a.iter().zip(b).all(|(x, y)| (x - y).abs() <= SAME_INDEX_SHARE * x.abs().max(y.abs()))
}

// candidate arcs: one per sensitizing group, to be split or kept after probing
fn arcs_of(structure: &Cell) -> Result<Vec<Arc>> {
    let inputs: Vec<String> = structure.pins.iter().filter(|pin| pin.direction == "input").map(|pin| pin.name.clone()).collect();
    let mut arcs = Vec::new();
    for pin in structure.pins.iter().filter(|pin| pin.direction == "output") {
        let Some(function_text) = &pin.function else { bail!("{}: output {} has no function", structure.name, pin.name) };
        if let Some(three_state) = &pin.three_state {
            for found in three_state_arcs(function_text, three_state, &inputs).with_context(|| format!("{}: output {}", structure.name, pin.name))? {
                let kit = pin
                    .timing
                    .iter()
                    .find(|timing| timing.related_pin == found.related && timing.timing_type == found.timing_type)
                    .with_context(|| format!("{}: the kit has no {} timing of {} to {} for its index", structure.name, found.timing_type, found.related, pin.name))?;
                let (when, sdf_cond) = when_of(&found.states, &found.others)?;
                let suffix = match found.timing_type.as_str() {
                    "three_state_enable" => "enable".to_string(),
                    "three_state_disable" => "disable".to_string(),
                    _ => if found.positive { "pos".to_string() } else { "neg".to_string() },
                };
                arcs.push(Arc {
                    id: format!("{}_{}_{suffix}", found.related, pin.name),
                    related: found.related.clone(),
                    pin: pin.name.clone(),
                    timing_type: found.timing_type.clone(),
                    sense: if found.positive { "positive_unate" } else { "negative_unate" }.into(),
                    when,
                    sdf_cond,
                    rise_state: found.rise_state.clone(),
                    fall_state: found.fall_state.clone(),
                    states: found.states,
                    slews: kit.slews.clone(),
                    loads: kit.loads.clone(),
                    probe: Probe::default(),
                });
            }
            continue;
        }
        if let Some(ff) = &structure.ff
            && ff.names.iter().any(|name| name == function_text.trim())
        {
            let storage = storage(structure)?;
            if storage.clear.is_none() {
                bail!("{}: its ff group has no clear, and the bench sets the stored value through the clear", structure.name);
            }
            if function_text.trim() != storage.names[0] {
                bail!("{}: output {} is {function_text}, and only the stored value itself is characterised", structure.name, pin.name);
            }
            let (others, states) = clock_arc_states(&storage, &inputs).with_context(|| format!("{}: output {}", structure.name, pin.name))?;
            let kit = pin
                .timing
                .iter()
                .find(|timing| timing.related_pin == storage.clock && timing.timing_type == "rising_edge")
                .with_context(|| format!("{}: the kit has no rising_edge timing of {} to {} for its index", structure.name, storage.clock, pin.name))?;
            let (when, sdf_cond) = when_of(&states, &others)?;
            arcs.push(Arc {
                id: format!("{}_{}_rising", storage.clock, pin.name),
                related: storage.clock.clone(),
                pin: pin.name.clone(),
                timing_type: "rising_edge".into(),
                sense: "non_unate".into(),
                when,
                sdf_cond,
                rise_state: states[0].clone(),
                fall_state: states[0].clone(),
                states,
                slews: kit.slews.clone(),
                loads: kit.loads.clone(),
                probe: Probe::default(),
            });
            continue;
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

// the slew to add past the end of an index, at the ratio of its last two values, while the output slew does not fit
pub fn next_slew(slews: &[f64], output_slew: f64) -> Result<Option<f64>> {
    let [.., previous, last] = slews else { bail!("an index of {} slews has no ratio to extend by", slews.len()) };
    if output_slew <= *last {
        return Ok(None);
    }
    Ok(Some(last * (last / previous)))
}

// the candidate with the slowest output slew; a failed measurement fails with its point named
pub fn slowest_reach(candidates: Vec<(Reach, Option<f64>, String)>) -> Result<Reach> {
    let mut slowest: Option<Reach> = None;
    for (candidate, slew, point) in candidates {
        let slew = slew.with_context(|| format!("the output slew failed at {point}"))?;
        if slowest.as_ref().is_none_or(|known| slew > known.output_slew) {
            slowest = Some(Reach { output_slew: slew, ..candidate });
        }
    }
    slowest.context("no arc was simulated for the slew reach")
}

// One step of a supply's axis: the slowest reach over every cell, and the slew to add where it passes the last slew.
pub fn axis_step(slews: &[f64], candidates: Vec<(Reach, Option<f64>, String)>) -> Result<(Reach, Option<f64>)> {
    let reach = slowest_reach(candidates)?;
    let next = next_slew(slews, reach.output_slew)?;
    Ok((reach, next))
}

// the last two slews, which every cell must share for one axis a supply
fn shared_end(plan: &Plan) -> Result<Vec<f64>> {
    let first = plan.cells.first().context("the plan has no cell")?;
    let end = first.slews[first.slews.len() - 2..].to_vec();
    if let Some(other) = plan.cells.iter().find(|cell| !same_index(&cell.slews[cell.slews.len() - 2..], &end)) {
        bail!("{} and {} end their kit slew indexes differently, and the planner adds one slew axis a supply to every cell", first.name, other.name);
    }
    Ok(end)
}

// Extend each supply's slew axis by the index's own ratio until, at that supply's coldest temperature, the slowest
// output slew of every cell at its fourth load, with the last slew as input, lies within the last slew. Every cell
// of the supply shares the axis, since any output may drive any input.
fn extend(root: &Path, plan: &Plan) -> Result<Vec<Axis>> {
    let benches: Vec<CellBench> = plan.cells.iter().map(|cell| CellBench::new(root, plan, cell)).collect::<Result<_>>()?;
    let end = shared_end(plan)?;
    let mut supplies = plan.profile.supplies.clone();
    supplies.sort_by(f64::total_cmp);
    let mut axes = Vec::new();
    for vdd in supplies {
        let temp = plan.profile.coldest_at(vdd).with_context(|| format!("the profile runs no corner at {vdd:.2} V"))?;
        let corner = Corner::new(&plan.profile.process, vdd, temp);
        let mut axis = Axis { vdd, temp, added: Vec::new(), steps: Vec::new() };
        for round in 0..=MOST_EXTENSIONS {
            let slews: Vec<f64> = end.iter().chain(&axis.added).copied().collect();
            let slew = slews[slews.len() - 1];
            let mut requests = Vec::new();
            let mut labels = Vec::new();
            for (index, cell) in plan.cells.iter().enumerate() {
                for arc in cell.arcs.iter().filter(|arc| arc.forms().len() == Form::ALL.len()) {
                    let load = arc.loads[REACH_LOAD - 1];
                    for state in &arc.states {
                        let point = Point::of(arc, state, &corner, slew, load, bench::FIRST_WINDOW);
                        let reach = Reach { cell: cell.name.clone(), load, slew, output_slew: f64::NAN, arc: arc.id.clone(), state: state.clone() };
                        labels.push((reach, describe(&cell.name, &point)));
                        requests.push((index, point));
                    }
                }
            }
            let results = bench::measure(root, &benches, &requests, Mode::Simulate, &format!("extend{round}"))?;
            let candidates = labels.into_iter().zip(results).zip(&requests).map(|(((reach, described), measured), (_, point))| (reach, point.output_slew(&measured), described)).collect();
            let (reach, next) = axis_step(&slews, candidates)?;
            axis.steps.push(reach.clone());
            let Some(next) = next else { break };
            if round == MOST_EXTENSIONS {
                bail!(
                    "{}: the output slew is {:.3} ns from a {:.3} ns input at {vdd} V and {temp} C after {MOST_EXTENSIONS} added slews",
                    reach.cell, reach.output_slew * 1e9, reach.slew * 1e9
                );
            }
            axis.added.push(next);
        }
        axes.push(axis);
    }
    Ok(axes)
}

// a point in words, for errors
pub fn describe(cell: &str, point: &Point) -> String {
    let state: Vec<String> = point.levels.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect();
    format!(
        "{cell} {} to {} ({}) at {} V, {} C, slew {:.4} ns, load {:.4} fF",
        point.related, point.pin, state.join(" "), point.vdd, point.temp, point.slew * 1e9, point.load * 1e15
    )
}

// the rise and fall delays of a state's probes; a probe that failed fails the plan with its point named
pub fn edge_delays<'a>(cell: &str, rows: impl Iterator<Item = &'a (Point, Measured)>) -> Result<(Vec<f64>, Vec<f64>)> {
    let mut rise = Vec::new();
    let mut fall = Vec::new();
    for (point, measured) in rows {
        let failed = || format!("a side-state probe failed after {} window doublings: {}", bench::DOUBLINGS, describe(cell, point));
        rise.push(measured.delay_rise.with_context(failed)?);
        fall.push(measured.delay_fall.with_context(failed)?);
    }
    Ok((rise, fall))
}

// the four corner points of the grid at each corner, on that supply's axis
pub fn probe_points(plan: &Plan, arc: &Arc, state: &Levels, corners: &[Corner]) -> Vec<Point> {
    let mut points = Vec::new();
    for corner in corners {
        let slews = plan.slews(arc, corner.vdd);
        for slew in [slews[0], slews[slews.len() - 1]] {
            for load in [arc.loads[0], arc.loads[arc.loads.len() - 1]] {
                points.push(Point::of(arc, state, corner, slew, load, bench::FIRST_WINDOW));
            }
        }
    }
    points
}

// the settling time and output slew that one corner probe gives its state
pub fn probe_window(point: &Point, measured: &Measured) -> ProbeWindow {
    ProbeWindow {
        state: point.levels.clone(),
        vdd: point.vdd,
        temp: point.temp,
        slew: point.slew,
        load: point.load,
        settle: point.settle(measured),
        output_slew: point.output_slew(measured),
    }
}

// the corners at the coldest and the hottest temperature that the profile runs at the highest and the lowest supply
pub fn extreme_corners(profile: &Profile) -> Vec<Corner> {
    let lowest = profile.supplies.iter().copied().fold(f64::INFINITY, f64::min);
    let highest = profile.supplies.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let corners = profile.corners();
    let ends = |vdd: f64| {
        let temps: Vec<f64> = corners.iter().filter(|corner| corner.vdd == vdd).map(|corner| corner.temp).collect();
        [temps.iter().copied().fold(f64::INFINITY, f64::min), temps.iter().copied().fold(f64::NEG_INFINITY, f64::max)]
    };
    corners.iter().filter(|corner| [lowest, highest].contains(&corner.vdd) && ends(corner.vdd).contains(&corner.temp)).cloned().collect()
}

fn probe(root: &Path, plan: &mut Plan) -> Result<()> {
    let benches: Vec<CellBench> = plan.cells.iter().map(|cell| CellBench::new(root, plan, cell)).collect::<Result<_>>()?;

    // the grid's corner points of every state at every corner, for the windows
    let mut requests = Vec::new();
    for (cell_index, cell) in plan.cells.iter().enumerate() {
        for arc in &cell.arcs {
            for state in &arc.states {
                for point in probe_points(plan, arc, state, &plan.corners) {
                    requests.push((cell_index, point));
                }
            }
        }
    }
    let results = bench::measure(root, &benches, &requests, Mode::Simulate, "probe")?;
    let mut corner_probes: BTreeMap<(usize, String, Levels), Vec<(Point, Measured)>> = BTreeMap::new();
    for ((cell_index, point), measured) in requests.into_iter().zip(results) {
        corner_probes.entry((cell_index, point.arc_key(), point.levels.clone())).or_default().push((point, measured));
    }
    for (cell_index, cell) in plan.cells.iter_mut().enumerate() {
        for arc in &mut cell.arcs {
            let mut windows = Vec::new();
            for state in &arc.states {
                let rows = corner_probes.get(&(cell_index, arc.key(), state.clone())).with_context(|| format!("{}: no probe of {}", cell.name, arc.id))?;
                windows.extend(rows.iter().map(|(point, measured)| probe_window(point, measured)));
            }
            arc.probe.windows = windows;
        }
    }

    // every grid point of every free state at the extreme corners, with the windows that the grid will use
    let extremes = extreme_corners(&plan.profile);
    let mut requests = Vec::new();
    for (cell_index, cell) in plan.cells.iter().enumerate() {
        for arc in cell.arcs.iter().filter(|arc| arc.states.len() > 1 && !arc.three_state()) {
            for state in &arc.states {
                for corner in &extremes {
                    for slew in &plan.slews(arc, corner.vdd) {
                        for load in &arc.loads {
                            let window = bench::window(arc, state, corner.vdd, corner.temp, *slew, *load);
                            requests.push((cell_index, Point::of(arc, state, corner, *slew, *load, window)));
                        }
                    }
                }
            }
        }
    }
    let results = bench::measure(root, &benches, &requests, Mode::Simulate, "states")?;
    let mut grid_probes: BTreeMap<(usize, String, Levels), Vec<(Point, Measured)>> = BTreeMap::new();
    for ((cell_index, point), measured) in requests.into_iter().zip(results) {
        grid_probes.entry((cell_index, point.arc_key(), point.levels.clone())).or_default().push((point, measured));
    }

    // keep or split each arc
    for (cell_index, cell) in plan.cells.iter_mut().enumerate() {
        let mut arcs = Vec::new();
        for arc in std::mem::take(&mut cell.arcs) {
            if arc.states.len() == 1 {
                let probe = Probe { states: 1, note: "one side state".into(), ..arc.probe.clone() };
                arcs.push(Arc { probe, ..arc });
                continue;
            }
            if arc.three_state() {
                let probe = Probe { states: arc.states.len(), note: "the side state sets the output edge".into(), ..arc.probe.clone() };
                arcs.push(Arc { probe, ..arc });
                continue;
            }
            let key = |state: &Levels| (cell_index, arc.key(), state.clone());
            let mut rises = Vec::new();
            let mut falls = Vec::new();
            for state in &arc.states {
                let rows = corner_probes.get(&key(state)).into_iter().flatten().chain(grid_probes.get(&key(state)).into_iter().flatten());
                let (rise, fall) = edge_delays(&cell.name, rows)?;
                rises.push(rise);
                falls.push(fall);
            }
            let both: Vec<Vec<f64>> = rises.iter().zip(&falls).map(|(rise, fall)| rise.iter().chain(fall).copied().collect()).collect();
            let widest = spread(&both);
            let keep = shares_a_table(widest);
            let points = rises[0].len();
            let note = if keep {
                format!("{} side states within {widest:.2}% of the slowest at {points} probes: one table, slowest state", arc.states.len())
            } else {
                format!("{} side states differ by up to {widest:.1}% at {points} probes: split into one arc a state", arc.states.len())
            };
            let probe = Probe { states: arc.states.len(), points, widest_spread_percent: widest, split: !keep, note, windows: arc.probe.windows.clone() };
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

    const FA_SUM: &str = "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
    const FA_COUT: &str = "(A&B) | (A&CIN) | (B&CIN)";

    #[test]
    fn fa_2s_sum_has_both_senses_under_parity_and_cout_positive_where_the_others_differ() {
        let inputs = names(&["A", "B", "CIN"]);
        let sum = sensitized(FA_SUM, &inputs).unwrap();
        let summary: Vec<(String, bool, usize)> = sum.iter().map(|group| (group.related.clone(), group.positive, group.states.len())).collect();
        let expected: Vec<(String, bool, usize)> = ["A", "B", "CIN"].iter().flat_map(|pin| [(pin.to_string(), true, 2), (pin.to_string(), false, 2)]).collect();
        assert_eq!(summary, expected);
        let (when, _) = when_of(&sum[0].states, &sum[0].others).unwrap();
        assert_eq!(when, "!B&!CIN | B&CIN");
        let cout = sensitized(FA_COUT, &inputs).unwrap();
        assert!(cout.iter().all(|group| group.positive && group.states.len() == 2));
        assert_eq!(when_of(&cout[0].states, &cout[0].others).unwrap().0, "!B&CIN | B&!CIN");
    }

    #[test]
    fn fa_2s_sum_with_one_sense_swapped_fails_the_sense_check() {
        let inputs = names(&["A", "B", "CIN"]);
        for (function, groups) in [(FA_SUM, sensitized(FA_SUM, &inputs).unwrap()), (FA_COUT, sensitized(FA_COUT, &inputs).unwrap())] {
            for group in &groups {
                let (when, _) = when_of(&group.states, &group.others).unwrap();
                let sense = if group.positive { "positive_unate" } else { "negative_unate" };
                let swapped = if group.positive { "negative_unate" } else { "positive_unate" };
                function::check_sense(function, &when, &group.related, sense).unwrap();
                let error = function::check_sense(function, &when, &group.related, swapped).unwrap_err().to_string();
                assert!(error.contains(swapped) && error.contains(&group.related), "{error}");
            }
        }
        // a when that mixes the parities, and one that admits nothing, fail too
        assert!(function::check_sense(FA_SUM, "!B&!CIN | B&!CIN", "A", "positive_unate").is_err());
        assert!(function::check_sense(FA_SUM, "B&!B", "A", "positive_unate").is_err());
        assert!(function::check_sense(FA_SUM, "!B&!CIN", "A", "rising").is_err());
    }

    #[test]
    fn mux4_1_arcs_are_found_under_the_select_and_the_data_that_matter() {
        let inputs = names(&["A0", "A1", "A2", "A3", "S0", "S1"]);
        let function = "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)";
        let groups = sensitized(function, &inputs).unwrap();
        let summary: Vec<(String, bool, usize)> = groups.iter().map(|group| (group.related.clone(), group.positive, group.states.len())).collect();
        assert_eq!(
            summary,
            [
                ("A0".into(), true, 8),
                ("A1".into(), true, 8),
                ("A2".into(), true, 8),
                ("A3".into(), true, 8),
                ("S0".into(), true, 8),
                ("S0".into(), false, 8),
                ("S1".into(), true, 8),
                ("S1".into(), false, 8)
            ]
        );
        assert_eq!(groups.iter().map(|group| group.states.len()).sum::<usize>(), 64);
        assert_eq!(when_of(&groups[0].states, &groups[0].others).unwrap().0, "!S0&!S1");
        for group in &groups {
            let (when, _) = when_of(&group.states, &group.others).unwrap();
            function::check_sense(function, &when, &group.related, if group.positive { "positive_unate" } else { "negative_unate" }).unwrap();
        }
    }

    #[test]
    fn a_function_naming_a_stranger_fails() {
        assert!(sensitized("A&C", &names(&["A", "B"])).is_err());
    }

    #[test]
    fn the_slowest_state_is_found_first_or_last() {
        let slow = vec![120e-12, 80e-12, 300e-12, -5e-12];
        let fast = vec![100e-12, 79e-12, 290e-12, -6e-12];
        assert_eq!(slowest(&[slow.clone(), fast.clone()]).unwrap(), 0);
        assert_eq!(slowest(&[fast.clone(), slow.clone()]).unwrap(), 1);
        assert_eq!(slowest(&[fast.clone(), fast.clone(), slow]).unwrap(), 2);
    }

    #[test]
    fn the_state_slowest_at_most_probes_wins_over_one_far_probe() {
        // the second state is far slower at one probe, the first slightly slower at three
        let most = vec![101.0, 101.0, 101.0, 100.0];
        let once = vec![100.0, 100.0, 100.0, 150.0];
        assert_eq!(slowest(&[most.clone(), once.clone()]).unwrap(), 0);
        assert_eq!(slowest(&[once, most]).unwrap(), 1);
    }

    #[test]
    fn a_tie_in_probes_goes_to_the_larger_sum() {
        let a = vec![100.0, 90.0];
        let b = vec![95.0, 100.0];
        assert_eq!(slowest(&[a.clone(), b.clone()]).unwrap(), 1);
        assert_eq!(slowest(&[b, a]).unwrap(), 0);
    }

    #[test]
    fn unequal_probes_fail() {
        assert!(slowest(&[vec![1.0], vec![]]).is_err());
        assert!(slowest(&[]).is_err());
    }

    #[test]
    fn a_probe_without_a_finite_delay_ranks_no_state_in_either_order() {
        for bad in [f64::NAN, f64::INFINITY] {
            assert!(slowest(&[vec![1.0, bad], vec![2.0, 3.0]]).is_err());
            assert!(slowest(&[vec![2.0, 3.0], vec![1.0, bad]]).is_err());
        }
    }

    fn probe_row(delay_rise: Option<f64>) -> (Point, Measured) {
        let point = Point {
            related: "B1".into(),
            pin: "Y".into(),
            positive: false,
            levels: BTreeMap::from([("A1_N".to_string(), true)]),
            vdd: 1.2,
            temp: -40.0,
            slew: 1.5e-9,
            load: 69.59e-15,
            window: 20e-9,
            kind: Default::default(),
        };
        (point, Measured { delay_rise, delay_fall: Some(1e-10), slew_rise: Some(1e-10), slew_fall: Some(1e-10), window: 20e-9 })
    }

    #[test]
    fn a_failed_side_state_probe_fails_with_its_point() {
        let rows = [probe_row(Some(2e-10)), probe_row(None)];
        let error = format!("{:#}", edge_delays("a2bb2oi_1", rows.iter()).unwrap_err());
        assert!(error.contains("a2bb2oi_1 B1 to Y (A1_N=1) at 1.2 V, -40 C, slew 1.5000 ns, load 69.5900 fF"), "{error}");
        let (rise, fall) = edge_delays("a2bb2oi_1", rows[..1].iter()).unwrap();
        assert_eq!((rise, fall), (vec![2e-10], vec![1e-10]));
    }

    fn reach(arc: &str, slew: Option<f64>) -> (Reach, Option<f64>, String) {
        reach_of("a2bb2oi_1", arc, slew)
    }

    fn reach_of(cell: &str, arc: &str, slew: Option<f64>) -> (Reach, Option<f64>, String) {
        (Reach { cell: cell.into(), load: 5e-15, slew: 1.5e-9, output_slew: f64::NAN, arc: arc.into(), state: Levels::new() }, slew, format!("{arc} point"))
    }

    #[test]
    fn a_supply_axis_follows_the_slower_of_two_cells_in_either_order() {
        // clkinv_8 fits within 1.5 ns, a2bb2oi_1 does not, so both cells get the added slew
        let kit = [0.65e-9, 1.5e-9];
        let slow = || reach_of("a2bb2oi_1", "B1_Y_neg", Some(2.6e-9));
        let fast = || reach_of("clkinv_8", "A_Y_neg", Some(0.4e-9));
        for candidates in [vec![slow(), fast()], vec![fast(), slow()]] {
            let (found, next) = axis_step(&kit, candidates).unwrap();
            assert_eq!((found.cell.as_str(), found.output_slew), ("a2bb2oi_1", 2.6e-9));
            assert!((next.unwrap() - 1.5e-9 * 1.5 / 0.65).abs() < 1e-21);
        }

        // with both within the last slew the supply gains nothing
        let (found, next) = axis_step(&kit, vec![fast(), reach_of("a2bb2oi_1", "B1_Y_neg", Some(1.4e-9))]).unwrap();
        assert_eq!((found.cell.as_str(), next), ("a2bb2oi_1", None));
    }

    #[test]
    fn each_supply_adds_its_own_slews_to_every_cell() {
        let arc = Arc {
            id: "A_Y_neg".into(),
            related: "A".into(),
            pin: "Y".into(),
            timing_type: "combinational".into(),
            sense: "negative_unate".into(),
            when: String::new(),
            sdf_cond: String::new(),
            states: vec![],
            rise_state: Levels::new(),
            fall_state: Levels::new(),
            slews: vec![0.65e-9, 1.5e-9],
            loads: vec![1e-15],
            probe: Default::default(),
        };
        let mut plan = Plan {
            profile: toml::from_str(include_str!("../../profiles/sample.toml")).unwrap(),
            header: crate::liberty::Header::default(),
            corners: vec![],
            checked: vec![],
            cells: vec![],
            axes: vec![],
        };
        plan.axes = vec![
            Axis { vdd: 1.8, temp: -40.0, added: vec![], steps: vec![] },
            Axis { vdd: 1.0, temp: -40.0, added: vec![3.46e-9, 7.97e-9], steps: vec![] },
        ];
        assert_eq!(plan.slews(&arc, 1.8), [0.65e-9, 1.5e-9]);
        assert_eq!(plan.slews(&arc, 1.0), [0.65e-9, 1.5e-9, 3.46e-9, 7.97e-9]);
        assert_eq!(plan.slews(&arc, 1.2), [0.65e-9, 1.5e-9]);
    }

    #[test]
    fn the_slew_reach_is_the_slowest_first_or_last() {
        assert_eq!(slowest_reach(vec![reach("slow", Some(12e-9)), reach("fast", Some(2e-9))]).unwrap().arc, "slow");
        assert_eq!(slowest_reach(vec![reach("fast", Some(2e-9)), reach("slow", Some(12e-9))]).unwrap().arc, "slow");
        assert_eq!(slowest_reach(vec![reach("fast", Some(2e-9)), reach("slow", Some(12e-9))]).unwrap().output_slew, 12e-9);
    }

    #[test]
    fn a_failed_or_missing_reach_probe_fails() {
        let error = slowest_reach(vec![reach("slow", Some(12e-9)), reach("failed", None)]).unwrap_err().to_string();
        assert!(error.contains("failed point"), "{error}");
        assert!(slowest_reach(vec![]).is_err());
    }

    #[test]
    fn the_extension_stops_exactly_when_the_slew_fits() {
        let kit = [0.65e-9, 1.5e-9];
        assert_eq!(next_slew(&kit, 1.5e-9).unwrap(), None);
        assert_eq!(next_slew(&kit, 1.2e-9).unwrap(), None);
        let next = next_slew(&kit, 1.5e-9 * (1.0 + 1e-9)).unwrap().unwrap();
        assert!((next - 1.5e-9 * 1.5 / 0.65).abs() < 1e-21, "{next}");
        assert!(next_slew(&[1.5e-9], 2e-9).is_err());
    }

    #[test]
    fn index_values_a_hundred_thousandth_apart_are_one_index() {
        let kit = [0.01, 0.122474, 1.5];
        let fa_2 = [0.01, 0.1224745, 1.5];
        assert!(same_index(&kit, &fa_2) && same_index(&fa_2, &kit));
        let past = [0.01, 0.122474 * (1.0 + 1.1e-5), 1.5];
        assert!(!same_index(&kit, &past) && !same_index(&past, &kit));
        assert!(!same_index(&kit, &kit[..2]));
    }

    #[test]
    fn extreme_corners_of_named_corners_are_each_supplys_ends() {
        let text = include_str!("../../profiles/sample.toml");
        let mut profile: Profile = toml::from_str(text).unwrap();
        profile.temperatures = Default::default();
        profile.study = Default::default();
        profile.corners = vec!["tt_025C_1v80".into(), "tt_n40C_1v20".into(), "tt_125C_1v20".into(), "tt_045C_1v20".into()];
        profile.check().unwrap();
        let names: Vec<String> = extreme_corners(&profile).into_iter().map(|corner| corner.name).collect();
        assert_eq!(names, ["tt_025C_1v80", "tt_n40C_1v20", "tt_125C_1v20"]);
        let checked: Vec<String> = profile.checked_corners().into_iter().map(|corner| corner.name).collect();
        assert_eq!(checked, ["tt_025C_1v80", "tt_n40C_1v20"]);
    }

    #[test]
    fn extreme_corners_are_the_four_ends() {
        let profile: Profile = toml::from_str(include_str!("../../profiles/sample.toml")).unwrap();
        let names: Vec<String> = extreme_corners(&profile).into_iter().map(|corner| corner.name).collect();
        assert_eq!(names, ["tt_n40C_1v80", "tt_125C_1v80", "tt_n40C_1v20", "tt_125C_1v20"]);
    }

    #[test]
    fn side_states_just_past_one_percent_are_split() {
        assert!(shares_a_table(1.0));
        assert!(shares_a_table(0.99));
        assert!(!shares_a_table(1.01));
    }

    #[test]
    fn spread_is_against_the_slowest_first_or_last() {
        let first = spread(&[vec![100.0, 10.0], vec![98.0, 10.0]]);
        let last = spread(&[vec![98.0, 10.0], vec![100.0, 10.0]]);
        assert!((first - 2.0).abs() < 1e-9 && (last - 2.0).abs() < 1e-9, "{first} {last}");
    }

    #[test]
    fn spread_is_against_the_slowest() {
        let widest = spread(&[vec![100.0, 10.0], vec![99.5, 10.0]]);
        assert!((widest - 0.5).abs() < 1e-9, "{widest}");
        let widest = spread(&[vec![100.0, 10.0], vec![100.0, 9.8]]);
        assert!((widest - 2.0).abs() < 1e-9, "{widest}");
        let zero = spread(&[vec![0.0], vec![-1e-12]]);
        assert!(zero.is_finite() && !shares_a_table(zero), "{zero}");
    }

    #[test]
    fn a_spread_past_one_percent_only_inside_the_grid_splits() {
        // the four corner probes agree within 0.5%; one interior probe differs by 1.5%
        let slow = vec![100.0, 200.0, 300.0, 400.0, 150.0, 250.0];
        let fast = vec![99.5, 199.5, 299.5, 399.5, 147.75, 249.0];
        assert!(shares_a_table(spread(&[slow[..4].to_vec(), fast[..4].to_vec()])));
        assert!(!shares_a_table(spread(&[slow.clone(), fast.clone()])));
        assert!(!shares_a_table(spread(&[fast, slow])));
    }

    fn state(pairs: &[(&str, bool)]) -> Levels {
        pairs.iter().map(|(name, level)| (name.to_string(), *level)).collect()
    }

    fn scan_flop() -> Cell {
        let text = include_str!("../../tests/cases/liberty/scan_flop.lib");
        let library = liberty::parse::parse(text).unwrap();
        let header = liberty::read::header(&library).unwrap();
        liberty::read::cell(&library, &header, "small_sdfrtp").unwrap()
    }

    #[test]
    fn a_scan_flop_has_one_clock_arc_with_the_clear_off_and_the_scan_off() {
        let cell = scan_flop();
        let arcs = arcs_of(&cell).unwrap();
        println!("arcs of small_sdfrtp: {:?}", arcs.iter().map(|arc| &arc.id).collect::<Vec<_>>());
        let [arc] = arcs.as_slice() else { panic!("one arc expected, found {}", arcs.len()) };
        assert_eq!((arc.related.as_str(), arc.pin.as_str(), arc.timing_type.as_str(), arc.sense.as_str()), ("CLK", "Q", "rising_edge", "non_unate"));
        assert_eq!(arc.when, "RESET_B&!SCE");
        assert_eq!(arc.states, [state(&[("RESET_B", true), ("SCD", false), ("SCE", false)]), state(&[("RESET_B", true), ("SCD", true), ("SCE", false)])]);
        assert_eq!((arc.slews.len(), arc.loads.len()), (3, 2));
        assert!(!arc.positive() && !arc.three_state());
    }

    #[test]
    fn the_storage_roles_come_from_the_ff_group_and_nextstate_type() {
        let found = storage(&scan_flop()).unwrap();
        assert_eq!((found.clock.as_str(), found.data.as_str()), ("CLK", "D"));
        assert_eq!(found.clear, Some(("RESET_B".to_string(), false)));
    }

    #[test]
    fn a_clear_active_high_leaves_out_the_high_states() {
        let found = Storage { clock: "CLK".into(), data: "D".into(), clear: Some(("R".into(), true)), names: vec![], next_state: "D".into() };
        let (others, states) = clock_arc_states(&found, &names(&["CLK", "D", "R"])).unwrap();
        assert_eq!(others, ["R"]);
        assert_eq!(states, [state(&[("R", false)])]);
    }

    #[test]
    fn a_flop_that_cannot_follow_its_data_or_names_a_stranger_fails() {
        let held = Storage { clock: "CLK".into(), data: "D".into(), clear: None, names: vec![], next_state: "D&!D".into() };
        assert!(clock_arc_states(&held, &names(&["CLK", "D"])).is_err());
        let stranger = Storage { next_state: "D&EN".into(), ..held };
        assert!(clock_arc_states(&stranger, &names(&["CLK", "D"])).is_err());
    }

    #[test]
    fn a_falling_clock_a_preset_or_no_data_pin_fails() {
        let cell = scan_flop();
        let with = |key: &str, value: &str| {
            let mut changed = cell.clone();
            let ff = changed.ff.as_mut().unwrap();
            ff.attributes.retain(|(name, _)| name != key);
            ff.attributes.push((key.to_string(), value.to_string()));
            changed
        };
        assert!(storage(&with("clocked_on", "!CLK")).is_err());
        assert!(storage(&with("preset", "!SET_B")).is_err());
        assert!(storage(&with("clear", "RESET_B&SCE")).is_err());
        let mut no_data = cell.clone();
        no_data.pins.iter_mut().for_each(|pin| pin.nextstate_type = None);
        assert!(storage(&no_data).is_err());
        let mut no_ff = cell.clone();
        no_ff.ff = None;
        assert!(storage(&no_ff).is_err());

        // the bench starts from the clear, so a flop without one has no arc
        let mut no_clear = cell.clone();
        no_clear.ff.as_mut().unwrap().attributes.retain(|(name, _)| name != "clear");
        assert!(storage(&no_clear).is_ok());
        assert!(arcs_of(&no_clear).is_err());
    }

    #[test]
    fn ebufn_has_a_data_arc_an_enable_and_a_disable() {
        let found = three_state_arcs("(A)", "(TE_B)", &names(&["A", "TE_B"])).unwrap();
        let summary: Vec<(&str, &str, bool)> = found.iter().map(|arc| (arc.related.as_str(), arc.timing_type.as_str(), arc.positive)).collect();
        assert_eq!(summary, [("A", "combinational", true), ("TE_B", "three_state_enable", false), ("TE_B", "three_state_disable", true)]);

        // A drives the output only while TE_B is low
        assert_eq!(found[0].states, [state(&[("TE_B", false)])]);
        assert_eq!(when_of(&found[0].states, &found[0].others).unwrap(), ("!TE_B".to_string(), "TE_B == 1'b0".to_string()));

        // Z to 1 comes from A high, and 0 to Z from A low
        assert_eq!((&found[1].rise_state, &found[1].fall_state), (&state(&[("A", true)]), &state(&[("A", false)])));
        assert_eq!((&found[2].rise_state, &found[2].fall_state), (&state(&[("A", false)]), &state(&[("A", true)])));
    }

    #[test]
    fn an_enable_active_high_turns_both_senses_round() {
        let found = three_state_arcs("(A)", "(!EN)", &names(&["A", "EN"])).unwrap();
        assert!(found.iter().any(|arc| arc.timing_type == "three_state_enable" && arc.positive));
        assert!(found.iter().any(|arc| arc.timing_type == "three_state_disable" && !arc.positive));
        assert_eq!(found[0].states, [state(&[("EN", true)])]);
    }

    #[test]
    fn a_three_state_naming_a_stranger_or_a_data_input_fails() {
        assert!(three_state_arcs("(A)", "(OE)", &names(&["A", "TE_B"])).is_err());
        assert!(three_state_arcs("(A&B)", "(B)", &names(&["A", "B"])).is_err());
    }
}
