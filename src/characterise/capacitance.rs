// Pin capacitance

use super::bench::{self, DOUBLINGS};
use super::planned::{CellPlan, Levels, Plan};
use crate::liberty::function::{self, Expr};
use crate::profile::Corner;
use crate::spice::{self, cache::Cache, cache::Figures};
use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

// the window after the pin's edge before any doubling
pub const FIRST_WINDOW: f64 = 2e-9;
const EDGE_AT: f64 = 50e-12;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Kind {
    Input,
    ThreeState,
}

// one pin at one corner, in farads, with the state that gave the largest charge of each edge
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PinCapacitance {
    pub cell: String,
    pub pin: String,
    pub corner: String,
    pub kind: Kind,
    pub rise: f64,
    pub rise_state: Levels,
    pub fall: f64,
    pub fall_state: Levels,
}

// one measurement: the pin ramped both ways under one state of the held inputs
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub pin: String,
    pub levels: Levels,
    pub corner: Corner,
    pub window: f64,
}

// the capacitance of one edge, or why it has none
#[derive(Clone, Debug, PartialEq)]
pub enum Edge {
    Farads(f64),
    Unsettled(String),
}

#[derive(Clone, Debug, Default)]
pub struct Cost {
    pub points: usize,
    pub sessions: usize,
    pub transient_seconds: f64,
}

// an output, with what drives it
struct Output {
    name: String,
    function: Option<Expr>,
    three_state: Option<Expr>,
    // a flip-flop's output: the clear and the level that clears, where the cell has one
    stored: Option<Option<(String, bool)>>,
}

// where an output must sit at the end of a capacitance transient
#[derive(Clone, Copy, Debug, PartialEq)]
enum Rail {
    Off,
    Level(bool),
    // a stored value that the inputs alone do not set, which may be either rail
    Either,
}

impl Output {
    // the rail an output must reach under the final levels
    fn rail(&self, levels: &Levels) -> Result<Rail> {
        if let Some(three_state) = &self.three_state {
            if three_state.eval(levels)? {
                return Ok(Rail::Off);
            }
        }
        if let Some(clear) = &self.stored {
            let cleared = clear.as_ref().is_some_and(|(pin, level)| levels.get(pin) == Some(level));
            return Ok(if cleared { Rail::Level(false) } else { Rail::Either });
        }
        let function = self.function.as_ref().with_context(|| format!("output {} has no function", self.name))?;
        Ok(Rail::Level(function.eval(levels).with_context(|| format!("the rail of output {}", self.name))?))
    }
}

// what every deck of one cell and kind shares
pub struct CapBench {
    pub name: String,
    // where its sessions run: the profile's runs folder
    pub runs: PathBuf,
    pub kind: Kind,
    // the three-state output that a source drives
    driven: Option<String>,
    netlist_text: String,
    models: String,
    inputs: Vec<String>,
    power: Vec<String>,
    outputs: Vec<Output>,
    head: String,
    point_template: String,
    thresholds: crate::liberty::Thresholds,
    derate: f64,
    slew: f64,
    load: f64,
    settings: spice::Settings,
    // a flip-flop's clear and the level that clears
    clear: Option<(String, bool)>,
}

impl CapBench {
    // the input bench of a cell, or with driven the bench of one of its three-state outputs
    pub fn new(root: &Path, plan: &Plan, cell: &CellPlan, driven: Option<&str>) -> Result<CapBench> {
        let structure = &cell.structure;
        let netlist = root.join(&cell.netlist);
        let netlist_text = crate::files::read(&netlist)?;
        let super::bench::Pins { power, ground, inputs, outputs: names } = super::bench::Pins::of(cell)?;
        let storage = if structure.ff.is_some() { Some(super::planned::storage(structure)?) } else { None };
        let mut outputs = Vec::new();
        for pin in structure.pins.iter().filter(|pin| names.contains(&pin.name)) {
            let parse = |text: &Option<String>| text.as_deref().map(function::parse).transpose();
            let stored = storage.as_ref().filter(|storage| pin.function.as_deref().is_some_and(|text| storage.names.iter().any(|name| name == text.trim())));
            if stored.is_some() {
                outputs.push(Output { name: pin.name.clone(), function: None, three_state: None, stored: stored.map(|storage| storage.clear.clone()) });
                continue;
            }
            outputs.push(Output {
                stored: None,
                name: pin.name.clone(),
                function: parse(&pin.function).with_context(|| format!("{}: the function of {}", cell.name, pin.name))?,
                three_state: parse(&pin.three_state).with_context(|| format!("{}: the three_state of {}", cell.name, pin.name))?,
            });
        }
        if let Some(driven) = driven {
            if !outputs.iter().any(|output| output.name == driven && output.three_state.is_some()) {
                bail!("{}: {driven} is no three-state output", cell.name);
            }
        }
        let slew = *cell.slews.first().with_context(|| format!("{} has no slew index", cell.name))?;
        let load = *cell.loads.first().with_context(|| format!("{} has no load index", cell.name))?;

        // circuit lines
        let mut sources = super::bench::Pins::sources(&power, &ground, &inputs, plan.profile.supplies[0]);
        for output in &outputs {
            if Some(output.name.as_str()) == driven {
                sources.push(format!("v{0} {0} 0 pwl(0 0 1 0)", spice::node(&output.name)));
            } else {
                sources.push(format!("cload_{0} {0} 0 {load:e}", spice::node(&output.name)));
            }
        }
        let cards = spice::model_cards(&plan.profile.model_library()?, &plan.profile.process, &netlist_text)?;
        let mut values: BTreeMap<&str, String> = [
            ("session", "{session}".to_string()),
            ("cell", cell.full_name.clone()),
            ("process", plan.profile.process.clone()),
            ("models", cards.join("\n")),
            ("netlist", netlist.display().to_string()),
            ("nodes", cell.ports.iter().map(|port| spice::node(port)).collect::<Vec<_>>().join(" ")),
            ("sources", sources.join("\n")),
            ("options", spice::SETTINGS.options()),
            ("points", "{points}".to_string()),
        ]
        .into();
        let template = match driven {
            Some(pin) => {
                values.insert("pin", pin.to_string());
                "tristate_cap.sp"
            }
            None => "pin_cap.sp",
        };
        let head = spice::render(&spice::template(root, template)?, &values)?;
        Ok(CapBench {
            runs: plan.folder(root).join("runs"),
            name: cell.name.clone(),
            kind: if driven.is_some() { Kind::ThreeState } else { Kind::Input },
            driven: driven.map(str::to_string),
            netlist_text,
            models: spice::models_digest(&cards)?,
            inputs,
            power,
            outputs,
            head,
            point_template: spice::template(root, "cap_point.sp")?,
            thresholds: plan.header.thresholds.clone(),
            derate: plan.header.slew_derate_from_library,
            slew,
            load,
            settings: spice::SETTINGS,
            clear: storage.as_ref().and_then(|storage| storage.clear.clone()),
        })
    }

    // the pins this bench ramps, each with every state of the inputs it holds
    pub fn points(&self, corner: &Corner) -> Result<Vec<Point>> {
        let mut points = Vec::new();
        let pins: Vec<String> = match &self.driven {
            Some(pin) => vec![pin.clone()],
            None => self.inputs.clone(),
        };
        for pin in pins {
            let held: Vec<&String> = self.inputs.iter().filter(|input| **input != pin).collect();
            for code in 0..(1u32 << held.len()) {
                let levels: Levels = held.iter().enumerate().map(|(bit, name)| ((*name).clone(), code >> (held.len() - 1 - bit) & 1 == 1)).collect();
                if self.driven.is_some() && self.disabled(&pin, &levels)? != Some(true) {
                    continue;
                }
                points.push(Point { pin: pin.clone(), levels, corner: corner.clone(), window: FIRST_WINDOW });
            }
        }
        if points.is_empty() {
            bail!("{}: no state of the inputs turns the driver of {} off", self.name, self.driven.as_deref().unwrap_or("its outputs"));
        }
        Ok(points)
    }

    fn disabled(&self, pin: &str, levels: &Levels) -> Result<Option<bool>> {
        let output = self.outputs.iter().find(|output| output.name == pin).with_context(|| format!("{} has no output {pin}", self.name))?;
        output.three_state.as_ref().map(|three_state| three_state.eval(levels)).transpose()
    }

    // edge from 0 to 100% of the swing, for the first index slew between the slew thresholds
    fn ramp(&self, rising: bool) -> f64 {
        let thresholds = &self.thresholds;
        let (lower, upper) = if rising {
            (thresholds.slew_lower_rise, thresholds.slew_upper_rise)
        } else {
            (thresholds.slew_lower_fall, thresholds.slew_upper_fall)
        };
        self.slew * self.derate / ((upper - lower) / 100.0)
    }

    // outputs whose level each transient reports: all but the driven one
    fn watched(&self) -> impl Iterator<Item = &Output> {
        self.outputs.iter().filter(|output| Some(&output.name) != self.driven.as_ref())
    }

    // The control lines of one point; {job} is left for the session to fill. Each edge is a transient of its own
    // from the operating point of its state.
    //
    // A flip-flop's operating point with its clear off can be the latches' balance point (sdfrtp_4's Q at 0.41 to
    // 0.61 V at 1.20 V and 25 C), so its transients start with the clear asserted and release it a window before the
    // measured edge. The charge is taken from that edge on.
    pub fn block(&self, point: &Point) -> Result<String> {
        let vdd = point.corner.vdd;
        let released = self.clear.is_some().then(|| EDGE_AT + self.ramp(true).max(self.ramp(false)));
        let start = released.map_or(EDGE_AT, |released| released + point.window);
        let stop = start + self.ramp(true).max(self.ramp(false)) + point.window;
        let max_step = stop / self.settings.steps;
        let from_time = if released.is_some() { format!("{start:e}") } else { "0".to_string() };

        // sources: the pin rises in the first transient and falls in the second
        let sources = |rising: bool| -> Result<String> {
            let mut lines = Vec::new();
            for port in &self.power {
                lines.push(format!("alter v{} dc={vdd}", spice::node(port)));
            }
            let volts_of = |level: bool| if level { vdd } else { 0.0 };
            let clearing = |input: &str| self.clear.as_ref().filter(|(pin, _)| pin == input).map(|(_, level)| volts_of(*level));
            for input in &self.inputs {
                if *input != point.pin {
                    let level = *point.levels.get(input).with_context(|| format!("{}: the point gives no level to {input}", self.name))?;
                    let volts = volts_of(level);
                    match (clearing(input), released) {
                        (Some(cleared), Some(released)) if cleared != volts => {
                            lines.push(format!("alter @v{}[pwl] = [ 0 {cleared} {EDGE_AT:e} {cleared} {released:e} {volts} {:e} {volts} ]", spice::node(input), stop + max_step))
                        }
                        _ => lines.push(format!("alter @v{}[pwl] = [ 0 {volts} {:e} {volts} ]", spice::node(input), stop + max_step)),
                    }
                }
            }
            let (from, to) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
            let edge = start + self.ramp(rising);
            let shape = match (clearing(&point.pin), released) {
                (Some(cleared), Some(released)) if cleared != from => {
                    format!("0 {cleared} {EDGE_AT:e} {cleared} {released:e} {from} {start:e} {from} {edge:e} {to} {:e} {to}", stop + max_step)
                }
                _ => format!("0 {from} {start:e} {from} {edge:e} {to} {:e} {to}", stop + max_step),
            };
            lines.push(format!("alter @v{}[pwl] = [ {shape} ]", spice::node(&point.pin)));
            Ok(lines.join("\n"))
        };

        // output levels at the end
        let ends = |edge: &str| -> String {
            self.watched().map(|output| format!("meas tran end_{edge}_{0} find v({0}) at={stop:e}", spice::node(&output.name))).collect::<Vec<_>>().join("\n")
        };
        let keep: Vec<String> = self.watched().map(|output| format!("set rise_end_{0} = \"$&end_rise_{0}\"", spice::node(&output.name))).collect();
        let report_rise: String = self.watched().map(|output| format!(" end_rise_{0}=$rise_end_{0}", spice::node(&output.name))).collect();
        let report_fall: String = self.watched().map(|output| format!(" end_fall_{0}=$&end_fall_{0}", spice::node(&output.name))).collect();

        let state: Vec<String> = point.levels.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect();
        let title = format!(
            "{} {}, {}, {vdd} V, {} C, slew {:e} s, load {:e} F, window {:e} s",
            point.pin,
            if self.kind == Kind::Input { "input" } else { "driven with its driver off" },
            if state.is_empty() { "no other input".to_string() } else { state.join(" ") },
            point.corner.temp, self.slew, self.load, point.window
        );
        let values: BTreeMap<&str, String> = [
            ("job", "{job}".to_string()),
            ("title", title),
            ("temp", point.corner.temp.to_string()),
            ("pin", spice::node(&point.pin)),
            ("sources_rise", sources(true)?),
            ("sources_fall", sources(false)?),
            ("step", format!("{:e}", max_step / 10.0)),
            ("stop", format!("{stop:e}")),
            ("from", from_time),
            ("beginning", if released.is_some() { "after the clear's release" } else { "from the operating point of its state" }.to_string()),
            ("end", format!("{:e}", stop + max_step)),
            ("max_step", format!("{max_step:e}")),
            ("ends_rise", ends("rise")),
            ("ends_fall", ends("fall")),
            ("keep_rise", keep.join("\n")),
            ("report_rise", report_rise),
            ("report_fall", report_fall),
        ]
        .into();
        spice::render(&self.point_template, &values)
    }

    pub fn key(&self, block: &str) -> Result<String> {
        spice::point_key(&self.head, block, &self.netlist_text, &self.models)
    }

    pub fn deck(&self, session: &str, blocks: &[String]) -> String {
        spice::session_deck(&self.head, session, blocks)
    }

    // Capacitance of one edge: the charge drawn from the pin's source over the swing. It counts only where every
    // driven output sits within the settled share of its rail at the end.
    pub fn edge(&self, point: &Point, raw: &Figures, rising: bool) -> Result<Edge> {
        let edge = if rising { "rise" } else { "fall" };
        let figure = |name: String| raw.get(&name).copied().with_context(|| format!("{}: a result of {} lacks {name}: {raw:?}", self.name, point.pin));
        let charge = figure(format!("charge_{edge}"))?;
        let mut levels = point.levels.clone();
        if self.driven.is_none() {
            levels.insert(point.pin.clone(), rising);
        }
        let mut unsettled = Vec::new();
        for output in self.watched() {
            let volts = figure(format!("end_{edge}_{}", spice::node(&output.name)))?;
            let rail = output.rail(&levels).with_context(|| format!("{}: {}", self.name, output.name))?;
            let at_rail = |volts: f64| match rail {
                Rail::Off => true,
                Rail::Level(high) => bench::settled(volts, high, point.corner.vdd),
                Rail::Either => bench::settled(volts, true, point.corner.vdd) || bench::settled(volts, false, point.corner.vdd),
            };
            if rail == Rail::Off {
                continue;
            }
            match volts {
                Some(volts) if at_rail(volts) => {}
                Some(volts) => unsettled.push(format!("{} at {volts:.4} V", output.name)),
                None => unsettled.push(format!("{} not measured", output.name)),
            }
        }
        if !unsettled.is_empty() {
            return Ok(Edge::Unsettled(unsettled.join(", ")));
        }
        let Some(charge) = charge else { return Ok(Edge::Unsettled("no charge was measured".into())) };

        // ngspice counts a source's current from its positive node through the source, so a charging source draws a
        // negative one
        let farads = if rising { -charge } else { charge } / point.corner.vdd;
        if !(farads > 0.0) {
            bail!("{}: {} {edge} at {} gives {farads:e} F, which is not above zero", self.name, point.pin, point.corner.name);
        }
        Ok(Edge::Farads(farads))
    }
}

// the state with the largest value, the first of equals
pub fn largest(found: &[(Levels, f64)]) -> Option<(Levels, f64)> {
    let mut best: Option<&(Levels, f64)> = None;
    for entry in found {
        if best.is_none_or(|known| entry.1 > known.1) {
            best = Some(entry);
        }
    }
    best.cloned()
}

pub fn state_text(levels: &Levels) -> String {
    if levels.is_empty() {
        return "no other input".to_string();
    }
    levels.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>().join(" ")
}

// the benches of a cell: its inputs, and each three-state output with its driver off
pub fn benches(root: &Path, plan: &Plan, cell: &CellPlan) -> Result<Vec<CapBench>> {
    let mut found = vec![CapBench::new(root, plan, cell, None)?];
    for pin in cell.structure.pins.iter().filter(|pin| pin.direction == "output" && pin.three_state.is_some()) {
        found.push(CapBench::new(root, plan, cell, Some(&pin.name))?);
    }
    Ok(found)
}

// the benches of every cell of the plan, and their points at every corner
pub fn requests(root: &Path, plan: &Plan) -> Result<(Vec<CapBench>, Vec<(usize, Point)>)> {
    let mut all = Vec::new();
    for cell in &plan.cells {
        all.extend(benches(root, plan, cell)?);
    }
    let mut requests = Vec::new();
    for (index, bench) in all.iter().enumerate() {
        for corner in &plan.corners {
            requests.extend(bench.points(corner)?.into_iter().map(|point| (index, point)));
        }
    }
    Ok((all, requests))
}

// every pin capacitance of the plan at every corner
pub fn measure(root: &Path, plan: &Plan) -> Result<Vec<PinCapacitance>> {
    let (benches, requests) = requests(root, plan)?;
    let (found, cost) = measure_points(root, &benches, &requests)?;
    println!(
        "capacitance: {} points ({} transients) simulated in {} sessions, {:.1} s in transients",
        cost.points, bench::TRANSIENTS_A_POINT * cost.points, cost.sessions, cost.transient_seconds
    );
    for pin in &found {
        println!(
            "  capacitance {} {} at {}: rise {:.4} fF ({}), fall {:.4} fF ({})",
            pin.cell, pin.pin, pin.corner, pin.rise * 1e15, state_text(&pin.rise_state), pin.fall * 1e15, state_text(&pin.fall_state)
        );
    }
    Ok(found)
}

// The capacitances of some points, from the cache or from new sessions, one a bench. A point whose transients did
// not settle runs again with its window doubled, and fails the stage after the last doubling.
pub fn measure_points(root: &Path, benches: &[CapBench], requests: &[(usize, Point)]) -> Result<(Vec<PinCapacitance>, Cost)> {
    let cache = Cache::new(&root.join("build/cache"))?;
    let mut edges: Vec<Option<(f64, f64)>> = vec![None; requests.len()];
    let mut waiting: Vec<usize> = (0..requests.len()).collect();
    let mut failures = Vec::new();
    let cost = Mutex::new(Cost::default());
    for attempt in 0..=DOUBLINGS {
        let scale = f64::from(1u32 << attempt);
        let points: Vec<(usize, Point)> =
            waiting.iter().map(|index| (*index, Point { window: requests[*index].1.window * scale, ..requests[*index].1.clone() })).collect();

        // find what must run
        let mut keys = BTreeMap::new();
        let mut to_run: BTreeMap<usize, Vec<(String, String)>> = BTreeMap::new();
        for (index, point) in &points {
            let bench = &benches[requests[*index].0];
            let block = bench.block(point)?;
            let key = bench.key(&block)?;
            let known = to_run.get(&requests[*index].0).is_some_and(|list| list.iter().any(|(found, _)| *found == key));
            if cache.get(&key)?.is_none() && !known {
                to_run.entry(requests[*index].0).or_default().push((key.clone(), block));
            }
            keys.insert(*index, key);
        }
        let count: usize = to_run.values().map(Vec::len).sum();
        println!("capacitance: window {:.0} ps, {} points, {count} to simulate", FIRST_WINDOW * scale * 1e12, points.len());

        // run the sessions, costliest first
        let label = |bench: &CapBench| match &bench.driven {
            Some(pin) => format!("tristate-{}-{pin}", bench.name),
            None => format!("capacitance-{}", bench.name),
        };
        let mut costs = BTreeMap::new();
        for index in to_run.keys() {
            costs.insert(*index, bench::point_cost(&label(&benches[*index]))?);
        }
        let total: f64 = to_run.iter().map(|(index, list)| list.len() as f64 * costs[index]).sum();
        let mut sessions = Vec::new();
        for (index, list) in &to_run {
            let mut rest = list.as_slice();
            for (part, size) in bench::weighted_parts(list.len(), costs[index], total, rayon::current_num_threads()).into_iter().enumerate() {
                let (chunk, after) = rest.split_at(size);
                sessions.push((*index, format!("{}-a{attempt}-p{part}", label(&benches[*index])), chunk.to_vec()));
                rest = after;
            }
        }
        sessions.sort_by(|a, b| (b.2.len() as f64 * costs[&b.0]).total_cmp(&(a.2.len() as f64 * costs[&a.0])));
        sessions.par_iter().try_for_each(|(index, name, chunk)| -> Result<()> {
            let bench = &benches[*index];
            let blocks: Vec<String> = chunk.iter().map(|(_, block)| block.clone()).collect();
            let outcome = spice::session::run(&bench.runs.join(name), &bench.deck(name, &blocks), chunk.len(), &|| {})?;
            for line in &outcome.lines {
                let figures: Figures = line.values.iter().cloned().collect();
                cache.put(&chunk[line.job].0, &figures)?;
            }
            println!("  {name}: {} points in {:.1} s", chunk.len(), outcome.wall_seconds);
            bench::record_cost(&label(bench), chunk.len(), outcome.transient_seconds)?;
            let mut stats = bench::PROGRESS.stats.lock().map_err(|_| anyhow::anyhow!("the statistics lock is poisoned"))?;
            stats.points += chunk.len();
            stats.sessions += 1;
            stats.transient_seconds += outcome.transient_seconds;
            stats.session_seconds += outcome.wall_seconds;
            let mut cost = cost.lock().map_err(|_| anyhow::anyhow!("the cost lock is poisoned"))?;
            cost.points += chunk.len();
            cost.sessions += 1;
            cost.transient_seconds += outcome.transient_seconds;
            Ok(())
        })?;

        // read back, and keep the unsettled points for a longer window
        let mut again = Vec::new();
        for (index, point) in &points {
            let bench = &benches[requests[*index].0];
            let raw = cache.get(&keys[index])?.context("a capacitance result went missing from the cache")?;
            match (bench.edge(point, &raw, true)?, bench.edge(point, &raw, false)?) {
                (Edge::Farads(rise), Edge::Farads(fall)) => edges[*index] = Some((rise, fall)),
                (rise, fall) if attempt == DOUBLINGS => {
                    let why: Vec<String> = [("rise", rise), ("fall", fall)]
                        .into_iter()
                        .filter_map(|(edge, found)| match found {
                            Edge::Unsettled(why) => Some(format!("{edge}: {why}")),
                            Edge::Farads(_) => None,
                        })
                        .collect();
                    failures.push(format!(
                        "{} {} ({}) at {}: not settled after a window of {:.0} ps ({})",
                        bench.name, point.pin, state_text(&point.levels), point.corner.name, point.window * 1e12, why.join("; ")
                    ));
                }
                _ => again.push(*index),
            }
        }
        waiting = again;
        if waiting.is_empty() {
            break;
        }
    }
    if !failures.is_empty() {
        bail!("{} capacitance points failed after {DOUBLINGS} window doublings:\n  {}", failures.len(), failures.join("\n  "));
    }

    // the largest charge of each edge over the states
    let mut grouped: BTreeMap<(String, String, String, Kind), (Vec<(Levels, f64)>, Vec<(Levels, f64)>)> = BTreeMap::new();
    for ((index, point), found) in requests.iter().zip(&edges) {
        let (rise, fall) = found.context("a capacitance point was left without a result")?;
        let bench = &benches[*index];
        let entry = grouped.entry((bench.name.clone(), point.corner.name.clone(), point.pin.clone(), bench.kind)).or_default();
        entry.0.push((point.levels.clone(), rise));
        entry.1.push((point.levels.clone(), fall));
    }
    let mut found = Vec::new();
    for ((cell, corner, pin, kind), (rises, falls)) in grouped {
        let (rise_state, rise) = largest(&rises).context("no rise was measured")?;
        let (fall_state, fall) = largest(&falls).context("no fall was measured")?;
        found.push(PinCapacitance { cell, pin, corner, kind, rise, rise_state, fall, fall_state });
    }
    let cost = cost.into_inner().map_err(|_| anyhow::anyhow!("the cost lock is poisoned"))?;
    Ok((found, cost))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn levels(pairs: &[(&str, bool)]) -> Levels {
        pairs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect()
    }

    #[test]
    fn the_largest_charge_is_picked_in_either_order() {
        let low = (levels(&[("B", false)]), 1.2e-15);
        let high = (levels(&[("B", true)]), 1.5e-15);
        for found in [vec![low.clone(), high.clone()], vec![high.clone(), low.clone()]] {
            assert_eq!(largest(&found), Some(high.clone()));
        }
        assert_eq!(largest(&[]), None);
    }

    // a bench of a two-input cell whose output Y is !(A&B), turned off by C where three_state is given
    fn bench(three_state: Option<&str>) -> CapBench {
        let mut inputs = vec!["A".to_string(), "B".to_string()];
        if three_state.is_some() {
            inputs.push("C".into());
        }
        CapBench {
            runs: PathBuf::from("build/runs"),
            name: "nand".into(),
            kind: Kind::Input,
            driven: None,
            netlist_text: String::new(),
            models: String::new(),
            inputs,
            power: vec!["VPWR".into()],
            outputs: vec![Output {
                name: "Y".into(),
                function: Some(function::parse("!(A&B)").unwrap()),
                three_state: three_state.map(|text| function::parse(text).unwrap()),
                stored: None,
            }],
            head: String::new(),
            point_template: String::new(),
            thresholds: Default::default(),
            derate: 1.0,
            slew: 10e-12,
            load: 1e-15,
            settings: spice::SETTINGS,
            clear: None,
        }
    }

    fn point(levels_of_others: &[(&str, bool)]) -> Point {
        Point { pin: "A".into(), levels: levels(levels_of_others), corner: Corner::new("tt", 1.8, 25.0), window: FIRST_WINDOW }
    }

    fn raw(pairs: &[(&str, Option<f64>)]) -> Figures {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn each_edge_takes_its_own_charge_over_the_swing() {
        // A rises with B high, so Y falls to 0 V; A falls, so Y rises to 1.8 V
        let found = raw(&[("charge_rise", Some(-3.6e-15)), ("end_rise_y", Some(0.0)), ("charge_fall", Some(2.7e-15)), ("end_fall_y", Some(1.8))]);
        let bench = bench(None);
        let on = point(&[("B", true)]);
        let Edge::Farads(rise) = bench.edge(&on, &found, true).unwrap() else { panic!("the rise did not settle") };
        let Edge::Farads(fall) = bench.edge(&on, &found, false).unwrap() else { panic!("the fall did not settle") };
        assert!((rise - 2e-15).abs() < 1e-24 && (fall - 1.5e-15).abs() < 1e-24, "{rise:e} {fall:e}");
    }

    #[test]
    fn an_output_just_past_one_percent_of_its_rail_has_not_settled() {
        let bench = bench(None);
        let on = point(&[("B", true)]);
        let with_ends = |rise: f64, fall: f64| raw(&[("charge_rise", Some(-3.6e-15)), ("end_rise_y", Some(rise)), ("charge_fall", Some(2.7e-15)), ("end_fall_y", Some(fall))]);
        assert!(matches!(bench.edge(&on, &with_ends(0.0179, 1.7821), true).unwrap(), Edge::Farads(_)));
        assert!(matches!(bench.edge(&on, &with_ends(0.0179, 1.7821), false).unwrap(), Edge::Farads(_)));
        assert!(matches!(bench.edge(&on, &with_ends(0.0181, 1.7821), true).unwrap(), Edge::Unsettled(_)));
        assert!(matches!(bench.edge(&on, &with_ends(0.0179, 1.7819), false).unwrap(), Edge::Unsettled(_)));

        // with B low, Y stays high whichever way A goes
        let off = point(&[("B", false)]);
        assert!(matches!(bench.edge(&off, &with_ends(1.8, 1.8), true).unwrap(), Edge::Farads(_)));
        assert!(matches!(bench.edge(&off, &with_ends(0.0, 1.8), true).unwrap(), Edge::Unsettled(_)));

        // a failed level or charge is no capacitance
        let failed = raw(&[("charge_rise", None), ("end_rise_y", Some(0.0)), ("charge_fall", Some(2.7e-15)), ("end_fall_y", None)]);
        assert!(matches!(bench.edge(&on, &failed, true).unwrap(), Edge::Unsettled(_)));
        assert!(matches!(bench.edge(&on, &failed, false).unwrap(), Edge::Unsettled(_)));
    }

    #[test]
    fn an_output_whose_driver_is_off_has_no_rail_to_reach() {
        let bench = bench(Some("C"));
        let found = raw(&[("charge_rise", Some(-3.6e-15)), ("end_rise_y", Some(0.9)), ("charge_fall", Some(2.7e-15)), ("end_fall_y", Some(0.9))]);
        assert!(matches!(bench.edge(&point(&[("B", true), ("C", true)]), &found, true).unwrap(), Edge::Farads(_)));
        assert!(matches!(bench.edge(&point(&[("B", true), ("C", false)]), &found, true).unwrap(), Edge::Unsettled(_)));
    }

    #[test]
    fn a_stored_output_settles_at_either_rail_unless_the_clear_sets_it() {
        let mut bench = bench(None);
        bench.outputs[0] = Output { name: "Y".into(), function: None, three_state: None, stored: Some(Some(("B".into(), false))) };
        let ends = |volts: f64| raw(&[("charge_rise", Some(-3.6e-15)), ("end_rise_y", Some(volts))]);
        let held = point(&[("B", true)]);
        for volts in [0.0179, 1.7821] {
            assert!(matches!(bench.edge(&held, &ends(volts), true).unwrap(), Edge::Farads(_)), "{volts}");
        }
        for volts in [0.0181, 0.9, 1.7819] {
            assert!(matches!(bench.edge(&held, &ends(volts), true).unwrap(), Edge::Unsettled(_)), "{volts}");
        }

        // with the clear asserted the output must sit low
        let cleared = point(&[("B", false)]);
        assert!(matches!(bench.edge(&cleared, &ends(0.0), true).unwrap(), Edge::Farads(_)));
        assert!(matches!(bench.edge(&cleared, &ends(1.8), true).unwrap(), Edge::Unsettled(_)));
    }

    #[test]
    fn a_flip_flop_releases_its_clear_a_window_before_the_edge_and_counts_the_charge_from_it() {
        let mut bench = bench(None);
        bench.point_template = include_str!("../../templates/spice/cap_point.sp").to_string();
        let plain = bench.block(&point(&[("B", true)])).unwrap();
        assert!(plain.contains("from=0 to=") && plain.contains("from the operating point"), "{plain}");

        // B clears while low: it starts low, rises at the release, and the charge counts from A's edge
        bench.clear = Some(("B".into(), false));
        let block = bench.block(&point(&[("B", true)])).unwrap();
        println!("{block}");
        let start = EDGE_AT + bench.ramp(true).max(bench.ramp(false)) + FIRST_WINDOW;
        assert!(block.contains(&format!("alter @vb[pwl] = [ 0 0 {EDGE_AT:e} 0 ")), "{block}");
        assert!(block.contains(&format!("from={start:e} to=")) && block.contains(&format!("alter @va[pwl] = [ 0 0 {start:e} 0 ")), "{block}");

        // with the clear asserted in the state, nothing is released
        let cleared = bench.block(&point(&[("B", false)])).unwrap();
        assert!(cleared.contains("alter @vb[pwl] = [ 0 0 ") && !cleared.contains(&format!("0 0 {EDGE_AT:e} 0 ")), "{cleared}");
    }

    #[test]
    fn a_missing_or_garbled_result_fails() {
        let bench = bench(None);
        let lacking = raw(&[("charge_rise", Some(-3.6e-15)), ("end_rise_y", Some(0.0)), ("charge_fall", Some(2.7e-15))]);
        assert!(bench.edge(&point(&[("B", true)]), &lacking, false).is_err());
        assert!(bench.edge(&point(&[("B", true)]), &raw(&[]), true).is_err());
        for text in ["RESULT job=0 charge_rise=-3.6e-15fC end_rise_y=0", "RESULT job=0 charge_rise -3.6e-15", "RESULT job=0 charge_rise=nan"] {
            assert!(spice::result::parse(text).is_err(), "{text}");
        }
    }

    #[test]
    fn a_capacitance_not_above_zero_fails() {
        let bench = bench(None);
        let on = point(&[("B", true)]);
        let with_charge = |charge: f64| raw(&[("charge_rise", Some(charge)), ("end_rise_y", Some(0.0))]);
        assert!(bench.edge(&on, &with_charge(0.0), true).is_err());
        assert!(bench.edge(&on, &with_charge(1e-18), true).is_err());
        assert!(matches!(bench.edge(&on, &with_charge(-1e-21), true).unwrap(), Edge::Farads(_)));
    }

    #[test]
    fn a_three_state_output_is_driven_under_every_state_that_turns_its_driver_off() {
        let mut bench = bench(Some("C"));
        bench.driven = Some("Y".into());
        bench.kind = Kind::ThreeState;
        let points = bench.points(&Corner::new("tt", 1.8, 25.0)).unwrap();
        let states: Vec<String> = points.iter().map(|point| state_text(&point.levels)).collect();
        assert_eq!(states, ["A=0 B=0 C=1", "A=0 B=1 C=1", "A=1 B=0 C=1", "A=1 B=1 C=1"]);
        assert!(points.iter().all(|point| point.pin == "Y"));

        // no state turns a driver off that is never off
        bench.outputs[0].three_state = Some(function::parse("C&!C").unwrap());
        assert!(bench.points(&Corner::new("tt", 1.8, 25.0)).is_err());
    }

    #[test]
    fn each_input_is_ramped_under_every_state_of_the_others() {
        let points = bench(None).points(&Corner::new("tt", 1.8, 25.0)).unwrap();
        let found: Vec<String> = points.iter().map(|point| format!("{} {}", point.pin, state_text(&point.levels))).collect();
        assert_eq!(found, ["A B=0", "A B=1", "B A=0", "B A=1"]);
    }
}
