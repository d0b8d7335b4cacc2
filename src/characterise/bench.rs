// Arc bench: decks, sessions and measurements of one point

use super::planned::{Arc, CellPlan, Levels, Plan, ProbeWindow};
use crate::spice::{self, cache::Cache, cache::Figures};
use crate::table::Form;
use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

pub const FIRST_WINDOW: f64 = 20e-9;
// the load of an output that a point does not measure, as the circuit's own 1f
pub const OTHER_OUTPUT_LOAD: f64 = 1e-15;
// a point is one transient for each edge of the related input
pub const TRANSIENTS_A_POINT: usize = 2;
// A failed measurement is run again with its window doubled this many times. At 1.00 V and -40 C a2bb2oi_1's output
// rise into 69.6 fF is still at 80% of the swing 160 ns after the edge, three doublings of the first window.
pub const DOUBLINGS: u32 = 5;
// the window of a point without four settled corner probes at its supply and temperature
pub const UNPROBED_WINDOW: f64 = 160e-9;
pub const MOST_PER_SESSION: usize = 2000;
// sessions a worker runs in a stage
pub const SESSIONS_A_WORKER: usize = 2;
pub const LEAST_WINDOW: f64 = 100e-12;
// the output must lie this near its rail before the next input edge, and at the end
pub const SETTLED_SHARE: f64 = 0.01;
pub const FIRST_EDGE_AT: f64 = 50e-12;
const RAW: [&str; 6] = ["delay_first", "slew_first", "settle_first", "delay_second", "slew_second", "settle_second"];
const RAW_ENABLE: [&str; 4] = ["start", "delay", "slew", "settle"];
const RAW_DISABLE: [&str; 3] = ["current", "delay", "rest"];
const RAW_CLOCK: [&str; 12] = [
    "delay_rise", "slew_rise", "low_before", "high_before", "delay_fall", "slew_fall", "low_after", "early_rise", "early_low_before",
    "early_high_before", "early_fall", "early_low_after",
];
// A clock-to-output point is accepted only where the data placed twice as early moves each delay by less than this
// share, so that the data lies outside the setup window.
pub const EARLY_SHARE: f64 = 0.001;
// The data and clear edges switch at the kit index's fastest slew. A data input that settled before the clock does
// not move clock-to-output, which the early transient checks.
pub const SIDE_SLEW: f64 = 10e-12;
// the second disable deck leaves the output on this capacitor from the edge on, so that no source holds it
pub const SECOND_HOLD_FARADS: f64 = 1e-9;
// A disabled output is held this far from its rail, so that its driver carries a current before the edge. The
// disable delay ends when the current of the driver's devices on the rail has fallen to the same share of its value.
pub const DISABLE_SHARE: f64 = 0.1;
// how long before the edge a recent enable point holds its output at the other rail, one cycle of a 200 MHz clock
pub const RECENT_HOLD: f64 = 5e-9;
// the least current of the driver's rail devices that a disable point accepts, in amperes
const LEAST_HELD_CURRENT: f64 = 1e-9;
// the pull of the disable definition study, in ohms, until a deck alters it
pub const PULL_OHMS: f64 = 100.0;

// what one point measures; for a three-state arc the side state sets the output edge (true for a rise)
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Serialize, Deserialize)]
pub enum Kind {
    #[default]
    Combinational,
    Enable { rising: bool },
    Disable { rising: bool },
    // an enable point whose output floated at the operating point and was pulled to the other rail a while before
    // the edge, so that the node behind the enabling device holds more charge
    Recent { rising: bool },
    // an enable point whose cell drove the other rail until it was disabled a while before the edge, with the side
    // inputs at their other levels until the disable ended
    Driven { rising: bool },
    // a flip-flop's rising clock edge, which makes a rising and then a falling output
    ClockToQ,
}

impl Kind {
    pub fn timing_type(self) -> &'static str {
        match self {
            Kind::Combinational => "combinational",
            Kind::Enable { .. } | Kind::Recent { .. } | Kind::Driven { .. } => "three_state_enable",
            Kind::Disable { .. } => "three_state_disable",
            Kind::ClockToQ => "rising_edge",
        }
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Point {
    pub related: String,
    pub pin: String,
    pub positive: bool,
    pub levels: Levels,
    pub vdd: f64,
    pub temp: f64,
    pub slew: f64,
    pub load: f64,
    pub window: f64,
    #[serde(default)]
    pub kind: Kind,
}

impl Point {
    pub fn of(arc: &Arc, state: &Levels, corner: &crate::profile::Corner, slew: f64, load: f64, window: f64) -> Point {
        let rising = *state == arc.rise_state;
        let kind = match arc.timing_type.as_str() {
            "three_state_enable" => Kind::Enable { rising },
            "three_state_disable" => Kind::Disable { rising },
            "rising_edge" => Kind::ClockToQ,
            _ => Kind::Combinational,
        };
        Point {
            kind,
            related: arc.related.clone(),
            pin: arc.pin.clone(),
            positive: arc.positive(),
            levels: state.clone(),
            vdd: corner.vdd,
            temp: corner.temp,
            slew,
            load,
            window,
        }
    }

    // related pin, output and timing type, as Arc::key gives them
    pub fn arc_key(&self) -> String {
        format!("{}>{} {}", self.related, self.pin, self.kind.timing_type())
    }

    // the tables that the point serves
    pub fn forms(&self) -> &'static [Form] {
        match self.kind {
            Kind::Combinational | Kind::ClockToQ => &Form::ALL,
            Kind::Enable { rising: true } | Kind::Recent { rising: true } | Kind::Driven { rising: true } => &[Form::CellRise, Form::RiseTransition],
            Kind::Enable { rising: false } | Kind::Recent { rising: false } | Kind::Driven { rising: false } => &[Form::CellFall, Form::FallTransition],
            Kind::Disable { rising: true } => &[Form::CellRise],
            Kind::Disable { rising: false } => &[Form::CellFall],
        }
    }

    pub fn complete(&self, measured: &Measured) -> bool {
        self.forms().iter().all(|form| measured.get(*form).is_some())
    }

    // time from the input edge until the output sits near its rail, or the rail devices' current has fallen, for every edge
    pub fn settle(&self, measured: &Measured) -> Option<f64> {
        let mut longest: Option<f64> = None;
        for form in self.forms().iter().filter(|form| form.is_delay()) {
            let delay = measured.get(*form)?.max(0.0);
            let slew = match self.kind {
                Kind::Disable { .. } => 0.0,
                _ => measured.get(if form.rising() { Form::RiseTransition } else { Form::FallTransition })?,
            };
            let settle = delay + 3.0 * slew;
            longest = Some(longest.map_or(settle, |known: f64| known.max(settle)));
        }
        longest
    }

    // the slowest output slew of the point; a disable point has none
    pub fn output_slew(&self, measured: &Measured) -> Option<f64> {
        let slews: Vec<Option<f64>> = self.forms().iter().filter(|form| !form.is_delay()).map(|form| measured.get(*form)).collect();
        if slews.is_empty() {
            return None;
        }
        slews.into_iter().try_fold(f64::NEG_INFINITY, |slowest, slew| slew.map(|slew| slowest.max(slew)))
    }
}

// figures of one transient, by output edge; None where the measurement failed
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Measured {
    pub delay_rise: Option<f64>,
    pub delay_fall: Option<f64>,
    pub slew_rise: Option<f64>,
    pub slew_fall: Option<f64>,
    pub window: f64,
}

impl Measured {
    pub fn get(&self, form: Form) -> Option<f64> {
        match form {
            Form::CellRise => self.delay_rise,
            Form::CellFall => self.delay_fall,
            Form::RiseTransition => self.slew_rise,
            Form::FallTransition => self.slew_fall,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Mode {
    Simulate,
    CacheOnly,
}

// the pins of a cell by role, checked against the netlist's ports both ways
pub struct Pins {
    pub power: Vec<String>,
    pub ground: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
}

impl Pins {
    pub fn of(cell: &CellPlan) -> Result<Pins> {
        let structure = &cell.structure;
        let mut power = Vec::new();
        let mut ground = Vec::new();
        for pin in &structure.pg_pins {
            match pin.pg_type.as_str() {
                "primary_power" | "backup_power" | "nwell" => power.push(pin.name.clone()),
                "primary_ground" | "backup_ground" | "pwell" => ground.push(pin.name.clone()),
                other => bail!("{}: pg_pin {} has pg_type {other}, which the bench cannot drive", cell.name, pin.name),
            }
        }
        let inputs: Vec<String> = structure.pins.iter().filter(|pin| pin.direction == "input").map(|pin| pin.name.clone()).collect();
        let outputs: Vec<String> = structure.pins.iter().filter(|pin| pin.direction == "output").map(|pin| pin.name.clone()).collect();
        for port in &cell.ports {
            if ![&inputs, &outputs, &power, &ground].iter().any(|list| list.contains(port)) {
                bail!("{}: the netlist port {port} is no pin of the Liberty cell", cell.name);
            }
        }
        for pin in inputs.iter().chain(&outputs).chain(&power).chain(&ground) {
            if !cell.ports.contains(pin) {
                bail!("{}: the Liberty pin {pin} is not a port of {}", cell.name, cell.netlist.display());
            }
        }
        Ok(Pins { power, ground, inputs, outputs })
    }

    // a source on every supply, ground and input; points alter their levels
    pub fn sources(power: &[String], ground: &[String], inputs: &[String], vdd: f64) -> Vec<String> {
        let mut sources = Vec::new();
        for port in power {
            sources.push(format!("v{0} {0} 0 {vdd}", spice::node(port)));
        }
        for port in ground {
            sources.push(format!("v{0} {0} 0 0", spice::node(port)));
        }
        for port in inputs {
            sources.push(format!("v{0} {0} 0 pwl(0 0 1 0)", spice::node(port)));
        }
        sources
    }
}

// what every deck of one cell shares
pub struct CellBench {
    pub name: String,
    pub netlist: PathBuf,
    pub netlist_text: String,
    // digest of the loaded model files
    models: String,
    inputs: Vec<String>,
    outputs: Vec<String>,
    power: Vec<String>,
    head: String,
    point_template: String,
    enable_template: String,
    disable_template: String,
    second_template: String,
    clock_template: String,
    // a flip-flop's pins by role
    storage: Option<super::planned::Storage>,
    // the channel currents of each three-state output's devices on the rail, by pin and driven level
    rails: BTreeMap<(String, bool), Vec<String>>,
    thresholds: crate::liberty::Thresholds,
    derate: f64,
    pub settings: spice::Settings,
    // where its sessions run: the profile's runs folder
    pub runs: PathBuf,
}

impl CellBench {
    pub fn new(root: &Path, plan: &Plan, cell: &CellPlan) -> Result<CellBench> {
        CellBench::with_settings(root, plan, cell, spice::SETTINGS)
    }

    // a bench whose decks load the given model tree, for the kit-gap stage
    pub fn with_tree(root: &Path, plan: &Plan, cell: &CellPlan, tree: spice::Tree) -> Result<CellBench> {
        CellBench::build(root, plan, cell, spice::SETTINGS, tree)
    }

    // a bench whose decks use other transient settings, for the convergence study
    pub fn with_settings(root: &Path, plan: &Plan, cell: &CellPlan, settings: spice::Settings) -> Result<CellBench> {
        CellBench::build(root, plan, cell, settings, spice::Tree::Combined)
    }

    fn build(root: &Path, plan: &Plan, cell: &CellPlan, settings: spice::Settings, tree: spice::Tree) -> Result<CellBench> {
        let netlist = root.join(&cell.netlist);
        let netlist_text = crate::files::read(&netlist)?;
        let pins = Pins::of(cell)?;
        let sources = circuit(cell, &pins, plan.profile.supplies[0]);
        let cards = spice::tree_cards(tree, &plan.profile.tree_library(tree)?, &plan.profile.process, &netlist_text)?;
        let head = head(root, plan, cell, &netlist, &cards, &sources, settings)?;
        let rails = rail_currents(cell, &netlist_text)?;
        Ok(CellBench {
            runs: plan.folder(root).join("runs"),
            name: cell.name.clone(),
            netlist,
            netlist_text,
            models: spice::models_digest(&cards)?,
            inputs: pins.inputs,
            outputs: pins.outputs,
            power: pins.power,
            head,
            point_template: spice::template(root, "arc_point.sp")?,
            enable_template: spice::template(root, "enable_point.sp")?,
            disable_template: spice::template(root, "disable.sp")?,
            second_template: spice::template(root, "disable_second.sp")?,
            clock_template: spice::template(root, "clk_to_q.sp")?,
            storage: if cell.structure.ff.is_some() { Some(super::planned::storage(&cell.structure)?) } else { None },
            rails,
            thresholds: plan.header.thresholds.clone(),
            derate: plan.header.slew_derate_from_library,
            settings,
        })
    }

    // The point's load on its output, and every other output back at the circuit's load. A session's alter stays
    // until the next one, so without the reset fa_2's SUM came 4.35% early after a COUT point at its largest load.
    pub fn loads(&self, point: &Point) -> String {
        let mut lines = vec![format!("alter cload_{} = {:e}", spice::node(&point.pin), point.load)];
        for other in self.outputs.iter().filter(|output| **output != point.pin) {
            lines.push(format!("alter cload_{} = {OTHER_OUTPUT_LOAD:e}", spice::node(other)));
        }
        lines.join("\n")
    }

    // input edge from 0 to 100% of the swing, for a slew between the slew thresholds
    pub fn ramp(&self, slew: f64, rising: bool) -> f64 {
        let thresholds = &self.thresholds;
        let (lower, upper) = if rising {
            (thresholds.slew_lower_rise, thresholds.slew_upper_rise)
        } else {
            (thresholds.slew_lower_fall, thresholds.slew_upper_fall)
        };
        slew * self.derate / ((upper - lower) / 100.0)
    }

    // start, stop and largest time step of a point's transients
    fn span(&self, point: &Point) -> (f64, f64, f64) {
        let ramp = self.ramp(point.slew, true).max(self.ramp(point.slew, false));
        let start = match point.kind {
            Kind::Recent { .. } => RECENT_HOLD,
            Kind::Driven { .. } => FIRST_EDGE_AT + 2.0 * ramp + RECENT_HOLD,
            _ => FIRST_EDGE_AT,
        };
        let stop = start + ramp + point.window;
        (start, stop, stop / self.settings.steps)
    }

    // supplies, the related input's edge and every side input at its level
    fn levels(&self, point: &Point, rising: bool) -> Result<String> {
        let vdd = point.vdd;
        let (start, stop, max_step) = self.span(point);
        let mut lines = Vec::new();
        for port in &self.power {
            lines.push(format!("alter v{} dc={vdd}", spice::node(port)));
        }
        let driven = matches!(point.kind, Kind::Driven { .. });
        for input in &self.inputs {
            let shape = if *input == point.related {
                let (from, to) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
                let edge = self.ramp(point.slew, rising);
                if driven {
                    // enabled from the operating point, disabled at the first edge, enabled again at the edge
                    let back = self.ramp(point.slew, !rising);
                    format!("0 {to} {FIRST_EDGE_AT:e} {to} {:e} {from} {start:e} {from} {:e} {to} {:e} {to}", FIRST_EDGE_AT + back, start + edge, stop + max_step)
                } else {
                    format!("0 {from} {start:e} {from} {:e} {to} {:e} {to}", start + edge, stop + max_step)
                }
            } else {
                let level = *point.levels.get(input).with_context(|| format!("{}: the point gives no level to {input}", self.name))?;
                let volts = if level { vdd } else { 0.0 };
                if driven {
                    // the other level until the disable has ended, so the cell drove the other rail
                    let (other, changed) = (vdd - volts, FIRST_EDGE_AT + self.ramp(point.slew, !rising));
                    let ramp = self.ramp(point.slew, level);
                    format!("0 {other} {changed:e} {other} {:e} {volts} {:e} {volts}", changed + ramp, stop + max_step)
                } else {
                    format!("0 {volts} {:e} {volts}", stop + max_step)
                }
            };
            lines.push(format!("alter @v{}[pwl] = [ {shape} ]", spice::node(input)));
        }
        Ok(lines.join("\n"))
    }

    fn title(&self, point: &Point) -> String {
        let state: Vec<String> = point.levels.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect();
        format!(
            "{} to {}, {}, {} V, {} C, slew {:e} s, load {:e} F, window {:e} s",
            point.related, point.pin, if state.is_empty() { "no side input".to_string() } else { state.join(" ") },
            point.vdd, point.temp, point.slew, point.load, point.window
        )
    }

    // the control lines of one point; {job} is left for the session to fill
    pub fn block(&self, point: &Point) -> Result<String> {
        match point.kind {
            Kind::Combinational => self.combinational(point),
            Kind::Enable { rising } | Kind::Recent { rising } | Kind::Driven { rising } => self.three_state(point, rising, &self.enable_template),
            Kind::Disable { rising } => self.three_state(point, rising, &self.disable_template),
            Kind::ClockToQ => self.clock_to_q(point, point.window),
        }
    }

    // The times of a clock-to-output transient: the clear lets go first, the data moves the lead before each rising
    // clock edge, and the clock falls a window after the first. Both transients of a point share every time but the
    // data's, so the largest step is the same in both.
    pub fn clock_times(&self, point: &Point, lead: f64) -> ClockTimes {
        let side = self.ramp(SIDE_SLEW, true).max(self.ramp(SIDE_SLEW, false));
        let (rise, fall) = (self.ramp(point.slew, true), self.ramp(point.slew, false));
        let release = FIRST_EDGE_AT;
        let first = release + 2.0 * side + 2.0 * lead;
        let clock_fall = first + rise + point.window;
        let second = clock_fall + fall + side + 2.0 * lead;
        let stop = second + rise + point.window;
        let max_step = (rise + point.window) / self.settings.steps;
        ClockTimes { side, release, first, clock_fall, second, stop, max_step }
    }

    // The sources of a clock-to-output transient laid out for the lead, with the data the given time ahead of each
    // clock edge
    fn clock_levels(&self, point: &Point, lead: f64, ahead: f64) -> Result<String> {
        let storage = self.storage.as_ref().with_context(|| format!("{}: a clock-to-output point needs a flip-flop", self.name))?;
        if point.related != storage.clock {
            bail!("{}: a clock-to-output point of {} is not clocked by {}", self.name, point.related, storage.clock);
        }
        let vdd = point.vdd;
        let times = self.clock_times(point, lead);
        let end = times.stop + times.max_step;
        let (rise, fall) = (self.ramp(point.slew, true), self.ramp(point.slew, false));
        let mut lines = Vec::new();
        for port in &self.power {
            lines.push(format!("alter v{} dc={vdd}", spice::node(port)));
        }
        for input in &self.inputs {
            let shape = if *input == storage.clock {
                let (first, second, down) = (times.first, times.second, times.clock_fall);
                format!("0 0 {first:e} 0 {:e} {vdd} {down:e} {vdd} {:e} 0 {second:e} 0 {:e} {vdd} {end:e} {vdd}", first + rise, down + fall, second + rise)
            } else if *input == storage.data {
                let (up, down) = (times.first - ahead, times.second - ahead);
                format!("0 0 {:e} 0 {up:e} {vdd} {:e} {vdd} {down:e} 0 {end:e} 0", up - times.side, down - times.side)
            } else {
                let level = *point.levels.get(input).with_context(|| format!("{}: the point gives no level to {input}", self.name))?;
                let volts = if level { vdd } else { 0.0 };
                match &storage.clear {
                    Some((pin, clears)) if pin == input => {
                        if level == *clears {
                            bail!("{}: the point holds {input} at the level that clears", self.name);
                        }
                        let from = vdd - volts;
                        format!("0 {from} {:e} {from} {:e} {volts} {end:e} {volts}", times.release, times.release + times.side)
                    }
                    _ => format!("0 {volts} {end:e} {volts}"),
                }
            };
            lines.push(format!("alter @v{}[pwl] = [ {shape} ]", spice::node(input)));
        }
        Ok(lines.join("\n"))
    }

    // One clock-to-output point with the data the lead ahead of each clock edge, and again twice as far ahead
    pub fn clock_to_q(&self, point: &Point, lead: f64) -> Result<String> {
        let t = &self.thresholds;
        let vdd = point.vdd;
        let times = self.clock_times(point, lead);
        let (_, output_rise, rise_from, rise_to) = self.output_levels(vdd, true);
        let (_, output_fall, fall_from, fall_to) = self.output_levels(vdd, false);
        let values: BTreeMap<&str, String> = [
            ("job", "{job}".to_string()),
            ("title", format!("rising_edge {}", self.title(point))),
            ("temp", point.temp.to_string()),
            ("loads", self.loads(point)),
            ("lead", format!("{lead:e}")),
            ("levels_near", self.clock_levels(point, lead, lead)?),
            ("levels_early", self.clock_levels(point, lead, 2.0 * lead)?),
            ("step", format!("{:e}", times.max_step / 10.0)),
            ("end", format!("{:e}", times.stop + times.max_step)),
            ("max_step", format!("{:e}", times.max_step)),
            ("clock", spice::node(&point.related)),
            ("pin", spice::node(&point.pin)),
            ("clock_level", format!("{}", vdd * t.input_rise / 100.0)),
            ("output_rise", format!("{output_rise}")),
            ("rise_from", format!("{rise_from}")),
            ("rise_to", format!("{rise_to}")),
            ("output_fall", format!("{output_fall}")),
            ("fall_from", format!("{fall_from}")),
            ("fall_to", format!("{fall_to}")),
            ("first_edge", format!("{:e}", times.first)),
            ("second_edge", format!("{:e}", times.second)),
            ("stop", format!("{:e}", times.stop)),
        ]
        .into();
        spice::render(&self.clock_template, &values)
    }

    // the second disable deck: the output is left on a large capacitor from the edge on instead of a source
    pub fn second_block(&self, point: &Point) -> Result<String> {
        let Kind::Disable { rising } = point.kind else { bail!("{}: the second disable deck serves disable points only", self.name) };
        self.three_state(point, rising, &self.second_template)
    }

    // a template's block with its own names filled, for decks of other stages
    pub fn three_state_block(&self, point: &Point, rising: bool, template: &str, extra: &[(&'static str, String)]) -> Result<String> {
        let mut all = self.three_state_values(point, rising)?;
        all.extend(extra.iter().cloned());

        // each template takes its own names
        let names = template_names(template);
        let values: BTreeMap<&str, String> = all.into_iter().filter(|(name, _)| names.contains(*name)).collect();
        spice::render(template, &values)
    }

    // the rail devices' channel currents of a disable point's output: the save list and their sum
    pub fn rail(&self, point: &Point, rising: bool) -> Result<(String, String)> {
        let currents = self.rails.get(&(point.pin.clone(), !rising)).with_context(|| format!("{}: {} has no driver devices on the rail", self.name, point.pin))?;
        Ok((currents.join(" "), currents.join(" + ")))
    }

    // the name of an output edge, its delay level and the two slew levels in the order that it crosses them
    fn output_levels(&self, vdd: f64, rising: bool) -> (&'static str, f64, f64, f64) {
        let t = &self.thresholds;
        if rising {
            ("rise", vdd * t.output_rise / 100.0, vdd * t.slew_lower_rise / 100.0, vdd * t.slew_upper_rise / 100.0)
        } else {
            ("fall", vdd * t.output_fall / 100.0, vdd * t.slew_upper_fall / 100.0, vdd * t.slew_lower_fall / 100.0)
        }
    }

    // One transient of a three-state point. The related input makes the edge of the arc's sense, so a negative-unate
    // enable falls. An enable point holds the output at the other rail until the edge. A disable point holds it a
    // tenth of the swing inside the rail that it leaves, so that the driver carries a current there.
    fn three_state(&self, point: &Point, rising: bool, template: &str) -> Result<String> {
        self.three_state_block(point, rising, template, &[])
    }

    // every name that a three-state template can take
    fn three_state_values(&self, point: &Point, rising: bool) -> Result<BTreeMap<&'static str, String>> {
        let t = &self.thresholds;
        let vdd = point.vdd;
        let (start, stop, max_step) = self.span(point);
        let input_rises = point.positive;
        let input = if input_rises { vdd * t.input_rise / 100.0 } else { vdd * t.input_fall / 100.0 };
        let (edge, output, from, to) = self.output_levels(vdd, rising);
        let held = if rising { DISABLE_SHARE * vdd } else { (1.0 - DISABLE_SHARE) * vdd };
        let release = start + 1e-12;
        let (rail_currents, rail_sum) = match point.kind {
            Kind::Disable { .. } => self.rail(point, rising)?,
            _ => Default::default(),
        };
        Ok([
            ("job", "{job}".to_string()),
            ("title", format!("{} {}", point.kind.timing_type(), self.title(point))),
            ("temp", point.temp.to_string()),
            ("levels", self.levels(point, input_rises)?),
            ("loads", self.loads(point)),
            ("pin", spice::node(&point.pin)),
            ("related", spice::node(&point.related)),
            ("input", format!("{input}")),
            ("input_edge", if input_rises { "rise" } else { "fall" }.to_string()),
            ("edge", edge.to_string()),
            ("rail", format!("{}", if rising { 0.0 } else { vdd })),
            ("output", format!("{output}")),
            ("from", format!("{from}")),
            ("to", format!("{to}")),
            ("held", format!("{held}")),
            ("toward", if rising { "+" } else { "-" }.to_string()),
            ("share", format!("{DISABLE_SHARE}")),
            ("ohms", format!("{PULL_OHMS}")),
            ("rail_currents", rail_currents),
            ("rail_sum", rail_sum),
            ("keep", format!("{SECOND_HOLD_FARADS:e}")),
            ("start", format!("{start:e}")),
            ("release", format!("{release:e}")),
            ("hold", hold_control(point.kind, start, release, stop + max_step)),
            ("step", format!("{:e}", max_step / 10.0)),
            ("stop", format!("{stop:e}")),
            ("end", format!("{:e}", stop + max_step)),
            ("max_step", format!("{max_step:e}")),
        ]
        .into())
    }

    // Each edge is a transient of its own from the operating point of its side state, so no edge follows another.
    fn combinational(&self, point: &Point) -> Result<String> {
        let t = &self.thresholds;
        let vdd = point.vdd;
        let (_, stop, max_step) = self.span(point);

        // sources: the related input rises in the first transient and falls in the second
        let levels = |rising: bool| self.levels(point, rising);
        let loads = self.loads(point);

        // thresholds of the two output edges
        let (first, output_first, first_from, first_to) = self.output_levels(vdd, point.positive);
        let (second, output_second, second_from, second_to) = self.output_levels(vdd, !point.positive);
        let title = self.title(point);
        let values: BTreeMap<&str, String> = [
            ("job", "{job}".to_string()),
            ("title", title),
            ("temp", point.temp.to_string()),
            ("levels_first", levels(true)?),
            ("levels_second", levels(false)?),
            ("loads", loads),
            ("step", format!("{:e}", max_step / 10.0)),
            ("stop", format!("{stop:e}")),
            ("end", format!("{:e}", stop + max_step)),
            ("max_step", format!("{max_step:e}")),
            ("related", spice::node(&point.related)),
            ("pin", spice::node(&point.pin)),
            ("input_first", format!("{}", vdd * t.input_rise / 100.0)),
            ("first_input", "rise".to_string()),
            ("input_second", format!("{}", vdd * t.input_fall / 100.0)),
            ("second_input", "fall".to_string()),
            ("first", first.to_string()),
            ("output_first", format!("{output_first}")),
            ("first_from", format!("{first_from}")),
            ("first_to", format!("{first_to}")),
            ("second", second.to_string()),
            ("output_second", format!("{output_second}")),
            ("second_from", format!("{second_from}")),
            ("second_to", format!("{second_to}")),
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

    // figures by output edge; an edge counts only where the output reached its rail by the end of its transient
    pub fn figures(&self, point: &Point, raw: &Figures) -> Result<Measured> {
        edges(point, raw, self.derate).with_context(|| format!("{}: a result of {}", self.name, point.related))
    }
}

// the times of one clock-to-output transient, in seconds
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ClockTimes {
    // the data and clear edges' ramp
    pub side: f64,
    pub release: f64,
    pub first: f64,
    pub clock_fall: f64,
    pub second: f64,
    pub stop: f64,
    pub max_step: f64,
}

// circuit lines: a source on every supply, ground and input, a load on every output, and the switches of a
// three-state output
fn circuit(cell: &CellPlan, pins: &Pins, vdd: f64) -> Vec<String> {
    let mut sources = Pins::sources(&pins.power, &pins.ground, &pins.inputs, vdd);
    for port in &pins.outputs {
        sources.push(format!("cload_{0} {0} 0 1f", spice::node(port)));
    }
    sources.extend(hold_and_pull(cell));
    sources
}

// the rail devices' channel currents of every three-state output, for the level it was driven to
fn rail_currents(cell: &CellPlan, netlist: &str) -> Result<BTreeMap<(String, bool), Vec<String>>> {
    let mut found = BTreeMap::new();
    let three_state: Vec<&String> = cell.structure.pins.iter().filter(|pin| pin.three_state.is_some()).map(|pin| &pin.name).collect();
    if three_state.is_empty() {
        return Ok(found);
    }
    let fets = super::rail::fets(netlist, &cell.full_name)?;
    for pin in three_state {
        for driven_high in [true, false] {
            let devices = super::rail::of_cell(cell, &fets, pin, driven_high)?;
            found.insert((pin.clone(), driven_high), devices.iter().map(|fet| fet.current("xdut")).collect());
        }
    }
    Ok(found)
}

// a three-state output's hold and pull, each behind a switch that is open unless a point closes it
fn hold_and_pull(cell: &CellPlan) -> Vec<String> {
    let three_state: Vec<&String> = cell.structure.pins.iter().filter(|pin| pin.three_state.is_some()).map(|pin| &pin.name).collect();
    let mut sources = Vec::new();
    for port in &three_state {
        let node = spice::node(port);
        sources.push(format!("v_hold_{node} hold_{node} 0 0"));
        sources.push(format!("s_hold_{node} {node} hold_{node} hold_on_{node} 0 valley_switch"));
        sources.push(format!("v_hold_on_{node} hold_on_{node} 0 pwl(0 0 1 0)"));
        sources.push(format!("v_pull_{node} pull_{node} 0 0"));
        sources.push(format!("r_pull_{node} pull_{node} pulled_{node} {PULL_OHMS}"));
        sources.push(format!("s_pull_{node} {node} pulled_{node} pull_on_{node} 0 valley_switch"));
        sources.push(format!("v_pull_on_{node} pull_on_{node} 0 pwl(0 0 1 0)"));
    }
    if !three_state.is_empty() {
        sources.push(".model valley_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12".to_string());
    }
    sources
}

// the deck's head that every session of the cell shares, with {session} and {points} left for the session
fn head(root: &Path, plan: &Plan, cell: &CellPlan, netlist: &Path, cards: &[String], sources: &[String], settings: spice::Settings) -> Result<String> {
    let values: BTreeMap<&str, String> = [
        ("session", "{session}".to_string()),
        ("cell", cell.full_name.clone()),
        ("process", plan.profile.process.clone()),
        ("models", cards.join("\n")),
        ("netlist", netlist.display().to_string()),
        ("nodes", cell.ports.iter().map(|port| spice::node(port)).collect::<Vec<_>>().join(" ")),
        ("sources", sources.join("\n")),
        ("options", settings.options()),
        ("points", "{points}".to_string()),
    ]
    .into();
    spice::render(&spice::template(root, "arc.sp")?, &values)
}

// the figures of one result by output edge
pub fn edges(point: &Point, raw: &Figures, derate: f64) -> Result<Measured> {
    let names: &[&str] = match point.kind {
        Kind::Combinational => &RAW,
        Kind::Enable { .. } | Kind::Recent { .. } | Kind::Driven { .. } => &RAW_ENABLE,
        Kind::Disable { .. } => &RAW_DISABLE,
        Kind::ClockToQ => &RAW_CLOCK,
    };
    for name in names {
        if !raw.contains_key(*name) {
            bail!("a result lacks {name}: {raw:?}");
        }
    }
    match point.kind {
        Kind::Combinational => Ok(combinational_edges(point, raw, derate)),
        Kind::Enable { rising } | Kind::Recent { rising } | Kind::Driven { rising } => Ok(enable_edge(point, rising, raw, derate)),
        Kind::Disable { rising } => Ok(disable_edge(point, rising, raw)),
        Kind::ClockToQ => Ok(clock_edges(point, raw, derate)),
    }
}

// Each output edge of a clock-to-output point counts where the output sat at its rail before the clock edge and after
// it in both transients, and the data placed twice as early moved the delay by less than the early share.
pub fn clock_edges(point: &Point, raw: &Figures, derate: f64) -> Measured {
    let at_rail = |name: &str, high: bool| raw[name].is_some_and(|volts| settled(volts, high, point.vdd));
    let rise_ready = at_rail("low_before", false) && at_rail("early_low_before", false) && at_rail("high_before", true) && at_rail("early_high_before", true);
    let fall_ready = rise_ready && at_rail("low_after", false) && at_rail("early_low_after", false);
    let edge = |ready: bool, near: &str, early: &str, slew: &str| match (ready, raw[near], raw[early]) {
        (true, Some(near), Some(early)) if accepted(near, early) => (Some(near), raw[slew].map(|slew| slew / derate)),
        _ => (None, None),
    };
    let (delay_rise, slew_rise) = edge(rise_ready, "delay_rise", "early_rise", "slew_rise");
    let (delay_fall, slew_fall) = edge(fall_ready, "delay_fall", "early_fall", "slew_fall");
    Measured { delay_rise, slew_rise, delay_fall, slew_fall, window: point.window }
}

// whether the data placed twice as early moved clock-to-output by less than the early share
pub fn accepted(near: f64, early: f64) -> bool {
    (early - near).abs() < EARLY_SHARE * near.abs()
}

// An enable edge counts where the output sat at the other rail when the edge came and reached its own by the end.
pub fn enable_edge(point: &Point, rising: bool, raw: &Figures, derate: f64) -> Measured {
    let started = raw["start"].is_some_and(|volts| settled(volts, !rising, point.vdd));
    let ended = raw["settle"].is_some_and(|volts| settled(volts, rising, point.vdd));
    let (delay, slew) = if started && ended { (raw["delay"], raw["slew"].map(|slew| slew / derate)) } else { (None, None) };
    let mut measured = Measured { window: point.window, ..Measured::default() };
    if rising {
        (measured.delay_rise, measured.slew_rise) = (delay, slew);
    } else {
        (measured.delay_fall, measured.slew_fall) = (delay, slew);
    }
    measured
}

// A disable edge counts where the driver carried a current before the edge and stayed below the share of it by the end.
pub fn disable_edge(point: &Point, rising: bool, raw: &Figures) -> Measured {
    let off = raw["current"].zip(raw["rest"]).is_some_and(|(held, rest)| held >= LEAST_HELD_CURRENT && rest.abs() <= DISABLE_SHARE * held);
    let delay = if off { raw["delay"] } else { None };
    let mut measured = Measured { window: point.window, ..Measured::default() };
    if rising {
        measured.delay_rise = delay;
    } else {
        measured.delay_fall = delay;
    }
    measured
}

// the first transient gives the edge that the rising input makes
fn combinational_edges(point: &Point, raw: &Figures, derate: f64) -> Measured {
    let at_rail = |name: &str, high: bool| raw[name].is_some_and(|volts| settled(volts, high, point.vdd));
    let edge = |settle: &str, high: bool, delay: &str, slew: &str| {
        if at_rail(settle, high) { (raw[delay], raw[slew].map(|slew| slew / derate)) } else { (None, None) }
    };
    let first = edge("settle_first", point.positive, "delay_first", "slew_first");
    let second = edge("settle_second", !point.positive, "delay_second", "slew_second");
    let (rise, fall) = if point.positive { (first, second) } else { (second, first) };
    Measured { delay_rise: rise.0, slew_rise: rise.1, delay_fall: fall.0, slew_fall: fall.1, window: point.window }
}

// A three-state output's hold, closed from the start and opened just after the edge starts. A recent point's hold
// closes at once after a floating operating point instead, and a driven point's when its disable starts.
fn hold_control(kind: Kind, start: f64, release: f64, end: f64) -> String {
    match kind {
        Kind::Recent { .. } => format!("0 0 1e-12 1 {start:e} 1 {release:e} 0 {end:e} 0"),
        Kind::Driven { .. } => format!("0 0 {FIRST_EDGE_AT:e} 0 {:e} 1 {start:e} 1 {release:e} 0 {end:e} 0", FIRST_EDGE_AT + 1e-12),
        _ => format!("0 1 {start:e} 1 {release:e} 0 {end:e} 0"),
    }
}

// the {names} that a template holds
fn template_names(template: &str) -> std::collections::BTreeSet<&str> {
    template.split('{').skip(1).filter_map(|part| part.split_once('}').map(|(name, _)| name)).collect()
}

// whether an output sits within the settled share of the swing from its rail
pub fn settled(volts: f64, high: bool, vdd: f64) -> bool {
    (volts - if high { vdd } else { 0.0 }).abs() <= SETTLED_SHARE * vdd
}

// The sizes of the sessions that a batch of one cell is cut into, none above the most a session. Batches are cut
// so that every worker has several sessions to run.
pub fn parts(count: usize, total: usize, workers: usize) -> Vec<usize> {
    weighted_parts(count, 1.0, total as f64, workers)
}

// The same, with each point of the batch costing the given seconds and the whole run the given total. A batch is cut
// into sessions of half a worker's share of the total by cost, not by count, and the costliest sessions start first,
// so that a costly cell with few points (sdfrtp_4's 212 state probes take as long as 1,500 of mux4_1's) does not run
// last in one long session while the other workers wait.
pub fn weighted_parts(count: usize, each: f64, total: f64, workers: usize) -> Vec<usize> {
    if count == 0 {
        return Vec::new();
    }
    let share = total / (SESSIONS_A_WORKER * workers.max(1)) as f64;
    let by_cost = if share > 0.0 && each > 0.0 { ((count as f64 * each / share).ceil() as usize).clamp(1, count) } else { 1 };
    let parts = by_cost.max(count.div_ceil(MOST_PER_SESSION));
    (0..parts).map(|part| count / parts + usize::from(part < count % parts)).collect()
}

// the seconds in transients and the points of each cell's finished sessions in this run, by cell and kind of deck
static POINT_SECONDS: Mutex<BTreeMap<String, (usize, f64)>> = Mutex::new(BTreeMap::new());

pub fn record_cost(key: &str, points: usize, seconds: f64) -> Result<()> {
    let mut known = POINT_SECONDS.lock().map_err(|_| anyhow::anyhow!("the cost lock is poisoned"))?;
    let entry = known.entry(key.to_string()).or_insert((0, 0.0));
    entry.0 += points;
    entry.1 += seconds;
    Ok(())
}

// The seconds a point of the key has taken so far, else the mean over the keys known, else one. Only the order and
// the cut of sessions rest on it, never a result.
pub fn point_cost(key: &str) -> Result<f64> {
    let known = POINT_SECONDS.lock().map_err(|_| anyhow::anyhow!("the cost lock is poisoned"))?;
    let each = |(points, seconds): &(usize, f64)| if *points > 0 && *seconds > 0.0 { Some(seconds / *points as f64) } else { None };
    if let Some(cost) = known.get(key).and_then(each) {
        return Ok(cost);
    }
    let all: Vec<f64> = known.values().filter_map(each).collect();
    Ok(if all.is_empty() { 1.0 } else { all.iter().sum::<f64>() / all.len() as f64 })
}

// points done and to go, and the time spent in their transients
pub struct Progress {
    total: AtomicUsize,
    done: AtomicUsize,
    shown: AtomicUsize,
    pub stats: Mutex<Stats>,
}

#[derive(Clone, Debug, Default)]
pub struct Stats {
    pub points: usize,
    pub sessions: usize,
    pub transient_seconds: f64,
    pub session_seconds: f64,
}

pub static PROGRESS: Progress =
    Progress { total: AtomicUsize::new(0), done: AtomicUsize::new(0), shown: AtomicUsize::new(0), stats: Mutex::new(Stats {
        points: 0,
        sessions: 0,
        transient_seconds: 0.0,
        session_seconds: 0.0,
    }) };

impl Progress {
    fn add(&self, count: usize) {
        self.total.fetch_add(count, Ordering::SeqCst);
    }

    fn tick(&self) {
        let done = self.done.fetch_add(1, Ordering::SeqCst) + 1;
        let total = self.total.load(Ordering::SeqCst).max(1);
        let step = (total / 20).max(1);
        if done % step == 0 || done == total {
            let shown = self.shown.swap(done, Ordering::SeqCst);
            if shown != done {
                println!("  points {done} done, {} to go", total.saturating_sub(done));
            }
        }
    }
}

// figures of every request, from the cache or from new sessions, doubling the window of a failed measurement
pub fn measure(root: &Path, benches: &[CellBench], requests: &[(usize, Point)], mode: Mode, stage: &str) -> Result<Vec<Measured>> {
    measure_in(&root.join("build/cache"), benches, requests, mode, stage)
}

// the same, with a cache folder of its own
pub fn measure_in(cache: &Path, benches: &[CellBench], requests: &[(usize, Point)], mode: Mode, stage: &str) -> Result<Vec<Measured>> {
    let cache = Cache::new(cache)?;
    let mut results: Vec<Option<Measured>> = vec![None; requests.len()];
    let mut waiting: Vec<usize> = (0..requests.len()).collect();
    for attempt in 0..=DOUBLINGS {
        let scale = f64::from(1u32 << attempt);
        let points: Vec<(usize, Point)> = waiting
            .iter()
            .map(|index| {
                let point = &requests[*index].1;
                (*index, Point { window: point.window * scale, ..point.clone() })
            })
            .collect();

        // find what must run
        let mut blocks = BTreeMap::new();
        let mut to_run: BTreeMap<usize, Vec<(String, String)>> = BTreeMap::new();
        for (index, point) in &points {
            let cell = requests[*index].0;
            let block = benches[cell].block(point)?;
            let key = benches[cell].key(&block)?;
            if cache.get(&key)?.is_none() && !to_run.get(&cell).is_some_and(|list| list.iter().any(|(known, _)| *known == key)) {
                to_run.entry(cell).or_default().push((key.clone(), block));
            }
            blocks.insert(*index, key);
        }
        let count: usize = to_run.values().map(Vec::len).sum();
        if count > 0 && mode == Mode::CacheOnly {
            bail!("{count} points of the {stage} stage have no cached result; run the simulate stage first");
        }

        // run the sessions, costliest first
        let mut costs = BTreeMap::new();
        for cell in to_run.keys() {
            costs.insert(*cell, point_cost(&benches[*cell].name)?);
        }
        let total: f64 = to_run.iter().map(|(cell, list)| list.len() as f64 * costs[cell]).sum();
        let mut sessions = Vec::new();
        for (cell, list) in to_run {
            let mut rest = list.as_slice();
            for (part, size) in weighted_parts(list.len(), costs[&cell], total, rayon::current_num_threads()).into_iter().enumerate() {
                let (chunk, after) = rest.split_at(size);
                sessions.push((cell, format!("{stage}-{}-a{attempt}-p{part}", benches[cell].name), chunk.to_vec()));
                rest = after;
            }
        }
        sessions.sort_by(|a, b| (b.2.len() as f64 * costs[&b.0]).total_cmp(&(a.2.len() as f64 * costs[&a.0])));
        PROGRESS.add(count);
        sessions.par_iter().try_for_each(|(cell, name, chunk)| -> Result<()> {
            let bench = &benches[*cell];
            let texts: Vec<String> = chunk.iter().map(|(_, block)| block.clone()).collect();
            let deck = bench.deck(name, &texts);
            let outcome = spice::session::run(&bench.runs.join(name), &deck, chunk.len(), &|| PROGRESS.tick())?;
            for line in &outcome.lines {
                let figures: Figures = line.values.iter().cloned().collect();
                cache.put(&chunk[line.job].0, &figures)?;
            }
            record_cost(&bench.name, chunk.len(), outcome.transient_seconds)?;
            let mut stats = PROGRESS.stats.lock().map_err(|_| anyhow::anyhow!("the statistics lock is poisoned"))?;
            stats.points += chunk.len();
            stats.sessions += 1;
            stats.transient_seconds += outcome.transient_seconds;
            stats.session_seconds += outcome.wall_seconds;
            Ok(())
        })?;

        // read back, and keep the failures for a longer window
        let mut failing = Vec::new();
        for (index, point) in &points {
            let raw = cache.get(&blocks[index])?.with_context(|| format!("a {stage} result went missing from the cache"))?;
            let measured = benches[requests[*index].0].figures(point, &raw)?;
            if point.complete(&measured) || attempt == DOUBLINGS {
                results[*index] = Some(measured);
            } else {
                failing.push(*index);
            }
        }
        waiting = failing;
        if waiting.is_empty() {
            break;
        }
    }
    results.into_iter().map(|found| found.context("a point was left without a result")).collect()
}

// The second disable deck at one point: the same rail current with the output left on a large capacitor from the
// edge on. None where the deck held no current or the current never fell to the share.
pub fn second(root: &Path, bench: &CellBench, point: &Point) -> Result<Option<f64>> {
    let cache = Cache::new(&root.join("build/cache"))?;
    let block = bench.second_block(point)?;
    let key = bench.key(&block)?;
    let raw = match cache.get(&key)? {
        Some(raw) => raw,
        None => {
            let name = format!("second-{}", bench.name);
            let deck = bench.deck(&name, std::slice::from_ref(&block));
            let outcome = spice::session::run(&bench.runs.join(&name), &deck, 1, &|| {})?;
            let figures: Figures = outcome.lines[0].values.iter().cloned().collect();
            cache.put(&key, &figures)?;
            figures
        }
    };
    for name in RAW_DISABLE {
        if !raw.contains_key(name) {
            bail!("{}: the second disable deck's result lacks {name}: {raw:?}", bench.name);
        }
    }
    let Kind::Disable { rising } = point.kind else { bail!("{}: the second disable deck serves disable points only", bench.name) };
    Ok(disable_edge(point, rising, &raw).get(if rising { Form::CellRise } else { Form::CellFall }))
}

// the window from the probes at the grid's corners: twice the settling time, interpolated
pub fn window(arc: &Arc, state: &Levels, vdd: f64, temp: f64, slew: f64, load: f64) -> f64 {
    let probes: Vec<&ProbeWindow> =
        arc.probe.windows.iter().filter(|probe| probe.state == *state && probe.vdd == vdd && probe.temp == temp).collect();
    let corners: Option<Vec<(f64, f64, f64)>> = probes.iter().map(|probe| probe.settle.map(|settle| (probe.slew, probe.load, settle))).collect();
    let longest = UNPROBED_WINDOW;
    let Some(corners) = corners.filter(|corners| corners.len() == 4) else { return longest };

    // the probes lie at the ends of that supply's slew axis and of the load index
    let ends = |values: Vec<f64>| [values.iter().copied().fold(f64::INFINITY, f64::min), values.iter().copied().fold(f64::NEG_INFINITY, f64::max)];
    let slews = ends(corners.iter().map(|corner| corner.0).collect());
    let loads = ends(corners.iter().map(|corner| corner.1).collect());
    if !(slews[1] > slews[0] && loads[1] > loads[0]) {
        return longest;
    }
    let mut values = vec![vec![0.0; 2]; 2];
    for (i, slew_end) in slews.iter().enumerate() {
        for (j, load_end) in loads.iter().enumerate() {
            match corners.iter().find(|(s, l, _)| s == slew_end && l == load_end) {
                Some((_, _, settle)) => values[i][j] = *settle,
                None => return longest,
            }
        }
    }
    let table = crate::table::Table { slews: slews.to_vec(), loads: loads.to_vec(), values };
    let settle = table.lookup(slew, load).max(0.0);
    round(2.0 * settle).max(LEAST_WINDOW)
}

// Three significant digits, rounded up, so that a window is one of few values. A value that already has three
// digits is kept, since its quotient by the scale can lie a rounding error above the whole number.
pub fn round(value: f64) -> f64 {
    if !(value > 0.0) {
        return LEAST_WINDOW;
    }
    let scale = 10f64.powf(value.abs().log10().floor() - 2.0);
    let steps = value / scale;
    let whole = if (steps - steps.round()).abs() <= 1e-9 * steps { steps.round() } else { steps.ceil() };
    whole * scale
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn an_output_just_past_one_percent_of_its_rail_is_not_settled() {
        assert!(settled(1.8 - 0.0179, true, 1.8));
        assert!(!settled(1.8 - 0.0181, true, 1.8));
        assert!(settled(0.0119, false, 1.2));
        assert!(!settled(0.0121, false, 1.2));
        assert!(!settled(0.0, true, 1.8));
    }

    fn raw(settle_first: f64, settle_second: f64) -> Figures {
        [
            ("delay_first", Some(1e-10)),
            ("slew_first", Some(2e-10)),
            ("settle_first", Some(settle_first)),
            ("delay_second", Some(3e-10)),
            ("slew_second", Some(4e-10)),
            ("settle_second", Some(settle_second)),
        ]
        .map(|(name, value)| (name.to_string(), value))
        .into()
    }

    fn inverting() -> Point {
        Point { related: "A".into(), pin: "Y".into(), positive: false, levels: Default::default(), vdd: 1.8, temp: 25.0, slew: 1e-11, load: 1e-15, window: 1e-9, kind: Kind::Combinational }
    }

    #[test]
    fn each_edge_counts_when_its_own_transient_settled() {
        // an inverting arc: the rising input makes the output fall, at 0 V
        let both = edges(&inverting(), &raw(0.0, 1.8), 2.0).unwrap();
        assert_eq!((both.delay_fall, both.slew_fall, both.delay_rise, both.slew_rise), (Some(1e-10), Some(1e-10), Some(3e-10), Some(2e-10)));
        let first_only = edges(&inverting(), &raw(0.0, 1.7), 2.0).unwrap();
        assert_eq!((first_only.delay_fall, first_only.delay_rise, first_only.slew_rise), (Some(1e-10), None, None));
        let second_only = edges(&inverting(), &raw(0.1, 1.8), 2.0).unwrap();
        assert_eq!((second_only.delay_fall, second_only.slew_fall, second_only.delay_rise), (None, None, Some(3e-10)));

        // a following arc: the rising input makes the output rise
        let following = Point { positive: true, ..inverting() };
        let both = edges(&following, &raw(1.8, 0.0), 1.0).unwrap();
        assert_eq!((both.delay_rise, both.slew_rise, both.delay_fall, both.slew_fall), (Some(1e-10), Some(2e-10), Some(3e-10), Some(4e-10)));
        assert!(!following.complete(&edges(&following, &raw(0.0, 1.8), 1.0).unwrap()));
    }

    #[test]
    fn a_result_without_a_figure_fails() {
        let mut lacking = raw(0.0, 1.8);
        lacking.remove("settle_second");
        assert!(edges(&inverting(), &lacking, 1.0).is_err());
    }

    #[test]
    fn a_batch_just_past_the_most_a_session_is_cut_in_two() {
        let many = 100 * MOST_PER_SESSION;
        assert_eq!(parts(MOST_PER_SESSION, many, 2), [MOST_PER_SESSION]);
        assert_eq!(parts(MOST_PER_SESSION + 1, many, 2), [1001, 1000]);
        assert_eq!(parts(1, many, 2), [1]);
        assert!(parts(0, many, 2).is_empty());
    }

    #[test]
    fn a_lone_batch_gives_every_worker_two_sessions() {
        assert_eq!(parts(1000, 1000, 2), [250, 250, 250, 250]);
        assert_eq!(parts(3, 3, 8), [1, 1, 1]);
    }

    #[test]
    fn a_batch_is_cut_by_its_cost_and_not_its_count() {
        // 212 points at 1.85 s beside 6,784 at 0.25 s on four workers: sessions near an eighth of 2,088 s
        let total = 212.0 * 1.85 + 6784.0 * 0.25;
        let costly = weighted_parts(212, 1.85, total, 4);
        let cheap = weighted_parts(6784, 0.25, total, 4);
        assert_eq!((costly.len(), cheap.len()), (2, 7));
        assert_eq!(costly, [106, 106]);
        let fits = |sizes: &[usize], each: f64| sizes.iter().all(|size| *size as f64 * each <= total / 8.0 + each);
        assert!(fits(&costly, 1.85) && fits(&cheap, 0.25), "{costly:?} {cheap:?}");

        // the most a session still holds, and nothing is cut finer than a point
        assert_eq!(weighted_parts(MOST_PER_SESSION + 1, 1e-9, 1.0, 2), [1001, 1000]);
        assert_eq!(weighted_parts(2, 100.0, 200.0, 8), [1, 1]);
        assert_eq!(weighted_parts(5, 0.0, 0.0, 2), [5]);
    }

    #[test]
    fn an_unknown_cell_costs_the_mean_of_the_known_ones() {
        record_cost("cost-test-cheap", 10, 1.0).unwrap();
        record_cost("cost-test-dear", 10, 3.0).unwrap();
        assert!((point_cost("cost-test-dear").unwrap() - 0.3).abs() < 1e-12);
        let unknown = point_cost("cost-test-unknown").unwrap();
        assert!(unknown > 0.0 && unknown.is_finite(), "{unknown}");
    }

    // an arc whose four corner probes settle at different times, with probes of another state and corner beside them
    fn probed(settles: [Option<f64>; 4]) -> Arc {
        let state: Levels = [("B".to_string(), true)].into();
        let other: Levels = [("B".to_string(), false)].into();
        let (slews, loads) = (vec![10e-12, 40e-12, 1.5e-9], vec![1e-15, 5e-15, 20e-15]);
        let ends = [(10e-12, 1e-15), (10e-12, 20e-15), (1.5e-9, 1e-15), (1.5e-9, 20e-15)];
        let mut windows = Vec::new();
        for ((slew, load), settle) in ends.into_iter().zip(settles) {
            windows.push(ProbeWindow { state: state.clone(), vdd: 1.8, temp: 25.0, slew, load, settle, output_slew: None });
            windows.push(ProbeWindow { state: other.clone(), vdd: 1.8, temp: 25.0, slew, load, settle: Some(1e-12), output_slew: None });
            windows.push(ProbeWindow { state: state.clone(), vdd: 1.8, temp: 125.0, slew, load, settle: Some(1e-12), output_slew: None });
        }
        Arc {
            id: "A_Y_neg".into(),
            related: "A".into(),
            pin: "Y".into(),
            timing_type: "combinational".into(),
            sense: "negative_unate".into(),
            when: "B".into(),
            sdf_cond: "B == 1'b1".into(),
            states: vec![state.clone(), other],
            rise_state: state.clone(),
            fall_state: state,
            slews,
            loads,
            probe: crate::characterise::planned::Probe { windows, ..Default::default() },
        }
    }

    #[test]
    fn the_window_is_twice_the_settling_time_between_the_corners() {
        let arc = probed([Some(100e-12), Some(400e-12), Some(700e-12), Some(1600e-12)]);
        let state = arc.rise_state.clone();
        let window = |slew: f64, load: f64| window(&arc, &state, 1.8, 25.0, slew, load);
        assert!((window(10e-12, 1e-15) - 200e-12).abs() < 1e-21);
        assert!((window(1.5e-9, 20e-15) - 3.2e-9).abs() < 1e-18, "{:e}", window(1.5e-9, 20e-15));

        // a quarter along slew and three quarters along load: 325 ps and 1375 ps, then 587.5 ps, twice and rounded up
        let found = window(10e-12 + 0.25 * 1.49e-9, 1e-15 + 0.75 * 19e-15);
        assert!((found - 1.18e-9).abs() < 1e-18, "{found:e}");

        // tiny settling times keep the least window
        let quick = probed([Some(10e-12); 4]);
        assert_eq!(super::window(&quick, &quick.rise_state, 1.8, 25.0, 20e-12, 2e-15), LEAST_WINDOW);
    }

    #[test]
    fn a_failed_or_missing_corner_probe_gives_the_longest_window() {
        let longest = UNPROBED_WINDOW;
        for failed in 0..4 {
            let mut settles = [Some(100e-12), Some(400e-12), Some(700e-12), Some(1600e-12)];
            settles[failed] = None;
            let arc = probed(settles);
            assert_eq!(window(&arc, &arc.rise_state, 1.8, 25.0, 20e-12, 2e-15), longest);
        }
        let mut arc = probed([Some(100e-12); 4]);
        let state = arc.rise_state.clone();
        arc.probe.windows.retain(|probe| !(probe.state == state && probe.temp == 25.0 && probe.slew == 1.5e-9 && probe.load == 20e-15));
        assert_eq!(window(&arc, &state, 1.8, 25.0, 20e-12, 2e-15), longest);
        assert_eq!(window(&arc, &state, 1.2, 25.0, 20e-12, 2e-15), longest);
    }

    #[test]
    fn windows_round_up_to_three_digits() {
        assert!((round(1.2345e-10) - 1.24e-10).abs() < 1e-22);
        assert!((round(9.991e-9) - 1e-8).abs() < 1e-20);
        assert!((round(3.2e-9) - 3.2e-9).abs() < 1e-20, "{:e}", round(3.2e-9));
        assert!((round(3.2000001e-9) - 3.21e-9).abs() < 1e-20);
        assert_eq!(round(0.0), LEAST_WINDOW);
    }

    fn three_state(kind: Kind) -> Point {
        Point { related: "TE_B".into(), pin: "Z".into(), positive: matches!(kind, Kind::Disable { .. }), kind, ..inverting() }
    }

    fn figures(pairs: &[(&str, Option<f64>)]) -> Figures {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    fn clock_raw(changes: &[(&str, Option<f64>)]) -> Figures {
        let mut raw = figures(&[
            ("delay_rise", Some(4.0e-10)),
            ("slew_rise", Some(6e-11)),
            ("low_before", Some(0.0)),
            ("high_before", Some(1.8)),
            ("delay_fall", Some(5.0e-10)),
            ("slew_fall", Some(5e-11)),
            ("low_after", Some(0.0)),
            ("early_rise", Some(4.0e-10)),
            ("early_low_before", Some(0.0)),
            ("early_high_before", Some(1.8)),
            ("early_fall", Some(5.0e-10)),
            ("early_low_after", Some(0.0)),
        ]);
        raw.extend(changes.iter().map(|(name, value)| (name.to_string(), *value)));
        raw
    }

    fn clock_point() -> Point {
        Point { related: "CLK".into(), pin: "Q".into(), positive: false, kind: Kind::ClockToQ, ..inverting() }
    }

    #[test]
    fn an_early_data_edge_just_under_the_share_is_accepted_in_either_order() {
        let near = 4.0e-10;
        for early in [near * (1.0 + 0.00099), near * (1.0 - 0.00099)] {
            assert!(accepted(near, early), "{early}");
        }
        for early in [near * (1.0 + 0.00101), near * (1.0 - 0.00101)] {
            assert!(!accepted(near, early), "{early}");
        }
    }

    #[test]
    fn a_clock_point_counts_each_edge_where_the_early_data_agrees() {
        let point = clock_point();
        let found = edges(&point, &clock_raw(&[]), 0.5).unwrap();
        assert_eq!((found.delay_rise, found.slew_rise, found.delay_fall, found.slew_fall), (Some(4.0e-10), Some(1.2e-10), Some(5.0e-10), Some(1e-10)));
        assert!(point.complete(&found));

        // data inside the setup window moves one edge, which is refused alone
        let late = edges(&point, &clock_raw(&[("early_fall", Some(5.0e-10 * 0.998))]), 0.5).unwrap();
        assert_eq!((late.delay_rise.is_some(), late.delay_fall, late.slew_fall), (true, None, None));
        assert!(!point.complete(&late));
        let slow = edges(&point, &clock_raw(&[("early_rise", Some(4.0e-10 * 1.002))]), 0.5).unwrap();
        assert_eq!((slow.delay_rise, slow.delay_fall.is_some()), (None, true));
    }

    #[test]
    fn a_clock_point_whose_output_was_off_its_rail_or_never_moved_fails() {
        let point = clock_point();
        for (name, value) in [("low_before", Some(0.0181)), ("early_high_before", Some(1.78)), ("high_before", None)] {
            let found = edges(&point, &clock_raw(&[(name, value)]), 0.5).unwrap();
            assert!(found.delay_rise.is_none() && found.delay_fall.is_none(), "{name}");
        }
        let found = edges(&point, &clock_raw(&[("early_rise", None)]), 0.5).unwrap();
        assert_eq!((found.delay_rise, found.delay_fall.is_some()), (None, true));
        let found = edges(&point, &clock_raw(&[("low_after", Some(0.5))]), 0.5).unwrap();
        assert_eq!((found.delay_rise.is_some(), found.delay_fall), (true, None));
        let mut garbled = clock_raw(&[]);
        garbled.remove("early_fall");
        assert!(edges(&point, &garbled, 0.5).is_err());
    }

    #[test]
    fn an_enabled_output_that_starts_just_past_one_percent_off_its_rail_fails() {
        let rise = three_state(Kind::Enable { rising: true });
        let raw = |start: f64, settle: f64| figures(&[("start", Some(start)), ("delay", Some(8e-11)), ("slew", Some(6e-11)), ("settle", Some(settle))]);
        let good = edges(&rise, &raw(0.0179, 1.8), 0.5).unwrap();
        assert_eq!((good.delay_rise, good.slew_rise, good.delay_fall, good.slew_fall), (Some(8e-11), Some(1.2e-10), None, None));
        assert!(rise.complete(&good));
        assert!(!rise.complete(&edges(&rise, &raw(0.0181, 1.8), 0.5).unwrap()));
        assert!(!rise.complete(&edges(&rise, &raw(0.0, 1.78), 0.5).unwrap()));

        // the fall starts at the supply and ends at ground, and fills only the fall tables
        let fall = three_state(Kind::Enable { rising: false });
        let found = edges(&fall, &raw(1.8 - 0.0179, 0.0), 0.5).unwrap();
        assert_eq!((found.delay_fall, found.delay_rise), (Some(8e-11), None));
        assert!(fall.complete(&found));
        assert!(!fall.complete(&edges(&fall, &raw(1.8 - 0.0181, 0.0), 0.5).unwrap()));
    }

    #[test]
    fn a_disable_counts_once_the_current_stays_below_a_tenth() {
        let rise = three_state(Kind::Disable { rising: true });
        let raw = |current: f64, rest: f64| figures(&[("current", Some(current)), ("delay", Some(5e-11)), ("rest", Some(rest))]);
        let found = edges(&rise, &raw(3e-5, 0.99 * 3e-6), 1.0).unwrap();
        assert_eq!((found.delay_rise, found.delay_fall, found.slew_rise), (Some(5e-11), None, None));
        assert!(rise.complete(&found));
        assert!(!rise.complete(&edges(&rise, &raw(3e-5, 1.01 * 3e-6), 1.0).unwrap()));
        assert!(!rise.complete(&edges(&rise, &raw(0.99e-9, 0.0), 1.0).unwrap()));
        let fall = three_state(Kind::Disable { rising: false });
        assert_eq!(edges(&fall, &raw(3e-5, 0.0), 1.0).unwrap().delay_fall, Some(5e-11));
        assert!(edges(&fall, &figures(&[("current", Some(3e-5)), ("delay", Some(5e-11))]), 1.0).is_err());
    }

    #[test]
    fn three_state_points_serve_their_own_edge() {
        assert_eq!(three_state(Kind::Enable { rising: true }).forms(), [Form::CellRise, Form::RiseTransition]);
        assert_eq!(three_state(Kind::Disable { rising: false }).forms(), [Form::CellFall]);
        let measured = Measured { delay_fall: Some(4e-11), window: 1e-9, ..Measured::default() };
        let disable = three_state(Kind::Disable { rising: false });
        assert_eq!(disable.settle(&measured), Some(4e-11));
        assert_eq!(disable.output_slew(&measured), None);
        let enable = three_state(Kind::Enable { rising: false });
        let measured = Measured { delay_fall: Some(4e-11), slew_fall: Some(1e-11), window: 1e-9, ..Measured::default() };
        assert!((enable.settle(&measured).unwrap() - 7e-11).abs() < 1e-22);
        assert_eq!(enable.output_slew(&measured), Some(1e-11));
    }
}
