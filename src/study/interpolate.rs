// Interpolation in temperature and in supply

use crate::table::Table;
use anyhow::{Result, bail};

// the range over which the device models are given
pub const COLDEST: f64 = -40.0;
pub const HOTTEST: f64 = 125.0;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Estimate {
    pub value: f64,
    pub extrapolated: bool,
}

// linear between the two temperatures around t, and along the end interval beyond them
pub fn in_temperature(temperatures: &[f64], values: &[f64], t: f64) -> Result<Estimate> {
    let value = along(temperatures, values, t)?;
    let first = temperatures[0];
    let last = temperatures[temperatures.len() - 1];
    let extrapolated = t < first.max(COLDEST) || t > last.min(HOTTEST);
    Ok(Estimate { value, extrapolated })
}

// One table a supply, coldest first or not. Supply is interpolated only where both neighbouring tables carry the
// slew and load; past the shorter table each table extrapolates on its own and the result is marked.
pub fn in_supply(supplies: &[f64], tables: &[&Table], vdd: f64, slew: f64, load: f64) -> Result<Estimate> {
    if supplies.len() != tables.len() || supplies.is_empty() {
        bail!("{} supplies against {} tables", supplies.len(), tables.len());
    }
    let mut order: Vec<usize> = (0..supplies.len()).collect();
    order.sort_by(|a, b| supplies[*a].total_cmp(&supplies[*b]));
    let sorted: Vec<f64> = order.iter().map(|index| supplies[*index]).collect();
    if sorted.windows(2).any(|pair| !(pair[1] > pair[0])) {
        bail!("the supplies are not distinct: {supplies:?}");
    }
    if sorted.len() == 1 {
        let table = tables[order[0]];
        return Ok(Estimate { value: table.lookup(slew, load), extrapolated: vdd != sorted[0] || !covers(table, slew, load) });
    }
    let low = sorted.partition_point(|known| *known <= vdd).clamp(1, sorted.len() - 1) - 1;
    let (a, b) = (tables[order[low]], tables[order[low + 1]]);
    let share = (vdd - sorted[low]) / (sorted[low + 1] - sorted[low]);
    let value = a.lookup(slew, load) + share * (b.lookup(slew, load) - a.lookup(slew, load));
    let outside = vdd < sorted[0] || vdd > sorted[sorted.len() - 1];
    Ok(Estimate { value, extrapolated: outside || !covers(a, slew, load) || !covers(b, slew, load) })
}

// whether a point lies inside a table's index in both axes
pub fn covers(table: &Table, slew: f64, load: f64) -> bool {
    let inside = |index: &[f64], x: f64| x >= index[0] && x <= index[index.len() - 1];
    inside(&table.slews, slew) && inside(&table.loads, load)
}

// piecewise linear through (x, y), linear beyond the end intervals
pub fn along(xs: &[f64], ys: &[f64], x: f64) -> Result<f64> {
    if xs.len() != ys.len() || xs.is_empty() {
        bail!("{} positions against {} values", xs.len(), ys.len());
    }
    if xs.windows(2).any(|pair| !(pair[1] > pair[0])) {
        bail!("the positions do not rise strictly: {xs:?}");
    }
    if ys.iter().any(|y| !y.is_finite()) || !x.is_finite() {
        bail!("a value is not finite: {ys:?} at {x}");
    }
    if xs.len() == 1 {
        return Ok(ys[0]);
    }
    let at = xs.partition_point(|known| *known <= x).clamp(1, xs.len() - 1) - 1;
    Ok(ys[at] + (x - xs[at]) / (xs[at + 1] - xs[at]) * (ys[at + 1] - ys[at]))
}

#[cfg(test)]
mod tests {
    use super::*;

    // corners all differ and the surface bends
    fn table(scale: f64, slews: Vec<f64>) -> Table {
        let loads = vec![1.0, 2.0, 4.0];
        let values = slews.iter().map(|s| loads.iter().map(|l| scale * (1.0 + s * s + 3.0 * l + s * l)).collect()).collect();
        Table::new(slews, loads, values).unwrap()
    }

    #[test]
    fn temperature_off_the_grid_and_in_the_last_interval() {
        let t = [-40.0, 25.0, 45.0, 125.0];
        let d = [110.0, 100.0, 99.0, 107.0];
        let inside = in_temperature(&t, &d, 35.0).unwrap();
        assert_eq!(inside, Estimate { value: 99.5, extrapolated: false });
        let last = in_temperature(&t, &d, 105.0).unwrap();
        assert!((last.value - 105.0).abs() < 1e-12 && !last.extrapolated, "{last:?}");
        let first = in_temperature(&t, &d, -7.5).unwrap();
        assert!((first.value - 105.0).abs() < 1e-12, "{first:?}");
    }

    #[test]
    fn temperature_outside_the_model_range_is_marked() {
        let t = [-40.0, 25.0, 45.0, 125.0];
        let d = [110.0, 100.0, 99.0, 107.0];
        let hot = in_temperature(&t, &d, 150.0).unwrap();
        assert!((hot.value - 109.5).abs() < 1e-12 && hot.extrapolated, "{hot:?}");
        let cold = in_temperature(&t, &d, -55.0).unwrap();
        assert!(cold.extrapolated && (cold.value - (110.0 + 15.0 * 10.0 / 65.0)).abs() < 1e-12, "{cold:?}");
        assert!(in_temperature(&t, &d, 125.0).unwrap() == Estimate { value: 107.0, extrapolated: false });

        // a sweep that stops short of 125 C marks what lies past its end
        let short = in_temperature(&t[..3], &d[..3], 85.0).unwrap();
        assert!(short.extrapolated);
    }

    #[test]
    fn supply_off_the_grid_and_in_the_last_interval() {
        let slews = vec![0.5, 1.0, 2.0];
        let (low, middle, high) = (table(3.0, slews.clone()), table(2.0, slews.clone()), table(1.0, slews));
        let supplies = [1.2, 1.5, 1.8];
        let tables = [&low, &middle, &high];

        // three quarters along the last supply interval, off the grid in slew and load
        let found = in_supply(&supplies, &tables, 1.725, 1.5, 3.0).unwrap();
        let by_hand = middle.lookup(1.5, 3.0) + 0.75 * (high.lookup(1.5, 3.0) - middle.lookup(1.5, 3.0));
        assert!((found.value - by_hand).abs() < 1e-12 && !found.extrapolated, "{found:?}");
        assert!((middle.lookup(1.5, 3.0) - 2.0 * (1.0 + 2.25 + 9.0 + 4.5)).abs() > 1e-9, "the lookup must interpolate");

        // the same in any order of supplies
        let reordered = in_supply(&[1.8, 1.2, 1.5], &[&high, &low, &middle], 1.725, 1.5, 3.0).unwrap();
        assert_eq!(found, reordered);
    }

    #[test]
    fn a_supply_outside_the_profile_is_marked() {
        let slews = vec![0.5, 1.0, 2.0];
        let (low, high) = (table(3.0, slews.clone()), table(1.0, slews));
        let below = in_supply(&[1.2, 1.8], &[&low, &high], 1.0, 1.0, 2.0).unwrap();
        let by_hand = low.lookup(1.0, 2.0) - (0.2 / 0.6) * (high.lookup(1.0, 2.0) - low.lookup(1.0, 2.0));
        assert!((below.value - by_hand).abs() < 1e-12 && below.extrapolated, "{below:?}");
        assert!(in_supply(&[1.2, 1.8], &[&low, &high], 1.9, 1.0, 2.0).unwrap().extrapolated);
    }

    #[test]
    fn inside_both_tables_last_interval_is_not_marked() {
        let long = table(3.0, vec![0.5, 1.0, 2.0, 4.6]);
        let short = table(1.0, vec![0.5, 1.0, 2.0]);
        let found = in_supply(&[1.2, 1.8], &[&long, &short], 1.5, 1.8, 3.5).unwrap();
        assert!(!found.extrapolated, "{found:?}");
        assert!((found.value - 0.5 * (long.lookup(1.8, 3.5) + short.lookup(1.8, 3.5))).abs() < 1e-12);
    }

    #[test]
    fn past_the_shorter_table_is_marked_with_the_longer_at_either_supply() {
        let long = table(3.0, vec![0.5, 1.0, 2.0, 4.6]);
        let short = table(1.0, vec![0.5, 1.0, 2.0]);
        for (supplies, tables) in [([1.2, 1.8], [&long, &short]), ([1.2, 1.8], [&short, &long])] {
            let found = in_supply(&supplies, &tables, 1.5, 3.0, 2.0).unwrap();
            assert!(found.extrapolated, "{found:?}");
            assert!((found.value - 0.5 * (long.lookup(3.0, 2.0) + short.lookup(3.0, 2.0))).abs() < 1e-12);
        }
    }

    #[test]
    fn broken_inputs_fail() {
        assert!(along(&[1.0, 1.0], &[1.0, 2.0], 1.0).is_err());
        assert!(along(&[1.0, 2.0], &[1.0], 1.0).is_err());
        assert!(along(&[], &[], 1.0).is_err());
        assert!(along(&[1.0, 2.0], &[1.0, f64::NAN], 1.5).is_err());
        let one = table(1.0, vec![0.5, 1.0]);
        assert!(in_supply(&[1.2, 1.2], &[&one, &one], 1.2, 0.7, 2.0).is_err());
        assert!(in_supply(&[1.2], &[&one, &one], 1.2, 0.7, 2.0).is_err());
    }
}
