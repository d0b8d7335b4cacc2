// Two-axis timing tables

use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Form {
    CellRise,
    CellFall,
    RiseTransition,
    FallTransition,
}

impl Form {
    pub const ALL: [Form; 4] = [Form::CellRise, Form::CellFall, Form::RiseTransition, Form::FallTransition];
    pub const DELAYS: [Form; 2] = [Form::CellRise, Form::CellFall];

    // the tables of a timing type: a disable arc leaves its output undriven, so it has no output slew
    pub fn of(timing_type: &str) -> &'static [Form] {
        if timing_type == "three_state_disable" { &Form::DELAYS } else { &Form::ALL }
    }

    pub fn liberty_name(self) -> &'static str {
        match self {
            Form::CellRise => "cell_rise",
            Form::CellFall => "cell_fall",
            Form::RiseTransition => "rise_transition",
            Form::FallTransition => "fall_transition",
        }
    }

    pub fn from_liberty(name: &str) -> Option<Form> {
        Form::ALL.into_iter().find(|form| form.liberty_name() == name)
    }

    // the output edge: true for rise
    pub fn rising(self) -> bool {
        matches!(self, Form::CellRise | Form::RiseTransition)
    }

    pub fn is_delay(self) -> bool {
        matches!(self, Form::CellRise | Form::CellFall)
    }
}

// values[slew][load], in seconds over seconds and farads
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn new(slews: Vec<f64>, loads: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Table> {
        let table = Table { slews, loads, values };
        table.check()?;
        Ok(table)
    }

    pub fn check(&self) -> Result<()> {
        for (name, index) in [("slew", &self.slews), ("load", &self.loads)] {
            if index.is_empty() {
                bail!("the {name} index is empty");
            }
            if index.windows(2).any(|pair| !(pair[1] > pair[0])) {
                bail!("the {name} index does not rise strictly: {index:?}");
            }
        }
        if self.values.len() != self.slews.len() || self.values.iter().any(|row| row.len() != self.loads.len()) {
            bail!("a {} by {} table holds {} rows of {:?} values", self.slews.len(), self.loads.len(), self.values.len(),
                  self.values.iter().map(Vec::len).collect::<Vec<_>>());
        }
        if self.values.iter().flatten().any(|value| !value.is_finite()) {
            bail!("the table holds a value that is not finite");
        }
        Ok(())
    }

    // bilinear, and linear beyond the last interval of each axis
    pub fn lookup(&self, slew: f64, load: f64) -> f64 {
        let (row, along_slew) = interval(&self.slews, slew);
        let (column, along_load) = interval(&self.loads, load);
        let corner = |i: usize, j: usize| self.values[(row + i).min(self.slews.len() - 1)][(column + j).min(self.loads.len() - 1)];
        let low = corner(0, 0) + along_load * (corner(0, 1) - corner(0, 0));
        let high = corner(1, 0) + along_load * (corner(1, 1) - corner(1, 0));
        low + along_slew * (high - low)
    }
}

// the interval that holds x (the first or last one outside the index) and the share of the way along it
fn interval(index: &[f64], x: f64) -> (usize, f64) {
    if index.len() < 2 {
        return (0, 0.0);
    }
    let last = index.len() - 2;
    let at = index.windows(2).position(|pair| x < pair[1]).unwrap_or(last).min(last);
    (at, (x - index[at]) / (index[at + 1] - index[at]))
}

#[cfg(test)]
mod tests {
    use super::*;

    // every corner differs, and the surface bends, so a swapped axis or a clamped edge shows
    fn bent() -> Table {
        Table::new(vec![1.0, 2.0, 4.0], vec![10.0, 20.0, 40.0],
                   vec![vec![1.0, 2.0, 5.0], vec![3.0, 7.0, 11.0], vec![4.0, 9.0, 20.0]]).unwrap()
    }

    fn by_hand(corners: [[f64; 2]; 2], along_slew: f64, along_load: f64) -> f64 {
        let low = corners[0][0] + along_load * (corners[0][1] - corners[0][0]);
        let high = corners[1][0] + along_load * (corners[1][1] - corners[1][0]);
        low + along_slew * (high - low)
    }

    #[test]
    fn grid_points_are_returned_exactly() {
        let table = bent();
        for (i, slew) in table.slews.iter().enumerate() {
            for (j, load) in table.loads.iter().enumerate() {
                assert_eq!(table.lookup(*slew, *load), table.values[i][j]);
            }
        }
    }

    #[test]
    fn off_grid_in_both_axes() {
        let table = bent();
        let value = table.lookup(1.25, 17.5);
        assert!((value - by_hand([[1.0, 2.0], [3.0, 7.0]], 0.25, 0.75)).abs() < 1e-12, "{value}");
        assert!((value - 2.8125).abs() < 1e-12);
    }

    #[test]
    fn off_grid_in_the_last_interval() {
        let table = bent();
        let value = table.lookup(3.0, 30.0);
        assert!((value - by_hand([[7.0, 11.0], [9.0, 20.0]], 0.5, 0.5)).abs() < 1e-12, "{value}");
        assert!((value - 11.75).abs() < 1e-12);
    }

    #[test]
    fn beyond_the_last_interval_is_linear() {
        let table = bent();
        let value = table.lookup(6.0, 60.0);
        assert!((value - by_hand([[7.0, 11.0], [9.0, 20.0]], 2.0, 2.0)).abs() < 1e-12, "{value}");
        let below = table.lookup(0.5, 5.0);
        assert!((below - by_hand([[1.0, 2.0], [3.0, 7.0]], -0.5, -0.5)).abs() < 1e-12, "{below}");
    }

    #[test]
    fn a_ragged_or_unsorted_table_fails() {
        assert!(Table::new(vec![1.0, 2.0], vec![1.0], vec![vec![1.0]]).is_err());
        assert!(Table::new(vec![2.0, 1.0], vec![1.0], vec![vec![1.0], vec![2.0]]).is_err());
        assert!(Table::new(vec![1.0], vec![1.0], vec![vec![f64::NAN]]).is_err());
    }
}
