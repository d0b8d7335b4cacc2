// Planned cells, arcs and side states

use crate::liberty::{Cell, Header, function};
use crate::profile::{Corner, Profile};
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub type Levels = BTreeMap<String, bool>;

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Plan {
    pub profile: Profile,
    pub header: Header,
    pub corners: Vec<Corner>,
    pub checked: Vec<String>,
    pub cells: Vec<CellPlan>,
    // the slews that each supply adds past the kit's last slew, for every cell
    #[serde(default)]
    pub axes: Vec<Axis>,
}

// The slews that one supply adds past the kit's last slew, shared by every cell of the profile, and the reach probed
// at each step at that supply's coldest temperature.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Axis {
    pub vdd: f64,
    pub temp: f64,
    pub added: Vec<f64>,
    pub steps: Vec<Reach>,
}

// the slowest output slew, over every cell, arc, edge and side state, at each cell's fourth load with the last slew
// of the axis as input
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Reach {
    #[serde(default)]
    pub cell: String,
    pub load: f64,
    pub slew: f64,
    pub output_slew: f64,
    pub arc: String,
    pub state: Levels,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellPlan {
    pub name: String,
    pub full_name: String,
    pub structure: Cell,
    pub ports: Vec<String>,
    // relative to the project's root
    pub netlist: PathBuf,
    // SHA-256 of the netlist that the plan probed
    pub netlist_sha256: String,
    // the kit's index, shared by every arc; each supply adds its own slews past the end (Plan::slews)
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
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

// how the free side states compared, and the settling times that size the windows
#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct Probe {
    pub states: usize,
    pub points: usize,
    pub widest_spread_percent: f64,
    pub split: bool,
    pub note: String,
    pub windows: Vec<ProbeWindow>,
}

// the settling time seen at one of the grid's corner points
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

    // an enable or disable arc, whose side state sets the output edge instead of being free
    pub fn three_state(&self) -> bool {
        self.timing_type.starts_with("three_state")
    }

    pub fn forms(&self) -> &'static [crate::table::Form] {
        crate::table::Form::of(&self.timing_type)
    }

    // related pin, output and timing type, which tell the arcs of one cell apart before a split
    pub fn key(&self) -> String {
        format!("{}>{} {}", self.related, self.pin, self.timing_type)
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
    // the plan of a profile, where every netlist is still the one that it probed
    pub fn read(root: &Path, profile: &str) -> Result<Plan> {
        let path = crate::files::build(root, profile).join("plan.json");
        let plan: Plan = crate::files::read_json(&path).with_context(|| format!("run the plan stage of profile {profile} first"))?;
        for cell in &plan.cells {
            let text = crate::files::read(&root.join(&cell.netlist))?;
            if crate::files::sha256(&text) != cell.netlist_sha256 {
                bail!("{} changed after the plan was made; run the plan stage again", cell.netlist.display());
            }
        }
        Ok(plan)
    }

    // the profile's build folder
    pub fn folder(&self, root: &Path) -> PathBuf {
        crate::files::build(root, &self.profile.name)
    }

    // the slews an arc's tables start from at one supply: the kit's index and that supply's added slews
    pub fn slews(&self, arc: &Arc, vdd: f64) -> Vec<f64> {
        let mut slews = arc.slews.clone();
        if let Some(axis) = self.axes.iter().find(|axis| axis.vdd == vdd) {
            slews.extend(&axis.added);
        }
        slews
    }

    pub fn cell(&self, name: &str) -> Result<&CellPlan> {
        self.cells.iter().find(|cell| cell.name == name).with_context(|| format!("the plan has no cell {name}"))
    }
}

// the pins of a flip-flop by role, from its ff group and the inputs' nextstate_type
#[derive(Clone, Debug, PartialEq)]
pub struct Storage {
    pub clock: String,
    pub data: String,
    // the asynchronous clear and the level that clears
    pub clear: Option<(String, bool)>,
    pub names: Vec<String>,
    pub next_state: String,
}

// a single pin or its inverse, as clocked_on and clear name them
fn literal(text: &str) -> Result<(String, bool)> {
    match function::parse(text)? {
        function::Expr::Name(name) => Ok((name, true)),
        function::Expr::Not(inner) => match *inner {
            function::Expr::Name(name) => Ok((name, false)),
            _ => bail!("\"{text}\" is not one pin or its inverse"),
        },
        _ => bail!("\"{text}\" is not one pin or its inverse"),
    }
}

pub fn storage(structure: &Cell) -> Result<Storage> {
    let Some(ff) = &structure.ff else { bail!("{} has no ff group", structure.name) };
    if ff.kind != "ff" {
        bail!("{} holds a {} group, and only an ff is characterised", structure.name, ff.kind);
    }
    let attribute = |key: &str| ff.attributes.iter().find(|(name, _)| name == key).map(|(_, value)| value.clone());
    let clocked_on = attribute("clocked_on").with_context(|| format!("{}: its ff group has no clocked_on", structure.name))?;
    let next_state = attribute("next_state").with_context(|| format!("{}: its ff group has no next_state", structure.name))?;
    for key in ["preset", "clocked_on_also"] {
        if attribute(key).is_some() {
            bail!("{}: its ff group has a {key}, which the bench does not drive", structure.name);
        }
    }
    let (clock, rising) = literal(&clocked_on).with_context(|| format!("{}: clocked_on", structure.name))?;
    if !rising {
        bail!("{}: clocked_on \"{clocked_on}\" is a falling clock, and only rising_edge arcs are characterised", structure.name);
    }
    let clear = attribute("clear").map(|text| literal(&text)).transpose().with_context(|| format!("{}: clear", structure.name))?;
    let data: Vec<&str> = structure.pins.iter().filter(|pin| pin.nextstate_type.as_deref() == Some("data")).map(|pin| pin.name.as_str()).collect();
    let [data] = data.as_slice() else { bail!("{}: {} inputs have nextstate_type data, and one is needed", structure.name, data.len()) };
    let names = ff.names.clone();
    Ok(Storage { clock, data: data.to_string(), clear, names, next_state })
}
