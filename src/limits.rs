// Output load limits

use crate::table::{Form, Table};
use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};

// the written max_capacitance may lie this far from the second run's output slew, as a share of the last slew
pub const CHECK_SHARE: f64 = 0.02;

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct LoadLimit {
    pub cell: String,
    pub pin: String,
    pub corner: String,
    // the last slew index, which no output slew may pass
    pub slew_limit: f64,
    // the largest load at which every output slew stays within the limit; None where the first load is past it
    pub farads: Option<f64>,
    pub binding: Option<Binding>,
}

// the table row that sets a limit
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Binding {
    pub arc: String,
    pub form: Form,
    pub slew: f64,
    pub first_load_slew: f64,
}

// One output pin's limit from its transition tables: the least load, over every table and input slew of the index, at
// which the output slew passes the limit, by the table's own linear interpolation along load. A pin that never passes
// it keeps the least last load of its tables; a pin past it at the first load has no limit, and the row with the
// slowest output slew there is named.
pub fn load_limit(tables: &[(&str, Form, &Table)], slew_limit: f64) -> Result<(Option<f64>, Option<Binding>)> {
    if tables.is_empty() {
        bail!("no transition table to take a load limit from");
    }
    let mut least: Option<(f64, Binding)> = None;
    let mut below: Option<Binding> = None;
    for (arc, form, table) in tables {
        if form.is_delay() {
            bail!("{arc} {} is no transition table", form.liberty_name());
        }
        for (i, row) in table.values.iter().enumerate() {
            let binding = || Binding { arc: arc.to_string(), form: *form, slew: table.slews[i], first_load_slew: row[0] };
            let Some(j) = row.iter().position(|value| *value > slew_limit) else { continue };
            if j == 0 {
                if below.as_ref().is_none_or(|known| row[0] > known.first_load_slew) {
                    below = Some(binding());
                }
                continue;
            }
            let (low, high) = (table.loads[j - 1], table.loads[j]);
            let crossing = low + (slew_limit - row[j - 1]) / (row[j] - row[j - 1]) * (high - low);
            if least.as_ref().is_none_or(|(known, _)| crossing < *known) {
                least = Some((crossing, binding()));
            }
        }
    }
    if below.is_some() {
        return Ok((None, below));
    }
    match least {
        Some((farads, binding)) => Ok((Some(farads), Some(binding))),
        None => Ok((Some(tables.iter().map(|(_, _, table)| table.loads[table.loads.len() - 1]).fold(f64::INFINITY, f64::min)), None)),
    }
}

// the last slew index that an output's slews are held to: the least over its tables, whose grids may differ
pub fn slew_limit(tables: &[(&str, Form, &Table)]) -> Result<f64> {
    let Some(least) = tables.iter().map(|(_, _, table)| table.slews[table.slews.len() - 1]).min_by(f64::total_cmp) else {
        bail!("no transition table to take the slew limit from");
    };
    Ok(least)
}

// whether a second run's output slew at the written limit lies close enough to the last slew
pub fn check_agrees(output_slew: f64, slew_limit: f64) -> bool {
    (output_slew - slew_limit).abs() <= CHECK_SHARE * slew_limit
}

#[cfg(test)]
mod tests {
    use super::*;

    // output slew against load, rising with the input slew; every corner differs
    fn slews(scale: f64) -> Table {
        Table::new(
            vec![1e-10, 1e-9],
            vec![1e-15, 2e-15, 4e-15],
            vec![vec![0.2e-9 * scale, 0.6e-9 * scale, 1.4e-9 * scale], vec![0.5e-9 * scale, 0.9e-9 * scale, 1.7e-9 * scale]],
        )
        .unwrap()
    }

    #[test]
    fn the_limit_is_the_crossing_of_the_slowest_row() {
        // the second row passes 1 ns between 2 and 4 fF: 0.9 ns at 2 fF rising 0.4 ns a fF
        let table = slews(1.0);
        let (farads, binding) = load_limit(&[("A_Y", Form::RiseTransition, &table)], 1e-9).unwrap();
        assert!((farads.unwrap() - 2.25e-15).abs() < 1e-24, "{farads:?}");
        assert_eq!(binding.unwrap().slew, 1e-9);
    }

    #[test]
    fn the_slew_limit_is_the_least_last_slew_in_either_order() {
        let short = slews(1.0);
        let long = Table::new(vec![1e-10, 1e-9, 2e-9], short.loads.clone(), vec![short.values[0].clone(), short.values[1].clone(), short.values[1].clone()]).unwrap();
        for order in [[("A_Y", Form::RiseTransition, &short), ("B_Y", Form::FallTransition, &long)], [("B_Y", Form::FallTransition, &long), ("A_Y", Form::RiseTransition, &short)]] {
            assert_eq!(slew_limit(&order).unwrap(), 1e-9);
        }
        assert!(slew_limit(&[]).is_err());
    }

    #[test]
    fn unequal_tables_in_either_order_give_the_least_load() {
        let slow = slews(1.2);
        let fast = slews(1.0);
        for order in [[("B_Y", Form::FallTransition, &slow), ("A_Y", Form::RiseTransition, &fast)], [("A_Y", Form::RiseTransition, &fast), ("B_Y", Form::FallTransition, &slow)]] {
            let (farads, binding) = load_limit(&order, 1e-9).unwrap();
            // 1.08 ns at 2 fF: the slow table's second row passes 1 ns already between 1 and 2 fF
            let expected = 1e-15 + (1e-9 - 0.6e-9) / (1.08e-9 - 0.6e-9) * 1e-15;
            assert!((farads.unwrap() - expected).abs() < 1e-24, "{farads:?} {expected}");
            assert_eq!(binding.unwrap().arc, "B_Y");
        }
    }

    #[test]
    fn a_limit_just_past_and_just_before_a_load_index() {
        let table = slews(1.0);
        let (after, _) = load_limit(&[("A_Y", Form::RiseTransition, &table)], 0.9e-9 * (1.0 + 1e-6)).unwrap();
        assert!(after.unwrap() > 2e-15 && after.unwrap() < 2.001e-15, "{after:?}");
        let (before, _) = load_limit(&[("A_Y", Form::RiseTransition, &table)], 0.9e-9 * (1.0 - 1e-6)).unwrap();
        assert!(before.unwrap() < 2e-15 && before.unwrap() > 1.999e-15, "{before:?}");
    }

    #[test]
    fn a_pin_that_never_reaches_the_limit_keeps_the_last_load() {
        let table = slews(1.0);
        let (farads, binding) = load_limit(&[("A_Y", Form::RiseTransition, &table)], 2e-9).unwrap();
        assert_eq!(farads, Some(4e-15));
        assert_eq!(binding, None);
    }

    #[test]
    fn a_pin_past_the_limit_at_the_first_load_has_none_in_either_order() {
        let slow = slews(3.0);
        let slower = slews(4.0);
        for order in [[("A_Y", Form::RiseTransition, &slow), ("B_Y", Form::RiseTransition, &slower)], [("B_Y", Form::RiseTransition, &slower), ("A_Y", Form::RiseTransition, &slow)]] {
            let (farads, binding) = load_limit(&order, 1e-9).unwrap();
            let binding = binding.unwrap();
            assert_eq!(farads, None);
            assert_eq!((binding.arc.as_str(), binding.slew), ("B_Y", 1e-9));
            assert!((binding.first_load_slew - 2e-9).abs() < 1e-21);
        }
    }

    #[test]
    fn delay_tables_or_none_fail() {
        let table = slews(1.0);
        assert!(load_limit(&[("A_Y", Form::CellRise, &table)], 1e-9).is_err());
        assert!(load_limit(&[], 1e-9).is_err());
    }

    #[test]
    fn a_second_run_just_past_two_percent_fails() {
        assert!(check_agrees(1.0199e-9, 1e-9));
        assert!(check_agrees(0.9801e-9, 1e-9));
        assert!(!check_agrees(1.0201e-9, 1e-9));
        assert!(!check_agrees(0.9799e-9, 1e-9));
    }
}
