// Kit comparison: own tables against the kit's, and the median that gates a cell

use crate::liberty;
use crate::table::{Form, Table};
use anyhow::{Result, bail};

// a cell whose median error against the kit lies above this is left out of that corner
pub const KIT_MEDIAN_PERCENT: f64 = 10.0;

// one own table for the kit comparison; None where a point of it failed
#[derive(Clone, Debug)]
pub struct OwnTable {
    pub arc: String,
    pub related: String,
    pub pin: String,
    pub timing_type: String,
    pub form: Form,
    pub table: Option<Table>,
}

impl OwnTable {
    fn matches(&self, kit: &liberty::KitTable) -> bool {
        kit.related_pin == self.related && kit.pin == self.pin && kit.timing_type == self.timing_type && kit.form == self.form
    }
}

#[derive(Clone, Debug, Default)]
pub struct KitComparison {
    // relative errors of own entries inside the kit's index
    pub errors: Vec<f64>,
    // the same entries, with the kit's value at each
    pub entries: Vec<KitEntry>,
    // relative errors of the entries that lie on the kit's own index points
    pub at_kit_points: Vec<f64>,
    // own tables that the kit has no table for, as ARC FORM
    pub not_compared: Vec<String>,
}

// one own entry inside the kit's index, and the kit's value there
#[derive(Clone, Debug, PartialEq)]
pub struct KitEntry {
    // the place of the own table in the list compared
    pub table: usize,
    pub slew: f64,
    pub load: f64,
    pub own: f64,
    pub kit: f64,
}

impl KitEntry {
    // (own - kit) / kit, so that a positive error is slower than the kit
    pub fn signed(&self) -> f64 {
        (self.own - self.kit) / self.kit.abs().max(1e-15)
    }
}

// Own entries against the kit's table of the same related pin, output, timing type and form (the slowest of the
// kit's twins). A kit table of a related pin and output that we characterise, which none of ours matches, fails.
pub fn kit_errors(own: &[OwnTable], kit: &[liberty::KitTable]) -> Result<KitComparison> {
    for theirs in kit {
        let ours_of_pair = own.iter().any(|table| table.related == theirs.related_pin && table.pin == theirs.pin);
        if ours_of_pair && !own.iter().any(|table| table.matches(theirs)) {
            bail!(
                "the kit has a {} table of {} to {} ({}), and none of ours matches it",
                theirs.form.liberty_name(), theirs.related_pin, theirs.pin, theirs.timing_type
            );
        }
    }
    let mut found = KitComparison::default();
    for (place, ours) in own.iter().enumerate() {
        let theirs: Vec<&Table> = kit.iter().filter(|table| ours.matches(table)).map(|table| &table.table).collect();
        let Some(first) = theirs.first() else {
            found.not_compared.push(format!("{} {}", ours.arc, ours.form.liberty_name()));
            continue;
        };
        let Some(table) = &ours.table else { continue };
        let inside = |value: f64, index: &[f64]| 0.99 * index[0] <= value && value <= 1.01 * index[index.len() - 1];
        for (i, slew) in table.slews.iter().enumerate() {
            for (j, load) in table.loads.iter().enumerate() {
                if inside(*slew, &first.slews) && inside(*load, &first.loads) {
                    let wanted = theirs.iter().map(|found| found.lookup(*slew, *load)).fold(f64::NEG_INFINITY, f64::max);
                    let entry = KitEntry { table: place, slew: *slew, load: *load, own: table.values[i][j], kit: wanted };
                    let on = |value: f64, index: &[f64]| index.iter().any(|known| (known - value).abs() <= 1e-6 * known.abs());
                    if on(*slew, &first.slews) && on(*load, &first.loads) {
                        found.at_kit_points.push(entry.signed().abs());
                    }
                    found.errors.push(entry.signed().abs());
                    found.entries.push(entry);
                }
            }
        }
    }
    Ok(found)
}

// The gate's median in percent: every entry inside the kit's range, the kit interpolated, which is the entry set
// that signoff's reference check judges. The median at the kit's own points is only reported.
pub fn gate_median(comparison: &KitComparison) -> Result<f64> {
    Ok(100.0 * median(&comparison.errors)?)
}

pub fn median(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("no entry to take a median of");
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 { sorted[middle] } else { (sorted[middle - 1] + sorted[middle]) / 2.0 })
}

pub fn kit_median_misses(median_percent: f64) -> bool {
    median_percent > KIT_MEDIAN_PERCENT
}

#[cfg(test)]
mod tests {
    use super::*;

    fn linear() -> Table {
        // exact in bilinear lookup, so only the planted centre values move the result
        let slews = vec![10e-12, 20e-12, 40e-12];
        let loads = vec![1e-15, 2e-15, 4e-15];
        let values = slews.iter().map(|s| loads.iter().map(|l| 100e-12 + 2.0 * s + 10e-3 * l).collect()).collect();
        Table::new(slews, loads, values).unwrap()
    }

    fn scaled(table: &Table, factor: f64) -> Table {
        Table::new(table.slews.clone(), table.loads.clone(), table.values.iter().map(|row| row.iter().map(|v| v * factor).collect()).collect()).unwrap()
    }

    fn own(related: &str, form: Form, table: Option<Table>) -> OwnTable {
        OwnTable { arc: format!("{related}_Y_neg"), related: related.into(), pin: "Y".into(), timing_type: "combinational".into(), form, table }
    }

    fn kit_table(related: &str, form: Form, table: Table) -> liberty::KitTable {
        liberty::KitTable { pin: "Y".into(), related_pin: related.into(), timing_type: "combinational".into(), form, table }
    }

    #[test]
    fn the_kit_value_is_the_greatest_twin_in_either_order() {
        let twin = |factor: f64| kit_table("A", Form::CellRise, scaled(&linear(), factor));
        for kit in [vec![twin(0.5), twin(0.8)], vec![twin(0.8), twin(0.5)]] {
            let found = kit_errors(&[own("A", Form::CellRise, Some(linear()))], &kit).unwrap();
            let median = median(&found.errors).unwrap();
            assert!((median - 0.25).abs() < 1e-9, "{median}");
        }
    }

    #[test]
    fn an_arc_without_a_kit_table_is_named_and_not_compared() {
        // A to Y lies 2% off the kit; B to Y lies 50% off and the kit has no table of it
        let kit = vec![kit_table("A", Form::CellRise, scaled(&linear(), 1.0 / 1.02))];
        let ours = [
            own("A", Form::CellRise, Some(linear())),
            own("B", Form::CellRise, Some(scaled(&linear(), 1.5))),
            own("B", Form::CellFall, Some(scaled(&linear(), 1.5))),
        ];
        let found = kit_errors(&ours, &kit).unwrap();
        assert_eq!(found.errors.len(), 9);
        assert!((100.0 * median(&found.errors).unwrap() - 2.0).abs() < 1e-9);
        assert_eq!(found.not_compared, ["B_Y_neg cell_rise", "B_Y_neg cell_fall"]);
    }

    #[test]
    fn a_kit_table_that_none_of_ours_matches_fails() {
        let kit = vec![kit_table("A", Form::CellRise, linear()), kit_table("A", Form::CellFall, linear())];
        let error = kit_errors(&[own("A", Form::CellRise, Some(linear()))], &kit).unwrap_err().to_string();
        assert!(error.contains("cell_fall table of A to Y"), "{error}");

        // another timing type is no match
        let other = liberty::KitTable { timing_type: "combinational_rise".into(), ..kit_table("A", Form::CellRise, linear()) };
        assert!(kit_errors(&[own("A", Form::CellRise, Some(linear()))], &[other]).is_err());

        // a failed table of ours still matches, and gives no entry
        let found = kit_errors(&[own("A", Form::CellRise, Some(linear())), own("A", Form::CellFall, None)], &kit).unwrap();
        assert_eq!((found.errors.len(), found.not_compared.len()), (9, 0));
    }

    #[test]
    fn the_kit_median_just_over_and_under_ten_percent() {
        assert!(kit_median_misses(10.001));
        assert!(!kit_median_misses(10.0));
        assert!(!kit_median_misses(9.999));
    }

    #[test]
    fn kit_errors_use_the_kit_table_of_the_same_arc() {
        let kit = vec![kit_table("A", Form::CellRise, scaled(&linear(), 1.0 / 1.1)), kit_table("B", Form::CellRise, linear())];
        let found = kit_errors(&[own("A", Form::CellRise, Some(linear()))], &kit).unwrap();
        assert_eq!(found.errors.len(), 9);
        let median = 100.0 * median(&found.errors).unwrap();
        assert!((median - 10.0).abs() < 1e-9, "{median}");
    }

    // an own table with the kit's 3 by 3 index and a value inserted in every interval, off by one share of the kit at
    // the kit's points and by another between them
    fn refined_against_kit(at_points: f64, between: f64) -> KitComparison {
        let kit = linear();
        let slews = vec![10e-12, 15e-12, 20e-12, 30e-12, 40e-12];
        let loads = vec![1e-15, 1.5e-15, 2e-15, 3e-15, 4e-15];
        let values = slews
            .iter()
            .enumerate()
            .map(|(i, s)| loads.iter().enumerate().map(|(j, l)| kit.lookup(*s, *l) * (1.0 + if i % 2 == 0 && j % 2 == 0 { at_points } else { between })).collect())
            .collect();
        let own_table = Table::new(slews, loads, values).unwrap();
        kit_errors(&[own("A", Form::CellRise, Some(own_table))], &[kit_table("A", Form::CellRise, kit)]).unwrap()
    }

    #[test]
    fn the_gate_takes_every_entry_and_the_kit_points_stand_beside_it() {
        // 12% at the kit's 9 points, 5% at the 16 inserted entries: the gate passes, the kit points alone would not
        let passing = refined_against_kit(0.12, 0.05);
        assert_eq!((passing.errors.len(), passing.at_kit_points.len()), (25, 9));
        assert!((gate_median(&passing).unwrap() - 5.0).abs() < 1e-9);
        assert!((100.0 * median(&passing.at_kit_points).unwrap() - 12.0).abs() < 1e-9);
        assert!(!kit_median_misses(gate_median(&passing).unwrap()));

        // the other way round the gate fails, though the kit points alone lie at 5%
        let failing = refined_against_kit(0.05, 0.12);
        assert!((gate_median(&failing).unwrap() - 12.0).abs() < 1e-9);
        assert!((100.0 * median(&failing.at_kit_points).unwrap() - 5.0).abs() < 1e-9);
        assert!(kit_median_misses(gate_median(&failing).unwrap()));
    }

    #[test]
    fn entries_outside_the_kit_index_are_not_compared() {
        let narrow = Table::new(vec![10e-12, 20e-12], vec![1e-15, 2e-15], vec![vec![1e-10, 1e-10], vec![1e-10, 1e-10]]).unwrap();
        let kit = vec![kit_table("A", Form::CellRise, narrow)];
        assert_eq!(kit_errors(&[own("A", Form::CellRise, Some(linear()))], &kit).unwrap().errors.len(), 4);
    }

    #[test]
    fn a_median_of_nothing_fails() {
        assert!(median(&[]).is_err());
        assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[4.0, 1.0, 2.0, 3.0]).unwrap(), 2.5);
    }
}
