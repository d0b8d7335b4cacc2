// The fit stage: methods A and B on the fit temperatures

use super::alpha::{self, Group, Observation};
use super::{CellFit, Coefficients, Fit, PointFit, ZERO_CELSIUS};
use crate::admission::Method;
use crate::characterise::planned::{CellPlan, Plan};
use crate::characterise::tables::Status;
use crate::profile::{Corner, Profile, supplies_for_a};
use crate::table::{Form, Table};
use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::path::Path;

// one arc's tables at the fit temperatures, by form and supply
type FitTables = BTreeMap<(Form, u64), Vec<Table>>;

pub fn run(root: &Path, plan: &Plan) -> Result<()> {
    Status::read_complete(root, plan)?;
    let profile = &plan.profile;
    let run = crate::characterise::run_name(root, plan)?;
    let fitted = &profile.temperatures.fit;

    // every cell's tables at the fit temperatures
    let mut all: BTreeMap<String, BTreeMap<String, FitTables>> = BTreeMap::new();
    for cell in &plan.cells {
        let entry = all.entry(cell.name.clone()).or_default();
        for vdd in &profile.supplies {
            for temp in fitted {
                let corner = Corner::new(&profile.process, *vdd, *temp);
                let found = crate::characterise::tables::read(root, &corner.name, &cell.name)?;
                for arc in &cell.arcs {
                    for form in arc.forms() {
                        if let Some(table) = found.get(&arc.id).and_then(|forms| forms.get(form)) {
                            entry.entry(arc.id.clone()).or_default().entry((*form, vdd.to_bits())).or_default().push(table.clone());
                        }
                    }
                }
            }
        }
    }

    // method B everywhere, then A where the profile allows it
    let line = Fit { method: Method::B, profile: profile.name.clone(), run: run.clone(), temperatures: fitted.clone(), cells: fit_lines(plan, &all)? };
    crate::files::write_json(&Method::B.path(root), &line)?;
    summary(&line);
    supplies_for_a(profile)?;
    let serve: Vec<(f64, f64)> = profile.supplies.iter().flat_map(|vdd| profile.temperatures().into_iter().map(move |t| (*vdd, t + ZERO_CELSIUS))).collect();
    let cells: Vec<CellFit> = plan.cells.par_iter().map(|cell| fit_alpha(profile, &cell.name, &indices(cell), &all[&cell.name], &serve)).collect::<Result<_>>()?;
    let power = Fit { method: Method::A, profile: profile.name.clone(), run, temperatures: fitted.clone(), cells };
    crate::files::write_json(&Method::A.path(root), &power)?;
    summary(&power);
    Ok(())
}

fn summary(fit: &Fit) {
    for cell in &fit.cells {
        let device = cell.device.map_or(String::new(), |d| format!(", alpha {:.3}, k {:.3} mV/K, m {:.3}, Vt0 {:.3} V", d.alpha, d.k * 1e3, d.m, d.vt0));
        println!("fit {}: {} {} points{device}, {} arcs not fitted", fit.method.name(), cell.cell, cell.points.len(), cell.unfitted.len());
        for (arc, reason) in &cell.unfitted {
            println!("  {} {arc}: {reason}", cell.cell);
        }
    }
}

// the fit tables of one arc, form and supply, checked to share an index
fn complete<'a>(cell: &str, arc: &str, form: Form, vdd: f64, tables: Option<&'a Vec<Table>>, count: usize) -> Result<&'a Vec<Table>, String> {
    let Some(tables) = tables.filter(|tables| tables.len() == count) else {
        return Err(format!("{} has no table at every fit temperature at {vdd:.2} V", form.liberty_name()));
    };
    if tables.iter().any(|table| table.slews != tables[0].slews || table.loads != tables[0].loads) {
        return Err(format!("{cell} {arc} {}: the fit tables at {vdd:.2} V have different indices", form.liberty_name()));
    }
    Ok(tables)
}

fn fit_lines(plan: &Plan, all: &BTreeMap<String, BTreeMap<String, FitTables>>) -> Result<Vec<CellFit>> {
    let profile = &plan.profile;
    let fitted = &profile.temperatures.fit;
    let mut cells = Vec::new();
    for cell in &plan.cells {
        let mut found = CellFit { cell: cell.name.clone(), device: None, cost: None, unfitted: vec![], points: vec![] };
        for arc in &cell.arcs {
            let tables = all[&cell.name].get(&arc.id);
            for form in arc.forms() {
                for vdd in &profile.supplies {
                    let set = match complete(&cell.name, &arc.id, *form, *vdd, tables.and_then(|tables| tables.get(&(*form, vdd.to_bits()))), fitted.len()) {
                        Ok(set) => set,
                        Err(reason) => {
                            found.unfitted.push((arc.id.clone(), reason));
                            continue;
                        }
                    };
                    let first = &set[0];
                    for (i, slew) in first.slews.iter().enumerate() {
                        for (j, load) in first.loads.iter().enumerate() {
                            let values: Vec<f64> = set.iter().map(|table| table.values[i][j]).collect();
                            let (a, b) = super::line::fit(fitted, &values)
                                .with_context(|| format!("{} {} {} at {vdd:.2} V, slew {slew:e}, load {load:e}", cell.name, arc.id, form.liberty_name()))?;
                            found.points.push(PointFit { arc: arc.id.clone(), form: *form, slew: *slew, load: *load, supplies: vec![*vdd], coefficients: Coefficients::Line { a, b } });
                        }
                    }
                }
            }
        }
        found.unfitted.dedup();
        cells.push(found);
    }
    Ok(cells)
}

// an arc's base index and tables, as the fit of method A needs them
pub struct ArcIndex {
    pub id: String,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub forms: &'static [Form],
}

fn indices(cell: &CellPlan) -> Vec<ArcIndex> {
    cell.arcs.iter().map(|arc| ArcIndex { id: arc.id.clone(), slews: arc.slews.clone(), loads: arc.loads.clone(), forms: arc.forms() }).collect()
}

// Fit the cell's device on the base index of every arc it can model, then K at every point of each supply's index
// from the supplies that carry it.
pub fn fit_alpha(profile: &Profile, cell: &str, arcs: &[ArcIndex], tables: &BTreeMap<String, FitTables>, serve: &[(f64, f64)]) -> Result<CellFit> {
    let fitted = &profile.temperatures.fit;
    let mut unfitted = Vec::new();
    let mut groups: BTreeMap<(String, Form, u64, u64), Group> = BTreeMap::new();
    for arc in arcs {
        let mut arc_groups: BTreeMap<(String, Form, u64, u64), Group> = BTreeMap::new();
        let mut reason = None;
        'forms: for form in arc.forms {
            for vdd in &profile.supplies {
                let set = match complete(cell, &arc.id, *form, *vdd, tables.get(&arc.id).and_then(|tables| tables.get(&(*form, vdd.to_bits()))), fitted.len()) {
                    Ok(set) => set,
                    Err(why) => {
                        reason = Some(why);
                        break 'forms;
                    }
                };
                for (i, slew) in set[0].slews.iter().enumerate() {
                    for (j, load) in set[0].loads.iter().enumerate() {
                        for (table, temp) in set.iter().zip(fitted) {
                            let value = table.values[i][j];
                            if !(value > 0.0) {
                                reason = Some(format!(
                                    "{} is {:.2} ps at slew {:.4} ns, load {:.4} fF, {vdd:.2} V, {temp} C, and the alpha-power law has no delay at or below zero",
                                    form.liberty_name(), value * 1e12, slew * 1e9, load * 1e15
                                ));
                                break 'forms;
                            }
                            let key = (arc.id.clone(), *form, slew.to_bits(), load.to_bits());
                            arc_groups.entry(key).or_default().push(Observation { vdd: *vdd, kelvin: temp + ZERO_CELSIUS, value });
                        }
                    }
                }
            }
        }
        match reason {
            Some(reason) => unfitted.push((arc.id.clone(), reason)),
            None => groups.extend(arc_groups),
        }
    }

    // the device on the base index, where every supply carries the point
    let base: Vec<Group> = groups
        .iter()
        .filter(|((arc, _, slew, load), _)| {
            let arc = arcs.iter().find(|known| known.id == *arc);
            arc.is_some_and(|arc| arc.slews.iter().any(|s| s.to_bits() == *slew) && arc.loads.iter().any(|l| l.to_bits() == *load))
        })
        .map(|(_, group)| group.clone())
        .collect();
    if base.is_empty() {
        return Ok(CellFit { cell: cell.to_string(), device: None, cost: None, unfitted, points: vec![] });
    }
    let (device, cost) = alpha::fit(&base, serve).with_context(|| format!("method A on {cell}"))?;

    // K at every point
    let mut points = Vec::new();
    for ((arc, form, slew, load), group) in &groups {
        let k = alpha::scale(&device, group);
        let (slew, load) = (f64::from_bits(*slew), f64::from_bits(*load));
        if !k.is_finite() {
            bail!("method A on {cell}: K of {arc} {} at slew {slew:e}, load {load:e} is not finite", form.liberty_name());
        }
        let mut supplies: Vec<f64> = group.iter().map(|observation| observation.vdd).collect();
        supplies.dedup();
        points.push(PointFit { arc: arc.clone(), form: *form, slew, load, supplies, coefficients: Coefficients::Scale(k) });
    }
    Ok(CellFit { cell: cell.to_string(), device: Some(device), cost: Some(cost), unfitted, points })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::methods::alpha::tests::TRUTH;
    use crate::methods::{Stored, predict};

    fn profile(supplies: &[f64]) -> Profile {
        let mut profile: Profile = toml::from_str(include_str!("../../profiles/sample.toml")).unwrap();
        profile.supplies = supplies.to_vec();
        profile
    }

    // the truth's value at one point, scaled by the point's place in the index so that K differs everywhere
    fn value(slew: f64, load: f64, vdd: f64, celsius: f64) -> f64 {
        let k = 1e-11 * (1.0 + 1e9 * slew + 1e14 * load);
        predict(Stored::Alpha(&TRUTH, k), celsius, vdd)
    }

    fn table(slews: &[f64], loads: &[f64], vdd: f64, celsius: f64, negative_at: Option<(usize, usize)>) -> Table {
        let values = slews
            .iter()
            .enumerate()
            .map(|(i, s)| loads.iter().enumerate().map(|(j, l)| if negative_at == Some((i, j)) { -1e-12 } else { value(*s, *l, vdd, celsius) }).collect())
            .collect();
        Table::new(slews.to_vec(), loads.to_vec(), values).unwrap()
    }

    // two arcs on a 3 by 3 base index; 1.80 V carries one more slew, and the second arc may hold one negative delay
    fn case(negative: bool) -> (Profile, Vec<ArcIndex>, BTreeMap<String, FitTables>) {
        let profile = profile(&[1.8, 1.2]);
        let base = [0.05e-9, 0.2e-9, 0.8e-9];
        let longer = [0.05e-9, 0.2e-9, 0.5e-9, 0.8e-9];
        let loads = [1e-15, 4e-15, 16e-15];
        let mut tables: BTreeMap<String, FitTables> = BTreeMap::new();
        let mut arcs = Vec::new();
        for id in ["A_Y", "B_Y"] {
            arcs.push(ArcIndex { id: id.to_string(), slews: base.to_vec(), loads: loads.to_vec(), forms: &[Form::CellRise] });
            for vdd in [1.8, 1.2] {
                let slews: &[f64] = if vdd == 1.8 { &longer } else { &base };
                let set: Vec<Table> = profile
                    .temperatures
                    .fit
                    .iter()
                    .map(|t| table(slews, &loads, vdd, *t, (negative && id == "B_Y" && vdd == 1.2 && *t == 125.0).then_some((1, 1))))
                    .collect();
                tables.entry(id.to_string()).or_default().insert((Form::CellRise, vdd.to_bits()), set);
            }
        }
        (profile, arcs, tables)
    }

    fn serve(profile: &Profile) -> Vec<(f64, f64)> {
        profile.supplies.iter().flat_map(|vdd| profile.temperatures().into_iter().map(move |t| (*vdd, t + ZERO_CELSIUS))).collect()
    }

    #[test]
    fn a_point_of_one_supply_gets_its_k_from_that_supply_and_predicts_it() {
        let (profile, arcs, tables) = case(false);
        let found = fit_alpha(&profile, "cell", &arcs, &tables, &serve(&profile)).unwrap();
        assert!(found.unfitted.is_empty());
        let only = found.points.iter().find(|point| point.arc == "A_Y" && point.slew == 0.5e-9 && point.load == 4e-15).unwrap();
        assert_eq!(only.supplies, [1.8]);
        let shared = found.points.iter().find(|point| point.arc == "A_Y" && point.slew == 0.2e-9 && point.load == 4e-15).unwrap();
        assert_eq!(shared.supplies, [1.8, 1.2]);
        let stored = found.stored("A_Y", Form::CellRise, 1.8, 0.5e-9, 4e-15).unwrap();
        let predicted = predict(stored, 45.0, 1.8);
        assert!((predicted / value(0.5e-9, 4e-15, 1.8, 45.0) - 1.0).abs() < 1e-3, "{predicted:e}");
        assert!(found.stored("A_Y", Form::CellRise, 1.2, 0.5e-9, 4e-15).is_none());
    }

    #[test]
    fn a_negative_delay_fails_its_arc_and_not_the_cell() {
        let (profile, arcs, tables) = case(true);
        let found = fit_alpha(&profile, "cell", &arcs, &tables, &serve(&profile)).unwrap();
        assert_eq!(found.unfitted.len(), 1);
        assert_eq!(found.unfitted[0].0, "B_Y");
        assert!(found.unfitted[0].1.contains("-1.00 ps") && found.unfitted[0].1.contains("1.20 V, 125 C"), "{}", found.unfitted[0].1);
        assert!(found.device.is_some());
        assert!(found.points.iter().all(|point| point.arc == "A_Y"));
        assert!(found.stored("A_Y", Form::CellRise, 1.2, 0.2e-9, 4e-15).is_some());
    }

    #[test]
    fn a_missing_table_leaves_its_arc_unfitted() {
        let (profile, arcs, mut tables) = case(false);
        tables.get_mut("B_Y").unwrap().get_mut(&(Form::CellRise, 1.2f64.to_bits())).unwrap().pop();
        let found = fit_alpha(&profile, "cell", &arcs, &tables, &serve(&profile)).unwrap();
        assert_eq!(found.unfitted.len(), 1);
        assert!(found.unfitted[0].1.contains("no table at every fit temperature"), "{}", found.unfitted[0].1);
    }

    #[test]
    fn one_supply_refuses_method_a_naming_the_profile() {
        let mut one = profile(&[1.8]);
        one.name = "single".into();
        let error = supplies_for_a(&one).unwrap_err().to_string();
        assert!(error.contains("profile single") && error.contains("1.80 V"), "{error}");
        assert!(supplies_for_a(&profile(&[1.8, 1.2])).is_ok());
    }
}
