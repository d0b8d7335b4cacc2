// Table grids and the points they need

use super::bench::{self, Kind, Point};
use super::planned::{Levels, Plan};
use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Grids {
    pub round: u32,
    pub entries: BTreeMap<String, Grid>,
}

pub fn key(cell: &str, arc: &str, vdd: f64) -> String {
    format!("{cell}/{arc}/{vdd:.2}")
}

impl Grids {
    // the kit's index of each arc with each supply's added slews
    pub fn initial(plan: &Plan) -> Grids {
        let mut entries = BTreeMap::new();
        for cell in &plan.cells {
            for arc in &cell.arcs {
                for vdd in &plan.profile.supplies {
                    entries.insert(key(&cell.name, &arc.id, *vdd), Grid { slews: plan.slews(arc, *vdd), loads: arc.loads.clone() });
                }
            }
        }
        Grids { round: 0, entries }
    }

    pub fn path(out: &Path) -> std::path::PathBuf {
        out.join("tables/grids.json")
    }

    // the refined grids where the tables stage wrote them for this plan, else the kit's
    pub fn load(root: &Path, plan: &Plan) -> Result<Grids> {
        let path = Grids::path(&plan.folder(root));
        let initial = Grids::initial(plan);
        if !path.exists() {
            return Ok(initial);
        }
        // refinement only inserts values, so grids that lack one of the plan's are from another plan
        let found: Grids = crate::files::read_json(&path)?;
        let same_plan = found.entries.keys().eq(initial.entries.keys())
            && initial.entries.iter().all(|(key, grid)| {
                let refined = &found.entries[key];
                let holds = |values: &[f64], inside: &[f64]| values.iter().all(|value| inside.iter().any(|known| (known - value).abs() <= 1e-12 * value.abs()));
                holds(&grid.slews, &refined.slews) && holds(&grid.loads, &refined.loads)
            });
        if !same_plan {
            println!("grids: {} was written for another plan; starting again from the kit's index", path.display());
        }
        Ok(if same_plan { found } else { initial })
    }

    pub fn get(&self, cell: &str, arc: &str, vdd: f64) -> Result<&Grid> {
        self.entries.get(&key(cell, arc, vdd)).with_context(|| format!("no grid for {}", key(cell, arc, vdd)))
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Place {
    Grid(usize, usize),
    Centre(usize, usize),
    // a grid point of an enable arc again, with its output held at the other rail only recently
    Recent(usize, usize),
    // and once more, after the cell itself drove the other rail until a while before the edge
    Driven(usize, usize),
}

// one transient: which cell, arc, side state and corner it serves, and where in the table
#[derive(Clone, Debug)]
pub struct Request {
    pub cell: usize,
    pub arc: usize,
    pub state: Levels,
    pub rise: bool,
    pub fall: bool,
    pub corner: usize,
    pub place: Place,
    pub point: Point,
}

pub fn requests(plan: &Plan, grids: &Grids) -> Result<Vec<Request>> {
    let mut found = Vec::new();
    for (cell_index, cell) in plan.cells.iter().enumerate() {
        for (arc_index, arc) in cell.arcs.iter().enumerate() {
            for (state, rise, fall) in arc.simulated() {
                for (corner_index, corner) in plan.corners.iter().enumerate() {
                    let grid = grids.get(&cell.name, &arc.id, corner.vdd)?;
                    let mut places = Vec::new();
                    for (i, slew) in grid.slews.iter().enumerate() {
                        for (j, load) in grid.loads.iter().enumerate() {
                            places.push((Place::Grid(i, j), *slew, *load));
                        }
                    }
                    if plan.checked.contains(&corner.name) {
                        for i in 0..grid.slews.len() - 1 {
                            for j in 0..grid.loads.len() - 1 {
                                let slew = (grid.slews[i] + grid.slews[i + 1]) / 2.0;
                                let load = (grid.loads[j] + grid.loads[j + 1]) / 2.0;
                                places.push((Place::Centre(i, j), slew, load));
                            }
                        }
                    }
                    for (place, slew, load) in places {
                        let window = bench::window(arc, &state, corner.vdd, corner.temp, slew, load);
                        let point = Point::of(arc, &state, corner, slew, load, window);
                        if let (Place::Grid(i, j), Kind::Enable { rising }) = (place, point.kind) {
                            let recent = Point { kind: Kind::Recent { rising }, ..point.clone() };
                            found.push(Request { cell: cell_index, arc: arc_index, state: state.clone(), rise, fall, corner: corner_index, place: Place::Recent(i, j), point: recent });
                            let driven = Point { kind: Kind::Driven { rising }, ..point.clone() };
                            found.push(Request { cell: cell_index, arc: arc_index, state: state.clone(), rise, fall, corner: corner_index, place: Place::Driven(i, j), point: driven });
                        }
                        found.push(Request { cell: cell_index, arc: arc_index, state: state.clone(), rise, fall, corner: corner_index, place, point });
                    }
                }
            }
        }
    }
    Ok(found)
}
