// The simulate stage

use super::bench::{self, CellBench, Mode, Point};
use super::grid::{self, Grids};
use super::planned::Plan;
use anyhow::Result;
use std::path::Path;

// every grid point at every corner and every centre at the checked corners
pub fn run(root: &Path, plan: &Plan) -> Result<()> {
    let grids = Grids::load(root, plan)?;
    let requests = grid::requests(plan, &grids)?;
    let benches: Vec<CellBench> = plan.cells.iter().map(|cell| CellBench::new(root, plan, cell)).collect::<Result<_>>()?;
    let pairs: Vec<(usize, Point)> = requests.iter().map(|request| (request.cell, request.point.clone())).collect();
    let results = bench::measure(root, &benches, &pairs, Mode::Simulate, &format!("grid{}", grids.round))?;
    let failed = pairs.iter().zip(&results).filter(|((_, point), measured)| !point.complete(measured)).count();
    println!("simulate: round {}, {} points, {failed} with a failed measurement", grids.round, results.len());
    Ok(())
}
