// The fit stage: methods A and B on the fit temperatures

use super::alpha::{self, Group, Observation};
use super::card_check::CardCheck;
use super::card_fit;
use super::{CardNetwork, CellFit, Coefficients, Fit, Network, NetworkFit, PointFit, ZERO_CELSIUS};
use crate::admission::Method;
use crate::characterise::planned::{CellPlan, Plan};
use crate::characterise::tables::Status;
use crate::profile::{Corner, Profile, supplies_for_a};
use crate::table::{Form, Table};
use anyhow::{Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::path::Path;

// one arc's tables at the fit temperatures, by form and supply
type FitTables = BTreeMap<(Form, u64), Vec<Table>>;

pub fn run(root: &Path, plan: &Plan) -> Result<()> {
    plan.profile.must_be_studied("fit")?;
    Status::read_complete(root, plan)?;
    let profile = &plan.profile;
    let run = crate::files::run_name(root, &plan.profile.name)?;
    let fitted = &profile.temperatures.fit;

    // every cell's tables at the fit temperatures
    let mut all: BTreeMap<String, BTreeMap<String, FitTables>> = BTreeMap::new();
    for cell in &plan.cells {
        let entry = all.entry(cell.name.clone()).or_default();
        for vdd in &profile.supplies {
            for temp in fitted {
                let corner = Corner::new(&profile.process, *vdd, *temp);
                let found = crate::characterise::tables::read(&plan.folder(root), &corner.name, &cell.name)?;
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
    crate::files::write_json(&Method::B.path(&plan.folder(root)), &line)?;
    summary(&line);
    supplies_for_a(profile)?;
    let serve: Vec<(f64, f64)> = profile.supplies.iter().flat_map(|vdd| profile.temperatures().into_iter().map(move |t| (*vdd, t + ZERO_CELSIUS))).collect();
    let cells: Vec<CellFit> = plan.cells.par_iter().map(|cell| fit_alpha(profile, &cell.name, &indices(cell), &all[&cell.name], &serve)).collect();
    let power = Fit { method: Method::A, profile: profile.name.clone(), run: run.clone(), temperatures: fitted.clone(), cells };
    crate::files::write_json(&Method::A.path(&plan.folder(root)), &power)?;
    summary(&power);

    // method C on the card, once the card check has passed
    let check = CardCheck::read(&plan.folder(root), &run)?;
    let card = crate::spice::card::Card::read(&profile.model_library()?, &profile.process)?;
    let mut laws = Vec::new();
    for cell in &plan.cells {
        laws.push(card_laws(&check, &card, &cell.name));
    }
    let cells: Vec<CellFit> = plan.cells.par_iter().zip(&laws).map(|(cell, laws)| fit_card(profile, &cell.name, &indices(cell), &all[&cell.name], laws)).collect();
    let model = Fit { method: Method::C, profile: profile.name.clone(), run, temperatures: fitted.clone(), cells };
    crate::files::write_json(&Method::C.path(&plan.folder(root)), &model)?;
    summary(&model);
    Ok(())
}

// Each network's law of one cell: the card's terms, read here, and ngspice's vth at TNOM from the card check.
fn card_laws(check: &CardCheck, card: &crate::spice::card::Card, cell: &str) -> Vec<(Network, Result<CardNetwork, String>)> {
    let Some(devices) = check.cell(cell) else {
        return Network::ALL.iter().map(|network| (*network, Err(format!("the card check holds no entry for {cell}")))).collect();
    };
    if let Some(reason) = &devices.refused {
        return Network::ALL.iter().map(|network| (*network, Err(format!("the card check refused the cell: {reason}")))).collect();
    }
    let mut laws = Vec::new();
    for (network, device) in &devices.devices {
        let law = card.temperature(&device.model, device.w, device.l, true).map_err(|error| format!("{error:#}")).and_then(|terms| {
            let checked = check.checked(device).ok_or_else(|| format!("the card check did not simulate {}", device.name()))?;
            Ok(CardNetwork { network: *network, alpha: f64::NAN, card: terms, at_tnom: checked.at_tnom.thresholds.clone(), cost: f64::NAN, observations: 0 })
        });
        laws.push((*network, law));
    }
    laws
}

fn summary(fit: &Fit) {
    for cell in &fit.cells {
        println!("fit {}: {} {} points, {} arcs not fitted", fit.method.name(), cell.cell, cell.points.len(), cell.unfitted.len());
        for found in &cell.networks {
            let d = found.device;
            println!("  {} {}: alpha {:.3}, k {:.3} mV/K, m {:.3}, Vt0 {:.3} V", cell.cell, found.network.name(), d.alpha, d.k * 1e3, d.m, d.vt0);
        }
        for found in &cell.cards {
            let card = &found.card;
            println!("  {} {}: alpha {:.3} on {} bin {}, Vth slope {:.4} V, UTE {:.4}", cell.cell, found.network.name(), found.alpha, card.device, card.bin, card.threshold_slope(), card.ute);
        }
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
        let mut found = CellFit { cell: cell.name.clone(), networks: vec![], cards: vec![], unfitted: vec![], points: vec![] };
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
                            found.points.push(PointFit { arc: arc.id.clone(), form: *form, slew: *slew, load: *load, vdd: *vdd, coefficients: Coefficients::Line { a, b } });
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
    pub timing_type: String,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub forms: &'static [Form],
}

fn indices(cell: &CellPlan) -> Vec<ArcIndex> {
    cell.arcs
        .iter()
        .map(|arc| ArcIndex { id: arc.id.clone(), timing_type: arc.timing_type.clone(), slews: arc.slews.clone(), loads: arc.loads.clone(), forms: arc.forms() })
        .collect()
}

// A disable arc's delay is the time its driver takes to let go of the output, not the time it takes to charge it.
pub const DISABLE_NOT_MODELLED: &str =
    "a three-state disable arc is the driver letting go, not C_out Vdd / I_d, so the alpha-power law does not model it (method B fits it)";

// one table point at one supply: its arc, table, slew and load, and its supply's bits
type GroupKey = (String, Form, u64, u64, u64);

// The observations of every arc that method A can model, by point and supply, and the arcs it cannot, with the
// reason: a disable arc, a missing table, or a delay at or below zero.
fn observations(profile: &Profile, cell: &str, arcs: &[ArcIndex], tables: &BTreeMap<String, FitTables>) -> (BTreeMap<GroupKey, Group>, Vec<(String, String)>) {
    let fitted = &profile.temperatures.fit;
    let mut unfitted = Vec::new();
    let mut groups = BTreeMap::new();
    for arc in arcs {
        if arc.timing_type == "three_state_disable" {
            unfitted.push((arc.id.clone(), DISABLE_NOT_MODELLED.to_string()));
            continue;
        }
        let mut arc_groups: BTreeMap<GroupKey, Group> = BTreeMap::new();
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
                            let key = (arc.id.clone(), *form, slew.to_bits(), load.to_bits(), vdd.to_bits());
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
    (groups, unfitted)
}

// one network's fitted law: method A's device or method C's card network
pub enum Law {
    Device(NetworkFit),
    Card(CardNetwork),
}

impl Law {
    fn network(&self) -> Network {
        match self {
            Law::Device(found) => found.network,
            Law::Card(found) => found.network,
        }
    }

    // K of one group in closed form
    fn scale(&self, group: &[Observation]) -> f64 {
        match self {
            Law::Device(found) => alpha::scale(&found.device, group),
            Law::Card(found) => card_fit::scale(found, group),
        }
    }
}

// Method A: fit one device a network of the cell on the base index of every arc it can model, over every supply.
pub fn fit_alpha(profile: &Profile, cell: &str, arcs: &[ArcIndex], tables: &BTreeMap<String, FitTables>, serve: &[(f64, f64)]) -> CellFit {
    fit_power(profile, cell, arcs, tables, &|network, base| {
        let (device, cost) = alpha::fit(base, serve)?;
        Ok(Law::Device(NetworkFit { network, device, cost, observations: base.iter().map(Vec::len).sum() }))
    })
}

// Method C: each network's law holds the card's terms and ngspice's vth at TNOM, and alpha is fitted on the base
// index; a network that the card check gives no law fails its arcs with the reason.
pub fn fit_card(profile: &Profile, cell: &str, arcs: &[ArcIndex], tables: &BTreeMap<String, FitTables>, laws: &[(Network, Result<CardNetwork, String>)]) -> CellFit {
    fit_power(profile, cell, arcs, tables, &|network, base| {
        let law = match laws.iter().find(|(known, _)| *known == network) {
            Some((_, Ok(law))) => law,
            Some((_, Err(reason))) => anyhow::bail!("{reason}"),
            None => anyhow::bail!("the card check gives the {} network no output device", network.name()),
        };
        let (alpha, cost) = card_fit::fit(law, base)?;
        Ok(Law::Card(CardNetwork { alpha, cost, observations: base.iter().map(Vec::len).sum(), ..law.clone() }))
    })
}

// Fit one law a network of the cell on the base index of every arc it can model, over every supply, then K at every
// point of each supply's index from that supply's fit temperatures alone. A network whose fit fails, and a point
// whose K is not finite, fail their arcs and never the cell's other arcs.
fn fit_power(profile: &Profile, cell: &str, arcs: &[ArcIndex], tables: &BTreeMap<String, FitTables>, fit_network: &dyn Fn(Network, &[Group]) -> Result<Law>) -> CellFit {
    let (groups, mut unfitted) = observations(profile, cell, arcs, tables);
    let on_base = |arc: &str, slew: u64, load: u64| {
        arcs.iter().find(|known| known.id == arc).is_some_and(|arc| arc.slews.iter().any(|s| s.to_bits() == slew) && arc.loads.iter().any(|l| l.to_bits() == load))
    };

    // one law a network, on the base index
    let mut laws = Vec::new();
    let mut failed: Vec<(Network, String)> = Vec::new();
    for network in Network::ALL {
        let base: Vec<Group> = groups
            .iter()
            .filter(|((arc, form, slew, load, _), _)| Network::of(*form) == network && on_base(arc, *slew, *load))
            .map(|(_, group)| group.clone())
            .collect();
        if base.is_empty() {
            continue;
        }
        match fit_network(network, &base) {
            Ok(law) => laws.push(law),
            Err(error) => failed.push((network, format!("the {} network's fit failed: {error:#}", network.name()))),
        }
    }

    // K at every point of each supply
    let mut points = Vec::new();
    let mut bad: BTreeMap<String, String> = BTreeMap::new();
    for ((arc, form, slew, load, vdd), group) in &groups {
        let network = Network::of(*form);
        if let Some((_, reason)) = failed.iter().find(|(known, _)| *known == network) {
            bad.entry(arc.clone()).or_insert_with(|| reason.clone());
            continue;
        }
        let Some(law) = laws.iter().find(|law| law.network() == network) else { continue };
        let k = law.scale(group);
        let (slew, load, vdd) = (f64::from_bits(*slew), f64::from_bits(*load), f64::from_bits(*vdd));
        if !k.is_finite() {
            bad.entry(arc.clone()).or_insert_with(|| {
                format!("K of {} at slew {:.4} ns, load {:.4} fF, {vdd:.2} V is not finite", form.liberty_name(), slew * 1e9, load * 1e15)
            });
            continue;
        }
        points.push(PointFit { arc: arc.clone(), form: *form, slew, load, vdd, coefficients: Coefficients::Scale(k) });
    }
    points.retain(|point| !bad.contains_key(&point.arc));
    unfitted.extend(bad);
    let (mut networks, mut cards) = (Vec::new(), Vec::new());
    for law in laws {
        match law {
            Law::Device(found) => networks.push(found),
            Law::Card(found) => cards.push(found),
        }
    }
    CellFit { cell: cell.to_string(), networks, cards, unfitted, points }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::methods::alpha::tests::TRUTH;
    use crate::methods::{Device, Stored, predict};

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
            arcs.push(ArcIndex { id: id.to_string(), timing_type: "combinational".into(), slews: base.to_vec(), loads: loads.to_vec(), forms: &[Form::CellRise] });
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
        let found = fit_alpha(&profile, "cell", &arcs, &tables, &serve(&profile));
        assert!(found.unfitted.is_empty(), "{:?}", found.unfitted);
        assert_eq!(found.networks.len(), 1);
        assert_eq!(found.networks[0].network, Network::PullUp);
        let at = |vdd: f64, slew: f64| found.points.iter().filter(|point| point.arc == "A_Y" && point.slew == slew && point.load == 4e-15 && point.vdd == vdd).count();
        assert_eq!((at(1.8, 0.5e-9), at(1.2, 0.5e-9)), (1, 0));
        assert_eq!((at(1.8, 0.2e-9), at(1.2, 0.2e-9)), (1, 1));
        let stored = found.stored("A_Y", Form::CellRise, 1.8, 0.5e-9, 4e-15).unwrap();
        let predicted = predict(stored, 45.0, 1.8);
        assert!((predicted / value(0.5e-9, 4e-15, 1.8, 45.0) - 1.0).abs() < 1e-3, "{predicted:e}");
        assert!(found.stored("A_Y", Form::CellRise, 1.2, 0.5e-9, 4e-15).is_none());
        assert!(found.stored("A_Y", Form::CellFall, 1.8, 0.2e-9, 4e-15).is_none());
    }

    #[test]
    fn a_negative_delay_fails_its_arc_and_not_the_cell() {
        let (profile, arcs, tables) = case(true);
        let found = fit_alpha(&profile, "cell", &arcs, &tables, &serve(&profile));
        assert_eq!(found.unfitted.len(), 1);
        assert_eq!(found.unfitted[0].0, "B_Y");
        assert!(found.unfitted[0].1.contains("-1.00 ps") && found.unfitted[0].1.contains("1.20 V, 125 C"), "{}", found.unfitted[0].1);
        assert_eq!(found.networks.len(), 1);
        assert!(found.points.iter().all(|point| point.arc == "A_Y"));
        assert!(found.stored("A_Y", Form::CellRise, 1.2, 0.2e-9, 4e-15).is_some());
    }

    #[test]
    fn a_missing_table_leaves_its_arc_unfitted() {
        let (profile, arcs, mut tables) = case(false);
        tables.get_mut("B_Y").unwrap().get_mut(&(Form::CellRise, 1.2f64.to_bits())).unwrap().pop();
        let found = fit_alpha(&profile, "cell", &arcs, &tables, &serve(&profile));
        assert_eq!(found.unfitted.len(), 1);
        assert!(found.unfitted[0].1.contains("no table at every fit temperature"), "{}", found.unfitted[0].1);
    }

    #[test]
    fn a_k_that_is_not_finite_fails_its_arc_with_the_point() {
        // 1e300 s at every fit temperature off the base index: its weight underflows, so K is 0/0 there and nowhere else
        let (profile, arcs, mut tables) = case(false);
        for table in tables.get_mut("B_Y").unwrap().get_mut(&(Form::CellRise, 1.8f64.to_bits())).unwrap() {
            table.values[2][1] = 1e300;
        }
        let found = fit_alpha(&profile, "cell", &arcs, &tables, &serve(&profile));
        assert_eq!(found.unfitted.len(), 1, "{:?}", found.unfitted);
        assert_eq!(found.unfitted[0].0, "B_Y");
        assert!(found.unfitted[0].1.contains("slew 0.5000 ns, load 4.0000 fF, 1.80 V is not finite"), "{}", found.unfitted[0].1);
        assert!(found.points.iter().all(|point| point.arc == "A_Y") && !found.points.is_empty());
    }

    #[test]
    fn a_failed_network_fit_fails_its_arcs_and_returns() {
        let (profile, arcs, tables) = case(false);
        let found = fit_alpha(&profile, "cell", &arcs, &tables, &[(0.2, 233.15)]);
        assert!(found.networks.is_empty() && found.points.is_empty());
        assert_eq!(found.unfitted.len(), 2);
        assert!(found.unfitted.iter().all(|(_, reason)| reason.contains("pull-up network's fit failed") && reason.contains("Vdd - Vt")), "{:?}", found.unfitted);
    }

    #[test]
    fn a_disable_arc_is_not_modelled_and_the_others_are() {
        let (profile, mut arcs, tables) = case(false);
        arcs[1].timing_type = "three_state_disable".into();
        let found = fit_alpha(&profile, "cell", &arcs, &tables, &serve(&profile));
        assert_eq!(found.unfitted, [("B_Y".to_string(), DISABLE_NOT_MODELLED.to_string())]);
        assert!(found.points.iter().all(|point| point.arc == "A_Y") && !found.points.is_empty());
    }

    #[test]
    fn a_clock_to_q_arc_is_fitted_like_a_combinational_one() {
        let (profile, arcs, tables) = case(false);
        let before = fit_alpha(&profile, "cell", &arcs, &tables, &serve(&profile));
        let (_, mut clocked, _) = case(false);
        clocked[1].timing_type = "rising_edge".into();
        let found = fit_alpha(&profile, "cell", &clocked, &tables, &serve(&profile));
        assert!(found.unfitted.is_empty(), "{:?}", found.unfitted);
        assert!(found.points.iter().any(|point| point.arc == "B_Y"));
        assert_eq!(found.points.len(), before.points.len());
    }

    // an hvt-like pull-up whose delay falls with temperature, and the sky130-like pull-down of TRUTH, whose delay rises
    const PULL_UP: Device = Device { alpha: 1.3, k: 2.5e-3, m: 0.8, vt0: 0.7 };

    fn edge_table(device: &Device, slews: &[f64], loads: &[f64], vdd: f64, celsius: f64) -> Table {
        let values = slews.iter().map(|s| loads.iter().map(|l| predict(Stored::Alpha(device, 1e-11 * (1.0 + 1e9 * s + 1e14 * l)), celsius, vdd)).collect()).collect();
        Table::new(slews.to_vec(), loads.to_vec(), values).unwrap()
    }

    #[test]
    fn a_cell_whose_rise_is_inverted_and_fall_normal_is_fitted_within_half_a_percent_at_45_c() {
        let profile = profile(&[1.8, 1.2]);
        let (slews, loads) = ([0.05e-9, 0.2e-9, 0.8e-9], [1e-15, 4e-15, 16e-15]);
        let device = |form: Form| if form.rising() { &PULL_UP } else { &TRUTH };
        let mut tables: BTreeMap<String, FitTables> = BTreeMap::new();
        for form in Form::ALL {
            for vdd in [1.8, 1.2] {
                let set = profile.temperatures.fit.iter().map(|t| edge_table(device(form), &slews, &loads, vdd, *t)).collect();
                tables.entry("A_Y".into()).or_default().insert((form, vdd.to_bits()), set);
            }
        }

        // the data is what it claims: the rise falls with temperature and the fall rises, at both supplies
        for vdd in [1.8, 1.2] {
            let at = |form: Form, t: f64| edge_table(device(form), &slews, &loads, vdd, t).values[1][1];
            assert!(at(Form::CellRise, 125.0) < at(Form::CellRise, -40.0) && at(Form::CellFall, 125.0) > at(Form::CellFall, -40.0), "{vdd} V");
        }

        let arcs = [ArcIndex { id: "A_Y".into(), timing_type: "combinational".into(), slews: slews.to_vec(), loads: loads.to_vec(), forms: &Form::ALL }];
        let found = fit_alpha(&profile, "cell", &arcs, &tables, &serve(&profile));
        assert!(found.unfitted.is_empty(), "{:?}", found.unfitted);
        assert_eq!(found.networks.iter().map(|found| found.network).collect::<Vec<_>>(), Network::ALL);
        let mut worst: f64 = 0.0;
        for form in Form::ALL {
            for vdd in [1.8, 1.2] {
                let truth = edge_table(device(form), &slews, &loads, vdd, 45.0);
                let predicted = crate::methods::predicted_table(&found, "A_Y", form, vdd, 45.0, &truth).unwrap();
                for (row, known) in predicted.values.iter().zip(&truth.values) {
                    for (p, t) in row.iter().zip(known) {
                        worst = worst.max((p / t - 1.0).abs());
                    }
                }
            }
        }
        println!("worst error at 45 C over both edges: {:.4}%; {:?}", 100.0 * worst, found.networks);
        assert!(worst < 0.005, "the per-network fit misses 0.5% at 45 C: {:.3}%", 100.0 * worst);
    }

    #[test]
    fn one_supply_refuses_method_a_naming_the_profile() {
        let mut one = profile(&[1.8]);
        one.name = "single".into();
        let error = supplies_for_a(&one).unwrap_err().to_string();
        assert!(error.contains("profile single") && error.contains("1.80 V"), "{error}");
        assert!(supplies_for_a(&profile(&[1.8, 1.2])).is_ok());
    }

    // a law of method C for the case's pull-up, with round card terms and a threshold of 0.45 V at TNOM
    fn card_law() -> CardNetwork {
        let card = crate::spice::card::tests::round_terms("sky130_fd_pr__pfet_01v8_hvt");
        CardNetwork { network: Network::PullUp, alpha: f64::NAN, card, at_tnom: vec![(1.8, 0.45), (1.2, 0.45)], cost: f64::NAN, observations: 0 }
    }

    #[test]
    fn method_c_fails_the_arc_whose_k_is_not_finite_with_the_point() {
        let (profile, arcs, mut tables) = case(false);
        for table in tables.get_mut("B_Y").unwrap().get_mut(&(Form::CellRise, 1.8f64.to_bits())).unwrap() {
            table.values[2][1] = 1e300;
        }
        let found = fit_card(&profile, "cell", &arcs, &tables, &[(Network::PullUp, Ok(card_law()))]);
        assert_eq!(found.unfitted.len(), 1, "{:?}", found.unfitted);
        assert!(found.unfitted[0].0 == "B_Y" && found.unfitted[0].1.contains("slew 0.5000 ns, load 4.0000 fF, 1.80 V is not finite"), "{:?}", found.unfitted);
        assert!(found.points.iter().all(|point| point.arc == "A_Y") && !found.points.is_empty());
        assert_eq!(found.cards.len(), 1);
        assert!(found.cards[0].alpha.is_finite() && found.networks.is_empty());
        assert!(found.stored("A_Y", Form::CellRise, 1.2, 0.2e-9, 4e-15).is_some_and(|stored| matches!(stored, Stored::Card(..))));
    }

    #[test]
    fn method_c_lists_every_arc_of_a_network_without_a_law_with_the_reason() {
        let (profile, arcs, tables) = case(false);
        let found = fit_card(&profile, "cell", &arcs, &tables, &[(Network::PullUp, Err("the card check refused the cell: two sizes".into()))]);
        assert!(found.points.is_empty() && found.cards.is_empty());
        assert_eq!(found.unfitted.len(), 2);
        assert!(found.unfitted.iter().all(|(_, reason)| reason.contains("pull-up network's fit failed: the card check refused the cell: two sizes")), "{:?}", found.unfitted);
        let none = fit_card(&profile, "cell", &arcs, &tables, &[]);
        assert!(none.unfitted.iter().all(|(_, reason)| reason.contains("gives the pull-up network no output device")), "{:?}", none.unfitted);
    }
}
